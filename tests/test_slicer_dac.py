"""slicer_dac tracker and figure tests"""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "slicer_dac.sp"
STANDIN = ROOT / "tests" / "cases" / "slicer_dac_standin.sp"
OFFSET_UV = 32000

spec = importlib.util.spec_from_file_location("slicer_dac_post", ROOT / "benches" / "slicer_dac.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def law_threshold_uv(law, code):
    """Threshold of the stand-in comparator at a signed code, in microvolts."""
    if law == 0:
        return 2500 * code - 300
    if law == 1:
        return 2000 * code + 0.1137 * code**3
    return 2500 * code - (6000 if code > 63.5 else 0)


def logic_trim(law):
    """Trim code that the logic's successive approximation finds with the 32 mV offset."""
    search = 0
    for bit in range(7, -1, -1):
        trial = search + 2**bit
        if OFFSET_UV > law_threshold_uv(law, max(-127, trial - 128)):
            search = trial
    return max(-127, search - 128)


def make_log(thresholds, trim=2, form=0, offset=OFFSET_UV, finished=True, extra=()):
    """Write a tracker log as the bench prints it, with 100 uV brackets."""
    lines = ["trimming the input offset", f"trim code {trim}"]
    lines.append(f"issued codes from {max(-127, trim - 127)} to {min(127, trim + 127)}")
    for code, value in thresholds.items():
        lines.append(f"code {code} threshold {value} uV from {value - 50:.0f} to {value + 50:.0f} in 3 decisions")
    lines += list(extra)
    if finished:
        lines.append("tracker finished the issued codes")
    lines += [f"input offset {offset} uV", f"bench form {form}", "decisions 700 in 700.7 ns"]
    if finished:
        lines.append("tracker finished")
    return "\n".join(lines) + "\n"


def linear_track(trim=2, step=2500, form=0):
    low, high = max(-127, trim - 127), min(127, trim + 127)
    return {code: step * code - OFFSET_UV for code in range(low, high + 1)}


# figures from a printed track

def test_linear_track_figures():
    result = post.figures(post.read_track(make_log(linear_track())))
    assert result["reach_up_mv"] == pytest.approx(2.5 * 127 - 32)
    assert result["reach_down_mv"] == pytest.approx(2.5 * 125 + 32)
    assert result["step_max_mv"] == pytest.approx(2.5)
    assert result["step_min_mv"] == pytest.approx(2.5)
    assert result["trim_code"] == 2
    assert result["threshold_p64_mv"] == pytest.approx(160)
    assert "threshold_m127_mv" not in result


@pytest.mark.parametrize("where", [-100, 90])
def test_worst_steps_found_in_either_order(where):
    thresholds = linear_track()
    for code in thresholds:
        if code >= where:
            thresholds[code] += 4200
        if code >= -where:
            thresholds[code] -= 1300
    result = post.figures(post.read_track(make_log(thresholds)))
    assert result["step_max_mv"] == pytest.approx(2.5 + 4.2)
    assert result["step_min_mv"] == pytest.approx(2.5 - 1.3)


def test_negative_step_keeps_its_sign():
    thresholds = linear_track()
    for code in thresholds:
        if code >= 64:
            thresholds[code] -= 6000
    result = post.figures(post.read_track(make_log(thresholds)))
    assert result["step_min_mv"] == pytest.approx(-3.5)


def test_reach_down_is_a_magnitude_and_never_negative():
    thresholds = {code: value + 400000 for code, value in linear_track().items()}
    result = post.figures(post.read_track(make_log(thresholds)))
    assert result["reach_down_mv"] == 0
    assert result["reach_up_mv"] == pytest.approx(2.5 * 127 - 32 + 400)


def test_reach_takes_the_extremes_not_the_end_codes():
    thresholds = linear_track()
    thresholds[120] = thresholds[127] + 3000
    result = post.figures(post.read_track(make_log(thresholds)))
    assert result["reach_up_mv"] == pytest.approx(2.5 * 127 - 32 + 3)


@pytest.mark.parametrize(
    "garble",
    [
        lambda text: text.replace("code 10 threshold", "code 10 threshould"),
        lambda text: text.replace("code 10 threshold -7000 uV", "code 10 threshold nan uV"),
        lambda text: text.replace("code 11 threshold", "code 10 threshold"),
        lambda text: text.replace("trim code 2", "trim code"),
        lambda text: text.replace("issued codes from -125 to 127", "issued codes from -120 to 127"),
        lambda text: text.replace("from -7050 to -6950", "from -7250 to -6950"),
        lambda text: text.replace("input offset", "offset"),
    ],
)
def test_garbled_log_fails(garble):
    text = make_log(linear_track())
    garbled = garble(text)
    assert garbled != text
    with pytest.raises(post.TrackerError):
        post.figures(post.read_track(garbled))


def test_missing_issued_code_fails_in_full_form():
    thresholds = linear_track()
    del thresholds[40]
    with pytest.raises(post.TrackerError, match="without a threshold"):
        post.figures(post.read_track(make_log(thresholds)))


def test_lost_track_withholds_figures():
    text = make_log(linear_track(), finished=False, extra=["tracker lost the threshold of code 50 after 40 decisions"])
    with pytest.raises(post.TrackerError, match="code 50"):
        post.figures(post.read_track(text))


def test_halt_note_inside_a_line_is_removed():
    text = make_log(linear_track())
    split = text.replace("in 3 decisions\ncode 5 ", "in 3 decision12 : condition met: stop  when time > 1.27e-08\ns\ncode 5 ", 1)
    assert split != text
    assert post.figures(post.read_track(split))["step_max_mv"] == pytest.approx(2.5)


def test_missing_log_fails(tmp_path, capsys):
    assert post.main(["slicer_dac.py", str(tmp_path / "run.log")]) == 1
    assert "no run log" in capsys.readouterr().out


def test_empty_log_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("")
    assert post.main(["slicer_dac.py", str(log)]) == 1
    assert "no threshold figures" in capsys.readouterr().out


# tracker against the stand-in comparator

def standin_deck(tmp_path, law=0, output=0, drop_output=False, lag="1p", memory=0):
    """Stand-in comparator with the bench's own control section, short form."""
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        pytest.fail("ngspice and stdbuf are needed for the tracker tests")
    standin = STANDIN.read_text()
    standin = re.sub(r"\blaw=0\b", f"law={law}", standin)
    standin = re.sub(r"\boutput=0\b", f"output={output}", standin)
    standin = re.sub(r"\blag=1p\b", f"lag={lag}", standin)
    standin = re.sub(r"\bmemory=0\b", f"memory={memory}", standin)
    if drop_output:
        standin = re.sub(r"^bq .*$", "", standin, flags=re.M)
    bench = BENCH.read_text()
    control = bench[bench.index("\n.control") + 1 : bench.index("\n.endc") + len("\n.endc")]
    deck = tmp_path / "standin.sp"
    deck.write_text(f"{standin}\n{control}\n.end\n")
    return deck


def run_tracker(deck):
    print(f"running ngspice on {deck.name}")
    completed = subprocess.run(
        ["stdbuf", "-oL", "ngspice", "-b", deck.name],
        cwd=deck.parent,
        capture_output=True,
        text=True,
        timeout=120,
    )
    log = completed.stdout + completed.stderr
    (deck.parent / "run.log").write_text(log)
    return log


@pytest.mark.parametrize("law", [0, 1, 2])
def test_tracker_reads_back_known_thresholds(tmp_path, law):
    log = run_tracker(standin_deck(tmp_path, law=law))
    track = post.read_track(log)
    result = post.figures(track)
    assert track["finished"]
    assert "Error" not in log and "Warning" not in log, "signoff voids a run on an ngspice error"
    assert track["trim"] == logic_trim(law)
    assert len(track["thresholds"]) >= 30

    # every threshold within its 100 uV bracket of the law
    for code, value in track["thresholds"].items():
        assert value == pytest.approx(law_threshold_uv(law, code) - OFFSET_UV, abs=55), code

    # figures within 0.1 mV of the law over the same codes
    low, high = track["issued"]
    expected = {code: law_threshold_uv(law, code) - OFFSET_UV for code in track["thresholds"] if low <= code <= high}
    steps = [expected[code + 1] - expected[code] for code in expected if code + 1 in expected]
    assert result["reach_up_mv"] == pytest.approx(max(expected.values()) / 1000, abs=0.1)
    assert result["reach_down_mv"] == pytest.approx(-min(expected.values()) / 1000, abs=0.1)
    assert result["step_max_mv"] == pytest.approx(max(steps) / 1000, abs=0.1)
    assert result["step_min_mv"] == pytest.approx(min(steps) / 1000, abs=0.1)
    if law == 1:
        assert result["step_max_mv"] == pytest.approx(7.458, abs=0.1)
    if law == 2:
        assert result["step_min_mv"] == pytest.approx(-3.5, abs=0.1)


def test_tracker_waits_for_a_slow_dac_and_reads_the_threshold_after_a_0(tmp_path):
    # The code settles with 0.5 ns and the threshold moves 0.4 mV with the previous decision.
    log = run_tracker(standin_deck(tmp_path, lag="0.5n", memory="0.4m"))
    track = post.read_track(log)
    result = post.figures(track)
    assert track["finished"], track["lost"]
    assert abs(track["trim"] - logic_trim(0)) <= 1
    for code, value in track["thresholds"].items():
        assert value == pytest.approx(law_threshold_uv(0, code) - 400 - OFFSET_UV, abs=55), code
    assert result["step_max_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["step_min_mv"] == pytest.approx(2.5, abs=0.1)


@pytest.mark.parametrize("output", [1, 2])
def test_tracker_refuses_a_stuck_or_toggling_output(tmp_path, output):
    log = run_tracker(standin_deck(tmp_path, output=output))
    track = post.read_track(log)
    assert not track["finished"]
    assert track["lost"]
    with pytest.raises(post.TrackerError):
        post.figures(track)


def test_tracker_refuses_a_missing_output(tmp_path):
    log = run_tracker(standin_deck(tmp_path, drop_output=True))
    assert post.main(["slicer_dac.py", str(tmp_path / "run.log")]) == 1
    assert "tracker finished" not in log
