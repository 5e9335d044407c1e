"""Threshold figures of the slicer_dac bench"""

import math
import os
import re
import resource
import sys
from pathlib import Path

GAIN_CODES = (-127, -64, 0, 64, 127)
NAMED_CODES = {-127: "m127", -64: "m64", 0: "0", 64: "p64", 127: "p127"}

# Carries by the number of ones below the bit that the step sets, each as the lower magnitude of
# its lowest, highest and interior instance. Every instance of a carry switches the same units,
# so its steps differ only through the slope of the threshold against the summed unit current,
# which changes steadily along the code. The lowest and highest instance of a carry therefore
# bound all its other instances, and the interior instance checks that on every run. Carries
# into bits 5 and 6 have no interior instance.
CARRIES = {
    0: (0, 126, 72),
    1: (1, 125, 73),
    2: (3, 123, 75),
    3: (7, 119, 71),
    4: (15, 111, 79),
    5: (31, 95, None),
    6: (63, 63, None),
}

# codes drawn at random, read only to check the law of summed bit weights
CHECK_CODES = (-106, -104, -100, -92, -70, -22, 9, 12, 44, 52, 66, 91)

# An interior step may lie this far outside the steps of its carry's lowest and highest instance.
BOUND_SLACK_UV = 200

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
MISSED_LINE = re.compile(
    r"^threshold check missed at code (-?\d+): a decision \d+ uV (below|above) the threshold of the readings came out ([01]) "
    r"and the margin is now (\d+) uV$"
)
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
    missed = []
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
        elif line.startswith("threshold check missed"):
            match = MISSED_LINE.match(line)
            if not match or int(match.group(3)) != (match.group(2) == "below"):
                raise TrackerError(f"unparsed check line: {line!r}")
            missed.append({"code": int(match.group(1)), "kind": match.group(2), "index": len(cycles)})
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
        "missed": missed,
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


def check_misses(cycles, missed):
    """Raise unless every check against the readings came out as they predict, or was missed once and read again.

    Where a decision beside a gain code's threshold goes the wrong way, the bench halves its margin
    and reads that code again, once. Such a check counts only with its line in the log, directly
    after it, and a later accepted reading of its code.
    """
    codes = [miss["code"] for miss in missed]
    for code in set(codes):
        if codes.count(code) > 1:
            raise TrackerError(f"{codes.count(code)} missed checks at code {code}, where the bench reads a code again once")
    for index, cycle in enumerate(cycles):
        if cycle["kind"] not in ("below", "above") or cycle["decision"] == (cycle["kind"] == "above"):
            continue
        excused = [
            miss for miss in missed if miss["index"] == index + 1 and miss["code"] == cycle["code"] and miss["kind"] == cycle["kind"]
        ]
        read_again = any(
            later["kind"] == "read" and later["code"] == cycle["code"] and later["decision"] == 0 and later["latch"] is not None
            for later in cycles[index + 1 :]
        )
        if not excused or not read_again:
            raise TrackerError(
                f"the decision {cycle['kind']} the reading's threshold of code {cycle['code']} came out {cycle['decision']}"
            )
    for miss in missed:
        before = cycles[miss["index"] - 1] if 0 < miss["index"] <= len(cycles) else None
        if before is None or before["kind"] != miss["kind"] or before["code"] != miss["code"]:
            raise TrackerError(f"a missed check line for code {miss['code']} follows no such check")


def readings(cycles, missed=()):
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
    check_misses(cycles, missed)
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


def falling_step(log, bench="slicer_dac"):
    """Return the step at which the sweep stopped, on the law of the gain code read last."""
    stop = log["stop"]
    if log["finished"] or log["lost"]:
        raise TrackerError("the log has a stop line and also " + ("a finish" if log["finished"] else "a lost reading"))
    if log["trim"] is None:
        raise TrackerError("no trim line in the log")
    cycles = log["cycles"]
    check_trim(cycles, log["trim"])
    accepted, extras = readings(cycles, log["missed"])
    code = stop["code"]
    for needed in (code - 1, code):
        if needed not in accepted:
            raise TrackerError(f"the sweep stopped at code {code} without a reading of code {needed}")
    last_read = [cycle["code"] for cycle in cycles if cycle["kind"] == "read" and cycle["decision"] == 0 and cycle["latch"] is not None]
    if last_read[-1] not in (code - 1, code):
        raise TrackerError(f"the sweep stopped at code {code} but read code {last_read[-1]} after it")
    gain_order = [cycle["code"] for cycle in cycles if cycle["kind"] == "gain" and len(extras.get((cycle["code"], "gain"), [])) == 3]
    if not gain_order:
        raise TrackerError(f"no gain code was read before the sweep stopped at code {code}")
    last = gain_order[-1]
    law = fit_law(last, [accepted[last]] + extras[(last, "gain")])
    step = checked_threshold(accepted[code], law) - checked_threshold(accepted[code - 1], law)
    if step > -STOP_UV:
        raise TrackerError(
            f"the sweep stopped at code {code}, but its readings give a step of {step / 1000:.4f} mV on the law of code {last}"
        )
    print(
        f"{bench}: the sweep stopped at code {code} after a falling step, so the other figures are withheld "
        f"(step_min_mv from codes {code - 1} and {code} on the law of code {last})"
    )
    return {"step_min_mv": step / 1000}


def carry_codes():
    """Return every code whose threshold the carry steps need, both signs."""
    codes = set()
    for instances in CARRIES.values():
        for magnitude in instances:
            if magnitude is not None:
                codes |= {magnitude, magnitude + 1, -magnitude, -magnitude - 1}
    return codes


def carry_steps(thresholds):
    """Return the step (uV) of every carry instance, keyed by carry, instance and sign."""
    steps = {}
    for carry, instances in CARRIES.items():
        for name, magnitude in zip(("lowest", "highest", "interior"), instances):
            if magnitude is None:
                continue
            for sign in (1, -1):
                lower, upper = sorted((sign * magnitude, sign * (magnitude + 1)))
                missing = [code for code in (lower, upper) if code not in thresholds]
                if missing:
                    raise TrackerError(f"no threshold at code {missing[0]} for the carry step {lower} to {upper}")
                steps[(carry, name, sign)] = (lower, thresholds[upper] - thresholds[lower])
    return steps


def bound_excess(steps):
    """Return how far (uV) the worst interior step lies outside its carry's lowest and highest steps."""
    worst = 0.0
    for (carry, name, sign), (_, step) in steps.items():
        if name != "interior":
            continue
        bounds = (steps[(carry, "lowest", sign)][1], steps[(carry, "highest", sign)][1])
        worst = max(worst, min(bounds) - step, step - max(bounds))
    return worst


def bits(code):
    """Return the seven magnitude bits of a signed code."""
    return [(abs(code) >> bit) & 1 for bit in range(7)]


def weight_law(thresholds, codes):
    """Fit the law of summed unit current to the given codes and return its parameters.

    Each side's threshold is the one at code 0 plus a cubic of the summed weights of the bits set,
    each bit's weight free. The curvature stands for the pair leaving its linear range.
    """
    import numpy
    from scipy.optimize import least_squares

    rows = []
    for code in codes:
        row = [1.0] + [0.0] * 14
        offset = 1 if code >= 0 else 8
        for bit, value in enumerate(bits(code)):
            row[offset + bit] = float(value) * (1 if code >= 0 else -1)
        rows.append(row)
    matrix = numpy.array(rows)
    if numpy.linalg.matrix_rank(matrix) < 15:
        raise TrackerError("the codes read do not fix every bit weight on both sides")
    values = numpy.array([thresholds[code] for code in codes])
    start = numpy.concatenate([numpy.linalg.lstsq(matrix, values, rcond=None)[0], numpy.zeros(4)])
    fit = least_squares(lambda parameters: [law_value(parameters, code) - thresholds[code] for code in codes], start)
    if not fit.success:
        raise TrackerError(f"the law of summed unit current did not converge: {fit.message}")
    return fit.x


def least_slope(parameters):
    """Smallest slope of the fitted law against the summed current over both sides' codes."""
    slopes = []
    for side in (1, -1):
        top = law_sum(parameters, side * 127)
        slopes += [law_slope(parameters, side, top * step / 100) for step in range(101)]
    return min(slopes)


# scale of the summed current in the law's curvature terms, uV
LAW_SCALE_UV = 1e5


def law_sum(parameters, code):
    """Summed weights (uV) of the bits set in a code, on its side."""
    offset = 1 if code >= 0 else 8
    return sum(parameters[offset + bit] * value for bit, value in enumerate(bits(code)))


def law_slope(parameters, side, total):
    square, cube = parameters[15:17] if side > 0 else parameters[17:19]
    return 1 + 2 * square * total / LAW_SCALE_UV + 3 * cube * (total / LAW_SCALE_UV) ** 2


def law_value(parameters, code):
    side = 1 if code >= 0 else -1
    total = law_sum(parameters, code)
    square, cube = parameters[15:17] if side > 0 else parameters[17:19]
    scaled = total / LAW_SCALE_UV
    return parameters[0] + side * (total + LAW_SCALE_UV * (square * scaled**2 + cube * scaled**3))


def law_residuals(thresholds):
    """Return the worst check-code residual, the rms residual of the fitted codes (uV) and the law's least slope."""
    missing = [code for code in CHECK_CODES if code not in thresholds]
    if missing:
        raise TrackerError(f"no threshold at check code {missing[0]}")
    fitted = sorted(code for code in thresholds if code not in CHECK_CODES)
    solution = weight_law(thresholds, fitted)
    spread = [thresholds[code] - law_value(solution, code) for code in fitted]
    check = [thresholds[code] - law_value(solution, code) for code in CHECK_CODES]
    rms = math.sqrt(sum(value * value for value in spread) / len(spread))
    return max(abs(value) for value in check), rms, least_slope(solution)


def reach_codes(trim):
    """Return the lowest and highest code that the logic can issue after the trim."""
    return max(-127, trim - 127), min(127, trim + 127)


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
    accepted, extras = readings(cycles, log["missed"])
    low, high = reach_codes(trim)
    needed = carry_codes() | set(CHECK_CODES) | set(GAIN_CODES) | {low, high}
    missing = sorted(needed - set(accepted))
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

    steps = carry_steps(thresholds)
    excess = bound_excess(steps)
    if excess > BOUND_SLACK_UV:
        raise TrackerError(
            f"an interior carry step lies {excess / 1000:.3f} mV outside the steps of its lowest and highest "
            f"instance, so those do not bound the other codes"
        )
    check_residual, fit_rms, slope = law_residuals(thresholds)
    issued = [value for code, value in thresholds.items() if low <= code <= high]
    step_values = [step for _, step in steps.values()]
    result = {
        "reach_up_mv": max(0.0, max(issued)) / 1000,
        "reach_down_mv": max(0.0, -min(issued)) / 1000,
        "step_max_mv": max(step_values) / 1000,
        "step_min_mv": min(step_values) / 1000,
        "memory_mv": max(abs(value) for value in memory) / 1000,
        "trim_code": trim,
        "trimmed_zero_mv": thresholds[trim] / 1000 if trim in thresholds else None,
        "step_mid_mv": (thresholds[64] - thresholds[-64]) / 128 / 1000,
        "step_bound_excess_mv": excess / 1000,
        "law_check_residual_mv": check_residual / 1000,
        "law_fit_rms_mv": fit_rms / 1000,
        "law_least_slope": slope,
        "codes_read": len(accepted),
    }
    if result["trimmed_zero_mv"] is None:
        del result["trimmed_zero_mv"]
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
