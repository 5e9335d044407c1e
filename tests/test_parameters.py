"""Model parameter tests"""

import json
from pathlib import Path

import numpy as np
import pytest

from devis.parameters import LinkParameters, ParameterError, load, save

CASES = Path(__file__).parent / "cases"


def say(message):
    print(f"[parameters] {message}", flush=True)


def small_set(**changes):
    """A valid set on a short grid, as a plain dict."""
    data = {
        "corner": "typ",
        "generator": "tests/test_parameters.py",
        "ui": 500e-12,
        "pulse_dt": 50e-12,
        "pulse_t0": 0.0,
        "pulse": [0.0, 0.05, 0.1, 0.05, 0.0],
        "fext": [0.0, 0.001, -0.001, 0.0, 0.0],
        "noise_rms_v": 1e-3,
        "dac_codes": [-2, -1, 0, 1, 2],
        "dac_thresholds_v": [-6e-3, -3e-3, 0.0, 2.5e-3, 5e-3],
        "slicer_offsets_v": {"d0": 1e-3, "e0": -2e-3, "d1": 0.0, "e1": 3e-3},
        "sample_even_s": [(k * 7.8125e-12) % 1e-9 for k in range(128)],
        "sample_odd_s": [(k * 7.8125e-12 + 500e-12) % 1e-9 for k in range(128)],
        "rj_ui_rms": 0.01,
        "dj_ui": 0.01,
        "cal_leak": 0.5,
    }
    data.update(changes)
    return data


def test_round_trip(tmp_path):
    say("save and load a set")
    params = LinkParameters(**small_set())
    path = save(params, tmp_path / "set.json")
    again = load(path)
    assert again == params
    assert again.slicer_offsets_v["e0"] == -2e-3


def test_dac_law_read_back():
    say("DAC law: measured codes, linear between them, no symmetry assumed")
    params = LinkParameters(**small_set(dac_codes=[-64, -1, 0, 1, 64],
                                        dac_thresholds_v=[-0.2, -3e-3, 0.0, 2.5e-3, 0.15]))
    assert params.threshold_v(1) == pytest.approx(2.5e-3)
    assert params.threshold_v(-1) == pytest.approx(-3e-3)

    # Code 32 lies on the straight line from code 1 to code 64, and code -32 on its own side
    assert params.threshold_v(32) == pytest.approx(2.5e-3 + (0.15 - 2.5e-3) * 31 / 63)
    assert params.threshold_v(-32) == pytest.approx(-3e-3 + (-0.2 + 3e-3) * 31 / 63)
    assert params.dac_step_v() == pytest.approx(2.75e-3)
    with pytest.raises(ParameterError):
        params.threshold_v(65)


def test_shipped_typical_set_loads():
    say("tests/cases/model_typ.json loads and is plausible")
    params = load(CASES / "model_typ.json")
    assert params.corner == "typ"
    assert 0.05 < max(params.pulse) < 0.4
    assert max(np.abs(params.fext)) < 0.1 * max(params.pulse)
    assert params.threshold_v(10) == pytest.approx(10 * params.dac_step_v(), rel=0.3)


@pytest.mark.parametrize("change, words", [
    ({"sample_even_s": [0.0] * 127}, "127"),
    ({"fext": [0.0] * 4}, "fext"),
    ({"dac_thresholds_v": [0.0] * 4}, "dac_thresholds_v"),
    ({"pulse": [0.0, float("nan"), 0.1, 0.0, 0.0]}, "finite"),
    ({"noise_rms_v": float("inf")}, "finite"),
    ({"ui": -500e-12}, "positive"),
    ({"dac_codes": [-2, -1, 1, 2, 3]}, "code 0"),
    ({"dac_codes": [-1, -2, 0, 1, 2]}, "ascend"),
    ({"slicer_offsets_v": {"d0": 0.0, "e0": 0.0, "d1": 0.0}}, "keys"),
    ({"sample_odd_s": [2e-9] * 128}, "modulo"),
    ({"pulse": "0.1 0.2"}, "list"),
    ({"cal_leak": 1.5}, "cal_leak"),
])
def test_bad_values_fail(change, words):
    say(f"rejects {list(change)[0]}")
    with pytest.raises(ParameterError, match=words):
        LinkParameters(**small_set(**change))


def test_missing_or_unknown_key_fails(tmp_path):
    say("a file without noise_rms_v, or with an extra key, fails")
    data = small_set()
    del data["noise_rms_v"]
    path = tmp_path / "missing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match="noise_rms_v"):
        load(path)
    path.write_text(json.dumps(small_set(extra=1)))
    with pytest.raises(ParameterError, match="extra"):
        load(path)


def test_garbled_or_absent_file_fails(tmp_path):
    say("a garbled, a non-object and an absent file fail")
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(small_set())[:-40])
    with pytest.raises(ParameterError, match="JSON"):
        load(path)
    path.write_text("[1, 2, 3]")
    with pytest.raises(ParameterError, match="object"):
        load(path)
    with pytest.raises(ParameterError, match="does not exist"):
        load(tmp_path / "absent.json")


def test_nan_in_file_fails(tmp_path):
    say("NaN written into a file fails on load")
    path = tmp_path / "nan.json"
    text = json.dumps(small_set()).replace('"noise_rms_v": 0.001', '"noise_rms_v": NaN')
    assert "NaN" in text
    path.write_text(text)
    with pytest.raises(ParameterError, match="finite"):
        load(path)
