#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py           Runs the sizing decks and writes CSV tables
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from corners import ALL, fill_tokens

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "tables"

CORNERS = {name: ALL[name] for name in ("tt", "ss_hot", "ff_cold")}

LENGTHS = ("015", "025", "050")
GM_ID_POINTS = (5.0, 10.0, 15.0, 20.0)
MEASURE = re.compile(r"^(rise|fall)_(\d{3})_(\d{3})_(\d{3})_(\d)\s*=\s*(\S+)")


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def prepare(deck, corner, folder):
    text = fill_tokens((DECKS / deck).read_text(), ALL[corner])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)


def run_deck(deck, folder):
    ngspice = os.environ.get("NGSPICE", "ngspice")
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run([ngspice, "-b", deck], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder / deck}, see {log}")
    return log


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def read_sweep(path, device):
    rows = []
    with open(path) as handle:
        names = handle.readline().split()
        for line in handle:
            values = dict(zip(names, map(float, line.split())))
            for length in LENGTHS:
                rows.append({
                    "device": device,
                    "length_um": int(length) / 100,
                    "vgs_v": round(values["v-sweep"], 4),
                    "gm_id_per_v": values[f"gmid_{length}"],
                    "id_w_ua_per_um": values[f"idw_{length}"],
                    "ft_ghz": values[f"ft_{length}"],
                })
    return rows


def read_delays(log, corner):
    delays = {}
    for line in open(log):
        match = MEASURE.match(line.strip())
        if match:
            edge, wn, wp, length, fanout, value = match.groups()
            key = (int(wn) / 100, int(wp) / 100, int(length) / 100, int(fanout))
            delays.setdefault(key, {})[edge] = float(value) * 1e12
    rows = []
    for (wn, wp, length, fanout), edges in sorted(delays.items()):
        if set(edges) != {"rise", "fall"}:
            raise RuntimeError(f"missing delay for {wn} {wp} {length} {fanout} at {corner}")
        rows.append({
            "corner": corner, "wn_um": wn, "wp_um": wp, "l_um": length,
            "fanout": fanout, "rise_ps": round(edges["rise"], 2),
            "fall_ps": round(edges["fall"], 2),
        })
    if not rows:
        raise RuntimeError(f"no delays measured at {corner}, see {log}")
    return rows


def at_gm_id(rows, target):
    # Walk down from full gate drive, where gm/ID rises monotonically,
    # and interpolate at the first point that reaches the target.
    ordered = sorted(rows, key=lambda row: -row["vgs_v"])
    for upper, lower in zip(ordered, ordered[1:]):
        if lower["gm_id_per_v"] < upper["gm_id_per_v"]:
            return None
        if upper["gm_id_per_v"] <= target <= lower["gm_id_per_v"]:
            span = lower["gm_id_per_v"] - upper["gm_id_per_v"]
            weight = (target - upper["gm_id_per_v"]) / span if span else 0.0
            return {key: upper[key] + weight * (lower[key] - upper[key])
                    for key in ("vgs_v", "id_w_ua_per_um", "ft_ghz")}
    return None


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Runs the sizing decks and writes CSV tables.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    args = parser.parse_args()

    jobs = []
    for corner in args.corners:
        folder = args.out / "run" / corner
        for deck in ("mos_sweep.sp", "inv_delay.sp"):
            prepare(deck, corner, folder)
            jobs.append((deck, folder))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        logs = list(pool.map(lambda job: run_deck(*job), jobs))

    mos_rows = {}
    delay_rows = []
    for (deck, folder), log in zip(jobs, logs):
        corner = folder.name
        if deck == "mos_sweep.sp":
            mos_rows[corner] = (read_sweep(folder / "nfet.txt", "nfet")
                                + read_sweep(folder / "pfet.txt", "pfet"))
            write_csv(args.out / f"mos_{corner}.csv", mos_rows[corner])
        else:
            delay_rows += read_delays(log, corner)
    write_csv(args.out / "inverter_delay.csv", delay_rows)

    # compact tables
    print("gm/ID table at |VDS| = 0.9 V, W = 1 um (|VGS| V, ID/W uA/um, ft GHz)")
    print(f"{'corner':8} {'device':6} {'L um':>5} {'ID/W 1.8':>9} {'ft max':>7} " + " ".join(
        f"{'gm/ID=' + format(point, 'g'):>21}" for point in GM_ID_POINTS))
    for corner in args.corners:
        for device in ("nfet", "pfet"):
            for length in LENGTHS:
                rows = [row for row in mos_rows[corner] if row["device"] == device
                        and row["length_um"] == int(length) / 100]
                full = max(rows, key=lambda row: row["vgs_v"])
                ft_max = max(row["ft_ghz"] for row in rows)
                cells = []
                for point in GM_ID_POINTS:
                    found = at_gm_id(rows, point)
                    cells.append(f"{'-':>21}" if found is None else
                                 f"{found['vgs_v']:6.3f} {found['id_w_ua_per_um']:7.3g} "
                                 f"{found['ft_ghz']:6.3g}")
                print(f"{corner:8} {device:6} {int(length) / 100:5.2f} "
                      f"{full['id_w_ua_per_um']:9.1f} {ft_max:7.1f} " + " ".join(cells))

    print()
    print("Inverter delay, ps (rise / fall)")
    print(f"{'corner':8} {'Wn':>5} {'Wp':>5} {'L':>5} {'FO1 rise':>9} {'FO1 fall':>9} "
          f"{'FO4 rise':>9} {'FO4 fall':>9}")
    table = {(row["corner"], row["wn_um"], row["wp_um"], row["l_um"], row["fanout"]): row
             for row in delay_rows}
    for corner in args.corners:
        sizes = sorted({key[1:4] for key in table if key[0] == corner},
                       key=lambda size: (size[2], size[0], size[1]))
        for wn, wp, length in sizes:
            fo1 = table[(corner, wn, wp, length, 1)]
            fo4 = table[(corner, wn, wp, length, 4)]
            print(f"{corner:8} {wn:5.2f} {wp:5.2f} {length:5.2f} "
                  f"{fo1['rise_ps']:9.1f} {fo1['fall_ps']:9.1f} "
                  f"{fo4['rise_ps']:9.1f} {fo4['fall_ps']:9.1f}")
    print(f"\nCSV files written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
