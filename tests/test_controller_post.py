# Controller post script

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import controller_post

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "controller_post.py"
VDD = 1.2
CELLS = 4
PERIOD = 10e-9
FIRST = 2e-9
SLEW = 0.1e-9
DELAY = 0.5e-9
STEP = 0.1e-9


# Writing waveforms

def sequence(cells, periods, high, low):
    """Logic levels of ctrl_out and q_1 .. q_N for periods 0 .. periods, period 0 before the first edge."""
    output = [1] + [int((period - 1) % (high + low) < high) for period in range(1, periods + 1)]
    states = [[0] * cells]
    for period in range(1, periods + 1):
        states.append(states[-1][1:] + [output[period - 1]])
    levels = {"ctrl_out": output}
    for n in range(1, cells + 1):
        levels[f"q_{n}"] = [state[n - 1] for state in states]
    return levels


def waveforms(cells=CELLS, periods=2 * CELLS + 2, high=CELLS, low=CELLS, flips=(), volts=None, skip=(), shift=None,
              before=0, lag=0.0, first=FIRST, vdd=VDD):
    """Breakpoints of c_N and of every signal that it clocks.

    flips invert (name, period) without passing it on, volts set (name, period) to a voltage, skip leaves clock
    pulses out, shift moves every edge from one index on by a share of the period, before adds edges ahead
    of the sequence while the controller is held, and lag is the delay of each cell, by which q_n changes
    ahead of c_N.
    """
    edges = [first + index * PERIOD for index in range(periods + 1 + before)]
    if shift:
        index, share = shift
        edges = [edge + share * PERIOD * (number >= index) for number, edge in enumerate(edges)]
    levels = sequence(cells, periods, high, low)
    for name, period in flips:
        levels[name][period] = 1 - levels[name][period]
    end = edges[-1] + 0.6 * PERIOD

    # Clock pulses
    clock = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        if index in skip:
            continue
        fall = edge + (edges[index + 1] - edge) / 2 if index + 1 < len(edges) else edge + PERIOD / 2
        clock += [(edge - SLEW / 2, 0.0), (edge + SLEW / 2, vdd), (fall, vdd), (fall + SLEW, 0.0)]
    points = {"c_n": clock + [(end, 0.0)]}

    # Signals, changed after each edge of the sequence
    for name, logic in levels.items():
        values = [vdd * level for level in logic]
        for (signal, period), value in (volts or {}).items():
            if signal == name:
                values[period] = value
        ahead = (cells - int(name[2:])) * lag if name.startswith("q_") else 0.0
        line = [(0.0, values[0])]
        for period in range(1, periods + 1):
            change = edges[before + period - 1] + DELAY - ahead
            line += [(change, values[period - 1]), (change + SLEW, values[period])]
        points[name] = line + [(end, values[-1])]
    return points


def table(points, step=STEP):
    """The breakpoints sampled as wrdata writes them with wr_vecnames."""
    end = max(line[-1][0] for line in points.values())
    times = np.arange(0.0, end + step / 2, step)
    columns = [np.interp(times, *zip(*line)) for line in points.values()]
    header = "".join(f" {'time':<16}{'v(' + name + ')':<16}" for name in points)
    rows = ["".join(f" {time:.8e}  {column[index]:.8e} " for column in columns) for index, time in enumerate(times)]
    return "\n".join([header] + rows) + "\n"


def write(tmp_path, text, name="controller.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(path, *options, vdd=str(VDD), start=None, monkeypatch, capsys):
    """The post script on a waveform file, in process; returns its code, figures and errors."""
    for name, value in (("SIGNOFF_VDD", vdd), ("CONTROLLER_START", start)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    print(f"controller_post {path.name} {' '.join(options)}")
    code = controller_post.main([str(path), *options])
    output = capsys.readouterr()
    print(output.out + output.err)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output.out)}
    return code, figures, output.err


@pytest.fixture
def check(tmp_path, monkeypatch, capsys):
    def on(points_or_text, *options, **environment):
        text = points_or_text if isinstance(points_or_text, str) else table(points_or_text)
        return run(write(tmp_path, text), *options, monkeypatch=monkeypatch, capsys=capsys, **environment)
    return on


# Sequences that pass

@pytest.mark.parametrize("periods", [2 * CELLS, 2 * CELLS + 2])
def test_correct_sequence_passes(periods, check):
    code, figures, _ = check(waveforms(periods=periods))
    assert code == 0
    assert figures == {"cells": CELLS, "edges": periods + 1, "periods_high": CELLS, "periods_low": CELLS,
                       "shift_errors": 0, "period_ns": 10.0, "first_edge_ns": 2.0}


def test_one_cell_passes(check):
    code, figures, _ = check(waveforms(cells=1, periods=3, high=1, low=1))
    assert code == 0 and figures["periods_high"] == 1 and figures["edges"] == 4


def test_levels_follow_the_supply(check):
    code, _, _ = check(waveforms(vdd=1.08), vdd="1.08")
    assert code == 0
    code, _, error = check(waveforms(vdd=1.08), vdd="1.4")
    assert code == 1 and "ctrl_out reads 1.080 V (77.1 % of vdd) in period 1," in error


# Wrong sequences

@pytest.mark.parametrize("high, low", [(CELLS - 1, CELLS), (CELLS + 1, CELLS), (CELLS, CELLS - 1), (CELLS, CELLS + 1)])
def test_output_of_wrong_length_fails(high, low, check):
    code, figures, error = check(waveforms(high=high, low=low))
    assert code == 1 and not figures
    assert f"ctrl_out reads 1 for {high} periods from period 1 and then 0 for {low}, not 4 and 4" in error


def test_output_low_from_the_start_fails(check):
    code, _, error = check(waveforms(high=0, low=CELLS))
    assert code == 1 and "ctrl_out reads 1 for 0 periods" in error


@pytest.mark.parametrize("flip, words", [
    (("q_2", 5), "shift errors: 2, the first: q_2 reads 0 in period 5, but q_3 read 1 in period 4"),
    (("q_2", 9), "shift errors: 2, the first: q_2 reads 1 in period 9, but q_3 read 0 in period 8"),
    (("q_4", 6), "shift errors: 2, the first: q_4 reads 1 in period 6, but ctrl_out read 0 in period 5"),
    (("q_1", 10), "shift errors: 1, the first: q_1 reads 1 in period 10, but q_2 read 0 in period 9"),
])
def test_state_that_does_not_follow_fails(flip, words, check):
    code, _, error = check(waveforms(flips=[flip]))
    assert code == 1 and words in error


@pytest.mark.parametrize("name, period, value, passes", [
    ("ctrl_out", 6, 0.239, True), ("ctrl_out", 6, 0.241, False),
    ("q_3", 4, 0.961, True), ("q_3", 4, 0.959, False),
    ("q_1", 2, 0.6, False)])
def test_mid_level_sample(name, period, value, passes, check):
    code, _, error = check(waveforms(volts={(name, period): value}))
    if passes:
        assert code == 0
    else:
        assert code == 1
        assert f"{name} reads {value:.3f} V ({value / VDD * 100:.1f} % of vdd) in period {period}," in error


def test_chain_shorter_than_half_a_period_passes(check):
    code, figures, _ = check(waveforms(lag=1.7e-9, first=12e-9))
    assert code == 0 and figures["shift_errors"] == 0


@pytest.mark.xfail(strict=True, reason="q_n is sampled in the middle of c_N's period, so a q_n that changes more than "
                                       "half a period before c_N rises is read one period early and a correct array fails")
def test_chain_longer_than_half_a_period_passes(check):
    code, _, _ = check(waveforms(lag=2e-9, first=12e-9))
    assert code == 0


# Edges

def test_run_one_edge_short_fails(check):
    code, _, error = check(waveforms(periods=2 * CELLS - 1))
    assert code == 1
    assert "edge 9 of the 9 rising edges of c_4 that 2N + 1 needs is missing: none after edge 8 at 72.000 ns" in error


def test_missing_edge_in_the_run_fails(check):
    code, _, error = check(waveforms(skip={3}))
    assert code == 1
    assert "an edge of c_4 is missing after edge 3: period 3 (22.000 to 42.000 ns) lasts 2.00 times" in error


def test_no_edge_after_the_start_fails(check):
    code, _, error = check(waveforms(), "--start", "200e-9")
    assert code == 1 and "edge 1 of the 9 rising edges of c_4 that 2N + 1 needs is missing: none after 200.000 ns" in error


@pytest.mark.parametrize("share, passes, words", [
    (0.49, True, ""), (0.51, False, "an edge of c_4 is missing after edge 4: period 4 (32.000 to 47.100 ns) lasts 1.51"),
    (-0.49, True, ""), (-0.51, False, "edge 5 of c_4 is extra: period 4 (32.000 to 36.900 ns) lasts 0.49")])
def test_period_limits(share, passes, words, check):
    code, _, error = check(waveforms(shift=(4, share)))
    assert (code == 0) == passes and words in error


@pytest.mark.parametrize("how", ["argument", "environment"])
def test_start_skips_edges_before_the_sequence(how, check):
    points = waveforms(before=2)
    code, _, error = check(points)
    assert code == 1 and "ctrl_out reads 1 for 6 periods from period 1" in error
    start = f"{FIRST + 1.5 * PERIOD:g}"
    options = ["--start", start] if how == "argument" else []
    code, figures, _ = check(points, *options, start=start if how == "environment" else None)
    assert code == 0 and figures["first_edge_ns"] == 22.0 and figures["edges"] == 2 * CELLS + 3


@pytest.mark.parametrize("options, start", [(["--start", "nan"], None), ([], "20ns")])
def test_garbled_start_fails(options, start, check):
    code, figures, error = check(waveforms(), *options, start=start)
    assert code == 2 and not figures and "is not a time in s" in error


# Bad input

def good_lines():
    return table(waveforms()).split("\n")


def edited(line, change):
    lines = good_lines()
    lines[line - 1] = change(lines[line - 1])
    return "\n".join(lines)


@pytest.mark.parametrize("text, words", [
    (edited(40, lambda line: line.replace("1.20000000e+00", "1.2000O000e+00", 1)), ":40: column "),
    (edited(40, lambda line: line.rsplit(None, 1)[0]), ":40: 11 columns, not 12"),
    (edited(40, lambda line: line.replace("1.20000000e+00", "nan", 1)), ":40: column "),
    (edited(40, lambda line: " ".join(line.split()[:2] + ["1.0e-09"] + line.split()[3:])), ":40: the time columns differ"),
    ("\n".join(good_lines()[:2]) + "\n", ": too few rows: 1 of data"),
    ("\n".join(good_lines()[1:]), ":1: no header of vector names"),
    (edited(1, lambda line: line.replace("v(ctrl_out)", "v(ctrl_in) ")), ":1: column 4 is v(ctrl_in), not v(ctrl_out)"),
    (edited(1, lambda line: line.replace("v(q_1)", "v(q_0)").replace("v(q_2)", "v(q_1)").replace("v(q_0)", "v(q_2)")),
     ":1: column 6 is v(q_2), not v(q_1)"),
    (edited(1, lambda line: line + " time"), ":1: 13 columns"),
    ("", ": the file is empty"),
])
def test_garbled_file_fails(text, words, tmp_path, check):
    code, figures, error = check(text)
    assert code == 1 and not figures
    assert f"{tmp_path / 'controller.txt'}{words}" in error


def test_time_going_back_fails(tmp_path, check):
    lines = good_lines()
    lines[40], lines[41] = lines[41], lines[40]
    code, _, error = check("\n".join(lines))
    assert code == 1 and f"{tmp_path / 'controller.txt'}:42: time" in error and "comes before" in error


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "controller.txt"
    code, _, error = run(path, monkeypatch=monkeypatch, capsys=capsys)
    assert code == 1 and f"{path}: cannot read" in error


@pytest.mark.parametrize("vdd, words", [(None, "SIGNOFF_VDD is not set"), ("1.2V", "SIGNOFF_VDD is '1.2V'"),
                                        ("0", "SIGNOFF_VDD is '0'")])
def test_supply_missing_or_garbled_fails(vdd, words, tmp_path, check):
    code, figures, error = check(waveforms(), vdd=vdd)
    assert code == 1 and not figures
    assert f"{tmp_path / 'controller.txt'}: {words}" in error


# As signoff runs it

def test_waveform_written_by_ngspice(tmp_path):
    points = waveforms()
    sources = []
    for name, line in points.items():
        pairs = " ".join(f"{time:.6e} {value:.6e}" for time, value in line)
        sources.append(f"v{name} {name} 0 pwl({pairs})\nr{name} {name} 0 1meg")
    end = max(line[-1][0] for line in points.values())
    vectors = " ".join(f"v({name})" for name in points)
    deck = (f"controller waveforms\n" + "\n".join(sources) + "\n.control\nset wr_vecnames\n"
            f"tran 0.05n {end:.6e}\nwrdata controller.txt {vectors}\n.endc\n.end\n")
    (tmp_path / "waveforms.sp").write_text(deck)
    print("ngspice writes the waveforms")
    done = subprocess.run(["ngspice", "-b", "waveforms.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr

    print("post script as signoff runs it")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    environment.pop("CONTROLLER_START", None)
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "periods_high = 4.000" in done.stdout and "shift_errors = 0.000" in done.stdout

    print("error as the last line, stdout and stderr in one pipe")
    environment.pop("SIGNOFF_VDD")
    environment.pop("PYTHONUNBUFFERED", None)
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env=environment)
    print(done.stdout)
    assert done.returncode == 1
    assert done.stdout.strip().splitlines()[-1].startswith("controller_post: ") and "SIGNOFF_VDD" in done.stdout
