# ----------------------------------------------------------------------------
# codes.py            Code read-back, line fit and gain of a channel run
# ----------------------------------------------------------------------------
"""Reads the results that the sequencer's co-simulation wrapper logs and
prints the bench figures:

    python3 benches/codes.py line --inputs 0.3 2.7 9.1 17.4 [--log LOG]
    python3 benches/codes.py gain --f-inputs 0 0.25 1.5 --w-inputs 1 6 [--log LOG]

LOG defaults to $SIGNOFF_DIR/run.log.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

RESULT = re.compile(r"^result\b(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
FIELDS = ("time_ns", "mode", "code", "raw_coarse", "raw_fine", "overrange")


class BadRun(Exception):
    pass


@dataclass
class Result:
    time_ns: float
    mode: str
    code: int
    raw_coarse: int
    raw_fine: int
    overrange: int


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def read_results(text):
    results = []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        fields = dict(FIELD.findall(match[1]))
        if set(fields) != set(FIELDS):
            raise BadRun(f"garbled result line: {line.strip()!r}")
        try:
            results.append(Result(float(fields["time_ns"]), fields["mode"], int(fields["code"]),
                                  int(fields["raw_coarse"]), int(fields["raw_fine"]),
                                  int(fields["overrange"])))
        except ValueError as error:
            raise BadRun(f"garbled result line: {line.strip()!r}") from error
        if results[-1].mode not in ("F", "W"):
            raise BadRun(f"unknown mode in {line.strip()!r}")
    return results


def take(results, mode, count):
    """The first count results of a mode, none flagged."""
    chosen = [result for result in results if result.mode == mode][:count]
    if len(chosen) < count:
        raise BadRun(f"{len(chosen)} mode {mode} results logged, {count} expected")
    flagged = [result for result in chosen if result.overrange]
    if flagged:
        raise BadRun(f"mode {mode} result at {flagged[0].time_ns} ns is flagged overrange")
    return [result.code for result in chosen]


def log_path(given, parser):
    """The log named on the command line, else the run log of the signoff run."""
    if given:
        return Path(given)
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"], "run.log")
    parser.error("give the log, or run under signoff")


# ----------------------------------------------------------------------------
# Line fit
# ----------------------------------------------------------------------------

def fit_line(x, y):
    """Least-squares slope and intercept."""
    if len(x) != len(y) or len(x) < 2:
        raise BadRun("a line needs two or more points with one code each")
    n = len(x)
    mean_x = sum(x) / n
    mean_y = sum(y) / n
    sxx = sum((value - mean_x) ** 2 for value in x)
    if sxx == 0:
        raise BadRun("the inputs of a line fit must differ")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sxx
    return slope, mean_y - slope * mean_x


def line_error(x, y):
    """Largest distance of a code from the straight line fitted to all codes."""
    slope, intercept = fit_line(x, y)
    return max(abs(b - (slope * a + intercept)) for a, b in zip(x, y))


def gain_ratio(f_inputs, f_codes, w_inputs, w_codes):
    """Mode W code slope over mode F code slope."""
    f_slope, _ = fit_line(f_inputs, f_codes)
    w_slope, _ = fit_line(w_inputs, w_codes)
    if f_slope <= 0:
        raise BadRun(f"mode F codes do not rise with the input (slope {f_slope:.3g} per ns)")
    return w_slope / f_slope, f_slope, w_slope


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    line = commands.add_parser("line")
    line.add_argument("--inputs", type=float, nargs="+", required=True)
    line.add_argument("--log")
    gain = commands.add_parser("gain")
    gain.add_argument("--f-inputs", type=float, nargs="+", required=True)
    gain.add_argument("--w-inputs", type=float, nargs="+", required=True)
    gain.add_argument("--log")
    args = parser.parse_args(argv)
    path = log_path(args.log, parser)
    try:
        results = read_results(path.read_text())
        if args.command == "line":
            codes = take(results, "W", len(args.inputs))
            for index, code in enumerate(codes):
                print(f"code{index} = {code}")
            print(f"error_lsb = {line_error(args.inputs, codes):.3f}")
        else:
            f_codes = take(results, "F", len(args.f_inputs))
            w_codes = take(results, "W", len(args.w_inputs))
            ratio, f_slope, w_slope = gain_ratio(args.f_inputs, f_codes, args.w_inputs, w_codes)
            for index, code in enumerate(f_codes):
                print(f"f_code{index} = {code}")
            for index, code in enumerate(w_codes):
                print(f"w_code{index} = {code}")
            print(f"f_slope_per_ns = {f_slope:.2f}")
            print(f"w_slope_per_ns = {w_slope:.2f}")
            print(f"gain_ratio = {ratio:.4f}")
    except (OSError, BadRun) as error:
        print(f"codes.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
