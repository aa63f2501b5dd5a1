"""Reading and checking designs/NAME/sizes.toml, the one source of sizes."""
import math
import re
import tomllib
from pathlib import Path


class SizesError(ValueError):
    """A sizes file that the generators can't use; the message names the file and the key."""


# required keys and their kinds
REQUIRED = {
    "cell.name": "name",
    "cell.bits": "bits",
    "unit.w_um": "pos",
    "unit.l_um": "pos",
    "ladder.switch_units": "int2",
    "ladder.series_units": "int2",
    "ladder.term_units": "int2",
    "vref.v": "vref",
    "vref.reason": "str",
    "driver.nmos_w_um": "pos",
    "driver.nmos_l_um": "pos",
    "driver.pmos_w_um": "pos",
    "driver.pmos_l_um": "pos",
    "layout.rows": "rows",
}

# W and L held to the kit's device limits
DEVICE_KEYS = {
    "unit.w_um": ("nmos", "W"),
    "unit.l_um": ("nmos", "L"),
    "driver.nmos_w_um": ("nmos", "W"),
    "driver.nmos_l_um": ("nmos", "L"),
    "driver.pmos_w_um": ("pmos", "W"),
    "driver.pmos_l_um": ("pmos", "L"),
}

GRID_UM = 0.005

# project bounds
MAX_BITS = 10
MAX_UNITS = 64
MAX_ROWS = 64
VDD_MAX_V = 1.2
NAME_RE = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,63}")


def _lookup(data, dotted, source):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SizesError(f"{source}: missing key '{dotted}'")
        node = node[part]
    return node


def device_limits_um(device, kit_params=None):
    """(min W, max W, min L, max L) in um of the kit's nmos or pmos PCell."""
    from weave_ladder.layout import rules

    return tuple(rules.kit_value(f"{device}_{which}", kit_params)
                 for which in ("minW", "maxW", "minL", "maxL"))


def _check_int(key, value, lo, hi, even, source):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizesError(f"{source}: key '{key}' must be an integer, got {value!r}")
    if not lo <= value <= hi or (even and value % 2):
        what = "an even integer" if even else "an integer"
        why = " (point-symmetric placement)" if even else ""
        raise SizesError(f"{source}: key '{key}' must be {what} from {lo} to {hi}{why}, "
                         f"got {value}")


def _check_value(key, kind, value, source):
    if kind in ("str", "name"):
        if not isinstance(value, str) or not value.strip():
            raise SizesError(f"{source}: key '{key}' must be a non-empty string, got {value!r}")
        if kind == "name" and not NAME_RE.fullmatch(value):
            raise SizesError(f"{source}: key '{key}' = {value!r} is not a cell name (a letter, "
                             f"then up to 63 letters, digits or '_'; no path characters)")
        return
    if kind == "int2":
        return _check_int(key, value, 2, MAX_UNITS, True, source)
    if kind == "rows":
        return _check_int(key, value, 2, MAX_ROWS, True, source)
    if kind == "bits":
        return _check_int(key, value, 2, MAX_BITS, False, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{source}: key '{key}' must be a number, got {value!r}")
    if not math.isfinite(value):
        raise SizesError(f"{source}: key '{key}' must be a finite number, got {value!r}")
    if kind == "vref":
        if not 0 < value < VDD_MAX_V:
            raise SizesError(f"{source}: key '{key}' = {value} V must lie between 0 and "
                             f"{VDD_MAX_V} V")
        return
    if not value > 0:
        raise SizesError(f"{source}: key '{key}' must be positive, got {value!r}")
    if key.endswith("_um") and abs(round(value / GRID_UM) * GRID_UM - value) > 1e-9:
        raise SizesError(f"{source}: key '{key}' = {value} um is off the kit's {GRID_UM} um "
                         f"grid")


def _check_device(key, value, source, kit_params=None):
    device, which = DEVICE_KEYS[key]

    w_min, w_max, l_min, l_max = device_limits_um(device, kit_params)
    lo, hi = (w_min, w_max) if which == "W" else (l_min, l_max)
    if not lo - 1e-9 <= value <= hi + 1e-9:
        raise SizesError(f"{source}: key '{key}' = {value} um is outside the kit's {device} "
                         f"{which} range, {lo:g} to {hi:g} um")


def check_sizes(data, source="sizes", kit_params=None):
    """Check a parsed sizes table; returns it unchanged or raises SizesError naming `source`
    and the key, before anything is written. kit_params are the kit's technology parameters,
    read from the kit where not given."""
    for key, kind in REQUIRED.items():
        _check_value(key, kind, _lookup(data, key, source), source)

    for key in DEVICE_KEYS:
        _check_device(key, _lookup(data, key, source), source, kit_params)
    return data


def read_toml(path):
    """The table of a sizes file; a missing or unreadable file raises SizesError."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes: no file {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise SizesError(f"{path}: not valid TOML: {err}") from err


def load_sizes(path):
    """Parse and check a sizes.toml."""
    return check_sizes(read_toml(path), str(path))
