"""slicer_offset reading tests against a stand-in slicer"""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "slicer_offset.sp"
STANDIN = ROOT / "tests" / "cases" / "slicer_dac_standin.sp"
FIGURES = {"trim_code", "raw_offset_mv", "trimmed_offset_mv", "carry_step_max_mv", "carry_step_min_mv"}

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("slicer_offset_post", ROOT / "benches" / "slicer_offset.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def law_threshold_mv(law, code):
    """Threshold of the stand-in's law at a signed code."""
    if law == 2:
        return 2.5 * code - (6 if code > 63.5 else 0)
    return 2.5 * code - 0.3


def expected(input_offset_mv, law=0):
    """Raw offset, trim and trimmed offset for a stand-in whose input carries an offset."""
    search = 0
    for bit in range(7, -1, -1):
        trial = search + 2**bit
        if input_offset_mv > law_threshold_mv(law, max(-127, trial - 128)):
            search = trial
    trim = max(-127, search - 128)
    raw = law_threshold_mv(law, 0) - input_offset_mv
    trimmed = law_threshold_mv(law, trim) - input_offset_mv
    return trim, abs(raw), abs(trimmed)


def run_offset(tmp_path, input_offset, drop_output=False, **settings):
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        pytest.fail("ngspice and stdbuf are needed for the offset bench tests")
    standin = re.sub(r"\boffset=32m\b", f"offset={input_offset}", STANDIN.read_text())
    parameters = re.search(r"^\.param .*$", standin, re.M).group(0)
    for name, value in settings.items():
        parameters, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", parameters)
        assert count == 1, name
    standin = re.sub(r"^\.param .*$", parameters, standin, count=1, flags=re.M)
    if drop_output:
        standin = re.sub(r"^bq .*$", "", standin, flags=re.M)
    bench = BENCH.read_text()
    control = bench[bench.index("\n.control") + 1 : bench.index("\n.endc") + len("\n.endc")]
    deck = tmp_path / "standin.sp"
    deck.write_text(f"{standin}\n{control.replace('$ROOT', str(ROOT))}\n.end\n")
    print(f"running ngspice on the offset bench, stand-in offset {input_offset}")
    completed = subprocess.run(
        ["stdbuf", "-oL", "ngspice", "-b", deck.name],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=60,
    )
    log = completed.stdout + completed.stderr
    (tmp_path / "run.log").write_text(log)
    try:
        figures = post.figures(post.read_log(log))
    except post.TrackerError as error:
        print(f"no figures: {error}")
        figures = {}
    return figures, log


@pytest.mark.parametrize("input_offset_mv", [-7.33, 5.12, 0.94, 24.6])
def test_search_reads_back_known_offsets(tmp_path, input_offset_mv):
    figures, log = run_offset(tmp_path, f"{input_offset_mv}m")
    trim, raw, trimmed = expected(input_offset_mv)
    assert FIGURES <= set(figures), log[-2000:]
    assert "Error" not in log and "Warning" not in log, "signoff voids a run on an ngspice error"
    assert figures["trim_code"] == trim
    assert figures["raw_offset_mv"] == pytest.approx(raw, abs=0.05)
    assert figures["trimmed_offset_mv"] == pytest.approx(trimmed, abs=0.05)
    assert figures["carry_step_max_mv"] == pytest.approx(2.5, abs=0.05)
    assert figures["carry_step_min_mv"] == pytest.approx(2.5, abs=0.05)


def test_raw_and_trimmed_offsets_are_not_swapped(tmp_path):
    figures, _ = run_offset(tmp_path, "-7.33m")
    assert figures["raw_offset_mv"] > 6
    assert figures["trimmed_offset_mv"] < 1


def test_carry_steps_find_a_negative_step(tmp_path):
    figures, _ = run_offset(tmp_path, "3.1m", law=2)
    assert figures["carry_step_min_mv"] == pytest.approx(-3.5, abs=0.05)
    assert figures["carry_step_p63_64_mv"] == pytest.approx(-3.5, abs=0.05)
    assert figures["carry_step_max_mv"] == pytest.approx(2.5, abs=0.05)


def test_offset_bench_refuses_a_bent_reading(tmp_path):
    figures, log = run_offset(tmp_path, "-7.33m", shape=1)
    assert figures == {}
    with pytest.raises(post.TrackerError, match="collinearity|did not settle|do not follow the input"):
        post.figures(post.read_log(log))


def test_offset_bench_refuses_a_missing_escape(tmp_path):
    figures, log = run_offset(tmp_path, "-7.33m", event=0)
    assert figures == {}
    assert "no escape" in log


@pytest.mark.parametrize("output", [1, 2])
def test_stuck_or_toggling_output_gives_no_figures(tmp_path, output):
    figures, _ = run_offset(tmp_path, "-7.33m", output=output)
    assert figures == {}


def test_missing_output_gives_no_figures(tmp_path):
    figures, _ = run_offset(tmp_path, "-7.33m", drop_output=True)
    assert figures == {}


def test_offset_figures_are_printed_by_name(tmp_path, capsys):
    _, log = run_offset(tmp_path, "5.12m")
    assert post.main(["slicer_offset.py", str(tmp_path / "run.log")]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert FIGURES | {"cpu_s"} <= set(printed)
