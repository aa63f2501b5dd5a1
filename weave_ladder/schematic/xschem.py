"""Write the xschem cell, symbol and benches of a DAC from its sizes.toml (jinja2 templates).

Every device pin carries a net label, so the netlist follows from the labels; the placement
only makes the sheet readable: one column a bit, MSB on the left, switches below their node,
series units between nodes, the two inverters of each bit below its switches.
"""
from pathlib import Path

import jinja2

from weave_ladder import ladder

TEMPLATES = Path(__file__).parent / "templates"

# pin offsets of the kit's symbols (sg13g2_pr/sg13_lv_nmos.sym and sg13_lv_pmos.sym)
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
COL_DX = 400   # one column a bit


def _env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _um(value):
    """A length for the netlist: '3.125u'."""
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def _place(dev, x, y):
    pins = PMOS_PINS if dev.model.endswith("pmos") else NMOS_PINS
    nets = {"D": dev.drain, "G": dev.gate, "S": dev.source, "B": dev.bulk}
    labels = [{"pin": p, "x": x + dx, "y": y + dy, "net": nets[p], "flip": 0 if p == "G" else 1}
              for p, (dx, dy) in pins.items()]
    return {"name": dev.name, "model": dev.model, "x": x, "y": y, "l": _um(dev.l_um),
            "w": _um(dev.w_um), "m": dev.units, "labels": labels}


def _device_places(sizes):
    bits = sizes["cell"]["bits"]
    places = []
    for dev in ladder.ladder_elements(sizes):
        col = bits - 1 - dev.bit if dev.bit >= 0 else None
        if dev.role == "out":
            places.append(_place(dev, col * COL_DX, 0))
        elif dev.role == "dump":
            places.append(_place(dev, col * COL_DX + 200, 0))
        elif dev.role == "series":   # between the node of its bit and the next
            places.append(_place(dev, (bits - 1 - int(dev.name[2:])) * COL_DX + 200, -220))
        else:                        # termination, right of the LSB column
            places.append(_place(dev, bits * COL_DX, -220))
    for dev in ladder.driver_devices(sizes):
        col = bits - 1 - dev.bit
        x = col * COL_DX + (0 if dev.name.endswith("a") else 200)
        y = 300 if dev.model.endswith("pmos") else 420
        places.append(_place(dev, x, y))
    return places


def _pin_places(sizes):
    syms = {"vdd": "iopin.sym", "vss": "iopin.sym", "in": "ipin.sym", "out": "opin.sym",
            "dump": "opin.sym"}
    bits = sizes["cell"]["bits"]
    names = ["vdd", "vss", "in", "out", "dump", f"b[{bits - 1}:0]"]
    out = []
    for i, name in enumerate(names):
        sym = syms.get(name, "ipin.sym")
        out.append({"sym": sym, "lab": name, "x": -300, "y": -300 + 40 * i,
                    "flip": 0})
    return out


def cell_sch(sizes, design):
    cell = sizes["cell"]["name"]
    bits = sizes["cell"]["bits"]
    title = f"{cell}: {bits}-bit MOS-only R-2R current divider with its bit drivers"
    if ladder.polarity(sizes) == "n":
        sub = (f"unit sg13_lv_nmos {_um(sizes['unit']['w_um'])} / {_um(sizes['unit']['l_um'])}; "
               f"out = in x d / {2 ** bits}; out and dump at one voltage (vref)")
    else:
        sub = (f"unit sg13_lv_pmos {_um(sizes['unit']['w_um'])} / {_um(sizes['unit']['l_um'])}, "
               f"on at vss; out = in x d / {2 ** bits}; its switches saturated (out and dump "
               f"well below in)")
    return _env().get_template("cell.sch.j2").render(
        design=design, title=title, subtitle=sub, pins=_pin_places(sizes),
        devices=_device_places(sizes))


def cell_sym(sizes, design):
    bits = sizes["cell"]["bits"]
    box = {"x1": -120, "y1": -140, "x2": 120, "y2": 140}
    pins = []
    left = ["in"] + [f"b[{bits - 1}:0]"]
    right = ["out", "dump"]
    for name in ladder.pins(sizes)[:5] + [f"b[{bits - 1}:0]"]:
        d = {"name": name}
        if name == "vdd":
            d.update(x=0, y=-180, ex=0, ey=-140, tx=5, ty=-175, tflip=0, dir="inout")
        elif name == "vss":
            d.update(x=0, y=180, ex=0, ey=140, tx=5, ty=155, tflip=0, dir="inout")
        elif name in left:
            y = -60 + 80 * left.index(name)
            d.update(x=-160, y=y, ex=-120, ey=y, tx=-115, ty=y - 10, tflip=0, dir="in")
        else:
            y = -60 + 80 * right.index(name)
            d.update(x=160, y=y, ex=120, ey=y, tx=115, ty=y - 10, tflip=1, dir="out")
        pins.append(d)
    return _env().get_template("cell.sym.j2").render(
        design=design, cell=sizes["cell"]["name"], box=box, pins=pins)


# dac6 `dc` bench: two DC input currents, an op at each, so the ratio is incremental (DR-11)
DC_I0_UA = 0.0
DC_I1_UA = 10.0


def _bench_source(sym, name, attrs, x, y, top, bottom, rot=0):
    """A two-pin source of xschem's devices library (pins 30 above and below its origin),
    with a label on each pin; top and bottom are the nets at those two pins as drawn."""
    return {"sym": sym, "name": name, "attrs": attrs, "x": x, "y": y, "rot": rot,
            "top": {"x": x, "y": y - 30, "net": top},
            "bottom": {"x": x, "y": y + 30, "net": bottom}}


def _bench_sources(sizes, iin_value="0", bit_values=None):
    """Supply, input current, bit sources, vref and the two ammeters of a bench.

    SPICE order: a source's first pin is 'p' (ammeter: 'plus'). The current source is drawn
    turned by 180 degrees, so its 'm' pin, where the current leaves it, is on top at `in`.
    Each ammeter reads the current that leaves the cell's pin into vref. iin_value is the
    input source's value attribute; bit_values[k] the value of bit k's source (default 0)."""
    bits = sizes["cell"]["bits"]
    vref_v = sizes["vref"]["v"]
    bit_values = bit_values or {}
    src = [_bench_source("vsource.sym", "Vdd", r"value=\{vdd\} savecurrent=false",
                         -800, -300, "vdd", "GND"),
           _bench_source("isource.sym", "Iin", f"value={iin_value}", -600, -300, "in", "GND",
                         rot=2)]
    for i, k in enumerate(range(bits - 1, -1, -1)):
        src.append(_bench_source("vsource.sym", f"Vb{k}",
                                 f"value={bit_values.get(k, '0')} savecurrent=false",
                                 -800 + 120 * i, 200, f"b[{k}]", "GND"))
    src.append(_bench_source("vsource.sym", "Vref", f"value={vref_v} savecurrent=false",
                             600, 0, "vref", "GND"))
    src.append(_bench_source("ammeter.sym", "Vout", "savecurrent=false", 400, -200,
                             "out", "vref"))
    src.append(_bench_source("ammeter.sym", "Vdump", "savecurrent=false", 400, 100,
                             "dump", "vref"))
    return src


def _dc_bench_sources(sizes):
    """The dc bench's sources: the input and every bit at 0; the deck alters them."""
    return _bench_sources(sizes)


def _dut_labels(sizes):
    """Net labels on the pins of the cell's symbol (cell_sym's pin places)."""
    bits = sizes["cell"]["bits"]
    return [{"x": 0, "y": -180, "net": "vdd", "flip": 0},
            {"x": 0, "y": 180, "net": "GND", "flip": 0},
            {"x": -160, "y": -60, "net": "in", "flip": 0},
            {"x": -160, "y": 20, "net": f"b[{bits - 1}:0]", "flip": 0},
            {"x": 160, "y": -60, "net": "out", "flip": 1},
            {"x": 160, "y": 20, "net": "dump", "flip": 1}]


def bench_dc_sch(sizes, design):
    """The `dc` bench: every code in one run, an op at two DC input currents each; its xschem
    netlist is the plain deck that signoff runs, benches/DESIGN_dc.py reads its data file."""
    cell = sizes["cell"]["name"]
    bits = sizes["cell"]["bits"]
    vref_v = sizes["vref"]["v"]
    title = f"{design} dc bench: incremental ratio F(d) of {cell} at every code"
    sub = (f"op at iin = {DC_I0_UA:g} and {DC_I1_UA:g} uA; out and dump at vref = {vref_v} V "
           f"through 0 V ammeters; bits at v(vdd)")
    return _env().get_template("bench_dc.sch.j2").render(
        design=design, cell=cell, title=title, subtitle=sub, vref=vref_v,
        ncodes=2 ** bits, bit_numbers=list(range(bits - 1, -1, -1)),
        i0=f"{DC_I0_UA * 1e-6:g}", i1=f"{DC_I1_UA * 1e-6:g}",
        i0_label=f"{DC_I0_UA:g} uA", i1_label=f"{DC_I1_UA:g} uA",
        datafile=f"{design}_dc.txt", dut_labels=_dut_labels(sizes),
        sources=_dc_bench_sources(sizes))


# dac6 `lin` bench (specification row lin_thd): 20 uA pp at 100 kHz into `in` at mid-scale.
# No DC bias: the gain cell's ladder input carries its signal around zero, so the input current
# changes sign and every unit's drain and source swap each half period, as they will there.
LIN_F_HZ = 100e3
LIN_AMP_UA = 10.0                # amplitude (20 uA peak-to-peak)
LIN_BIAS_UA = 0.0
LIN_SETTLE_PERIODS = 2           # run and dropped before the record
LIN_RECORD_PERIODS = 4           # recorded: a whole number of periods
LIN_SAMPLES_PER_PERIOD = 1000    # the record's fixed step: 10 ns
LIN_STEPS_PER_SAMPLE = 4         # the transient's largest step: a quarter of the record's step


def lin_timing(f_hz=LIN_F_HZ, settle=LIN_SETTLE_PERIODS, record=LIN_RECORD_PERIODS,
               samples=LIN_SAMPLES_PER_PERIOD, steps=LIN_STEPS_PER_SAMPLE):
    """(step_s, tstart_s, tstop_s, max_step_s) of the transient: the record runs from tstart
    to tstop = tstart + record periods - one step, so that its samples (tstart + k step,
    k = 0 .. record x samples - 1) span exactly a whole number of periods."""
    period_s = 1 / f_hz
    step_s = period_s / samples
    tstart_s = settle * period_s
    return step_s, tstart_s, tstart_s + record * period_s - step_s, step_s / steps


def bench_lin_sch(sizes, design):
    """The `lin` bench: THD of the divided current at mid-scale code; a sine input current with
    no DC bias, a transient whose record is a whole number of periods at a fixed step, written
    to DESIGN_lin.txt for benches/thd.py."""
    cell = sizes["cell"]["name"]
    bits = sizes["cell"]["bits"]
    vref_v = sizes["vref"]["v"]
    code = 2 ** (bits - 1)
    step_s, tstart_s, tstop_s, max_step_s = lin_timing()
    bias = f"{LIN_BIAS_UA:g}u" if LIN_BIAS_UA else "0"
    iin = f'"dc {bias} sin({bias} {LIN_AMP_UA:g}u {LIN_F_HZ / 1e3:g}k)"'
    bit_values = {k: (r"\{vdd\}" if code >> k & 1 else "0") for k in range(bits)}
    title = f"{design} lin bench: THD of the divided current of {cell} at code {code}"
    sub = (f"iin = {LIN_AMP_UA:g} uA sine ({2 * LIN_AMP_UA:g} uA pp) at {LIN_F_HZ / 1e3:g} kHz, "
           f"no DC bias; out and dump at vref = {vref_v} V through 0 V ammeters; "
           f"{LIN_RECORD_PERIODS} periods recorded after {LIN_SETTLE_PERIODS}")
    return _env().get_template("bench_lin.sch.j2").render(
        design=design, cell=cell, title=title, subtitle=sub, vref=vref_v, code=code,
        on_bits=[k for k in range(bits - 1, -1, -1) if code >> k & 1],
        f_khz=f"{LIN_F_HZ / 1e3:g}", amp_ua=f"{LIN_AMP_UA:g}", pp_ua=f"{2 * LIN_AMP_UA:g}",
        bias_ua=f"{LIN_BIAS_UA:g}", settle=LIN_SETTLE_PERIODS, record=LIN_RECORD_PERIODS,
        samples=LIN_SAMPLES_PER_PERIOD, nsamples=LIN_RECORD_PERIODS * LIN_SAMPLES_PER_PERIOD,
        step=f"{step_s:.6g}", tstart=f"{tstart_s:.6g}", tstop=f"{tstop_s:.6g}",
        max_step=f"{max_step_s:.6g}", step_ns=f"{step_s * 1e9:g}",
        tstart_us=f"{tstart_s * 1e6:g}", max_step_ns=f"{max_step_s * 1e9:g}",
        datafile=f"{design}_lin.txt", dut_labels=_dut_labels(sizes),
        sources=_bench_sources(sizes, iin, bit_values))


def benches(sizes, design):
    """The design's benches: {file name: xschem text}; each netlists to a signoff deck."""
    return {f"{design}_dc.sch": bench_dc_sch(sizes, design),
            f"{design}_lin.sch": bench_lin_sch(sizes, design)}


def netlist_cell(sizes, design, work):
    """Write the cell and its symbol into WORK/cells and netlist the cell with xschem as the
    Makefile does (the project's xschemrc, the top level as a subcircuit); returns the netlist's
    path. xschem missing, failing or writing no netlist raises RuntimeError."""
    import os
    import shutil
    import subprocess
    if shutil.which("xschem") is None:
        raise RuntimeError("xschem is not on PATH; the netlist can't be made")
    work = Path(work)
    cell = sizes["cell"]["name"]
    cells = work / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    (cells / f"{cell}.sch").write_text(cell_sch(sizes, design))
    (cells / f"{cell}.sym").write_text(cell_sym(sizes, design))
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = work / "netlist"
    out.mkdir(exist_ok=True)
    rcfile = Path(__file__).resolve().parents[2] / "xschem" / "xschemrc"
    env = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", WL_XSCHEM_CELLS=str(cells))
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
                          "set top_is_subckt 1; set undo_type memory", "-o", str(out),
                          str(cells / f"{cell}.sch")], cwd=work, env=env,
                         capture_output=True, text=True)
    path = out / f"{cell}.spice"
    if run.returncode != 0 or not path.is_file():
        raise RuntimeError(f"xschem wrote no netlist {path}: {run.stderr.strip()[:500]}")
    return path
