# Planted faults

import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def patches():
    found = sorted(FAULTS.glob("*.patch"))
    assert found, f"no patches in {FAULTS}"
    return found


def description(patch):
    """The lines before the first file of the diff."""
    lines = patch.read_text().splitlines()
    first = next((index for index, line in enumerate(lines) if line.startswith("--- ")), len(lines))
    return lines[:first]


def test_every_patch_says_it_is_deliberate():
    for patch in patches():
        lines = description(patch)
        print(f"{patch.name}: " + " ".join(lines))
        assert lines and lines[0].startswith("Deliberate test bug: "), patch.name
        assert lines[-1] == "" and all(line.strip() for line in lines[:-1]), f"{patch.name}: no blank line ends it"
        assert len(lines) > 2 and "must fail" in " ".join(lines), f"{patch.name}: does not say what must fail"


def test_every_patch_applies_to_the_project():
    for patch in patches():
        print(f"patch -p1 --dry-run < {patch.name}")
        done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                              capture_output=True, text=True)
        print(done.stdout + done.stderr)
        assert done.returncode == 0 and "FAILED" not in done.stdout


def test_every_patch_applies_to_a_clean_copy(tmp_path):
    for patch in patches():
        touched = [line[6:].split("\t")[0] for line in patch.read_text().splitlines() if line.startswith("--- a/")]
        copy = tmp_path / patch.stem
        copy.mkdir()
        print(f"{patch.name} on the committed {', '.join(touched)}")
        archive = subprocess.run(["git", "archive", "HEAD", "--", *touched], cwd=ROOT, capture_output=True)
        assert archive.returncode == 0, f"{patch.name} touches a file that is not committed: {archive.stderr.decode()}"
        subprocess.run(["tar", "-x", "-C", str(copy)], input=archive.stdout, check=True)
        clean = {name: (copy / name).read_bytes() for name in touched}

        # Plant it with no fuzz, so every context line matches, then take it out again
        for step, options in (("planted", []), ("taken out", ["-R"])):
            done = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "--no-backup-if-mismatch", *options,
                                   "-i", str(patch)], cwd=copy, capture_output=True, text=True)
            print(f"  {step}: {done.stdout.strip()} {done.stderr.strip()}")
            assert done.returncode == 0, f"{patch.name} does not apply to a clean copy when {step}"
            changed = [name for name in touched if (copy / name).read_bytes() != clean[name]]
            assert changed == (touched if step == "planted" else []), f"{patch.name} {step}: changed {changed}"
        assert not list(copy.rglob("*.rej")), patch.name


def test_every_fault_entry_names_a_patch_that_exists():
    faults = [fault for name in ("dca.toml", "cells.toml")
              for fault in tomllib.loads((ROOT / "signoff" / name).read_text())["fault"]]
    names = [fault["name"] for fault in faults]
    assert len(names) == len(set(names))
    for fault in faults:
        print(fault["name"], fault["patch"])
        assert (ROOT / fault["patch"]).is_file()
