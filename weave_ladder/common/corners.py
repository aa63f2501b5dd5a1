"""Corners: process section, temperature and cap_cmim corner."""
from typing import NamedTuple


class Corner(NamedTuple):
    process: str
    temp_c: int
    cap: str


CORNERS = {
    "tt": Corner("tt", 27, "typ"),
    "ss_cold": Corner("ss", -40, "wcs"),
    "ss_hot": Corner("ss", 125, "wcs"),
    "ff_cold": Corner("ff", -40, "bcs"),
    "ff_hot": Corner("ff", 125, "bcs"),
    "sf_cold": Corner("sf", -40, "typ"),
    "sf_hot": Corner("sf", 125, "typ"),
    "fs_cold": Corner("fs", -40, "typ"),
    "fs_hot": Corner("fs", 125, "typ"),
}
SPECIFIED = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

PROCESS = {name: c.process for name, c in CORNERS.items()}
TEMP_C = {name: c.temp_c for name, c in CORNERS.items()}
CAP_OF = {name: c.cap for name, c in CORNERS.items()}

# characterisation table names (ss_m40)
CORNER_TABLE = {name: f"{c.process}_{'m' if c.temp_c < 0 else ''}{abs(c.temp_c)}"
                for name, c in CORNERS.items()}


def cap_section(cap):
    """The cap_cmim's section of the kit's cornerCAP.lib: typ -> cap_typ."""
    return f"cap_{cap}"
