# Layout generators

import copy
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from abode import sizing
from abode.layout import dca_cell
from abode.layout.primitives import LAYERS

PORTS = {"ci", "co", "d", "q", "clr", "vdd", "vss"}
ROOT = Path(__file__).resolve().parent.parent


def shapes(drawing, name):
    return kdb.Region(drawing.cell.begin_shapes_rec(drawing.layer(name)))


def variant(units):
    data = copy.deepcopy(sizing.load())
    data["cells"] = {f"dca_cell_u{units}": {"units": units}}
    return data, f"dca_cell_u{units}"


@pytest.mark.parametrize("units", [1, 3, 4, 5, 8, 13, 16])
def test_bank_holds_the_unit_count(units):
    print(f"building {units} units")
    data, name = variant(units)
    drawing = dca_cell.build(data, name)
    mim = shapes(drawing, "mim")
    assert mim.count() == units
    for box in mim.each():
        assert box.bbox().width() == 1150 and box.bbox().height() == 1150
    assert mim.space_check(600).count() == 0
    assert shapes(drawing, "vmim").count() == units


def test_ports_are_labelled_on_metal():
    data, name = variant(16)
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
    assert set(found) == PORTS
    assert found["vdd"] == found["vss"] == "metal1"


def test_track_order_refuses_a_cycle():
    columns = [(0.6, ("g", "co"), ("g", "ckb")), (1.02, ("g", "ckb"), ("g", "co"))]
    with pytest.raises(ValueError, match="no track order"):
        dca_cell.track_order(columns, [])


def test_track_order_puts_lower_nets_below():
    columns = [(0.6, ("g", "co"), ("d", "d", True)), (1.02, ("d", "m", True), ("g", "ckb"))]
    order = dca_cell.track_order(columns, [])
    assert order.index("d") < order.index("co")
    assert order.index("ckb") < order.index("m")


def test_unequal_inverter_fingers_are_refused():
    data, name = variant(16)
    data["inverter1"]["fingers_n"] = 1
    with pytest.raises(ValueError, match="fingers"):
        dca_cell.build(data, name)


@pytest.mark.parametrize("units", [1, 2, 5, 16])
def test_plates_reach_their_tracks(units):
    print(f"checking the plate connections of {units} units")
    data, name = variant(units)
    drawing = dca_cell.build(data, name)
    topvia = shapes(drawing, "topvia1")
    top_plate = shapes(drawing, "topmetal1")
    assert topvia.count() == 1
    assert (topvia.sized(420) - top_plate).is_empty()
    metal5 = shapes(drawing, "metal5").merged()
    bottom_plate = max(metal5.each(), key=lambda polygon: polygon.area())
    assert shapes(drawing, "via4").interacting(kdb.Region(bottom_plate)).count() >= 1
    assert (shapes(drawing, "mim") - kdb.Region(bottom_plate)).is_empty()


def test_every_variant_has_one_footprint():
    print("comparing the footprints of 1 to 16 units")
    boxes = set()
    for units in range(1, 17):
        drawing = dca_cell.build(*variant(units))
        boxes.add(drawing.cell.dbbox().to_s())
    assert len(boxes) == 1


def test_layout_is_the_same_under_every_hash_seed(tmp_path):
    script = ("import sys; from abode import sizing; from abode.layout import dca_cell; "
              "print(dca_cell.track_order(dca_cell.place(sizing.load())[0], ['a', 's', 'b']))")
    orders = set()
    for seed in ("0", "1", "2", "3", "4"):
        print(f"track order with PYTHONHASHSEED={seed}")
        done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                              cwd=ROOT, env=os.environ | {"PYTHONHASHSEED": seed})
        orders.add(done.stdout)
    assert len(orders) == 1
