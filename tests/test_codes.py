# ----------------------------------------------------------------------------
# test_codes.py       Tests of the code read-back and line fit
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import codes  # noqa: E402


def log(*rows):
    return "\n".join(["ngspice chatter", *rows, "more chatter"])


def row(mode, code, overrange=0, time=10.0):
    return f"result time_ns={time} mode={mode} code={code} raw_coarse=3 raw_fine=40 overrange={overrange}"


# known answers

def test_line_through_points_has_no_error():
    assert codes.line_error([0.3, 2.7, 9.1, 17.4], [43, 376, 1265, 2418]) < 0.6


def test_one_code_off_line():
    x = [0.0, 1.0, 2.0, 3.0]
    y = [0.0, 100.0, 204.0, 300.0]
    # fit: slope 100.4, intercept 0.4; residuals -0.4, -0.8, 2.8, -1.6
    assert codes.line_error(x, y) == pytest.approx(2.8, abs=0.01)


def test_slope_is_not_halved_or_negated():
    slope, intercept = codes.fit_line([1.0, 6.0], [140.0, 840.0])
    assert slope == pytest.approx(140.0)
    assert intercept == pytest.approx(0.0)


def test_gain_ratio_both_orders():
    ratio, _, _ = codes.gain_ratio([0, 0.25, 1.5], [10, 45, 220], [1, 6], [700, 1400])
    assert ratio == pytest.approx(1.0, abs=0.001)
    ratio, _, _ = codes.gain_ratio([0, 0.25, 1.5], [10, 45, 220], [1, 6], [700, 2100])
    assert ratio == pytest.approx(2.0, abs=0.002)
    ratio, _, _ = codes.gain_ratio([0, 0.25, 1.5], [10, 80, 430], [1, 6], [700, 1400])
    assert ratio == pytest.approx(0.5, abs=0.002)


def test_falling_mode_f_codes_fail():
    with pytest.raises(codes.BadRun):
        codes.gain_ratio([0, 0.25, 1.5], [220, 45, 10], [1, 6], [700, 1400])


# read-back

def test_results_are_taken_in_order_by_mode():
    text = log(row("F", 10), row("W", 700), row("F", 45), row("W", 1400))
    results = codes.read_results(text)
    assert codes.take(results, "F", 2) == [10, 45]
    assert codes.take(results, "W", 2) == [700, 1400]


def test_missing_result_fails():
    results = codes.read_results(log(row("W", 700)))
    with pytest.raises(codes.BadRun):
        codes.take(results, "W", 4)


def test_flagged_result_fails():
    results = codes.read_results(log(row("W", 700), row("W", 800, overrange=1)))
    with pytest.raises(codes.BadRun):
        codes.take(results, "W", 2)


def test_garbled_result_fails():
    with pytest.raises(codes.BadRun):
        codes.read_results(log("result time_ns=3 mode=W code=x12 raw_coarse=1 raw_fine=2 overrange=0"))
    with pytest.raises(codes.BadRun):
        codes.read_results(log("result time_ns=3 mode=W code=12"))


def test_command_fails_on_empty_log(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("no results here\n")
    assert codes.main(["line", "--inputs", "0.3", "2.7", "9.1", "17.4", "--log", str(path)]) == 1


def test_command_fails_on_missing_log(tmp_path):
    assert codes.main(["line", "--inputs", "1", "2", "--log", str(tmp_path / "absent.log")]) == 1


def test_command_prints_error(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(row("W", 0), row("W", 100), row("W", 204), row("W", 300)))
    assert codes.main(["line", "--inputs", "0", "1", "2", "3", "--log", str(path)]) == 0
    assert "error_lsb = 2.800" in capsys.readouterr().out
