# Command line

import json
import subprocess
import sys
from pathlib import Path

import pytest

from abode import cli

ROOT = Path(__file__).resolve().parent.parent


def test_wrong_kit_is_refused(capsys):
    print("abode --kit nokit layout dca")
    assert cli.main(["--kit", "nokit", "layout", "dca"]) == 2
    message = capsys.readouterr().err
    assert "unknown kit 'nokit'" in message and "ihp-sg13g2" in message


@pytest.mark.parametrize("command", sorted(cli.UNBUILT))
def test_unbuilt_commands_say_so(command, capsys):
    print(f"abode {command}")
    assert cli.main([command]) != 0
    assert "not written yet" in capsys.readouterr().err


def test_garbled_sizing_names_file_and_line(tmp_path, capsys):
    sizing = tmp_path / "dca.json"
    sizing.write_text('{\n  "kit": "ihp-sg13g2",\n  "l": 0.13,,\n}\n')
    output = tmp_path / "gds"
    assert cli.main(["layout", "dca", "--sizing", str(sizing), "--out", str(output)]) == 2
    assert f"{sizing}:3:" in capsys.readouterr().err
    assert not output.exists()


def test_wrong_kit_in_sizing_file(tmp_path, capsys):
    text = (ROOT / "design" / "dca.json").read_text().replace('"ihp-sg13g2"', '"nokit"')
    sizing = tmp_path / "dca.json"
    sizing.write_text(text)
    assert cli.main(["layout", "dca", "--sizing", str(sizing), "--out", str(tmp_path / "gds")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_module_entry_point():
    done = subprocess.run([sys.executable, "-m", "abode.cli", "--help"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0 and "layout" in done.stdout


@pytest.mark.parametrize("group, key", [("switch", "w_per_unit"), ("degeneration", "ln"), ("resistor", "segments")])
def test_missing_sizing_key_names_file(group, key, tmp_path, capsys):
    print(f"abode layout dca on a sizing file without {group}.{key}")
    data = json.loads((ROOT / "design" / "dca.json").read_text())
    del data[group][key]
    sizing = tmp_path / "dca.json"
    sizing.write_text(json.dumps(data, indent=2))
    output = tmp_path / "gds"
    assert cli.main(["layout", "dca", "--sizing", str(sizing), "--out", str(output)]) == 2
    error = capsys.readouterr().err
    assert f"{sizing}:" in error and f"{group}.{key}" in error
    assert not output.exists()


@pytest.mark.parametrize("group, key", [("switch", "w_per_unit"), ("degeneration", "lp"), ("resistor", "segments")])
def test_schematic_refuses_a_missing_key(group, key, tmp_path, capsys):
    print(f"abode schematic on a sizing file without {group}.{key}")
    data = json.loads((ROOT / "design" / "dca.json").read_text())
    del data[group][key]
    sizing = tmp_path / "dca.json"
    sizing.write_text(json.dumps(data, indent=2))
    folder = tmp_path / "xschem"
    assert cli.main(["schematic", "--sizing", str(sizing), "--folder", str(folder)]) == 2
    error = capsys.readouterr().err
    assert f"{sizing}:" in error and f"{group}.{key}" in error
    assert not folder.exists()


@pytest.mark.parametrize("change", ["9 units", "parallel units"])
def test_undrawable_bank_is_refused(change, tmp_path, capsys):
    print(f"abode layout dca with {change}")
    data = json.loads((ROOT / "design" / "dca.json").read_text())
    if change == "9 units":
        data["cells"] = {"dca_cell_u9": {"units": 9}}
    else:
        data["unit"]["series"] = False
    sizing = tmp_path / "dca.json"
    sizing.write_text(json.dumps(data, indent=2))
    assert cli.main(["layout", "dca", "--sizing", str(sizing), "--out", str(tmp_path / "gds")]) == 2
    assert f"{sizing}: the layout cannot be drawn" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_missing_sizing_file(tmp_path, capsys):
    sizing = tmp_path / "none.json"
    assert cli.main(["layout", "dca", "--sizing", str(sizing)]) == 2
    assert f"{sizing}: cannot read" in capsys.readouterr().err


def test_ring_layout_is_not_written_yet(capsys):
    assert cli.main(["layout", "ring"]) == 3
    assert "not written yet" in capsys.readouterr().err
