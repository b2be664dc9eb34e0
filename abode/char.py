# Delay characterisation

import json
import os
import sys
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from . import corners, design, mismatch, model, size
from .corners import CORNERS
from .errors import InputError
from .files import Outputs, cannot_write, project, shown
from .runs import bench_of, read_steps
from .spice import INVERTER_MEASURES, STAGE_MEASURES, Run, folder_name, inverter_deck, run_all, stage_deck

# Accepted supplies around 1.2 V
SUPPLY_RANGE = (0.8, 1.6)


# Conditions

def conditions(corner_text, supply_text):
    """The runs' corners and supplies, each corner at its own temperature, with notes on the crossings.

    The crossings are always added, each at its own supply, because the sizing centres the step on slow_cold."""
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
    added = [name for name in corners.CROSSINGS if name not in names]
    for name in dict.fromkeys(names):
        corner = CORNERS[name]
        if corner.crossing:
            if supplies != [corner.vdd]:
                notes.append(f"{name} keeps {corner.vdd:g} V whatever --vdd says")
            planned.append(corners.condition(name))
            continue
        for vdd in dict.fromkeys(supplies):
            planned.append(corners.condition(name, vdd=vdd))
    planned += [corners.condition(name) for name in added]
    if added:
        notes.append(f"added the crossing corners {', '.join(added)}, each at its own supply and temperature")
    return planned, notes


def check_plan(planned):
    """Stop before any run when the plan lacks a condition that abode size reads."""
    keys = {condition.key for condition in planned}
    missing = [(name, key) for name, key in size.SOLVED.items() if key not in keys]
    if not missing:
        return
    named = {condition.corner for condition in planned}
    option = "--corners" if any(name not in named for name, _ in missing) else "--vdd"
    raise InputError(option, f"abode size reads the characterisation at {', '.join(key for _, key in missing)}, "
                             f"which these corners and supplies leave out; nothing was run or written")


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

def caption(runs, source):
    """The line under a plot that names the run folder and the file it was drawn from."""
    return f"runs: {shown(runs)}    characterisation: {shown(source)}"


def condition_label(condition):
    return f"{condition['corner']} {condition['vdd']:g} V {condition['temp']:g} C"


def pyplot_module():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def step_units_figure(stage, text):
    """Step against unit count at each condition, both edges, with one key below the panels."""
    pyplot = pyplot_module()
    centre = stage["design"]
    conditions = list(stage["conditions"].values())
    colours = {corner: pyplot.get_cmap("tab10")(index) for index, corner in enumerate(CORNERS)}
    supplies = sorted({condition["vdd"] for condition in conditions})
    styles = dict(zip(supplies, ("--", "-", ":") if len(supplies) == 3 else ("-", "--", ":", "-.") * 3))
    columns = 5
    rows = -(-len(conditions) // columns)
    figure = pyplot.figure(figsize=(11, 4.4 + 0.2 * rows))
    grid = figure.add_gridspec(2, 2, height_ratios=(4.0, 0.35 + 0.2 * rows))
    rising = figure.add_subplot(grid[0, 0])
    axes = (rising, figure.add_subplot(grid[0, 1], sharey=rising))
    key = figure.add_subplot(grid[1, :])
    key.axis("off")

    for condition in conditions:
        sweep = sorted((record for record in condition["points"]
                        if all(record["point"][name] == centre[name] for name in centre if name != "units")),
                       key=lambda record: record["point"]["units"])
        units = [record["point"]["units"] for record in sweep]
        for axis, edge in zip(axes, ("rise", "fall")):
            axis.plot(units, [record["step"][edge] for record in sweep], marker="o", markersize=4,
                      color=colours[condition["corner"]], linestyle=styles[condition["vdd"]],
                      label=condition_label(condition))
    for axis, edge in zip(axes, ("rising", "falling")):
        axis.set_xlabel("units switched in")
        axis.set_title(f"{edge} edge")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("step dD (ps)")
    handles, labels = axes[0].get_legend_handles_labels()
    key.legend(handles, labels, loc="center", ncol=columns, fontsize=7, frameon=False)
    figure.suptitle("Step against unit count")
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def step_corners_figure(stage, text):
    """Step of the nominal design at each condition, against the window and the judge's limits."""
    pyplot = pyplot_module()
    centre = stage["design"]
    conditions = list(stage["conditions"].values())
    figure, axis = pyplot.subplots(figsize=(max(7, 0.45 * len(conditions) + 3), 5.2))
    labels, rises, falls = [], [], []
    for condition in conditions:
        record = next(record for record in condition["points"] if record["point"] == centre)
        labels.append(condition_label(condition))
        rises.append(record["step"]["rise"])
        falls.append(record["step"]["fall"])
    positions = np.arange(len(labels))
    axis.bar(positions - 0.2, rises, 0.4, label="rising")
    axis.bar(positions + 0.2, falls, 0.4, label="falling")

    # Window and the judge's limits, kept clear of the frame and named in the key beside the axes
    low, high = model.STEP_WINDOW_PS
    judged = model.judged_window()
    axis.set_ylim(0, max(high, *rises, *falls) * 1.12)
    axis.set_xlim(-0.7, len(labels) - 0.3)
    for limit in (low, high):
        axis.axhline(limit, color="black", linewidth=1,
                     label=f"window {low:g} to {high:g} ps" if limit == low else None)
    for limit in judged:
        axis.axhline(limit, color="grey", linestyle=":", linewidth=1,
                     label=(f"judged {judged[0]:.1f} to {judged[1]:.1f} ps ({model.WINDOW_MARGIN * 100:g} % inside)"
                            if limit == judged[0] else None))
    axis.set_xticks(positions, labels, rotation=45, ha="right", fontsize=8)
    axis.set_ylabel("step dD (ps)")
    axis.set_title(f"Step of the nominal design ({centre['units']} units)")
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    axis.grid(True, axis="y", alpha=0.3)
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def plot(stage, outputs, folder, text):
    """Both plots of the stage, rendered into outputs; returns their targets."""
    pyplot = pyplot_module()
    written = []
    for name, draw in (("step_units.png", step_units_figure), ("step_corners.png", step_corners_figure)):
        figure = draw(stage, text)
        target = Path(folder) / name
        figure.savefig(outputs.path(target), dpi=110)
        pyplot.close(figure)
        written.append(target)
    return written


# Command

def command_line(arguments, samples=True):
    """The command as a note names it; the sweeps' files leave out the samples, which only the Monte Carlo reads."""
    parts = ["abode char", f"--corners {arguments.corners}", f"--vdd {arguments.vdd}"]
    if arguments.samples and samples:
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


# Checks before writing

@contextmanager
def refused(target):
    """Name target, not its scratch copy, in a reader's stop, and say that nothing was written."""
    try:
        yield
    except InputError as error:
        where = f"{error.path}:{error.line}" if error.line is not None else f"{error.path}"
        raise InputError(shown(target), f"{str(error)[len(where) + 2:]}; nothing was written", error.line)


def staged(outputs, target):
    return outputs.staged[Path(target).absolute()]


def check_writable(*folders):
    """Stop before the runs when an output folder cannot be made or written."""
    for folder in folders:
        folder = Path(folder).absolute()
        existing = next(path for path in (folder, *folder.parents) if path.exists())
        if not existing.is_dir():
            raise cannot_write(folder, f"{shown(existing)} is a file, not a folder")
        if not os.access(existing, os.W_OK | os.X_OK):
            raise cannot_write(folder, f"{shown(existing)} is not writable")


def check_characterisation(outputs, data, targets):
    """Read the staged files back as abode size does; stops naming the file at fault."""
    read = {}
    for kind, target in targets.items():
        with refused(target):
            read[kind] = design.read_characterisation(staged(outputs, target), kind)
    with refused(targets["stage"]):
        solver = size.Model(data, read["stage"], targets["stage"])
    for corner, key in size.SOLVED.items():
        for edge in size.EDGES:
            value = solver.step(corner, edge, solver.centre["units"], solver.centre["resistor_l"])
            if not np.isfinite(value) or value <= 0:
                raise InputError(shown(targets["stage"]), f"the fitted {edge} step of the nominal design at {key} is "
                                 f"{value:g} ps, which abode size cannot solve with; nothing was written")


# Extracted cells

# make targets of each kind of onecell run, at the sign-off corners and at the crossings
MAKES = {"onecell": ("make onecell", "make crossings"), "variants": ("make variants", "make variants_cold")}


def read_extracted(folders, benches, kind):
    """Steps of each bench at every solved corner, from signoff sim run folders; stops naming the missing runs
    and the make target that writes them."""
    for folder in folders:
        if not (Path(folder) / "spec").is_dir():
            raise InputError(shown(folder), "not a signoff sim run folder (it has no spec/); nothing was written")
    steps, logs, missing = {}, [], {}
    for bench in benches:
        found = read_steps(folders, bench, corners.SOLVED)
        for corner in corners.SOLVED:
            if corner not in found:
                held, named = missing.setdefault(MAKES[kind][corners.CORNERS[corner].crossing], ({}, {}))
                held[corner] = named[bench] = True
        steps[bench] = {corner: edges for corner, (edges, _) in found.items()}
        logs += [log for _, log in found.values()]
    if missing:
        parts = []
        for target, (held, named) in missing.items():
            held, named = list(held), list(named)
            others = f" (nor of {len(named) - 1} more variants)" if len(named) > 1 else ""
            where = held[0] if len(held) == 1 else f"{', '.join(held[:-1])} or {held[-1]}"
            parts.append(f"no {named[0]} run at {where}{others}, which {target} writes")
        raise InputError(", ".join(shown(folder) for folder in folders), "; ".join(parts) + "; nothing was written")
    return steps, logs


def write_extracted(data, arguments):
    found, logs = read_extracted(arguments.extracted, ["onecell"], "onecell")
    note = (f"Generated by abode char --extracted {' '.join(arguments.extracted)}, from the onecell bench on the "
            f"extracted peak cell. Steps in ps.")
    target = Path(arguments.out) / "extracted.json"
    centre = model.nominal(data)
    with Outputs() as outputs:
        outputs.json(target, note, {"design": centre, "logs": logs, "steps": found["onecell"]})
        with refused(target):
            size.read_extracted(staged(outputs, target), centre)
        placed, _ = outputs.place()
    for log in logs:
        print(f"read {shown(log)}")
    print(f"wrote {shown(placed[0])}")
    return 0


def write_variants(data, arguments):
    """The extracted variants' steps at every solved corner, with the sizes they were drawn with."""
    drawn = design.load(design.DEFAULT)
    benches = {name: bench_of(name) for name in drawn["cells"]}
    found, logs = read_extracted(arguments.variants, list(benches.values()), "variants")
    points = {}
    for name, cell in drawn["cells"].items():
        width, _ = design.switch(drawn, cell["units"])
        points[name] = {"units": cell["units"], "resistor_l": cell.get("resistor_l", drawn["resistor"]["l"]),
                        "switch_w": width, "steps": found[benches[name]]}
    note = (f"Generated by abode char --variants {' '.join(arguments.variants)}, from the onecell bench on every "
            f"extracted variant of design/dca.json between neighbours of its own kind. Steps in ps, lengths in um.")
    target = Path(arguments.out) / "variants.json"
    centre = model.nominal(data)
    with Outputs() as outputs:
        outputs.json(target, note, {"design": centre, "variants": points})
        with refused(target):
            size.read_variants(staged(outputs, target), centre)
        placed, _ = outputs.place()
    print(f"read {len(logs)} onecell logs")
    print(f"wrote {shown(placed[0])}")
    return 0


def main(arguments):
    """abode char: sweep, fit, plot and write the characterisation files."""
    started = time.time()
    data = design.load(arguments.sizing)
    if arguments.extracted and arguments.variants:
        raise InputError("--variants", "give --extracted or --variants, not both")
    if arguments.extracted:
        return write_extracted(data, arguments)
    if arguments.variants:
        return write_variants(data, arguments)
    settings, notes = conditions(arguments.corners, arguments.vdd)
    check_plan(settings)
    if arguments.samples < 0 or 0 < arguments.samples < 3:
        raise InputError("--samples", "a Monte Carlo needs at least 3 samples")
    if arguments.jobs < 0:
        raise InputError("--jobs", "the worker count cannot be negative")
    check_writable(arguments.out, arguments.plots, arguments.work)
    jobs = arguments.jobs or os.cpu_count() or 1
    for note in notes:
        print(f"note: {note}")

    # Sweeps and fits
    stage, inverter, count = sweep(data, settings, arguments.work, jobs)
    spread = None
    if arguments.samples:
        spread = mismatch.characterise(data, arguments.samples, arguments.seed, arguments.work, jobs)
        count += 2 * arguments.samples * len(mismatch.SCALES) + 1

    # Outputs, read back as abode size reads them before anything is reported or put in place
    stage["judge"] = model.judge(model.step_record(stage))
    units = "Delays in ps, lengths in um, currents in uA, resistances in kilo-ohms at the typical rppd sheet."
    out, plots = Path(arguments.out), Path(arguments.plots)
    targets = {"stage": out / "stage.json", "inverter": out / "inverter.json"}
    bodies = {"stage": stage, "inverter": inverter}
    if spread is not None:
        targets["mismatch"], bodies["mismatch"] = out / "mismatch.json", spread
    with Outputs() as outputs:
        for kind, target in targets.items():
            outputs.json(target, f"Generated by {command_line(arguments, kind == 'mismatch')}. {units}", bodies[kind])
        check_characterisation(outputs, data, targets)

        # Report
        print("\nfits, worst residual rising / falling:")
        for key, condition in stage["conditions"].items():
            fits, shape = condition["fit"], inverter["conditions"][key]["fit"]
            print(f"  {condition_label(condition):<22} step {fits['step_rise']['worst_residual_ps']:.2f} / "
                  f"{fits['step_fall']['worst_residual_ps']:.2f} ps, base {fits['base_rise']['worst_residual_ps']:.2f}"
                  f" / {fits['base_fall']['worst_residual_ps']:.2f} ps, inverter "
                  f"{shape['rise']['worst_residual_ps']:.2f} / {shape['fall']['worst_residual_ps']:.2f} ps")
        print("\nnominal design:")
        model.report(stage["judge"])

        # Plots, then every output put in place together
        plot(stage, outputs, plots, caption(Path(arguments.work) / "stage", targets["stage"]))
        if spread is not None:
            mismatch.plot(spread, outputs.path(plots / "mismatch.png").parent,
                          caption(Path(arguments.work) / "mismatch", targets["mismatch"]))
        placed, _ = outputs.place()
    for path in placed:
        print(f"wrote {shown(path)}")
    print(f"abode char: {count} runs in {time.time() - started:.0f} s on {jobs} workers")

    # A failed verdict is written with the rest, so that the plots show it, and then fails the command
    failed = model.failures(stage["judge"])
    if failed:
        print(f"abode: {shown(targets['stage'])}: the nominal design fails {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def arguments_of(command):
    command.add_argument("--corners", default="tt,ss,ff,sf,fs",
                         help="comma-separated corners, of " + ", ".join(CORNERS) + "; the crossings are always "
                              "added, each at its own supply (default: %(default)s)")
    command.add_argument("--vdd", default="1.08,1.2,1.32",
                         help="comma-separated supplies in volts for the corners that are not crossings "
                              "(default: %(default)s)")
    command.add_argument("--sizing", default=str(design.CELL),
                         help=f"the cell to characterise (default: {shown(design.CELL)} in the project)")
    command.add_argument("--work", default=str(project("build/char")),
                         help="folder of the run folders (default: build/char in the project)")
    command.add_argument("--plots", default=str(project("build/char")),
                         help="folder of the plots (default: build/char in the project)")
    command.add_argument("--out", default=str(design.CHAR),
                         help=f"folder of the characterisation files (default: {shown(design.CHAR)} in the project)")
    command.add_argument("--jobs", type=int, default=0,
                         help="parallel ngspice runs (default: 0, one for each core)")
    command.add_argument("--samples", type=int, default=0,
                         help="Monte Carlo samples of the nominal stage at tt (default: 0, no Monte Carlo)")
    command.add_argument("--seed", type=int, default=11, help="seed of the first sample (default: %(default)s)")
    command.add_argument("--extracted", nargs="+", metavar="RUNS",
                         help="instead of sweeping, read the peak cell's steps at tt, ss, ff and slow_cold from "
                              "these signoff sim run folders of onecell, which make onecell and make crossings "
                              "write (default: none, so abode char sweeps)")
    command.add_argument("--variants", nargs="+", metavar="RUNS",
                         help="instead of sweeping, read every variant's steps at tt, ss, ff and slow_cold from "
                              "these signoff sim run folders, which make variants and make variants_cold write "
                              "(default: none, so abode char sweeps)")
