"""Lookup in the characterisation tables (data/char), for the sizing engine.

A table (one device at one corner, see weave_ladder/characterise.py) is a full grid over
L, V_SB, V_DS and V_GS; each (L, V_SB, V_DS) of the grid holds one curve along V_GS. Along a
curve, and across the curves of neighbouring V_DS, the lookup uses scipy's PCHIP (piecewise
cubic, monotone between points; the knee of gm/gds at V_DSsat is too sharp for a straight
line between V_DS grid values); between L and V_SB grid values it interpolates linearly, in
log(L) and in V_SB. I_D/W and C_gg/W (about proportional to 1/L and L) and gm/gds (spanning
decades across the knee) are interpolated as their logs, the others (V_GS, gm/ID, I_G per gate
area) as they are. On a grid point every value is the table's own.

    at_vgs(device, corner, l_um, vds_v, vsb_v, vgs_v)          -> Point
    at_gm_id(device, corner, l_um, vds_v, vsb_v, gm_id_per_v)  -> Point
    gm_id_range(device, corner, l_um, vds_v, vsb_v)            -> (lowest, highest) gm/ID
    vt_kp(device, corner, l_um, vsb_v)                         -> (vt_v, kp_a_per_v2)

at_vgs interpolates between the curves at the given V_GS. at_gm_id finds, on each curve
around the lookup, the V_GS of the target on the curve's monotone part (from its last local
peak up to V_GS = 1.2 V, where gm/ID falls with V_GS) and interpolates the values found there,
V_GS included: at equal gm/ID, so the V_T shift between lengths does not enter. The target must
lie on the monotone part of every curve used (up to 2 L x 2 V_SB x 4 V_DS curves); gm_id_range
gives the range they share.

A Point also says whether any table point the values rest on is marked suspect (the table's
suspect column: gm/gds beyond any physical value, which the PMOS model gives). Those points
are used as they are and marked, never dropped. The points a value rests on are, in L and
V_SB, the grid values on either side (the one grid value where the lookup sits on it), and
along V_DS and V_GS the PCHIP stencil: the two grid values on either side and their outer
neighbours (the one grid value where the lookup sits on it).

The tables are read from data/char of the project root the tool is run in (the current
folder, or WEAVE_LADDER_ROOT; weave_ladder.project), or from the char_dir given; the folder is
named once on stderr when it is first read. It never follows the installed package.

A point outside the table (L, V_DS, V_SB or V_GS outside the grid's range, or a gm/ID the
monotone part of the curve does not reach) raises OutsideTable, a LookupError whose message
names the axis (l_um, vds_v, vsb_v, vgs_v, gm_id_per_v) and the range. An unknown device or
corner raises CharError, a kit other than this one KitError, and a garbled or incomplete
table, or one with a value the lookup takes the log of that is not above 0, CharError.
"""
import math
import numbers
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from weave_ladder import characterise, kit, project
AXES = ("l_um", "vsb_v", "vds_v", "vgs_v")
QUANTITIES = ("id_a_per_um", "gm_id_per_v", "gm_gds", "cgg_f_per_um", "ig_a_per_um2")
LOG_QUANTITIES = ("id_a_per_um", "cgg_f_per_um", "gm_gds")
UNITS = {"l_um": "um", "vsb_v": "V", "vds_v": "V", "vgs_v": "V", "gm_id_per_v": "1/V"}


class OutsideTable(LookupError):
    """A lookup outside the table's grid; `axis` names the axis."""

    def __init__(self, axis, message):
        super().__init__(message)
        self.axis = axis


class Point(NamedTuple):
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
    for c in axes + list(columns):
        if c not in table:
            raise characterise.CharError(f"{path} has no column {c}")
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
    """Grid indices a PCHIP value at x rests on (x inside the range)."""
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
    acc = dict.fromkeys(("vgs_v",) + QUANTITIES, 0.0)
    for values, w in parts:
        for q in acc:
            acc[q] += w * (math.log(values[q]) if q in LOG_QUANTITIES else values[q])
    for q in LOG_QUANTITIES:
        acc[q] = math.exp(acc[q])
    return Point(suspect=any(v["suspect"] for v, _ in parts), **acc)


def tail_start(gm_id):
    """Index where the monotone part of a gm/ID curve begins: walking down from its last
    point (the highest V_GS) while gm/ID rises, the last index reached."""
    s = len(gm_id) - 1
    while s > 0 and gm_id[s - 1] > gm_id[s]:
        s -= 1
    return s


def curve_range(table, ijk):
    """(lowest, highest) gm/ID of the monotone part of one grid curve, and its first index."""
    g = table["data"]["gm_id_per_v"][ijk]
    s = tail_start(g)
    return float(g[-1]), float(g[s]), s


def vgs_at(table, ijk, gm_id_per_v):
    """V_GS where one grid curve's monotone part has gm/ID = gm_id_per_v (inside its range)."""
    lo, hi, s = curve_range(table, ijk)
    v = table["axes"][3]
    if gm_id_per_v == hi:
        return float(v[s])
    if gm_id_per_v == lo:
        return float(v[-1])
    g = PchipInterpolator(v, table["data"]["gm_id_per_v"][ijk])
    return brentq(lambda x: float(g(x)) - gm_id_per_v, v[s], v[-1], xtol=1e-12)


def at_vgs(device, corner, l_um, vds_v, vsb_v, vgs_v, kit_name=kit.KIT, char_dir=None):
    """I_D/W, gm/ID, gm/gds, C_gg/W, I_G/(W L) and the suspect mark at a given V_GS: the grid
    curves around (L, V_DS, V_SB) at that V_GS, interpolated."""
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
    V_GS of that gm/ID on the curve's monotone part and the values there, interpolated (at
    equal gm/ID, so the V_T shift between lengths does not enter)."""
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
    t = load_vt_table(device, corner, kit_name, char_dir)
    l_grid, vsb_grid = t["axes"]
    check_range("l_um", l_um, l_grid)
    check_range("vsb_v", vsb_v, vsb_grid)
    out = []
    for col in ("vt_v", "kp_a_per_v2"):
        v = sum(wi * wj * t["data"][col][i, j] for i, wi in weights(l_grid, l_um, log=True)
                for j, wj in weights(vsb_grid, vsb_v))
        if not math.isfinite(v):
            raise characterise.CharError(f"{t['path']}: no {col} at l_um = {l_um:g}, "
                                         f"vsb_v = {vsb_v:g} (a point used holds nan)")
        out.append(float(v))
    return tuple(out)
