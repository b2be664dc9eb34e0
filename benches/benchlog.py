# Bench logs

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


def report(tool, path, compute):
    """Print the figures that compute returns for the file at path, or its error, and return the exit code."""
    # Flush now, so that an error stays the last line that signoff quotes
    print(f"reading {path}", flush=True)
    try:
        values = compute()
    except PostError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0
