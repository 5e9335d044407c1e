"""Model parameter tests"""

import json
from pathlib import Path

import numpy as np
import pytest

from devis.parameters import LinkParameters, ParameterError, convolve_window, load, normalise_window, save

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
        "window_dt": 10e-12,
        "window_t0": -10e-12,
        "windows": {name: [25e9, 50e9, 25e9] for name in ("d0", "e0", "d1", "e1")},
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


# Sensitivity windows

def test_window_is_normalised_to_unit_area():
    say("a window scaled to unit area, and windows that can't be")
    weights = normalise_window([1.0, 3.0, 4.0, 2.0], 10e-12)
    assert np.sum(weights) * 10e-12 == pytest.approx(1.0, rel=1e-12)
    assert weights / weights[0] == pytest.approx([1.0, 3.0, 4.0, 2.0])
    for bad in ([0.0, 0.0], [1.0, -2.0], [1.0, float("nan")]):
        with pytest.raises(ParameterError):
            normalise_window(bad, 10e-12)


@pytest.mark.parametrize("change, words", [
    ({"windows": {name: [25e9, 50e9, 30e9] for name in ("d0", "e0", "d1", "e1")}}, "area"),
    ({"windows": {"d0": [1e11], "e0": [1e11], "d1": [1e11]}}, "keys"),
    ({"windows": {"d0": [1e11], "e0": [5e10, 5e10], "d1": [1e11], "e1": [1e11]}}, "holds"),
    ({"window_dt": 0.0}, "positive"),
])
def test_bad_windows_fail(change, words):
    say(f"rejects a window set with bad {list(change)[0]}")
    with pytest.raises(ParameterError, match=words):
        LinkParameters(**small_set(**change))


def test_impulse_window_shifts_the_response():
    say("a unit impulse 30 ps after the edge reads the response 30 ps later")
    dt = 5e-12
    t = np.arange(200) * dt
    values = np.sin(2 * np.pi * t / 1e-9) * np.exp(-t / 0.3e-9)
    shifted = convolve_window(values, dt, 0.0, [1 / dt], dt, 30e-12)
    assert shifted[:-6] == pytest.approx(values[6:], abs=1e-12)
    assert shifted[-6:] == pytest.approx(np.zeros(6))


def test_box_window_averages_and_keeps_the_area():
    say("a 40 ps box window averages the response over 40 ps and keeps its area")
    dt = 5e-12
    t = np.arange(400) * dt
    values = np.exp(-0.5 * ((t - 1e-9) / 80e-12) ** 2)
    box = normalise_window(np.ones(8), dt)
    seen = convolve_window(values, dt, 0.0, box, dt, -20e-12)
    assert np.sum(seen) == pytest.approx(np.sum(values), rel=1e-9)
    centre = int(round(1e-9 / dt))
    assert seen[centre] == pytest.approx(np.mean(values[centre - 4:centre + 4]), rel=1e-9)
    assert seen[centre] < values[centre]


def test_windowed_responses_use_each_slicers_window(tmp_path):
    say("d0 through an impulse at 0 and e1 through an impulse 50 ps late, after a save and load")
    dt = 50e-12
    windows = {"d0": [1 / dt, 0.0], "e0": [1 / dt, 0.0], "d1": [1 / dt, 0.0], "e1": [0.0, 1 / dt]}
    params = load(save(LinkParameters(**small_set(window_t0=0.0, window_dt=dt, windows=windows)), tmp_path / "w.json"))
    victim, fext = params.windowed("d0")
    assert victim == pytest.approx(params.pulse)
    assert fext == pytest.approx(params.fext)
    victim, _ = params.windowed("e1")
    assert victim == pytest.approx(params.pulse[1:] + [0.0])
    assert params.window_centroid("e1") == pytest.approx(dt)
    assert params.window_centroid("d0") == pytest.approx(0.0)
