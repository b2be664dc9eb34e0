#!/usr/bin/env python3
# Controller sequence

import argparse
import math
import os
import statistics
import sys
from pathlib import Path

from benchlog import PostError

# wrdata with wr_vecnames: a header "time v(c_n) time v(ctrl_out) time v(q_1) .. time v(q_N)", rows of numbers
WAVEFORM = "controller.txt"
CLOCK, OUTPUT = "c_n", "ctrl_out"
LOW, HIGH = 0.2, 0.8
SETTLE = 1e-9
LEAST_ROWS = 2
# A period this far from the median one means a missing or an extra edge of c_N
LONG, SHORT = 1.5, 0.5


class Waveforms:
    """Time and value columns of one wrdata file, by signal name."""

    def __init__(self, path, names, times, values):
        self.path = path
        self.names = names
        self.times = times
        self.values = values

    @property
    def cells(self):
        return len(self.names) - 2

    def at(self, name, time):
        """The value of one signal at a time, linear between rows."""
        times, values = self.times, self.values[name]
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        if times[high] == times[low]:
            return values[high]
        share = (time - times[low]) / (times[high] - times[low])
        return values[low] + share * (values[high] - values[low])


# Reading

def signal_names(cells):
    return [CLOCK, OUTPUT] + [f"q_{n}" for n in range(1, cells + 1)]


def read(path):
    """The waveforms of a wrdata file; a missing column, a non-number or too few rows stop it."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").split("\n")
    except OSError as error:
        raise PostError(f"{path}: cannot read: {error.strerror}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise PostError(f"{path}: the file is empty")

    # Header
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise PostError(f"{path}:1: no header of vector names (write it with set wr_vecnames): {lines[0][:60]!r}")
    if len(header) % 2 or len(header) < 6:
        raise PostError(f"{path}:1: {len(header)} columns; the header needs pairs of time and value for "
                        f"v({CLOCK}), v({OUTPUT}) and at least v(q_1)")
    names = signal_names(len(header) // 2 - 2)
    columns = [word for name in names for word in ("time", f"v({name})")]
    for index, (column, expected) in enumerate(zip(header, columns), 1):
        if column.lower() != expected:
            raise PostError(f"{path}:1: column {index} is {column}, not {expected}")

    # Rows
    times, values = [], {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise PostError(f"{path}:{number}: {len(words)} columns, not {len(header)}")
        row = []
        for index, word in enumerate(words):
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise PostError(f"{path}:{number}: column {index + 1} ({header[index]}) is not a number: {word!r}")
            row.append(value)
        time = row[0]
        if any(row[index] != time for index in range(0, len(row), 2)):
            raise PostError(f"{path}:{number}: the time columns differ within the row")
        if times and time < times[-1]:
            raise PostError(f"{path}:{number}: time {time:g} s comes before the previous row's {times[-1]:g} s")
        times.append(time)
        for name, value in zip(names, row[1::2]):
            values[name].append(value)
    if len(times) < LEAST_ROWS:
        raise PostError(f"{path}: too few rows: {len(times)} of data, at least {LEAST_ROWS} needed")
    return Waveforms(path, names, times, values)


def supply(path):
    """The supply that signoff gives the run."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise PostError(f"{path}: SIGNOFF_VDD is not set, so the logic levels are unknown")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not vdd > 0 or not math.isfinite(vdd):
        raise PostError(f"{path}: SIGNOFF_VDD is {text!r}, not a supply in volts")
    return vdd


# Clock edges

def rising_edges(waveforms, vdd, start):
    """The times at which c_N rises through vdd/2 after start."""
    times, values, half = waveforms.times, waveforms.values[CLOCK], vdd / 2
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < half <= after:
            time = times[index - 1] + (half - before) / (after - before) * (times[index] - times[index - 1])
            if time > start:
                edges.append(time)
    return edges


def check_edges(waveforms, edges, start):
    """At least 2N + 1 edges, none missing or extra between them; returns the median period."""
    path, needed = waveforms.path, 2 * waveforms.cells + 1
    periods = [second - first for first, second in zip(edges, edges[1:])]
    median = statistics.median(periods) if periods else math.nan
    for index, period in enumerate(periods if len(periods) > 2 else []):
        span = f"{edges[index] * 1e9:.3f} to {edges[index + 1] * 1e9:.3f} ns"
        if period > LONG * median:
            raise PostError(f"{path}: an edge of c_{waveforms.cells} is missing after edge {index + 1}: period "
                            f"{index + 1} ({span}) lasts {period / median:.2f} times the median period")
        if period < SHORT * median:
            raise PostError(f"{path}: edge {index + 2} of c_{waveforms.cells} is extra: period {index + 1} ({span}) "
                            f"lasts {period / median:.2f} times the median period")
    if len(edges) < needed:
        after = f"after edge {len(edges)} at {edges[-1] * 1e9:.3f} ns" if edges else f"after {start * 1e9:.3f} ns"
        raise PostError(f"{path}: edge {len(edges) + 1} of the {needed} rising edges of c_{waveforms.cells} that "
                        f"2N + 1 needs is missing: none {after} up to the end at {waveforms.times[-1] * 1e9:.3f} ns")
    return median


# Samples

def sample(waveforms, edges, vdd):
    """The logic level of every signal but c_N in the middle of each period, by name."""
    levels = {name: [] for name in waveforms.names[1:]}
    for period, (first, second) in enumerate(zip(edges, edges[1:]), 1):
        middle = (first + second) / 2
        for name in levels:
            value = waveforms.at(name, middle)
            if LOW * vdd < value < HIGH * vdd:
                raise PostError(f"{waveforms.path}: {name} reads {value:.3f} V ({value / vdd * 100:.1f} % of vdd) in "
                                f"period {period}, at {middle * 1e9:.3f} ns, between {LOW * 100:.0f} % and "
                                f"{HIGH * 100:.0f} % of vdd")
            levels[name].append(int(value >= HIGH * vdd))
    return levels


def check_output(path, output, cells):
    """ctrl_out reads 1 for N periods from the first, then 0 for N."""
    high = next((index for index, level in enumerate(output) if level != 1), len(output))
    low = next((index for index, level in enumerate(output[high:]) if level != 0), len(output) - high)
    if (high, low) != (cells, cells):
        ended = " up to the last period" * (high + low == len(output))
        raise PostError(f"{path}: {OUTPUT} reads 1 for {high} periods from period 1 and then 0 for {low}{ended}, "
                        f"not {cells} and {cells}")
    return high, low


def check_shift(path, levels, cells):
    """Every q_n in period k equals q_n+1 in period k - 1, and q_N equals ctrl_out."""
    errors = []
    for period in range(1, len(levels[OUTPUT])):
        for n in range(1, cells + 1):
            source = f"q_{n + 1}" if n < cells else OUTPUT
            now, before = levels[f"q_{n}"][period], levels[source][period - 1]
            if now != before:
                errors.append(f"q_{n} reads {now} in period {period + 1}, but {source} read {before} in period "
                              f"{period}")
    if errors:
        raise PostError(f"{path}: shift errors: {len(errors)}, the first: {errors[0]}")
    return len(errors)


def figures(path, vdd, start=None):
    waveforms = read(path)
    if start is None:
        start = waveforms.times[0] + SETTLE
    edges = rising_edges(waveforms, vdd, start)
    period = check_edges(waveforms, edges, start)
    levels = sample(waveforms, edges, vdd)
    high, low = check_output(waveforms.path, levels[OUTPUT], waveforms.cells)
    errors = check_shift(waveforms.path, levels, waveforms.cells)
    return {"cells": waveforms.cells, "edges": len(edges), "periods_high": high, "periods_low": low,
            "shift_errors": errors, "period_ns": period * 1e9, "first_edge_ns": edges[0] * 1e9}


# Command

def arguments_of(arguments):
    parser = argparse.ArgumentParser(prog="controller_post", description="check the controller's sequence")
    parser.add_argument("waveform", nargs="?", help=f"the run's {WAVEFORM} (default in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=None,
                        help="time in s after which c_N's edges count ($CONTROLLER_START; default 1 ns into the run)")
    return parser.parse_args(arguments)


def main(arguments):
    options = arguments_of(arguments)
    if options.waveform:
        path = Path(options.waveform)
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVEFORM
    else:
        print("controller_post: give the run's waveform file, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    start, text = options.start, os.environ.get("CONTROLLER_START")
    if start is None and text is not None:
        try:
            start = float(text)
        except ValueError:
            start = math.nan
    if start is not None and not math.isfinite(start):
        given = f"--start {options.start}" if options.start is not None else f"CONTROLLER_START {text!r}"
        print(f"controller_post: {given} is not a time in s", file=sys.stderr)
        return 2

    # Flush now, so that an error stays the last line that signoff quotes
    print(f"reading {path}", flush=True)
    try:
        values = figures(path, supply(path), start)
    except PostError as error:
        print(f"controller_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
