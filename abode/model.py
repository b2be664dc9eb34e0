# Stage model

import copy

import numpy as np

from . import design

# rppd sheet at typ, kilo-ohms
SHEET = 0.26

# Budgets of the nominal stage
RATIO_LIMIT = 1.92
STEP_WINDOW_PS = (70.0, 140.0)
WINDOW_MARGIN = 0.02
CURRENT_LIMIT = 11.0
BOW_LIMIT = 0.03


# Design point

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


# Variables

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


# Judge of the nominal stage

def judged_window():
    """The steps that the judge accepts: the window less its margin at each end."""
    low, high = STEP_WINDOW_PS
    return low * (1 + WINDOW_MARGIN), high * (1 - WINDOW_MARGIN)


def bow(records, centre):
    """Largest departure of the unit sweep from a straight line through zero and the peak, a fraction of the peak."""
    sweep = {record["point"]["units"]: record["step"] for record in records
             if all(record["point"][name] == centre[name] for name in centre if name != "units")}
    peak = sweep[centre["units"]]
    return max(abs(steps[edge] / peak[edge] - units / centre["units"])
               for units, steps in sweep.items() for edge in ("rise", "fall"))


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
            currents.append((abs(condition["vdd"] - 1.2), [record[q].get("current") for q in ("q0", "q1")]))
        if all(any(other["point"] == dict(centre, units=units) for other in condition["points"])
               for units in range(1, centre["units"] + 1)):
            bows.append(bow(condition["points"], centre))
    current = min(currents, key=lambda item: item[0])[1] if currents else None
    return {"steps": steps, "current_ua": current, "bow": max(bows) if bows else None}


def measured(currents):
    """The mean supply current in uA and whether every current is drawn from the supply; the mean is None when a
    current is missing or not a number."""
    if currents is not None and not isinstance(currents, (list, tuple)):
        currents = [currents]
    if not currents or not all(isinstance(value, (int, float)) and np.isfinite(value) for value in currents):
        return None, False
    return float(np.mean(currents)), min(currents) > 0


def judge(record):
    """Check a step record against the window, the spread ratio, the current and the bow."""
    steps = [(corner, edge, float(value)) for corner, edges in record["steps"].items()
             for edge, value in edges.items()]
    if not steps:
        raise ValueError("the record holds no step")
    slowest = max(steps, key=lambda item: item[2])
    fastest = min(steps, key=lambda item: item[2])
    low, high = judged_window()
    outside = [item for item in steps if not low - 1e-9 <= item[2] <= high + 1e-9]
    difference = {corner: float(edges["fall"]) - float(edges["rise"]) for corner, edges in record["steps"].items()
                  if "rise" in edges and "fall" in edges}
    current, drawn = measured(record.get("current_ua"))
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
        "current_ok": current is not None and drawn and current <= CURRENT_LIMIT + 1e-12,
        "bow": bowed,
        "bow_ok": bowed is not None and bowed <= BOW_LIMIT + 1e-12,
    }
    verdict["passed"] = all(verdict[name] for name in ("ratio_ok", "window_ok", "current_ok", "bow_ok"))
    return verdict


def report(verdict):
    """Print the judge's verdict."""
    print(f"  slowest {verdict['slowest']['corner']} {verdict['slowest']['edge']} {verdict['slowest']['step_ps']:.1f} ps, "
          f"fastest {verdict['fastest']['corner']} {verdict['fastest']['edge']} {verdict['fastest']['step_ps']:.1f} ps, "
          f"ratio {verdict['ratio']:.3f} against {RATIO_LIMIT}: {'pass' if verdict['ratio_ok'] else 'FAIL'}")
    outside = ", ".join(f"{item['corner']} {item['edge']} {item['step_ps']:.1f}" for item in verdict["outside"])
    print(f"  window {STEP_WINDOW_PS[0]:g} to {STEP_WINDOW_PS[1]:g} ps less {WINDOW_MARGIN * 100:g} % at each end: "
          f"{'pass' if verdict['window_ok'] else 'FAIL (' + outside + ')'}")
    print("  fall minus rise: " + ", ".join(f"{corner} {value:+.1f} ps"
                                             for corner, value in verdict["rise_fall_ps"].items()))
    if verdict["current_ua"] is None:
        print("  mean current: not measured at tt: FAIL")
    else:
        sign = " (a current of the wrong sign)" if wrong_sign(verdict) else ""
        print(f"  mean current {verdict['current_ua']:.2f} uA against {CURRENT_LIMIT:g} uA (the flop as its clock inverters only): "
              f"{'pass' if verdict['current_ok'] else 'FAIL' + sign}")
    if verdict["bow"] is None:
        print("  bow: no complete unit sweep: FAIL")
    else:
        print(f"  bow {verdict['bow']:.4f} of the peak against {BOW_LIMIT}: {'pass' if verdict['bow_ok'] else 'FAIL'}")


def wrong_sign(verdict):
    """A measured mean within the limit fails only when a current is of the wrong sign."""
    current = verdict["current_ua"]
    return current is not None and not verdict["current_ok"] and current <= CURRENT_LIMIT + 1e-12


def failures(verdict):
    """The figures that fail the judge, each with its value, for the command's last word."""
    failed = []
    if not verdict["ratio_ok"]:
        failed.append(f"the ratio ({verdict['ratio']:.3f} over {RATIO_LIMIT})")
    if not verdict["window_ok"]:
        steps = ", ".join(f"{item['corner']} {item['edge']} {item['step_ps']:.1f} ps" for item in verdict["outside"])
        low, high = verdict["window_ps"]
        failed.append(f"the window ({steps} outside {low:.1f} to {high:.1f} ps)")
    if verdict["current_ua"] is None:
        failed.append("the current (not measured at tt)")
    elif wrong_sign(verdict):
        failed.append("the current (a current of the wrong sign)")
    elif not verdict["current_ok"]:
        failed.append(f"the current ({verdict['current_ua']:.2f} uA over {CURRENT_LIMIT:g} uA)")
    if verdict["bow"] is None:
        failed.append("the bow (no complete unit sweep)")
    elif not verdict["bow_ok"]:
        failed.append(f"the bow ({verdict['bow']:.4f} of the peak over {BOW_LIMIT})")
    return failed
