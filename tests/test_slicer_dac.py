"""slicer_dac reading and figure tests"""

import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "slicer_dac.sp"
STANDIN = ROOT / "tests" / "cases" / "slicer_dac_standin.sp"
OFFSET_UV = 32000
TAU_PS = 30.0
BASE_PS = 200.0

spec = importlib.util.spec_from_file_location("slicer_dac_post", ROOT / "benches" / "slicer_dac.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def deck_order(trim, deck=BENCH):
    """Codes in the order the deck reads them after the trim, from its code lists."""
    text = deck.read_text()
    magnitudes = [int(value) for value in re.search(r"^compose magnitudes values (.*)$", text, re.M).group(1).split()]
    checks = re.search(r"^compose checks values (.*)$", text, re.M)
    checks = [int(value) for value in checks.group(1).split()] if checks else []
    names = "first_code|first_partners|check_count|negative_checks|read_reach"
    settings = {name: int(value) for name, value in re.findall(rf"^let ({names}) = (-?\d+)$", text, re.M)}
    first = settings["first_code"]
    order = [first + step for step in range(settings["first_partners"] + 1)] + [magnitudes[0]]
    side = 1
    for magnitude in magnitudes[1:]:
        order += [side * magnitude, -side * magnitude]
        side = -side
    negative = settings["negative_checks"]
    order += [-value if index < negative else value for index, value in enumerate(checks[: settings["check_count"]])]
    if settings["read_reach"]:
        order += [min(127, trim + 127), max(-127, trim - 127)]
    return list(dict.fromkeys(order))


def law_threshold_uv(law, code):
    """Threshold of the stand-in slicer at a signed code, in microvolts."""
    if law == 0:
        return 2500 * code - 300
    if law == 1:
        return 2000 * code + 0.08 * code**3
    if law == 2:
        return 2500 * code - (6000 if code > 63.5 else 0)
    if law == 3:
        return -2500 * code - 300
    return 2500 * (code - 2 * (abs(code) % 2) * (1 if code > 0 else -1)) - 300


def logic_trim(law):
    """Trim code that the logic's successive approximation finds with the 32 mV offset."""
    search = 0
    for bit in range(7, -1, -1):
        trial = search + 2**bit
        if OFFSET_UV > law_threshold_uv(law, max(-127, trial - 128)):
            search = trial
    return max(-127, search - 128)


def law_track(law=0):
    return {code: law_threshold_uv(law, code) - OFFSET_UV for code in range(-127, 128)}


def trim_of(thresholds):
    search = 0
    for bit in range(7, -1, -1):
        code = max(-127, search + 2**bit - 128)
        if 0 > thresholds[code]:
            search = code + 128
    return max(-127, search - 128)


def make_log(thresholds, tau=TAU_PS, memory=0, bend=0, finished=True, extra=(), trim=None, stop=None, deck=BENCH):
    """Write a bench log for known thresholds (uV), as the bench prints its cycles, ending at a stop code if given."""
    lines = ["trimming the input offset"]
    cycles = []

    def cycle(kind, code, level, decision, shift=0):
        distance = thresholds[code] + shift - level
        if decision:
            text = "latch 1 escape none"
        else:
            bent = distance * (1 + bend * math.cos(math.pi * distance / 1000))
            text = f"latch 0 escape {BASE_PS - tau * math.log(bent / 1000):.4f}"
        cycles.append(f"cycle {len(cycles) + 1} {kind} code {code} level {level} decision {decision} {text}")

    search = 0
    for bit in range(7, -1, -1):
        code = max(-127, search + 2**bit - 128)
        decision = int(0 > thresholds[code])
        cycle("settle", code, 0, decision)
        cycle("trim", code, 0, decision)
        if decision:
            search = code + 128
    trim = max(-127, search - 128) if trim is None else trim
    lines += cycles
    cycles.clear()
    lines.append(f"trim code {trim}")
    order = deck_order(trim, deck)
    start = round(thresholds[order[0]] - 6000)
    cycle("search", order[0], start, 0)
    for step in range(3):
        cycle("seek", order[0], start - 1000 * step, 0)
    read = set()
    for code in order:
        if stop is not None and {stop - 1, stop} <= read:
            break
        read.add(code)
        level = round(thresholds[code] - 2000)
        cycle("read", code, level, 0)
        if code in post.GAIN_CODES:
            for step in (1, 2, 3):
                cycle("gain", code, level - 1000 * step, 0)
            cycle("below", code, level + 1500, 0)
            cycle("above", code, level + 2500, 1)
            cycle("one", code, level + 62000, 1)
            cycle("after_one", code, level, 0, memory)
            cycle("zero", code, level - 58000, 0)
            cycle("after_zero", code, level, 0)
    lines = renumber(lines + cycles)
    lines += list(extra)
    if stop is not None:
        drop = thresholds[stop - 1] - thresholds[stop]
        lines.append(f"readings stopped at code {stop}: its threshold lies {drop:g} uV below that of code {stop - 1}")
    elif finished:
        lines.append("readings finished")
    lines += [f"input offset {OFFSET_UV} uV", "escape level 0.5 of the supply", "simulator cpu 12.50 s"]
    return "\n".join(lines) + "\n"


def renumber(lines):
    """Number the cycle lines from 1 in the order they stand."""
    count = 0
    result = []
    for line in lines:
        if line.startswith("cycle "):
            count += 1
            line = re.sub(r"^cycle \d+ ", f"cycle {count} ", line)
        result.append(line)
    return result


# figures from a printed log

def test_linear_track_figures():
    thresholds = law_track()
    result = post.figures(post.read_log(make_log(thresholds)))
    trim = trim_of(thresholds)
    assert result["trim_code"] == trim == 12
    assert result["reach_up_mv"] == pytest.approx((2500 * 127 - 300 - OFFSET_UV) / 1000)
    assert result["reach_down_mv"] == pytest.approx(-(2500 * (trim - 127) - 300 - OFFSET_UV) / 1000)
    assert result["step_max_mv"] == pytest.approx(2.5)
    assert result["step_min_mv"] == pytest.approx(2.5)
    assert result["memory_mv"] == pytest.approx(0)
    assert result["threshold_p64_mv"] == pytest.approx(159.7)
    assert result["tau_0_ps"] == pytest.approx(TAU_PS, rel=1e-3)
    assert result["gain_0"] == pytest.approx(TAU_PS / 2, rel=1e-3)


def test_cpu_is_the_simulator_and_the_script(tmp_path):
    # a process of its own, as under signoff, so that the script's CPU is its own and not the tests'
    log = tmp_path / "run.log"
    log.write_text(make_log(law_track()))
    run = subprocess.run(["python3", str(ROOT / "benches" / "slicer_dac.py"), str(log)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    cpu = float(re.search(r"^cpu_s = (\S+)$", run.stdout, re.M).group(1))
    assert 12.5 <= cpu < 20


@pytest.mark.parametrize("rise, fall", [(-95, 64), (64, -95)])
def test_worst_steps_found_in_either_order(rise, fall):
    # steps at the carries into bits 5 and 6, which have no interior instance to check
    thresholds = law_track()
    for code in thresholds:
        if code >= rise:
            thresholds[code] += 4200
        if code >= fall:
            thresholds[code] -= 1300
    result = post.figures(post.read_log(make_log(thresholds)))
    assert result["step_max_mv"] == pytest.approx(2.5 + 4.2)
    assert result["step_min_mv"] == pytest.approx(2.5 - 1.3)


def test_superlinear_steps_bounded_by_their_carries():
    # Every step grows with the code, so the carries' highest and lowest instances hold the
    # extremes of all 255 steps.
    expected = law_track(1)
    steps = [expected[code + 1] - expected[code] for code in range(-127, 127)]
    result = post.figures(post.read_log(make_log(expected)))
    assert result["step_max_mv"] == pytest.approx(max(steps) / 1000, abs=1e-3)
    assert result["step_min_mv"] == pytest.approx(min(steps) / 1000, abs=1e-3)
    assert result["step_max_mv"] == pytest.approx(5.8406, abs=1e-3)
    assert result["step_bound_excess_mv"] == pytest.approx(0)
    assert result["law_check_residual_mv"] == pytest.approx(0, abs=1e-3)
    assert result["law_least_slope"] == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("code, shift", [(73, 1500), (-75, -1500), (73, -1500)])
def test_interior_step_outside_its_bounds_fails(code, shift):
    thresholds = law_track()
    for other in thresholds:
        if other >= code:
            thresholds[other] += shift
    with pytest.raises(post.TrackerError, match="interior carry step"):
        post.figures(post.read_log(make_log(thresholds)))


def test_interior_step_within_the_slack_passes():
    thresholds = law_track()
    for code in thresholds:
        if code >= 73:
            thresholds[code] += 150
    result = post.figures(post.read_log(make_log(thresholds)))
    assert result["step_bound_excess_mv"] == pytest.approx(0.15, abs=1e-3)


def test_law_residual_of_an_additive_dac_is_zero():
    thresholds = {code: 2500 * code + (700 * (abs(code) & 8 > 0)) * (1 if code > 0 else -1.4) - 300 - OFFSET_UV for code in range(-127, 128)}
    result = post.figures(post.read_log(make_log(thresholds)))
    assert result["law_check_residual_mv"] == pytest.approx(0, abs=1e-6)
    assert result["law_fit_rms_mv"] == pytest.approx(0, abs=1e-6)


def test_law_turning_back_has_a_negative_least_slope():
    # steps shrink to about -0.4 mV at the ends, a DAC whose threshold turns back
    thresholds = {code: 2500 * code - 0.06 * code**3 + 300 for code in range(-127, 128)}
    thresholds = {code: value - OFFSET_UV for code, value in thresholds.items()}
    result = post.figures(post.read_log(make_log(thresholds)))
    assert result["law_least_slope"] < 0
    assert result["law_check_residual_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("code, shift", [(44, 600), (-104, -900)])
def test_law_residual_shows_a_code_off_the_law(code, shift):
    thresholds = law_track()
    thresholds[code] += shift
    result = post.figures(post.read_log(make_log(thresholds)))
    assert result["law_check_residual_mv"] == pytest.approx(abs(shift) / 1000, abs=1e-6)
    assert result["law_fit_rms_mv"] == pytest.approx(0, abs=1e-6)


def test_missing_check_code_fails():
    text = make_log(law_track())
    broken = "\n".join(line for line in text.splitlines() if " code 44 " not in line) + "\n"
    with pytest.raises(post.TrackerError, match="44"):
        post.figures(post.read_log(renumber_text(broken)))


def test_negative_step_keeps_its_sign():
    result = post.figures(post.read_log(make_log(law_track(2))))
    assert result["step_min_mv"] == pytest.approx(-3.5)


@pytest.mark.parametrize("law, stop, step", [(2, 64, -3.5), (3, 1, -2.5)])
def test_stopped_sweep_gives_the_falling_step_alone(law, stop, step, tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(make_log(law_track(law), stop=stop))
    assert post.main(["slicer_dac.py", str(log)]) == 0
    out = capsys.readouterr().out
    assert f"stopped at code {stop}" in out and "withheld" in out
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert set(printed) == {"cpu_s", "step_min_mv"}
    assert float(printed["step_min_mv"]) == pytest.approx(step, abs=1e-3)


@pytest.mark.parametrize(
    "garble",
    [
        lambda text: text.replace("readings stopped at code 64:", "readings stopped at code 64"),
        lambda text: text.replace("below that of code 63", "below that of code 62"),
        lambda text: text.replace("uV below", "mV below"),
        lambda text: text.replace("readings stopped", "readings finished\nreadings stopped"),
        lambda text: text.replace("readings stopped", "threshold reading lost code 64: 5 readings did not settle below the threshold\nreadings stopped"),
        lambda text: re.sub(r"^(readings stopped.*)$", r"\1\n\1", text, flags=re.M),
    ],
)
def test_garbled_stop_fails(garble):
    text = make_log(law_track(2), stop=64)
    garbled = garble(text)
    assert garbled != text
    with pytest.raises(post.TrackerError):
        post.figures(post.read_log(garbled))


def test_stop_without_a_falling_step_fails():
    text = make_log(law_track(), stop=73)
    with pytest.raises(post.TrackerError, match="step of 2.5"):
        post.figures(post.read_log(text))


def test_stop_without_the_stopped_code_fails():
    text = make_log(law_track(3), stop=1)
    broken = "\n".join(line for line in text.splitlines() if " read code 1 " not in line) + "\n"
    with pytest.raises(post.TrackerError, match="without a reading of code 1"):
        post.figures(post.read_log(renumber_text(broken)))


def test_stop_after_later_codes_fails():
    text = make_log(law_track(2), stop=64)
    broken = text.replace("readings stopped at code 64: its threshold lies 3500 uV below that of code 63",
                          "readings stopped at code 32: its threshold lies 3500 uV below that of code 31")
    assert broken != text
    with pytest.raises(post.TrackerError, match="after it"):
        post.figures(post.read_log(broken))


def test_reach_down_is_a_magnitude_and_never_negative():
    thresholds = {code: value + 400000 for code, value in law_track().items()}
    result = post.figures(post.read_log(make_log(thresholds)))
    assert result["trim_code"] == -127
    assert result["reach_down_mv"] == 0
    assert result["reach_up_mv"] == pytest.approx(thresholds[0] / 1000)


def test_memory_is_the_worst_magnitude():
    result = post.figures(post.read_log(make_log(law_track(), memory=-350)))
    assert result["memory_mv"] == pytest.approx(0.35, rel=1e-3)


def test_gain_follows_the_readings():
    result = post.figures(post.read_log(make_log(law_track(), tau=45)))
    assert result["tau_p127_ps"] == pytest.approx(45, rel=1e-3)
    assert result["gain_p127"] == pytest.approx(22.5, rel=1e-3)
    assert result["step_max_mv"] == pytest.approx(2.5)


def test_collinearity_check_refuses_a_bent_reading():
    with pytest.raises(post.TrackerError, match="collinearity"):
        post.figures(post.read_log(make_log(law_track(), bend=0.05)))


def test_missing_escape_fails():
    text = make_log(law_track())
    broken = re.sub(r"(read code 72 level -?\d+ decision 0 latch 0 escape) \S+", r"\1 none", text)
    assert broken != text
    with pytest.raises(post.TrackerError, match="no escape"):
        post.figures(post.read_log(broken))


def test_reading_after_a_1_fails():
    text = make_log(law_track())
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if " read code 73 " in line)
    lines[index - 1] = lines[index - 1].replace("decision 0", "decision 1")
    with pytest.raises(post.TrackerError, match="does not follow a 0|decided 1"):
        post.figures(post.read_log("\n".join(lines) + "\n"))


def test_input_close_to_the_threshold_fails():
    text = make_log(law_track())
    broken = re.sub(
        r"read code 72 level (-?\d+) decision 0 latch 0 escape \S+",
        lambda match: f"read code 72 level {match.group(1)} decision 0 latch 0 escape {BASE_PS + 100:.4f}",
        text,
    )
    assert broken != text
    with pytest.raises(post.TrackerError, match="below it"):
        post.figures(post.read_log(broken))


def test_decision_above_the_reading_threshold_must_be_1():
    text = make_log(law_track())
    broken = re.sub(r"(above code 64 level -?\d+ decision) 1", r"\1 0", text)
    assert broken != text
    with pytest.raises(post.TrackerError, match="above the reading's threshold of code 64"):
        post.figures(post.read_log(broken))


MISSED = "threshold check missed at code 64: a decision 500 uV above the threshold of the readings came out 0 and the margin is now 750 uV"


def missed_check_log(read_again=True, line=MISSED):
    """A log whose check above code 64 came out 0, with the bench's line and, if asked, the code read again."""
    lines = make_log(law_track()).splitlines()
    block = [index for index, text in enumerate(lines) if re.search(r" (read|gain|below|above|one|after_one|zero|after_zero) code 64 ", text)]
    above = next(index for index in block if " above code 64 " in lines[index])
    repeat = [lines[index] for index in block]
    lines[above] = lines[above].replace("decision 1 latch 1 escape none", "decision 0 latch 0 escape 480.0000")
    lines[above + 1 : above + 1] = [line] + (repeat if read_again else [])
    return "\n".join(renumber(lines)) + "\n"


def test_missed_check_read_again_passes():
    parsed = post.read_log(missed_check_log())
    assert parsed["missed"] == [{"code": 64, "kind": "above", "index": parsed["missed"][0]["index"]}]
    assert post.figures(parsed)["step_max_mv"] == pytest.approx(2.5)


def test_missed_check_not_read_again_fails():
    with pytest.raises(post.TrackerError, match="above the reading's threshold of code 64"):
        post.figures(post.read_log(missed_check_log(read_again=False)))


def test_missed_check_of_another_code_fails():
    with pytest.raises(post.TrackerError, match="code 64"):
        post.figures(post.read_log(missed_check_log(line=MISSED.replace("code 64", "code -64"))))


def test_two_missed_checks_fail():
    text = missed_check_log()
    doubled = text.replace(MISSED + "\n", MISSED + "\n" + MISSED + "\n")
    with pytest.raises(post.TrackerError, match="2 missed checks at code 64"):
        post.figures(post.read_log(doubled))


@pytest.mark.parametrize(
    "garble",
    [
        lambda line: line.replace("came out 0", "came out 1"),
        lambda line: line.replace("750 uV", "uV"),
        lambda line: line.replace("above", "beside"),
    ],
)
def test_garbled_missed_check_fails(garble):
    with pytest.raises(post.TrackerError):
        post.figures(post.read_log(missed_check_log(line=garble(MISSED))))


def test_trim_decision_against_the_readings_fails():
    text = make_log(law_track())
    broken = re.sub(r"(trim code 64 level 0 decision) 0", r"\1 1", text, count=1)
    assert broken != text
    with pytest.raises(post.TrackerError):
        post.figures(post.read_log(broken))


@pytest.mark.parametrize(
    "garble",
    [
        lambda text: text.replace(" read code 72 ", " reed code 72 "),
        lambda text: re.sub(r"(read code 72 level -?\d+ decision 0 latch 0 escape) \S+", r"\1 nan", text),
        lambda text: re.sub(r"(read code 72 level -?\d+ decision 0 latch) 0", r"\1 2", text),
        lambda text: text.replace(" read code 73 ", " read code 72 ", 1),
        lambda text: text.replace("trim code 12\n", "trim code\n"),
        lambda text: text.replace("trim code 12\n", "trim code 13\n"),
        lambda text: text.replace("input offset", "offset"),
        lambda text: re.sub(r"^cycle 30 ", "cycle 31 ", text, flags=re.M),
    ],
)
def test_garbled_log_fails(garble):
    text = make_log(law_track())
    garbled = garble(text)
    assert garbled != text
    with pytest.raises(post.TrackerError):
        post.figures(post.read_log(garbled))


def test_missing_code_fails():
    text = make_log(law_track())
    broken = "\n".join(line for line in text.splitlines() if " read code 72 " not in line) + "\n"
    with pytest.raises(post.TrackerError):
        post.figures(post.read_log(renumber_text(broken)))


def renumber_text(text):
    return "\n".join(renumber(text.splitlines())) + "\n"


def test_lost_reading_withholds_figures():
    text = make_log(law_track(), finished=False, extra=["threshold reading lost code 50: 5 readings did not settle below the threshold"])
    with pytest.raises(post.TrackerError, match="code 50"):
        post.figures(post.read_log(text))


def test_halt_note_inside_a_line_is_removed():
    text = make_log(law_track())
    split = text.replace(" decision 0 latch", " dec12 : condition met: stop  when time > 1.27e-08\nision 0 latch", 1)
    assert split != text
    assert post.figures(post.read_log(split))["step_max_mv"] == pytest.approx(2.5)


def test_missing_log_fails(tmp_path, capsys):
    assert post.main(["slicer_dac.py", str(tmp_path / "run.log")]) == 1
    assert "no run log" in capsys.readouterr().out


def test_empty_log_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("")
    assert post.main(["slicer_dac.py", str(log)]) == 1
    assert "no threshold figures" in capsys.readouterr().out


# the bench's control section against the stand-in slicer

def standin_deck(tmp_path, drop_output=False, bench=BENCH, **settings):
    """Stand-in slicer with the bench's own control section."""
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        pytest.fail("ngspice and stdbuf are needed for the reading tests")
    standin = STANDIN.read_text()
    parameters = re.search(r"^\.param .*$", standin, re.M).group(0)
    for name, value in settings.items():
        parameters, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", parameters)
        assert count == 1, name
    standin = re.sub(r"^\.param .*$", parameters, standin, count=1, flags=re.M)
    if drop_output:
        standin = re.sub(r"^bq .*$", "", standin, flags=re.M)
    bench = bench.read_text()
    control = bench[bench.index("\n.control") + 1 : bench.index("\n.endc") + len("\n.endc")]
    deck = tmp_path / "standin.sp"
    deck.write_text(f"{standin}\n{control.replace('$ROOT', str(ROOT))}\n.end\n")
    return deck


def run_bench(deck):
    print(f"running ngspice on {deck.name}")
    completed = subprocess.run(
        ["stdbuf", "-oL", "ngspice", "-b", deck.name],
        cwd=deck.parent,
        capture_output=True,
        text=True,
        timeout=180,
    )
    log = completed.stdout + completed.stderr
    (deck.parent / "run.log").write_text(log)
    return log


@pytest.mark.parametrize("law", [0, 1])
def test_bench_reads_back_known_thresholds(tmp_path, law):
    log = run_bench(standin_deck(tmp_path, law=law))
    parsed = post.read_log(log)
    result = post.figures(parsed)
    assert "Error" not in log and "Warning" not in log, "signoff voids a run on an ngspice error"
    assert parsed["trim"] == logic_trim(law)
    assert parsed["cpu_s"] is not None

    # every step within 0.1 mV of the law, and the figures over the issued codes
    expected = {code: law_threshold_uv(law, code) - OFFSET_UV for code in range(-127, 128)}
    steps = [expected[code + 1] - expected[code] for code in range(-127, 127)]
    low, high = max(-127, parsed["trim"] - 127), min(127, parsed["trim"] + 127)
    issued = [expected[code] for code in range(low, high + 1)]
    assert result["step_max_mv"] == pytest.approx(max(steps) / 1000, abs=0.1)
    assert result["step_min_mv"] == pytest.approx(min(steps) / 1000, abs=0.1)
    assert result["reach_up_mv"] == pytest.approx(max(0, max(issued)) / 1000, abs=0.1)
    assert result["reach_down_mv"] == pytest.approx(max(0, -min(issued)) / 1000, abs=0.1)
    assert result["memory_mv"] == pytest.approx(0, abs=0.02)
    if law == 1:
        assert result["step_max_mv"] == pytest.approx(5.841, abs=0.1)
    assert result["law_check_residual_mv"] < (1.0 if law == 1 else 0.1)


REVERSED_MISS = pytest.mark.xfail(
    strict=True,
    reason="a DAC reversed in every bit saturates the trim, so code 0 is predicted far above its "
    "threshold and the forced 0 below that prediction comes out 1; the bench loses the reading",
)


@pytest.mark.parametrize(
    "law, stop, step", [(2, 64, -3.5), (4, -126, -2.5), pytest.param(3, 1, -2.5, marks=REVERSED_MISS)]
)
def test_bench_stops_at_the_first_falling_step(tmp_path, law, stop, step):
    log = run_bench(standin_deck(tmp_path, law=law))
    parsed = post.read_log(log)
    assert "Error" not in log and "Warning" not in log, "signoff voids a run on an ngspice error"
    assert parsed["trim"] == logic_trim(law)
    assert not parsed["finished"] and not parsed["lost"]
    assert parsed["stop"]["code"] == stop
    reads = [cycle["code"] for cycle in parsed["cycles"] if cycle["kind"] == "read"]
    assert reads[-1] in (stop - 1, stop)
    assert post.figures(parsed) == {"step_min_mv": pytest.approx(step, abs=0.1)}
    assert post.main(["slicer_dac.py", str(tmp_path / "run.log")]) == 0


@pytest.mark.xfail(
    strict=True,
    reason="after -127 to -123 the jump to code 0 meets the late latch again, and the margin doubles "
    "to 12 mV at code 0 instead of stopping at 6 mV",
)
def test_bench_reads_a_slow_latch_further_below(tmp_path):
    # 330 ps more to escape leaves a reading 1.5 or 3 mV below the threshold past 480 ps, so the
    # margin doubles twice, and the law still gives the thresholds.
    log = run_bench(standin_deck(tmp_path, late="330p"))
    parsed = post.read_log(log)
    result = post.figures(parsed)
    assert "reading margin 6000 uV" in log and "reading margin 12000 uV" not in log
    reads = [cycle for cycle in parsed["cycles"] if cycle["kind"] == "read" and cycle["escape"] is not None]
    assert max(cycle["escape"] for cycle in reads[-60:]) < 480
    assert result["step_max_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["step_min_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["trim_code"] == logic_trim(0)
    assert result["threshold_p64_mv"] == pytest.approx(159.7, abs=0.1)
    assert result["memory_mv"] == pytest.approx(0, abs=0.02)


def test_bench_reads_a_late_check_further_below(tmp_path):
    # A 1 parts the latch 300 ps later than a 0 at the same distance, so the check 0.5 mV above
    # the first threshold parts after the clock falls while q takes the 1; with the margin
    # doubled the check at 3 mV parts in time, and the law still gives the thresholds.
    log = run_bench(standin_deck(tmp_path, rise="300p"))
    parsed = post.read_log(log)
    assert not parsed["lost"] and not parsed["missed"]
    assert "reading margin 3000 uV from code -127" in log and "reading margin 6000 uV" not in log
    result = post.figures(parsed)
    assert result["step_max_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["step_min_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["trim_code"] == logic_trim(0)
    assert result["threshold_p64_mv"] == pytest.approx(159.7, abs=0.1)


def test_bench_loses_a_check_that_never_splits_in_time(tmp_path):
    # With 1s parting 420 ps late, a check above the threshold splits after the clock falls even
    # at 12 mV, so the reading is lost at the margin limit and says why.
    log = run_bench(standin_deck(tmp_path, rise="420p"))
    parsed = post.read_log(log)
    assert parsed["lost"]
    assert "did not split the latch before the clock fell" in parsed["lost"][0]
    with pytest.raises(post.TrackerError, match="lost code -127"):
        post.figures(parsed)


def test_bench_reads_again_closer_where_the_law_misses(tmp_path):
    # With sag 0.15 the law through readings 1.9 to 4.9 mV below puts its zero about 0.6 mV under
    # the decisions, and through readings 0.75 to 3.75 mV below about 0.2 mV under.
    log = run_bench(standin_deck(tmp_path, sag="0.15"))
    parsed = post.read_log(log)
    assert parsed["missed"] and not parsed["lost"]
    assert "margin back to 1500 uV" in log
    result = post.figures(parsed)
    assert result["step_max_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["step_min_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["threshold_p64_mv"] == pytest.approx(159.7, abs=0.5)


def test_bench_reads_a_code_from_below_where_the_law_before_misplaces_it(tmp_path):
    # The escape comes 40 ps later at |code| 127 than at code 0, so on the law of code -127 a
    # reading of code 0 lies about 4 mV above its threshold.
    log = run_bench(standin_deck(tmp_path, lean="40p"))
    parsed = post.read_log(log)
    assert "reading code 0 from below with its own escape law" in log and not parsed["lost"]
    result = post.figures(parsed)
    assert result["step_max_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["step_min_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["threshold_0_mv"] == pytest.approx(-0.3, abs=0.1)


def test_bench_loses_a_code_whose_law_misses_twice(tmp_path):
    log = run_bench(standin_deck(tmp_path, sag="0.3"))
    parsed = post.read_log(log)
    assert [miss["code"] for miss in parsed["missed"]] == [-127] and parsed["lost"]
    with pytest.raises(post.TrackerError, match="lost code -127"):
        post.figures(parsed)


def test_bench_reads_the_memory(tmp_path):
    # The code settles with 20 ps and the threshold moves 0.4 mV each way with the previous decision.
    log = run_bench(standin_deck(tmp_path, lag="20p", memory="0.4m"))
    result = post.figures(post.read_log(log))
    assert result["memory_mv"] == pytest.approx(0.8, abs=0.02)
    assert result["step_max_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["step_min_mv"] == pytest.approx(2.5, abs=0.1)


def test_bench_refuses_an_unsettled_code(tmp_path):
    # A code that settles with 1 ns is still 10 % short of its threshold at the first reading.
    log = run_bench(standin_deck(tmp_path, lag="1n"))
    with pytest.raises(post.TrackerError, match="collinearity|above the reading|lost code"):
        post.figures(post.read_log(log))


def test_bench_refuses_a_bent_reading(tmp_path):
    log = run_bench(standin_deck(tmp_path, shape=1))
    with pytest.raises(post.TrackerError, match="collinearity|above the reading|do not follow the input"):
        post.figures(post.read_log(log))


def test_bench_refuses_a_missing_escape(tmp_path):
    log = run_bench(standin_deck(tmp_path, event=0))
    assert "no escape" in log
    assert post.main(["slicer_dac.py", str(tmp_path / "run.log")]) == 1


@pytest.mark.parametrize("output", [1, 2])
def test_bench_refuses_a_stuck_or_toggling_output(tmp_path, output):
    log = run_bench(standin_deck(tmp_path, output=output))
    parsed = post.read_log(log)
    assert parsed["lost"]
    with pytest.raises(post.TrackerError):
        post.figures(parsed)


def test_bench_refuses_a_missing_output(tmp_path, capsys):
    log = run_bench(standin_deck(tmp_path, drop_output=True))
    assert "Error" in log
    assert post.main(["slicer_dac.py", str(tmp_path / "run.log")]) == 1
    assert "no threshold figures" in capsys.readouterr().out
