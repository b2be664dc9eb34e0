# Delay cell schematic

import copy
import re
from pathlib import Path

import pytest

from abode import schematic, sizing
from abode.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")

# Flop devices: name, drain, gate, source, bulk
FLOP = [
    ("MN3", "ckb", "co", "vss", "vss"), ("MP3", "ckb", "co", "vdd", "vdd"),
    ("MN4", "d", "ckb", "m", "vss"), ("MP4", "d", "co", "m", "vdd"),
    ("MP5", "mb", "m", "vdd", "vdd"), ("MN5", "mb", "m", "vss", "vss"),
    ("MP6", "n1", "mb", "vdd", "vdd"), ("MP7", "n2", "clr", "n1", "vdd"), ("MP8", "m", "ckb", "n2", "vdd"),
    ("MN6", "m", "co", "n3", "vss"), ("MN7", "n3", "mb", "vss", "vss"),
    ("MN8", "m", "co", "n7", "vss"), ("MN14", "n7", "clr", "vss", "vss"),
    ("MN9", "mb", "co", "sl", "vss"), ("MP9", "mb", "ckb", "sl", "vdd"),
    ("MP10", "n4", "sl", "vdd", "vdd"), ("MP11", "q", "clr", "n4", "vdd"),
    ("MN10", "q", "sl", "vss", "vss"), ("MN11", "q", "clr", "vss", "vss"),
    ("MP12", "n5", "q", "vdd", "vdd"), ("MP13", "sl", "co", "n5", "vdd"),
    ("MN12", "sl", "ckb", "n6", "vss"), ("MN13", "n6", "q", "vss", "vss"),
]


def variant(units, series=False):
    data = copy.deepcopy(sizing.load())
    data["unit"]["series"] = series
    data["cells"] = {f"dca_cell_u{units}": {"units": units}}
    return data, f"dca_cell_u{units}"


def um(value):
    return schematic.micrometre(value)


def expected(data, name):
    l = um(data["l"])
    inverter1, inverter2, flop = data["inverter1"], data["inverter2"], data["flop"]
    switch, unit = data["switch"], data["unit"]
    devices = {
        "XMN1": (("a", "ci", "vss", "vss"), "sg13_lv_nmos", {"w": um(inverter1["wn"]), "l": l, "ng": str(inverter1["fingers_n"])}),
        "XMP1": (("a", "ci", "vdd", "vdd"), "sg13_lv_pmos", {"w": um(inverter1["wp"]), "l": l, "ng": str(inverter1["fingers_p"])}),
        "XR1": (("a", "s", "vss"), "rppd", {"w": um(data["resistor"]["w"]), "l": um(data["resistor"]["l"]), "b": "0"}),
        "XMSW": (("b", "q", "vss", "vss"), "sg13_lv_nmos", {"w": um(switch["w"]), "l": l, "ng": str(switch["fingers"])}),
        "XMN2": (("co", "s", "vss", "vss"), "sg13_lv_nmos", {"w": um(inverter2["wn"]), "l": l, "ng": str(inverter2["fingers_n"])}),
        "XMP2": (("co", "s", "vdd", "vdd"), "sg13_lv_pmos", {"w": um(inverter2["wp"]), "l": l, "ng": str(inverter2["fingers_p"])}),
    }
    for device, drain, gate, source, bulk in FLOP:
        model, width = ("sg13_lv_nmos", flop["wn"]) if device[1] == "N" else ("sg13_lv_pmos", flop["wp"])
        devices["X" + device] = ((drain, gate, source, bulk), model, {"w": um(width), "l": l, "ng": "1"})
    capacitor = {"w": um(unit["w"]), "l": um(unit["l"])}
    for i in range(1, data["cells"][name]["units"] + 1):
        if unit["series"]:
            devices[f"XC{i}A"] = (("s", f"mid_{i}"), "cap_cmim", capacitor)
            devices[f"XC{i}B"] = ((f"mid_{i}", "b"), "cap_cmim", capacitor)
        else:
            devices[f"XC{i}"] = (("s", "b"), "cap_cmim", capacitor)
    return devices


def parse(path):
    text = path.read_text()
    header = re.search(r"^\.subckt (\S+) (.*)$", text, re.MULTILINE)
    assert header, f"{path}: no .subckt line"
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(index for index, word in enumerate(words) if word in MODELS)
        parameters = dict(word.split("=", 1) for word in words[model + 1:])
        assert parameters.pop("m") == "1", line
        devices[words[0]] = (tuple(words[1:model]), words[model], parameters)
    return header.group(1), header.group(2).split(), devices


def build(data, name, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    folder = tmp_path / "xschem"
    paths = schematic.write(data, name, folder)
    print(f"wrote {', '.join(path.name for path in paths)}")
    netlist = schematic.netlist(folder / f"{name}.sch", tmp_path / "netlist")
    print(f"netlisted {netlist.name}")
    assert (tmp_path / "home" / ".xschem").is_dir()
    return parse(netlist)


@pytest.mark.parametrize("units", [16, 4])
def test_netlist_matches_sizing(units, tmp_path, monkeypatch):
    print(f"cell with {units} units")
    data, name = variant(units)

    # Unequal values, so that a swapped pair shows
    data["inverter1"].update(fingers_n=2, fingers_p=3)
    data["inverter2"].update(fingers_n=2, fingers_p=1)
    data["resistor"]["l"] = 7.25
    data["unit"]["l"] = 1.3
    data["switch"]["fingers"] = 3

    subcircuit, ports, devices = build(data, name, tmp_path, monkeypatch)
    assert subcircuit == name
    assert ports == ["ci", "co", "d", "q", "clr", "vdd", "vss"]
    assert sum(model == "cap_cmim" for _, model, _ in devices.values()) == units
    assert devices["XR1"][2]["l"] == "7.25u" and devices["XMSW"][2]["ng"] == "3"
    assert devices == expected(data, name)


def test_series_units(tmp_path, monkeypatch):
    print("cell with 3 units of two series cap_cmim")
    data, name = variant(3, series=True)
    _, _, devices = build(data, name, tmp_path, monkeypatch)
    assert sum(model == "cap_cmim" for _, model, _ in devices.values()) == 6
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


def test_generated_note():
    data = sizing.load()
    for text in (schematic.render(data, "dca_cell_u16"), schematic.render_symbol(data, "dca_cell_u16")):
        first, second = text.splitlines()[:2]
        assert first.startswith("v {xschem version=")
        assert second.startswith("T {Generated by abode from abode/templates/") and "design/dca.json" in second


def test_committed_files_are_current():
    data = sizing.load()
    for name in data["cells"]:
        print(f"comparing xschem/{name}.sch and .sym")
        assert (ROOT / "xschem" / f"{name}.sch").read_text() == schematic.render(data, name)
        assert (ROOT / "xschem" / f"{name}.sym").read_text() == schematic.render_symbol(data, name)


@pytest.mark.parametrize("units", [0, 17, 2.5])
def test_unit_count_out_of_range(units):
    print(f"unit count {units}")
    data = copy.deepcopy(sizing.load())
    data["cells"]["dca_cell_u16"]["units"] = units
    with pytest.raises(InputError, match="unit count from 1 to 16"):
        schematic.render(data, "dca_cell_u16")


def test_unit_count_limits_render():
    for units in (1, 16):
        print(f"unit count {units}")
        data, name = variant(units)
        assert schematic.render(data, name).count("sg13g2_pr/cap_cmim.sym") == units


def test_garbled_sizing_names_file_and_line(tmp_path):
    print("garbled JSON")
    path = tmp_path / "dca.json"
    path.write_text('{\n  "kit": "ihp-sg13g2",\n  "l": 0.13,,\n}\n')
    with pytest.raises(InputError, match=re.escape(f"{path}:3:")):
        sizing.load(path)


def test_wrong_kit_names_file(tmp_path):
    print("sizing file for kit nokit")
    path = tmp_path / "dca.json"
    path.write_text((ROOT / "design" / "dca.json").read_text().replace('"ihp-sg13g2"', '"nokit"'))
    with pytest.raises(InputError, match=re.escape(str(path)) + ".*unknown kit 'nokit'"):
        sizing.load(path)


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
