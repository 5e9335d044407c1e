"""Logic bring-up on the lane model"""

import csv
import json
import pathlib
import sys

import cocotb

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb import run as bench  # noqa: E402

TRACE_COLUMNS = ("cycle", "pi_code", "dlev", "trim_d0", "trim_e0", "trim_d1", "trim_e1")
RESULT_KEYS = ("pi_code", "codes", "trims", "dlev", "cal_flags", "prbs_errors", "bits_checked",
               "even_code", "odd_code", "trace")


def write_trace(path, rows):
    """Write the training trace as CSV, one row a sample, whole numbers only."""
    path = pathlib.Path(path)
    rows = list(rows)
    if not rows:
        raise ValueError("the trace holds no sample")
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TRACE_COLUMNS)
        for row in rows:
            if len(row) != len(TRACE_COLUMNS):
                raise ValueError(f"trace row {row!r} does not have {len(TRACE_COLUMNS)} values")
            for value in row:
                if isinstance(value, bool) or not isinstance(value, int):
                    raise ValueError(f"trace value {value!r} is not an integer")
            writer.writerow(row)
    return path


def read_trace(path):
    """Return the trace as a dict of column name to list of integers."""
    path = pathlib.Path(path)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != TRACE_COLUMNS:
            raise ValueError(f"{path} does not start with the header {','.join(TRACE_COLUMNS)}")
        columns = {name: [] for name in TRACE_COLUMNS}
        for number, row in enumerate(reader, start=2):
            if len(row) != len(TRACE_COLUMNS):
                raise ValueError(f"{path} line {number} has {len(row)} values")
            try:
                values = [int(value) for value in row]
            except ValueError:
                raise ValueError(f"{path} line {number} holds a value that is not an integer") from None
            for name, value in zip(TRACE_COLUMNS, values):
                columns[name].append(value)
    if not columns["cycle"]:
        raise ValueError(f"{path} holds no sample")
    if any(b <= a for a, b in zip(columns["cycle"], columns["cycle"][1:])):
        raise ValueError(f"{path} has cycles that do not ascend")
    return columns


def check_result(result):
    """Fail on a bring-up record that lacks a key or did not reach RUN cleanly."""
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing:
        raise RuntimeError(f"bring-up record lacks {', '.join(missing)}")
    if not result.get("reached_run"):
        raise RuntimeError(f"bring-up did not reach RUN: {result.get('reason', 'no reason given')}")
    if result["bits_checked"] <= 0 or result["prbs_errors"] != 0:
        raise RuntimeError(f"bring-up ended with {result['prbs_errors']} PRBS errors "
                           f"in {result['bits_checked']} bits")
    return result


def run_bringup(params_path, folder, seed=1, keep_failed=False):
    """Bring the logic up on the model for a parameter file; return the codes it drives at the end.

    With keep_failed, a bring-up that ran but did not reach RUN returns the codes that the logic
    drives where it stopped, with reached_run false, in place of raising.
    """
    params_path = pathlib.Path(params_path).resolve()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not params_path.is_file():
        raise RuntimeError(f"no model parameters at {params_path}")
    record_path = folder / "bringup.json"
    if record_path.exists():
        record_path.unlink()
    environment = bench.case_environment(params_path, record_path, seed)
    environment["DEVIS_TRACE"] = str(folder / "training_trace.csv")
    runner = bench.build(folder / "sim_build", bench.RTL_PARAMETERS)
    if not bench.run_case(runner, "tb.bringup", "lane_bringup", folder / "run", environment):
        record = json.loads(record_path.read_text()) if record_path.is_file() else {}
        detail = record.get("reason", "")
        if keep_failed and all(key in record for key in RESULT_KEYS if key != "trace"):
            result = {key: record.get(key, "") for key in RESULT_KEYS}
            result.update(reached_run=False, reason=detail)
            return result
        raise RuntimeError(f"bring-up failed on the model: {detail or 'see ' + str(folder / 'run' / 'sim.log')}")
    result = check_result(json.loads(record_path.read_text()))
    result = {key: result[key] for key in RESULT_KEYS}
    result["reached_run"] = True
    return result


@cocotb.test()
async def lane_bringup(dut):
    """Bring-up for the lane bench: the codes that the logic drives at the end of training."""
    from tb import test_logic

    await test_logic.lane_bringup(dut, write_trace)


def main():
    params_path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else bench.MODEL_PARAMETERS
    folder = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "logic" / "bringup"
    print(f"[bringup] {params_path} in {folder}", flush=True)
    try:
        result = run_bringup(params_path, folder)
    except RuntimeError as error:
        print(f"[bringup] {error}", flush=True)
        return 1
    for key in RESULT_KEYS:
        print(f"[bringup] {key}: {result[key]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
