#!/usr/bin/env python3
# Onecell delay step

import re
import sys

import benchlog
from benchlog import PostError

PERIOD = 10e-9
PERIODS = 5
WARM_UP = 1
SETTLE_PS = 1.0
NODES = ("c0", "c2")
EDGES = ("rise", "fall")
Q_EDGE = "q_rise"
SLOW = ("s_fall_3", "s_fall_4")
SUPPLY = ("supply_q0", "supply_q1")
# Q is loaded with 1 on the rising edge of this period.
LOAD_PERIOD = 3
# The log gives times to 7 digits (0.01 ps at 50 ns), so a step taken from four of them may be rounding up to this.
LEAST_STEP_PS = 0.02

OURS = re.compile(r"\s*(?:error: measure\s+|meas\w*\s+tran\s+)?(c0_|c2_|q_|s_fall_|supply_)", re.I)


def measure_names():
    names = [f"{node}_{edge}_{period}" for period in range(PERIODS) for node in NODES for edge in EDGES]
    return names + [Q_EDGE, *SLOW, *SUPPLY]


def read_measures(path):
    found = benchlog.read(path, measure_names(), OURS)
    if found.failed:
        name = min(found.failed, key=lambda key: found.failed[key][0])
        number, line = found.failed[name]
        cause = "Q never changed, so " * (name == Q_EDGE)
        raise PostError(f"{found.path}:{number}: {cause}measure {name} failed: {line}")
    if missing := found.absent(measure_names()):
        cause = "Q never changed, so there is " * (missing == [Q_EDGE]) or "missing edge, "
        raise PostError(f"{found.path}: {cause}no value for {', '.join(missing)}")
    return found


def pair_edges(measures):
    """(c0, c2) edge times by edge and period, each pair inside its own period."""
    pairs = {}
    for edge in EDGES:
        for period in range(PERIODS):
            names = f"c0_{edge}_{period}", f"c2_{edge}_{period}"
            first, second = measures[names[0]], measures[names[1]]
            if not period * PERIOD <= first < (period + 1) * PERIOD:
                raise PostError(f"{measures.where(names[0])}: {names[0]} at {first * 1e9:.4f} ns is outside period {period}")
            if not first < second < first + PERIOD / 2:
                raise PostError(f"{measures.where(*names)}: {names[1]} at {second * 1e9:.4f} ns does not follow "
                                f"{names[0]} at {first * 1e9:.4f} ns within half a period")
            pairs[edge, period] = (first, second)
    return pairs


def delay_ps(pair):
    first, second = pair
    return (second - first) * 1e12


def settling(delays):
    """Change of the Q = 0 rising delay over the two edges after the warm-up, in ps."""
    return abs(delays[WARM_UP + 1] - delays[WARM_UP])


def check_settled(measures, pairs):
    delays = [delay_ps(pairs["rise", period]) for period in range(PERIODS)]
    change = settling(delays)
    if change > SETTLE_PS:
        names = [f"c2_rise_{period}" for period in (WARM_UP, WARM_UP + 1)]
        raise PostError(f"{measures.where(*names)}: the Q = 0 delay moved {change:.2f} ps from period {WARM_UP} to "
                        f"{WARM_UP + 1} ({delays[WARM_UP]:.2f} ps, {delays[WARM_UP + 1]:.2f} ps), more than "
                        f"{SETTLE_PS:g} ps, so the warm-up did not settle")
    return change


def check_load(measures, pairs):
    """Q must rise between c0's edges of the load period."""
    change = measures[Q_EDGE]
    rise, fall = pairs["rise", LOAD_PERIOD][0], pairs["fall", LOAD_PERIOD][0]
    if not rise < change < fall:
        raise PostError(f"{measures.where(Q_EDGE)}: Q rose at {change * 1e9:.4f} ns, not between c0's edges of "
                        f"period {LOAD_PERIOD} at {rise * 1e9:.4f} and {fall * 1e9:.4f} ns")


def steps(pairs):
    """Figures in ps. Each step compares the last Q = 0 edge with the first Q = 1 edge of its kind."""
    # Both edges of a pair meet the same data in the flop, as when the array fills, because that
    # data alone moves the delay by 0.5 to 0.9 ps.
    delay0 = delay_ps(pairs["rise", LOAD_PERIOD])
    delay1 = delay_ps(pairs["rise", LOAD_PERIOD + 1])
    fall0 = delay_ps(pairs["fall", LOAD_PERIOD - 1])
    fall1 = delay_ps(pairs["fall", LOAD_PERIOD])
    # Both cells of the pair hold Q = 0, so the skew of one cell is half the difference
    return {"dd_ps": delay1 - delay0, "dd_fall_ps": fall1 - fall0, "delay0_ps": delay0, "delay1_ps": delay1,
            "fall0_ps": fall0, "skew_ps": (fall0 - delay0) / 2}


def supply(measures):
    """Mean current of the peak cell in uA, with Q = 0, with Q = 1 and the mean of both."""
    currents = {}
    for name in SUPPLY:
        # ngspice gives the current into the source's positive node, so a supply that delivers is negative
        current = -measures[name] * 1e6
        if current <= 0:
            raise PostError(f"{measures.where(name)}: the peak cell draws {current:.3f} uA, so its supply is "
                            f"not the one measured")
        currents[name] = current
    return {"current_q0_ua": currents["supply_q0"], "current_q1_ua": currents["supply_q1"],
            "current_ua": (currents["supply_q0"] + currents["supply_q1"]) / 2}


def slow_step(measures, pairs, step):
    """Step at the slow node's 50 % crossing, and its share of the whole step."""
    delays = []
    for name, period in zip(SLOW, (LOAD_PERIOD, LOAD_PERIOD + 1)):
        first, second = pairs["rise", period]
        if not first < measures[name] < second:
            raise PostError(f"{measures.where(name)}: {name} at {measures[name] * 1e9:.4f} ns is not between "
                            f"the c0 and c2 edges of period {period}")
        delays.append((measures[name] - first) * 1e12)
    slow = delays[1] - delays[0]
    if step <= LEAST_STEP_PS:
        raise PostError(f"{measures.path}: the step is {step:.2f} ps, not above {LEAST_STEP_PS:g} ps, so it has "
                        f"no passive share")
    return {"dd_slow_ps": slow, "passive_share": slow / step}


def figures(path):
    measures = read_measures(path)
    pairs = pair_edges(measures)
    check_load(measures, pairs)
    change = check_settled(measures, pairs)
    values = steps(pairs)
    return values | slow_step(measures, pairs, values["dd_ps"]) | supply(measures) | {"settle_ps": change}


def main(arguments):
    return benchlog.run("onecell_post", figures, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
