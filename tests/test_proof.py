# Proof of the cells bench against the onecell bench

import pytest

from abode import cli, proof

CORNERS = ("tt", "ss", "ff")
STEP = {"tt": 92.7, "ss": 120.0, "ff": 73.3}


def runs(folder, bench, values, corners=CORNERS):
    """Post logs of one bench at each corner, as signoff leaves them."""
    for corner in corners:
        log = folder / "spec" / bench / corner / "post.log"
        log.parent.mkdir(parents=True)
        lines = [f"reading {log.parent / 'run.log'}"] + [f"{name} = {value(corner):.5f}" for name, value in values.items()]
        log.write_text("\n".join(lines) + "\n")
    return folder


def folders(tmp_path, rise=1.0, fall=1.0, cells_corners=CORNERS, onecell_corners=CORNERS):
    cells = runs(tmp_path / "run", "cells", {"peak_ps": lambda corner: STEP[corner] * rise,
                                             "peak_fall_ps": lambda corner: STEP[corner] * 1.04 * fall}, cells_corners)
    onecell = runs(tmp_path / "sim", "onecell", {"dd_ps": lambda corner: STEP[corner],
                                                 "dd_fall_ps": lambda corner: STEP[corner] * 1.04}, onecell_corners)
    return ["proof", "--cells", str(cells), "--onecell", str(onecell)]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_ten_percent_in_both_directions(edge, ratio, passes, tmp_path, capsys):
    command = folders(tmp_path, **{edge: ratio})
    code = cli.main(command)
    output = capsys.readouterr().out
    print(output)
    assert code == (0 if passes else 1)
    if not passes:
        assert f"past 10% at tt {edge}, ss {edge}, ff {edge}" in output


def test_the_difference_by_hand(tmp_path, capsys):
    cli.main(folders(tmp_path, rise=0.95))
    output = capsys.readouterr().out
    print(output)
    assert "rise  cells    88.06 ps  onecell    92.70 ps    -5.0%  pass" in output


@pytest.mark.parametrize("missing", ["cells", "onecell"])
def test_a_corner_missing_from_either_bench_fails(missing, tmp_path, capsys):
    partial = ("tt", "ff")
    command = folders(tmp_path, **{f"{missing}_corners": partial})
    assert cli.main(command) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"no {missing} run at ss" in error


def test_a_garbled_report_fails(tmp_path, capsys):
    command = folders(tmp_path)
    log = tmp_path / "run" / "spec" / "cells" / "ss" / "post.log"
    log.write_text(log.read_text().replace("peak_ps = ", "peak_ps = twelve "))
    assert cli.main(command) == 2
    assert f"{log}:2: unparsed line" in capsys.readouterr().err


def test_a_void_run_fails(tmp_path, capsys):
    command = folders(tmp_path)
    log = tmp_path / "sim" / "spec" / "onecell" / "ff" / "post.log"
    log.write_text(log.read_text().split("\n")[0] + "\n")
    assert cli.main(command) == 2
    assert "no dd_ps; the run is void" in capsys.readouterr().err


def test_missing_folders_fail(tmp_path, capsys):
    assert cli.main(["proof", "--cells", str(tmp_path / "none"), "--onecell", str(tmp_path / "none")]) == 2
    assert "no cells run at tt" in capsys.readouterr().err


def test_the_tolerance_is_ten_percent():
    assert proof.TOLERANCE == 0.10
