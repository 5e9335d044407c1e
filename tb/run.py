#!/usr/bin/env python3
"""DEVIS logic bench"""

import contextlib
import json
import os
import pathlib
import re
import resource
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

TOP = "devis_logic"
SOURCES = "rtl/*.sv"
MODEL_PARAMETERS = ROOT / "tests" / "cases" / "model_typ.json"

# Short settling wait and time-outs for simulation, in clk125 cycles. Calibration takes about
# 420 cycles and centring up to about 19,000, and each case bounds its waits by the sum of these.
RTL_PARAMETERS = {
    "SETTLE_CYCLES": 64,
    "IDLE_TIMEOUT": 1024,
    "CAL_TIMEOUT": 1024,
    "DATA_TIMEOUT": 1024,
    "CENTRE_TIMEOUT": 32768,
}

CASES = [
    ("bringup", "whole bring-up to zero PRBS errors, 0 ppm, aggressor and noise on"),
    ("cal_stuck_slicer", "calibration with slicer e1 stuck ends flagged, no hang"),
    ("cal_far_end_sending", "calibration with the far end sending ends flagged, no hang"),
    ("cal_with_aggressor", "calibration with the aggressor running finds planted offsets"),
    ("lock_plus_300ppm", "lock and zero PRBS errors at +300 ppm"),
    ("lock_minus_300ppm", "lock and zero PRBS errors at -300 ppm"),
    ("hold_proportional_plus_300ppm", "proportional path held at +300 ppm, drift under 2 codes"),
    ("hold_proportional_minus_300ppm", "proportional path held at -300 ppm, drift under 2 codes"),
    ("eye_scan_plus_300ppm", "eye scan at +300 ppm, then zero errors and the same word alignment"),
    ("centring", "both phases' centred codes within 4 codes of the model's eye centres"),
    ("reset_mid_run", "reset in the middle of a run, then a clean bring-up"),
]

CALIBRATION_FAILURE_CASES = ("cal_stuck_slicer", "cal_far_end_sending")


def say(text):
    print(f"[logic] {text}", flush=True)


def read_results(path):
    """Return {test name: passed} from a cocotb xUnit results file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuntimeError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuntimeError(f"unreadable results file {path}: {error}") from error
    outcomes = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise RuntimeError(f"a test case without a name in {path}")
        bad = [child.tag for child in testcase if child.tag in ("failure", "error", "skipped")]
        outcomes[name] = not bad
    if not outcomes:
        raise RuntimeError(f"no test case in {path}")
    return outcomes


def read_case_record(path):
    """Return the record that a case wrote: its checks and figures."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuntimeError(f"no case record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RuntimeError(f"unreadable case record {path}: {error}") from error
    if not isinstance(record, dict) or not isinstance(record.get("checks"), list):
        raise RuntimeError(f"case record {path} has no list of checks")
    for check in record["checks"]:
        if not isinstance(check, dict) or not {"name", "passed"} <= check.keys():
            raise RuntimeError(f"garbled check in {path}: {check!r}")
    return record


def case_line(name, passed, record):
    """One line for a case: its verdict, then each check that failed, then its figures."""
    verdict = "pass" if passed else "MISS"
    parts = []
    if record is not None:
        parts += [f"{check['name']} failed ({check.get('detail', '')})"
                  for check in record["checks"] if not check["passed"]]
        parts += [f"{key} {value}" for key, value in record.get("figures", {}).items()]
    return f"case {name}: {verdict}" + (f": {'; '.join(parts)}" if parts else "")


def summary_lines(outcomes, records, reset_bits):
    """The bench's figures, from the cases' verdicts and records and the reset test."""
    if not outcomes:
        raise ValueError("no case ran")
    if isinstance(reset_bits, bool) or not isinstance(reset_bits, int) or reset_bits < 0:
        raise ValueError(f"reset_unknown_bits {reset_bits!r} is not a count")
    failures = sum(1 for passed in outcomes.values() if not passed)
    flagged = all(
        outcomes.get(name, False) and bool((records.get(name) or {}).get("ended_flagged"))
        for name in CALIBRATION_FAILURE_CASES
    )
    return [
        f"failures = {failures}",
        f"cases = {len(outcomes)}",
        f"cal_fail_flagged = {1 if flagged else 0}",
        f"reset_unknown_bits = {reset_bits}",
    ]


def output_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(base) / "logic" if base else ROOT / "build" / "logic"


def sources():
    found = sorted(ROOT.glob(SOURCES))
    if not found:
        raise RuntimeError(f"no RTL under {SOURCES}")
    return found


def build(folder, parameters):
    """Compile the logic with Icarus in its own folder; return the runner."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, parameters=parameters,
                     build_dir=folder, always=True, timescale=("1ns", "1ps"),
                     log_file=folder / "build.log")
    except SystemExit as error:
        raise RuntimeError(f"Icarus build failed ({error.code}), see {folder / 'build.log'}") from error
    except Exception as error:
        raise RuntimeError(f"Icarus build failed: {error}") from error
    return runner


def run_case(runner, module, name, folder, environment):
    """Run one cocotb test in its own folder; return whether it passed."""
    folder.mkdir(parents=True, exist_ok=True)
    results = (folder / "results.xml").resolve()
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, test_filter=rf"\.{re.escape(name)}$", test_dir=folder,
                    results_xml=str(results), extra_env=environment,
                    log_file=folder / "sim.log")
    except SystemExit as error:
        raise RuntimeError(f"simulation of {name} failed ({error.code}), see {folder / 'sim.log'}") from error
    outcomes = read_results(results)
    if name not in outcomes:
        raise RuntimeError(f"{name} did not run, see {folder / 'sim.log'}")
    return outcomes[name]


def case_environment(parameters_path, record_path, seed):
    # Without assertion rewriting cocotb loads no pytest configuration, whose pythonpath could
    # put another copy of the project ahead of this one
    return {
        "DEVIS_MODEL_PARAMETERS": str(parameters_path),
        "DEVIS_CASE_RECORD": str(record_path),
        "DEVIS_SEED": str(seed),
        "DEVIS_RTL_PARAMETERS": json.dumps(RTL_PARAMETERS),
        "COCOTB_REWRITE_ASSERTION_FILES": "",
    }


def main():
    folder = output_folder()
    folder.mkdir(parents=True, exist_ok=True)
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    if not MODEL_PARAMETERS.is_file():
        say(f"no model parameters at {MODEL_PARAMETERS}")
        return 2

    # Build once for every case
    say(f"building {TOP} with {RTL_PARAMETERS}")
    try:
        runner = build(folder / "sim_build", RTL_PARAMETERS)
    except RuntimeError as error:
        say(str(error))
        return 2

    # Run each case in its own simulator
    outcomes, records = {}, {}
    for name, description in CASES:
        say(f"case {name}: {description}")
        case_folder = folder / name
        record_path = case_folder / "record.json"
        if record_path.exists():
            record_path.unlink()
        try:
            outcomes[name] = run_case(runner, "tb.test_logic", name, case_folder,
                                      case_environment(MODEL_PARAMETERS, record_path, 1))
        except RuntimeError as error:
            say(str(error))
            return 2
        try:
            records[name] = read_case_record(record_path)
        except RuntimeError as error:
            say(f"case {name}: {error}")
            records[name] = None
            outcomes[name] = False
        print(case_line(name, outcomes[name], records[name]), flush=True)

    # Count unknown output bits after reset
    # The reset test's own output goes to its log, so that no figure is printed twice
    say("reset test")
    reset_folder = folder / "reset"
    reset_folder.mkdir(parents=True, exist_ok=True)
    try:
        from tb.reset import reset_unknown_bits

        with open(reset_folder / "reset.log", "w") as log, contextlib.redirect_stdout(log):
            reset_bits = reset_unknown_bits(ROOT / "rtl", reset_folder)
    except Exception as error:
        say(f"reset test could not run: {error}")
        return 2

    for line in summary_lines(outcomes, records, reset_bits):
        print(line, flush=True)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime - began
    print(f"logic_cpu_s = {spent:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
