# Mismatch draws

import pytest

from abode import design, mismatch
from abode.spice import RunFailed

SEEDS = (11, 12)
SCALES = (1.0, 2.0)
DEVICE = "@n.xdut.xi2.xn.nsg13_lv_nmos[delvto]"


def planned_runs(tmp_path):
    """Two samples, seeds 11 and 12, at two area scales, and the repeat of the first deck."""
    return mismatch.runs(design.load(design.CELL), len(SEEDS), SEEDS[0], tmp_path, scales=SCALES)


def results_of(planned, draws):
    """Results in the order of the runs, where draws gives each (scale, seed) its printed draw."""
    results = []
    for run in planned[:-1]:
        drawn = draws[(run.point["scale"], run.seed)]
        results.append({"rise": 700.0 + run.seed + 90.0 * run.q, "fall": 720.0 + run.seed + 90.0 * run.q,
                        "draws": {DEVICE: drawn}})
    results.append(dict(results[0]))
    return results


def distinct():
    """Each seed's draw, smaller at the larger scale as ngspice prints it."""
    return {(scale, seed): f"{1e-4 * seed / scale:.6e}" for scale in SCALES for seed in SEEDS}


def test_distinct_draws_are_accepted(tmp_path):
    planned = planned_runs(tmp_path)
    print(f"{len(planned)} runs: {', '.join(run.label + f' q={run.q}' for run in planned)}")
    assert [(run.point["scale"], run.seed, run.q) for run in planned] == [
        (scale, seed, q) for scale in SCALES for seed in SEEDS for q in (0, 1)] + [(1.0, 11, 0)]
    assert planned[-1].folder.name == "repeat"

    draws = distinct()
    print(f"draws {draws}")
    mismatch.check_draws(planned, results_of(planned, draws))

    # Draws are compared within one scale only
    draws[(2.0, 11)] = draws[(1.0, 11)]
    print(f"seed 11 draws {draws[(1.0, 11)]} at both scales")
    mismatch.check_draws(planned, results_of(planned, draws))


@pytest.mark.parametrize("key, value", [("rise", 711.001), ("fall", 730.999), ("draws", {DEVICE: "1.100001e-03"})])
def test_a_repeat_that_disagrees_is_refused(key, value, tmp_path):
    planned = planned_runs(tmp_path)
    results = results_of(planned, distinct())
    results[-1] = dict(results[-1], **{key: value})
    print(f"the repeat of seed 11 reads {key} {value}, the first run {results[0][key]}")
    with pytest.raises(RunFailed) as stopped:
        mismatch.check_draws(planned, results)
    print(stopped.value)
    assert str(stopped.value) == (f"{planned[-1].folder}: the repeat of seed 11 does not agree exactly with "
                                  f"{planned[0].folder}")


@pytest.mark.parametrize("scale", SCALES)
@pytest.mark.parametrize("first, second", [(11, 12), (12, 11)])
def test_a_seed_that_draws_the_same_as_another_is_refused(scale, first, second, tmp_path):
    planned = planned_runs(tmp_path)
    draws = distinct()
    draws[(scale, second)] = draws[(scale, first)]
    print(f"at scale {scale:g}, seed {second} draws {draws[(scale, second)]} as seed {first} does")
    with pytest.raises(RunFailed) as stopped:
        mismatch.check_draws(planned, results_of(planned, draws))
    print(stopped.value)
    later = next(run for run in planned if run.point["scale"] == scale and run.seed == 12 and run.q == 0)
    assert str(stopped.value) == f"{later.folder}: seed 12 drew the same as seed 11"


def test_the_last_sample_drawing_differently_in_its_two_states_is_refused(tmp_path):
    planned = planned_runs(tmp_path)
    results = results_of(planned, distinct())
    results[-2] = dict(results[-2], draws={DEVICE: "6.000001e-04"})
    print(f"seed 12 at scale 2 draws {results[-3]['draws']} at q = 0 and {results[-2]['draws']} at q = 1")
    with pytest.raises(RunFailed, match="q = 0 and q = 1 drew differently with seed 12") as stopped:
        mismatch.check_draws(planned, results)
    print(stopped.value)
    assert stopped.value.folder == planned[-2].folder
