#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stage_table.py      Bare ring stage delays and LSB at each corner
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from corners import CORNERS, CROSSINGS
from tables import ROOT, prepare, run_deck

FIGURES = ("n_lead_ps", "p_lead_ps", "p_trail_ps", "n_trail_ps", "stage_ps",
           "nfet_ps", "pfet_ps", "lsb_ps")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)")


def read_figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match and match[1] in FIGURES:
            found[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"{log} lacks {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Runs the bare stage chain at each corner.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    parser.add_argument("--crossings", action="store_true",
                        help="the crossings of the ranges instead of the four corners")
    args = parser.parse_args()

    corners = CROSSINGS if args.crossings else CORNERS
    folders = [args.out / "stage" / corner for corner in corners]
    for corner, folder in zip(corners, folders):
        prepare("stage_chain.sp", corner, folder)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        logs = list(pool.map(lambda folder: run_deck("stage_chain.sp", folder), folders))

    rows = {corner: read_figures(log) for corner, log in zip(corners, logs)}
    print("Bare ring stage, ps (half delays averaged over stages 5 to 8)")
    print(f"{'corner':12} " + " ".join(f"{name[:-3]:>8}" for name in FIGURES) + f" {'R':>6}")
    for corner, row in rows.items():
        print(f"{corner:12} " + " ".join(f"{row[name]:8.2f}" for name in FIGURES)
              + f" {row['stage_ps'] / row['lsb_ps']:6.1f}")
    lsbs = [row["lsb_ps"] for row in rows.values()]
    print(f"LSB spread {max(lsbs) / min(lsbs):.2f}:1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
