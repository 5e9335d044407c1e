"""Threshold figures of the slicer_dac bench"""

import os
import re
import sys
from pathlib import Path

NAMED_CODES = {-127: "m127", -64: "m64", 0: "0", 64: "p64", 127: "p127"}

# widest bracket the tracker may leave around a threshold
BRACKET_UV = 100

CODE_LINE = re.compile(
    r"^code (-?\d+) threshold (-?[\d.]+(?:[eE][-+]?\d+)?) uV from (-?\d+) to (-?\d+) in (\d+) decisions$"
)
TRIM_LINE = re.compile(r"^trim code (-?\d+)$")
ISSUED_LINE = re.compile(r"^issued codes from (-?\d+) to (-?\d+)$")
OFFSET_LINE = re.compile(r"^input offset (-?[\d.]+(?:[eE][-+]?\d+)?) uV$")
FORM_LINE = re.compile(r"^bench form ([01])$")

# ngspice reports each halt on the other stream, which may land inside a tracker line
HALT_NOTE = re.compile(r"(?<![\d.])\d+ ?: condition met: stop\s+when time > \S+\n")


class TrackerError(ValueError):
    """The log does not hold a complete, consistent threshold track."""


def read_track(text):
    """Return the tracker's trim, issued range, offset, form and thresholds (uV) by code."""
    trim = issued = offset = form = None
    thresholds = {}
    issued_done = finished = False
    lost = []
    for raw in HALT_NOTE.sub("", text).splitlines():
        line = raw.strip()
        if line.startswith("code "):
            match = CODE_LINE.match(line)
            if not match:
                raise TrackerError(f"unparsed tracker line: {line!r}")
            code = int(match.group(1))
            value, below, above = float(match.group(2)), int(match.group(3)), int(match.group(4))
            if code in thresholds:
                raise TrackerError(f"code {code} reported twice")
            if not -127 <= code <= 127:
                raise TrackerError(f"code {code} outside -127..127")
            if not (below < above and above - below <= BRACKET_UV and below <= value <= above):
                raise TrackerError(f"code {code}: threshold {value} uV not resolved by its bracket {below}..{above}")
            thresholds[code] = value
        elif line.startswith("tracker lost"):
            lost.append(line)
        elif line == "tracker finished the issued codes":
            issued_done = True
        elif line == "tracker finished":
            finished = True
        elif (match := TRIM_LINE.match(line)):
            trim = int(match.group(1))
        elif (match := ISSUED_LINE.match(line)):
            issued = (int(match.group(1)), int(match.group(2)))
        elif (match := OFFSET_LINE.match(line)):
            offset = float(match.group(1))
        elif (match := FORM_LINE.match(line)):
            form = int(match.group(1))
    for name, value in (("trim", trim), ("issued range", issued), ("input offset", offset), ("bench form", form)):
        if value is None:
            raise TrackerError(f"no {name} line in the log")
    if issued != (max(-127, trim - 127), min(127, trim + 127)):
        raise TrackerError(f"issued range {issued} does not follow from trim {trim}")
    return {
        "trim": trim,
        "issued": issued,
        "offset_uv": offset,
        "form": form,
        "thresholds": thresholds,
        "issued_done": issued_done,
        "finished": finished,
        "lost": lost,
    }


def figures(track):
    """Return the figures (mV) from a track whose issued codes were all resolved."""
    if not track["issued_done"]:
        reason = track["lost"][0] if track["lost"] else "the log ends before the issued codes were resolved"
        raise TrackerError(reason)
    low, high = track["issued"]
    thresholds = track["thresholds"]
    issued = {code: value for code, value in thresholds.items() if low <= code <= high}
    if track["form"] == 0 and sorted(issued) != list(range(low, high + 1)):
        missing = sorted(set(range(low, high + 1)) - set(issued))
        raise TrackerError(f"issued codes without a threshold: {missing[:8]}")
    if low not in issued or high not in issued:
        raise TrackerError("the end codes have no threshold")
    steps = [issued[code + 1] - issued[code] for code in sorted(issued) if code + 1 in issued]
    if not steps:
        raise TrackerError("no two adjacent codes were measured")

    result = {
        "reach_up_mv": max(0.0, max(issued.values())) / 1000,
        "reach_down_mv": max(0.0, -min(issued.values())) / 1000,
        "step_max_mv": max(steps) / 1000,
        "step_min_mv": min(steps) / 1000,
        "trim_code": track["trim"],
        "codes_measured": len(thresholds),
    }
    if track["trim"] in issued:
        result["trimmed_zero_mv"] = issued[track["trim"]] / 1000

    # named thresholds, referred to the slicer input
    for code, name in NAMED_CODES.items():
        if code in thresholds:
            result[f"threshold_{name}_mv"] = (thresholds[code] + track["offset_uv"]) / 1000
    if -64 in thresholds and 64 in thresholds:
        result["step_mid_mv"] = (thresholds[64] - thresholds[-64]) / 128 / 1000
    return result


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("slicer_dac: give the run log, or run under signoff with SIGNOFF_DIR set")
        return 2
    if not log.is_file():
        print(f"slicer_dac: no run log at {log}")
        return 1
    try:
        track = read_track(log.read_text(errors="replace"))
        result = figures(track)
    except TrackerError as error:
        print(f"slicer_dac: no threshold figures: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
