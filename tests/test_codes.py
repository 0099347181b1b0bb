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


# read-back and matching by time

def inputs(*pairs):
    return [codes.Input(start, mode) for mode, start in pairs]


def test_results_are_matched_to_their_starts():
    text = log(row("F", 10, time=60), row("F", 45, time=110), row("W", 700, time=400),
               row("W", 1400, time=460))
    results = codes.read_results(text)
    assert codes.match(results, inputs(("F", 20), ("F", 70), ("W", 350), ("W", 420))) == [10, 45, 700, 1400]


def test_matching_keeps_the_order_of_the_inputs():
    results = codes.read_results(log(row("W", 700, time=400), row("F", 10, time=60)))
    assert codes.match(results, inputs(("W", 350), ("F", 20))) == [700, 10]


def test_missing_result_fails():
    results = codes.read_results(log(row("W", 700, time=400)))
    with pytest.raises(codes.BadRun, match="no result for the start at 420"):
        codes.match(results, inputs(("W", 350), ("W", 420)))


def test_extra_result_fails():
    results = codes.read_results(log(row("F", 10, time=60), row("F", 65535, time=75)))
    with pytest.raises(codes.BadRun, match="matches no input"):
        codes.match(results, inputs(("F", 20)))


def test_result_before_its_start_fails():
    results = codes.read_results(log(row("F", 10, time=15), row("F", 12, time=80)))
    with pytest.raises(codes.BadRun, match="before its start"):
        codes.match(results, inputs(("F", 20), ("F", 70)))


def test_result_of_the_wrong_mode_fails():
    results = codes.read_results(log(row("W", 140, time=60)))
    with pytest.raises(codes.BadRun, match="answers the mode F start"):
        codes.match(results, inputs(("F", 20)))


def test_result_after_the_next_start_is_kept_in_order():
    results = codes.read_results(log(row("W", 700, time=430), row("W", 1400, time=470)))
    assert codes.match(results, inputs(("W", 350), ("W", 420))) == [700, 1400]


def test_flagged_result_fails():
    results = codes.read_results(log(row("W", 700, time=400), row("W", 800, overrange=1, time=460)))
    with pytest.raises(codes.BadRun, match="overrange"):
        codes.match(results, inputs(("W", 350), ("W", 420)))


def test_start_count_must_match_inputs():
    with pytest.raises(codes.BadRun):
        codes.inputs_of("W", [350.0, 420.0], 3)


def test_garbled_result_fails():
    with pytest.raises(codes.BadRun):
        codes.read_results(log("result time_ns=3 mode=W code=x12 raw_coarse=1 raw_fine=2 overrange=0"))
    with pytest.raises(codes.BadRun):
        codes.read_results(log("result time_ns=3 mode=W code=12"))


def test_command_fails_on_empty_log(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("no results here\n")
    assert codes.main(["line", "--inputs", "0.3", "2.7", "9.1", "17.4",
                       "--starts", "1", "2", "3", "4", "--log", str(path)]) == 1


def test_command_fails_on_missing_log(tmp_path):
    assert codes.main(["line", "--inputs", "1", "2", "--starts", "1", "2",
                       "--log", str(tmp_path / "absent.log")]) == 1


def test_command_prints_error(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(row("W", 0, time=20), row("W", 100, time=70), row("W", 204, time=120),
                        row("W", 300, time=170)))
    assert codes.main(["line", "--inputs", "0", "1", "2", "3", "--starts", "10", "60", "110", "160",
                       "--log", str(path)]) == 0
    assert "error_lsb = 2.800" in capsys.readouterr().out


def test_list_prints_codes_by_mode(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(row("F", 112, time=240), row("W", 860, time=500)))
    assert codes.main(["list", "--starts", "F:200", "W:420", "--log", str(path)]) == 0
    out = capsys.readouterr().out
    assert "f_code0 = 112" in out and "w_code0 = 860" in out


def test_list_refuses_garbled_start(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log(row("F", 112, time=240)))
    assert codes.main(["list", "--starts", "X:200", "--log", str(path)]) == 1
    assert codes.main(["list", "--starts", "F200", "--log", str(path)]) == 1


# stop sweep

def calibration(k, guard, time=150.0):
    return f"calibration time_ns={time} k={k} fine_a={guard + k - 1} guard={guard}"


def sweep_log(codes_in, coarse, k=100, guard=40):
    rows = [calibration(k, guard)]
    for index, (code, count) in enumerate(zip(codes_in, coarse)):
        rows.append(f"result time_ns={250 + 65 * index} mode=W code={code} raw_coarse={count} "
                    f"raw_fine=50 overrange=0")
    return log(*rows)


SWEEP_STARTS = [str(200 + 65 * index) for index in range(14)]
SWEEP_INPUTS = [str(index) for index in range(14)]


def test_even_sweep_has_no_error():
    figures = codes.sweep_figures(list(range(100, 240, 10)), [3] * 7 + [4] * 7, 100)
    assert figures["step_mean_lsb"] == pytest.approx(10)
    assert figures["step_worst_lsb"] == pytest.approx(0)
    assert figures["boundary_error_lsb"] == pytest.approx(0)
    assert figures["span_periods"] == pytest.approx(1.3)
    assert figures["step_periods"] == pytest.approx(0.1)


def test_short_k_shows_at_the_boundary_both_signs():
    # K two short of the period: the boundary step is two below the others
    low = list(range(100, 170, 10)) + list(range(168, 238, 10))
    figures = codes.sweep_figures(low, [3] * 7 + [4] * 7, 100)
    assert figures["boundary_error_lsb"] == pytest.approx(-2)
    assert figures["boundary_period_lsb"] == pytest.approx(102)
    high = list(range(100, 170, 10)) + list(range(173, 243, 10))
    assert codes.sweep_figures(high, [3] * 7 + [4] * 7, 100)["boundary_error_lsb"] == pytest.approx(3)


def test_extra_count_edge_is_the_worst_step():
    # a coarse period too many at one step, as a late DFF1 would give
    values = list(range(100, 170, 10)) + list(range(270, 340, 10))
    figures = codes.sweep_figures(values, [3] * 7 + [5] * 7, 100)
    assert figures["step_max_lsb"] == 110
    assert figures["step_worst_lsb"] > 90


def test_falling_step_is_the_least():
    values = [100, 110, 120, 115, 140, 150, 160, 170, 180, 190, 200, 210]
    assert codes.sweep_figures(values, [3] * 6 + [4] * 6, 100)["step_min_lsb"] == -5


def test_sweep_without_a_boundary_fails():
    with pytest.raises(codes.BadRun, match="no coarse boundary"):
        codes.sweep_figures(list(range(100, 220, 10)), [3] * 12, 100)


def test_short_sweep_fails():
    with pytest.raises(codes.BadRun):
        codes.sweep_figures(list(range(100, 200, 10)), [3] * 5 + [4] * 5, 100)


def test_calibration_is_the_last_before_the_sweep():
    text = log(calibration(90, 30, time=100), calibration(97, 41, time=180),
               calibration(50, 10, time=900))
    assert codes.read_calibration(text, 200) == (97, 41)


def test_missing_or_garbled_calibration_fails():
    with pytest.raises(codes.BadRun, match="no calibration"):
        codes.read_calibration(log(row("W", 10)), 200)
    with pytest.raises(codes.BadRun, match="garbled"):
        codes.read_calibration(log("calibration time_ns=100 k=x9 guard=3"), 200)


def test_sweep_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(sweep_log(list(range(100, 240, 10)), [3] * 7 + [4] * 7))
    assert codes.main(["sweep", "--inputs", *SWEEP_INPUTS, "--starts", *SWEEP_STARTS,
                       "--log", str(path)]) == 0
    out = capsys.readouterr().out
    assert "code13 = 230" in out and "k = 100" in out and "step_worst_lsb = 0" in out


def test_sweep_command_fails_on_a_result_left_over(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(sweep_log(list(range(100, 250, 10)), [3] * 7 + [4] * 8))
    assert codes.main(["sweep", "--inputs", *SWEEP_INPUTS, "--starts", *SWEEP_STARTS,
                       "--log", str(path)]) == 1


# ----------------------------------------------------------------------------
# Demo listing
# ----------------------------------------------------------------------------

def show_log(tmp_path, period_line="coarse_period_ps    =  8.800000e+02"):
    path = tmp_path / "run.log"
    path.write_text("\n".join([calibration(100, 20), period_line,
                               log(row("W", 64 + 171, time=230.0), row("W", 64 + 1977, time=290.0))]))
    return path


def test_show_prints_time_at_the_calibrated_lsb(tmp_path, capsys):
    path = show_log(tmp_path)
    assert codes.main(["show", "--inputs", "1.5", "17.4", "--starts", "200", "250",
                       "--log", str(path)]) == 0
    out = capsys.readouterr().out
    assert "lsb_ps = 8.800" in out
    assert "w_time0_ps = 1504.8" in out and "w_time1_ps = 17397.6" in out
    assert "input 17.400 ns, code 2041" in out


def test_show_fails_without_one_period(tmp_path):
    for line in ("", "coarse_period_ps = x", "coarse_period_ps = 1e-9"):
        path = show_log(tmp_path, line)
        assert codes.main(["show", "--inputs", "1.5", "17.4", "--starts", "200", "250",
                           "--log", str(path)]) == 1
