# ----------------------------------------------------------------------------
# handover.py         Stop margins and calibration residues of the hand-over
# ----------------------------------------------------------------------------
"""Reads handover.txt, written by benches/handover.sp, and prints the
coarse period, the margins of the ring's enable against the count node and
the calibration residues against those of a real coarse boundary:

    python3 benches/handover.py [--dir DIR] [--vdd VDD]

DIR defaults to $SIGNOFF_DIR and VDD to $SIGNOFF_VDD.
"""

import argparse
import os
import sys
from pathlib import Path

NAMES = ["v(xring.en)", "v(xring.n4)", "v(dff1_clk)", "v(dff2_clk)", "v(count_clk)",
         "v(cal_tap)", "v(stop_c)", "v(lead)", "v(trail)", "v(cnt0)", "v(cnt1)", "v(cal)",
         "v(xhand.q1)"]
CONVERSIONS = 5          # three with a stop, then the long and the short calibration


class BadRun(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_table(text, names):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BadRun("empty waveform file")
    header = lines[0]
    if header[0] != "time" or any(name not in header for name in names):
        raise BadRun(f"waveform file lacks {[name for name in names if name not in header]}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise BadRun(f"line {number} of the waveform file has {len(words)} fields")
        try:
            for name, word in zip(header, words):
                columns[name].append(float(word))
        except ValueError as error:
            raise BadRun(f"line {number} of the waveform file is garbled") from error
    return columns


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a))
    return found


def after(times, start, end=float("inf")):
    return [t for t in times if start < t < end]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def conversions(table, level):
    """One window per conversion, from the enable's rise to its fall."""
    time = table["time"]
    rises = crossings(time, table["v(xring.en)"], level, True)
    falls = crossings(time, table["v(xring.en)"], level, False)
    windows = []
    for rise in rises:
        fall = next((t for t in falls if t > rise), None)
        if fall is None:
            raise BadRun(f"the ring started at {rise * 1e9:.3f} ns never stopped")
        windows.append((rise, fall))
    if len(windows) != CONVERSIONS:
        raise BadRun(f"{len(windows)} conversions found, {CONVERSIONS} expected")
    return windows


def period(edges):
    if len(edges) < 2:
        raise BadRun("fewer than two count edges in a conversion")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def stop_margins(table, window, level, coarse):
    """Enable fall after the count node's last edge and before its next one,
    in coarse periods."""
    time = table["time"]
    rise, fall = window
    edges = sorted(after(crossings(time, table["v(xring.n4)"], level, True), rise, fall)
                   + after(crossings(time, table["v(xring.n4)"], level, False), rise, fall))
    if not edges:
        raise BadRun("the count node did not move in a conversion")
    last = edges[-1]
    return (fall - last) / coarse, (last + coarse / 2 - fall) / coarse


def residue(table, window, level):
    """lead to trail, both rising."""
    time = table["time"]
    rise, fall = window
    lead = after(crossings(time, table["v(lead)"], level, True), rise - 5e-9, fall)
    trail = after(crossings(time, table["v(trail)"], level, True), rise - 5e-9, fall + 2e-9)
    if not lead or not trail:
        raise BadRun(f"no lead or trail edge in the conversion at {rise * 1e9:.3f} ns")
    return trail[0] - lead[-1]


def boundary_offset(table, window, level):
    """stop_c against the DFF1 clock edge that took it, as the guard's reference."""
    time = table["time"]
    rise, fall = window
    stop = after(crossings(time, table["v(stop_c)"], level, True), rise - 5e-9, fall)
    clocks = after(crossings(time, table["v(dff1_clk)"], level, True), rise, fall + 1e-9)
    if not stop or not clocks:
        raise BadRun(f"no stop_c or DFF1 clock edge at {rise * 1e9:.3f} ns")
    return stop[-1], clocks


def figures(table, vdd):
    level = vdd / 2
    time = table["time"]
    windows = conversions(table, level)
    result = {}

    # DFF2 clock edges up to the one that stops the ring are all free-running
    rise, fall = windows[2]
    coarse = period(after(crossings(time, table["v(dff2_clk)"], level, True), rise, fall))
    result["coarse_period_ns"] = coarse * 1e9

    # stop margins, the smaller side, over the three stop phases
    margins = [stop_margins(table, window, level, coarse) for window in windows[:3]]
    result["margin_after_edge"] = min(m[0] for m in margins)
    result["margin_before_edge"] = min(m[1] for m in margins)

    # clock spacing of the pair, in periods
    rise, fall = windows[0]
    first1 = after(crossings(time, table["v(dff1_clk)"], level, True), rise, fall)
    first2 = after(crossings(time, table["v(dff2_clk)"], level, True), rise, fall)
    if not first1 or not first2:
        raise BadRun("no DFF1 or DFF2 clock edge in the first conversion")
    result["dff_spacing"] = (first2[0] - first1[0]) / coarse

    # guard of a real boundary: residue less the time by which the stop beat its clock
    guards = []
    for window in windows[:3]:
        stop, clocks = boundary_offset(table, window, level)
        taken = next((t for t in clocks if t > stop), None)
        if taken is None:
            raise BadRun("no DFF1 clock edge after the stop")
        guards.append(residue(table, window, level) - (taken - stop))
    guard = sum(guards) / len(guards)
    result["guard_ns"] = guard * 1e9
    result["guard_spread_ps"] = (max(guards) - min(guards)) * 1e12

    # calibration: long conversion first, then the short one
    long_residue = residue(table, windows[3], level)
    short_residue = residue(table, windows[4], level)
    result["cal_short_ns"] = short_residue * 1e9
    result["cal_long_ns"] = long_residue * 1e9
    result["cal_span_periods"] = (long_residue - short_residue) / coarse
    result["cal_shift_ps"] = (short_residue - guard) * 1e12
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "0") or 0)
    if vdd <= 0:
        print("handover.py: supply unknown (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    try:
        table = read_table((folder / "handover.txt").read_text(), NAMES)
        result = figures(table, vdd)
    except (OSError, BadRun) as error:
        print(f"handover.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
