# Command line

import argparse
import json
import subprocess
import sys
from pathlib import Path

import pytest

import abode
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
    error = capsys.readouterr().err
    print(error.strip())
    cell = "dca_cell_u9" if change == "9 units" else "dca_cell_u01"
    assert f"{sizing}: the layout of {cell} cannot be drawn" in error
    assert not (tmp_path / "gds").exists()


def test_missing_sizing_file(tmp_path, capsys):
    sizing = tmp_path / "none.json"
    assert cli.main(["layout", "dca", "--sizing", str(sizing)]) == 2
    assert f"{sizing}: cannot read" in capsys.readouterr().err


def test_ring_layout_is_not_offered(capsys):
    print("abode layout ring")
    with pytest.raises(SystemExit) as stop:
        cli.main(["layout", "ring"])
    error = capsys.readouterr().err
    print(error.strip().splitlines()[-1])
    assert stop.value.code == 2
    assert error.startswith("usage: abode layout") and "invalid choice: 'ring'" in error


def test_kit_after_the_subcommand(capsys):
    print("abode layout dca --kit nokit, and abode decks --kit ihp-sg13g2 --help")
    assert cli.main(["layout", "dca", "--kit", "nokit"]) == 2
    assert "--kit: unknown kit 'nokit'" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        cli.main(["decks", "--kit", "ihp-sg13g2", "--help"])
    assert stop.value.code == 0 and "--kit KIT" in capsys.readouterr().out


def test_version(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--version"])
    output = capsys.readouterr().out.strip()
    print(output)
    assert stop.value.code == 0 and output == f"abode {abode.__version__}"


def test_an_unknown_option_prints_the_subcommand_usage(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", "dca", "--cell-count", "32"])
    error = capsys.readouterr().err
    print(error.strip().splitlines()[-1])
    assert stop.value.code == 2
    assert error.startswith("usage: abode size") and "unrecognized arguments: --cell-count 32" in error


def test_every_option_has_a_help_line_with_its_default():
    top = cli.parser()
    for name, sub in top._subparsers._group_actions[0].choices.items():
        for action in sub._actions:
            if action.dest in ("help", "rest"):
                continue
            print(name, action.dest, action.help)
            assert action.help, f"abode {name} {action.dest} has no help line"
            if action.option_strings and action.default not in (None, False, argparse.SUPPRESS):
                assert "(default" in sub.formatter_class("abode")._get_help_string(action)


def test_default_paths_are_the_projects_wherever_it_starts(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    arguments = cli.located(cli.parser().parse_args(["layout", "dca"]))
    assert arguments.out == str(ROOT / "build" / "gds") and arguments.sizing == str(ROOT / "design" / "dca.json")
    arguments = cli.located(cli.parser().parse_args(["layout", "dca", "--out", "here"]))
    assert arguments.out == "here"


def test_signoff_runs_in_the_projects_root(tmp_path, monkeypatch):
    calls = []
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(cli.subprocess, "call", lambda command, cwd=None: calls.append((command, cwd)) or 0)
    assert cli.main(["signoff", "dca"]) == 0
    print(calls)
    assert calls == [(["signoff", "run", "signoff/dca.toml"], ROOT)]


def test_another_checkout_is_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "abode").mkdir()
    (tmp_path / "abode" / "cli.py").write_text("")
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "abode"\n')
    (tmp_path / "design").mkdir()
    monkeypatch.chdir(tmp_path / "design")
    assert cli.main(["decks", "--out", str(tmp_path / "bench")]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert f"not to {tmp_path} where you are" in error and "pip install -e ." in error
    assert not (tmp_path / "bench").exists()


def test_the_package_runs_as_a_module():
    done = subprocess.run([sys.executable, "-m", "abode", "--version"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0 and done.stdout.strip() == f"abode {abode.__version__}"


def test_every_command_of_the_readme_parses():
    text = (ROOT / "README.md").read_text()
    lines = [line.split(" | ")[0].lstrip("| ") for line in text.splitlines() if line.startswith("| abode ")]
    assert len(lines) >= 10
    for line in lines:
        words = [word for word in line.replace("RUNS...", "build/sim/variants").replace("[GDS]", "").split()
                 if word != "abode"]
        print(f"abode {' '.join(words)}")
        arguments, unknown = cli.parser().parse_known_args(words)
        assert not unknown and arguments.run is not None


def test_bench_runs_signoff_sim_on_the_schematics(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(cli.subprocess, "call", lambda command, cwd=None: calls.append((command, cwd)) or 0)
    assert cli.main(["bench", "dca", "--mc", "30", "--seed", "11"]) == 0
    print(calls)
    assert calls == [(["signoff", "sim", "signoff/cells.toml", "cells", "--schematic", "--samples", "30",
                       "--out", "build/sim/bench", "--seed", "11"], ROOT)]
    assert cli.main(["bench", "dca", "--mc", "-1"]) == 2
    assert "--mc: -1 is not a sample count" in capsys.readouterr().err


def test_bench_passes_on_the_verdict_of_signoff(monkeypatch):
    monkeypatch.setattr(cli.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(cli.subprocess, "call", lambda command, cwd=None: 1)
    assert cli.main(["bench", "dca"]) == 1


def test_bench_refuses_a_configuration_without_the_benches(tmp_path, monkeypatch, capsys):
    config = tmp_path / "signoff" / "cells.toml"
    config.parent.mkdir()
    config.write_text('[[bench]]\nname = "onecell"\ndeck = "x.sp"\n')
    monkeypatch.setattr(cli.files, "project", lambda path: tmp_path / path)
    assert cli.main(["bench", "dca"]) == 2
    assert "declares none of the benches cells, modulation" in capsys.readouterr().err
    config.write_text("[[bench]\n")
    assert cli.main(["bench", "dca"]) == 2
    assert "garbled TOML" in capsys.readouterr().err
