# Process kit

import os
from pathlib import Path

from .errors import InputError

KITS = ("ihp-sg13g2",)


def check(name, source="--kit"):
    if name not in KITS:
        raise InputError(source, f"unknown kit '{name}'; this tool supports {', '.join(KITS)}")
    return name


def root(name="ihp-sg13g2"):
    check(name)
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise InputError("PDK_ROOT", "the environment variable PDK_ROOT is not set")
    path = Path(base) / name
    if not path.is_dir():
        raise InputError(str(path), "the process kit is not installed here")
    return path


def spiceinit(name="ihp-sg13g2"):
    return root(name) / "libs.tech" / "ngspice" / ".spiceinit"
