"""xschem views of the transconductor wl_ota, its trim divider wl_trim and the ota_dc bench."""
import math
import re
from pathlib import Path

from weave_ladder.common.sizes import GRID_UM, SizesError, device_limits_um, read_toml
from weave_ladder.common.xschem import (NMOS_PINS, PMOS_PINS, environment, netlist_tops,
                                        number, two_pin, um)
from weave_ladder.ota.topology import TRIM_CELL

TEMPLATES = Path(__file__).parent / "templates"

DESIGN = "gaincell"
CELL = "wl_ota"
PINS = ("vdd", "vss", "vref", "vx", "fb", "out", "ibias", "f1", "f2", "itrim")
PIN_DIR = {"vdd": "inout", "vss": "inout", "vref": "in", "vx": "in", "ibias": "in",
           "fb": "out", "out": "out", "f1": "inout", "f2": "inout", "itrim": "out"}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CAP_MODEL = "cap_cmim"
CAP_PINS = {"plus": (0, -30), "minus": (0, 30)}    # the kit's cap_cmim.sym
MAX_M = 64
MAX_NG = 16
VDD_V = 1.2
NET_RE = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,63}")
COLUMN_DX, ROW_DY, PER_ROW = 400, 260, 8

# ota_dc bench: Rfb is CD2's input resistance
DC_RFB_OHM = 4.7e3
DC_KSERVO_OHM = 10e3
DC_SWEEP_UA = (-15.0, 15.0, 0.25)
DC_RANGE_MV = 20.0
DC_RANGE_CHUNK_UA = 20.0
DC_RANGE_STEP_UA = 0.5
DC_RANGE_MAX_UA = 400.0
DC_DATA = "ota_dc.txt"
DC_SWEEP_DATA = "ota_dc_sweep.txt"
DC_RANGE_DATA = "ota_dc_range.txt"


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
    """The fewest equal fingers (ng) of at most w_max_um each, the kit PCell's largest W."""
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
    rows = _need(data, "device", source, "")
    if not isinstance(rows, list) or not rows:
        raise SizesError(f"{source}: key 'device' must be a non-empty list of [[device]] tables")
    devices, names = [], set()
    for k, d in enumerate(rows):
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
    table = _need(data, "cap", source, "")
    if _need(table, "model", source, "cap.") != CAP_MODEL:
        raise SizesError(f"{source}: key 'cap.model' must be {CAP_MODEL}")
    cap_name = _need(table, "name", source, "cap.")
    if not isinstance(cap_name, str) or not NET_RE.fullmatch(cap_name) \
            or cap_name.lower() in names:
        raise SizesError(f"{source}: key 'cap.name' = {cap_name!r} is not a free device name")
    from weave_ladder.layout import rules
    side_min_um = rules.kit_value("cmim_minLW", kit_params)
    cap = {"name": cap_name, "model": CAP_MODEL,
           "plus": _net(_need(table, "plus", source, "cap."), "cap.plus", source),
           "minus": _net(_need(table, "minus", source, "cap."), "cap.minus", source),
           "w_um": _length(_need(table, "w_um", source, "cap."), "cap.w_um", source,
                           side_min_um, 1e3),
           "l_um": _length(_need(table, "l_um", source, "cap."), "cap.l_um", source,
                           side_min_um, 1e3)}

    uses = {}
    for d in devices:
        for terminal in "dgsb":
            uses[d[terminal]] = uses.get(d[terminal], 0) + 1
    for terminal in ("plus", "minus"):
        uses[cap[terminal]] = uses.get(cap[terminal], 0) + 1
    for p in PINS:
        if p not in uses:
            raise SizesError(f"{source}: pin {p} connects to no device")
    for net, count in sorted(uses.items()):
        if count < 2 and net not in PINS:
            raise SizesError(f"{source}: net {net} connects to one device pin only")
    return {"cell": CELL, "pins": list(PINS), "devices": devices, "cap": cap,
            "ibias_ua": ibias_ua, "vref_v": vref_v,
            "trim": check_trim(_need(data, "trim", source, ""), source, limits)}


def check_trim(trim, source, limits):
    """The offset trim's divider (a PMOS ladder) as a sizes dict of weave_ladder.divider.ladder,
    with its mid code; a missing or bad key raises SizesError naming it."""
    def integer(key, lo, hi, even=False):
        value = _need(trim, key, source, "trim.")
        if isinstance(value, bool) or not isinstance(value, int) or not lo <= value <= hi \
                or (even and value % 2):
            raise SizesError(f"{source}: key 'trim.{key}' = {value!r} must be "
                             f"{'an even' if even else 'an'} integer from {lo} to {hi}")
        return value

    name = _need(trim, "name", source, "trim.")
    if name != TRIM_CELL:
        raise SizesError(f"{source}: key 'trim.name' = {name!r}; the generator makes {TRIM_CELL}")
    bits = integer("bits", 3, 8)
    mid = integer("mid_code", 1, 2 ** bits - 1)
    w_min, w_max, l_min, l_max = limits["pmos"]
    unit = {"w_um": _length(_need(trim, "unit_w_um", source, "trim."), "trim.unit_w_um",
                            source, w_min, w_max),
            "l_um": _length(_need(trim, "unit_l_um", source, "trim."), "trim.unit_l_um",
                            source, l_min, l_max)}
    driver = {}
    for kind, (lo_w, hi_w, lo_l, hi_l) in limits.items():
        driver[f"{kind}_w_um"] = _length(_need(trim, f"driver_{kind}_w_um", source, "trim."),
                                         f"trim.driver_{kind}_w_um", source, lo_w, hi_w)
        driver[f"{kind}_l_um"] = _length(_need(trim, f"driver_{kind}_l_um", source, "trim."),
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
    """A length in m for the kit's capacitor symbol."""
    return f"{value_um * 1e-6:.6g}"


def _place(dev, x, y):
    pins = PMOS_PINS if dev["model"].endswith("pmos") else NMOS_PINS
    nets = {"D": dev["d"], "G": dev["g"], "S": dev["s"], "B": dev["b"]}
    labels = [{"pin": p, "x": x + dx, "y": y + dy, "net": nets[p], "flip": 0 if p == "G" else 1}
              for p, (dx, dy) in pins.items()]
    return {"name": dev["name"], "model": dev["model"], "x": x, "y": y, "l": um(dev["l_um"]),
            "w": um(dev["w_um"]), "ng": dev["ng"], "m": dev["m"], "labels": labels}


def _device_places(ota):
    """PMOS rows from the top, NMOS rows below them, in the file's order."""
    places, row = [], 0
    for kind in ("pmos", "nmos"):
        group = [d for d in ota["devices"] if d["model"].endswith(kind)]
        for k, d in enumerate(group):
            places.append(_place(d, (k % PER_ROW) * COLUMN_DX, (row + k // PER_ROW) * ROW_DY))
        row += -(-len(group) // PER_ROW)
    return places


def _cap_place(ota):
    cap = ota["cap"]
    x, y = PER_ROW * COLUMN_DX, 0
    labels = [{"pin": pin, "x": x + dx, "y": y + dy, "net": cap[pin]}
              for pin, (dx, dy) in CAP_PINS.items()]
    return {"name": cap["name"], "model": cap["model"], "x": x, "y": y,
            "w": _si_um(cap["w_um"]), "l": _si_um(cap["l_um"]), "labels": labels,
            "size": f"{cap['w_um']:g} x {cap['l_um']:g} um"}


def _pin_places(ota):
    symbols = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    return [{"sym": symbols[PIN_DIR[p]], "lab": p, "x": -300, "y": -300 + 40 * i, "flip": 0}
            for i, p in enumerate(ota["pins"])]


def cell_sch(ota, design=DESIGN):
    title = (f"{CELL}: class-AB transconductor of the gain cell, PMOS input pair, two equal "
             f"cascoded output copies fb and out")
    subtitle = (f"vx sensed against vref ({ota['vref_v']:g} V); raising vx makes fb and out "
                f"sink more; bias {ota['ibias_ua']:g} uA into ibias from vdd; f1 f2 the fold "
                f"nodes and itrim the trim's feed (trim port); {len(ota['devices'])} MOS and "
                f"{ota['cap']['name']} {ota['cap']['plus']} to {ota['cap']['minus']}")
    return environment(TEMPLATES).get_template("wl_ota.sch.j2").render(
        design=design, cell=CELL, title=title, subtitle=subtitle, pins=_pin_places(ota),
        devices=_device_places(ota), cap=_cap_place(ota))


def symbol_pins(ota):
    """The symbol's pins in the cell's order: vdd on top, vss below, inputs left, the rest
    right."""
    left = [p for p in ota["pins"] if PIN_DIR[p] == "in"]
    right = [p for p in ota["pins"] if PIN_DIR[p] in ("out", "inout") and p not in
             ("vdd", "vss")]
    out = []
    for name in ota["pins"]:
        pin = {"name": name, "dir": PIN_DIR[name]}
        if name == "vdd":
            pin.update(x=0, y=-180, ex=0, ey=-140, tx=5, ty=-175, tflip=0)
        elif name == "vss":
            pin.update(x=0, y=180, ex=0, ey=140, tx=5, ty=155, tflip=0)
        elif name in left:
            y = -80 + 60 * left.index(name)
            pin.update(x=-160, y=y, ex=-120, ey=y, tx=-115, ty=y - 10, tflip=0)
        else:
            y = -90 + 60 * right.index(name)
            pin.update(x=160, y=y, ex=120, ey=y, tx=115, ty=y - 10, tflip=1)
        out.append(pin)
    return out


def cell_sym(ota, design=DESIGN):
    box = {"x1": -120, "y1": -140, "x2": 120, "y2": 140}
    return environment(TEMPLATES).get_template("wl_ota.sym.j2").render(
        design=design, cell=CELL, box=box, pins=symbol_pins(ota))


# -- the ota_dc bench --------------------------------------------------------------------------

def dc_sources(ota):
    """The ota_dc bench's elements. Itgt, across Vfb, carries the target around it, so Vfb
    reads i_fb - I_target while Rfb carries i_fb; Hservo sets v(vx) - v(vref) = kservo i(Vfb)."""
    return [
        two_pin("vsource.sym", "Vdd", r"value=\{vdd\} savecurrent=false", -900, -300,
                "vdd", "GND"),
        two_pin("vsource.sym", "Vref", f"value={ota['vref_v']:g} savecurrent=false", -760,
                -300, "vref", "GND"),
        two_pin("isource.sym", "Ibias", f"value={ota['ibias_ua']:g}u", -620, -300, "vdd",
                "ibias"),
        two_pin("ammeter.sym", "Vfb", "savecurrent=false", 400, -300, "fb", "nfb"),
        two_pin("isource.sym", "Itgt", 'value="dc 0 ac 1"', 540, -300, "fb", "nfb"),
        two_pin("res.sym", "Rfb", r"value=\{rfb\} m=1", 400, -120, "nfb", "vref"),
        two_pin("ammeter.sym", "Vout", "savecurrent=false", 400, 100, "out", "vref"),
        two_pin("ccvs.sym", "Hservo", r"vnam=Vfb value=\{kservo\}", -620, 0, "vx", "vref"),
    ]


def dut_labels(ota, nets=None):
    """Labels on the symbol's pins: the pin's name (vss on GND) unless `nets` maps it."""
    nets = {"vss": "GND", **(nets or {})}
    return [{"x": p["x"], "y": p["y"], "net": nets.get(p["name"], p["name"]),
             "flip": 1 if p["x"] > 0 else 0} for p in symbol_pins(ota)]


def bench_dc_sch(ota, design=DESIGN):
    lo, hi, step = DC_SWEEP_UA
    title = (f"ota_dc bench: quiescent currents, gm, offset, copy ratio and current range of "
             f"{CELL}")
    subtitle = (f"fb into Rfb = {DC_RFB_OHM / 1e3:g} kohm to vref, out at vref = "
                f"{ota['vref_v']:g} V through a 0 V ammeter, {ota['ibias_ua']:g} uA into ibias; "
                f"the servo Hservo holds i_fb at the target, swept {lo:g} to {hi:g} uA")
    return environment(TEMPLATES).get_template("ota_dc.sch.j2").render(
        design=design, cell=CELL, title=title, subtitle=subtitle, vref=number(ota["vref_v"]),
        ibias_ua=number(ota["ibias_ua"]), rfb=number(DC_RFB_OHM), rfb_kohm=number(DC_RFB_OHM / 1e3),
        kservo=number(DC_KSERVO_OHM), kservo_kohm=number(DC_KSERVO_OHM / 1e3),
        lo=f"{lo:g}u", hi=f"{hi:g}u", step=f"{step:g}u", lo_ua=number(lo), hi_ua=number(hi),
        step_ua=number(step), range_mv=number(DC_RANGE_MV), range_v=number(DC_RANGE_MV / 1e3),
        range_step_ua=number(DC_RANGE_STEP_UA), range_step=DC_RANGE_STEP_UA * 1e-6,
        range_max_ua=number(DC_RANGE_MAX_UA), chunk_ua=number(DC_RANGE_CHUNK_UA),
        chunk=f"{DC_RANGE_CHUNK_UA * 1e-6:g}",
        nchunks=round(DC_RANGE_MAX_UA / DC_RANGE_CHUNK_UA), rangefile=DC_RANGE_DATA,
        datafile=DC_DATA, sweepfile=DC_SWEEP_DATA,
        iq=quiescent_vectors(ota),
        dut_labels=dut_labels(ota), sources=dc_sources(ota) + trim_mid_sources(ota, -900, -420),
        instances=[trim_instance(ota, 700, 200, {"vdd": "vdd", "vss": "GND", "in": "itrim",
                                                 "out": "f1", "dump": "f2",
                                                 "b": trim_bus(ota)})])


# pins of the divider's symbol (divider cell_sym)
TRIM_SYM_PINS = {"vdd": (0, -180), "vss": (0, 180), "in": (-160, -60), "b": (-160, 20),
                 "out": (160, -60), "dump": (160, 20)}


def trim_bits(ota, code):
    """{k: 0 or 1} of a trim code."""
    return {k: code >> k & 1 for k in range(ota["trim"]["cell"]["bits"])}


def trim_instance(ota, x, y, nets, name="xtrim"):
    """The trim divider's instance with a label on each pin; nets maps vdd, vss, in, out,
    dump and b (the bit bus) to nets."""
    labels = [{"x": x + dx, "y": y + dy, "net": nets[p], "flip": 1 if dx > 0 else 0}
              for p, (dx, dy) in TRIM_SYM_PINS.items()]
    return {"name": name, "sym": TRIM_CELL, "x": x, "y": y, "labels": labels}


def trim_bus(ota, base="t"):
    return f"{base}[{ota['trim']['cell']['bits'] - 1}:0]"


def trim_mid_sources(ota, x0, y, base="t"):
    """Sources holding the trim's bits at its mid code."""
    bits = trim_bits(ota, ota["trim"]["mid_code"])
    out = []
    for i, k in enumerate(range(ota["trim"]["cell"]["bits"] - 1, -1, -1)):
        value = r"\{vdd\}" if bits[k] else "0"
        out.append(two_pin("vsource.sym", f"Vt{k}", f"value={value} savecurrent=false",
                           x0 + 120 * i, y, f"{base}[{k}]", "GND"))
    return out


def files(ota, design=DESIGN):
    """{file name: xschem text} of wl_ota, wl_trim and ota_dc."""
    from weave_ladder.divider import schematic
    return {f"{CELL}.sch": cell_sch(ota, design), f"{CELL}.sym": cell_sym(ota, design),
            f"{TRIM_CELL}.sch": schematic.cell_sch(ota["trim"], design),
            f"{TRIM_CELL}.sym": schematic.cell_sym(ota["trim"], design),
            "ota_dc.sch": bench_dc_sch(ota, design)}


def output_devices(ota):
    """The drivers of fb and out (gate on node a or b, source on a supply)."""
    return [d["name"] for d in ota["devices"]
            if d["g"] in ("a", "b") and d["s"] in ("vdd", "vss")]


def quiescent_vectors(ota):
    """[(figure name, ngspice vector)] of the output devices' whole drain currents."""
    by_name = {d["name"]: d for d in ota["devices"]}
    return [(f"iq_{n.lower()}", f"@n.xdut.x{n.lower()}.n{by_name[n]['model']}[ids]")
            for n in output_devices(ota)]


def netlist_cell(ota, work, design=DESIGN):
    """The cell netlisted as a subcircuit into WORK; returns the netlist's path."""
    return netlist_views(ota, work, design)["cell"]


def netlist_views(ota, work, design=DESIGN):
    """wl_ota and wl_trim netlisted as subcircuits and ota_dc as a deck into WORK; returns
    {'cell': path, 'trim': path, 'dc': path}."""
    return netlist_tops(files(ota, design), (("cell", CELL, 1), ("trim", TRIM_CELL, 1, TRIM_CELL),
                                             ("dc", "ota_dc", 0)), work, CELL)
