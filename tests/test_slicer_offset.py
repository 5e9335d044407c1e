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
FIGURES = {
    "trim_code",
    "raw_offset_mv",
    "trimmed_offset_mv",
    "threshold_p64_mv",
    "threshold_m64_mv",
    "threshold_p127_mv",
    "threshold_m127_mv",
    "dac_gain_mv",
    "reach_after_trim_up_mv",
    "reach_after_trim_down_mv",
    "carry_reset_max_mv",
    "carry_step_min_mv",
}

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("slicer_offset_post", ROOT / "benches" / "slicer_offset.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)
from slicer_dac import read_log  # noqa: E402

RAW_HALF_MV = post.RAW_RESOLUTION_UV / 2000
TRIMMED_HALF_MV = post.TRIMMED_RESOLUTION_UV / 2000
REACH_HALF_MV = post.REACH_RESOLUTION_UV / 2000


def law_threshold_mv(code, law=0):
    """Threshold of the stand-in's law at a signed code."""
    if law == 1:
        return 2.0 * code + 0.8e-4 * code**3
    if law == 2:
        return 2.5 * code - (6.0 if code > 63.5 else 0.0)
    return 2.5 * code - 0.3


def expected(input_offset_mv, memory_mv=0.0, law=0):
    """Trim, raw offset and trimmed offset of a stand-in whose input carries an offset.

    The trim search runs at zero input, and a bench threshold is read after a 0, which moves
    the stand-in's threshold down by its memory.
    """
    search = 0
    for bit in range(7, -1, -1):
        trial = search + 2**bit
        if input_offset_mv > law_threshold_mv(max(-127, trial - 128), law):
            search = trial
    trim = max(-127, search - 128)
    raw = law_threshold_mv(0, law) - memory_mv - input_offset_mv
    trimmed = law_threshold_mv(trim, law) - memory_mv - input_offset_mv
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
        control, count = re.subn(r"\btran 20p 400n\b", f"tran 20p {stop_ns}n", control)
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
        timeout=120,
    )
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)
    try:
        figures = post.figures(read_log(log), log)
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


def test_reach_and_gain_follow_the_law(tmp_path):
    figures, log = run_offset(tmp_path, "24.6m")
    trim, _, _ = expected(24.6)
    assert FIGURES <= set(figures), log[-2000:]
    for code, name in ((64, "p64"), (-64, "m64"), (127, "p127"), (-127, "m127")):
        assert figures[f"threshold_{name}_mv"] == pytest.approx(law_threshold_mv(code) - 24.6, abs=REACH_HALF_MV + 0.01)
    assert figures["dac_gain_mv"] == pytest.approx(2.5, abs=0.01)

    # The reach is counted from the bracket ends that give the least of it.
    up = 2.5 * (127 - trim)
    down = 2.5 * (trim + 127)
    assert up - 2 * REACH_HALF_MV - 2 * TRIMMED_HALF_MV - 0.01 <= figures["reach_after_trim_up_mv"] <= up + 0.01
    assert down - 2 * REACH_HALF_MV - 2 * TRIMMED_HALF_MV - 0.01 <= figures["reach_after_trim_down_mv"] <= down + 0.01


def test_reach_up_and_down_are_not_swapped(tmp_path):
    figures, _ = run_offset(tmp_path, "-61.7m")
    assert figures["trim_code"] < -20
    assert figures["reach_after_trim_up_mv"] > figures["reach_after_trim_down_mv"] + 90


def test_linear_carries_read_the_law_step(tmp_path):
    figures, log = run_offset(tmp_path, "5.12m")
    assert FIGURES <= set(figures), log[-2000:]
    for name in ("carry_reset_m63_64_mv", "carry_reset_m15_16_mv", "carry_reset_p31_32_mv", "carry_reset_max_mv", "carry_step_min_mv"):
        assert figures[name] == pytest.approx(2.5, abs=0.02), name


def test_carries_follow_the_pair_curvature(tmp_path):
    figures, log = run_offset(tmp_path, "5.12m", law=1)
    assert FIGURES <= set(figures), log[-2000:]
    for low, name in ((15, "carry_reset_p15_16_mv"), (31, "carry_reset_p31_32_mv"), (63, "carry_reset_p63_64_mv")):
        step = law_threshold_mv(low + 1, law=1) - law_threshold_mv(low, law=1)
        assert figures[name] == pytest.approx(step, abs=0.05), name
    assert figures["carry_reset_max_mv"] == pytest.approx(2.0 + 0.8e-4 * (64**3 - 63**3), abs=0.05)
    assert figures["carry_step_min_mv"] == pytest.approx(2.0 + 0.8e-4 * (16**3 - 15**3), abs=0.05)


def test_falling_carry_gives_a_negative_minimum(tmp_path):
    figures, log = run_offset(tmp_path, "5.12m", law=2, drains=1)
    assert FIGURES <= set(figures), log[-2000:]
    assert figures["carry_reset_p63_64_mv"] == pytest.approx(-3.5, abs=0.05)
    assert figures["carry_step_min_mv"] == pytest.approx(-3.5, abs=0.05)
    assert figures["carry_reset_max_mv"] == pytest.approx(2.5, abs=0.05)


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


def test_largest_carry_is_withheld_with_a_reason(tmp_path, capsys, good_log):
    path = tmp_path / "run.log"
    path.write_text(good_log)
    assert post.main(["slicer_offset.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "carry_step_max_mv withheld: the carries mapped from the drains in reset read" in printed
    assert "carry_step_max_mv" not in re.findall(r"^(\w+) = ", printed, re.M)
    assert "carry_step_min_mv" in re.findall(r"^(\w+) = ", printed, re.M)


# worst carry in either order


def linear_reset(excess=None, pair=None):
    """Drain differences falling by 300 uV a code, with one carry's step changed by a factor."""
    differences = {code: -300.0 * code for code in post.RESET_CODES}
    if pair is not None:
        low, high = pair
        shift = -300.0 * (excess - 1)
        for code in differences:
            if code >= high:
                differences[code] += shift
    return differences


LINEAR_THRESHOLDS = {code: 2500.0 * code for code in post.LAW_CODES}


@pytest.mark.parametrize("pair", [(-64, -63), (63, 64)], ids=["first", "last"])
def test_largest_carry_is_found_in_either_place(pair):
    steps = post.carry_steps(linear_reset(1.4, pair), LINEAR_THRESHOLDS)
    assert max(steps, key=steps.get) == pair
    assert steps[pair] > 1.2 * 2500


@pytest.mark.parametrize("pair", [(-64, -63), (63, 64)], ids=["first", "last"])
def test_smallest_carry_is_found_in_either_place(pair):
    steps = post.carry_steps(linear_reset(-0.5, pair), LINEAR_THRESHOLDS)
    assert min(steps, key=steps.get) == pair
    assert steps[pair] < 0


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
    figures, log = run_offset(tmp_path, "-480m")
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


# log edits and the refusal each must give
EDITED_LOGS = [
    (r"^reset drains code 16 clock (\S+) difference", r"reset drains code 16 clock \1 diff", "unparsed reset line"),
    (r"^reset drains code 31 .*$", "", "codes without a reset reading: [31]"),
    (r"^reset readings finished$", "", "before the reset readings were finished"),
    (r"^reset drains code 63 clock \S+", "reset drains code 63 clock 1.2", "while the drains were read at code 63"),
    (r"^readings finished$", "threshold reading lost code -3: 40 cycles used\nreadings finished", "40 cycles used"),
    (r"^trim code -?\d+$", "", "no trim line"),
]


@pytest.mark.parametrize("pattern, replacement, message", EDITED_LOGS)
def test_edited_log_is_refused(tmp_path, capsys, good_log, pattern, replacement, message):
    log = re.sub(pattern, replacement, good_log, flags=re.M)
    assert log != good_log
    assert message in refusal(tmp_path, capsys, log)


def test_truncated_log_is_refused(tmp_path, capsys, good_log):
    log = good_log[: re.search(r"^trim code ", good_log, re.M).start()]
    assert "the log ends before every threshold was read" in refusal(tmp_path, capsys, log)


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
        ("search", "1", {"level": 3000}, "is bracketed to"),
    ],
    ids=["decisions that disagree", "wide bracket", "latch against q", "wide reach bracket"],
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


def test_unread_reach_code_is_refused(tmp_path, capsys, good_log):
    def moved(fields):
        if fields["code"] == "-127":
            fields["code"] = "-126"

    assert "do not bracket" in refusal(tmp_path, capsys, edited(good_log, "search", moved))


def test_decision_at_another_code_is_refused(tmp_path, capsys, good_log):
    def moved(fields):
        fields["code"] = str(int(fields["code"]) + 1)

    assert "where the bench bisects code" in refusal(tmp_path, capsys, edited(good_log, "trimmed", moved))


def test_trim_decision_against_the_threshold_is_refused(tmp_path, capsys, good_log):
    def shifted(fields):
        fields["level"] = str(int(fields["level"]) - 10000)

    assert "the trim decision at code 0" in refusal(tmp_path, capsys, edited(good_log, "raw", shifted))
