"""Channel model and bench driver tests"""

import numpy as np
import pytest

from channel import analysis, drivers
from channel.prbs import prbs

UI = 500e-12
START = 1e-9
WINDOW = 40e-9
SAMPLE = 5e-12


def say(message):
    print(f"[channel] {message}", flush=True)


@pytest.fixture(scope="module")
def ports():
    say("AC sweep of the channel between 50 ohm ports, 10 MHz to 4 GHz")
    return analysis.channel_response((10e6, 4e9, 400))


def test_insertion_loss_at_1ghz(ports):
    frequency, sdd21, _ = ports
    loss = analysis.insertion_loss_db(frequency, sdd21, 1e9)
    say(f"insertion loss at 1 GHz = {loss:.2f} dB")
    assert abs(loss - 14.0) <= 0.5


def test_fext_at_1ghz(ports):
    frequency, _, fext = ports
    coupling = analysis.fext_db(frequency, fext, 1e9)
    say(f"FEXT at 1 GHz = {coupling:.2f} dB")
    assert abs(coupling + 28.0) <= 1.0


def test_pads_add_little_loss():
    say("AC sweep with 200 fF at every pad")
    frequency, sdd21, _ = analysis.channel_response((10e6, 4e9, 400), pad_capacitance=200e-15)
    loss = analysis.insertion_loss_db(frequency, sdd21, 1e9)
    say(f"insertion loss at 1 GHz with pads = {loss:.2f} dB")
    assert 13.0 <= loss <= 15.5


def test_pulse_matches_inverse_fft_of_s21():
    say("transient pulse and AC sweep of driver, channel and 200 fF/50 ohm load")
    grid, pulse, predicted, cpu = analysis.channel_pulse(UI, START, WINDOW, SAMPLE)
    say(f"two 40 ns transients took {cpu:.1f} s CPU")

    # Compare peaks and the whole waveform
    measured = analysis.cursors(grid, pulse, UI)
    expected = analysis.cursors(grid, predicted, UI)
    mismatch = analysis.pulse_mismatch(pulse, predicted)
    say(f"transient peak {measured['main'] * 1e3:.1f} mV at {measured['time'] * 1e9:.3f} ns, "
        f"inverse FFT peak {expected['main'] * 1e3:.1f} mV at {expected['time'] * 1e9:.3f} ns")
    say("cursors -1, 1, 2, 3 (mV): "
        + " ".join(f"{measured[k] * 1e3:.1f}" for k in (-1, 1, 2, 3)))
    say(f"largest difference {mismatch * 100:.2f} % of the peak")

    # Allow 0.5 % of the peak. The 2 ps transient step, the line history
    # interpolation and the DC bin taken from the first bin came to under
    # 0.1 %, while a lost element, a wrong sign or a skipped breakpoint moves
    # the pulse by several percent.
    assert mismatch <= 0.005
    assert abs(measured["time"] - expected["time"]) <= 2 * SAMPLE
    assert 0.05 < measured["main"] < 0.4


def test_aggressor_crosstalk():
    say("victim idle, aggressor running PRBS9 and quiet")
    count = 60
    quiet = [0] * count
    aggressor = [int(bit) for bit in prbs(9, count)]
    grid = np.arange(0, 30e-9, SAMPLE)
    waves = []
    for bits in (None, aggressor):
        deck = drivers.deck_text(quiet, aggressor_bits=bits, ui=UI, start=START, stop=30e-9)
        data, _ = analysis.run_ngspice(deck, ["wave.txt"])
        time, vectors = data["wave.txt"]
        waves.append(np.interp(grid, time, vectors["vout"]))
    crosstalk = waves[1] - waves[0]
    peak = np.max(np.abs(crosstalk))
    say(f"far-end crosstalk peak {peak * 1e3:.1f} mV")

    # Nothing may arrive before the flight delay of about 4 ns
    assert np.max(np.abs(crosstalk[grid < START + 3.5e-9])) < 1e-4
    assert 0.005 < peak < 0.025


def driver_deck(bits, load):
    lines = ["* Driver alone"]
    lines += drivers.driver_lines("drv", "out_p", "out_n", bits, UI, START)
    lines += [f"rloadp out_p 0 {load:g}", f"rloadn out_n 0 {load:g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {START + (len(bits) + 4) * UI:g} 0 1p",
              "let vsource = v(drv_thp) - v(drv_thn)",
              "let vout = v(out_p) - v(out_n)",
              "wrdata wave.txt vsource vout", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def driver_runs():
    bits = [1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1]
    runs = {}
    for name, load in (("open", 1e6), ("matched", 50.0)):
        say(f"driver transient into {load:g} ohm a side")
        data, _ = analysis.run_ngspice(driver_deck(bits, load), ["wave.txt"])
        runs[name] = data["wave.txt"]
    return bits, runs


def settled(time, wave, bit_index):
    """Mean over the last quarter of a bit."""
    end = START + (bit_index + 0.5) * UI
    window = (time > end - UI / 4) & (time < end)
    return float(np.mean(wave[window]))


def test_driver_open_circuit_swing(driver_runs):
    _, runs = driver_runs
    time, vectors = runs["open"]
    for name in ("vsource", "vout"):
        high = settled(time, vectors[name], 3)
        low = settled(time, vectors[name], 7)
        say(f"open circuit {name}: {high * 1e3:.1f} mV and {low * 1e3:.1f} mV")
        assert high - low == pytest.approx(0.8, abs=0.005)
        assert high == pytest.approx(0.4, abs=0.003)


def test_driver_matched_swing(driver_runs):
    _, runs = driver_runs
    time, vectors = runs["matched"]
    swing = settled(time, vectors["vout"], 3) - settled(time, vectors["vout"], 7)
    say(f"swing on 50 ohm a side = {swing * 1e3:.1f} mVppd")
    assert swing == pytest.approx(0.4, abs=0.004)


def crossing(time, wave, level, after, rising):
    """First time after `after` that the wave crosses `level`."""
    index = np.nonzero(time >= after)[0]
    passed = wave[index] >= level if rising else wave[index] <= level
    if not passed.any() or index[np.argmax(passed)] == 0:
        raise AssertionError(f"no crossing of {level} after {after}")
    hit = index[np.argmax(passed)]
    fraction = (level - wave[hit - 1]) / (wave[hit] - wave[hit - 1])
    return float(time[hit - 1] + fraction * (time[hit] - time[hit - 1]))


def test_driver_edges(driver_runs):
    _, runs = driver_runs
    time, vectors = runs["open"]
    wave = vectors["vsource"]
    low, high = -0.4, 0.4

    # Falling edge at bit 4 and rising edge at bit 8
    for bit, rising in ((4, False), (8, True)):
        boundary = START + bit * UI
        level20 = low + 0.2 * (high - low)
        level80 = low + 0.8 * (high - low)
        first, last = (level20, level80) if rising else (level80, level20)
        begin = crossing(time, wave, first, boundary - UI / 2, rising)
        end = crossing(time, wave, last, boundary - UI / 2, rising)
        middle = crossing(time, wave, 0.0, boundary - UI / 2, rising)
        say(f"{'rising' if rising else 'falling'} edge {(end - begin) * 1e12:.1f} ps 20-80 %, "
            f"centre {(middle - boundary) * 1e12:.1f} ps after the bit boundary")
        assert end - begin == pytest.approx(40e-12, abs=2e-12)
        assert middle - boundary == pytest.approx(drivers.EDGE_DELAY, abs=2e-12)


def test_driver_starts_at_zero(driver_runs):
    _, runs = driver_runs
    time, vectors = runs["open"]
    for name in ("vsource", "vout"):
        say(f"{name} at t=0 is {vectors[name][0] * 1e3:.4f} mV")
        assert time[0] == 0.0
        assert abs(vectors[name][0]) < 1e-6
        before = time < START - drivers.RAMP / 2
        assert np.max(np.abs(vectors[name][before])) < 1e-6

    # The first bit arrives through an edge, so half way up lies near the start
    middle = crossing(time, vectors["vsource"], 0.2, 0.0, True)
    assert middle - START == pytest.approx(drivers.EDGE_DELAY, abs=3e-12)


# Measurement functions on signals with a known answer

def test_gain_and_sign():
    frequency = np.array([0.5e9, 1e9, 1.5e9])
    thru = 10 ** (-np.array([7.0, 14.0, 21.0]) / 20) * np.exp(-1j * np.array([1, 2, 3]))
    assert analysis.insertion_loss_db(frequency, thru, 1e9) == pytest.approx(14.0, abs=1e-9)
    assert analysis.insertion_loss_db(frequency, thru, 1.25e9) == pytest.approx(17.5, abs=1e-9)
    assert analysis.insertion_loss_db(frequency, thru / 2, 1e9) == pytest.approx(20.02, abs=0.01)
    coupled = 10 ** (-28 / 20) * np.ones(3)
    assert analysis.fext_db(frequency, coupled, 1e9) == pytest.approx(-28.0, abs=1e-9)


def test_gain_rejects_bad_sweeps():
    frequency = np.array([0.5e9, 1e9, 1.5e9])
    with pytest.raises(ValueError):
        analysis.insertion_loss_db(frequency, np.ones(3), 2e9)
    with pytest.raises(ValueError):
        analysis.insertion_loss_db(frequency, np.ones(2), 1e9)
    with pytest.raises(ValueError):
        analysis.insertion_loss_db(frequency[::-1], np.ones(3), 1e9)
    with pytest.raises(ValueError):
        analysis.insertion_loss_db(frequency, np.array([1, 0, 1]), 1e9)


def test_pulse_and_cursors():
    time = np.arange(0, 10e-9, 5e-12)
    zero = -0.2 * (time > 1e-9)
    shape = np.interp(time, [2e-9, 2.5e-9, 3e-9, 3.5e-9, 4e-9, 4.5e-9, 5e-9],
                      [0, 0.02, 0.3, 0.1, 0.05, 0.025, 0])
    pulse = analysis.pulse_response(zero + shape, zero)
    assert np.allclose(pulse, shape)
    taps = analysis.cursors(time, pulse, UI)
    assert taps["main"] == pytest.approx(0.3)
    assert taps["time"] == pytest.approx(3e-9)
    assert taps[-1] == pytest.approx(0.02)
    assert taps[1] == pytest.approx(0.1)
    assert taps[2] == pytest.approx(0.05)
    assert taps[3] == pytest.approx(0.025)
    with pytest.raises(ValueError):
        analysis.cursors(time, -shape, UI)
    with pytest.raises(ValueError):
        analysis.pulse_response(shape, shape[:-1])


def test_predicted_pulse_known_transfers():
    count = 800
    step = 5e-12
    time = np.arange(count) * step
    source = np.interp(time, [1e-9, 1.05e-9, 1.5e-9, 1.55e-9], [0, 1, 1, 0])
    frequency = np.arange(1, count // 2) / (count * step)

    # Unity, half and a delay of 20 samples
    same = analysis.predicted_pulse(frequency, np.ones(len(frequency)), source, step)
    half = analysis.predicted_pulse(frequency, 0.5 * np.ones(len(frequency)), source, step)
    delay = 20 * step
    late = analysis.predicted_pulse(frequency, np.exp(-2j * np.pi * frequency * delay), source, step)
    assert np.max(np.abs(same - source)) < 0.02
    assert np.max(np.abs(half - 0.5 * source)) < 0.01
    assert np.max(np.abs(late - np.roll(source, 20))) < 0.02
    assert analysis.pulse_mismatch(source, half) == pytest.approx(0.5, abs=0.01)

    with pytest.raises(ValueError):
        analysis.predicted_pulse(frequency * 1.5, np.ones(len(frequency)), source, step)
    with pytest.raises(ValueError):
        analysis.predicted_pulse(np.arange(1, count) / (count * step), np.ones(count - 1), source, step)


def test_wrdata_parsing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency v(a) v(a) v(b)\n 1e9 0.5 -0.25 2\n 2e9 0.25 0.5 3\n")
    scale, vectors = analysis.read_wrdata(good)
    assert np.allclose(scale, [1e9, 2e9])
    assert np.allclose(vectors["v(a)"], [0.5 - 0.25j, 0.25 + 0.5j])
    assert np.allclose(vectors["v(b)"], [2, 3])

    with pytest.raises(analysis.SimulationError):
        analysis.read_wrdata(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 nan?\n")
    with pytest.raises(analysis.SimulationError):
        analysis.read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(analysis.SimulationError):
        analysis.read_wrdata(short)
    headless = tmp_path / "headless.txt"
    headless.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(analysis.SimulationError):
        analysis.read_wrdata(headless)


def test_failed_runs_raise():
    say("ngspice on a broken deck and on a deck that writes nothing")
    broken = "* Broken\nr1 a\n.control\ntran 1p 1n\nwrdata wave.txt v(a)\n.endc\n.end\n"
    with pytest.raises(analysis.SimulationError):
        analysis.run_ngspice(broken, ["wave.txt"])
    silent = "* Silent\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(analysis.SimulationError):
        analysis.run_ngspice(silent, ["wave.txt"])


def test_driver_rejects_bad_input():
    assert drivers.ramp_points([1, 0], UI, START)[0] == (0.0, 0.0)
    with pytest.raises(ValueError):
        drivers.ramp_points([1, 2], UI, START)
    with pytest.raises(ValueError):
        drivers.ramp_points([1], UI, 0.0)
    with pytest.raises(ValueError):
        drivers.driver_lines("bad prefix", "a", "b", [1])
