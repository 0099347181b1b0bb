#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# block_crossings.py  Block benches at the corners and crossings
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from corners import ALL, CORNERS, CROSSINGS, PASSIVE_CROSSINGS, header

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "blocks"

# divider clock rates and saff clock delays of the benches
RATES_GHZ = {"1g0": 1.0, "1g5": 1.5, "2g0": 2.0, "2g5": 2.5, "3g0": 3.0,
             "4g0": 4.0, "5g0": 5.0, "6g0": 6.0, "8g0": 8.0}
DELAYS_PS = {"30ps": 30.0, "10ps": 10.0, "3ps": 3.0, "1ps": 1.0, "300fs": 0.3, "100fs": 0.1}

# figures that each bench prints, in table order
FIGURES = {
    "coarse_ring": ("period_ps", "first_edge_ps", "clock_gap_ps", "run_edges", "count_errors",
                    "run_fall_edges", "run_hold_swing_v", "resid_stop_edges",
                    "resid_hold_swing_v"),
    "saff": ("clk_q_ps", "clk_qb_ps", *(f"resolve_{name}_ps" for name in DELAYS_PS), "tau_ps"),
    "tspc_div2": tuple(f"errors_{name}" for name in RATES_GHZ),
    "clear_timer": ("clock_to_done_ps", "done_to_clear_ps", "clear_width_ps", "clear_edge_ps",
                    "rearm_ps", "stage_reset_ps", "stage_held_v", "saff_reset_ps", "reset_margin_ps",
                    "done_fall_ps", "abort_to_clear_ps", "abort_release_ps"),
    "pulse_former": ("start_to_lead_f_ps", "stop_to_trail_f_ps", "skew_f_ps", "start_to_busy_f_ps",
                     "run_f_max_v", "clear_to_lead_f_ps", "clear_to_trail_f_ps", "clear_to_busy_f_ps",
                     "start_to_run_w_ps", "start_to_busy_w_ps", "lead_early_w_v",
                     "stop_to_stop_c_w_ps", "stop_to_lead_w_ps", "resid_to_trail_w_ps",
                     "clear_to_run_w_ps", "clear_to_lead_w_ps", "clear_to_busy_w_ps",
                     "stray_stop_v", "early_stop_v", "same_stop_ps", "drain_stop_ps",
                     "drain_busy_v", "held_busy_v", "held_stop_v"),
    "injector": ("lead_to_inj_ps", "offset_ps", "stage_ps", "offset_stages", "gain_error_ps"),
}

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)$")
# Gmin stepping may fail on its own while the next method finds the
# operating point, so only the last method's failure counts.
FAILURE = re.compile(r"^\s*(error|fatal)\b|\berror:|no such vector|measure.*failed|"
                     r"source stepping failed|timestep too small|aborted|unable to open|"
                     r"undefined (parameter|variable)", re.I)
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

class BenchError(RuntimeError):
    pass


def read_figures(text, names):
    """The named figures of a bench log; any failure, gap or garbled line raises."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if FAILURE.search(stripped):
            raise BenchError(f"simulator reports: {stripped[:120]}")
        first = re.split(r"[\s=]", stripped, maxsplit=1)[0]
        if first not in names:
            continue
        match = PRINTED.match(re.sub(r"\s*=\s*", " = ", stripped, count=1))
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"unparsed line: {stripped[:120]}")
        if first in found:
            raise BenchError(f"{first} printed twice")
        found[first] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def prepare(block, corner, folder):
    """The block's deck with the corner's models after its title line and
    its includes made absolute, written into its own run folder."""
    source = BENCHES / f"{block}.sp"
    title, *body = source.read_text().splitlines()
    lines = [title, header(ALL[corner]).rstrip("\n")]
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {(source.parent / words[1]).resolve()}"
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / source.name).write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    return folder / source.name


def run_bench(block, corner, folder):
    """One ngspice run; returns its figures and CPU seconds, or raises."""
    deck = prepare(block, corner, folder)
    log = folder / f"{block}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as handle:
        process = subprocess.Popen([os.environ.get("NGSPICE", "ngspice"), "-b", deck.name],
                                   cwd=folder, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time while other runs go on
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {log}")
    return read_figures(log.read_text(), FIGURES[block]), seconds


# ----------------------------------------------------------------------------
# Derived figures
# ----------------------------------------------------------------------------

def highest_rate(figures):
    """Highest clock rate up to which every copy divided without error."""
    best = 0.0
    for name, ghz in sorted(RATES_GHZ.items(), key=lambda item: item[1]):
        if figures[f"errors_{name}"] != 0:
            break
        best = ghz
    return best


def unresolved_window(figures, after_ps):
    """Clock delay past the flip-flop's balance point below which q is still
    unresolved after_ps after the clock, and the local time constant.

    Resolution time is taken as linear in the log of that delay between the
    two measured delays that bracket after_ps."""
    points = sorted((figures[f"resolve_{name}_ps"], delay) for name, delay in DELAYS_PS.items())
    for (early, wide), (late, narrow) in zip(points, points[1:]):
        if early <= after_ps <= late and wide > narrow:
            tau = (late - early) / math.log(wide / narrow)
            return wide * math.exp(-(after_ps - early) / tau), tau
    raise BenchError(f"{after_ps:.0f} ps lies outside the measured resolution times "
                     f"{points[0][0]:.0f} to {points[-1][0]:.0f} ps")


def derive(block, figures, coarse):
    """Figures that need the coarse period of the same corner."""
    if coarse is None:
        raise BenchError("no coarse ring period at this corner")
    period = coarse["period_ps"]
    if block == "saff":
        # Both sides of the balance point leave a flip-flop unresolved, and a
        # stop lands anywhere in one coarse period. DFF2 has a quarter period
        # to resolve; DFF1 has the clock gap, and the pair both together.
        alone, tau = unresolved_window(figures, period / 4)
        late, _ = unresolved_window(figures, coarse["clock_gap_ps"])
        pair, _ = unresolved_window(figures, coarse["clock_gap_ps"] + period / 4)
        return {"quarter_tau_ps": tau,
                "dff2_alone_pct": 100 * 2 * alone / period,
                "dff1_late_pct": 100 * 2 * late / period,
                "pair_pct": 100 * 2 * pair / period}
    if block == "tspc_div2":
        rate = highest_rate(figures)
        return {"max_rate_ghz": rate, "rate_margin": rate * period / 1000}
    return {}


# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
# Coarse period at most 1.25 ns and a counter clock (four periods) of at
# most 0.38 GHz; a quarter period for DFF2 to resolve; dividers at twice the
# count rate; done to re-armed in 2.5 ns.

def misses(block, figures, corner, coarse):
    vdd = ALL[corner].supply
    found = []

    def check(ok, text):
        if not ok:
            found.append(text)

    if block == "coarse_ring":
        check(figures["period_ps"] <= 1250, f"period {figures['period_ps']:.0f} ps over 1250 ps")
        check(4 * figures["period_ps"] >= 1000 / 0.38,
              f"counter clock {1000 / (4 * figures['period_ps']):.3f} GHz over 0.38 GHz")
        check(figures["count_errors"] == 0, f"{figures['count_errors']:.0f} count bits wrong")
        check(figures["run_fall_edges"] <= 1, f"{figures['run_fall_edges']:.0f} edges after run fell")
        check(figures["resid_stop_edges"] <= 1, f"{figures['resid_stop_edges']:.0f} edges after resid_end")
        check(figures["run_hold_swing_v"] <= 0.05, "ring still moving after run fell")
        check(figures["resid_hold_swing_v"] <= 0.05, "ring still moving after resid_end")
    elif block == "saff":
        quarter = coarse["period_ps"] / 4
        check(figures["clk_q_ps"] <= quarter,
              f"clock to q {figures['clk_q_ps']:.0f} ps over a quarter period {quarter:.0f} ps")
    elif block == "tspc_div2":
        check(figures["rate_margin"] >= 2, f"divides up to {figures['max_rate_ghz']:g} GHz, "
              f"{figures['rate_margin']:.2f} times the count rate")
    elif block == "clear_timer":
        check(figures["rearm_ps"] <= 2500, f"re-armed {figures['rearm_ps']:.0f} ps after done, over 2500 ps")
        check(figures["reset_margin_ps"] > 0, "clear ends before every stage is reset")
        check(figures["stage_held_v"] <= 0.25,
              f"a stuck stage held at {figures['stage_held_v']:.2f} V, over 0.25 V")
        check(figures["done_fall_ps"] < figures["clear_width_ps"], "done still high when clear ends")
    elif block == "pulse_former":
        check(figures["run_f_max_v"] < vdd / 10, "run rises in mode F")
        check(figures["lead_early_w_v"] < vdd / 10, "lead rises before stop in mode W")
        check(figures["stray_stop_v"] < vdd / 10, "a stop with no start is taken")
        check(figures["early_stop_v"] < vdd / 10, "a stop 0.4 ns before its start is taken")
        check(figures["same_stop_ps"] < figures["stop_to_stop_c_w_ps"] + 10,
              "a stop with its start is late or lost")
        check(figures["drain_busy_v"] > vdd * 0.9, "a start under a low arm drops busy")
        check(figures["held_busy_v"] < vdd / 10 and figures["held_stop_v"] < vdd / 10,
              "a start or stop passes hold")
    return found


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

DERIVED = {"saff": ("quarter_tau_ps", "dff2_alone_pct", "dff1_late_pct", "pair_pct"),
           "tspc_div2": ("max_rate_ghz", "rate_margin")}


def print_table(block, rows):
    names = FIGURES[block] + DERIVED.get(block, ())
    if block == "tspc_div2":
        names = DERIVED[block]
    widths = [max(len(name), 9) for name in names]
    print(f"\n{block}")
    print(f"{'corner':16} " + " ".join(f"{name:>{width}}" for name, width in zip(names, widths)))
    for corner, row in rows.items():
        if "error" in row:
            print(f"{corner:16} FAILED: {row['error']}")
            continue
        cells = [f"{row['figures'][name]:>{width}.4g}" for name, width in zip(names, widths)]
        print(f"{corner:16} " + " ".join(cells))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

GROUPS = {"corners": CORNERS, "crossings": CROSSINGS, "passives": PASSIVE_CROSSINGS}


def main():
    parser = argparse.ArgumentParser(description="Runs the block benches at corners and crossings.")
    parser.add_argument("--blocks", nargs="+", default=list(FIGURES), choices=list(FIGURES))
    parser.add_argument("--points", nargs="+", default=list(GROUPS), choices=list(GROUPS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--read", nargs=2, metavar=("BLOCK", "LOG"),
                        help="print the figures of one bench log and run nothing")
    args = parser.parse_args()

    if args.read:
        block, log = args.read
        if block not in FIGURES:
            parser.error(f"unknown block {block}")
        try:
            figures = read_figures(Path(log).read_text(), FIGURES[block])
        except (OSError, BenchError) as error:
            print(f"{log}: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:g}")
        return 0

    corners = [corner for group in args.points for corner in GROUPS[group]]
    blocks = list(args.blocks)
    if any(block in DERIVED for block in blocks) and "coarse_ring" not in blocks:
        blocks.insert(0, "coarse_ring")
    jobs = [(block, corner) for block in blocks for corner in corners]

    def attempt(job):
        block, corner = job
        try:
            figures, seconds = run_bench(block, corner, args.out / block / corner)
            return {"figures": figures, "seconds": seconds}
        except BenchError as error:
            return {"error": str(error), "seconds": 0.0}

    started = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(attempt, jobs)))

    failed = []
    for (block, corner), result in results.items():
        if "error" in result:
            failed.append(f"{block} at {corner}: {result['error']}")
            continue
        coarse = results[("coarse_ring", corner)].get("figures")
        try:
            result["figures"].update(derive(block, result["figures"], coarse)
                                     if block in DERIVED else {})
        except BenchError as error:
            result["error"] = str(error)
            failed.append(f"{block} at {corner}: {error}")
            continue
        failed += [f"{block} at {corner}: {text}"
                   for text in misses(block, result["figures"], corner, coarse)]

    for block in blocks:
        print_table(block, {corner: results[(block, corner)] for corner in corners})
    cpu = sum(result["seconds"] for result in results.values())
    print(f"\n{len(jobs)} runs, {cpu:.0f} s of CPU, {time.time() - started:.0f} s elapsed on {args.jobs} cores")
    if failed:
        print("\nMissed or failed:")
        for text in failed:
            print(f"  {text}")
        return 1
    print("\nEvery block met its budgets at every corner run.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
