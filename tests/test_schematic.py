# Delay cell schematic

import copy
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from abode import cli, design, kit, schematic, spice
from abode.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")

# Flop devices: name, drain, gate, source, bulk
FLOP = [
    ("MN1", "ckb", "co", "vss", "vss"), ("MP1", "ckb", "co", "vdd", "vdd"),
    ("MN2", "ck", "ckb", "vss", "vss"), ("MP2", "ck", "ckb", "vdd", "vdd"),
    ("MN3", "d", "ckb", "m", "vss"), ("MP3", "d", "ck", "m", "vdd"),
    ("MP4", "mb", "m", "vdd", "vdd"), ("MN4", "mb", "m", "vss", "vss"),
    ("MP5", "n1", "mb", "vdd", "vdd"), ("MP6", "n2", "clr", "n1", "vdd"), ("MP7", "m", "ckb", "n2", "vdd"),
    ("MN5", "m", "ck", "n3", "vss"), ("MN6", "n3", "mb", "vss", "vss"),
    ("MN7", "m", "ck", "n7", "vss"), ("MN8", "n7", "clr", "vss", "vss"),
    ("MN9", "mb", "ck", "sl", "vss"), ("MP8", "mb", "ckb", "sl", "vdd"),
    ("MP9", "n4", "sl", "vdd", "vdd"), ("MP10", "q", "clr", "n4", "vdd"),
    ("MN10", "q", "sl", "vss", "vss"), ("MN11", "q", "clr", "vss", "vss"),
    ("MP11", "n5", "q", "vdd", "vdd"), ("MP12", "sl", "ck", "n5", "vdd"),
    ("MN12", "sl", "ckb", "n6", "vss"), ("MN13", "n6", "q", "vss", "vss"),
]

# Keys whose absence must be named
DROPPED_KEYS = [("switch", "w_per_unit"), ("switch", "finger_w"), ("switch", "w_min"), ("resistor", "segments"),
            ("degeneration", "w"), ("degeneration", "ln"), ("degeneration", "lp")]


def variant(units, series=True):
    data = copy.deepcopy(design.load())
    data["unit"]["series"] = series
    data["cells"] = {f"dca_cell_u{units}": {"units": units}}
    return data, f"dca_cell_u{units}"


def um(value):
    return spice.micrometre(value)


def expected(data, name):
    l = um(data["l"])
    inverter1, inverter2, flop = data["inverter1"], data["inverter2"], data["flop"]
    resistor, sources, unit = data["resistor"], data["degeneration"], data["unit"]
    units = data["cells"][name]["units"]
    switch_w = max(round(units * data["switch"]["w_per_unit"], 6), data["switch"]["w_min"])
    switch_fingers = max(1, math.ceil(switch_w / data["switch"]["finger_w"] - 1e-9))
    devices = {
        "XMN1": (("a", "ci", "vss", "vss"), "sg13_lv_nmos", {"w": um(inverter1["wn"]), "l": l, "ng": str(inverter1["fingers_n"])}),
        "XMP1": (("a", "ci", "vdd", "vdd"), "sg13_lv_pmos", {"w": um(inverter1["wp"]), "l": l, "ng": str(inverter1["fingers_p"])}),
        "XMSW": (("b", "q", "vss", "vss"), "sg13_lv_nmos", {"w": um(switch_w), "l": l, "ng": str(switch_fingers)}),
        "XMN2": (("co", "s", "sn", "vss"), "sg13_lv_nmos", {"w": um(inverter2["wn"]), "l": l, "ng": str(inverter2["fingers_n"])}),
        "XMP2": (("co", "s", "sp", "vdd"), "sg13_lv_pmos", {"w": um(inverter2["wp"]), "l": l, "ng": str(inverter2["fingers_p"])}),
        "XRP2": (("vdd", "sp", "vss"), "rppd", {"w": um(sources["w"]), "l": um(sources["lp"]), "b": "0"}),
        "XRN2": (("sn", "vss", "vss"), "rppd", {"w": um(sources["w"]), "l": um(sources["ln"]), "b": "0"}),
    }

    # Series resistor, a to s through r_1 and on
    segments = resistor["segments"]
    nodes = ["a"] + [f"r_{i}" for i in range(1, segments)] + ["s"]
    for i in range(1, segments + 1):
        devices[f"XR1_{i}"] = ((nodes[i - 1], nodes[i], "vss"), "rppd",
                               {"w": um(resistor["w"]), "l": um(resistor["l"] / segments), "b": "0"})

    for device, drain, gate, source, bulk in FLOP:
        model, width = ("sg13_lv_nmos", flop["wn"]) if device[1] == "N" else ("sg13_lv_pmos", flop["wp"])
        devices["X" + device] = ((drain, gate, source, bulk), model, {"w": um(width), "l": l, "ng": "1"})
    capacitor = {"w": um(unit["w"]), "l": um(unit["l"])}
    for i in range(1, units + 1):
        if unit["series"]:
            devices[f"XC{i}A"] = (("s", f"mid_{i}"), "cap_cmim", capacitor)
            devices[f"XC{i}B"] = (("b", f"mid_{i}"), "cap_cmim", capacitor)
        else:
            devices[f"XC{i}"] = (("s", "b"), "cap_cmim", capacitor)
    return devices


def parse_devices(lines, nets=None):
    nets = nets or {}
    devices = {}
    for line in lines:
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(index for index, word in enumerate(words) if word in MODELS)
        parameters = dict(word.split("=", 1) for word in words[model + 1:])
        assert parameters.pop("m") == "1", line
        devices[words[0]] = (tuple(nets.get(net, net) for net in words[1:model]), words[model], parameters)
    return devices


def parse(path):
    """The top subcircuit's name, ports and devices, with the flop's devices on the nets of its instance."""
    text = path.read_text()
    blocks = re.findall(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert blocks, f"{path}: no .subckt block"
    subcircuits = {name: (ports.split(), body.splitlines()) for name, ports, body in blocks}
    top, ports, _ = blocks[0]
    lines = subcircuits[top][1]
    devices = parse_devices(lines)
    placed = [line.split() for line in lines if line.startswith("x")]
    assert [words[-1] for words in placed] == [schematic.FLOP], f"{path}: the flop is not placed once"
    flop_ports, flop_lines = subcircuits[schematic.FLOP]
    assert tuple(flop_ports) == schematic.FLOP_PORTS
    devices.update(parse_devices(flop_lines, dict(zip(flop_ports, placed[0][1:-1]))))
    return top, ports.split(), devices


def build(data, name, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    folder = tmp_path / "xschem"
    paths = schematic.write(data, name, folder)
    print(f"wrote {', '.join(path.name for path in paths)}")
    netlist = schematic.netlist(folder / f"{name}.sch", tmp_path / "netlist")
    print(f"netlisted {netlist.name}")
    assert (tmp_path / "home" / ".xschem").is_dir()
    return parse(netlist)


@pytest.mark.parametrize("units, switch", [(16, ("4.8u", "7")), (8, ("2.4u", "4")), (4, ("1.2u", "2")), (1, ("0.3u", "1"))])
def test_netlist_matches_sizing(units, switch, tmp_path, monkeypatch):
    print(f"cell with {units} series pairs")
    data, name = variant(units)

    # Unequal values, so that a swapped pair shows
    data["inverter1"].update(fingers_n=2, fingers_p=3)
    data["inverter2"].update(fingers_n=2, fingers_p=1)
    data["resistor"].update(l=7.25, segments=4)
    data["degeneration"].update(w=0.6, lp=6.5, ln=5.25)
    data["unit"]["l"] = 1.3
    data["switch"].update(w_per_unit=0.3, finger_w=0.7)

    subcircuit, ports, devices = build(data, name, tmp_path, monkeypatch)
    assert subcircuit == name
    assert ports == ["ci", "co", "d", "q", "clr", "vdd", "vss"]
    assert sum(model == "cap_cmim" for _, model, _ in devices.values()) == 2 * units
    assert sum(model == "rppd" for _, model, _ in devices.values()) == 4 + 2
    assert devices["XR1_4"][2]["l"] == "1.8125u" and devices["XRN2"][2]["l"] == "5.25u"
    assert (devices["XMSW"][2]["w"], devices["XMSW"][2]["ng"]) == switch
    assert devices == expected(data, name)


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_resistor_segments(segments, tmp_path, monkeypatch):
    print(f"series resistor in {segments} segments")
    data, name = variant(2)
    data["resistor"]["segments"] = segments
    _, _, devices = build(data, name, tmp_path, monkeypatch)
    chain = sorted(device for device in devices if device.startswith("XR1_"))
    assert chain == [f"XR1_{i}" for i in range(1, segments + 1)]
    inner = {node for device in chain for node in devices[device][0][:2]} - {"a", "s"}
    assert inner == {f"r_{i}" for i in range(1, segments)}
    assert devices == expected(data, name)


def test_clock_reaches_the_flop_through_ck(tmp_path, monkeypatch):
    print("gates of co, ckb and ck")
    data, name = variant(8)
    _, _, devices = build(data, name, tmp_path, monkeypatch)
    gated = {}
    for device, (nodes, model, _) in devices.items():
        if model.startswith("sg13_lv_"):
            gated.setdefault(nodes[1], set()).add(device)
    assert gated["co"] == {"XMP1", "XMN1"}
    assert gated["ckb"] == {"XMP2", "XMN2", "XMN3", "XMP7", "XMP8", "XMN12"}
    assert gated["ck"] == {"XMP3", "XMN5", "XMN7", "XMN9", "XMP12"}


def test_parallel_units(tmp_path, monkeypatch):
    print("cell with 3 units of one cap_cmim each")
    data, name = variant(3, series=False)
    _, _, devices = build(data, name, tmp_path, monkeypatch)
    assert sum(model == "cap_cmim" for _, model, _ in devices.values()) == 3
    assert devices == expected(data, name)


def test_symbol_is_instantiated(tmp_path, monkeypatch):
    print("instance of the cell symbol in a wrapper schematic")
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    data, name = variant(2)
    schematic.write(data, name, tmp_path)
    wrapper = tmp_path / "wrapper.sch"
    pins = {"ci": (-100, -40), "co": (100, -40), "d": (-100, 0), "q": (100, 0), "clr": (-100, 40),
            "vdd": (0, -100), "vss": (0, 100)}
    lines = [f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{i} lab={pin}}}" for i, (pin, (x, y)) in enumerate(pins.items())]
    wrapper.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                       f"C {{{name}.sym}} 0 0 0 0 {{name=x1}}\n" + "\n".join(lines) + "\n")
    text = schematic.netlist(wrapper, tmp_path / "netlist").read_text()
    assert f"x1 ci co d q clr vdd vss {name}" in text
    assert f".subckt {name} ci co d q clr vdd vss" in text


def test_resistor_value_text_by_hand():
    # 70e-6 / 0.5e-6 + 260 * 6.5 / (0.5 + 0.006) ohms, the kit symbol's expression with b = 0
    print(f"rppd 0.5 x 6.5 um reads {schematic.kilohm((0.5, 6.5))}")
    assert schematic.kilohm((0.5, 6.5)) == "3.48k"
    assert schematic.kilohm((0.5, 25.77)) == "13.4k"


def test_generated_note():
    data = design.load()
    for text in (schematic.render(data, "dca_cell_u16"), schematic.render_symbol(data, "dca_cell_u16")):
        first, second = text.splitlines()[:2]
        assert first.startswith("v {xschem version=")
        assert second.startswith("T {Generated by abode from abode/templates/") and "design/dca.json" in second


def test_committed_files_are_current():
    data = design.load()
    for name in data["cells"]:
        print(f"comparing xschem/{name}.sch and .sym")
        assert (ROOT / "xschem" / f"{name}.sch").read_text() == schematic.render(data, name)
        assert (ROOT / "xschem" / f"{name}.sym").read_text() == schematic.render_symbol(data, name)
    print("comparing xschem/dca_flop.sch and .sym")
    flop, symbol = schematic.render_flop(data)
    assert (ROOT / "xschem" / "dca_flop.sch").read_text() == flop
    assert (ROOT / "xschem" / "dca_flop.sym").read_text() == symbol
    print("comparing xschem/dca.sch")
    assert (ROOT / "xschem" / "dca.sch").read_text() == schematic.render_array(data)
    committed = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
    assert committed == set(data["cells"]) | {"dca_flop", "dca_ctrl", "dca"}


@pytest.mark.parametrize("units", [0, 17, 2.5])
def test_unit_count_out_of_range(units):
    print(f"unit count {units}")
    data = copy.deepcopy(design.load())
    data["cells"]["dca_cell_u16"]["units"] = units
    with pytest.raises(InputError, match="unit count from 1 to 16"):
        schematic.render(data, "dca_cell_u16")


def test_unit_count_limits_render():
    for units in (1, 16):
        print(f"unit count {units}")
        data, name = variant(units)
        assert schematic.render(data, name).count("sg13g2_pr/cap_cmim.sym") == 2 * units
        data, name = variant(units, series=False)
        assert schematic.render(data, name).count("sg13g2_pr/cap_cmim.sym") == units


def test_garbled_sizing_names_file_and_line(tmp_path):
    print("garbled JSON")
    path = tmp_path / "dca.json"
    path.write_text('{\n  "kit": "ihp-sg13g2",\n  "l": 0.13,,\n}\n')
    with pytest.raises(InputError, match=re.escape(f"{path}:3:")):
        design.load(path)


@pytest.mark.parametrize("group, key", DROPPED_KEYS)
def test_missing_new_key_names_file_and_key(group, key, tmp_path):
    print(f"sizing file without {group}.{key}")
    data = json.loads((ROOT / "design" / "dca.json").read_text())
    del data[group][key]
    path = tmp_path / "dca.json"
    text = json.dumps(data, indent=2)
    path.write_text(text)
    line = next(number for number, row in enumerate(text.splitlines(), 1) if f'"{group}"' in row)
    with pytest.raises(InputError, match=re.escape(f"{path}:{line}: missing '{group}.{key}'")):
        design.load(path)


def test_missing_degeneration_names_file(tmp_path):
    print("sizing file without degeneration")
    data = json.loads((ROOT / "design" / "dca.json").read_text())
    del data["degeneration"]
    path = tmp_path / "dca.json"
    path.write_text(json.dumps(data, indent=2))
    with pytest.raises(InputError, match=re.escape(f"{path}: missing 'degeneration'")):
        design.load(path)


def test_wrong_kit_names_file(tmp_path):
    print("sizing file for kit nokit")
    path = tmp_path / "dca.json"
    path.write_text((ROOT / "design" / "dca.json").read_text().replace('"ihp-sg13g2"', '"nokit"'))
    with pytest.raises(InputError, match=re.escape(str(path)) + ".*unknown kit 'nokit'"):
        design.load(path)


def test_missing_symbol_fails(tmp_path, monkeypatch):
    print("schematic with a symbol that does not exist")
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    data, name = variant(1)
    path = schematic.write(data, name, tmp_path)[0]
    path.write_text(path.read_text().replace("sg13g2_pr/rppd.sym", "sg13g2_pr/nothing.sym"))
    with pytest.raises(InputError, match=re.escape(str(path))):
        schematic.netlist(path, tmp_path / "netlist")


def test_missing_schematic_fails(tmp_path):
    print("schematic file that does not exist")
    with pytest.raises(InputError, match="absent.sch"):
        schematic.netlist(tmp_path / "absent.sch", tmp_path / "netlist")


# Outputs of the schematic command

def test_views_into_a_file_are_refused(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("readme")
    print("abode schematic --folder README.md")
    assert cli.main(["schematic", "--folder", str(readme)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith(f"abode: {readme}/") and f"cannot write ({readme} is a file, not a folder)" in error
    assert readme.read_text() == "readme"


def test_views_into_a_folder_that_cannot_be_written(tmp_path, refuse_writes, capsys):
    folder = tmp_path / "xschem"
    folder.mkdir()
    (folder / "dca.sch").write_text("old")
    refuse_writes(folder)
    print("abode schematic --folder into a folder that refuses writes")
    assert cli.main(["schematic", "--folder", str(folder)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "cannot write (Permission denied); nothing was put in place" in error
    assert list(folder.iterdir()) == [folder / "dca.sch"] and (folder / "dca.sch").read_text() == "old"


def test_netlists_that_cannot_be_written_put_no_view_in_place(few_variants, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    data = design.load(few_variants(1))
    readme = tmp_path / "README.md"
    readme.write_text("readme")
    print("views into xschem, netlists into README.md")
    with pytest.raises(InputError, match="README.md is a file, not a folder"):
        schematic.write_views(data, tmp_path / "xschem", readme)
    assert not (tmp_path / "xschem").exists() and readme.read_text() == "readme"


def test_views_hold_exactly_the_sized_variants(few_variants, tmp_path):
    data = design.load(few_variants(2))
    folder = tmp_path / "xschem"
    folder.mkdir()
    for level in range(1, 17):
        for suffix in (".sch", ".sym"):
            (folder / f"dca_cell_u{level:02d}{suffix}").write_text("old")
    (folder / "xschemrc").write_text("kept")
    schematic.write_all(data, folder)
    held = sorted(path.name for path in folder.iterdir())
    print(f"{folder.name} holds {', '.join(held)}")
    assert held == sorted(["dca_cell_u01.sch", "dca_cell_u01.sym", "dca_cell_u02.sch", "dca_cell_u02.sym",
                           "dca_flop.sch", "dca_flop.sym", "dca_ctrl.sch", "dca_ctrl.sym", "dca.sch", "xschemrc"])


def test_netlists_hold_exactly_the_sized_cells(few_variants, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    data = design.load(few_variants(1))
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    for level in range(1, 17):
        (netlists / f"dca_cell_u{level:02d}.spice").write_text("old")
    (netlists / "other.spice").write_text("kept")
    placed, removed = schematic.write_views(data, tmp_path / "xschem", netlists)
    held = sorted(path.name for path in netlists.iterdir())
    print(f"{netlists.name} holds {', '.join(held)}; {len(removed)} removed")
    assert held == ["dca.spice", "dca_cell_u01.spice", "dca_ctrl.spice", "other.spice"]
    assert len(removed) == 15 and netlists / "dca.spice" in placed
    parse(netlists / "dca_cell_u01.spice")


@pytest.mark.parametrize("variants", [2, 4])
def test_array_of_fewer_cells_netlists(variants, few_variants, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    data = design.load(few_variants(variants))
    schematic.write_views(data, tmp_path / "xschem", tmp_path / "netlist")
    text = (tmp_path / "netlist" / "dca.spice").read_text()
    controller = next(line.split() for line in text.splitlines() if line.startswith("xctrl "))
    bits = design.counter_bits(data)
    print(" ".join(controller))
    assert controller[1:-1] == [f"c_{2 * variants}", "clr", "ctrl_out", *(f"count_{bit}" for bit in range(bits)),
                                "vdd", "vss"]


# The kit missing

def good_netlist(tmp_path, monkeypatch):
    """The schematic of u01 and a good netlist of it in the out folder."""
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    data, name = variant(1)
    schematic.write(data, name, tmp_path / "xschem")
    good = schematic.netlist(tmp_path / "xschem" / f"{name}.sch", tmp_path / "netlist")
    return tmp_path / "xschem" / f"{name}.sch", good, good.read_text()


def test_netlist_without_the_kit_names_pdk_root(tmp_path, monkeypatch):
    path, good, text = good_netlist(tmp_path, monkeypatch)
    monkeypatch.delenv("PDK_ROOT")
    print("netlist with PDK_ROOT unset")
    with pytest.raises(InputError, match="PDK_ROOT: the environment variable PDK_ROOT is not set"):
        schematic.netlist(path, good.parent)
    assert good.read_text() == text


def test_schematic_command_without_the_kit_keeps_every_netlist(tmp_path, monkeypatch, capsys):
    path, good, text = good_netlist(tmp_path, monkeypatch)
    monkeypatch.delenv("PDK_ROOT")
    print("abode schematic --netlist with PDK_ROOT unset")
    assert cli.main(["schematic", "--folder", str(tmp_path / "views"), "--netlist", str(good.parent)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error == "abode: PDK_ROOT: the environment variable PDK_ROOT is not set\n"
    assert [item.name for item in good.parent.iterdir()] == [good.name] and good.read_text() == text


def test_netlist_of_a_missing_device_is_not_put_in_place(tmp_path, monkeypatch):
    path, good, text = good_netlist(tmp_path, monkeypatch)
    path.write_text(path.read_text().replace("sg13g2_pr/rppd.sym", "sg13g2_pr/nothing.sym"))
    print("netlist of a schematic with a symbol that does not exist")
    with pytest.raises(InputError, match=re.escape(str(path))):
        schematic.netlist(path, good.parent)
    assert good.read_text() == text


def test_a_netlist_holding_is_missing_is_refused(tmp_path, monkeypatch):
    path, good, text = good_netlist(tmp_path, monkeypatch)
    run = schematic.subprocess.run

    # Let xschem run, then mark a device missing as it does without the kit
    def missing(command, **options):
        done = run(command, **options)
        target = Path(command[command.index("-o") + 1]) / command[command.index("-N") + 1]
        target.write_text(target.read_text().replace("XMN1 ", "* IS MISSING : XMN1 ", 1))
        return done

    monkeypatch.setattr(schematic.subprocess, "run", missing)
    with pytest.raises(InputError, match="could not find a symbol: .*IS MISSING"):
        schematic.netlist(path, good.parent)
    assert good.read_text() == text


def test_a_failed_netlist_puts_no_view_or_netlist_in_place(few_variants, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    data = design.load(few_variants(1))
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    (netlists / "dca.spice").write_text("good")
    run = schematic.subprocess.run

    # Let xschem run, then mark a device of the controller missing
    def missing(command, **options):
        done = run(command, **options)
        target = Path(command[command.index("-o") + 1]) / command[command.index("-N") + 1]
        if target.name == "dca_ctrl.spice":
            target.write_text(target.read_text() + "* IS MISSING : xflop\n")
        return done

    monkeypatch.setattr(schematic.subprocess, "run", missing)
    print("views and netlists, the controller's netlist holding a missing device")
    with pytest.raises(InputError, match=re.escape(f"{tmp_path / 'xschem' / 'dca_ctrl.sch'}: xschem could not find")):
        schematic.write_views(data, tmp_path / "xschem", netlists)
    assert not (tmp_path / "xschem").exists() and list(netlists.iterdir()) == [netlists / "dca.spice"]
    assert (netlists / "dca.spice").read_text() == "good"


def test_xschem_output_is_cut_at_whole_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    data, name = variant(1)
    schematic.write(data, name, tmp_path)
    lines = [f"Error: undriven node: net_{index}" for index in range(60)]

    def failing(command, **options):
        return schematic.subprocess.CompletedProcess(command, 10, "\n".join(lines) + "\n", "")

    monkeypatch.setattr(schematic.subprocess, "run", failing)
    with pytest.raises(InputError) as caught:
        schematic.netlist(tmp_path / f"{name}.sch", tmp_path / "netlist")
    message = str(caught.value)
    print(message)
    shown = message.split("xschem exited with 10: ", 1)[1]
    parts = shown.split(" (and ")[0].split("; ")
    assert parts[0] == lines[0] and all(part in lines for part in parts)
    assert shown.endswith(f"(and {len(lines) - len(parts)} more lines)")


@pytest.mark.parametrize("output, shown", [
    ("", "no output"),
    ("Warning: open net: d\nnetlist done\n", "Warning: open net: d; netlist done"),
    ("x" * 500 + "\nError: last\n", "Error: last"),
    ("Error: " + "y" * 500 + "\nError: second\n", "Error: " + "y" * 500 + " (and 1 more lines)"),
])
def test_excerpt_keeps_whole_lines(output, shown):
    print(f"excerpt of {len(output)} characters")
    assert schematic.excerpt(output) == shown


# Drawing checks on the rendered schematics
LABELLED = {"ck", "ckb", "clr", "vdd", "vss"}
PORTS = {"ipin.sym", "opin.sym", "iopin.sym"}


DRAWN = ["dca_flop"] + list(design.load()["cells"])


def drawing(name):
    data = design.load()
    return schematic.render_flop(data)[0] if name == "dca_flop" else schematic.render(data, name)


def symbol_pins(symbol):
    """Pin centres of a symbol, from its own file in the kit, the xschem library or the project."""
    devices = Path(shutil.which("xschem")).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"
    folders = [kit.root() / "libs.tech" / "xschem", devices, ROOT / "xschem"]
    path = next(folder / symbol for folder in folders if (folder / symbol).is_file())
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=", path.read_text(), re.MULTILINE)
    return [((float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2) for x0, y0, x1, y1 in boxes]


def placed(x, y, rotation, flip, point):
    px, py = point
    if flip:
        px = -px
    for _ in range(rotation):
        px, py = -py, px
    return (round(x + px, 3), round(y + py, 3))


def on_wire(point, wire):
    (x, y), (x0, y0, x1, y1) = point, wire
    inside = min(x0, x1) <= x <= max(x0, x1) and min(y0, y1) <= y <= max(y0, y1)
    return inside and (x - x0) * (y1 - y0) == (y - y0) * (x1 - x0)


def test_flop_labels_only_clocks_clear_and_supplies():
    text = schematic.render_flop(design.load())[0]
    labels = re.findall(r"^C \{lab_pin\.sym\}.*lab=(\S+)\}", text, re.MULTILINE)
    names = re.findall(r"^C \{lab_wire\.sym\}.*lab=(\S+)\}", text, re.MULTILINE)
    print(f"{len(labels)} labels on {sorted(set(labels))}, names on {names}")
    assert set(labels) <= LABELLED
    assert len(names) == len(set(names))


@pytest.mark.parametrize("name", DRAWN)
def test_wires_meet_pins(name):
    text = drawing(name)
    wires = [tuple(float(value) for value in match)
             for match in re.findall(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.MULTILINE)]
    pins = {}
    for symbol, x, y, rotation, flip in re.findall(r"^C \{(\S+)\} (\S+) (\S+) (\d) (\d) ", text, re.MULTILINE):
        points = [placed(float(x), float(y), int(rotation), int(flip), point) for point in symbol_pins(symbol)]
        pins.setdefault(symbol, []).extend(points)
    print(f"{name}: {len(wires)} wires, {sum(len(points) for points in pins.values())} pins")

    # Every pin but a bare port lies on a wire
    for symbol, points in pins.items():
        if symbol in PORTS:
            continue
        for point in points:
            assert any(on_wire(point, wire) for wire in wires), f"{name}: pin of {symbol} at {point} is not wired"

    # Every wire ends on a pin or on another wire
    every_pin = {point for points in pins.values() for point in points}
    for index, wire in enumerate(wires):
        for end in (wire[:2], wire[2:]):
            others = [other for number, other in enumerate(wires) if number != index]
            assert end in every_pin or any(on_wire(end, other) for other in others), f"{name}: wire end {end} is open"


@pytest.mark.parametrize("name", DRAWN)
def test_texts_inside_the_frame(name):
    text = drawing(name)
    # An exported page ends at the frame, because xschem fits the page to lines, wires and symbols only
    frame = [tuple(float(value) for value in match) for match in re.findall(r"^L 2 (\S+) (\S+) (\S+) (\S+) ", text, re.MULTILINE)]
    assert len(frame) == 4
    left, right = min(line[0] for line in frame), max(line[0] for line in frame)
    top, bottom = min(line[1] for line in frame), max(line[1] for line in frame)
    texts = re.findall(r"^T \{([^}]*)\} (\S+) (\S+) 0 0 (\S+) ", text, re.MULTILINE)
    print(f"{name}: {len(texts)} texts in {left} {top} {right} {bottom}")
    for words, x, y, size in texts:
        # Allow 32 units a character at size 1, wider than the sans font that xschem exports
        width = 32 * float(size) * len(words)
        assert left < float(x) and float(x) + width < right and top < float(y) < bottom, f"{name}: {words!r} leaves the page"
