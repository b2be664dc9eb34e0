#!/usr/bin/env python3
# Clear release

import re
import sys

import benchlog
from benchlog import PostError

# Chain a is released while co is high, chain b while co is low.
PHASES = {"a": "high", "b": "low"}
PERIODS = (2, 3, 4)
LOAD_PERIOD = 4
MARGIN = 1e-9
Q_LIMIT = 0.1
# The deck takes qmax from 20 ns to this time.
WINDOW_END = 40e-9

OURS = re.compile(r"\s*(?:error: measure\s+|meas\w*\s+tran\s+)?(?:supply|release_|rise_|fall_|qmax_|load_)", re.I)


def names():
    wanted = ["supply"]
    for chain in PHASES:
        wanted += [f"release_{chain}", f"qmax_{chain}", f"load_{chain}"]
        wanted += [f"{edge}_{chain}_{period}" for period in PERIODS for edge in ("rise", "fall")]
    return wanted


def read(path):
    found = benchlog.read(path, names(), OURS)
    if missing := found.absent(names()):
        raise PostError(f"{found.path}: no value for {', '.join(missing)}")
    return found


def phase_edges(chain):
    """The edges of co that bound the phase in which the chain is released."""
    if PHASES[chain] == "high":
        return f"rise_{chain}_2", f"fall_{chain}_2"
    return f"fall_{chain}_2", f"rise_{chain}_3"


def check(values, chain):
    phase = PHASES[chain]
    release = values[f"release_{chain}"]

    # Release inside the phase
    start, stop = phase_edges(chain)
    margin = min(release - values[start], values[stop] - release)
    if margin < MARGIN:
        raise PostError(f"{values.where(f'release_{chain}', start, stop)}: chain {chain} is released at "
                        f"{release * 1e9:.4f} ns, {margin * 1e9:.3f} ns from an edge of its {phase} phase "
                        f"({values[start] * 1e9:.4f} to {values[stop] * 1e9:.4f} ns), less than {MARGIN * 1e9:g} ns")

    # Window closed before the load edge
    rise, fall = values[f"rise_{chain}_{LOAD_PERIOD}"], values[f"fall_{chain}_{LOAD_PERIOD}"]
    if rise <= WINDOW_END:
        raise PostError(f"{values.where(f'rise_{chain}_{LOAD_PERIOD}')}: co rises at {rise * 1e9:.4f} ns, inside "
                        f"the qmax window that ends at {WINDOW_END * 1e9:g} ns")

    # Q held at 0
    q, limit = values[f"qmax_{chain}"], Q_LIMIT * values["supply"]
    if q > limit:
        raise PostError(f"{values.where(f'qmax_{chain}')}: q of the cell released while co was {phase} rose to "
                        f"{q:.4f} V after the release, above {limit:.4f} V")

    # Q loads 1 afterwards
    load = values[f"load_{chain}"]
    if not rise < load < fall:
        raise PostError(f"{values.where(f'load_{chain}')}: q of the cell released while co was {phase} rose at "
                        f"{load * 1e9:.4f} ns, not between co's edges of period {LOAD_PERIOD} at {rise * 1e9:.4f} "
                        f"and {fall * 1e9:.4f} ns")
    return {f"q_max_{phase}_mv": q * 1e3, f"release_margin_{phase}_ns": margin * 1e9,
            f"clock_to_q_{phase}_ps": (load - rise) * 1e12}


def check_failed(values):
    """Fail on the earliest measure that failed. It runs after the checks, because they name the cause."""
    if values.failed:
        name = min(values.failed, key=lambda key: values.failed[key][0])
        number, line = values.failed[name]
        raise PostError(f"{values.path}:{number}: measure {name} failed: {line}")


def figures(path):
    values = read(path)
    result = {}
    for chain in PHASES:
        result |= check(values, chain)

    # Fail the edges that feed no check
    check_failed(values)
    return result


def main(arguments):
    return benchlog.run("clear_post", figures, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
