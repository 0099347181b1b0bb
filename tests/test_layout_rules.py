# ----------------------------------------------------------------------------
# test_layout_rules.py  Planted faults of the rules outside the kit deck
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def check(tree, gds):
    return subprocess.run([sys.executable, "layout/rules.py", gds, "--report", "rules/ps_ring.lyrdb"],
                          cwd=tree, capture_output=True, text=True)


@pytest.mark.parametrize("patch, rule, count", [("layout_npc.patch", "licon.15", 32),
                                                ("layout_psdm.patch", "psd.5a", 6)])
def test_planted_fault_fails(tmp_path, patch, rule, count):
    for folder in ("layout", "spice"):
        shutil.copytree(ROOT / folder, tmp_path / folder)

    # a repository of its own, so that git apply patches this copy
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "layout/ps_ring.py", "--out", "gds"], cwd=tmp_path, check=True)

    run = check(tmp_path, "gds/ps_ring.gds")
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{rule:10s} {count} markers" in run.stdout


def test_missing_layout_fails(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    run = check(tmp_path, "gds/ps_ring.gds")
    assert run.returncode != 0
    assert "no gds/ps_ring.gds" in run.stderr
