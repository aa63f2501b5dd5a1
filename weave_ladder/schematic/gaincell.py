"""Write the xschem cell wl_gaincell, its symbol and its benches gain, ac, idd, thd and noise, from
designs/gaincell/sizes.toml and the divider's sizes it names (designs/dac6/sizes.toml).

The cell is the gain cell of "Low Voltage Low Power CMOS AGC Circuit for Wireless
Communication" (Elwan and Ismail), section 3, figure 4: CD1 (wl_dac6 at d1) from iin into the
virtual ground vx, CD2 (wl_dac6 at d2) from the transconductor's feedback copy fb into vx, both
dumps on vref, and the transconductor wl_ota sensing vx against vref, its output copy on iout;
Iout / Iin = d1 / d2 (its equation (9)). d2 is the bitwise complement of d1: e[k] = not d[k],
each from its own CMOS inverter (the divider's [driver] sizes). The transconductor's trim port
f1, f2 sits on nets of its own, unconnected, until the trim is built (a trim at its mid code
adds equal currents to both, that is none).

Every device and instance pin carries a net label, so the netlist follows from the labels; the
placement only makes the sheet readable. The benches set d1 with one parameter (alterparam
and reset a code) and start every op from .nodeset lines: the gate nodes at the code's bits,
and the analog nodes from parameters that hold the transconductor's nodes at the sizing
engine's own DC operating point at tt (weave_ladder/ota.py solve) and the ladders' nodes, vx
and fb at vref, until the deck's first op replaces them with its own solution (the corner's and
the mismatch sample's).
"""
import re
import tomllib
from pathlib import Path

import jinja2

from weave_ladder import ladder
from weave_ladder.schematic import ota, xschem
from weave_ladder.schematic.xschem import NMOS_PINS, PMOS_PINS, TEMPLATES, _um
from weave_ladder.sizes import SizesError, load_sizes

DESIGN = "gaincell"
CELL = "wl_gaincell"
DAC = "wl_dac6"
COMMAND = "weave-ladder schematic gaincell"
SOURCES = "designs/gaincell/sizes.toml and designs/dac6/sizes.toml"
HEAD_PINS = ("vdd", "vss", "vref", "ibias", "iin", "iout")
PIN_DIR = {"vdd": "inout", "vss": "inout", "vref": "inout", "ibias": "in", "iin": "in",
           "iout": "out", "d": "in", "t": "in"}
# the instances of the cell: CD1, CD2, the transconductor and the offset trim's divider
CD1, CD2, OTA, TRIM_INST = "xcd1", "xcd2", "xota", "xtrim"
TRIM_CELL = ota.TRIM_CELL
# nets of the cell that are no pin: the virtual ground, the feedback node, the trim port (the
# fold nodes and the trim's feed)
VX, FB, TRIM = "vx", "fb", ("f1", "f2", "itrim")
TRIM_PARAM = "t_code"          # the decks' parameter of the trim code t

# the benches (each deck's first lines say what it measures)
CODES = range(13, 51)          # d1 of the gain cell's range
GAIN_F_HZ = 1e4                # the gain and step rows: at 10 kHz
AC_F_START_HZ, AC_F_STOP_HZ, AC_PPD = 1e4, 1e9, 40
BW_CODE = 50                   # the bw row: at d1 = 50
IDD_CODES = (32, 13, 50)       # the idd row: a mid code and the two ends
IIN_AC_A = 1.0                 # the input's ac magnitude; the post script divides by it
CODE_PARAM = "d1_code"         # the decks' parameter of d1 (alterparam and reset a code)
GAIN_DATA = "gaincell_gain.txt"
AC_DATA = "gaincell_ac.txt"
AC_END = "* end of code {}: {} points"
IDD_DATA = "gaincell_idd.txt"
# the thd bench (rows thd, thd_stretch): d1 = 32, 10 uA peak (20 uA pp) out at 100 kHz, no DC;
# the same transient at d1 = 13 and 50 (at the same output) for the current into the vref pin,
# and the record of d1 = 13 too (its THD for information: the crossings)
THD_CODE = 32
THD_RECORD_CODES = (32, 13)
THD_F_HZ = 100e3
THD_OUT_PK_UA = 10.0           # the output's amplitude: the input is this times d2 / d1
THD_SETTLE_PERIODS = 2         # run and dropped before the record
THD_RECORD_PERIODS = 4         # recorded: a whole number of periods
THD_SAMPLES_PER_PERIOD = 1000  # the record's fixed step: 10 ns
THD_STEPS_PER_SAMPLE = 4       # the transient's largest step: a quarter of the record's step
PEAK_CODES = (32, 13, 50)      # the codes whose record gives the peaks (d1 = THD_CODE first)
THD_AMP_PARAM = "iin_pk_a"     # the deck's parameter of the input's amplitude (A)
THD_DATA = "gaincell_thd.txt"
THD_CODE_DATA = "gaincell_thd_d{code}.txt"     # the other recorded codes
PEAKS_DATA = "gaincell_thd_peaks.txt"
VREF_PIN_NET = "vref_pin"      # the bench's net on the cell's vref pin, behind the ammeter Vrefin
# the noise bench (stretch row noise): the output noise current, rms from 1 kHz to 1 MHz, at
# d1 = 50 (the row's code, first) and, for information, 32 and 13
NOISE_CODES = (50, 32, 13)
NOISE_F_START_HZ, NOISE_F_STOP_HZ, NOISE_PPD = 1e3, 1e6, 50
NOISE_NODE = "inoise"          # v(inoise) = 1 ohm x i(Vout): the output current as a voltage
NOISE_DATA = "gaincell_noise.txt"


def _env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _g(x):
    return f"{x:g}"


# -- the sizes ---------------------------------------------------------------------------------

def load(root="."):
    """{'ota': check_ota's dict, 'dac': the divider's sizes, 'bits', 'vref_v', 'ibias_ua'} of
    the project root's designs/gaincell/sizes.toml and the divider it names ([cell] divider);
    a missing file or key, another cell name, a divider other than wl_dac6 or a vref other
    than the divider's raises SizesError naming the file and key."""
    root = Path(root)
    path = root / "designs" / DESIGN / "sizes.toml"
    amp = ota.load(path)
    data = tomllib.loads(path.read_text())
    cell = data.get("cell", {})
    if cell.get("name") != CELL:
        raise SizesError(f"{path}: key 'cell.name' = {cell.get('name')!r}; the generator "
                         f"makes {CELL}")
    divider = cell.get("divider")
    if not isinstance(divider, str) or not divider:
        raise SizesError(f"{path}: missing key 'cell.divider' (the divider's sizes file)")
    dac = load_sizes(root / divider)
    if dac["cell"]["name"] != DAC:
        raise SizesError(f"{root / divider}: key 'cell.name' = {dac['cell']['name']!r}; the "
                         f"gain cell's dividers are {DAC}")
    if abs(dac["vref"]["v"] - amp["vref_v"]) > 1e-9:
        raise SizesError(f"{path}: key 'vref.v' = {amp['vref_v']:g} V is not the divider's "
                         f"{dac['vref']['v']:g} V ({divider})")
    return {"ota": amp, "dac": dac, "bits": dac["cell"]["bits"], "vref_v": amp["vref_v"],
            "ibias_ua": amp["ibias_ua"], "divider": divider, "trim": amp["trim"],
            "tbits": amp["trim"]["cell"]["bits"]}


def bit_pins(bits, bus="d"):
    return [f"{bus}[{k}]" for k in range(bits - 1, -1, -1)]


def pins(gc):
    """The cell's pins in the .subckt order: vdd vss vref ibias iin iout d[n-1] .. d[0]
    t[m-1] .. t[0]."""
    return list(HEAD_PINS) + bit_pins(gc["bits"]) + bit_pins(gc["tbits"], "t")


def inverters(gc):
    """The six (bits) inverters d[k] -> e[k], MSB first: (name, model, d, g, s, b, w_um, l_um)."""
    drv = gc["dac"]["driver"]
    out = []
    for k in range(gc["bits"] - 1, -1, -1):
        out.append((f"MNE{k}", "sg13_lv_nmos", f"e[{k}]", f"d[{k}]", "vss", "vss",
                    drv["nmos_w_um"], drv["nmos_l_um"]))
        out.append((f"MPE{k}", "sg13_lv_pmos", f"e[{k}]", f"d[{k}]", "vdd", "vdd",
                    drv["pmos_w_um"], drv["pmos_l_um"]))
    return out


def instance_nets(gc):
    """{instance: {its symbol's pin: the cell's net}} of CD1, CD2 and the transconductor."""
    bits = gc["bits"]
    bus = f"[{bits - 1}:0]"
    cd = {"vdd": "vdd", "vss": "vss", "out": VX, "dump": "vref"}
    return {
        CD1: {**cd, "in": "iin", f"b{bus}": f"d{bus}"},
        CD2: {**cd, "in": FB, f"b{bus}": f"e{bus}"},
        OTA: {"vdd": "vdd", "vss": "vss", "vref": "vref", "vx": VX, "fb": FB, "out": "iout",
              "ibias": "ibias", "f1": TRIM[0], "f2": TRIM[1], "itrim": TRIM[2]},
        TRIM_INST: {"vdd": "vdd", "vss": "vss", "in": TRIM[2], "out": TRIM[0], "dump": TRIM[1],
                    f"b[{gc['tbits'] - 1}:0]": f"t[{gc['tbits'] - 1}:0]"},
    }


# -- the cell and its symbol -------------------------------------------------------------------

def sym_pins(sym_text):
    """[(pin name, x, y)] of an xschem symbol's pin boxes, in the symbol's order."""
    out = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", sym_text, re.M):
        x1, y1, x2, y2 = (float(v) for v in m.groups()[:4])
        out.append((m.group(5), round((x1 + x2) / 2), round((y1 + y2) / 2)))
    return out


def _symbols(gc):
    return {DAC: xschem.cell_sym(gc["dac"], "dac6"), ota.CELL: ota.cell_sym(gc["ota"]),
            TRIM_CELL: xschem.cell_sym(gc["trim"], DESIGN)}


def _instances(gc):
    """The three instances with a label on each pin of their symbols."""
    syms = _symbols(gc)
    nets = instance_nets(gc)
    places = {CD1: (DAC, 0, 0), CD2: (DAC, 600, 0), OTA: (ota.CELL, 1200, 0),
              TRIM_INST: (TRIM_CELL, 1800, 0)}
    out = []
    for name, (sym, x, y) in places.items():
        labels = []
        for pin, dx, dy in sym_pins(syms[sym]):
            if pin not in nets[name]:
                raise SizesError(f"{sym}.sym pin {pin} has no net in {CELL}")
            labels.append({"x": x + dx, "y": y + dy, "net": nets[name][pin],
                           "flip": 1 if dx > 0 else 0})
        if len(labels) != len(nets[name]):
            raise SizesError(f"{sym}.sym lacks a pin of {sorted(nets[name])}")
        out.append({"name": name, "sym": sym, "x": x, "y": y, "labels": labels})
    return out


def _inverter_places(gc):
    out = []
    for k, (name, model, d, g, s, b, w_um, l_um) in enumerate(inverters(gc)):
        x, y = (k // 2) * 200, 400 if model.endswith("pmos") else 520
        pin_xy = PMOS_PINS if model.endswith("pmos") else NMOS_PINS
        nets = {"D": d, "G": g, "S": s, "B": b}
        out.append({"name": name, "model": model, "x": x, "y": y, "w": _um(w_um),
                    "l": _um(l_um), "labels": [
                        {"pin": p, "x": x + dx, "y": y + dy, "net": nets[p],
                         "flip": 0 if p == "G" else 1} for p, (dx, dy) in pin_xy.items()]})
    return out


def _pin_places(gc):
    syms = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    names = list(HEAD_PINS) + [f"d[{gc['bits'] - 1}:0]", f"t[{gc['tbits'] - 1}:0]"]
    return [{"sym": syms[PIN_DIR[re.sub(r"\[.*", "", p)]], "lab": p, "x": -400,
             "y": -300 + 40 * i} for i, p in enumerate(names)]


def cell_sch(gc):
    title = (f"{CELL}: the dB-linear current-mode gain cell, Iout / Iin = d1 / d2 with d2 the "
             f"bitwise complement of d1")
    sub = (f"CD1 ({CD1}, {DAC}) iin -> vx at d1 = d[{gc['bits'] - 1}:0]; CD2 ({CD2}, {DAC}) fb "
           f"-> vx at d2 = e[{gc['bits'] - 1}:0], e[k] = not d[k] (MNE/MPE); dumps on vref "
           f"({gc['vref_v']:g} V); {OTA} ({ota.CELL}) senses vx against vref, fb into CD2, its "
           f"copy out on iout; the offset trim {TRIM_INST} ({TRIM_CELL}) from itrim into f1 (t / "
           f"{2 ** gc['tbits']}) and f2 (the rest), code t[{gc['tbits'] - 1}:0]")
    return _env().get_template("wl_gaincell.sch.j2").render(
        command=COMMAND, made_from=SOURCES, title=title, subtitle=sub, pins=_pin_places(gc),
        instances=_instances(gc), devices=_inverter_places(gc))


def symbol_pins(gc):
    """The symbol's pins in the cell's order (d as one bus pin): vdd on top, vss below, the
    inputs left, iout right; each with its pin end (x, y), box end and text place."""
    left = ["vref", "ibias", "iin", f"d[{gc['bits'] - 1}:0]", f"t[{gc['tbits'] - 1}:0]"]
    out = []
    for name in list(HEAD_PINS) + left[-2:]:
        d = {"name": name, "dir": PIN_DIR[re.sub(r"\[.*", "", name)]}
        if name == "vdd":
            d.update(x=0, y=-180, ex=0, ey=-140, tx=5, ty=-175, tflip=0)
        elif name == "vss":
            d.update(x=0, y=180, ex=0, ey=140, tx=5, ty=155, tflip=0)
        elif name in left:
            y = -110 + 50 * left.index(name)
            d.update(x=-160, y=y, ex=-120, ey=y, tx=-115, ty=y - 10, tflip=0)
        else:
            d.update(x=160, y=-30, ex=120, ey=-30, tx=115, ty=-40, tflip=1)
        out.append(d)
    return out


def cell_sym(gc):
    box = {"x1": -120, "y1": -140, "x2": 120, "y2": 140}
    return _env().get_template("wl_gaincell.sym.j2").render(
        command=COMMAND, made_from=SOURCES, cell=CELL, box=box, pins=symbol_pins(gc))


# -- the nodesets ------------------------------------------------------------------------------

def engine_op(gc, root="."):
    """{node: V} of the transconductor at the sizing engine's own DC operating point at tt
    (ota.solve on the sizes file's devices, as benches/ota_headroom.py does)."""
    from weave_ladder import comp
    from weave_ladder import ota as engine
    spec = comp.load_spec(Path(root) / "specs" / "gaincell.toml")
    divider = comp.divider_of(spec)
    devs = {d["name"]: {"type": "n" if d["model"].endswith("nmos") else "p", "d": d["d"],
                        "g": d["g"], "s": d["s"], "w_um": d["w_um"], "l_um": d["l_um"],
                        "m": d["m"]} for d in gc["ota"]["devices"]}
    op = engine.solve(devs, "tt", comp.op_spec(spec, divider))
    return {n: float(v) for n, v in op.v.items()}


def ladder_nodes(gc, sizes=None):
    """A divider's inner nodes (the ladder's, no pin, no gate): n0 .. n(bits-2); the gain
    cell's dividers' unless sizes (the trim's) are given."""
    sizes = gc["dac"] if sizes is None else sizes
    pin_set = set(ladder.pins(sizes)) | {"vdd", "vss"}
    nodes = []
    for dev in ladder.ladder_elements(sizes):
        for net in (dev.drain, dev.source):
            if net not in pin_set and net not in nodes:
                nodes.append(net)
    return nodes


def nodesets(gc, op_v):
    """[(node path in the bench, V)]: the transconductor's inner nodes (xdut.xota.NODE) and
    its pins' nets that no source holds (vx, fb, f1, f2, itrim of the cell, the bench's ibias)
    at the engine's op; iin and the ladders' inner nodes at vref; the trim divider's inner
    nodes at the engine's itrim."""
    amp_pins = set(ota.PINS)
    nets = instance_nets(gc)[OTA]
    held = {"vdd", "vss", "vref", "iout"}      # sources and the output's ammeter hold these
    out = []
    inner = sorted({d[t] for d in gc["ota"]["devices"] for t in "dgsb"}
                   | {gc["ota"]["cap"]["plus"], gc["ota"]["cap"]["minus"]})
    for node in inner:
        if node in amp_pins:
            continue
        if node not in op_v:
            raise SizesError(f"the engine's op has no node {node} of {ota.CELL}")
        out.append((f"xdut.{OTA}.{node}", op_v[node]))
    for pin in ota.PINS:
        net = nets[pin]
        if net in held:
            continue
        if pin not in op_v:
            raise SizesError(f"the engine's op has no node {pin} of {ota.CELL}")
        out.append((net if net in HEAD_PINS else f"xdut.{net}", op_v[pin]))
    out.append(("iin", gc["vref_v"]))
    for inst in (CD1, CD2):
        out += [(f"xdut.{inst}.{n}", gc["vref_v"]) for n in ladder_nodes(gc)]
    out += [(f"xdut.{TRIM_INST}.{n}", op_v["itrim"]) for n in ladder_nodes(gc, gc["trim"])]
    return out


def bit_param(k):
    """The deck's parameter of bit k of d1 (0 or 1), from the parameter CODE_PARAM."""
    return f"{CODE_PARAM}_b{k}"


def trim_bit_param(k):
    """The deck's parameter of bit k of the trim code t (0 or 1), from TRIM_PARAM."""
    return f"{TRIM_PARAM}_b{k}"


def param_lines(gc, first, t_first=None):
    """The deck's code parameters, d1 at `first` and t at t_first (the trim's mid code where
    not given), and one parameter a bit of each, derived from them."""
    t_first = gc["trim"]["mid_code"] if t_first is None else t_first
    out = []
    for param, value, bits, name in ((CODE_PARAM, first, gc["bits"], bit_param),
                                     (TRIM_PARAM, t_first, gc["tbits"], trim_bit_param)):
        out.append(f".param {param} = {value}")
        for k in range(bits - 1, -1, -1):
            out.append(f".param {name(k)} = {{floor({param} / {2 ** k}) - 2 * "
                       f"floor({param} / {2 ** (k + 1)})}}")
    return out


def digital_nodesets(gc):
    """[(node path, expression)]: the gate nodes of the code, from the bit parameters, so that
    every op starts with each inverter on its side: e[k] = not d[k], and in each divider the
    drivers' gb<k> (the complement of its bit) and g<k> (the bit); the trim's drivers likewise
    from the bits of t."""
    out = []
    for k in range(gc["bits"] - 1, -1, -1):
        on, off = f"{{vdd * {bit_param(k)}}}", f"{{vdd * (1 - {bit_param(k)})}}"
        out += [(f"xdut.e[{k}]", off),
                (f"xdut.{CD1}.gb{k}", off), (f"xdut.{CD1}.g{k}", on),
                (f"xdut.{CD2}.gb{k}", on), (f"xdut.{CD2}.g{k}", off)]
    for k in range(gc["tbits"] - 1, -1, -1):
        on, off = f"{{vdd * {trim_bit_param(k)}}}", f"{{vdd * (1 - {trim_bit_param(k)})}}"
        out += [(f"xdut.{TRIM_INST}.gb{k}", off), (f"xdut.{TRIM_INST}.g{k}", on)]
    return out


def nodeset_param(path):
    """The deck's parameter that holds a node's nodeset: ns_ and the path below xdut."""
    return "ns_" + re.sub(r"\W", "_", path.removeprefix("xdut."))


def start_lines(nodes):
    """(parameter lines, nodeset lines) of the analog nodes: each nodeset reads its
    parameter, which holds the engine's value until the deck's first op replaces it."""
    names = [nodeset_param(path) for path, _ in nodes]
    if len(set(names)) != len(names):
        raise SizesError(f"two nodes share a nodeset parameter in {names}")
    return ([f".param {n} = {v:.4f}" for n, (_, v) in zip(names, nodes)],
            [f".nodeset v({path})={{{n}}}" for n, (path, _) in zip(names, nodes)])


def nodeset_lines(nodes):
    return [f".nodeset v({path})={v if isinstance(v, str) else f'{v:.6f}'}"
            for path, v in nodes]


IBIAS_PARAM = "ibias_ua"       # the decks' parameter of the bias reference current (uA)
RAMP_PARAM = "ramp_s"          # the startup bench's supply ramp (s)


# -- the benches -------------------------------------------------------------------------------

def _source(sym, name, attrs, x, y, top, bottom, rot=0):
    """A two-pin element of xschem's devices library (pins 30 above and below its origin) with
    a label on each pin; top and bottom are the nets at those pins as drawn (turned by 180
    degrees, rot=2, the second SPICE pin is on top)."""
    return {"sym": sym, "name": name, "attrs": attrs, "x": x, "y": y, "rot": rot,
            "top": {"x": x, "y": y - 30, "net": top},
            "bottom": {"x": x, "y": y + 30, "net": bottom}}


def bench_sources(gc, iin_value, ramp=False):
    """Supply, vref, the bias reference (from vdd into ibias, so the supply's current holds
    it; IBIAS_PARAM uA), the input current (drawn turned: its second pin, where the current
    leaves, on top at iin), the output's 0 V ammeter from iout to vref and the bit sources of
    d1 and of the trim code t, each at vdd times its bit parameter. With ramp, the supply,
    vref, the bias reference and the bits rise together from 0 at t = 0 to their DC values at
    t = RAMP_PARAM (a PWL each, its DC value for an op)."""
    def level(expr, plain=None):
        if ramp:
            return rf'"dc \{{{expr}\}} pwl(0 0 \{{{RAMP_PARAM}\}} \{{{expr}\}})"'
        return plain if plain is not None else rf"\{{{expr}\}}"

    vref = _g(gc["vref_v"])
    src = [_source("vsource.sym", "Vdd", f"value={level('vdd')} savecurrent=false", -900, -300,
                   "vdd", "GND"),
           _source("vsource.sym", "Vref", f"value={level(vref, vref)} savecurrent=false", -760,
                   -300, "vref", "GND"),
           _source("isource.sym", "Ibias", f"value={level(IBIAS_PARAM + '*1e-6')}", -620,
                   -300, "vdd", "ibias"),
           _source("isource.sym", "Iin", f"value={iin_value}", -480, -300, "iin", "GND",
                   rot=2),
           _source("ammeter.sym", "Vout", "savecurrent=false", 400, -200, "iout", "vref")]
    for i, k in enumerate(range(gc["bits"] - 1, -1, -1)):
        src.append(_source("vsource.sym", f"Vd{k}",
                           f"value={level(f'vdd*{bit_param(k)}')} savecurrent=false",
                           -900 + 120 * i, 300, f"d[{k}]", "GND"))
    for i, k in enumerate(range(gc["tbits"] - 1, -1, -1)):
        src.append(_source("vsource.sym", f"Vt{k}",
                           f"value={level(f'vdd*{trim_bit_param(k)}')} savecurrent=false",
                           -900 + 120 * i, 420, f"t[{k}]", "GND"))
    return src


def dut_labels(gc, nets=None):
    """Labels on the cell's pins: each pin's own net (vss on GND), or the net `nets` names."""
    nets = {"vss": "GND", **(nets or {})}
    return [{"x": p["x"], "y": p["y"], "net": nets.get(p["name"], p["name"]),
             "flip": 1 if p["x"] > 0 else 0} for p in symbol_pins(gc)]


def _braces(line):
    """A SPICE line inside an xschem attribute: its braces escaped (xschem's netlist drops
    the backslashes)."""
    return line.replace("{", r"\{").replace("}", r"\}")


def ibias_line(gc):
    """The deck's default of the bias reference current (uA); a corner's params = {ibias_ua}
    overrides it, since signoff writes the corner's parameters again after the deck."""
    return f".param {IBIAS_PARAM} = {_g(gc['ibias_ua'])}"


def _bench(gc, template, name, about, iin_value, first_code, nodes, sources=None,
           labels=None, more_params=(), gate_nodesets=True, **extra):
    return _env().get_template(template).render(
        command=COMMAND, made_from=SOURCES, cell=CELL, bench=name, about=about,
        title=f"{DESIGN} {name} bench: {about[0]}", subtitle=(
            f"iin an ideal current source (DC 0), iout at vref = {_g(gc['vref_v'])} V through a "
            f"0 V ammeter, {IBIAS_PARAM} uA (default {_g(gc['ibias_ua'])}) from vdd into ibias; "
            f"d1 = {CODE_PARAM} on Vd{gc['bits'] - 1}..Vd0 and the trim code t = {TRIM_PARAM} (mid code "
            f"{gc['trim']['mid_code']}: no current moved) on Vt{gc['tbits'] - 1}..Vt0, each at "
            f"0 or vdd"),
        dut_labels=labels or dut_labels(gc),
        sources=sources or bench_sources(gc, iin_value),
        params=[_braces(l) for l in [ibias_line(gc)] + param_lines(gc, first_code)
                + list(more_params)],
        code_param=CODE_PARAM, ibias_param=IBIAS_PARAM,
        start_params=start_lines(nodes)[0],
        nodesets=[_braces(l) for l in start_lines(nodes)[1]
                  + (nodeset_lines(digital_nodesets(gc)) if gate_nodesets else [])],
        gate_nodesets=gate_nodesets, rshunt=_g(RSHUNT_OHM),
        refresh=[(nodeset_param(path), path) for path, _ in nodes],
        first_code=_braces(str(first_code)),
        vref=_g(gc["vref_v"]),
        **extra)


def bench_gain_sch(gc, nodes):
    about = [f"the gain of {CELL} at {_g(GAIN_F_HZ / 1e3)} kHz at every code d1 = "
             f"{CODES[0]}..{CODES[-1]} in one run",
             f"per code an op (vx, fb and the output's DC current) and an ac at "
             f"{_g(GAIN_F_HZ / 1e3)} kHz with {_g(IIN_AC_A)} A ac into iin; data to {GAIN_DATA}",
             f"benches/gaincell_post.py gain prints gain_err_db (worst |G(d1) - 20 log10(d1 / "
             f"d2)|, dB) and step_min_db (the least signed step G(d1 + 1) - G(d1), dB)"]
    return _bench(gc, "gaincell_gain.sch.j2", "gain", about,
                  f'"dc 0 ac {_g(IIN_AC_A)}"', CODES[0], nodes, first=CODES[0],
                  last=CODES[-1], f_hz=_g(GAIN_F_HZ), datafile=GAIN_DATA, iin_ac=_g(IIN_AC_A))


def bench_ac_sch(gc, nodes):
    about = [f"the response Iout / Iin of {CELL} from {_g(AC_F_START_HZ / 1e3)} kHz to "
             f"{_g(AC_F_STOP_HZ / 1e9)} GHz at every code d1 = {CODES[0]}..{CODES[-1]} in one run",
             f"per code an ac ({AC_PPD} points a decade) with {_g(IIN_AC_A)} A ac into iin; data "
             f"to {AC_DATA}",
             f"benches/gaincell_post.py ac prints bw_mhz (the -3 dB frequency at d1 = {BW_CODE} "
             f"from its {_g(AC_F_START_HZ / 1e3)} kHz value, MHz) and peaking_db (the worst rise "
             f"above the {_g(AC_F_START_HZ / 1e3)} kHz value over every code, dB)"]
    return _bench(gc, "gaincell_ac.sch.j2", "ac", about, f'"dc 0 ac {_g(IIN_AC_A)}"',
                  CODES[0], nodes, first=CODES[0], last=CODES[-1], ppd=AC_PPD,
                  f_start=_g(AC_F_START_HZ), f_stop=_g(AC_F_STOP_HZ),
                  datafile=AC_DATA, end=AC_END.format("$&code", "$&ac_n"),
                  iin_ac=_g(IIN_AC_A))


def bench_idd_sch(gc, nodes):
    codes = ", ".join(str(c) for c in IDD_CODES)
    about = [f"the supply current of {CELL} with no signal, the bias reference current "
             f"included, at d1 = {codes}",
             f"per code an op; -i(Vdd) holds the {IBIAS_PARAM} uA into ibias, since "
             f"Ibias draws it from vdd; data to {IDD_DATA}",
             "benches/gaincell_post.py idd prints idd_ua (the worst of the codes, uA)"]
    return _bench(gc, "gaincell_idd.sch.j2", "idd", about, "0", IDD_CODES[0], nodes,
                  codes=list(IDD_CODES), datafile=IDD_DATA)


def d2_of(gc, d1):
    """CD2's code: the bitwise complement of d1."""
    return 2 ** gc["bits"] - 1 - d1


def thd_input_pk_a(gc, d1):
    """The input's amplitude (A) at code d1 that gives THD_OUT_PK_UA out: Iout / Iin = d1 / d2."""
    return THD_OUT_PK_UA * 1e-6 * d2_of(gc, d1) / d1


def thd_timing():
    """(step_s, tstart_s, tstop_s, max_step_s) of the thd bench's transient, as the dac6 lin
    bench's: the record's samples tstart + k step, k = 0 .. record x samples - 1, span exactly
    THD_RECORD_PERIODS periods."""
    return xschem.lin_timing(THD_F_HZ, THD_SETTLE_PERIODS, THD_RECORD_PERIODS,
                             THD_SAMPLES_PER_PERIOD, THD_STEPS_PER_SAMPLE)


def thd_sources(gc):
    """The benches' sources with the input a sine of amplitude THD_AMP_PARAM at THD_F_HZ (no
    DC) and the 0 V ammeter Vrefin from vref into the cell's vref pin (its current, i(vrefin),
    is the current into the pin)."""
    iin = rf'"dc 0 sin(0 \{{{THD_AMP_PARAM}\}} {_g(THD_F_HZ / 1e3)}k)"'
    return bench_sources(gc, iin) + [
        _source("ammeter.sym", "Vrefin", "savecurrent=false", 400, 100, "vref", VREF_PIN_NET)]


def thd_datafile(code):
    return THD_DATA if code == THD_CODE else THD_CODE_DATA.format(code=code)


def bench_thd_sch(gc, nodes):
    if PEAK_CODES[0] != THD_CODE:
        raise SizesError(f"the thd bench records d1 = {THD_CODE} first, not {PEAK_CODES[0]}")
    step_s, tstart_s, tstop_s, max_step_s = thd_timing()
    f_khz = _g(THD_F_HZ / 1e3)
    codes = ", ".join(str(c) for c in PEAK_CODES)
    about = [f"the THD of Iout of {CELL} at d1 = {THD_CODE}, {_g(THD_OUT_PK_UA)} uA peak "
             f"({_g(2 * THD_OUT_PK_UA)} uA pp) out at {f_khz} kHz, by coherent FFT",
             f"per code d1 = {codes} a transient, {_g(THD_OUT_PK_UA)} uA x d2 / d1 into iin (no "
             f"DC), {THD_RECORD_PERIODS} periods recorded after {THD_SETTLE_PERIODS} at "
             f"{_g(step_s * 1e9)} ns; i(Vout) at d1 = {THD_CODE} to {THD_DATA} (at d1 = "
             f"{', '.join(str(c) for c in THD_RECORD_CODES[1:])} to "
             f"{thd_datafile(THD_RECORD_CODES[1])}), the extremes of v(xdut.fb) and i(Vrefin) to "
             f"{PEAKS_DATA}",
             f"benches/thd.py prints thd_pct (%) and fund_ua; benches/gaincell_post.py thd "
             f"prints fb_min_v, fb_max_v (V, d1 = {THD_CODE}) and per code vref_source_ua_dN, "
             f"vref_sink_ua_dN (uA)"]
    runs = [{"code": c, "amp": f"{thd_input_pk_a(gc, c):.9g}",
             "datafile": thd_datafile(c) if c in THD_RECORD_CODES else None}
            for c in PEAK_CODES]
    labels = dut_labels(gc, {"vref": VREF_PIN_NET})
    return _bench(gc, "gaincell_thd.sch.j2", "thd", about, None, THD_CODE, nodes,
                  sources=thd_sources(gc), labels=labels,
                  more_params=[f".param {THD_AMP_PARAM} = {runs[0]['amp']}"],
                  runs=runs, amp_param=THD_AMP_PARAM, f_khz=f_khz,
                  out_pk_ua=_g(THD_OUT_PK_UA), settle=THD_SETTLE_PERIODS,
                  record=THD_RECORD_PERIODS, nsamples=THD_RECORD_PERIODS * THD_SAMPLES_PER_PERIOD,
                  step=f"{step_s:.6g}", tstart=f"{tstart_s:.6g}", tstop=f"{tstop_s:.6g}",
                  max_step=f"{max_step_s:.6g}", step_ns=_g(step_s * 1e9),
                  max_step_ns=_g(max_step_s * 1e9), tstart_us=_g(tstart_s * 1e6),
                  datafile=THD_DATA, peaksfile=PEAKS_DATA)


def noise_sources(gc):
    """The benches' sources with the input "dc 0 ac 1" (the noise analysis' input source) and
    the current-controlled voltage source Hnoise, 1 V per A of i(Vout), on the node NOISE_NODE:
    ngspice's noise analysis takes a voltage, so the output current's noise is read there (an
    H element adds no noise)."""
    return bench_sources(gc, f'"dc 0 ac {_g(IIN_AC_A)}"') + [
        _source("ccvs.sym", "Hnoise", "vnam=Vout value=1", 540, -200, NOISE_NODE, "GND")]


def bench_noise_sch(gc, nodes):
    codes = ", ".join(str(c) for c in NOISE_CODES)
    span = f"{_g(NOISE_F_START_HZ / 1e3)} kHz to {_g(NOISE_F_STOP_HZ / 1e6)} MHz"
    about = [f"the output noise current of {CELL}, rms from {span}, at d1 = {codes}",
             f"per code an op and a noise analysis ({NOISE_PPD} points a decade) of v({NOISE_NODE})"
             f" = 1 ohm x i(Vout) (Hnoise), its integral over the band onoise_total; data to "
             f"{NOISE_DATA}",
             f"benches/gaincell_post.py noise prints noise_na (nA rms at d1 = {NOISE_CODES[0]}) "
             f"and, for information, noise_na_dN at the other codes"]
    return _bench(gc, "gaincell_noise.sch.j2", "noise", about, None, NOISE_CODES[0], nodes,
                  sources=noise_sources(gc), codes=list(NOISE_CODES), out_node=NOISE_NODE,
                  ppd=NOISE_PPD, f_start=_g(NOISE_F_START_HZ), f_stop=_g(NOISE_F_STOP_HZ),
                  datafile=NOISE_DATA)


RSHUNT_OHM = 1e11              # the shunt of the benches that set codes by alter
TRIM_DATA = "gaincell_trim.txt"
TRIM_D1_PARAM = "d1"           # signoff sets it from the rows' at = {d1 = [13, 32, 50]}
ONE_T_D1 = 32                  # the d1 whose t the bench holds over every d1 (DR-17)
TRIM_VDD_V = (1.1, 1.3)        # the supplies of the trim's drift


def bench_trim_sch(gc, nodes):
    """The trim bench: at d1 = the parameter d1 (signoff's `at`), the routine of the gain
    cell's part 2 as an ngspice control block (untrimmed offset, the range's ends, successive
    approximation on the bits of t, the code found and the next), then the code found at
    TRIM_VDD_V, the mid code again after those resets, and at d1 = ONE_T_D1 the code found
    there at every d1 of CODES; every code by alter on the bit sources, so the deck holds no
    gate nodeset; data to TRIM_DATA for benches/gaincell_post.py trim."""
    tbits = gc["tbits"]
    about = [f"the offset trim of {CELL} at d1 = the parameter {TRIM_D1_PARAM} (signoff sets it) by "
             f"its binary-search routine",
             f"ops at zero input: t = {gc['trim']['mid_code']} (untrimmed), 0 and {2 ** tbits - 1}, "
             f"{tbits} successive-approximation steps on t, the code found and the one above; the "
             f"code found at vdd {_g(TRIM_VDD_V[0])} and {_g(TRIM_VDD_V[1])} V, the mid code again, and at "
             f"d1 = {ONE_T_D1} that code at every d1; data to {TRIM_DATA}",
             "benches/gaincell_post.py trim prints residual_steps (the residual over the gap of "
             "the two codes that bracket zero) and offset_over_halfrange (the untrimmed offset "
             "over the trim's reach on its side)"]
    return _bench(gc, "gaincell_trim.sch.j2", "trim", about, "0", f"{{{TRIM_D1_PARAM}}}",
                  nodes, gate_nodesets=False, trim_param=TRIM_PARAM,
                  mid=gc["trim"]["mid_code"], tmax=2 ** tbits - 1, msb_weight=2 ** (tbits - 1),
                  tbits=tbits, bits=gc["bits"], codes=list(CODES), one_t_d1=ONE_T_D1,
                  vdd_lo=_g(TRIM_VDD_V[0]), vdd_hi=_g(TRIM_VDD_V[1]),
                  d1_text=f"the parameter {TRIM_D1_PARAM}", datafile=TRIM_DATA)


SCAN_DATA = "gaincell_trimscan.txt"
SCAN_STOP_PARAM = "scan_stop"  # the last d1 of the scan; the tool's decks set it and d1


def bench_trimscan_sch(gc, nodes):
    """The trim scan bench: the output at every trim code at each d1 from the parameter d1 to
    the parameter scan_stop (a probe source holds it for the control block), each code by
    alter; data to SCAN_DATA for weave_ladder/trim.py (the own check of the trim's steps and
    the drift over corners). Not a signoff bench: the tool sets its parameters."""
    tbits = gc["tbits"]
    about = [f"the output of {CELL} at every trim code t = 0..{2 ** tbits - 1}, at each d1 from the "
             f"parameter {TRIM_D1_PARAM} to the parameter {SCAN_STOP_PARAM}",
             f"ops at zero input, each code set by alter on the bit sources; data to {SCAN_DATA}",
             "weave_ladder/trim.py reads it: the trim's 31 steps (its own check) and its drift "
             "over corners"]
    sources = bench_sources(gc, "0") + [
        _source("vsource.sym", f"V{SCAN_STOP_PARAM}",
                rf"value=\{{{SCAN_STOP_PARAM}\}} savecurrent=false", -340, -300,
                SCAN_STOP_PARAM, "GND")]
    return _bench(gc, "gaincell_trimscan.sch.j2", "trimscan", about, "0",
                  f"{{{TRIM_D1_PARAM}}}", nodes, sources=sources, gate_nodesets=False,
                  tmax=2 ** tbits - 1, tbits=tbits, bits=gc["bits"], d1_param=TRIM_D1_PARAM,
                  stop_param=SCAN_STOP_PARAM, datafile=SCAN_DATA)


STARTUP_CODES = (13, 32, 50)
STARTUP_RAMP_S = 10e-6         # vdd, vref, the bias and the bits from 0 to their values
STARTUP_STOP_S = 40e-6
STARTUP_AVERAGE_S = (30e-6, 40e-6)
STARTUP_MAX_STEP_S = 20e-9
STARTUP_DATA = "gaincell_startup.txt"


def bench_startup_sch(gc, nodes):
    """The start-up bench: per code of STARTUP_CODES a transient with uic (no op) while the
    supply, vref, the bias reference and the bits ramp from 0, its output and supply currents
    averaged once settled, then per code the op from the nodesets (the reference); data to
    STARTUP_DATA for benches/gaincell_post.py startup."""
    codes = ", ".join(str(c) for c in STARTUP_CODES)
    ramp_us, stop_us = _g(STARTUP_RAMP_S * 1e6), _g(STARTUP_STOP_S * 1e6)
    avg_from_us, avg_to_us = (_g(t * 1e6) for t in STARTUP_AVERAGE_S)
    about = [f"whether {CELL} comes up when vdd rises from 0 in {ramp_us} us, at d1 = {codes}",
             f"per code a transient with uic to {stop_us} us, every source ramped from 0, "
             f"i(Vout) and -i(Vdd) averaged from {avg_from_us} us; then the op; data to "
             f"{STARTUP_DATA}",
             "benches/gaincell_post.py startup prints per code up_dN (1 where the cell came up "
             "to its op) with the output's and the supply's currents after the ramp and at the op"]
    return _bench(gc, "gaincell_startup.sch.j2", "startup", about, "0", STARTUP_CODES[0],
                  nodes, sources=bench_sources(gc, "0", ramp=True),
                  more_params=[f".param {RAMP_PARAM} = {STARTUP_RAMP_S:g}"],
                  codes=list(STARTUP_CODES), ramp_us=ramp_us, stop_us=stop_us,
                  avg_from_us=avg_from_us, avg_to_us=avg_to_us,
                  max_step_ns=_g(STARTUP_MAX_STEP_S * 1e9), step=f"{STARTUP_MAX_STEP_S:g}",
                  stop=f"{STARTUP_STOP_S:g}", max_step=f"{STARTUP_MAX_STEP_S:g}",
                  avg_from=f"{STARTUP_AVERAGE_S[0]:g}", avg_to=f"{STARTUP_AVERAGE_S[1]:g}",
                  datafile=STARTUP_DATA)


def files(gc, nodes):
    """{file name: xschem text} of the cell, its symbol and its benches (BENCHES); nodes the
    benches' nodesets (nodesets())."""
    return {f"{CELL}.sch": cell_sch(gc), f"{CELL}.sym": cell_sym(gc),
            "gaincell_gain.sch": bench_gain_sch(gc, nodes),
            "gaincell_ac.sch": bench_ac_sch(gc, nodes),
            "gaincell_idd.sch": bench_idd_sch(gc, nodes),
            "gaincell_thd.sch": bench_thd_sch(gc, nodes),
            "gaincell_noise.sch": bench_noise_sch(gc, nodes),
            "gaincell_trim.sch": bench_trim_sch(gc, nodes),
            "gaincell_trimscan.sch": bench_trimscan_sch(gc, nodes),
            "gaincell_startup.sch": bench_startup_sch(gc, nodes)}


def all_files(root="."):
    """{file name: xschem text} of `weave-ladder schematic gaincell`: the transconductor's
    views (weave_ladder/schematic/ota.py) and the gain cell's."""
    gc = load(root)
    out = ota.files(gc["ota"])
    out.update(files(gc, nodesets(gc, engine_op(gc, root))))
    return out


BENCHES = ("gain", "ac", "idd", "thd", "noise", "trim", "trimscan", "startup")


def netlist_views(work, root="."):
    """Write the gain cell's views (all_files) and the divider's cell and symbol into WORK/cells
    and netlist wl_gaincell (as a subcircuit, wl_dac6 and wl_ota after it) and its benches (as
    decks) with xschem as the Makefile does (weave_ladder.schematic.ota.netlist_tops); returns
    {'cell': path, BENCH: path}."""
    gc = load(root)
    views = dict(all_files(root))
    views.update({f"{DAC}.sch": xschem.cell_sch(gc["dac"], "dac6"),
                  f"{DAC}.sym": xschem.cell_sym(gc["dac"], "dac6")})
    tops = [("cell", CELL, 1)] + [(b, f"{DESIGN}_{b}", 0) for b in BENCHES]
    return ota.netlist_tops(views, tops, work, CELL)
