# ----------------------------------------------------------------------------
# mismatch.py         Figures of one seed of the mismatch benches
# ----------------------------------------------------------------------------
"""Reads what benches/mismatch.sp or benches/mismatch_dff1.sp wrote and
prints the figures of one seed:

    python3 benches/mismatch.py [--dff1] [--dir DIR] [--vdd VDD]
    python3 benches/mismatch.py --summary RUNS...

DIR defaults to $SIGNOFF_DIR and VDD to $SIGNOFF_VDD. RUNS are the benches'
folders of signoff sim runs (OUT/spec/mismatch and OUT/spec/mismatch_dff1),
whose seeds are summarised by corner.
"""

import argparse
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ring import crossings  # noqa: E402

TAPS = 32
HALF_LOOP = 16
REAL_FLIP_FLOPS = 24
FIRST_CLOCK = 1.5e-9
DFF1_NAMES = ["v(coarse0)", "v(stop_c)", "v(xhand.xdff1.outn)", "v(xhand.xdff1.outp)"]


class BadRun(Exception):
    pass


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def edge_names():
    names = ["inj_lead", "inj_trail"]
    for k in range(TAPS):
        names += [f"lead_{k}", f"trail_{k}"]
    return names + ["lead_again", "trail_again"]


def read_edges(text):
    """Edge times printed by the deck, one 'name = value' a line."""
    edges = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise BadRun(f"edge file line {number} is not 'name = value'")
        try:
            edges[name.strip()] = float(value)
        except ValueError as error:
            raise BadRun(f"edge file line {number} has no number for {name.strip()}") from error
    missing = [name for name in edge_names() if name not in edges]
    if missing:
        raise BadRun(f"edge file lacks {', '.join(missing[:4])}")
    return edges


def read_table(text, wanted):
    """Columns of a wrdata file written with one time scale and names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BadRun("empty waveform file")
    names = lines[0]
    missing = [name for name in ["time"] + wanted if name not in names]
    if missing:
        raise BadRun(f"waveform file lacks {', '.join(missing[:4])}")
    index = {name: names.index(name) for name in ["time"] + wanted}
    columns = {name: [] for name in index}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise BadRun(f"waveform line {number} has {len(row)} fields, expected {len(names)}")
        try:
            for name, i in index.items():
                columns[name].append(float(row[i]))
        except ValueError as error:
            raise BadRun(f"unreadable number on waveform line {number}") from error
    if len(columns["time"]) < 2:
        raise BadRun("waveform file holds fewer than two points")
    return columns


# ----------------------------------------------------------------------------
# Stage shrinks and replica offset
# ----------------------------------------------------------------------------

def stage_shrinks(edges):
    """Shrink of each stage in ps. Stage k > 0 takes the pulse from tap k-1
    to tap k in the first lap; stage 0 from tap 31 to tap 0 in the second."""
    for k in range(TAPS):
        if edges[f"trail_{k}"] <= edges[f"lead_{k}"]:
            raise BadRun(f"tap {k} falls before it rises")
        if k and edges[f"lead_{k}"] <= edges[f"lead_{k - 1}"]:
            raise BadRun(f"leading edge reaches tap {k} before tap {k - 1}")
    if edges["lead_again"] <= edges[f"lead_{TAPS - 1}"]:
        raise BadRun("second pass at tap 0 comes before the first at tap 31")
    if edges["trail_again"] <= edges["lead_again"]:
        raise BadRun("second pass at tap 0 falls before it rises")

    widths = [edges[f"trail_{k}"] - edges[f"lead_{k}"] for k in range(TAPS)]
    again = edges["trail_again"] - edges["lead_again"]
    shrinks = [widths[TAPS - 1] - again] + [widths[k - 1] - widths[k] for k in range(1, TAPS)]
    return [s * 1e12 for s in shrinks]


def shrink_figures(shrinks):
    lsb = statistics.mean(shrinks)
    if lsb <= 0:
        raise BadRun(f"mean shrink {lsb:.3g} ps is not positive, the pulse grows")
    return {
        "lsb_ps": lsb,
        "shrink_sigma_pct": statistics.stdev(shrinks) / lsb * 100,
        "shrink_min_ps": min(shrinks),
        "shrink_max_ps": max(shrinks),
    }


def offset_figures(edges, lsb):
    """Margin of the injected pulse over sixteen leading-edge ring stages."""
    injected = edges["inj_trail"] - edges["inj_lead"]
    if injected <= 0:
        raise BadRun("inj falls before it rises")
    sixteen = edges[f"lead_{HALF_LOOP}"] - edges["lead_0"]
    offset = (injected - sixteen) * 1e12
    return {
        "stage_ps": sixteen / HALF_LOOP * 1e12,
        "offset_ps": offset,
        "offset_lsb": offset / lsb,
    }


# ----------------------------------------------------------------------------
# Detector decisions
# ----------------------------------------------------------------------------

def zero_code(table, edges, level):
    """Stages that the trailing edge passes before the first flip-flop fires.
    clear sets every flip-flop (q high), and flip-flop j fires when its first
    clock, the trailing edge at tap j, finds the leading edge short of tap
    j+16, so q falls. Only flip-flop 0 is clocked twice in the run."""
    time = table["time"]
    for j in range(REAL_FLIP_FLOPS):
        falls = [t for t in crossings(time, table[f"v(q{j})"], level, False) if t > edges[f"trail_{j}"]]
        if falls and (j or falls[0] < edges["trail_again"]):
            return j
    raise BadRun(f"none of the first {REAL_FLIP_FLOPS} flip-flops fired")


# ----------------------------------------------------------------------------
# DFF1 sweep
# ----------------------------------------------------------------------------

def dff1_trials(table, level):
    """Data-to-clock offset in ps and outcome (1 where the data won) of every
    clock cycle, from which sense node fell first while the clock was high."""
    time = table["time"]
    clocks = [t for t in crossings(time, table["v(coarse0)"], level, True) if t > FIRST_CLOCK]
    clock_falls = crossings(time, table["v(coarse0)"], level, False)
    data = crossings(time, table["v(stop_c)"], level, True)
    fall_n = crossings(time, table["v(xhand.xdff1.outn)"], level, False)
    fall_p = crossings(time, table["v(xhand.xdff1.outp)"], level, False)
    if len(clocks) < 2 or not data:
        raise BadRun("DFF1 saw fewer than two clock cycles")
    period = (clocks[-1] - clocks[0]) / (len(clocks) - 1)

    trials, unresolved = [], 0
    for clock in clocks:
        end = next((t for t in clock_falls if t > clock), None)
        nearest = min(data, key=lambda t: abs(t - clock))
        if end is None or abs(nearest - clock) > period / 2:
            continue
        first_n = next((t for t in fall_n if clock < t < end), None)
        first_p = next((t for t in fall_p if clock < t < end), None)
        if first_n is None and first_p is None:
            unresolved += 1
            continue
        won = first_p is None or (first_n is not None and first_n < first_p)
        trials.append(((nearest - clock) * 1e12, 1 if won else 0))
    return trials, unresolved


def flip_point(trials):
    """Offset at which the outcome turns from data to no data, in ps."""
    won = [offset for offset, outcome in trials if outcome]
    lost = [offset for offset, outcome in trials if not outcome]
    if not won or not lost:
        raise BadRun("the DFF1 sweep does not reach both outcomes")
    if max(won) >= min(lost):
        raise BadRun(f"DFF1 outcomes overlap between {min(lost):.2f} and {max(won):.2f} ps")
    return (max(won) + min(lost)) / 2, min(lost) - max(won)


# ----------------------------------------------------------------------------
# Summary over seeds
# ----------------------------------------------------------------------------
# The worst seed is the greatest or the least value, or, for a figure that
# has no bad side, the one farthest from the mean.
RING_SUMMARY = {
    "lsb_ps":           None,
    "shrink_sigma_pct": max,
    "shrink_min_ps":    min,
    "shrink_max_ps":    max,
    "offset_ps":        min,
    "offset_lsb":       min,
    "zero_code":        min,
}
DFF1_SUMMARY = {
    "flip_ps":          None,
}
SUMMARY = {**RING_SUMMARY, **DFF1_SUMMARY}


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in SUMMARY:
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise BadRun(f"{name.strip()} has no number") from error
    group = RING_SUMMARY if any(name in figures for name in RING_SUMMARY) else DFF1_SUMMARY
    missing = [name for name in group if name not in figures]
    if missing:
        raise BadRun(f"no {', '.join(missing)}")
    return figures


def worst(name, values):
    pick = SUMMARY[name]
    if pick is not None:
        return pick(values)
    mean = statistics.mean(values)
    return max(values, key=lambda value: abs(value - mean))


def summarise(seeds):
    """Mean, sigma and worst of every figure over the seeds of one corner."""
    if len(seeds) < 2:
        raise BadRun(f"{len(seeds)} seeds, at least two are needed")
    rows = {}
    for name in SUMMARY:
        values = [figures[name] for figures in seeds if name in figures]
        if not values:
            continue
        if len(values) != len(seeds):
            raise BadRun(f"{name} is missing from {len(seeds) - len(values)} seeds")
        rows[name] = (statistics.mean(values), statistics.stdev(values), worst(name, values))
    return rows


def collect(folders):
    """Figures of every seed, by corner, from each run's post.log."""
    corners = {}
    for folder in folders:
        runs = sorted(Path(folder).glob("*_sample_*"))
        if not runs:
            raise BadRun(f"{folder} holds no sample runs")
        for run in runs:
            corner = run.name.rsplit("_sample_", 1)[0]
            try:
                figures = read_figures((run / "post.log").read_text())
            except (OSError, BadRun) as error:
                raise BadRun(f"{run}: {error}") from error
            corners.setdefault((corner, Path(folder).name), []).append(figures)
    return corners


def print_summary(folders):
    corners = collect(folders)
    print(f"{'corner':<9} {'figure':<18} {'seeds':>5} {'mean':>9} {'sigma':>9} {'worst':>9}")
    for (corner, _), seeds in corners.items():
        for name, (mean, sigma, bad) in summarise(seeds).items():
            print(f"{corner:<9} {name:<18} {len(seeds):>5} {mean:>9.4g} {sigma:>9.4g} {bad:>9.4g}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dff1", action="store_true")
    parser.add_argument("--dir")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--summary", nargs="+", metavar="RUNS")
    args = parser.parse_args(argv)

    if args.summary:
        try:
            print_summary(args.summary)
        except BadRun as error:
            print(f"mismatch.py: {error}", file=sys.stderr)
            return 1
        return 0

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "0") or 0)
    if vdd <= 0:
        print("mismatch.py: supply unknown (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2

    try:
        if args.dff1:
            table = read_table((folder / "mismatch_dff1.txt").read_text(), DFF1_NAMES)
            trials, unresolved = dff1_trials(table, vdd / 2)
            flip, bracket = flip_point(trials)
        else:
            edges = read_edges((folder / "mismatch_edges.txt").read_text())
            shrinks = stage_shrinks(edges)
            figures = shrink_figures(shrinks)
            figures.update(offset_figures(edges, figures["lsb_ps"]))
            table = read_table((folder / "mismatch_detect.txt").read_text(),
                               [f"v(q{j})" for j in range(REAL_FLIP_FLOPS)])
            figures["zero_code"] = zero_code(table, edges, vdd / 2)
    except (OSError, BadRun) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1

    if args.dff1:
        print(f"flip_ps = {flip:.4g}")
        print(f"flip_bracket_ps = {bracket:.3g}")
        print(f"dff1_cycles = {len(trials)}")
        if unresolved:
            print(f"note: DFF1 stayed unresolved while the clock was high {unresolved} times")
        return 0
    for k, shrink in enumerate(shrinks):
        print(f"shrink{k} = {shrink:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
