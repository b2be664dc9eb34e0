# Proof against the one-cell bench

from .errors import InputError
from .files import ProjectPath, shown
from .runs import post_log, read_figures

TOLERANCE = 0.10
# (edge, figure of the cells bench, figure of the onecell bench)
PAIRS = (("rise", "peak_ps", "dd_ps"), ("fall", "peak_fall_ps", "dd_fall_ps"))


def figures(folder, bench, corners):
    """The figures of one bench's run at each corner, from RUNS/spec/BENCH/CORNER/post.log."""
    found = {}
    for corner in corners:
        log = post_log(folder, bench, corner)
        if not log.is_file():
            raise InputError(shown(log), f"no {bench} run at {corner} in {shown(folder)}")
        found[corner] = (read_figures(log), log)
    return found


def compare(cells, onecell, corners):
    """Each corner and edge as (corner, edge, cells peak, onecell step, relative difference, within)."""
    rows = []
    for corner in corners:
        for edge, peak_name, step_name in PAIRS:
            values = []
            for (figures_of, log), name in ((cells[corner], peak_name), (onecell[corner], step_name)):
                value = figures_of.get(name)
                if value is None:
                    raise InputError(shown(log), f"no {name}; the run is void")
                if not value > 0:
                    raise InputError(shown(log), f"{name} is {value:g}, not a step")
                values.append(value)
            peak, step = values
            difference = peak / step - 1
            rows.append((corner, edge, peak, step, difference, abs(difference) <= TOLERANCE))
    return rows


def main(arguments):
    corners = [corner.strip() for corner in arguments.corners.split(",") if corner.strip()]
    if not corners:
        raise InputError("--corners", "no corner given")
    rows = compare(figures(arguments.cells, "cells", corners), figures(arguments.onecell, "onecell", corners), corners)
    print(f"peak step of the cells bench ({shown(arguments.cells)}) against the onecell bench "
          f"({shown(arguments.onecell)}), within {TOLERANCE:.0%}:")
    for corner, edge, peak, step, difference, within in rows:
        print(f"  {corner:10s} {edge:4s}  cells {peak:8.2f} ps  onecell {step:8.2f} ps  {difference:+7.1%}  "
              f"{'pass' if within else 'FAIL'}")
    failed = [f"{corner} {edge}" for corner, edge, *_, within in rows if not within]
    if failed:
        print(f"abode proof: past {TOLERANCE:.0%} at {', '.join(failed)}")
        return 1
    print(f"abode proof: every corner within {TOLERANCE:.0%}")
    return 0


def arguments_of(command):
    command.add_argument("--cells", default=ProjectPath("build/sim/cells"),
                         help="the signoff sim folder that holds the cells bench's runs, as make cells writes it")
    command.add_argument("--onecell", default=ProjectPath("build/sim/onecell"),
                         help="the signoff sim folder that holds the onecell bench's runs")
    command.add_argument("--corners", default="tt,ss,ff", help="comma-separated corners to compare")
