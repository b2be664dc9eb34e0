# Delay characterisation

import copy
import json
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from . import design, kit
from .errors import InputError, line_of, read_json
from .schematic import template

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "design" / "char"

# rppd sheet at typ, kilo-ohms
SHEET = 0.26

# Accepted supplies around 1.2 V
SUPPLY_RANGE = (0.8, 1.6)

# Judge limits
RATIO_LIMIT = 1.92
WINDOW = (70.0, 140.0)
WINDOW_MARGIN = 0.02
CURRENT_LIMIT = 11.0
BOW_LIMIT = 0.03


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    res: str
    cap: str
    vdd: float = None


CORNERS = {
    "tt": Corner("tt", 27, "typ", "typ"),
    "ss": Corner("ss", 125, "wcs", "wcs"),
    "ff": Corner("ff", -40, "bcs", "bcs"),
    "sf": Corner("sf", 27, "typ", "typ"),
    "fs": Corner("fs", 27, "typ", "typ"),
    "sc": Corner("ss", -40, "wcs", "wcs", vdd=1.08),
    "fh": Corner("ff", 125, "bcs", "bcs", vdd=1.08),
}


@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    temp: float
    res: str
    cap: str
    vdd: float

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V"

    @property
    def key(self):
        return f"{self.corner} {self.vdd:.2f} V {self.temp:g} C"


class RunFailed(Exception):
    """An ngspice run that ended without every measure."""

    def __init__(self, folder, message):
        super().__init__(f"{folder}: {message}")
        self.folder = folder


# Conditions

def conditions(corner_text, supply_text, temp=None):
    """The runs' corners, supplies and temperatures, with notes on fixed supplies."""
    names = [name.strip() for name in corner_text.split(",") if name.strip()]
    if not names:
        raise InputError("--corners", "no corner given")
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise InputError("--corners", f"unknown corner '{unknown[0]}'; known corners are {', '.join(CORNERS)}")
    supplies = []
    for text in supply_text.split(","):
        try:
            value = float(text)
        except ValueError:
            raise InputError("--vdd", f"'{text.strip()}' is not a supply in volts")
        if not SUPPLY_RANGE[0] <= value <= SUPPLY_RANGE[1]:
            raise InputError("--vdd", f"{value:g} V is outside {SUPPLY_RANGE[0]:g} to {SUPPLY_RANGE[1]:g} V")
        supplies.append(value)

    runs, notes = [], []
    for name in dict.fromkeys(names):
        corner = CORNERS[name]
        chosen = corner.temp if temp is None else temp
        if corner.vdd is not None:
            if supplies != [corner.vdd]:
                notes.append(f"{name} keeps {corner.vdd:g} V whatever --vdd says")
            runs.append(Condition(name, corner.process, chosen, corner.res, corner.cap, corner.vdd))
            continue
        for vdd in dict.fromkeys(supplies):
            runs.append(Condition(name, corner.process, chosen, corner.res, corner.cap, vdd))
    return runs, notes


# Design points

def nominal(data):
    """The stage design variables of the peak cell."""
    units = max(cell["units"] for cell in data["cells"].values())
    return {
        "units": units,
        "resistor_l": float(data["resistor"]["l"]),
        "switch_w_per_unit": float(data["switch"]["w_per_unit"]),
        "source_ln": float(data["degeneration"]["ln"]),
        "source_lp": float(data["degeneration"]["lp"]),
        "scale": 1.0,
    }


def stage_points(data, units=None, resistor=(0.5, 0.75, 1.25, 1.5), switch=(0.5, 2.0, 4.0),
                 degeneration=(0.25, 0.5, 1.5, 2.0)):
    """One-at-a-time sweep around the nominal stage; factors scale the nominal value."""
    centre = nominal(data)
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


# Decks

def stage_deck(data, point, condition, q, seed=None, title=""):
    """The stage deck of one point; a seed selects the mismatch libraries."""
    scale = point.get("scale", 1.0)
    resized = copy.deepcopy(data)
    resized["switch"]["w_per_unit"] = point["switch_w_per_unit"]
    width, fingers = design.switch(resized, point["units"])
    context = {
        "title": title,
        "corner": condition,
        "temp": condition.temp,
        "vdd": condition.vdd,
        "q": q,
        "mismatch": seed is not None,
        "seed": seed,
        "l": data["l"],
        "inverter1": data["inverter1"],
        "inverter2": dict(data["inverter2"], wn=data["inverter2"]["wn"] * scale,
                          wp=data["inverter2"]["wp"] * scale, l=data["l"] * scale),
        "degeneration": dict(data["degeneration"], ln=point["source_ln"], lp=point["source_lp"]),
        "resistor": dict(data["resistor"], l=point["resistor_l"], segments=int(data["resistor"].get("segments", 1))),
        "unit": data["unit"],
        "units": point["units"],
        "switch": {"w": width * scale, "l": data["l"] * scale, "fingers": fingers},
        "flop": data["flop"],
    }
    return template("char_stage.sp.j2").render(context)


def inverter_deck(data, point, condition, title=""):
    """The deck of one inverter point, driven by an inverter of the nominal inverter 2's size."""
    context = {
        "title": title,
        "corner": condition,
        "temp": condition.temp,
        "vdd": condition.vdd,
        "l": data["l"],
        "buffer": data["inverter1"],
        "driver": {"wn": data["inverter2"]["wn"], "wp": data["inverter2"]["wp"],
                   "fingers": data["inverter2"]["fingers_n"]},
        "point": point,
    }
    return template("char_inverter.sp.j2").render(context)


# Runs

@dataclass
class Run:
    kind: str
    condition: Condition
    point: dict
    q: int
    folder: Path
    deck: str
    label: str
    measures: tuple
    seed: int = None


MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
DRAW = re.compile(r"^(@\S+)\s*=\s*(\S+)")
STAGE_MEASURES = ("rise", "fall", "base_rise", "base_fall", "slow_rise", "slow_fall", "current")
INVERTER_MEASURES = ("rise", "fall")


def simulate(run):
    """Run one deck in its own folder with one ngspice thread, and read its measures."""
    folder = Path(run.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(run.deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise RunFailed(folder, f"ngspice exited with {done.returncode}")

    # Read measures and draws
    values, draws = {}, {}
    for line in text.splitlines():
        found = MEASURE.match(line.strip())
        if found and found[1] in run.measures:
            values[found[1]] = float(found[2])
        found = DRAW.match(line.strip())
        if found:
            draws[found[1]] = found[2]
    missing = [name for name in run.measures if name not in values]
    if missing:
        raise RunFailed(folder, f"measure {missing[0]} failed (see run.log)")
    result = {name: values[name] * 1e12 for name in run.measures if name != "current"}
    if "current" in run.measures:
        result["current"] = -values["current"] * 1e6
    if run.seed is not None:
        if not draws:
            raise RunFailed(folder, "the mismatch draw was not printed")
        result["draws"] = draws
    return result


def run_all(runs, jobs):
    """Run the decks side by side, printing each as it finishes; the first failure stops the rest."""
    results = [None] * len(runs)
    finished = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(simulate, run): index for index, run in enumerate(runs)}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                index = pending.pop(future)
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise error
                results[index] = future.result()
                finished += 1
                run = runs[index]
                state = f" q={run.q}" if run.q is not None else ""
                print(f"[{finished}/{len(runs)}] {run.kind} {run.condition.label} {run.label}{state}: "
                      f"{results[index]['rise']:.1f} ps", flush=True)
    return results


def folder_name(*parts):
    return "_".join(re.sub(r"[^A-Za-z0-9.]+", "-", str(part)) for part in parts)


def stage_runs(data, points, condition, work):
    centre = nominal(data)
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


# Models

def resistance(length, width=0.5):
    """rppd resistance in kilo-ohms at the typical sheet, body only."""
    return SHEET * np.asarray(length, dtype=float) / width


def drain_area(width, fingers, first=0.34, pitch=0.38, narrowest=0.15):
    """Drain area in um2 of a switch whose drain is the bank plate, as the kit's MOS subcircuit sets it."""
    finger = max(width / fingers, narrowest)
    if fingers % 2:
        return finger * (first + (fingers - 1) / 2 * pitch)
    return finger * pitch / 2 * fingers


def stage_variables(points, data):
    """Units, R_series and the mean R_source in kilo-ohms, switch W in um and drain area in um2 of each point."""
    rows = []
    for point in points:
        resized = copy.deepcopy(data)
        resized["switch"]["w_per_unit"] = point["switch_w_per_unit"]
        width, fingers = design.switch(resized, point["units"])
        rows.append([point["units"], resistance(point["resistor_l"], data["resistor"]["w"]),
                     resistance((point["source_ln"] + point["source_lp"]) / 2, data["degeneration"]["w"]), width,
                     drain_area(width, fingers)])
    return np.array(rows, dtype=float).T


# With q = 0 the bank still loads s through the switch's drain, by its junction area and its overlap width, so
# that load divides the step. The square root of the source resistance is empirical.
def step_model(variables, k, r0, degeneration, area, width):
    units, series, source, switch, drain = variables
    load = units / (units + area * drain + width * switch)
    return k * units * (r0 + series) * (1 + degeneration * np.sqrt(source)) * load


def base_model(variables, a, b, c, d, e):
    units, series, source, switch, drain = variables
    return a + b * series + c * series ** 2 + d * source + e * switch


STEP_FORM = ("k * units * (r0 + R_series) * (1 + degeneration * sqrt(R_source))"
             " * units / (units + area * AD + width * W)")
BASE_FORM = "a + b * R_series + c * R_series^2 + d * R_source + e * W"
STEP_NAMES = ("k", "r0", "degeneration", "area", "width")
BASE_NAMES = ("a", "b", "c", "d", "e")


def fit(model, variables, values, guess):
    """Least-squares fit; returns the coefficients and the residuals."""
    values = np.asarray(values, dtype=float)
    if values.size < len(guess):
        raise ValueError(f"{values.size} points cannot fit {len(guess)} coefficients")
    coefficients, _ = curve_fit(model, variables, values, p0=guess, maxfev=20000)
    residual = model(variables, *coefficients) - values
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
    variables = stage_variables((record["point"] for record in records), data)
    fits = {}
    for edge in ("rise", "fall"):
        steps = np.array([record["step"][edge] for record in records])
        coefficients, residual = fit(step_model, variables, steps, (1.0, 4.0, 0.1, 1.0, 0.4))
        fits[f"step_{edge}"] = summary(STEP_FORM, STEP_NAMES, coefficients, residual, steps)
        bases = np.array([record["q0"][f"base_{edge}"] for record in records])
        coefficients, residual = fit(base_model, variables, bases, (100.0, 10.0, 0.1, 30.0, 5.0))
        fits[f"base_{edge}"] = summary(BASE_FORM, BASE_NAMES, coefficients, residual, bases)
    return fits


def predict(fitted, point, data, name="step_rise"):
    """The fitted step or base delay of one design point."""
    model, names = (step_model, STEP_NAMES) if name.startswith("step") else (base_model, BASE_NAMES)
    coefficients = fitted[name]["coefficients"]
    return float(model(stage_variables([point], data), *(coefficients[key] for key in names))[0])


def inverter_model(variables, a, b, c, d, e):
    width, length, load = variables
    return a + b * length * load / width + c * length + d * width * length + e * length ** 2


INVERTER_FORM = "a + b * L * C / W + c * L + d * W * L + e * L^2 (W of the NMOS and L in um, C in fF)"
INVERTER_NAMES = ("a", "b", "c", "d", "e")


def fit_inverter(records):
    variables = np.array([[record["point"][key] for record in records] for key in ("wn", "l", "load")], dtype=float)
    fits = {}
    for edge in ("rise", "fall"):
        delays = np.array([record["delay"][edge] for record in records])
        coefficients, residual = fit(inverter_model, variables, delays, (10.0, 10.0, 100.0, 1.0, 1.0))
        fits[edge] = summary(INVERTER_FORM, INVERTER_NAMES, coefficients, residual, delays)
    return fits


def bow(records, centre):
    """Largest departure of the unit sweep from a straight line through zero and the peak, a fraction of the peak."""
    sweep = {record["point"]["units"]: record["step"] for record in records
             if all(record["point"][name] == centre[name] for name in centre if name != "units")}
    peak = sweep[centre["units"]]
    return max(abs(steps[edge] / peak[edge] - units / centre["units"])
               for units, steps in sweep.items() for edge in ("rise", "fall"))


# Characterisation files

def write_json(path, note, body):
    """Write a generated file whole, so an interrupted write leaves the old one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".partial")
    partial.write_text(json.dumps({"note": note, **body}, indent=1) + "\n")
    os.replace(partial, path)
    return path


REQUIRED = {
    "stage": ("design", "conditions"),
    "inverter": ("conditions",),
    "mismatch": ("condition", "samples", "seed", "nominal", "pelgrom", "scales"),
}
CONDITION_KEYS = ("corner", "label", "vdd", "temp", "points", "fit")
FITS = {
    "stage": ("step_rise", "step_fall", "base_rise", "base_fall"),
    "inverter": ("rise", "fall"),
}


def read(path, kind):
    """Read a characterisation file back; stops on a missing, garbled or incomplete one."""
    path = Path(path)
    data, text = read_json(path, "characterisation file")
    if not data:
        raise InputError(path, "the characterisation file must hold one JSON object", 1)
    if next(iter(data)) != "note":
        raise InputError(path, "the first key must be 'note'", 1)
    for key in REQUIRED[kind]:
        if key not in data:
            raise InputError(path, f"missing '{key}' in a {kind} characterisation")
    if kind == "mismatch":
        pelgrom = data["pelgrom"]
        for edge in ("rise", "fall"):
            if not isinstance(pelgrom, dict) or not isinstance(pelgrom.get(edge), dict) or "a_um" not in pelgrom[edge]:
                raise InputError(path, f"no Pelgrom fit of the {edge} step", line_of(text, "pelgrom"))
        return data

    # Conditions and their fits
    if not isinstance(data["conditions"], dict) or not data["conditions"]:
        raise InputError(path, "no condition", line_of(text, "conditions"))
    for name, condition in data["conditions"].items():
        line = line_of(text, name)
        if not isinstance(condition, dict):
            raise InputError(path, f"condition '{name}' must be an object", line)
        for key in CONDITION_KEYS:
            if key not in condition:
                raise InputError(path, f"condition '{name}' is missing '{key}'", line)
        for key in FITS[kind]:
            fitted = condition["fit"].get(key) if isinstance(condition["fit"], dict) else None
            if not isinstance(fitted, dict) or not isinstance(fitted.get("coefficients"), dict):
                raise InputError(path, f"condition '{name}' has no fit '{key}'", line)
    return data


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
    low, high = WINDOW[0] * (1 + WINDOW_MARGIN), WINDOW[1] * (1 - WINDOW_MARGIN)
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


# Judge

def judge(record):
    """Check a step record against the window, the spread ratio, the current and the bow."""
    steps = [(corner, edge, float(value)) for corner, edges in record["steps"].items()
             for edge, value in edges.items()]
    if not steps:
        raise ValueError("the record holds no step")
    slowest = max(steps, key=lambda item: item[2])
    fastest = min(steps, key=lambda item: item[2])
    low, high = WINDOW[0] * (1 + WINDOW_MARGIN), WINDOW[1] * (1 - WINDOW_MARGIN)
    outside = [item for item in steps if not low - 1e-9 <= item[2] <= high + 1e-9]
    difference = {corner: float(edges["fall"]) - float(edges["rise"]) for corner, edges in record["steps"].items()
                  if "rise" in edges and "fall" in edges}
    current = record.get("current_ua")
    if current is not None:
        current = float(np.mean(current)) if isinstance(current, (list, tuple)) else float(current)
    bowed = None if record.get("bow") is None else float(record["bow"])
    ratio = slowest[2] / fastest[2]
    verdict = {
        "slowest": {"corner": slowest[0], "edge": slowest[1], "step_ps": slowest[2]},
        "fastest": {"corner": fastest[0], "edge": fastest[1], "step_ps": fastest[2]},
        "ratio": ratio,
        "ratio_ok": ratio <= RATIO_LIMIT + 1e-12,
        "window_ps": (low, high),
        "outside": [{"corner": corner, "edge": edge, "step_ps": value} for corner, edge, value in outside],
        "window_ok": not outside,
        "rise_fall_ps": difference,
        "current_ua": current,
        "current_ok": current is not None and current <= CURRENT_LIMIT + 1e-12,
        "bow": bowed,
        "bow_ok": bowed is not None and bowed <= BOW_LIMIT + 1e-12,
    }
    verdict["passed"] = all(verdict[name] for name in ("ratio_ok", "window_ok", "current_ok", "bow_ok"))
    return verdict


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
    runs = []
    for condition in settings:
        runs += inverter_runs(data, shapes, condition, work)
        runs += stage_runs(data, points, condition, work)
    print(f"abode char: {len(settings)} conditions, {len(runs)} runs on {jobs} workers", flush=True)
    results = run_all(runs, jobs)

    # Fit each condition
    stage = {"design": nominal(data), "conditions": {}}
    inverter = {"conditions": {}}
    for condition in settings:
        chosen = [(run, result) for run, result in zip(runs, results) if run.condition == condition]
        header = {"corner": condition.corner, "label": condition.label, "process": condition.process,
                  "vdd": condition.vdd, "temp": condition.temp, "res": condition.res, "cap": condition.cap}
        stages = [(run, result) for run, result in chosen if run.kind == "stage"]
        records = stage_records([run for run, _ in stages], [result for _, result in stages])
        stage["conditions"][condition.key] = dict(header, fit=fit_stage(records, data), points=records)
        shapes = [{"point": run.point, "delay": {edge: round(result[edge], 3) for edge in ("rise", "fall")}}
                  for run, result in chosen if run.kind == "inverter"]
        if shapes:
            inverter["conditions"][condition.key] = dict(header, fit=fit_inverter(shapes), points=shapes)
    return stage, inverter, len(runs)


def step_record(stage):
    """The judge's record of the nominal design: steps at each condition, current at tt nearest 1.2 V, worst bow."""
    centre = stage["design"]
    steps, currents, bows = {}, [], []
    for condition in stage["conditions"].values():
        record = next((record for record in condition["points"] if record["point"] == centre), None)
        if record is None:
            raise ValueError(f"{condition['label']} has no run of the nominal design")
        steps[condition["label"]] = dict(record["step"])
        if condition["corner"] == "tt":
            currents.append((abs(condition["vdd"] - 1.2), [record["q0"]["current"], record["q1"]["current"]]))
        if all(any(other["point"] == dict(centre, units=units) for other in condition["points"])
               for units in range(1, centre["units"] + 1)):
            bows.append(bow(condition["points"], centre))
    current = min(currents, key=lambda item: item[0])[1] if currents else None
    return {"steps": steps, "current_ua": current, "bow": max(bows) if bows else None}


def report(verdict):
    """Print the judge's verdict."""
    low, high = verdict["window_ps"]
    print(f"  slowest {verdict['slowest']['corner']} {verdict['slowest']['edge']} {verdict['slowest']['step_ps']:.1f} ps, "
          f"fastest {verdict['fastest']['corner']} {verdict['fastest']['edge']} {verdict['fastest']['step_ps']:.1f} ps, "
          f"ratio {verdict['ratio']:.3f} against {RATIO_LIMIT}: {'pass' if verdict['ratio_ok'] else 'FAIL'}")
    outside = ", ".join(f"{item['corner']} {item['edge']} {item['step_ps']:.1f}" for item in verdict["outside"])
    print(f"  window {low:.1f} to {high:.1f} ps: {'pass' if verdict['window_ok'] else 'FAIL (' + outside + ')'}")
    print("  fall minus rise: " + ", ".join(f"{corner} {value:+.1f} ps"
                                             for corner, value in verdict["rise_fall_ps"].items()))
    if verdict["current_ua"] is None:
        print("  mean current: not measured at tt: FAIL")
    else:
        print(f"  mean current {verdict['current_ua']:.2f} uA against {CURRENT_LIMIT:g} uA (the flop as its clock inverters only): "
              f"{'pass' if verdict['current_ok'] else 'FAIL'}")
    if verdict["bow"] is None:
        print("  bow: no complete unit sweep: FAIL")
    else:
        print(f"  bow {verdict['bow']:.4f} of the peak against {BOW_LIMIT}: {'pass' if verdict['bow_ok'] else 'FAIL'}")


# Extracted peak cell

# signoff's corner names and the solved corners they stand for
ONECELL_CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "slow_cold": "sc"}


def read_bench(folders, bench):
    """Steps and logs of one bench at each solved corner, from the first run folder that holds the corner."""
    from .profile import steps_of

    steps, logs = {}, []
    for folder in folders:
        base = Path(folder) / "spec" / bench
        if not base.is_dir():
            raise InputError(folder, f"no {bench} runs under spec/{bench}")
        for run in sorted(base.iterdir()):
            corner = ONECELL_CORNERS.get(run.name)
            if corner is not None and corner not in steps:
                steps[corner] = steps_of(run / "post.log")
                logs.append(str(run / "post.log"))
    return steps, logs


def read_onecell(folders):
    """The peak cell's extracted steps at each corner, from the onecell post logs of signoff sim runs."""
    steps, logs = read_bench(folders, "onecell")
    missing = [corner for name, corner in ONECELL_CORNERS.items() if corner not in steps]
    if missing:
        raise InputError(folders[0], f"no onecell run at {', '.join(missing)}")
    return steps, logs


def write_extracted(data, arguments):
    steps, logs = read_onecell(arguments.extracted)
    note = (f"Generated by abode char --extracted {' '.join(arguments.extracted)}, from the onecell bench on the "
            f"extracted peak cell. Steps in ps.")
    for log in logs:
        print(f"read {log}")
    print(f"wrote {write_json(Path(arguments.out) / 'extracted.json', note, {'design': nominal(data), 'logs': logs, 'steps': steps})}")
    return 0


def write_variants(data, arguments):
    """The extracted variants' steps at every corner that the runs hold, with the sizes they were drawn with."""
    from .profile import bench_of

    drawn = design.load(design.DEFAULT)
    points, logs = {}, []
    for name, cell in drawn["cells"].items():
        steps, read = read_bench(arguments.variants, bench_of(name))
        logs += read
        width, _ = design.switch(drawn, cell["units"])
        points[name] = {"units": cell["units"], "resistor_l": cell.get("resistor_l", drawn["resistor"]["l"]),
                        "switch_w": width, "steps": steps}
    note = (f"Generated by abode char --variants {' '.join(arguments.variants)}, from the onecell bench on every "
            f"extracted variant of design/dca.json between neighbours of its own kind. Steps in ps, lengths in um.")
    print(f"read {len(logs)} onecell logs")
    print(f"wrote {write_json(Path(arguments.out) / 'variants.json', note, {'design': nominal(data), 'variants': points})}")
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
    mismatch = None
    if arguments.samples:
        from . import mismatch as monte_carlo
        mismatch = monte_carlo.characterise(data, arguments.samples, arguments.seed, arguments.work, jobs)
        count += 2 * arguments.samples * len(monte_carlo.SCALES) + 1

    # Report
    print("\nfits, worst residual rising / falling:")
    for key, condition in stage["conditions"].items():
        fits, shape = condition["fit"], inverter["conditions"][key]["fit"]
        print(f"  {condition['label']:<10} step {fits['step_rise']['worst_residual_ps']:.2f} / "
              f"{fits['step_fall']['worst_residual_ps']:.2f} ps, base {fits['base_rise']['worst_residual_ps']:.2f} / "
              f"{fits['base_fall']['worst_residual_ps']:.2f} ps, inverter {shape['rise']['worst_residual_ps']:.2f} / "
              f"{shape['fall']['worst_residual_ps']:.2f} ps")
    print("\nnominal design:")
    stage["judge"] = judge(step_record(stage))
    report(stage["judge"])

    # Outputs
    note = (f"Generated by {command_line(arguments)}. Delays in ps, lengths in um, currents in uA, "
            f"resistances in kilo-ohms at the typical rppd sheet.")
    for path in plot(stage, arguments.plots):
        print(f"wrote {path}")
    if mismatch is not None:
        print(f"wrote {monte_carlo.plot(mismatch, arguments.plots)}")
    out = Path(arguments.out)
    print(f"wrote {write_json(out / 'stage.json', note, stage)}")
    print(f"wrote {write_json(out / 'inverter.json', note, inverter)}")
    if mismatch is not None:
        print(f"wrote {write_json(out / 'mismatch.json', note, mismatch)}")
    print(f"abode char: {count} runs in {time.time() - started:.0f} s on {jobs} workers")
    return 0


def arguments_of(command):
    command.add_argument("--corners", default="tt", help="comma-separated corners: " + ", ".join(CORNERS))
    command.add_argument("--vdd", default="1.2", help="comma-separated supplies in volts")
    command.add_argument("--temp", type=float, help="temperature in C for every run, instead of the corner's own")
    command.add_argument("--sizing", default=str(design.CELL), help="the cell to characterise")
    command.add_argument("--work", default="build/char", help="folder of the run folders")
    command.add_argument("--plots", default="build/char", help="folder of the plots")
    command.add_argument("--out", default=str(OUT), help="folder of the characterisation files")
    command.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: cores)")
    command.add_argument("--samples", type=int, default=0, help="Monte Carlo samples of the nominal stage at tt")
    command.add_argument("--seed", type=int, default=11, help="seed of the first sample")
    command.add_argument("--extracted", nargs="+", metavar="RUNS",
                         help="instead of sweeping, read the peak cell's steps from these signoff sim runs of onecell")
    command.add_argument("--variants", nargs="+", metavar="RUNS",
                         help="instead of sweeping, read every variant's steps from these signoff sim runs")
