# ----------------------------------------------------------------------------
# test_cases.py       Tests of the cases bench judge
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cases  # noqa: E402
import codes  # noqa: E402


def row(time, mode, overrange, code=100):
    return codes.Result(time, mode, code, 1, 40, overrange)


def test_good_and_flagged_met():
    results = [row(185, "F", 1), row(230, "F", 0)]
    assert cases.judge(results, ["flagged:F:140", "good:F:200"]) == []


def test_expectations_are_taken_by_start():
    results = [row(185, "F", 1), row(230, "F", 0)]
    assert cases.judge(results, ["good:F:200", "flagged:F:140"]) == []


def test_swapped_flag_is_missed_both_ways():
    results = [row(185, "F", 0), row(230, "F", 1)]
    assert cases.judge(results, ["flagged:F:140", "good:F:200"]) == ["flagged:F:140", "good:F:200"]


def test_wrong_mode_is_missed():
    assert cases.judge([row(230, "W", 0)], ["good:F:200"]) == ["good:F:200"]


def test_extra_result_is_missed():
    missed = cases.judge([row(210, "F", 0), row(230, "F", 0)], ["good:F:200"])
    assert missed == ["result at 230 ns"]


def test_result_before_its_start_is_missed():
    assert cases.judge([row(100, "F", 0)], ["good:F:200"]) == ["good:F:200"]


def test_start_without_result_is_missed():
    assert cases.judge([row(230, "F", 0)], ["good:F:200", "good:F:300"]) == ["good:F:300"]


def test_garbled_expectation_fails():
    for text in ("good:F", "fine:F:200", "good:X:200", "good:F:a", "good:F:200:250"):
        with pytest.raises(codes.BadRun):
            cases.parse_expectation(text)


def test_command_fails_on_missing_log(tmp_path):
    assert cases.main(["good:F:200", "--log", str(tmp_path / "absent.log")]) == 1


def test_command_counts(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("result time_ns=230.0 mode=F code=120 raw_coarse=0 raw_fine=120 overrange=0\n")
    assert cases.main(["good:F:200", "flagged:F:140", "--log", str(path)]) == 0
    out = capsys.readouterr().out
    assert "cases_missed = 2" in out and "cases_met = 0" in out


def write_log(path, k_values, results):
    lines = [f"calibration time_ns={100 + 50 * i}.0 k={k} fine_a=120 guard=20"
             for i, k in enumerate(k_values)]
    lines += [f"result time_ns={time}.0 mode={mode} code=100 raw_coarse=1 raw_fine=40 overrange={flag}"
              for time, mode, flag in results]
    path.write_text("\n".join(lines) + "\n")


def test_k_spread_met_and_missed(tmp_path, capsys):
    log = tmp_path / "run.log"
    write_log(log, [102, 103], [(230, "W", 0)])
    assert cases.main(["good:W:200", "--k-spread", "2", "--log", str(log)]) == 0
    out = capsys.readouterr().out
    assert "k_spread = 1" in out and "cases_missed = 0" in out and "cases_met = 2" in out
    write_log(log, [103, 90], [(230, "W", 0)])
    assert cases.main(["good:W:200", "--k-spread", "2", "--log", str(log)]) == 0
    out = capsys.readouterr().out
    assert "k_spread = 13" in out and "cases_missed = 1" in out and "cases_met = 1" in out


def test_k_spread_needs_two_calibrations(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, [102], [(230, "W", 0)])
    assert cases.main(["good:W:200", "--k-spread", "2", "--log", str(log)]) == 1


def test_every_expectation_printed(tmp_path, capsys):
    log = tmp_path / "run.log"
    write_log(log, [102], [(185, "F", 1), (230, "F", 1)])
    assert cases.main(["flagged:F:140", "good:F:200", "--log", str(log)]) == 0
    out = capsys.readouterr().out
    assert "# met flagged:F:140" in out and "# missed good:F:200" in out
    assert "cases_met = 1" in out
