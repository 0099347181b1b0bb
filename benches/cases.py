# ----------------------------------------------------------------------------
# cases.py            Judges the logged results of the cases bench
# ----------------------------------------------------------------------------
"""Each expectation is KIND:MODE:START, with START the conversion's start
edge in ns. KIND is good (an unflagged result of that mode) or flagged (an
overrange result). Conversions run one at a time, so the results answer the
expected starts in order. A result before its own start, of the wrong mode
or flag, a start without a result and a result left over are each missed.
With --k-spread, every K logged by a calibration must lie within that many
codes of the others, since all calibrations of one run see one corner.

    python3 benches/cases.py flagged:F:150 good:F:240 ... [--k-spread 2] [--log LOG]
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes import CALIBRATION, FIELD, BadRun, log_path, read_results  # noqa: E402


def parse_expectation(text):
    try:
        kind, mode, start = text.split(":")
        start = float(start)
    except ValueError as error:
        raise BadRun(f"expectation {text!r} is not KIND:MODE:START") from error
    if kind not in ("good", "flagged") or mode not in ("F", "W"):
        raise BadRun(f"expectation {text!r} is not KIND:MODE:START")
    return kind, mode, start


def judge(results, expectations):
    """The expectations that were not met, and any result left over."""
    parsed = sorted(((parse_expectation(text), text) for text in expectations),
                    key=lambda item: item[0][2])
    results = sorted(results, key=lambda result: result.time_ns)
    missed = []
    for index, ((kind, mode, start), text) in enumerate(parsed):
        if index >= len(results):
            missed.append(text)
            continue
        result = results[index]
        if (result.time_ns <= start or result.mode != mode
                or bool(result.overrange) != (kind == "flagged")):
            missed.append(text)
    for result in results[len(parsed):]:
        missed.append(f"result at {result.time_ns} ns")
    return missed


def calibrated_k(text):
    """Every K that the run's calibrations logged, in order."""
    values = []
    for line in text.splitlines():
        found = CALIBRATION.match(line.strip())
        if not found:
            continue
        try:
            values.append(int(dict(FIELD.findall(found[1]))["k"]))
        except (KeyError, ValueError) as error:
            raise BadRun(f"garbled calibration line: {line.strip()!r}") from error
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("expectations", nargs="+")
    parser.add_argument("--k-spread", type=int)
    parser.add_argument("--log")
    args = parser.parse_args(argv)
    path = log_path(args.log, parser)
    try:
        text = path.read_text()
        results = read_results(text)
        missed = judge(results, args.expectations)
        k_values = calibrated_k(text) if args.k_spread is not None else []
        if args.k_spread is not None and len(k_values) < 2:
            raise BadRun(f"{len(k_values)} calibrations logged, two or more needed for --k-spread")
    except (OSError, BadRun) as error:
        print(f"cases.py: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"# result at {result.time_ns:.1f} ns: mode {result.mode} code {result.code}"
              f"{' overrange' if result.overrange else ''}")
    for text in args.expectations:
        print(f"# {'missed' if text in missed else 'met'} {text}")
    for text in missed:
        if text not in args.expectations:
            print(f"# missed {text}")
    total = len(args.expectations)
    if k_values:
        spread = max(k_values) - min(k_values)
        good = spread <= args.k_spread
        print(f"# {'met' if good else 'missed'} calibrations K {' '.join(map(str, k_values))}")
        print(f"k_spread = {spread}")
        total += 1
        if not good:
            missed.append("k-spread")
    print(f"cases_missed = {len(missed)}")
    print(f"cases_met = {total - sum(1 for text in missed if not text.startswith('result at'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
