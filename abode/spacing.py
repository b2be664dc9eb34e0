# Wide-line space check

import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as kdb

from . import kit
from .errors import InputError, line_of, read_json
from .files import project, shown
from .layout.primitives import LAYERS, read_gds

RULE_FILE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
INDUCTOR = (27, 0)
SHOWN = 3
DEFAULT = "build/gds"


class Rule(NamedTuple):
    """Space beside a line wider than width, over a parallel run of more than run (um)."""
    name: str
    layer: str
    width: float
    run: float
    space: float
    exempt: tuple | None = None

    def text(self):
        return (f"Min. space beside a line wider than {self.width:g} um, over a run of more than {self.run:g} um, "
                f"is {self.space:g} um")


# The kit's rules of this kind, by rule name, layer, the key of their values and a layer they skip
KINDS = [("M1.e", "metal1", "M1_e", None), ("M1.f", "metal1", "M1_f", None),
         *((f"M{n}.e", f"metal{n}", "Mn_e", None) for n in range(2, 6)),
         *((f"M{n}.f", f"metal{n}", "Mn_f", None) for n in range(2, 6)),
         ("TM2.bR", "topmetal2", "TM2_bR", INDUCTOR)]


class Found(NamedTuple):
    """The violations of one rule in one layout's top cell; places in um."""
    cell: str
    rule: Rule
    places: list

    def text(self):
        shown_places = ", ".join(f"({x:g}, {y:g})" for x, y in self.places[:SHOWN])
        more = f" and {len(self.places) - SHOWN} more" if len(self.places) > SHOWN else ""
        return f"{self.cell}/{self.rule.name}: {len(self.places)} of '{self.rule.text()}' at {shown_places}{more}"


# Rules

def rule_file(name="ihp-sg13g2"):
    return kit.root(name) / RULE_FILE


def rules(path):
    """The rules of KINDS with the kit's values from its rule file."""
    data, text = read_json(path, "kit's DRC rule values")
    values = data.get("drc_rules")
    if not isinstance(values, dict):
        raise InputError(path, "no drc_rules object", line_of(text, "drc_rules") or 1)
    found = []
    for name, layer, key, exempt in KINDS:
        numbers = []
        for suffix in ("_w", "_cr", ""):
            value = values.get(key + suffix)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise InputError(path, f"{key + suffix} must be a positive number for rule {name}",
                                 line_of(text, key + suffix))
            numbers.append(float(value))
        found.append(Rule(name, layer, *numbers, exempt))
    return found


# Checking

def dbu_count(value, dbu):
    return int(round(value / dbu))


def violations(layout, cell, rule):
    """The places of every space in cell, flattened, that breaks rule."""
    dbu = layout.dbu
    index = layout.find_layer(*LAYERS[rule.layer])
    if index is None:
        return []
    metal = kdb.Region(cell.begin_shapes_rec(index)).merged()
    if metal.is_empty():
        return []
    width, run, space = (dbu_count(value, dbu) for value in (rule.width, rule.run, rule.space))

    # Open by half the width, which leaves only the lines wider than it
    lines = metal
    if rule.exempt is not None:
        skipped = layout.find_layer(*rule.exempt)
        if skipped is not None:
            lines = metal - kdb.Region(cell.begin_shapes_rec(skipped))
    half = width // 2
    wide = lines.sized(-half).sized(half) & lines
    sides = wide.edges()

    # Spaces closer than the rule over more than the run, that a wide line's side faces
    places = []
    for pair in metal.space_check(space, False, kdb.Metrics.Euclidian, None, run + 1, None).each():
        along = max((kdb.Edges([edge]) & sides).length() for edge in (pair.first, pair.second))
        if along > run:
            box = pair.bbox()
            places.append((round((box.left + box.right) / 2 * dbu, 4), round((box.bottom + box.top) / 2 * dbu, 4)))
    return sorted(places)


def check(path, kit_rules):
    """Every rule broken in the top cell of one GDS."""
    layout = read_gds(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise InputError(path, f"the GDS must hold one top cell, not {len(tops)} ({names})")
    top = tops[0]
    found = []
    for rule in kit_rules:
        if dbu_count(rule.width, layout.dbu) % 2:
            raise InputError(path, f"rule {rule.name}'s width of {rule.width:g} um is an odd number of the GDS's "
                                   f"database units ({layout.dbu:g} um), so no line can be opened by half of it")
        places = violations(layout, top, rule)
        if places:
            found.append(Found(top.name, rule, places))
    return top.name, found


def layouts(paths):
    """The GDS files to check: those given, or every one in a folder given."""
    chosen = []
    for path in map(Path, paths):
        if path.is_dir():
            inside = sorted(path.glob("*.gds"))
            if not inside:
                raise InputError(path, "no GDS in this folder (make gds builds them)")
            chosen.extend(inside)
        else:
            chosen.append(path)
    return chosen


def broken(count):
    return f"{count} rule{'s' if count > 1 else ''} broken"


def main(arguments):
    kit_rules = rules(Path(arguments.rules) if arguments.rules else rule_file(getattr(arguments, "kit", kit.KITS[0])))
    names = ", ".join(rule.name for rule in kit_rules)
    print(f"rules {names}")
    failed = 0
    for path in layouts(arguments.gds or [project(DEFAULT)]):
        cell, found = check(path, kit_rules)
        print(f"{shown(path)}: {cell}, {broken(len(found)) if found else 'no violation'}", flush=True)
        for item in found:
            print(f"abode: {shown(path)}: {item.text()}", file=sys.stderr)
        failed += len(found)
    if failed:
        print(f"wide-line space check failed: {broken(failed)}", file=sys.stderr)
        return 1
    print("wide-line space check passed")
    return 0


def arguments_of(command):
    command.add_argument("gds", nargs="*", help=f"GDS files, or folders whose GDS files are all checked "
                                                 f"(default: {DEFAULT})")
    command.add_argument("--rules", help="the kit's DRC rule values (default: the kit's own rule file)")
