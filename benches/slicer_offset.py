"""Offset figures of the slicer_offset bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from slicer_dac import TrackerError, check_decisions, check_trim, post  # noqa: E402

# Widest bracket, in microvolts, that a bisected threshold may have. Each is the bench's own
# resolution setting, so a log from a coarser deck is refused.
RAW_RESOLUTION_UV = 500
TRIMMED_RESOLUTION_UV = 250

# A trim decision at a bisected code must agree with that threshold where the zero input lies
# further from it than this. The trim search does not force its decisions to follow a 0, and
# the threshold after a 1 lies up to about 0.9 mV below the one after a 0.
TRIM_MARGIN_UV = 1500

CARRY_WITHHELD = (
    "carry steps not read: they need thresholds to tens of microvolts at reltol 1e-4 with a 1 ps step "
    "limit, about 75 cycles of 3.3 to 3.9 CPU s, 4 to 5 CPU minutes a sample against 10 s planned"
)


def after_escaped_zero(cycles, index):
    """Raise unless the cycle before cycles[index] escaped to 0 in time."""
    before = cycles[index - 1] if index > 0 else None
    if before is None or before["decision"] != 0 or before["latch"] != 0 or before["escape"] is None:
        cycle = cycles[index]
        raise TrackerError(
            f"the {cycle['kind']} decision at {cycle['level']} uV, code {cycle['code']}, does not follow an escape to 0"
        )


def bisected(cycles, kind, code, resolution):
    """Return the threshold (uV) bracketed by the decisions of one kind, each after an escape to 0."""
    lows = []
    highs = []
    for index, cycle in enumerate(cycles):
        if cycle["kind"] != kind:
            continue
        if cycle["code"] != code:
            raise TrackerError(f"a {kind} decision at code {cycle['code']}, where the bench bisects code {code}")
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
    return (low + high) / 2


def figures(log):
    if log["lost"]:
        raise TrackerError(log["lost"][0])
    if not log["finished"]:
        raise TrackerError("the log ends before the trimmed threshold was read")
    if log["trim"] is None:
        raise TrackerError("no trim line in the log")
    cycles = log["cycles"]
    check_trim(cycles, log["trim"])

    raw = bisected(cycles, "raw", 0, RAW_RESOLUTION_UV)
    trimmed = bisected(cycles, "trimmed", log["trim"], TRIMMED_RESOLUTION_UV)
    check_decisions(cycles, {0: raw, log["trim"]: trimmed}, TRIM_MARGIN_UV)

    print(f"slicer_offset: {CARRY_WITHHELD}")
    return {
        "trim_code": log["trim"],
        "raw_offset_mv": abs(raw) / 1000,
        "trimmed_offset_mv": abs(trimmed) / 1000,
    }


def main(argv):
    return post("slicer_offset", argv, figures, "no offset figures")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
