"""The gain cell's class-AB transconductor wl_ota: topology, sizing and the engine's model of it.

The devices are sized from the gm/ID tables, and the DC operating point and small-signal network
come from the same tables. The offset trim's divider is held in the DC solve as one equivalent
PMOS from itrim into the fold nodes (Bult and Geelen), its gate at vss.
"""
import math
from typing import NamedTuple

import numpy as np

from weave_ladder.char import devices, lookup, mismatch
from weave_ladder.common.corners import CORNER_TABLE

GRID_UM = 0.05

# name, type, drain, gate, source, role (the design notes' words)
TOPOLOGY = [
    ("MBN2", "n", "ibias", "ibias", "vss", "reference diode (the ibias pin)"),
    ("MBN3", "n", "vbp", "ibias", "vss", "PMOS rail: its sink"),
    ("MBP1", "p", "vbp", "vbp", "vdd", "PMOS rail: its diode"),
    ("MPC1", "p", "vcn", "vbp", "vdd", "cascode gate vcn: its source"),
    ("MNC1", "n", "vcn", "vcn", "nc1", "cascode gate vcn: diode"),
    ("MNC0", "n", "nc1", "vcn", "vss", "cascode gate vcn: triode device"),
    ("MPC3", "p", "vcn2", "vbp", "vdd", "output cascode gate vcn2: its source"),
    ("MNC3", "n", "vcn2", "vcn2", "nc3", "output cascode gate vcn2: diode"),
    ("MNC4", "n", "nc3", "vcn2", "vss", "output cascode gate vcn2: triode device"),
    ("MNC2", "n", "vcp", "ibias", "vss", "cascode gate vcp: its sink"),
    ("MPC2", "p", "vcp", "vcp", "pc1", "cascode gate vcp: diode"),
    ("MPC0", "p", "pc1", "vcp", "vdd", "cascode gate vcp: triode device"),
    ("MPA1", "p", "vabn", "vbp", "vdd", "class-AB gate vabn: its source"),
    ("MNA2", "n", "vabn", "vabn", "na", "class-AB gate vabn: replica of MABN"),
    ("MNA4", "n", "na", "vcn2", "nd", "class-AB gate vabn: replica of the NMOS output cascode"),
    ("MNA1", "n", "nd", "na", "vss", "class-AB gate vabn: replica of the NMOS output device"),
    ("MNA5", "n", "vabp", "vcn", "na3", "class-AB gate vabp: cascode of its sink"),
    ("MNA3", "n", "na3", "ibias", "vss", "class-AB gate vabp: its sink"),
    ("MPA2", "p", "vabp", "vabp", "pa", "class-AB gate vabp: replica of MABP"),
    ("MPA4", "p", "pa", "vcp", "pd", "class-AB gate vabp: replica of the PMOS output cascode"),
    ("MPA3", "p", "pd", "pa", "vdd", "class-AB gate vabp: replica of the PMOS output device"),
    ("MT", "p", "tail", "vbp", "vdd", "tail"),
    ("M1", "p", "f1", "vref", "tail", "input pair, vref side"),
    ("M2", "p", "f2", "vx", "tail", "input pair, vx side"),
    ("M3", "n", "f1", "ibias", "vss", "fold sink"),
    ("M4", "n", "f2", "ibias", "vss", "fold sink"),
    ("M5", "n", "d1", "vcn", "f1", "fold cascode"),
    ("M6", "n", "n1", "vcn", "f2", "fold cascode (carries the compensation current)"),
    ("M7", "p", "s1", "d1", "vdd", "mirror"),
    ("M8", "p", "s2", "d1", "vdd", "mirror"),
    ("M9", "p", "d1", "vcp", "s1", "mirror cascode"),
    ("M10", "p", "n1", "vcp", "s2", "mirror cascode"),
    ("M11", "p", "a", "n1", "vdd", "second stage"),
    ("M12", "n", "b", "ibias", "vss", "second stage sink"),
    ("MABP", "p", "b", "vabp", "a", "floating class-AB control"),
    ("MABN", "n", "a", "vabn", "b", "floating class-AB control"),
    ("MOPF", "p", "pof", "a", "vdd", "feedback copy, PMOS"),
    ("MCPF", "p", "fb", "vcp", "pof", "feedback copy, PMOS cascode"),
    ("MONF", "n", "nof", "b", "vss", "feedback copy, NMOS"),
    ("MCNF", "n", "fb", "vcn2", "nof", "feedback copy, NMOS cascode"),
    ("MOPO", "p", "poo", "a", "vdd", "output copy, PMOS"),
    ("MCPO", "p", "out", "vcp", "poo", "output copy, PMOS cascode"),
    ("MONO", "n", "noo", "b", "vss", "output copy, NMOS"),
    ("MCNO", "n", "out", "vcn2", "noo", "output copy, NMOS cascode"),
    ("MTF", "p", "itrim", "vbp", "vdd", "trim feed: the offset trim divider's input current"),
    ("MTS1", "n", "f1", "ibias", "vss", "trim return: half the trim's current out of f1"),
    ("MTS2", "n", "f2", "ibias", "vss", "trim return: half the trim's current out of f2"),
]
PINS = ["vdd", "vss", "vref", "vx", "fb", "out", "ibias", "f1", "f2", "itrim"]
TRIM_CELL = "wl_trim"
CAP = {"name": "CC", "plus": "a", "minus": "f2"}
# held in the DC solve, fb and out at vref
FIXED = ("vdd", "vss", "vref", "fb", "out")
NODES = sorted({n for t in TOPOLOGY for n in t[2:5]} - set(FIXED))
TRIODE = ("MNC0", "MNC4", "MPC0")
# MNA1 and MPA3 are diodes through a cascode
DIODES = {t[0] for t in TOPOLOGY if t[2] == t[3]} | {"MNA1", "MPA3"}
# gates on ibias and on vbp
FAMILY_N = ("MBN2", "MBN3", "MNC2", "MNA3", "M3", "M4", "M12")
FAMILY_P = ("MBP1", "MPC1", "MPC3", "MPA1", "MT")
REPLICA = {"MTS2": "MTS1", "MNA1": "MONF", "MNA4": "MCNF", "MPA3": "MOPF", "MPA4": "MCPF",
           "MNA2": "MABN", "MPA2": "MABP", "MONO": "MONF", "MCNO": "MCNF", "MOPO": "MOPF", "MCPO": "MCPF",
           "M4": "M3", "M6": "M5", "M8": "M7", "M10": "M9", "M2": "M1"}


class OtaError(ValueError):
    """A transconductor the engine can't size or solve; the message names the input."""


class Op(NamedTuple):
    corner: str
    v: dict                 # node -> V
    i: dict                 # device -> A (drain current magnitude, positive in the device's sense)
    margin: dict            # device -> V_DS - V_DSsat (V) from the tables' gm/ID (see vdsat)
    idd_a: float            # supply current, the ibias current included
    offset_v: float         # vx - vref at zero output (the systematic input offset)


def device_type(t):
    return "nmos" if t == "n" else "pmos"


def model_of(dev, corner):
    return devices.model(device_type(dev["type"]), CORNER_TABLE[corner], dev["l_um"])


# -- sizing ----------------------------------------------------------------------------------

def finger_current_a(name, spec):
    """The nominal current of one finger at tt (the bias plan of the design notes): every
    family finger carries the ibias current; the others follow from the fingers."""
    ib = spec["ibias_a"]
    m = {n: spec["devices"][n]["m"] for n in spec["devices"]}
    fam_p = ib * spec["pmos_rail_gain"]
    i_tail = m["MT"] * fam_p
    i_fold = m["M3"] * ib - i_tail / 2
    i_2 = m["M12"] * ib
    table = {
        "M1": i_tail / 2 / m["M1"], "M5": i_fold / m["M5"], "M7": i_fold / m["M7"],
        "M9": i_fold / m["M9"], "M11": i_2 / m["M11"], "MABN": i_2 / 2 / m["MABN"],
        "MABP": i_2 / 2 / m["MABP"], "MONF": ib, "MCNF": ib, "MOPF": fam_p, "MCPF": fam_p,
        "MNC1": fam_p, "MNC3": fam_p, "MPC2": ib, "MNA5": ib,
    }
    if name in FAMILY_N:
        return ib
    if name in FAMILY_P:
        return fam_p
    if name in REPLICA:
        return finger_current_a(REPLICA[name], spec)
    if name in table:
        return table[name]
    raise OtaError(f"no nominal current for {name}")


def width_for(dev_type, l_um, gm_id, i_a, vds_v=0.3):
    """W (um, on GRID_UM) of a finger carrying i_a at gm/ID gm_id (1/V) at tt (lookup)."""
    try:
        p = lookup.at_gm_id(device_type(dev_type), "tt_27", l_um, vds_v, 0.0, gm_id)
    except lookup.OutsideTable as err:
        raise OtaError(f"gm/ID {gm_id} at L = {l_um} um: {err}") from None
    w = i_a / p.id_a_per_um
    return max(GRID_UM * 3, round(w / GRID_UM) * GRID_UM)


def size(spec):
    """{name: {'type', 'd', 'g', 's', 'role', 'w_um', 'l_um', 'm'}}: W of each finger from its
    gm/ID at tt and its nominal current (a replica takes its original's finger; a triode
    device its given W)."""
    out = {}
    for name, t, d, g, s, role in TOPOLOGY:
        if name not in spec["devices"]:
            raise OtaError(f"{spec['source']}: no [ota.devices.{name}] ({role})")
        ds = spec["devices"][name]
        out[name] = {"type": t, "d": d, "g": g, "s": s, "role": role, "l_um": ds["l_um"],
                     "m": ds["m"]}
    for name, t, *_ in TOPOLOGY:
        ds = spec["devices"][name]
        if name in REPLICA and "gm_id" not in ds and "w_um" not in ds:
            continue
        if "w_um" in ds:
            out[name]["w_um"] = ds["w_um"]
        elif "gm_id" in ds:
            out[name]["w_um"] = width_for(t, ds["l_um"], ds["gm_id"],
                                          finger_current_a(name, spec))
        else:
            raise OtaError(f"{spec['source']}: ota.devices.{name} needs gm_id or w_um")
    for name, orig in REPLICA.items():
        if "w_um" not in out[name]:
            out[name]["w_um"] = out[orig]["w_um"]
            if out[name]["l_um"] != out[orig]["l_um"]:
                raise OtaError(f"{spec['source']}: {name} replicates {orig} and must have its "
                               f"L ({out[orig]['l_um']} um)")
    return out


# -- DC operating point ------------------------------------------------------------------------

def terminal_v(dev, v, vdd):
    """(V_GS, V_DS, V_SB) magnitudes and sign of the current (+1: the device's sense: drain to
    source for NMOS, source to drain for PMOS; -1 when drain and source swap)."""
    vd, vg, vs = v[dev["d"]], v[dev["g"]], v[dev["s"]]
    if dev["type"] == "n":
        if vd >= vs:
            return vg - vs, vd - vs, vs, 1.0
        return vg - vd, vs - vd, vd, -1.0
    if vs >= vd:
        return vs - vg, vs - vd, vdd - vs, 1.0
    return vd - vg, vd - vs, vdd - vd, -1.0


def current_a(dev, v, corner, vdd):
    vgs, vds, vsb, sign = terminal_v(dev, v, vdd)
    mdl = model_of(dev, corner)
    return sign * dev["w_um"] * dev["m"] * mdl.id_a_per_um(vgs, vds, max(vsb, 0.0))


def trim_device(trim):
    """The trim divider as one equivalent PMOS from itrim to f1 (its gate at vss)."""
    return {"type": "p", "d": "f1", "g": "vss", "s": "itrim", "w_um": trim["w_eq_um"],
            "l_um": trim["l_um"], "m": 1}


def trim_current_a(trim, v, corner, vdd):
    """The trim divider's input current (A) at node voltages v."""
    return current_a(trim_device(trim), v, corner, vdd)


def kcl(devs, v, corner, vdd, ibias_a, trim=None):
    """{node: current into it from the devices, the ibias source and the trim divider (trim:
    {'w_eq_um', 'l_um', 'frac'}: frac of its current into f1, the rest into f2)} (A)."""
    into = dict.fromkeys(list(v), 0.0)
    if trim is not None:
        i = trim_current_a(trim, v, corner, vdd)
        into["itrim"] -= i
        into["f1"] += i * trim["frac"]
        into["f2"] += i * (1 - trim["frac"])
    for dev in devs.values():
        i = current_a(dev, v, corner, vdd)        # NMOS: drain -> source; PMOS: source -> drain
        if dev["type"] == "n":
            into[dev["d"]] -= i
            into[dev["s"]] += i
        else:
            into[dev["s"]] -= i
            into[dev["d"]] += i
    into["ibias"] += ibias_a
    return into


GUESS = {"ibias": 0.25, "vbp": 0.7, "vcn": 0.48, "nc1": 0.16, "vcn2": 0.46, "nc3": 0.11,
         "vcp": 0.6, "pc1": 1.02, "vabn": 0.64, "na": 0.28, "nd": 0.17, "vabp": 0.35,
         "na3": 0.2, "pa": 0.85, "pd": 0.97, "tail": 0.9, "f1": 0.18, "f2": 0.18, "d1": 0.7,
         "s1": 1.02, "s2": 1.02, "n1": 0.73, "a": 0.84, "b": 0.29, "pof": 0.98, "nof": 0.17,
         "poo": 0.98, "noo": 0.17, "vx": 0.45, "itrim": 0.75}


def solve(devs, corner, spec, guess=None, max_iter=80, v_fb=None, i_fb_a=0.0):
    """The DC operating point: out held at vref, fb held at v_fb (vref where not given), vx
    free with the feedback copy pushing i_fb_a into fb (zero: the loop at zero signal; the
    swing peaks: +-i_peak with fb where CD2's input then sits). Damped Newton on the node
    voltages with a finite-difference Jacobian; an op that does not converge raises."""
    vdd, vref, ib = spec["vdd_v"], spec["vref_v"], spec["ibias_a"]
    v_fb = vref if v_fb is None else v_fb
    nodes = [n for n in NODES]
    x = np.array([(guess or GUESS).get(n, 0.5) for n in nodes], dtype=float)
    if "vx" in nodes:
        x[nodes.index("vx")] = vref

    def residual(xv):
        v = dict(zip(nodes, xv))
        v.update(vdd=vdd, vss=0.0, vref=vref, fb=v_fb, out=vref)
        into = kcl(devs, v, corner, vdd, ib, spec.get("trim"))
        r = np.array([into[n] if n != "vx" else into["fb"] - i_fb_a for n in nodes])
        return r / 1e-6

    r = residual(x)
    for _ in range(max_iter):
        jac = np.empty((len(nodes), len(nodes)))
        h = 1e-5
        for k in range(len(nodes)):
            xp = x.copy()
            xp[k] += h
            jac[:, k] = (residual(xp) - r) / h
        try:
            dx = np.linalg.solve(jac, -r)
        except np.linalg.LinAlgError:
            raise OtaError(f"{corner}: the DC solve met a singular Jacobian") from None
        step = np.max(np.abs(dx))
        if step > 0.05:
            dx *= 0.05 / step
        x = np.clip(x + dx, -0.1, vdd + 0.1)
        r = residual(x)
        if step < 1e-7 and np.max(np.abs(r)) < 1e-3:
            break
    else:
        raise OtaError(f"{corner}: the DC solve did not converge in {max_iter} steps "
                       f"(largest KCL residual {np.max(np.abs(r)):.3g} uA)")
    v = dict(zip(nodes, x))
    v.update(vdd=vdd, vss=0.0, vref=vref, fb=v_fb, out=vref)
    cur = {n: current_a(d, v, corner, vdd) for n, d in devs.items()}
    idd = ib + sum(cur[n] for n, d in devs.items() if d["type"] == "p" and d["s"] == "vdd")
    return Op(corner, v, cur, margins(devs, v, corner, vdd), idd, v["vx"] - vref)


def vdsat(dev, v, corner, vdd):
    """The saturation voltage the engine uses: 2 / (gm/ID) at the device's op (the tables'
    gm/ID; it tends to 2 n U_T in weak inversion and to V_GS - V_T in strong)."""
    vgs, vds, vsb, _ = terminal_v(dev, v, vdd)
    p = model_of(dev, corner).point(vgs, vds, max(vsb, 0.0))
    return 2.0 / p["gm_id_per_v"]


def margins(devs, v, corner, vdd):
    out = {}
    for n, d in devs.items():
        vgs, vds, vsb, _ = terminal_v(d, v, vdd)
        out[n] = vds - vdsat(d, v, corner, vdd)
    return out


# -- small signal ------------------------------------------------------------------------------

C_JUNCTION_F_PER_UM = 0.8e-15   # drain and source junction per um of width (an estimate)
CGS_SHARE, CGD_SHARE = 0.75, 0.1


def linearise(dev, v, corner, vdd):
    """(gm, gds, gmb, cgs, cgd, cdb, csb) of a device at the op (S, F), in the device's own
    orientation at that op; the conductances by central differences of its table current."""
    h = 1e-4
    vgs, vds, vsb, sign = terminal_v(dev, v, vdd)
    mdl = model_of(dev, corner)
    k = dev["w_um"] * dev["m"]

    def i(a, b, c):
        return k * mdl.id_a_per_um(a, b, max(c, 0.0))
    gm = (i(vgs + h, vds, vsb) - i(vgs - h, vds, vsb)) / (2 * h)
    gds = (i(vgs, vds + h, vsb) - i(vgs, max(vds - h, 0.0), vsb)) / (h + min(h, vds))
    gmb = -(i(vgs, vds, vsb + h) - i(vgs, vds, max(vsb - h, 0.0))) / (h + min(h, vsb)) \
        if vsb > 0 else -(i(vgs, vds, vsb + h) - i(vgs, vds, vsb)) / h
    cgg = mdl.point(vgs, vds, max(vsb, 0.0))["cgg_f_per_um"] * k
    cj = C_JUNCTION_F_PER_UM * k
    return gm, gds, gmb, CGS_SHARE * cgg, CGD_SHARE * cgg, cj, cj, sign


def device_sigmas(record, dev):
    """(sigma V_T in V, sigma beta as a fraction) of one device from the fitted law."""
    fit = record["fit"][device_type(dev["type"])]
    s_vt = float(mismatch.sigma_of(mismatch.coefficients(fit["vt"]), dev["w_um"], dev["l_um"],
                                   dev["m"])) / 1e3
    s_b = float(mismatch.sigma_of(mismatch.coefficients(fit["beta"]), dev["w_um"],
                                  dev["l_um"], dev["m"])) / 100
    return s_vt, s_b


def gm_vt_slope(dev, v, corner, vdd, h=2e-3):
    """d ln gm / d V_GS (1/V) of a device at the op, by central differences of its table gm:
    the weight of a V_T mismatch in its gm at a fixed gate voltage (gm / ID in weak inversion,
    about half of it in strong inversion, where gm = beta V_ov)."""
    vgs, vds, vsb, _ = terminal_v(dev, v, vdd)
    mdl = model_of(dev, corner)

    def gm(a):
        return (mdl.id_a_per_um(a + 1e-4, vds, max(vsb, 0.0))
                - mdl.id_a_per_um(a - 1e-4, vds, max(vsb, 0.0))) / 2e-4
    return (math.log(gm(vgs + h)) - math.log(gm(vgs - h))) / (2 * h)
