"""Clock path measurements on signals with known answers"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import clock_path  # noqa: E402

VDD = 1.2
RAMP = 20e-12


def square(rises, falls, end, step=5e-12):
    """Sampled clock with linear 20 ps ramps centred on the given edge times."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    time, values = [], []
    level = 0.0 if not events or events[0][1] == 1 else VDD
    moment = 0.0
    index = 0
    while moment <= end:
        while index < len(events) and moment >= events[index][0] + RAMP / 2:
            level = VDD * events[index][1]
            index += 1
        value = level
        if index < len(events) and moment > events[index][0] - RAMP / 2:
            fraction = (moment - events[index][0] + RAMP / 2) / RAMP
            target = VDD * events[index][1]
            value = level + (target - level) * fraction
        time.append(moment)
        values.append(value)
        moment += step
    return time, values


def clock(first_rise, periods, duty=0.5, period=1e-9):
    rises = [first_rise + k * period for k in range(periods)]
    falls = [rise + duty * period for rise in rises]
    return rises, falls


def interpolator_waves(delays_ps, window=2.5e-9, start=5e-9):
    """ck0 at whole ns, rclk every window, clk edges at the given delay for each window."""
    end = start + window * len(delays_ps) + 3e-9
    reference = clock(0.0, int(end / 1e-9) + 1)
    register = [start + k * window for k in range(len(delays_ps))]
    rises = []
    for index, delay in enumerate(delays_ps):
        low = register[index] + 1.5e-9
        high = register[index] + window + 1.5e-9
        t = delay * 1e-12
        while t < high:
            if t >= low:
                rises.append(t)
            t += 1e-9
    rises.sort()
    falls = [rise + 0.5e-9 for rise in rises]
    time, clk = square(rises, falls, end)
    _, ck0 = square(*reference, end)
    _, rclk = square(register, [t + window / 2 for t in register], end)
    return time, clk, ck0, rclk


def table(steps_ps, first=700.0):
    delays = [first]
    for step in steps_ps:
        delays.append(delays[-1] + step)
    return delays


def test_crossings_find_both_directions():
    print("crossings of a known clock")
    time, values = square([1e-9, 2e-9], [1.5e-9, 2.5e-9], 3e-9)
    rises = clock_path.crossings(time, values, VDD / 2)
    falls = clock_path.crossings(time, values, VDD / 2, rising=False)
    assert rises == pytest.approx([1e-9, 2e-9], abs=1e-13)
    assert falls == pytest.approx([1.5e-9, 2.5e-9], abs=1e-13)


def test_interpolator_steps_known_table():
    print("step table of an interpolator with one step back and one large step")
    steps = [7.8] * 128
    steps[40] = -3.0
    steps[90] = 15.6
    delays = table(steps[:8], first=700.0)
    time, clk, ck0, rclk = interpolator_waves(delays)
    read = clock_path.interpolator_delays(time, clk, ck0, rclk, VDD / 2)
    assert [round(d - read[0], 1) for d in read] == [round(d - delays[0], 1) for d in delays]

    _, figures = clock_path.interpolator_figures(table(steps))
    assert figures["step_max_ps"] == pytest.approx(15.6)
    assert figures["step_min_ps"] == pytest.approx(-3.0)
    assert figures["step_c4_15_ps"] == pytest.approx(7.8)


def test_interpolator_unwraps_past_a_period():
    print("delays that pass a whole period unwrap")
    delays = [900.0, 960.0, 1020.0, 1080.0]
    time, clk, ck0, rclk = interpolator_waves(delays)
    read = clock_path.interpolator_delays(time, clk, ck0, rclk, VDD / 2)
    steps = [b - a for a, b in zip(read, read[1:])]
    assert steps == pytest.approx([60.0, 60.0, 60.0], abs=0.5)


@pytest.mark.parametrize("first, second", [(12.0, 18.0), (18.0, 12.0)])
def test_interpolator_worst_step_in_either_order(first, second):
    print(f"worst step with {first} ps before {second} ps")
    steps = [7.8] * 128
    steps[10], steps[100] = first, second
    _, figures = clock_path.interpolator_figures(table(steps))
    assert figures["step_max_ps"] == pytest.approx(18.0)
    assert figures["step_wrap_ps"] == pytest.approx(7.8)


def test_interpolator_short_table_fails():
    print("a table without the wrap is refused")
    with pytest.raises(clock_path.MeasureError):
        clock_path.interpolator_figures([700.0 + 7.8 * k for k in range(100)])


def test_count_edges_lost_and_added():
    print("a lost edge and an added edge are each one error")
    steady = [k * 1e-9 for k in range(10)]
    assert clock_path.count_edges(steady, 0, 9.5e-9) == (10, 10)
    lost = steady[:4] + steady[5:]
    seen, expected = clock_path.count_edges(lost, 0, 9.5e-9)
    assert expected - seen == 1
    added = sorted(steady + [4.4e-9])
    seen, expected = clock_path.count_edges(added, 0, 9.5e-9)
    assert seen - expected == 1


WALK = [31, 32, 64, 63, 64, 96, 95, 96, 0, 127, 0, 5]


def code_pins(time, changes, first_code):
    """Pins c0 to c6 for a code that changes at the given (time, code) pairs."""
    pins = {f"c{bit}": [] for bit in range(7)}
    for moment in time:
        code = first_code
        for change, value in changes:
            if moment >= change:
                code = value
        for bit in range(7):
            pins[f"c{bit}"].append(VDD if code >> bit & 1 else 0.0)
    return pins


def crossing_waves(lose_at=None, slip_at=None, walk=WALK, end=110e-9, first=10e-9):
    rises, falls = clock(0.3e-9, int(end / 1e-9))
    _, clkb = square(falls, [r + 1e-9 for r in rises], end)
    if lose_at is not None:
        index = int(lose_at / 1e-9)
        del rises[index]
        del falls[index]
    if slip_at is not None:
        rises = [r + 0.5e-9 if r > slip_at else r for r in rises]
        falls = [f + 0.5e-9 if f > slip_at else f for f in falls]
    time, clk = square(rises, falls, end)
    changes = [(first + 8e-9 * k, code) for k, code in enumerate(walk)]
    waves = {"time": time, "clk": clk, "clkb": clkb}
    waves.update(code_pins(time, changes, first_code=32))
    return waves


def test_crossing_counts_every_edge_both_ways():
    print("a walk through each quadrant edge and the wrap, both ways, with jumps between")
    counted, skipped, errors, _, _, missing = clock_path.crossing_errors(crossing_waves(), VDD / 2)
    assert (counted, skipped, errors, missing) == (8, 1, 0, [])


def test_crossing_counts_a_lost_edge():
    print("crossing windows with a lost clk edge")
    counted, skipped, errors, worst, _, _ = clock_path.crossing_errors(crossing_waves(lose_at=19.3e-9), VDD / 2)
    assert errors >= 1
    assert worst == pytest.approx(1000, abs=5)


def test_crossing_counts_a_half_period_slip():
    print("a clk phase slip of half a period after a code step")
    counted, skipped, errors, worst, _, _ = clock_path.crossing_errors(crossing_waves(slip_at=19.5e-9), VDD / 2)
    assert errors >= 1
    assert worst == pytest.approx(500, abs=5)


@pytest.mark.parametrize("walk, counted, skipped", [([33, 34, 33], 3, 0), ([35, 32, 33], 1, 2)])
def test_crossing_skips_steps_of_more_than_one_code(walk, counted, skipped):
    print(f"walk {walk} from code 32, away from the quadrant edges")
    seen_counted, seen_skipped, errors, _, _, missing = clock_path.crossing_errors(
        crossing_waves(walk=walk, end=60e-9), VDD / 2)
    assert (seen_counted, seen_skipped, errors) == (counted, skipped, 0)
    assert missing == clock_path.CROSSINGS


def spacing_waves(split_ps, duty=0.5, later_split_ps=None):
    end = 40e-9
    rises, falls = clock(0.2e-9, 40, duty=duty)
    brises = []
    for index, rise in enumerate(rises):
        split = split_ps if later_split_ps is None or index < 30 else later_split_ps
        brises.append(rise + split * 1e-12)
    bfalls = [r + 1e-9 for r in rises]
    time, clk = square(rises, falls, end)
    _, clkb = square(brises, bfalls, end)
    return {"time": time, "clk": clk, "clkb": clkb}


def test_spacing_known_split():
    print("spacing of 520 ps with clk at 50 % duty")
    figures = clock_path.spacing_figures(spacing_waves(520), VDD / 2, 0.2 * VDD, 0.8 * VDD, 20e-9)
    assert figures["split_error_ps"] == pytest.approx(20, abs=0.5)
    assert figures["split_mean_ps"] == pytest.approx(520, abs=0.5)
    assert figures["duty_clk_pct"] == pytest.approx(50, abs=0.2)
    assert figures["edge_max_ps"] == pytest.approx(12, abs=1)


def test_spacing_reads_rising_edges_not_duty():
    print("clk duty of 45 % with the clkb rise at 500 ps")
    figures = clock_path.spacing_figures(spacing_waves(500, duty=0.45), VDD / 2, 0.2 * VDD, 0.8 * VDD, 20e-9)
    assert figures["split_error_ps"] == pytest.approx(0, abs=0.5)
    assert figures["duty_clk_pct"] == pytest.approx(45, abs=0.2)


@pytest.mark.parametrize("early, late", [(510, 530), (530, 510)])
def test_spacing_worst_in_either_order(early, late):
    print(f"split of {early} ps, then {late} ps")
    figures = clock_path.spacing_figures(spacing_waves(early, later_split_ps=late), VDD / 2,
                                         0.2 * VDD, 0.8 * VDD, 20e-9)
    assert figures["split_error_ps"] == pytest.approx(30, abs=0.5)


def test_spacing_sign_of_error():
    print("a clkb rise 30 ps early counts as 30 ps")
    figures = clock_path.spacing_figures(spacing_waves(470), VDD / 2, 0.2 * VDD, 0.8 * VDD, 20e-9)
    assert figures["split_error_ps"] == pytest.approx(30, abs=0.5)
    assert figures["split_mean_ps"] == pytest.approx(470, abs=0.5)


def test_spacing_stopped_clock_fails():
    print("a clock that stops is refused")
    waves = spacing_waves(500)
    waves["clk"] = [0.0] * len(waves["clk"])
    with pytest.raises(clock_path.MeasureError):
        clock_path.spacing_figures(waves, VDD / 2, 0.2 * VDD, 0.8 * VDD, 20e-9)


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing and garbled waveform files")
    with pytest.raises(clock_path.MeasureError):
        clock_path.read_waves(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-12 zero\n")
    with pytest.raises(clock_path.MeasureError):
        clock_path.read_waves(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("time v(clk)\n0 0 0\n")
    with pytest.raises(clock_path.MeasureError):
        clock_path.read_waves(str(short))


def test_command_fails_without_data(tmp_path):
    print("the post script exits non-zero without its waveform file")
    script = os.path.join(ROOT, "benches", "clock_path.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    for bench in ("interpolator", "pi_crossing", "clkbuf"):
        result = subprocess.run([sys.executable, script, bench], env=environment,
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "=" not in result.stdout


def test_command_prints_figures(tmp_path):
    print("the post script prints the spacing figures from a file")
    waves = spacing_waves(505)
    with open(tmp_path / "clkbuf.txt", "w") as handle:
        handle.write("time v(clk) v(clkb) v(vdd)\n")
        for row in zip(waves["time"], waves["clk"], waves["clkb"]):
            handle.write(f"{row[0]:.6e} {row[1]:.6e} {row[2]:.6e} {VDD}\n")
    script = os.path.join(ROOT, "benches", "clock_path.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script, "clkbuf"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "split_error_ps = 5" in result.stdout


def write_crossing_file(path, waves):
    names = ["clk", "clkb"] + [f"c{bit}" for bit in range(7)]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(f"v({name})" for name in names) + " v(vdd)\n")
        for row in zip(waves["time"], *(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + f" {VDD}\n")


@pytest.mark.parametrize("end, printed", [(110e-9, True), (60e-9, False)])
def test_crossing_withholds_a_short_count(tmp_path, end, printed):
    print("the crossing figure is printed only when every code step was counted")
    waves = crossing_waves()
    keep = [k for k, moment in enumerate(waves["time"]) if moment <= end]
    write_crossing_file(tmp_path / "pi_crossing.txt", {name: [values[k] for k in keep] for name, values in waves.items()})
    script = os.path.join(ROOT, "benches", "clock_path.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script, "pi_crossing"], env=environment,
                            capture_output=True, text=True)
    assert (result.returncode == 0) == printed, result.stderr
    assert ("pi_edge_errors = 0" in result.stdout) == printed


def test_loaded_codes_read_at_register_edges():
    print("codes on the pins at each register edge, LSB first")
    time = [k * 10e-12 for k in range(1001)]
    register_edges = [1e-9, 3e-9, 5e-9, 7e-9, 9e-9]
    values = [0, 1, 2, 6, 5]
    changes = [edge + 0.3e-9 for edge in register_edges]
    pins = []
    for bit in range(7):
        column = []
        for moment in time:
            code = 0
            for change, value in zip(changes, values):
                if moment >= change:
                    code = value
            column.append(VDD if code >> bit & 1 else 0.0)
        pins.append(column)
    codes = clock_path.loaded_codes(time, pins, register_edges, VDD / 2)
    assert codes == [0, 0, 1, 2, 6]


def test_sweep_starts_at_last_code_zero():
    print("the sweep is read from the last load of code 0 before code 1")
    codes = [0, 0, 0] + list(range(1, 128)) + [0, 1]
    delays = [100.0, 200.0, 300.0] + [300.0 + 7.8 * k for k in range(1, 128)] + [1300.0, 1307.8]
    picked = clock_path.sweep_delays(delays, codes)
    assert len(picked) == 129
    assert picked[0] == 300.0
    assert picked[-1] == 1300.0


@pytest.mark.parametrize("codes", [
    [0, 0] + list(range(1, 40)) + list(range(41, 128)) + [0, 1, 2],
    [0, 0] + list(range(1, 5)) + [6, 5] + list(range(7, 128)) + [0],
    [0] * 140,
    [0, 0] + list(range(1, 100)),
])
def test_sweep_with_a_wrong_code_fails(codes):
    print("a skipped, swapped, missing or short code sequence is refused")
    with pytest.raises(clock_path.MeasureError):
        clock_path.sweep_delays([float(k) for k in range(len(codes))], codes)


def test_interpolator_file_without_pins_fails(tmp_path):
    print("an interpolator waveform without the code pins is refused")
    time, clk, ck0, rclk = interpolator_waves([700.0, 707.8, 715.6])
    with open(tmp_path / "interpolator.txt", "w") as handle:
        handle.write("time v(clk) v(ck0) v(rclk) v(vdd)\n")
        for row in zip(time, clk, ck0, rclk):
            handle.write(" ".join(f"{value:.6e}" for value in row) + f" {VDD}\n")
    script = os.path.join(ROOT, "benches", "clock_path.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script, "interpolator"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "step_max_ps" not in result.stdout


def test_crossing_leaves_out_the_start_up():
    print("a one-code step at 5 ns, while the clocks start, is not counted")
    for lose_at in (None, 5.3e-9):
        waves = crossing_waves(walk=[33, 32] + WALK, first=5e-9, lose_at=lose_at)
        counted, skipped, errors, _, _, missing = clock_path.crossing_errors(waves, VDD / 2)
        assert (counted, errors, missing) == (9, 0, [])
