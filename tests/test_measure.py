"""Lane measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from devis.measure import (
    compare_bits,
    energy_per_bit_pj,
    eye,
    eye_width_at_threshold,
    find_bit_delay,
    timing_margin,
)
from channel.prbs import prbs
from devis.spice_io import read_measures, read_wrdata

CASES = Path(__file__).parent / "cases"
UI = 500e-12
STEP = 5e-12


def nrz(t, bits, t_first, rise):
    """Return a ±1 NRZ waveform with linear edges of full width `rise` centred on the bit boundaries."""
    symbols = 2.0 * np.asarray(bits) - 1.0
    knots, levels = [t_first], [symbols[0]]
    for k in range(1, len(symbols)):
        boundary = t_first + k * UI
        knots += [boundary - rise / 2, boundary + rise / 2]
        levels += [symbols[k - 1], symbols[k]]
    return np.interp(t, knots, levels)


def grid(count, step=STEP):
    return np.arange(count) * step


# ngspice readers


def divider_values(time):
    return np.interp(time, [0, 0.2e-9, 0.6e-9, 1e-9], [0, 0.4, -0.2, 0.1])


@pytest.mark.parametrize("case", ["divider_wrdata.txt", "divider_pairs.txt"])
def test_read_wrdata_values(case):
    names = ["v(b)", "V(A)"] + (["i(v1)"] if case == "divider_wrdata.txt" else [])
    data = read_wrdata(CASES / case, names)
    print(f"{case}: {len(data['time'])} rows, vectors {sorted(data)}")

    # Check the scale and the divider's known values
    assert np.allclose(data["time"], np.arange(11) * 0.1e-9, rtol=0, atol=1e-15)
    assert np.allclose(data["V(A)"], divider_values(data["time"]), rtol=0, atol=1e-9)
    assert np.allclose(data["v(b)"], data["V(A)"] / 2, rtol=0, atol=1e-9)
    assert data["V(A)"][2] == pytest.approx(0.4) and data["v(b)"][2] == pytest.approx(0.2)
    if "i(v1)" in data:
        assert np.allclose(data["i(v1)"], -data["V(A)"] / 2000, rtol=0, atol=1e-12)


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.txt", "no such wrdata file"),
        ("divider_garbled.txt", "unparsed line"),
        ("divider_ragged.txt", "columns"),
        ("divider_nan.txt", "not finite"),
        ("divider_no_header.txt", "header"),
        ("divider_two_runs.txt", "time decreases"),
        ("divider_spaced_name.txt", "columns"),
    ],
)
def test_read_wrdata_rejects(case, message):
    print(f"{case}: expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / case, ["v(a)"])


def test_read_wrdata_missing_vector():
    print("divider_wrdata.txt: asking for v(c)")
    with pytest.raises(ValueError, match="no vector"):
        read_wrdata(CASES / "divider_wrdata.txt", ["v(a)", "v(c)"])


def test_read_measures_from_ngspice():
    text = (CASES / "divider_output.txt").read_text()
    values = read_measures(text, ["va_max", "VB_MIN", "t_cross", "vb_end"])
    print(f"divider_output.txt: {values}")
    assert values == {
        "va_max": pytest.approx(0.4, abs=1e-12),
        "VB_MIN": pytest.approx(-0.1, abs=1e-12),
        "t_cross": pytest.approx(4.666667e-10, rel=1e-9),
        "vb_end": pytest.approx(0.05, abs=1e-12),
    }

    # Reject the measure that failed in the run
    with pytest.raises(ValueError, match="t_never"):
        read_measures(text, ["va_max", "t_never"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("gain = failed\n", "unparsed"),
        ("gain = nan\n", "not finite"),
        ("gain = 2.0\nloss = 1.0\ngain = 2.5\n", "different values"),
        ("gain =\n", "not printed"),
        ("", "not printed"),
    ],
)
def test_read_measures_rejects(text, message):
    print(f"{text!r}: expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        read_measures(text, ["gain"])


# Bit comparison


def delayed(sent, latency, length=None):
    junk = np.resize([1, 1, 0], latency)
    received = np.concatenate([junk, sent]).astype(np.uint8)
    return received[: length or len(sent)]


@pytest.mark.parametrize("latency", [0, 5, 12])
def test_compare_bits_latency_and_errors(latency):
    sent = prbs(7, 300)
    received = delayed(sent, latency)

    # Plant errors after settling and one before it
    for index in (40, 41, 200, 10):
        received[index] ^= 1
    result = compare_bits(sent, received, max_latency=12, settle=20)
    print(f"latency {latency}: {result}")
    assert result == {"latency": latency, "bit_errors": 3, "bits_checked": 280}


def test_compare_bits_inverted_stream_fails():
    sent = prbs(7, 300)
    result = compare_bits(sent, 1 - delayed(sent, 4), max_latency=12, settle=20)
    print(f"inverted: {result}")
    assert result["bit_errors"] > result["bits_checked"] // 4


def test_compare_bits_tie_takes_smallest_latency():
    sent = np.tile([0, 1], 60)
    result = compare_bits(sent, delayed(sent, 2), max_latency=4, settle=2)
    print(f"alternating, delayed 2: {result}")
    assert result == {"latency": 0, "bit_errors": 0, "bits_checked": 118}


def test_compare_bits_fewest_errors_wins():
    sent = prbs(7, 200)
    received = delayed(sent, 3)
    for index in range(30, 190, 10):
        received[index] ^= 1
    result = compare_bits(sent, received, max_latency=8, settle=8)
    print(f"16 planted errors at latency 3: {result}")
    assert result["latency"] == 3 and result["bit_errors"] == 16


@pytest.mark.parametrize(
    "sent, received, keywords",
    [
        ([0, 1, 2, 0], [0, 1, 0, 0], {}),
        ([0, 1, 1, 0], [0, 1, -1, 0], {}),
        ([0, 1, 1, 0], [0, 0.5, 1, 0], {}),
        ([0, 1, 1, 0], [0, np.nan, 1, 0], {}),
        ([0, 1, 1, 0], ["0", "1", "1", "0"], {}),
        ([[0, 1], [1, 0]], [0, 1, 1, 0], {}),
        ([0, 1, 1, 0], [], {}),
        ([0, 1, 1, 0], [0, 1, 1, 0], {"max_latency": 4}),
        ([0, 1, 1, 0], [0, 1, 1, 0], {"settle": 4}),
        ([0, 1, 1, 0], [0, 1, 1, 0], {"settle": -1}),
        ([0, 1, 1, 0], [0, 1, 1, 0], {"max_latency": 1.5}),
    ],
)
def test_compare_bits_rejects(sent, received, keywords):
    arguments = {"max_latency": 1, "settle": 0} | keywords
    print(f"{sent} against {received} with {arguments}")
    with pytest.raises(ValueError):
        compare_bits(sent, received, **arguments)


# Bit alignment


# A 40 ps step is coarser than the edges, as ngspice writes between transitions.
@pytest.mark.parametrize("step", [1e-12, 40e-12])
@pytest.mark.parametrize("true_first", [0.5123e-9, 1.2345e-9, 2.4871e-9])
def test_find_bit_delay(true_first, step):
    bits = prbs(7, 60)
    t = grid(int(34e-9 / step), step)
    v = 0.3 * nrz(t, bits, true_first, rise=150e-12)
    found = find_bit_delay(t, v, bits, UI, (0.5e-9, 2.5e-9))
    print(f"bit 0 at {true_first * 1e12:.1f} ps, sampled every {step * 1e12:.0f} ps, found {found * 1e12:.2f} ps")
    assert found == pytest.approx(true_first, abs=0.5e-12)


def test_find_bit_delay_rejects():
    bits = prbs(7, 60)
    t = grid(34000, 1e-12)
    v = 0.3 * nrz(t, bits, 1.2345e-9, rise=150e-12)

    # Reject a swapped sign, a wrong pattern, a range outside the waveform and a constant pattern
    print("inverted waveform, wrong seed, bits past the end, no transition")
    with pytest.raises(ValueError, match="do not match"):
        find_bit_delay(t, -v, bits, UI, (0.5e-9, 2.5e-9))
    with pytest.raises(ValueError, match="do not match"):
        find_bit_delay(t, v, prbs(7, 60, seed=0x15), UI, (0.5e-9, 2.5e-9))
    with pytest.raises(ValueError, match="do not fit"):
        find_bit_delay(t, v, bits, UI, (5.0e-9, 9.0e-9))
    with pytest.raises(ValueError, match="no transition"):
        find_bit_delay(t, v, np.ones(60, dtype=int), UI, (0.5e-9, 2.5e-9))
    with pytest.raises(ValueError):
        find_bit_delay(t, v[:-1], bits, UI, (0.5e-9, 2.5e-9))


# Eye

# Main cursor A and postcursor B with edges one UI wide give an inner eye of
# 2 (2 A phase - B) before mid-UI and 4 (A - B)(1 - phase) after it.
MAIN = 0.2
POST = 0.05
OFFSET = 0.03
T_FIRST = 1.0e-9
BITS = prbs(7, 150)


def expected_height(phase):
    return np.where(phase <= 0.5, 2 * (2 * MAIN * phase - POST), 4 * (MAIN - POST) * (1 - phase))


def isi_waveform():
    t = grid(int((T_FIRST + (len(BITS) + 1) * UI) / STEP) + 1)
    v = MAIN * nrz(t, BITS, T_FIRST, rise=UI) + POST * nrz(t - UI, BITS, T_FIRST, rise=UI) + OFFSET
    return t, v


def test_eye_known_isi():
    t, v = isi_waveform()
    result = eye(t, v, BITS, UI, T_FIRST, phases=64, skip=2)
    print(
        f"height {result['height_max'] * 1e3:.2f} mV at {result['best_phase_ui']:.3f} UI,"
        f" width {result['width_ui']:.3f} UI"
    )

    # Check every phase against the hand result
    assert np.allclose(result["height"], expected_height(result["phase_ui"]), rtol=0, atol=1e-9)
    assert result["height_max"] == pytest.approx(2 * (MAIN - POST), abs=1e-9)
    assert result["best_phase_ui"] == 0.5
    assert result["ones_min"][32] == pytest.approx(MAIN - POST + OFFSET, abs=1e-9)
    assert result["zeros_max"][32] == pytest.approx(-(MAIN - POST) + OFFSET, abs=1e-9)

    # The eye opens at 0.125 UI and closes at the next boundary, seen to within a phase step
    assert result["width_ui"] == pytest.approx(0.875, abs=1 / 64)


def test_eye_width_at_threshold():
    t, v = isi_waveform()
    result = eye(t, v, BITS, UI, T_FIRST, phases=64, skip=2)

    # At 0 V the zeros bind, since the eye sits 30 mV high
    width_zero = eye_width_at_threshold(result, 0.0)
    width_centre = eye_width_at_threshold(result, OFFSET)
    print(f"width at 0 V {width_zero:.4f} UI, at {OFFSET * 1e3:.0f} mV {width_centre:.4f} UI")
    assert width_zero == pytest.approx(0.9 - 0.2, abs=1e-9)
    assert width_centre == pytest.approx(result["width_ui"], abs=1e-9)
    assert eye_width_at_threshold(result, 0.5) == 0.0


def worst_bit(level, first):
    """Index of the first (or last) bit at `level` that follows the other level."""
    candidates = [k for k in range(3, len(BITS) - 1) if BITS[k] == level and BITS[k - 1] != level]
    return candidates[0] if first else candidates[-1]


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("first", [True, False])
def test_eye_takes_worst_bit(level, first):
    t, v = isi_waveform()
    index = worst_bit(level, first)

    # Push one bit 120 mV towards the threshold
    inside = (t >= T_FIRST + index * UI) & (t < T_FIRST + (index + 1) * UI)
    v[inside] += -0.12 if level else 0.12
    result = eye(t, v, BITS, UI, T_FIRST, phases=64, skip=2)
    print(f"bit {index} at level {level} pushed: centre height {result['height'][32] * 1e3:.2f} mV")
    assert result["height"][32] == pytest.approx(2 * (MAIN - POST) - 0.12, abs=1e-9)
    if level:
        assert result["ones_min"][32] == pytest.approx(MAIN - POST + OFFSET - 0.12, abs=1e-9)
    else:
        assert result["zeros_max"][32] == pytest.approx(-(MAIN - POST) + OFFSET + 0.12, abs=1e-9)

    # Skip past the pushed bit
    if first:
        clean = eye(t, v, BITS, UI, T_FIRST, phases=64, skip=index + 1)
        assert clean["height"][32] == pytest.approx(2 * (MAIN - POST), abs=1e-9)


def test_eye_closed():
    t, v = isi_waveform()
    noisy = v + 0.4 * np.sin(2 * np.pi * t / (7.3 * UI))
    result = eye(t, noisy, BITS, UI, T_FIRST, phases=64, skip=2)
    print(f"closed eye: height {result['height_max'] * 1e3:.1f} mV, width {result['width_ui']}")
    assert result["height_max"] < 0 and result["width_ui"] == 0.0


def test_eye_rejects():
    t, v = isi_waveform()
    print("bits past the end, one level only, NaN, skip too large")
    with pytest.raises(ValueError, match="outside the waveform"):
        eye(t, v, np.concatenate([BITS, BITS[:5]]), UI, T_FIRST)
    with pytest.raises(ValueError, match="both ones and zeros"):
        eye(t, v, np.ones(20, dtype=int), UI, T_FIRST)
    broken = v.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        eye(t, broken, BITS, UI, T_FIRST)
    with pytest.raises(ValueError, match="skip"):
        eye(t, v, BITS, UI, T_FIRST, skip=len(BITS))


# Timing margin


@pytest.mark.parametrize(
    "phase, threshold, early, late, tolerance",
    [
        (0.5, None, 0.375, 0.5, 1 / 64),
        (0.3, None, 0.175, 0.7, 1 / 64),
        (0.5, 0.0, 0.3, 0.4, 1e-9),
        (0.75, 0.0, 0.55, 0.15, 1e-9),
        (1.3, 0.0, 0.1, 0.6, 1e-9),
        (0.1, None, 0.0, 0.0, 0.0),
        (0.95, 0.0, 0.0, 0.0, 0.0),
    ],
)
def test_timing_margin(phase, threshold, early, late, tolerance):
    t, v = isi_waveform()
    result = eye(t, v, BITS, UI, T_FIRST, phases=64, skip=2)
    found = timing_margin(result, phase, threshold=threshold)
    print(f"sample at {phase} UI, threshold {threshold}: early {found[0]:.4f}, late {found[1]:.4f} UI")
    assert found[0] == pytest.approx(early, abs=tolerance)
    assert found[1] == pytest.approx(late, abs=tolerance)


def test_timing_margin_open_everywhere_fails():
    result = {"height": np.full(16, 0.1), "phase_ui": np.arange(16) / 16}
    print("eye open at every phase")
    with pytest.raises(ValueError, match="open at every phase"):
        timing_margin(result, 0.5)


# Energy


def test_energy_constant_and_ramp():
    t = grid(11, 1e-9)
    constant = energy_per_bit_pj(t, np.full(11, 10e-3), 1.2, 2e9, 0.0, 10e-9)

    # Mean of a 5 to 15 mA ramp over 2.3 to 6.1 ns is 9.2 mA
    ramp = energy_per_bit_pj(t, 5e-3 + 1e6 * t, 1.2, 2e9, 2.3e-9, 6.1e-9)
    print(f"10 mA: {constant:.4f} pJ, ramp: {ramp:.4f} pJ")
    assert constant == pytest.approx(6.0, rel=1e-12)
    assert ramp == pytest.approx(1.2 * 9.2e-3 / 2e9 * 1e12, rel=1e-12)


def test_energy_window():
    t = np.array([0, 4.9e-9, 5.1e-9, 10e-9])
    current = np.array([20e-3, 20e-3, 4e-3, 4e-3])
    early = energy_per_bit_pj(t, current, 1.2, 2e9, 0.0, 4e-9)
    late = energy_per_bit_pj(t, current, 1.2, 2e9, 6e-9, 10e-9)
    print(f"20 mA window: {early:.3f} pJ, 4 mA window: {late:.3f} pJ")
    assert early == pytest.approx(12.0, rel=1e-12)
    assert late == pytest.approx(2.4, rel=1e-12)


@pytest.mark.parametrize(
    "current, window, message",
    [
        (-10e-3, (0.0, 10e-9), "not positive"),
        (0.0, (0.0, 10e-9), "not positive"),
        (10e-3, (-1e-9, 5e-9), "not inside"),
        (10e-3, (5e-9, 11e-9), "not inside"),
        (10e-3, (5e-9, 5e-9), "not inside"),
        (np.nan, (0.0, 10e-9), "not finite"),
    ],
)
def test_energy_rejects(current, window, message):
    t = grid(11, 1e-9)
    print(f"{current} A over {window}: expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        energy_per_bit_pj(t, np.full(11, current), 1.2, 2e9, *window)
