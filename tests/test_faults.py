# Planted faults

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def mim_spacing_markers(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    mim = kdb.Region(top.begin_shapes_rec(layout.layer(36, 0)))
    return mim.space_check(600).count()


def build_copy(folder, patch=None):
    shutil.copytree(ROOT / "abode", folder / "abode", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "design", folder / "design")
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=folder, check=True)
    subprocess.run([sys.executable, "-m", "abode.cli", "layout", "dca", "--out", "gds"], cwd=folder, check=True)
    return folder / "gds" / "dca_cell_u16.gds"


def test_every_patch_says_it_is_deliberate():
    for patch in FAULTS.glob("*.patch"):
        print(f"reading {patch.name}")
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


def test_cmim_spacing_breaks_the_unit_spacing(tmp_path):
    print("building a clean copy and a planted copy")
    clean = build_copy(tmp_path / "clean")
    planted = build_copy(tmp_path / "planted", FAULTS / "cmim_spacing.patch")
    assert mim_spacing_markers(clean) == 0
    assert mim_spacing_markers(planted) > 0
