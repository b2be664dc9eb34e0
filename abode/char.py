# Delay characterisation

import json
import os
import time
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from . import corners, design, mismatch, model
from .corners import CORNERS
from .errors import InputError
from .runs import bench_of, read_steps
from .spice import INVERTER_MEASURES, STAGE_MEASURES, Run, folder_name, inverter_deck, run_all, stage_deck

# Accepted supplies around 1.2 V
SUPPLY_RANGE = (0.8, 1.6)


# Conditions

def conditions(corner_text, supply_text, temp=None):
    """The runs' corners, supplies and temperatures, with notes on fixed supplies."""
    names = [name.strip() for name in corner_text.split(",") if name.strip()]
    if not names:
        raise InputError("--corners", "no corner given")
    for name in names:
        corners.corner(name)
    supplies = []
    for text in supply_text.split(","):
        try:
            value = float(text)
        except ValueError:
            raise InputError("--vdd", f"'{text.strip()}' is not a supply in volts")
        if not SUPPLY_RANGE[0] <= value <= SUPPLY_RANGE[1]:
            raise InputError("--vdd", f"{value:g} V is outside {SUPPLY_RANGE[0]:g} to {SUPPLY_RANGE[1]:g} V")
        supplies.append(value)

    planned, notes = [], []
    for name in dict.fromkeys(names):
        corner = CORNERS[name]
        if corner.crossing:
            if supplies != [corner.vdd]:
                notes.append(f"{name} keeps {corner.vdd:g} V whatever --vdd says")
            planned.append(corners.condition(name, temp=temp))
            continue
        for vdd in dict.fromkeys(supplies):
            planned.append(corners.condition(name, vdd=vdd, temp=temp))
    return planned, notes


# Design points

def stage_points(data, units=None, resistor=(0.5, 0.75, 1.25, 1.5), switch=(0.5, 2.0, 4.0),
                 degeneration=(0.25, 0.5, 1.5, 2.0)):
    """One-at-a-time sweep around the nominal stage; factors scale the nominal value."""
    centre = model.nominal(data)
    if units is None:
        units = range(1, centre["units"] + 1)
    points = [dict(centre, units=count) for count in units]
    points += [dict(centre, resistor_l=round(centre["resistor_l"] * factor, 4)) for factor in resistor]
    points += [dict(centre, switch_w_per_unit=round(centre["switch_w_per_unit"] * factor, 4)) for factor in switch]
    points += [dict(centre, source_ln=round(centre["source_ln"] * factor, 4),
                    source_lp=round(centre["source_lp"] * factor, 4)) for factor in degeneration]
    unique = []
    for point in points:
        if point not in unique:
            unique.append(point)
    return unique


def inverter_points(data, widths=(0.5, 2.0, 3.0), lengths=(0.18, 0.26, 0.39), loads=(5.0, 20.0, 40.0)):
    """One-at-a-time sweep around the nominal inverter 2, W as a factor, L in um, load in fF."""
    centre = {"wn": data["inverter2"]["wn"], "wp": data["inverter2"]["wp"], "l": data["l"], "load": 10.0}
    points = [centre]
    points += [dict(centre, wn=round(centre["wn"] * factor, 4), wp=round(centre["wp"] * factor, 4)) for factor in widths]
    points += [dict(centre, l=length) for length in lengths]
    points += [dict(centre, load=load) for load in loads]
    return points


def describe(point, centre):
    """The variable that differs from the nominal stage, for progress lines."""
    if point.get("scale", 1.0) != 1.0:
        return f"area scale {point['scale']:g}"
    if point["source_ln"] != centre["source_ln"] or point["source_lp"] != centre["source_lp"]:
        return f"source resistors {point['source_ln']:g}/{point['source_lp']:g} um"
    for key, words in (("resistor_l", "resistor {} um"), ("switch_w_per_unit", "switch {} um a unit")):
        if point[key] != centre[key]:
            return words.format(f"{point[key]:g}")
    return f"units {point['units']}"


# Runs

def stage_runs(data, points, condition, work):
    centre = model.nominal(data)
    runs = []
    for number, point in enumerate(points):
        for q in (0, 1):
            label = describe(point, centre)
            folder = Path(work) / "stage" / folder_name(condition.corner, f"{condition.vdd:.2f}", condition.temp,
                                                        f"p{number:02d}", label, f"q{q}")
            runs.append(Run("stage", condition, point, q, folder,
                            stage_deck(data, point, condition, q, title=f"{condition.label} {label} q={q}"),
                            label, STAGE_MEASURES))
    return runs


def inverter_runs(data, points, condition, work):
    runs = []
    for number, point in enumerate(points):
        label = f"W {point['wn']:g}/{point['wp']:g} L {point['l']:g} load {point['load']:g} fF"
        folder = Path(work) / "inverter" / folder_name(condition.corner, f"{condition.vdd:.2f}", condition.temp,
                                                       f"p{number:02d}")
        runs.append(Run("inverter", condition, point, None, folder,
                        inverter_deck(data, point, condition, title=f"{condition.label} {label}"),
                        label, INVERTER_MEASURES))
    return runs


def stage_records(runs, results):
    """Pair the q = 0 and q = 1 runs of each point into one record with its steps."""
    records = {}
    for run, result in zip(runs, results):
        key = json.dumps(run.point, sort_keys=True)
        record = records.setdefault(key, {"point": run.point})
        record[f"q{run.q}"] = {name: round(value, 3) for name, value in result.items() if name != "draws"}
    for record in records.values():
        record["step"] = {edge: round(record["q1"][edge] - record["q0"][edge], 3) for edge in ("rise", "fall")}
    return list(records.values())


# Fits

def fit(function, variables, values, guess):
    """Least-squares fit; returns the coefficients and the residuals."""
    values = np.asarray(values, dtype=float)
    if values.size < len(guess):
        raise ValueError(f"{values.size} points cannot fit {len(guess)} coefficients")
    coefficients, _ = curve_fit(function, variables, values, p0=guess, maxfev=20000)
    residual = function(variables, *coefficients) - values
    return coefficients, residual


def summary(form, names, coefficients, residual, values):
    return {
        "form": form,
        "coefficients": dict(zip(names, (float(value) for value in coefficients))),
        "worst_residual_ps": float(np.max(np.abs(residual))),
        "worst_relative": float(np.max(np.abs(residual) / np.abs(values))),
    }


def fit_stage(records, data):
    """Fit the step and the q = 0 base delay of each edge."""
    variables = model.stage_variables((record["point"] for record in records), data)
    fits = {}
    for edge in ("rise", "fall"):
        steps = np.array([record["step"][edge] for record in records])
        coefficients, residual = fit(model.step_model, variables, steps, (1.0, 4.0, 0.1, 1.0, 0.4))
        fits[f"step_{edge}"] = summary(model.STEP_FORM, model.STEP_NAMES, coefficients, residual, steps)
        bases = np.array([record["q0"][f"base_{edge}"] for record in records])
        coefficients, residual = fit(model.base_model, variables, bases, (100.0, 10.0, 0.1, 30.0, 5.0))
        fits[f"base_{edge}"] = summary(model.BASE_FORM, model.BASE_NAMES, coefficients, residual, bases)
    return fits


def fit_inverter(records):
    variables = np.array([[record["point"][key] for record in records] for key in ("wn", "l", "load")], dtype=float)
    fits = {}
    for edge in ("rise", "fall"):
        delays = np.array([record["delay"][edge] for record in records])
        coefficients, residual = fit(model.inverter_model, variables, delays, (10.0, 10.0, 100.0, 1.0, 1.0))
        fits[edge] = summary(model.INVERTER_FORM, model.INVERTER_NAMES, coefficients, residual, delays)
    return fits


# Plots

def plot(stage, folder):
    """Step against unit count at each condition, and step against condition for the nominal design."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    centre = stage["design"]
    written = []

    # Step against unit count
    colours = {corner: pyplot.get_cmap("tab10")(index) for index, corner in enumerate(CORNERS)}
    supplies = sorted({condition["vdd"] for condition in stage["conditions"].values()})
    styles = dict(zip(supplies, ("--", "-", ":") if len(supplies) == 3 else ("-", "--", ":", "-.") * 3))
    figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.8), sharey=True)
    for key, condition in stage["conditions"].items():
        sweep = sorted((record for record in condition["points"]
                        if all(record["point"][name] == centre[name] for name in centre if name != "units")),
                       key=lambda record: record["point"]["units"])
        units = [record["point"]["units"] for record in sweep]
        for axis, edge in zip(axes, ("rise", "fall")):
            axis.plot(units, [record["step"][edge] for record in sweep], marker="o", markersize=4,
                      color=colours[condition["corner"]], linestyle=styles[condition["vdd"]], label=condition["label"])
    for axis, edge in zip(axes, ("rising", "falling")):
        axis.set_xlabel("units switched in")
        axis.set_title(f"{edge} edge")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("step dD (ps)")
    axes[1].legend(fontsize=7, ncol=2)
    figure.suptitle("Step against unit count")
    figure.tight_layout()
    written.append(folder / "step_units.png")
    figure.savefig(written[-1], dpi=110)
    pyplot.close(figure)

    # Step against condition
    figure, axis = pyplot.subplots(figsize=(max(6, 0.6 * len(stage["conditions"]) + 2), 4.5))
    labels, rises, falls = [], [], []
    for key, condition in stage["conditions"].items():
        record = next(record for record in condition["points"] if record["point"] == centre)
        labels.append(condition["label"])
        rises.append(record["step"]["rise"])
        falls.append(record["step"]["fall"])
    positions = np.arange(len(labels))
    axis.bar(positions - 0.2, rises, 0.4, label="rising")
    axis.bar(positions + 0.2, falls, 0.4, label="falling")
    low, high = model.WINDOW[0] * (1 + model.WINDOW_MARGIN), model.WINDOW[1] * (1 - model.WINDOW_MARGIN)
    for limit in (low, high):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axis.set_xticks(positions, labels, rotation=45, ha="right", fontsize=8)
    axis.set_ylabel("step dD (ps)")
    axis.set_title(f"Step of the nominal design ({centre['units']} units), window {low:.1f} to {high:.1f} ps")
    axis.legend(fontsize=8)
    axis.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    written.append(folder / "step_corners.png")
    figure.savefig(written[-1], dpi=110)
    pyplot.close(figure)
    return written


# Command

def command_line(arguments):
    parts = ["abode char", f"--corners {arguments.corners}", f"--vdd {arguments.vdd}"]
    if arguments.temp is not None:
        parts.append(f"--temp {arguments.temp:g}")
    if arguments.samples:
        parts.append(f"--samples {arguments.samples} --seed {arguments.seed}")
    return " ".join(parts)


def sweep(data, settings, work, jobs, points=None, shapes=None):
    """Run both sweeps at every condition and fit them."""
    points = stage_points(data) if points is None else points
    shapes = inverter_points(data) if shapes is None else shapes
    planned = []
    for condition in settings:
        planned += inverter_runs(data, shapes, condition, work)
        planned += stage_runs(data, points, condition, work)
    print(f"abode char: {len(settings)} conditions, {len(planned)} runs on {jobs} workers", flush=True)
    results = run_all(planned, jobs)

    # Fit each condition
    stage = {"design": model.nominal(data), "conditions": {}}
    inverter = {"conditions": {}}
    for condition in settings:
        chosen = [(run, result) for run, result in zip(planned, results) if run.condition == condition]
        header = {"corner": condition.corner, "label": condition.label, "process": condition.process,
                  "vdd": condition.vdd, "temp": condition.temp, "res": condition.res, "cap": condition.cap}
        stages = [(run, result) for run, result in chosen if run.kind == "stage"]
        records = stage_records([run for run, _ in stages], [result for _, result in stages])
        stage["conditions"][condition.key] = dict(header, fit=fit_stage(records, data), points=records)
        shapes = [{"point": run.point, "delay": {edge: round(result[edge], 3) for edge in ("rise", "fall")}}
                  for run, result in chosen if run.kind == "inverter"]
        if shapes:
            inverter["conditions"][condition.key] = dict(header, fit=fit_inverter(shapes), points=shapes)
    return stage, inverter, len(planned)



# Extracted cells

def read_extracted(folders, bench, what):
    """Steps of one bench at every solved corner, from signoff sim runs; stops naming the corners missing."""
    found = read_steps(folders, bench, corners.SOLVED)
    missing = [corner for corner in corners.SOLVED if corner not in found]
    if missing:
        raise InputError(folders[0], f"no {what} run at {', '.join(missing)}")
    return {corner: steps for corner, (steps, _) in found.items()}, [log for _, log in found.values()]


def write_extracted(data, arguments):
    steps, logs = read_extracted(arguments.extracted, "onecell", "onecell")
    note = (f"Generated by abode char --extracted {' '.join(arguments.extracted)}, from the onecell bench on the "
            f"extracted peak cell. Steps in ps.")
    for log in logs:
        print(f"read {log}")
    print(f"wrote {design.write_json(Path(arguments.out) / 'extracted.json', note, {'design': model.nominal(data), 'logs': logs, 'steps': steps})}")
    return 0


def write_variants(data, arguments):
    """The extracted variants' steps at every solved corner, with the sizes they were drawn with."""
    drawn = design.load(design.DEFAULT)
    points, logs = {}, []
    for name, cell in drawn["cells"].items():
        steps, read = read_extracted(arguments.variants, bench_of(name), bench_of(name))
        logs += read
        width, _ = design.switch(drawn, cell["units"])
        points[name] = {"units": cell["units"], "resistor_l": cell.get("resistor_l", drawn["resistor"]["l"]),
                        "switch_w": width, "steps": steps}
    note = (f"Generated by abode char --variants {' '.join(arguments.variants)}, from the onecell bench on every "
            f"extracted variant of design/dca.json between neighbours of its own kind. Steps in ps, lengths in um.")
    print(f"read {len(logs)} onecell logs")
    print(f"wrote {design.write_json(Path(arguments.out) / 'variants.json', note, {'design': model.nominal(data), 'variants': points})}")
    return 0


def main(arguments):
    """abode char: sweep, fit, plot and write the characterisation files."""
    started = time.time()
    data = design.load(arguments.sizing)
    if arguments.extracted:
        return write_extracted(data, arguments)
    if arguments.variants:
        return write_variants(data, arguments)
    settings, notes = conditions(arguments.corners, arguments.vdd, arguments.temp)
    if arguments.samples < 0 or 0 < arguments.samples < 3:
        raise InputError("--samples", "a Monte Carlo needs at least 3 samples")
    if arguments.jobs < 0:
        raise InputError("--jobs", "the worker count cannot be negative")
    jobs = arguments.jobs or os.cpu_count() or 1
    for note in notes:
        print(f"note: {note}")

    # Sweeps and fits
    stage, inverter, count = sweep(data, settings, arguments.work, jobs)
    spread = None
    if arguments.samples:
        spread = mismatch.characterise(data, arguments.samples, arguments.seed, arguments.work, jobs)
        count += 2 * arguments.samples * len(mismatch.SCALES) + 1

    # Report
    print("\nfits, worst residual rising / falling:")
    for key, condition in stage["conditions"].items():
        fits, shape = condition["fit"], inverter["conditions"][key]["fit"]
        print(f"  {condition['label']:<10} step {fits['step_rise']['worst_residual_ps']:.2f} / "
              f"{fits['step_fall']['worst_residual_ps']:.2f} ps, base {fits['base_rise']['worst_residual_ps']:.2f} / "
              f"{fits['base_fall']['worst_residual_ps']:.2f} ps, inverter {shape['rise']['worst_residual_ps']:.2f} / "
              f"{shape['fall']['worst_residual_ps']:.2f} ps")
    print("\nnominal design:")
    stage["judge"] = model.judge(model.step_record(stage))
    model.report(stage["judge"])

    # Outputs
    note = (f"Generated by {command_line(arguments)}. Delays in ps, lengths in um, currents in uA, "
            f"resistances in kilo-ohms at the typical rppd sheet.")
    for path in plot(stage, arguments.plots):
        print(f"wrote {path}")
    if spread is not None:
        print(f"wrote {mismatch.plot(spread, arguments.plots)}")
    out = Path(arguments.out)
    print(f"wrote {design.write_json(out / 'stage.json', note, stage)}")
    print(f"wrote {design.write_json(out / 'inverter.json', note, inverter)}")
    if spread is not None:
        print(f"wrote {design.write_json(out / 'mismatch.json', note, spread)}")
    print(f"abode char: {count} runs in {time.time() - started:.0f} s on {jobs} workers")
    return 0


def arguments_of(command):
    command.add_argument("--corners", default="tt", help="comma-separated corners: " + ", ".join(CORNERS))
    command.add_argument("--vdd", default="1.2", help="comma-separated supplies in volts")
    command.add_argument("--temp", type=float, help="temperature in C for every run, instead of the corner's own")
    command.add_argument("--sizing", default=str(design.CELL), help="the cell to characterise")
    command.add_argument("--work", default="build/char", help="folder of the run folders")
    command.add_argument("--plots", default="build/char", help="folder of the plots")
    command.add_argument("--out", default=str(design.CHAR), help="folder of the characterisation files")
    command.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: cores)")
    command.add_argument("--samples", type=int, default=0, help="Monte Carlo samples of the nominal stage at tt")
    command.add_argument("--seed", type=int, default=11, help="seed of the first sample")
    command.add_argument("--extracted", nargs="+", metavar="RUNS",
                         help="instead of sweeping, read the peak cell's steps from these signoff sim runs of onecell")
    command.add_argument("--variants", nargs="+", metavar="RUNS",
                         help="instead of sweeping, read every variant's steps from these signoff sim runs")
