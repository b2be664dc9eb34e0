# Measured profile of the variants

import argparse
import json
from pathlib import Path

import pytest

from abode import cli, design, files, profile
from abode.model import nominal
from abode.runs import read_figures, steps_of
from abode.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
NAMES = [f"dca_cell_u{level:02d}" for level in range(1, 17)]


def post_log(path, rise, fall, extra=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"reading {path.parent / 'run.log'}\ndd_ps = {rise:.3f}\ndd_fall_ps = {fall:.3f}\n"
                    f"delay0_ps = 1125.200\n{extra}")
    return path


def runs(folder, corners, steps=None, bench="onecell_{}"):
    """A signoff sim run tree of the variant benches; steps maps (variant, corner) to a rise and a fall."""
    steps = steps or {}
    for level, name in enumerate(NAMES, 1):
        for corner in corners:
            rise, fall = steps.get((name, corner), (6.0 * level, 6.25 * level))
            post_log(folder / "spec" / bench.format(name[-3:]) / corner / "post.log", rise, fall)
    return folder


# Bench logs

def test_figures_of_a_log(tmp_path):
    path = post_log(tmp_path / "post.log", 92.9, 96.36)
    print(f"reading {path}")
    assert read_figures(path) == {"dd_ps": 92.9, "dd_fall_ps": 96.36, "delay0_ps": 1125.2}


def test_garbled_log_line_is_named(tmp_path):
    path = post_log(tmp_path / "post.log", 92.9, 96.36, extra="skew_ps = -\n")
    with pytest.raises(InputError, match=r"post.log:5: unparsed line"):
        read_figures(path)


def test_log_without_a_step_voids_the_variant(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("dd_ps = 92.900\n")
    with pytest.raises(InputError, match="no dd_fall_ps; the run is void"):
        steps_of(path)


def test_missing_log_is_named(tmp_path):
    with pytest.raises(InputError, match="cannot read the bench log"):
        steps_of(tmp_path / "post.log")


# Profile

def test_hand_calculated_profile(tmp_path, capsys):
    folder = runs(tmp_path / "runs", ["tt"], {("dca_cell_u04", "tt"): (26.0, 24.0)})
    steps = profile.measured([folder], NAMES, ["tt"])
    result = profile.profile(steps, NAMES, ["tt"])
    # The peak is 96 ps rising; u04 reads 26 / 96 = 0.2708 against 0.25
    rise = result[("tt", "rise")]
    print(f"worst rising {rise['worst']:.4f} at {rise['worst_variant']}")
    assert rise["peak_ps"] == 96.0 and rise["worst_variant"] == "dca_cell_u04"
    assert rise["worst"] == pytest.approx(26 / 96 - 0.25)
    fall = result[("tt", "fall")]
    assert fall["worst"] == pytest.approx(0.25 - 24 / 100) and fall["worst_variant"] == "dca_cell_u04"
    assert fall["errors"][3] == pytest.approx(-0.01)


@pytest.mark.parametrize("offsets", [(0.0801, 0.0), (0.0, 0.0801), (0.0799, 0.0)])
def test_limit_in_both_corner_orders(offsets, tmp_path, capsys):
    steps = {("dca_cell_u08", corner): (48.0 + 96.0 * offset, 50.0) for corner, offset in zip(("tt", "ss"), offsets)}
    folder = runs(tmp_path / "runs", ["tt", "ss"], steps)
    print(f"u08 rising {offsets} of the peak above its level at tt, ss")
    status = cli.main(["profile", str(folder), "--corners", "tt,ss", "--plot", str(tmp_path / "profile.png")])
    out = capsys.readouterr().out
    assert status == (1 if max(offsets) > 0.08 else 0)
    assert (tmp_path / "profile.png").stat().st_size > 0
    if status:
        corner = ("tt", "ss")[offsets.index(max(offsets))]
        assert f"past 0.08 at {corner} (0.0801)" in out


def test_peak_is_the_greatest_step_not_the_last(tmp_path, capsys):
    folder = runs(tmp_path / "runs", ["tt"], {("dca_cell_u15", "tt"): (99.0, 93.75)})
    print("u15 rising at 99 ps, above u16 at 96 ps")
    assert cli.main(["profile", str(folder), "--corners", "tt"]) == 0
    out = capsys.readouterr().out
    print(out)
    result = profile.profile(profile.measured([folder], NAMES, ["tt"]), NAMES, ["tt"])
    # The rising peak is u15 at 99 ps, so u15 reads 1 against 15/16 and u16 reads 96 / 99
    rise = result[("tt", "rise")]
    assert rise["peak_ps"] == 99.0 and rise["normalised"][14:] == pytest.approx([1.0, 96 / 99])
    assert rise["worst"] == pytest.approx(0.0625) and rise["worst_variant"] == "dca_cell_u15"
    assert rise["errors"][15] == pytest.approx(96 / 99 - 1)
    assert result[("tt", "fall")]["peak_ps"] == 100.0
    assert "worst at tt: 0.0625 (dca_cell_u15, rise), peak 99.00 / 100.00 ps" in out


# u08 off its level by the given fractions of the peak, rising and falling, at tt
@pytest.mark.parametrize("rise, fall, edge, worst", [(0.03, 0.0801, "fall", 0.0801), (0.0801, 0.03, "rise", 0.0801),
                                                     (0.03, 0.0799, "fall", 0.0799), (0.0799, 0.03, "rise", 0.0799)])
def test_worst_edge_in_both_orders(rise, fall, edge, worst, tmp_path, capsys):
    folder = runs(tmp_path / "runs", ["tt"], {("dca_cell_u08", "tt"): (48.0 + 96.0 * rise, 50.0 + 100.0 * fall)})
    print(f"u08 {rise} rising and {fall} falling above its level")
    status = cli.main(["profile", str(folder), "--corners", "tt"])
    out = capsys.readouterr().out
    print(out)
    assert f"worst at tt: {worst:.4f} (dca_cell_u08, {edge})" in out
    assert status == (1 if worst > 0.08 else 0)


@pytest.mark.parametrize("cold_first", [False, True])
def test_variant_in_two_run_folders_is_refused(cold_first, tmp_path, capsys):
    warm = runs(tmp_path / "warm", ["tt", "ss"])
    cold = runs(tmp_path / "cold", ["slow_cold"])
    post_log(cold / "spec" / "onecell_u07" / "tt" / "post.log", 45.0, 46.0)
    folders = [cold, warm] if cold_first else [warm, cold]
    plot = tmp_path / "profile.png"
    print(f"abode profile {' '.join(map(str, folders))}, both holding onecell_u07 at tt")
    capsys.readouterr()
    assert cli.main(["profile", *map(str, folders), "--corners", "tt,slow_cold", "--plot", str(plot)]) == 2
    out, error = capsys.readouterr()
    print(error)
    assert error == (f"abode: {folders[0]}, {folders[1]}: each holds spec/onecell_u07/tt, the run of dca_cell_u07 at "
                     f"tt; give every variant and corner in one run folder only\n")
    assert out == "" and not plot.exists()


def test_corners_from_two_run_folders(tmp_path):
    warm = runs(tmp_path / "warm", ["tt", "ss", "ff"])
    cold = runs(tmp_path / "cold", ["slow_cold"], {("dca_cell_u16", "slow_cold"): (133.0, 136.0)})
    steps = profile.measured([warm, cold], NAMES, ["tt", "slow_cold"])
    assert steps[("dca_cell_u16", "slow_cold")] == {"rise": 133.0, "fall": 136.0}

    # A second run at a corner that is not read is left alone
    post_log(cold / "spec" / "onecell_u07" / "ff" / "post.log", 45.0, 46.0)
    print("onecell_u07 at ff in both folders, reading tt and slow_cold")
    assert profile.measured([warm, cold], NAMES, ["tt", "slow_cold"]) == steps


def test_missing_corner_is_named(tmp_path, capsys):
    folder = runs(tmp_path / "runs", ["tt"])
    assert cli.main(["profile", str(folder), "--corners", "tt,ss"]) == 2
    assert "no run of onecell_u01 at ss" in capsys.readouterr().err


def test_missing_variant_is_named(tmp_path, capsys):
    folder = runs(tmp_path / "runs", ["tt"])
    (folder / "spec" / "onecell_u09" / "tt" / "post.log").unlink()
    assert cli.main(["profile", str(folder), "--corners", "tt"]) == 2
    assert "onecell_u09/tt/post.log: cannot read" in capsys.readouterr().err


# Plot

def result_of(tmp_path, steps, corners=("tt", "ss")):
    folder = runs(tmp_path / "runs", corners, steps)
    return profile.profile(profile.measured([folder], NAMES, corners), NAMES, corners), folder


def texts_of(figure):
    """Every text on a figure: its own, its axes' and their legends'."""
    found = [text.get_text() for text in figure.texts]
    for axes in figure.axes:
        found += [text.get_text() for text in axes.texts]
        legend = axes.get_legend()
        if legend is not None:
            found += [text.get_text() for text in legend.get_texts()]
    return found


# u08 and u03 off their levels by the given fractions of the peak, at tt and ss
@pytest.mark.parametrize("tt, ss, largest", [(0.006, -0.004, 0.006), (-0.004, 0.006, 0.006), (0.004, -0.006, 0.006),
                                             (0.0533, 0.0, 0.0533), (0.0534, 0.0, 0.0534), (0.0, -0.0801, 0.0801)])
def test_error_panel_shows_the_errors_and_the_limit(tt, ss, largest, tmp_path):
    steps = {("dca_cell_u08", "tt"): (48.0 + 96.0 * tt, 50.0), ("dca_cell_u03", "ss"): (18.0 + 96.0 * ss, 18.75)}
    result, folder = result_of(tmp_path, steps)
    sizing = tmp_path / "dca.json"
    figure = profile.figure(result, NAMES, ["tt", "ss"], [folder, tmp_path / "cold"], sizing)
    lower = figure.axes[1]
    texts = texts_of(figure)
    print(f"largest |e_n| {largest}: e_n panel {lower.get_ylim()}; {texts}")
    assert lower.get_ylim() == pytest.approx((-1.5 * largest, 1.5 * largest), rel=1e-3)
    if 1.5 * largest > 0.08:
        assert "limit ±0.08" in texts and "limit ±0.08 lies outside this range" not in texts
    else:
        assert "limit ±0.08 lies outside this range" in texts and "limit ±0.08" not in texts
    assert f"runs: {folder}, {tmp_path / 'cold'}; sizing: {sizing}" in texts


def test_caption_names_project_paths_from_the_root():
    caption = profile.caption([ROOT / "build" / "sim" / "variants", "/tmp/runs"], design.DEFAULT)
    print(caption)
    assert caption == "runs: build/sim/variants, /tmp/runs; sizing: design/dca.json"


def test_plot_into_a_folder_is_refused(tmp_path, capsys):
    folder = runs(tmp_path / "runs", ["tt"])
    plots = tmp_path / "plots"
    plots.mkdir()
    print("abode profile --plot into a folder")
    assert cli.main(["profile", str(folder), "--corners", "tt", "--plot", str(plots)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error == f"abode: {plots}: cannot write (it is a folder); nothing was put in place\n"
    assert list(plots.iterdir()) == []


def test_plot_into_a_folder_that_cannot_be_written(tmp_path, refuse_writes, capsys):
    folder = runs(tmp_path / "runs", ["tt"])
    plots = tmp_path / "plots"
    plots.mkdir()
    (plots / "profile.png").write_text("old")
    refuse_writes(plots)
    print("abode profile --plot into a folder that refuses writes")
    assert cli.main(["profile", str(folder), "--corners", "tt", "--plot", str(plots / "profile.png")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "profile.png: cannot write (Permission denied); nothing was put in place" in error
    assert list(plots.iterdir()) == [plots / "profile.png"] and (plots / "profile.png").read_text() == "old"


@pytest.mark.parametrize("name, written", [("profile", True), ("profile.PNG", True), ("profile.svg", True),
                                           ("profile.xyz", False)])
def test_plot_format_follows_the_suffix(name, written, tmp_path, capsys):
    folder = runs(tmp_path / "runs", ["tt"])
    path = tmp_path / "plots" / name
    print(f"abode profile --plot {name}")
    status = cli.main(["profile", str(folder), "--corners", "tt", "--plot", str(path)])
    error = capsys.readouterr().err
    print(error)
    assert status == (0 if written else 2) and path.exists() == written
    assert sorted(item.name for item in tmp_path.iterdir()) == (["plots", "runs"] if written else ["runs"])
    if not written:
        assert error.startswith(f"abode: {path}: cannot write (Format 'xyz' is not supported")


# Options

def test_every_option_has_a_help_line_with_its_default():
    command = argparse.ArgumentParser(prog="abode profile")
    profile.arguments_of(command)
    for action in command._actions:
        shown = (action.help or "") % {**vars(action), "prog": command.prog}
        print(f"{action.dest}: {shown}")
        assert shown
        if action.option_strings and action.dest != "help":
            assert "(default: " in shown
    sizing = next(action for action in command._actions if action.dest == "sizing")
    assert files.project(sizing.default) == design.DEFAULT and "(default: %(default)s)" in sizing.help


# Extracted steps for the solver

def test_extracted_peak_steps(tmp_path):
    folder = tmp_path / "runs"
    for corner, rise in (("tt", 92.94), ("ss", 120.08), ("ff", 73.38), ("slow_cold", 133.51), ("fast_hot", 77.8)):
        post_log(folder / "spec" / "onecell" / corner / "post.log", rise, rise + 3)
    print("abode char --extracted on four corners and fast_hot")
    assert cli.main(["char", "--sizing", str(design.CELL), "--extracted", str(folder), "--out", str(tmp_path)]) == 0
    data = json.loads((tmp_path / "extracted.json").read_text())
    assert data["steps"]["slow_cold"] == {"rise": 133.51, "fall": 136.51} and "fast_hot" not in data["steps"]
    assert data["design"] == nominal(design.load(design.CELL))


def test_extracted_peak_missing_a_corner(tmp_path, capsys):
    folder = tmp_path / "runs"
    for corner in ("tt", "ss", "ff"):
        post_log(folder / "spec" / "onecell" / corner / "post.log", 90.0, 93.0)
    assert cli.main(["char", "--extracted", str(folder), "--out", str(tmp_path / "out")]) == 2
    assert "no onecell run at slow_cold" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_variant_steps_follow_the_sizing(tmp_path):
    warm = runs(tmp_path / "warm", ["tt", "ss", "ff"], bench="onecell_{}")
    cold = runs(tmp_path / "cold", ["slow_cold"])
    assert cli.main(["char", "--sizing", str(design.CELL), "--variants", str(warm), str(cold),
                     "--out", str(tmp_path)]) == 0
    data = json.loads((tmp_path / "variants.json").read_text())
    drawn = design.load()["cells"]["dca_cell_u07"]
    entry = data["variants"]["dca_cell_u07"]
    print(f"u07: {entry['units']} units, {entry['resistor_l']} um")
    assert (entry["units"], entry["resistor_l"]) == (drawn["units"], drawn["resistor_l"])
    assert entry["steps"]["slow_cold"] == {"rise": 42.0, "fall": 43.75} and set(entry["steps"]) == {"tt", "ss", "ff", "slow_cold"}
