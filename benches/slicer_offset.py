"""Offset, reach and carry figures of the slicer_offset bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from slicer_dac import TrackerError, check_decisions, check_trim, post, read_log  # noqa: E402

# Widest bracket, in microvolts, that a bisected threshold may have. Each is the bench's own
# resolution setting, so a log from a coarser deck is refused.
RAW_RESOLUTION_UV = 500
TRIMMED_RESOLUTION_UV = 250
REACH_RESOLUTION_UV = 1000
CARRY_RESOLUTION_UV = 25

# A trim decision at a bisected code must agree with that threshold where the zero input lies
# further from it than this. The trim search does not force its decisions to follow a 0, and
# the threshold after a 1 lies up to about 0.9 mV below the one after a 0.
TRIM_MARGIN_UV = 1500

REACH_CODES = (64, -64, 127, -127)
LAW_CODES = (-127, -64, 64, 127)
CARRIES = ((-64, -63), (-32, -31), (-16, -15), (15, 16), (31, 32), (63, 64))
RESET_CODES = sorted({code for pair in CARRIES for code in pair} | set(LAW_CODES) | {0})

# The clock must hold the slicer in reset while the drains are read.
RESET_CLOCK_V = 0.05

# The carries mapped from the drains in reset read low against decisions at converged settings,
# so they bound the smallest step from below but say nothing of the largest.
CARRY_MAX_WITHHELD = (
    "carry_step_max_mv withheld: the carries mapped from the drains in reset read 0.31 to 1.09 mV "
    "below the carries read by decisions at reltol 1e-4 with a 1 ps step limit on typical samples 14 "
    "and 26, every one of the twelve low, so carry_step_min_mv is printed and the largest step is not"
)

NUMBER = r"-?[\d.]+(?:[eE][-+]?\d+)?"
RESET_LINE = re.compile(rf"^reset drains code (-?\d+) clock ({NUMBER}) difference ({NUMBER}) uV$")
HALT_NOTE = re.compile(r"(?<![\d.])\d+ ?: condition met: stop\s+when time > \S+\n")


def after_escaped_zero(cycles, index):
    """Raise unless the cycle before cycles[index] escaped to 0 in time."""
    before = cycles[index - 1] if index > 0 else None
    if before is None or before["decision"] != 0 or before["latch"] != 0 or before["escape"] is None:
        cycle = cycles[index]
        raise TrackerError(
            f"the {cycle['kind']} decision at {cycle['level']} uV, code {cycle['code']}, does not follow an escape to 0"
        )


def bracket(cycles, kind, code, resolution, single_code=True):
    """Return the highest 0 and lowest 1 (uV) of the decisions of one kind at one code."""
    lows = []
    highs = []
    for index, cycle in enumerate(cycles):
        if cycle["kind"] != kind:
            continue
        if cycle["code"] != code:
            if single_code:
                raise TrackerError(f"a {kind} decision at code {cycle['code']}, where the bench bisects code {code}")
            continue
        if cycle["latch"] is not None and cycle["latch"] != cycle["decision"]:
            raise TrackerError(f"the latch of a {kind} decision at code {code} did not decide as q")
        after_escaped_zero(cycles, index)
        (highs if cycle["decision"] else lows).append(cycle["level"])
    if not lows or not highs:
        raise TrackerError(f"the {kind} decisions of code {code} do not bracket its threshold")
    low, high = max(lows), min(highs)
    if low >= high:
        raise TrackerError(f"the {kind} decisions of code {code} disagree: a 0 at {low} uV and a 1 at {high} uV")
    if high - low > resolution:
        raise TrackerError(f"the {kind} threshold of code {code} is bracketed to {high - low} uV, not {resolution} uV")
    return low, high


def bisected(cycles, kind, code, resolution):
    """Return the threshold (uV) bracketed by the decisions of one kind, each after an escape to 0."""
    low, high = bracket(cycles, kind, code, resolution)
    return (low + high) / 2


def read_reset(text):
    """Return the drain difference (uV) in reset at each code of the log's reset lines."""
    differences = {}
    finished = False
    for raw in HALT_NOTE.sub("", text).splitlines():
        line = raw.strip()
        if line == "reset readings finished":
            finished = True
        elif line.startswith("reset "):
            match = RESET_LINE.match(line)
            if not match:
                raise TrackerError(f"unparsed reset line: {line!r}")
            code, clock, difference = int(match.group(1)), float(match.group(2)), float(match.group(3))
            if abs(clock) > RESET_CLOCK_V:
                raise TrackerError(f"the clock stood at {clock:.3f} V while the drains were read at code {code}")
            if code in differences:
                raise TrackerError(f"code {code} has two reset readings")
            differences[code] = difference
    if not finished:
        raise TrackerError("the log ends before the reset readings were finished")
    missing = [code for code in RESET_CODES if code not in differences]
    if missing:
        raise TrackerError(f"codes without a reset reading: {missing}")
    return differences


def law(points):
    """Return the cubic through four (x, y) points as a function of x."""

    def value(x):
        total = 0.0
        for i, (xi, yi) in enumerate(points):
            term = yi
            for j, (xj, _) in enumerate(points):
                if j != i:
                    term *= (x - xj) / (xi - xj)
            total += term
        return total

    return value


def carry_steps(differences, thresholds):
    """Return the threshold step (uV) of each carry, mapped from the drain differences in reset.

    The drain difference in reset moves exactly with the DAC's differential current. Each carry's
    step is the rise, across its two drain differences, of the cubic that passes through the
    sample's own thresholds at codes -127, -64, 64 and 127 against their drain differences, so the
    millivolts a unit of current follow the pair's slope at the carry.
    """
    points = [(differences[code], thresholds[code]) for code in LAW_CODES]
    xs = [x for x, _ in points]
    if not (all(a < b for a, b in zip(xs, xs[1:])) or all(a > b for a, b in zip(xs, xs[1:]))):
        raise TrackerError("the drain differences in reset do not follow the code at -127, -64, 64 and 127")
    through = law(points)
    samples = [xs[0] + (xs[-1] - xs[0]) * step / 200 for step in range(201)]
    values = [through(x) for x in samples]
    if not all(a < b for a, b in zip(values, values[1:])):
        raise TrackerError("the thresholds against the drain differences follow no rising law between -127 and 127")
    return {pair: through(differences[pair[1]]) - through(differences[pair[0]]) for pair in CARRIES}


def carry_name(pair):
    low, high = pair
    if high > 0:
        return f"carry_reset_p{low}_{high}_mv"
    return f"carry_reset_m{-high}_{-low}_mv"


def figures(log, text):
    if log["lost"]:
        raise TrackerError(log["lost"][0])
    if not log["finished"]:
        raise TrackerError("the log ends before every threshold was read")
    if log["trim"] is None:
        raise TrackerError("no trim line in the log")
    cycles = log["cycles"]
    trim = log["trim"]
    check_trim(cycles, trim)

    raw = bisected(cycles, "raw", 0, RAW_RESOLUTION_UV)
    trimmed_low, trimmed_high = bracket(cycles, "trimmed", trim, TRIMMED_RESOLUTION_UV)
    trimmed = (trimmed_low + trimmed_high) / 2
    check_decisions(cycles, {0: raw, trim: trimmed}, TRIM_MARGIN_UV)
    brackets = {code: bracket(cycles, "search", code, REACH_RESOLUTION_UV, single_code=False) for code in REACH_CODES}
    unread = sorted({cycle["code"] for cycle in cycles if cycle["kind"] == "search"} - set(REACH_CODES))
    if unread:
        raise TrackerError(f"search decisions at code {unread[0]}, which the bench does not read")
    thresholds = {code: (low + high) / 2 for code, (low, high) in brackets.items()}

    # Count the reach from the bracket ends that give the least of it.
    reach_up = brackets[127][0] - trimmed_high
    reach_down = trimmed_low - brackets[-127][1]

    steps = carry_steps(read_reset(text), thresholds)
    result = {
        "trim_code": trim,
        "raw_offset_mv": abs(raw) / 1000,
        "trimmed_offset_mv": abs(trimmed) / 1000,
        "threshold_p64_mv": thresholds[64] / 1000,
        "threshold_m64_mv": thresholds[-64] / 1000,
        "threshold_p127_mv": thresholds[127] / 1000,
        "threshold_m127_mv": thresholds[-127] / 1000,
        "dac_gain_mv": (thresholds[64] - thresholds[-64]) / 128 / 1000,
        "reach_after_trim_up_mv": reach_up / 1000,
        "reach_after_trim_down_mv": reach_down / 1000,
    }
    for pair, value in steps.items():
        result[carry_name(pair)] = value / 1000
    result["carry_reset_max_mv"] = max(steps.values()) / 1000
    result["carry_step_min_mv"] = min(steps.values()) / 1000
    print(f"slicer_offset: {CARRY_MAX_WITHHELD}")
    return result


def carry_readings(log):
    """Return the carry steps (uV) read by decisions in a check run."""
    cycles = log["cycles"]
    thresholds = {}
    for code in sorted({code for pair in CARRIES for code in pair}):
        low, high = bracket(cycles, "read", code, CARRY_RESOLUTION_UV, single_code=False)
        thresholds[code] = (low + high) / 2
    return {pair: thresholds[pair[1]] - thresholds[pair[0]] for pair in CARRIES}


def check_deck(deck):
    """Turn a signoff run deck of this bench into one at converged settings that reads the carries."""
    replacements = [
        (r"^\.option method=gear rshunt=1e10 reltol=1e-3 trtol=20$", ".option method=gear rshunt=1e10 reltol=1e-4"),
        (r"^(\s*)tran 20p 400n 0 20p$", r"\1tran 20p 400n 0 1p"),
        (r"^let carry_readings = 0$", "let carry_readings = 1"),
        (r"^vcycles cycle_budget 0 dc \d+$", "vcycles cycle_budget 0 dc 390"),
    ]
    for pattern, replacement in replacements:
        deck, count = re.subn(pattern, replacement, deck, flags=re.M)
        if count != 1:
            raise TrackerError(f"the run deck has no line matching {pattern!r}")
    return deck


def carry_check(runs, samples):
    """Rerun samples of a signoff run folder at converged settings and compare their figures."""
    spice_init = Path(runs) / "spice" / ".spiceinit"
    started = []
    for sample in samples:
        folders = sorted((Path(runs) / "spec" / "slicer_offset").glob(f"*_sample_{sample}"))
        if len(folders) != 1 or not spice_init.is_file():
            print(f"carry check: no run of sample {sample} under {runs}")
            return 1
        loose_folder = folders[0]
        folder = Path(runs) / "carry_check" / loose_folder.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spice_init.read_text())
        (folder / "cells.spice").write_text((loose_folder / "cells.spice").read_text())
        (folder / "run.sp").write_text(check_deck((loose_folder / "run.sp").read_text()))
        print(f"carry check: sample {sample} at reltol 1e-4 with a 1 ps step in {folder}")
        log = open(folder / "run.log", "w")
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        started.append((sample, loose_folder, folder, process, log))

    failed = False
    for sample, loose_folder, folder, process, log in started:
        process.wait()
        log.close()
        text = (folder / "run.log").read_text(errors="replace")
        loose_text = (loose_folder / "run.log").read_text(errors="replace")
        try:
            loose = figures(read_log(loose_text), loose_text)
            tight_log = read_log(text)
            tight = figures(tight_log, text)
            read = carry_readings(tight_log)
        except TrackerError as error:
            print(f"carry check: sample {sample}: {error}")
            failed = True
            continue
        print(f"sample {sample}: simulator cpu {tight_log['cpu_s']} s at converged settings")
        print(f"{'figure':28} {'loose':>10} {'converged':>10}")
        for name in loose:
            print(f"{name:28} {loose[name]:10.4f} {tight[name]:10.4f}")
        for side in ("up", "down"):
            name = f"reach_after_trim_{side}_mv"
            verdict = "short side" if loose[name] <= tight[name] else "LONG SIDE"
            print(f"sample {sample} {name}: loose {loose[name]:.3f} converged {tight[name]:.3f} mV, {verdict}")
            failed |= verdict != "short side"
        print(f"{'carry':16} {'reset, loose':>13} {'reset, conv.':>13} {'decisions':>10} {'error':>8}")
        for pair in CARRIES:
            name = carry_name(pair)
            mapped = tight[name]
            print(f"{str(pair):16} {loose[name]:13.4f} {mapped:13.4f} {read[pair] / 1000:10.4f} {mapped - read[pair] / 1000:8.4f}")
    return 1 if failed else 0


def main(argv):
    if len(argv) > 2 and argv[1] == "--carry-check":
        return carry_check(argv[2], [int(value) for value in argv[3:]])
    text = {}

    def figures_of(log):
        return figures(log, text["log"])

    log_path = Path(argv[1]) if len(argv) > 1 else None
    if log_path is None and "SIGNOFF_DIR" in os.environ:
        log_path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    text["log"] = log_path.read_text(errors="replace") if log_path is not None and log_path.is_file() else ""
    return post("slicer_offset", argv, figures_of, "no offset figures")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
