"""Lookup in the characterisation tables (data/char) for the sizing engines.

Each (L, V_SB, V_DS) of a table's grid holds one curve along V_GS. Along V_GS and V_DS the
lookup uses PCHIP, between L and V_SB grid values it is linear in log(L) and V_SB, and I_D/W,
C_gg/W and gm/gds are interpolated as their logs. at_gm_id interpolates at equal gm/ID on each
curve's monotone part, so the V_T shift between lengths does not enter.
"""
import math
import numbers
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from weave_ladder.char import characterise
from weave_ladder.common import kit, project

AXES = ("l_um", "vsb_v", "vds_v", "vgs_v")
QUANTITIES = ("id_a_per_um", "gm_id_per_v", "gm_gds", "cgg_f_per_um", "ig_a_per_um2")
LOG_QUANTITIES = ("id_a_per_um", "cgg_f_per_um", "gm_gds")
UNITS = {"l_um": "um", "vsb_v": "V", "vds_v": "V", "vgs_v": "V", "gm_id_per_v": "1/V"}


class OutsideTable(LookupError):
    """A lookup outside the table's grid, or a gm/ID the curves' monotone parts don't reach;
    `axis` names the axis."""

    def __init__(self, axis, message):
        super().__init__(message)
        self.axis = axis


class Point(NamedTuple):
    """Values at one bias. `suspect` marks a value resting on a table point whose gm/gds is
    beyond any physical value (the PMOS model gives some); such points are used, never
    dropped."""
    vgs_v: float
    id_a_per_um: float
    gm_id_per_v: float
    gm_gds: float
    cgg_f_per_um: float
    ig_a_per_um2: float
    suspect: bool


def check_kit(kit_name):
    if kit_name != kit.KIT:
        raise kit.KitError(f"kit '{kit_name}' is not supported; the tables in data/char are "
                           f"of {kit.KIT}")


def data_dir(char_dir=None):
    """The tables' folder: char_dir where given, else data/char of the project root; a folder
    that is not there raises CharError naming it."""
    if char_dir is None:
        try:
            return project.char_dir()
        except project.ProjectError as err:
            raise characterise.CharError(str(err)) from None
    folder = Path(char_dir).resolve()
    if not folder.is_dir():
        raise characterise.CharError(f"no characterisation tables in {folder}: not a folder")
    return folder


def table_path(device, corner, kit_name=kit.KIT, char_dir=None, suffix=""):
    """DEVICE_CORNER{suffix}.csv in the tables' folder, after checking kit, device and corner."""
    check_kit(kit_name)
    if device not in characterise.DEVICES:
        raise characterise.CharError(f"no device '{device}': {sorted(characterise.DEVICES)}")
    characterise.parse_corner(corner)
    return data_dir(char_dir) / f"{device}_{corner}{suffix}.csv"


def grid(table, axes, columns, path):
    """(axis values, {column: array over the grid}) of a table (a DataFrame); a table that is
    not a full grid with each point once, or lacks a column, raises CharError."""
    axes = list(axes)
    for column in axes + list(columns):
        if column not in table:
            raise characterise.CharError(f"{path} has no column {column}")

    bad = ~np.isfinite(table[axes]).all(axis=1)
    if bad.any():
        raise characterise.CharError(f"{path}: a grid value is not a finite number: "
                                     f"{table[bad].iloc[0].to_dict()}")
    twice = table.duplicated(axes)
    if twice.any():
        raise characterise.CharError(f"{path}: point {table.loc[twice, axes].iloc[0].to_dict()} "
                                     f"is there twice")

    values = [np.sort(table[a].unique()) for a in axes]
    shape = tuple(len(v) for v in values)
    if len(table) != math.prod(shape):
        raise characterise.CharError(f"{path}: {math.prod(shape) - len(table)} of the "
                                     f"{math.prod(shape)} points of the grid "
                                     f"{dict(zip(axes, shape))} are missing")

    full = table.sort_values(axes)
    return values, {c: full[c].to_numpy().reshape(shape) for c in columns}


def load_table(device, corner, kit_name=kit.KIT, char_dir=None):
    """{'axes': [l_um, vsb_v, vds_v, vgs_v values], 'data': {column: array}} of one table
    (cached by its folder)."""
    return _load_table(device, corner, kit_name, data_dir(char_dir))


@lru_cache(maxsize=None)
def _load_table(device, corner, kit_name, folder):
    path = table_path(device, corner, kit_name, folder)
    project.say_read(folder)
    axes, data = grid(characterise.read_table(path), AXES, QUANTITIES + ("suspect",), path)
    if (axes[0] <= 0).any():
        raise characterise.CharError(f"{path}: a length l_um <= 0")
    for q in LOG_QUANTITIES:
        if not (data[q] > 0).all():
            raise characterise.CharError(f"{path}: {q} holds a value <= 0 or nan (it is "
                                         f"interpolated as its log)")
    data["suspect"] = data["suspect"] != 0
    return {"path": path, "axes": axes, "data": data}


def load_vt_table(device, corner, kit_name=kit.KIT, char_dir=None):
    return _load_vt_table(device, corner, kit_name, data_dir(char_dir))


@lru_cache(maxsize=None)
def _load_vt_table(device, corner, kit_name, folder):
    path = table_path(device, corner, kit_name, folder, "_vt")
    project.say_read(folder)
    axes, data = grid(characterise.read_table(path), ("l_um", "vsb_v"),
                      ("vt_v", "kp_a_per_v2"), path)
    if (axes[0] <= 0).any():
        raise characterise.CharError(f"{path}: a length l_um <= 0")
    return {"path": path, "axes": axes, "data": data}


def is_number(x):
    return isinstance(x, numbers.Real) and not isinstance(x, bool) and math.isfinite(x)


def check_range(axis, x, values):
    lo, hi = float(values[0]), float(values[-1])
    if not is_number(x):
        raise OutsideTable(axis, f"{axis} = {x!r} is not a number")
    if not lo <= x <= hi:
        raise OutsideTable(axis, f"{axis} = {x:g} {UNITS[axis]} is outside the table's range "
                                 f"{lo:g}..{hi:g} {UNITS[axis]}")


def weights(values, x, log=False):
    """[(grid index, weight)] of a linear interpolation at x (inside the range), in log(x)
    where `log`; one index of weight 1 where x is a grid value."""
    k = int(np.searchsorted(values, x, side="left"))
    if k < len(values) and values[k] == x:
        return [(k, 1.0)]
    a, b = float(values[k - 1]), float(values[k])
    if log:
        a, b, x = math.log(a), math.log(b), math.log(x)
    t = (x - a) / (b - a)
    return [(k - 1, 1.0 - t), (k, t)]


def pchip_stencil(values, x):
    """Grid indices a PCHIP value at x rests on (x inside the range): the two grid values on
    either side and their outer neighbours, or the one grid value x sits on."""
    k = int(np.searchsorted(values, x, side="left"))
    if k < len(values) and values[k] == x:
        return [k]
    return list(range(max(k - 2, 0), min(k + 2, len(values))))


def cell(table, l_um, vds_v, vsb_v):
    """([((i, j), weight)] of the grid (L, V_SB) pairs around a lookup, [k] of the V_DS grid
    values its PCHIP along V_DS rests on)."""
    l_grid, vsb_grid, vds_grid, _ = table["axes"]
    check_range("l_um", l_um, l_grid)
    check_range("vds_v", vds_v, vds_grid)
    check_range("vsb_v", vsb_v, vsb_grid)
    pairs = [((i, j), wi * wj) for i, wi in weights(l_grid, l_um, log=True)
             for j, wj in weights(vsb_grid, vsb_v)]
    return pairs, pchip_stencil(vds_grid, vds_v)


def along_vds(table, values, ks, vds_v):
    """The values at vds_v of PCHIP along V_DS through the values on the curves ks of one
    (L, V_SB): V_GS and the quantities (logs where LOG_QUANTITIES); suspect if any is."""
    if len(ks) == 1:
        return values[0]

    # PCHIP, not linear: the gm/gds knee at V_DSsat is too sharp between V_DS grid values
    x = table["axes"][2][ks]
    out = {"suspect": any(v["suspect"] for v in values)}
    for q in ("vgs_v",) + QUANTITIES:
        y = np.array([v[q] for v in values])
        if q in LOG_QUANTITIES:
            out[q] = math.exp(float(PchipInterpolator(x, np.log(y))(vds_v)))
        else:
            out[q] = float(PchipInterpolator(x, y)(vds_v))
    return out


def on_curve(table, ijk, vgs_v):
    """{'vgs_v', quantity: value, 'suspect': bool} at vgs_v on one grid curve (PCHIP along
    V_GS)."""
    vgs_grid = table["axes"][3]
    data = table["data"]
    out = {"vgs_v": float(vgs_v)}
    for q in QUANTITIES:
        y = data[q][ijk]
        if q in LOG_QUANTITIES:
            out[q] = math.exp(float(PchipInterpolator(vgs_grid, np.log(y))(vgs_v)))
        else:
            out[q] = float(PchipInterpolator(vgs_grid, y)(vgs_v))
    out["suspect"] = bool(data["suspect"][ijk][pchip_stencil(vgs_grid, vgs_v)].any())
    return out


def interpolate(table, l_um, vds_v, vsb_v, vgs_of):
    """The Point at (l_um, vds_v, vsb_v) from the values on each grid curve around it at the
    V_GS vgs_of((i, j, k)) gives: PCHIP along V_DS, then blend over L and V_SB."""
    pairs, ks = cell(table, l_um, vds_v, vsb_v)
    return blend([(along_vds(table, [on_curve(table, (i, j, k), vgs_of((i, j, k))) for k in ks],
                             ks, vds_v), w) for (i, j), w in pairs])


def blend(parts):
    """The Point of weighted values [(values, weight)] (one a (L, V_SB) grid pair): V_GS, gm/ID
    and I_G linearly, LOG_QUANTITIES in log; suspect if any part is."""
    total = dict.fromkeys(("vgs_v",) + QUANTITIES, 0.0)
    for values, w in parts:
        for q in total:
            total[q] += w * (math.log(values[q]) if q in LOG_QUANTITIES else values[q])
    for q in LOG_QUANTITIES:
        total[q] = math.exp(total[q])
    return Point(suspect=any(v["suspect"] for v, _ in parts), **total)


def tail_start(gm_id):
    """Index where the monotone part of a gm/ID curve begins: walking down from its last
    point (the highest V_GS) while gm/ID rises, the last index reached."""
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return start


def curve_range(table, ijk):
    """(lowest, highest) gm/ID of the monotone part of one grid curve, and its first index."""
    gm_id = table["data"]["gm_id_per_v"][ijk]
    start = tail_start(gm_id)
    return float(gm_id[-1]), float(gm_id[start]), start


def vgs_at(table, ijk, gm_id_per_v):
    """V_GS where one grid curve's monotone part has gm/ID = gm_id_per_v (inside its range).
    The monotone part runs from the curve's last local peak up to the top of the grid, where
    gm/ID falls with V_GS."""
    lo, hi, start = curve_range(table, ijk)
    vgs_grid = table["axes"][3]
    if gm_id_per_v == hi:
        return float(vgs_grid[start])
    if gm_id_per_v == lo:
        return float(vgs_grid[-1])

    curve = PchipInterpolator(vgs_grid, table["data"]["gm_id_per_v"][ijk])
    return brentq(lambda x: float(curve(x)) - gm_id_per_v, vgs_grid[start], vgs_grid[-1],
                  xtol=1e-12)


def at_vgs(device, corner, l_um, vds_v, vsb_v, vgs_v, kit_name=kit.KIT, char_dir=None):
    """The Point at a given V_GS: the grid curves around (L, V_DS, V_SB) at that V_GS,
    interpolated."""
    table = load_table(device, corner, kit_name, char_dir)
    cell(table, l_um, vds_v, vsb_v)
    check_range("vgs_v", vgs_v, table["axes"][3])
    return interpolate(table, l_um, vds_v, vsb_v, lambda ijk: vgs_v)


def gm_id_range(device, corner, l_um, vds_v, vsb_v, kit_name=kit.KIT, char_dir=None):
    """(lowest, highest) gm/ID that at_gm_id reaches at (l_um, vds_v, vsb_v): the range the
    monotone parts of all grid curves around it share."""
    table = load_table(device, corner, kit_name, char_dir)
    pairs, ks = cell(table, l_um, vds_v, vsb_v)
    ranges = [curve_range(table, (i, j, k)) for (i, j), _ in pairs for k in ks]
    return max(r[0] for r in ranges), min(r[1] for r in ranges)


def at_gm_id(device, corner, l_um, vds_v, vsb_v, gm_id_per_v, kit_name=kit.KIT,
             char_dir=None):
    """The Point whose gm/ID is gm_id_per_v: on each grid curve around (L, V_DS, V_SB), the
    V_GS of that gm/ID on the curve's monotone part and the values there, interpolated. The
    target must lie in gm_id_range."""
    table = load_table(device, corner, kit_name, char_dir)
    cell(table, l_um, vds_v, vsb_v)
    if not is_number(gm_id_per_v):
        raise OutsideTable("gm_id_per_v", f"gm_id_per_v = {gm_id_per_v!r} is not a number")

    lo, hi = gm_id_range(device, corner, l_um, vds_v, vsb_v, kit_name, char_dir)
    if not lo <= gm_id_per_v <= hi:
        raise OutsideTable("gm_id_per_v",
                           f"gm_id_per_v = {gm_id_per_v:g} 1/V is not reached at l_um = "
                           f"{l_um:g}, vds_v = {vds_v:g}, vsb_v = {vsb_v:g} ({device} "
                           f"{corner}): the monotone part of the curve spans {lo:g}..{hi:g} "
                           f"1/V")

    return interpolate(table, l_um, vds_v, vsb_v, lambda ijk: vgs_at(table, ijk, gm_id_per_v))


def vt_kp(device, corner, l_um, vsb_v, kit_name=kit.KIT, char_dir=None):
    """(V_T in V, kp = beta L / W in A/V^2) at (l_um, vsb_v), from the _vt table: linear in
    log(L) and in V_SB."""
    table = load_vt_table(device, corner, kit_name, char_dir)
    l_grid, vsb_grid = table["axes"]
    check_range("l_um", l_um, l_grid)
    check_range("vsb_v", vsb_v, vsb_grid)

    out = []
    for column in ("vt_v", "kp_a_per_v2"):
        value = sum(wi * wj * table["data"][column][i, j]
                    for i, wi in weights(l_grid, l_um, log=True)
                    for j, wj in weights(vsb_grid, vsb_v))
        if not math.isfinite(value):
            raise characterise.CharError(f"{table['path']}: no {column} at l_um = {l_um:g}, "
                                         f"vsb_v = {vsb_v:g} (a point used holds nan)")
        out.append(float(value))
    return tuple(out)
