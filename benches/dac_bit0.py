"""Bit 0 weights of the dac_bit0 bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from slicer_dac import (  # noqa: E402
    TrackerError,
    check_decisions,
    check_trim,
    checked_threshold,
    falling_step,
    fit_law,
    post,
    read_log,
    readings,
)

CODES = (-1, 0, 1)


def figures(log):
    """Return bit 0's weight (mV) on each side of code 0 and the smaller of the two."""
    if log["stop"] is not None:
        # A falling step between these codes is a negative weight, so it is printed as one.
        code = log["stop"]["code"]
        if code not in (0, 1):
            raise TrackerError(f"the readings stopped at code {code}, outside codes -1 to +1")
        step = falling_step(log, "dac_bit0")["step_min_mv"]
        side = "up" if code == 1 else "down"
        return {f"bit0_weight_{side}_mv": step, "bit0_weight_min_mv": step}
    if not log["finished"]:
        reason = log["lost"][0] if log["lost"] else "the log ends before codes -1, 0 and +1 were read"
        raise TrackerError(reason)
    if log["trim"] is None:
        raise TrackerError("no trim line in the log")
    cycles = log["cycles"]
    check_trim(cycles, log["trim"])
    accepted, extras = readings(cycles, log["missed"])
    missing = [code for code in CODES if code not in accepted]
    if missing:
        raise TrackerError(f"codes without a reading: {missing}")

    # read all three on the escape law of code 0
    gain = extras.get((0, "gain"), [])
    if len(gain) != 3:
        raise TrackerError("code 0 lacks its four law readings")
    law = fit_law(0, [accepted[0]] + gain)
    thresholds = {code: checked_threshold(accepted[code], law) for code in CODES}
    check_decisions(cycles, thresholds)

    up = thresholds[1] - thresholds[0]
    down = thresholds[0] - thresholds[-1]
    return {
        "bit0_weight_up_mv": up / 1000,
        "bit0_weight_down_mv": down / 1000,
        "bit0_weight_min_mv": min(up, down) / 1000,
        "trim_code": log["trim"],
    }


def main(argv):
    return post("dac_bit0", argv, figures, "no bit 0 weights")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
