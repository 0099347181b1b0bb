# ----------------------------------------------------------------------------
# test_logic.py       Tests of the sequencer testbench runner
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

NAMES = ("checks", "failures")
CLOSING = "logic_bench finished"


def log(*lines):
    return "\n".join(lines) + "\n"


def test_figures_read():
    text = log("case tt mode_f checks 40 failures 0", "checks = 5807", "failures = 3",
               "logic_bench finished at 112497.5 ns", "tb/logic_bench.sv:979: $finish called")
    assert logic.read_figures(text, NAMES, CLOSING) == {"checks": 5807, "failures": 3}


def test_run_ended_early_fails():
    with pytest.raises(logic.BadRun, match="ended early"):
        logic.read_figures(log("checks = 10", "failures = 0"), NAMES, CLOSING)


def test_missing_figure_fails():
    with pytest.raises(logic.BadRun, match="failures"):
        logic.read_figures(log("checks = 10", CLOSING), NAMES, CLOSING)


def test_repeated_figure_fails():
    text = log("checks = 10", "failures = 0", "failures = 0", CLOSING)
    with pytest.raises(logic.BadRun, match="2 lines"):
        logic.read_figures(text, NAMES, CLOSING)


@pytest.mark.parametrize("value", ["x", "-1", "2.5", ""])
def test_garbled_figure_fails(value):
    text = log("checks = 10", f"failures = {value}", CLOSING)
    with pytest.raises(logic.BadRun):
        logic.read_figures(text, NAMES, CLOSING)


def test_failed_build_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "BUILD", tmp_path)
    monkeypatch.setenv("MAKE", "false")
    assert logic.main() == 1
    assert " = " not in capsys.readouterr().out
