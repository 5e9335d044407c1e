"""Threshold figures of the slicer_dac bench"""

import os
import re
import resource
import sys
from pathlib import Path

GAIN_CODES = (-127, -64, 0, 64, 127)
NAMED_CODES = {-127: "m127", -64: "m64", 0: "0", 64: "p64", 127: "p127"}

# Largest distance, input-referred, of the middle of three readings at one code from the line
# through the outer two. At the bench's tolerances a reading moved by at most 4 uV of dp - dn
# against reltol 1e-6 with a 1 ps grid (codes 0, 1 and 15 at typical), which is 16 uV at the
# input at a gain of 0.25.
COLLINEARITY_UV = 20

# A reading is refused unless its input lies at least this far below the threshold it gives.
BELOW_UV = 300

# Trim decisions further than this from the threshold that the readings give must agree with it.
DECISION_MARGIN_UV = 3000

NUMBER = r"-?[\d.]+(?:[eE][-+]?\d+)?"
CYCLE_LINE = re.compile(
    rf"^cycle (\d+) (\w+) code (-?\d+) level (-?\d+) decision ([01]) differential ({NUMBER}|none)$"
)
TRIM_LINE = re.compile(r"^trim code (-?\d+)$")
OFFSET_LINE = re.compile(rf"^input offset ({NUMBER}) uV$")
CPU_LINE = re.compile(rf"^simulator cpu ({NUMBER}) s$")
KINDS = {"settle", "trim", "search", "force", "seek", "raw", "trimmed", "read", "gain"}
KINDS |= {"below", "above", "one", "after_one", "zero", "after_zero"}

# ngspice reports each halt on the other stream, which may land inside a line of the log
HALT_NOTE = re.compile(r"(?<![\d.])\d+ ?: condition met: stop\s+when time > \S+\n")


class TrackerError(ValueError):
    """The log does not hold a complete, consistent set of readings."""


def read_log(text):
    """Return the cycles, trim, offset, finish, losses and simulator CPU from a bench log."""
    cycles = []
    trim = offset = cpu = None
    finished = False
    lost = []
    for raw in HALT_NOTE.sub("", text).splitlines():
        line = raw.strip()
        if line.startswith("cycle "):
            match = CYCLE_LINE.match(line)
            if not match or match.group(2) not in KINDS:
                raise TrackerError(f"unparsed reading line: {line!r}")
            number, kind, code, level, decision, differential = match.groups()
            if int(number) != len(cycles) + 1:
                raise TrackerError(f"cycle {number} out of order")
            cycles.append(
                {
                    "kind": kind,
                    "code": int(code),
                    "level": int(level),
                    "decision": int(decision),
                    "differential": None if differential == "none" else float(differential),
                }
            )
        elif line.startswith("threshold reading"):
            lost.append(line)
        elif line == "readings finished":
            finished = True
        elif (match := TRIM_LINE.match(line)):
            trim = int(match.group(1))
        elif (match := OFFSET_LINE.match(line)):
            offset = float(match.group(1))
        elif (match := CPU_LINE.match(line)):
            cpu = float(match.group(1))
    return {"cycles": cycles, "trim": trim, "offset_uv": offset, "finished": finished, "lost": lost, "cpu_s": cpu}


def check_trim(cycles, trim):
    """Replay the logic's successive approximation on the logged decisions."""
    decisions = [cycle for cycle in cycles if cycle["kind"] == "trim"]
    if len(decisions) != 8:
        raise TrackerError(f"{len(decisions)} trim decisions where the search makes 8")
    search = 0
    for step, cycle in enumerate(decisions):
        expected = max(-127, search + 2 ** (7 - step) - 128)
        if cycle["code"] != expected:
            raise TrackerError(f"trim step {step} at code {cycle['code']}, the search sets {expected}")
        if cycle["decision"]:
            search = cycle["code"] + 128
    if trim != max(-127, search - 128):
        raise TrackerError(f"trim code {trim} does not follow from the decisions")


def check_decisions(cycles, threshold_at):
    """Raise where a trim decision disagrees with a threshold the readings put clearly aside."""
    for cycle in cycles:
        if cycle["kind"] != "trim":
            continue
        value = threshold_at(cycle["code"])
        if abs(value - cycle["level"]) > DECISION_MARGIN_UV and cycle["decision"] != (cycle["level"] > value):
            raise TrackerError(
                f"the trim decision at code {cycle['code']} came out {cycle['decision']} with the input "
                f"{(cycle['level'] - value) / 1000:.2f} mV from the threshold that the readings give"
            )


def after(cycles, index, previous):
    """Raise unless the cycle before cycles[index] decided previous."""
    if index == 0 or cycles[index - 1]["decision"] != previous:
        cycle = cycles[index]
        raise TrackerError(f"the {cycle['kind']} reading of code {cycle['code']} does not follow a {previous}")


def readings(cycles):
    """Return the accepted reading of every code and the extra readings at the gain codes."""
    accepted = {}
    extras = {}
    for index, cycle in enumerate(cycles):
        kind, code = cycle["kind"], cycle["code"]
        if kind not in ("read", "gain", "after_one", "after_zero"):
            continue
        if cycle["differential"] is None:
            raise TrackerError(f"no common-mode event in the {kind} reading of code {code}")
        if kind == "read":
            accepted[code] = (index, cycle)
        elif kind == "gain":
            after(cycles, index, 0)
            extras.setdefault((code, "gain"), []).append(cycle)
        else:
            after(cycles, index, 1 if kind == "after_one" else 0)
            extras[(code, kind)] = [cycle]
    for cycle in cycles:
        if cycle["kind"] in ("below", "above") and cycle["decision"] != (cycle["kind"] == "above"):
            raise TrackerError(
                f"the decision {cycle['kind']} the reading's threshold of code {cycle['code']} came out {cycle['decision']}"
            )
    for code, (index, cycle) in accepted.items():
        after(cycles, index, 0)
        if cycle["decision"]:
            raise TrackerError(f"the accepted reading of code {code} decided 1")
    return {code: cycle for code, (index, cycle) in accepted.items()}, extras


def collinear_gain(code, group):
    """Return the gain through the first and last readings, each reading between on their line."""
    first, last = group[0], group[-1]
    gain = (first["differential"] - last["differential"]) / (first["level"] - last["level"])
    if abs(gain) < 0.01:
        raise TrackerError(f"gain {gain:.4f} at code {code} is too small to read")
    for middle in group[1:-1]:
        line = first["differential"] + gain * (middle["level"] - first["level"])
        distance = (middle["differential"] - line) / gain
        if abs(distance) > COLLINEARITY_UV:
            raise TrackerError(
                f"collinearity check failed at code {code}: the middle reading lies {distance:.1f} uV "
                f"off the line, more than {COLLINEARITY_UV} uV"
            )
    return gain


def gains(accepted, extras):
    """Return the gain dVd/dVin at each gain code, after the collinearity check."""
    result = {}
    for code in GAIN_CODES:
        gain_cycles = extras.get((code, "gain"), [])
        if code not in accepted or len(gain_cycles) != 2:
            raise TrackerError(f"code {code} lacks its three gain readings")
        first, middle, last = [accepted[code]] + gain_cycles
        if not first["level"] > middle["level"] > last["level"]:
            raise TrackerError(f"the gain readings of code {code} are not in falling order")
        result[code] = collinear_gain(code, [first, middle, last])
    signs = {gain > 0 for gain in result.values()}
    if len(signs) != 1:
        raise TrackerError("the gain changes sign between codes")
    return result


def gain_at(gain_table, code):
    """Interpolate the gain linearly in the code between gain codes."""
    codes = sorted(gain_table)
    for low, high in zip(codes, codes[1:]):
        if low <= code <= high:
            weight = (code - low) / (high - low)
            return gain_table[low] + weight * (gain_table[high] - gain_table[low])
    raise TrackerError(f"code {code} outside the gain codes")


def threshold(cycle, gain):
    return cycle["level"] - cycle["differential"] / gain


def figures(log):
    """Return the figures (mV) of a complete set of readings."""
    if not log["finished"]:
        reason = log["lost"][0] if log["lost"] else "the log ends before every code was read"
        raise TrackerError(reason)
    for name in ("trim", "offset_uv"):
        if log[name] is None:
            raise TrackerError(f"no {name.replace('_uv', '')} line in the log")
    cycles, trim = log["cycles"], log["trim"]
    check_trim(cycles, trim)
    accepted, extras = readings(cycles)
    missing = sorted(set(range(-127, 128)) - set(accepted))
    if missing:
        raise TrackerError(f"codes without a reading: {missing[:8]}")
    gain_table = gains(accepted, extras)

    thresholds = {}
    for code, cycle in accepted.items():
        value = threshold(cycle, gain_at(gain_table, code))
        if cycle["level"] > value - BELOW_UV:
            raise TrackerError(
                f"the input of code {code} lies {cycle['level'] - value:.0f} uV from its threshold, "
                f"not {BELOW_UV} uV below it"
            )
        thresholds[code] = value

    check_decisions(cycles, lambda code: thresholds[code])

    memory = []
    for code in GAIN_CODES:
        if (code, "after_one") not in extras or (code, "after_zero") not in extras:
            raise TrackerError(f"code {code} lacks its readings after a 1 and after a 0")
        gain = gain_at(gain_table, code)
        memory.append(threshold(extras[(code, "after_one")][0], gain) - threshold(extras[(code, "after_zero")][0], gain))

    low, high = max(-127, trim - 127), min(127, trim + 127)
    issued = [thresholds[code] for code in range(low, high + 1)]
    steps = [thresholds[code + 1] - thresholds[code] for code in range(-127, 127)]
    result = {
        "reach_up_mv": max(0.0, max(issued)) / 1000,
        "reach_down_mv": max(0.0, -min(issued)) / 1000,
        "step_max_mv": max(steps) / 1000,
        "step_min_mv": min(steps) / 1000,
        "memory_mv": max(abs(value) for value in memory) / 1000,
        "trim_code": trim,
        "trimmed_zero_mv": thresholds[trim] / 1000,
        "step_mid_mv": (thresholds[64] - thresholds[-64]) / 128 / 1000,
    }
    for code, name in NAMED_CODES.items():
        result[f"threshold_{name}_mv"] = (thresholds[code] + log["offset_uv"]) / 1000
        result[f"gain_{name}"] = abs(gain_table[code])
    return result


def simulator_cpu():
    """Print the CPU time of the ngspice process that runs this script through its shell."""
    pid = os.getppid()
    while pid > 1:
        stat = Path(f"/proc/{pid}/stat").read_text()
        name = stat[stat.index("(") + 1 : stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2 :].split()
        if name == "ngspice":
            ticks = os.sysconf("SC_CLK_TCK")
            print(f"simulator cpu {(int(fields[11]) + int(fields[12])) / ticks:.2f} s")
            return 0
        pid = int(fields[1])
    print("no ngspice process above this script, so no simulator cpu")
    return 0


def print_cpu(bench, log):
    """Print the simulator's CPU time with this script's own."""
    if log["cpu_s"] is None:
        print(f"{bench}: the log has no simulator cpu line, so cpu_s is not printed")
        return
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {log['cpu_s'] + own.ru_utime + own.ru_stime:.1f}")


def post(bench, argv, figures_of, refusal):
    """Read the run log named in argv or under SIGNOFF_DIR and print its figures, or say why not."""
    if len(argv) > 1:
        log_path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log_path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print(f"{bench}: give the run log, or run under signoff with SIGNOFF_DIR set")
        return 2
    if not log_path.is_file():
        print(f"{bench}: no run log at {log_path}")
        return 1
    print(f"{bench}: reading {log_path}")
    try:
        log = read_log(log_path.read_text(errors="replace"))
    except TrackerError as error:
        print(f"{bench}: {refusal}: {error}")
        return 1
    print_cpu(bench, log)
    try:
        result = figures_of(log)
    except TrackerError as error:
        print(f"{bench}: {refusal}: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "--simulator-cpu":
        return simulator_cpu()
    return post("slicer_dac", argv, figures, "no threshold figures")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
