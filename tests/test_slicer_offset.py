"""slicer_offset search and figure tests against a stand-in slicer"""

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
FIGURES = {"trim_code", "raw_offset_mv", "trimmed_offset_mv"}

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("slicer_offset_post", ROOT / "benches" / "slicer_offset.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)
from slicer_dac import read_log  # noqa: E402

RAW_HALF_MV = post.RAW_RESOLUTION_UV / 2000
TRIMMED_HALF_MV = post.TRIMMED_RESOLUTION_UV / 2000


def law_threshold_mv(code):
    """Threshold of the stand-in's linear law at a signed code."""
    return 2.5 * code - 0.3


def expected(input_offset_mv, memory_mv=0.0):
    """Trim, raw offset and trimmed offset of a stand-in whose input carries an offset.

    The trim search runs at zero input, and a bench threshold is read after a 0, which moves
    the stand-in's threshold down by its memory.
    """
    search = 0
    for bit in range(7, -1, -1):
        trial = search + 2**bit
        if input_offset_mv > law_threshold_mv(max(-127, trial - 128)):
            search = trial
    trim = max(-127, search - 128)
    raw = law_threshold_mv(0) - memory_mv - input_offset_mv
    trimmed = law_threshold_mv(trim) - memory_mv - input_offset_mv
    return trim, abs(raw), abs(trimmed)


def standin_deck(input_offset, drop_output=False, cycles=None, stop_ns=None, **settings):
    standin = re.sub(r"\boffset=32m\b", f"offset={input_offset}", STANDIN.read_text())
    parameters = re.search(r"^\.param .*$", standin, re.M).group(0)
    for name, value in settings.items():
        parameters, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", parameters)
        assert count == 1, name
    standin = re.sub(r"^\.param .*$", parameters, standin, count=1, flags=re.M)
    if drop_output:
        standin = re.sub(r"^bq .*$", "", standin, flags=re.M)
    if cycles is not None:
        standin, count = re.subn(r"^vcycles cycle_budget 0 dc \d+$", f"vcycles cycle_budget 0 dc {cycles}", standin, flags=re.M)
        assert count == 1
    bench = BENCH.read_text()
    control = bench[bench.index("\n.control") + 1 : bench.index("\n.endc") + len("\n.endc")]
    if stop_ns is not None:
        control, count = re.subn(r"\btran 20p 132n\b", f"tran 20p {stop_ns}n", control)
        assert count == 1
    return f"{standin}\n{control.replace('$ROOT', str(ROOT))}\n.end\n"


def run_offset(folder, input_offset, **options):
    """Run the bench's control section on the stand-in and return its figures (or none) and log."""
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        pytest.fail("ngspice and stdbuf are needed for the offset bench tests")
    deck = folder / "standin.sp"
    deck.write_text(standin_deck(input_offset, **options))
    print(f"running ngspice on the offset bench, stand-in offset {input_offset} {options}")
    completed = subprocess.run(
        ["stdbuf", "-oL", "ngspice", "-b", deck.name],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=60,
    )
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)
    try:
        figures = post.figures(read_log(log))
    except post.TrackerError as error:
        print(f"no figures: {error}")
        figures = {}
    return figures, log


@pytest.fixture(scope="module")
def good_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    figures, log = run_offset(folder, "-7.33m")
    assert FIGURES <= set(figures), log[-2000:]
    return log


def edited(log, kind, change):
    """Apply change to the fields of every cycle line of a kind and return the log."""
    pattern = re.compile(r"^cycle (\d+) (\w+) code (-?\d+) level (-?\d+) decision ([01]) latch (\S+) escape (\S+)$", re.M)

    def replace(match):
        fields = dict(zip(("number", "kind", "code", "level", "decision", "latch", "escape"), match.groups()))
        if fields["kind"] == kind:
            change(fields)
        return "cycle {number} {kind} code {code} level {level} decision {decision} latch {latch} escape {escape}".format(**fields)

    return pattern.sub(replace, log)


def refusal(tmp_path, capsys, log):
    """Run the post script on a log and return what it printed, after checking that it refused."""
    path = tmp_path / "edited.log"
    path.write_text(log)
    print("running the post script on an edited log")
    code = post.main(["slicer_offset.py", str(path)])
    printed = capsys.readouterr().out
    assert code == 1, printed
    assert not re.search(r"^trimmed_offset_mv = ", printed, re.M)
    return printed


# figures


@pytest.mark.parametrize("input_offset_mv", [-7.33, 5.12, 0.94, 24.6, -61.7])
def test_search_reads_back_known_offsets(tmp_path, input_offset_mv):
    figures, log = run_offset(tmp_path, f"{input_offset_mv}m")
    trim, raw, trimmed = expected(input_offset_mv)
    assert FIGURES <= set(figures), log[-2000:]
    assert "Error" not in log and "Warning" not in log, "signoff voids a run on an ngspice error"
    assert figures["trim_code"] == trim
    assert figures["raw_offset_mv"] == pytest.approx(raw, abs=RAW_HALF_MV + 0.01)
    assert figures["trimmed_offset_mv"] == pytest.approx(trimmed, abs=TRIMMED_HALF_MV + 0.01)


def test_raw_and_trimmed_offsets_are_not_swapped(tmp_path):
    figures, _ = run_offset(tmp_path, "-7.33m")
    assert figures["raw_offset_mv"] > 6
    assert figures["trimmed_offset_mv"] < 1


def test_thresholds_are_read_after_a_zero(tmp_path):
    figures, log = run_offset(tmp_path, "5.12m", memory="1m")
    _, raw, _ = expected(5.12, memory_mv=1.0)
    trimmed = abs(law_threshold_mv(figures["trim_code"]) - 1.0 - 5.12)
    assert figures["raw_offset_mv"] == pytest.approx(raw, abs=RAW_HALF_MV + 0.01), log[-2000:]
    assert figures["trimmed_offset_mv"] == pytest.approx(trimmed, abs=TRIMMED_HALF_MV + 0.01)


def test_offset_figures_are_printed_by_name(tmp_path, capsys, good_log):
    path = tmp_path / "run.log"
    path.write_text(good_log)
    assert post.main(["slicer_offset.py", str(path)]) == 0
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M))
    assert FIGURES | {"cpu_s"} <= set(figures)


def test_carry_steps_are_withheld_with_a_reason(tmp_path, capsys, good_log):
    path = tmp_path / "run.log"
    path.write_text(good_log)
    assert post.main(["slicer_offset.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "carry steps not read" in printed
    assert "carry_step" not in " ".join(re.findall(r"^(\w+) = ", printed, re.M))


# refusals of the bench


@pytest.mark.parametrize("output", [1, 2])
def test_stuck_or_toggling_output_gives_no_figures(tmp_path, output):
    figures, log = run_offset(tmp_path, "-7.33m", output=output)
    assert figures == {}
    assert "the latch did not decide as q" in log


def test_missing_output_gives_no_figures(tmp_path):
    figures, _ = run_offset(tmp_path, "-7.33m", drop_output=True)
    assert figures == {}


def test_missing_escape_gives_no_figures(tmp_path):
    figures, log = run_offset(tmp_path, "-7.33m", event=0)
    assert figures == {}
    assert "no decision forced to 0" in log


def test_offset_beyond_the_search_gives_no_figures(tmp_path):
    figures, log = run_offset(tmp_path, "-250m")
    assert figures == {}
    assert "no threshold within" in log


def test_cycle_budget_gives_no_figures(tmp_path):
    figures, log = run_offset(tmp_path, "-7.33m", cycles=20)
    assert figures == {}
    assert "20 cycles used" in log


def test_simulation_that_ends_early_gives_no_figures(tmp_path):
    figures, log = run_offset(tmp_path, "-7.33m", stop_ns=12)
    assert figures == {}
    assert "the simulation ended before cycle 12" in log


# refusals of the post script


def test_missing_log_is_refused(tmp_path, capsys):
    assert post.main(["slicer_offset.py", str(tmp_path / "absent.log")]) == 1
    assert "no run log" in capsys.readouterr().out


def test_garbled_log_is_refused(tmp_path, capsys, good_log):
    log = good_log.replace(" decision 0 latch 0 escape ", " decision 0 latch 0 escap ", 1)
    assert "unparsed reading line" in refusal(tmp_path, capsys, log)


def test_truncated_log_is_refused(tmp_path, capsys, good_log):
    log = good_log[: re.search(r"^trim code ", good_log, re.M).start()]
    assert "the log ends before the trimmed threshold was read" in refusal(tmp_path, capsys, log)


def test_lost_reading_is_refused(tmp_path, capsys, good_log):
    log = good_log.replace("readings finished", "threshold reading lost code -3: 40 cycles used\nreadings finished")
    assert "40 cycles used" in refusal(tmp_path, capsys, log)


def test_log_without_trim_line_is_refused(tmp_path, capsys, good_log):
    log = re.sub(r"^trim code -?\d+$", "", good_log, flags=re.M)
    assert "no trim line" in refusal(tmp_path, capsys, log)


def test_trim_that_does_not_follow_its_decisions_is_refused(tmp_path, capsys, good_log):
    log = re.sub(r"^trim code (-?\d+)$", lambda match: f"trim code {int(match.group(1)) - 1}", good_log, flags=re.M)
    assert "does not follow from the decisions" in refusal(tmp_path, capsys, log)


def test_decision_after_a_one_is_refused(tmp_path, capsys, good_log):
    def unforced(fields):
        fields.update(decision="1", latch="1", escape="none")

    assert "does not follow an escape to 0" in refusal(tmp_path, capsys, edited(good_log, "force", unforced))


@pytest.mark.parametrize(
    "kind, decision, change, message",
    [
        ("raw", "0", {"level": 20000}, "disagree"),
        ("trimmed", "1", {"level": 1000}, "is bracketed to"),
        ("trimmed", "0", {"latch": "1", "escape": "none"}, "did not decide as q"),
    ],
    ids=["decisions that disagree", "wide bracket", "latch against q"],
)
def test_edited_decisions_are_refused(tmp_path, capsys, good_log, kind, decision, change, message):
    def edit(fields):
        if fields["decision"] == decision:
            for key, value in change.items():
                fields[key] = str(int(fields[key]) + value) if isinstance(value, int) else value

    assert message in refusal(tmp_path, capsys, edited(good_log, kind, edit))


def test_one_sided_decisions_are_refused(tmp_path, capsys, good_log):
    def lowered(fields):
        fields.update(decision="0", latch="0", escape="300")

    assert "do not bracket" in refusal(tmp_path, capsys, edited(good_log, "trimmed", lowered))




def test_decision_at_another_code_is_refused(tmp_path, capsys, good_log):
    def moved(fields):
        fields["code"] = str(int(fields["code"]) + 1)

    assert "where the bench bisects code" in refusal(tmp_path, capsys, edited(good_log, "trimmed", moved))


def test_trim_decision_against_the_threshold_is_refused(tmp_path, capsys, good_log):
    def shifted(fields):
        fields["level"] = str(int(fields["level"]) - 10000)

    assert "the trim decision at code 0" in refusal(tmp_path, capsys, edited(good_log, "raw", shifted))
