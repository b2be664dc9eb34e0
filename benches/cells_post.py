#!/usr/bin/env python3
# Cell steps of the array

import os
import statistics
import sys
from pathlib import Path

import benchlog
from benchlog import PostError

WAVEFORM = "cells.txt"
OUTPUT = "clk_out"
LOW, HIGH = 0.2, 0.8
WARMUP_PS = 1.0
# Rising edge 0 is the warm-up edge. Rising edges 1 to 3 and falling edges 0 to 2 see the states after shifts 1 to 3.
RISING = ("rise_1", "rise_2", "rise_3")
FALLING = ("fall_0", "fall_1", "fall_2")


# Reading

def names_of(columns):
    """The signals of a file with this many columns: time, clk_out, c_0 .. c_N and q_1 .. q_N."""
    if columns % 2 == 0 or columns < 7:
        return ("give no whole number of cells, because the header needs time and v(clk_out), then v(c_0) .. v(c_N) "
                "and v(q_1) .. v(q_N) of at least two cells")
    cells = (columns - 3) // 2
    return [OUTPUT] + [f"c_{n}" for n in range(cells + 1)] + [f"q_{n}" for n in range(1, cells + 1)]


def read(path):
    """The waveforms of a cells run, with its cell count."""
    waveforms = benchlog.read_waveforms(path, names_of)
    waveforms.cells = (len(waveforms.values) - 2) // 2
    return waveforms


# Edges

def input_edges(waveforms, vdd):
    """The times of rising edges 0 to 3 and falling edges 0 to 2 at c_0, and the clock period."""
    path, half, end = waveforms.path, vdd / 2, waveforms.times[-1]
    rises = waveforms.crossings("c_0", half, True)
    if len(rises) < 4:
        raise PostError(f"{path}: rising edge {len(rises)} of c_0 is missing: 4 are needed (a warm-up edge and three "
                        f"measured ones), and the run ends at {end * 1e9:.3f} ns")
    falls = [time for time in waveforms.crossings("c_0", half, False) if time > rises[0]]
    if len(falls) < 3:
        raise PostError(f"{path}: falling edge {len(falls)} of c_0 is missing: 3 are needed after the warm-up edge, "
                        f"and the run ends at {end * 1e9:.3f} ns")
    period = statistics.median(second - first for first, second in zip(rises, rises[1:4]))
    edges = {"rise_0": rises[0]} | dict(zip(RISING, rises[1:4])) | dict(zip(FALLING, falls[:3]))
    return edges, period


def follow(waveforms, edges, period, vdd):
    """The time of every edge at every node from c_0 to clk_out, each within half a period of the node before."""
    path, half, end = waveforms.path, vdd / 2, waveforms.times[-1]
    nodes = [f"c_{n}" for n in range(waveforms.cells + 1)] + [OUTPUT]
    found = {edge: {"c_0": time} for edge, time in edges.items()}
    for edge, times in found.items():
        rising = edge.startswith("rise")
        for before, node in zip(nodes, nodes[1:]):
            start = times[before]
            later = [time for time in waveforms.crossings(node, half, rising) if time > start]
            if not later or later[0] > start + period / 2:
                if start + period / 2 > end:
                    raise PostError(f"{path}: the run ended at {end * 1e9:.3f} ns, before edge {edge} reached {node} "
                                    f"(it left {before} at {start * 1e9:.3f} ns)")
                raise PostError(f"{path}: edge {edge} of {node} is missing: no {'rising' if rising else 'falling'} "
                                f"crossing within half a period after {before}'s at {start * 1e9:.3f} ns")
            times[node] = later[0]
    return found


def states(waveforms, found, vdd):
    """The state bit of cell n as each edge enters it, by (n, edge)."""
    levels = {}
    for edge, times in found.items():
        for n in range(1, waveforms.cells + 1):
            time = times[f"c_{n - 1}"]
            value = waveforms.at(f"q_{n}", time)
            if LOW * vdd < value < HIGH * vdd:
                raise PostError(f"{waveforms.path}: q_{n} reads {value:.3f} V ({value / vdd * 100:.1f} % of vdd) as edge "
                                f"{edge} enters cell {n} at {time * 1e9:.3f} ns, between {LOW * 100:.0f} % and "
                                f"{HIGH * 100:.0f} % of vdd")
            levels[n, edge] = int(value >= HIGH * vdd)
    return levels


# Steps

def delay(found, cells, n, edge):
    """The delay of an edge from cell n's input c_n-1 to cell n+1's output, or to clk_out for the last cell."""
    out = f"c_{n + 1}" if n < cells else OUTPUT
    return found[edge][out] - found[edge][f"c_{n - 1}"]


def flip(levels, cells, n, edges):
    """The first pair of edges between which cell n flips while both neighbours hold, as (edge with Q = 0, edge
    with Q = 1), or None."""
    for first, second in zip(edges, edges[1:]):
        if levels[n, first] == levels[n, second]:
            continue
        neighbours = [m for m in (n - 1, n + 1) if 1 <= m <= cells]
        if all(levels[m, first] == levels[m, second] for m in neighbours):
            return (first, second) if levels[n, first] == 0 else (second, first)
    return None


def steps(waveforms, found, levels, edges):
    """dD_n in ps for one kind of edge; a cell not seen flipping with both neighbours holding voids the run."""
    cells = waveforms.cells
    pairs = {n: flip(levels, cells, n, edges) for n in range(1, cells + 1)}
    unseen = [n for n, pair in pairs.items() if pair is None]
    if unseen:
        seen = ", ".join(f"q_{n} " + "".join(str(levels[n, edge]) for edge in edges) for n in unseen)
        raise PostError(f"{waveforms.path}: {', '.join(f'cell {n}' for n in unseen)} not seen flipping with both "
                        f"neighbours holding on edges {edges[0]} to {edges[-1]} ({seen})")
    return {n: (delay(found, cells, n, one) - delay(found, cells, n, zero)) * 1e12
            for n, (zero, one) in pairs.items()}


def profile(path, dd):
    """The peak, the normalised error of every cell against the triangle, and the largest error."""
    cells = len(dd)
    peak = max(dd.values())
    if not peak > 0:
        raise PostError(f"{path}: the largest step is {peak:.3f} ps, so the profile has no peak")
    errors = {n: value / peak - min(n, cells + 1 - n) / (cells / 2) for n, value in dd.items()}
    return peak, errors, max(abs(error) for error in errors.values())


def warmup(waveforms, found, levels, edges):
    """The change of cell 1's Q = 0 delay from c_0 to c_1 between the first two measured edges, in ps."""
    first, second = edges[:2]
    if levels[1, first] or levels[1, second]:
        raise PostError(f"{waveforms.path}: q_1 reads {levels[1, first]} and {levels[1, second]} on edges {first} and "
                        f"{second}, but the warm-up check needs it at 0 on both")
    change = ((found[second]["c_1"] - found[second]["c_0"]) - (found[first]["c_1"] - found[first]["c_0"])) * 1e12
    if abs(change) > WARMUP_PS:
        raise PostError(f"{waveforms.path}: the warm-up did not settle: cell 1's Q = 0 delay moves by {change:.3f} ps "
                        f"from edge {first} to {second}, more than {WARMUP_PS:g} ps")
    return change


def figures(path, vdd):
    waveforms = read(path)
    cells = waveforms.cells
    edges, period = input_edges(waveforms, vdd)
    found = follow(waveforms, edges, period, vdd)
    levels = states(waveforms, found, vdd)
    values = {"cells": cells}
    for suffix, kind in (("", RISING), ("_fall", FALLING)):
        change = warmup(waveforms, found, levels, kind)
        dd = steps(waveforms, found, levels, kind)
        peak, errors, worst = profile(path, dd)
        values |= {f"dd{suffix}_{n:02d}": value for n, value in dd.items()}
        values |= {f"peak{suffix}_ps": peak, f"profile_error{suffix}": worst}
        values |= {f"error{suffix}_{n:02d}": error for n, error in errors.items()}
        values[f"warmup{suffix}_ps"] = change
    values["margin_ns"] = (waveforms.times[-1] - max(found[edge][OUTPUT] for edge in found)) * 1e9
    return values


# Command

def main(arguments):
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVEFORM
    else:
        print("cells_post: give the run's waveform file, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return benchlog.report("cells_post", path, lambda: figures(path, benchlog.supply(path)), digits=5)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
