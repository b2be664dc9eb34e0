# Cells post script

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import cells_post

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "cells_post.py"
VDD = 1.2
CELLS = 4
PERIOD = 10e-9
FIRST = 1e-9
BASE = 0.6e-9
BUFFER = 0.2e-9
SLEW = 0.04e-9
Q_LAG = 0.3e-9
RISE_PS = {1: 25.0, 2: 50.0, 3: 50.0, 4: 25.0}
FALL_PS = {1: 27.0, 2: 54.0, 3: 54.0, 4: 27.0}
END = FIRST + 3 * PERIOD + 4e-9
PROFILE_LIMIT = next(row["max"] for row in tomllib.loads((ROOT / "signoff" / "dca.limits.toml").read_text())["spec"]
                     if row["name"] == "profile_error")


# Writing waveforms

def pattern(cells):
    """The states after shifts 0 to 4 from the pattern 1001, with the controller feeding 1 and then 0s."""
    states = [[int(n % 4 in (0, 1)) for n in range(1, cells + 1)]]
    for fed in (1, 0, 0, 0):
        states.append(states[-1][1:] + [fed])
    return states


def waveforms(cells=CELLS, rise=None, fall=None, states=None, warm=0.0, moves=None, end=END, vdd=VDD, q_volts=None):
    """Breakpoints of clk_out, c_0 .. c_N and q_1 .. q_N, in the order of the file's columns.

    Cell n delays an edge by BASE, plus its step in ps where its bit is 1 as the edge enters it. Rising edge k
    sees state k and falling edge k state k + 1, and q_n takes state k + 1 a little after rising edge k has left
    cell n. warm slows cell 1's rising edge 1 by seconds, moves shifts (node, edge) by seconds, and q_volts sets
    (n, edge) to a voltage as that edge enters cell n.
    """
    rise = rise or RISE_PS
    fall = fall or FALL_PS
    states = states or pattern(cells)
    nodes = [f"c_{n}" for n in range(cells + 1)] + ["clk_out"]
    edges = []
    for k in range(4):
        edges.append((f"rise_{k}", FIRST + k * PERIOD, True, states[k]))
        edges.append((f"fall_{k}", FIRST + (k + 0.5) * PERIOD, False, states[k + 1]))
    crossings = {node: [] for node in nodes}
    entries = {}
    for name, start, rising, state in edges:
        time = start
        crossings["c_0"].append((time, rising))
        for n in range(1, cells + 1):
            entries[n, name] = time
            step = (rise if rising else fall)[n] * 1e-12 * state[n - 1]
            time += BASE + step + (warm if (n, name) == (1, "rise_1") else 0.0)
            time += (moves or {}).get((f"c_{n}", name), 0.0)
            crossings[f"c_{n}"].append((time, rising))
        crossings["clk_out"].append((time + BUFFER, rising))

    points = {}
    for node in nodes:
        line = [(0.0, 0.0)]
        for time, rising in crossings[node]:
            if time + SLEW / 2 >= end:
                break
            low, high = (0.0, vdd) if rising else (vdd, 0.0)
            line += [(time - SLEW / 2, low), (time + SLEW / 2, high)]
        points[node] = line + [(end, line[-1][1])]
    for n in range(1, cells + 1):
        level = states[0][n - 1] * vdd
        line = [(0.0, level)]
        for k in range(4):
            after = entries[n, f"rise_{k}"] + BASE + Q_LAG
            level = states[k + 1][n - 1] * vdd
            line += [(after, line[-1][1]), (after + SLEW, level)]
        for (cell, edge), volts in (q_volts or {}).items():
            if cell == n:
                time = entries[n, edge]
                line = [point for point in line if abs(point[0] - time) > 2 * SLEW]
                line += [(time - SLEW, volts), (time + SLEW, volts)]
                line.sort()
        points[f"q_{n}"] = line + [(end, line[-1][1])]
    return {"clk_out": points.pop("clk_out")} | points


def table(points, end=END, step=0.01e-9):
    """A wrdata file of the breakpoints, sampled on a regular grid."""
    names = list(points)
    header = "time " + " ".join(f"v(xdut.{name})" if name != "clk_out" else "v(clk_out)" for name in names)
    rows = []
    count = int(round(end / step))
    for index in range(count + 1):
        time = index * step
        values = [value_at(points[name], time) for name in names]
        rows.append(" ".join(f"{value:.6e}" for value in [time] + values))
    return "\n".join([header] + rows) + "\n"


def value_at(line, time):
    for (t0, v0), (t1, v1) in zip(line, line[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (time - t0) / (t1 - t0) * (v1 - v0)
    return line[-1][1]


@pytest.fixture
def check(tmp_path, monkeypatch, capsys):
    """The post script on a waveform, in process; returns its code, figures and errors."""
    def on(points_or_text, vdd=str(VDD), end=END):
        text = points_or_text if isinstance(points_or_text, str) else table(points_or_text, end)
        path = tmp_path / "cells.txt"
        path.write_text(text)
        if vdd is None:
            monkeypatch.delenv("SIGNOFF_VDD", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_VDD", vdd)
        print(f"cells_post {path.name}")
        code = cells_post.main([str(path)])
        output = capsys.readouterr()
        print(output.out + output.err)
        figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output.out)}
        return code, figures, output.err
    return on


# Steps

def test_steps_of_both_edges(check):
    code, figures, _ = check(waveforms())
    assert code == 0
    for n in range(1, CELLS + 1):
        assert figures[f"dd_{n:02d}"] == pytest.approx(RISE_PS[n], abs=0.01)
        assert figures[f"dd_fall_{n:02d}"] == pytest.approx(FALL_PS[n], abs=0.01)
    assert figures["peak_ps"] == pytest.approx(50.0, abs=0.01)
    assert figures["peak_fall_ps"] == pytest.approx(54.0, abs=0.01)
    assert figures["profile_error"] == pytest.approx(0.0, abs=1e-4)
    assert figures["margin_ns"] > 0


@pytest.mark.parametrize("level, past", [(0.5 + PROFILE_LIMIT - 0.0005, False), (0.5 + PROFILE_LIMIT + 0.0005, True)])
def test_a_cell_at_the_profile_limit(level, past, check):
    rise = {**RISE_PS, 1: 50.0 * level}
    code, figures, _ = check(waveforms(rise=rise))
    print(f"cell 1 at {level:.4f} of the peak: profile_error {figures['profile_error']}")
    assert code == 0
    assert figures["error_01"] == pytest.approx(level - 0.5, abs=1e-4)
    assert (figures["profile_error"] > PROFILE_LIMIT) is past


@pytest.mark.parametrize("first, last", [(0.06, 0.02), (0.02, 0.06)])
def test_the_worst_cell_is_picked_in_either_order(first, last, check):
    rise = {**RISE_PS, 1: 50.0 * (0.5 + first), 4: 50.0 * (0.5 - last)}
    code, figures, _ = check(waveforms(rise=rise))
    assert code == 0
    assert figures["profile_error"] == pytest.approx(max(first, last), abs=1e-4)
    assert figures["error_01"] == pytest.approx(first, abs=1e-4)
    assert figures["error_04"] == pytest.approx(-last, abs=1e-4)


def test_the_peak_is_the_largest_step_wherever_it_lies(check):
    rise = {**RISE_PS, 3: 52.0}
    code, figures, _ = check(waveforms(rise=rise))
    assert code == 0 and figures["peak_ps"] == pytest.approx(52.0, abs=0.01)
    assert figures["error_02"] == pytest.approx(50.0 / 52.0 - 1.0, abs=1e-4)


def test_a_swapped_edge_shows(check):
    code, figures, _ = check(waveforms(rise=FALL_PS, fall=RISE_PS))
    assert code == 0
    assert figures["dd_02"] == pytest.approx(54.0, abs=0.01) and figures["dd_fall_02"] == pytest.approx(50.0, abs=0.01)


# Runs that cannot measure

@pytest.mark.parametrize("cell", [1, 2, 4])
def test_a_cell_seen_in_one_state_voids_the_run(cell, check):
    states = pattern(CELLS)
    for state in states:
        state[cell - 1] = 0
    code, _, error = check(waveforms(states=states))
    assert code == 1
    assert f"cell {cell} not seen flipping with both neighbours holding" in error


def test_an_end_cell_that_never_flips_voids_the_run_although_its_error_would_pass(check):
    rise = {**RISE_PS, 1: 0.0}
    states = pattern(CELLS)
    for state in states:
        state[0] = 0
    code, _, error = check(waveforms(rise=rise, states=states))
    print("dD_1 = 0 would give e_1 = -0.25 here, and -0.0625 in a 32-cell array")
    assert code == 1 and "cell 1 not seen flipping" in error


def test_a_flip_while_a_neighbour_flips_is_not_counted(check):
    states = pattern(CELLS)
    states[3][2] = 0
    states[3][3] = 1
    code, _, error = check(waveforms(states=states))
    assert code == 1 and "not seen flipping" in error


@pytest.mark.parametrize("moved, passes", [(0.99e-12, True), (1.01e-12, False)])
def test_warm_up_limit(moved, passes, check):
    code, figures, error = check(waveforms(warm=-moved))
    assert (code == 0) is passes
    if passes:
        assert figures["warmup_ps"] == pytest.approx(moved * 1e12, abs=0.005)
    else:
        assert "the warm-up did not settle" in error


def test_a_mid_level_state_bit_voids_the_run(check):
    code, _, error = check(waveforms(q_volts={(2, "rise_2"): 0.6}))
    assert code == 1 and "q_2 reads 0.600 V" in error and "rise_2" in error


def test_a_missing_edge_voids_the_run(check):
    points = waveforms()
    line = points["c_3"]
    rise_2 = FIRST + 2 * PERIOD
    points["c_3"] = [point for point in line if not rise_2 < point[0] < rise_2 + PERIOD * 0.75]
    code, _, error = check(points)
    assert code == 1 and "edge rise_2 of c_3 is missing" in error


def test_a_run_that_ended_early_voids_it(check):
    end = FIRST + 3 * PERIOD + 2.2e-9
    code, _, error = check(waveforms(end=end), end=end)
    assert code == 1 and "the run ended at" in error and "before edge rise_3 reached" in error


def test_too_few_input_edges_void_the_run(check):
    end = FIRST + 2 * PERIOD + 3e-9
    code, _, error = check(waveforms(end=end), end=end)
    assert code == 1 and "rising edge 3 of c_0 is missing" in error


# Garbled input

@pytest.mark.parametrize("text, words", [
    ("", "the file is empty"),
    ("v(clk_out) v(c_0)\n0 0\n", ":1: no header of vector names"),
    ("time v(clk_out) v(c_0) v(c_1) v(q_1) v(q_2)\n0 0 0 0 0 0\n", ":1: 6 columns give no whole number of cells"),
    ("time v(clk_out) v(c_0) v(c_1) v(c_2) v(q_1) v(x_2)\n0 0 0 0 0 0 0\n1 0 0 0 0 0 0\n", "column 7 is v(x_2)"),
    ("time v(clk_out) v(c_0) v(c_1) v(c_2) v(q_1) v(q_2)\n0 0 0 0 0 0 0\n1 0 0 0 0 zero 0\n", ":3: column 6"),
    ("time v(clk_out) v(c_0) v(c_1) v(c_2) v(q_1) v(q_2)\n0 0 0 0 0 0 0\n1 0 0 0 0 0\n", ":3: 6 columns, not 7"),
])
def test_garbled_file_fails(text, words, check):
    code, _, error = check(text)
    assert code == 1 and words in error


def test_missing_file_and_supply_fail(tmp_path, monkeypatch, check, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert cells_post.main([str(tmp_path / "none.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err
    code, _, error = check(waveforms(), vdd=None)
    assert code == 1 and "SIGNOFF_VDD is not set" in error


# As signoff runs it

def test_steps_by_hand_on_a_waveform_written_by_ngspice(written_by_ngspice):
    folder = written_by_ngspice(waveforms(), "cells.txt", END, 0.01e-9)

    print("post script as signoff runs it")
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode == 0

    # By hand: cell 2 flips from 0 to 1 between rising edges 1 and 2, and the delay from c_1 to c_3 grows by its
    # step of 50 ps; cell 3 flips from 1 to 0 between falling edges 1 and 2, and its falling step is 54 ps
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert figures["dd_02"] == pytest.approx(50.0, abs=0.02)
    assert figures["dd_fall_03"] == pytest.approx(54.0, abs=0.02)
    assert figures["error_01"] == pytest.approx(25.0 / 50.0 - 0.5, abs=5e-4)
    assert figures["dd_fall_04"] == pytest.approx(27.0, abs=0.02)
