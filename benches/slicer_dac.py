"""Threshold figures of the slicer_dac bench"""

import math
import os
import re
import resource
import sys
from pathlib import Path

GAIN_CODES = (-127, -64, 0, 64, 127)
NAMED_CODES = {-127: "m127", -64: "m64", 0: "0", 64: "p64", 127: "p127"}

# Largest distance, input-referred, of any of the four readings at a gain code from the escape
# law fitted through them. With a fixed history the law held within 7 uV at typical (codes 0,
# +64 and -127, readings 1 to 4 mV below the threshold).
COLLINEARITY_UV = 20

# A reading is refused unless its input lies at least this far below the threshold it gives.
BELOW_UV = 300

# Trim decisions further than this from the threshold that the readings give must agree with it.
DECISION_MARGIN_UV = 3000

# A stopped sweep's step must fall at least this far on the post script's law too.
STOP_UV = 500

# range of the law's time constant searched by the fit, in ps
TAU_RANGE_PS = (2.0, 2000.0)

NUMBER = r"-?[\d.]+(?:[eE][-+]?\d+)?"
CYCLE_LINE = re.compile(
    rf"^cycle (\d+) (\w+) code (-?\d+) level (-?\d+) decision ([01]) latch ([01]|none) escape ({NUMBER}|none)$"
)
TRIM_LINE = re.compile(r"^trim code (-?\d+)$")
OFFSET_LINE = re.compile(rf"^input offset ({NUMBER}) uV$")
CPU_LINE = re.compile(rf"^simulator cpu ({NUMBER}) s$")
STOP_LINE = re.compile(rf"^readings stopped at code (-?\d+): its threshold lies ({NUMBER}) uV below that of code (-?\d+)$")
KINDS = {"settle", "trim", "search", "force", "seek", "raw", "trimmed", "read", "gain"}
KINDS |= {"below", "above", "one", "after_one", "zero", "after_zero"}

# ngspice reports each halt on the other stream, which may land inside a line of the log
HALT_NOTE = re.compile(r"(?<![\d.])\d+ ?: condition met: stop\s+when time > \S+\n")


class TrackerError(ValueError):
    """The log does not hold a complete, consistent set of readings."""


def read_log(text):
    """Return the cycles, trim, offset, finish, stop, losses and simulator CPU from a bench log."""
    cycles = []
    trim = offset = cpu = stop = None
    finished = False
    lost = []
    for raw in HALT_NOTE.sub("", text).splitlines():
        line = raw.strip()
        if line.startswith("cycle "):
            match = CYCLE_LINE.match(line)
            if not match or match.group(2) not in KINDS:
                raise TrackerError(f"unparsed reading line: {line!r}")
            number, kind, code, level, decision, latch, escape = match.groups()
            if int(number) != len(cycles) + 1:
                raise TrackerError(f"cycle {number} out of order")
            cycles.append(
                {
                    "kind": kind,
                    "code": int(code),
                    "level": int(level),
                    "decision": int(decision),
                    "latch": None if latch == "none" else int(latch),
                    "escape": None if escape == "none" else float(escape),
                }
            )
        elif line.startswith("threshold reading"):
            lost.append(line)
        elif line == "readings finished":
            finished = True
        elif line.startswith("readings stopped"):
            match = STOP_LINE.match(line)
            if not match or int(match.group(3)) != int(match.group(1)) - 1 or stop is not None:
                raise TrackerError(f"unparsed stop line: {line!r}")
            stop = {"code": int(match.group(1)), "drop_uv": float(match.group(2)), "line": line}
        elif (match := TRIM_LINE.match(line)):
            trim = int(match.group(1))
        elif (match := OFFSET_LINE.match(line)):
            offset = float(match.group(1))
        elif (match := CPU_LINE.match(line)):
            cpu = float(match.group(1))
    return {
        "cycles": cycles,
        "trim": trim,
        "offset_uv": offset,
        "finished": finished,
        "stop": stop,
        "lost": lost,
        "cpu_s": cpu,
    }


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


def check_decisions(cycles, thresholds, margin=DECISION_MARGIN_UV):
    """Raise where a trim decision disagrees with a known threshold lying further than margin aside."""
    for cycle in cycles:
        if cycle["kind"] != "trim" or cycle["code"] not in thresholds:
            continue
        value = thresholds[cycle["code"]]
        if abs(value - cycle["level"]) > margin and cycle["decision"] != (cycle["level"] > value):
            raise TrackerError(
                f"the trim decision at code {cycle['code']} came out {cycle['decision']} with the input "
                f"{(cycle['level'] - value) / 1000:.2f} mV from the threshold that the readings give"
            )


def after(cycles, index, previous):
    """Raise unless the cycle before cycles[index] decided previous."""
    if index == 0 or cycles[index - 1]["decision"] != previous:
        cycle = cycles[index]
        raise TrackerError(f"the {cycle['kind']} reading of code {cycle['code']} does not follow a {previous}")


def decided_zero(cycle):
    """Raise unless the latch of a reading escaped to 0 in time and q agrees."""
    if cycle["escape"] is None or cycle["latch"] != 0 or cycle["decision"] != 0:
        raise TrackerError(f"no escape to 0 in the {cycle['kind']} reading of code {cycle['code']}")


class Law:
    """Escape time t = base - tau*ln(d/1 mV) of an input d below the threshold."""

    def __init__(self, tau, base):
        self.tau = tau
        self.base = base

    def threshold(self, cycle):
        return cycle["level"] + 1000 * math.exp((self.base - cycle["escape"]) / self.tau)


def blend(low, high, weight):
    """The law a fraction weight of the way from one law to another."""
    return Law(low.tau + weight * (high.tau - low.tau), low.base + weight * (high.base - low.base))


def line_through(group, tau):
    """Fit exp(-t/tau) against the input and return slope, zero and the input-referred residuals."""
    reference = max(cycle["escape"] for cycle in group)
    levels = [cycle["level"] for cycle in group]
    values = [math.exp((reference - cycle["escape"]) / tau) for cycle in group]
    count = len(group)
    mean_level = sum(levels) / count
    mean_value = sum(values) / count
    spread = sum((level - mean_level) ** 2 for level in levels)
    slope = sum((level - mean_level) * (value - mean_value) for level, value in zip(levels, values)) / spread
    zero = mean_level - mean_value / slope
    residuals = [(value - (mean_value + slope * (level - mean_level))) / slope for level, value in zip(levels, values)]
    return slope, zero, residuals, reference


def fit_law(code, group):
    """Return the escape law through readings at one code, each reading on it within the limit."""
    if len(group) < 3:
        raise TrackerError(f"code {code} has {len(group)} readings for its escape law, not 3 or more")
    for cycle in group:
        decided_zero(cycle)
    levels = [cycle["level"] for cycle in group]
    if len(set(levels)) != len(levels):
        raise TrackerError(f"the readings of code {code} repeat an input")

    def cost(log_tau):
        slope, _, residuals, _ = line_through(group, math.exp(log_tau))
        return sum(value * value for value in residuals) if slope < 0 else math.inf

    # golden-section search of the time constant on a log scale, from the best of a coarse scan
    low, high = (math.log(value) for value in TAU_RANGE_PS)
    scan = [low + (high - low) * step / 200 for step in range(201)]
    best = min(range(len(scan)), key=lambda step: cost(scan[step]))
    left, right = scan[max(0, best - 1)], scan[min(len(scan) - 1, best + 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if cost(inner_left) < cost(inner_right):
            right = inner_right
        else:
            left = inner_left
    tau = math.exp((left + right) / 2)
    if not math.isfinite(cost(math.log(tau))) or not TAU_RANGE_PS[0] * 1.01 < tau < TAU_RANGE_PS[1] / 1.01:
        raise TrackerError(f"the escape times of code {code} follow no law with a time constant in range")
    slope, zero, residuals, reference = line_through(group, tau)
    worst = max(residuals, key=abs)
    if abs(worst) > COLLINEARITY_UV:
        raise TrackerError(
            f"collinearity check failed at code {code}: a reading lies {worst:.1f} uV off the escape law, "
            f"more than {COLLINEARITY_UV} uV"
        )
    base = reference - tau * math.log(-slope * 1000)
    return Law(tau, base)


def readings(cycles):
    """Return the accepted reading of every code and the extra readings at the gain codes."""
    accepted = {}
    extras = {}
    for index, cycle in enumerate(cycles):
        kind, code = cycle["kind"], cycle["code"]
        if kind not in ("read", "gain", "after_one", "after_zero"):
            continue
        if kind == "read" and (cycle["decision"] == 1 or cycle["latch"] is None):
            continue
        decided_zero(cycle)
        if kind == "read":
            accepted[code] = (index, cycle)
            extras[(code, "gain")] = []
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
    return {code: cycle for code, (index, cycle) in accepted.items()}, extras


def laws(accepted, extras):
    """Return the escape law at each gain code, after the collinearity check."""
    result = {}
    for code in GAIN_CODES:
        gain_cycles = extras.get((code, "gain"), [])
        if code not in accepted or len(gain_cycles) != 3:
            raise TrackerError(f"code {code} lacks its four law readings")
        group = [accepted[code]] + gain_cycles
        if not all(first["level"] > second["level"] for first, second in zip(group, group[1:])):
            raise TrackerError(f"the law readings of code {code} are not in falling order")
        result[code] = fit_law(code, group)
    return result


def law_at(law_table, code):
    """Interpolate the law linearly in the code between gain codes."""
    codes = sorted(law_table)
    for low, high in zip(codes, codes[1:]):
        if low <= code <= high:
            return blend(law_table[low], law_table[high], (code - low) / (high - low))
    raise TrackerError(f"code {code} outside the gain codes")


def checked_threshold(cycle, law):
    value = law.threshold(cycle)
    if cycle["level"] > value - BELOW_UV:
        raise TrackerError(
            f"the input of code {cycle['code']} lies {cycle['level'] - value:.0f} uV from its threshold, "
            f"not {BELOW_UV} uV below it"
        )
    return value


def falling_step(log):
    """Return the step at which the sweep stopped, on the law of the last gain code read."""
    stop = log["stop"]
    if log["finished"] or log["lost"]:
        raise TrackerError("the log has a stop line and also " + ("a finish" if log["finished"] else "a lost reading"))
    if log["trim"] is None:
        raise TrackerError("no trim line in the log")
    cycles = log["cycles"]
    check_trim(cycles, log["trim"])
    accepted, extras = readings(cycles)
    code = stop["code"]
    for needed in (code - 1, code):
        if needed not in accepted:
            raise TrackerError(f"the sweep stopped at code {code} without a reading of code {needed}")
    if any(cycle["code"] > code for cycle in cycles if cycle["kind"] == "read"):
        raise TrackerError(f"the sweep stopped at code {code} but read later codes")
    gain_codes = [gain for gain in GAIN_CODES if gain <= code and (gain, "gain") in extras and len(extras[(gain, "gain")]) == 3]
    if not gain_codes:
        raise TrackerError(f"no gain code was read before the sweep stopped at code {code}")
    last = gain_codes[-1]
    law = fit_law(last, [accepted[last]] + extras[(last, "gain")])
    step = checked_threshold(accepted[code], law) - checked_threshold(accepted[code - 1], law)
    if step > -STOP_UV:
        raise TrackerError(
            f"the sweep stopped at code {code}, but its readings give a step of {step / 1000:.4f} mV on the law of code {last}"
        )
    print(
        f"slicer_dac: the sweep stopped at code {code} after a falling step, so the other figures are withheld "
        f"(step_min_mv from codes {code - 1} and {code} on the law of code {last})"
    )
    return {"step_min_mv": step / 1000}


def figures(log):
    """Return the figures (mV) of a complete set of readings, or the falling step of a stopped one."""
    if log["stop"] is not None:
        return falling_step(log)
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
    law_table = laws(accepted, extras)

    thresholds = {code: checked_threshold(cycle, law_at(law_table, code)) for code, cycle in accepted.items()}
    check_decisions(cycles, thresholds)

    memory = []
    for code in GAIN_CODES:
        if (code, "after_one") not in extras or (code, "after_zero") not in extras:
            raise TrackerError(f"code {code} lacks its readings after a 1 and after a 0")
        law = law_table[code]
        memory.append(law.threshold(extras[(code, "after_one")][0]) - law.threshold(extras[(code, "after_zero")][0]))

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
        law = law_table[code]
        distance_mv = (thresholds[code] - accepted[code]["level"]) / 1000
        result[f"threshold_{name}_mv"] = (thresholds[code] + log["offset_uv"]) / 1000
        result[f"gain_{name}"] = law.tau / distance_mv
        result[f"tau_{name}_ps"] = law.tau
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
