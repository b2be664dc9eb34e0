# Corner table

from dataclasses import dataclass

from .errors import InputError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    crossing: bool = False


# signoff's names. The crossings keep their own supply in abode char; the other corners take --vdd.
CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 1.2, 27, "typ", "typ"),
    Corner("ss", "ss", 1.08, 125, "wcs", "wcs"),
    Corner("ff", "ff", 1.32, -40, "bcs", "bcs"),
    Corner("sf", "sf", 1.2, 27, "typ", "typ"),
    Corner("fs", "fs", 1.2, 27, "typ", "typ"),
    Corner("slow_cold", "ss", 1.08, -40, "wcs", "wcs", crossing=True),
    Corner("fast_hot", "ff", 1.08, 125, "bcs", "bcs", crossing=True),
    Corner("ss_bcs", "ss", 1.08, 125, "bcs", "bcs", crossing=True),
    Corner("ff_wcs", "ff", 1.32, -40, "wcs", "wcs", crossing=True),
)}

SIGNOFF = ("tt", "ss", "ff")
CROSSINGS = tuple(name for name, corner in CORNERS.items() if corner.crossing)

# The sizing centres the step between the slowest and the fastest of these
SOLVED = ("tt", "ss", "ff", "slow_cold")
SLOW, FAST = "slow_cold", "ff"


@dataclass(frozen=True)
class Condition:
    """A corner at one supply and temperature."""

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


def corner(name, source="--corners"):
    if name not in CORNERS:
        raise InputError(source, f"unknown corner '{name}'; known corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def condition(name, vdd=None, temp=None):
    """A corner's condition, at its own supply and temperature unless others are given."""
    found = corner(name)
    return Condition(name, found.process, found.temp if temp is None else temp, found.res, found.cap,
                     found.vdd if vdd is None else vdd)
