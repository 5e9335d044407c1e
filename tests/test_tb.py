"""Logic bench helpers"""

import json

import pytest

from tb import bringup, run
from tb.model_driver import decode_code, pack_bits, parse_bits


# Sign and magnitude
def test_decode_known_codes():
    assert decode_code(0x00) == 0
    assert decode_code(0x80) == 0
    assert decode_code(0x05) == 5
    assert decode_code(0x85) == -5
    assert decode_code(0x7F) == 127
    assert decode_code(0xFF) == -127
    assert decode_code(0x40) == 64


def test_decode_is_not_twos_complement():
    assert decode_code(0xFB) == -123
    assert decode_code(0xFB) != -5


def test_decode_every_magnitude():
    for magnitude in range(128):
        assert decode_code(magnitude) == magnitude
        assert decode_code(0x80 | magnitude) == -magnitude


@pytest.mark.parametrize("garbled", [256, -1, 1.0, "85", None, True])
def test_decode_refuses_garbled(garbled):
    with pytest.raises(ValueError):
        decode_code(garbled)


def test_parse_bits():
    assert parse_bits("0000101") == 5
    assert parse_bits("1") == 1
    for garbled in ("10x1", "z", "", "12"):
        with pytest.raises(ValueError):
            parse_bits(garbled)


def test_pack_bits_oldest_first():
    assert pack_bits([1, 0, 0, 0]) == 0b0001
    assert pack_bits([0, 0, 0, 1]) == 0b1000
    assert pack_bits([1, 1, 0, 1]) == 0b1011
    for garbled in ([1, 0, 0], [1, 0, 2, 0], [0, 0, 0, 0, 0]):
        with pytest.raises(ValueError):
            pack_bits(garbled)


# Training trace
def test_trace_round_trip(tmp_path):
    rows = [(0, 64, 0, 0, 0, 0, 0), (16, 65, 3, -2, 4, 1, -7), (32, 66, 70, -2, 4, 1, -7)]
    path = bringup.write_trace(tmp_path / "trace.csv", rows)
    trace = bringup.read_trace(path)
    assert trace["cycle"] == [0, 16, 32]
    assert trace["pi_code"] == [64, 65, 66]
    assert trace["dlev"] == [0, 3, 70]
    assert trace["trim_e1"] == [0, -7, -7]
    assert trace["trim_d0"] == [0, -2, -2]


def test_trace_writer_refuses_bad_rows(tmp_path):
    with pytest.raises(ValueError):
        bringup.write_trace(tmp_path / "a.csv", [])
    with pytest.raises(ValueError):
        bringup.write_trace(tmp_path / "b.csv", [(0, 1, 2)])
    with pytest.raises(ValueError):
        bringup.write_trace(tmp_path / "c.csv", [(0, 1.5, 2, 0, 0, 0, 0)])


def test_trace_reader_refuses_garbled(tmp_path):
    header = ",".join(bringup.TRACE_COLUMNS)
    cases = {
        "no_header.csv": "0,64,0,0,0,0,0\n",
        "short_row.csv": f"{header}\n0,64,0,0\n",
        "text.csv": f"{header}\n0,sixty,0,0,0,0,0\n",
        "empty.csv": f"{header}\n",
        "backwards.csv": f"{header}\n16,64,0,0,0,0,0\n8,64,0,0,0,0,0\n",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            bringup.read_trace(tmp_path / name)
    with pytest.raises(FileNotFoundError):
        bringup.read_trace(tmp_path / "missing.csv")


def test_bringup_result_check():
    good = {key: 0 for key in bringup.RESULT_KEYS}
    good.update(reached_run=True, prbs_errors=0, bits_checked=4096)
    assert bringup.check_result(good) is good
    with pytest.raises(RuntimeError):
        bringup.check_result({**good, "prbs_errors": 3})
    with pytest.raises(RuntimeError):
        bringup.check_result({**good, "bits_checked": 0})
    with pytest.raises(RuntimeError):
        bringup.check_result({**good, "reached_run": False})
    partial = dict(good)
    del partial["dlev"]
    with pytest.raises(RuntimeError):
        bringup.check_result(partial)


# Figures the bench prints
XUNIT = """<testsuites name="results"><testsuite name="all">
<testcase name="bringup" classname="tb.test_logic" />
<testcase name="lock_plus_300ppm" classname="tb.test_logic"><failure message="drift" /></testcase>
</testsuite></testsuites>
"""


def test_read_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(XUNIT)
    assert run.read_results(path) == {"bringup": True, "lock_plus_300ppm": False}


def test_read_results_refuses_garbled(tmp_path):
    with pytest.raises(RuntimeError):
        run.read_results(tmp_path / "missing.xml")
    (tmp_path / "cut.xml").write_text(XUNIT[:60])
    with pytest.raises(RuntimeError):
        run.read_results(tmp_path / "cut.xml")
    (tmp_path / "none.xml").write_text("<testsuites />")
    with pytest.raises(RuntimeError):
        run.read_results(tmp_path / "none.xml")


def test_case_record(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"checks": [{"name": "zero_errors", "passed": True}], "figures": {"bits": 4096}}))
    assert run.read_case_record(path)["figures"]["bits"] == 4096
    for text in ("{", json.dumps({"figures": {}}), json.dumps({"checks": [{"name": "x"}]})):
        path.write_text(text)
        with pytest.raises(RuntimeError):
            run.read_case_record(path)


def test_summary_counts_failures_and_flags():
    outcomes = {"bringup": True, "cal_stuck_slicer": True, "cal_far_end_sending": True, "centring": False}
    records = {"cal_stuck_slicer": {"ended_flagged": True}, "cal_far_end_sending": {"ended_flagged": True}}
    assert run.summary_lines(outcomes, records, 0) == [
        "failures = 1", "cases = 4", "cal_fail_flagged = 1", "reset_unknown_bits = 0"]


def test_summary_flag_needs_both_cases_flagged():
    records = {"cal_stuck_slicer": {"ended_flagged": True}, "cal_far_end_sending": {"ended_flagged": False}}
    for outcomes in ({"cal_stuck_slicer": True, "cal_far_end_sending": True},
                     {"cal_far_end_sending": True, "cal_stuck_slicer": True}):
        assert "cal_fail_flagged = 0" in run.summary_lines(outcomes, records, 3)
        assert "reset_unknown_bits = 3" in run.summary_lines(outcomes, records, 3)
    flagged = {name: {"ended_flagged": True} for name in run.CALIBRATION_FAILURE_CASES}
    assert "cal_fail_flagged = 0" in run.summary_lines(
        {"cal_stuck_slicer": False, "cal_far_end_sending": True}, flagged, 0)
    assert "cal_fail_flagged = 0" in run.summary_lines({"bringup": True}, {}, 0)


def test_summary_refuses_garbled():
    with pytest.raises(ValueError):
        run.summary_lines({}, {}, 0)
    for bits in (-1, 1.5, None, True):
        with pytest.raises(ValueError):
            run.summary_lines({"bringup": True}, {}, bits)


def test_case_line():
    record = {"checks": [{"name": "zero_errors", "passed": False, "detail": "3 in 4096 bits"},
                         {"name": "locked", "passed": True}],
              "figures": {"drift_codes": 0.4}}
    assert run.case_line("bringup", False, record) == \
        "case bringup: MISS: zero_errors failed (3 in 4096 bits); drift_codes 0.4"
    assert run.case_line("centring", True, None) == "case centring: pass"


# Bench measures
def prbs7_words(count, start=0, slip=0):
    from channel.prbs import prbs

    sequence = [int(bit) for bit in prbs(7, 127)]
    words = []
    for index in range(count):
        position = start + 16 * index + (slip if index >= count // 2 else 0)
        words.append((index, sum(sequence[(position + k) % 127] << k for k in range(16))))
    return sequence, words


def test_word_checker_known_answer():
    from tb.test_logic import WordChecker

    sequence, words = prbs7_words(40, start=5)
    checker = WordChecker(None, sequence)
    assert checker.judge(words) == (5, 0, 640)

    # Three bit errors in two words
    damaged = list(words)
    damaged[3] = (3, damaged[3][1] ^ 0b101)
    damaged[30] = (30, damaged[30][1] ^ 0x8000)
    alignment, errors, bits = checker.judge(damaged)
    assert (alignment, errors, bits) == (5, 3, 640)


def test_word_checker_sees_a_slip():
    from tb.test_logic import WordChecker

    sequence, words = prbs7_words(40, start=5, slip=1)
    checker = WordChecker(None, sequence)
    assert sorted(set(checker.alignments(words))) == [5, 6]
    assert checker.judge(words)[1] > 0


def test_word_checker_refuses_noise():
    from tb.test_logic import WordChecker

    sequence, _ = prbs7_words(1)
    checker = WordChecker(None, sequence)
    alignment, errors, bits = checker.judge([(0, 0x0000), (1, 0xFFFF)])
    assert alignment is None and errors == bits == 32


def test_code_helpers():
    from tb.test_logic import circular_mean, code_distance, to_signed

    assert circular_mean([126, 127, 0, 1, 2]) == pytest.approx(0.0, abs=1e-9)
    assert circular_mean([30, 32, 34]) == pytest.approx(32.0)
    assert code_distance(3, 125) == 6
    assert code_distance(125, 3) == 6
    assert code_distance(10, 40) == 30
    assert to_signed(0xFFFE) == -2
    assert to_signed(0x7F, 8) == 127
    assert to_signed(0x80, 8) == -128
