# abode command line

import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from . import __version__, char, design, dummies, files, kit, profile, proof, size, spacing, spectrum
from . import schematic as drawn
from .errors import InputError
from .files import ProjectPath
from .layout import build_cells
from .spice import RunFailed, write_decks

UNBUILT = {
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


def written(placed, removed):
    for path in placed:
        print(f"wrote {files.shown(path)}")
    for path in removed:
        print(f"removed {files.shown(path)}")
    return 0


def layout(arguments):
    return written(*build_cells(design.load(arguments.sizing), arguments.out))


def schematic(arguments):
    return written(*drawn.write_views(design.load(arguments.sizing), arguments.folder, arguments.netlist))


def decks(arguments):
    return written(*write_decks(design.load(arguments.sizing), arguments.out))


def signoff(arguments):
    config = files.project(f"signoff/{arguments.design}.toml")
    if not config.is_file():
        raise InputError(files.shown(config), "no sign-off configuration for this design")
    if shutil.which("signoff") is None:
        raise InputError("signoff", "the sign-off command is not on the PATH")
    return subprocess.call(["signoff", "run", files.shown(config)], cwd=files.ROOT)


# The benches of the specification's rows, in the order that signoff sim takes them, and the configuration that
# declares them for each design: cells.toml includes dca.toml and adds the benches that CI cannot run in time
SPEC_BENCHES = ("cells", "modulation")
BENCH_CONFIGS = {"dca": "signoff/cells.toml"}


def bench(arguments):
    """Run the specification's benches that the configuration declares on the schematic netlists."""
    config = files.project(BENCH_CONFIGS[arguments.design])
    try:
        declared = [entry.get("name") for entry in tomllib.loads(config.read_text()).get("bench", [])]
    except OSError as error:
        raise InputError(files.shown(config), f"cannot read the sign-off configuration ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise InputError(files.shown(config), f"garbled TOML: {error}")
    benches = [name for name in SPEC_BENCHES if name in declared]
    if not benches:
        raise InputError(files.shown(config), f"declares none of the benches {', '.join(SPEC_BENCHES)}")
    if arguments.mc < 0:
        raise InputError("--mc", f"{arguments.mc} is not a sample count")
    if shutil.which("signoff") is None:
        raise InputError("signoff", "the sign-off command is not on the PATH")
    command = ["signoff", "sim", files.shown(config), *benches, "--schematic", "--samples", str(arguments.mc),
               "--out", files.shown(arguments.out)]
    if arguments.seed is not None:
        command += ["--seed", str(arguments.seed)]
    if arguments.corner:
        command += ["--corner", arguments.corner]
    print(" ".join(command), flush=True)
    return subprocess.call(command, cwd=files.ROOT)


def unbuilt(arguments):
    print(f"abode: {UNBUILT[arguments.command]}", file=sys.stderr)
    return 3


class Formatter(argparse.ArgumentDefaultsHelpFormatter):
    """Help that shows every option's default, where it has one."""

    def _get_help_string(self, action):
        if (action.default is None or action.default is argparse.SUPPRESS or isinstance(action.default, bool)
                or "(default" in (action.help or "")):
            return action.help
        return super()._get_help_string(action)


def parser():
    # --kit goes before or after the subcommand
    kit_option = argparse.ArgumentParser(add_help=False)
    kit_option.add_argument("--kit", default=argparse.SUPPRESS,
                            help=f"process kit, only {', '.join(kit.KITS)} (default: {kit.KITS[0]})")

    top = argparse.ArgumentParser(prog="abode", parents=[kit_option], formatter_class=Formatter,
                                  description="Delay-cell array tools for IHP SG13G2. Default paths are taken from "
                                              "the project's root, wherever the command is started.")
    top.add_argument("--version", action="version", version=f"abode {__version__}")
    commands = top.add_subparsers(dest="command", required=True, metavar="command")

    def command(name, help, run):
        sub = commands.add_parser(name, help=help, description=help[0].upper() + help[1:] + ".",
                                  parents=[kit_option], formatter_class=Formatter)
        sub.set_defaults(run=run, parser=sub)
        return sub

    sub = command("char", "characterise the delay cell's parts and fit delay models", characterise)
    char.arguments_of(sub)

    sub = command("size", "solve every variant's units, switch and resistor for the profile", solve)
    size.arguments_of(sub)

    sub = command("profile", "the measured profile of the variants' onecell runs", profile.main)
    profile.arguments_of(sub)

    sub = command("layout", "build the GDS of every cell of the design", layout)
    sub.add_argument("design", choices=["dca"], help="the design to draw")
    sub.add_argument("--sizing", default=ProjectPath("design/dca.json"), help="the sizing file")
    sub.add_argument("--out", default=ProjectPath("build/gds"), help="folder of the GDS files")

    sub = command("dummies", "check the dummy cells at both ends of the array's built GDS", dummies.main)
    dummies.arguments_of(sub)

    sub = command("spacing", "check the kit's wide-line space rules on built GDS files", spacing.main)
    spacing.arguments_of(sub)

    sub = command("schematic", "render the xschem schematics and symbols, and netlist them", schematic)
    sub.add_argument("--sizing", default=ProjectPath("design/dca.json"), help="the sizing file")
    sub.add_argument("--folder", default=ProjectPath("xschem"), help="folder of the schematics and symbols")
    sub.add_argument("--netlist", help="folder of the SPICE netlists, written only when given")

    sub = command("decks", "write the onecell bench deck of every variant", decks)
    sub.add_argument("--sizing", default=ProjectPath("design/dca.json"), help="the sizing file")
    sub.add_argument("--out", default=ProjectPath("build/bench"), help="folder of the decks")

    sub = command("bench", "run the specification's benches on the schematic netlists with signoff sim", bench)
    sub.add_argument("design", choices=sorted(BENCH_CONFIGS), help="the design, whose benches signoff/cells.toml declares")
    sub.add_argument("--mc", type=int, default=0, help="mismatch samples for the rows that have any, 0 leaves them out")
    sub.add_argument("--seed", type=int, help="another draw of samples (default: signoff's own)")
    sub.add_argument("--corner", help="these corners, with commas between them (default: each row's)")
    sub.add_argument("--out", default=ProjectPath("build/sim/bench"), help="folder of the runs, emptied first")

    sub = command("proof", "compare the peak step of the cells bench with the onecell bench at each corner", proof.main)
    proof.arguments_of(sub)

    sub = command("spectrum", "the zero-RBW spectrum of a run's output edges, its attenuation and eq. (1)",
                  spectrum.main)
    spectrum.arguments_of(sub)

    sub = command("signoff", "run signoff on the design's configuration", signoff)
    sub.add_argument("design", choices=["dca"], help="the design, whose configuration is signoff/DESIGN.toml")

    for name in UNBUILT:
        sub = command(name, "not written yet", unbuilt)
        sub.add_argument("rest", nargs=argparse.REMAINDER, help="not read")
    return top


def located(arguments):
    """Default paths from the project's root, and a given path as given."""
    for name, value in vars(arguments).items():
        if isinstance(value, ProjectPath):
            setattr(arguments, name, str(files.project(value)))
    return arguments


def main(argv=None):
    top = parser()
    arguments, unknown = top.parse_known_args(argv)
    if unknown:
        arguments.parser.error(f"unrecognized arguments: {' '.join(unknown)}")
    arguments = located(arguments)
    try:
        kit.check(getattr(arguments, "kit", kit.KITS[0]))
        checkout = files.checkout_of(Path.cwd())
        if checkout is not None and checkout != files.ROOT:
            raise InputError(files.ROOT, f"this abode belongs to that checkout, not to {checkout} where you are; run "
                                         f"'python3 -m pip install -e .' in {checkout}, or 'python3 -m abode' there")
        return arguments.run(arguments)
    except InputError as error:
        print(f"abode: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
