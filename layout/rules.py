# ----------------------------------------------------------------------------
# rules.py            Kit rules outside the kit deck, on a GDS
# ----------------------------------------------------------------------------

import argparse
import pathlib
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

DECK = pathlib.Path(__file__).resolve().parent / "rules.drc"
RULES = ("psd.5a", "licon.15")


def markers(report):
    """Marker count of each rule in a KLayout report database."""
    root = ElementTree.parse(report).getroot()
    counts = {category.findtext("name").strip("'"): 0 for category in root.iter("category")
              if category.find("name") is not None}
    for item in root.iter("item"):
        name = item.findtext("category").strip("'")
        if name not in counts:
            raise ValueError(f"marker of unknown rule {name}")
        counts[name] += 1
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--top", default="ps_ring")
    parser.add_argument("--report", default="build/rules/ps_ring.lyrdb")
    arguments = parser.parse_args()

    report = pathlib.Path(arguments.report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    if not pathlib.Path(arguments.gds).is_file():
        sys.exit(f"rules.py: no {arguments.gds}")
    run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={pathlib.Path(arguments.gds).resolve()}",
                          "-rd", f"top_cell={arguments.top}", "-rd", f"report={report}"],
                         capture_output=True, text=True)
    if run.returncode != 0 or not report.is_file():
        sys.exit(f"rules.py: KLayout failed ({run.returncode})\n{run.stdout}{run.stderr}")

    try:
        counts = markers(report)
    except (ElementTree.ParseError, ValueError) as error:
        sys.exit(f"rules.py: {report} unread ({error})")
    failed = False
    for rule in RULES:
        if rule not in counts:
            print(f"{rule:10s} not run")
            failed = True
        else:
            print(f"{rule:10s} {counts[rule]} markers")
            failed |= counts[rule] > 0
    print(f"{arguments.top}: {'FAIL' if failed else 'PASS'} (report {report})")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
