# SPICE decks and runs

import copy
import os
import re
import shutil
import subprocess
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import design, kit
from .files import Outputs

TEMPLATES = Path(__file__).resolve().parent / "templates"


class RunFailed(Exception):
    """An ngspice run that ended without every measure."""

    def __init__(self, folder, message):
        super().__init__(f"{folder}: {message}")
        self.folder = folder


# Templates

def micrometre(value):
    text = repr(round(float(value), 4))
    return f"{text[:-2] if text.endswith('.0') else text}u"


def environment(**filters):
    """The jinja2 environment of the package's templates, with the micrometre filter and any others."""
    templates = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    templates.filters["um"] = micrometre
    templates.filters.update(filters)
    return templates


def render(name, context):
    return environment().get_template(name).render(context)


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
    return render("char_stage.sp.j2", context)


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
    return render("char_inverter.sp.j2", context)


# Runs

@dataclass
class Run:
    kind: str
    condition: object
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


def folder_name(*parts):
    return "_".join(re.sub(r"[^A-Za-z0-9.]+", "-", str(part)) for part in parts)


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


# Bench decks

VARIANT_DECKS = ("onecell_u*.sp",)

def bench_decks(data):
    """The onecell deck of every variant under its bench's name, of the peak cell as onecell, and the cells bench
    of the array."""
    source = Path(data.get("source", design.DEFAULT))
    try:
        source = source.resolve().relative_to(design.DESIGN.parent)
    except ValueError:
        source = Path(source.name)
    peak = max(data["cells"], key=lambda name: (data["cells"][name].get("level", 0), data["cells"][name]["units"]))
    decks = {f"onecell_{name.rsplit('_', 1)[-1]}.sp": name for name in data["cells"]}
    decks["onecell.sp"] = peak
    texts = {file: render("onecell.sp.j2", {"cell": name, "source": source}) for file, name in decks.items()}
    texts["cells.sp"] = cells_deck(data, source)
    return texts


# The cells bench runs until rising edge 3 has left the array: 31 ns for the edge to enter, and the chain's
# delay with half of the bits set, up to 30.2 ns with every bit set at ss in the controller run of the array.
CELLS_STOP_NS = 64


def cells_deck(data, source):
    """The cells bench of the array, whose state and vectors follow the cell count of the sizing."""
    cells = data["array"]["cells"]
    bits = design.counter_bits(data)
    count = cells - 1
    settings = [f"v(xdut.q_{n})={{vdd}}" if n % 4 in (0, 1) else f"v(xdut.q_{n})=0" for n in range(1, cells + 1)]
    settings += [f"v(xdut.count_{bit})={{vdd}}" if count >> bit & 1 else f"v(xdut.count_{bit})=0"
                 for bit in range(bits)]
    state = [" ".join(settings[start:start + 8]) for start in range(0, len(settings), 8)]
    vectors = " ".join(["v(clk_out)"] + [f"v(xdut.c_{n})" for n in range(cells + 1)]
                       + [f"v(xdut.q_{n})" for n in range(1, cells + 1)])
    return render("cells.sp.j2", {"source": source, "state": state, "vectors": vectors, "stop_ns": CELLS_STOP_NS})


def write_decks(data, folder):
    """Every onecell deck of the sizing file, put in place together; returns (placed, removed), the removed being
    the decks of variants that the sizing no longer names."""
    folder = Path(folder)
    with Outputs("abode-decks-") as outputs:
        for name, text in bench_decks(data).items():
            outputs.text(folder / name, text)
        outputs.exact(folder, *VARIANT_DECKS)
        return outputs.place()
