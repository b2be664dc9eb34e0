# Controller

import copy
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from abode import cli, design, kit, schematic
from abode.layout import dca_cell, dca_ctrl, dca_flop
from abode.layout.primitives import LAYERS
from test_schematic import on_wire, placed, symbol_pins

ROOT = Path(__file__).resolve().parent.parent
DRAWN = {"activ", "gatpoly", "cont", "psd", "nwell", "metal1", "metal1.pin", "metal1.text", "via1", "metal2", "via2",
         "metal3", "metal3.pin", "metal3.text"}
PERIOD = 10e-9


def sizing(cells):
    data = copy.deepcopy(design.load())
    data["array"]["cells"] = cells
    return data


def netlisted(cells, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    data = sizing(cells)
    folder = tmp_path / "xschem"
    paths = schematic.write_controller(data, folder)
    print(f"wrote {', '.join(path.name for path in paths)}")
    ports = design.controller_ports(design.counter_bits(data))
    netlist = schematic.netlist(folder / "dca_ctrl.sch", tmp_path / "netlist", ports)
    print(f"netlisted {netlist.name}")
    return netlist


# Schematic

@pytest.mark.parametrize("cells, bits", [(4, 3), (32, 6)])
def test_netlist_has_the_ports_and_a_flop_per_bit(cells, bits, tmp_path, monkeypatch):
    print(f"controller of {cells} cells")
    text = netlisted(cells, tmp_path, monkeypatch).read_text()
    found = re.search(r"^\.subckt dca_ctrl (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    counts = [f"count_{bit}" for bit in range(bits)]
    assert found[1].split() == ["clk", "clr", "out", *counts, "vdd", "vss"]
    lines = found[2].strip().splitlines()
    flops = [line.split() for line in lines if line.startswith("x")]
    print(f"{len(flops)} flops, {len(lines) - len(flops)} transistors")
    assert [words[1:] for words in flops] == [["clk", f"d_{bit}", "clr", f"count_{bit}", "vdd", "vss", "dca_flop"] for bit in range(bits)]
    models = {line.split()[5] for line in lines if line.startswith("X")}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert all("l=0.13u" in line for line in lines if line.startswith("X"))


def test_committed_files_are_current():
    print("comparing xschem/dca_ctrl.sch and .sym")
    drawn, symbol = schematic.render_controller(design.load())
    assert (ROOT / "xschem" / "dca_ctrl.sch").read_text() == drawn
    assert (ROOT / "xschem" / "dca_ctrl.sym").read_text() == symbol


@pytest.mark.parametrize("cells", [4, 32])
def test_wires_meet_pins(cells):
    text = schematic.render_controller(sizing(cells))[0]
    wires = [tuple(float(value) for value in match) for match in re.findall(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.MULTILINE)]
    pins = []
    for symbol, x, y, rotation, flip in re.findall(r"^C \{(\S+)\} (\S+) (\S+) (\d) (\d) ", text, re.MULTILINE):
        pins += [placed(float(x), float(y), int(rotation), int(flip), point) for point in symbol_pins(symbol)]
    print(f"{cells} cells: {len(wires)} wires, {len(pins)} pins")
    for point in pins:
        assert any(on_wire(point, wire) for wire in wires), f"pin at {point} is not wired"
    for index, wire in enumerate(wires):
        for end in (wire[:2], wire[2:]):
            others = [other for number, other in enumerate(wires) if number != index]
            assert end in pins or any(on_wire(end, other) for other in others), f"wire end {end} is open"


@pytest.mark.parametrize("cells", [200, 24])
def test_cell_count_must_be_a_power_of_two(cells, tmp_path, capsys):
    print(f"abode schematic and layout with {cells} cells")
    path = tmp_path / "dca.json"
    path.write_text(json.dumps(sizing(cells), indent=1))
    out = tmp_path / "out"
    assert cli.main(["schematic", "--sizing", str(path), "--folder", str(out / "xschem"), "--netlist", str(out / "netlist")]) == 2
    assert cli.main(["layout", "dca", "--sizing", str(path), "--out", str(out / "gds")]) == 2
    errors = capsys.readouterr().err
    print(errors)
    assert errors.count(f"array.cells is {cells}, but the controller's binary counter needs a power of two") == 2
    assert not out.exists()


# Layout

@pytest.fixture(scope="module")
def drawn():
    data = design.load()
    return dca_ctrl.build(data), dca_cell.build(data, "dca_cell_u16"), design.counter_bits(data)


def test_layout_uses_metal3_at_most(drawn):
    controller, _, _ = drawn
    names = {value: name for name, value in LAYERS.items()}
    used = set()
    for index in controller.layout.layer_indexes():
        if not kdb.Region(controller.cell.begin_shapes_rec(index)).is_empty() or controller.cell.shapes(index).size():
            info = controller.layout.get_info(index)
            used.add(names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}"))
    print(f"layers: {sorted(used)}")
    assert used <= DRAWN


def test_flops_equal_the_delay_cell_flop(drawn):
    controller, cell, bits = drawn
    instances = list(controller.cell.each_inst())
    print(f"{len(instances)} instances of {sorted({instance.cell.name for instance in instances})}")
    assert len(instances) == bits and {instance.cell.name for instance in instances} == {dca_flop.NAME}
    # Compare layer by layer, because the two layouts hold different layers
    ours, theirs = controller.layout.cell(dca_flop.NAME), cell.layout.cell(dca_flop.NAME)
    infos = {str(layout.get_info(index)) for layout in (controller.layout, cell.layout) for index in layout.layer_indexes()}
    for info in sorted(infos):
        found = [kdb.Region(flop.shapes(layout.layer(kdb.LayerInfo.from_string(info))))
                 for flop, layout in ((ours, controller.layout), (theirs, cell.layout))]
        assert (found[0] ^ found[1]).is_empty(), f"the flops differ on {info}"
    assert ours.child_cells() == theirs.child_cells() == 0


def test_row_height_and_area(drawn):
    controller, cell, _ = drawn
    box, row = controller.cell.dbbox(), cell.cell.dbbox()
    print(f"controller {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2, delay cell {row.height():.2f} um high")
    assert (box.bottom, box.top) == (row.bottom, row.top)
    assert box.area() < 2500


def test_ports_are_labelled_on_their_tracks(drawn):
    controller, cell, bits = drawn
    labels = {}
    for metal in ("metal1", "metal3"):
        layer = controller.layout.layer(*LAYERS[f"{metal}.text"])
        for text in controller.cell.shapes(layer).each():
            labels[text.text_string] = (metal, text.dtext.y)
    print(f"labels: {labels}")
    assert set(labels) == set(design.controller_ports(bits))
    assert all(labels[port][0] == "metal3" for port in design.controller_ports(bits)[:-2])
    clear = [text.dtext.y for text in cell.cell.shapes(cell.layout.layer(*LAYERS["metal3.text"])).each() if text.text_string == "clr"]
    assert labels["clr"][1] == pytest.approx(clear[0])


# Counting

DECK = """controller bench: divide by {divide} at tt, out sampled in the middle of each period
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.option temp=27

vsupply vdd 0 1.2
vclock clock 0 pulse(0 1.2 10n 50p 50p 4.95n 10n)
vclear clr 0 pwl(0 1.2 2n 1.2 2.05n 0)

* clock through two inverters, out into the d of one flop
xbuffer_n1 clock_b clock 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuffer_p1 clock_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbuffer_n2 clk clock_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xbuffer_p2 clk clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcontroller clk clr out {counts} vdd 0 dca_ctrl
xload clk out clr q_load vdd 0 dca_flop

.control
set num_threads=1
tran 50p {stop} 0 20p
foreach sample {samples}
  meas tran out_$sample find v(out) at=$sample
{reads}
end
.endc
.end
"""


def test_out_is_high_for_n_periods_then_low_for_n(tmp_path, monkeypatch):
    cells, bits = 4, 3
    netlist = netlisted(cells, tmp_path, monkeypatch)
    # Edge j rises at j periods and loads the value of the period before it
    times = [f"{(j - 0.5) * PERIOD * 1e9:g}n" for j in range(1, 4 * cells + 1)]
    counts = [f"count_{bit}" for bit in range(bits)]
    reads = "\n".join(f"  meas tran {count}_$sample find v({count}) at=$sample" for count in counts)
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(divide=2 * cells, netlist=netlist, counts=" ".join(counts), stop=f"{4 * cells * 10 + 5}n",
                                samples=" ".join(times), reads=reads))
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")

    print(f"ngspice on the controller of {cells} cells over {4 * cells} periods at tt")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(tmp_path / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    log = (tmp_path / "run.log").read_text()
    assert done.returncode == 0, log[-2000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", log, re.MULTILINE)}

    # Logic levels at every sample
    out, state = [], []
    for time in times:
        levels = [values[f"{name}_{time}"] for name in ["out"] + counts]
        assert all(level < 0.12 or level > 1.08 for level in levels), f"{time}: levels {levels}"
        out.append(int(levels[0] > 0.6))
        state.append(sum(int(level > 0.6) << bit for bit, level in enumerate(levels[1:])))
    print(f"out   {out}")
    print(f"count {state}")
    assert state == [sample % (2 * cells) for sample in range(4 * cells)]
    assert out == ([1] * cells + [0] * cells) * 2
