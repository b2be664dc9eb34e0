# Variant sizing

import copy
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from abode import char, cli, design, runs, size, spice
from abode import model as stage_model
from abode.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CHAR = ROOT / "design" / "char"
COMMAND = ["size", "dca", "--f0", "100e6", "--delta", "0.01", "--cells", "32", "--profile", "triangle"]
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


def test_error_past_the_limit_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(size, "PROFILE_LIMIT", 0.001)
    print("abode size dca with the limit at 0.001")
    assert cli.main([*COMMAND, "--variants", str(CHAR / "variants.json"), *outputs(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "past 0.001" in error and "nothing was written" in error
    assert written(tmp_path) == []


def test_committed_sizing_is_current(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    committed = json.loads(design.DEFAULT.read_text())
    command = committed["note"].split("Generated by abode ", 1)[1].split(" from ", 1)[0].split()
    print(f"abode {' '.join(command)}")
    assert cli.main([*command, *outputs(tmp_path)]) == 0
    report = capsys.readouterr().out
    assert "worst at slow_cold" in report and report.count("dca_cell_u") >= 16
    assert (tmp_path / "out" / "dca.json").read_text() == design.DEFAULT.read_text()
    views = sorted(path.name for path in (tmp_path / "xschem").iterdir())
    assert views == sorted(path.name for path in (ROOT / "xschem").glob("*.s[cy][hm]"))
    for path in (tmp_path / "xschem").iterdir():
        # The views name a sizing file outside the project by its name alone
        text = path.read_text().replace(" and dca.json. Edit", " and design/dca.json. Edit")
        assert text == (ROOT / "xschem" / path.name).read_text(), path.name
    assert len(list((tmp_path / "netlist").glob("dca_cell_u*.spice"))) == 16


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
