# Sizing file

import copy
import math
from pathlib import Path

from . import kit
from .errors import InputError, line_of, read_json

DESIGN = Path(__file__).resolve().parent.parent / "design"
DEFAULT = DESIGN / "dca.json"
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


def load(path=DEFAULT):
    path = Path(path)
    data, text = read_json(path, "sizing file")
    kit.check(data.get("kit", ""), f"{path}:{line_of(text, 'kit') or 1}")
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
