# Sizing file

import math
from pathlib import Path

from . import kit
from .errors import InputError, line_of, read_json

DEFAULT = Path(__file__).resolve().parent.parent / "design" / "dca.json"

REQUIRED = {
    "l": (),
    "inverter1": ("wn", "wp", "fingers_n", "fingers_p"),
    "resistor": ("w", "l", "segments"),
    "unit": ("w", "l", "series"),
    "switch": ("w_per_unit", "finger_w"),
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
    for name, cell in data["cells"].items():
        units = cell.get("units")
        if not isinstance(units, int) or not 1 <= units <= 16:
            raise InputError(path, f"cell {name} needs a unit count from 1 to 16", line_of(text, name))
    return data


def switch(data, units):
    """Width and finger count of the bank switch, which scales with the unit count."""
    width = round(data["switch"]["w_per_unit"] * units, 4)
    fingers = max(1, math.ceil(width / data["switch"]["finger_w"] - 1e-9))
    return width, fingers


def cell(data, name):
    if name not in data["cells"]:
        raise InputError("design/dca.json", f"no cell named {name}")
    return data["cells"][name]
