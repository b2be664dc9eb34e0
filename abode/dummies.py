# Dummy cell check

import re
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as kdb

from .errors import InputError
from .files import ProjectPath, project
from .layout.primitives import GRID, LAYERS, read_gds

DEFAULT = project("build/gds/dca.gds")
TOP = "dca"
DELAY_CELL = re.compile(r"dca_cell_u\d{2}")
LEAST = 3
CONDUCTORS = ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1")
INPUT = "ci"
SUPPLY = "vss"


class Placement(NamedTuple):
    """One delay-cell instance of the top cell, in database units."""
    cell: str
    box: kdb.Box
    inputs: list
    tied: bool | None = None


class Row(NamedTuple):
    """The delay cells of the top cell from left to right."""
    path: Path
    dbu: float
    placements: list
    gaps: list


class DummyError(Exception):
    """A failed check, with every problem found and the row as far as it was read."""

    def __init__(self, path, problems, row):
        super().__init__("\n".join(f"{path}: {problem}" for problem in problems))
        self.path = path
        self.problems = problems
        self.row = row


# Reading

def read(path):
    """The layout and its top cell; stops on a missing or unreadable GDS."""
    path = Path(path)
    layout = read_gds(path)
    top = layout.cell(TOP)
    if top is None:
        raise InputError(path, f"the GDS has no cell named {TOP}")
    return layout, top


def labels(cell, layer, text):
    """The points of a cell's own texts of one string on one layer."""
    return [shape.text.trans * kdb.Point() for shape in cell.shapes(layer).each()
            if shape.is_text() and shape.text.string == text]


def placements(layout, top):
    """Every delay-cell instance of the top cell, with its ci labels in the top cell's coordinates."""
    text = layout.layer(*LAYERS["metal3.text"])
    found = []
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if not DELAY_CELL.fullmatch(child.name):
            continue
        points = labels(child, text, INPUT)
        for trans in instance.cell_inst.each_cplx_trans():
            found.append(Placement(child.name, child.bbox().transformed(trans), [trans * point for point in points]))
    return sorted(found, key=lambda placement: (placement.box.left, placement.box.bottom))


# Connectivity

def connectivity(layout, top):
    """The extracted nets of Metal1 to TopMetal1 and their vias, flat, and the probe layers."""
    extraction = kdb.LayoutToNetlist(TOP, layout.dbu)
    regions = {}
    for name in CONDUCTORS:
        regions[name] = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
        extraction.register(regions[name], name)
        extraction.connect(regions[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extraction.connect(regions[lower], regions[upper])
    extraction.extract_netlist()

    def probe(name, point):
        net = extraction.probe_net(regions[name], point)
        return None if net is None else net.cluster_id
    return probe


def supply_nets(layout, top, probe, problems):
    """The nets under the top cell's own vss labels on Metal1."""
    points = labels(top, layout.layer(*LAYERS["metal1.text"]), SUPPLY)
    if not points:
        problems.append(f"the top cell {TOP} has no {SUPPLY} label on Metal1 {LAYERS['metal1.text']}, "
                        f"so no dummy can be traced to it")
    nets = set()
    for point in points:
        net = probe("metal1", point)
        if net is None:
            problems.append(f"the top cell's {SUPPLY} label at {where(point, layout.dbu)} is not on Metal1")
        else:
            nets.add(net)
    return nets


# Messages

def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def size(box, dbu):
    return f"{um(box.width(), dbu)} x {um(box.height(), dbu)} um"


def name(placements, index, dbu):
    placement = placements[index]
    return f"delay cell {index + 1} ({placement.cell} at x = {um(placement.box.left, dbu)} um)"


def cells(first, last):
    return f"cell {first + 1}" if first == last else f"cells {first + 1} to {last + 1}"


def runs(values):
    """Runs of equal neighbours as (value, first index, last index)."""
    found = []
    for index, value in enumerate(values):
        if found and found[-1][0] == value:
            found[-1] = (value, found[-1][1], index)
        else:
            found.append((value, index, index))
    return found


# Checks

def check_ties(row, probe, vss, problems):
    """Which delay cells have their ci on vss; the first and the last must, no other may."""
    placements, dbu, tied = row.placements, row.dbu, []
    for index, placement in enumerate(placements):
        if len(placement.inputs) != 1:
            problems.append(f"{name(placements, index, dbu)} has {len(placement.inputs)} {INPUT} labels on Metal3 "
                            f"{LAYERS['metal3.text']}, not one")
            tied.append(None)
            continue
        point = placement.inputs[0]
        net = probe("metal3", point)
        if net is None:
            problems.append(f"the {INPUT} label of {name(placements, index, dbu)} at {where(point, dbu)} is not on Metal3")
            tied.append(None)
            continue
        tied.append(net in vss if vss else None)
    row.placements[:] = [placement._replace(tied=state) for placement, state in zip(placements, tied)]
    if not vss:
        return
    for index, end in ((0, "first"), (len(placements) - 1, "last")):
        if tied[index] is False:
            problems.append(f"{name(placements, index, dbu)} is the {end} of the row but not a dummy: its {INPUT} "
                            f"does not reach the top cell's {SUPPLY}")
    for index in range(1, len(placements) - 1):
        if tied[index]:
            problems.append(f"{name(placements, index, dbu)} has its {INPUT} on {SUPPLY}, but only the first and "
                            f"the last delay cell may be dummies")


def check_footprint(row, problems):
    """Each end cell has the bounding box size of the inner delay cells."""
    placements, dbu = row.placements, row.dbu
    inner = list(range(1, len(placements) - 1))
    sizes = {(placements[index].box.width(), placements[index].box.height()) for index in inner}
    if len(sizes) > 1:
        listed = ", ".join(f"{name(placements, index, dbu)} {size(placements[index].box, dbu)}" for index in inner)
        problems.append(f"the inner delay cells differ in size, so the delay cell's footprint is unknown: {listed}")
        return
    footprint = placements[inner[0]].box
    for index, end in ((0, "first"), (len(placements) - 1, "last")):
        box = placements[index].box
        if (box.width(), box.height()) != (footprint.width(), footprint.height()):
            problems.append(f"the {end} dummy, {name(placements, index, dbu)}, measures {size(box, dbu)}, not the "
                            f"delay cell's {size(footprint, dbu)}")


def check_row(row, problems):
    """One row at one pitch on the 5 nm grid, without overlaps."""
    placements, dbu, gaps = row.placements, row.dbu, row.gaps
    grid = round(GRID / dbu)
    for index, placement in enumerate(placements):
        if placement.box.left % grid or placement.box.bottom % grid:
            problems.append(f"{name(placements, index, dbu)} lies off the {GRID * 1e3:g} nm grid")
    edges = [(placement.box.bottom, placement.box.top) for placement in placements]
    if len(set(edges)) > 1:
        listed = ", ".join(f"{um(bottom, dbu)} to {um(top, dbu)} um at {cells(first, last)}"
                           for (bottom, top), first, last in runs(edges))
        problems.append(f"the delay cells do not lie in one row: their boxes span y = {listed}")
    if len(set(gaps)) > 1:
        listed = ", ".join(f"{um(gap, dbu)} um from cell {first + 1} to cell {last + 2}" for gap, first, last in runs(gaps))
        # Name a dummy alone off the pitch that the other cells keep
        for end, gap, others in (("first", gaps[0], gaps[1:]), ("last", gaps[-1], gaps[:-1])):
            if len(others) > 1 and len(set(others)) == 1:
                listed += f", so the {end} dummy is {abs(gap - others[0]) * dbu * 1e3:.0f} nm off the others' pitch"
        problems.append(f"the delay cells are not at one pitch: {listed}")
    for index, gap in enumerate(gaps):
        if gap < placements[index].box.width():
            problems.append(f"{name(placements, index, dbu)} and {name(placements, index + 1, dbu)} overlap")


def check(path=DEFAULT):
    """The row of the built GDS when its dummies are right; raises DummyError naming every problem otherwise."""
    path = Path(path)
    layout, top = read(path)
    found = placements(layout, top)
    gaps = [second.box.left - first.box.left for first, second in zip(found, found[1:])]
    row = Row(path, layout.dbu, found, gaps)
    if len(found) < LEAST:
        raise DummyError(path, [f"the top cell {TOP} holds {len(found)} delay cells, fewer than {LEAST} (a dummy, "
                                f"at least one cell and a dummy)"], row)

    problems = []
    probe = connectivity(layout, top)
    vss = supply_nets(layout, top, probe, problems)
    check_ties(row, probe, vss, problems)
    check_footprint(row, problems)
    check_row(row, problems)
    if problems:
        raise DummyError(path, problems, row)
    return row


# Command

def report(row):
    """Print the delay cells that a check found."""
    placements, dbu = row.placements, row.dbu
    pitch = f" at a pitch of {um(row.gaps[0], dbu)} um" if row.gaps and len(set(row.gaps)) == 1 else ""
    print(f"top cell {TOP}: {len(placements)} delay cells{pitch}")
    states = {True: f"{INPUT} on {SUPPLY}", False: f"{INPUT} free", None: f"{INPUT} not traced"}
    for index, placement in enumerate(placements):
        print(f"  {index + 1:3d}  {placement.cell}  x = {um(placement.box.left, dbu):>10} um  "
              f"y = {um(placement.box.bottom, dbu)} um  {size(placement.box, dbu)}  {states[placement.tied]}")


def main(arguments):
    print(f"reading {arguments.gds}", flush=True)
    try:
        row = check(arguments.gds)
    except DummyError as error:
        report(error.row)
        for problem in error.problems:
            print(f"abode: {error.path}: {problem}", file=sys.stderr)
        print("dummy check failed", file=sys.stderr)
        return 1
    report(row)
    print(f"dummy check passed: cells 1 and {len(row.placements)} are dummies of the delay cell's footprint, "
          f"at the row's pitch")
    return 0


def arguments_of(command):
    command.add_argument("gds", nargs="?", default=ProjectPath("build/gds/dca.gds"), help="the array's GDS")
