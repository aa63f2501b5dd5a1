"""xschem views of a divider cell and its dc and lin benches."""
from pathlib import Path

from weave_ladder.common.xschem import NMOS_PINS, PMOS_PINS, environment, netlist_tops, two_pin, um
from weave_ladder.divider import ladder

TEMPLATES = Path(__file__).parent / "templates"

COLUMN_DX = 400


def _place(device, x, y):
    pins = PMOS_PINS if device.model.endswith("pmos") else NMOS_PINS
    nets = {"D": device.drain, "G": device.gate, "S": device.source, "B": device.bulk}
    labels = [{"pin": p, "x": x + dx, "y": y + dy, "net": nets[p], "flip": 0 if p == "G" else 1}
              for p, (dx, dy) in pins.items()]
    return {"name": device.name, "model": device.model, "x": x, "y": y, "l": um(device.l_um),
            "w": um(device.w_um), "m": device.units, "labels": labels}


def _device_places(sizes):
    """One column a bit, MSB on the left: switches on the row of their node, series units
    between nodes, each bit's two inverters below its switches."""
    bits = sizes["cell"]["bits"]
    places = []
    for device in ladder.ladder_elements(sizes):
        column = bits - 1 - device.bit if device.bit >= 0 else None
        if device.role == "out":
            places.append(_place(device, column * COLUMN_DX, 0))
        elif device.role == "dump":
            places.append(_place(device, column * COLUMN_DX + 200, 0))
        elif device.role == "series":
            places.append(_place(device, (bits - 1 - int(device.name[2:])) * COLUMN_DX + 200,
                                 -220))
        else:
            places.append(_place(device, bits * COLUMN_DX, -220))
    for device in ladder.driver_devices(sizes):
        column = bits - 1 - device.bit
        x = column * COLUMN_DX + (0 if device.name.endswith("a") else 200)
        y = 300 if device.model.endswith("pmos") else 420
        places.append(_place(device, x, y))
    return places


def _pin_places(sizes):
    symbols = {"vdd": "iopin.sym", "vss": "iopin.sym", "in": "ipin.sym", "out": "opin.sym",
               "dump": "opin.sym"}
    bits = sizes["cell"]["bits"]
    names = ["vdd", "vss", "in", "out", "dump", f"b[{bits - 1}:0]"]
    return [{"sym": symbols.get(name, "ipin.sym"), "lab": name, "x": -300, "y": -300 + 40 * i,
             "flip": 0} for i, name in enumerate(names)]


def cell_sch(sizes, design):
    cell = sizes["cell"]["name"]
    bits = sizes["cell"]["bits"]
    title = f"{cell}: {bits}-bit MOS-only R-2R current divider with its bit drivers"
    if ladder.polarity(sizes) == "n":
        subtitle = (f"unit sg13_lv_nmos {um(sizes['unit']['w_um'])} / "
                    f"{um(sizes['unit']['l_um'])}; out = in x d / {2 ** bits}; out and dump at "
                    f"one voltage (vref)")
    else:
        subtitle = (f"unit sg13_lv_pmos {um(sizes['unit']['w_um'])} / "
                    f"{um(sizes['unit']['l_um'])}, on at vss; out = in x d / {2 ** bits}; its "
                    f"switches saturated (out and dump well below in)")
    return environment(TEMPLATES).get_template("cell.sch.j2").render(
        design=design, title=title, subtitle=subtitle, pins=_pin_places(sizes),
        devices=_device_places(sizes))


def cell_sym(sizes, design):
    bits = sizes["cell"]["bits"]
    box = {"x1": -120, "y1": -140, "x2": 120, "y2": 140}
    pins = []
    left = ["in"] + [f"b[{bits - 1}:0]"]
    right = ["out", "dump"]
    for name in ladder.pins(sizes)[:5] + [f"b[{bits - 1}:0]"]:
        pin = {"name": name}
        if name == "vdd":
            pin.update(x=0, y=-180, ex=0, ey=-140, tx=5, ty=-175, tflip=0, dir="inout")
        elif name == "vss":
            pin.update(x=0, y=180, ex=0, ey=140, tx=5, ty=155, tflip=0, dir="inout")
        elif name in left:
            y = -60 + 80 * left.index(name)
            pin.update(x=-160, y=y, ex=-120, ey=y, tx=-115, ty=y - 10, tflip=0, dir="in")
        else:
            y = -60 + 80 * right.index(name)
            pin.update(x=160, y=y, ex=120, ey=y, tx=115, ty=y - 10, tflip=1, dir="out")
        pins.append(pin)
    return environment(TEMPLATES).get_template("cell.sym.j2").render(
        design=design, cell=sizes["cell"]["name"], box=box, pins=pins)


# dc bench: an op at two input currents, so the ratio is incremental (DR-11)
DC_I0_UA = 0.0
DC_I1_UA = 10.0


def _bench_sources(sizes, iin_value="0", bit_values=None):
    """Supply, input, bit sources (bit_values[k], default 0), vref and the two ammeters.

    Iin is drawn turned by 180 degrees, so its second pin, where the current leaves, is on top
    at `in`."""
    bits = sizes["cell"]["bits"]
    vref_v = sizes["vref"]["v"]
    bit_values = bit_values or {}
    sources = [two_pin("vsource.sym", "Vdd", r"value=\{vdd\} savecurrent=false",
                       -800, -300, "vdd", "GND"),
               two_pin("isource.sym", "Iin", f"value={iin_value}", -600, -300, "in", "GND",
                       rot=2)]
    for i, k in enumerate(range(bits - 1, -1, -1)):
        sources.append(two_pin("vsource.sym", f"Vb{k}",
                               f"value={bit_values.get(k, '0')} savecurrent=false",
                               -800 + 120 * i, 200, f"b[{k}]", "GND"))
    sources += [two_pin("vsource.sym", "Vref", f"value={vref_v} savecurrent=false",
                        600, 0, "vref", "GND"),
                two_pin("ammeter.sym", "Vout", "savecurrent=false", 400, -200, "out", "vref"),
                two_pin("ammeter.sym", "Vdump", "savecurrent=false", 400, 100, "dump", "vref")]
    return sources


def _dut_labels(sizes):
    """Labels on the pins of cell_sym."""
    bits = sizes["cell"]["bits"]
    return [{"x": 0, "y": -180, "net": "vdd", "flip": 0},
            {"x": 0, "y": 180, "net": "GND", "flip": 0},
            {"x": -160, "y": -60, "net": "in", "flip": 0},
            {"x": -160, "y": 20, "net": f"b[{bits - 1}:0]", "flip": 0},
            {"x": 160, "y": -60, "net": "out", "flip": 1},
            {"x": 160, "y": 20, "net": "dump", "flip": 1}]


def bench_dc_sch(sizes, design):
    cell = sizes["cell"]["name"]
    bits = sizes["cell"]["bits"]
    vref_v = sizes["vref"]["v"]
    title = f"{design} dc bench: incremental ratio F(d) of {cell} at every code"
    subtitle = (f"op at iin = {DC_I0_UA:g} and {DC_I1_UA:g} uA; out and dump at vref = "
                f"{vref_v} V through 0 V ammeters; bits at v(vdd)")
    return environment(TEMPLATES).get_template("bench_dc.sch.j2").render(
        design=design, cell=cell, title=title, subtitle=subtitle, vref=vref_v,
        ncodes=2 ** bits, bit_numbers=list(range(bits - 1, -1, -1)),
        i0=f"{DC_I0_UA * 1e-6:g}", i1=f"{DC_I1_UA * 1e-6:g}",
        i0_label=f"{DC_I0_UA:g} uA", i1_label=f"{DC_I1_UA:g} uA",
        datafile=f"{design}_dc.txt", dut_labels=_dut_labels(sizes),
        sources=_bench_sources(sizes))


# lin bench (row lin_thd): 20 uA pp at 100 kHz into `in` at mid-scale. No DC bias, because the
# gain cell's ladder input swings around zero and every unit's drain and source swap there.
LIN_F_HZ = 100e3
LIN_AMP_UA = 10.0
LIN_BIAS_UA = 0.0
LIN_SETTLE_PERIODS = 2
LIN_RECORD_PERIODS = 4
LIN_SAMPLES_PER_PERIOD = 1000
LIN_STEPS_PER_SAMPLE = 4


def lin_timing(f_hz=LIN_F_HZ, settle=LIN_SETTLE_PERIODS, record=LIN_RECORD_PERIODS,
               samples=LIN_SAMPLES_PER_PERIOD, steps=LIN_STEPS_PER_SAMPLE):
    """(step_s, tstart_s, tstop_s, max_step_s) of the transient. The record stops one step
    short of tstart + record periods, so its samples span exactly whole periods."""
    period_s = 1 / f_hz
    step_s = period_s / samples
    tstart_s = settle * period_s
    return step_s, tstart_s, tstart_s + record * period_s - step_s, step_s / steps


def bench_lin_sch(sizes, design):
    cell = sizes["cell"]["name"]
    bits = sizes["cell"]["bits"]
    vref_v = sizes["vref"]["v"]
    code = 2 ** (bits - 1)
    step_s, tstart_s, tstop_s, max_step_s = lin_timing()
    bias = f"{LIN_BIAS_UA:g}u" if LIN_BIAS_UA else "0"
    iin = f'"dc {bias} sin({bias} {LIN_AMP_UA:g}u {LIN_F_HZ / 1e3:g}k)"'
    bit_values = {k: (r"\{vdd\}" if code >> k & 1 else "0") for k in range(bits)}
    title = f"{design} lin bench: THD of the divided current of {cell} at code {code}"
    subtitle = (f"iin = {LIN_AMP_UA:g} uA sine ({2 * LIN_AMP_UA:g} uA pp) at "
                f"{LIN_F_HZ / 1e3:g} kHz, no DC bias; out and dump at vref = {vref_v} V through "
                f"0 V ammeters; {LIN_RECORD_PERIODS} periods recorded after {LIN_SETTLE_PERIODS}")
    return environment(TEMPLATES).get_template("bench_lin.sch.j2").render(
        design=design, cell=cell, title=title, subtitle=subtitle, vref=vref_v, code=code,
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
    """{file name: xschem text} of the benches."""
    return {f"{design}_dc.sch": bench_dc_sch(sizes, design),
            f"{design}_lin.sch": bench_lin_sch(sizes, design)}


def netlist_cell(sizes, design, work):
    """The cell netlisted as a subcircuit into WORK; returns the netlist's path."""
    cell = sizes["cell"]["name"]
    views = {f"{cell}.sch": cell_sch(sizes, design), f"{cell}.sym": cell_sym(sizes, design)}
    return netlist_tops(views, [("cell", cell, 1)], work, cell)["cell"]
