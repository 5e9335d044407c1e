#!/usr/bin/env python3
"""Clock path figures from the waveforms of the interpolator, pi_crossing and clkbuf testbenches."""

import bisect
import math
import os
import sys

PERIOD = 1e-9
HALF_PERIOD = 0.5e-9


class MeasureError(Exception):
    pass


def read_waves(path):
    """Read an ngspice wrdata file with a single scale and vector names in its first line."""
    if not os.path.exists(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names in the first line")
        columns = [[] for _ in header]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path} line {number}: {len(fields)} fields, {len(header)} names")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path} line {number}: not a number") from None
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [name.lower() for name in header]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return {name: column for name, column in zip(names, columns)}


def crossings(time, values, level, rising=True):
    """Times at which values cross level upward (or downward), linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def first_after(times, start):
    for moment in times:
        if moment >= start:
            return moment
    return None


def last_before(times, end):
    found = None
    for moment in times:
        if moment > end:
            break
        found = moment
    return found


def interpolator_delays(time, clock, reference, register, level, read_after=2.15e-9):
    """Delay of the clock edge read after each register edge, unwrapped across whole periods.

    The edge read is the first clock edge read_after the register edge, timed from the last
    reference edge before it.
    """
    clock_edges = crossings(time, clock, level)
    reference_edges = crossings(time, reference, level)
    register_edges = crossings(time, register, level)
    if not register_edges:
        raise MeasureError("no register clock edge")
    delays = []
    wraps = 0
    for edge in register_edges:
        read = first_after(clock_edges, edge + read_after)
        if read is None:
            break
        origin = last_before(reference_edges, read)
        if origin is None:
            raise MeasureError(f"no reference edge before {read:.3e} s")
        delay = (read - origin) * 1e12 + wraps * 1000
        if delays and delay < delays[-1] - 500:
            wraps += 1
            delay += 1000
        elif delays and delay > delays[-1] + 500:
            wraps -= 1
            delay -= 1000
        delays.append(delay)
    return delays


def interpolator_figures(delays, codes=128):
    """Step table over codes and the wrap, from codes + 1 delays starting at code 0."""
    if len(delays) < codes + 1:
        raise MeasureError(f"{len(delays)} codes read, {codes + 1} needed")
    steps = [delays[code + 1] - delays[code] for code in range(codes)]
    figures = {
        "step_max_ps": max(steps),
        "step_min_ps": min(steps),
        "span_ps": delays[codes - 1] - delays[0],
        "repeat_error_ps": abs(delays[codes] - delays[0] - 1000),
    }
    for code in (15, 47, 79, 111):
        figures[f"step_c4_{code}_ps"] = steps[code]
    for code in (31, 63, 95):
        figures[f"step_edge_{code}_ps"] = steps[code]
    figures["step_wrap_ps"] = steps[codes - 1]
    return steps, figures


def code_at(time, pins, moment, level):
    """Code on the pins (pins[0] the LSB) at the last sample not after moment, or the first sample."""
    index = max(bisect.bisect_right(time, moment) - 1, 0)
    return sum(1 << bit for bit, values in enumerate(pins) if values[index] > level)


def loaded_codes(time, pins, register_edges, level):
    """Code on the pins at each register edge, which is the code that edge loads."""
    return [code_at(time, pins, edge, level) for edge in register_edges]


def sweep_delays(delays, codes, count=128):
    """Delays of codes 0 to count - 1 and the wrap back to 0, from the sweep's last load of code 0.

    Code 0 is loaded over and over before the sweep, and only its last load, next to the first code
    1, is read, so that the register held code 0 from the start.
    """
    expected = list(range(count)) + [0]
    first = None
    for index in range(len(codes) - 1):
        if codes[index] == 0 and codes[index + 1] == 1:
            first = index
            break
    if first is None:
        raise MeasureError("no step from code 0 to code 1 on the pins")
    loaded = codes[first:first + count + 1]
    if len(loaded) < count + 1:
        raise MeasureError(f"{len(loaded)} codes read from the last code 0, {count + 1} needed")
    if loaded != expected:
        wrong = next(k for k, (seen, wanted) in enumerate(zip(loaded, expected)) if seen != wanted)
        raise MeasureError(f"register edge {first + wrong} loads code {loaded[wrong]}, "
                           f"{expected[wrong]} expected")
    return delays[first:first + count + 1]


def count_edges(edges, start, end):
    """Rising edges seen from start to end, and the number that whole periods call for."""
    inside = [edge for edge in edges if start <= edge <= end]
    if len(inside) < 2:
        return len(inside), None
    expected = round((inside[-1] - inside[0]) / PERIOD) + 1
    return len(inside), expected


CROSSINGS = [(31, 32), (32, 31), (63, 64), (64, 63), (95, 96), (96, 95), (127, 0), (0, 127)]


def crossing_errors(waves, level, before=1e-9, after=6e-9, guard=1.5e-9, settle=2e-9, start_up=8e-9):
    """Edges lost or added at clk and clkb around each one-code step, found where c0 moves.

    A period more than a quarter period off its nominal counts as an error too, because a code
    step moves the phase by a few picoseconds and anything larger is a slip. The code is read on
    the pins settle before and after each c0 move, past the skew between the bits. A move that is
    not one code either way (the register's first load, a jump between edges) is left out, as is
    every move in the first start_up, while the divider starts and the register takes its first code.
    """
    time = waves["time"]
    pins = [waves.get(f"c{bit}") for bit in range(7)]
    if None in pins:
        raise MeasureError("crossing waveforms need the code pins c0 to c6")
    steps = crossings(time, pins[0], level) + crossings(time, pins[0], level, rising=False)
    steps.sort()
    edges = {name: crossings(time, waves[name], level) for name in ("clk", "clkb")}
    end_of_run = time[-1]
    counted = skipped = errors = 0
    worst_period = 0.0
    report = []
    covered = set()
    for step in steps:
        start, end = step - before, step + after
        if step < start_up or start < time[0] or end > end_of_run - guard:
            continue
        old = code_at(time, pins, step - settle, level)
        new = code_at(time, pins, step + settle, level)
        if (new - old) % 128 not in (1, 127):
            skipped += 1
            continue
        counted += 1
        covered.add((old, new))
        for name, rising in edges.items():
            first = last_before(rising, start)
            final = first_after(rising, end)
            if first is None or final is None:
                errors += 1
                report.append((step, old, new, name, 0, None))
                continue
            inside = [edge for edge in rising if first <= edge <= final]
            seen, expected = count_edges(rising, first, final)
            slips = 0
            for one, two in zip(inside, inside[1:]):
                deviation = abs(two - one - PERIOD)
                worst_period = max(worst_period, deviation * 1e12)
                if deviation > PERIOD / 4:
                    slips += 1
            errors += abs(seen - expected) + slips
            report.append((step, old, new, name, seen, expected))
    missing = [pair for pair in CROSSINGS if pair not in covered]
    return counted, skipped, errors, worst_period, report, missing


def spacing_figures(waves, level, low, high, settled):
    """Spacing of the rising clkb edge after each rising clk edge, duty and 20 to 80 % edges."""
    time = waves["time"]
    clk_rise = [t for t in crossings(time, waves["clk"], level) if t >= settled]
    clk_fall = [t for t in crossings(time, waves["clk"], level, rising=False) if t >= settled]
    clkb_rise = [t for t in crossings(time, waves["clkb"], level) if t >= settled]
    clkb_fall = [t for t in crossings(time, waves["clkb"], level, rising=False) if t >= settled]
    if len(clk_rise) < 3 or len(clkb_rise) < 3:
        raise MeasureError("fewer than three settled clock periods")
    splits, duties, duties_b = [], [], []
    for first, second in zip(clk_rise, clk_rise[1:]):
        if second - first > 1.5 * PERIOD or second - first < 0.5 * PERIOD:
            raise MeasureError(f"clk period of {(second - first) * 1e12:.0f} ps at {first:.3e} s")
        rise_b = first_after(clkb_rise, first)
        fall = first_after(clk_fall, first)
        if rise_b is None or rise_b > second or fall is None or fall > second:
            raise MeasureError(f"no clkb rise or clk fall within the period at {first:.3e} s")
        splits.append((rise_b - first) * 1e12)
        duties.append((fall - first) / (second - first))
        fall_b = first_after(clkb_fall, rise_b)
        next_b = first_after(clkb_rise, rise_b + 0.5 * PERIOD)
        if fall_b is not None and next_b is not None and fall_b < next_b:
            duties_b.append((fall_b - rise_b) / (next_b - rise_b))
    figures = {
        "split_error_ps": max(abs(split - 500) for split in splits),
        "split_mean_ps": sum(splits) / len(splits),
        "duty_clk_pct": 100 * sum(duties) / len(duties),
        "duty_clkb_pct": 100 * sum(duties_b) / len(duties_b) if duties_b else math.nan,
    }
    for name in ("clk", "clkb"):
        values = waves[name]
        low_up = [t for t in crossings(time, values, low) if t >= settled]
        high_up = [t for t in crossings(time, values, high) if t >= settled]
        high_down = [t for t in crossings(time, values, high, rising=False) if t >= settled]
        low_down = [t for t in crossings(time, values, low, rising=False) if t >= settled]
        rises = [first_after(high_up, t) - t for t in low_up if first_after(high_up, t) is not None]
        falls = [first_after(low_down, t) - t for t in high_down if first_after(low_down, t) is not None]
        if not rises or not falls:
            raise MeasureError(f"no complete edge on {name}")
        figures[f"edge_{name}_rise_ps"] = max(rises) * 1e12
        figures[f"edge_{name}_fall_ps"] = max(falls) * 1e12
    figures["edge_max_ps"] = max(figures[f"edge_{n}_{e}_ps"] for n in ("clk", "clkb") for e in ("rise", "fall"))
    return figures


def supply(waves):
    if "vdd" in waves:
        return waves["vdd"][0]
    return float(os.environ.get("SIGNOFF_VDD", "nan"))


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("interpolator", "pi_crossing", "clkbuf"):
        print("usage: clock_path.py interpolator|pi_crossing|clkbuf", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_waves(os.path.join(folder, f"{bench}.txt"))
    if "time" not in waves:
        raise MeasureError("no time column")
    level = supply(waves) / 2
    if not level > 0:
        raise MeasureError("supply unknown")
    print(f"{bench}: {len(waves['time'])} samples read", file=sys.stderr)

    if bench == "interpolator":
        pins = [waves.get(f"c{bit}") for bit in range(7)]
        if "rclk" not in waves or None in pins:
            raise MeasureError("interpolator waveforms need rclk and the code pins c0 to c6")
        time = waves["time"]
        register_edges = crossings(time, waves["rclk"], level)
        delays = interpolator_delays(time, waves["clk"], waves["ck0"], waves["rclk"], level,
                                     read_after=1.3e-9)
        codes = loaded_codes(time, pins, register_edges, level)
        delays = sweep_delays(delays, codes[:len(delays)])
        steps, figures = interpolator_figures(delays)
        for code, step in enumerate(steps):
            print(f"code {code} delay {delays[code]:.2f} ps, step to next {step:.2f} ps")
    elif bench == "pi_crossing":
        counted, skipped, errors, worst, report, missing = crossing_errors(waves, level)
        for step, old, new, name, seen, expected in report:
            print(f"code {old} to {new} at {step * 1e9:.2f} ns: {name} {seen} of {expected} edges")
        if missing:
            names = ", ".join(f"{old} to {new}" for old, new in missing)
            raise MeasureError(f"no counted step from code {names}")
        figures = {"crossings_counted": counted, "jumps_skipped": skipped,
                   "pi_edge_errors": errors, "pi_period_error_ps": worst}
    else:
        settled = waves["time"][-1] - 20e-9
        full = supply(waves)
        figures = spacing_figures(waves, level, 0.2 * full, 0.8 * full, settled)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"clock_path: {error}", file=sys.stderr)
        sys.exit(1)
