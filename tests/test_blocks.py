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

def test_every_top_level_slicer_starts_in_reset():
    lines = ["* deck", "xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd 0 bias"]
    lines += blocks.slicer_block_lines({s: ("inp", "inn") for s in blocks.SLICERS}, blocks.LANE_CODES,
                                       blocks.REFERENCES, 1e-9)
    names = blocks.slicer_instances(lines)
    assert names == [f"xk{s}" for s in blocks.SLICERS]
    start = blocks.reset_start(names, 1.14)
    assert len(start) == 1 and start[0].startswith(".ic ")
    for name in names:
        assert f"v({name}.dp)=1.14" in start[0] and f"v({name}.dn)=1.14" in start[0]
    assert blocks.reset_start([], 1.2) == []


def test_threshold_groups_hold_the_lane_code_mix():
    print("threshold groups: calibration mix first, then two small and two large codes a group")
    groups = blocks.THRESHOLD_GROUPS
    assert groups[0] == {s: 0 for s in blocks.SLICERS}
    for group in groups[1:]:
        assert max(abs(group["d0"]), abs(group["d1"])) <= 32
        assert min(abs(group["e0"]), abs(group["e1"])) >= 40
    codes = [code for group in groups[1:] for code in group.values() if code != 0]
    assert len(codes) == len(set(codes))
    assert min(codes) == -127 and max(codes) == 127 and 1 in codes and -1 in codes


def test_dac_law_takes_each_code_from_its_own_slicers_zero():
    print("DAC law from four slicers with unequal offsets")
    plan = [{s: 0 for s in blocks.SLICERS}, {"d0": 16, "e0": -16, "d1": 32, "e1": -32}]
    offsets = {"d0": 2e-3, "e0": -1e-3, "d1": 0.5e-3, "e1": -3e-3}
    found = [{s: offsets[s] + 2.5e-3 * group[s] for s in blocks.SLICERS} for group in plan]
    found[1]["d0"] += 1e-3
    codes, law, found_offsets = blocks.dac_law(plan, found)
    assert codes == [-32, -16, 0, 16, 32]
    assert law == pytest.approx([-80e-3, -40e-3, 0.0, 41e-3, 80e-3])
    assert found_offsets == pytest.approx(offsets)
    with pytest.raises(ValueError):
        blocks.dac_law(plan[1:], found[1:])


# Sensitivity windows

def test_pulse_centroids_refer_to_each_clock_edge():
    print("two pin pulses, their areas and their centroids after the clock edge")
    t = np.arange(0, 4e-9, 1e-12)
    centres = np.array([1.05e-9, 2.12e-9])
    edges = np.array([1.0e-9, 2.0e-9])
    difference = sum(5e-3 * np.exp(-0.5 * ((t - c) / 8e-12) ** 2) for c in centres)
    areas, centroids = blocks.pulse_centroids(t, difference, centres, edges)
    assert areas == pytest.approx(5e-3 * 8e-12 * np.sqrt(2 * np.pi), rel=1e-3)
    assert centroids == pytest.approx([50e-12, 120e-12], abs=0.05e-12)
    with pytest.raises(RuntimeError):
        blocks.pulse_centroids(t, -difference, centres, edges)


def test_window_from_samples_normalises_and_keeps_the_area():
    print("a triangle window from unevenly spaced samples")
    centroids = np.array([-100, -81, -58, -42, -19, 3, 18, 41, 62, 79, 103, 121, 142, 160, 181, 199, 221, 238, 262]) * 1e-12
    triangle = lambda x: np.clip(1 - np.abs(x - 60e-12) / 80e-12, 0, None) / 80e-12
    first, weights, area = blocks.window_from_samples(centroids, 0.93 * triangle(centroids), 10e-12)
    assert np.sum(weights) * 10e-12 == pytest.approx(1.0)
    assert area == pytest.approx(0.93, rel=0.03)
    grid = first + 10e-12 * np.arange(len(weights))
    assert np.sum(weights * grid) * 10e-12 == pytest.approx(60e-12, abs=1.5e-12)


def test_window_from_samples_refuses_a_window_cut_by_the_sweep():
    print("a window whose samples end on its peak")
    centroids = np.linspace(-100e-12, 60e-12, 9)
    with pytest.raises(RuntimeError, match="ends"):
        blocks.window_from_samples(centroids, np.exp(-0.5 * (centroids / 60e-12) ** 2), 10e-12)


def test_common_window_grid_aligns_windows_of_unequal_spans():
    print("windows of two spans on one grid, each of unit area")
    dt = 10e-12
    found = {s: {"t0": -20e-12, "weights": np.full(5, 1 / (5 * dt))} for s in ("d0", "d1")}
    found |= {s: {"t0": 10e-12, "weights": np.full(8, 1 / (8 * dt))} for s in ("e0", "e1")}
    first, windows = blocks.common_window_grid(found, dt)
    assert first == pytest.approx(-20e-12)
    assert all(len(w) == 11 for w in windows.values())
    assert all(sum(w) * dt == pytest.approx(1.0) for w in windows.values())
    assert windows["e0"][:3] == [0.0, 0.0, 0.0]


def test_data_level_code_reads_the_law_backwards():
    print("code of the main cursor on a bent law")
    codes = [-64, 0, 32, 64, 96]
    law = [-0.16, 0.0, 0.08, 0.17, 0.25]
    assert blocks.data_level_code(codes, law, 0.17) == 64
    assert blocks.data_level_code(codes, law, 0.125) == 48
    assert blocks.data_level_code(codes, law, 0.9) == 96


def test_kickback_ripple_sees_a_periodic_kick_and_ignores_a_slow_pulse():
    print("clock-rate ripple against a slow pulse")
    t = np.arange(0, 12e-9, 10e-12)
    slow = 0.02 * np.exp(-0.5 * ((t - 6e-9) / 4e-9) ** 2)
    kick = 2e-3 * np.sign(np.sin(2 * np.pi * t / PERIOD))
    assert blocks.kickback_ripple(slow + kick, 100) == pytest.approx(4e-3, rel=0.1)
    assert blocks.kickback_ripple(slow, 100) < 0.1e-3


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


def test_sampling_instants_are_the_clock_edges_in_the_launch_frame():
    print("sampling instants modulo 1 ns, bit k launched at k UI")
    table = {c: (blocks.START + 37e-9 + 0.98e-9, blocks.START + 40e-9 + 0.49e-9) for c in range(128)}
    even, odd = blocks.sampling_instants(table)
    assert even[3] == pytest.approx(0.98e-9, abs=1e-15)
    assert odd[3] == pytest.approx(0.49e-9, abs=1e-15)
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


def test_window_parts_hold_their_own_references_and_the_probes_first():
    print("window search decks: a reference of each kind in every deck, every delay once, the probes in the first")
    parts = blocks.window_parts({"data": 0, "error": 66}, {"data": -1e-3, "error": 0.17})
    assert len(parts) == blocks.WINDOW_DECKS
    for part in parts:
        for kind in ("data", "error"):
            assert sum(1 for c in part if c["kind"] == kind and c["delay"] is None) == 1
    delays = sorted(c["delay"] for part in parts for c in part if c["kind"] == "error" and c["delay"] is not None)
    assert delays == pytest.approx(blocks.window_delays())
    assert all(c["code"] == 66 for part in parts for c in part if c["kind"] == "error")
    assert [c["kind"] for c in parts[0][:2]] == ["probe", "probe"]
    assert not any(c["kind"] == "probe" for part in parts[1:] for c in part)


def test_windows_from_search_turn_threshold_shifts_into_a_window():
    print("threshold shifts of a known window give it back, each deck against its own reference")
    parts = blocks.window_parts({"data": 0, "error": 66}, {"data": 0.0, "error": 0.17})
    shape = {"data": lambda x: np.clip(1 - np.abs(x - 50e-12) / 90e-12, 0, None) / 90e-12,
             "error": lambda x: np.clip(1 - np.abs(x - 80e-12) / 90e-12, 0, None) / 90e-12}
    area, lag, skew = 0.8e-12, 4e-12, 10e-12
    found = []
    for index, part in enumerate(parts):
        values = []
        for copy in part:
            base = (0.003 if copy["kind"] == "error" else -0.001) + 0.005 * index
            if copy["delay"] is None or copy["kind"] == "probe":
                values.append(base)
            else:
                values.append(base - area * shape[copy["kind"]](copy["delay"] + lag - skew))
        found.append(values)
    windows = blocks.windows_from_search(parts, found, area, lag, skew)
    assert windows["data"]["centroid"] == pytest.approx(50e-12, abs=2e-12)
    assert windows["error"]["centroid"] == pytest.approx(80e-12, abs=2e-12)
    assert windows["data"]["area"] == pytest.approx(1.0, rel=0.05)


def test_search_forces_a_zero_before_every_comparison():
    print("search sources: a forced period before each comparing period, moves halving")
    lines, read = blocks.search_lines("clk", 1e-9, 4, 0.1)
    force = np.array(lines[2].split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    edges = 1e-9 + PERIOD * np.arange(blocks.search_periods(4))
    level = np.interp(edges + 0.1e-9, force[:, 0], force[:, 1])
    settle = blocks.TRACK_SETTLE
    assert level[:settle] == pytest.approx(0.0)
    assert level[settle::2][:4] == pytest.approx(blocks.TRACK_FORCE)
    assert level[settle + 1::2][:4] == pytest.approx(0.0)
    assert read > edges[settle + 7] + blocks.TRACK_UPDATE


def test_forced_points_put_a_corner_every_step_after_each_edge():
    print("forced time points after two clock edges")
    line = blocks.forced_points([2e-9, 1e-9])[0]
    points = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    count = int(round(blocks.DECISION_POINT_SPAN / blocks.DECISION_POINT_STEP)) + 1
    assert len(points) == 2 * count + 1
    after = points[(points[:, 0] >= 1e-9) & (points[:, 0] <= 1e-9 + blocks.DECISION_POINT_SPAN), 0]
    assert np.diff(after) == pytest.approx(np.full(count - 1, blocks.DECISION_POINT_STEP))
