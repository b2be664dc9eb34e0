# Run folders and bench logs

import re
from pathlib import Path

from .errors import InputError
from .files import shown

FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
READING = re.compile(r"^reading \S+$")
EDGES = {"rise": "dd_ps", "fall": "dd_fall_ps"}
PROFILE_LIMIT = 0.08


# Bench logs

def read_figures(path):
    """The 'name = number' figures of a post script's log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(path, f"cannot read the bench log ({error.strerror})")
    figures = {}
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or READING.match(line):
            continue
        found = FIGURE.match(line)
        if not found:
            raise InputError(path, f"unparsed line: {line[:80]!r}", number)
        figures[found[1]] = float(found[2])
    return figures


def steps_of(path):
    """The rising and falling step of one onecell run."""
    figures = read_figures(path)
    missing = [name for name in EDGES.values() if name not in figures]
    if missing:
        raise InputError(path, f"no {', '.join(missing)}; the run is void")
    return {edge: figures[name] for edge, name in EDGES.items()}


# Run folders

def bench_of(name):
    """The onecell bench of one variant."""
    return f"onecell_{name.rsplit('_', 1)[-1]}"


def post_log(folder, bench, corner):
    """The post script's log of one bench at one corner in a signoff run folder."""
    return Path(folder) / "spec" / bench / corner / "post.log"


def read_steps(folders, bench, corners):
    """The steps and post log of one bench at each corner that a run folder holds, from RUNS/spec/BENCH/CORNER/
    post.log. Corners that no folder holds are left out, and a corner that two folders hold is refused."""
    found = {}
    for corner in corners:
        held = [Path(folder) for folder in folders if (Path(folder) / "spec" / bench / corner).is_dir()]
        if len(held) > 1:
            raise InputError(", ".join(shown(folder) for folder in held),
                             f"each holds spec/{bench}/{corner}; give every bench and corner in one run folder only")
        if held:
            log = post_log(held[0], bench, corner)
            found[corner] = (steps_of(log), str(log))
    return found


# Profile

def profile_error(steps, ideals):
    """The worst |e_n|, its index and every e_n, with e_n = dD_n / peak - ideal_n and peak the largest dD_n."""
    steps, ideals = list(steps), list(ideals)
    if not steps or len(steps) != len(ideals):
        raise ValueError(f"{len(steps)} steps against {len(ideals)} ideal levels")
    peak = max(steps)
    if not peak > 0:
        raise ValueError("no step is positive")
    errors = [step / peak - level for step, level in zip(steps, ideals)]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return abs(errors[worst]), worst, errors
