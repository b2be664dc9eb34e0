# Outputs put in place together

import shutil
from pathlib import Path

import pytest

from abode.errors import InputError
from abode.files import ROOT, Outputs, checkout_of, shown


def test_every_output_is_placed_and_a_stale_file_removed(tmp_path):
    folder = tmp_path / "views"
    folder.mkdir()
    (folder / "cell_u03.sch").write_text("old")
    (folder / "xschemrc").write_text("kept")
    with Outputs() as outputs:
        outputs.text(folder / "cell_u01.sch", "one")
        outputs.text(tmp_path / "deep" / "sizing.json", "{}")
        outputs.exact(folder, "cell_u*.sch")
        placed, removed = outputs.place()
    print(placed, removed)
    assert (folder / "cell_u01.sch").read_text() == "one"
    assert (tmp_path / "deep" / "sizing.json").read_text() == "{}"
    assert removed == [folder / "cell_u03.sch"] and not (folder / "cell_u03.sch").exists()
    assert (folder / "xschemrc").read_text() == "kept"
    assert sorted(path.name for path in tmp_path.rglob("*.partial")) == []


def test_a_folder_that_cannot_be_written_puts_nothing_in_place(tmp_path, monkeypatch):
    good, locked = tmp_path / "good", tmp_path / "locked"
    good.mkdir()
    locked.mkdir()
    (good / "a.txt").write_text("old")
    copy = shutil.copyfile

    # Refuse writes into locked, as a read-only folder does for a user other than root
    def refusing(source, target):
        if Path(target).parent == locked:
            raise PermissionError(13, "Permission denied", str(target))
        return copy(source, target)

    monkeypatch.setattr(shutil, "copyfile", refusing)
    with Outputs() as outputs:
        outputs.text(good / "a.txt", "new")
        outputs.text(locked / "b.txt", "new")
        with pytest.raises(InputError, match="locked/b.txt: cannot write \\(Permission denied\\)"):
            outputs.place()
    assert (good / "a.txt").read_text() == "old"
    assert list(good.iterdir()) == [good / "a.txt"] and list(locked.iterdir()) == []


def test_a_file_in_place_of_a_folder_is_refused(tmp_path):
    (tmp_path / "README.md").write_text("readme")
    with Outputs() as outputs:
        outputs.text(tmp_path / "README.md" / "dca.gds", "gds")
        with pytest.raises(InputError, match="README.md is a file, not a folder"):
            outputs.place()
    assert (tmp_path / "README.md").read_text() == "readme"


def test_a_folder_in_place_of_a_file_is_refused(tmp_path):
    (tmp_path / "design").mkdir()
    with Outputs() as outputs:
        outputs.text(tmp_path / "design", "{}")
        with pytest.raises(InputError, match="design: cannot write \\(it is a folder\\)"):
            outputs.place()
    assert list(tmp_path.iterdir()) == [tmp_path / "design"]


def test_the_checkout_and_its_paths():
    assert checkout_of(ROOT / "abode" / "layout") == ROOT
    assert checkout_of(Path("/")) is None
    assert shown(ROOT / "design" / "dca.json") == "design/dca.json"
    assert shown("/tmp/x.json") == "/tmp/x.json"
