"""Offset and carry figures of the slicer_offset bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from slicer_dac import (  # noqa: E402
    BELOW_UV,
    TrackerError,
    after,
    check_decisions,
    check_trim,
    collinear_gain,
    post,
    read_log,
)

CARRY_PAIRS = ((-64, -63), (-32, -31), (-16, -15), (15, 16), (31, 32), (63, 64))
GAIN_CODES = (-64, 63)


def threshold(cycle, gain):
    return cycle["level"] - cycle["differential"] / gain


def last_reading(cycles, kind, code=None):
    """Return the last reading of a kind (and code) with the index of its cycle."""
    found = None
    for index, cycle in enumerate(cycles):
        if cycle["kind"] == kind and (code is None or cycle["code"] == code):
            found = index
    if found is None:
        raise TrackerError(f"no {kind} reading" + ("" if code is None else f" of code {code}"))
    cycle = cycles[found]
    if cycle["differential"] is None:
        raise TrackerError(f"no common-mode event in the {kind} reading of code {cycle['code']}")
    after(cycles, found, 0)
    return found, cycle


def gain_after(cycles, index):
    """Return the gain from the reading at index and the gain readings that follow it."""
    group = [cycles[index]]
    for cycle in cycles[index + 1 :]:
        if cycle["kind"] != "gain":
            break
        if cycle["differential"] is None:
            raise TrackerError(f"no common-mode event in a gain reading of code {cycle['code']}")
        group.append(cycle)
    if len(group) < 2:
        raise TrackerError(f"code {cycles[index]['code']} has no gain reading")
    group.sort(key=lambda cycle: -cycle["level"])
    return collinear_gain(group[0]["code"], group)


def checked_threshold(cycle, gain):
    value = threshold(cycle, gain)
    if cycle["level"] > value - BELOW_UV:
        raise TrackerError(
            f"the input of code {cycle['code']} lies {cycle['level'] - value:.0f} uV from its threshold, "
            f"not {BELOW_UV} uV below it"
        )
    return value


def figures(log):
    if not log["finished"]:
        reason = log["lost"][0] if log["lost"] else "the log ends before every code was read"
        raise TrackerError(reason)
    if log["trim"] is None:
        raise TrackerError("no trim line in the log")
    cycles = log["cycles"]
    check_trim(cycles, log["trim"])

    raw_index, raw_cycle = last_reading(cycles, "raw", 0)
    gains = {0: gain_after(cycles, raw_index)}
    raw = checked_threshold(raw_cycle, gains[0])
    for code in GAIN_CODES:
        index, _ = last_reading(cycles, "read", code)
        gains[code] = gain_after(cycles, index)
    if len({gain > 0 for gain in gains.values()}) != 1:
        raise TrackerError("the gain changes sign between codes")

    def gain_at(code):
        low, high = (-64, 0) if code <= 0 else (0, 63)
        weight = min(1.0, max(0.0, (code - low) / (high - low)))
        return gains[low] + weight * (gains[high] - gains[low])

    _, trimmed_cycle = last_reading(cycles, "trimmed", log["trim"])
    trimmed = checked_threshold(trimmed_cycle, gain_at(log["trim"]))
    thresholds = {}
    steps = {}
    for low, high in CARRY_PAIRS:
        for code in (low, high):
            thresholds[code] = checked_threshold(last_reading(cycles, "read", code)[1], gain_at(code))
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
