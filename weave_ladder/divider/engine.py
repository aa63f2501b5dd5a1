"""Sizing of the MOS R-2R divider's unit from a specification and the project's own data.

R_2R is made as high as the input window allows at every corner, W_u as small as the matching
rows allow, and L_u the shortest at which both hold, with the phase lag at f_mhz bounding L_u
from above. An element's mismatch comes from the fitted law, with the V_T term taken through
gm/ID at the ladder's own bias, and the bound that decided each choice is written into
sizes.toml.
"""
import argparse
import math
import os
import sys
import tomllib
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from weave_ladder.char import lookup, mismatch
from weave_ladder.common import kit, project, tables
from weave_ladder.common.corners import CORNER_TABLE, TEMP_C
from weave_ladder.divider import ladder

K_B = 1.380649e-23
GRID_UM = 0.005
UNITS = {"switch": 2, "series": 4, "term": 2}
DEVICE = "nmos"
DIGITS = 7


class SpecError(ValueError):
    """A specification the engine can't meet or read; the message names the input and bound."""


# Specification

def _get(data, dotted, source):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SpecError(f"{source}: missing key '{dotted}'")
        node = node[part]
    return node


def _number(data, key, source, lo=None, hi=None, integer=False):
    value = _get(data, key, source)
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or (integer and not isinstance(value, int))):
        raise SpecError(f"{source}: key '{key}' must be {'an integer' if integer else 'a number'}, "
                        f"got {value!r}")
    if (not math.isfinite(value) or (lo is not None and value < lo)
            or (hi is not None and value > hi)):
        raise SpecError(f"{source}: key '{key}' = {value!r} is outside {lo} .. {hi}")
    return value


def _pair(data, key, source, lo, hi):
    value = _get(data, key, source)
    if not (isinstance(value, list) and len(value) == 2
            and all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in value)
            and lo <= value[0] < value[1] <= hi):
        raise SpecError(f"{source}: key '{key}' must be [low, high] with {lo} <= low < high <= "
                        f"{hi}, got {value!r}")
    return [float(x) for x in value]


def check_spec(data, source="spec"):
    """The specification as a flat dict of checked values; SpecError names the key."""
    spec = {"source": source}

    # cell and kit
    kit_name = _get(data, "cell.kit", source)
    if kit_name != kit.KIT:
        raise SpecError(f"{source}: key 'cell.kit' = {kit_name!r}: the engine sizes for "
                        f"{kit.KIT} only")
    # a missing kit stops here in one line
    kit.kit_root(kit_name)
    spec["name"] = _get(data, "cell.name", source)
    if not isinstance(spec["name"], str) or not spec["name"].isidentifier():
        raise SpecError(f"{source}: key 'cell.name' = {spec['name']!r} is not a cell name")
    spec["bits"] = _number(data, "cell.bits", source, 4, 8, integer=True)
    top = 2 ** spec["bits"] - 1
    first = _number(data, "cell.first_code", source, integer=True)
    last = _number(data, "cell.last_code", source, integer=True)
    if not 1 <= first < last <= top - 1 or first + last != top:
        raise SpecError(f"{source}: the code range cell.first_code .. cell.last_code = {first} "
                        f".. {last} must lie inside the {spec['bits']}-bit word (1 .. {top - 1}) "
                        f"and be symmetric about its middle (d2 = {top} - d1 uses the same range)")
    spec["codes"] = (first, last)

    # matching rows
    spec["dnl_max_lsb"] = _number(data, "rows.dnl_max_lsb", source, 1e-3, 1.0)
    spec["inl_max_lsb"] = _number(data, "rows.inl_max_lsb", source, 1e-3, 2 ** spec["bits"] / 4)
    spec["samples"] = _number(data, "rows.samples", source, 1, 100000, integer=True)
    spec["margin"] = _number(data, "rows.margin", source, 1.0, 10.0)
    spec["fail_probability"] = _number(data, "rows.fail_probability", source, 1e-6, 0.5)

    # supply, corners and ranges
    spec["vdd_v"] = _number(data, "supply.vdd_v", source, 1.08, 1.32)
    corners = _get(data, "supply.corners", source)
    if not isinstance(corners, list) or not corners or any(c not in CORNER_TABLE for c in corners):
        raise SpecError(f"{source}: key 'supply.corners' must list corners of "
                        f"{sorted(CORNER_TABLE)}, got {corners!r}")
    if "tt" not in corners:
        raise SpecError(f"{source}: key 'supply.corners' must hold tt (the matching rows' corner)")
    spec["corners"] = list(corners)
    spec["vdd_range_v"] = _pair(data, "ranges.vdd_v", source, 1.0, 1.5)
    if not spec["vdd_range_v"][0] <= spec["vdd_v"] <= spec["vdd_range_v"][1]:
        raise SpecError(f"{source}: key 'ranges.vdd_v' = {spec['vdd_range_v']} must hold "
                        f"supply.vdd_v = {spec['vdd_v']}")
    mixed = _get(data, "ranges.mixed_corners", source)
    if not isinstance(mixed, list) or any(c not in CORNER_TABLE for c in mixed):
        raise SpecError(f"{source}: key 'ranges.mixed_corners' must list corners of "
                        f"{sorted(CORNER_TABLE)}, got {mixed!r}")
    spec["range_corners"] = list(corners) + [c for c in mixed if c not in corners]

    # input, phase and noise
    spec["i_max_a"] = 1e-6 * _number(data, "input.i_max_ua", source, 1e-3, 1e4)
    spec["window_v"] = _pair(data, "input.window_v", source, 0.0, spec["vdd_v"])
    spec["window_margin_v"] = _number(data, "input.margin_v", source, 0.0, 0.2)
    lo, hi = spec["window_v"]
    if hi - lo <= 2 * spec["window_margin_v"]:
        raise SpecError(f"{source}: input.window_v {spec['window_v']} leaves nothing inside "
                        f"input.margin_v = {spec['window_margin_v']} V at both edges")
    spec["f_hz"] = 1e6 * _number(data, "phase.f_mhz", source, 1e-3, 1e3)
    spec["max_lag_deg"] = _number(data, "phase.max_lag_deg", source, 0.01, 90)
    spec["band_hz"] = _pair(data, "noise.band_hz", source, 0.0, 1e12)
    spec["share_na_rms"] = _number(data, "noise.share_na_rms", source, 0.0, 1e6)

    # search, driver and layout
    vref_search = _get(data, "search.vref_v", source)
    if not (isinstance(vref_search, list) and len(vref_search) == 3
            and all(isinstance(x, (int, float)) for x in vref_search)
            and 0 < vref_search[0] <= vref_search[1] < spec["vdd_v"] and vref_search[2] > 0):
        raise SpecError(f"{source}: key 'search.vref_v' must be [from, to, step] inside 0 .. vdd, "
                        f"got {vref_search!r}")
    start, stop, step = vref_search
    spec["vref_candidates"] = [round(x, 6) for x in np.arange(start, stop + step / 2, step)]
    spec["l_step_um"] = _number(data, "search.l_step_um", source, GRID_UM, 1.0)
    for key in ("nmos_w_um", "nmos_l_um", "pmos_w_um", "pmos_l_um"):
        _number(data, f"driver.{key}", source, 0.1, 100)
    spec["driver"] = dict(data["driver"])
    spec["rows"] = _number(data, "layout.rows", source, 2, 64, integer=True)
    return spec


def load_spec(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"spec: no file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise SpecError(f"{path}: not valid TOML: {err}") from None
    return check_spec(data, str(path))


# Unit from the tables

@lru_cache(maxsize=None)
def vds_grid(corner="tt"):
    return [float(v) for v in lookup.load_table(DEVICE, CORNER_TABLE[corner])["axes"][2]]


@lru_cache(maxsize=None)
def unit_bias(corner, l_um, vref_v, vdd_v):
    """{'g_s_per_um', 'c_f_per_um', 'gm_id0_per_v', 'ig_a_per_um2'} of the unit with its gate at
    vdd and source at vref.

    The conductance and gate current are extrapolated to V_DS = 0 from the two smallest V_DS of
    the tables (I_D / V_DS is linear in V_DS in triode), and gm/ID at V_DS -> 0 is
    1 / (1 / (gm/ID at the smallest V_DS) + V_DS / 2)."""
    v1, v2 = vds_grid(corner)[:2]
    table = CORNER_TABLE[corner]
    p1 = lookup.at_vgs(DEVICE, table, l_um, v1, vref_v, vdd_v - vref_v)
    p2 = lookup.at_vgs(DEVICE, table, l_um, v2, vref_v, vdd_v - vref_v)
    g1, g2 = p1.id_a_per_um / v1, p2.id_a_per_um / v2
    g0 = g1 + (g1 - g2) * v1 / (v2 - v1)
    ig1, ig2 = abs(p1.ig_a_per_um2), abs(p2.ig_a_per_um2)
    return {"g_s_per_um": g0, "c_f_per_um": p1.cgg_f_per_um,
            "gm_id0_per_v": 1.0 / (1.0 / p1.gm_id_per_v + v1 / 2),
            "ig_a_per_um2": ig1 + (ig1 - ig2) * v1 / (v2 - v1)}


def window_w_min(spec, l_um, vref_v):
    """(W_u in um, binding 'corner, vdd, direction') that keeps the input node inside the window,
    less input.margin_v, at +-I_max over every corner and supply of the ranges; None where no W
    can. The on-gates sit at vdd, so the lowest supply binds."""
    lo, hi = spec["window_v"]
    margin = spec["window_margin_v"]
    worst = (0.0, "")
    for vdd in spec.get("vdd_range_v", [spec["vdd_v"]]):
        got = _window_w_min(tuple(spec.get("range_corners", spec["corners"])),
                            (lo + margin, hi - margin), vdd, spec["i_max_a"], l_um, vref_v)
        if got is None:
            return None
        if got[0] > worst[0]:
            worst = (got[0], got[1].replace(", ", f", {vdd:g} V, ", 1))
    return worst


@lru_cache(maxsize=None)
def _window_w_min(corners, window_v, vdd, i_max_a, l_um, vref_v):
    lo, hi = window_v
    grid = vds_grid()
    if not (hi - vref_v >= grid[0] and vref_v - lo >= grid[0] and hi - vref_v <= grid[-1]):
        return None
    w_eq_per_wu = 2 * UNITS["switch"]
    worst = (0.0, "")
    for corner in corners:
        table = CORNER_TABLE[corner]
        up = lookup.at_vgs(DEVICE, table, l_um, hi - vref_v, vref_v, vdd - vref_v)
        down = lookup.at_vgs(DEVICE, table, l_um, vref_v - lo, lo, vdd - lo)
        for point, what in ((up, f"{corner}, +I_max (node at {hi:g} V)"),
                            (down, f"{corner}, -I_max (node at {lo:g} V)")):
            w = i_max_a / (w_eq_per_wu * point.id_a_per_um)
            if w > worst[0]:
                worst = (w, what)
    return worst


def input_node_v(spec, design, corner, direction):
    """The input node voltage at +I_max (direction +1, in as drain) or -I_max (-1, in as source).

    The ladder is taken as one device of width 2 x switch_units x W_u (Bult and Geelen), and V_DS
    is solved on the tables with brentq. A node outside the tables' V_DS range fails."""
    table = CORNER_TABLE[corner]
    vref, vdd, l_um = design["vref_v"], spec["vdd_v"], design["l_um"]
    w_eq = 2 * UNITS["switch"] * design["w_um"]
    grid = vds_grid(corner)
    if direction > 0:
        def excess(vds):
            return w_eq * lookup.at_vgs(DEVICE, table, l_um, vds, vref,
                                        vdd - vref).id_a_per_um - spec["i_max_a"]
        hi = min(grid[-1], vdd - vref)
    elif direction < 0:
        def excess(vds):
            return w_eq * lookup.at_vgs(DEVICE, table, l_um, vds, vref - vds,
                                        vdd - vref + vds).id_a_per_um - spec["i_max_a"]
        vgs_top = float(lookup.load_table(DEVICE, table)["axes"][3][-1])
        hi = min(grid[-1], vref, vgs_top - (vdd - vref))
    else:
        raise SpecError("direction must be +1 or -1")

    lo = grid[0]
    a, b = excess(lo), excess(hi)
    if a >= 0 and b > 0:
        # A root below the tables' least V_DS is taken linear from 0 V, as the ladder is in
        # deep triode there.
        return vref + direction * lo * spec["i_max_a"] / (spec["i_max_a"] + a)
    if not a < 0 < b:
        raise SpecError(f"{corner}: the node at {'+' if direction > 0 else '-'}I_max lies "
                        f"outside V_DS {lo:g} .. {hi:g} V of the tables")
    vds = optimize.brentq(excess, lo, hi, xtol=1e-7)
    return vref + direction * vds


# Mismatch of an element

def element_sigma(record, w_um, l_um, m, gm_id0_per_v):
    """sigma(g) / g (a fraction) of an element of m units: sigma_beta^2 + (gm/ID sigma_VT)^2."""
    fit = record["fit"][DEVICE]
    s_beta = float(mismatch.sigma_of(mismatch.coefficients(fit["beta"]), w_um, l_um, m)) / 100
    s_vt_v = float(mismatch.sigma_of(mismatch.coefficients(fit["vt"]), w_um, l_um, m)) / 1e3
    return math.hypot(s_beta, gm_id0_per_v * s_vt_v)


def element_sigmas(bits, record, w_um, l_um, gm_id0_per_v, apart=False):
    """{element: sigma(g) / g} as the schematic draws it, one device of m units whose mismatch is
    drawn once for all m. With apart, as the layout draws it: m single units drawn one by one,
    which gives sigma / sqrt(m). The engine sizes for the first, the larger."""
    return {(kind, k): (element_sigma(record, w_um, l_um, 1, gm_id0_per_v) / math.sqrt(m)
                        if apart else element_sigma(record, w_um, l_um, m, gm_id0_per_v))
            for kind, k, m in ladder.elements_of(bits, UNITS["switch"], UNITS["series"],
                                                 UNITS["term"])}


@lru_cache(maxsize=None)
def sensitivity_matrix(bits):
    """(element keys, array [code, element] of dF/d eps) at DC."""
    elements = ladder.elements_of(bits, UNITS["switch"], UNITS["series"], UNITS["term"])
    sensitivities = ladder.sensitivities(bits, elements)
    keys = [(kind, k) for kind, k, _ in elements]
    return keys, np.array([[sensitivities[c][e] for e in keys] for c in range(2 ** bits)])


def code_sigmas(bits, sigmas):
    """(sigma F per code, sigma DNL per step, sigma INL per code), DNL and INL in LSB.

    A step is indexed by its upper code, and step 0 is 0."""
    keys, s = sensitivity_matrix(bits)
    e = np.array([sigmas[k] for k in keys])
    n = 2 ** bits
    sigma_f = np.sqrt((s ** 2) @ (e ** 2))
    ds = np.diff(s, axis=0)
    sigma_dnl = np.concatenate([[0.0], n * np.sqrt((ds ** 2) @ (e ** 2))])
    return sigma_f, sigma_dnl, n * sigma_f


def worst_of(sigmas, samples, probability):
    """The x that the worst |error| over `samples` samples of normal errors exceeds with the
    given probability, by the union bound samples x sum 2 Q(x / sigma) = probability.

    It is a bound from above, because the errors are correlated."""
    s = np.asarray([x for x in sigmas if x > 0], dtype=float)
    if not len(s):
        return 0.0

    def excess(x):
        return samples * float(np.sum(2 * stats.norm.sf(x / s))) - probability

    hi = float(s.max()) * 20
    return float(optimize.brentq(excess, float(s.max()) * 1e-3, hi, xtol=1e-9))


def matching_figures(spec, record, w_um, l_um, gm_id0):
    sigmas = element_sigmas(spec["bits"], record, w_um, l_um, gm_id0)
    _, sigma_dnl, sigma_inl = code_sigmas(spec["bits"], sigmas)
    p, n = spec["fail_probability"], spec["samples"]
    return worst_of(sigma_dnl[1:], n, p), worst_of(sigma_inl, n, p)


def matching_ok(spec, record, w_um, l_um, gm_id0):
    dnl, inl = matching_figures(spec, record, w_um, l_um, gm_id0)
    return (spec["margin"] * dnl <= spec["dnl_max_lsb"]
            and spec["margin"] * inl <= spec["inl_max_lsb"])


def match_w_min(spec, record, l_um, gm_id0):
    """The smallest W_u (um, inside the law's range) meeting the matching rows at L; None if
    none does."""
    w_lo, w_hi = record["fit_range"]["w_um"]
    if not matching_ok(spec, record, w_hi, l_um, gm_id0):
        return None
    if matching_ok(spec, record, w_lo, l_um, gm_id0):
        return w_lo
    lo, hi = w_lo, w_hi
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        if matching_ok(spec, record, mid, l_um, gm_id0):
            hi = mid
        else:
            lo = mid
        if hi - lo < GRID_UM / 4:
            break
    return hi


# Phase, noise and offset

def phase_lag_deg(spec, l_um, vref_v, corners=None):
    """(worst lag of F(d) in degrees at f_hz over the code range, where) at every corner of the
    ranges at the lowest supply."""
    worst = (0.0, "")
    first, last = spec["codes"]
    vdd = min(spec.get("vdd_range_v", [spec["vdd_v"]]))
    for corner in corners or spec.get("range_corners", spec["corners"]):
        # Per um of W is enough, as the time constant does not depend on W.
        bias = unit_bias(corner, l_um, vref_v, vdd)
        g_u, c_u = bias["g_s_per_um"], bias["c_f_per_um"]
        for code in range(first, last + 1):
            f = ladder.fraction(spec["bits"], code, g_u, c_u=c_u, freq_hz=spec["f_hz"])
            lag = -math.degrees(np.angle(f))
            if lag > worst[0]:
                worst = (lag, f"{corner}, {vdd:g} V, code {code}")
    return worst


def noise_na_rms(spec, g_u, code, temp_c=27):
    """Thermal noise current at `out` (held) with the input open, nA rms over the band.

    The units at V_DS = 0 have the thermal noise of their conductance, 4 k T G_out."""
    g_out = ladder.out_conductance(spec["bits"], code, g_u)
    f1, f2 = spec["band_hz"]
    return 1e9 * math.sqrt(4 * K_B * (temp_c + 273.15) * g_out * (f2 - f1))


def offset_na(spec, design, code, corner):
    """Gate-current offset into `out` at zero input, nA.

    Every unit whose gate is at vdd injects its gate current half at each end, and the ladder
    divides it. The off switches (gate at vss, V_GS = -vref) are left out."""
    bias = unit_bias(corner, design["l_um"], design["vref_v"], spec["vdd_v"])
    i_unit = bias["ig_a_per_um2"] * design["w_um"] * design["l_um"]
    bits = spec["bits"]
    inject = {}
    for kind, k, m in ladder.elements_of(bits, UNITS["switch"], UNITS["series"], UNITS["term"]):
        if kind in ("out", "dump") and bool(code >> k & 1) != (kind == "out"):
            continue
        a, b = ladder._terminals(kind, k)
        for where in (a, b):
            inject[where] = inject.get(where, 0.0) + m * i_unit / 2
    g_u = bias["g_s_per_um"] * design["w_um"]
    _, i_out, _ = ladder.solve(bits, code, g_u, inject=inject, i_in=0.0)
    return 1e9 * i_out.real


# Search

def _round_up(x, step=GRID_UM):
    return math.ceil(x / step - 1e-9) * step


def _round_down(x, step=GRID_UM):
    return math.floor(x / step + 1e-9) * step


def longest_l(spec, record, vref_v):
    """The longest L (um) of the law's range whose phase lag holds; None where even the shortest
    lags too much. The time constant goes as L^2 and does not depend on W."""
    l_lo, l_hi = record["fit_range"]["l_um"]
    if phase_lag_deg(spec, l_lo, vref_v)[0] > spec["max_lag_deg"]:
        return None
    if phase_lag_deg(spec, l_hi, vref_v)[0] <= spec["max_lag_deg"]:
        return l_hi
    a, b = l_lo, l_hi
    while b - a > spec["l_step_um"] / 4:
        mid = 0.5 * (a + b)
        if phase_lag_deg(spec, mid, vref_v)[0] <= spec["max_lag_deg"]:
            a = mid
        else:
            b = mid
    return a


def design_at(spec, record, vref_v):
    """The best design at one vref: {'vref_v', 'l_um', 'w_um', 'r2r_ohm', 'bounds'}, or
    {'fail': the input and bound that leave none}."""
    l_lo, l_hi = record["fit_range"]["l_um"]
    vdd = spec["vdd_v"]

    def window_w(l):
        return window_w_min(spec, l, vref_v)

    def matching_w(l):
        return match_w_min(spec, record, l, unit_bias("tt", l, vref_v, vdd)["gm_id0_per_v"])

    if window_w(l_lo) is None:
        return {"fail": f"input.window_v = {spec['window_v']} V: no room inside it, less "
                        f"input.margin_v = {spec['window_margin_v']} V, for the input node at "
                        f"+-{spec['i_max_a'] * 1e6:g} uA"}
    l_phase = longest_l(spec, record, vref_v)
    if l_phase is None:
        return {"fail": f"phase.max_lag_deg = {spec['max_lag_deg']}: even the law's shortest L "
                        f"({l_lo:g} um) lags more at {spec['f_hz'] / 1e6:g} MHz"}

    def matched_at_window(l):
        w_match = matching_w(l)
        return w_match is not None and w_match <= window_w(l)[0]

    # shortest L matched at the window's W
    bounds = {}
    if matched_at_window(l_lo):
        l_star = l_lo
    elif matched_at_window(l_phase):
        a, b = l_lo, l_phase
        while b - a > spec["l_step_um"] / 4:
            mid = 0.5 * (a + b)
            if matched_at_window(mid):
                b = mid
            else:
                a = mid
        l_star = b
    else:
        l_star = None

    # L on the search step
    step = spec["l_step_um"]
    if l_star is not None:
        l_um = min(_round_up(l_star, step), _round_down(l_phase, step))
        if not matched_at_window(l_um):
            l_um = _round_down(l_phase, step)
    else:
        l_um = _round_down(l_phase, step)
        bounds["l_um"] = "the phase lag at f_mhz (phase.max_lag_deg)"

    # W at that L
    w_match = matching_w(l_um)
    if w_match is None:
        return {"fail": f"rows.dnl_max_lsb = {spec['dnl_max_lsb']}, rows.inl_max_lsb = "
                        f"{spec['inl_max_lsb']} with phase.max_lag_deg = {spec['max_lag_deg']}: "
                        f"at L = {l_um:g} um, the longest the phase lag allows, no W within the "
                        f"mismatch law's range meets the matching rows"}
    w_window, window_where = window_w(l_um)
    w_um = _round_up(max(w_match, w_window))
    if w_window >= w_match:
        bounds["r2r"] = f"the input window (input.window_v) at {window_where}"
        bounds["l_um"] = bounds.get("l_um", "the matching rows (rows.dnl_max_lsb, rows.inl_max_lsb"
                                    ", rows.margin) at the window's W / L")
    else:
        bounds["w_um"] = "the matching rows (rows.dnl_max_lsb, rows.inl_max_lsb, rows.margin)"
        bounds["r2r"] = "the matching rows at the longest L the phase lag allows"
    g_u = unit_bias("tt", l_um, vref_v, vdd)["g_s_per_um"] * w_um
    return {"vref_v": vref_v, "l_um": round(l_um, 4), "w_um": round(w_um, 4),
            "r2r_ohm": 1.0 / (UNITS["switch"] * g_u), "bounds": bounds,
            "gate_area_um2": w_um * l_um * units_total(spec["bits"])}


def units_total(bits):
    return sum(m for _, _, m in ladder.elements_of(bits, UNITS["switch"], UNITS["series"],
                                                   UNITS["term"]))


def why_none(spec, record, tried):
    """The bound that leaves no design: the matching rows even at the law's largest unit, else
    the reason that most vrefs of the search gave."""
    w_hi, l_hi = record["fit_range"]["w_um"][1], record["fit_range"]["l_um"][1]
    vdd = spec["vdd_v"]
    vrefs = spec["vref_candidates"]
    if not any(matching_ok(spec, record, w_hi, l_hi,
                           unit_bias("tt", l_hi, v, vdd)["gm_id0_per_v"]) for v in vrefs):
        dnl, inl = matching_figures(spec, record, w_hi, l_hi,
                                    unit_bias("tt", l_hi, vrefs[0], vdd)["gm_id0_per_v"])
        return (f"rows.dnl_max_lsb = {spec['dnl_max_lsb']} / rows.inl_max_lsb = "
                f"{spec['inl_max_lsb']} LSB: no unit within the mismatch law's range (up to "
                f"{w_hi:g} x {l_hi:g} um) meets them; the largest gives {spec['margin']:g} x "
                f"{dnl:.3f} / {inl:.3f} LSB over {spec['samples']} samples")
    reasons = [d["fail"] for d in tried]
    common = max(set(reasons), key=reasons.count)
    return (f"{common} (at {reasons.count(common)} of the {len(vrefs)} vrefs of search.vref_v"
            + ("" if len(set(reasons)) == 1 else "; the others: " + "; ".join(
                sorted(set(reasons) - {common}))) + ")")


def size(spec, record):
    """The chosen design: the highest R_2R over the vref search, then the least gate area."""
    tried = [design_at(spec, record, v) for v in spec["vref_candidates"]]
    designs = [d for d in tried if "fail" not in d]
    if not designs:
        raise SpecError(f"{spec['source']}: {why_none(spec, record, tried)}")
    best_r = max(d["r2r_ohm"] for d in designs)
    near = [d for d in designs if d["r2r_ohm"] >= 0.995 * best_r]
    chosen = min(near, key=lambda d: d["gate_area_um2"])
    candidates = spec["vref_candidates"]
    chosen["bounds"]["vref_v"] = (f"search.vref_v's one value, {candidates[0]} V"
                                  if len(candidates) == 1
                                  else f"the highest R_2R over search.vref_v "
                                       f"{candidates[0]}..{candidates[-1]} V")
    return chosen


# Predictions

def unit_at(spec, design, corner):
    """(g_u in S, c_u in F) of the design's unit at a corner."""
    bias = unit_bias(corner, design["l_um"], design["vref_v"], spec["vdd_v"])
    return bias["g_s_per_um"] * design["w_um"], bias["c_f_per_um"] * design["w_um"]


def design_sigmas(spec, record, design, apart=False):
    gm_id0 = unit_bias("tt", design["l_um"], design["vref_v"], spec["vdd_v"])["gm_id0_per_v"]
    sigmas = element_sigmas(spec["bits"], record, design["w_um"], design["l_um"], gm_id0, apart)
    return sigmas, code_sigmas(spec["bits"], sigmas)


def predict_codes(spec, record, design):
    """One row a code: F, ratio error, sigmas, R_in, G_out, noise, offsets, phase (pandas)."""
    import pandas as pd
    bits = spec["bits"]
    n = 2 ** bits
    _, (sigma_f, sigma_dnl, sigma_inl) = design_sigmas(spec, record, design)
    g_tt, c_tt = unit_at(spec, design, "tt")
    rows = []
    for code in range(n):
        f = ladder.fraction(bits, code, g_tt).real
        f_ac = ladder.fraction(bits, code, g_tt, c_u=c_tt, freq_hz=spec["f_hz"])
        row = {"code": code, "f": f,
               "ratio_err_db": 20 * math.log10(f / (code / n)) if code else 0.0,
               "sigma_f": sigma_f[code], "sigma_dnl_lsb": sigma_dnl[code],
               "sigma_inl_lsb": sigma_inl[code],
               "r_in_kohm": 1e-3 / ladder.input_conductance(bits, code, g_tt),
               "g_out_us": 1e6 * ladder.out_conductance(bits, code, g_tt),
               "noise_na_rms": noise_na_rms(spec, g_tt, code, TEMP_C["tt"]),
               "lag_deg": -math.degrees(np.angle(f_ac)) if code else 0.0}
        for corner in spec["corners"]:
            row[f"offset_na_{corner}"] = offset_na(spec, design, code, corner)
        rows.append(row)
    return pd.DataFrame(rows)


def predict_pair(spec, record, design):
    """One row a d1 of the code range for the gain cell's two ladders in an ideal loop.

    CD1 is at d1 and CD2 at d2 = 2^bits - 1 - d1, with independent draws. A row holds the gain
    F1 / F2 (linear), the gain error and step (dB), and the sigma of gain and of step (dB)."""
    import pandas as pd
    bits = spec["bits"]
    top = 2 ** bits - 1
    sigmas, _ = design_sigmas(spec, record, design)
    keys, s = sensitivity_matrix(bits)
    e = np.array([sigmas[k] for k in keys])
    f = np.array([ladder.fraction(bits, c).real for c in range(top + 1)])
    db = 20 / math.log(10)
    first, last = spec["codes"]
    rows = []
    for d1 in range(first, last + 1):
        d2 = top - d1
        gain = f[d1] / f[d2]
        sigma_gain = db * math.hypot(math.sqrt((s[d1] / f[d1]) ** 2 @ e ** 2),
                                     math.sqrt((s[d2] / f[d2]) ** 2 @ e ** 2))
        row = {"d1": d1, "d2": d2, "gain": gain,
               "gain_err_db": db * math.log(gain / (d1 / d2)), "sigma_gain_db": sigma_gain}
        if d1 < last:
            step_cd1 = s[d1 + 1] / f[d1 + 1] - s[d1] / f[d1]
            step_cd2 = s[d2 - 1] / f[d2 - 1] - s[d2] / f[d2]
            row["step_db"] = db * math.log((f[d1 + 1] / f[d2 - 1]) / gain)
            row["sigma_step_db"] = db * math.sqrt(step_cd1 ** 2 @ e ** 2 + step_cd2 ** 2 @ e ** 2)
        else:
            row["step_db"] = float("nan")
            row["sigma_step_db"] = float("nan")
        rows.append(row)
    return pd.DataFrame(rows)


def summary(spec, record, design, codes):
    """Figures of the design for sizes.toml's [engine] table and the command's output."""
    _, (_, sigma_dnl, sigma_inl) = design_sigmas(spec, record, design)
    p, n = spec["fail_probability"], spec["samples"]
    first, last = spec["codes"]

    # matching, as drawn in the schematic and as laid out
    out = {"r2r_kohm_tt": 1e-3 * design["r2r_ohm"],
           "gate_area_um2": design["gate_area_um2"],
           "dnl_worst_lsb": worst_of(sigma_dnl[1:], n, p),
           "inl_worst_lsb": worst_of(sigma_inl, n, p),
           "dnl_median_worst_lsb": worst_of(sigma_dnl[1:], n, 0.5),
           "inl_median_worst_lsb": worst_of(sigma_inl, n, 0.5)}
    _, (_, apart_dnl, apart_inl) = design_sigmas(spec, record, design, apart=True)
    out["dnl_median_worst_laid_out_lsb"] = worst_of(apart_dnl[1:], n, 0.5)
    out["inl_median_worst_laid_out_lsb"] = worst_of(apart_inl, n, 0.5)

    # phase, window and input resistance
    lag, where = phase_lag_deg(spec, design["l_um"], design["vref_v"])
    out["lag_deg"], out["lag_at"] = lag, where
    w_window, window_where = window_w_min(spec, design["l_um"], design["vref_v"])
    out["window_w_min_um"], out["window_binds_at"] = w_window, window_where
    for corner in spec["corners"]:
        g, _ = unit_at(spec, design, corner)
        out[f"r_in_kohm_{corner}"] = 1e-3 / (2 * UNITS["switch"] * g)

    # noise at the gain cell's output
    top = 2 ** spec["bits"] - 1
    d2 = top - last
    noise = math.hypot(codes.noise_na_rms[last], codes.noise_na_rms[d2]) / codes.f[d2]
    out["noise_out_na_rms"] = noise
    out["noise_share_met"] = bool(noise <= spec["share_na_rms"])
    return out


# Output files

def _toml_value(value):
    import json
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return f"{value:.6g}"


def sizes_text(spec, design, figures, command):
    driver = spec["driver"]
    bounds = "\n".join(f"# {k}: {v}" for k, v in sorted(design["bounds"].items()))
    figure_lines = "\n".join(f"{k} = {_toml_value(v)}" for k, v in figures.items())
    return f"""# Generated by `{command}` (weave_ladder/divider/engine.py) from {spec['source']}; do not edit.
# Sizes of {spec['name']}, the one source of sizes for its schematic and layout. The engine
# sized the unit from the project's data only (data/char: the gm/ID tables and the fitted
# mismatch law). The bounds that decided:
{bounds}

[cell]
name = "{spec['name']}"
bits = {spec['bits']}

[unit]                # the one unit of the ladder: sg13_lv_nmos, ng = 1
w_um = {design['w_um']:.3f}
l_um = {design['l_um']:.3f}

[ladder]              # units in parallel per element; each element at least 2 (point symmetry)
switch_units = {UNITS['switch']}
series_units = {UNITS['series']}
term_units = {UNITS['term']}

[vref]
v = {design['vref_v']:.3f}
reason = "the engine's choice: {design['bounds']['vref_v']}; gate drive vdd (on) and vss (off)"

[driver]              # two own CMOS inverters a bit (from the specification)
nmos_w_um = {driver['nmos_w_um']}
nmos_l_um = {driver['nmos_l_um']}
pmos_w_um = {driver['pmos_w_um']}
pmos_l_um = {driver['pmos_l_um']}

[layout]
rows = {spec['rows']}

[engine]              # the engine's figures for this design (predictions.csv has every code)
{figure_lines}
"""


def spec_name(path):
    """The spec's path as the generated files name it, relative to the project root where it lies
    inside it, so that a run from anywhere writes the same files."""
    full = Path(path).resolve()
    try:
        return full.relative_to(project.project_root()).as_posix()
    except ValueError:
        return str(path)


def main(argv=None):
    from weave_ladder.common.args import Parser, UsageError
    from weave_ladder.common.files import OutError, check_out_folder, write_all
    from weave_ladder.char.lookup import OutsideTable
    from weave_ladder.char.characterise import CharError
    from weave_ladder.common.sizes import SizesError, check_sizes
    parser = Parser(prog="weave-ladder size", description=__doc__,
                    formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("spec", help="the design input, e.g. specs/dac6.toml")
    parser.add_argument("--root", default=None, help="the project root (default: "
                        "WEAVE_LADDER_ROOT, else the current folder)")
    parser.add_argument("--out", default=None,
                        help="the folder of sizes.toml and predictions (default: "
                             "designs/NAME of the project root, NAME the spec file's stem)")

    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    if args.root is not None:
        os.environ[project.ROOT_ENV] = str(Path(args.root).resolve())

    # size and predict
    try:
        out = Path(args.out) if args.out else \
            project.project_root() / "designs" / Path(args.spec).stem
        check_out_folder(out)
        shown = spec_name(args.spec)
        command = f"weave-ladder size {shown}"
        spec = load_spec(args.spec)
        spec["source"] = shown
        record = mismatch.read_record(project.char_dir() / "mismatch.json")
        design = size(spec, record)
        codes = predict_codes(spec, record, design)
        pair = predict_pair(spec, record, design)
        figures = summary(spec, record, design, codes)
        text = sizes_text(spec, design, figures, command)
        check_sizes(tomllib.loads(text), f"the sizes that {command} made")
    except (SpecError, mismatch.MismatchError, kit.KitError, CharError, OutsideTable,
            project.ProjectError, SizesError, OutError) as err:
        print(f"weave-ladder size: {err}", file=sys.stderr)
        return 2

    # write and report
    head = [f"Generated by `{command}` (weave_ladder/divider/engine.py); do not edit.",
            f"{spec['name']}: unit {design['w_um']:.3f} / {design['l_um']:.3f} um, vref "
            f"{design['vref_v']:.3f} V; sigmas at tt 27 C from the fitted mismatch law."]
    write_all({
        out / "sizes.toml": text,
        out / "predictions.csv": tables.csv_text(codes, head + [
            "Per code: F, ratio error (dB), sigma of F, DNL sigma of the step from code - 1 "
            "(LSB), INL sigma (LSB), R_in and G_out at tt, noise at out (nA rms, input open, "
            "band of the spec), phase lag at the spec's frequency (deg), gate-current offset at "
            "out per corner (nA)."], DIGITS),
        out / "predictions_pair.csv": tables.csv_text(pair, head + [
            "Per d1: the gain cell's two ladders in an ideal loop: gain F(d1) / F(d2) (linear), "
            "gain error and step to d1 + 1 (dB), sigma of gain and of step (dB)."], DIGITS),
    })
    print(f"size: {spec['name']}: W_u = {design['w_um']:.3f} um, L_u = {design['l_um']:.3f} um, "
          f"vref = {design['vref_v']:.3f} V, R_2R = {figures['r2r_kohm_tt']:.3f} kohm at tt, "
          f"gate area {figures['gate_area_um2']:.1f} um2")
    for k, v in sorted(design["bounds"].items()):
        print(f"bound {k}: {v}")
    print(f"worst DNL {figures['dnl_worst_lsb']:.3f} LSB, INL {figures['inl_worst_lsb']:.3f} LSB "
          f"over {spec['samples']} samples at {spec['fail_probability']:g} (limits "
          f"{spec['dnl_max_lsb']}, {spec['inl_max_lsb']}, margin {spec['margin']})")
    print(f"phase lag {figures['lag_deg']:.2f} deg at {spec['f_hz'] / 1e6:g} MHz ({figures['lag_at']})"
          f"; ladders' noise at the gain cell's output {figures['noise_out_na_rms']:.2f} nA rms "
          f"at d1 = {spec['codes'][1]} (share {spec['share_na_rms']} nA: "
          f"{'met' if figures['noise_share_met'] else 'missed'})")
    print(f"wrote {out / 'sizes.toml'}, predictions.csv, predictions_pair.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
