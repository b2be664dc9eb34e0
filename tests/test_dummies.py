# Dummy cell check

from pathlib import Path

import klayout.db as kdb
import pytest

from abode import cli, dummies
from abode.layout.primitives import Drawing

ROOT = Path(__file__).resolve().parent.parent
WIDTH, HEIGHT = 33.83, 13.85
PITCH = 34.83
CELLS = 4
RAIL = 0.6
TRACKS = {"ci": 7.0, "d": 8.0, "q": 8.5, "clr": 9.0}
CO = 7.5
RISE = ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1")


# Drawing a row

def delay_cell(layout, name, width=WIDTH, height=HEIGHT):
    """A delay cell of rails and port stubs, without devices."""
    drawing = Drawing(name, layout)
    drawing.box("metal1", 0, 0, width, RAIL)
    drawing.box("metal1", 0, height - RAIL, width, height)
    for port, y in TRACKS.items():
        x0 = 0.2 if port == "ci" else 2.5 + 2.5 * list(TRACKS).index(port)
        drawing.box("metal3", x0, y - 0.1, x0 + 2.0, y + 0.1)
        drawing.label("metal3", port, x0 + 0.1, y, x0, y - 0.1, x0 + 0.2, y + 0.1)
    drawing.box("metal3", width - 3.0, CO - 0.1, width - 0.2, CO + 0.1)
    drawing.label("metal3", "co", width - 2.9, CO, width - 3.0, CO - 0.1, width - 2.8, CO + 0.1)
    drawing.label("metal1", "vss", 0.2, RAIL / 2, 0.05, 0.05, 0.35, RAIL - 0.05)
    drawing.label("metal1", "vdd", 0.2, height - RAIL / 2, 0.05, height - RAIL + 0.05, 0.35, height - 0.05)
    return drawing


def pillar(top, x, y, lowest, highest, missing=()):
    """A square on every conductor from one layer up to another."""
    for name in RISE[RISE.index(lowest):RISE.index(highest) + 1]:
        if name not in missing:
            top.box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tie_down(top, x, missing=()):
    """ci to the vss rail through Metal3, Metal2 and Metal1."""
    top.box("metal3", x + 0.6, RAIL / 2 - 0.2, x + 0.8, TRACKS["ci"])
    pillar(top, x + 0.7, RAIL / 2, "metal1", "metal3", missing)


def tie_up(top, x, missing=()):
    """ci to the vss rail over TopMetal1."""
    pillar(top, x + 1.5, TRACKS["ci"], "metal3", "topmetal1")
    top.box("topmetal1", x + 3.0, RAIL / 2 - 0.2, x + 3.4, TRACKS["ci"] + 0.2)
    top.box("topmetal1", x + 1.3, TRACKS["ci"] - 0.2, x + 3.4, TRACKS["ci"] + 0.2)
    pillar(top, x + 3.2, RAIL / 2, "metal1", "topmetal1", missing)


def draw(path, cells=CELLS, shifts=None, lifts=None, variants=None, ties=None, missing=None, drop=(), label=True,
         pitch=PITCH):
    """A top cell dca with a row of delay cells, the first and the last tied as dummies unless told otherwise.

    shifts and lifts move cells by index in x and y (um), variants give a cell (width, height), ties name the
    tied indices, missing gives the via layers left out of a tie, drop leaves cells out.
    """
    shifts, lifts, variants, missing = shifts or {}, lifts or {}, variants or {}, missing or {}
    last = cells + 1
    ties = {0, last} if ties is None else ties
    top = Drawing("dca")
    layout = top.layout
    children = {}

    # Cells of the row
    for index in range(last + 1):
        if index in drop:
            continue
        size = variants.get(index, (WIDTH, HEIGHT))
        name = f"dca_cell_u{len(children) + 1:02d}" if size not in children else children[size].cell.name
        if size not in children:
            children[size] = delay_cell(layout, name, *size)
        x, y = index * pitch + shifts.get(index, 0.0), lifts.get(index, 0.0)
        top.cell.insert(kdb.DCellInstArray(children[size].cell.cell_index(), kdb.DTrans(x, y)))
        if index in ties:
            route = tie_up if index == last else tie_down
            route(top, x, missing.get(index, ()))
    layout.update()

    # Chain between the inner cells
    for index in range(1, cells):
        x = index * pitch
        top.box("metal3", x + WIDTH - 1.0, CO - 0.1, x + pitch + 0.5, CO + 0.1)
        top.box("metal3", x + pitch + 0.3, TRACKS["ci"] - 0.1, x + pitch + 0.5, CO + 0.1)

    # Other cells and the top cell's vss
    buffer = Drawing("dca_buffer", layout)
    buffer.box("metal1", 0, 0, 5.0, RAIL)
    top.cell.insert(kdb.DCellInstArray(buffer.cell.cell_index(), kdb.DTrans(-7.0, 0)))
    top.box("metal1", -8.0, 0, (last + 1) * pitch + 1.0, RAIL)
    if label:
        top.cell.shapes(top.layer("metal1.text")).insert(kdb.DText("vss", kdb.DTrans(-7.5, RAIL / 2)))
    top.write(path)
    print(f"drew {path.name}: {cells} cells between two dummies")
    return path


def failed(path, *words):
    """Run the check, expecting it to fail with every word in one problem."""
    with pytest.raises(dummies.DummyError) as caught:
        dummies.check(path)
    problems = caught.value.problems
    print("\n".join(problems))
    assert any(all(word in problem for word in words) for problem in problems), problems
    return problems


# Rows that pass

@pytest.mark.parametrize("cells", [CELLS, 1])
def test_good_row_passes(cells, tmp_path, capsys):
    path = draw(tmp_path / "dca.gds", cells=cells)
    row = dummies.check(path)
    assert [placement.tied for placement in row.placements] == [True] + [False] * cells + [True]
    assert {round(gap * row.dbu, 3) for gap in row.gaps} == {PITCH}
    assert cli.main(["dummies", str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert f"{cells + 2} delay cells at a pitch of {PITCH:.3f} um" in out and "dummy check passed" in out


def test_inner_cells_as_an_array_pass(tmp_path):
    path = draw(tmp_path / "dca.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("dca")
    inner = [instance for instance in top.each_inst()
             if instance.cell.name.startswith("dca_cell") and 0 < instance.dcplx_trans.disp.x < (CELLS + 1) * PITCH - 1]
    child = inner[0].cell_index
    for instance in inner:
        instance.delete()
    top.insert(kdb.DCellInstArray(child, kdb.DTrans(PITCH, 0), kdb.DVector(PITCH, 0), kdb.DVector(0, HEIGHT), CELLS, 1))
    layout.write(str(path))
    print(f"inner {CELLS} cells as one instance array")
    row = dummies.check(path)
    assert len(row.placements) == CELLS + 2 and row.placements[0].tied and row.placements[-1].tied


def test_two_cells_are_too_few(tmp_path):
    path = draw(tmp_path / "dca.gds", cells=0)
    failed(path, "holds 2 delay cells, fewer than 3")


# Dummies missing or misplaced

@pytest.mark.parametrize("end, index", [("first", 0), ("last", CELLS + 1)])
def test_removed_dummy_fails(end, index, tmp_path):
    path = draw(tmp_path / "dca.gds", drop={index})
    failed(path, f"delay cell {1 if index == 0 else CELLS + 1} ", f"is the {end} of the row but not a dummy")


@pytest.mark.parametrize("index", [0, CELLS + 1])
@pytest.mark.parametrize("shift, gap", [(0.005, None), (-0.005, None), ("pitch", 2 * PITCH)])
def test_dummy_off_pitch_fails(index, shift, gap, tmp_path):
    outward = -1 if index == 0 else 1
    move = outward * PITCH if shift == "pitch" else shift
    path = draw(tmp_path / "dca.gds", shifts={index: move})
    gap = gap or (PITCH - move if index == 0 else PITCH + move)
    end = "first" if index == 0 else "last"
    off = round(abs(move) * 1e3)
    problems = failed(path, "not at one pitch", f"{gap:.3f} um", f"the {end} dummy is {off} nm off the others' pitch")
    assert not any("overlap" in problem or "grid" in problem for problem in problems)


def test_dummy_off_grid_fails(tmp_path):
    path = draw(tmp_path / "dca.gds", shifts={0: 0.001})
    failed(path, "delay cell 1 ", "off the 5 nm grid")
    failed(path, "not at one pitch", f"{PITCH - 0.001:.3f} um from cell 1 to cell 2")


def test_inner_cell_off_row_fails(tmp_path):
    path = draw(tmp_path / "dca.gds", lifts={2: 0.005})
    failed(path, "do not lie in one row", "0.005 to 13.855 um at cell 3,")


def test_abutting_cells_pass(tmp_path):
    path = draw(tmp_path / "dca.gds", pitch=WIDTH)
    row = dummies.check(path)
    assert {round(gap * row.dbu, 3) for gap in row.gaps} == {WIDTH}


def test_overlapping_dummy_fails(tmp_path):
    path = draw(tmp_path / "dca.gds", shifts={0: PITCH - WIDTH + 0.005})
    failed(path, "delay cell 1 ", "overlap")


@pytest.mark.parametrize("index, end", [(0, "first"), (CELLS + 1, "last")])
@pytest.mark.parametrize("size", [(WIDTH + 0.005, HEIGHT), (WIDTH - 0.005, HEIGHT), (WIDTH, HEIGHT + 0.005)])
def test_dummy_of_another_footprint_fails(index, end, size, tmp_path):
    path = draw(tmp_path / "dca.gds", variants={index: size})
    failed(path, f"the {end} dummy", f"measures {size[0]:.3f} x {size[1]:.3f} um",
           f"not the delay cell's {WIDTH:.3f} x {HEIGHT:.3f} um")


def test_inner_cells_of_two_footprints_fail(tmp_path):
    path = draw(tmp_path / "dca.gds", variants={2: (WIDTH + 0.005, HEIGHT)})
    failed(path, "inner delay cells differ in size")


# Ties to vss

@pytest.mark.parametrize("index, end, via", [
    (0, "first", "via1"), (0, "first", "via2"),
    (CELLS + 1, "last", "via1"), (CELLS + 1, "last", "via2"), (CELLS + 1, "last", "via3"),
    (CELLS + 1, "last", "via4"), (CELLS + 1, "last", "topvia1")])
def test_dummy_not_tied_fails(index, end, via, tmp_path):
    path = draw(tmp_path / "dca.gds", missing={index: (via,)})
    failed(path, f"delay cell {index + 1} ", f"is the {end} of the row but not a dummy")


@pytest.mark.parametrize("index", [1, CELLS])
def test_inner_cell_tied_fails(index, tmp_path):
    path = draw(tmp_path / "dca.gds", ties={0, index, CELLS + 1})
    problems = failed(path, f"delay cell {index + 1} ", "has its ci on vss")
    assert len(problems) == 1


def test_top_without_vss_label_fails(tmp_path, capsys):
    path = draw(tmp_path / "dca.gds", label=False)
    failed(path, "no vss label on Metal1")
    assert cli.main(["dummies", str(path)]) == 1
    output = capsys.readouterr()
    print(output.out + output.err)
    assert "ci not traced" in output.out and "dummy check failed" in output.err


# Bad input

def test_missing_gds_fails(tmp_path, capsys):
    path = tmp_path / "dca.gds"
    assert cli.main(["dummies", str(path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}: cannot read the GDS" in error


@pytest.mark.parametrize("content", ["text", "truncated", "empty"])
def test_garbled_gds_fails(content, tmp_path, capsys):
    path = tmp_path / "dca.gds"
    if content == "truncated":
        data = draw(tmp_path / "whole.gds").read_bytes()
        path.write_bytes(data[:len(data) // 2])
    else:
        path.write_text("not a layout\n" if content == "text" else "")
    assert cli.main(["dummies", str(path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}: unreadable GDS" in error


def test_gds_without_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "other.gds"
    delay_cell(kdb.Layout(), "dca_cell_u01").write(path)
    assert cli.main(["dummies", str(path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{path}: the GDS has no cell named dca" in error


def test_default_gds_is_the_built_array():
    arguments = cli.located(cli.parser().parse_args(["dummies"]))
    print(arguments.gds)
    assert Path(arguments.gds) == ROOT / "build" / "gds" / "dca.gds"
