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
FIRST = 32e-9
LAG = 0.7e-9
BEFORE = 2
SLEW = 0.1e-9
DELAY = 0.5e-9
STEP = 0.1e-9
# en rises 0.6 periods after c_N's edge 0, and the run passes one period less
START = FIRST - 0.4 * PERIOD


# Writing waveforms

def sequence(cells, periods, high, low):
    """Logic levels of ctrl_out and q_1 .. q_N in periods 0 .. periods, each in its own cell's frame."""
    output = [0] + [int((period - 1) % (high + low) < high) for period in range(1, periods + 1)]
    states = [[0] * cells]
    for period in range(1, periods + 1):
        states.append(states[-1][1:] + [output[period - 1]])
    levels = {"ctrl_out": output}
    for n in range(1, cells + 1):
        levels[f"q_{n}"] = [state[n - 1] for state in states]
    return levels


def waveforms(cells=CELLS, periods=2 * CELLS + 2, high=CELLS, low=CELLS, lag=LAG, first=FIRST, flips=(), volts=None,
              skip=(), moves=None, shift=None, vdd=VDD):
    """Breakpoints of ctrl_out, c_1 .. c_N and q_1 .. q_N, in the order of the file's columns.

    Edge k of c_N lies at first + k periods, for k from -BEFORE to periods, and each c_n rises one lag ahead of
    c_n+1. flips invert (name, period) without passing it on, volts set (name, period) to a voltage, skip leaves
    out pulse k of c_n as (name, k), moves shift edge (name, k) by seconds, and shift moves every edge from
    k on by a share of the period.
    """
    indices = range(-BEFORE, periods + 1)
    edges = {}
    for n in range(1, cells + 1):
        times = {k: first + k * PERIOD - (cells - n) * lag for k in indices}
        for k in indices:
            if shift and k >= shift[0]:
                times[k] += shift[1] * PERIOD
            times[k] += (moves or {}).get((f"c_{n}", k), 0.0)
        edges[n] = times
    levels = sequence(cells, periods, high, low)
    for name, period in flips:
        levels[name][period] = 1 - levels[name][period]
    end = edges[cells][periods] + 0.6 * PERIOD

    # Clock pulses, each falling halfway to the next edge
    clocks = {}
    for n, times in edges.items():
        line = [(0.0, 0.0)]
        for k, edge in times.items():
            if (f"c_{n}", k) in skip:
                continue
            fall = (edge + times[k + 1]) / 2 if k < periods else edge + PERIOD / 2
            line += [(edge - SLEW / 2, 0.0), (edge + SLEW / 2, vdd), (fall, vdd), (fall + SLEW, 0.0)]
        clocks[f"c_{n}"] = line + [(end, 0.0)]

    # Signals, changed after each edge of their own clock
    signals = {}
    for name, logic in levels.items():
        values = [vdd * level for level in logic]
        for (signal, period), value in (volts or {}).items():
            if signal == name:
                values[period] = value
        times = edges[cells if name == "ctrl_out" else int(name[2:])]
        line = [(0.0, values[0])]
        for period in range(1, periods + 1):
            change = times[period - 1] + DELAY
            line += [(change, values[period - 1]), (change + SLEW, values[period])]
        signals[name] = line + [(end, values[-1])]
    return {"ctrl_out": signals.pop("ctrl_out")} | clocks | signals


def table(points, step=STEP):
    """The breakpoints sampled as wrdata writes them with wr_singlescale and wr_vecnames."""
    end = max(line[-1][0] for line in points.values())
    times = np.arange(0.0, end + step / 2, step)
    columns = [times] + [np.interp(times, *zip(*line)) for line in points.values()]
    header = f" {'time':<16}" + "".join(f"{'v(' + name + ')':<16}" for name in points)
    rows = ["".join(f" {value:.8e} " for value in row) for row in zip(*columns)]
    return "\n".join([header] + rows) + "\n"


def write(tmp_path, text, name="controller.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(path, *options, vdd=str(VDD), start=f"{START:.6e}", monkeypatch, capsys):
    """The post script on a waveform file, in process; returns its code, figures and errors."""
    for name, value in (("SIGNOFF_VDD", vdd), ("CONTROLLER_START", start)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    print(f"controller_post {path.name} {' '.join(options)} (CONTROLLER_START {start})")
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

@pytest.mark.parametrize("periods", [2 * CELLS + 1, 2 * CELLS + 2])
def test_correct_sequence_passes(periods, check):
    code, figures, _ = check(waveforms(periods=periods))
    assert code == 0
    assert figures == pytest.approx({"cells": CELLS, "edges": periods + 1, "periods_high": CELLS,
                                     "periods_low": CELLS, "shift_errors": 0, "period_ns": 10.0,
                                     "first_edge_ns": 32.0, "chain_skew_ns": 2.1}, abs=1e-6)


def test_one_cell_passes(check):
    code, figures, _ = check(waveforms(cells=1, periods=3, high=1, low=1))
    assert code == 0
    assert figures["periods_high"] == 1 and figures["edges"] == 4 and figures["chain_skew_ns"] == 0


def test_levels_follow_the_supply(check):
    code, _, _ = check(waveforms(vdd=1.08), vdd="1.08")
    assert code == 0
    code, _, error = check(waveforms(vdd=1.08), vdd="1.4")
    assert code == 1 and "ctrl_out reads 1.080 V (77.1 % of vdd) in period 1 of c_4," in error


def test_chain_shorter_than_half_a_period_passes(check):
    code, figures, _ = check(waveforms(lag=1.7e-9))
    assert code == 0 and figures["shift_errors"] == 0 and figures["chain_skew_ns"] == pytest.approx(5.1)


# 32 cells of 0.75 ns, so cell 1 clocks 23.25 ns before cell 32
LONG_CHAIN = {"cells": 32, "periods": 65, "high": 32, "low": 32, "lag": 0.75e-9, "first": 55e-9}


def test_chain_longer_than_two_periods_passes(check):
    code, figures, _ = check(waveforms(**LONG_CHAIN), start=f"{55e-9 - 0.4 * PERIOD:.6e}")
    assert code == 0
    assert figures["cells"] == 32 and figures["shift_errors"] == 0
    assert figures["chain_skew_ns"] == pytest.approx(23.25)


def test_chain_longer_than_two_periods_state_that_does_not_follow_fails(check):
    code, _, error = check(waveforms(**LONG_CHAIN, flips=[("q_1", 40)]), start=f"{55e-9 - 0.4 * PERIOD:.6e}")
    assert code == 1
    assert "shift errors: 1, the first: q_1 reads 0 in period 40, but q_2 read 1 in period 39" in error


@pytest.mark.parametrize("moves", [{("c_1", 1): -0.3e-9, ("c_1", 7): -0.5e-9},
                                   {("c_1", 1): -0.5e-9, ("c_1", 7): -0.3e-9}])
def test_chain_skew_is_the_largest(moves, check):
    code, figures, _ = check(waveforms(moves=moves))
    assert code == 0 and figures["chain_skew_ns"] == pytest.approx(2.6)


# Wrong sequences

@pytest.mark.parametrize("high, low, words", [
    (CELLS - 1, CELLS, "1 for 3 periods from period 1 and then 0 for 4, not 4 and 4"),
    (CELLS + 1, CELLS, "1 for 5 periods from period 1 and then 0 for 4 up to period 9, not 4 and 4"),
    (CELLS, CELLS - 1, "1 for 4 periods from period 1 and then 0 for 3, not 4 and 4"),
    (CELLS, CELLS + 1, "1 for 4 periods from period 1 and then 0 for 5 up to period 9, not 4 and 4"),
])
def test_output_of_wrong_length_fails(high, low, words, check):
    code, figures, error = check(waveforms(high=high, low=low))
    assert code == 1 and not figures
    assert f"ctrl_out reads {words}" in error


def test_output_low_from_the_start_fails(check):
    code, _, error = check(waveforms(high=0, low=CELLS))
    assert code == 1 and "ctrl_out reads 1 for 0 periods from period 1 and then 0 for 9 up to period 9" in error


@pytest.mark.parametrize("flip, words", [
    (("q_2", 2), "shift errors: 2, the first: q_2 reads 1 in period 2, but q_3 read 0 in period 1"),
    (("q_2", 5), "shift errors: 2, the first: q_2 reads 0 in period 5, but q_3 read 1 in period 4"),
    (("q_4", 6), "shift errors: 2, the first: q_4 reads 1 in period 6, but ctrl_out read 0 in period 5"),
    (("q_4", 3), "shift errors: 2, the first: q_4 reads 0 in period 3, but ctrl_out read 1 in period 2"),
    (("q_1", 8), "shift errors: 1, the first: q_1 reads 0 in period 8, but q_2 read 1 in period 7"),
])
def test_state_that_does_not_follow_fails(flip, words, check):
    code, _, error = check(waveforms(flips=[flip]))
    assert code == 1 and words in error


def test_state_after_period_2n_is_not_judged(check):
    code, _, _ = check(waveforms(flips=[("q_1", 9)]))
    assert code == 0


@pytest.mark.parametrize("name, period, value, passes", [
    ("ctrl_out", 6, 0.239, True), ("ctrl_out", 6, 0.241, False),
    ("q_3", 4, 0.961, True), ("q_3", 4, 0.959, False),
    ("q_1", 2, 0.6, False)])
def test_mid_level_sample(name, period, value, passes, check):
    code, _, error = check(waveforms(volts={(name, period): value}))
    if passes:
        assert code == 0
    else:
        clock = "c_4" if name == "ctrl_out" else f"c_{name[2:]}"
        assert code == 1
        assert f"{name} reads {value:.3f} V ({value / VDD * 100:.1f} % of vdd) in period {period} of {clock}," in error


# Edges

def test_run_one_edge_short_fails(check):
    code, _, error = check(waveforms(periods=2 * CELLS))
    assert code == 1
    assert ("edge 9 of c_4 is missing: 2N + 2 = 10 rising edges are needed, and none follows edge 8 at 112.000 ns"
            in error)


def test_missing_edge_in_the_run_fails(check):
    code, _, error = check(waveforms(skip={("c_4", 3)}))
    assert code == 1
    assert "an edge of c_4 is missing after edge 2: period 3 (52.000 to 72.000 ns) lasts 2.00 times" in error


@pytest.mark.parametrize("pulse, words", [
    (("c_2", 5), "edge 5 of c_2 is missing: no rising edge between 71.300 ns (cell 3's edge 4) and cell 3's edge 5 "
                 "at 81.300 ns"),
    (("c_1", 0), "edge 0 of c_1 is missing: no rising edge between 20.600 ns (one median period earlier) and cell "
                 "2's edge 0 at 30.600 ns"),
])
def test_missing_edge_of_an_inner_cell_fails(pulse, words, check):
    code, _, error = check(waveforms(skip={pulse}))
    assert code == 1 and words in error


def test_no_edge_after_the_start_fails(check):
    code, _, error = check(waveforms(), "--start", "200e-9")
    assert code == 1
    assert ("edge 0 of c_4 is missing: 2N + 2 = 10 rising edges are needed, and none follows the start at "
            "200.000 ns" in error)


@pytest.mark.parametrize("share, passes, words", [
    (0.49, True, ""),
    (0.51, False, "an edge of c_4 is missing after edge 3: period 4 (62.000 to 77.100 ns) lasts 1.51"),
    (-0.49, True, ""), (-0.51, False, "edge 4 of c_4 is extra: period 4 (62.000 to 66.900 ns) lasts 0.49")])
def test_period_limits(share, passes, words, check):
    code, _, error = check(waveforms(shift=(4, share)))
    assert (code == 0) == passes and words in error


# Start

@pytest.mark.parametrize("how", ["argument", "environment"])
def test_start_picks_edge_0(how, check):
    points = waveforms()
    for start, words in ((START - PERIOD, "ctrl_out reads 1 for 0 periods"),
                         (START + PERIOD, "ctrl_out reads 1 for 3 periods"), (START, "")):
        text = f"{start:.6e}"
        options = ["--start", text] if how == "argument" else []
        code, figures, error = check(points, *options, start=text if how == "environment" else None)
        assert (code == 0) == (not words) and words in error
    assert figures["first_edge_ns"] == 32.0 and figures["edges"] == 2 * CELLS + 3


def test_missing_start_fails(check):
    code, figures, error = check(waveforms(), start=None)
    assert code == 2 and not figures
    assert "no start: give --start or set CONTROLLER_START to en's rising time minus one clock period" in error


@pytest.mark.parametrize("options, start", [(["--start", "nan"], None), (["--start", "20ns"], None),
                                            ([], "20ns"), ([], "inf"), ([], "")])
def test_garbled_start_fails(options, start, check):
    code, figures, error = check(waveforms(), *options, start=start)
    assert code == 2 and not figures and "is not a time in s" in error


# Bad input

LINE = 130


def good_lines():
    return table(waveforms()).split("\n")


def edited(line, change):
    lines = good_lines()
    new = change(lines[line - 1])
    assert new != lines[line - 1]
    lines[line - 1] = new
    return "\n".join(lines)


def header_of(*names):
    return " time " + " ".join(f"v({name})" for name in names)


@pytest.mark.parametrize("text, words", [
    (edited(LINE, lambda line: line.replace("1.20000000e+00", "1.2000O000e+00", 1)),
     f":{LINE}: column 3 (v(c_1)) is not a number: '1.2000O000e+00'"),
    (edited(LINE, lambda line: line.replace("1.20000000e+00", "nan", 1)), f":{LINE}: column 3 (v(c_1)) is not"),
    (edited(LINE, lambda line: line.replace("1.20000000e+00", "inf", 1)), f":{LINE}: column 3 (v(c_1)) is not"),
    (edited(LINE, lambda line: line.rsplit(None, 1)[0]), f":{LINE}: 9 columns, not 10"),
    (edited(LINE, lambda line: line + " 0.0"), f":{LINE}: 11 columns, not 10"),
    ("\n".join(good_lines()[:2]) + "\n", ": too few rows: 1 of data"),
    ("\n".join(good_lines()[1:]), ":1: no header of vector names"),
    (edited(1, lambda line: line.replace("v(ctrl_out)", "v(ctrl_in) ")), ":1: column 2 is v(ctrl_in), not v(ctrl_out)"),
    (edited(1, lambda line: line.replace("v(c_1)", "v(c_0)").replace("v(c_2)", "v(c_1)").replace("v(c_0)", "v(c_2)")),
     ":1: column 3 is v(c_2), not v(c_1)"),
    (edited(1, lambda line: line.replace("v(q_1)", "v(q_0)").replace("v(q_2)", "v(q_1)").replace("v(q_0)", "v(q_2)")),
     ":1: column 7 is v(q_2), not v(q_1)"),
    (edited(1, lambda line: header_of("ctrl_out", "q_1", "q_2", "q_3", "q_4", "c_1", "c_2", "c_3", "c_4")),
     ":1: column 3 is v(q_1), not v(c_1)"),
    (edited(1, lambda line: line + " v(x)"), ":1: 11 columns give no whole number of cells"),
    (header_of("ctrl_out") + "\n 0.0 0.0\n 1e-9 0.0\n", ":1: 2 columns give no whole number of cells"),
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
                                        ("0", "SIGNOFF_VDD is '0'"), ("nan", "SIGNOFF_VDD is 'nan'")])
def test_supply_missing_or_garbled_fails(vdd, words, tmp_path, check):
    code, figures, error = check(waveforms(), vdd=vdd)
    assert code == 1 and not figures
    assert f"{tmp_path / 'controller.txt'}: {words}" in error


# As signoff runs it

def test_waveform_written_by_ngspice(written_by_ngspice):
    points = waveforms()
    end = max(line[-1][0] for line in points.values())
    tmp_path = written_by_ngspice(points, "controller.txt", end, 0.05e-9)

    print("post script as signoff runs it")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "CONTROLLER_START": f"{START:.6e}"}
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "periods_high = 4.000" in done.stdout and "shift_errors = 0.000" in done.stdout
    assert "chain_skew_ns = 2.100" in done.stdout

    print("error as the last line, stdout and stderr in one pipe")
    environment.pop("SIGNOFF_VDD")
    environment.pop("PYTHONUNBUFFERED", None)
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env=environment)
    print(done.stdout)
    assert done.returncode == 1
    assert done.stdout.strip().splitlines()[-1].startswith("controller_post: ") and "SIGNOFF_VDD" in done.stdout


@pytest.mark.parametrize("instance, passes", [("xdut.", True), ("xother.", False)])
def test_vectors_named_inside_the_array_instance(instance, passes, check):
    lines = table(waveforms()).split("\n")
    lines[0] = lines[0].replace("v(", f"v({instance}")
    code, _, error = check("\n".join(lines))
    assert code == (0 if passes else 1)
    if not passes:
        assert "column 2 is v(xother.ctrl_out), not v(ctrl_out)" in error
