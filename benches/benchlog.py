# Bench logs

import bisect
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A max or min measure adds the time of its extreme
VALUE = re.compile(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER}|\s+from=\s*{NUMBER}\s+to=\s*{NUMBER})?\s*")
FAILED = re.compile(r"\s*(?:error: measure\s+(\w+)|meas\w*\s+tran\s+(\w+)\s.*failed!)", re.I)


class PostError(Exception):
    pass


class Measures(dict):
    """Measured values by name, with the log line of each. A failed or absent measure fails when it is read."""

    def __init__(self, path):
        super().__init__()
        self.path = path
        self.lines = {}
        self.failed = {}

    def __missing__(self, name):
        if name in self.failed:
            number, line = self.failed[name]
            raise PostError(f"{self.path}:{number}: measure {name} failed: {line}")
        raise PostError(f"{self.path}: no value for {name}")

    def where(self, *names):
        return f"{self.path}:{','.join(str(self.lines[name]) for name in names)}"

    def absent(self, names):
        return [name for name in names if name not in self and name not in self.failed]


def read(path, names, ours):
    """The measures named in a log, from the lines that match ours."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").split("\n")
    except OSError as error:
        raise PostError(f"{path}: cannot read: {error.strerror}") from None
    wanted, found = set(names), Measures(path)
    for number, line in enumerate(lines, 1):
        if not ours.match(line):
            continue
        # ngspice reports a failed measure on two lines: keep the first
        if failed := FAILED.match(line):
            found.failed.setdefault((failed[1] or failed[2]).lower(), (number, line.strip()))
            continue
        value = VALUE.fullmatch(line)
        if not value:
            raise PostError(f"{path}:{number}: unparsed line: {line.strip()!r}")
        name = value[1].lower()
        if name not in wanted:
            raise PostError(f"{path}:{number}: unknown measure {name}")
        if name in found or name in found.failed:
            raise PostError(f"{path}:{number}: measure {name} appears twice")
        found[name], found.lines[name] = float(value[2]), number
    return found


def run(tool, figures, arguments):
    """Print the figures of the log named in arguments or in $SIGNOFF_DIR, and return the exit code."""
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print(f"{tool}: give the run's log, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return report(tool, path, lambda: figures(path))


def report(tool, path, compute, digits=3):
    """Print the figures that compute returns for the file at path, or its error, and return the exit code."""
    # Flush now, so that an error stays the last line that signoff quotes
    print(f"reading {path}", flush=True)
    try:
        values = compute()
    except PostError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.{digits}f}")
    return 0


# Waveforms written by wrdata with wr_singlescale and wr_vecnames: a header "time v(a) v(b) ..", then one row of
# numbers per time point. A deck may name the vectors inside the array instance, as v(xdut.c_1).
INSTANCE = "xdut"
LEAST_ROWS = 2


class Waveforms:
    """The columns of one wrdata file, by signal name."""

    def __init__(self, path, times, values):
        self.path = path
        self.times = times
        self.values = values

    def at(self, name, time):
        """The value of one signal at a time, linear between rows."""
        times, values = self.times, self.values[name]
        high = min(max(bisect.bisect_right(times, time), 1), len(times) - 1)
        low = high - 1
        if times[high] == times[low]:
            return values[high]
        share = (time - times[low]) / (times[high] - times[low])
        return values[low] + share * (values[high] - values[low])

    def crossings(self, name, level, rising):
        """The times at which one signal crosses a level in one direction, linear between rows."""
        times, values = self.times, self.values[name]
        found = []
        for index in range(1, len(times)):
            before, after = values[index - 1], values[index]
            if (before < level <= after) if rising else (before > level >= after):
                found.append(times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1]))
        return found


def read_waveforms(path, names_of):
    """The waveforms of a wrdata file. names_of gives the signal names for a column count, or the words that
    follow "N columns" in the message where the count is wrong. A wrong header, a non-number, time going back or
    too few rows stop it."""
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
        raise PostError(f"{path}:1: no header of vector names (write it with set wr_singlescale and set "
                        f"wr_vecnames): {lines[0][:60]!r}")
    names = names_of(len(header))
    if isinstance(names, str):
        raise PostError(f"{path}:1: {len(header)} columns {names}")
    columns = ["time"] + [f"v({name})" for name in names]
    for index, (column, expected) in enumerate(zip(header, columns), 1):
        if column.lower() not in (expected, expected.replace("v(", f"v({INSTANCE}.")):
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
        if times and time < times[-1]:
            raise PostError(f"{path}:{number}: time {time:g} s comes before the previous row's {times[-1]:g} s")
        times.append(time)
        for name, value in zip(names, row[1:]):
            values[name].append(value)
    if len(times) < LEAST_ROWS:
        raise PostError(f"{path}: too few rows: {len(times)} of data, at least {LEAST_ROWS} needed")
    return Waveforms(path, times, values)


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
