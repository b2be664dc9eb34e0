# Variant sizing

import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from . import corners, design, files, schematic
from .errors import InputError, line_of
from .files import shown
from .layout import dca_cell
from .model import STEP_WINDOW_PS, nominal, predict
from .runs import PROFILE_LIMIT

PROFILES = ("triangle",)
SIGMA_LIMIT = 0.02
EDGES = ("rise", "fall")

# The corners that the profile is solved over, and their conditions in the characterisation
SOLVED = {name: corners.condition(name).key for name in corners.SOLVED}
SLOW, FAST = corners.SLOW, corners.FAST

# The sign-off configuration, whose cells bound the array that can be sized
CONFIGURATION = files.project("signoff/dca.toml")
VARIANTS = "variants.json"

# Generated files of the variants, which a new sizing replaces whole

SHORTEST_SEGMENT = 1.0
SEGMENT_GRID = 0.005
# Predicted errors closer than this are below the model's accuracy, so they tie
TIE = 0.002


def ideal(cells):
    """The triangle: ideal_n = min(n, N + 1 - n) / (N / 2) for n = 1 .. N."""
    return [min(n, cells + 1 - n) / (cells / 2) for n in range(1, cells + 1)]


def over_limit(errors, limit=None):
    """The (name, corner, error) entries past the limit, worst first."""
    limit = PROFILE_LIMIT if limit is None else limit
    return sorted(((name, corner, error) for (name, corner), error in errors.items() if error > limit),
                  key=lambda entry: -entry[2])


def variant_names(cells):
    variants = cells // 2
    digits = max(2, len(str(variants)))
    return [f"dca_cell_u{level:0{digits}d}" for level in range(1, variants + 1)]


# Inputs

def check_request(f0, delta, cells, profile):
    """The peak step in ps, or a stop naming the option at fault."""
    if profile not in PROFILES:
        raise InputError("--profile", f"'{profile}' is not a profile this tool solves; it solves {', '.join(PROFILES)}")
    if cells < 2 or cells % 2:
        raise InputError("--cells", f"the array needs an even cell count of 2 or more, not {cells}")
    if not f0 > 0:
        raise InputError("--f0", f"the clock frequency must be positive, not {f0:g} Hz")
    peak = delta / f0 * 1e12
    low, high = STEP_WINDOW_PS
    if not low <= peak <= high:
        raise InputError("--delta", f"a peak step of {peak:.1f} ps (delta {delta:g} at {hertz(f0)}) lies outside "
                         f"the window of {low:g} to {high:g} ps")
    return peak


def hertz(f0):
    return f"{f0 / 1e6:g} MHz"


def served(cells, path=None):
    """Stop unless the sign-off configuration lists the variants of exactly this many cells, the controller and the
    array, because a sizing that signoff and the benches cannot take would leave the project half updated."""
    path = Path(path or CONFIGURATION)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(shown(path), f"cannot read the sign-off configuration ({error.strerror})")
    try:
        library = tomllib.loads(text).get("library")
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"at line (\d+)", str(error))
        raise InputError(shown(path), f"garbled TOML: {error}", found and int(found.group(1)))
    listed = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(listed, list):
        raise InputError(shown(path), "no cell list in [library]")
    variants = [name for name in listed if isinstance(name, str) and re.fullmatch(r"dca_cell_u\d+", name)]
    whole = (bool(variants) and variants == variant_names(2 * len(variants))
             and {schematic.CONTROLLER, schematic.ARRAY} <= set(listed))
    if not whole:
        raise InputError(shown(path), f"lists no whole array, which needs the variants from {variant_names(2)[0]} "
                         f"on, {schematic.CONTROLLER} and {schematic.ARRAY}")
    if variants != variant_names(cells):
        raise InputError("--cells", f"{shown(path)} serves an array of {2 * len(variants)} cells ({variants[0]} to "
                         f"{variants[-1]}, {schematic.CONTROLLER} and {schematic.ARRAY}), not one of {cells} cells; "
                         f"extend it and the benches before sizing another")


def read_extracted(path, centre):
    """The extracted peak cell's steps at the solved corners."""
    path, data, text = design.read_measured(path, "extracted steps", "steps", centre)
    steps = {}
    for corner in SOLVED:
        entry = data["steps"].get(corner) if isinstance(data["steps"], dict) else None
        if not isinstance(entry, dict):
            raise InputError(path, f"no extracted step at {corner}", line_of(text, "steps"))
        for edge in EDGES:
            value = entry.get(edge)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise InputError(path, f"the {edge} step at {corner} must be a positive number",
                                 line_of(text, corner))
            steps[(corner, edge)] = float(value)
    return steps


def read_variants(path, centre):
    """The extracted variants' steps: (name, units, resistor, corner, edge, step) for every solved corner."""
    path, data, text = design.read_measured(path, "extracted variant steps", "variants", centre)
    if not isinstance(data["variants"], dict) or not data["variants"]:
        raise InputError(path, "no variant", line_of(text, "variants"))
    points = []
    for name, entry in data["variants"].items():
        line = line_of(text, name)
        try:
            units, length, steps = int(entry["units"]), float(entry["resistor_l"]), entry["steps"]
            for corner in SOLVED:
                for edge in EDGES:
                    value = float(steps[corner][edge])
                    if not value > 0:
                        raise ValueError(f"the {edge} step at {corner} is not positive")
                    points.append((name, units, length, corner, edge, value))
        except KeyError as error:
            raise InputError(path, f"variant {name} has no {error.args[0]}", line)
        except (TypeError, ValueError) as error:
            raise InputError(path, f"variant {name}: {error}", line)
    return points


class Model:
    """The fitted stage step at the solved corners, scaled to the extracted peak cell, and where the extracted
    variants were measured, corrected to them for each unit count."""

    def __init__(self, data, stage, stage_path, extracted=None, variants=None):
        self.data = data
        self.centre = nominal(data)
        if stage["design"] != self.centre:
            raise InputError(stage_path, "the stage was characterised around another cell than the sizing file's")
        self.fits = {}
        for corner, key in SOLVED.items():
            if key not in stage["conditions"]:
                raise InputError(stage_path, f"no characterisation at {key}, which the profile is solved over")
            self.fits[corner] = stage["conditions"][key]["fit"]
        self.scale = {(corner, edge): 1.0 for corner in SOLVED for edge in EDGES}
        if extracted is not None:
            for (corner, edge), value in extracted.items():
                self.scale[(corner, edge)] = value / self.fitted(corner, edge, self.centre["units"],
                                                                 self.centre["resistor_l"])

        # Corrections of each unit count, against the resistor, from the extracted variants
        self.corrections = {}
        self.drawn = {}
        for name, units, length, corner, edge, value in variants or ():
            self.drawn[name] = units
            ratio = value / (self.fitted(corner, edge, units, length) * self.scale[(corner, edge)])
            self.corrections.setdefault((units, corner, edge), []).append((length, ratio))

    def fitted(self, corner, edge, units, length):
        point = dict(self.centre, units=units, resistor_l=length)
        return predict(self.fits[corner], point, self.data, f"step_{edge}")

    def correction(self, corner, edge, units, length):
        """1 where no variant of this unit count was measured; else the measured ratio, linear in the resistor
        between the measured lengths and held at the nearest one outside them."""
        measured = sorted(self.corrections.get((units, corner, edge), ()))
        if not measured:
            return 1.0
        lengths, ratios = zip(*measured)
        return float(np.interp(length, lengths, ratios))

    def step(self, corner, edge, units, length):
        return (self.fitted(corner, edge, units, length) * self.scale[(corner, edge)]
                * self.correction(corner, edge, units, length))


# Solver

def snap_length(length, segments):
    grid = SEGMENT_GRID * segments
    return round(round(length / grid) * grid, 4)


def centring(model, units, length):
    """The log-midpoint of the slowest slow-cold and the fastest ff step."""
    slow = max(model.step(SLOW, edge, units, length) for edge in EDGES)
    fast = min(model.step(FAST, edge, units, length) for edge in EDGES)
    return math.sqrt(slow * fast)


def resistor_bounds(data, peak_units):
    """The shortest and the longest series resistor that every bank leaves room for, on the segment grid."""
    segments = int(data["resistor"]["segments"])
    longest = min(layout_room(data, units) for units in range(1, peak_units + 1)) - SEGMENT_GRID * segments
    return SHORTEST_SEGMENT * segments, snap_length(longest, segments)


def reach(model, units, bounds):
    """The least and the greatest peak step that the peak bank centres on within the resistor bounds."""
    ends = [centring(model, units, length) for length in bounds]
    return min(ends), max(ends)


def check_reach(model, target, bounds, f0, delta):
    """Stop on a peak step that the cell cannot centre, with the range that it can."""
    units = model.centre["units"]
    low, high = reach(model, units, bounds)
    if not low <= target <= high:
        raise InputError("--delta", f"a peak step of {target:.1f} ps (delta {delta:g} at {hertz(f0)}) is out of "
                         f"the cell's reach of {low:.1f} to {high:.1f} ps (delta {low * f0 * 1e-12:.5f} to "
                         f"{high * f0 * 1e-12:.5f}), which it centres on with {units} units and a series resistor "
                         f"of {bounds[0]:g} to {bounds[1]:g} um")


def centre_peak(model, units, target, bounds, segments):
    """The series resistor that centres the peak variant on the target step."""
    low, high = bounds
    if not centring(model, units, low) <= target <= centring(model, units, high):
        raise InputError("--delta", f"a peak step of {target:.1f} ps needs a series resistor outside "
                         f"{low:g} to {high:g} um, which the cell holds")
    return snap_length(brentq(lambda length: centring(model, units, length) - target, low, high, xtol=1e-6), segments)


def errors_of(model, units, length, level, peaks):
    """The normalised error of one variant at each solved corner, worst over both edges."""
    return {corner: max(abs(model.step(corner, edge, units, length) / peaks[(corner, edge)] - level)
                        for edge in EDGES)
            for corner in SOLVED}


def solve_variant(model, level, peaks, peak_units, peak_length, bounds, segments, counts=None):
    """Units and series resistor of one level, least worst error over the solved corners.

    Candidates within TIE of the least error are equal, and the one whose resistor is nearest the peak's wins,
    because the peak's resistor keeps the peak's passive share and stays where the model was measured."""
    candidates = []
    for units in counts or range(1, peak_units + 1):
        def worst(length):
            return max(errors_of(model, units, length, level, peaks).values())
        found = minimize_scalar(worst, bounds=bounds, method="bounded", options={"xatol": 1e-5})
        for length in (snap_length(found.x, segments), peak_length):
            if bounds[0] <= length <= bounds[1]:
                candidates.append((worst(length), abs(length - peak_length), units, length))
    least = min(candidate[0] for candidate in candidates)
    _, _, units, length = min((candidate for candidate in candidates if candidate[0] <= least + TIE),
                              key=lambda candidate: (candidate[1], candidate[0], candidate[2]))
    return units, length


def relative_sigma(mismatch, edge, units, length, peak_units, peak_length, scale=1.0):
    """sigma(dD)/dD of one variant from the Pelgrom fit.

    The floor holds the units' and the resistor's own mismatch, so it is scaled by the bank's and the resistor's
    area against the peak's both at once, which bounds it from above."""
    fitted = mismatch["pelgrom"][edge]
    area = mismatch["nominal"]["area_um2"] * scale ** 2
    floor = fitted.get("floor", 0.0) ** 2 * (peak_units / units) * (peak_length / length)
    return math.sqrt(fitted["a_um"] ** 2 / area + floor)


def error_sigma(mismatch, level, units, length, peak_units, peak_length, scale=1.0):
    """sigma of e_n: the variant's own mismatch and the peak's, both in proportion to the level."""
    return max(level * math.hypot(relative_sigma(mismatch, edge, units, length, peak_units, peak_length, scale),
                                  relative_sigma(mismatch, edge, peak_units, peak_length, peak_units, peak_length,
                                                 scale))
               for edge in EDGES)


def solve(data, model, mismatch, target, cells):
    """Every variant's units, switch and resistor, with its predicted errors and mismatch."""
    segments = int(data["resistor"]["segments"])
    peak_units = model.centre["units"]
    bounds = resistor_bounds(data, peak_units)
    peak_length = centre_peak(model, peak_units, target, bounds, segments)
    peaks = {(corner, edge): model.step(corner, edge, peak_units, peak_length) for corner in SOLVED for edge in EDGES}

    variants = {}
    names = variant_names(cells)
    for index, name in enumerate(names, 1):
        level = index / len(names)
        if index == len(names):
            units, length = peak_units, peak_length
        else:
            # A variant that was drawn and measured keeps its units, and only its resistor is trimmed
            counts = [model.drawn[name]] if name in model.drawn else None
            units, length = solve_variant(model, level, peaks, peak_units, peak_length, bounds, segments, counts)
        width, fingers = design.switch(data, units)
        variants[name] = {
            "level": round(level, 6),
            "units": units,
            "resistor_l": length,
            "switch_w": width,
            "switch_fingers": fingers,
            "error": {corner: round(value, 5)
                      for corner, value in errors_of(model, units, length, level, peaks).items()},
            "sigma": round(error_sigma(mismatch, level, units, length, peak_units, peak_length), 5),
            "steps_ps": {corner: {edge: round(model.step(corner, edge, units, length), 2) for edge in EDGES}
                         for corner in SOLVED},
        }
    return {
        "peak_length": peak_length,
        "centring_ps": round(centring(model, peak_units, peak_length), 2),
        "bounds": bounds,
        "cells": variants,
    }


def layout_room(data, units):
    return dca_cell.longest_resistor(data, units)


def needed_scale(mismatch, solution, peak_units):
    """The least area scale of inverter 2 and the switch that brings every variant's sigma to the limit."""
    peak_length = solution["peak_length"]

    def worst(scale):
        return max(error_sigma(mismatch, cell["level"], cell["units"], cell["resistor_l"], peak_units, peak_length,
                               scale) for cell in solution["cells"].values())

    if worst(1.0) <= SIGMA_LIMIT:
        return 1.0
    if worst(100.0) > SIGMA_LIMIT:
        return None
    return brentq(lambda scale: worst(scale) - SIGMA_LIMIT, 1.0, 100.0)


# Report

def report(solution, target):
    corners = list(SOLVED)
    print(f"peak step {target:.1f} ps, centred at {solution['centring_ps']:.2f} ps "
          f"(log-midpoint of the {SLOW} and {FAST} steps)")
    print("predicted normalised error, worst edge, and sigma of e_n:")
    print(f"  {'variant':<13} {'level':>6} {'units':>5} {'resistor':>9} {'switch':>7}  "
          + "  ".join(f"{corner:>6}" for corner in corners) + f"  {'sigma':>6}")
    for name, cell in solution["cells"].items():
        print(f"  {name:<13} {cell['level']:>6.4f} {cell['units']:>5} {cell['resistor_l']:>6.3f} um "
              f"{cell['switch_w']:>4.2f} um  " + "  ".join(f"{cell['error'][corner]:>6.4f}" for corner in corners)
              + f"  {cell['sigma']:>6.4f}")
    for corner in corners:
        name, cell = max(solution["cells"].items(), key=lambda item: item[1]["error"][corner])
        print(f"  worst at {corner}: {cell['error'][corner]:.4f} ({name})")


# Outputs

def sizing_body(data, solution, request, sources):
    body = {key: data[key] for key in ("kit", "l", "inverter1", "resistor", "unit", "switch", "inverter2",
                                       "degeneration", "flop")}
    body["resistor"] = dict(data["resistor"], l=solution["peak_length"])
    body["array"] = request
    body["solved"] = {
        "corners": dict(SOLVED),
        "sources": sources,
        "centring_ps": solution["centring_ps"],
        "resistor_bounds_um": list(solution["bounds"]),
    }
    body["cells"] = solution["cells"]
    return body


def write_outputs(body, note, out, folder, netlists):
    """Render and netlist every view in a scratch folder, then put all files in place together and remove the
    views and netlists of variants that the sizing no longer names; returns (placed, removed)."""
    with files.Outputs(prefix="abode-size-") as outputs:
        staged = outputs.scratch / "sizing.json"
        staged.write_text(json.dumps({"note": note, **body}, indent=1) + "\n")
        loaded = design.load(staged)
        loaded["source"] = str(out)
        schematic.stage(outputs, loaded, folder, netlists)
        outputs.json(out, note, body)
        return outputs.place()


def engineering(value):
    """A number as the command line takes it, with an exponent that is a multiple of 3 (100e6)."""
    if value == 0:
        return "0"
    exponent = 3 * math.floor(math.log10(abs(value)) / 3)
    if exponent == 0:
        return f"{value:g}"
    return f"{round(value / 10 ** exponent, 9):g}e{exponent}"


def command_line(arguments, path):
    """The command as the note names it, with the corrections' file only where it is not the default."""
    words = (f"abode size dca --f0 {engineering(arguments.f0)} --delta {arguments.delta:g} "
             f"--cells {arguments.cells} --profile {arguments.profile}")
    if path is None:
        words += " --no-variants"
    elif path.resolve() != (Path(arguments.char) / VARIANTS).resolve():
        words += f" --variants {shown(path)}"
    return words


def variants_file(arguments):
    """The extracted variants' steps that correct the model, or None with --no-variants."""
    if arguments.no_variants:
        return None
    path = Path(arguments.char) / VARIANTS if arguments.variants is None else Path(arguments.variants)
    if not path.is_file():
        raise InputError(shown(path), "cannot read the extracted variant steps; size without them with "
                         "--no-variants")
    return path


def main(arguments):
    target = check_request(arguments.f0, arguments.delta, arguments.cells, arguments.profile)
    served(arguments.cells)
    data = design.load(arguments.cell, "characterised cell file")
    folder = Path(arguments.char)
    stage_path, mismatch_path, extracted_path = (folder / "stage.json", folder / "mismatch.json",
                                                 folder / "extracted.json")
    stage = design.read_characterisation(stage_path, "stage")
    mismatch = design.read_characterisation(mismatch_path, "mismatch")
    centre = nominal(data)
    extracted = read_extracted(extracted_path, centre)
    variants_path = variants_file(arguments)
    variants = read_variants(variants_path, centre) if variants_path else None
    model = Model(data, stage, stage_path, extracted, variants)
    if variants:
        print(f"corrected by the extracted steps of {len(model.drawn)} variants in {shown(variants_path)} "
              f"(--no-variants leaves them out)")
    else:
        print("not corrected by extracted variants (--no-variants)")
    bounds = resistor_bounds(data, centre["units"])
    check_reach(model, target, bounds, arguments.f0, arguments.delta)

    # Solve and judge
    solution = solve(data, model, mismatch, target, arguments.cells)
    report(solution, target)
    worst_sigma = max(cell["sigma"] for cell in solution["cells"].values())
    scale = needed_scale(mismatch, solution, centre["units"])
    print(f"worst sigma of e_n {worst_sigma:.4f} against {SIGMA_LIMIT}")
    if scale is None or scale > 1.0:
        needed = "no area scale up to 100" if scale is None else f"an area scale of {scale:.2f}"
        raise SizingFailed(f"the mismatch model needs {needed} for a sigma of {SIGMA_LIMIT}, and the stage "
                           f"model is fitted at scale 1 only; characterise the larger stage first")
    errors = {(name, corner): value for name, cell in solution["cells"].items()
              for corner, value in cell["error"].items()}
    past = over_limit(errors)
    if past:
        name, corner, value = past[0]
        raise SizingFailed(f"the predicted profile error of {name} at {corner} is {value:.4f}, past {PROFILE_LIMIT}; "
                           f"{len(past)} variant corners are past it")

    # Outputs
    request = {"cells": arguments.cells, "f0_hz": arguments.f0, "delta": arguments.delta,
               "profile": arguments.profile, "peak_ps": round(target, 3)}
    sources = [shown(path) for path in (arguments.cell, stage_path, mismatch_path, extracted_path)]
    if variants_path:
        sources.append(shown(variants_path))
    note = (f"Generated by {command_line(arguments, variants_path)} from {', '.join(sources)}. Edit those and rerun, not this file. "
            f"Lengths in um, steps in ps. Each cell's error is its predicted |dD_n / peak - ideal_n| at each solved "
            f"corner, worst over both edges, and sigma is the predicted sigma of that error.")
    placed, removed = write_outputs(sizing_body(data, solution, request, sources), note, arguments.out,
                                    arguments.folder, arguments.netlist)
    for path in placed:
        print(f"wrote {shown(path)}")
    for path in removed:
        print(f"removed {shown(path)}, which the sizing no longer names")
    return 0


class SizingFailed(Exception):
    """A sizing that the solver cannot accept."""


def arguments_of(command):
    command.add_argument("design", choices=["dca", "ring"], help="the block to size (the ring is not written yet)")
    command.add_argument("--f0", type=float, default=100e6, help="clock frequency in Hz (default: 100e6)")
    command.add_argument("--delta", type=float, default=0.01,
                         help="peak period step as a fraction of the period (default: 0.01)")
    command.add_argument("--cells", type=int, default=32,
                         help=f"cells in the array, whose variants {shown(CONFIGURATION)} must list (default: 32)")
    command.add_argument("--profile", default="triangle",
                         help=f"profile of the steps, one of {', '.join(PROFILES)} (default: triangle)")
    command.add_argument("--cell", default=str(design.CELL),
                         help=f"the characterised cell file (default: {shown(design.CELL)})")
    command.add_argument("--char", default=str(design.CHAR),
                         help=f"folder of the characterisation files (default: {shown(design.CHAR)})")
    corrections = command.add_mutually_exclusive_group()
    corrections.add_argument("--variants", help=f"extracted variants' steps that correct the model (default: "
                                                f"{VARIANTS} in the --char folder, {shown(design.CHAR / VARIANTS)})")
    corrections.add_argument("--no-variants", action="store_true",
                             help="size from the fitted model alone, without the extracted variants' "
                                  "corrections (default: off)")
    command.add_argument("--out", default=str(design.DEFAULT),
                         help=f"the sizing file to write (default: {shown(design.DEFAULT)})")
    command.add_argument("--folder", default=str(files.project("xschem")),
                         help="folder of the symbols and schematics (default: xschem)")
    command.add_argument("--netlist", default=str(files.project("build/netlist")),
                         help="folder of the netlists (default: build/netlist)")
