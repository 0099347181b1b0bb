# ----------------------------------------------------------------------------
# test_block_crossings.py  Tests of the block crossings script
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from printed import figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "block_crossings.py"
sys.path.insert(0, str(ROOT / "model"))

import block_crossings  # noqa: E402

# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------
# A coarse ring log as ngspice prints it: measure lines, then the figures.

GOOD = """\
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
No. of Data Rows : 9052
run1_at             =  1.078473e-09
edge3_at            =  3.551241e-09
edge8_at            =  7.967605e-09
period_ps = 8.832728e+02
first_edge_ps = 7.059720e+02
clock_gap_ps = 4.684000e+02
run_edges = 1.600000e+01
count_errors = 0.000000e+00
run_fall_edges = 0.000000e+00
run_hold_swing_v = 5.471430e-06
resid_stop_edges = 0.000000e+00
resid_hold_swing_v = 1.370847e-05
"""


def read(tmp_path, text):
    log = tmp_path / "coarse_ring.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), "--read", "coarse_ring", str(log)],
                          capture_output=True, text=True)


def test_good_log(tmp_path):
    result = read(tmp_path, GOOD)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["period_ps"] == pytest.approx(883.2728)
    assert values["clock_gap_ps"] == pytest.approx(468.4)
    assert values["count_errors"] == 0
    assert "run1_at" not in values


def test_missing_line_fails(tmp_path):
    text = GOOD.replace("clock_gap_ps = 4.684000e+02\n", "")
    result = read(tmp_path, text)
    assert result.returncode != 0
    assert "clock_gap_ps" in result.stderr


@pytest.mark.parametrize("garbled", [
    "period_ps = 8.83.2e+02",
    "period_ps = nan",
    "period_ps 8.832728e+02",
    "period_ps = 8.832728e+02 ps",
    "period_ps =",
])
def test_garbled_line_fails(tmp_path, garbled):
    result = read(tmp_path, GOOD.replace("period_ps = 8.832728e+02", garbled))
    assert result.returncode != 0
    assert "period_ps" in result.stderr


def test_simulator_error_fails(tmp_path):
    text = GOOD.replace("edge8_at ", "Error: measure  edge9_at  when(WHEN) : out of interval\nedge8_at ")
    assert read(tmp_path, text).returncode != 0


def test_twice_printed_fails(tmp_path):
    assert read(tmp_path, GOOD + "period_ps = 8.8e+02\n").returncode != 0


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--read", "coarse_ring",
                             str(tmp_path / "none.log")], capture_output=True, text=True)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Derived figures
# ----------------------------------------------------------------------------

def test_highest_rate_stops_at_first_failure():
    errors = {f"errors_{name}": 0.0 for name in block_crossings.RATES_GHZ}
    errors["errors_5g0"] = 1.0
    assert block_crossings.highest_rate(errors) == 4.0
    errors["errors_1g0"] = 2.0
    assert block_crossings.highest_rate(errors) == 0.0


def test_unresolved_window_of_an_exponential_flip_flop():
    # t = 200 ps + tau ln(10 ps / delay), so the delay left after t is known
    tau = 100.0
    resolve = {f"resolve_{name}_ps": 200.0 + tau * math.log(10.0 / delay)
               for name, delay in block_crossings.DELAYS_PS.items()}
    window, found_tau = block_crossings.unresolved_window(resolve, 500.0)
    assert found_tau == pytest.approx(tau)
    assert window == pytest.approx(10.0 * math.exp(-3.0))


def test_unresolved_window_out_of_range_fails():
    resolve = {f"resolve_{name}_ps": 300.0 + 50.0 * k
               for k, name in enumerate(block_crossings.DELAYS_PS)}
    with pytest.raises(block_crossings.BenchError):
        block_crossings.unresolved_window(resolve, 100.0)
