"""Lane model tests"""

import time
from pathlib import Path

import numpy as np
import pytest

from devis.link import LaneModel
from devis.parameters import LinkParameters, ParameterError, load

CASES = Path(__file__).parent / "cases"
UI = 500e-12
STEP = 2 * UI / 128
DT = 5e-12
PEAK = 2e-9
AMPLITUDE = 0.1
CODES = {"d0": 0, "e0": 0, "d1": 0, "e1": 0}


def say(message):
    print(f"[link] {message}", flush=True)


def triangle(t):
    return np.clip(1 - np.abs(t) / UI, 0, None)


def synthetic(amplitude=AMPLITUDE, fext=0.0, noise=1e-3, clock_delay=0.0, odd_skew=0.0, dac_step=2.5e-3,
              rj=0.0, dj=0.0, offsets=None, cal_leak=0.5, neighbours=0.0, windows=None):
    """Triangle pulse two UI wide at its base, peaking PEAK after launch, so each phase has
    one main cursor and one neighbour; FEXT is a one-UI rectangle of height `fext` centred
    on the same peak, so it adds exactly one cursor at any phase. With `neighbours` the
    pulse gains that share of the triangle one UI either side, which closes the eye
    symmetrically about the peak."""
    t = np.arange(int(round(4 * UI / DT)) + 1) * DT - 2 * UI
    pulse = amplitude * (triangle(t) + neighbours * (triangle(t - UI) + triangle(t + UI)))
    coupled = np.where(np.abs(t) < UI / 2, fext, 0.0)
    codes = list(range(-127, 128))
    even = [float(np.mod(clock_delay + k * STEP, 2 * UI)) for k in range(128)]
    odd = [float(np.mod(value + UI + odd_skew, 2 * UI)) for value in even]
    return LinkParameters(
        corner="typ", generator="tests/test_link.py synthetic", ui=UI, pulse_dt=DT,
        pulse_t0=PEAK - 2 * UI, pulse=pulse.tolist(), fext=coupled.tolist(), noise_rms_v=noise,
        dac_codes=codes, dac_thresholds_v=[dac_step * code for code in codes],
        slicer_offsets_v=offsets or {"d0": 0.0, "e0": 0.0, "d1": 0.0, "e1": 0.0},
        sample_even_s=even, sample_odd_s=odd, rj_ui_rms=rj, dj_ui=dj, cal_leak=cal_leak,
        window_dt=DT, window_t0=0.0, windows=windows or {name: [1 / DT] for name in CODES})


def peak_code(params, odd=False):
    """PI code whose sampling instant lands on the pulse peak, modulo a UI."""
    table = np.asarray(params.sample_odd_s if odd else params.sample_even_s)
    distance = np.abs((table - PEAK + UI / 2) % UI - UI / 2)
    return int(np.argmin(distance))


def run(lane, cycles, pi_code, codes=CODES, cal_short=False):
    streams = {name: [] for name in CODES}
    for _ in range(cycles):
        for name, bits in lane.cycle(pi_code, codes, cal_short).items():
            streams[name] += bits
    return {name: np.array(bits) for name, bits in streams.items()}


def sample_times(lane, cycles, odd=False):
    """Sampling instants of a still clock since cycle 0, from the model's own clock phase."""
    params = lane.params
    code = lane.pi_code
    offset = float(np.mod(params.sample_odd_s[code] - params.sample_even_s[code], 2 * UI)) if odd else 0.0
    return np.arange(4 * cycles) * 2 * UI + lane.phase + offset


def decided_bits(lane, cycles, odd=False, bit_period=UI):
    """Index of the bit at the pulse peak for every sample of a still clock."""
    return np.round((sample_times(lane, cycles, odd) - PEAK) / bit_period).astype(int)


def test_decisions_follow_the_sent_bits():
    say("noiseless triangle pulse sampled at its peak: every decision is the sent bit")
    params = synthetic(clock_delay=100e-12)
    code = peak_code(params)
    lane = LaneModel(params, noise=False, code_latency=0)
    streams = run(lane, 200, code)
    sent = np.array(lane.sent)
    for name, odd in (("d0", False), ("d1", True)):
        index = decided_bits(lane, 200, odd)
        expected = np.where(index >= 0, sent[np.clip(index, 0, None)], 0)
        assert np.array_equal(streams[name], expected), name
    assert len(sent) >= 1590


def test_error_slicer_threshold_and_sign():
    say("error slicer at +60 mV reads 1 only on sent 1s, at -60 mV only misses sent 0s")
    params = synthetic()
    code = peak_code(params)
    lane = LaneModel(params, noise=False, code_latency=0)
    streams = run(lane, 100, code, {"d0": 0, "e0": 24, "d1": 0, "e1": -24})
    sent = np.array(lane.sent)
    even = decided_bits(lane, 100)
    odd = decided_bits(lane, 100, odd=True)
    keep_even, keep_odd = even >= 0, odd >= 0
    assert np.array_equal(streams["e0"][keep_even], sent[even[keep_even]])
    assert np.array_equal(streams["e1"][keep_odd], sent[odd[keep_odd]])

    # Just above the main cursor nothing reads 1
    lane = LaneModel(params, noise=False, code_latency=0)
    streams = run(lane, 100, code, {"d0": 0, "e0": 41, "d1": 0, "e1": -41})
    assert streams["e0"].sum() == 0
    assert streams["e1"].all()


def test_offset_adds_to_threshold():
    say("a slicer offset of -99 mV with code 0 against a sent 0 (-100 mV) reads 0, at -101 mV reads 1")
    for offset, expected in ((-0.099, 0), (-0.101, 1)):
        params = synthetic(offsets={"d0": offset, "e0": 0.0, "d1": 0.0, "e1": 0.0})
        code = peak_code(params)
        lane = LaneModel(params, noise=False, code_latency=0)
        streams = run(lane, 60, code)
        sent = np.array(lane.sent)
        index = decided_bits(lane, 60)
        zeros = (index >= 0) & (sent[np.clip(index, 0, None)] == 0)
        assert set(streams["d0"][zeros]) == {expected}


def test_frequency_offset_walk():
    say("+500 ppm: the data gains 0.0005 UI a UI, so 8000 UI later the decided bit is 4 bits further on")
    ppm = 500
    params = synthetic()
    code = peak_code(params)
    lane = LaneModel(params, ppm=ppm, noise=False, code_latency=0)
    cycles = 1000
    streams = run(lane, cycles, code)
    sent = np.array(lane.sent)
    index = decided_bits(lane, cycles, bit_period=UI * (1 - ppm * 1e-6))
    still = decided_bits(lane, cycles)
    assert index[-1] - still[-1] == 4

    # Samples within 0.05 UI of a bit edge are left out
    times = sample_times(lane, cycles)
    phase = ((times - PEAK) / (UI * (1 - ppm * 1e-6))) % 1
    clear = (index >= 0) & (np.abs(phase - 0.5) > 0.05)
    assert np.array_equal(streams["d0"][clear], sent[index[clear]])


def test_code_latency_and_wrap():
    say("a code change applies two cycles after the call; 127 to 0 moves the clock one step later")
    params = synthetic()
    lane = LaneModel(params, noise=False, code_latency=2)
    for code in (127, 127, 127, 0, 0, 0):
        lane.cycle(code, CODES, False)
    assert lane.sampling_code_history == [0, 0, 127, 127, 127, 0]
    lane = LaneModel(params, noise=False, code_latency=0)
    lane.cycle(127, CODES, False)
    before = lane.phase
    lane.cycle(0, CODES, False)
    assert lane.phase - before == pytest.approx(STEP, abs=1e-15)
    lane.cycle(127, CODES, False)
    assert lane.phase == pytest.approx(before, abs=1e-15)


def test_calibration_short_and_idle():
    say("cal_short scales the victim and the FEXT by cal_leak; an idle far end leaves offset, FEXT and noise")
    params = synthetic(cal_leak=0.5, fext=0.01)
    code = peak_code(params)

    # Error slicers at +70 mV see the victim's 100 mV open, and its 50 mV through the switch not
    lane = LaneModel(params, noise=False, aggressor=False, code_latency=0)
    assert run(lane, 50, code, {"d0": 0, "e0": 28, "d1": 0, "e1": 28})["e0"].sum() > 50
    lane = LaneModel(params, noise=False, aggressor=False, code_latency=0)
    assert run(lane, 50, code, {"d0": 0, "e0": 28, "d1": 0, "e1": 28}, cal_short=True)["e0"].sum() == 0
    lane = LaneModel(params, noise=False, aggressor=False, code_latency=0)
    assert run(lane, 50, code, {"d0": 0, "e0": 16, "d1": 0, "e1": 16}, cal_short=True)["e0"].sum() > 50

    # Idle: the victim stops and so does its PRBS, the aggressor's 10 mV still toggles d0
    lane = LaneModel(params, noise=False, code_latency=0)
    lane.far_end_idle = True
    streams = run(lane, 200, code)
    assert lane.sent == []
    assert 0.4 < streams["d0"].mean() < 0.6
    assert run(lane, 200, code, {"d0": 0, "e0": 5, "d1": 0, "e1": -5})["e0"].sum() == 0
    lane.far_end_idle = False
    run(lane, 10, code)
    assert 70 <= len(lane.sent) <= 90

    # Close the switch on the idle far end: the 10 mV FEXT is halved with the victim
    for cal_short, ones in ((False, True), (True, False)):
        lane = LaneModel(params, noise=False, code_latency=0)
        lane.far_end_idle = True
        assert bool(run(lane, 100, code, {"d0": 0, "e0": 3, "d1": 0, "e1": 3}, cal_short=cal_short)["e0"].any()) == ones

    # Doubling the coupling lifts the 10 mV FEXT over a 15 mV threshold
    for gain, ones in ((1.0, False), (2.0, True)):
        lane = LaneModel(params, noise=False, code_latency=0, xtalk_gain=gain)
        lane.far_end_idle = True
        assert bool(run(lane, 100, code, {"d0": 0, "e0": 6, "d1": 0, "e1": 6})["e0"].any()) == ones


def test_noise_and_jitter_are_seeded():
    say("same seed, same decisions; noise of 30 mV at a 20 mV margin gives errors")
    params = synthetic(noise=30e-3, rj=0.01)
    code = peak_code(params)
    first = run(LaneModel(params, seed=3), 100, code, {"d0": 0, "e0": 32, "d1": 0, "e1": 32})
    again = run(LaneModel(params, seed=3), 100, code, {"d0": 0, "e0": 32, "d1": 0, "e1": 32})
    other = run(LaneModel(params, seed=4), 100, code, {"d0": 0, "e0": 32, "d1": 0, "e1": 32})
    assert all(np.array_equal(first[name], again[name]) for name in CODES)
    assert not np.array_equal(first["e0"], other["e0"])


def test_stuck_slicer():
    say("stuck e1 reads 1 throughout")
    lane = LaneModel(synthetic(), stuck={"e1": 1})
    streams = run(lane, 20, 0)
    assert streams["e1"].all()
    with pytest.raises(ValueError):
        LaneModel(synthetic(), stuck={"q9": 1})


def test_eye_centre_codes():
    say("eye centres: even at the pulse peak, odd 20 ps early when clkb lags by 20 ps")
    params = synthetic(clock_delay=130e-12, odd_skew=20e-12, neighbours=0.3)
    lane = LaneModel(params, noise=False)
    lane.cycle(0, CODES, False)
    centres = lane.eye_centre_codes(near=40)
    even = (PEAK - 130e-12) % UI / STEP
    assert centres["even"] == int(round(even))
    assert centres["odd"] == int(round(even - 20e-12 / STEP))
    assert lane.eye_centre_codes(near=100)["even"] == int(round(even)) + 64


def test_codes_out_of_range_fail():
    say("a code outside the measured DAC law or outside -127..127 fails")
    params = synthetic()
    narrow = LinkParameters(**{**params.__dict__, "dac_codes": [-10, 0, 10], "dac_thresholds_v": [-0.025, 0.0, 0.025]})
    lane = LaneModel(narrow, code_latency=0)
    lane.cycle(0, CODES, False)
    with pytest.raises(ParameterError):
        lane.cycle(0, {"d0": 11, "e0": 0, "d1": 0, "e1": 0}, False)
    with pytest.raises(ValueError):
        LaneModel(params).cycle(0, {"d0": 128, "e0": 0, "d1": 0, "e1": 0}, False)


def test_typical_set_runs_fast_and_clean():
    say("typical set at its eye centre: no data errors in 4000 cycles, cost a cycle printed")
    params = load(CASES / "model_typ.json")
    lane = LaneModel(params, seed=1)
    code = lane.eye_centre_codes()["even"]
    start = time.process_time()
    streams = run(lane, 4000, code)
    cost = (time.process_time() - start) / 4000
    say(f"{cost * 1e6:.0f} us a cycle")
    sent = np.array(lane.sent)
    for name in ("d0", "d1"):
        errors = []
        for parity in (0, 1):
            reference = sent[parity::2]
            errors += [np.count_nonzero(streams[name][100:3900] != reference[100 - lag:3900 - lag]) for lag in range(20)]
        assert min(errors) == 0, name
    assert cost < 1e-3
