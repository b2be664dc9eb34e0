# Layout generators

import copy
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from abode import cli, design
from abode.layout import build_cells, dca_cell, dca_flop
from abode.layout.primitives import LAYERS, RULE, Drawing, pair_bank

PORTS = {"ci", "co", "d", "q", "clr", "vdd", "vss"}
ROOT = Path(__file__).resolve().parent.parent
PAIRS = range(1, 9)
NANOMETRE = 1000


def shapes(drawing, name):
    return kdb.Region(drawing.cell.begin_shapes_rec(drawing.layer(name)))


def variant(units):
    data = copy.deepcopy(design.load())
    data["cells"] = {f"dca_cell_u{units}": {"units": units}}
    return data, f"dca_cell_u{units}"


def islands(drawing):
    """The merged Metal5 polygons that carry MIM units."""
    mim = shapes(drawing, "mim")
    return [polygon for polygon in shapes(drawing, "metal5").merged().each()
            if mim.interacting(kdb.Region(polygon)).count()]


def nm(value):
    return round(value * NANOMETRE)


# Bank

@pytest.mark.parametrize("units", PAIRS)
def test_bank_holds_two_mims_per_unit(units):
    print(f"building {units} series pairs")
    data, name = variant(units)
    drawing = dca_cell.build(data, name)
    mim = shapes(drawing, "mim")
    vmim = shapes(drawing, "vmim")
    assert mim.count() == 2 * units
    for box in mim.each():
        assert box.bbox().width() == nm(data["unit"]["w"]) and box.bbox().height() == nm(data["unit"]["l"])
    assert mim.space_check(nm(RULE["mim_space"])).count() == 0
    assert vmim.count() == 2 * units
    assert vmim.inside(mim).count() == 2 * units


@pytest.mark.parametrize("units", [9, 12, 16])
def test_more_than_eight_pairs_are_refused(units):
    print(f"building {units} series pairs")
    data, name = variant(units)
    with pytest.raises(ValueError, match="1 to 8 pairs"):
        dca_cell.build(data, name)


def test_pair_bank_refuses_more_pairs_than_its_grid():
    print("pair bank of 4 columns asked for 9 pairs")
    with pytest.raises(ValueError, match="at most 8 pairs"):
        pair_bank(Drawing("bank"), 0, 5, 9, 1.15, 1.15, 4, 5)


def test_parallel_units_are_refused():
    print("building units that are not series pairs")
    data, name = variant(8)
    data["unit"]["series"] = False
    with pytest.raises(ValueError, match="series pairs"):
        dca_cell.build(data, name)


@pytest.mark.parametrize("units", PAIRS)
def test_each_pair_sits_on_its_own_island(units):
    print(f"checking the Metal5 islands of {units} pairs")
    data, name = variant(units)
    drawing = dca_cell.build(data, name)
    mim = shapes(drawing, "mim")
    metal5 = shapes(drawing, "metal5")
    found = islands(drawing)
    assert len(found) == units
    for island in found:
        region = kdb.Region(island)
        assert mim.inside(region).count() == 2
        # The middle node of a pair floats, so nothing may reach its island
        assert shapes(drawing, "via4").interacting(region).is_empty()
        assert shapes(drawing, "topvia1").interacting(region).is_empty()
    assert (mim.sized(nm(RULE["mim_m5"])) - metal5).is_empty()


@pytest.mark.parametrize("units", PAIRS)
def test_plates_reach_one_topvia_each(units):
    print(f"checking the TopMetal1 plates of {units} pairs")
    data, name = variant(units)
    drawing = dca_cell.build(data, name)
    mim = shapes(drawing, "mim")
    topvia = shapes(drawing, "topvia1")
    topmetal = shapes(drawing, "topmetal1").merged()
    plates = list(topmetal.each())
    assert len(plates) == 2
    assert topvia.count() == 2
    assert topmetal.space_check(nm(RULE["tm1_space"])).count() == 0

    # One TopVia1 on each plate, over a stack from a Metal3 track
    plate_of_via = {}
    for cut in topvia.each():
        cut_region = kdb.Region(cut)
        holders = [index for index, plate in enumerate(plates) if cut_region.inside(kdb.Region(plate)).count()]
        assert len(holders) == 1
        assert (cut_region.sized(nm(RULE["tm1_topvia"])) - kdb.Region(plates[holders[0]])).is_empty()
        for cut_layer in ("via4", "via3"):
            assert shapes(drawing, cut_layer).interacting(cut_region).count() == 1
        assert shapes(drawing, "metal3").interacting(cut_region).count() >= 1
        plate_of_via[holders[0]] = cut.bbox().center().x
    assert sorted(plate_of_via) == [0, 1]

    # The slow node lands left of the islands, the switched plate on the bar right of them
    slow, switched = sorted(plate_of_via, key=plate_of_via.get)
    assert plate_of_via[slow] < mim.bbox().left < mim.bbox().right < plate_of_via[switched]

    # One unit of every pair under each plate
    for plate in (slow, switched):
        assert mim.inside(kdb.Region(plates[plate])).count() == units
        assert shapes(drawing, "vmim").inside(kdb.Region(plates[plate])).count() == units
    for island in islands(drawing):
        pair = mim.inside(kdb.Region(island))
        assert pair.inside(kdb.Region(plates[slow])).count() == 1
        assert pair.inside(kdb.Region(plates[switched])).count() == 1


@pytest.mark.parametrize("units", PAIRS)
def test_every_variant_has_one_footprint(units):
    print(f"comparing the footprint of {units} pairs with that of 8")
    # Keep each drawing alive while its footprint is read
    peak = dca_cell.build(*variant(8))
    drawing = dca_cell.build(*variant(units))
    assert drawing.cell.dbbox().to_s() == peak.cell.dbbox().to_s()


# Devices

def test_ports_are_labelled_on_metal():
    data, name = variant(8)
    drawing = dca_cell.build(data, name)
    found = {}
    for metal in ("metal1", "metal3"):
        layer = drawing.layout.layer(*LAYERS[f"{metal}.pin"])
        pins = kdb.Region(drawing.cell.begin_shapes_rec(layer))
        for text in drawing.cell.shapes(layer).each():
            if text.is_text():
                point = text.text_pos
                assert pins.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() == 1
                found[text.text_string] = metal
    print(f"labels: {sorted(found)}")
    assert set(found) == PORTS
    assert found["vdd"] == found["vss"] == "metal1"


@pytest.mark.parametrize("units", PAIRS)
def test_switch_scales_with_the_unit_count(units):
    data, name = variant(units)
    width, fingers = design.switch(data, units)
    print(f"{units} pairs: switch {width} um in {fingers} fingers")
    assert width == pytest.approx(max(units * data["switch"]["w_per_unit"], data["switch"]["w_min"]))
    assert fingers == max(1, math.ceil(width / data["switch"]["finger_w"] - 1e-9))
    _, finger_w, columns = dca_cell.groups(data, units)[-1]
    gates = [bottom for top, bottom in columns if bottom[0] == "g"]
    assert len(gates) == fingers and {gate[1] for gate in gates} == {"q"}
    assert finger_w * fingers == pytest.approx(width)


def test_switch_figures_of_the_design():
    data = design.load()
    for units, figures in ((1, (0.3, 1)), (2, (0.5, 1)), (4, (1.0, 1)), (5, (1.25, 2)), (6, (1.5, 2)), (8, (2.0, 2))):
        print(f"{units} pairs: switch {figures[0]} um in {figures[1]} fingers")
        assert design.switch(data, units) == figures


def test_clock_inverters_drive_the_flop():
    print("gates of co, ckb and ck")
    data, _ = variant(8)
    gates = {}
    for group in dca_cell.groups(data, 8):
        if group is None:
            continue
        for top, bottom in group[2]:
            for element in (top, bottom):
                if element is not None and element[0] == "g":
                    gates[element[1]] = gates.get(element[1], 0) + 1
    # co reaches only the first clock inverter, ck and ckb every clocked device
    assert (gates["co"], gates["ck"], gates["ckb"]) == (2, 5, 6)


@pytest.mark.parametrize("segments", [3, 4, 5])
def test_resistors_follow_the_sizing(segments):
    print(f"series resistor in {segments} segments")
    data, name = variant(8)
    data["resistor"]["segments"] = segments
    data["degeneration"].update(lp=6.5, ln=5.25, w=0.6)
    drawing = dca_cell.build(data, name)
    bodies = [box.bbox() for box in shapes(drawing, "polyres").each()]
    assert len(bodies) == segments + 2
    expected = [(data["resistor"]["w"], data["resistor"]["l"] / segments)] * segments
    expected += [(0.6, 6.5), (0.6, 5.25)]
    found = sorted((box.width(), box.height()) for box in bodies)
    for (width, height), (w, l) in zip(found, sorted((nm(w), nm(l)) for w, l in expected)):
        # Both ends of a body sit on the 5 nm grid
        assert width == w and abs(height - l) <= 5

    # Upright segments side by side
    series = [box for box in bodies if box.width() == nm(data["resistor"]["w"])]
    assert all(box.height() > box.width() for box in bodies)
    assert len({box.center().y for box in series}) == 1 and len({box.center().x for box in series}) == segments


@pytest.mark.parametrize("segments", [1, 2])
def test_resistor_too_long_for_the_cell_is_refused(segments):
    print(f"series resistor in {segments} segments")
    data, name = variant(8)
    data["resistor"]["segments"] = segments
    with pytest.raises(ValueError, match=f"in {segments} segments is longer than the"):
        dca_cell.build(data, name)


def test_longest_resistor_keeps_metal1_space_to_the_rails():
    data, name = variant(8)
    longest = dca_cell.longest_resistor(data, 8)
    print(f"series resistor of {longest - 0.015:.3f} um, the longest the cell holds")
    data["resistor"]["l"] = longest - 0.015
    drawing = dca_cell.build(data, name)
    assert shapes(drawing, "metal1").space_check(nm(RULE["m1_space"])).count() == 0
    data["resistor"]["l"] = longest + 0.03
    with pytest.raises(ValueError) as refused:
        dca_cell.build(data, name)
    print(refused.value)
    assert f"series resistor of {longest + 0.03:.3f} um in 3 segments is longer than the {longest:.3f} um" in str(refused.value)


def test_variant_resistor_comes_from_its_own_entry():
    data, name = variant(3)
    data["cells"][name]["resistor_l"] = 21.81
    drawing = dca_cell.build(data, name)
    series = [box.bbox() for box in shapes(drawing, "polyres").each() if box.bbox().width() == nm(data["resistor"]["w"])]
    lengths = sorted(box.height() for box in series)
    print(f"bodies {lengths} nm; the shared sizes hold {data['resistor']['l']} um")
    assert len(series) == data["resistor"]["segments"] + 2
    assert sum(abs(length - nm(21.81 / 3)) <= 5 for length in lengths) == data["resistor"]["segments"]


@pytest.mark.parametrize("segments", [3, 4, 5])
def test_resistors_stay_inside_the_cell(segments):
    print(f"series resistor in {segments} segments against the cell's rails")
    data, name = variant(8)
    data["resistor"]["segments"] = segments
    drawing = dca_cell.build(data, name)
    peak_drawing = dca_cell.build(*variant(8))
    peak = peak_drawing.cell.dbbox()
    resistors = shapes(drawing, "extblock")
    assert resistors.count() == segments + 2
    assert resistors.bbox().bottom >= 0 and resistors.bbox().top <= nm(peak.top)
    assert drawing.cell.dbbox().height() == pytest.approx(peak.height())


@pytest.mark.parametrize("stage", ["inverter1", "inverter2"])
def test_unequal_inverter_fingers_are_refused(stage):
    print(f"{stage} with one NMOS finger more than PMOS fingers")
    data, name = variant(8)
    data[stage]["fingers_n"] = data[stage]["fingers_p"] + 1
    with pytest.raises(ValueError, match="fingers"):
        dca_cell.build(data, name)


# Flop

def flattened(drawing):
    """Each layer's merged polygons and texts, through every level of the hierarchy."""
    found = {}
    for index in drawing.layout.layer_indexes():
        info = drawing.layout.get_info(index)
        texts = []
        shapes = drawing.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                texts.append((text.string, text.x, text.y))
            shapes.next()
        found[(info.layer, info.datatype)] = (kdb.Region(drawing.cell.begin_shapes_rec(index)).merged(), sorted(texts))
    return found


def gates(cell, layout):
    """The channels drawn in one cell, not in its children."""
    poly = kdb.Region(cell.shapes(layout.layer(*LAYERS["gatpoly"])))
    activ = kdb.Region(cell.shapes(layout.layer(*LAYERS["activ"])))
    return (poly & activ).merged().count()


def gate_count(groups):
    return sum(element is not None and element[0] == "g" for group in groups if group for column in group[2] for element in column)


def test_every_variant_places_one_flop():
    data = design.load()
    drawings = {}
    for name in data["cells"]:
        drawing = dca_cell.build(data, name)
        instances = list(drawing.cell.each_inst())
        print(f"{name}: {len(instances)} instance of {sorted({instance.cell.name for instance in instances})}")
        assert len(instances) == 1
        assert instances[0].cell.name == dca_flop.NAME
        assert instances[0].cell.child_cells() == 0
        drawings[name] = drawing
    first, *others = drawings
    flop = drawings[first].layout.cell(dca_flop.NAME)
    for name in others:
        print(f"comparing the flop of {name} with that of {first}")
        assert kdb.LayoutDiff().compare(flop, drawings[name].layout.cell(dca_flop.NAME), kdb.LayoutDiff.SmartCellMapping)


@pytest.mark.parametrize("units", PAIRS)
def test_flattened_variant_equals_a_flat_drawing(units):
    print(f"flattening {units} pairs against the flop drawn in the cell itself")
    data, name = variant(units)
    # Keep both drawings alive while their regions are read
    drawings = dca_cell.build(data, name), dca_cell.build(data, name, flat=True)
    placed, flat = (flattened(drawing) for drawing in drawings)
    assert set(placed) == set(flat)
    for layer, (region, texts) in flat.items():
        assert (placed[layer][0] ^ region).is_empty(), f"layer {layer[0]}/{layer[1]} differs"
        assert placed[layer][1] == texts


@pytest.mark.parametrize("units", PAIRS)
def test_every_track_is_one_piece(units):
    data, name = variant(units)
    order = dca_cell.track_order(dca_cell.place(data, units)[0], dca_cell.PASSIVE_NETS)
    drawing = dca_cell.build(data, name)
    pieces = shapes(drawing, "metal3").merged().count()
    print(f"{units} pairs: {pieces} Metal3 pieces for {len(order)} tracks")
    # A track that the flop shares must join its part in the flop
    assert pieces == len(order)


def test_flop_devices_sit_in_the_flop_cell():
    data, name = variant(8)
    drawing = dca_cell.build(data, name)
    flop = drawing.layout.cell(dca_flop.NAME)
    in_flop = gate_count(dca_flop.groups(data))
    expected = (in_flop, gate_count(dca_cell.groups(data, 8)) - in_flop)
    found = (gates(flop, drawing.layout), gates(drawing.cell, drawing.layout))
    print(f"channels in the flop and in the cell {found}, expected {expected}")
    assert found == expected
    # The variant labels the ports, so the flop adds no text
    assert not any(flop.shapes(drawing.layout.layer(*LAYERS[f"{metal}.text"])).size() for metal in ("metal1", "metal2", "metal3"))


def test_flop_needs_a_track_for_each_net():
    data, _ = variant(8)
    row = dca_cell.flop_frame(dca_cell.frame(data, 8))
    row = row._replace(tracks={net: y for net, y in row.tracks.items() if net != "sl"})
    with pytest.raises(ValueError, match="no track for the flop's nets sl"):
        dca_flop.build(data, row)


# Tracks

def test_track_order_refuses_a_cycle():
    columns = [(0.6, ("g", "co"), ("g", "ckb")), (1.02, ("g", "ckb"), ("g", "co"))]
    with pytest.raises(ValueError, match="no track order"):
        dca_cell.track_order(columns, [])


def test_track_order_puts_lower_nets_below():
    columns = [(0.6, ("g", "co"), ("d", "d", True)), (1.02, ("d", "m", True), ("g", "ckb"))]
    order = dca_cell.track_order(columns, [])
    assert order.index("d") < order.index("co")
    assert order.index("ckb") < order.index("m")


def test_layout_is_the_same_under_every_hash_seed(tmp_path):
    script = ("import sys; from abode import design; from abode.layout import dca_cell; "
              "print(dca_cell.track_order(dca_cell.place(design.load(), 8)[0], ['a', 's', 'b', 'sp', 'sn']))")
    orders = set()
    for seed in ("0", "1", "2", "3", "4"):
        print(f"track order with PYTHONHASHSEED={seed}")
        done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                              cwd=ROOT, env=os.environ | {"PYTHONHASHSEED": seed})
        orders.add(done.stdout)
    assert len(orders) == 1


# Outputs of the layout command

def test_layout_into_a_file_is_refused(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("readme")
    print("abode layout dca --out README.md")
    assert cli.main(["layout", "dca", "--out", str(readme)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith(f"abode: {readme}/") and "cannot write" in error
    assert f"{readme} is a file, not a folder" in error
    assert readme.read_text() == "readme" and list(tmp_path.iterdir()) == [readme]


def test_layout_into_a_folder_that_cannot_be_written(tmp_path, refuse_writes, capsys):
    folder = tmp_path / "gds"
    folder.mkdir()
    (folder / "dca.gds").write_text("old")
    refuse_writes(folder)
    print("abode layout dca --out into a folder that refuses writes")
    assert cli.main(["layout", "dca", "--out", str(folder)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "cannot write (Permission denied); nothing was put in place" in error
    assert list(folder.iterdir()) == [folder / "dca.gds"] and (folder / "dca.gds").read_text() == "old"


@pytest.mark.parametrize("variants", [1, 2, 4])
def test_gds_folder_holds_exactly_the_sized_cells(variants, few_variants, tmp_path, capsys):
    sizing = few_variants(variants)
    folder = tmp_path / "gds"
    folder.mkdir()
    for level in range(1, 17):
        (folder / f"dca_cell_u{level:02d}.gds").write_text("old")
    (folder / "dca_flop.gds").write_text("kept")
    (folder / "notes.txt").write_text("kept")
    assert cli.main(["layout", "dca", "--sizing", str(sizing), "--out", str(folder)]) == 0
    cells = [f"dca_cell_u{level:02d}" for level in range(1, variants + 1)] + ["dca_ctrl", "dca"]
    held = sorted(path.name for path in folder.iterdir())
    print(f"{folder.name} holds {', '.join(held)}")
    assert held == sorted([f"{cell}.gds" for cell in cells] + ["dca_flop.gds", "notes.txt"])
    for cell in cells:
        layout = kdb.Layout()
        layout.read(str(folder / f"{cell}.gds"))
        assert layout.top_cell().name == cell


def test_build_cells_reports_the_removed_gds(few_variants, tmp_path):
    data = design.load(few_variants(2))
    folder = tmp_path / "gds"
    folder.mkdir()
    (folder / "dca_cell_u05.gds").write_text("old")
    placed, removed = build_cells(data, folder)
    print(f"placed {len(placed)}, removed {[path.name for path in removed]}")
    assert [path.name for path in placed] == ["dca_cell_u01.gds", "dca_cell_u02.gds", "dca_ctrl.gds", "dca.gds"]
    assert removed == [folder / "dca_cell_u05.gds"]
