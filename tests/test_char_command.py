# abode char as a command

import argparse
import json
import re
from pathlib import Path

import numpy as np
import pytest

from abode import char, cli, corners, design, model, size
from abode.files import ROOT, shown

README = ROOT / "README.md"
MAKEFILE = ROOT / "Makefile"
COMMAND = ["--corners", "tt,ss,ff,sf,fs", "--vdd", "1.08,1.2,1.32"]

# Model forms that the fake runs follow, so that every fit is exact and the nominal design passes the judge
STEP = (0.66, 3.9, 0.11, 1.1, 0.36)
BASE = (100.0, 12.0, 0.15, 34.0, 5.0)
SHAPE = (2.0, 17.0, 95.0, 4.4, 30.0)

# The post script's log of a real onecell run at tt, as signoff sim leaves it in spec/onecell/tt
POST_LOG = """reading {folder}/run.log
dd_ps = {rise:.3f}
dd_fall_ps = {fall:.3f}
delay0_ps = 1123.390
delay1_ps = 1216.100
fall0_ps = 1123.670
skew_ps = 0.140
dd_slow_ps = 76.450
passive_share = 0.825
current_q0_ua = 10.487
current_q1_ua = 11.161
current_ua = 10.824
settle_ps = 0.130
"""


def parser():
    command = argparse.ArgumentParser(prog="abode char")
    char.arguments_of(command)
    return command


def outputs(tmp_path):
    return ["--work", str(tmp_path / "work"), "--plots", str(tmp_path / "plots"), "--out", str(tmp_path / "out")]


# Fake runs

def factor(condition):
    """Slower when hot, at a low supply and at a slow process, as the stage is."""
    return (1.0 - 0.002 * (condition.temp - 27) - 0.8 * (condition.vdd - 1.2)
            + {"ss": 0.15, "ff": -0.15}.get(condition.process, 0.0))


@pytest.fixture
def fake(monkeypatch):
    """run_all in place of ngspice; returns the run counts of each call."""
    data = design.load(design.CELL)
    calls = []

    def run_all(runs, jobs):
        calls.append(len(runs))
        results = []
        for index, run in enumerate(runs):
            # A small ripple keeps the fits from being exact, where curve_fit cannot estimate a covariance
            scale = factor(run.condition) * (1 + 1e-4 * (index % 5 - 2))
            if run.kind == "inverter":
                variables = np.array([[run.point[key]] for key in ("wn", "l", "load")], dtype=float)
                delay = float(model.inverter_model(variables, *SHAPE)[0]) * scale
                results.append({"rise": delay, "fall": delay * 1.05})
                continue
            variables = model.stage_variables([run.point], data)
            step = float(model.step_model(variables, *STEP)[0]) * scale * run.q
            base = float(model.base_model(variables, *BASE)[0]) * scale
            results.append({"rise": base + step, "fall": base + 7 + 1.02 * step, "base_rise": base,
                            "base_fall": base + 7, "slow_rise": 0.8 * (base + step), "slow_fall": 0.8 * (base + step),
                            "current": 9.5 + run.q})
        return results

    monkeypatch.setattr(char, "run_all", run_all)
    monkeypatch.setattr(char, "stage_deck", lambda *arguments, **options: "")
    monkeypatch.setattr(char, "inverter_deck", lambda *arguments, **options: "")
    return calls


def committed(folder):
    """Stand-ins for the committed files in an output folder, to show that a refused command leaves them."""
    folder.mkdir(parents=True)
    for name in ("stage.json", "inverter.json", "extracted.json", "variants.json"):
        (folder / name).write_text(f'{{"note": "committed {name}"}}\n')
    return {path.name: path.read_text() for path in folder.iterdir()}


# The README's command

def test_readme_command_writes_what_size_accepts(tmp_path, fake, monkeypatch, capsys):
    figures = []
    drawn = char.step_units_figure

    def kept(stage, text):
        figures.append(text)
        return drawn(stage, text)

    monkeypatch.setattr(char, "step_units_figure", kept)
    status = cli.main(["char", *COMMAND, *outputs(tmp_path)])
    out = capsys.readouterr().out
    print(out[-600:])
    assert status == 0
    assert "note: added the crossing corners slow_cold, fast_hot, ss_bcs, ff_wcs" in out
    assert fake == [19 * (2 * 19 + 10)]

    # Read back as abode size does
    data = design.load(design.CELL)
    stage = design.read_characterisation(tmp_path / "out" / "stage.json", "stage")
    design.read_characterisation(tmp_path / "out" / "inverter.json", "inverter")
    solver = size.Model(data, stage, tmp_path / "out" / "stage.json")
    for corner in corners.SOLVED:
        print(f"{corner}: nominal rising step {solver.step(corner, 'rise', 8, solver.centre['resistor_l']):.1f} ps")
    assert {corners.condition(name).key for name in corners.CROSSINGS} <= set(stage["conditions"])
    assert stage["judge"]["passed"] is True
    assert sorted(path.name for path in (tmp_path / "plots").iterdir()) == ["step_corners.png", "step_units.png"]
    assert figures == [char.caption(tmp_path / "work" / "stage", tmp_path / "out" / "stage.json")]


@pytest.mark.parametrize("corner_text, supplies, option, lacking", [
    ("tt", "1.2", "--corners", "ss 1.08 V 125 C, ff 1.32 V -40 C"),
    ("tt,ss,ff", "1.2", "--vdd", "ss 1.08 V 125 C, ff 1.32 V -40 C"),
    ("tt,ss,ff", "1.08,1.32", "--vdd", "tt 1.20 V 27 C"),
    ("ss,ff,slow_cold", "1.08,1.2,1.32", "--corners", "tt 1.20 V 27 C"),
])
def test_incomplete_plan_is_refused_before_any_run(tmp_path, fake, capsys, corner_text, supplies, option, lacking):
    print(f"abode char --corners {corner_text} --vdd {supplies}")
    assert cli.main(["char", "--corners", corner_text, "--vdd", supplies, *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith(f"abode: {option}: abode size reads the characterisation at {lacking}, which these")
    assert fake == [] and not any(tmp_path.iterdir())


def test_least_complete_plan_is_accepted():
    planned, _ = char.conditions("tt,ss,ff", "1.08,1.2,1.32")
    print(f"{len(planned)} conditions: {', '.join(condition.key for condition in planned)}")
    char.check_plan(planned)


def drop_condition(name):
    def change(stage, inverter):
        del stage["conditions"][corners.condition(name).key]
    return change


def drop_fit(stage, inverter):
    del stage["conditions"][corners.condition("tt").key]["fit"]["step_rise"]


def garble_fit(stage, inverter):
    stage["conditions"][corners.condition("ff").key]["fit"]["step_rise"]["coefficients"]["k"] = float("nan")


def drop_inverter_fit(stage, inverter):
    del inverter["conditions"][corners.condition("ss").key]["fit"]["fall"]


@pytest.mark.parametrize("change, words", [
    (drop_condition("slow_cold"), "stage.json: no characterisation at slow_cold 1.08 V -40 C, which the profile is "
                                  "solved over; nothing was written"),
    (drop_condition("ff"), "stage.json: no characterisation at ff 1.32 V -40 C"),
    (drop_fit, "condition 'tt 1.20 V 27 C' has no fit 'step_rise'; nothing was written"),
    (garble_fit, "stage.json: the fitted rise step of the nominal design at ff 1.32 V -40 C is nan ps"),
    (drop_inverter_fit, "inverter.json:"),
])
def test_characterisation_that_size_refuses_is_not_written(tmp_path, fake, monkeypatch, capsys, change, words):
    kept = committed(tmp_path / "out")
    swept = char.sweep

    def changed(*arguments, **options):
        stage, inverter, count = swept(*arguments, **options)
        change(stage, inverter)
        return stage, inverter, count

    monkeypatch.setattr(char, "sweep", changed)
    assert cli.main(["char", *COMMAND, *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith(f"abode: {tmp_path / 'out'}/") and words in error
    assert {path.name: path.read_text() for path in (tmp_path / "out").iterdir()} == kept
    assert not (tmp_path / "plots").exists()


def nominal_of(stage, name):
    return next(record for record in stage["conditions"][corners.condition(name).key]["points"]
                if record["point"] == stage["design"])


def slow_window(stage, inverter):
    """Scale every step at slow_cold alike, so that only the window fails."""
    scale = 138.0 / nominal_of(stage, "slow_cold")["step"]["fall"]
    for record in stage["conditions"][corners.condition("slow_cold").key]["points"]:
        record["step"] = {edge: value * scale for edge, value in record["step"].items()}


def reversed_current(stage, inverter):
    nominal_of(stage, "tt")["q0"]["current"] = -9.5


def missing_current(stage, inverter):
    del nominal_of(stage, "tt")["q1"]["current"]


def bowed_sweep(stage, inverter):
    centre = stage["design"]
    points = stage["conditions"][corners.condition("ss").key]["points"]
    half = next(record for record in points if record["point"] == dict(centre, units=centre["units"] // 2))
    half["step"]["rise"] = 0.6 * next(record for record in points if record["point"] == centre)["step"]["rise"]


@pytest.mark.parametrize("change, words", [
    (slow_window, "the window (slow_cold 1.08 V fall 138.0 ps outside 71.4 to 137.2 ps)"),
    (reversed_current, "the current (a current of the wrong sign)"),
    (missing_current, "the current (not measured at tt)"),
    (bowed_sweep, "the bow (0.1000 of the peak over 0.03)"),
])
def test_failed_verdict_is_written_and_exits_with_1(tmp_path, fake, monkeypatch, capsys, change, words):
    swept = char.sweep

    def changed(*arguments, **options):
        stage, inverter, count = swept(*arguments, **options)
        change(stage, inverter)
        return stage, inverter, count

    monkeypatch.setattr(char, "sweep", changed)
    status = cli.main(["char", *COMMAND, *outputs(tmp_path)])
    captured = capsys.readouterr()
    print(f"exit {status}: {captured.err}")
    assert status == 1
    assert captured.err.startswith(f"abode: {tmp_path / 'out' / 'stage.json'}: the nominal design fails {words}")
    assert captured.err.count("\n") == 1
    assert design.read_characterisation(tmp_path / "out" / "stage.json", "stage")["judge"]["passed"] is False
    assert sorted(path.name for path in (tmp_path / "plots").iterdir()) == ["step_corners.png", "step_units.png"]


def spread(pelgrom=True):
    """A Monte Carlo result in place of mismatch.characterise."""
    scales = [{"scale": scale, "area_um2": 1.17 * scale ** 2, "mean_ps": {"rise": 100.0, "fall": 103.0},
               "sigma_ps": {"rise": 0.8 / scale, "fall": 0.8 / scale},
               "relative": {"rise": 0.008 / scale, "fall": 0.0078 / scale}, "steps": {"rise": [], "fall": []}}
              for scale in (1.0, 2.0)]
    result = {"condition": {"corner": "tt", "vdd": 1.2, "temp": 27}, "samples": 3, "seed": 11,
              "nominal": {"area_um2": 1.17, "relative": scales[0]["relative"], "mean_ps": scales[0]["mean_ps"]},
              "pelgrom": {edge: {"a_um": 0.0086, "floor": 0.0} for edge in ("rise", "fall")}, "scales": scales}
    if not pelgrom:
        result["pelgrom"] = {"rise": {"a_um": 0.0086, "floor": 0.0}}
    return result


@pytest.mark.parametrize("pelgrom", [True, False])
def test_monte_carlo_is_written_with_the_rest_or_not_at_all(tmp_path, fake, monkeypatch, capsys, pelgrom):
    kept = committed(tmp_path / "out")
    monkeypatch.setattr(char.mismatch, "characterise", lambda *arguments, **options: spread(pelgrom))
    status = cli.main(["char", *COMMAND, "--samples", "3", *outputs(tmp_path)])
    captured = capsys.readouterr()
    print(captured.err or captured.out[-300:])
    if pelgrom:
        assert status == 0
        assert sorted(path.name for path in (tmp_path / "plots").iterdir()) == [
            "mismatch.png", "step_corners.png", "step_units.png"]
        assert design.read_characterisation(tmp_path / "out" / "mismatch.json", "mismatch")["samples"] == 3
    else:
        assert status == 2
        assert captured.err.startswith(f"abode: {tmp_path / 'out' / 'mismatch.json'}:")
        assert "no Pelgrom fit of the fall step; nothing was written" in captured.err
        assert {path.name: path.read_text() for path in (tmp_path / "out").iterdir()} == kept
        assert not (tmp_path / "plots").exists()


# Outputs

def test_out_that_is_a_file_stops_before_any_run(tmp_path, fake, capsys):
    (tmp_path / "out").write_text("a file\n")
    assert cli.main(["char", *COMMAND, *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith(f"abode: {tmp_path / 'out'}: cannot write ({tmp_path / 'out'} is a file, not a folder)")
    assert fake == [] and (tmp_path / "out").read_text() == "a file\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


def test_out_that_turns_into_a_file_places_nothing(tmp_path, fake, monkeypatch, capsys):
    swept = char.sweep

    def blocked(*arguments, **options):
        found = swept(*arguments, **options)
        (tmp_path / "out").write_text("a file\n")
        return found

    monkeypatch.setattr(char, "sweep", blocked)
    assert cli.main(["char", *COMMAND, *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert re.match(rf"abode: {tmp_path / 'out'}/\w+\.json: cannot write \(", error)
    assert not (tmp_path / "plots").exists() and (tmp_path / "out").read_text() == "a file\n"


def test_every_option_shows_its_default():
    for action in parser()._actions:
        if action.dest == "help":
            continue
        print(f"{'/'.join(action.option_strings)}: {action.help}")
        assert action.help and "(default: " in action.help, action.option_strings


def test_default_paths_come_from_the_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    arguments = parser().parse_args([])
    print(f"from {tmp_path}: out {arguments.out}, work {arguments.work}, plots {arguments.plots}")
    assert Path(arguments.out) == ROOT / "design" / "char"
    assert Path(arguments.work) == Path(arguments.plots) == ROOT / "build" / "char"
    assert Path(arguments.sizing) == ROOT / "design" / "cell.json"
    assert (arguments.corners, arguments.vdd) == ("tt,ss,ff,sf,fs", "1.08,1.2,1.32")


# Run folders of signoff sim

def run_folder(folder, bench, steps):
    """A run folder as signoff sim --out leaves it, with the post log of each corner."""
    (folder / ".signoff").mkdir(parents=True, exist_ok=True)
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where |\n|---|---|---|---|---|\n")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for corner, (rise, fall) in steps.items():
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text("* onecell\n")
        (run / "run.log").write_text(f"dd_ps = {rise}\n")
        (run / "post.log.cmd").write_text("cd ROOT && bash -e -o pipefail -c 'python3 benches/onecell_post.py'\n")
        (run / "post.log").write_text(POST_LOG.format(folder=run, rise=rise, fall=fall))
    return folder


PEAK = {"tt": (92.71, 96.12), "ss": (120.08, 124.31), "ff": (73.38, 75.78)}
CROSSED = {"slow_cold": (133.22, 136.38), "fast_hot": (77.8, 80.1), "ss_bcs": (110.0, 113.0), "ff_wcs": (80.0, 82.0)}


def test_extracted_from_onecell_and_crossings(tmp_path, capsys):
    onecell = run_folder(tmp_path / "sim" / "onecell", "onecell", PEAK)
    crossings = run_folder(tmp_path / "sim" / "crossings", "onecell", CROSSED)
    print(f"abode char --extracted {onecell} {crossings}")
    assert cli.main(["char", "--extracted", str(onecell), str(crossings), "--out", str(tmp_path / "out")]) == 0
    print(capsys.readouterr().out)
    path = tmp_path / "out" / "extracted.json"
    steps = size.read_extracted(path, model.nominal(design.load(design.CELL)))
    assert steps[("slow_cold", "fall")] == 136.38 and steps[("ff", "rise")] == 73.38
    assert set(json.loads(path.read_text())["steps"]) == set(corners.SOLVED)


@pytest.mark.parametrize("folders, words", [
    (["onecell"], "no onecell run at slow_cold, which make crossings writes; nothing was written"),
    (["crossings"], "no onecell run at tt, ss or ff, which make onecell writes; nothing was written"),
    (["onecell_without_ss"], "no onecell run at ss, which make onecell writes; no onecell run at slow_cold, which "
                             "make crossings writes"),
    (["onecell_without_ss", "crossings"], "no onecell run at ss, which make onecell writes"),
])
def test_extracted_refuses_a_missing_corner(tmp_path, capsys, folders, words):
    run_folder(tmp_path / "onecell", "onecell", PEAK)
    run_folder(tmp_path / "crossings", "onecell", CROSSED)
    run_folder(tmp_path / "onecell_without_ss", "onecell", {"tt": PEAK["tt"], "ff": PEAK["ff"]})
    kept = committed(tmp_path / "out")
    status = cli.main(["char", "--extracted", *(str(tmp_path / name) for name in folders), "--out",
                       str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2 and words in error
    assert error.startswith(f"abode: {', '.join(str(tmp_path / name) for name in folders)}: no ")
    assert {path.name: path.read_text() for path in (tmp_path / "out").iterdir()} == kept


@pytest.mark.parametrize("order", [("onecell", "again"), ("again", "onecell")])
def test_extracted_refuses_a_corner_in_two_folders(tmp_path, capsys, order):
    run_folder(tmp_path / "onecell", "onecell", PEAK)
    run_folder(tmp_path / "crossings", "onecell", CROSSED)
    run_folder(tmp_path / "again", "onecell", {"tt": (99.0, 99.5)})
    folders = [str(tmp_path / name) for name in order] + [str(tmp_path / "crossings")]
    status = cli.main(["char", "--extracted", *folders, "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert error.startswith(f"abode: {folders[0]}, {folders[1]}: each holds spec/onecell/tt")
    assert not (tmp_path / "out").exists()


def test_extracted_refuses_a_folder_without_runs(tmp_path, capsys):
    run_folder(tmp_path / "onecell", "onecell", PEAK)
    (tmp_path / "crossings").mkdir()
    status = cli.main(["char", "--extracted", str(tmp_path / "onecell"), str(tmp_path / "crossings"),
                       "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert error.startswith(f"abode: {tmp_path / 'crossings'}: not a signoff sim run folder (it has no spec/)")
    assert not (tmp_path / "out").exists()


def variant_folders(tmp_path, warm=("tt", "ss", "ff"), cold=("slow_cold",), leave=None):
    names = list(design.load()["cells"])
    for level, name in enumerate(names, 1):
        bench = f"onecell_{name[-3:]}"
        for folder, kept in (("variants", warm), ("variants_cold", cold)):
            steps = {corner: (6.0 * level, 6.25 * level) for corner in kept if (name, corner) != leave}
            run_folder(tmp_path / folder, bench, steps)
    return [str(tmp_path / "variants"), str(tmp_path / "variants_cold")]


def test_variants_from_both_folders(tmp_path, capsys):
    folders = variant_folders(tmp_path)
    assert cli.main(["char", "--variants", *folders, "--out", str(tmp_path / "out")]) == 0
    print(capsys.readouterr().out)
    points = size.read_variants(tmp_path / "out" / "variants.json", model.nominal(design.load(design.CELL)))
    print(f"{len(points)} steps of the variants")
    assert len(points) == 16 * 4 * 2


@pytest.mark.parametrize("cold, leave, words", [
    ((), None, "no onecell_u01 run at slow_cold (nor of 15 more variants), which make variants_cold writes; "
               "nothing was written"),
    (("slow_cold",), ("dca_cell_u09", "ff"), "no onecell_u09 run at ff, which make variants writes"),
    (("slow_cold",), ("dca_cell_u16", "slow_cold"), "no onecell_u16 run at slow_cold, which make variants_cold writes"),
])
def test_variants_refuse_a_missing_run(tmp_path, capsys, cold, leave, words):
    folders = variant_folders(tmp_path, cold=cold, leave=leave)
    kept = committed(tmp_path / "out")
    status = cli.main(["char", "--variants", *folders, "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2 and words in error
    assert {path.name: path.read_text() for path in (tmp_path / "out").iterdir()} == kept


def readme_row(command):
    rows = [line for line in README.read_text().splitlines() if line.startswith(f"| {command} ")]
    assert len(rows) == 1, command
    return rows[0]


def make_target(name):
    """The corners and the run folder of a make target's signoff sim line."""
    text = MAKEFILE.read_text()
    recipe = text[text.index(f"\n{name}:"):].split("\n\n")[0]
    found = re.search(r"signoff sim .* --corner (\S+) (?:.* )?--out (\S+)", recipe)
    return found[1].split(","), found[2]


@pytest.mark.parametrize("option, kind", [("--extracted", "onecell"), ("--variants", "variants")])
def test_readme_gives_the_runs_each_reader_needs(option, kind):
    row = readme_row(f"abode char {option}")
    command = row.split("|")[1].strip()
    print(row)
    for corner in corners.SOLVED:
        target = char.MAKES[kind][corners.CORNERS[corner].crossing]
        made, folder = make_target(target.split()[1])
        print(f"{corner}: {target} writes {', '.join(made)} into {folder}")
        assert corner in made and folder in command.split() and f"`{target}`" in row


# Plots

def stage_of(tmp_path, fake):
    data = design.load(design.CELL)
    planned, _ = char.conditions(*COMMAND[1::2])
    stage, _, _ = char.sweep(data, planned, tmp_path / "work", 1)
    return stage


def texts(figure):
    """Every text a figure shows: its own, its axes' titles, labels, tick labels, texts and legends."""
    found = [text.get_text() for text in figure.texts]
    if figure._suptitle is not None:
        found.append(figure._suptitle.get_text())
    for axis in figure.axes:
        found += [axis.get_title(), axis.get_xlabel(), axis.get_ylabel()]
        found += [label.get_text() for label in axis.get_xticklabels()]
        found += [text.get_text() for text in axis.texts]
        legend = axis.get_legend()
        if legend is not None:
            found += [text.get_text() for text in legend.get_texts()]
    return found


def test_step_units_key_is_clear_of_both_panels(tmp_path, fake):
    stage = stage_of(tmp_path, fake)
    figure = char.step_units_figure(stage, "runs: build/char/stage")
    figure.canvas.draw()
    renderer = figure.canvas.get_renderer()
    legends = [axis.get_legend() for axis in figure.axes if axis.get_legend() is not None]
    panels = [axis for axis in figure.axes if axis.axison]
    assert len(legends) == 1 and len(panels) == 2
    box = legends[0].get_window_extent(renderer)
    for panel in panels:
        frame = panel.get_window_extent(renderer)
        print(f"{panel.get_title()}: frame {frame.bounds}, key {box.bounds}")
        assert not box.overlaps(frame)
    labels = [text.get_text() for text in legends[0].get_texts()]
    print(labels)
    assert len(labels) == 19 and "slow_cold 1.08 V -40 C" in labels and "tt 1.2 V 27 C" in labels
    assert "ss 1.08 V 125 C" in labels and "ff 1.32 V -40 C" in labels


def test_step_corners_limits_lie_inside_the_axes(tmp_path, fake, monkeypatch):
    stage = stage_of(tmp_path, fake)
    for window in ((70.0, 140.0), (60.0, 150.0)):
        monkeypatch.setattr(model, "STEP_WINDOW_PS", window)
        figure = char.step_corners_figure(stage, "runs: build/char/stage")
        axis = figure.axes[0]
        bottom, top = axis.get_ylim()
        lines = sorted(line.get_ydata()[0] for line in axis.get_lines())
        shown_texts = texts(figure)
        print(f"window {window}: limits {lines}, y from {bottom:g} to {top:g}")
        assert lines == pytest.approx([window[0], window[0] * 1.02, window[1] * 0.98, window[1]])
        assert bottom < lines[0] and lines[-1] < 0.95 * top
        assert f"window {window[0]:g} to {window[1]:g} ps" in shown_texts
        assert "slow_cold 1.08 V -40 C" in shown_texts


def test_window_is_stated_once(capsys):
    print(f"STEP_WINDOW_PS {model.STEP_WINDOW_PS}, judged {model.judged_window()}")
    assert model.STEP_WINDOW_PS == (70.0, 140.0)
    assert model.judged_window() == pytest.approx((71.4, 137.2))
    steps = {"slow_cold": {"rise": 130.0, "fall": 128.0}, "ff": {"rise": 75.0, "fall": 76.0}}
    model.report(model.judge({"steps": steps, "current_ua": [9.0, 10.0], "bow": 0.02}))
    out = capsys.readouterr().out
    assert "window 70 to 140 ps less 2 % at each end: pass" in out
    source = (ROOT / "abode" / "char.py").read_text()
    assert not re.search(r"\b(70|140|71\.4|137\.2)(\.0)?\b", source)


def test_plots_name_their_run_folder_and_file(tmp_path, fake):
    stage = stage_of(tmp_path, fake)
    text = char.caption(ROOT / "build" / "char" / "stage", ROOT / "design" / "char" / "stage.json")
    print(text)
    assert text == "runs: build/char/stage    characterisation: design/char/stage.json"
    for draw in (char.step_units_figure, char.step_corners_figure):
        assert text in texts(draw(stage, text))
    assert shown(tmp_path / "x") in char.caption(tmp_path / "x", tmp_path / "y.json")


def test_the_sweeps_files_name_the_command_without_the_samples():
    arguments = parser().parse_args(["--samples", "30", "--seed", "11"])
    print(char.command_line(arguments, samples=False))
    assert char.command_line(arguments, samples=False) == "abode char --corners tt,ss,ff,sf,fs --vdd 1.08,1.2,1.32"
    assert char.command_line(arguments).endswith("--vdd 1.08,1.2,1.32 --samples 30 --seed 11")
