"""Lane bench measurements"""

import numpy as np
import pytest

from devis import lane
from tests.waveforms import ramp_clock

UI = lane.UI


class Corner:
    vdd = 1.2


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

    streams, found = lane.words(Corner(), waves)
    assert len(found) == len(edges)
    for slicer in lane.SLICERS:
        assert np.array_equal(streams[slicer], pattern[slicer].reshape(-1))


# Error slicers

def test_error_slicer_check_counts_ones_on_each_bit_value():
    print("error-slicer stream against the sent bits")
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 0] * 4, dtype=np.uint8)
    stream = np.zeros(len(sent) + 3, dtype=np.uint8)
    stream[3:] = sent & np.array([1, 0] * 20, dtype=np.uint8)
    stream[3 + 3] = 1
    wrong, zeros, ones, compared = lane.error_slicer_check(sent, stream, latency=3, settle=0)
    assert zeros == np.count_nonzero(sent == 0)
    assert wrong == 1
    assert compared == np.count_nonzero(sent == 1)
    assert ones == np.count_nonzero((sent & np.array([1, 0] * 20))[sent == 1])


def test_error_slicer_check_uses_the_latency_given():
    print("error-slicer stream at a wrong latency")
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 0] * 4, dtype=np.uint8)
    stream = np.concatenate([np.zeros(2, dtype=np.uint8), sent])
    assert lane.error_slicer_check(sent, stream, latency=2, settle=0)[0] == 0
    assert lane.error_slicer_check(sent, stream, latency=3, settle=0)[0] > 0
    with pytest.raises(ValueError):
        lane.error_slicer_check(sent, stream[:2], latency=2, settle=0)


# Streams against the bits sent

def test_compare_stream_finds_bits_lost_before_the_clock_started():
    print("stream that starts five bits into the sequence, and one that is late by three")
    sent = lane.prbs(7, 100)
    early = sent[5:]
    result = lane.compare_stream(sent, early, settle=4)
    assert result["lead"] == 5 and result["latency"] == 0 and result["bit_errors"] == 0
    late = np.concatenate([np.zeros(3, dtype=np.uint8), sent])
    result = lane.compare_stream(sent, late, settle=4)
    assert result["lead"] == 0 and result["latency"] == 3 and result["bit_errors"] == 0
    flipped = early.copy()
    flipped[40] ^= 1
    assert lane.compare_stream(sent, flipped, settle=4)["bit_errors"] == 1


def test_compare_stream_fails_on_a_stream_too_short():
    print("stream shorter than the settling bits")
    with pytest.raises(ValueError):
        lane.compare_stream(lane.prbs(7, 100), np.zeros(3, dtype=np.uint8), settle=4)


# Even and odd spacing

def two_phase(split, stop=20e-9):
    t, clk = ramp_clock(1e-9, 0.3e-9, stop)
    _, clkb = ramp_clock(1e-9, 0.3e-9 + UI + split, stop)
    return t, clk, clkb


def test_even_odd_error_measures_clkb_against_half_a_period():
    print("clkb 12 ps late and 12 ps early")
    t, clk, clkb = two_phase(12e-12)
    assert lane.even_odd_error(t, clk, clkb, 1.2, 2e-9) == pytest.approx(12e-12, abs=0.05e-12)
    t, clk, clkb = two_phase(-12e-12)
    assert lane.even_odd_error(t, clk, clkb, 1.2, 2e-9) == pytest.approx(12e-12, abs=0.05e-12)


def test_even_odd_error_keeps_the_worst_edge_in_either_order():
    print("one clkb edge off by 30 ps, early in the run and late")
    for late_edge in (False, True):
        t, clk, clkb = two_phase(5e-12)
        moved = (t > (14e-9 if late_edge else 4e-9)) & (t < (15e-9 if late_edge else 5e-9))
        clkb = np.where(moved, np.interp(t - 25e-12, t, clkb), clkb)
        assert lane.even_odd_error(t, clk, clkb, 1.2, 2e-9) == pytest.approx(30e-12, abs=0.1e-12)


def test_even_odd_error_fails_without_clkb():
    print("no clkb edges")
    t, clk, _ = two_phase(0.0)
    with pytest.raises(ValueError):
        lane.even_odd_error(t, clk, np.zeros_like(t), 1.2, 2e-9)


# Codes from the logic

def bringup(**changes):
    result = {"pi_code": 25, "codes": {"d0": -3, "e0": 70, "d1": 0, "e1": 68}}
    result.update(changes)
    return result


def test_logic_codes_pass_the_signed_codes_through():
    print("codes of a bring-up record")
    pi_code, codes = lane.logic_codes(bringup())
    assert pi_code == 25
    assert codes == {"d0": -3, "e0": 70, "d1": 0, "e1": 68}


def test_logic_codes_refuse_a_garbled_record():
    print("bring-up records with a missing slicer, a float and codes out of range")
    with pytest.raises(RuntimeError):
        lane.logic_codes(bringup(codes={"d0": 0, "e0": 1, "d1": 2}))
    with pytest.raises(RuntimeError):
        lane.logic_codes(bringup(pi_code=25.0))
    with pytest.raises(RuntimeError):
        lane.logic_codes(bringup(pi_code=128))
    with pytest.raises(RuntimeError):
        lane.logic_codes(bringup(codes={"d0": 0, "e0": -128, "d1": 0, "e1": 0}))
    with pytest.raises(KeyError):
        lane.logic_codes({"codes": {}})


def test_bench_name_is_required(capsys):
    print("unknown bench name")
    assert lane.main(["lane.py"]) == 2
    assert lane.main(["lane.py", "eye"]) == 2


# Model's share of 1s on sent 1s

def synthetic_set(**changes):
    from tests.test_link import synthetic
    return synthetic(**changes)


def test_data_slicer_in_time_reads_the_sent_bits_at_the_peak():
    print("noiseless data slicer at the pulse peak, both phases")
    from devis.link import slicer_decisions
    from tests.test_link import peak_code

    params = synthetic_set(neighbours=0.2)
    bits, aggressor = lane.prbs(7, 120), lane.prbs(9, 120)
    for slicer, odd in (("d0", False), ("d1", True)):
        decided, decisions = slicer_decisions(params, bits, aggressor, peak_code(params, odd), 0, slicer)
        assert len(decided) >= 55 and np.all(np.diff(decided) == 2)
        assert np.array_equal(decisions, bits[decided] == 1)


def test_error_slicer_share_counts_isi_above_the_main_cursor():
    print("error slicer at the main cursor reads 1 only where both neighbours are 1")
    from devis.link import ones_on_sent_ones, slicer_decisions
    from tests.test_link import AMPLITUDE, peak_code

    params = synthetic_set(neighbours=0.25, dac_step=AMPLITUDE / 40)
    bits, aggressor = lane.prbs(7, 200), lane.prbs(9, 200)
    code = peak_code(params)
    for threshold_code, wanted in ((41, lambda before, after: before & after),
                                   (39, lambda before, after: before | after)):
        decided, decisions = slicer_decisions(params, bits, aggressor, code, threshold_code, "e0")
        share, compared = ones_on_sent_ones(decided, decisions, bits, 10, 190)
        chosen = decided[(decided >= 10) & (decided < 190) & (bits[np.clip(decided, 0, 199)] == 1)]
        expected = np.mean(wanted(bits[chosen - 1] == 1, bits[chosen + 1] == 1))
        assert compared == len(chosen)
        assert share == pytest.approx(expected)
        assert 0.1 < share < 0.9


def test_window_delay_moves_the_decision_with_the_clock():
    print("an impulse window 60 ps late decides as a clock edge 60 ps late")
    from devis.link import slicer_decisions
    from tests.test_link import DT

    bits, aggressor = lane.prbs(7, 150), lane.prbs(9, 150)
    late = synthetic_set(neighbours=0.3, clock_delay=160e-12)
    early = synthetic_set(neighbours=0.3, clock_delay=100e-12,
                          windows={s: [0.0] * 12 + [1 / DT] for s in lane.SLICERS})
    for code in (0, 20, 45):
        assert np.array_equal(slicer_decisions(late, bits, aggressor, code, 30, "e1")[1],
                              slicer_decisions(early, bits, aggressor, code, 30, "e1")[1])


def test_model_shares_give_each_error_slicer():
    print("model shares at both error slicers on a set whose error slicers sit below the main cursor")
    from tests.test_link import peak_code

    params = synthetic_set(neighbours=0.1)
    bits, aggressor = lane.prbs(7, 200), lane.prbs(9, 200)
    shares = lane.model_shares(params, bits, aggressor, peak_code(params), {"d0": 0, "e0": 20, "d1": 0, "e1": 60})
    assert shares == {"e0": 1.0, "e1": 0.0}


def test_share_needs_a_sent_one():
    print("share over bits that hold no 1")
    from devis.link import ones_on_sent_ones
    with pytest.raises(ValueError):
        ones_on_sent_ones([2, 4, 6], [1, 0, 1], np.zeros(10, dtype=int))
