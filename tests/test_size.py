# Variant sizing

import argparse
import copy
import json
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from abode import char, cli, design, runs, schematic, size, spice
from abode import model as stage_model
from abode.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CHAR = ROOT / "design" / "char"
README_LINE = "abode size dca --f0 100e6 --delta 0.01 --cells 32 --profile triangle"
COMMAND = README_LINE.split()[1:]
JOBS = max(1, min(4, os.cpu_count() or 1))


def outputs(tmp_path):
    return ["--out", str(tmp_path / "out" / "dca.json"), "--folder", str(tmp_path / "xschem"),
            "--netlist", str(tmp_path / "netlist")]


def written(tmp_path):
    return sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())


def char_copy(tmp_path):
    folder = tmp_path / "char"
    shutil.copytree(CHAR, folder)
    return folder


def contents(folder):
    return {str(path.relative_to(folder)): path.read_text() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def quick_netlist(monkeypatch):
    """xschem stood in by a netlist of the bare subcircuit, for the cases that test the outputs rather than xschem."""
    def netlist(schematic_path, out_folder, ports=schematic.PORTS):
        name = Path(schematic_path).stem
        target = Path(out_folder) / f"{name}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
        return target

    monkeypatch.setattr(schematic, "netlist", netlist)


def committed_model():
    """The model that the committed sizing was solved with, and the cell it starts from."""
    data = design.load(design.CELL)
    centre = stage_model.nominal(data)
    stage = design.read_characterisation(CHAR / "stage.json", "stage")
    model = size.Model(data, stage, CHAR / "stage.json", size.read_extracted(CHAR / "extracted.json", centre),
                       size.read_variants(CHAR / "variants.json", centre))
    return data, model


# Profile error

def test_ideal_is_the_triangle():
    levels = size.ideal(32)
    print(f"ideal_1, ideal_16, ideal_17, ideal_32: {levels[0]}, {levels[15]}, {levels[16]}, {levels[31]}")
    assert (levels[0], levels[15], levels[16], levels[31]) == (1 / 16, 1.0, 1.0, 1 / 16)
    assert levels == levels[::-1] and size.ideal(2) == [1.0, 1.0]


@pytest.mark.parametrize("step, past", [(58.01, True), (57.99, False), (58.0, False)])
def test_profile_error_at_the_limit(step, past):
    worst, index, errors = runs.profile_error([step, 100.0], [0.5, 1.0])
    print(f"step {step} ps against a peak of 100 ps at level 0.5: worst {worst:.4f}")
    assert index == 0 and worst == pytest.approx(step / 100 - 0.5)
    assert bool(size.over_limit({("dca_cell_u08", "tt"): worst})) == past


@pytest.mark.parametrize("error, past", [(0.08, False), (math.nextafter(0.08, 1), True),
                                         (math.nextafter(0.08, 0), False)])
def test_over_limit_at_exactly_the_limit(error, past):
    print(f"error {error!r} against the limit {size.PROFILE_LIMIT}")
    assert size.PROFILE_LIMIT == 0.08
    assert bool(size.over_limit({("dca_cell_u08", "tt"): error})) == past
    assert bool(size.over_limit({("dca_cell_u08", "tt"): error / 2}, limit=0.04)) == past


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_over_limit_puts_the_worst_first_in_both_orders(order):
    entries = [(("dca_cell_u03", "ss"), 0.09), (("dca_cell_u05", "ff"), 0.12)]
    errors = dict(entries[index] for index in order)
    errors[("dca_cell_u07", "tt")] = 0.05
    past = size.over_limit(errors)
    print(f"errors {errors}: past the limit {past}")
    assert past == [("dca_cell_u05", "ff", 0.12), ("dca_cell_u03", "ss", 0.09)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_cell_in_both_orders(order):
    levels = [0.25, 0.5, 1.0]
    errors = [0.01, -0.05]
    steps = [100 * (levels[i] + errors[i]) for i in order] + [100.0]
    ordered = [levels[i] for i in order] + [1.0]
    worst, index, found = runs.profile_error(steps, ordered)
    print(f"errors {[errors[i] for i in order]}: worst {worst:.3f} at {index}")
    assert worst == pytest.approx(0.05) and index == order.index(1)
    assert found[index] == pytest.approx(-0.05)


@pytest.mark.parametrize("steps", [[100.0, 90.0], [90.0, 100.0]])
def test_peak_is_the_greatest_step_in_both_orders(steps):
    worst, index, errors = runs.profile_error(steps, [1.0, 1.0])
    print(f"steps {steps}: worst {worst:.3f} at {index}")
    assert worst == pytest.approx(0.1) and steps[index] == 90.0


@pytest.mark.parametrize("steps, levels", [([], []), ([1.0], [0.5, 1.0]), ([0.0, -1.0], [0.5, 1.0])])
def test_profile_error_refuses_bad_steps(steps, levels):
    with pytest.raises(ValueError):
        runs.profile_error(steps, levels)


# Solver

def linear_stage(data):
    """A stage whose step is 0.52 ps a unit for each um of series resistor at every solved corner."""
    fit = {"coefficients": {"k": 1.0, "r0": 0.0, "degeneration": 0.0, "area": 0.0, "width": 0.0}}
    conditions = {key: {"fit": {"step_rise": fit, "step_fall": fit}} for key in size.SOLVED.values()}
    return {"design": stage_model.nominal(data), "conditions": conditions}


def mismatch_of(a_um=0.004, floor=0.006):
    return {"nominal": {"area_um2": 0.5},
            "pelgrom": {edge: {"a_um": a_um, "floor": floor} for edge in size.EDGES}}


def test_linear_model_gives_n_units_for_level_n():
    data = copy.deepcopy(design.load(design.CELL))
    data["cells"] = {"dca_cell_u16": {"units": 16}}
    model = size.Model(data, linear_stage(data), "linear.json")
    solution = size.solve(data, model, mismatch_of(), 100.0, 32)
    peak = solution["peak_length"]
    print(f"peak resistor {peak} um, hand value {100 / (16 * 0.52):.3f} um")
    assert peak == pytest.approx(100 / (16 * 0.26 / 0.5), abs=0.015)
    for level, (name, cell) in enumerate(solution["cells"].items(), 1):
        print(f"{name}: {cell['units']} units, {cell['resistor_l']} um, worst error {max(cell['error'].values()):.5f}")
        assert name == f"dca_cell_u{level:02d}"
        assert cell["units"] == level and cell["resistor_l"] == peak
        assert max(cell["error"].values()) < 1e-9


def test_mismatch_sigma_by_hand():
    mismatch = mismatch_of(a_um=0.005, floor=0.006)
    peak = size.error_sigma(mismatch, 1.0, 8, 25.0, 8, 25.0)
    half = size.error_sigma(mismatch, 0.5, 4, 25.0, 8, 25.0)
    # sqrt(0.005^2 / 0.5 + 0.006^2) = 0.0092736 a cell, and twice the floor's square at half the bank
    print(f"sigma of e_n at the peak {peak:.6f}, at half the bank {half:.6f}")
    assert peak == pytest.approx(math.sqrt(2) * 0.0092736, rel=1e-4)
    assert half == pytest.approx(0.5 * math.hypot(math.sqrt(5e-5 + 7.2e-5), 0.0092736), rel=1e-4)


def test_mismatch_past_the_limit_needs_a_larger_stage():
    data = copy.deepcopy(design.load(design.CELL))
    data["cells"] = {"dca_cell_u16": {"units": 16}}
    model = size.Model(data, linear_stage(data), "linear.json")
    solution = size.solve(data, model, mismatch_of(), 100.0, 32)
    print("sigma of the design's mismatch and of one four times as large")
    assert size.needed_scale(mismatch_of(), solution, 16) == 1.0
    assert size.needed_scale(mismatch_of(a_um=0.02), solution, 16) > 1.0


# Command

def test_wrong_kit(tmp_path, capsys):
    print("abode --kit nokit size dca")
    assert cli.main(["--kit", "nokit", *COMMAND, *outputs(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_wrong_kit_in_the_cell_file(tmp_path, capsys):
    cell = tmp_path / "cell.json"
    cell.write_text(design.CELL.read_text().replace('"ihp-sg13g2"', '"nokit"'))
    print(f"abode size dca --cell {cell}")
    assert cli.main([*COMMAND, "--cell", str(cell), *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert f"{cell}:" in error and "unknown kit 'nokit'" in error
    assert written(tmp_path) == ["cell.json"]


@pytest.mark.parametrize("option, value, named", [
    ("--profile", "sine", "--profile"),
    ("--cells", "31", "--cells"),
    ("--cells", "0", "--cells"),
    ("--delta", "0.0069", "--delta"),
    ("--delta", "0.0141", "--delta"),
])
def test_bad_request_names_its_option(option, value, named, tmp_path, capsys):
    command = list(COMMAND)
    command[command.index(option) + 1] = value
    print(" ".join(["abode", *command]))
    assert cli.main([*command, *outputs(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith(f"abode: {named}: ")
    assert written(tmp_path) == []


def test_window_edges_are_accepted():
    for delta in (0.007, 0.014):
        print(f"delta {delta} at 100 MHz")
        assert size.check_request(100e6, delta, 32, "triangle") == pytest.approx(delta * 1e4)


@pytest.mark.parametrize("name", ["stage.json", "mismatch.json", "extracted.json"])
def test_garbled_characterisation_names_file_and_line(name, tmp_path, capsys):
    folder = char_copy(tmp_path)
    lines = (folder / name).read_text().splitlines()
    lines[3] = lines[3] + " garbled"
    (folder / name).write_text("\n".join(lines) + "\n")
    print(f"abode size dca with line 4 of {name} garbled")
    assert cli.main([*COMMAND, "--char", str(folder), *outputs(tmp_path / "views")]) == 2
    assert f"{folder / name}:4: garbled JSON" in capsys.readouterr().err
    assert not (tmp_path / "views").exists()


@pytest.mark.parametrize("name", ["stage.json", "mismatch.json", "extracted.json"])
def test_missing_characterisation_is_named(name, tmp_path, capsys):
    folder = char_copy(tmp_path)
    (folder / name).unlink()
    print(f"abode size dca without {name}")
    assert cli.main([*COMMAND, "--char", str(folder), *outputs(tmp_path / "views")]) == 2
    assert f"{folder / name}: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "views").exists()


def test_extracted_steps_of_another_cell_are_refused(tmp_path, capsys):
    folder = char_copy(tmp_path)
    data = json.loads((folder / "extracted.json").read_text())
    data["design"]["resistor_l"] += 1.0
    (folder / "extracted.json").write_text(json.dumps(data, indent=1))
    assert cli.main([*COMMAND, "--char", str(folder), *outputs(tmp_path / "views")]) == 2
    assert "measured on another cell" in capsys.readouterr().err


def test_extracted_step_missing_a_corner_is_named(tmp_path):
    folder = char_copy(tmp_path)
    data = json.loads((folder / "extracted.json").read_text())
    del data["steps"]["slow_cold"]
    (folder / "extracted.json").write_text(json.dumps(data, indent=1))
    with pytest.raises(InputError, match="no extracted step at slow_cold"):
        size.read_extracted(folder / "extracted.json", data["design"])


def test_variant_steps_missing_a_corner_are_named(tmp_path):
    data = json.loads((CHAR / "variants.json").read_text())
    del data["variants"]["dca_cell_u05"]["steps"]["ff"]
    path = tmp_path / "variants.json"
    path.write_text(json.dumps(data, indent=1))
    with pytest.raises(InputError, match="variant dca_cell_u05 has no ff"):
        size.read_variants(path, data["design"])


@pytest.mark.parametrize("value, refused", [(0, True), (0.0, True), (-92.94, True), ("92.94", True), (True, True),
                                            (0.001, False)])
def test_extracted_step_that_is_not_positive_is_refused(value, refused, tmp_path):
    folder = char_copy(tmp_path)
    data = json.loads((folder / "extracted.json").read_text())
    data["steps"]["tt"]["rise"] = value
    (folder / "extracted.json").write_text(json.dumps(data, indent=1))
    print(f"extracted rise step at tt of {value!r}")
    if not refused:
        assert size.read_extracted(folder / "extracted.json", data["design"])[("tt", "rise")] == value
        return
    with pytest.raises(InputError, match="the rise step at tt must be a positive number") as stopped:
        size.read_extracted(folder / "extracted.json", data["design"])
    print(stopped.value)


@pytest.mark.parametrize("value, expected", [(0, "is not positive"), (0.0, "is not positive"),
                                             (-75.78, "is not positive"), ("fast", "could not convert"),
                                             (0.001, None)])
def test_variant_step_that_is_not_positive_is_refused(value, expected, tmp_path):
    data = json.loads((CHAR / "variants.json").read_text())
    data["variants"]["dca_cell_u05"]["steps"]["ff"]["fall"] = value
    path = tmp_path / "variants.json"
    path.write_text(json.dumps(data, indent=1))
    print(f"fall step of dca_cell_u05 at ff of {value!r}")
    if expected is None:
        entry = data["variants"]["dca_cell_u05"]
        assert ("dca_cell_u05", entry["units"], entry["resistor_l"], "ff", "fall",
                value) in size.read_variants(path, data["design"])
        return
    with pytest.raises(InputError, match=f"variant dca_cell_u05: .*{expected}") as stopped:
        size.read_variants(path, data["design"])
    print(stopped.value)


def test_a_negative_extracted_step_is_refused_through_main(tmp_path, capsys):
    folder = char_copy(tmp_path)
    data = json.loads((folder / "extracted.json").read_text())
    data["steps"]["slow_cold"]["fall"] = -136.66
    (folder / "extracted.json").write_text(json.dumps(data, indent=1))
    print("abode size dca with a negative extracted fall step at slow_cold")
    assert cli.main([*COMMAND, "--char", str(folder), *outputs(tmp_path / "views")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{folder / 'extracted.json'}:" in error and "the fall step at slow_cold must be a positive number" in error
    assert not (tmp_path / "views").exists()


def test_error_past_the_limit_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(size, "PROFILE_LIMIT", 0.001)
    print("abode size dca with the limit at 0.001")
    assert cli.main([*COMMAND, "--variants", str(CHAR / "variants.json"), *outputs(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "past 0.001" in error and "nothing was written" in error
    assert written(tmp_path) == []


def test_the_readme_line_reproduces_the_committed_sizing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    committed = json.loads(design.DEFAULT.read_text())
    print(README_LINE)
    assert cli.main([*COMMAND, *outputs(tmp_path)]) == 0
    report = capsys.readouterr().out
    sizing = json.loads((tmp_path / "out" / "dca.json").read_text())
    print(f"u01's resistor {sizing['cells']['dca_cell_u01']['resistor_l']} um, "
          f"committed {committed['cells']['dca_cell_u01']['resistor_l']} um")
    assert sizing["cells"] == committed["cells"]
    assert "corrected by the extracted steps of 16 variants in design/char/variants.json" in report
    assert "worst at slow_cold" in report and report.count("dca_cell_u") >= 16
    assert f"| {README_LINE} |" in (ROOT / "README.md").read_text()
    assert committed["note"].startswith(f"Generated by {README_LINE} from ")
    assert (tmp_path / "out" / "dca.json").read_text() == design.DEFAULT.read_text()
    views = sorted(path.name for path in (tmp_path / "xschem").iterdir())
    assert views == sorted(path.name for path in (ROOT / "xschem").glob("*.s[cy][hm]"))
    for path in (tmp_path / "xschem").iterdir():
        # The views name a sizing file outside the project by its name alone
        text = path.read_text().replace(" and dca.json. Edit", " and design/dca.json. Edit")
        assert text == (ROOT / "xschem" / path.name).read_text(), path.name
    assert len(list((tmp_path / "netlist").glob("dca_cell_u*.spice"))) == 16


def test_the_corrections_named_on_the_command_line_give_the_same_note(tmp_path, quick_netlist, capsys):
    print(f"{README_LINE} --variants design/char/variants.json")
    assert cli.main([*COMMAND, "--variants", str(CHAR / "variants.json"), *outputs(tmp_path)]) == 0
    capsys.readouterr()
    assert (tmp_path / "out" / "dca.json").read_text() == design.DEFAULT.read_text()


def test_no_variants_sizes_from_the_model_alone(tmp_path, quick_netlist, capsys):
    print(f"{README_LINE} --no-variants")
    assert cli.main([*COMMAND, "--no-variants", *outputs(tmp_path)]) == 0
    assert "not corrected by extracted variants (--no-variants)" in capsys.readouterr().out
    sizing = json.loads((tmp_path / "out" / "dca.json").read_text())
    committed = json.loads(design.DEFAULT.read_text())
    print(f"u01's resistor {sizing['cells']['dca_cell_u01']['resistor_l']} um, "
          f"corrected {committed['cells']['dca_cell_u01']['resistor_l']} um")
    assert sizing["note"].startswith(f"Generated by {README_LINE} --no-variants from ")
    assert "design/char/variants.json" not in sizing["solved"]["sources"]
    assert sizing["cells"]["dca_cell_u01"]["resistor_l"] != committed["cells"]["dca_cell_u01"]["resistor_l"]


def test_missing_corrections_are_named_with_the_way_round(tmp_path, capsys):
    folder = char_copy(tmp_path)
    (folder / "variants.json").unlink()
    print("abode size dca with no variants.json in --char")
    assert cli.main([*COMMAND, "--char", str(folder), *outputs(tmp_path / "views")]) == 2
    assert "variants.json: cannot read the extracted variant steps; size without them with --no-variants" in \
        capsys.readouterr().err
    assert not (tmp_path / "views").exists()


# Outputs that cannot be written

def old_outputs(tmp_path):
    """A sizing, views and netlists already in place, which a refused command must leave as they are."""
    for path, text in (("out/dca.json", "old sizing"), ("xschem/dca_cell_u01.sch", "old view"),
                       ("xschem/xschemrc", "kept"), ("netlist/dca_cell_u01.spice", "old netlist")):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)


@pytest.mark.parametrize("option, blocked, expected", [
    ("--netlist", "READONLY", "READONLY/dca_cell_u01.spice: cannot write (" + "{}/READONLY is a file, not a folder"),
    ("--folder", "README.md", "README.md/dca_flop.sch: cannot write (" + "{}/README.md is a file, not a folder"),
    ("--out", "design", "design: cannot write (it is a folder)"),
])
def test_an_output_in_the_way_puts_nothing_in_place(option, blocked, expected, tmp_path, quick_netlist, capsys):
    old_outputs(tmp_path)
    if option == "--out":
        (tmp_path / blocked).mkdir()
        (tmp_path / blocked / "cell.json").write_text("kept")
    else:
        (tmp_path / blocked).write_text("kept")
    before = contents(tmp_path)
    command = [*COMMAND, *outputs(tmp_path)]
    command[command.index(option) + 1] = str(tmp_path / blocked)
    print(f"abode size dca {option} {blocked}")
    assert cli.main(command) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith(f"abode: {tmp_path}/") and expected.format(tmp_path) in error
    assert "nothing was put in place" in error
    assert contents(tmp_path) == before


def test_a_netlist_folder_that_refuses_writes_puts_nothing_in_place(tmp_path, quick_netlist, monkeypatch, capsys):
    old_outputs(tmp_path)
    before = contents(tmp_path)
    copy = shutil.copyfile

    # Refuse writes into the netlist folder, as a read-only folder does for a user other than root
    def refusing(source, target):
        if Path(target).parent == tmp_path / "netlist":
            raise PermissionError(13, "Permission denied", str(target))
        return copy(source, target)

    monkeypatch.setattr(shutil, "copyfile", refusing)
    print("abode size dca --netlist READONLY")
    assert cli.main([*COMMAND, *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"netlist/dca_cell_u01.spice: cannot write (Permission denied)" in error
    assert contents(tmp_path) == before


# Stale files and the cell count

def test_stale_views_and_netlists_are_removed(tmp_path, quick_netlist, capsys):
    old_outputs(tmp_path)
    for path in ("xschem/dca_cell_u17.sch", "xschem/dca_cell_u17.sym", "xschem/notes.txt",
                 "netlist/dca_cell_u17.spice", "netlist/other.cir"):
        (tmp_path / path).write_text("from an earlier sizing")
    print("abode size dca over the views and netlists of a 34-cell sizing")
    assert cli.main([*COMMAND, *outputs(tmp_path)]) == 0
    report = capsys.readouterr().out
    names = [f"dca_cell_u{level:02d}" for level in range(1, 17)]
    views = sorted(path.name for path in (tmp_path / "xschem").iterdir())
    netlists = sorted(path.name for path in (tmp_path / "netlist").iterdir())
    print(f"views {len(views)}, netlists {len(netlists)}")
    assert views == sorted(["dca_flop.sch", "dca_flop.sym", "dca_ctrl.sch", "dca_ctrl.sym", "dca.sch", "notes.txt",
                            "xschemrc", *(f"{name}.{kind}" for name in names for kind in ("sch", "sym"))])
    assert netlists == sorted(["dca_ctrl.spice", "dca.spice", "other.cir", *(f"{name}.spice" for name in names)])
    assert f"removed {tmp_path / 'xschem' / 'dca_cell_u17.sch'}" in report


@pytest.mark.parametrize("cells", ["2", "64"])
def test_a_cell_count_the_configuration_cannot_serve_is_refused(cells, tmp_path, capsys):
    command = list(COMMAND)
    command[command.index("--cells") + 1] = cells
    print(" ".join(["abode", *command]))
    assert cli.main([*command, *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("abode: --cells: signoff/dca.toml serves an array of 32 cells (dca_cell_u01 to "
                            f"dca_cell_u16, dca_ctrl and dca), not one of {cells} cells")
    assert written(tmp_path) == []
    assert size.served(32) is None


@pytest.mark.parametrize("cells", ["0", "-2", "1", "33"])
def test_an_odd_cell_count_or_one_below_two_is_refused_as_such(cells, tmp_path, capsys):
    command = list(COMMAND)
    command[command.index("--cells") + 1] = cells
    print(" ".join(["abode", *command]))
    assert cli.main([*command, *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith(f"abode: --cells: the array needs an even cell count of 2 or more, not {cells}")
    assert written(tmp_path) == []


def test_two_cells_pass_the_request_and_the_configuration_refuses_them():
    print("two cells at 100 MHz and delta 0.01")
    assert size.check_request(100e6, 0.01, 2, "triangle") == pytest.approx(100.0)
    with pytest.raises(InputError, match="serves an array of 32 cells .*not one of 2 cells"):
        size.served(2)


def test_the_solver_sizes_two_cells_as_the_peak_variant_alone(capsys):
    data, model = committed_model()
    mismatch = design.read_characterisation(CHAR / "mismatch.json", "mismatch")
    print("variants of 2, 32 and 200 cells")
    assert size.variant_names(2) == ["dca_cell_u01"] and size.ideal(2) == [1.0, 1.0]
    assert size.variant_names(32)[-1] == "dca_cell_u16"
    assert size.variant_names(200)[0] == "dca_cell_u001"

    # One variant, the peak, with no profile error at any corner
    solution = size.solve(data, model, mismatch, 100.0, 2)
    size.report(solution, 100.0)
    assert list(solution["cells"]) == ["dca_cell_u01"]
    cell = solution["cells"]["dca_cell_u01"]
    print(f"dca_cell_u01: {cell['units']} units, {cell['resistor_l']} um, errors {cell['error']}")
    assert cell["level"] == 1.0 and cell["units"] == model.centre["units"]
    assert cell["resistor_l"] == solution["peak_length"] == size.centre_peak(
        model, cell["units"], 100.0, size.resistor_bounds(data, cell["units"]), int(data["resistor"]["segments"]))
    assert set(cell["error"]) == set(size.SOLVED) and max(cell["error"].values()) == 0.0
    assert size.over_limit({("dca_cell_u01", corner): value for corner, value in cell["error"].items()}) == []
    assert size.needed_scale(mismatch, solution, cell["units"]) == 1.0
    report = capsys.readouterr().out
    print(report)
    assert "worst at slow_cold: 0.0000 (dca_cell_u01)" in report


@pytest.mark.parametrize("text, expected", [
    ("[library]\ncells = [\n  \"dca_cell_u01\",\n  garbled\n]\n", ":4: garbled TOML"),
    ("[library]\nlayout = \"build/gds/{cell}.gds\"\n", ": no cell list in [library]"),
    ("[library]\ncells = [\"dca_cell_u01\", \"dca\"]\n", ": lists no whole array"),
    ("[library]\ncells = [\"dca_cell_u02\", \"dca_ctrl\", \"dca\"]\n", ": lists no whole array"),
])
def test_a_garbled_or_partial_configuration_is_named(text, expected, tmp_path, monkeypatch):
    configuration = tmp_path / "dca.toml"
    configuration.write_text(text)
    monkeypatch.setattr(size, "CONFIGURATION", configuration)
    with pytest.raises(InputError) as refused:
        size.served(2)
    print(refused.value)
    assert expected in str(refused.value)


# The step window and the cell's reach

def test_the_window_is_stated_once(capsys):
    print(f"the step window {stage_model.STEP_WINDOW_PS} ps")
    assert stage_model.STEP_WINDOW_PS == (70.0, 140.0)
    with pytest.raises(InputError, match="lies outside the window of 70 to 140 ps"):
        size.check_request(100e6, 0.0069, 32, "triangle")


def test_the_cells_reach_from_the_resistor_bounds():
    data, model = committed_model()
    units = model.centre["units"]
    bounds = size.resistor_bounds(data, units)
    low, high = size.reach(model, units, bounds)
    print(f"the peak bank centres on {low:.2f} to {high:.2f} ps with {bounds[0]} to {bounds[1]} um")
    assert bounds == (3.0, 33.435) and low < 70.0 < high < 140.0

    # Just inside both ends, and the peak resistor of the greatest step lies on the bound
    for target in (low * 1.001, high * 0.999):
        size.check_reach(model, target, bounds, 100e6, target * 1e-4)
    assert size.centre_peak(model, units, high * 0.9999, bounds, 3) == pytest.approx(bounds[1], abs=0.02)
    with pytest.raises(InputError, match="out of the cell's reach"):
        size.check_reach(model, low * 0.999, bounds, 100e6, low * 0.999e-4)



@pytest.mark.parametrize("delta", ["just past the greatest", "0.0125"])
def test_a_peak_past_the_cells_reach_is_refused_through_main(delta, tmp_path, capsys):
    data, model = committed_model()
    low, high = size.reach(model, 8, size.resistor_bounds(data, 8))
    command = list(COMMAND)
    command[command.index("--delta") + 1] = f"{high * 1.001e-4:.6f}" if delta.startswith("just") else delta
    print(" ".join(["abode", *command]))
    assert cli.main([*command, *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("abode: --delta: a peak step of ")
    assert (f"out of the cell's reach of {low:.1f} to {high:.1f} ps (delta {low * 1e-4:.5f} to {high * 1e-4:.5f}), "
            f"which it centres on with 8 units and a series resistor of 3 to 33.435 um") in error
    assert written(tmp_path) == []


@pytest.mark.parametrize("rising", [True, False])
def test_the_reach_in_both_orders(rising, monkeypatch):
    monkeypatch.setattr(size, "centring", lambda model, units, length: 100.0 + (length if rising else -length))
    print(f"a centring that {'rises' if rising else 'falls'} with the resistor")
    assert size.reach(None, 8, (3.0, 30.0)) == ((103.0, 130.0) if rising else (70.0, 97.0))


# Messages

def test_a_missing_cell_file_is_named_as_such(tmp_path, capsys):
    print("abode size dca --cell none.json")
    assert cli.main([*COMMAND, "--cell", str(tmp_path / "none.json"), *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{tmp_path / 'none.json'}: cannot read the characterised cell file" in error


@pytest.mark.parametrize("name, text, expected", [
    ("stage.json", "{}", "stage.json:1: missing 'note'"),
    ("stage.json", '{"note": "fits"}', "stage.json: missing 'design' in a stage characterisation"),
    ("stage.json", '{"design": {}, "note": "fits"}', "stage.json:1: the first key must be 'note'"),
    ("mismatch.json", "{}", "mismatch.json:1: missing 'note'"),
    ("extracted.json", "{}", "extracted.json:1: missing 'note'"),
    ("extracted.json", '{"note": "steps"}', "extracted.json: missing 'design'"),
])
def test_an_empty_generated_file_names_the_missing_key(name, text, expected, tmp_path, capsys):
    folder = char_copy(tmp_path)
    (folder / name).write_text(text)
    print(f"abode size dca with {name} holding {text}")
    assert cli.main([*COMMAND, "--char", str(folder), *outputs(tmp_path / "views")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{folder / expected}" in error


@pytest.mark.parametrize("text, expected", [
    ("{}", ":1: missing 'kit'"),
    ('{"l": 0.13}', ":1: missing 'kit'"),
    ('{\n "kit": ""\n}', ":2: unknown kit ''"),
])
def test_a_sizing_without_its_kit_names_the_key(text, expected, tmp_path, capsys):
    path = tmp_path / "cell.json"
    path.write_text(text)
    print(f"abode size dca --cell holding {text!r}")
    assert cli.main([*COMMAND, "--cell", str(path), *outputs(tmp_path / "views")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}{expected}" in error
    with pytest.raises(InputError, match=re.escape(expected)):
        design.load(path)


# Options

def test_every_option_shows_its_default_from_the_project():
    top = cli.parser()
    command = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction)).choices["size"]
    for action in command._actions:
        if action.option_strings and action.dest != "help":
            print(f"{action.option_strings[0]}: {action.help}")
            assert action.help and "(default" in action.help, action.option_strings[0]
    arguments = top.parse_args(["size", "dca"])
    for name, default in (("cell", "design/cell.json"), ("char", "design/char"), ("out", "design/dca.json"),
                          ("folder", "xschem"), ("netlist", "build/netlist")):
        assert Path(getattr(arguments, name)) == ROOT / default, name
    assert arguments.variants is None and not arguments.no_variants


def test_variants_and_no_variants_together_are_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main([*COMMAND, "--no-variants", "--variants", "design/char/variants.json"])
    assert stopped.value.code == 2
    assert "not allowed with argument" in capsys.readouterr().err


@pytest.mark.parametrize("share, needed", [(0.9, "an area scale of 1."), (0.01, "no area scale up to 100")])
def test_mismatch_past_the_limit_is_refused_through_main(share, needed, tmp_path, monkeypatch, capsys):
    worst = max(cell["sigma"] for cell in json.loads(design.DEFAULT.read_text())["cells"].values())
    monkeypatch.setattr(size, "SIGMA_LIMIT", worst * share)
    print(f"abode size dca with the sigma limit at {worst * share:.5f}")
    assert cli.main([*COMMAND, *outputs(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"the mismatch model needs {needed}" in error and "nothing was written" in error
    assert written(tmp_path) == []


# Model against a fresh run

def test_solver_step_of_an_unfitted_variant(tmp_path, monkeypatch, capsys):
    data = design.load(design.CELL)
    drawn = design.load()["cells"]["dca_cell_u05"]
    stage = design.read_characterisation(CHAR / "stage.json", "stage")
    # sf pulls the rising and falling steps 11 % apart, so a swap shows
    monkeypatch.setitem(size.SOLVED, "sf", "sf 1.20 V 27 C")
    model = size.Model(data, stage, CHAR / "stage.json")
    point = dict(stage_model.nominal(data), units=drawn["units"], resistor_l=drawn["resistor_l"])
    fitted = [record["point"] for record in stage["conditions"]["tt 1.20 V 27 C"]["points"]]
    assert point not in fitted

    for corner in ("tt", "sf"):
        condition = next(item for item in char.conditions(corner, "1.2")[0])
        runs = char.stage_runs(data, [point], condition, tmp_path / corner)
        with capsys.disabled():
            measured = char.stage_records(runs, spice.run_all(runs, JOBS))[0]["step"]
        predicted = {edge: model.step(corner, edge, point["units"], point["resistor_l"]) for edge in size.EDGES}
        print(f"{corner}: {point['units']} units, {point['resistor_l']} um: predicted "
              f"{predicted['rise']:.2f} / {predicted['fall']:.2f} ps, ngspice {measured['rise']:.2f} / "
              f"{measured['fall']:.2f} ps")
        for edge in size.EDGES:
            assert predicted[edge] == pytest.approx(measured[edge], rel=0.05)
        if corner == "sf":
            assert measured["fall"] - measured["rise"] == pytest.approx(predicted["fall"] - predicted["rise"], abs=1.5)


def test_correction_by_measured_variants():
    data = copy.deepcopy(design.load(design.CELL))
    data["cells"] = {"dca_cell_u16": {"units": 16}}
    stage = linear_stage(data)
    # Two variants of 2 units, read 10 % low at 10 um and 10 % high at 20 um
    points = [(name, 2, length, corner, edge, 2 * 0.52 * length * ratio)
              for name, length, ratio in (("dca_cell_u03", 10.0, 0.9), ("dca_cell_u04", 20.0, 1.1))
              for corner in size.SOLVED for edge in size.EDGES]
    model = size.Model(data, stage, "linear.json", variants=points)
    for length, ratio in ((10.0, 0.9), (15.0, 1.0), (17.5, 1.05), (5.0, 0.9), (30.0, 1.1)):
        step = model.step("ss", "fall", 2, length)
        print(f"2 units, {length} um: {step:.3f} ps, ratio {ratio}")
        assert step == pytest.approx(2 * 0.52 * length * ratio)
    assert model.step("ss", "fall", 3, 15.0) == pytest.approx(3 * 0.52 * 15.0)
    assert model.drawn == {"dca_cell_u03": 2, "dca_cell_u04": 2}
