# Planted faults

from pathlib import Path

FAULTS = Path(__file__).resolve().parent / "faults"


def test_every_patch_says_it_is_deliberate():
    patches = sorted(FAULTS.glob("*.patch"))
    assert patches, f"no patches in {FAULTS}"
    for patch in patches:
        print(f"reading {patch.name}")
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
