"""Offset and carry figures of the slicer_offset bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from slicer_dac import (  # noqa: E402
    TrackerError,
    blend,
    after,
    check_decisions,
    check_trim,
    checked_threshold,
    decided_zero,
    fit_law,
    post,
    read_log,
)

CARRY_PAIRS = ((-64, -63), (-32, -31), (-16, -15), (15, 16), (31, 32), (63, 64))
LAW_CODES = (-64, 63)


def last_reading(cycles, kind, code=None):
    """Return the last reading of a kind (and code) with the index of its cycle."""
    found = None
    for index, cycle in enumerate(cycles):
        if cycle["kind"] == kind and cycle["decision"] == 0 and cycle["latch"] is not None and (code is None or cycle["code"] == code):
            found = index
    if found is None:
        raise TrackerError(f"no {kind} reading" + ("" if code is None else f" of code {code}"))
    cycle = cycles[found]
    decided_zero(cycle)
    after(cycles, found, 0)
    return found, cycle


def law_after(cycles, index):
    """Return the escape law from the reading at index and the law readings that follow it."""
    group = [cycles[index]]
    for position, cycle in enumerate(cycles[index + 1 :], start=index + 1):
        if cycle["kind"] != "gain":
            break
        after(cycles, position, 0)
        group.append(cycle)
    if len(group) < 4:
        raise TrackerError(f"code {cycles[index]['code']} has {len(group)} law readings, not 4")
    group.sort(key=lambda cycle: -cycle["level"])
    return fit_law(group[0]["code"], group)


def figures(log):
    if not log["finished"]:
        reason = log["lost"][0] if log["lost"] else "the log ends before every code was read"
        raise TrackerError(reason)
    if log["trim"] is None:
        raise TrackerError("no trim line in the log")
    cycles = log["cycles"]
    check_trim(cycles, log["trim"])

    raw_index, raw_cycle = last_reading(cycles, "raw", 0)
    laws = {0: law_after(cycles, raw_index)}
    raw = checked_threshold(raw_cycle, laws[0])
    for code in LAW_CODES:
        index, _ = last_reading(cycles, "read", code)
        laws[code] = law_after(cycles, index)

    def law_at(code):
        low, high = (-64, 0) if code <= 0 else (0, 63)
        weight = min(1.0, max(0.0, (code - low) / (high - low)))
        return blend(laws[low], laws[high], weight)

    _, trimmed_cycle = last_reading(cycles, "trimmed", log["trim"])
    trimmed = checked_threshold(trimmed_cycle, law_at(log["trim"]))
    thresholds = {}
    steps = {}
    for low, high in CARRY_PAIRS:
        for code in (low, high):
            thresholds[code] = checked_threshold(last_reading(cycles, "read", code)[1], law_at(code))
        steps[(low, high)] = thresholds[high] - thresholds[low]

    known = {0: raw, log["trim"]: trimmed}
    for (low, high), value in steps.items():
        known[low] = thresholds[low]
        known[high] = thresholds[high]

    def threshold_at(code):
        codes = sorted(known)
        if code <= codes[0]:
            low, high = codes[0], codes[1]
        elif code >= codes[-1]:
            low, high = codes[-2], codes[-1]
        else:
            low = max(known_code for known_code in codes if known_code <= code)
            high = min(known_code for known_code in codes if known_code > code)
        return known[low] + (code - low) * (known[high] - known[low]) / (high - low)

    check_decisions(cycles, threshold_at)

    result = {
        "trim_code": log["trim"],
        "raw_offset_mv": abs(raw) / 1000,
        "trimmed_offset_mv": abs(trimmed) / 1000,
        "carry_step_max_mv": max(steps.values()) / 1000,
        "carry_step_min_mv": min(steps.values()) / 1000,
    }
    for (low, high), value in steps.items():
        name = f"{'m' if low < 0 else 'p'}{abs(low)}_{abs(high)}"
        result[f"carry_step_{name}_mv"] = value / 1000
    return result


def main(argv):
    return post("slicer_offset", argv, figures, "no offset figures")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
