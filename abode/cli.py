# abode command line

import argparse
import subprocess
import sys
from pathlib import Path

from . import char, design, dummies, kit, profile, size
from . import schematic as drawn
from .errors import InputError
from .layout import build_cells
from .spice import RunFailed, bench_decks

UNBUILT = {
    "bench": "abode bench is not written yet: run signoff sim signoff/dca.toml onecell --schematic",
    "spectrum": "abode spectrum is not written yet: it comes with the modulation bench",
    "views": "abode views is not written yet: LEF, Verilog-A and the datasheet come after the array",
}


def characterise(arguments):
    try:
        return char.main(arguments)
    except RunFailed as error:
        print(f"abode: {error}", file=sys.stderr)
        return 1


def solve(arguments):
    if arguments.design == "ring":
        print("abode: abode size ring is not written yet: the ring comes after the array", file=sys.stderr)
        return 3
    try:
        return size.main(arguments)
    except size.SizingFailed as error:
        print(f"abode: {error}; nothing was written", file=sys.stderr)
        return 1


def layout(arguments):
    if arguments.design != "dca":
        print("abode: the ring layout generator is not written yet", file=sys.stderr)
        return 3
    data = design.load(arguments.sizing)
    try:
        paths = build_cells(data, arguments.out)
    except ValueError as error:
        raise InputError(arguments.sizing, f"the layout cannot be drawn: {error}")
    for path in paths:
        print(f"wrote {path}")
    return 0


def schematic(arguments):
    data = design.load(arguments.sizing)
    for path in drawn.write_all(data, Path(arguments.folder)):
        print(f"wrote {path}")
    if arguments.netlist:
        for name, ports in drawn.netlisted(data):
            print(f"wrote {drawn.netlist(Path(arguments.folder) / f'{name}.sch', Path(arguments.netlist), ports)}")
    return 0


def decks(arguments):
    data = design.load(arguments.sizing)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in bench_decks(data).items():
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")
    return 0


def signoff(arguments):
    config = Path("signoff") / f"{arguments.design}.toml"
    if not config.is_file():
        raise InputError(config, "no sign-off configuration for this design")
    return subprocess.call(["signoff", "run", str(config)])


def unbuilt(arguments):
    print(f"abode: {UNBUILT[arguments.command]}", file=sys.stderr)
    return 3


def parser():
    top = argparse.ArgumentParser(prog="abode", description="Delay-cell array tools for IHP SG13G2")
    top.add_argument("--kit", default="ihp-sg13g2", help="process kit (only ihp-sg13g2)")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("char", help="characterise the delay cell's parts and fit delay models")
    char.arguments_of(command)
    command.set_defaults(run=characterise)

    command = commands.add_parser("size", help="solve every variant's units, switch and resistor for the profile")
    size.arguments_of(command)
    command.set_defaults(run=solve)

    command = commands.add_parser("profile", help="the measured profile of the variants' onecell runs")
    profile.arguments_of(command)
    command.set_defaults(run=profile.main)

    command = commands.add_parser("layout", help="build the GDS of every cell")
    command.add_argument("design", choices=["dca", "ring"])
    command.add_argument("--sizing", default=str(design.DEFAULT))
    command.add_argument("--out", default="build/gds")
    command.set_defaults(run=layout)

    command = commands.add_parser("dummies", help="check the dummy cells at both ends of the array's built GDS")
    dummies.arguments_of(command)
    command.set_defaults(run=dummies.main)

    command = commands.add_parser("schematic", help="render the xschem schematics and netlist them")
    command.add_argument("--sizing", default=str(design.DEFAULT))
    command.add_argument("--folder", default="xschem")
    command.add_argument("--netlist", help="folder for the SPICE netlists")
    command.set_defaults(run=schematic)

    command = commands.add_parser("decks", help="write the onecell bench deck of every variant")
    command.add_argument("--sizing", default=str(design.DEFAULT))
    command.add_argument("--out", default="build/bench")
    command.set_defaults(run=decks)

    command = commands.add_parser("signoff", help="run signoff on the array, its cells and the ring")
    command.add_argument("design", choices=["dca"])
    command.set_defaults(run=signoff)

    for name in UNBUILT:
        command = commands.add_parser(name, help="not written yet")
        command.add_argument("rest", nargs=argparse.REMAINDER)
        command.set_defaults(run=unbuilt)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        kit.check(arguments.kit)
        return arguments.run(arguments)
    except InputError as error:
        print(f"abode: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
