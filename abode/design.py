# Sizing and characterisation files

import copy
import math
from pathlib import Path

from . import kit
from .errors import InputError, line_of, read_json
from .files import ROOT

DESIGN = ROOT / "design"
DEFAULT = DESIGN / "dca.json"
CHAR = DESIGN / "char"
CELL = DESIGN / "cell.json"

REQUIRED = {
    "l": (),
    "inverter1": ("wn", "wp", "fingers_n", "fingers_p"),
    "resistor": ("w", "l", "segments"),
    "unit": ("w", "l", "series"),
    "switch": ("w_per_unit", "finger_w", "w_min"),
    "inverter2": ("wn", "wp", "fingers_n", "fingers_p"),
    "degeneration": ("w", "ln", "lp"),
    "flop": ("wn", "wp"),
    "cells": (),
}


def load(path=DEFAULT, what="sizing file"):
    path = Path(path)
    data, text = read_json(path, what)
    if "kit" not in data:
        raise InputError(path, "missing 'kit'", 1)
    kit.check(data["kit"], f"{path}:{line_of(text, 'kit')}")
    for group, keys in REQUIRED.items():
        if group not in data:
            raise InputError(path, f"missing '{group}'")
        for key in keys:
            if key not in data[group]:
                raise InputError(path, f"missing '{group}.{key}'", line_of(text, group))
    if not isinstance(data["cells"], dict) or not data["cells"]:
        raise InputError(path, "no cell in 'cells'", line_of(text, "cells"))
    for name, cell in data["cells"].items():
        line = line_of(text, name)
        units = cell.get("units") if isinstance(cell, dict) else None
        if not isinstance(units, int) or isinstance(units, bool) or not 1 <= units <= 16:
            raise InputError(path, f"cell {name} needs a unit count from 1 to 16", line)
        length = cell.get("resistor_l", data["resistor"]["l"])
        if not isinstance(length, (int, float)) or isinstance(length, bool) or length <= 0:
            raise InputError(path, f"cell {name} needs a series resistor longer than 0 um", line)
    data["source"] = str(path)
    return data


def switch(data, units):
    """Width and finger count of the bank switch, which scales with the unit count down to the least contacted width."""
    width = max(round(data["switch"]["w_per_unit"] * units, 4), data["switch"]["w_min"])
    fingers = max(1, math.ceil(width / data["switch"]["finger_w"] - 1e-9))
    return width, fingers


def array_row(data):
    """The array's row as (instance, variant): a dummy, cells 1 to N, where cell n takes variant min(n, N + 1 - n),
    and a dummy. The dummies take the end cells' variant."""
    cells = data["array"]["cells"]
    names = list(data["cells"])
    if cells < 2 or cells % 2 or len(names) != cells // 2:
        raise InputError(data.get("source", DEFAULT), f"an array of {cells} cells needs {cells // 2} variants, "
                         f"and the sizing names {len(names)}")
    digits = max(2, len(str(cells)))
    row = [("xdummy_first", names[0])]
    row += [(f"xcell_{index:0{digits}d}", names[min(index, cells + 1 - index) - 1]) for index in range(1, cells + 1)]
    return row + [("xdummy_last", names[0])]


def counter_bits(data):
    """Bits of the controller's counter, which divides the array's clock by twice its cell count."""
    source = data.get("source", "design/dca.json")
    cells = data.get("array", {}).get("cells") if isinstance(data.get("array"), dict) else None
    if not isinstance(cells, int) or isinstance(cells, bool) or cells < 2:
        raise InputError(source, f"array.cells must be a whole number of 2 or more, not {cells!r}")
    if cells & (cells - 1):
        raise InputError(source, f"array.cells is {cells}, but the controller's binary counter needs a power of two")
    return cells.bit_length()


def controller_ports(bits):
    return ("clk", "clr", "out", *(f"count_{bit}" for bit in range(bits)), "vdd", "vss")


def cell(data, name):
    if name not in data["cells"]:
        raise InputError(data.get("source", "design/dca.json"), f"no cell named {name}")
    return data["cells"][name]


def variant(data, name):
    """The sizes of one cell variant: the shared sizes with the variant's own series resistor."""
    entry = cell(data, name)
    sizes = copy.deepcopy(data)
    sizes["resistor"]["l"] = entry.get("resistor_l", data["resistor"]["l"])
    return sizes


# Characterisation files

CHARACTERISED = {
    "stage": ("design", "conditions"),
    "inverter": ("conditions",),
    "mismatch": ("condition", "samples", "seed", "nominal", "pelgrom", "scales"),
}
CONDITION_KEYS = ("corner", "label", "vdd", "temp", "points", "fit")
FITS = {
    "stage": ("step_rise", "step_fall", "base_rise", "base_fall"),
    "inverter": ("rise", "fall"),
}


def check_note(path, data):
    """A generated file opens with its note."""
    if "note" not in data:
        raise InputError(path, "missing 'note'", 1)
    if next(iter(data)) != "note":
        raise InputError(path, "the first key must be 'note'", 1)


def read_characterisation(path, kind):
    """Read a characterisation file back; stops on a missing, garbled or incomplete one."""
    path = Path(path)
    data, text = read_json(path, "characterisation file")
    check_note(path, data)
    for key in CHARACTERISED[kind]:
        if key not in data:
            raise InputError(path, f"missing '{key}' in a {kind} characterisation")
    if kind == "mismatch":
        pelgrom = data["pelgrom"]
        for edge in ("rise", "fall"):
            if not isinstance(pelgrom, dict) or not isinstance(pelgrom.get(edge), dict) or "a_um" not in pelgrom[edge]:
                raise InputError(path, f"no Pelgrom fit of the {edge} step", line_of(text, "pelgrom"))
        return data

    # Conditions and their fits
    if not isinstance(data["conditions"], dict) or not data["conditions"]:
        raise InputError(path, "no condition", line_of(text, "conditions"))
    for name, condition in data["conditions"].items():
        line = line_of(text, name)
        if not isinstance(condition, dict):
            raise InputError(path, f"condition '{name}' must be an object", line)
        for key in CONDITION_KEYS:
            if key not in condition:
                raise InputError(path, f"condition '{name}' is missing '{key}'", line)
        for key in FITS[kind]:
            fitted = condition["fit"].get(key) if isinstance(condition["fit"], dict) else None
            if not isinstance(fitted, dict) or not isinstance(fitted.get("coefficients"), dict):
                raise InputError(path, f"condition '{name}' has no fit '{key}'", line)
    return data


def read_measured(path, what, body, centre):
    """A generated file of extracted steps, whose design must be the characterised cell."""
    path = Path(path)
    data, text = read_json(path, what)
    check_note(path, data)
    for key in ("design", body):
        if key not in data:
            raise InputError(path, f"missing '{key}'")
    if data["design"] != centre:
        raise InputError(path, f"the {what} were measured on another cell than the one characterised",
                         line_of(text, "design"))
    return path, data, text
