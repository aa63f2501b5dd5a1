"""Write the xschem cell and symbol of the gain cell's transconductor wl_ota, and its `ota_dc`
bench, from designs/gaincell/sizes.toml (jinja2 templates ota_*.j2, wl_ota.*.j2).

The sizes file lists the cell's devices ([[device]]: name, model, d g s b nets, w_um, l_um,
m), its one MIM capacitor ([cap]), its pins in the symbol's order ([ota] pins), the bias
reference current ([bias] ibias_ua, forced into the ibias pin from vdd) and vref ([vref] v).
Every device pin carries a net label, so the netlist follows from the labels; the placement
only makes the sheet readable: PMOS rows above, NMOS rows below, the capacitor on the right.
A device's w_um is the width of one of its m units; one wider than the kit's largest W (its
PCells' nmos_maxW, pmos_maxW) is drawn as the fewest equal fingers (ng) that fit.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from weave_ladder.ota import TRIM_CELL
from weave_ladder.schematic.xschem import NMOS_PINS, PMOS_PINS, TEMPLATES, _um
from weave_ladder.sizes import GRID_UM, SizesError, device_limits_um, read_toml

DESIGN = "gaincell"
CELL = "wl_ota"
PINS = ("vdd", "vss", "vref", "vx", "fb", "out", "ibias", "f1", "f2", "itrim")
PIN_DIR = {"vdd": "inout", "vss": "inout", "vref": "in", "vx": "in", "ibias": "in",
           "fb": "out", "out": "out", "f1": "inout", "f2": "inout", "itrim": "out"}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CAP_MODEL = "cap_cmim"
CAP_PINS = {"plus": (0, -30), "minus": (0, 30)}    # the kit's cap_cmim.sym: c0 (PLUS) on top
MAX_M = 64
MAX_NG = 16       # fingers of one device
VDD_V = 1.2
NET_RE = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,63}")
COL_DX, ROW_DY, PER_ROW = 400, 260, 8

# ota_dc bench: the load of fb (CD2's input resistance), the servo's transresistance and the
# target sweep (design notes of the bench in its first lines)
DC_RFB_OHM = 4.7e3
DC_KSERVO_OHM = 10e3
DC_SWEEP_UA = (-15.0, 15.0, 0.25)
DC_RANGE_MV = 20.0          # the range's edge: vx this far from its zero-target value
DC_RANGE_CHUNK_UA = 20.0    # the range sweeps: this wide each, from zero outward, ...
DC_RANGE_STEP_UA = 0.5      # ... at this step, ...
DC_RANGE_MAX_UA = 400.0     # ... and none past this target
DC_DATA = "ota_dc.txt"
DC_SWEEP_DATA = "ota_dc_sweep.txt"
DC_RANGE_DATA = "ota_dc_range.txt"


def _env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


# -- the sizes file ----------------------------------------------------------------------------

def _need(table, key, source, where):
    if not isinstance(table, dict) or key not in table:
        raise SizesError(f"{source}: missing key '{where}{key}'")
    return table[key]


def _number(value, key, source, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise SizesError(f"{source}: key '{key}' must be a finite number, got {value!r}")
    if positive and not value > 0:
        raise SizesError(f"{source}: key '{key}' must be positive, got {value!r}")
    return float(value)


def _length(value, key, source, lo, hi):
    value = _number(value, key, source)
    if abs(round(value / GRID_UM) * GRID_UM - value) > 1e-9:
        raise SizesError(f"{source}: key '{key}' = {value} um is off the kit's {GRID_UM} um grid")
    if not lo - 1e-9 <= value <= hi + 1e-9:
        raise SizesError(f"{source}: key '{key}' = {value} um is outside the kit's range "
                         f"{lo:g} to {hi:g} um")
    return value


def fingers(w_um, w_max_um):
    """The fewest equal fingers (ng) that keep each within the kit's largest W: the sizes
    give a device's whole width, the kit's PCell draws at most w_max_um a finger."""
    return max(1, math.ceil(w_um / w_max_um - 1e-9))


def _net(value, key, source):
    if not isinstance(value, str) or not NET_RE.fullmatch(value):
        raise SizesError(f"{source}: key '{key}' = {value!r} is not a net name (a letter, then "
                         f"letters, digits or '_')")
    return value


def check_ota(data, source="sizes", kit_params=None):
    """The transconductor's part of a gain cell sizes table as a plain dict:
    {'cell', 'pins', 'devices': [dict], 'cap': dict, 'ibias_ua', 'vref_v'}; a missing key, a
    wrong type, a size off the grid or outside the kit's limits, a pin list other than PINS,
    a device or pin net that connects to nothing else raises SizesError naming the key."""
    cell = _need(_need(data, "cell", source, ""), "ota", source, "cell.")
    if cell != CELL:
        raise SizesError(f"{source}: key 'cell.ota' = {cell!r}; the generator makes {CELL}")
    pins = _need(_need(data, "ota", source, ""), "pins", source, "ota.")
    if not isinstance(pins, list) or pins != list(PINS):
        raise SizesError(f"{source}: key 'ota.pins' = {pins!r} must be {list(PINS)}")
    vref_v = _number(_need(_need(data, "vref", source, ""), "v", source, "vref."), "vref.v",
                     source)
    if not vref_v < VDD_V:
        raise SizesError(f"{source}: key 'vref.v' = {vref_v} V must lie between 0 and {VDD_V} V")
    ibias_ua = _number(_need(_need(data, "bias", source, ""), "ibias_ua", source, "bias."),
                       "bias.ibias_ua", source)
    limits = {kind: device_limits_um(kind, kit_params) for kind in ("nmos", "pmos")}
    raw = _need(data, "device", source, "")
    if not isinstance(raw, list) or not raw:
        raise SizesError(f"{source}: key 'device' must be a non-empty list of [[device]] tables")
    devices, names = [], set()
    for k, d in enumerate(raw):
        where = f"device[{k}]."
        name = _need(d, "name", source, where)
        if not isinstance(name, str) or not NET_RE.fullmatch(name) or name.lower() in names:
            raise SizesError(f"{source}: key '{where}name' = {name!r} is not a device name or "
                             f"is given twice")
        names.add(name.lower())
        model = _need(d, "model", source, where)
        if model not in MODELS:
            raise SizesError(f"{source}: key '{where}model' = {model!r} must be one of "
                             f"{sorted(MODELS)}")
        w_min, w_max, l_min, l_max = limits[MODELS[model]]
        m = _need(d, "m", source, where)
        if isinstance(m, bool) or not isinstance(m, int) or not 1 <= m <= MAX_M:
            raise SizesError(f"{source}: key '{where}m' must be an integer from 1 to {MAX_M}, "
                             f"got {m!r}")
        w_um = _length(_need(d, "w_um", source, where), where + "w_um", source, w_min,
                       MAX_NG * w_max)
        ng = fingers(w_um, w_max)
        if abs(round(w_um / ng / GRID_UM) * GRID_UM - w_um / ng) > 1e-9:
            raise SizesError(f"{source}: key '{where}w_um' = {w_um} um: its {ng} fingers of "
                             f"{w_um / ng:g} um are off the kit's {GRID_UM} um grid")
        devices.append({
            "name": name, "model": model, "m": m, "ng": ng, "w_um": w_um,
            "d": _net(_need(d, "d", source, where), where + "d", source),
            "g": _net(_need(d, "g", source, where), where + "g", source),
            "s": _net(_need(d, "s", source, where), where + "s", source),
            "b": _net(_need(d, "b", source, where), where + "b", source),
            "l_um": _length(_need(d, "l_um", source, where), where + "l_um", source, l_min,
                            l_max)})
    c = _need(data, "cap", source, "")
    if _need(c, "model", source, "cap.") != CAP_MODEL:
        raise SizesError(f"{source}: key 'cap.model' must be {CAP_MODEL}")
    cap_name = _need(c, "name", source, "cap.")
    if not isinstance(cap_name, str) or not NET_RE.fullmatch(cap_name) \
            or cap_name.lower() in names:
        raise SizesError(f"{source}: key 'cap.name' = {cap_name!r} is not a free device name")
    from weave_ladder.layout import rules
    lw_min = rules.kit_value("cmim_minLW", kit_params)
    cap = {"name": cap_name, "model": CAP_MODEL,
           "plus": _net(_need(c, "plus", source, "cap."), "cap.plus", source),
           "minus": _net(_need(c, "minus", source, "cap."), "cap.minus", source),
           "w_um": _length(_need(c, "w_um", source, "cap."), "cap.w_um", source, lw_min, 1e3),
           "l_um": _length(_need(c, "l_um", source, "cap."), "cap.l_um", source, lw_min, 1e3)}
    uses = {}
    for d in devices:
        for t in "dgsb":
            uses[d[t]] = uses.get(d[t], 0) + 1
    for t in ("plus", "minus"):
        uses[cap[t]] = uses.get(cap[t], 0) + 1
    for p in PINS:
        if p not in uses:
            raise SizesError(f"{source}: pin {p} connects to no device")
    for net, n in sorted(uses.items()):
        if n < 2 and net not in PINS:
            raise SizesError(f"{source}: net {net} connects to one device pin only")
    return {"cell": CELL, "pins": list(PINS), "devices": devices, "cap": cap,
            "ibias_ua": ibias_ua, "vref_v": vref_v,
            "trim": check_trim(_need(data, "trim", source, ""), source, limits)}


def check_trim(t, source, limits):
    """The offset trim's divider as a sizes dict of weave_ladder.ladder (a PMOS ladder, cell
    wl_trim) and its mid code; a missing or bad key raises SizesError naming it."""
    def integer(key, lo, hi, even=False):
        v = _need(t, key, source, "trim.")
        if isinstance(v, bool) or not isinstance(v, int) or not lo <= v <= hi or (even and v % 2):
            raise SizesError(f"{source}: key 'trim.{key}' = {v!r} must be "
                             f"{'an even' if even else 'an'} integer from {lo} to {hi}")
        return v
    name = _need(t, "name", source, "trim.")
    if name != TRIM_CELL:
        raise SizesError(f"{source}: key 'trim.name' = {name!r}; the generator makes {TRIM_CELL}")
    bits = integer("bits", 3, 8)
    mid = integer("mid_code", 1, 2 ** bits - 1)
    w_min, w_max, l_min, l_max = limits["pmos"]
    unit = {"w_um": _length(_need(t, "unit_w_um", source, "trim."), "trim.unit_w_um", source,
                            w_min, w_max),
            "l_um": _length(_need(t, "unit_l_um", source, "trim."), "trim.unit_l_um", source,
                            l_min, l_max)}
    driver = {}
    for kind, (lo_w, hi_w, lo_l, hi_l) in limits.items():
        driver[f"{kind}_w_um"] = _length(_need(t, f"driver_{kind}_w_um", source, "trim."),
                                         f"trim.driver_{kind}_w_um", source, lo_w, hi_w)
        driver[f"{kind}_l_um"] = _length(_need(t, f"driver_{kind}_l_um", source, "trim."),
                                         f"trim.driver_{kind}_l_um", source, lo_l, hi_l)
    return {"cell": {"name": TRIM_CELL, "bits": bits, "polarity": "p"}, "unit": unit,
            "ladder": {k: integer(k, 2, MAX_M, True)
                       for k in ("switch_units", "series_units", "term_units")},
            "driver": driver, "mid_code": mid}


def load(path, kit_params=None):
    """check_ota of a gain cell sizes.toml; a missing or unreadable file is an error too."""
    return check_ota(read_toml(path), str(path), kit_params)


# -- the cell and its symbol -------------------------------------------------------------------

def _si_um(value_um):
    """A length in m for the kit's capacitor symbol: '2.6e-05'."""
    return f"{value_um * 1e-6:.6g}"


def _place(dev, x, y):
    pins = PMOS_PINS if dev["model"].endswith("pmos") else NMOS_PINS
    nets = {"D": dev["d"], "G": dev["g"], "S": dev["s"], "B": dev["b"]}
    labels = [{"pin": p, "x": x + dx, "y": y + dy, "net": nets[p], "flip": 0 if p == "G" else 1}
              for p, (dx, dy) in pins.items()]
    return {"name": dev["name"], "model": dev["model"], "x": x, "y": y, "l": _um(dev["l_um"]),
            "w": _um(dev["w_um"]), "ng": dev["ng"], "m": dev["m"], "labels": labels}


def _device_places(ota):
    """PMOS in rows of PER_ROW from the top, NMOS in rows below them, in the file's order."""
    places, row = [], 0
    for kind in ("pmos", "nmos"):
        group = [d for d in ota["devices"] if d["model"].endswith(kind)]
        for k, d in enumerate(group):
            places.append(_place(d, (k % PER_ROW) * COL_DX, (row + k // PER_ROW) * ROW_DY))
        row += -(-len(group) // PER_ROW)
    return places


def _cap_place(ota):
    c = ota["cap"]
    x, y = PER_ROW * COL_DX, 0
    labels = [{"pin": t, "x": x + dx, "y": y + dy, "net": c[t]}
              for t, (dx, dy) in CAP_PINS.items()]
    return {"name": c["name"], "model": c["model"], "x": x, "y": y, "w": _si_um(c["w_um"]),
            "l": _si_um(c["l_um"]), "labels": labels,
            "size": f"{c['w_um']:g} x {c['l_um']:g} um"}


def _pin_places(ota):
    syms = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    return [{"sym": syms[PIN_DIR[p]], "lab": p, "x": -300, "y": -300 + 40 * i, "flip": 0}
            for i, p in enumerate(ota["pins"])]


def cell_sch(ota, design=DESIGN):
    title = (f"{CELL}: class-AB transconductor of the gain cell, PMOS input pair, two equal "
             f"cascoded output copies fb and out")
    sub = (f"vx sensed against vref ({ota['vref_v']:g} V); raising vx makes fb and out sink "
           f"more; bias {ota['ibias_ua']:g} uA into ibias from vdd; f1 f2 the fold nodes and "
           f"itrim the trim's feed (trim port); {len(ota['devices'])} MOS and {ota['cap']['name']} "
           f"{ota['cap']['plus']} to {ota['cap']['minus']}")
    return _env().get_template("wl_ota.sch.j2").render(
        design=design, cell=CELL, title=title, subtitle=sub, pins=_pin_places(ota),
        devices=_device_places(ota), cap=_cap_place(ota))


def symbol_pins(ota):
    """The symbol's pins in the cell's order: vdd on top, vss below, inputs left, the rest
    right; each with its pin end (x, y), the box end and the text place."""
    left = [p for p in ota["pins"] if PIN_DIR[p] == "in"]
    right = [p for p in ota["pins"] if PIN_DIR[p] in ("out", "inout") and p not in
             ("vdd", "vss")]
    out = []
    for name in ota["pins"]:
        d = {"name": name, "dir": PIN_DIR[name]}
        if name == "vdd":
            d.update(x=0, y=-180, ex=0, ey=-140, tx=5, ty=-175, tflip=0)
        elif name == "vss":
            d.update(x=0, y=180, ex=0, ey=140, tx=5, ty=155, tflip=0)
        elif name in left:
            y = -80 + 60 * left.index(name)
            d.update(x=-160, y=y, ex=-120, ey=y, tx=-115, ty=y - 10, tflip=0)
        else:
            y = -90 + 60 * right.index(name)
            d.update(x=160, y=y, ex=120, ey=y, tx=115, ty=y - 10, tflip=1)
        out.append(d)
    return out


def cell_sym(ota, design=DESIGN):
    box = {"x1": -120, "y1": -140, "x2": 120, "y2": 140}
    return _env().get_template("wl_ota.sym.j2").render(
        design=design, cell=CELL, box=box, pins=symbol_pins(ota))


# -- the ota_dc bench --------------------------------------------------------------------------

def _source(sym, name, attrs, x, y, top, bottom):
    """A two-pin element of xschem's devices library (pins 30 above and below its origin)
    with a label on each pin; top and bottom are its first and second SPICE pins."""
    return {"sym": sym, "name": name, "attrs": attrs, "x": x, "y": y,
            "top": {"x": x, "y": y - 30, "net": top},
            "bottom": {"x": x, "y": y + 30, "net": bottom}}


def dc_sources(ota):
    """The ota_dc bench's elements. SPICE's first pin is the top one: Ibias drives its
    current out of its second pin into ibias; Vfb reads the current out of fb; Itgt, across
    Vfb, carries the target around it, so Vfb reads i_fb - I_target while Rfb carries i_fb;
    Hservo sets v(vx) - v(vref) = kservo i(Vfb)."""
    return [
        _source("vsource.sym", "Vdd", r"value=\{vdd\} savecurrent=false", -900, -300,
                "vdd", "GND"),
        _source("vsource.sym", "Vref", f"value={ota['vref_v']:g} savecurrent=false", -760,
                -300, "vref", "GND"),
        _source("isource.sym", "Ibias", f"value={ota['ibias_ua']:g}u", -620, -300, "vdd",
                "ibias"),
        _source("ammeter.sym", "Vfb", "savecurrent=false", 400, -300, "fb", "nfb"),
        _source("isource.sym", "Itgt", 'value="dc 0 ac 1"', 540, -300, "fb", "nfb"),
        _source("res.sym", "Rfb", r"value=\{rfb\} m=1", 400, -120, "nfb", "vref"),
        _source("ammeter.sym", "Vout", "savecurrent=false", 400, 100, "out", "vref"),
        _source("ccvs.sym", "Hservo", r"vnam=Vfb value=\{kservo\}", -620, 0, "vx", "vref"),
    ]


def dut_labels(ota, nets=None):
    """Net labels on the pins of the cell's symbol (symbol_pins' places); nets maps a pin to
    its bench net (default: the pin's name, vss on GND)."""
    nets = {"vss": "GND", **(nets or {})}
    return [{"x": p["x"], "y": p["y"], "net": nets.get(p["name"], p["name"]),
             "flip": 1 if p["x"] > 0 else 0} for p in symbol_pins(ota)]


def _g(x):
    return f"{x:g}"


def bench_dc_sch(ota, design=DESIGN):
    """The ota_dc bench (xschem): the transconductor alone, its fb into Rfb and a servo on vx;
    an op, a 1 Hz ac and a DC sweep of the target; data to DC_DATA and DC_SWEEP_DATA."""
    lo, hi, step = DC_SWEEP_UA
    title = (f"ota_dc bench: quiescent currents, gm, offset, copy ratio and current range of "
             f"{CELL}")
    sub = (f"fb into Rfb = {DC_RFB_OHM / 1e3:g} kohm to vref, out at vref = {ota['vref_v']:g} V "
           f"through a 0 V ammeter, {ota['ibias_ua']:g} uA into ibias; the servo Hservo holds "
           f"i_fb at the target, swept {lo:g} to {hi:g} uA")
    return _env().get_template("ota_dc.sch.j2").render(
        design=design, cell=CELL, title=title, subtitle=sub, vref=_g(ota["vref_v"]),
        ibias_ua=_g(ota["ibias_ua"]), rfb=_g(DC_RFB_OHM), rfb_kohm=_g(DC_RFB_OHM / 1e3),
        kservo=_g(DC_KSERVO_OHM), kservo_kohm=_g(DC_KSERVO_OHM / 1e3),
        lo=f"{lo:g}u", hi=f"{hi:g}u", step=f"{step:g}u", lo_ua=_g(lo), hi_ua=_g(hi),
        step_ua=_g(step), range_mv=_g(DC_RANGE_MV), range_v=_g(DC_RANGE_MV / 1e3),
        range_step_ua=_g(DC_RANGE_STEP_UA), range_step=DC_RANGE_STEP_UA * 1e-6,
        range_max_ua=_g(DC_RANGE_MAX_UA), chunk_ua=_g(DC_RANGE_CHUNK_UA),
        chunk=f"{DC_RANGE_CHUNK_UA * 1e-6:g}",
        nchunks=round(DC_RANGE_MAX_UA / DC_RANGE_CHUNK_UA), rangefile=DC_RANGE_DATA,
        datafile=DC_DATA, sweepfile=DC_SWEEP_DATA,
        iq=quiescent_vectors(ota),
        dut_labels=dut_labels(ota), sources=dc_sources(ota) + trim_mid_sources(ota, -900, -420),
        instances=[trim_instance(ota, 700, 200, {"vdd": "vdd", "vss": "GND", "in": "itrim",
                                                 "out": "f1", "dump": "f2",
                                                 "b": trim_bus(ota)})])


# the pins of the divider's symbol (weave_ladder/schematic/xschem.py cell_sym)
TRIM_SYM_PINS = {"vdd": (0, -180), "vss": (0, 180), "in": (-160, -60), "b": (-160, 20),
                 "out": (160, -60), "dump": (160, 20)}


def trim_bits(ota, code):
    """{k: 0 or 1} of a trim code."""
    return {k: code >> k & 1 for k in range(ota["trim"]["cell"]["bits"])}


def trim_instance(ota, x, y, nets, name="xtrim"):
    """The trim divider's instance with a label on each pin of its symbol; nets maps vdd,
    vss, in, out, dump and b (the bit bus) to nets."""
    labels = [{"x": x + dx, "y": y + dy, "net": nets[p], "flip": 1 if dx > 0 else 0}
              for p, (dx, dy) in TRIM_SYM_PINS.items()]
    return {"name": name, "sym": TRIM_CELL, "x": x, "y": y, "labels": labels}


def trim_bus(ota, base="t"):
    return f"{base}[{ota['trim']['cell']['bits'] - 1}:0]"


def trim_mid_sources(ota, x0, y, base="t"):
    """Sources holding the trim's bits at its mid code (vdd or 0 on each t[k])."""
    bits = trim_bits(ota, ota["trim"]["mid_code"])
    out = []
    for i, k in enumerate(range(ota["trim"]["cell"]["bits"] - 1, -1, -1)):
        value = r"\{vdd\}" if bits[k] else "0"
        out.append(_source("vsource.sym", f"Vt{k}", f"value={value} savecurrent=false",
                           x0 + 120 * i, y, f"{base}[{k}]", "GND"))
    return out


def files(ota, design=DESIGN):
    """{file name: xschem text} of the cell, its symbol and its bench."""
    from weave_ladder.schematic import xschem
    return {f"{CELL}.sch": cell_sch(ota, design), f"{CELL}.sym": cell_sym(ota, design),
            f"{TRIM_CELL}.sch": xschem.cell_sch(ota["trim"], design),
            f"{TRIM_CELL}.sym": xschem.cell_sym(ota["trim"], design),
            "ota_dc.sch": bench_dc_sch(ota, design)}


def output_devices(ota):
    """Names of the output devices: the drivers of fb and out (gate on node a or b, source on a
    supply), whose quiescent currents the ota_dc bench prints."""
    return [d["name"] for d in ota["devices"]
            if d["g"] in ("a", "b") and d["s"] in ("vdd", "vss")]


def quiescent_vectors(ota):
    """[(figure name, ngspice vector)] of the output devices' drain currents in the bench
    (instance xdut): iq_NAME_ua and @n.xdut.xNAME.nMODEL[ids], the device's whole current
    (its m units)."""
    by_name = {d["name"]: d for d in ota["devices"]}
    return [(f"iq_{n.lower()}", f"@n.xdut.x{n.lower()}.n{by_name[n]['model']}[ids]")
            for n in output_devices(ota)]


def netlist_cell(ota, work, design=DESIGN):
    """Write the cell and its symbol into WORK/cells and netlist the cell with xschem as the
    Makefile does (the project's xschemrc, the top level as a subcircuit); returns the
    netlist's path. xschem missing, failing or writing no netlist raises RuntimeError."""
    return netlist_views(ota, work, design)["cell"]


def netlist_tops(views, tops, work, cell):
    """Write the xschem views {file name: text} into WORK/cells and netlist each of `tops`
    [(key, top, as subcircuit 1 or 0[, the cell it must hold])] with xschem as the Makefile
    does (the project's xschemrc); returns {key: path}. Each netlist passes
    weave_ladder.checks.netlist with `cell`'s .subckt (or its own), or RuntimeError is raised, as it is where xschem is missing, fails or
    writes no netlist."""
    from weave_ladder.checks import netlist as check
    if shutil.which("xschem") is None:
        raise RuntimeError("xschem is not on PATH; the netlist can't be made")
    work = Path(work).resolve()
    cells = work / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for name, text in views.items():
        (cells / name).write_text(text)
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = Path(__file__).resolve().parents[2] / "xschem" / "xschemrc"
    env = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", WL_XSCHEM_CELLS=str(cells))
    out = {}
    for key, top, subckt, *own in tops:
        folder = work / "netlist" / top
        folder.mkdir(parents=True, exist_ok=True)
        run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                              "--tcl", f"set top_is_subckt {subckt}; set undo_type memory",
                              "-o", str(folder), str(cells / f"{top}.sch")], cwd=work, env=env,
                             capture_output=True, text=True)
        path = folder / f"{top}.spice"
        if run.returncode != 0 or not path.is_file():
            raise RuntimeError(f"xschem wrote no netlist {path}: {run.stderr.strip()[:500]}")
        found = check.check_file(path, cell=own[0] if own else cell)
        if found:
            raise RuntimeError(f"netlist {path}: {found[0]}")
        out[key] = path
    return out


def netlist_views(ota, work, design=DESIGN):
    """Write the cell, its symbol, the trim's divider and the ota_dc bench into WORK/cells and
    netlist the cell and the divider (as subcircuits) and the bench (as a deck) with xschem as
    the Makefile does (netlist_tops); returns {'cell': path, 'trim': path, 'dc': path}."""
    return netlist_tops(files(ota, design), (("cell", CELL, 1), ("trim", TRIM_CELL, 1, TRIM_CELL),
                                             ("dc", "ota_dc", 0)), work, CELL)
