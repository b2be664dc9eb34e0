# Mismatch of the step

from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from . import corners, model
from .spice import STAGE_MEASURES, Run, RunFailed, folder_name, run_all, stage_deck

SCALES = (1.0, 1.5, 2.0, 3.0)
CONDITION = corners.condition("tt")


def area(data, scale):
    """Gate area in um2 of inverter 2's NMOS at a device-area scale."""
    return data["inverter2"]["wn"] * scale * data["l"] * scale


def runs(data, samples, seed, work, scales=SCALES, condition=CONDITION):
    """Two decks a sample, q = 0 and q = 1, with the same seed, and one repeat of the first sample."""
    centre = model.nominal(data)
    planned = []
    for scale in scales:
        point = dict(centre, scale=scale)
        for index in range(samples):
            for q in (0, 1):
                label = f"scale {scale:g} seed {seed + index}"
                folder = Path(work) / "mismatch" / folder_name(f"scale{scale:g}", f"seed{seed + index}", f"q{q}")
                deck = stage_deck(data, point, condition, q, seed=seed + index, title=f"{label} q={q}")
                planned.append(Run("mismatch", condition, point, q, folder, deck, label, STAGE_MEASURES,
                                        seed + index))

    # Repeat the first deck in its own folder to show the draw is reproducible
    first = planned[0]
    planned.append(Run("mismatch", condition, first.point, first.q, first.folder.with_name("repeat"),
                            first.deck, first.label + " repeat", STAGE_MEASURES, first.seed))
    return planned


def check_draws(planned, results):
    """Both states of a sample share one draw, a repeat agrees exactly, and every seed draws differently."""
    repeat = results[-1]
    if repeat != results[0]:
        raise RunFailed(planned[-1].folder, f"the repeat of seed {planned[0].seed} does not agree exactly "
                                                 f"with {planned[0].folder}")
    seen = {}
    for index in range(0, len(planned) - 1, 2):
        states = planned[index], planned[index + 1]
        if results[index]["draws"] != results[index + 1]["draws"]:
            raise RunFailed(states[1].folder, f"q = 0 and q = 1 drew differently with seed {states[0].seed}")
        signature = tuple(sorted(results[index]["draws"].items()))
        key = (states[0].point["scale"], signature)
        if key in seen:
            raise RunFailed(states[0].folder, f"seed {states[0].seed} drew the same as seed {seen[key]}")
        seen[key] = states[0].seed


def pelgrom(areas, relative):
    """sigma(dD)/dD = A / sqrt(W*L), and with a floor in quadrature, kept when it is significant and fits better."""
    areas = np.asarray(areas, dtype=float)
    relative = np.asarray(relative, dtype=float)

    def plain(area, coefficient):
        return coefficient / np.sqrt(area)

    def floored(area, coefficient, floor):
        return np.sqrt(coefficient ** 2 / area + floor ** 2)

    guess = float(np.mean(relative * np.sqrt(areas)))
    (coefficient,), _ = curve_fit(plain, areas, relative, p0=(guess,))
    result = {
        "form": "sigma(dD)/dD = A / sqrt(W*L)",
        "a_um": float(coefficient),
        "floor": 0.0,
        "worst_residual": float(np.max(np.abs(plain(areas, coefficient) - relative))),
    }
    if areas.size > 2:
        values, covariance = curve_fit(floored, areas, relative, p0=(guess, 0.1 * float(np.min(relative))),
                                       bounds=([0, 0], [np.inf, np.inf]))
        spread = float(np.sqrt(covariance[1, 1])) if np.isfinite(covariance[1, 1]) else np.inf
        result["with_floor"] = {
            "a_um": float(values[0]),
            "floor": float(values[1]),
            "floor_sigma": spread,
            "worst_residual": float(np.max(np.abs(floored(areas, *values) - relative))),
        }
        if values[1] > 2 * spread and result["with_floor"]["worst_residual"] < result["worst_residual"]:
            result.update(form="sigma(dD)/dD = sqrt(A^2 / (W*L) + floor^2)", a_um=float(values[0]),
                          floor=float(values[1]), worst_residual=result["with_floor"]["worst_residual"])
    return result


def characterise(data, samples, seed, work, jobs, scales=SCALES):
    """Monte Carlo of the nominal stage at tt at each area scale, and its Pelgrom fit."""
    planned = runs(data, samples, seed, work, scales)
    print(f"abode char: mismatch, {samples} samples at {len(scales)} area scales, {len(planned)} runs", flush=True)
    results = run_all(planned, jobs)
    check_draws(planned, results)

    # Spread at each scale
    table = []
    for scale in scales:
        chosen = [(run, result) for run, result in zip(planned[:-1], results[:-1]) if run.point["scale"] == scale]
        steps = {edge: [] for edge in ("rise", "fall")}
        for index in range(0, len(chosen), 2):
            (_, low), (_, high) = chosen[index], chosen[index + 1]
            for edge in steps:
                steps[edge].append(round(high[edge] - low[edge], 3))
        row = {"scale": scale, "area_um2": area(data, scale), "mean_ps": {}, "sigma_ps": {}, "relative": {},
               "steps": steps}
        for edge, values in steps.items():
            row["mean_ps"][edge] = float(np.mean(values))
            row["sigma_ps"][edge] = float(np.std(values, ddof=1))
            row["relative"][edge] = row["sigma_ps"][edge] / row["mean_ps"][edge]
        table.append(row)
        print(f"  scale {scale:g} ({row['area_um2']:.3f} um2): sigma(dD)/dD {row['relative']['rise']:.4f} rising, "
              f"{row['relative']['fall']:.4f} falling", flush=True)

    # Pelgrom fit
    fits = {edge: pelgrom([row["area_um2"] for row in table], [row["relative"][edge] for row in table])
            for edge in ("rise", "fall")}
    nominal = next(row for row in table if row["scale"] == 1.0) if 1.0 in scales else table[0]
    for edge, result in fits.items():
        print(f"  Pelgrom {edge}: A = {result['a_um']:.4f} um, floor {result['floor']:.4f}, "
              f"worst residual {result['worst_residual']:.4f}")
    return {
        "condition": {"corner": CONDITION.corner, "vdd": CONDITION.vdd, "temp": CONDITION.temp,
                      "libraries": ["mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch"]},
        "samples": samples,
        "seed": seed,
        "seeding": "each sample's decks set '.option seed=N' with N = seed + sample; q = 0 and q = 1 are two decks "
                   "with the same seed, and their printed draws were checked equal",
        "area": "gate area W*L of inverter 2's NMOS in um2; inverter 2 and the switch W and L scale together",
        "nominal": {"area_um2": nominal["area_um2"], "relative": nominal["relative"], "mean_ps": nominal["mean_ps"]},
        "pelgrom": fits,
        "scales": table,
    }


def plot(result, folder, text=None):
    """sigma(dD)/dD against device area, with the Pelgrom fit; text is a line that names its sources."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    areas = np.array([row["area_um2"] for row in result["scales"]])
    smooth = np.linspace(areas.min() * 0.8, areas.max() * 1.1, 100)
    figure, axis = pyplot.subplots(figsize=(6.5, 4.5))
    for edge, colour in (("rise", "tab:blue"), ("fall", "tab:orange")):
        fitted = result["pelgrom"][edge]
        axis.plot(areas, [row["relative"][edge] * 100 for row in result["scales"]], "o", color=colour,
                  label=f"{edge}, {result['samples']} samples")
        axis.plot(smooth, np.sqrt(fitted["a_um"] ** 2 / smooth + fitted["floor"] ** 2) * 100, "-", color=colour,
                  label=f"A = {fitted['a_um'] * 100:.3f} % um, floor {fitted['floor'] * 100:.3f} %")
    axis.set_xscale("log")
    axis.set_xlabel("inverter 2 NMOS W*L (um2)")
    axis.set_ylabel("sigma(dD) / dD (%)")
    axis.set_ylim(bottom=0)
    axis.set_title("Mismatch of the step at tt, nominal stage scaled")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    if text:
        figure.text(0.01, 0.01, text, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03 if text else 0, 1, 1))
    path = folder / "mismatch.png"
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path
