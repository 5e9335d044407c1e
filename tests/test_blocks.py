"""Block-run measurements"""

import numpy as np
import pytest

from devis import blocks
from tests.waveforms import ramp_clock

UI = blocks.UI
PERIOD = blocks.CLOCK_PERIOD


# Crossings

def test_crossings_find_rising_and_falling_edges_at_mid_rail():
    print("crossings of a 1 GHz trapezoid clock")
    t, v = ramp_clock(1e-9, 100e-12, 3.5e-9)
    rising = blocks.crossings(t, v, 0.6, rising=True)
    falling = blocks.crossings(t, v, 0.6, rising=False)
    assert np.allclose(rising, [120e-12, 1120e-12, 2120e-12, 3120e-12], atol=0.01e-12)
    assert np.allclose(falling, [620e-12, 1620e-12, 2620e-12], atol=0.01e-12)


def test_crossings_interpolate_between_samples():
    print("crossing between coarse samples")
    t = np.array([0.0, 10e-12, 20e-12])
    v = np.array([0.0, 0.3, 1.2])
    assert blocks.crossings(t, v, 0.6)[0] == pytest.approx(10e-12 + 10e-12 / 3, abs=1e-18)
    assert len(blocks.crossings(t, v, 0.6, rising=False)) == 0


def test_wrap_keeps_the_nearest_image():
    print("wrap of a phase error into one UI")
    assert blocks.wrap(0.7 * UI, UI) == pytest.approx(-0.3 * UI)
    assert blocks.wrap(-0.7 * UI, UI) == pytest.approx(0.3 * UI)
    assert blocks.wrap(0.2 * UI, UI) == pytest.approx(0.2 * UI)


# Code pins

def test_code_levels_encode_sign_and_magnitude():
    print("sign-magnitude DAC codes and binary PI code")
    levels = blocks.code_levels(0b1010011, {"e0": 37, "e1": -37, "d0": 0, "d1": -1})
    assert [levels[f"c{k}"] for k in range(7)] == [1, 1, 0, 0, 1, 0, 1]
    assert levels["e0s"] == 0 and levels["e1s"] == 1
    assert [levels[f"e0m{k}"] for k in range(7)] == [1, 0, 1, 0, 0, 1, 0]
    assert [levels[f"e1m{k}"] for k in range(7)] == [1, 0, 1, 0, 0, 1, 0]
    assert levels["d0s"] == 0 and not any(levels[f"d0m{k}"] for k in range(7))
    assert levels["d1s"] == 1 and levels["d1m0"] == 1
    assert levels["cal"] == 0
    assert blocks.code_levels(0, {}, cal=1)["cal"] == 1


def test_code_levels_refuse_codes_out_of_range():
    print("codes outside the logic's range")
    with pytest.raises(ValueError):
        blocks.code_levels(128, {})
    with pytest.raises(ValueError):
        blocks.code_levels(0, {"d0": 128})
    with pytest.raises(ValueError):
        blocks.dac_levels(-128)
    assert blocks.dac_levels(-127) == [1, 1, 1, 1, 1, 1, 1, 1]
    assert blocks.dac_levels(64) == [0, 0, 0, 0, 0, 0, 0, 1]


# Stimulus

def test_symbol_driver_holds_half_the_swing_for_one_ui():
    print("lone half-swing symbol from zero differential")
    at = 4e-9
    lines = blocks.symbol_driver_lines("agg", "ain_p", "ain_n", at)
    opening = next(k for k, line in enumerate(lines) if line.startswith("vagg_ramp"))
    closing = lines.index("+ )", opening)
    values = " ".join(line[1:] for line in lines[opening + 1:closing]).split()
    points = np.array(values, dtype=float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    level = np.interp([at - UI / 2, at + UI / 2, at + 1.5 * UI], points[:, 0], points[:, 1])
    assert level == pytest.approx([0.0, blocks.SOURCE_AMPLITUDE / 2, 0.0])
    assert any(line.startswith("cagg_acp") for line in lines)


def test_pulse_train_gives_trapezoids_at_each_start():
    print("update windows as PWL")
    values = np.array(blocks.pulse_train([1e-9, 3e-9], 0.2e-9, level=2.0).split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    level = np.interp([0.9e-9, 1.1e-9, 2e-9, 3.1e-9, 3.3e-9], values[:, 0], values[:, 1])
    assert level == pytest.approx([0.0, 2.0, 0.0, 2.0, 0.0])


# Noise

def test_strongarm_noise_follows_kt_over_c_and_gain():
    print("StrongARM noise estimate against its formula")
    kt = blocks.BOLTZMANN * 300.0
    capacitance, gain = 20e-15, 4.0
    expected = np.sqrt(kt / capacitance * (4 * blocks.NOISE_GAMMA / gain + 2 / gain ** 2))
    assert blocks.strongarm_noise(300.0 - 273.15, capacitance, gain) == pytest.approx(expected, rel=1e-9)
    assert blocks.strongarm_noise(26.85, 4 * capacitance, gain) == pytest.approx(expected / 2, rel=1e-6)
    with pytest.raises(ValueError):
        blocks.strongarm_noise(25, 0.0, gain)
    with pytest.raises(ValueError):
        blocks.strongarm_noise(25, capacitance, -1.0)


def synthetic_decision(step, capacitance=20e-15, current=100e-6, gain_per_volt=3.0, vdd=1.2):
    """Drains that discharge linearly after the last clock edge, split in proportion to the input."""
    t, clock = ramp_clock(1e-9, 100e-12, 2.0e-9, step=1e-12, edge=20e-12)
    edge = 1.11e-9
    slope = current / (2 * capacitance)
    fall = np.clip(t - edge, 0, None) * slope
    common = vdd - fall
    split = gain_per_volt * step * fall / (vdd / 3)
    dp = np.clip(common - split / 2, 0, vdd)
    dn = np.clip(common + split / 2, 0, vdd)
    sink = np.where(t > edge, current, 0.0)
    return t, dp, dn, sink, clock


def test_integration_figures_recover_capacitance_and_gain():
    print("integration capacitance and gain of a synthetic decision")
    t, dp, dn, sink, clock = synthetic_decision(5e-3)
    capacitance, gain = blocks.integration_figures(t, dp, dn, sink, clock, 1.2, 5e-3)
    assert capacitance == pytest.approx(20e-15, rel=0.02)
    assert gain == pytest.approx(3.0, rel=0.02)
    t, dp, dn, sink, clock = synthetic_decision(5e-3, capacitance=40e-15, gain_per_volt=6.0)
    capacitance, gain = blocks.integration_figures(t, dp, dn, sink, clock, 1.2, 5e-3)
    assert capacitance == pytest.approx(40e-15, rel=0.02)
    assert gain == pytest.approx(6.0, rel=0.02)


def test_integration_figures_fail_without_a_discharge():
    print("a decision whose drains stay at the supply")
    t, dp, dn, sink, clock = synthetic_decision(5e-3)
    with pytest.raises(RuntimeError):
        blocks.integration_figures(t, np.full_like(t, 1.2), np.full_like(t, 1.2), sink, clock, 1.2, 5e-3)
    with pytest.raises(RuntimeError):
        blocks.integration_figures(t, dp, dn, sink, np.zeros_like(t), 1.2, 5e-3)


# DAC law

def test_threshold_plan_puts_every_slicer_at_zero_first():
    print("threshold plan over nine codes")
    plan = blocks.threshold_plan(blocks.DAC_CODES)
    assert plan[0] == {s: 0 for s in blocks.SLICERS}
    measured = sorted(code for group in plan[1:] for code in group.values() if code != 0)
    assert measured == [c for c in blocks.DAC_CODES if c != 0]
    with pytest.raises(ValueError):
        blocks.threshold_plan([-16, 16])


def test_dac_law_takes_each_code_from_its_own_slicers_zero():
    print("DAC law from four slicers with unequal offsets")
    plan = blocks.threshold_plan([-32, -16, 0, 16, 32])
    offsets = {"d0": 2e-3, "e0": -1e-3, "d1": 0.5e-3, "e1": -3e-3}
    found = [{s: offsets[s] + 2.5e-3 * group[s] for s in blocks.SLICERS} for group in plan]
    owner = {code: slicer for slicer, code in plan[1].items()}
    found[1][owner[16]] += 1e-3
    codes, law, found_offsets = blocks.dac_law(plan, found)
    assert codes == [-32, -16, 0, 16, 32]
    assert law == pytest.approx([-80e-3, -40e-3, 0.0, 41e-3, 80e-3])
    assert found_offsets == pytest.approx(offsets)
    with pytest.raises(ValueError):
        blocks.dac_law(plan[1:], found[1:])


# Interpolator table

def synthetic_table_run(tag_of_code, codes_in_order, registered=True, start=5e-9, stride=32):
    """clk250 edges a cycle apart, the code read on the pins at each, and one clk and clkb edge a clock period.

    A cycle lasts 4 ns plus the code step. The clk edges of a cycle sit 0.2 ns plus a tag of the
    code held before each whole period to the cycle's end, clkb half a period earlier. A registered
    interpolator holds the code read at an edge through the next cycle, an unregistered one the
    code read at the end of the cycle.
    """
    cycle = blocks.CLK250_PERIOD + stride * PERIOD / 128
    clk250 = start + np.arange(len(codes_in_order)) * cycle
    even, odd = [], []
    for n, end in enumerate(clk250[1:]):
        held = codes_in_order[n] if registered else codes_in_order[n + 1]
        for k in range(4):
            edge = end - 0.2e-9 + tag_of_code(held) - k * PERIOD
            even.append(edge)
            odd.append(edge - UI)
    return clk250, np.asarray(codes_in_order), np.array(sorted(even)), np.array(sorted(odd))


def test_table_takes_the_code_each_interpolator_held_and_the_later_repeat():
    print("interpolator table from synthetic counter runs, registered and not")
    order = [0, 32, 64, 96, 0, 32]
    tag = lambda code: code * 0.1e-12
    for registered in (True, False):
        clk250, codes, even, odd = synthetic_table_run(tag, order, registered)

        # Give the first cycle a settling error that the repeat must replace
        even[:4] += 30e-12
        table = blocks.table_from_edges(clk250, codes, even, odd, registered, 32)
        assert sorted(table) == [0, 32, 64, 96]
        for code, (even_edge, odd_edge) in table.items():
            n = max(k for k in range(len(order) - 1) if (order[k] if registered else order[k + 1]) == code)
            assert even_edge == pytest.approx(clk250[n + 1] - 0.2e-9 + tag(code), abs=1e-15)
            assert odd_edge == pytest.approx(even_edge - UI, abs=1e-15)


def test_table_passes_over_a_cycle_with_a_lost_edge_or_a_wrong_length():
    print("interpolator table with a lost clkb edge, a short clk250 cycle and no code step")
    tag = lambda code: 0.0
    clk250, codes, even, odd = synthetic_table_run(tag, [0, 32, 64, 96, 0])
    odd = np.delete(odd, 4 * 2 + 3)
    assert sorted(blocks.table_from_edges(clk250, codes, even, odd, True, 32)) == [0, 32, 96]
    clk250, codes, even, odd = synthetic_table_run(tag, [0, 32, 64, 96, 0])
    clk250[3] -= 1.5e-9
    assert sorted(blocks.table_from_edges(clk250, codes, even, odd, True, 32)) == [0, 32]
    clk250, codes, even, odd = synthetic_table_run(tag, [0, 32, 64, 96, 0], stride=0)
    assert sorted(blocks.table_from_edges(clk250, codes, even, odd, True, 32)) == []


def test_fill_table_runs_straight_between_measured_codes_through_the_wrap():
    print("128 codes from every 32nd, with a bent quadrant")
    phase = {0: 0.90e-9, 32: 0.90e-9 + 260e-12, 64: 0.90e-9 + 500e-12, 96: 0.90e-9 + 750e-12}
    measured = {code: (value, value + UI) for code, value in phase.items()}
    filled = blocks.fill_table(measured)
    assert len(filled) == 128
    assert np.mod(filled[16][0], PERIOD) == pytest.approx(np.mod(0.90e-9 + 130e-12, PERIOD), abs=1e-15)
    assert np.mod(filled[112][0], PERIOD) == pytest.approx(np.mod(0.90e-9 + 875e-12, PERIOD), abs=1e-15)
    steps = np.diff([filled[c][0] for c in range(128)])
    assert np.all(steps > 0)
    assert steps[:32].mean() == pytest.approx(260e-12 / 32, rel=1e-9)


def test_fill_table_refuses_a_falling_phase_or_too_few_codes():
    print("measured codes whose phase falls, and a single code")
    falling = {0: (0.1e-9, 0.6e-9), 32: (0.05e-9, 0.55e-9), 64: (0.6e-9, 1.1e-9), 96: (0.85e-9, 1.35e-9)}
    with pytest.raises(RuntimeError):
        blocks.fill_table(falling)
    with pytest.raises(RuntimeError):
        blocks.fill_table({0: (0.1e-9, 0.6e-9)})


def test_interpolator_registered_reads_the_cell_pins(tmp_path):
    print("interpolator with and without rclk")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 rclk out vdd vss\n.ends\n")
    assert blocks.interpolator_registered(netlist)
    netlist.write_text(".SUBCKT pi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 out vdd vss\n.ends\n")
    assert not blocks.interpolator_registered(netlist)
    netlist.write_text(".subckt pipe a b\n.ends\n")
    with pytest.raises(RuntimeError):
        blocks.interpolator_registered(netlist)


def test_counter_refuses_a_stride_that_is_not_a_power_of_two():
    print("counter strides")
    assert any(line.startswith("aflop5 ") for line in blocks.counter_lines(1.2, 32))
    assert not any(line.startswith("aflop4 ") for line in blocks.counter_lines(1.2, 32))
    with pytest.raises(ValueError):
        blocks.counter_lines(1.2, 24)


def test_sampling_instants_add_the_aperture_in_the_launch_frame():
    print("sampling instants modulo 1 ns, bit k launched at k UI")
    table = {c: (blocks.START + 37e-9 + 0.98e-9, blocks.START + 40e-9 + 0.49e-9) for c in range(128)}
    even, odd = blocks.sampling_instants(table, 30e-12)
    assert even[3] == pytest.approx(0.01e-9, abs=1e-15)
    assert odd[3] == pytest.approx(0.52e-9, abs=1e-15)
    assert all(0 <= value < PERIOD for value in even + odd)


def test_even_odd_spacing_takes_the_worst_code_of_either_sign():
    print("even and odd spacing with errors of both signs")
    late = {0: (1e-9, 1.5e-9 + 12e-12), 1: (2e-9, 2.5e-9 - 20e-12), 2: (3e-9, 3.5e-9)}
    assert blocks.even_odd_spacing(late) == pytest.approx(20e-12)
    early = {0: (1e-9, 1.5e-9 - 12e-12), 1: (2e-9, 2.5e-9 + 20e-12)}
    assert blocks.even_odd_spacing(early) == pytest.approx(20e-12)
    wrapped = {0: (1.9e-9, 1.9e-9 + 0.5e-9 + 7e-12 - PERIOD)}
    assert blocks.even_odd_spacing(wrapped) == pytest.approx(7e-12)


# Aperture

def test_aperture_is_the_lead_where_decisions_stop_following():
    print("aperture from a sweep of input leads")
    lead = np.linspace(-60e-12, 60e-12, 13)
    follows = lead < 25e-12
    assert blocks.aperture_from_sweep(lead, follows) == pytest.approx(25e-12, abs=5e-12)
    shuffled = np.random.default_rng(3).permutation(13)
    assert blocks.aperture_from_sweep(lead[shuffled], follows[shuffled]) == pytest.approx(25e-12, abs=5e-12)


def test_aperture_sign_follows_the_flip_side():
    print("aperture before and after the clock edge")
    lead = np.linspace(-60e-12, 60e-12, 13)
    early = blocks.aperture_from_sweep(lead, lead < -22e-12)
    late = blocks.aperture_from_sweep(lead, lead < 18e-12)
    assert early == pytest.approx(-25e-12, abs=0.1e-12)
    assert late == pytest.approx(15e-12, abs=0.1e-12)


def test_aperture_rejects_a_sweep_that_never_flips_or_flips_twice():
    print("aperture sweeps that can't be read")
    lead = np.linspace(-60e-12, 60e-12, 13)
    with pytest.raises(RuntimeError):
        blocks.aperture_from_sweep(lead, np.ones(13, dtype=bool))
    with pytest.raises(RuntimeError):
        blocks.aperture_from_sweep(lead, np.zeros(13, dtype=bool))
    twice = lead < 20e-12
    twice[-1] = True
    with pytest.raises(RuntimeError):
        blocks.aperture_from_sweep(lead, twice)
    with pytest.raises(RuntimeError):
        blocks.aperture_from_sweep([], [])


# Runs

def test_setup_refuses_a_missing_header(tmp_path, monkeypatch):
    print("bench started without the corner's files")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        blocks.Setup()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(SystemExit):
        blocks.Setup()


def split_edges(split, count=12, lose=None):
    even = 3e-9 + np.arange(count) * PERIOD
    odd = even + UI + split
    if lose is not None:
        odd = np.delete(odd, lose)
    return even, odd


@pytest.mark.parametrize("split", [12e-12, -7e-12])
def test_settled_split_reads_the_last_periods_with_its_sign(split):
    print("settled clk to clkb split, late and early")
    even, odd = split_edges(split)
    odd[:4] += 40e-12
    assert blocks.settled_split(even, odd, even[-1] + PERIOD + 1e-12) == pytest.approx(split, abs=1e-15)


def test_settled_split_refuses_a_short_hold_or_a_lost_clkb():
    print("too few periods in the hold, and a lost clkb edge")
    even, odd = split_edges(5e-12, count=4)
    with pytest.raises(RuntimeError):
        blocks.settled_split(even, odd, even[-1] + PERIOD + 1e-12)
    even, odd = split_edges(5e-12, lose=9)
    with pytest.raises(RuntimeError):
        blocks.settled_split(even, odd, even[-1] + PERIOD + 1e-12)
