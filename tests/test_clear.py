# Clear bench and post script

import re
from pathlib import Path

import pytest

import clear_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clear"
BENCH = ROOT / "benches" / "clear.sp"
POST = ROOT / "benches" / "clear_post.py"
MEASURED = CASES / "extracted_tt.log"


def changed(tmp_path, values, drop=(), name="changed.log"):
    """The measured log with some values replaced and some lines dropped."""
    lines = []
    for line in MEASURED.read_text().split("\n"):
        word = line.split(" ", 1)[0]
        if word in drop:
            continue
        if word in values:
            line = f"{word:<20}=  {values[word]:.6e}"
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines))
    return path


def measured(name):
    found = re.search(rf"(?m)^{name}\s+=\s+(\S+)", MEASURED.read_text())
    return float(found[1])


def test_measured_log_passes(post):
    code, out, _ = post(clear_post, MEASURED)
    assert code == 0
    assert "q_max_high_mv = 41.338" in out and "q_max_low_mv = 41.299" in out
    assert "clock_to_q_high_ps = 293.920" in out


@pytest.mark.parametrize("chain, phase", [("a", "high"), ("b", "low")])
@pytest.mark.parametrize("supply", [1.2, 1.08])
@pytest.mark.parametrize("offset, passes", [(-0.0001, True), (0.0001, False)])
def test_q_limit(chain, phase, supply, offset, passes, tmp_path, post):
    limit = 0.1 * supply
    q = round(limit + offset, 4)
    print(f"chain {chain} at {supply} V with q at {q} V")
    code, out, err = post(clear_post, changed(tmp_path, {"supply": supply, f"qmax_{chain}": q}))
    if passes:
        assert code == 0 and f"q_max_{phase}_mv = {q * 1e3:.3f}" in out
    else:
        assert code == 1
        assert f"released while co was {phase} rose to {q:.4f} V after the release, above {limit:.4f} V" in err


# Each release is moved to the margin from one edge of its phase, so both edges are tried in turn.
@pytest.mark.parametrize("chain, edge, side", [
    ("a", "rise_a_2", +1), ("a", "fall_a_2", -1), ("b", "fall_b_2", +1), ("b", "rise_b_3", -1)])
@pytest.mark.parametrize("margin, passes", [(1.001e-9, True), (0.999e-9, False)])
def test_release_margin(chain, edge, side, margin, passes, tmp_path, post):
    release = measured(edge) + side * margin
    print(f"chain {chain} released {margin * 1e9} ns from {edge}")
    code, out, err = post(clear_post, changed(tmp_path, {f"release_{chain}": release}))
    if passes:
        phase = clear_post.PHASES[chain]
        assert code == 0 and f"release_margin_{phase}_ns = 1.001" in out
    else:
        assert code == 1 and "0.999 ns from an edge" in err


@pytest.mark.parametrize("values, words", [
    ({"rise_a_4": 39.9e-9}, "inside the qmax window"),
    ({"load_a": 41.0e-9}, "released while co was high rose at 41.0000 ns"),
    ({"load_b": 46.6e-9}, "released while co was low rose at 46.6000 ns"),
])
def test_edges_out_of_place_fail(values, words, tmp_path, post):
    code, out, err = post(clear_post, changed(tmp_path, values))
    assert code == 1 and words in err
    assert "q_max" not in out


def test_bad_logs_fail(tmp_path, post):
    text = MEASURED.read_text()
    cases = {
        "missing.log": (changed(tmp_path, {}, drop=("load_b",)).read_text(), "no value for load_b"),
        "failed.log": (text.replace("load_b              =  4.171846e-08",
                                    "meas tran load_b when v(q1_b)=0.6 rise=1 from=40n to=50n failed!"),
                       ":22: measure load_b failed"),
        "garbled.log": (text.replace("rise_a_3            =  3.142516e-08", "rise_a_3            =  3.14.2"),
                        ":8: unparsed line"),
        "unknown.log": (text.replace("rise_a_4            =  4.142466e-08", "rise_a_5            =  4.142466e-08"),
                        ":10: unknown measure rise_a_5"),
        "twice.log": (text.replace("supply              =  1.200000e+00",
                                   "supply              =  1.200000e+00\nsupply              =  1.200000e+00"),
                      ":5: measure supply appears twice"),
    }
    for name, (content, words) in cases.items():
        path = tmp_path / name
        path.write_text(content)
        code, out, err = post(clear_post, path)
        assert code == 1 and f"{path}" in err and words in err, name
        assert "q_max" not in out


# These edges feed no check, so only the reading of the log can fail them.
UNCHECKED = ("rise_a_3", "fall_a_3", "rise_b_2", "fall_b_3")


def failed_edges(tmp_path, edges):
    """The measured log with some edges failed, and the line of each."""
    lines = MEASURED.read_text().split("\n")
    found = {}
    for number, line in enumerate(lines, 1):
        edge = line.split(" ", 1)[0]
        if edge in edges:
            kind, chain, period = edge.split("_")
            start = int(period) * 10
            lines[number - 1] = (f"meas tran {edge} when v(c1_{chain})=0.6 {kind}=1 from={start}n to={start + 10}n "
                                 f"failed!")
            found[edge] = number, lines[number - 1]
    path = tmp_path / "failed.log"
    path.write_text("\n".join(lines))
    return path, found


@pytest.mark.parametrize("edge", UNCHECKED)
def test_unchecked_edge_that_failed_fails(edge, tmp_path, post):
    path, found = failed_edges(tmp_path, (edge,))
    number, line = found[edge]
    code, out, err = post(clear_post, path)
    assert code == 1 and err.strip().endswith(f"{path}:{number}: measure {edge} failed: {line}")
    assert "q_max" not in out


def test_earliest_failed_edge_is_named(tmp_path, post):
    path, found = failed_edges(tmp_path, ("fall_b_3", "rise_a_3"))
    code, _, err = post(clear_post, path)
    assert code == 1 and f"{path}:{found['rise_a_3'][0]}: measure rise_a_3 failed" in err and "fall_b_3" not in err


@pytest.mark.parametrize("edge", UNCHECKED)
def test_unchecked_edge_absent_fails(edge, tmp_path, post):
    code, out, err = post(clear_post, changed(tmp_path, {}, drop=(edge,)))
    assert code == 1 and err.strip().endswith(f"no value for {edge}")
    assert "q_max" not in out


def test_every_absent_measure_is_named(tmp_path, post):
    code, _, err = post(clear_post, changed(tmp_path, {}, drop=("fall_b_3", "supply", "rise_a_3")))
    assert code == 1 and err.strip().endswith("no value for supply, rise_a_3, fall_b_3")


def test_missing_log_fails(tmp_path, post):
    path = tmp_path / "run.log"
    code, _, err = post(clear_post, path)
    assert code == 1 and f"{path}: cannot read" in err


def test_figures_against_hand_calculation(on_waveform):
    done = on_waveform(BENCH, POST, (CASES / "waveform.sp").read_text())
    assert done.returncode == 0
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    expected = {"q_max_high_mv": 50, "release_margin_high_ns": 2.225, "clock_to_q_high_ps": 300,
                "q_max_low_mv": 80, "release_margin_low_ns": 2.425, "clock_to_q_low_ps": 200}
    assert values.keys() == expected.keys()
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1 if name.endswith(("_ps", "_mv")) else 0.01), name


def test_set_flop_fails_on_its_own_phase(on_waveform):
    waveform = (CASES / "waveform.sp").read_text().replace(
        "vq1_a q1_a 0 pwl(0 0 30n 0 30.5n 0.05 31n 0 41.8n 0 41.9n 1.2)",
        "vq1_a q1_a 0 pwl(0 0 25n 0 25.1n 1.2)")
    done = on_waveform(BENCH, POST, waveform)
    assert done.returncode == 1
    assert "released while co was high rose to 1.2000 V" in done.stderr
