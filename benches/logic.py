#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py            Builds and runs the sequencer testbench and reset test
# ----------------------------------------------------------------------------
"""Builds both Icarus tops through make (logic-build, into build/rtl/), runs
each with vvp and prints their figures:

    python3 benches/logic.py

Each log is kept beside its build. The run fails when a build or a
simulation fails, when a figure line is missing, repeated or not an integer,
when a log lacks its closing line (a simulation that ended early) or when
the testbench ran no checks.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"

# top, its figures, its closing line
RUNS = (
    ("logic_bench", ("checks", "failures"), "logic_bench finished"),
    ("logic_reset", ("unknown_outputs",), "logic_reset finished"),
)
PRINTED = ("failures", "unknown_outputs")


class BadRun(Exception):
    pass


def read_figures(text, names, closing):
    """The integer figures of a log, which must hold its closing line."""
    lines = [line.strip() for line in text.splitlines()]
    if not any(line.startswith(closing) for line in lines):
        raise BadRun(f"no line '{closing}', the simulation ended early")
    figures = {}
    for name in names:
        pattern = re.compile(rf"^{name}\s*=\s*(.*)$")
        values = [match[1] for match in map(pattern.match, lines) if match]
        if len(values) != 1:
            raise BadRun(f"{len(values)} lines '{name} = ...', one expected")
        if not re.fullmatch(r"\d+", values[0]):
            raise BadRun(f"'{name} = {values[0]}' is not a count")
        figures[name] = int(values[0])
    return figures


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, check=False)
    log.write_text(result.stdout)
    return result.returncode, result.stdout


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    make = os.environ.get("MAKE", "make")
    vvp = os.environ.get("VVP", "vvp")
    status, output = run([make, "--no-print-directory", "logic-build"], BUILD / "logic_build.log")
    if status != 0:
        print(output, end="", file=sys.stderr)
        print(f"error: make logic-build exited with {status}", file=sys.stderr)
        return 1

    figures = {}
    for top, names, closing in RUNS:
        log = BUILD / f"{top}.log"
        status, output = run([vvp, "-n", str(BUILD / f"{top}.vvp")], log)
        try:
            if status != 0:
                raise BadRun(f"vvp exited with {status}")
            figures.update(read_figures(output, names, closing))
        except BadRun as error:
            print(f"error: {top}: {error} (log {log})", file=sys.stderr)
            return 1

    if figures["checks"] == 0:
        print("error: logic_bench ran no checks", file=sys.stderr)
        return 1

    for name in PRINTED:
        print(f"{name} = {figures[name]}")
    print(f"logic_bench ran {figures['checks']} checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
