# ----------------------------------------------------------------------------
# cases.py            Judges the logged results of the cases bench
# ----------------------------------------------------------------------------
"""Each expectation is KIND:MODE:FROM:TO (ns). KIND is good (one unflagged
result of that mode in the window) or flagged (one overrange result). Any
other result inside a window fails it.

    python3 benches/cases.py flagged:F:140:200 good:F:200:250 ... [--log LOG]
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes import BadRun, log_path, read_results  # noqa: E402


def parse_expectation(text):
    try:
        kind, mode, start, end = text.split(":")
        start, end = float(start), float(end)
    except ValueError as error:
        raise BadRun(f"expectation {text!r} is not KIND:MODE:FROM:TO") from error
    if kind not in ("good", "flagged") or mode not in ("F", "W") or end <= start:
        raise BadRun(f"expectation {text!r} is not KIND:MODE:FROM:TO")
    return kind, mode, start, end


def judge(results, expectations):
    """Names of the expectations that were not met."""
    missed = []
    for text in expectations:
        kind, mode, start, end = parse_expectation(text)
        inside = [result for result in results if start <= result.time_ns < end]
        wanted = bool(kind == "flagged")
        if len(inside) != 1 or inside[0].mode != mode or bool(inside[0].overrange) != wanted:
            missed.append(text)
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("expectations", nargs="+")
    parser.add_argument("--log")
    args = parser.parse_args(argv)
    path = log_path(args.log, parser)
    try:
        results = read_results(path.read_text())
        missed = judge(results, args.expectations)
    except (OSError, BadRun) as error:
        print(f"cases.py: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"# result at {result.time_ns:.1f} ns: mode {result.mode} code {result.code}"
              f"{' overrange' if result.overrange else ''}")
    for text in missed:
        print(f"# missed {text}")
    print(f"cases_missed = {len(missed)}")
    print(f"cases_met = {len(args.expectations) - len(missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
