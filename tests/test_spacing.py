# Wide-line space check

import json
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from abode import cli, spacing
from abode.layout.primitives import Drawing

ROOT = Path(__file__).resolve().parent.parent
RULES = spacing.rules(spacing.rule_file())
LENGTH = 2.0


def draw(path, boxes, layer="metal5", marked=()):
    """One top cell of boxes (x0, y0, x1, y1) on one layer, and inductor marks over others."""
    drawing = Drawing("top")
    for box in boxes:
        drawing.box(layer, *box)
    for box in marked:
        drawing.cell.shapes(drawing.layout.layer(*spacing.INDUCTOR)).insert(kdb.DBox(*box))
    drawing.write(path)
    return path


def lines(widths, space, length=LENGTH, offset=0.0):
    """Upright lines side by side, the second raised by offset."""
    boxes, x = [], 0.0
    for number, width in enumerate(widths):
        bottom = offset if number else 0.0
        boxes.append((x, bottom, x + width, bottom + length))
        x += width + space
    return boxes


def broken(path):
    cell, found = spacing.check(path, RULES)
    result = {item.rule.name: item.places for item in found}
    print(f"{path.name}: {result or 'no violation'}")
    return result


# The kit's values

def test_rules_carry_the_kits_values():
    values = {rule.name: (rule.width, rule.run, rule.space) for rule in RULES}
    print(values)
    assert values["M1.e"] == (0.3, 1.0, 0.22) and values["M1.f"] == (10.0, 10.0, 0.6)
    for metal in range(2, 6):
        assert values[f"M{metal}.e"] == (0.39, 1.0, 0.24) and values[f"M{metal}.f"] == (10.0, 10.0, 0.6)
    assert values["TM2.bR"] == (5.0, 50.0, 5.0)
    assert [rule.layer for rule in RULES if rule.name.endswith(".e")] == [f"metal{n}" for n in range(1, 6)]


# Limits

@pytest.mark.parametrize("space, fails", [(0.235, True), (0.24, False)])
def test_space_beside_wide_lines(space, fails, tmp_path):
    found = broken(draw(tmp_path / "space.gds", lines([0.4, 0.4], space)))
    # The pair's centre: half the space right of the first line, half the length up
    assert found == ({"M5.e": [(round(0.4 + space / 2, 4), LENGTH / 2)]} if fails else {})


@pytest.mark.parametrize("width, fails", [(0.39, False), (0.395, True)])
def test_only_a_line_wider_than_the_rule_counts(width, fails, tmp_path):
    found = broken(draw(tmp_path / "width.gds", lines([width, width], 0.215)))
    assert ("M5.e" in found) == fails and set(found) <= {"M5.e"}


@pytest.mark.parametrize("run, fails", [(1.0, False), (1.005, True)])
def test_only_a_run_longer_than_the_rule_counts(run, fails, tmp_path):
    found = broken(draw(tmp_path / "run.gds", lines([0.4, 0.4], 0.22, offset=LENGTH - run)))
    assert ("M5.e" in found) == fails and set(found) <= {"M5.e"}


@pytest.mark.parametrize("widths", [(0.4, 0.2), (0.2, 0.4)])
def test_a_wide_line_on_either_side_counts(widths, tmp_path):
    found = broken(draw(tmp_path / "sides.gds", lines(widths, 0.22)))
    assert list(found) == ["M5.e"] and len(found["M5.e"]) == 1


def test_two_narrow_lines_pass(tmp_path):
    assert broken(draw(tmp_path / "narrow.gds", lines([0.2, 0.2], 0.21))) == {}


@pytest.mark.parametrize("tongue, fails", [(0.2, False), (0.4, True)])
def test_a_narrow_tongue_of_a_wide_plate_is_a_narrow_line(tongue, fails, tmp_path):
    plate = (0.0, 0.0, 2.0, 2.0)
    reach = (2.0, 1.0 - tongue / 2, 4.5, 1.0 + tongue / 2)
    beside = (2.5, 1.0 + tongue / 2 + 0.22, 4.5, 1.0 + tongue / 2 + 0.42)
    found = broken(draw(tmp_path / "tongue.gds", [plate, reach, beside]))
    assert found == ({"M5.e": found.get("M5.e")} if fails else {})
    assert not fails or len(found["M5.e"]) == 1


@pytest.mark.parametrize("layer, rule", [("metal1", "M1.e"), ("metal2", "M2.e"), ("metal3", "M3.e"),
                                         ("metal4", "M4.e"), ("metal5", "M5.e")])
def test_each_metal_is_named_by_its_own_rule(layer, rule, tmp_path):
    found = broken(draw(tmp_path / f"{layer}.gds", lines([0.4, 0.4], 0.215), layer))
    assert list(found) == [rule]


@pytest.mark.parametrize("space, fails", [(0.595, True), (0.6, False)])
def test_space_beside_very_wide_plates(space, fails, tmp_path):
    found = broken(draw(tmp_path / "plates.gds", lines([10.005, 10.005], space, length=10.005), "metal3"))
    assert found == ({"M3.f": [(round(10.005 + space / 2, 4), 5.0025)]} if fails else {})


@pytest.mark.parametrize("marked, fails", [(False, True), (True, False)])
def test_topmetal2_space_skips_inductors(marked, fails, tmp_path):
    boxes = lines([5.005, 5.005], 4.99, length=50.005)
    mark = [(-1.0, -1.0, 16.0, 51.0)] if marked else []
    found = broken(draw(tmp_path / "tm2.gds", boxes, "topmetal2", mark))
    assert found == ({"TM2.bR": found.get("TM2.bR")} if fails else {})


# Counting and hierarchy

def test_a_grid_of_islands_counts_each_facing_pair(tmp_path):
    # Three columns and two rows of 2.35 x 5.585 um islands, 0.21 um apart: 2 x 2 pairs across and 3 up
    boxes = [(column * 2.56, row * 5.795, column * 2.56 + 2.35, row * 5.795 + 5.585)
             for column in range(3) for row in range(2)]
    found = broken(draw(tmp_path / "grid.gds", boxes))
    across = [(round(2.35 + 0.105 + column * 2.56, 4), round(5.585 / 2 + row * 5.795, 4))
              for column in range(2) for row in range(2)]
    up = [(round(1.175 + column * 2.56, 4), 5.69) for column in range(3)]
    assert found == {"M5.e": sorted(across + up)}


def test_instances_are_checked_together(tmp_path):
    layout = kdb.Layout()
    island = Drawing("island", layout)
    island.box("metal5", 0, 0, 0.4, LENGTH)
    top = Drawing("top", layout)
    top.place(island, 0, 0)
    top.place(island, 0.62, 0)
    top.write(tmp_path / "placed.gds")
    assert broken(tmp_path / "placed.gds") == {"M5.e": [(0.51, 1.0)]}


# Command

def test_command_passes_clean_layouts_and_names_each(tmp_path, capsys):
    draw(tmp_path / "a.gds", lines([0.4, 0.4], 0.24))
    draw(tmp_path / "b.gds", lines([0.2, 0.2], 0.21))
    assert cli.main(["spacing", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "a.gds: top, no violation" in out and "b.gds: top, no violation" in out
    assert "wide-line space check passed" in out


def test_command_fails_and_names_cell_rule_and_places(tmp_path, capsys):
    boxes = [(column * 0.61, 0, column * 0.61 + 0.4, LENGTH) for column in range(5)]
    good = draw(tmp_path / "good.gds", lines([0.4, 0.4], 0.3))
    bad = draw(tmp_path / "bad.gds", boxes)
    assert cli.main(["spacing", str(good), str(bad)]) == 1
    output = capsys.readouterr()
    print(output.out + output.err)
    assert "good.gds: top, no violation" in output.out and "bad.gds: top, 1 rule broken" in output.out
    assert ("top/M5.e: 4 of 'Min. space beside a line wider than 0.39 um, over a run of more than 1 um, is 0.24 um' "
            "at (0.505, 1), (1.115, 1), (1.725, 1) and 1 more") in output.err
    assert "wide-line space check failed: 1 rule broken" in output.err


def test_default_is_the_built_folder(monkeypatch):
    checked = []
    monkeypatch.setattr(spacing, "check", lambda path, rules: checked.append(path) or ("cell", []))
    monkeypatch.setattr(spacing, "layouts", lambda paths: paths)
    assert cli.main(["spacing"]) == 0
    assert checked == [ROOT / "build" / "gds"]


def test_every_built_cell_passes(capsys):
    # make test builds the GDS before pytest runs
    cells = tomllib.loads((ROOT / "signoff" / "dca.toml").read_text())["library"]["cells"]
    folder = ROOT / "build" / "gds"
    missing = [cell for cell in cells if not (folder / f"{cell}.gds").is_file()]
    assert not missing, f"not built: {missing}"
    code = cli.main(["spacing", *(str(folder / f"{cell}.gds") for cell in cells)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert code == 0
    for cell in cells:
        assert f"build/gds/{cell}.gds: {cell}, no violation" in output.out


# Bad input

def test_missing_gds_fails(tmp_path, capsys):
    path = tmp_path / "cell.gds"
    assert cli.main(["spacing", str(path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}: cannot read the GDS" in error


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "cell.gds"
    path.write_text("not a layout\n")
    assert cli.main(["spacing", str(path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}: unreadable GDS" in error


def test_empty_folder_fails(tmp_path, capsys):
    assert cli.main(["spacing", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{tmp_path}: no GDS in this folder" in error


def test_two_top_cells_fail(tmp_path, capsys):
    layout = kdb.Layout()
    for name in ("one", "two"):
        Drawing(name, layout).box("metal5", 0, 0, 1, 1)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert cli.main(["spacing", str(path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}: the GDS must hold one top cell, not 2 (one, two)" in error


def kit_values():
    return json.loads(spacing.rule_file().read_text())


def test_missing_rule_file_fails(tmp_path, capsys):
    path = tmp_path / "rules.json"
    gds = draw(tmp_path / "cell.gds", lines([0.4, 0.4], 0.3))
    assert cli.main(["spacing", str(gds), "--rules", str(path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}: cannot read the kit's DRC rule values" in error


def test_garbled_rule_file_names_the_line(tmp_path, capsys):
    path = tmp_path / "rules.json"
    path.write_text('{\n "drc_rules": {\n  "Mn_e": 0.24,\n  oops\n }\n}\n')
    gds = draw(tmp_path / "cell.gds", lines([0.4, 0.4], 0.3))
    assert cli.main(["spacing", str(gds), "--rules", str(path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}:4: garbled JSON" in error


@pytest.mark.parametrize("key, value, says", [("Mn_e", None, "Mn_e must be a positive number for rule M2.e"),
                                              ("M1_e_cr", "1.0", "M1_e_cr must be a positive number for rule M1.e"),
                                              ("TM2_bR_w", -5.0, "TM2_bR_w must be a positive number")])
def test_a_bad_rule_value_is_named(key, value, says, tmp_path):
    data = kit_values()
    if value is None:
        del data["drc_rules"][key]
    else:
        data["drc_rules"][key] = value
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data, indent=1))
    with pytest.raises(spacing.InputError) as caught:
        spacing.rules(path)
    print(caught.value)
    assert says in str(caught.value) and str(caught.value).startswith(str(path))


def test_a_width_of_an_odd_count_of_units_is_refused(tmp_path):
    data = kit_values()
    data["drc_rules"]["Mn_e_w"] = 0.391
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data, indent=1))
    gds = draw(tmp_path / "cell.gds", lines([0.4, 0.4], 0.3))
    with pytest.raises(spacing.InputError) as caught:
        spacing.check(gds, spacing.rules(path))
    print(caught.value)
    assert "rule M2.e's width of 0.391 um is an odd number" in str(caught.value)


def test_unknown_kit_fails(tmp_path, capsys):
    gds = draw(tmp_path / "cell.gds", lines([0.4, 0.4], 0.3))
    assert cli.main(["--kit", "nokit", "spacing", str(gds)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "unknown kit 'nokit'" in error
