"""Statistical eye tests"""

import itertools

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from channel.prbs import prbs
from devis.link import LaneModel
from devis.stateye import ctle_eye_from_bits, jitter_budget, sample_density, statistical_eye, xtalk_stretch_decades
from tests.test_link import AMPLITUDE, UI, synthetic

TARGET = 1e-12
HALF_STEP = 1.25e-3


def say(message):
    print(f"[stateye] {message}", flush=True)


def reference_ber(x, sigma, fext=0.0, threshold=HALF_STEP, amplitude=AMPLITUDE):
    """BER of the triangle pulse at offset x (UI) from its peak, by enumerating every symbol pattern."""
    x = abs(x)
    main = amplitude * (1 - x)
    others = [amplitude * x] + ([fext] if fext else [])
    total = 0.0
    for signs in itertools.product((-1, 1), repeat=len(others)):
        isi = sum(sign * cursor for sign, cursor in zip(signs, others))
        total += ndtr((threshold - main - isi) / sigma) + ndtr((isi - main - threshold) / sigma)
    return total / 2 / 2 ** len(others)


def jittered(ber, dj, rj):
    """Dual-Dirac DJ and Gaussian RJ applied to a BER function of offset, by direct summation."""
    if rj == 0:
        return lambda x: 0.5 * (ber(x - dj / 2) + ber(x + dj / 2))
    tau = np.linspace(-10 * rj, 10 * rj, 2001)
    weight = np.exp(-0.5 * (tau / rj) ** 2)
    weight /= weight.sum()
    return lambda x: sum(w * 0.5 * (ber(x + t - dj / 2) + ber(x + t + dj / 2)) for t, w in zip(tau, weight))


def edge(ber):
    return brentq(lambda x: np.log(ber(x)) - np.log(TARGET), 0.0, 0.5)


def test_single_cursor_noise_only():
    say("triangle pulse, 5 mV noise, no jitter: opening against a hand enumeration")
    params = synthetic(noise=5e-3)
    eye = statistical_eye(params, 0, 0, dither_codes=0)
    expected = edge(lambda x: reference_ber(x, 5e-3))
    say(f"early {eye.open_early_ui:.4f}, late {eye.open_late_ui:.4f}, expected {expected:.4f} UI")
    assert eye.open_early_ui == pytest.approx(expected, abs=0.003)
    assert eye.open_late_ui == pytest.approx(expected, abs=0.003)
    assert eye.dj_ui == pytest.approx(0.0, abs=1e-9)
    assert eye.threshold_v == pytest.approx(HALF_STEP)
    assert eye.ber_at_centre == pytest.approx(reference_ber(0.0, 5e-3), rel=0.05)

    # Twice the noise closes it well past the tolerance
    wider = statistical_eye(synthetic(noise=10e-3), 0, 0, dither_codes=0)
    assert wider.open_late_ui < expected - 0.05


def test_fext_cursor():
    say("a 20 mV FEXT cursor at every aggressor phase: opening against a hand enumeration")
    params = synthetic(noise=5e-3, fext=0.02)
    eye = statistical_eye(params, 0, 0, dither_codes=0)
    expected = edge(lambda x: reference_ber(x, 5e-3, fext=0.02))
    say(f"late {eye.open_late_ui:.4f}, expected {expected:.4f} UI")
    assert eye.open_late_ui == pytest.approx(expected, abs=0.003)
    assert eye.open_early_ui == pytest.approx(expected, abs=0.003)


def test_dual_dirac_and_random_jitter():
    say("DJ 0.04 UI and RJ 0.01 UI: opening against a direct summation")
    for dj, rj in ((0.04, 0.0), (0.04, 0.01)):
        params = synthetic(noise=5e-3, dj=dj, rj=rj)
        eye = statistical_eye(params, 0, 0, dither_codes=0)
        expected = edge(jittered(lambda x: reference_ber(x, 5e-3), dj, rj))
        say(f"DJ {dj}, RJ {rj}: late {eye.open_late_ui:.4f}, expected {expected:.4f} UI")
        assert eye.open_late_ui == pytest.approx(expected, abs=0.003)
        assert eye.rj_ui_rms == rj
        assert eye.dj_ui == pytest.approx(dj)


def test_jitter_budget_parts():
    say("DJ adds the largest PI step error, the even and odd split and twice the dither")
    params = synthetic(odd_skew=20e-12, dj=0.01)
    even = list(params.sample_even_s)
    even[40] += 12e-12
    params.sample_even_s = even
    total, parts = jitter_budget(params, 10, 10, 0.5)
    assert parts["pi_step_ui"] == pytest.approx(12e-12 / UI)
    assert parts["even_odd_ui"] == pytest.approx(20e-12 / UI)
    assert parts["dither_ui"] == pytest.approx(2 * 0.5 * 7.8125e-12 / UI)
    assert total == pytest.approx(0.01 + (12 + 20 + 7.8125) * 1e-12 / UI)


@pytest.mark.parametrize("skew", [20e-12, -20e-12])
def test_worst_of_even_and_odd(skew):
    say(f"clkb {skew * 1e12:+.0f} ps from half a period: each side takes the worse phase")
    params = synthetic(noise=5e-3, odd_skew=skew)
    eye = statistical_eye(params, 0, 0, dither_codes=0)
    even, odd = eye.phases["even"], eye.phases["odd"]
    late_phase, early_phase = (odd, even) if skew > 0 else (even, odd)
    assert eye.open_late_ui == late_phase["open_late_ui"] < early_phase["open_late_ui"]
    assert eye.open_early_ui == early_phase["open_early_ui"] < late_phase["open_early_ui"]
    assert abs(odd["open_late_ui"] - even["open_late_ui"]) == pytest.approx(abs(skew) / UI, abs=0.003)


def test_stretch_figure():
    say("coupling doubled: -log10 BER at the centre against a hand enumeration, and the cap")
    params = synthetic(noise=8e-3, fext=0.02)
    decades = xtalk_stretch_decades(params, 0, 0, dither_codes=0)
    expected = -np.log10(reference_ber(0.0, 8e-3, fext=0.04))
    say(f"{decades:.2f} decades, expected {expected:.2f}")
    assert decades == pytest.approx(expected, abs=0.05)
    single = statistical_eye(params, 0, 0, dither_codes=0)
    assert -single.log10_ber_at_centre > expected + 5

    # An eye hundreds of sigma open neither overflows nor passes the cap
    quiet = synthetic(noise=0.1e-3)
    assert xtalk_stretch_decades(quiet, 0, 0) == 30.0
    assert np.isfinite(statistical_eye(quiet, 0, 0).log10_ber_at_centre)


def test_sample_density_for_the_plot():
    say("plot density: unit area at every offset, peaks at +-100 mV at the pulse peak")
    params = synthetic(noise=2e-3)
    offsets, voltages, density = sample_density(params, params.sample_even_s[0])
    step = voltages[1] - voltages[0]
    assert np.allclose(density.sum(axis=1) * step, 1.0, atol=1e-6)
    centre = density[int(np.argmin(np.abs(offsets)))]
    upper = voltages > 0
    assert voltages[upper][np.argmax(centre[upper])] == pytest.approx(AMPLITUDE, abs=1.5e-3)
    assert voltages[~upper][np.argmax(centre[~upper])] == pytest.approx(-AMPLITUDE, abs=1.5e-3)


def test_bad_codes_fail():
    say("codes outside 0..127 or a BER of 1 fail")
    params = synthetic()
    with pytest.raises(ValueError):
        statistical_eye(params, 128, 0)
    with pytest.raises(ValueError):
        statistical_eye(params, 0, -1)
    with pytest.raises(ValueError):
        statistical_eye(params, 0, 0, ber=1.0)


def test_ctle_eye_known_answer():
    say("pulse with 30 % neighbours: inner eye 80 mV high and 0.571 UI wide")
    params = synthetic(neighbours=0.3)
    victim, aggressor = prbs(7, 160), prbs(9, 160)
    height, width = ctle_eye_from_bits(params, victim, aggressor)
    say(f"{height:.2f} mV, {width:.4f} UI")
    assert height == pytest.approx(0.8 * AMPLITUDE * 1e3, abs=0.5)
    assert width == pytest.approx(0.4 / 1.4 * 2, abs=0.01)

    # The aggressor takes at most twice its cursor off the height
    coupled, _ = ctle_eye_from_bits(synthetic(neighbours=0.3, fext=0.01), victim, aggressor)
    assert height - 20.5 <= coupled < height


def test_ctle_eye_rejects_bad_bits():
    say("bits other than 0 and 1, or none, fail")
    params = synthetic(neighbours=0.3)
    with pytest.raises(ValueError):
        ctle_eye_from_bits(params, [0, 1, 2] * 50, prbs(9, 150))
    with pytest.raises(ValueError):
        ctle_eye_from_bits(params, [], [])


def test_typical_set_eye():
    say("provisional typical set at the model's eye centre")
    from devis.parameters import load
    from tests.test_link import CASES

    params = load(CASES / "model_typ.json")
    lane = LaneModel(params)
    centres = lane.eye_centre_codes()
    eye = statistical_eye(params, centres["even"], centres["odd"])
    say(f"open {eye.open_early_ui:.3f} / {eye.open_late_ui:.3f} UI, DJ {eye.dj_ui:.4f} UI")
    assert 0.05 < eye.open_early_ui < 0.5
    assert 0.05 < eye.open_late_ui < 0.5


def test_plot_writes_png(tmp_path, monkeypatch):
    say("plot_stateye writes a PNG from a parameter file and two codes")
    from devis import plot_stateye

    parameters = synthetic(noise=5e-3).save(tmp_path / "set.json")
    output = tmp_path / "eye.png"
    monkeypatch.setattr("sys.argv", ["plot_stateye.py", str(parameters), "0", "0", str(output)])
    assert plot_stateye.main() == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    monkeypatch.setattr("sys.argv", ["plot_stateye.py", str(parameters), "0"])
    with pytest.raises(SystemExit):
        plot_stateye.main()
