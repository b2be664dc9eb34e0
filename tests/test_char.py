# Characterisation

import json
from pathlib import Path

import numpy as np
import pytest

from abode import char, cli, corners, design, mismatch, model, spice
from abode.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
JOBS = 2
TT = corners.Condition("tt", "tt", 27, "typ", "typ", 1.2)


def record(steps, current=(9.0, 10.0), bow=0.02):
    return {"steps": steps, "current_ua": None if current is None else list(current), "bow": bow}


# Judge

WITHIN = {"slow_cold": {"rise": 130.0, "fall": 128.0}, "tt": {"rise": 100.0, "fall": 101.0}, "ff": {"rise": 75.0, "fall": 76.0}}


@pytest.mark.parametrize("slowest, passed", [(71.4 * 1.921, False), (71.4 * 1.919, True)])
def test_judge_ratio_limit(slowest, passed):
    steps = {"slow_cold": {"rise": slowest, "fall": 120.0}, "ff": {"rise": 71.4, "fall": 80.0}}
    verdict = model.judge(record(steps))
    print(f"ratio {verdict['ratio']:.4f}: {'pass' if verdict['ratio_ok'] else 'fail'}")
    assert verdict["window_ok"]
    assert verdict["ratio_ok"] is passed and verdict["passed"] is passed


@pytest.mark.parametrize("corner, edge, value, passed", [
    ("ff", "rise", 71.3, False), ("ff", "fall", 71.4, True), ("slow_cold", "fall", 137.3, False), ("slow_cold", "rise", 137.2, True),
])
def test_judge_window_limits(corner, edge, value, passed):
    steps = json.loads(json.dumps(WITHIN))
    steps[corner][edge] = value
    verdict = model.judge(record(steps))
    print(f"{corner} {edge} {value} ps: outside {verdict['outside']}")
    assert verdict["window_ok"] is passed and verdict["passed"] is passed
    if not passed:
        assert verdict["outside"] == [{"corner": corner, "edge": edge, "step_ps": value}]


@pytest.mark.parametrize("current, passed", [((11.01,), False), ((10.0, 12.02), False), ((12.02, 10.0), False),
                                             ((10.98, 11.0), True), ((10.0, 11.6), True), ((11.6, 10.0), True),
                                             ((10.5, 11.6), False), ((11.6, 10.5), False)])
def test_judge_current_limit(current, passed):
    verdict = model.judge(record(WITHIN, current=current))
    print(f"currents {current}: mean {verdict['current_ua']:.3f} uA")
    assert verdict["current_ua"] == pytest.approx(sum(current) / len(current))
    assert verdict["current_ok"] is passed and verdict["passed"] is passed


@pytest.mark.parametrize("current, words", [
    ((-9.0, -10.0), "the current (a current of the wrong sign)"),
    ((-1.0, 12.0), "the current (a current of the wrong sign)"),
    ((0.0, 9.0), "the current (a current of the wrong sign)"),
    (None, "the current (not measured at tt)"),
    ((None, 9.0), "the current (not measured at tt)"),
    ((9.0, "10"), "the current (not measured at tt)"),
    ((9.0, float("nan")), "the current (not measured at tt)"),
    ((), "the current (not measured at tt)"),
])
def test_judge_fails_a_current_of_the_wrong_sign_or_missing(current, words):
    verdict = model.judge(record(WITHIN, current=current))
    print(f"currents {current}: {model.failures(verdict)}")
    assert not verdict["current_ok"] and not verdict["passed"]
    assert model.failures(verdict) == [words]


@pytest.mark.parametrize("bow, passed", [(0.031, False), (0.029, True), (None, False)])
def test_judge_bow_limit(bow, passed):
    verdict = model.judge(record(WITHIN, bow=bow))
    print(f"bow {bow}: {'pass' if verdict['bow_ok'] else 'fail'}")
    assert verdict["bow_ok"] is passed and verdict["passed"] is passed


@pytest.mark.parametrize("order", [("slow_cold", "tt", "ff"), ("ff", "tt", "slow_cold"), ("tt", "ff", "slow_cold")])
def test_judge_picks_extremes_in_any_order(order):
    steps = {"slow_cold": {"rise": 128.0, "fall": 131.5}, "tt": {"rise": 101.0, "fall": 99.0}, "ff": {"rise": 74.5, "fall": 73.0}}
    ordered = {corner: steps[corner] for corner in order}
    verdict = model.judge(record(ordered))
    print(f"order {order}: slowest {verdict['slowest']}, fastest {verdict['fastest']}")
    assert verdict["slowest"] == {"corner": "slow_cold", "edge": "fall", "step_ps": 131.5}
    assert verdict["fastest"] == {"corner": "ff", "edge": "fall", "step_ps": 73.0}
    assert verdict["ratio"] == pytest.approx(131.5 / 73.0)
    assert verdict["rise_fall_ps"] == pytest.approx({"slow_cold": 3.5, "tt": -2.0, "ff": -1.5})


def test_judge_picks_extremes_on_either_edge():
    steps = {"ff": {"rise": 73.0, "fall": 74.0}, "slow_cold": {"rise": 131.5, "fall": 128.0}}
    verdict = model.judge(record(steps))
    print(f"slowest {verdict['slowest']}, fastest {verdict['fastest']}")
    assert verdict["slowest"]["edge"] == "rise" and verdict["fastest"]["edge"] == "rise"


@pytest.mark.parametrize("change, figure", [
    ({"steps": dict(WITHIN, slow_cold={"rise": 137.3, "fall": 128.0})},
     "the window (slow_cold rise 137.3 ps outside 71.4 to 137.2 ps)"),
    ({"steps": {"slow_cold": {"rise": 137.2, "fall": 128.0}, "ff": {"rise": 71.4, "fall": 72.0}}},
     "the ratio (1.922 over 1.92)"),
    ({"current_ua": [11.0, 11.04]}, "the current (11.02 uA over 11 uA)"),
    ({"bow": 0.031}, "the bow (0.0310 of the peak over 0.03)"),
    ({"bow": None}, "the bow (no complete unit sweep)"),
])
def test_every_figure_alone_fails_the_verdict(change, figure):
    verdict = model.judge(dict(record(WITHIN), **change))
    print(f"{change}: {model.failures(verdict)}")
    assert model.failures(model.judge(record(WITHIN))) == []
    assert verdict["passed"] is False and model.failures(verdict) == [figure]


# Step record of a stage

CENTRE = {"units": 4, "resistor_l": 2.0}


def condition(corner, vdd, steps, currents=(9.0, 10.0)):
    """A stage condition whose unit sweep holds steps, a (rise, fall) pair in ps for each unit count."""
    points = [{"point": dict(CENTRE, units=units), "step": {"rise": rise, "fall": fall},
               "q0": {"current": currents[0]}, "q1": {"current": currents[1]}}
              for units, (rise, fall) in steps.items()]
    return {"corner": corner, "vdd": vdd, "label": f"{corner} {vdd:g} V", "points": points}


def stage(*conditions):
    return {"design": CENTRE, "conditions": {item["label"]: item for item in conditions}}


# The rising step at 2 units lies 0.04 of the peak below the line and the falling step at 3 units 0.01 above it
BOWED = {1: (25.0, 25.0), 2: (46.0, 50.0), 3: (75.0, 76.0), 4: (100.0, 100.0)}
# Only the falling step at 1 unit leaves the line, by 0.02 of the peak
SLIGHT = {1: (25.0, 27.0), 2: (50.0, 50.0), 3: (75.0, 75.0), 4: (100.0, 100.0)}


def test_bow_is_the_largest_departure_either_side():
    found = model.bow(condition("tt", 1.2, BOWED)["points"], CENTRE)
    print(f"bow of the bowed sweep {found:.4f}, of the slight one {model.bow(condition('tt', 1.2, SLIGHT)['points'], CENTRE):.4f}")
    assert found == pytest.approx(0.04)
    assert model.bow(condition("tt", 1.2, SLIGHT)["points"], CENTRE) == pytest.approx(0.02)
    raised = {**BOWED, 3: (75.0, 80.0)}
    assert model.bow(condition("tt", 1.2, raised)["points"], CENTRE) == pytest.approx(0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_step_record_keeps_the_worst_bow(order):
    both = [condition("tt", 1.2, BOWED), condition("ss", 1.2, SLIGHT)]
    found = model.step_record(stage(*(both[index] for index in order)))
    print(f"order {[both[index]['label'] for index in order]}: bow {found['bow']:.4f}")
    assert found["bow"] == pytest.approx(0.04)
    assert found["steps"] == {"tt 1.2 V": {"rise": 100.0, "fall": 100.0}, "ss 1.2 V": {"rise": 100.0, "fall": 100.0}}


def test_step_record_has_no_bow_without_a_whole_sweep():
    partial = {units: steps for units, steps in BOWED.items() if units != 3}
    found = model.step_record(stage(condition("tt", 1.2, partial)))
    print(f"units {sorted(partial)}: bow {found['bow']}")
    assert found["bow"] is None


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2)])
def test_step_record_reads_the_current_at_tt_nearest_1v2(order):
    conditions = [condition("tt", 1.08, SLIGHT, (4.0, 5.0)), condition("tt", 1.2, SLIGHT, (9.0, 10.0)),
                  condition("tt", 1.32, SLIGHT, (14.0, 15.0)), condition("ss", 1.2, SLIGHT, (20.0, 21.0))]
    found = model.step_record(stage(*(conditions[index] for index in order)))
    print(f"order {order}: currents {found['current_ua']}")
    assert found["current_ua"] == [9.0, 10.0]


def test_step_record_passes_a_missing_current_to_the_judge():
    missing = condition("tt", 1.2, SLIGHT)
    del next(point for point in missing["points"] if point["point"] == CENTRE)["q1"]["current"]
    found = model.step_record(stage(missing))
    verdict = model.judge(found)
    print(f"currents {found['current_ua']}: {model.failures(verdict)}")
    assert found["current_ua"] == [9.0, None]
    assert model.failures(verdict)[-1] == "the current (not measured at tt)" and not verdict["passed"]


def test_step_record_without_tt_has_no_current():
    found = model.step_record(stage(condition("ss", 1.2, SLIGHT)))
    print(f"ss only: current {found['current_ua']}")
    assert found["current_ua"] is None


# Committed characterisation

COMMITTED = ROOT / "design" / "char" / "stage.json"


def test_committed_verdict_is_the_judges_own():
    committed = json.loads(COMMITTED.read_text())
    verdict = model.judge(model.step_record(committed))
    print(f"{COMMITTED.name}: passed {verdict['passed']}, {model.failures(verdict)}")
    assert json.loads(json.dumps(verdict)) == committed["judge"]


@pytest.mark.xfail(strict=True, reason="the committed schematic characterisation puts the slow_cold steps (rising "
                                       "141.3 ps, falling 142.7 ps) above the judged window's 137.2 ps")
def test_committed_characterisation_passes_the_judge():
    verdict = json.loads(COMMITTED.read_text())["judge"]
    print(f"{COMMITTED.name}: {model.failures(verdict)}")
    assert verdict["passed"]


# Characterisation files

def test_missing_file_names_it(tmp_path):
    path = tmp_path / "stage.json"
    with pytest.raises(InputError) as error:
        design.read_characterisation(path, "stage")
    print(error.value)
    assert str(error.value).startswith(f"{path}: cannot read")


def test_garbled_file_names_line():
    path = CASES / "garbled_stage.json"
    with pytest.raises(InputError) as error:
        design.read_characterisation(path, "stage")
    print(error.value)
    assert str(error.value).startswith(f"{path}:5: garbled JSON")


@pytest.mark.parametrize("name, kind, words", [
    ("incomplete_stage.json", "stage", ":5: condition 'tt 1.20 V 27 C' is missing 'fit'"),
    ("incomplete_mismatch.json", "mismatch", ": missing 'pelgrom'"),
])
def test_incomplete_file_names_it(name, kind, words):
    path = CASES / name
    with pytest.raises(InputError) as error:
        design.read_characterisation(path, kind)
    print(error.value)
    assert str(error.value).startswith(f"{path}{words}")


# Command line

def outputs(tmp_path):
    return ["--work", str(tmp_path / "work"), "--plots", str(tmp_path / "plots"), "--out", str(tmp_path / "out")]


def test_wrong_kit_option(tmp_path, capsys):
    print("abode --kit nokit char")
    assert cli.main(["--kit", "nokit", "char", *outputs(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_wrong_kit_in_sizing(tmp_path, capsys):
    copy = tmp_path / "cell.json"
    copy.write_text(design.CELL.read_text().replace('"ihp-sg13g2"', '"nokit"'))
    print(f"abode char --sizing {copy}")
    assert cli.main(["char", "--sizing", str(copy), *outputs(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert f"{copy}:" in error and "unknown kit 'nokit'" in error
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cell.json"]


@pytest.mark.parametrize("option, value, words", [
    ("--corners", "tt,xx", "--corners: unknown corner 'xx'"),
    ("--vdd", "1.2,one", "--vdd: 'one' is not a supply"),
    ("--vdd", "12", "--vdd: 12 V is outside"),
    ("--vdd", "0.79", "--vdd: 0.79 V is outside 0.8 to 1.6 V"),
    ("--vdd", "1.2,1.61", "--vdd: 1.61 V is outside 0.8 to 1.6 V"),
])
def test_bad_options_stop(tmp_path, capsys, option, value, words):
    print(f"abode char {option} {value}")
    assert cli.main(["char", option, value, *outputs(tmp_path)]) == 2
    assert words in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("supplies", ["0.8", "1.6", "0.8,1.6"])
def test_supplies_at_each_end_of_the_range_are_accepted(supplies):
    planned, _ = char.conditions("tt", supplies)
    print(f"--vdd {supplies}: {[condition.vdd for condition in planned if condition.corner == 'tt']}")
    assert [condition.vdd for condition in planned if condition.corner == "tt"] == [float(value) for value in supplies.split(",")]


def test_fixed_supply_corners_say_so():
    runs, notes = char.conditions("tt,slow_cold,fast_hot", "1.2,1.32")
    print(notes)
    assert [(run.corner, run.vdd, run.temp) for run in runs] == [
        ("tt", 1.2, 27), ("tt", 1.32, 27), ("slow_cold", 1.08, -40), ("fast_hot", 1.08, 125), ("ss_bcs", 1.08, 125),
        ("ff_wcs", 1.32, -40)]
    assert notes == ["slow_cold keeps 1.08 V whatever --vdd says", "fast_hot keeps 1.08 V whatever --vdd says",
                     "added the crossing corners ss_bcs, ff_wcs, each at its own supply and temperature"]


def test_the_specification_command_finds_every_corner():
    command = ["char", "--corners", "tt,ss,ff,sf,fs", "--vdd", "1.08,1.2,1.32"]
    arguments = cli.parser().parse_args(command)
    planned, notes = char.conditions(arguments.corners, arguments.vdd)
    print(f"abode {' '.join(command)}: {len(planned)} conditions; {notes}")
    assert [(run.corner, run.process, run.vdd, run.temp) for run in planned] == [
        (name, name, vdd, corners.CORNERS[name].temp) for name in ("tt", "ss", "ff", "sf", "fs")
        for vdd in (1.08, 1.2, 1.32)
    ] + [(name, corner.process, corner.vdd, corner.temp) for name, corner in corners.CORNERS.items() if corner.crossing]
    assert notes == ["added the crossing corners slow_cold, fast_hot, ss_bcs, ff_wcs, each at its own supply and "
                     "temperature"]
    char.check_plan(planned)


# Fits on known data

def test_step_fit_returns_known_coefficients():
    data = design.load(design.CELL)
    points = char.stage_points(data)
    variables = model.stage_variables(points, data)
    step = (0.7, 3.9, 0.11, 1.1, 0.36)
    base = (100.0, 12.0, 0.15, 34.0, 5.0)
    records = []
    for point, rise, low in zip(points, model.step_model(variables, *step), model.base_model(variables, *base)):
        records.append({"point": point, "step": {"rise": rise, "fall": 1.02 * rise},
                        "q0": {"base_rise": low, "base_fall": low + 7.0}})
    fits = char.fit_stage(records, data)
    found = [fits["step_rise"]["coefficients"][name] for name in model.STEP_NAMES]
    print(f"step coefficients {np.round(found, 5)}, worst residual {fits['step_rise']['worst_residual_ps']:.2e} ps")
    assert found == pytest.approx(step, rel=1e-6)
    assert fits["step_fall"]["coefficients"]["k"] == pytest.approx(0.7 * 1.02, rel=1e-6)
    found = [fits["base_rise"]["coefficients"][name] for name in model.BASE_NAMES]
    print(f"base coefficients {np.round(found, 5)}")
    assert found == pytest.approx(base, rel=1e-6)
    assert fits["base_fall"]["coefficients"]["a"] == pytest.approx(107.0, rel=1e-6)


def test_inverter_fit_returns_known_coefficients():
    points = char.inverter_points(design.load(design.CELL))
    variables = np.array([[point[key] for point in points] for key in ("wn", "l", "load")])
    known = (2.0, 17.0, 95.0, 4.4, 30.0)
    delays = model.inverter_model(variables, *known)
    fits = char.fit_inverter([{"point": point, "delay": {"rise": delay, "fall": delay}}
                              for point, delay in zip(points, delays)])
    found = [fits["rise"]["coefficients"][name] for name in model.INVERTER_NAMES]
    print(f"inverter coefficients {np.round(found, 4)}")
    assert found == pytest.approx(known, rel=1e-6)


@pytest.mark.parametrize("floor", [0.0, 0.004])
def test_pelgrom_fit_returns_known_coefficients(floor):
    areas = np.array([0.52, 1.17, 2.08, 4.68])
    relative = np.sqrt(0.006 ** 2 / areas + floor ** 2)
    found = mismatch.pelgrom(areas, relative)
    print(f"floor {floor}: A {found['a_um']:.5f}, floor {found['floor']:.5f}")
    assert found["a_um"] == pytest.approx(0.006, rel=1e-4)
    assert found["floor"] == pytest.approx(floor, abs=1e-6)


# Runs

def test_failed_measure_names_run_folder(tmp_path):
    deck = "* failing measure\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran never when v(a)=5\n.endc\n.end\n"
    run = spice.Run("stage", TT, {}, 0, tmp_path / "never", deck, "never", ("never",))
    with pytest.raises(spice.RunFailed) as error:
        spice.run_all([run], 1)
    print(error.value)
    assert str(error.value).startswith(f"{tmp_path / 'never'}: measure never failed")


def test_small_sweep_fit_predicts_a_new_point(tmp_path, capsys):
    data = design.load(design.CELL)
    centre = model.nominal(data)
    small = [dict(centre, units=2), dict(centre, units=4), centre, dict(centre, resistor_l=centre["resistor_l"] * 0.75),
             dict(centre, resistor_l=centre["resistor_l"] * 1.5),
             dict(centre, switch_w_per_unit=centre["switch_w_per_unit"] * 2),
             dict(centre, source_ln=centre["source_ln"] * 0.5, source_lp=centre["source_lp"] * 0.5)]
    shapes = char.inverter_points(data, widths=(0.5, 2.0), lengths=(0.26,), loads=(5.0, 20.0))

    # Sweep at tt and fit
    with capsys.disabled():
        print("\nthe sweep at tt 1.2 V on a small set of points")
        stage, inverter, _ = char.sweep(data, [TT], tmp_path / "work", JOBS, points=small, shapes=shapes)
    assert list(stage["conditions"]) == list(inverter["conditions"]) == [TT.key]
    fitted = stage["conditions"][TT.key]["fit"]

    # Fresh run of an unfitted point
    point = dict(centre, units=5, resistor_l=centre["resistor_l"] * 1.25)
    runs = char.stage_runs(data, [point], TT, tmp_path / "fresh")
    with capsys.disabled():
        results = spice.run_all(runs, JOBS)
    measured = char.stage_records(runs, results)[0]
    for edge in ("rise", "fall"):
        predicted = model.predict(fitted, point, data, f"step_{edge}")
        print(f"units 5, resistor {point['resistor_l']} um, {edge}: fit {predicted:.1f} ps, "
              f"ngspice {measured['step'][edge]:.1f} ps")
        assert predicted == pytest.approx(measured["step"][edge], rel=0.10)
        predicted = model.predict(fitted, point, data, f"base_{edge}")
        print(f"  base: fit {predicted:.1f} ps, ngspice {measured['q0'][f'base_{edge}']:.1f} ps")
        assert predicted == pytest.approx(measured["q0"][f"base_{edge}"], rel=0.10)


def test_mismatch_seed_draws(tmp_path, capsys):
    data = design.load(design.CELL)
    planned = mismatch.runs(data, 2, 11, tmp_path, scales=(1.0,))
    with capsys.disabled():
        print(f"\n{len(planned)} mismatch runs: seeds 11 and 12 at q = 0 and 1, and seed 11 again")
        results = spice.run_all(planned, JOBS)
    mismatch.check_draws(planned, results)
    print(f"seed 11 draw {results[0]['draws']}")
    print(f"seed 12 draw {results[2]['draws']}")
    assert results[-1] == results[0]
    assert results[0]["draws"] == results[1]["draws"]
    assert results[0]["draws"] != results[2]["draws"] and results[0]["rise"] != results[2]["rise"]

    # A draw that differs between the two states is refused
    results[1] = dict(results[1], draws=dict(results[1]["draws"], extra="1"))
    with pytest.raises(spice.RunFailed) as error:
        mismatch.check_draws(planned, results)
    print(error.value)
    assert "drew differently with seed 11" in str(error.value)
