"""dac_bit0 weight tests"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT.parent / "benches"))

from test_slicer_dac import OFFSET_UV, law_track, make_log, run_bench, standin_deck  # noqa: E402

DECK = ROOT.parent / "benches" / "dac_bit0.sp"
spec = importlib.util.spec_from_file_location("dac_bit0_post", ROOT.parent / "benches" / "dac_bit0.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def weights_track(up, down):
    """Thresholds (uV) with bit 0 worth up above code 0 and down below it."""
    thresholds = law_track()
    thresholds[1] = thresholds[0] + up
    thresholds[-1] = thresholds[0] - down
    return thresholds


def figures(text):
    return post.figures(post.read_log(text))


# weights from a printed log

@pytest.mark.parametrize("up, down", [(2500, 1700), (1700, 2500)])
def test_smaller_weight_in_either_order(up, down):
    result = figures(make_log(weights_track(up, down), deck=DECK))
    assert result["bit0_weight_up_mv"] == pytest.approx(up / 1000, abs=1e-4)
    assert result["bit0_weight_down_mv"] == pytest.approx(down / 1000, abs=1e-4)
    assert result["bit0_weight_min_mv"] == pytest.approx(1.7, abs=1e-4)


@pytest.mark.parametrize("up, down, stop", [(-2500, 2500, 1), (2500, -2500, 0)])
def test_swapped_sign_gives_a_negative_weight(up, down, stop, tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(make_log(weights_track(up, down), deck=DECK, stop=stop))
    assert post.main(["dac_bit0.py", str(log)]) == 0
    printed = capsys.readouterr().out
    assert "bit0_weight_min_mv = -2.5000" in printed


def test_stop_outside_bit0_fails():
    text = make_log(weights_track(2500, 2500), deck=DECK, stop=1)
    broken = text.replace("readings stopped at code 1: its threshold lies -2500 uV below that of code 0",
                          "readings stopped at code 2: its threshold lies 2500 uV below that of code 1")
    assert broken != text
    with pytest.raises(post.TrackerError):
        figures(broken)


def test_missing_code_fails():
    text = make_log(weights_track(2500, 2500), deck=DECK)
    broken = "\n".join(line for line in text.splitlines() if " code -1 " not in line) + "\n"
    with pytest.raises(post.TrackerError):
        figures(broken)


def test_lost_reading_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(make_log(weights_track(2500, 2500), deck=DECK, finished=False,
                            extra=["threshold reading lost code 1: 7 readings did not settle below the threshold"]))
    assert post.main(["dac_bit0.py", str(log)]) == 1
    assert "no bit 0 weights" in capsys.readouterr().out


def test_missing_log_fails(tmp_path, capsys):
    assert post.main(["dac_bit0.py", str(tmp_path / "run.log")]) == 1
    assert "no run log" in capsys.readouterr().out


# the deck against the stand-in slicer

def test_deck_matches_the_slicer_dac_bench_outside_its_code_list():
    def body(path):
        text = path.read_text().split("\n", 1)[1]
        start = text.index("* Codes read after the trim")
        end = text.index("let read_reach = ")
        end = text.index("\n", end)
        return text[:start] + text[end:]

    assert body(DECK) == body(ROOT.parent / "benches" / "slicer_dac.sp")


@pytest.mark.parametrize("law, weight", [(0, 2.5), (4, -2.5)])
def test_deck_reads_bit0(tmp_path, law, weight):
    deck = standin_deck(tmp_path, bench=DECK, law=law)
    log = run_bench(deck)
    assert "Error" not in log and "Warning" not in log
    result = figures(log)
    assert result["bit0_weight_min_mv"] == pytest.approx(weight, abs=0.1)
