# ----------------------------------------------------------------------------
# test_keeper_fault.py: planted keeper bugs caught by the build
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import CASES, ahead

ROOT   = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
BUILD  = """
from pathlib import Path
from tethra import build
built = build.build(["th22"], "tiny", lib_root=Path("lib"), verilog_root=Path("verilog"),
                    build_root=Path("build"), config_root=Path("cases"), workers=1)
result = built.results["tiny"]["th22"]
print("WRITTEN" if result.written else f"FAILURE {result.failure}")
"""


def planted_copy(tmp_path, patch):
    """Copy of the package, templates, cells and configurations with the patch applied."""
    copy = tmp_path / "copy"
    for folder in ("tethra", "templates", "cells", "configs"):
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copytree(CASES / "configs", copy / "cases" / "configs")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


def build_in(copy):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-c", BUILD], cwd=copy, env=environment,
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout.strip().splitlines()[-1]


def test_patch_says_it_is_a_deliberate_test_bug():
    for patch in FAULTS.glob("*.patch"):
        assert patch.read_text().lower().startswith("deliberate test bug"), patch.name


@ahead()
def keeper_not_restored(root):
    copy = planted_copy(root, "keeper_not_restored.patch")
    return copy, build_in(copy)


def test_probe_width_left_in_place_stops_the_table_points(keeper_not_restored):
    copy, line = keeper_not_restored
    assert "send(*restore(" not in (copy / "tethra" / "keeper.py").read_text()
    assert line.startswith("FAILURE"), line
    assert "point/A.rise" in line and "echo w_xkn=" in line and "differs from the requested" in line
