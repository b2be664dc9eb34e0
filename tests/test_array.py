# Array top cell

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from abode import cli, design
from abode.layout import dca
from abode.layout.primitives import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CELLS = 32


@pytest.fixture(scope="module")
def top():
    print("drawing the array")
    return dca.build(design.load())


def texts(cell, layer):
    """The texts of one layer in a cell itself, by string, with their positions."""
    index = cell.layout().find_layer(*LAYERS[f"{layer}.text"])
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text_string, []).append(shape.text_dpos)
    return found


def test_every_chain_and_state_net_is_labelled_in_the_top_cell(top):
    labels = set(texts(top.cell, "metal4")) | set(texts(top.cell, "metal3"))
    wanted = {f"c_{n}" for n in range(CELLS + 1)} | {f"q_{n}" for n in range(1, CELLS + 1)}
    wanted |= {"ctrl_out", "clk_in", "en", "clk_out"} | {f"count_{bit}" for bit in range(6)}
    print(f"{len(labels)} labels in the top cell")
    assert wanted <= labels
    assert {"vdd", "vss"} <= set(texts(top.cell, "metal1"))


def islands(top):
    """The Metal5 islands of the delay cells 1 to N, in the top cell's coordinates."""
    metal5 = top.layout.find_layer(*LAYERS["metal5"])
    found = kdb.Region()
    instances = sorted(top.cell.each_inst(), key=lambda instance: instance.dcplx_trans.disp.x)
    cells = [instance for instance in instances if top.layout.cell(instance.cell_index).name.startswith("dca_cell_")]
    for instance in cells[1:-1]:
        found.insert(kdb.Region(top.layout.cell(instance.cell_index).begin_shapes_rec(metal5)).transformed(
            instance.cplx_trans))
    return found.merged()


def top_metal(top, layer):
    return kdb.Region(top.cell.shapes(top.layout.find_layer(*LAYERS[layer])))


def test_the_top_cells_wiring_keeps_clear_of_every_island(top):
    keep = islands(top).sized(int(0.6 / top.layout.dbu))
    for layer in ("metal4", "metal5"):
        near = top_metal(top, layer) & keep
        print(f"{layer}: {near.count()} top-cell shapes within 0.6 um of an island")
        assert near.is_empty(), f"{layer} of the top cell near an island at {near.bbox().to_dtype(top.layout.dbu)}"


def test_the_island_keep_out_sees_a_line_under_a_bank(top):
    """A Metal4 line drawn through cell 16's bank must be seen."""
    x = top.origins[16] + 25.0
    line = kdb.Region(kdb.DBox(x - 5, 3.86, x + 5, 4.06).to_itype(top.layout.dbu))
    assert not (line & islands(top).sized(int(0.6 / top.layout.dbu))).is_empty()


def test_row_holds_dummies_cells_and_controller(top):
    names = [top.layout.cell(instance.cell_index).name for instance in top.cell.each_inst()]
    row = [name for _, name in design.array_row(design.load())]
    print(f"{len(names)} instances")
    assert sorted(names) == sorted(row + ["dca_in", "dca_out", "dca_ctrl"])
    assert top.cell.dbbox().area() < 20000


def test_area_and_pitch(top):
    print(f"pitch {top.pitch} um, area {top.cell.dbbox().area():.0f} um2")
    assert top.pitch == pytest.approx(33.83)
    gaps = {round(second - first, 4) for first, second in zip(top.origins, top.origins[1:])}
    assert gaps == {top.pitch}


def sizing_copy(tmp_path, change):
    data = json.loads(design.DEFAULT.read_text())
    change(data)
    path = tmp_path / "dca.json"
    path.write_text(json.dumps(data, indent=1))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda data: data["array"].update(cells=31), "array.cells is 31, but the controller's binary counter needs a power"),
    (lambda data: data["array"].update(cells=0), "array.cells must be a whole number of 2 or more, not 0"),
    (lambda data: data["array"].update(cells=16), "an array of 16 cells needs 8 variants, and the sizing names 16"),
    (lambda data: data["cells"].pop("dca_cell_u05"), "an array of 32 cells needs 16 variants, and the sizing names 15"),
])
def test_bad_array_is_refused(change, words, tmp_path, capsys):
    path = sizing_copy(tmp_path, change)
    print(f"abode layout dca --sizing {path.name}")
    assert cli.main(["layout", "dca", "--sizing", str(path), "--out", str(tmp_path / "gds")]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and words in error
    assert not (tmp_path / "gds").exists()


def test_wrong_kit_is_refused(tmp_path, capsys):
    print("abode --kit nokit layout dca")
    assert cli.main(["--kit", "nokit", "layout", "dca", "--out", str(tmp_path / "gds")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def shift_vias(top, index):
    """Via3 cuts on the d track of the cell at row index, in top-cell coordinates."""
    x0, x1, y = top.variant_ports(index)["d"]
    box = kdb.DBox(x0 - 0.2, y - 0.2, x1 + 0.2, y + 0.2)
    layer = top.layout.find_layer(*LAYERS["via3"])
    return [shape for shape in top.cell.shapes(layer).each_overlapping(box)]


def test_wire_cut_patch_removes_the_via_of_cell_16(top, tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "abode", copy / "abode", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "design", copy / "design")
    patch = ROOT / "tests" / "faults" / "q16_wire_cut.patch"
    print(f"applying {patch.name} to a copy")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True, text=True)
    script = ("import sys; from abode import design; from abode.layout import dca; top = dca.build(design.load()); "
              "from abode.layout.primitives import LAYERS; import klayout.db as kdb; "
              "layer = top.layout.find_layer(*LAYERS['via3']); "
              "print(*[len(list(top.cell.shapes(layer).each_overlapping(kdb.DBox(x0 - 0.2, y - 0.2, x1 + 0.2, y + 0.2))))"
              " for x0, x1, y in (top.variant_ports(index)['d'] for index in range(1, 33))])")
    done = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True)
    counts = [int(word) for word in done.stdout.split()]
    print(f"vias on the d tracks of cells 1 to 32 in the copy: {counts}")
    assert counts[15] == 0 and all(count >= 1 for index, count in enumerate(counts) if index != 15)
    assert [len(shift_vias(top, index)) >= 1 for index in range(1, CELLS + 1)] == [True] * CELLS


def test_controller_deck_probes_labelled_nets(top):
    deck = (ROOT / "benches" / "controller.sp").read_text()
    probed = set(re.findall(r"v\(xdut\.(\w+)\)", deck))
    labels = set(texts(top.cell, "metal4")) | set(texts(top.cell, "metal3"))
    print(f"the deck probes {len(probed)} nets inside the array")
    assert probed and probed <= labels
