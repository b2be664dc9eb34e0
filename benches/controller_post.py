#!/usr/bin/env python3
# Controller sequence

import argparse
import bisect
import math
import os
import statistics
import sys
from pathlib import Path

import benchlog
from benchlog import PostError

WAVEFORM = "controller.txt"
OUTPUT = "ctrl_out"
LOW, HIGH = 0.2, 0.8
SAMPLE = 0.75
# A period this far from the median one means a missing or an extra edge of c_N
LONG, SHORT = 1.5, 0.5


# Reading

def signal_names(cells):
    cell_range = range(1, cells + 1)
    return [OUTPUT] + [f"c_{n}" for n in cell_range] + [f"q_{n}" for n in cell_range]


def names_of(columns):
    """The signals of a file with this many columns: time and ctrl_out, then c_n and q_n of every cell."""
    if columns % 2 or columns < 4:
        return (f"give no whole number of cells, because the header needs time and v({OUTPUT}), then v(c_n) and "
                f"v(q_n) of at least one cell")
    return signal_names((columns - 2) // 2)


def read(path):
    """The waveforms of a controller run, with its cell count."""
    waveforms = benchlog.read_waveforms(path, names_of)
    waveforms.cells = (len(waveforms.values) - 1) // 2
    return waveforms


# Clock edges

def rising_edges(waveforms, name, vdd, start=-math.inf):
    """The times at which one signal rises through vdd/2 after start."""
    return [time for time in waveforms.crossings(name, vdd / 2, True) if time > start]


def check_edges(waveforms, edges, start):
    """Edges e_0 .. e_2N+1 at least, none missing or extra between them; returns the median period."""
    path, clock, needed = waveforms.path, f"c_{waveforms.cells}", 2 * waveforms.cells + 2
    periods = [second - first for first, second in zip(edges, edges[1:])]
    median = statistics.median(periods) if periods else math.nan
    for index, period in enumerate(periods if len(periods) > 2 else []):
        span = f"{edges[index] * 1e9:.3f} to {edges[index + 1] * 1e9:.3f} ns"
        if period > LONG * median:
            raise PostError(f"{path}: an edge of {clock} is missing after edge {index}: period {index + 1} ({span}) "
                            f"lasts {period / median:.2f} times the median period")
        if period < SHORT * median:
            raise PostError(f"{path}: edge {index + 1} of {clock} is extra: period {index + 1} ({span}) lasts "
                            f"{period / median:.2f} times the median period")
    if len(edges) < needed:
        after = (f"edge {len(edges) - 1} at {edges[-1] * 1e9:.3f} ns" if edges
                 else f"the start at {start * 1e9:.3f} ns")
        raise PostError(f"{path}: edge {len(edges)} of {clock} is missing: 2N + 2 = {needed} rising edges are "
                        f"needed, and none follows {after} up to the end at {waveforms.times[-1] * 1e9:.3f} ns")
    return median


def frames(waveforms, edges, median, vdd):
    """Edges 0 .. 2N+1 of every cell, by n. Cell n's edge k is c_n's last rising edge before cell n+1's edge k."""
    cells = waveforms.cells
    found = {cells: edges[:2 * cells + 2]}
    for n in range(cells - 1, 0, -1):
        own, later = rising_edges(waveforms, f"c_{n}", vdd), found[n + 1]
        frame = []
        for k, bound in enumerate(later):
            # A cell delays an edge by much less than a period, so edge k lies after cell n+1's edge k - 1
            floor = later[k - 1] if k else bound - median
            index = bisect.bisect_left(own, bound) - 1
            if index < 0 or own[index] <= floor:
                since = f"cell {n + 1}'s edge {k - 1}" if k else "one median period earlier"
                raise PostError(f"{waveforms.path}: edge {k} of c_{n} is missing: no rising edge between "
                                f"{floor * 1e9:.3f} ns ({since}) and cell {n + 1}'s edge {k} at {bound * 1e9:.3f} ns")
            frame.append(own[index])
        found[n] = frame
    return found


# Samples

def sample(waveforms, frames, vdd):
    """The logic level of ctrl_out and every q_n in the middle of periods 1 .. 2N+1 of its own clock, by name."""
    cells = waveforms.cells
    clocks = {OUTPUT: cells} | {f"q_{n}": n for n in range(1, cells + 1)}
    levels = {name: [] for name in clocks}
    for period in range(1, 2 * cells + 2):
        for name, n in clocks.items():
            # Sample three quarters into the period, clear of the falling clock edge, where a flop's q dips
            middle = frames[n][period - 1] + SAMPLE * (frames[n][period] - frames[n][period - 1])
            value = waveforms.at(name, middle)
            if LOW * vdd < value < HIGH * vdd:
                raise PostError(f"{waveforms.path}: {name} reads {value:.3f} V ({value / vdd * 100:.1f} % of vdd) in "
                                f"period {period} of c_{n}, at {middle * 1e9:.3f} ns, between {LOW * 100:.0f} % and "
                                f"{HIGH * 100:.0f} % of vdd")
            levels[name].append(int(value >= HIGH * vdd))
    return levels


def check_output(path, output, cells):
    """ctrl_out reads 1 for N periods from the first, then 0 for N, then 1 again as the counter turns."""
    high = next((index for index, level in enumerate(output) if level != 1), len(output))
    low = next((index for index, level in enumerate(output[high:]) if level != 0), len(output) - high)
    if (high, low) != (cells, cells):
        ended = f" up to period {len(output)}" * (high + low == len(output))
        raise PostError(f"{path}: {OUTPUT} reads 1 for {high} periods from period 1 and then 0 for {low}{ended}, "
                        f"not {cells} and {cells}")
    return high, low


def check_shift(path, levels, cells):
    """Every q_n in its period k equals q_n+1 in its period k - 1, and q_N equals ctrl_out."""
    errors = []
    for period in range(2, 2 * cells + 1):
        for n in range(1, cells + 1):
            source = f"q_{n + 1}" if n < cells else OUTPUT
            now, before = levels[f"q_{n}"][period - 1], levels[source][period - 2]
            if now != before:
                errors.append(f"q_{n} reads {now} in period {period}, but {source} read {before} in period "
                              f"{period - 1}")
    if errors:
        raise PostError(f"{path}: shift errors: {len(errors)}, the first: {errors[0]}")
    return len(errors)


def figures(path, vdd, start):
    waveforms = read(path)
    cells = waveforms.cells
    edges = rising_edges(waveforms, f"c_{cells}", vdd, start)
    period = check_edges(waveforms, edges, start)
    cell_edges = frames(waveforms, edges, period, vdd)
    levels = sample(waveforms, cell_edges, vdd)
    high, low = check_output(waveforms.path, levels[OUTPUT], cells)
    errors = check_shift(waveforms.path, levels, cells)
    skew = max(last - first for first, last in zip(cell_edges[1], cell_edges[cells]))
    return {"cells": cells, "edges": len(edges), "periods_high": high, "periods_low": low,
            "shift_errors": errors, "period_ns": period * 1e9, "first_edge_ns": edges[0] * 1e9,
            "chain_skew_ns": skew * 1e9}


# Command

def arguments_of(arguments):
    parser = argparse.ArgumentParser(prog="controller_post", description="check the controller's sequence")
    parser.add_argument("waveform", nargs="?", help=f"the run's {WAVEFORM} (default in $SIGNOFF_DIR)")
    parser.add_argument("--start", help="en's rising time minus one clock period, in s ($CONTROLLER_START)")
    return parser.parse_args(arguments)


def start_of(options):
    """The start in s, or None after a message."""
    if options.start is not None:
        given, text = "--start", options.start
    elif "CONTROLLER_START" in os.environ:
        given, text = "CONTROLLER_START", os.environ["CONTROLLER_START"]
    else:
        print("controller_post: no start: give --start or set CONTROLLER_START to en's rising time minus one clock "
              "period, in s", file=sys.stderr)
        return None
    try:
        start = float(text)
    except ValueError:
        start = math.nan
    if not math.isfinite(start):
        print(f"controller_post: {given} {text!r} is not a time in s", file=sys.stderr)
        return None
    return start


def main(arguments):
    options = arguments_of(arguments)
    if options.waveform:
        path = Path(options.waveform)
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVEFORM
    else:
        print("controller_post: give the run's waveform file, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    start = start_of(options)
    if start is None:
        return 2

    return benchlog.report("controller_post", path, lambda: figures(path, benchlog.supply(path), start))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
