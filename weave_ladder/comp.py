"""The gain cell's loop in the engine's own model: the two dividers as RC lines (weave_ladder.ladder,
design review DR-06) and the transconductor's small-signal network at its DC operating point
(weave_ladder.ota), both from the characterisation tables; the loop gain T by Middlebrook's
double injection at the transconductor's input (weave_ladder.loopgain, the same formula as the
loop bench), the closed-loop Iout / Iin, and the choice of the one cap_cmim.

    network(ota_devs, op, corner, ladder, cap_w_um, d1)   the linear network at one code
    loop_gain(net, f_hz)                                  T (complex array)
    closed_loop(net, f_hz)                                Iout / Iin (complex array)
    cap_f(w_um, l_um, corner)                             the cap_cmim's capacitance
"""
import math

import numpy as np

from weave_ladder import ladder, loopgain, ota

CAP_AREA_F_PER_UM2 = 1.5e-15       # the kit's cmim: cap_carea (cornerCAP.lib, cap_typ)
CAP_EDGE_F_PER_UM = 40e-18         # CJSW of its cmim_core model
CAP_K = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
CAP_OF = {"tt": "typ", "ss_cold": "wcs", "ss_hot": "wcs", "ff_cold": "bcs", "ff_hot": "bcs",
          "sf_cold": "typ", "sf_hot": "typ", "fs_cold": "typ", "fs_hot": "typ"}
BITS = 6


def cap_f(w_um, l_um, corner, cap=None):
    """The cap_cmim's capacitance at a MOS corner with the cap's own corner (typ, wcs, bcs; the
    one the specification pairs with the MOS corner where not given), on both the area and the
    edge terms, as cornerCAP.lib scales them."""
    k = CAP_K[cap or CAP_OF[corner]]
    return k * (CAP_AREA_F_PER_UM2 * w_um * l_um + CAP_EDGE_F_PER_UM * 2 * (w_um + l_um))


def ladder_y(code, g_u, c_u, f_hz, elements=None):
    """2 x 2 admittance (in, out) of one divider at `code`, dump grounded, every element an RC
    line of its units' conductance and gate capacitance (the gates are AC ground)."""
    elements = elements or ladder.elements_of(BITS)
    n = BITS + 1                       # nodes 0..BITS-1 the ladder's, BITS = out
    y = np.zeros((n, n), dtype=complex)
    for kind, k, units in elements:
        if kind in ("out", "dump") and bool(code >> k & 1) != (kind == "out"):
            continue
        y11, y12 = ladder.rc_line_y(units * g_u, units * c_u, f_hz)
        a, b = ladder._terminals(kind, k)
        b = BITS if b == "out" else b
        y[a, a] += y11
        if isinstance(b, int):
            y[b, b] += y11
            y[a, b] += y12
            y[b, a] += y12
    ports = [BITS - 1, BITS]           # in (the MSB node), out
    inner = [i for i in range(n) if i not in ports]
    ypp = y[np.ix_(ports, ports)]
    ypi = y[np.ix_(ports, inner)]
    yip = y[np.ix_(inner, ports)]
    yii = y[np.ix_(inner, inner)]
    return ypp - ypi @ np.linalg.solve(yii, yip)


class Network:
    """The small-signal network at one corner and code: node list, the frequency-independent
    conductance stamps, the capacitance stamps, and the two dividers."""

    def __init__(self, ota_devs, op, corner, unit, cap_w_um, d1, cap=None):
        self.corner, self.d1, self.d2 = corner, d1, 63 - d1
        self.unit = unit                            # {'g_u': S, 'c_u': F} of one ladder unit
        names = [n for n in ota.NODES if n != "vx"] + ["vxg", "vx", "fb", "in", "out"]
        self.idx = {n: i for i, n in enumerate(names)}
        self.n = len(names)
        self.g = np.zeros((self.n, self.n))
        self.c = np.zeros((self.n, self.n))
        vdd = op.v["vdd"]
        self.gm_of, self.terminals_of = {}, {}
        for name, dev in ota_devs.items():
            gm, gds, gmb, cgs, cgd, cdb, csb, sign = ota.linearise(dev, op.v, corner, vdd)
            d, g, s = dev["d"], dev["g"], dev["s"]
            if sign < 0:
                d, s = s, d
            if name == "M2":
                g = "vxg"
            self.gm_of[name] = gm
            self.terminals_of[name] = (d, g, s)
            self._device(dev["type"], d, g, s, gm, gds, gmb)
            self._cap(g, s, cgs)
            self._cap(g, d, cgd)
            self._cap(d, None, cdb)
            self._cap(s, None, csb)
        self._cap(ota.CAP["plus"], ota.CAP["minus"], cap_f(cap_w_um, cap_w_um, corner, cap))

    def _i(self, node):
        return None if node in ("vdd", "vss", "vref") else self.idx[node]

    def _stamp(self, m, a, b, value):
        ia, ib = self._i(a) if a else None, self._i(b) if b else None
        if ia is not None:
            m[ia, ia] += value
        if ib is not None:
            m[ib, ib] += value
        if ia is not None and ib is not None:
            m[ia, ib] -= value
            m[ib, ia] -= value

    def _cap(self, a, b, c):
        self._stamp(self.c, a, b, c)

    def _vccs(self, out_p, out_n, ctl_p, ctl_n, gm):
        """A current gm (v(ctl_p) - v(ctl_n)) flowing from out_p through the element to out_n."""
        for o, so in ((out_p, 1.0), (out_n, -1.0)):
            io = self._i(o)
            if io is None:
                continue
            for c, sc in ((ctl_p, 1.0), (ctl_n, -1.0)):
                ic = self._i(c)
                if ic is not None:
                    self.g[io, ic] += so * sc * gm

    def _device(self, t, d, g, s, gm, gds, gmb):
        if t == "n":                 # current d -> s = gm v_gs + gds v_ds - gmb v_s
            self._vccs(d, s, g, s, gm)
            self._vccs(d, s, d, s, gds)
            self._vccs(d, s, "vss", s, gmb)
        else:                        # current s -> d = gm v_sg + gds v_sd + gmb v_s
            self._vccs(s, d, s, g, gm)
            self._vccs(s, d, s, d, gds)
            self._vccs(s, d, s, "vss", gmb)

    def matrix(self, f_hz, join=True, cut=False):
        """Y at f_hz with the dividers; the output node held (a row that holds v(out) = 0);
        join ties vxg to vx (the closed loop)."""
        y = self.g + 2j * math.pi * f_hz * self.c
        y = y.astype(complex)
        for code, port_in in ((self.d1, "in"), (self.d2, "fb")):
            yl = ladder_y(code, self.unit["g_u"], self.unit["c_u"], f_hz)
            ii, ix = self.idx[port_in], self.idx["vx"]
            y[np.ix_([ii, ix], [ii, ix])] += yl
        io = self.idx["out"]
        y[io, :] = 0.0
        y[io, io] = 1.0
        if join:
            ig, ix = self.idx["vxg"], self.idx["vx"]
            y[ix, :] += y[ig, :]
            y[ig, :] = 0.0
            y[ig, ig], y[ig, ix] = 1.0, -1.0
        return y


def out_current(net, y_unheld_row, v):
    """The current the out copy pushes into the out node (held at AC ground)."""
    return -(y_unheld_row @ v)


def closed_loop(net, f_hz):
    """Iout / Iin at each frequency: 1 A into CD1's input, out held; the current into out."""
    h = []
    io, ii = net.idx["out"], net.idx["in"]
    for f in f_hz:
        y = net.matrix(f)
        full = (net.g + 2j * math.pi * f * net.c).astype(complex)
        rhs = np.zeros(net.n, dtype=complex)
        rhs[ii] = 1.0
        v = np.linalg.solve(y, rhs)
        h.append(full[io, :] @ v)       # the current the network drives into out (into AC ground)
    return np.array(h)


def loop_gain(net, f_hz):
    """T at each frequency by Middlebrook's double injection at the break between the dividers'
    vx and the transconductor's input vxg (weave_ladder.loopgain.return_ratio)."""
    ig, ix = net.idx["vxg"], net.idx["vx"]
    tv, ti = [], []
    for f in f_hz:
        y = net.matrix(f, join=False)
        # voltage injection: v(vxg) - v(vx) = 1 with the current through the source continuous
        a = np.zeros((net.n + 1, net.n + 1), dtype=complex)
        a[:net.n, :net.n] = y
        a[ig, net.n] += 1.0             # source current leaves vx ... enters vxg
        a[ix, net.n] -= 1.0
        a[net.n, ig], a[net.n, ix] = 1.0, -1.0
        rhs = np.zeros(net.n + 1, dtype=complex)
        rhs[net.n] = 1.0
        v = np.linalg.solve(a, rhs)
        tv.append(-v[ix] / v[ig])
        # current injection: vxg and vx joined through a 0 V link carrying i_f (toward vxg)
        b = np.zeros((net.n + 1, net.n + 1), dtype=complex)
        b[:net.n, :net.n] = y
        b[ig, net.n] -= 1.0            # link current i_f flows from the joint into vxg's side
        b[ix, net.n] += 1.0
        b[net.n, ig], b[net.n, ix] = 1.0, -1.0
        rhs = np.zeros(net.n + 1, dtype=complex)
        rhs[ix] = 1.0                  # 1 A injected at the joint (vx side of the link)
        v = np.linalg.solve(b, rhs)
        i_f = v[net.n]                 # toward the forward side (the gate)
        i_r = 1.0 - i_f                # into the return side (the dividers)
        ti.append(-i_r / i_f)
    return loopgain.return_ratio(np.array(tv), np.array(ti))


# == the engine, part 2: the gain cell's transconductor and compensation ======================

import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
import tomllib
from pathlib import Path

from weave_ladder import engine, kit, mismatch, project, tables

K_B = 1.380649e-23
GAMMA = 2.0 / 3.0                  # channel thermal noise factor the noise estimate assumes
SEARCH_CODES = (13, 15, 16, 20, 24, 32, 40, 50)
F_HZ = np.logspace(0, 9, 181)      # 1 Hz .. 1 GHz, 20 points a decade
OUT_DEVICES = ("MOPF", "MCPF", "MONF", "MCNF", "MOPO", "MCPO", "MONO", "MCNO")
DIGITS = 6


class CellSpecError(ValueError):
    """A gain-cell specification the engine refuses; the message names the key and the bound."""


def _get(data, dotted, source):
    cur = data
    for part in dotted.split("."):
        if not isinstance(cur, dict) or part not in cur:
            raise CellSpecError(f"{source}: no key '{dotted}'")
        cur = cur[part]
    return cur


def _num(data, dotted, source, lo, hi, integer=False):
    v = _get(data, dotted, source)
    ok = isinstance(v, int) if integer else isinstance(v, (int, float))
    if isinstance(v, bool) or not ok or not math.isfinite(v) or not lo <= v <= hi:
        raise CellSpecError(f"{source}: key '{dotted}' = {v!r} must be a "
                            f"{'whole ' if integer else ''}number in {lo} .. {hi}")
    return v


def check_spec(data, source):
    s = {"source": source}
    if _get(data, "cell.kit", source) != kit.KIT:
        raise CellSpecError(f"{source}: key 'cell.kit' = {data['cell']['kit']!r}: the engine "
                            f"sizes for {kit.KIT} only")
    kit.kit_root()
    s["name"] = _get(data, "cell.name", source)
    s["ota"] = _get(data, "cell.ota", source)
    s["divider"] = _get(data, "cell.divider", source)
    s["divider_spec"] = _get(data, "cell.divider_spec", source)
    s["codes"] = (_num(data, "cell.first_code", source, 1, 62, True),
                  _num(data, "cell.last_code", source, 1, 62, True))
    if s["codes"][0] + s["codes"][1] != 63 or s["codes"][0] >= s["codes"][1]:
        raise CellSpecError(f"{source}: cell.first_code + cell.last_code must be 63 (d2 = 63 - "
                            f"d1 spans the same range)")
    s["vdd_v"] = _num(data, "supply.vdd_v", source, 1.08, 1.32)
    s["corners"] = _get(data, "supply.corners", source)
    if not isinstance(s["corners"], list) or not s["corners"] or \
            any(c not in ota.CORNER_TABLE for c in s["corners"]):
        raise CellSpecError(f"{source}: supply.corners must list corners of "
                            f"{sorted(ota.CORNER_TABLE)}")
    s["idd_max_a"] = 1e-6 * _num(data, "budget.idd_max_ua", source, 1, 1e4)
    s["trim_reserve_a"] = 1e-6 * _num(data, "budget.trim_reserve_ua", source, 0, 1e4)
    s["margin_a"] = 1e-6 * _num(data, "budget.margin_ua", source, 0, 1e4)
    s["ibias_a"] = 1e-6 * _num(data, "bias.ibias_ua", source, 0.05, 100)
    s["pmos_rail_gain"] = _num(data, "bias.pmos_rail_gain", source, 0.5, 2)
    s["i_peak_a"] = 1e-6 * _num(data, "signal.i_peak_ua", source, 0.01, 1e3)
    s["headroom_v"] = _num(data, "signal.headroom_v", source, -0.5, 0.5)
    s["f_gain_hz"] = _num(data, "loop.f_gain_hz", source, 1, 1e7)
    s["t_min"] = _num(data, "loop.t_min", source, 1, 1e6)
    s["peaking_max_db"] = _num(data, "loop.peaking_max_db", source, 0.01, 20)
    s["bw_min_hz"] = 1e6 * _num(data, "loop.bw_min_mhz", source, 1e-3, 1e3)
    side = _get(data, "loop.cap_side_um", source)
    if not (isinstance(side, list) and len(side) == 2 and all(isinstance(x, int) for x in side)
            and 5 <= side[0] <= side[1] <= 200):
        raise CellSpecError(f"{source}: loop.cap_side_um must be [from, to] whole um in 5..200")
    s["cap_sides"] = list(range(side[0], side[1] + 1))
    devs = _get(data, "ota.devices", source)
    for name, *_ in ota.TOPOLOGY:
        if name not in devs:
            raise CellSpecError(f"{source}: no key 'ota.devices.{name}'")
        d = devs[name]
        _num(devs, f"{name}.l_um", f"{source}: ota.devices", 0.5, 10)
        _num(devs, f"{name}.m", f"{source}: ota.devices", 1, 64, True)
        for k in ("gm_id", "w_um"):
            if k in d:
                _num(devs, f"{name}.{k}", f"{source}: ota.devices", 0.15 if k == "w_um" else 3,
                     100 if k == "w_um" else 30)
    s["devices"] = {n: dict(d) for n, d in devs.items()}
    rng = _get(data, "ota.out_m.range", source)
    if not (isinstance(rng, list) and len(rng) == 2 and all(isinstance(x, int) for x in rng)
            and 1 <= rng[0] <= rng[1] <= 64):
        raise CellSpecError(f"{source}: ota.out_m.range must be [from, to] fingers in 1..64")
    s["out_m_range"] = rng
    s["trim"] = {"bits": _num(data, "trim.bits", source, 3, 8, True),
                 "w_um": _num(data, "trim.unit_w_um", source, 0.15, 100),
                 "l_um": _num(data, "trim.unit_l_um", source, 0.13, 100),
                 "switch_units": _num(data, "trim.switch_units", source, 2, 64, True),
                 "series_units": _num(data, "trim.series_units", source, 2, 64, True),
                 "term_units": _num(data, "trim.term_units", source, 2, 64, True),
                 "range_sigmas": _num(data, "trim.range_sigmas", source, 1, 10),
                 "i_start_a": 1e-6 * _num(data, "trim.i_start_ua", source, 0.01, 10),
                 "dnl_sigma_max": _num(data, "trim.dnl_sigma_max_steps", source, 0.01, 0.5)}
    check_ranges(data, source, s)
    copies = {}
    for kind in ("nmos", "pmos"):
        ls = _get(data, f"ota.copies.{kind}_l_um", source)
        if not (isinstance(ls, list) and ls and all(isinstance(x, (int, float)) and
                                                     not isinstance(x, bool) and 0.5 <= x <= 10
                                                     for x in ls) and ls == sorted(ls)):
            raise CellSpecError(f"{source}: ota.copies.{kind}_l_um must list lengths in 0.5 .. "
                                f"10 um, shortest first")
        copies[kind] = [float(x) for x in ls]
    s["copy_l_um"] = copies
    s["gain_err_max_db"] = _num(data, "ota.copies.gain_err_max_db", source, 0.01, 3)
    s["gain_sigmas"] = _num(data, "ota.copies.sigmas", source, 0.5, 6)
    return s


def check_ranges(data, source, s):
    """The operating ranges: the supply's range, the ibias tolerance, the mixed MOS corners and
    the corners whose cap_cmim also runs at its other extreme."""
    lo_hi = _get(data, "ranges.vdd_v", source)
    if not (isinstance(lo_hi, list) and len(lo_hi) == 2 and
            all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in lo_hi) and
            1.0 <= lo_hi[0] <= s["vdd_v"] <= lo_hi[1] <= 1.5):
        raise CellSpecError(f"{source}: ranges.vdd_v must be [low, high] in 1.0 .. 1.5 V around "
                            f"supply.vdd_v = {s['vdd_v']}")
    s["vdd_range_v"] = [float(x) for x in lo_hi]
    s["ibias_tol"] = _num(data, "ranges.ibias_tolerance", source, 0, 0.5)
    for key in ("mixed_corners", "cap_crossings"):
        got = _get(data, f"ranges.{key}", source)
        if not isinstance(got, list) or any(c not in ota.CORNER_TABLE for c in got):
            raise CellSpecError(f"{source}: ranges.{key} must list corners of "
                                f"{sorted(ota.CORNER_TABLE)}")
        s[key] = list(got)
    if any(CAP_OF[c] == "typ" for c in s["cap_crossings"]):
        raise CellSpecError(f"{source}: ranges.cap_crossings: a corner whose cap is typ has no "
                            f"other extreme")


def load_spec(path):
    path = Path(path)
    if not path.is_file():
        raise CellSpecError(f"spec: no file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise CellSpecError(f"{path}: not valid TOML: {err}") from None
    return check_spec(data, str(path))


def is_cell_spec(path):
    """True where the design input is a gain cell's (it has an [ota] table)."""
    try:
        return "ota" in tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError):
        return False


def divider_of(spec):
    """{'w_um', 'l_um', 'vref_v'} of the dividers: the dac6 engine's sizes."""
    path = project.project_root() / spec["divider"]
    if not path.is_file():
        raise CellSpecError(f"{spec['source']}: cell.divider = {spec['divider']}: no file "
                            f"(run `weave-ladder size specs/dac6.toml` first)")
    d = tomllib.loads(path.read_text())
    try:
        return {"w_um": float(d["unit"]["w_um"]), "l_um": float(d["unit"]["l_um"]),
                "vref_v": float(d["vref"]["v"]), "path": spec["divider"],
                "driver": {k: float(d["driver"][k]) for k in
                           ("nmos_w_um", "nmos_l_um", "pmos_w_um", "pmos_l_um")}}
    except (KeyError, TypeError, ValueError):
        raise CellSpecError(f"{spec['divider']}: no [unit] w_um, l_um, [vref] v or [driver] "
                            f"sizes") from None


def unit_of(divider, corner, vdd):
    b = engine.unit_bias(corner, divider["l_um"], divider["vref_v"], vdd)
    return {"g_u": b["g_s_per_um"] * divider["w_um"], "c_u": b["c_f_per_um"] * divider["w_um"]}


def with_out_m(spec, m):
    s = dict(spec)
    s["devices"] = {n: dict(d) for n, d in spec["devices"].items()}
    for n in OUT_DEVICES:
        s["devices"][n]["m"] = m
    return s


def op_spec(spec, divider):
    """The DC solve's inputs, with the trim divider's equivalent device at its mid code (the
    one of with_trim, or of the spec's [trim])."""
    out = {"vdd_v": spec["vdd_v"], "vref_v": divider["vref_v"], "ibias_a": spec["ibias_a"]}
    if "trim_op" in spec:
        out["trim"] = spec["trim_op"]
    elif "trim" in spec:
        out["trim"] = trim_op(spec["trim"])
    return out


# -- the offset trim: a PMOS current divider fed by MTF into the fold nodes ---------------------

def trim_elements(trim):
    return ladder.elements_of(trim["bits"], trim["switch_units"], trim["series_units"],
                              trim["term_units"])


def trim_w_eq_um(trim):
    """W of the one device that the trim divider acts as (its input conductance in units)."""
    g_in = ladder.input_conductance(trim["bits"], 2 ** (trim["bits"] - 1), 1.0,
                                    trim_elements(trim))
    return round(trim["w_um"] * g_in / 0.005) * 0.005


def mid_code(trim):
    """The trim code that moves no current: half of the divider's current into each fold node."""
    return 2 ** (trim["bits"] - 1)


def _grid_up(w_um):
    return max(ota.GRID_UM * 3, math.ceil(w_um / ota.GRID_UM - 1e-9) * ota.GRID_UM)


def with_trim(spec, i_t_a, w_mbp1_um, i_mbp1_a, w_mbn2_um=1.0):
    """The spec with MTF sized for the trim current i_t_a (W scaled from the PMOS rail's diode
    MBP1, which carries i_mbp1_a, on the engine's grid, rounded up), the trim's return sinks
    MTS1, MTS2 for half of it each (W scaled from the reference diode MBN2, which carries
    ibias; MTS2 replicates MTS1), and the trim divider's equivalent device at its mid code in
    the DC solve."""
    s = dict(spec)
    s["devices"] = {n: dict(d) for n, d in spec["devices"].items()}
    s["devices"]["MTF"]["w_um"] = _grid_up(w_mbp1_um * i_t_a / i_mbp1_a)
    s["devices"]["MTS1"]["w_um"] = _grid_up(w_mbn2_um * i_t_a / 2 / spec["ibias_a"])
    s["trim_i_a"] = i_t_a
    s["trim_op"] = trim_op(spec["trim"])
    return s


def trim_op(trim, code=None):
    """The trim divider in the DC solve: its equivalent device and the share of its current
    into f1 at `code` (the mid code where not given)."""
    code = mid_code(trim) if code is None else code
    return {"w_eq_um": trim_w_eq_um(trim), "l_um": trim["l_um"], "frac": code / 2 ** trim["bits"]}


def trim_response(net):
    """The current into the out node (held) per A moved from the fold node f2 to f1 (the trim
    code one step up moves its step this way), at DC."""
    y = net.matrix(1e-3)
    full = net.g.astype(complex)
    return out_response(net, np.linalg.inv(y), full, "f2", "f1").real


def trim_current(op):
    """The trim divider's input current (A) at an op (MTF's current)."""
    return abs(op.i["MTF"])


def trim_need_a(spec, rows):
    """The current the trim must move from one fold node to the other on its shorter side (A):
    at every d1, the predicted untrimmed output offset at tt, |mean| + range_sigmas x sigma
    (3 sigma, times 1.25 for the prediction's 20 % and 1.18 for the 95 % bound of a 40-sample
    sigma: design review DR-10), over the trim's output per A at tt, plus the dividers'
    gate-current offset at ff_hot over the trim's output per A there; rows: {(corner, d1): row}
    with out_offset_mean_na, out_offset_sigma_na, leak_offset_na and trim_a_per_a."""
    k = spec["trim"]["range_sigmas"]
    first, last = spec["codes"]
    need, at = 0.0, None
    for d1 in range(first, last + 1):
        tt, ff = rows[("tt", d1)], rows.get(("ff_hot", d1), rows[("tt", d1)])
        n = (1e-9 * (abs(tt["out_offset_mean_na"]) + k * tt["out_offset_sigma_na"])
             / abs(tt["trim_a_per_a"])
             + 1e-9 * abs(ff["leak_offset_na"]) / abs(ff["trim_a_per_a"]))
        if n > need:
            need, at = n, d1
    return need, at


def trim_short_steps(trim):
    """The steps from the mid code to the nearer end (2^(bits-1) - 1: the top end)."""
    return 2 ** (trim["bits"] - 1) - 1


def trim_i_for(trim, need_a):
    """The divider's input current whose shorter side moves need_a: need x 2^bits / short."""
    return need_a * 2 ** trim["bits"] / trim_short_steps(trim)


def trim_dnl_sigma_steps(trim, record, op, corner, vdd):
    """The predicted sigma of the trim's worst step, in average steps (its DNL): every element's
    relative mismatch (sigma V_T times the units' gm / ID at the MSB node's bias, and sigma beta,
    over the root of its units) through the divider's sensitivities (weave_ladder.ladder)."""
    bits = trim["bits"]
    unit = {"type": "p", "w_um": trim["w_um"], "l_um": trim["l_um"], "m": 1,
            "d": "f1", "g": "vss", "s": "itrim"}
    s_vt, s_b = device_sigmas(record, unit)
    vgs, vds, vsb, _ = ota.terminal_v(unit, op.v, vdd)
    gm_id = ota.model_of(unit, corner).point(vgs, vds, max(vsb, 0.0))["gm_id_per_v"]
    s_unit = math.hypot(gm_id * s_vt, s_b)
    elements = trim_elements(trim)
    sens = ladder.sensitivities(bits, elements)
    worst = 0.0
    for t in range(2 ** bits - 1):
        var = sum(((sens[t + 1][(kind, k)] - sens[t][(kind, k)]) * s_unit / math.sqrt(units))
                  ** 2 for kind, k, units in elements)
        worst = max(worst, 2 ** bits * math.sqrt(var))
    return worst


def trim_margin_v(spec, op, corner):
    """The trim divider's least saturation margin: its equivalent device's V_SD - V_SDsat,
    itrim to the higher fold node (its MSB switch's)."""
    dev = ota.trim_device(spec["trim_op"])
    v = dict(op.v)
    v["f1"] = max(op.v["f1"], op.v["f2"])
    vgs, vds, vsb, _ = ota.terminal_v(dev, v, spec["vdd_v"])
    return vds - ota.vdsat(dev, v, corner, spec["vdd_v"])


def solve_all(spec, divider, devs):
    return {c: ota.solve(devs, c, op_spec(spec, divider)) for c in spec["corners"]}


def worst_idd(ops):
    c = max(ops, key=lambda k: ops[k].idd_a)
    return ops[c].idd_a, c


def choose_out_m(spec, divider):
    """The output devices' fingers: the most within the budget (the idd row less the trim's
    reserve and the margin) at the worst corner; none fitting refuses with the bound."""
    # the trim's feed is in the solve's supply current and inside the reserve as well
    allowed = spec["idd_max_a"] - spec["trim_reserve_a"] - spec["margin_a"]
    lo, hi = spec["out_m_range"]
    for m in range(hi, lo - 1, -1):
        s = with_out_m(spec, m)
        devs = ota.size(s)
        ops = solve_all(s, divider, devs)
        idd, corner = worst_idd(ops)
        if idd <= allowed:
            return m, s, devs, ops
    raise CellSpecError(
        f"{spec['source']}: budget.idd_max_ua = {spec['idd_max_a'] * 1e6:g} uA (less "
        f"budget.trim_reserve_ua and budget.margin_ua: {allowed * 1e6:.1f} uA): the topology "
        f"needs {idd * 1e6:.1f} uA at {corner} with the fewest output fingers ({lo}) of "
        f"ota.out_m.range")


def swing_input_v(spec, divider, corner, direction):
    """CD2's input node at +-i_peak into it: the dac6 engine's large-signal model of the
    ladder's input (one device of 2 x switch_units units), where the swing reaches the tables'
    smallest V_DS (0.05 V); below that the ladder's input resistance at V_DS -> 0 (its units
    are in deep triode there, and the current is linear in V_DS to within the tables' step)."""
    dspec = {"vdd_v": spec["vdd_v"], "i_max_a": spec["i_peak_a"]}
    g = unit_of(divider, corner, spec["vdd_v"])["g_u"] * 2 * engine.UNITS["switch"]
    if spec["i_peak_a"] / g < engine.vds_grid(corner)[0]:
        return divider["vref_v"] + direction * spec["i_peak_a"] / g
    return engine.input_node_v(dspec, divider, corner, direction)


def swing_check(spec, divider, devs):
    """{corner: {direction: (v_fb, {device: margin})}} at the swing peaks; an output device
    whose margin falls below signal.headroom_v refuses."""
    out = {}
    for c in spec["corners"]:
        out[c] = {}
        for direction in (+1, -1):
            v_fb = swing_input_v(spec, divider, c, direction)
            op = ota.solve(devs, c, op_spec(spec, divider), v_fb=v_fb,
                           i_fb_a=direction * spec["i_peak_a"])
            marg = {n: op.margin[n] for n in OUT_DEVICES if n.endswith("F")}
            out[c][direction] = (v_fb, marg, op)
            worst = min(marg, key=marg.get)
            if marg[worst] < spec["headroom_v"]:
                raise CellSpecError(
                    f"{spec['source']}: signal.i_peak_ua = {spec['i_peak_a'] * 1e6:g} uA: the "
                    f"feedback copy's {worst} leaves saturation at {c} at "
                    f"{'+' if direction > 0 else '-'}{spec['i_peak_a'] * 1e6:g} uA (CD2's input "
                    f"at {v_fb:.3f} V, margin {marg[worst] * 1e3:.0f} mV, least allowed "
                    f"signal.headroom_v = {spec['headroom_v']})")
    return out


def code_figures(net, f_hz=F_HZ, f_gain=1e4):
    """{t_dc, t10k, t10k_deg, t100k, fc_mhz, pm_deg, bw_mhz, peaking_db, loop_err_db} at one code."""
    return figures_of(f_hz, loop_gain(net, f_hz), closed_loop(net, f_hz), net.d1, net.d2, f_gain)


def figures_of(f_hz, t, h, d1, d2, f_gain=1e4):
    """The figures of one code from its loop gain t and closed loop h over f_hz: the -3 dB
    bandwidth is the first frequency above f_gain where |h| falls below its f_gain value over
    sqrt 2 (interpolated in log f, log |h|; nan where it never does), the peaking the most
    |h| rises above its f_gain value at or above f_gain (0 where it never does)."""
    f_hz, t, h = np.asarray(f_hz), np.asarray(t), np.asarray(h)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(h)) and len(f_hz) == len(t) == len(h)):
        raise CellSpecError("the loop model gave a value that is not finite")
    h10 = abs(loopgain.at_hz(f_hz, h, f_gain))
    i3 = np.nonzero(abs(h) < h10 / math.sqrt(2))[0]
    i3 = i3[i3 > np.searchsorted(f_hz, f_gain)]
    if len(i3):
        k = i3[0]
        bw = math.exp(np.interp(math.log(h10 / math.sqrt(2)),
                                [math.log(abs(h[k])), math.log(abs(h[k - 1]))],
                                [math.log(f_hz[k]), math.log(f_hz[k - 1])]))
    else:
        bw = float("nan")
    above = f_hz >= f_gain
    t10 = loopgain.at_hz(f_hz, t, f_gain)
    return {"t_dc": abs(t[0]), "t10k": abs(t10),
            "t10k_deg": float(np.degrees(np.angle(t10))),
            "t100k": abs(loopgain.at_hz(f_hz, t, 1e5)),
            "fc_mhz": loopgain.crossover_hz(f_hz, t) / 1e6,
            "pm_deg": loopgain.phase_margin_deg(f_hz, t),
            "bw_mhz": bw / 1e6,
            "peaking_db": max(0.0, 20 * math.log10(abs(h[above]).max() / h10)),
            "loop_err_db": 20 * math.log10(h10 / (d1 / d2))}


def loop_table(spec, divider, devs, ops, side, codes=None):
    rows = []
    first, last = spec["codes"]
    for c in spec["corners"]:
        unit = unit_of(divider, c, spec["vdd_v"])
        for d1 in (codes or range(first, last + 1)):
            net = Network(devs, ops[c], c, unit, side, d1)
            rows.append({"corner": c, "d1": d1, "d2": 63 - d1, **code_figures(net)})
    return rows


def choose_cap(spec, divider, devs, ops):
    """The smallest square cap_cmim (most loop gain) whose predicted peaking stays within
    loop.peaking_max_db at every corner and search code; then bw and T at d1 = 50 must hold."""
    last = spec["codes"][1]
    cache = {}

    def rows_at(side):
        if side not in cache:
            cache[side] = loop_table(spec, divider, devs, ops, side, SEARCH_CODES)
        return cache[side]

    def holds(side):
        return max(r["peaking_db"] for r in rows_at(side)) <= spec["peaking_max_db"]

    found = least_side(holds, spec["cap_sides"])     # the peaking falls as the cap grows
    for side in ([found] if found is not None else []):
        rows = rows_at(side)
        at_last = [r for r in rows if r["d1"] == last]
        bw = min(at_last, key=lambda r: r["bw_mhz"])
        tl = min(at_last, key=lambda r: r["t10k"])
        if bw["bw_mhz"] * 1e6 < spec["bw_min_hz"]:
            raise CellSpecError(
                f"{spec['source']}: loop.bw_min_mhz = {spec['bw_min_hz'] / 1e6:g}: at most "
                f"{bw['bw_mhz']:.2f} MHz at d1 = {last} ({bw['corner']}) within the budget and "
                f"loop.peaking_max_db = {spec['peaking_max_db']} (cap side {side} um)")
        return side, tl
    raise CellSpecError(f"{spec['source']}: loop.peaking_max_db = {spec['peaking_max_db']}: "
                        f"no cap side in loop.cap_side_um holds it")


# -- the operating ranges ----------------------------------------------------------------------

OTHER_CAP = {"wcs": "bcs", "bcs": "wcs"}
COPIES = {"n": ("MONF", "MONO", "MNA1"), "p": ("MOPF", "MOPO", "MPA3")}


def case_name(corner, cap, vdd_v, ibias_k, spec):
    name = corner
    if cap != CAP_OF[corner]:
        name += f"_cap{cap}"
    if vdd_v != spec["vdd_v"]:
        name += "_" + f"{vdd_v:.2f}".replace(".", "v")
    if ibias_k != 1.0:
        name += "_ib" + f"{ibias_k:g}".replace(".", "p")
    return name


def range_cases(spec):
    """Every combination of the operating ranges: each MOS corner (the locked and the mixed
    ones) with its own cap corner, and the cap crossings with the other extreme too, at the
    supply's nominal and both ends, at ibias nominal and at both ends of its tolerance."""
    lo, hi = spec["vdd_range_v"]
    tol = spec["ibias_tol"]
    out = []
    for corner in spec["corners"] + [c for c in spec["mixed_corners"] if c not in spec["corners"]]:
        caps = [CAP_OF[corner]]
        if corner in spec["cap_crossings"]:
            caps.append(OTHER_CAP[CAP_OF[corner]])
        for cap in caps:
            for vdd in dict.fromkeys((spec["vdd_v"], lo, hi)):
                for k in dict.fromkeys((1.0, 1 - tol, 1 + tol)):
                    out.append({"name": case_name(corner, cap, vdd, k, spec), "corner": corner,
                                "cap": cap, "vdd_v": vdd, "ibias_k": k,
                                "locked": corner in spec["corners"] and cap == CAP_OF[corner]
                                and vdd == spec["vdd_v"] and k == 1.0})
    return out


def case_spec(spec, case):
    s = dict(spec)
    s["vdd_v"], s["ibias_a"] = case["vdd_v"], spec["ibias_a"] * case["ibias_k"]
    s["corners"] = [case["corner"]]
    return s


def case_op(spec, divider, devs, case):
    return ota.solve(devs, case["corner"], op_spec(case_spec(spec, case), divider))


def case_loop(spec, divider, devs, op, side, case, codes=SEARCH_CODES):
    """{peaking_db, peaking_at, pm_deg, pm_at, bw_mhz, t10k} of one case at a cap side: the
    peaking and phase margin over the codes, the bandwidth and |T(10 kHz)| at the last code."""
    unit = unit_of(divider, case["corner"], case["vdd_v"])
    last = spec["codes"][1]
    rows = []
    for d1 in codes:
        net = Network(devs, op, case["corner"], unit, side, d1, case["cap"])
        rows.append({"d1": d1, **code_figures(net, f_gain=spec["f_gain_hz"])})
    pk = max(rows, key=lambda r: r["peaking_db"])
    pm = min(rows, key=lambda r: r["pm_deg"])
    at_last = next(r for r in rows if r["d1"] == last)
    return {"peaking_db": pk["peaking_db"], "peaking_at": pk["d1"], "pm_deg": pm["pm_deg"],
            "pm_at": pm["d1"], "bw_mhz": at_last["bw_mhz"], "t10k": at_last["t10k"]}


def case_bw_mhz(spec, divider, devs, op, side, case):
    last = spec["codes"][1]
    return case_loop(spec, divider, devs, op, side, case, (last,))["bw_mhz"]


def case_window(spec, divider, dspec, case, cache=None):
    """CD1's input node (V) at +-input.i_max_ua into it at the case: the dac6 engine's model
    (the same at every cap and ibias: cache, a dict, keeps it per corner and supply); nan
    where the node lies beyond the tables (the ladder saturates before it carries the
    current)."""
    key = (case["corner"], case["vdd_v"])
    if cache is not None and key in cache:
        return cache[key]
    s = dict(dspec)
    s["vdd_v"] = case["vdd_v"]
    got = []
    for k in (+1, -1):
        try:
            got.append(engine.input_node_v(s, divider, case["corner"], k))
        except engine.SpecError:        # beyond the tables: the ladder saturates, a miss
            got.append(math.nan)
    got = tuple(got)
    if cache is not None:
        cache[key] = got
    return got


def case_headroom_mv(spec, divider, devs, case):
    """The feedback copy's least saturation margin (mV) at +-i_peak into CD2's input; nan where
    the DC solve at a peak does not converge (the copy far out of saturation: a miss)."""
    s = case_spec(spec, case)
    least = float("inf")
    for direction in (+1, -1):
        v_fb = swing_input_v(s, divider, case["corner"], direction)
        try:
            op = ota.solve(devs, case["corner"], op_spec(s, divider), v_fb=v_fb,
                           i_fb_a=direction * spec["i_peak_a"])
        except ota.OtaError:
            return math.nan
        least = min(least, min(op.margin[n] for n in OUT_DEVICES if n.endswith("F")))
    return 1e3 * least


def case_figures(spec, divider, dspec, devs, side, case, need, windows=None):
    """Every figure the engine predicts at one case: the loop's (case_loop), the least
    saturation margin at zero signal and at the swing's peaks, CD1's input window, the idd and
    the trim's reach over its need (need: {'d1', 'out_na'} from the design at tt, plus the
    dividers' gate-current offset at the case)."""
    op = case_op(spec, divider, devs, case)
    out = dict(case)
    out.update(case_loop(spec, divider, devs, op, side, case))
    worst = min((m, n) for n, m in op.margin.items()
                if n not in ota.TRIODE and n not in ota.DIODES and n not in ("MNA4", "MPA4"))
    out["margin_mv"], out["margin_at"] = 1e3 * worst[0], worst[1]
    out["headroom_mv"] = case_headroom_mv(spec, divider, devs, case)
    out["window_hi_v"], out["window_lo_v"] = case_window(spec, divider, dspec, case, windows)
    out["idd_ua"] = 1e6 * op.idd_a
    unit = unit_of(divider, case["corner"], case["vdd_v"])
    net = Network(devs, op, case["corner"], unit, side, need["d1"], case["cap"])
    step_a = trim_current(op) / 2 ** spec["trim"]["bits"] * abs(trim_response(net))
    reach_na = 1e9 * step_a * trim_short_steps(spec["trim"])
    d1 = need["d1"]
    lspec = {"bits": BITS, "vdd_v": case["vdd_v"]}
    leak_na = abs(engine.offset_na(lspec, divider, d1, case["corner"]) +
                  engine.offset_na(lspec, divider, 63 - d1, case["corner"])) * 64 / (63 - d1)
    out["trim_reach"] = reach_na / (need["out_na"] + leak_na)
    return out


# Each figure's test at a case: (key, sense, the spec's target)
def targets(spec, dspec):
    lo, hi = dspec["window_v"]
    return [("peaking_db", "max", spec["peaking_max_db"]), ("bw_mhz", "min", spec["bw_min_hz"] / 1e6),
            ("t10k", "min", spec["t_min"]), ("pm_deg", "min", 45.0),
            ("margin_mv", "min", 0.0), ("headroom_mv", "min", 1e3 * spec["headroom_v"]),
            ("window_hi_v", "max", hi), ("window_lo_v", "min", lo),
            ("idd_ua", "max", 1e6 * spec["idd_max_a"]), ("trim_reach", "min", 1.0)]


def misses(rows, tests):
    """[(case, key, value, sense, target)] for every figure of every case past its target."""
    out = []
    for r in rows:
        for key, sense, target in tests:
            v = r[key]
            if not math.isfinite(v) or (v > target if sense == "max" else v < target):
                out.append((r["name"], key, v, sense, target))
    return out


def binding(rows, key, sense):
    """The case where a figure is worst (highest for a max, lowest for a min)."""
    pick = max if sense == "max" else min
    return pick(rows, key=lambda r: r[key] if math.isfinite(r[key]) else
                (math.inf if sense == "max" else -math.inf))


def least_side(holds, sides):
    """The least cap side where holds(side) is true, holds rising with the side (bisection);
    None where even the largest fails."""
    if holds(sides[0]):
        return sides[0]
    if not holds(sides[-1]):
        return None
    lo, hi = 0, len(sides) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if holds(sides[mid]):
            hi = mid
        else:
            lo = mid
    return sides[hi]


def most_side(holds, sides):
    """The largest cap side where holds(side) is true, holds falling with the side."""
    got = least_side(lambda sd: not holds(sd), sides)
    if got is None:
        return sides[-1]
    i = sides.index(got)
    return sides[i - 1] if i > 0 else None


def cap_interval(spec, divider, devs, ops_of, peak_case, bw_case):
    """(least side holding the peaking at peak_case, largest side holding the bandwidth at
    bw_case) over loop.cap_side_um: an empty interval where the first passes the second."""
    sides = spec["cap_sides"]
    op_p, op_b = ops_of(peak_case), ops_of(bw_case)
    lo = least_side(lambda sd: case_loop(spec, divider, devs, op_p, sd, peak_case)["peaking_db"]
                    <= spec["peaking_max_db"], sides)
    hi = most_side(lambda sd: case_bw_mhz(spec, divider, devs, op_b, sd, bw_case) * 1e6
                   >= spec["bw_min_hz"], sides)
    return lo, hi


RANGE_WORKERS = 4    # processes of the ranges study, one case at a time each


def _case_job(args):
    return case_figures(*args)


def ranges_study(spec, divider, devs, side, need):
    """Every case's figures at the design's cap, the misses, the binding case of each figure,
    and the cap intervals of the opposing pairs: the worst peaking crossing against the locked
    bandwidth at the corner of least bandwidth, and the worst peaking at ibias + tolerance
    against the least bandwidth at ibias - tolerance."""
    dspec = engine.load_spec(project.project_root() / spec["divider_spec"])
    cases = range_cases(spec)
    windows = {}
    for c in cases:
        case_window(spec, divider, dspec, c, windows)
    jobs = [(spec, divider, dspec, devs, side, c, need, windows) for c in cases]
    workers = min(RANGE_WORKERS, len(os.sched_getaffinity(0)))
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            rows = list(pool.map(_case_job, jobs, chunksize=4))
    else:
        rows = [_case_job(j) for j in jobs]
    tests = targets(spec, dspec)
    by_name = {r["name"]: r for r in rows}
    cache = {}

    def ops_of(case):
        if case["name"] not in cache:
            cache[case["name"]] = case_op(spec, divider, devs, case)
        return cache[case["name"]]

    locked = [r for r in rows if r["locked"]]
    pairs = []
    bw_locked = binding(locked, "bw_mhz", "min")
    pk_cross = binding([r for r in rows if not r["locked"]], "peaking_db", "max")
    pairs.append(("peaking crossing against the locked bandwidth", pk_cross, bw_locked))
    if spec["ibias_tol"] > 0:
        k_hi, k_lo = 1 + spec["ibias_tol"], 1 - spec["ibias_tol"]
        pk_hi = binding([r for r in rows if r["ibias_k"] == k_hi], "peaking_db", "max")
        bw_lo = binding([r for r in rows if r["ibias_k"] == k_lo], "bw_mhz", "min")
        pairs.append((f"ibias +{spec['ibias_tol']:.0%} against -{spec['ibias_tol']:.0%}",
                      pk_hi, bw_lo))
    intervals = []
    for what, pk, bw in pairs:
        lo, hi = cap_interval(spec, divider, devs, ops_of, by_name[pk["name"]],
                              by_name[bw["name"]])
        intervals.append({"pair": what, "peak_case": pk["name"], "bw_case": bw["name"],
                          "side_lo": lo, "side_hi": hi})
    return {"rows": rows, "misses": misses(rows, tests), "tests": tests,
            "binding": {key: binding(rows, key, sense) for key, sense, _ in tests},
            "intervals": intervals}


def copy_sigma_db(spec, divider, devs, op, side, record, d1=32):
    """The predicted sigma of the gain (dB) from the output copies' mismatch at tt."""
    unit = unit_of(divider, "tt", spec["vdd_v"])
    net = Network(devs, op, "tt", unit, side, d1)
    sens = copy_sensitivities(net, devs, spec["f_gain_hz"])
    var = sum((k * copy_gm_sigma(record, devs[name], op.v, spec["vdd_v"])) ** 2
              for name, k in sens.items())
    return 20 / math.log(10) * math.sqrt(var)


def with_copy_l(spec, l_n_um, l_p_um):
    s = dict(spec)
    s["devices"] = {n: dict(d) for n, d in spec["devices"].items()}
    for kind, l_um in (("n", l_n_um), ("p", l_p_um)):
        for n in COPIES[kind]:
            s["devices"][n]["l_um"] = l_um
    return s


def copy_choices(spec):
    """Every (nmos L, pmos L) of the copies' search, least gate area first."""
    pairs = [(ln, lp) for ln in spec["copy_l_um"]["nmos"] for lp in spec["copy_l_um"]["pmos"]]
    return sorted(pairs, key=lambda p: (p[0] ** 2 + p[1] ** 2, p))


def choose_copies(spec, divider, record, side=20):
    """The copies' lengths: the first pair of copy_choices whose predicted gain sigma (at tt, a
    mid cap side), times ota.copies.sigmas, plus 0.03 dB for the nominal gain error, is within
    ota.copies.gain_err_max_db; every pair with its sigma, for design() to fall back along."""
    tried = []
    base = spec_with_trim(spec, spec["trim"]["i_start_a"])
    for ln, lp in copy_choices(spec):
        s = with_copy_l(base, ln, lp)
        devs = ota.size(s)
        op = ota.solve(devs, "tt", op_spec(s, divider))
        tried.append((ln, lp, copy_sigma_db(s, divider, devs, op, side, record)))
    return tried


# -- offsets and noise -------------------------------------------------------------------------

def device_sigmas(record, dev):
    """(sigma V_T in V, sigma beta as a fraction) of one device from the fitted law."""
    fit = record["fit"][ota.device_type(dev["type"])]
    s_vt = float(mismatch.sigma_of(mismatch.coefficients(fit["vt"]), dev["w_um"], dev["l_um"],
                                   dev["m"])) / 1e3
    s_b = float(mismatch.sigma_of(mismatch.coefficients(fit["beta"]), dev["w_um"],
                                  dev["l_um"], dev["m"])) / 100
    return s_vt, s_b


def out_response(net, inv, full, a, b):
    """The current into the out node (held) per A of extra current through an element from node
    a to node b (the element's own share where a or b is out counted)."""
    io = net.idx["out"]
    rhs = np.zeros(net.n, dtype=complex)
    for node, k in ((a, -1.0), (b, 1.0)):
        i = net._i(node)
        if i is not None:
            rhs[i] += k
    j_out = rhs[io]
    rhs[io] = 0.0
    v = inv @ rhs
    return j_out - full[io, :] @ v


def mismatch_responses(net, devs, op, corner):
    """{device: (A of out current, A of fb current... per V of the device's V_T shift)} of the
    closed loop at DC: the response of the output current to each device's V_T step and to its
    current factor, as currents gm and I across the device."""
    y = net.matrix(1e-3)
    full = net.g.astype(complex)
    lu_inv = np.linalg.inv(y)
    out = {}
    vdd = op.v["vdd"]
    for name, dev in devs.items():
        gm, gds, gmb, *_, sign = ota.linearise(dev, op.v, corner, vdd)
        d, s = dev["d"], dev["s"]
        if sign < 0:
            d, s = s, d
        a, b = (d, s) if dev["type"] == "n" else (s, d)      # current flows a -> b
        per_a = out_response(net, lu_inv, full, a, b).real
        out[name] = (per_a * gm, per_a * abs(op.i[name]))
    return out


def offsets(spec, divider, devs, ops, record):
    """Per corner: the input offset (mean: the op's; sigma: from every device, by the loop's
    response at d1 = 32 through the input pair's gm) and the copies' quiescent mismatch; per
    code and corner: the output offset's mean and sigma, and the dividers' gate-current offset."""
    dspec = {"bits": 6, "vdd_v": spec["vdd_v"]}
    first, last = spec["codes"]
    rows, corner_rows = [], []
    for c in spec["corners"]:
        op = ops[c]
        unit = unit_of(divider, c, spec["vdd_v"])
        sig = {n: device_sigmas(record, d) for n, d in devs.items()}
        copy_var = 0.0
        for n in ("MOPF", "MOPO", "MONF", "MONO"):
            gm = ota.linearise(devs[n], op.v, c, spec["vdd_v"])[0]
            copy_var += (gm * sig[n][0]) ** 2 + (abs(op.i[n]) * sig[n][1]) ** 2
        vos_sigma = None
        for d1 in range(first, last + 1):
            net = Network(devs, op, c, unit, 20, d1)
            resp = mismatch_responses(net, devs, op, c)
            var = sum((r_vt * sig[n][0]) ** 2 + (r_b * sig[n][1]) ** 2
                      for n, (r_vt, r_b) in resp.items())
            per_v = abs(resp["M2"][0])          # out current per V of input offset (M2's V_T)
            if d1 == 32:
                vos_sigma = math.sqrt(var) / per_v
            g1 = ladder.out_conductance(6, d1, unit["g_u"])
            g2 = ladder.out_conductance(6, 63 - d1, unit["g_u"])
            leak = engine.offset_na(dspec, divider, d1, c) + \
                engine.offset_na(dspec, divider, 63 - d1, c)
            rows.append({"corner": c, "d1": d1, "d2": 63 - d1,
                         "trim_a_per_a": trim_response(net),
                         "out_offset_mean_na": 1e9 * op.offset_v * per_v,
                         "out_offset_sigma_na": 1e9 * math.sqrt(var),
                         "g_vx_us": 1e6 * (g1 + g2),
                         "leak_offset_na": -leak * 64 / (63 - d1)})
        corner_rows.append({"corner": c, "vos_mean_uv": 1e6 * op.offset_v,
                            "vos_sigma_uv": 1e6 * vos_sigma,
                            "copy_sigma_na": 1e9 * math.sqrt(copy_var)})
    return rows, corner_rows


def noise_out_na(spec, divider, devs, op, corner, d1, band=(1e3, 1e6)):
    """The transconductor's own output noise (nA rms over the band) at d1: every device's
    channel thermal noise 4 k T GAMMA gm (flicker noise is not in the tables) carried to the
    output (held) through the closed loop."""
    unit = unit_of(divider, corner, spec["vdd_v"])
    net = Network(devs, op, corner, unit, 20, d1)
    temp = ota.TEMP_C[corner] + 273.15
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), 31)
    io = net.idx["out"]
    gms = {}
    for name, dev in devs.items():
        gms[name] = ota.linearise(dev, op.v, corner, spec["vdd_v"])
    psd = []
    for fk in f:
        y = net.matrix(fk)
        full = (net.g + 2j * math.pi * fk * net.c).astype(complex)
        inv = np.linalg.inv(y)
        tot = 0.0
        for name, dev in devs.items():
            gm = gms[name][0]
            h = out_response(net, inv, full, dev["d"], dev["s"])
            tot += abs(h) ** 2 * 4 * K_B * temp * GAMMA * gm
        psd.append(tot)
    return 1e9 * math.sqrt(np.trapezoid(psd, f))


# -- the whole cell's gain, step and sigma at tt (the gain cell's prediction test) --------------

def copy_sensitivities(net, devs, f_gain=1e4):
    """{device: d ln|H| / d ln gm} of the closed loop's |Iout / Iin| at f_gain to each output
    device's gm (one at a time, by a 1 % step in its small-signal stamp)."""
    base = abs(closed_loop(net, np.array([f_gain]))[0])
    out = {}
    for name in OUT_DEVICES:
        if name[2] not in ("P", "N") or name.startswith("MC"):
            continue                       # the cascodes carry the current, not the signal's gm
        dev = devs[name]
        g0 = net.g.copy()
        gm = net.gm_of[name]
        d, g, s = net.terminals_of[name]
        net._device(dev["type"], d, g, s, 0.01 * gm, 0.0, 0.0)
        out[name] = (abs(closed_loop(net, np.array([f_gain]))[0]) / base - 1) / 0.01
        net.g = g0
    return out


def gm_vt_slope(dev, v, corner, vdd, h=2e-3):
    """d ln gm / d V_GS (1/V) of a device at the op, by central differences of its table gm:
    the weight of a V_T mismatch in its gm at a fixed gate voltage (gm / ID in weak inversion,
    about half of it in strong inversion, where gm = beta V_ov)."""
    vgs, vds, vsb, _ = ota.terminal_v(dev, v, vdd)
    mdl = ota.model_of(dev, corner)

    def gm(a):
        return (mdl.id_a_per_um(a + 1e-4, vds, max(vsb, 0.0))
                - mdl.id_a_per_um(a - 1e-4, vds, max(vsb, 0.0))) / 2e-4
    return (math.log(gm(vgs + h)) - math.log(gm(vgs - h))) / (2 * h)


NOMINAL_GAIN_ERR_DB = 0.03  # kept for the nominal gain error in the copies' choice
COPY_DI_A = 0.5e-6          # the DC current step into the copies for the ratio's slope


def copy_gm_sigma(record, dev, v, vdd):
    """The relative gm mismatch of a copy device at its fixed gate voltage: sigma beta and
    sigma V_T times d ln gm / d V_GS (gm_vt_slope), in quadrature."""
    s_vt, s_b = device_sigmas(record, dev)
    return math.hypot(gm_vt_slope(dev, v, "tt", vdd) * s_vt, s_b)


def copy_slope(spec, divider, devs, op, side, record, d1=32, di=COPY_DI_A):
    """(mean, sigma) of d ln|Iout / Iin| / d I_dc (per A) at tt: how the copies' small-signal
    ratio moves with the DC current that both copies carry (the feedback copy's DC current into
    CD2's input, which the untrimmed offset sets and which changes with d1). The class-AB copies
    split the signal between their NMOS and PMOS halves by gm; a DC current shifts that split,
    so each sample's NMOS-PMOS mismatch moves the ratio with it. By the gain's sensitivities to
    each output device's gm (copy_sensitivities) at the ops with +-di pushed into fb."""
    unit = unit_of(divider, "tt", spec["vdd_v"])
    sens, slopes, mags = [], [], []
    for i_a in (di, -di):
        op_i = ota.solve(devs, "tt", op_spec(spec, divider), guess=op.v, i_fb_a=i_a)
        net = Network(devs, op_i, "tt", unit, side, d1)
        mags.append(abs(closed_loop(net, np.array([spec["f_gain_hz"]]))[0]))
        sens.append(copy_sensitivities(net, devs, spec["f_gain_hz"]))
        slopes.append({n: gm_vt_slope(devs[n], op_i.v, "tt", spec["vdd_v"]) for n in sens[-1]})
    var = 0.0
    for n in sens[0]:
        s_vt, s_b = device_sigmas(record, devs[n])
        # a V_T step moves ln gm by d ln gm / d V_GS, which itself moves with the current
        vt = (sens[0][n] * slopes[0][n] - sens[1][n] * slopes[1][n]) / (2 * di) * s_vt
        beta = (sens[0][n] - sens[1][n]) / (2 * di) * s_b
        var += vt ** 2 + beta ** 2
    return math.log(mags[0] / mags[1]) / (2 * di), math.sqrt(var)


def offset_steps(spec, divider, devs, op, side, record):
    """{d1: (mean, sigma) of the change of the output's DC current from d1 to d1 + 1 (A)} at
    tt: the code-dependent part of the untrimmed offset (the input offset through the dividers'
    conductance at vx, times 64 / d2; the copies' own quiescent mismatch is the same at every
    code and drops out), from every device's response (mismatch_responses)."""
    unit = unit_of(divider, "tt", spec["vdd_v"])
    sig = {n: device_sigmas(record, d) for n, d in devs.items()}
    first, last = spec["codes"]
    resp = {d1: mismatch_responses(Network(devs, op, "tt", unit, side, d1), devs, op, "tt")
            for d1 in range(first, last + 1)}
    out = {}
    for d1 in range(first, last):
        a, b = resp[d1], resp[d1 + 1]
        var = sum(((b[n][0] - a[n][0]) * sig[n][0]) ** 2 + ((b[n][1] - a[n][1]) * sig[n][1]) ** 2
                  for n in a)
        mean = op.offset_v * (b["M2"][0] - a["M2"][0])
        out[d1] = (mean, math.sqrt(var))
    return out


def cell_predictions(spec, divider, devs, op, side, record, pair):
    """One row a d1 at tt: the gain |Iout / Iin| (linear) of the engine's closed loop at 10 kHz
    times the ladders' own ratio F(d1) / F(d2) over d1 / d2 (pair), the step to d1 + 1 (dB),
    the sigma of the gain (dB): the ladders' (pair) and the copies' mismatch in quadrature
    (design review DR-02: the same at every code), and the sigma of the step (dB): the
    ladders', and the copies' ratio moved by the untrimmed offset's change from d1 to d1 + 1
    (copy_slope times offset_steps: the product of two independent draws, var = s_k^2 (m_I^2 +
    s_I^2) + m_k^2 s_I^2). A copy device's gm mismatch at its fixed gate voltage is
    copy_gm_sigma, weighted by the gain's sensitivity to that gm."""
    unit = unit_of(divider, "tt", spec["vdd_v"])
    db = 20 / math.log(10)
    first, last = spec["codes"]
    by_d1 = {int(r.d1): r for r in pair.itertuples()}
    m_k, s_k = copy_slope(spec, divider, devs, op, side, record)
    steps = offset_steps(spec, divider, devs, op, side, record)
    rows, gains = [], {}
    for d1 in range(first, last + 1):
        net = Network(devs, op, "tt", unit, side, d1)
        h = abs(closed_loop(net, np.array([spec["f_gain_hz"]]))[0])
        ladders = by_d1[d1].gain / (d1 / (63 - d1))
        gains[d1] = h * ladders
        sens = copy_sensitivities(net, devs, spec["f_gain_hz"])
        var = sum((k * copy_gm_sigma(record, devs[name], op.v, spec["vdd_v"])) ** 2
                  for name, k in sens.items())
        step_copies = float("nan")
        if d1 < last:
            m_i, s_i = steps[d1]
            step_copies = db * math.sqrt(s_k ** 2 * (m_i ** 2 + s_i ** 2) + (m_k * s_i) ** 2)
        rows.append({"d1": d1, "d2": 63 - d1, "gain": gains[d1],
                     "gain_err_db": db * math.log(gains[d1] / (d1 / (63 - d1))),
                     "sigma_copies_db": db * math.sqrt(var),
                     "sigma_gain_db": math.hypot(by_d1[d1].sigma_gain_db, db * math.sqrt(var)),
                     "sigma_step_copies_db": step_copies,
                     "sigma_step_db": math.hypot(by_d1[d1].sigma_step_db, step_copies)
                     if d1 < last else float("nan")})
    for r in rows:
        d1 = r["d1"]
        r["step_db"] = db * math.log(gains[d1 + 1] / gains[d1]) if d1 < last else float("nan")
    return rows


# -- the design and its files ------------------------------------------------------------------

def design(spec, record):
    """The sized transconductor, its cap, its offset trim and every prediction (dicts and row
    lists). The output copies' lengths first (choose_copies). The trim's current is sized from
    the predicted untrimmed offsets, which depend a little on it (it flows into the fold
    nodes): from trim.i_start_ua, passes until the current at tt covers the need (at most
    four); then the trim's step sigma and its saturation margin must hold, or the engine
    refuses naming the key. Last, the operating ranges (ranges_study): where the locked
    corners' cap leaves the peaking past its target at a case, the cap that range_side picks
    and the design again."""
    divider = divider_of(spec)
    tried = choose_copies(spec, divider, record)
    bar = spec["gain_err_max_db"] - NOMINAL_GAIN_ERR_DB
    meets = [t for t in tried if spec["gain_sigmas"] * t[2] <= bar]
    order = meets + sorted([t for t in tried if t not in meets], key=lambda t: t[2])
    refused = []
    for ln, lp, sigma in order:
        try:
            d = design_trimmed(with_copy_l(spec, ln, lp), record, divider)
        except CellSpecError as err:
            refused.append(f"copies at L = {ln:g} / {lp:g} um: {err}")
            continue
        d["copies"] = {"nmos_l_um": ln, "pmos_l_um": lp, "sigma_db": sigma,
                       "meets": (ln, lp, sigma) in meets, "tried": tried, "refused": refused,
                       "side_locked": d["side"]}
        break
    else:
        raise CellSpecError("; ".join(refused))
    copies = d["copies"]
    d["ranges"] = ranges_study(d["spec"], divider, d["devs"], d["side"], trim_need(d))
    d["side_locked"], d["side_reason"] = d["side"], "the locked corners' own choice holds " \
        "the peaking over the operating ranges"
    side, reason = range_side(d)
    if side != d["side"]:
        d = design_trimmed(with_copy_l(spec, copies["nmos_l_um"], copies["pmos_l_um"]), record,
                           divider, side)
        d["copies"], d["side_locked"], d["side_reason"] = copies, copies["side_locked"], reason
        d["ranges"] = ranges_study(d["spec"], divider, d["devs"], d["side"], trim_need(d))
    return d


def trim_need(d):
    """{'d1', 'out_na'}: the trim's need at tt where the design sized it (|mean| + range_sigmas
    sigma of the untrimmed output offset)."""
    s = d["spec"]
    tt = {r["d1"]: r for r in d["rows"] if r["corner"] == "tt"}
    at = d["trim"]["need_at"]
    return {"d1": at, "out_na": abs(tt[at]["out_offset_mean_na"]) +
            s["trim"]["range_sigmas"] * tt[at]["out_offset_sigma_na"]}


PEAK_CASES = 4      # the worst peaking cases the cap's bisection follows


def range_side(d):
    """(cap side, reason): the least side holding the peaking at the worst PEAK_CASES cases of
    the ranges study, where the locked corners' bandwidth and |T(10 kHz)| at the last code
    still hold there; else the largest side that holds those, and no less than the locked
    choice."""
    s, divider, devs, r = d["spec"], d["divider"], d["devs"], d["ranges"]
    side0 = d["side"]
    over = sorted((row for row in r["rows"] if row["peaking_db"] > s["peaking_max_db"]),
                  key=lambda row: -row["peaking_db"])[:PEAK_CASES]
    if not over:
        return side0, "the locked corners' own choice holds the peaking over the operating ranges"
    ops = {row["name"]: case_op(s, divider, devs, row) for row in over}
    sides = s["cap_sides"]

    def peak_holds(sd):
        return all(case_loop(s, divider, devs, ops[row["name"]], sd, row)["peaking_db"]
                   <= s["peaking_max_db"] for row in over)

    def locked_holds(sd):
        rows = loop_table(s, divider, devs, d["ops"], sd, (s["codes"][1],))
        return all(row["bw_mhz"] * 1e6 >= s["bw_min_hz"] and row["t10k"] >= s["t_min"]
                   for row in rows)

    lo = least_side(peak_holds, sides)
    hi = most_side(locked_holds, sides)
    if lo is not None and hi is not None and lo <= hi:
        return max(lo, side0), (f"the least side holding the peaking at the ranges' worst "
                                f"cases ({', '.join(row['name'] for row in over)})")
    got = max(hi if hi is not None else side0, side0)
    return got, (f"no side holds both the peaking at the ranges' worst cases (least {lo} um) and "
                 f"the locked corners' bandwidth and |T| (largest {hi} um): the largest side "
                 f"that holds the locked corners")


def design_trimmed(spec, record, divider, side=None):
    """design_pass until the trim's current at tt covers its need."""
    trim = spec["trim"]
    i_t = trim["i_start_a"]
    for _ in range(4):
        d = design_pass(spec, record, divider, i_t, side)
        want = trim_i_for(trim, d["trim"]["need_a"])
        if d["trim"]["i_tt_a"] >= want:
            break
        i_t = want * max(1.02, want / d["trim"]["i_tt_a"])
    else:
        raise CellSpecError(f"{spec['source']}: trim.i_start_ua: the trim's current did not "
                            f"settle on its need in four passes")
    check_trim_design(spec, d)
    return d


def check_trim_design(spec, d):
    """Refuse a trim whose worst step's predicted sigma passes trim.dnl_sigma_max_steps, or
    whose divider leaves saturation at a corner (its least margin below 0)."""
    trim = spec["trim"]
    if d["trim"]["dnl_sigma_steps"] > trim["dnl_sigma_max"]:
        raise CellSpecError(
            f"{spec['source']}: trim.unit_w_um, trim.unit_l_um = {trim['w_um']:g}, "
            f"{trim['l_um']:g} um: the trim's worst step sigma is "
            f"{d['trim']['dnl_sigma_steps']:.3f} steps, above trim.dnl_sigma_max_steps = "
            f"{trim['dnl_sigma_max']:g}")
    low = min(d["corners"], key=lambda cr: cr["trim_margin_mv"])
    if low["trim_margin_mv"] < 0:
        raise CellSpecError(
            f"{spec['source']}: trim.unit_l_um = {trim['l_um']:g} um: the trim divider leaves "
            f"saturation at {low['corner']} ({low['trim_margin_mv']:.0f} mV)")


def spec_with_trim(spec, i_t):
    """with_trim for the trim current i_t (A), MTF and MTS1 scaled from the rail devices as
    the spec sizes them."""
    base = ota.size(with_out_m(with_trim(spec, i_t, 1.0, 1.0), spec["out_m_range"][0]))
    return with_trim(spec, i_t, base["MBP1"]["w_um"], ota.finger_current_a("MBP1", spec),
                     base["MBN2"]["w_um"])


def design_pass(spec, record, divider, i_t, side=None):
    """One pass of the design with the trim's feed sized for i_t (A); the cap choose_cap's, or
    side (um) where given."""
    out_m, s, devs, ops = choose_out_m(spec_with_trim(spec, i_t), divider)
    swings = swing_check(s, divider, devs)
    if side is None:
        side, t_low = choose_cap(s, divider, devs, ops)
    else:
        t_low = min((r for r in loop_table(s, divider, devs, ops, side, (s["codes"][1],))),
                    key=lambda r: r["t10k"])
    rows = loop_table(s, divider, devs, ops, side)
    off_rows, corner_rows = offsets(s, divider, devs, ops, record)
    by_key = {(r["corner"], r["d1"]): r for r in off_rows}
    for r in rows:
        r.update({k: v for k, v in by_key[(r["corner"], r["d1"])].items()
                  if k not in ("corner", "d1", "d2")})
    last = s["codes"][1]
    dspec = engine.load_spec(project.project_root() / s["divider_spec"])
    pair = engine.predict_pair(dspec, record, divider)
    cell_rows = cell_predictions(s, divider, devs, ops["tt"], side, record, pair) \
        if "tt" in ops else []
    for cr in corner_rows:
        c = cr["corner"]
        op = ops[c]
        cr["idd_ua"] = 1e6 * op.idd_a
        cr["iq_ua"] = 1e6 * abs(op.i["MOPF"])
        for n in ("MT", "M3", "M5", "M11", "MABN", "MABP"):
            cr[f"i_{n.lower()}_ua"] = 1e6 * abs(op.i[n])
        worst = min((m, n) for n, m in op.margin.items()
                    if n not in ota.TRIODE and n not in ota.DIODES and n not in ("MNA4", "MPA4"))
        cr["margin_min_mv"], cr["margin_min_at"] = 1e3 * worst[0], worst[1]
        for direction, tag in ((+1, "pos"), (-1, "neg")):
            v_fb, marg, _ = swings[c][direction]
            cr[f"fb_{tag}_v"] = v_fb
            for n, m in marg.items():
                cr[f"margin_{n.lower()}_{tag}_mv"] = 1e3 * m
        cr["noise_out_na_d50"] = noise_out_na(s, divider, devs, op, c, last)
        cr["trim_i_ua"] = 1e6 * trim_current(op)
        cr["trim_margin_mv"] = 1e3 * trim_margin_v(s, op, c)
    trim = s["trim"]
    i_at = {cr["corner"]: 1e-6 * cr["trim_i_ua"] for cr in corner_rows}
    for r in rows:
        step_a = i_at[r["corner"]] / 2 ** trim["bits"] * abs(r["trim_a_per_a"])
        r["trim_step_na"] = 1e9 * step_a
        r["trim_half_range_na"] = 1e9 * step_a * trim_short_steps(trim)
    need, need_at = trim_need_a(s, {(r["corner"], r["d1"]): r for r in rows})
    trim_out = {"i_tt_a": i_at.get("tt", min(i_at.values())), "need_a": need,
                "need_at": need_at, "w_eq_um": s["trim_op"]["w_eq_um"],
                "mtf_w_um": devs["MTF"]["w_um"],
                "dnl_sigma_steps": trim_dnl_sigma_steps(trim, record, ops["tt"], "tt",
                                                        s["vdd_v"])}
    return {"spec": s, "divider": divider, "out_m": out_m, "devs": devs, "ops": ops,
            "side": side, "t_low": t_low, "rows": rows, "corners": corner_rows,
            "cell": cell_rows, "trim": trim_out}


def sizes_text(d, command):
    s, div, devs = d["spec"], d["divider"], d["devs"]
    lines = [f"# Generated by `{command}` (weave_ladder/comp.py, ota.py) from {s['source']}; do "
             f"not edit.",
             f"# Sizes of {s['ota']}, the gain cell's class-AB transconductor, and its one "
             f"cap_cmim: W of every finger",
             "# from its gm/ID at tt (the project's tables), the output fingers the most the "
             "budget allows, the cap",
             "# the smallest whose predicted peaking holds (predictions.csv: every code and "
             "corner).", "",
             "[cell]", f'name = "{s["name"]}"', f'ota = "{s["ota"]}"',
             f'divider = "{div["path"]}"', "",
             "[ota]", "pins = [" + ", ".join(f'"{p}"' for p in ota.PINS) + "]", "",
             "[vref]", f"v = {div['vref_v']:.3f}", "",
             "[bias]", f"ibias_ua = {s['ibias_a'] * 1e6:g}", ""]
    for name, t, dn, g, sn, role in ota.TOPOLOGY:
        dev = devs[name]
        lines += ["[[device]]", f'name = "{name}"',
                  f'model = "sg13_lv_{"nmos" if t == "n" else "pmos"}"',
                  f'd = "{dn}"', f'g = "{g}"', f's = "{sn}"', f'b = "{"vss" if t == "n" else "vdd"}"',
                  f"w_um = {dev['w_um']:.2f}", f"l_um = {dev['l_um']:.2f}", f"m = {dev['m']}",
                  f'role = "{role}"', ""]
    lines += ["[cap]", f'name = "{ota.CAP["name"]}"', 'model = "cap_cmim"',
              f'plus = "{ota.CAP["plus"]}"', f'minus = "{ota.CAP["minus"]}"',
              f"w_um = {d['side']:.1f}", f"l_um = {d['side']:.1f}",
              'reason = "into the fold node f2 (the cascode M6 carries it into n1): a Miller '
              'capacitor around the second stage; the outputs drive low-impedance divider '
              'inputs, so a capacitor at the outputs would split no pole"', ""]
    trim, tr = s["trim"], d["trim"]
    lines += ["[trim]                # the offset trim: a PMOS current divider (cell wl_trim) fed "
              "by MTF, out into f1, dump into f2",
              f'name = "{ota.TRIM_CELL}"', f"bits = {trim['bits']}",
              f"mid_code = {mid_code(trim)}          # moves no current: the untrimmed state",
              f"unit_w_um = {trim['w_um']:.3f}       # sg13_lv_pmos, ng = 1, gates at vss (on) "
              f"or vdd (off)",
              f"unit_l_um = {trim['l_um']:.3f}",
              f"switch_units = {trim['switch_units']}",
              f"series_units = {trim['series_units']}",
              f"term_units = {trim['term_units']}",
              f"i_ua_tt = {tr['i_tt_a'] * 1e6:.4f}    # MTF's current at tt",
              f"need_ua = {tr['need_a'] * 1e6:.4f}     # to move on the shorter side (at d1 = "
              f"{tr['need_at']}); 15 steps of i / 32 cover it",
              f"w_eq_um = {tr['w_eq_um']:.3f}      # the divider as one device (the DC solve)",
              f"dnl_sigma_steps = {tr['dnl_sigma_steps']:.4f}   # the worst step's sigma at tt",
              f"driver_nmos_w_um = {div['driver']['nmos_w_um']:g}   # its bit drivers: the "
              f"dividers' ({div['path']})",
              f"driver_nmos_l_um = {div['driver']['nmos_l_um']:g}",
              f"driver_pmos_w_um = {div['driver']['pmos_w_um']:g}",
              f"driver_pmos_l_um = {div['driver']['pmos_l_um']:g}",
              f'reason = "range: |mean| + {trim["range_sigmas"]:g} sigma of the predicted '
              f'untrimmed offset at tt plus the dividers\' gate-current offset at ff_hot, at '
              f'every d1 (design review DR-10); saturated PMOS switches keep the steps monotone '
              f'whatever the fold nodes\' offset (second review, case 2)"', ""]
    lines += ranges_text(d)
    lines += ["[engine]              # the engine's figures (predictions.csv has every code)",
              f"out_m = {d['out_m']}",
              f"cap_pf_tt = {cap_f(d['side'], d['side'], 'tt') * 1e12:.4f}",
              f"t10k_low = {d['t_low']['t10k']:.1f}",
              f't10k_low_at = "{d["t_low"]["corner"]}, d1 = {d["t_low"]["d1"]}"']
    for cr in d["corners"]:
        c = cr["corner"]
        lines += [f"idd_ua_{c} = {cr['idd_ua']:.3f}", f"iq_ua_{c} = {cr['iq_ua']:.3f}",
                  f"vos_sigma_uv_{c} = {cr['vos_sigma_uv']:.1f}",
                  f"margin_min_mv_{c} = {cr['margin_min_mv']:.1f}"]
    return "\n".join(lines) + "\n"


LEVERS = ("a larger cap lowers the peaking and the bandwidth together; what moves them apart: "
          "a lower ladder resistance (wider, shorter units, the divider's window at the low "
          "supply), a faster second stage (more current in the output copies), a tighter "
          "ibias")


def _unit(key):
    return {"peaking_db": "dB", "bw_mhz": "MHz", "t10k": "", "pm_deg": "deg", "margin_mv": "mV",
            "headroom_mv": "mV", "window_hi_v": "V", "window_lo_v": "V", "idd_ua": "uA",
            "trim_reach": "x need"}[key]


def ranges_text(d):
    """sizes.toml's [copies] and [ranges]: the copies' lengths, the binding case of every
    figure over the operating ranges, each miss, and the cap interval of each opposing pair."""
    c, r = d["copies"], d["ranges"]
    lines = ["[copies]              # the output copies' length: the first pair whose gain sigma "
             "times ota.copies.sigmas fits",
             f"nmos_l_um = {c['nmos_l_um']:g}",
             f"pmos_l_um = {c['pmos_l_um']:g}",
             f"gain_sigma_db = {c['sigma_db']:.4f}",
             f"meets = {'true' if c['meets'] else 'false'}", "",
             "[ranges]              # every combination of the operating ranges (ranges.csv has "
             "each case's figures)",
             f"cases = {len(r['rows'])}",
             f"cases_missing = {len({m[0] for m in r['misses']})}   # cases that miss a target",
             f"cap_side_um_locked = {d['side_locked']:.1f}   # what the locked corners alone "
             f"would take",
             f'cap_reason = "{d["side_reason"]}"', "",
             "[ranges.binding]      # the case where each figure is worst, and its figure"]
    for key, sense, target in r["tests"]:
        b = r["binding"][key]
        lines.append(f'{key} = "{b["name"]}: {b[key]:.4g} {_unit(key)} (target {sense} '
                     f'{target:.4g})"'.replace("  (", " ("))
    lines += ["", "[ranges.misses]       # how many cases miss each figure's target "
              "(ranges.csv: which)"]
    for key, _, _ in r["tests"]:
        lines.append(f"{key} = {sum(1 for m in r['misses'] if m[1] == key)}")
    lines.append("")
    for iv in r["intervals"]:
        lo, hi = iv["side_lo"], iv["side_hi"]
        if lo is None or hi is None:
            gap = "none in loop.cap_side_um"
        else:
            gap = f"{hi - lo:+d} um" if isinstance(lo, int) and isinstance(hi, int) else \
                f"{hi - lo:+g} um"
        lines += ["[[ranges.interval]]", f'pair = "{iv["pair"]}"',
                  f'peaking_case = "{iv["peak_case"]}"', f'bw_case = "{iv["bw_case"]}"',
                  f"side_lo_um = {lo if lo is not None else -1}   # least side holding the "
                  f"peaking (-1: none)",
                  f"side_hi_um = {hi if hi is not None else -1}   # largest side holding the "
                  f"bandwidth (-1: none)",
                  f'width = "{gap}"', f'levers = "{LEVERS}"', ""]
    return lines


RANGE_COLUMNS = ("name", "corner", "cap", "vdd_v", "ibias_k", "locked", "peaking_db",
                 "peaking_at", "pm_deg", "pm_at", "bw_mhz", "t10k", "margin_mv", "margin_at",
                 "headroom_mv", "window_hi_v", "window_lo_v", "idd_ua", "trim_reach")


def range_table(r):
    """ranges.csv: RANGE_COLUMNS and each case's missed figures."""
    import pandas as pd
    missed = {}
    for case, key, *_ in r["misses"]:
        missed.setdefault(case, []).append(key)
    rows = [{**{k: row[k] for k in RANGE_COLUMNS}, "missed": " ".join(missed.get(row["name"], []))}
            for row in r["rows"]]
    return pd.DataFrame(rows)


def table_rows(rows, keys=None):
    import pandas as pd
    return pd.DataFrame(rows)


def main_cell(spec_path, out=None, command=None):
    """`weave-ladder size specs/gaincell.toml`: writes designs/NAME/sizes.toml, predictions.csv
    (every code and corner), predictions_cell.csv, ranges.csv (every case of the operating
    ranges) and corners.csv (every corner)."""
    from weave_ladder.files import write_all
    spec = load_spec(spec_path)
    spec["source"] = engine.spec_name(spec_path)
    command = command or f"weave-ladder size {spec['source']}"
    record = mismatch.read_record(project.char_dir() / "mismatch.json")
    d = design(spec, record)
    out = Path(out) if out else project.project_root() / "designs" / Path(spec_path).stem
    head = [f"Generated by `{command}` (weave_ladder/comp.py); do not edit.",
            f"{spec['ota']}: the engine's own model (gm/ID tables, dividers as RC lines); "
            f"cap_cmim {d['side']} x {d['side']} um, output fingers {d['out_m']}."]
    write_all({
        out / "sizes.toml": sizes_text(d, command),
        out / "predictions.csv": tables.csv_text(table_rows(d["rows"]), head + [
            "Per corner and d1: |T| at 1 Hz, 10 kHz (and its phase, deg) and 100 kHz, crossover "
            "(MHz), phase margin (deg), closed-loop -3 dB bandwidth (MHz) and peaking over the "
            "10 kHz gain (dB), the loop's and copies' share of the gain error at 10 kHz (dB), "
            "the output offset from the transconductor (mean and sigma, nA), the dividers' "
            "conductance at vx (uS) and their gate-current offset at the output (nA), the "
            "output per A moved by the trim from f2 to f1, the trim's step and its half range "
            "on the shorter side at the output (nA)."], DIGITS),
        out / "predictions_cell.csv": tables.csv_text(table_rows(d["cell"]), head + [
            "Per d1 at tt: the whole cell's gain |Iout / Iin| (linear) at 10 kHz, its error "
            "(dB), the step to d1 + 1 (dB), the sigma of the gain (dB): the ladders' and the "
            "output copies' mismatch in quadrature (the copies' alone too), and the sigma of the "
            "step (dB): the ladders' and the copies' (their ratio moved by the untrimmed "
            "offset's change from d1 to d1 + 1; alone too) in quadrature."], DIGITS),
        out / "ranges.csv": tables.csv_text(range_table(d["ranges"]), head + [
            "Per case of the operating ranges (the corner, the cap_cmim's corner, vdd in V, "
            "ibias over its nominal): the loop's peaking over the search codes (dB) and its "
            "code, the least phase margin (deg) and its code, the bandwidth (MHz) and |T(10 "
            "kHz)| at the last code, the least saturation margin at zero signal (mV) and its "
            "device, the feedback copy's least margin at the swing's peaks (mV; empty where the "
            "DC solve did not converge), CD1's input node at +- the divider's input.i_max_ua "
            "(V), the supply current (uA), the trim's reach over its need, and the figures "
            "past their targets."], DIGITS),
        out / "corners.csv": tables.csv_text(table_rows(d["corners"]), head + [
            "Per corner: the input offset (mean and sigma, uV), the copies' quiescent mismatch "
            "(sigma, nA), supply and branch currents (uA), the least saturation margin and its "
            "device, CD2's input and the feedback copy's margins at the swing peaks (V, mV), "
            "the transconductor's output noise at d1 = 50 (nA rms, 1 kHz .. 1 MHz), the "
            "trim's current (uA) and its divider's least saturation margin (mV)."], DIGITS),
    })
    print(f"size: {spec['ota']}: output fingers {d['out_m']}, cap_cmim {d['side']} x "
          f"{d['side']} um ({cap_f(d['side'], d['side'], 'tt') * 1e12:.3f} pF at tt)")
    for cr in d["corners"]:
        print(f"  {cr['corner']:8s} idd {cr['idd_ua']:.1f} uA, Iq {cr['iq_ua']:.2f} uA, "
              f"offset {cr['vos_mean_uv']:.0f} +- {cr['vos_sigma_uv']:.0f} uV, least margin "
              f"{cr['margin_min_mv']:.0f} mV ({cr['margin_min_at']})")
    rows = d["rows"]
    worst_pk = max(rows, key=lambda r: r["peaking_db"])
    last = spec["codes"][1]
    bw = min((r for r in rows if r["d1"] == last), key=lambda r: r["bw_mhz"])
    pm = min(rows, key=lambda r: r["pm_deg"])
    print(f"  |T(10 kHz)| lowest {d['t_low']['t10k']:.0f} ({d['t_low']['corner']}, d1 = "
          f"{d['t_low']['d1']}); phase margin least {pm['pm_deg']:.1f} deg ({pm['corner']}, "
          f"d1 = {pm['d1']}); peaking most {worst_pk['peaking_db']:.2f} dB ({worst_pk['corner']}, "
          f"d1 = {worst_pk['d1']}); bandwidth at d1 = {last} least {bw['bw_mhz']:.2f} MHz "
          f"({bw['corner']})")
    print(f"  copies' mismatch in the gain at tt: sigma {d['cell'][0]['sigma_copies_db']:.3f} dB "
          f"at every code")
    c, r = d["copies"], d["ranges"]
    print(f"  output copies L = {c['nmos_l_um']:g} (nmos) / {c['pmos_l_um']:g} (pmos) um: gain "
          f"sigma {c['sigma_db']:.3f} dB at tt")
    print(f"  operating ranges: {len(r['rows'])} cases, {len({m[0] for m in r['misses']})} "
          f"missing a target; cap {d['side']} um ({d['side_reason']})")
    for key, sense, target in r["tests"]:
        b = r["binding"][key]
        n = sum(1 for m in r["misses"] if m[1] == key)
        print(f"    {key:12s} worst {b[key]:.4g} at {b['name']} (target {sense} {target:.4g}), "
              f"{n} cases past it")
    for iv in r["intervals"]:
        print(f"    cap interval, {iv['pair']}: peaking at {iv['peak_case']} holds from "
              f"{iv['side_lo']} um, bandwidth at {iv['bw_case']} up to {iv['side_hi']} um")
    print(f"    levers: {LEVERS}")
    print(f"wrote {out / 'sizes.toml'}, predictions.csv, predictions_cell.csv, ranges.csv, "
          f"corners.csv")
    return 0
