"""slicer_offset search tests against a stand-in comparator"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "slicer_offset.sp"
STANDIN = ROOT / "tests" / "cases" / "slicer_dac_standin.sp"
FIGURE = re.compile(r"^(trim_code|raw_offset_mv|trimmed_offset_mv) = (\S+)$", re.M)


def law_threshold_mv(code):
    """Threshold of the stand-in's linear law at a signed code."""
    return 2.5 * code - 0.3


def expected(input_offset_mv):
    """Raw offset, trim and trimmed offset for a stand-in whose input carries an offset."""
    search = 0
    for bit in range(7, -1, -1):
        trial = search + 2**bit
        if input_offset_mv > law_threshold_mv(max(-127, trial - 128)):
            search = trial
    trim = max(-127, search - 128)
    raw = law_threshold_mv(0) - input_offset_mv
    trimmed = law_threshold_mv(trim) - input_offset_mv
    return trim, abs(raw), abs(trimmed)


def run_offset(tmp_path, input_offset, output=0, drop_output=False):
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        pytest.fail("ngspice and stdbuf are needed for the offset search tests")
    standin = re.sub(r"\boffset=32m\b", f"offset={input_offset}", STANDIN.read_text())
    standin = re.sub(r"\boutput=0\b", f"output={output}", standin)
    if drop_output:
        standin = re.sub(r"^bq .*$", "", standin, flags=re.M)
    bench = BENCH.read_text()
    control = bench[bench.index("\n.control") + 1 : bench.index("\n.endc") + len("\n.endc")]
    deck = tmp_path / "standin.sp"
    deck.write_text(f"{standin}\n{control}\n.end\n")
    print(f"running ngspice on the offset search, stand-in offset {input_offset}")
    completed = subprocess.run(
        ["stdbuf", "-oL", "ngspice", "-b", deck.name],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=60,
    )
    log = completed.stdout + completed.stderr
    return {name: float(value) for name, value in FIGURE.findall(log)}, log


@pytest.mark.parametrize("input_offset_mv", [-7.33, 5.12, 0.94])
def test_search_reads_back_known_offsets(tmp_path, input_offset_mv):
    figures, log = run_offset(tmp_path, f"{input_offset_mv}m")
    trim, raw, trimmed = expected(input_offset_mv)
    assert set(figures) == {"trim_code", "raw_offset_mv", "trimmed_offset_mv"}, log[-2000:]
    assert "Error" not in log and "Warning" not in log, "signoff voids a run on an ngspice error"
    assert figures["trim_code"] == trim
    # the raw offset is resolved to 1 mV, the trimmed one to 0.1 mV
    assert figures["raw_offset_mv"] == pytest.approx(raw, abs=0.5)
    assert figures["trimmed_offset_mv"] == pytest.approx(trimmed, abs=0.05)


def test_raw_and_trimmed_offsets_are_not_swapped(tmp_path):
    figures, _ = run_offset(tmp_path, "-7.33m")
    assert figures["raw_offset_mv"] > 6
    assert figures["trimmed_offset_mv"] < 1


@pytest.mark.parametrize("output", [1, 2])
def test_stuck_or_toggling_output_gives_no_figures(tmp_path, output):
    figures, log = run_offset(tmp_path, "-7.33m", output=output)
    assert figures == {}
    assert "search lost" in log


def test_missing_output_gives_no_figures(tmp_path):
    figures, _ = run_offset(tmp_path, "-7.33m", drop_output=True)
    assert figures == {}
