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
@pytest.mark.parametrize("q, passes", [(0.1199, True), (0.1201, False)])
def test_q_limit(chain, phase, q, passes, tmp_path, post):
    print(f"chain {chain} with q at {q} V")
    code, out, err = post(clear_post, changed(tmp_path, {f"qmax_{chain}": q}))
    if passes:
        assert code == 0 and f"q_max_{phase}_mv = {q * 1e3:.3f}" in out
    else:
        assert code == 1
        assert f"released while co was {phase} rose to 0.1201 V after the release, above 0.1200 V" in err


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
