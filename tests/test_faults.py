# Planted faults

import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def test_every_patch_says_it_is_deliberate():
    patches = sorted(FAULTS.glob("*.patch"))
    assert patches, f"no patches in {FAULTS}"
    for patch in patches:
        print(f"reading {patch.name}")
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


def test_every_patch_applies_to_the_project():
    for patch in sorted(FAULTS.glob("*.patch")):
        print(f"patch -p1 --dry-run < {patch.name}")
        done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                              capture_output=True, text=True)
        print(done.stdout + done.stderr)
        assert done.returncode == 0 and "FAILED" not in done.stdout


def test_every_fault_entry_names_a_patch_that_exists():
    faults = [fault for name in ("dca.toml", "cells.toml")
              for fault in tomllib.loads((ROOT / "signoff" / name).read_text())["fault"]]
    names = [fault["name"] for fault in faults]
    assert len(names) == len(set(names))
    for fault in faults:
        print(fault["name"], fault["patch"])
        assert (ROOT / fault["patch"]).is_file()
