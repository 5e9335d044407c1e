"""Lane bench measurements"""

import numpy as np
import pytest

from devis import lane

UI = lane.UI


def ramp_clock(period, delay, stop, step=1e-12, swing=1.2, edge=40e-12):
    """Trapezoid clock with linear edges, rising first at delay."""
    t = np.arange(0, stop, step)
    phase = np.mod(t - delay, period)
    high = period / 2
    v = np.where(phase < edge, phase / edge,
                 np.where(phase < high, 1.0, np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    v[t < delay] = 0.0
    return t, swing * v


# Crossings

def test_crossings_find_rising_and_falling_edges_at_mid_rail():
    print("crossings of a 1 GHz trapezoid clock")
    t, v = ramp_clock(1e-9, 100e-12, 3.5e-9)
    rising = lane.crossings(t, v, 0.6, rising=True)
    falling = lane.crossings(t, v, 0.6, rising=False)
    assert np.allclose(rising, [120e-12, 1120e-12, 2120e-12, 3120e-12], atol=0.01e-12)
    assert np.allclose(falling, [620e-12, 1620e-12, 2620e-12], atol=0.01e-12)


def test_crossings_interpolate_between_samples():
    print("crossing between coarse samples")
    t = np.array([0.0, 10e-12, 20e-12])
    v = np.array([0.0, 0.3, 1.2])
    assert lane.crossings(t, v, 0.6)[0] == pytest.approx(10e-12 + 10e-12 / 3, abs=1e-18)
    assert len(lane.crossings(t, v, 0.6, rising=False)) == 0


# Peak-distortion delay

def test_best_delay_picks_the_phase_of_the_widest_inner_eye():
    print("peak-distortion eye of a triangular pulse with one postcursor")
    t = np.arange(-2e-9, 10e-9, 1e-12)
    centre = 1.0e-9
    main = np.clip(1 - np.abs(t - centre) / UI, 0, None) * 0.2
    post = np.clip(1 - np.abs(t - centre - UI) / UI, 0, None) * 0.05
    delay, inner, cursor = lane.best_delay(t, main + post)
    assert delay == pytest.approx(centre, abs=UI / 64)
    assert cursor == pytest.approx(0.2, abs=0.005)
    assert inner == pytest.approx(2 * (0.2 - 0.05), abs=0.01)


def test_best_delay_moves_with_a_precursor_against_a_postcursor():
    print("precursor and postcursor in both orders")
    t = np.arange(-2e-9, 10e-9, 1e-12)
    centre = 1.0e-9

    def pulse(pre, post):
        shape = lambda at, height: np.clip(1 - np.abs(t - at) / (0.8 * UI), 0, None) * height
        return shape(centre - UI, pre) + shape(centre, 0.2) + shape(centre + UI, post)

    early = lane.best_delay(t, pulse(0.0, 0.08))
    late = lane.best_delay(t, pulse(0.08, 0.0))
    assert early[1] == pytest.approx(late[1], abs=0.005)
    assert early[0] == pytest.approx(centre, abs=UI / 32)
    assert late[0] == pytest.approx(centre, abs=UI / 32)


# Code pins

def test_code_levels_encode_sign_and_magnitude():
    print("sign-magnitude DAC codes and binary PI code")
    levels = lane.code_levels(0b1010011, {"e0": 37, "e1": -37, "d0": 0, "d1": -1})
    assert [levels[f"c{k}"] for k in range(7)] == [1, 1, 0, 0, 1, 0, 1]
    assert levels["e0s"] == 0 and levels["e1s"] == 1
    assert [levels[f"e0m{k}"] for k in range(7)] == [1, 0, 1, 0, 0, 1, 0]
    assert [levels[f"e1m{k}"] for k in range(7)] == [1, 0, 1, 0, 0, 1, 0]
    assert levels["d0s"] == 0 and not any(levels[f"d0m{k}"] for k in range(7))
    assert levels["d1s"] == 1 and levels["d1m0"] == 1
    assert levels["cal"] == 0


def test_wrap_keeps_the_nearest_image():
    print("wrap of a phase error into one UI")
    assert lane.wrap(0.7 * UI, UI) == pytest.approx(-0.3 * UI)
    assert lane.wrap(-0.7 * UI, UI) == pytest.approx(0.3 * UI)
    assert lane.wrap(0.2 * UI, UI) == pytest.approx(0.2 * UI)


# Words

def test_words_read_each_demultiplexer_at_clk250_rising():
    print("demultiplexer outputs read at clk250")
    t, clk250 = ramp_clock(4e-9, 1e-9, 17e-9, step=5e-12)
    waves = {"time": t, "v(clk250)": clk250}
    edges = lane.crossings(t, clk250, 0.6)
    pattern = {s: np.random.default_rng(k).integers(0, 2, size=(len(edges), 4)) for k, s in enumerate(lane.SLICERS)}
    for slicer in lane.SLICERS:
        for k in range(4):
            # Change each output 2 ns before its edge, so it is held around the edge.
            level = np.zeros_like(t)
            for n, edge in enumerate(edges):
                level[t >= edge - 2e-9] = pattern[slicer][n, k] * 1.2
            waves[f"v({slicer}q{k})"] = level

    class Corner:
        vdd = 1.2

    streams, found = lane.words(Corner(), waves)
    assert len(found) == len(edges)
    for slicer in lane.SLICERS:
        assert np.array_equal(streams[slicer], pattern[slicer].reshape(-1))


# Aperture

def test_aperture_is_the_lead_where_decisions_stop_following():
    print("aperture from a sweep of input leads")
    lead = np.linspace(-60e-12, 60e-12, 13)
    follows = lead < 25e-12
    assert lane.aperture_from_sweep(lead, follows) == pytest.approx(25e-12, abs=5e-12)
    shuffled = np.random.default_rng(3).permutation(13)
    assert lane.aperture_from_sweep(lead[shuffled], follows[shuffled]) == pytest.approx(25e-12, abs=5e-12)


def test_aperture_sign_follows_the_flip_side():
    print("aperture before and after the clock edge")
    lead = np.linspace(-60e-12, 60e-12, 13)
    early = lane.aperture_from_sweep(lead, lead < -22e-12)
    late = lane.aperture_from_sweep(lead, lead < 18e-12)
    assert early == pytest.approx(-25e-12, abs=0.1e-12)
    assert late == pytest.approx(15e-12, abs=0.1e-12)


def test_aperture_rejects_a_sweep_that_never_flips_or_flips_twice():
    print("aperture sweeps that can't be read")
    lead = np.linspace(-60e-12, 60e-12, 13)
    with pytest.raises(RuntimeError):
        lane.aperture_from_sweep(lead, np.ones(13, dtype=bool))
    with pytest.raises(RuntimeError):
        lane.aperture_from_sweep(lead, np.zeros(13, dtype=bool))
    twice = lead < 20e-12
    twice[-1] = True
    with pytest.raises(RuntimeError):
        lane.aperture_from_sweep(lead, twice)
    with pytest.raises(RuntimeError):
        lane.aperture_from_sweep([], [])


# Error slicers

def test_error_slicer_check_counts_false_ones_on_sent_zeros():
    print("error-slicer stream against the sent bits")
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 0] * 4, dtype=np.uint8)
    stream = np.zeros(len(sent) + 3, dtype=np.uint8)
    stream[3:] = sent & np.array([1, 0] * 20, dtype=np.uint8)
    stream[3 + 3] = 1
    wrong, zeros, share = lane.error_slicer_check(sent, stream, latency=3, settle=0)
    assert zeros == np.count_nonzero(sent == 0)
    assert wrong == 1
    ones = sent == 1
    assert share == pytest.approx((sent & np.array([1, 0] * 20))[ones].mean())


def test_error_slicer_check_uses_the_latency_given():
    print("error-slicer stream at a wrong latency")
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 0] * 4, dtype=np.uint8)
    stream = np.concatenate([np.zeros(2, dtype=np.uint8), sent])
    assert lane.error_slicer_check(sent, stream, latency=2, settle=0)[0] == 0
    assert lane.error_slicer_check(sent, stream, latency=3, settle=0)[0] > 0
    with pytest.raises(ValueError):
        lane.error_slicer_check(sent, stream[:2], latency=2, settle=0)
