# Delay cell schematic

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import design, kit
from .errors import InputError
from .files import ROOT, Outputs, project, shown
from .spice import environment

RCFILE = ROOT / "xschem" / "xschemrc"
PORTS = ("ci", "co", "d", "q", "clr", "vdd", "vss")
FLOP = "dca_flop"
FLOP_PORTS = ("clk", "d", "clr", "q", "vdd", "vss")
CONTROLLER = "dca_ctrl"
ARRAY = "dca"
ARRAY_PORTS = ("clk_in", "en", "clk_out", "vdd", "vss")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)

# Generated files of the variants, which the sizing may no longer name
VARIANT_VIEWS = ("dca_cell_u*.sch", "dca_cell_u*.sym")
VARIANT_NETLISTS = ("dca_cell_u*.spice",)


def template(name):
    return environment(kilohm=kilohm).get_template(name)


def kilohm(size):
    """The rppd's nominal resistance by the kit symbol's own expression with b = 0, for its value text."""
    w, l = (value * 1e-6 for value in size)
    return f"{(70e-6 / w + 260.0 * l / (w + 6e-9)) / 1e3:.3g}k"


def source_of(sizing):
    """The sizing file's path as the generated notes name it."""
    path = Path(sizing.get("source", "design/dca.json"))
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return path.name


def _context(sizing, name):
    units = design.cell(sizing, name).get("units")
    if not isinstance(units, int) or isinstance(units, bool) or not 1 <= units <= 16:
        raise InputError(source_of(sizing), f"cell {name} needs a unit count from 1 to 16, not {units!r}")
    sizing = design.variant(sizing, name)
    width, fingers = design.switch(sizing, units)
    return {
        "source": source_of(sizing),
        "name": name,
        "units": units,
        "l": sizing["l"],
        "inverter1": sizing["inverter1"],
        "resistor": sizing["resistor"],
        "unit": sizing["unit"],
        "switch": {"w": width, "fingers": fingers},
        "inverter2": sizing["inverter2"],
        "degeneration": sizing["degeneration"],
        "flop": sizing["flop"],
    }


def render(sizing, name):
    return template("dca_cell.sch.j2").render(_context(sizing, name))


def render_symbol(sizing, name):
    return template("dca_cell.sym.j2").render(_context(sizing, name))


def render_flop(sizing):
    context = {"source": source_of(sizing), "l": sizing["l"], **sizing["flop"]}
    return template("dca_flop.sch.j2").render(context), template("dca_flop.sym.j2").render(context)


def render_controller(sizing):
    """The controller's schematic and symbol; a cell count that is no power of two stops here."""
    bits = design.counter_bits(sizing)
    context = {"source": source_of(sizing), "l": sizing["l"], "bits": bits, "cells": sizing["array"]["cells"],
               "counts": [f"count_{bit}" for bit in range(bits)], **sizing["flop"]}
    return template("dca_ctrl.sch.j2").render(context), template("dca_ctrl.sym.j2").render(context)


def render_array(sizing):
    """The top cell: the buffers, the clear inverter and the row of cells."""
    cells = sizing["array"]["cells"]
    row = design.array_row(sizing)
    slots = []
    for index, (instance, name) in enumerate(row):
        if index in (0, len(row) - 1):
            nets = {"ci": "vss", "d": "vss", "clr": "vdd", "co": f"{instance[1:]}_co", "q": f"{instance[1:]}_q"}
        else:
            nets = {"ci": f"c_{index - 1}", "co": f"c_{index}", "q": f"q_{index}", "clr": "clr",
                    "d": f"q_{index + 1}" if index < cells else "ctrl_out"}
        slots.append({"symbol": name, "instance": instance, **nets})
    inverter1 = sizing["inverter1"]

    def inverter(wn, wp, fingers=1):
        return {"wn": wn, "wp": wp, "fingers_n": fingers, "fingers_p": fingers}

    context = {
        "source": source_of(sizing),
        "cells": cells,
        "counts": [f"count_{bit}" for bit in range(design.counter_bits(sizing))],
        "l": sizing["l"],
        "slots": slots,
        "input_first": inverter(inverter1["wn"] / 2, inverter1["wp"] / 2),
        "input_second": inverter(inverter1["wn"], inverter1["wp"]),
        "clear": inverter(inverter1["wn"], inverter1["wp"]),
        "output_first": inverter(inverter1["wn"] / 2, inverter1["wp"] / 2),
        "output_second": inverter(inverter1["wn"], inverter1["wp"], 2),
    }
    return template("dca.sch.j2").render(context)


def write_texts(texts, folder):
    """Files of a folder from their names and texts, put in place together."""
    with Outputs("abode-schematic-") as outputs:
        for name, text in texts.items():
            outputs.text(Path(folder) / name, text)
        placed, _ = outputs.place()
    return placed


def write_flop(sizing, folder=project("xschem")):
    schematic, symbol = render_flop(sizing)
    return write_texts({f"{FLOP}.sch": schematic, f"{FLOP}.sym": symbol}, folder)


def write_controller(sizing, folder=project("xschem")):
    """The controller's schematic and symbol, with the flop that it places."""
    schematic, symbol = render_controller(sizing)
    flop, flop_symbol = render_flop(sizing)
    return write_texts({f"{FLOP}.sch": flop, f"{FLOP}.sym": flop_symbol,
                        f"{CONTROLLER}.sch": schematic, f"{CONTROLLER}.sym": symbol}, folder)


def write(sizing, name, folder=project("xschem")):
    """The schematic and symbol of one variant, with the flop that it places."""
    flop, flop_symbol = render_flop(sizing)
    return write_texts({f"{FLOP}.sch": flop, f"{FLOP}.sym": flop_symbol,
                        f"{name}.sch": render(sizing, name), f"{name}.sym": render_symbol(sizing, name)}, folder)


def views(sizing):
    """The schematics and symbols of the flop, of every variant of the sizing file, of the controller and of the
    array, by file name."""
    flop, flop_symbol = render_flop(sizing)
    texts = {f"{FLOP}.sch": flop, f"{FLOP}.sym": flop_symbol}
    for name in sizing["cells"]:
        texts[f"{name}.sch"] = render(sizing, name)
        texts[f"{name}.sym"] = render_symbol(sizing, name)
    controller, controller_symbol = render_controller(sizing)
    texts[f"{CONTROLLER}.sch"] = controller
    texts[f"{CONTROLLER}.sym"] = controller_symbol
    texts[f"{ARRAY}.sch"] = render_array(sizing)
    return texts


def stage(outputs, sizing, folder, netlists=None):
    """Render every view into the scratch of outputs and, given a netlist folder, netlist and check every cell
    that signoff compares. The folders are to hold exactly the variants that the sizing names."""
    folder = Path(folder)
    rendered = outputs.scratch / "views"
    rendered.mkdir(exist_ok=True)
    for name, text in views(sizing).items():
        (rendered / name).write_text(text)
        outputs.text(folder / name, text)
    outputs.exact(folder, *VARIANT_VIEWS)
    if netlists is None:
        return
    netlists = Path(netlists)
    for name, ports in netlisted(sizing):
        path = netlist_into(rendered / f"{name}.sch", outputs.scratch / "netlist", ports, folder / f"{name}.sch")
        outputs.text(netlists / path.name, path.read_text())
    outputs.exact(netlists, *VARIANT_NETLISTS)


def write_views(sizing, folder=project("xschem"), netlists=None):
    """Every view and, given a folder for them, every netlist, put in place only when all are rendered and
    checked; returns (placed, removed), the removed being the files of variants that the sizing no longer names."""
    with Outputs("abode-schematic-") as outputs:
        stage(outputs, sizing, folder, netlists)
        return outputs.place()


def write_all(sizing, folder=project("xschem")):
    """Every view of the sizing file, put in place together; returns the placed files."""
    return write_views(sizing, folder)[0]


def netlisted(sizing):
    """The cells whose netlists signoff compares, with their ports: every variant, the controller and the array."""
    cells = [(name, PORTS) for name in sizing["cells"]]
    return cells + [(CONTROLLER, design.controller_ports(design.counter_bits(sizing))), (ARRAY, ARRAY_PORTS)]


def excerpt(output, room=300):
    """Whole lines of xschem's output for a message: its error lines, or else its last lines, within room
    characters where more than one line is shown."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if ERROR.search(line)]
    chosen, length = [], 0
    for line in errors or reversed(lines):
        if chosen and length + len(line) > room:
            break
        chosen.append(line)
        length += len(line) + 2
    if not errors:
        chosen.reverse()
    text = "; ".join(chosen) or "no output"
    rest = len(errors or lines) - len(chosen)
    return text + (f" (and {rest} more lines)" if rest else "")


def netlist_into(schematic_path, out_folder, ports=PORTS, named=None):
    """Netlist one schematic into out_folder and check the netlist; messages name the schematic as named, or by
    its path. The kit is looked up first, because xschem without it still writes a netlist, one with every kit
    device missing."""
    kit.root()
    schematic_path = Path(schematic_path).resolve()
    out_folder = Path(out_folder).resolve()
    name = schematic_path.stem
    target = out_folder / f"{name}.spice"
    where = shown(named or schematic_path)
    if not schematic_path.is_file():
        raise InputError(where, "no such schematic")
    program = shutil.which("xschem")
    if program is None:
        raise InputError(where, "xschem is not on the PATH")

    # Prepare the run
    out_folder.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    home = Path(os.environ.get("HOME") or Path.home())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    # Run headless on the project's kit. xschem also looks for symbols in its
    # working folder, so it runs beside the schematic.
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    environment.pop("DISPLAY", None)
    command = [
        program, "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(RCFILE),
        "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1",
        "-o", str(out_folder),
        "-N", target.name,
        str(schematic_path),
    ]
    result = subprocess.run(command, cwd=schematic_path.parent, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)

    # Check the netlist
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise InputError(where, f"xschem exited with {result.returncode}: {excerpt(output)}")
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise InputError(where, f"xschem reported an error: {errors[0]}")
    if not target.is_file():
        raise InputError(where, f"xschem wrote no {target.name}: {excerpt(output)}")
    text = target.read_text()
    if "IS MISSING" in text:
        missing = [line for line in text.splitlines() if "IS MISSING" in line]
        raise InputError(where, f"xschem could not find a symbol: {missing[0]}")
    header = re.search(rf"^\.subckt {re.escape(name)}\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None or not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise InputError(where, f"xschem wrote no .subckt {name} ... .ends")
    if tuple(header.group(1).split()) != tuple(ports):
        raise InputError(where, f"the ports are {header.group(1).strip()}, not {' '.join(ports)}")
    flop = re.search(rf"^\.subckt {FLOP}\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if flop is not None and tuple(flop.group(1).split()) != FLOP_PORTS:
        raise InputError(where, f"the flop's ports are {flop.group(1).strip()}, not {' '.join(FLOP_PORTS)}")
    return target


def netlist(schematic_path, out_folder, ports=PORTS):
    """Netlist one schematic, and put the netlist in place of the old one only when it passes the checks."""
    with Outputs("abode-netlist-") as outputs:
        made = netlist_into(schematic_path, outputs.scratch / "netlist", ports)
        target = outputs.text(Path(out_folder).resolve() / made.name, made.read_text())
        outputs.place()
    return target
