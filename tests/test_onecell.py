# Onecell bench and post script

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import onecell_post
from abode import cli, design, spice
from abode.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "onecell"
BENCH = ROOT / "abode" / "templates" / "onecell.sp.j2"
POST = ROOT / "benches" / "onecell_post.py"
SETTLED = CASES / "settle_0p99.log"


def changed(tmp_path, values, name="changed.log"):
    """The settled log with some times replaced, given in ns."""
    lines = []
    for line in SETTLED.read_text().split("\n"):
        word = line.split(" ", 1)[0]
        if word in values:
            line = f"{word:<20}=  {values[word] * 1e-9:.6e}"
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines))
    return path


def test_settled_just_inside_passes(post):
    code, out, _ = post(onecell_post, CASES / "settle_0p99.log")
    assert code == 0
    assert "settle_ps = 0.990" in out and "dd_ps = 120.000" in out


def test_settled_just_past_fails(post):
    path = CASES / "settle_1p01.log"
    code, _, err = post(onecell_post, path)
    assert code == 1
    assert f"{path}:9,13:" in err and "1.01 ps" in err


def test_settled_just_past_fails_in_other_order(tmp_path, post):
    text = (CASES / "settle_1p01.log").read_text()
    text = text.replace("2.220101e-08", "2.220000e-08").replace("1.220000e-08", "1.220101e-08")
    path = tmp_path / "settle_1p01_swapped.log"
    path.write_text(text)
    code, _, err = post(onecell_post, path)
    assert code == 1
    assert "1001.01 ps, 1000.00 ps" in err


@pytest.mark.parametrize("case, where, words", [
    ("missing_edge.log", ":18:", "measure c2_rise_3 failed"),
    ("absent_edge.log", ":", "missing edge, no value for c0_fall_4"),
    ("garbled.log", ":13:", "unparsed line"),
    ("no_change.log", ":25:", "Q never changed"),
    ("late_change.log", ":24:", "Q rose at 43.3000 ns"),
])
def test_bad_log_fails(case, where, words, post):
    path = CASES / case
    code, out, err = post(onecell_post, path)
    assert code == 1
    assert f"{path}{where}" in err and words in err
    assert "dd_ps" not in out


def test_missing_log_fails(tmp_path, post):
    path = tmp_path / "run.log"
    code, _, err = post(onecell_post, path)
    assert code == 1
    assert f"{path}: cannot read" in err


def test_step_against_hand_calculation(on_waveform):
    done = on_waveform(BENCH, POST, (CASES / "waveform.sp").read_text())
    assert done.returncode == 0
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    expected = {"dd_ps": 120, "dd_fall_ps": 110, "delay0_ps": 1000, "delay1_ps": 1120, "fall0_ps": 1040,
                "skew_ps": 20, "dd_slow_ps": 80, "passive_share": 80 / 120, "current_q0_ua": 7, "current_q1_ua": 9,
                "current_ua": 8, "settle_ps": 0}
    assert values.keys() == expected.keys()
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=0.5 if name.endswith("_ps") else 0.01), name


@pytest.mark.parametrize("name", ["supply_q0", "supply_q1"])
def test_supply_of_wrong_sense_fails(name, tmp_path, post):
    lines = (CASES / "settle_0p99.log").read_text().split("\n")
    lines = [line.replace("=  -", "=  ") if line.startswith(name) else line for line in lines]
    path = tmp_path / "supply_sense.log"
    path.write_text("\n".join(lines))
    code, out, err = post(onecell_post, path)
    assert code == 1
    assert f"{path}:" in err and "draws -" in err and "current_ua" not in out


def test_supply_missing_fails(tmp_path, post):
    text = "\n".join(line for line in (CASES / "settle_0p99.log").read_text().split("\n") if not line.startswith("supply_q1"))
    path = tmp_path / "supply_missing.log"
    path.write_text(text)
    code, _, err = post(onecell_post, path)
    assert code == 1
    assert "no value for supply_q1" in err


def test_slow_node_outside_its_edges_fails(tmp_path, post):
    text = (CASES / "settle_0p99.log").read_text().replace("s_fall_4            =  4.168000e-08",
                                                             "s_fall_4            =  4.240000e-08")
    path = tmp_path / "slow_late.log"
    path.write_text(text)
    code, out, err = post(onecell_post, path)
    assert code == 1
    assert "s_fall_4 at 42.4000 ns is not between the c0 and c2 edges of period 4" in err
    assert "passive_share" not in out


# c0_fall_1 and c2_fall_1 feed no figure, so each guard of the pairing can be tried on them alone.
@pytest.mark.parametrize("values, words", [
    ({"c0_fall_1": 10.0, "c2_fall_1": 11.0}, None),
    ({"c0_fall_1": 9.999, "c2_fall_1": 11.0}, "c0_fall_1 at 9.9990 ns is outside period 1"),
    ({"c0_fall_1": 19.999, "c2_fall_1": 20.5}, None),
    ({"c0_fall_1": 20.0, "c2_fall_1": 20.5}, "c0_fall_1 at 20.0000 ns is outside period 1"),
    ({"c2_fall_1": 16.201}, None),
    ({"c2_fall_1": 16.2}, "c2_fall_1 at 16.2000 ns does not follow c0_fall_1 at 16.2000 ns within half a period"),
    ({"c2_fall_1": 16.199}, "c2_fall_1 at 16.1990 ns does not follow c0_fall_1 at 16.2000 ns within half a period"),
    ({"c2_fall_1": 21.199}, None),
    ({"c2_fall_1": 21.201}, "c2_fall_1 at 21.2010 ns does not follow c0_fall_1 at 16.2000 ns within half a period"),
])
def test_edges_paired_in_their_period(values, words, tmp_path, post):
    print(f"edges at {values} ns")
    code, out, err = post(onecell_post, changed(tmp_path, values))
    if words is None:
        assert code == 0 and "dd_ps = 120.000" in out
    else:
        assert code == 1 and words in err and "dd_ps" not in out


# Q must rise between c0's edges of period 3, at 31.2 and 36.2 ns.
@pytest.mark.parametrize("time, passes", [(23.3, False), (31.2, False), (31.201, True), (36.199, True),
                                          (36.2, False)])
def test_load_inside_its_period(time, passes, tmp_path, post):
    print(f"q rises at {time} ns")
    code, out, err = post(onecell_post, changed(tmp_path, {"q_rise": time}))
    if passes:
        assert code == 0 and "dd_ps = 120.000" in out
    else:
        assert code == 1 and f"Q rose at {time:.4f} ns, not between c0's edges of period 3" in err
        assert "dd_ps" not in out


# The slow node must cross between the c0 and c2 edges, 31.2 and 32.2 ns in period 3, 41.2 and 42.32 ns in 4.
@pytest.mark.parametrize("name, time, passes", [
    ("s_fall_3", 31.2, False), ("s_fall_3", 31.201, True), ("s_fall_3", 32.199, True), ("s_fall_3", 32.2, False),
    ("s_fall_4", 41.2, False), ("s_fall_4", 41.201, True), ("s_fall_4", 42.319, True), ("s_fall_4", 42.32, False),
])
def test_slow_node_between_its_edges(name, time, passes, tmp_path, post):
    print(f"{name} at {time} ns")
    code, out, err = post(onecell_post, changed(tmp_path, {name: time}))
    if passes:
        assert code == 0 and "passive_share = " in out
    else:
        assert code == 1 and f"{name} at {time:.4f} ns is not between the c0 and c2 edges" in err
        assert "passive_share" not in out


# The Q = 0 delay is 1000 ps, so c2_rise_4 at 42.2 ns makes the step zero.
@pytest.mark.parametrize("time, step, passes", [(42.2, 0.0, False), (42.1, -100.0, False), (42.20001, 0.01, False),
                                                (42.20003, 0.03, True), (42.201, 1.0, True)])
def test_step_of_no_size_fails(time, step, passes, tmp_path, post):
    print(f"c2_rise_4 at {time} ns, a step of {step} ps")
    code, out, err = post(onecell_post, changed(tmp_path, {"c2_rise_4": time}))
    if passes:
        assert code == 0 and f"dd_ps = {step:.3f}" in out and f"passive_share = {80 / step:.3f}" in out
    else:
        assert code == 1 and f"the step is {step:.2f} ps, not above 0.02 ps" in err and "passive_share" not in out


def test_slow_node_missing_fails(tmp_path, post):
    text = "\n".join(line for line in (CASES / "settle_0p99.log").read_text().split("\n") if not line.startswith("s_fall_3"))
    path = tmp_path / "slow_missing.log"
    path.write_text(text)
    code, _, err = post(onecell_post, path)
    assert code == 1
    assert "no value for s_fall_3" in err


def test_error_is_the_last_line_without_unbuffered_output():
    path = CASES / "settle_1p01.log"
    print(f"onecell_post {path.name} with stdout and stderr in one pipe")
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONUNBUFFERED"}
    done = subprocess.run([sys.executable, str(POST), str(path)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=environment)
    print(done.stdout)
    assert done.returncode == 1
    assert done.stdout.strip().splitlines()[-1].startswith("onecell_post: ")


# Decks of the variants

def test_every_variant_gets_its_own_deck(tmp_path, capsys):
    print("abode decks on design/dca.json")
    assert cli.main(["decks", "--out", str(tmp_path)]) == 0
    names = list(design.load()["cells"])
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted([f"onecell_{name[-3:]}.sp" for name in names] + ["onecell.sp", "cells.sp"])
    for name in names:
        text = (tmp_path / f"onecell_{name[-3:]}.sp").read_text()
        cells = re.findall(r"^x\w+ .* (\S+)$", text, re.MULTILINE)
        assert text.startswith(f"onecell bench: {name} between")
        assert cells.count(name) == 4 and "{{" not in text
    assert (tmp_path / "onecell.sp").read_text() == (tmp_path / "onecell_u16.sp").read_text()


def test_decks_hold_exactly_the_sized_variants(few_variants, tmp_path):
    data = design.load(few_variants(2))
    folder = tmp_path / "bench"
    folder.mkdir()
    for level in range(1, 17):
        (folder / f"onecell_u{level:02d}.sp").write_text("old")
    (folder / "clear.sp").write_text("kept")
    placed, removed = spice.write_decks(data, folder)
    held = sorted(path.name for path in folder.iterdir())
    print(f"{folder.name} holds {', '.join(held)}; {len(removed)} removed")
    assert held == ["cells.sp", "clear.sp", "onecell.sp", "onecell_u01.sp", "onecell_u02.sp"]
    assert len(placed) == 4 and len(removed) == 14
    assert (folder / "onecell.sp").read_text() == (folder / "onecell_u02.sp").read_text()


def test_decks_into_a_file_are_refused(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("readme")
    print("decks into README.md")
    with pytest.raises(InputError, match=f"cannot write \\({re.escape(str(readme))} is a file, not a folder\\)"):
        spice.write_decks(design.load(), readme)
    assert readme.read_text() == "readme"


def test_decks_into_a_folder_that_cannot_be_written(tmp_path, refuse_writes):
    folder = tmp_path / "bench"
    folder.mkdir()
    (folder / "onecell.sp").write_text("old")
    refuse_writes(folder)
    print("decks into a folder that refuses writes")
    with pytest.raises(InputError, match="cannot write \\(Permission denied\\); nothing was put in place"):
        spice.write_decks(design.load(), folder)
    assert list(folder.iterdir()) == [folder / "onecell.sp"] and (folder / "onecell.sp").read_text() == "old"
