# ----------------------------------------------------------------------------
# codes.py            Code read-back, line fit and gain of a channel run
# ----------------------------------------------------------------------------
"""Reads the results that the sequencer's co-simulation wrapper logs and
prints the bench figures:

    python3 benches/codes.py line --inputs 0.3 2.7 9.1 17.4 --starts 150 200 255 320 [--log LOG]
    python3 benches/codes.py gain --f-inputs 0 0.25 1.5 --f-starts 180 230 280
                                  --w-inputs 1 6 --w-starts 520 570 [--log LOG]
    python3 benches/codes.py list --starts F:200 W:400 [--log LOG]
    python3 benches/codes.py sweep --inputs 3 3.075 ... --starts 200 265 ... [--log LOG]
    python3 benches/codes.py show --inputs 1.5 17.4 --starts 200 250 [--log LOG]

Starts are the deck's start edges in ns. The results answer the starts in
order, and a result left over, a start left without one, a result before its
own start or of another mode fails the run.

LOG defaults to $SIGNOFF_DIR/run.log.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

RESULT = re.compile(r"^result\b(.*)$")
CALIBRATION = re.compile(r"^calibration\b(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
FIELDS = ("time_ns", "mode", "code", "raw_coarse", "raw_fine", "overrange")
OFFSET_CODES = 64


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


@dataclass
class Input:
    start_ns: float
    mode: str


def match(results, inputs):
    """The code of each input, from the result that answers its start."""
    return [result.code for result in matched(results, inputs)]


def matched(results, inputs):
    """The result that answers each input's start.

    Conversions run one at a time, so the k-th result answers the k-th start.
    Each result must come after its own start and carry its mode, and no
    result may be left over.
    """
    order = sorted(range(len(inputs)), key=lambda index: inputs[index].start_ns)
    results = sorted(results, key=lambda result: result.time_ns)
    if len(results) > len(inputs):
        raise BadRun(f"result at {results[len(inputs)].time_ns} ns matches no input "
                     f"({len(results)} results for {len(inputs)} starts)")
    if len(results) < len(inputs):
        missing = inputs[order[len(results)]].start_ns
        raise BadRun(f"no result for the start at {missing} ns "
                     f"({len(results)} results for {len(inputs)} starts)")
    answers = [None] * len(inputs)
    for result, index in zip(results, order):
        owner = inputs[index]
        if result.time_ns <= owner.start_ns:
            raise BadRun(f"result at {result.time_ns} ns comes before its start at "
                         f"{owner.start_ns} ns")
        if result.mode != owner.mode:
            raise BadRun(f"mode {result.mode} result at {result.time_ns} ns answers the "
                         f"mode {owner.mode} start at {owner.start_ns} ns")
        if result.overrange:
            raise BadRun(f"result at {result.time_ns} ns is flagged overrange")
        answers[index] = result
    return answers


def read_calibration(text, before_ns):
    """K and the guard of the last calibration logged before a time."""
    found = None
    for line in text.splitlines():
        match_line = CALIBRATION.match(line.strip())
        if not match_line:
            continue
        fields = dict(FIELD.findall(match_line[1]))
        try:
            time_ns, k, guard = float(fields["time_ns"]), int(fields["k"]), int(fields["guard"])
        except (KeyError, ValueError) as error:
            raise BadRun(f"garbled calibration line: {line.strip()!r}") from error
        if time_ns < before_ns:
            found = (k, guard)
    if found is None:
        raise BadRun(f"no calibration logged before {before_ns} ns")
    if found[0] <= 0:
        raise BadRun(f"calibration gave K = {found[0]}")
    return found


def parse_start(text):
    """MODE:START, as in F:200."""
    try:
        mode, start = text.split(":")
        start = float(start)
    except ValueError as error:
        raise BadRun(f"start {text!r} is not MODE:START") from error
    if mode not in ("F", "W"):
        raise BadRun(f"start {text!r} is not MODE:START")
    return Input(start, mode)


def inputs_of(mode, starts, count):
    if len(starts) != count:
        raise BadRun(f"{len(starts)} mode {mode} starts given for {count} inputs")
    return [Input(start, mode) for start in starts]


def log_path(given, parser):
    """The log named on the command line, else the run log of the signoff run."""
    if given:
        return Path(given)
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"], "run.log")
    parser.error("give the log, or run under signoff")


def read_period(text):
    """The coarse period in ps that the deck measured."""
    found = [line for line in text.splitlines() if line.strip().startswith("coarse_period_ps")]
    if len(found) != 1:
        raise BadRun(f"{len(found)} coarse_period_ps lines in the log, one expected")
    try:
        period = float(found[0].split("=", 1)[1].split()[0])
    except (IndexError, ValueError) as error:
        raise BadRun(f"garbled period line: {found[0].strip()!r}") from error
    if not 100 < period < 5000:
        raise BadRun(f"coarse period of {period} ps")
    return period


def code_time_ps(code, lsb_ps):
    """Time of a mode W code, the offset of 64 codes taken off."""
    return (code - OFFSET_CODES) * lsb_ps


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
# Stop sweep
# ----------------------------------------------------------------------------

def sweep_figures(codes, coarse, k):
    """Steps of codes taken at stops that rise in equal steps, in LSB.

    A boundary step is one across which the coarse count changes. Its
    excess over the mean of the other steps is K less the fine codes that
    the coarse period really spans.
    """
    if len(codes) != len(coarse) or len(codes) < 11:
        raise BadRun(f"a sweep needs eleven or more codes, {len(codes)} given")
    steps = [b - a for a, b in zip(codes, codes[1:])]
    mean = sum(steps) / len(steps)
    boundaries = [index for index in range(len(steps)) if coarse[index + 1] != coarse[index]]
    if not boundaries:
        raise BadRun("the sweep crossed no coarse boundary")
    inner = [step for index, step in enumerate(steps) if index not in boundaries]
    if not inner:
        raise BadRun("every step of the sweep crosses a coarse boundary")
    inner_mean = sum(inner) / len(inner)
    errors = [steps[index] - inner_mean for index in boundaries]
    return {
        "step_mean_lsb": mean,
        "step_min_lsb": min(steps),
        "step_max_lsb": max(steps),
        "step_worst_lsb": max(abs(step - mean) for step in steps),
        "boundary_error_lsb": max(errors, key=abs),
        "boundary_period_lsb": k - max(errors, key=abs),
        "span_periods": (codes[-1] - codes[0]) / k,
        "step_periods": mean / k,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    line = commands.add_parser("line")
    line.add_argument("--inputs", type=float, nargs="+", required=True)
    line.add_argument("--starts", type=float, nargs="+", required=True)
    line.add_argument("--log")
    gain = commands.add_parser("gain")
    gain.add_argument("--f-inputs", type=float, nargs="+", required=True)
    gain.add_argument("--f-starts", type=float, nargs="+", required=True)
    gain.add_argument("--w-inputs", type=float, nargs="+", required=True)
    gain.add_argument("--w-starts", type=float, nargs="+", required=True)
    gain.add_argument("--log")
    sweep = commands.add_parser("sweep")
    sweep.add_argument("--inputs", type=float, nargs="+", required=True)
    sweep.add_argument("--starts", type=float, nargs="+", required=True)
    sweep.add_argument("--log")
    show = commands.add_parser("show")
    show.add_argument("--inputs", type=float, nargs="+", required=True)
    show.add_argument("--starts", type=float, nargs="+", required=True)
    show.add_argument("--log")
    listing = commands.add_parser("list")
    listing.add_argument("--starts", nargs="+", required=True)
    listing.add_argument("--log")
    args = parser.parse_args(argv)
    path = log_path(args.log, parser)
    try:
        results = read_results(path.read_text())
        if args.command == "list":
            inputs = [parse_start(text) for text in args.starts]
            counts = {"F": 0, "W": 0}
            for item, code in zip(inputs, match(results, inputs)):
                print(f"{item.mode.lower()}_code{counts[item.mode]} = {code}")
                counts[item.mode] += 1
        elif args.command == "show":
            text = path.read_text()
            answers = matched(results, inputs_of("W", args.starts, len(args.inputs)))
            k, guard = read_calibration(text, min(args.starts))
            period = read_period(text)
            lsb = period / k
            print(f"# calibration: K = {k} codes a coarse period of {period:.1f} ps, "
                  f"{lsb:.2f} ps a code, guard {guard} codes")
            for index, (value, answer) in enumerate(zip(args.inputs, answers)):
                print(f"# conversion {index + 1}: mode {answer.mode}, input {value:.3f} ns, "
                      f"code {answer.code} (coarse {answer.raw_coarse}, fine {answer.raw_fine}), "
                      f"{code_time_ps(answer.code, lsb):.0f} ps")
                print(f"w_code{index} = {answer.code}")
                print(f"w_time{index}_ps = {code_time_ps(answer.code, lsb):.1f}")
            print(f"k = {k}")
            print(f"lsb_ps = {lsb:.3f}")
        elif args.command == "sweep":
            text = path.read_text()
            inputs = inputs_of("W", args.starts, len(args.inputs))
            answers = matched(read_results(text), inputs)
            k, guard = read_calibration(text, min(args.starts))
            codes = [answer.code for answer in answers]
            figures = sweep_figures(codes, [answer.raw_coarse for answer in answers], k)
            for index, answer in enumerate(answers):
                print(f"code{index} = {answer.code}")
                print(f"coarse{index} = {answer.raw_coarse}")
                print(f"fine{index} = {answer.raw_fine}")
            print(f"k = {k}")
            print(f"guard = {guard}")
            for name, value in figures.items():
                print(f"{name} = {value:.4g}")
        elif args.command == "line":
            codes = match(results, inputs_of("W", args.starts, len(args.inputs)))
            for index, code in enumerate(codes):
                print(f"code{index} = {code}")
            print(f"error_lsb = {line_error(args.inputs, codes):.3f}")
        else:
            f_inputs = inputs_of("F", args.f_starts, len(args.f_inputs))
            w_inputs = inputs_of("W", args.w_starts, len(args.w_inputs))
            codes = match(results, f_inputs + w_inputs)
            f_codes = codes[:len(f_inputs)]
            w_codes = codes[len(f_inputs):]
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
