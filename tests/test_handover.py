# ----------------------------------------------------------------------------
# test_handover.py    Tests of the hand-over bench's measurement script
# ----------------------------------------------------------------------------

import bisect
import subprocess
import sys
from pathlib import Path

import pytest

from printed import figures, write_columns

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "handover.py"
sys.path.insert(0, str(ROOT / "benches"))
import handover  # noqa: E402

VDD = 1.8
STAGE = 30e-12
PERIOD = 30 * STAGE
RAMP = 10e-12
STEP = 2e-12


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------
# Ring nodes switch at fixed stage counts after en rises, as in the
# fifteen-stage ring: count node 4 falls at 5 and rises at 20, DFF1's clock
# rises at 22 and DFF2's at 30, every period. en falls `stop_after` stages
# after the DFF2 edge that takes the stop.

def square(start, end, high_at, low_at):
    """Transitions of a node that rises at high_at and falls at low_at
    (stage counts within a period) while the ring runs."""
    edges = []
    for k in range(8):
        for phase, level in ((high_at, 1), (low_at, 0)):
            t = start + (phase + 30 * k) * STAGE
            if start < t < end:
                edges.append((t, level))
    return sorted(edges)


def conversion(start, periods, stop_after, stop_early, lead_delay, long_cal=None):
    """Transitions of one conversion whose stop DFF1 takes at its edge in
    period `periods`."""
    taken = start + (22 + 30 * periods) * STAGE
    dff2 = start + (30 + 30 * periods) * STAGE
    fall = dff2 + stop_after * STAGE
    stop = taken - stop_early
    lead = stop + lead_delay
    trail = dff2 + 8 * STAGE
    if long_cal is not None:
        lead = long_cal
    return {
        "v(xring.en)": [(start, 1), (fall, 0)],
        "v(xring.n4)": [(start + 5 * STAGE, 0)] + [e for e in square(start, fall, 20, 35)],
        "v(dff1_clk)": square(start, fall + 1e-12, 22, 7),
        "v(dff2_clk)": square(start, fall + 1e-12, 30, 15),
        "v(count_clk)": square(start, fall, 20, 35),
        "v(cal_tap)": [],
        "v(stop_c)": [(stop, 1), (start + 8e-9, 0)],
        "v(lead)": [(lead, 1), (start + 8e-9, 0)],
        "v(trail)": [(trail, 1), (start + 8e-9, 0)],
    }


def levels(transitions, time):
    """Value at `time` of a node idling low, with linear ramps."""
    index = bisect.bisect_right([t for t, _ in transitions], time)
    if index == 0:
        return 0.0
    t, level = transitions[index - 1]
    before = transitions[index - 2][1] * VDD if index > 1 else 0.0
    if time >= t + RAMP:
        return level * VDD
    return before + (level * VDD - before) * (time - t) / RAMP


def synthetic(tmp_path, stop_after=12, lead_delay=20e-12, conversions=5):
    starts = [2e-9 + 10e-9 * k for k in range(conversions)]
    parts = [conversion(starts[0], 1, stop_after, 50e-12, lead_delay),
             conversion(starts[1], 2, stop_after, 120e-12, lead_delay),
             conversion(starts[2], 3, stop_after, 300e-12, lead_delay)]
    # calibration: short residue = guard + 40 ps, long one a period more
    guard = 8 * STAGE + 8 * STAGE - lead_delay
    for index, extra in ((3, PERIOD), (4, 0.0)):
        if index < conversions:
            part = conversion(starts[index], 1 if extra else 0, stop_after, 0.0, lead_delay)
            trail = part["v(trail)"][0][0]
            part["v(lead)"] = [(trail - guard - 40e-12 - extra, 1), (starts[index] + 8e-9, 0)]
            parts.append(part)
    nodes = {name: sorted(t for part in parts for t in part.get(name, [])) for name in handover.NAMES}
    rows = []
    end = starts[-1] + 10e-9
    for index in range(int(end / STEP)):
        time = index * STEP
        rows.append([time] + [levels(nodes[name], time) for name in handover.NAMES])
    write_columns(tmp_path / "handover.txt", ["time"] + handover.NAMES, rows)


def run(tmp_path):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path), "--vdd", str(VDD)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def centred(tmp_path_factory):
    folder = tmp_path_factory.mktemp("centred")
    synthetic(folder)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_period_and_spacing(centred):
    assert centred["coarse_period_ns"] == pytest.approx(PERIOD * 1e9, rel=0.01)
    assert centred["dff_spacing"] == pytest.approx(8 / 30, abs=0.01)


def test_margins_of_a_centred_stop(centred):
    # en falls 12 stages after DFF2: 7 after the count node's fall, 8 before its rise
    assert centred["margin_after_edge"] == pytest.approx(7 / 30, abs=0.01)
    assert centred["margin_before_edge"] == pytest.approx(8 / 30, abs=0.01)


def test_guard_and_calibration(centred):
    guard = 16 * STAGE - 20e-12
    assert centred["guard_ns"] == pytest.approx(guard * 1e9, abs=0.003)
    assert centred["guard_spread_ps"] < 3
    assert centred["cal_span_periods"] == pytest.approx(1.0, abs=0.01)
    assert centred["cal_shift_ps"] == pytest.approx(40, abs=3)


def test_late_stop_swaps_the_margins(tmp_path):
    synthetic(tmp_path, stop_after=17)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["margin_after_edge"] == pytest.approx(12 / 30, abs=0.01)
    assert values["margin_before_edge"] == pytest.approx(3 / 30, abs=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_conversion_fails(tmp_path):
    synthetic(tmp_path, conversions=4)
    result = run(tmp_path)
    assert result.returncode == 1 and "4 conversions" in result.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "handover.txt").write_text("time v(xring.en)\n0 0\n1e-9 x\n")
    assert run(tmp_path).returncode == 1


def test_unknown_supply_fails(tmp_path):
    synthetic(tmp_path, conversions=5)
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
