"""xschem views of the gain cell wl_gaincell and its benches."""
import re
import tomllib
from pathlib import Path

from weave_ladder.common.sizes import SizesError, load_sizes
from weave_ladder.common.xschem import (NMOS_PINS, PMOS_PINS, environment, netlist_tops,
                                        number, two_pin, um)
from weave_ladder.divider import ladder
from weave_ladder.divider import schematic as divider_schematic
from weave_ladder.ota import schematic as ota_schematic

TEMPLATES = Path(__file__).parent / "templates"

DESIGN = "gaincell"
CELL = "wl_gaincell"
DAC = "wl_dac6"
COMMAND = "weave-ladder schematic gaincell"
SOURCES = "designs/gaincell/sizes.toml and designs/dac6/sizes.toml"
HEAD_PINS = ("vdd", "vss", "vref", "ibias", "iin", "iout")
PIN_DIR = {"vdd": "inout", "vss": "inout", "vref": "inout", "ibias": "in", "iin": "in",
           "iout": "out", "d": "in", "t": "in"}

# instances and inner nets
CD1, CD2, OTA, TRIM_INST = "xcd1", "xcd2", "xota", "xtrim"
TRIM_CELL = ota_schematic.TRIM_CELL
VX, FB, TRIM = "vx", "fb", ("f1", "f2", "itrim")

# deck parameters
CODE_PARAM = "d1_code"
TRIM_PARAM = "t_code"
IBIAS_PARAM = "ibias_ua"
RAMP_PARAM = "ramp_s"

# gain, ac and idd benches
CODES = range(13, 51)
GAIN_F_HZ = 1e4
AC_F_START_HZ, AC_F_STOP_HZ, AC_PPD = 1e4, 1e9, 40
BW_CODE = 50
IDD_CODES = (32, 13, 50)
IIN_AC_A = 1.0
GAIN_DATA = "gaincell_gain.txt"
AC_DATA = "gaincell_ac.txt"
AC_END = "* end of code {}: {} points"
IDD_DATA = "gaincell_idd.txt"

# thd bench: 10 uA peak out at every code, so the input is THD_OUT_PK_UA x d2 / d1
THD_CODE = 32
THD_RECORD_CODES = (32, 13)
THD_F_HZ = 100e3
THD_OUT_PK_UA = 10.0
THD_SETTLE_PERIODS = 2
THD_RECORD_PERIODS = 4
THD_SAMPLES_PER_PERIOD = 1000
THD_STEPS_PER_SAMPLE = 4
PEAK_CODES = (32, 13, 50)
THD_AMP_PARAM = "iin_pk_a"
THD_DATA = "gaincell_thd.txt"
THD_CODE_DATA = "gaincell_thd_d{code}.txt"
PEAKS_DATA = "gaincell_thd_peaks.txt"
VREF_PIN_NET = "vref_pin"

# noise bench: v(inoise) = 1 ohm x i(Vout), because ngspice's noise analysis takes a voltage
NOISE_CODES = (50, 32, 13)
NOISE_F_START_HZ, NOISE_F_STOP_HZ, NOISE_PPD = 1e3, 1e6, 50
NOISE_NODE = "inoise"
NOISE_DATA = "gaincell_noise.txt"


# -- the sizes ---------------------------------------------------------------------------------

def load(root="."):
    """The gain cell's sizes: designs/gaincell/sizes.toml and the divider it names.

    A missing file or key, another cell name, a divider other than wl_dac6 or a vref other
    than the divider's raises SizesError naming the file and key."""
    root = Path(root)
    path = root / "designs" / DESIGN / "sizes.toml"
    ota = ota_schematic.load(path)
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
    if abs(dac["vref"]["v"] - ota["vref_v"]) > 1e-9:
        raise SizesError(f"{path}: key 'vref.v' = {ota['vref_v']:g} V is not the divider's "
                         f"{dac['vref']['v']:g} V ({divider})")
    return {"ota": ota, "dac": dac, "bits": dac["cell"]["bits"], "vref_v": ota["vref_v"],
            "ibias_ua": ota["ibias_ua"], "divider": divider, "trim": ota["trim"],
            "tbits": ota["trim"]["cell"]["bits"]}


def bit_pins(bits, bus="d"):
    return [f"{bus}[{k}]" for k in range(bits - 1, -1, -1)]


def pins(sizes):
    """The cell's pins in the .subckt order."""
    return list(HEAD_PINS) + bit_pins(sizes["bits"]) + bit_pins(sizes["tbits"], "t")


def inverters(sizes):
    """The inverters d[k] -> e[k] that make d2, MSB first: (name, model, d, g, s, b, w_um,
    l_um)."""
    driver = sizes["dac"]["driver"]
    out = []
    for k in range(sizes["bits"] - 1, -1, -1):
        out.append((f"MNE{k}", "sg13_lv_nmos", f"e[{k}]", f"d[{k}]", "vss", "vss",
                    driver["nmos_w_um"], driver["nmos_l_um"]))
        out.append((f"MPE{k}", "sg13_lv_pmos", f"e[{k}]", f"d[{k}]", "vdd", "vdd",
                    driver["pmos_w_um"], driver["pmos_l_um"]))
    return out


def instance_nets(sizes):
    """{instance: {its symbol's pin: the cell's net}}."""
    bits = sizes["bits"]
    bus = f"[{bits - 1}:0]"
    divider = {"vdd": "vdd", "vss": "vss", "out": VX, "dump": "vref"}
    return {
        CD1: {**divider, "in": "iin", f"b{bus}": f"d{bus}"},
        CD2: {**divider, "in": FB, f"b{bus}": f"e{bus}"},
        OTA: {"vdd": "vdd", "vss": "vss", "vref": "vref", "vx": VX, "fb": FB, "out": "iout",
              "ibias": "ibias", "f1": TRIM[0], "f2": TRIM[1], "itrim": TRIM[2]},
        TRIM_INST: {"vdd": "vdd", "vss": "vss", "in": TRIM[2], "out": TRIM[0], "dump": TRIM[1],
                    f"b[{sizes['tbits'] - 1}:0]": f"t[{sizes['tbits'] - 1}:0]"},
    }


# -- the cell and its symbol -------------------------------------------------------------------

def sym_pins(sym_text):
    """[(pin name, x, y)] of an xschem symbol's pin boxes, in the symbol's order."""
    out = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", sym_text, re.M):
        x1, y1, x2, y2 = (float(v) for v in m.groups()[:4])
        out.append((m.group(5), round((x1 + x2) / 2), round((y1 + y2) / 2)))
    return out


def _symbols(sizes):
    return {DAC: divider_schematic.cell_sym(sizes["dac"], "dac6"),
            ota_schematic.CELL: ota_schematic.cell_sym(sizes["ota"]),
            TRIM_CELL: divider_schematic.cell_sym(sizes["trim"], DESIGN)}


def _instances(sizes):
    """The four instances with a label on each pin."""
    symbols = _symbols(sizes)
    nets = instance_nets(sizes)
    places = {CD1: (DAC, 0, 0), CD2: (DAC, 600, 0), OTA: (ota_schematic.CELL, 1200, 0),
              TRIM_INST: (TRIM_CELL, 1800, 0)}
    out = []
    for name, (sym, x, y) in places.items():
        labels = []
        for pin, dx, dy in sym_pins(symbols[sym]):
            if pin not in nets[name]:
                raise SizesError(f"{sym}.sym pin {pin} has no net in {CELL}")
            labels.append({"x": x + dx, "y": y + dy, "net": nets[name][pin],
                           "flip": 1 if dx > 0 else 0})
        if len(labels) != len(nets[name]):
            raise SizesError(f"{sym}.sym lacks a pin of {sorted(nets[name])}")
        out.append({"name": name, "sym": sym, "x": x, "y": y, "labels": labels})
    return out


def _inverter_places(sizes):
    out = []
    for k, (name, model, d, g, s, b, w_um, l_um) in enumerate(inverters(sizes)):
        x, y = (k // 2) * 200, 400 if model.endswith("pmos") else 520
        pin_xy = PMOS_PINS if model.endswith("pmos") else NMOS_PINS
        nets = {"D": d, "G": g, "S": s, "B": b}
        out.append({"name": name, "model": model, "x": x, "y": y, "w": um(w_um),
                    "l": um(l_um), "labels": [
                        {"pin": p, "x": x + dx, "y": y + dy, "net": nets[p],
                         "flip": 0 if p == "G" else 1} for p, (dx, dy) in pin_xy.items()]})
    return out


def _pin_places(sizes):
    symbols = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    names = list(HEAD_PINS) + [f"d[{sizes['bits'] - 1}:0]", f"t[{sizes['tbits'] - 1}:0]"]
    return [{"sym": symbols[PIN_DIR[re.sub(r"\[.*", "", p)]], "lab": p, "x": -400,
             "y": -300 + 40 * i} for i, p in enumerate(names)]


# Elwan and Ismail, "Low Voltage Low Power CMOS AGC Circuit for Wireless Communication",
# section 3, figure 4: Iout / Iin = d1 / d2 (its equation (9))
def cell_sch(sizes):
    title = (f"{CELL}: the dB-linear current-mode gain cell, Iout / Iin = d1 / d2 with d2 the "
             f"bitwise complement of d1")
    subtitle = (f"CD1 ({CD1}, {DAC}) iin -> vx at d1 = d[{sizes['bits'] - 1}:0]; CD2 ({CD2}, "
                f"{DAC}) fb -> vx at d2 = e[{sizes['bits'] - 1}:0], e[k] = not d[k] (MNE/MPE); "
                f"dumps on vref ({sizes['vref_v']:g} V); {OTA} ({ota_schematic.CELL}) senses vx "
                f"against vref, fb into CD2, its copy out on iout; the offset trim {TRIM_INST} "
                f"({TRIM_CELL}) from itrim into f1 (t / {2 ** sizes['tbits']}) and f2 (the rest), "
                f"code t[{sizes['tbits'] - 1}:0]")
    return environment(TEMPLATES).get_template("wl_gaincell.sch.j2").render(
        command=COMMAND, made_from=SOURCES, title=title, subtitle=subtitle,
        pins=_pin_places(sizes), instances=_instances(sizes), devices=_inverter_places(sizes))


def symbol_pins(sizes):
    """The symbol's pins in the cell's order, each bus as one pin: vdd on top, vss below, the
    inputs left, iout right."""
    left = ["vref", "ibias", "iin", f"d[{sizes['bits'] - 1}:0]", f"t[{sizes['tbits'] - 1}:0]"]
    out = []
    for name in list(HEAD_PINS) + left[-2:]:
        pin = {"name": name, "dir": PIN_DIR[re.sub(r"\[.*", "", name)]}
        if name == "vdd":
            pin.update(x=0, y=-180, ex=0, ey=-140, tx=5, ty=-175, tflip=0)
        elif name == "vss":
            pin.update(x=0, y=180, ex=0, ey=140, tx=5, ty=155, tflip=0)
        elif name in left:
            y = -110 + 50 * left.index(name)
            pin.update(x=-160, y=y, ex=-120, ey=y, tx=-115, ty=y - 10, tflip=0)
        else:
            pin.update(x=160, y=-30, ex=120, ey=-30, tx=115, ty=-40, tflip=1)
        out.append(pin)
    return out


def cell_sym(sizes):
    box = {"x1": -120, "y1": -140, "x2": 120, "y2": 140}
    return environment(TEMPLATES).get_template("wl_gaincell.sym.j2").render(
        command=COMMAND, made_from=SOURCES, cell=CELL, box=box, pins=symbol_pins(sizes))


# -- the nodesets ------------------------------------------------------------------------------

def engine_op(sizes, root="."):
    """{node: V} of the transconductor at the sizing engine's DC operating point at tt."""
    from weave_ladder.gaincell import bias, specification
    from weave_ladder.ota import topology
    spec = specification.load_spec(Path(root) / "specs" / "gaincell.toml")
    divider = specification.divider_of(spec)
    devices = {d["name"]: {"type": "n" if d["model"].endswith("nmos") else "p", "d": d["d"],
                           "g": d["g"], "s": d["s"], "w_um": d["w_um"], "l_um": d["l_um"],
                           "m": d["m"]} for d in sizes["ota"]["devices"]}
    op = topology.solve(devices, "tt", bias.op_spec(spec, divider))
    return {node: float(v) for node, v in op.v.items()}


def ladder_nodes(sizes, divider=None):
    """The inner nodes of the gain cell's dividers, or of `divider` (the trim's sizes)."""
    divider = sizes["dac"] if divider is None else divider
    pin_set = set(ladder.pins(divider)) | {"vdd", "vss"}
    nodes = []
    for device in ladder.ladder_elements(divider):
        for net in (device.drain, device.source):
            if net not in pin_set and net not in nodes:
                nodes.append(net)
    return nodes


def nodesets(sizes, op_v):
    """[(node path in the bench, V)] of the analog nodes.

    The transconductor's inner nodes and its pins' nets that no source holds start at the
    engine's op, iin and the ladders' inner nodes at vref, and the trim divider's inner nodes
    at the engine's itrim."""
    ota_pins = set(ota_schematic.PINS)
    nets = instance_nets(sizes)[OTA]
    held = {"vdd", "vss", "vref", "iout"}      # by the bench's sources
    out = []
    inner = sorted({d[terminal] for d in sizes["ota"]["devices"] for terminal in "dgsb"}
                   | {sizes["ota"]["cap"]["plus"], sizes["ota"]["cap"]["minus"]})
    for node in inner:
        if node in ota_pins:
            continue
        if node not in op_v:
            raise SizesError(f"the engine's op has no node {node} of {ota_schematic.CELL}")
        out.append((f"xdut.{OTA}.{node}", op_v[node]))
    for pin in ota_schematic.PINS:
        net = nets[pin]
        if net in held:
            continue
        if pin not in op_v:
            raise SizesError(f"the engine's op has no node {pin} of {ota_schematic.CELL}")
        out.append((net if net in HEAD_PINS else f"xdut.{net}", op_v[pin]))
    out.append(("iin", sizes["vref_v"]))
    for instance in (CD1, CD2):
        out += [(f"xdut.{instance}.{n}", sizes["vref_v"]) for n in ladder_nodes(sizes)]
    out += [(f"xdut.{TRIM_INST}.{n}", op_v["itrim"]) for n in ladder_nodes(sizes, sizes["trim"])]
    return out


def bit_param(k):
    return f"{CODE_PARAM}_b{k}"


def trim_bit_param(k):
    return f"{TRIM_PARAM}_b{k}"


def param_lines(sizes, first, t_first=None):
    """The code parameters, d1 at `first` and t at t_first (default the trim's mid code), and
    a parameter for each of their bits."""
    t_first = sizes["trim"]["mid_code"] if t_first is None else t_first
    out = []
    for param, value, bits, name in ((CODE_PARAM, first, sizes["bits"], bit_param),
                                     (TRIM_PARAM, t_first, sizes["tbits"], trim_bit_param)):
        out.append(f".param {param} = {value}")
        for k in range(bits - 1, -1, -1):
            out.append(f".param {name(k)} = {{floor({param} / {2 ** k}) - 2 * "
                       f"floor({param} / {2 ** (k + 1)})}}")
    return out


def digital_nodesets(sizes):
    """[(node path, expression)] of the gate nodes at the code's bits, so that every op starts
    with each inverter on its side."""
    out = []
    for k in range(sizes["bits"] - 1, -1, -1):
        on, off = f"{{vdd * {bit_param(k)}}}", f"{{vdd * (1 - {bit_param(k)})}}"
        out += [(f"xdut.e[{k}]", off),
                (f"xdut.{CD1}.gb{k}", off), (f"xdut.{CD1}.g{k}", on),
                (f"xdut.{CD2}.gb{k}", on), (f"xdut.{CD2}.g{k}", off)]
    for k in range(sizes["tbits"] - 1, -1, -1):
        on, off = f"{{vdd * {trim_bit_param(k)}}}", f"{{vdd * (1 - {trim_bit_param(k)})}}"
        out += [(f"xdut.{TRIM_INST}.gb{k}", off), (f"xdut.{TRIM_INST}.g{k}", on)]
    return out


def nodeset_param(path):
    return "ns_" + re.sub(r"\W", "_", path.removeprefix("xdut."))


def start_lines(nodes):
    """(parameter lines, nodeset lines) of the analog nodes; each nodeset reads its
    parameter, which the deck's first op replaces."""
    names = [nodeset_param(path) for path, _ in nodes]
    if len(set(names)) != len(names):
        raise SizesError(f"two nodes share a nodeset parameter in {names}")
    return ([f".param {n} = {v:.4f}" for n, (_, v) in zip(names, nodes)],
            [f".nodeset v({path})={{{n}}}" for n, (path, _) in zip(names, nodes)])


def nodeset_lines(nodes):
    return [f".nodeset v({path})={v if isinstance(v, str) else f'{v:.6f}'}"
            for path, v in nodes]


# -- the benches -------------------------------------------------------------------------------

def bench_sources(sizes, iin_value, ramp=False):
    """Supply, vref, the bias reference, the input, the output's ammeter and the bit sources.

    Ibias runs from vdd into ibias, so the supply's current includes it. Iin is drawn turned,
    its second pin (where the current leaves) on top at iin. With ramp, the supply, vref, the
    bias and the bits rise from 0 to their DC values at RAMP_PARAM."""
    def level(expr, plain=None):
        if ramp:
            return rf'"dc \{{{expr}\}} pwl(0 0 \{{{RAMP_PARAM}\}} \{{{expr}\}})"'
        return plain if plain is not None else rf"\{{{expr}\}}"

    vref = number(sizes["vref_v"])
    sources = [
        two_pin("vsource.sym", "Vdd", f"value={level('vdd')} savecurrent=false", -900, -300,
                "vdd", "GND"),
        two_pin("vsource.sym", "Vref", f"value={level(vref, vref)} savecurrent=false", -760,
                -300, "vref", "GND"),
        two_pin("isource.sym", "Ibias", f"value={level(IBIAS_PARAM + '*1e-6')}", -620, -300,
                "vdd", "ibias"),
        two_pin("isource.sym", "Iin", f"value={iin_value}", -480, -300, "iin", "GND", rot=2),
        two_pin("ammeter.sym", "Vout", "savecurrent=false", 400, -200, "iout", "vref")]
    for i, k in enumerate(range(sizes["bits"] - 1, -1, -1)):
        sources.append(two_pin("vsource.sym", f"Vd{k}",
                               f"value={level(f'vdd*{bit_param(k)}')} savecurrent=false",
                               -900 + 120 * i, 300, f"d[{k}]", "GND"))
    for i, k in enumerate(range(sizes["tbits"] - 1, -1, -1)):
        sources.append(two_pin("vsource.sym", f"Vt{k}",
                               f"value={level(f'vdd*{trim_bit_param(k)}')} savecurrent=false",
                               -900 + 120 * i, 420, f"t[{k}]", "GND"))
    return sources


def dut_labels(sizes, nets=None):
    """Labels on the cell's pins: the pin's name (vss on GND) unless `nets` maps it."""
    nets = {"vss": "GND", **(nets or {})}
    return [{"x": p["x"], "y": p["y"], "net": nets.get(p["name"], p["name"]),
             "flip": 1 if p["x"] > 0 else 0} for p in symbol_pins(sizes)]


def _braces(line):
    """A SPICE line inside an xschem attribute, its braces escaped."""
    return line.replace("{", r"\{").replace("}", r"\}")


def ibias_line(sizes):
    """The deck's default bias current; a corner's params = {ibias_ua} overrides it, because
    signoff writes the corner's parameters again after the deck."""
    return f".param {IBIAS_PARAM} = {number(sizes['ibias_ua'])}"


def _bench(sizes, template, name, about, data, reader, iin_value, first_code, nodes,
           sources=None, labels=None, more_params=(), gate_nodesets=True, **extra):
    """One bench; `about` says what it measures, `data` where it goes and `reader` which
    script reads it."""
    return environment(TEMPLATES).get_template(template).render(
        command=COMMAND, made_from=SOURCES, cell=CELL, bench=name, about=about, data=data,
        reader=reader, title=f"{DESIGN} {name} bench: {about}", subtitle=(
            f"iin an ideal current source (DC 0), iout at vref = {number(sizes['vref_v'])} V "
            f"through a 0 V ammeter, {IBIAS_PARAM} uA (default {number(sizes['ibias_ua'])}) from "
            f"vdd into ibias; d1 = {CODE_PARAM} on Vd{sizes['bits'] - 1}..Vd0 and the trim code "
            f"t = {TRIM_PARAM} (mid code {sizes['trim']['mid_code']}: no current moved) on "
            f"Vt{sizes['tbits'] - 1}..Vt0, each at 0 or vdd"),
        dut_labels=labels or dut_labels(sizes),
        sources=sources or bench_sources(sizes, iin_value),
        params=[_braces(line) for line in [ibias_line(sizes)] + param_lines(sizes, first_code)
                + list(more_params)],
        code_param=CODE_PARAM, ibias_param=IBIAS_PARAM,
        start_params=start_lines(nodes)[0],
        nodesets=[_braces(line) for line in start_lines(nodes)[1]
                  + (nodeset_lines(digital_nodesets(sizes)) if gate_nodesets else [])],
        gate_nodesets=gate_nodesets, rshunt=number(RSHUNT_OHM),
        refresh=[(nodeset_param(path), path) for path, _ in nodes],
        first_code=_braces(str(first_code)),
        vref=number(sizes["vref_v"]),
        **extra)


def _codes_text(codes):
    return ", ".join(str(c) for c in codes)


def bench_gain_sch(sizes, nodes):
    about = (f"the gain at {number(GAIN_F_HZ / 1e3)} kHz at every d1 = "
             f"{CODES[0]}..{CODES[-1]}")
    return _bench(sizes, "gaincell_gain.sch.j2", "gain", about, GAIN_DATA,
                  "benches/gaincell_post.py gain", f'"dc 0 ac {number(IIN_AC_A)}"', CODES[0],
                  nodes, first=CODES[0], last=CODES[-1], f_hz=number(GAIN_F_HZ),
                  datafile=GAIN_DATA, iin_ac=number(IIN_AC_A))


def bench_ac_sch(sizes, nodes):
    about = (f"Iout / Iin from {number(AC_F_START_HZ / 1e3)} kHz to "
             f"{number(AC_F_STOP_HZ / 1e9)} GHz at every d1 = {CODES[0]}..{CODES[-1]}")
    return _bench(sizes, "gaincell_ac.sch.j2", "ac", about, AC_DATA,
                  "benches/gaincell_post.py ac", f'"dc 0 ac {number(IIN_AC_A)}"', CODES[0],
                  nodes, first=CODES[0], last=CODES[-1], ppd=AC_PPD,
                  f_start=number(AC_F_START_HZ), f_stop=number(AC_F_STOP_HZ),
                  datafile=AC_DATA, end=AC_END.format("$&code", "$&ac_n"),
                  iin_ac=number(IIN_AC_A))


def bench_idd_sch(sizes, nodes):
    about = (f"the supply current with no signal, the bias reference included, at d1 = "
             f"{_codes_text(IDD_CODES)}")
    return _bench(sizes, "gaincell_idd.sch.j2", "idd", about, IDD_DATA,
                  "benches/gaincell_post.py idd", "0", IDD_CODES[0], nodes,
                  codes=list(IDD_CODES), datafile=IDD_DATA)


def d2_of(sizes, d1):
    """CD2's code: the bitwise complement of d1."""
    return 2 ** sizes["bits"] - 1 - d1


def thd_input_pk_a(sizes, d1):
    """The input's amplitude (A) at code d1 for THD_OUT_PK_UA out."""
    return THD_OUT_PK_UA * 1e-6 * d2_of(sizes, d1) / d1


def thd_timing():
    """(step_s, tstart_s, tstop_s, max_step_s) of the thd bench's transient (lin_timing)."""
    return divider_schematic.lin_timing(THD_F_HZ, THD_SETTLE_PERIODS, THD_RECORD_PERIODS,
                                        THD_SAMPLES_PER_PERIOD, THD_STEPS_PER_SAMPLE)


def thd_sources(sizes):
    """The benches' sources with a sine input of amplitude THD_AMP_PARAM and the 0 V ammeter
    Vrefin from vref into the cell's vref pin."""
    iin = rf'"dc 0 sin(0 \{{{THD_AMP_PARAM}\}} {number(THD_F_HZ / 1e3)}k)"'
    return bench_sources(sizes, iin) + [
        two_pin("ammeter.sym", "Vrefin", "savecurrent=false", 400, 100, "vref", VREF_PIN_NET)]


def thd_datafile(code):
    return THD_DATA if code == THD_CODE else THD_CODE_DATA.format(code=code)


def bench_thd_sch(sizes, nodes):
    if PEAK_CODES[0] != THD_CODE:
        raise SizesError(f"the thd bench records d1 = {THD_CODE} first, not {PEAK_CODES[0]}")
    step_s, tstart_s, tstop_s, max_step_s = thd_timing()
    f_khz = number(THD_F_HZ / 1e3)
    about = (f"the THD of Iout at d1 = {THD_CODE}, {number(THD_OUT_PK_UA)} uA peak out at "
             f"{f_khz} kHz")
    records = [thd_datafile(c) for c in THD_RECORD_CODES]
    runs = [{"code": c, "amp": f"{thd_input_pk_a(sizes, c):.9g}",
             "datafile": thd_datafile(c) if c in THD_RECORD_CODES else None}
            for c in PEAK_CODES]
    labels = dut_labels(sizes, {"vref": VREF_PIN_NET})
    return _bench(sizes, "gaincell_thd.sch.j2", "thd", about,
                  f"{', '.join(records)} and {PEAKS_DATA}",
                  "benches/thd.py and benches/gaincell_post.py thd", None, THD_CODE, nodes,
                  sources=thd_sources(sizes), labels=labels,
                  more_params=[f".param {THD_AMP_PARAM} = {runs[0]['amp']}"],
                  runs=runs, amp_param=THD_AMP_PARAM, f_khz=f_khz,
                  out_pk_ua=number(THD_OUT_PK_UA), settle=THD_SETTLE_PERIODS,
                  record=THD_RECORD_PERIODS, nsamples=THD_RECORD_PERIODS * THD_SAMPLES_PER_PERIOD,
                  step=f"{step_s:.6g}", tstart=f"{tstart_s:.6g}", tstop=f"{tstop_s:.6g}",
                  max_step=f"{max_step_s:.6g}", step_ns=number(step_s * 1e9),
                  max_step_ns=number(max_step_s * 1e9), tstart_us=number(tstart_s * 1e6),
                  datafile=THD_DATA, peaksfile=PEAKS_DATA)


def noise_sources(sizes):
    """The benches' sources with Hnoise, 1 V per A of i(Vout), on NOISE_NODE (an H element
    adds no noise)."""
    return bench_sources(sizes, f'"dc 0 ac {number(IIN_AC_A)}"') + [
        two_pin("ccvs.sym", "Hnoise", "vnam=Vout value=1", 540, -200, NOISE_NODE, "GND")]


def bench_noise_sch(sizes, nodes):
    about = (f"the output noise current, rms from {number(NOISE_F_START_HZ / 1e3)} kHz to "
             f"{number(NOISE_F_STOP_HZ / 1e6)} MHz, at d1 = {_codes_text(NOISE_CODES)}")
    return _bench(sizes, "gaincell_noise.sch.j2", "noise", about, NOISE_DATA,
                  "benches/gaincell_post.py noise", None, NOISE_CODES[0], nodes,
                  sources=noise_sources(sizes), codes=list(NOISE_CODES), out_node=NOISE_NODE,
                  ppd=NOISE_PPD, f_start=number(NOISE_F_START_HZ),
                  f_stop=number(NOISE_F_STOP_HZ), datafile=NOISE_DATA)


# trim and trimscan benches: codes by alter, without reset
RSHUNT_OHM = 1e11
TRIM_DATA = "gaincell_trim.txt"
TRIM_D1_PARAM = "d1"
ONE_T_D1 = 32
TRIM_VDD_V = (1.1, 1.3)
SCAN_DATA = "gaincell_trimscan.txt"
SCAN_STOP_PARAM = "scan_stop"


def bench_trim_sch(sizes, nodes):
    tbits = sizes["tbits"]
    about = (f"the offset trim's binary search at d1 = the parameter {TRIM_D1_PARAM}, which "
             f"signoff sets")
    return _bench(sizes, "gaincell_trim.sch.j2", "trim", about, TRIM_DATA,
                  "benches/gaincell_post.py trim", "0", f"{{{TRIM_D1_PARAM}}}", nodes,
                  gate_nodesets=False, trim_param=TRIM_PARAM,
                  mid=sizes["trim"]["mid_code"], tmax=2 ** tbits - 1, msb_weight=2 ** (tbits - 1),
                  tbits=tbits, bits=sizes["bits"], codes=list(CODES), one_t_d1=ONE_T_D1,
                  vdd_lo=number(TRIM_VDD_V[0]), vdd_hi=number(TRIM_VDD_V[1]),
                  d1_text=f"the parameter {TRIM_D1_PARAM}", datafile=TRIM_DATA)


def bench_trimscan_sch(sizes, nodes):
    """Not a signoff bench: weave_ladder/gaincell/trim_mc.py sets its parameters d1 and
    scan_stop. A probe source holds scan_stop for the control block."""
    tbits = sizes["tbits"]
    about = (f"the output at every trim code t = 0..{2 ** tbits - 1} at each d1 from the "
             f"parameter {TRIM_D1_PARAM} to the parameter {SCAN_STOP_PARAM}")
    sources = bench_sources(sizes, "0") + [
        two_pin("vsource.sym", f"V{SCAN_STOP_PARAM}",
                rf"value=\{{{SCAN_STOP_PARAM}\}} savecurrent=false", -340, -300,
                SCAN_STOP_PARAM, "GND")]
    return _bench(sizes, "gaincell_trimscan.sch.j2", "trimscan", about, SCAN_DATA,
                  "weave_ladder/gaincell/trim_mc.py", "0", f"{{{TRIM_D1_PARAM}}}", nodes,
                  sources=sources, gate_nodesets=False, tmax=2 ** tbits - 1, tbits=tbits,
                  bits=sizes["bits"], d1_param=TRIM_D1_PARAM, stop_param=SCAN_STOP_PARAM,
                  datafile=SCAN_DATA)


# startup bench: vdd, vref, the bias and the bits ramp together from 0
STARTUP_CODES = (13, 32, 50)
STARTUP_RAMP_S = 10e-6
STARTUP_STOP_S = 40e-6
STARTUP_AVERAGE_S = (30e-6, 40e-6)
STARTUP_MAX_STEP_S = 20e-9
STARTUP_DATA = "gaincell_startup.txt"


def bench_startup_sch(sizes, nodes):
    ramp_us, stop_us = number(STARTUP_RAMP_S * 1e6), number(STARTUP_STOP_S * 1e6)
    avg_from_us, avg_to_us = (number(t * 1e6) for t in STARTUP_AVERAGE_S)
    about = (f"whether the cell comes up when vdd rises from 0 in {ramp_us} us, at d1 = "
             f"{_codes_text(STARTUP_CODES)}")
    return _bench(sizes, "gaincell_startup.sch.j2", "startup", about, STARTUP_DATA,
                  "benches/gaincell_post.py startup", "0", STARTUP_CODES[0], nodes,
                  sources=bench_sources(sizes, "0", ramp=True),
                  more_params=[f".param {RAMP_PARAM} = {STARTUP_RAMP_S:g}"],
                  codes=list(STARTUP_CODES), ramp_us=ramp_us, stop_us=stop_us,
                  avg_from_us=avg_from_us, avg_to_us=avg_to_us,
                  max_step_ns=number(STARTUP_MAX_STEP_S * 1e9), step=f"{STARTUP_MAX_STEP_S:g}",
                  stop=f"{STARTUP_STOP_S:g}", max_step=f"{STARTUP_MAX_STEP_S:g}",
                  avg_from=f"{STARTUP_AVERAGE_S[0]:g}", avg_to=f"{STARTUP_AVERAGE_S[1]:g}",
                  datafile=STARTUP_DATA)


def files(sizes, nodes):
    """{file name: xschem text} of the cell, its symbol and its benches; nodes from
    nodesets()."""
    return {f"{CELL}.sch": cell_sch(sizes), f"{CELL}.sym": cell_sym(sizes),
            "gaincell_gain.sch": bench_gain_sch(sizes, nodes),
            "gaincell_ac.sch": bench_ac_sch(sizes, nodes),
            "gaincell_idd.sch": bench_idd_sch(sizes, nodes),
            "gaincell_thd.sch": bench_thd_sch(sizes, nodes),
            "gaincell_noise.sch": bench_noise_sch(sizes, nodes),
            "gaincell_trim.sch": bench_trim_sch(sizes, nodes),
            "gaincell_trimscan.sch": bench_trimscan_sch(sizes, nodes),
            "gaincell_startup.sch": bench_startup_sch(sizes, nodes)}


def all_files(root="."):
    """{file name: xschem text} of `weave-ladder schematic gaincell`."""
    sizes = load(root)
    out = ota_schematic.files(sizes["ota"])
    out.update(files(sizes, nodesets(sizes, engine_op(sizes, root))))
    return out


BENCHES = ("gain", "ac", "idd", "thd", "noise", "trim", "trimscan", "startup")


def netlist_views(work, root="."):
    """wl_gaincell netlisted as a subcircuit and its benches as decks into WORK; returns
    {'cell': path, BENCH: path}."""
    sizes = load(root)
    views = dict(all_files(root))
    views.update({f"{DAC}.sch": divider_schematic.cell_sch(sizes["dac"], "dac6"),
                  f"{DAC}.sym": divider_schematic.cell_sym(sizes["dac"], "dac6")})
    tops = [("cell", CELL, 1)] + [(b, f"{DESIGN}_{b}", 0) for b in BENCHES]
    return netlist_tops(views, tops, work, CELL)
