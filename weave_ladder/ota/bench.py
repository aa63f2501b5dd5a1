"""The transconductor's dc and loop benches at the specification's corners."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import jinja2
import numpy as np

from weave_ladder.common import files, kit, loopgain, project, spice
from weave_ladder.common.args import Parser, UsageError, positive_int
from weave_ladder.common.corners import CORNERS, SPECIFIED, cap_section
from weave_ladder.common.sizes import SizesError
from weave_ladder.ota import schematic

BENCHES = ("dc", "loop")
VDD_V = 1.2
OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-9"
# The loop bench's op a code is most of its time, and its ac figures move by less than 1e-4
# between these tolerances and OPTIONS.
LOOP_OPTIONS = "reltol=1e-4 abstol=1e-15 vntol=1e-7"
SIZES = "designs/gaincell/sizes.toml"
NETLISTS = {"dac": "build/netlist/wl_dac6.spice", "ota": "build/netlist/wl_ota.spice",
            "trim": "build/netlist/wl_trim.spice", "dc": "build/netlist/ota_dc.spice"}
DEFAULT_WORK = "build/ota"
DAC = "wl_dac6"
BITS = 6

CODES = range(13, 51)
BW_CODE = 50
F_START_HZ, F_STOP_HZ, POINTS_PER_DECADE = 1.0, 1e9, 20
F_GAIN_HZ = 1e4
F_T_HZ = (1e4, 1e5)
F_PSR_HZ = {"10k": 1e4, "1m": 1e6}
RATIO_UA = (1.0, 10.0)
NODES_FILE = "op_nodes.txt"
NODESET_FILE = "nodeset.inc"
LG_FILE = "lg_d{}.txt"
CL_FILE = "cl_d{}.txt"
CL_COLUMNS = ("frequency", "cl_re", "cl_im")
CL_END = "* end of closed loop data: {} points"
PS_FILE = "ps_d{}.txt"
PS_COLUMNS = ("frequency", "ps_re", "ps_im")
PS_END = "* end of supply data: {} points"
SWEEP_END = "* end of ota_dc sweep: {} points"
SWEEP_COLUMNS = ("i-sweep", "vx_v", "ifb_a", "iout_a")
NAME_RE = re.compile(r"[a-z][a-z0-9_]*")
SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


HELP = """\
Runs the benches of wl_ota at one corner, or both at every corner (all), and prints their figures.

dc: the xschem bench ota_dc, wl_ota alone with fb into 4.7 kohm (CD2's input resistance) to vref,
out held at vref and a servo on vx that holds the fb current at a target.
  idd_ua                      supply current with no signal, ibias included
  iq_<device>_ua              quiescent current of each output device
  gm_ms, gm_out_ms            d i_fb / d vx and d i_out / d vx at zero target (negative)
  offset_mv                   vx - vref at zero target
  copy_ratio_err_pct          worst |i_out / i_fb - 1| over targets of 1 to 10 uA either sign
  range_pos_ua, range_neg_ua  targets where vx leaves +-20 mV of its zero-target value

loop: the loop with two wl_dac6 and wl_ota, every d1 = 13..50 in one ngspice run, the loop gain
by Middlebrook's double injection at vx, Iout / Iin, and the supply rejection at d1 = 50.
  tdc_dN, t10k_dN, t10k_phase_deg_dN, t100k_dN, fc_mhz_dN, pm_deg_dN, gain_db_dN per code
  t10k_min, pm_min_deg, fc_min_mhz, fc_max_mhz, gain_err_db, peaking_db, bw_mhz_d50,
  psr_na_per_mv_10k, psr_na_per_mv_1m over the codes

A failed run or a missing or garbled data file stops the bench with one line and exit 2.
"""


class BenchError(RuntimeError):
    """A bench that can't run or whose data can't give a figure."""


# -- inputs ------------------------------------------------------------------------------------

def corner_lines(corner, kit_name=kit.KIT):
    """The model lines of a corner: the kit's lv MOS section, its MIM cap section, .temp.
    An unknown corner, another kit, a missing library or section raises."""
    if corner not in SPECIFIED:
        raise BenchError(f"no corner '{corner}': one of {', '.join(SPECIFIED)}")
    process, temp_c, cap = CORNERS[corner]
    cap = cap_section(cap)
    try:
        return [spice.corner_lib_line(process, kit_name), spice.cap_lib_line(cap, kit_name),
                f".temp {temp_c}"]
    except (spice.SpiceError, kit.KitError) as err:
        raise BenchError(str(err)) from None


def netlist(path, cell=None):
    """(absolute path, text) of a netlist; a missing file, or one without `.subckt CELL`
    where a cell is named, raises (make it with `make netlists`)."""
    path = Path(path)
    if not path.is_absolute():
        path = project.project_root() / path
    if not path.is_file():
        raise BenchError(f"no netlist {path} (make it with `make netlists`)")
    text = path.read_text(errors="replace")
    if cell is not None:
        subckt_pins(text, cell, path)
    return path.resolve(), text


def subckt_pins(text, cell, source="netlist"):
    """The pin names of `.subckt CELL` in a netlist text, in order."""
    for m in SUBCKT_RE.finditer(text):
        if m.group(1).lower() == cell.lower():
            return [w for w in m.group(2).split() if "=" not in w]
    raise BenchError(f"{source} holds no `.subckt {cell}`")


def instance(name, cell, pins, nets):
    """An X line of `cell` with its pins (subckt order) on nets[pin]; a pin without a net
    raises."""
    missing = [p for p in pins if p not in nets]
    if missing:
        raise BenchError(f"{cell} pin(s) {', '.join(missing)} have no net in the bench")
    return f"{name} {' '.join(nets[p] for p in pins)} {cell}"


def load_sizes(path=SIZES):
    try:
        return schematic.load(project.project_root() / path if not Path(path).is_absolute()
                        else path)
    except (SizesError, kit.KitError) as err:
        raise BenchError(str(err)) from None


# -- the dc bench ------------------------------------------------------------------------------

def dc_deck(corner, netlist_text):
    """The ota_dc netlist behind a title, the corner's models, the supply and the options."""
    title = (f"* ota_dc at {corner}: {schematic.CELL} alone, fb into Rfb to vref, out at vref, a "
             f"servo on vx (build/netlist/ota_dc.spice, from `weave-ladder schematic gaincell`)")
    return "\n".join([title, *corner_lines(corner), f".param vdd = {VDD_V:g}",
                      f".option {OPTIONS}", netlist_text, ""])


def parse_values(lines, names, source="data"):
    """{name: value} of 'name = value' lines (weave_ladder.divider.points.parse_data, raising
    BenchError)."""
    from weave_ladder.divider import points
    return points.parse_data(lines, names, source, error=BenchError)

def _rows(lines, ncols, source, start=1):
    """Rows of numbers, each of ncols finite fields."""
    rows = []
    for n, line in lines:
        fields = line.split()
        if len(fields) != ncols:
            raise BenchError(f"{source}:{n}: {len(fields)} fields, {ncols} expected: "
                             f"{line.strip()!r}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise BenchError(f"{source}:{n}: not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise BenchError(f"{source}:{n}: value not finite: {line.strip()!r}")
        rows.append(row)
    return rows


def _numbered(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not a text file") from None
    return [(n, line) for n, line in enumerate(text.splitlines(), 1) if line.strip()]


def parse_sweep(path, points=None):
    """(target_a, vx_v, ifb_a, iout_a) arrays of the ±15 uA sweep file: header, rows, end line
    with the count (and `points` rows where given)."""
    lines = _numbered(path)
    if len(lines) < 3:
        raise BenchError(f"{path}: no sweep in the file")
    if lines[0][1].split() != list(SWEEP_COLUMNS):
        raise BenchError(f"{path}:{lines[0][0]}: header {lines[0][1].split()} is not "
                         f"{list(SWEEP_COLUMNS)}")
    rows = _rows(lines[1:-1], len(SWEEP_COLUMNS), str(path))
    if lines[-1][1].strip() != SWEEP_END.format(len(rows)):
        raise BenchError(f"{path}:{lines[-1][0]}: last line {lines[-1][1].strip()!r} is not "
                         f"{SWEEP_END.format(len(rows))!r}: the file is cut short or edited")
    if points is not None and len(rows) != points:
        raise BenchError(f"{path}: {len(rows)} sweep points, {points} expected")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the targets do not rise")
    return tuple(data[:, k] for k in range(4))


def parse_range(path):
    """{+1: rows, -1: rows} of the range file, rows (target, vx, i_fb, i_out) from zero
    outward; the side lines, the end line of each side and its sweep count must be there."""
    lines = _numbered(path)
    out, side, rows = {}, None, []
    for n, line in lines:
        s = line.strip()
        m = re.fullmatch(r"\* side (-?1)", s)
        e = re.fullmatch(r"\* end of side (-?1): (\d+) sweeps", s)
        if m:
            if side is not None:
                raise BenchError(f"{path}:{n}: side {m.group(1)} starts before side {side} ends")
            side, rows = int(m.group(1)), []
        elif e:
            if side is None or int(e.group(1)) != side or not rows:
                raise BenchError(f"{path}:{n}: {s!r} ends no side that has rows")
            out[side] = np.array(rows)
            side = None
        elif s.startswith("*"):
            continue
        elif side is None:
            raise BenchError(f"{path}:{n}: a row outside a side: {s!r}")
        else:
            rows += _rows([(n, line)], 4, str(path))
    if side is not None or sorted(out) != [-1, 1]:
        raise BenchError(f"{path}: needs both sides, each closed by its end line")
    for sgn, data in out.items():
        mags = sgn * data[:, 0]
        if np.any(np.diff(mags) < 0) or mags[0] != 0:
            raise BenchError(f"{path}: side {sgn} does not run from zero outward")
    return out


def range_edge_ua(rows, vx0_v, edge_v=schematic.DC_RANGE_MV / 1e3):
    """The target (uA) where |vx - vx0| first passes edge_v, interpolated between the two
    points either side; a side whose vx never passes it raises."""
    dev = np.abs(rows[:, 1] - vx0_v)
    out = np.flatnonzero(dev > edge_v)
    if out.size == 0:
        raise BenchError(f"vx stays within {edge_v * 1e3:g} mV up to "
                         f"{rows[-1, 0] * 1e6:g} uA: no range edge in the search")
    k = int(out[0])
    if k == 0:
        raise BenchError("vx is outside the range at zero target")
    x0, x1, y0, y1 = rows[k - 1, 0], rows[k, 0], dev[k - 1], dev[k]
    return 1e6 * (x0 + (edge_v - y0) * (x1 - x0) / (y1 - y0))


def dc_figures(values, sweep, ranges, iq_names):
    """The dc bench's figures from its three data files' contents."""
    target, vx, ifb, iout = sweep
    fig = {"idd_ua": 1e6 * values["idd_a"]}
    for name in iq_names:
        fig[f"{name}_ua"] = 1e6 * abs(values[f"{name}_a"])
    fig["gm_ms"] = 1e3 * values["gm_fb_s"]
    fig["gm_out_ms"] = 1e3 * values["gm_out_s"]
    fig["offset_mv"] = 1e3 * (values["vx_v"] - values["vref_v"])
    lo, hi = RATIO_UA
    sel = (np.abs(target) >= lo * 1e-6 * (1 - 1e-9)) & (np.abs(target) <= hi * 1e-6 * (1 + 1e-9))
    if np.count_nonzero(sel) < 2 or np.any(ifb[sel] == 0):
        raise BenchError(f"the sweep holds no targets of {lo:g} to {hi:g} uA with a current")
    fig["copy_ratio_err_pct"] = 100 * float(np.max(np.abs(iout[sel] / ifb[sel] - 1)))
    vx0 = values["vx_v"]
    fig["range_pos_ua"] = range_edge_ua(ranges[1], vx0)
    fig["range_neg_ua"] = range_edge_ua(ranges[-1], vx0)
    return fig


def run_dc(corner, work, netlist_path=NETLISTS["dc"], sizes=None, timing=None):
    """The dc bench at a corner in its own folder WORK/dc_<corner>; returns its figures (and
    appends its run's seconds to `timing`)."""
    sizes = sizes or load_sizes()
    _, text = netlist(netlist_path)
    if f".subckt {schematic.CELL}" not in text.lower():
        raise BenchError(f"{netlist_path} holds no `.subckt {schematic.CELL}`")
    folder = Path(work) / f"dc_{corner}"
    files = (schematic.DC_DATA, schematic.DC_SWEEP_DATA, schematic.DC_RANGE_DATA)
    _clean(folder, files)
    _run(dc_deck(corner, spice.without_own_models(text)), folder, "ota_dc", timing)
    return dc_from_folder(folder, [name for name, _ in schematic.quiescent_vectors(sizes)])


DC_NAMES = ("idd_a", "vx_v", "vref_v", "ifb0_a", "iout0_a", "gm_fb_s", "gm_out_s")


def dc_from_folder(folder, iq_names=None):
    """The dc bench's figures from the three data files in `folder`; iq_names the output
    devices' figures (iq_<device>) the data must hold, or, where None, the iq_ names the data
    file holds (at least one)."""
    folder = Path(folder)
    lines = _text_lines(folder / schematic.DC_DATA)
    if iq_names is None:
        iq_names = list(dict.fromkeys(
            m.group(1) for m in (re.match(r"\s*(iq_[a-z0-9_]+)_a\s*=", l) for l in lines) if m))
        if not iq_names:
            raise BenchError(f"{folder / schematic.DC_DATA}: no quiescent current (iq_<device>_a)")
    names = list(DC_NAMES) + [f"{n}_a" for n in iq_names]
    values = parse_values(lines, names, str(folder / schematic.DC_DATA))
    lo, hi, step = schematic.DC_SWEEP_UA
    sweep = parse_sweep(folder / schematic.DC_SWEEP_DATA, round((hi - lo) / step) + 1)
    return dc_figures(values, sweep, parse_range(folder / schematic.DC_RANGE_DATA), iq_names)


# -- the loop bench ----------------------------------------------------------------------------

def check_codes(codes):
    """The codes as a list: consecutive whole numbers d1 in 1..62 that hold BW_CODE; a gap,
    a repeat, a code out of range or an empty list raises."""
    codes = list(codes)
    if not codes:
        raise BenchError("no codes")
    for c in codes:
        if isinstance(c, bool) or not isinstance(c, int) or not 1 <= c <= 2 ** BITS - 2:
            raise BenchError(f"code {c!r} is not a whole number d1 in 1..{2 ** BITS - 2}")
    for a, b in zip(codes, codes[1:]):
        if b != a + 1:
            raise BenchError(f"the codes jump from {a} to {b}: one run covers consecutive "
                             f"codes")
    if BW_CODE not in codes:
        raise BenchError(f"the codes must hold d1 = {BW_CODE} (bandwidth, supply rejection)")
    return codes


def _copy_lines(copy, dac_pins, ota_pins, ibias_ua):
    """Element lines of one copy of the loop: CD1, CD2, the transconductor, iin, ibias and the
    ammeter that holds out at vref. Copy 'v' and 'i' are broken between the ladders' vx node
    (vxr_) and the transconductor's input (vxf_); copy 'c' is whole, on its own supply."""
    s = f"_{copy}"
    vdd = "vdd_c" if copy == "c" else "vdd"
    if copy in ("v", "i"):
        vx_ladders, vx_ota = f"vxr{s}", f"vxf{s}"
    else:
        vx_ladders = vx_ota = f"vx{s}"
    bits1 = {f"b[{k}]": f"b1_{k}" for k in range(BITS)}
    bits2 = {f"b[{k}]": f"b2_{k}" for k in range(BITS)}
    cd1 = {"vdd": vdd, "vss": "0", "in": f"iin{s}", "out": vx_ladders, "dump": "vref", **bits1}
    cd2 = {"vdd": vdd, "vss": "0", "in": f"fb{s}", "out": vx_ladders, "dump": "vref", **bits2}
    ota_nets = {"vdd": vdd, "vss": "0", "vref": "vref", "vx": vx_ota, "fb": f"fb{s}",
           "out": f"out{s}", "ibias": f"ibias{s}", "f1": f"f1{s}", "f2": f"f2{s}",
           "itrim": f"itrim{s}"}
    iin_ac = " AC 1" if copy == "c" else ""
    return [instance(f"xcd1{s}", DAC, dac_pins, cd1), instance(f"xcd2{s}", DAC, dac_pins, cd2),
            instance(f"xota{s}", schematic.CELL, ota_pins, ota_nets),
            f"Iin{s} 0 iin{s} DC 0{iin_ac}", f"Ibias{s} {vdd} ibias{s} {ibias_ua:g}u",
            f"Vout{s} out{s} vref 0"]


def trim_line(copy, trim_pins, sizes):
    """The X line of a copy's trim divider at its mid code: in from itrim, out into f1, dump
    into f2, each bit on the copy's supply or ground."""
    s = f"_{copy}"
    vdd = "vdd_c" if copy == "c" else "vdd"
    trim = sizes["trim"]
    mid = trim["mid_code"]
    nets = {"vdd": vdd, "vss": "0", "in": f"itrim{s}", "out": f"f1{s}", "dump": f"f2{s}"}
    nets.update({f"b[{k}]": vdd if mid >> k & 1 else "0"
                 for k in range(trim["cell"]["bits"])})
    return instance(f"xtrim{s}", schematic.TRIM_CELL, trim_pins, nets)


COPIES = {"v": "loop gain, the series voltage source at the break",
          "i": "loop gain, the current injection at the break",
          "c": "closed loop, 1 A ac into CD1's input; on its own supply vdd_c for the supply's ac"}


def op_code(codes):
    """The code of the first op, whose node voltages are the loop's nodesets: the middle one."""
    return codes[len(codes) // 2]


def loop_deck(corner, codes, dac_netlist, ota_netlist, sizes, op_only=False,
              trim_netlist=NETLISTS["trim"]):
    """The loop bench's deck (templates/ota_loop.sp.j2) for a corner and consecutive codes;
    op_only: the deck of the first op (every copy at op_code) that writes NODES_FILE. Each
    copy's transconductor has its offset trim wl_trim at the mid code, as in the gain cell."""
    codes = check_codes(codes)
    first = op_code(codes) if op_only else codes[0]
    bit1 = {k: f"{VDD_V:g}" if first >> k & 1 else "0" for k in range(BITS)}
    bit2 = {k: "0" if first >> k & 1 else f"{VDD_V:g}" for k in range(BITS)}
    dac_path, dac_text = netlist(dac_netlist, DAC)
    ota_path, ota_text = netlist(ota_netlist, schematic.CELL)
    dac_pins = subckt_pins(dac_text, DAC, dac_path)
    ota_pins = subckt_pins(ota_text, schematic.CELL, ota_path)
    trim_path, trim_text = netlist(trim_netlist, schematic.TRIM_CELL)
    trim_pins = subckt_pins(trim_text, schematic.TRIM_CELL, trim_path)
    copies = [{"name": c, "about": about,
               "lines": _copy_lines(c, dac_pins, ota_pins, sizes["ibias_ua"])
               + [trim_line(c, trim_pins, sizes)]}
              for c, about in COPIES.items()]
    elements = loopgain.element_lines("vxf_v", "vxr_v", "vxf_i", "vxr_i")
    write = loopgain.write_lines("vxf_v", "vxr_v", LG_FILE.format("{$&c}"))
    saves = "v(vxr_v) v(vxf_v) i(vlg_ir) i(vlg_if) i(vout_c)"
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(schematic.TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template("ota_loop.sp.j2").render(
        corner=corner, ota=schematic.CELL, dac=DAC, first=codes[0], last=codes[-1],
        f_start=f"{F_START_HZ:g}", f_stop=f"{F_STOP_HZ:g}", ppd=POINTS_PER_DECADE,
        vref=f"{sizes['vref_v']:g}", ibias_ua=f"{sizes['ibias_ua']:g}", vdd=f"{VDD_V:g}",
        corner_lines=corner_lines(corner), options=LOOP_OPTIONS, dac_netlist=dac_path,
        ota_netlist=ota_path, trim_netlist=trim_path, bits=list(range(BITS - 1, -1, -1)),
        copies=copies,
        lg_elements=elements, saves=saves,
        ac_line=loopgain.ac_line(F_START_HZ, F_STOP_HZ, POINTS_PER_DECADE), lg_write=write,
        cl_file=CL_FILE.format("{$&c}"), cl_end=CL_END.format("$&lg_n"), op_only=op_only,
        psr_code=BW_CODE, ps_file=PS_FILE.format(BW_CODE), ps_end=PS_END.format("$&ps_n"),
        op_code=op_code(codes), nodes_file=NODES_FILE, nodeset_file=NODESET_FILE,
        bit1=bit1, bit2=bit2)


def nodeset_lines(path):
    """.nodeset lines from the `.ic v(NODE) = VALUE` lines that wrnodev wrote; a missing
    file, a line of another form, a value that is not finite or no node at all raises."""
    out = []
    for n, line in _numbered(path):
        s = line.strip()
        if s.startswith("*"):
            continue
        m = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", s)
        if not m:
            raise BenchError(f"{path}:{n}: not a '.ic v(node) = value' line: {s!r}")
        try:
            value = float(m.group(2))
        except ValueError:
            raise BenchError(f"{path}:{n}: bad number in {s!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{n}: value is not finite: {s!r}")
        out.append(f".nodeset v({m.group(1)}) = {value:.12g}")
    if not out:
        raise BenchError(f"{path}: no node voltage in the file")
    return out


def parse_ac(path, columns, end):
    """(f_hz, complex vector) of a cl_ or ps_ file: header `columns` (frequency, re, im),
    rows, and the end line with the count."""
    lines = _numbered(path)
    if len(lines) < 3:
        raise BenchError(f"{path}: no data in the file")
    if lines[0][1].split() != list(columns):
        raise BenchError(f"{path}:{lines[0][0]}: header {lines[0][1].split()} is not "
                         f"{list(columns)}")
    rows = _rows(lines[1:-1], len(columns), str(path))
    if lines[-1][1].strip() != end.format(len(rows)):
        raise BenchError(f"{path}:{lines[-1][0]}: last line {lines[-1][1].strip()!r} is not "
                         f"{end.format(len(rows))!r}: the file is cut short or edited")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise BenchError(f"{path}: frequencies do not rise from above 0 Hz")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _same_grid(a, b):
    return len(a) == len(b) and np.allclose(a, b, rtol=1e-9, atol=0)


def read_loop(folder, codes):
    """({code: (f_hz, T, closed loop)}, (f_hz, supply)) from the run's folder: every code of
    `codes` (consecutive, check_codes) must have its loop gain and closed loop files and
    BW_CODE its supply file, all on one frequency grid; no other code may have a file."""
    codes = check_codes(codes)
    folder = Path(folder)
    have = set()
    for path in folder.glob("*_d*.txt"):
        m = re.fullmatch(r"(lg|cl|ps)_d(\d+)\.txt", path.name)
        if not m:
            raise BenchError(f"{path}: not a data file name of this bench")
        if m.group(1) == "ps" and int(m.group(2)) != BW_CODE:
            raise BenchError(f"{path}: supply data of d1 = {m.group(2)}, not {BW_CODE}")
        have.add(int(m.group(2)))
    extra = sorted(have - set(codes))
    if extra:
        raise BenchError(f"{folder}: data of code(s) {extra} that the run did not ask for")
    out, grid = {}, None
    for code in codes:
        try:
            f_hz, tv, ti = loopgain.parse(folder / LG_FILE.format(code))
            t = loopgain.return_ratio(tv, ti)
        except loopgain.LoopGainError as err:
            raise BenchError(f"code {code}: {err}") from None
        f2, cl = parse_ac(folder / CL_FILE.format(code), CL_COLUMNS, CL_END)
        if not _same_grid(f2, f_hz) or (grid is not None and not _same_grid(grid, f_hz)):
            raise BenchError(f"code {code}: the data files have other frequencies than "
                             f"code {codes[0]}'s loop gain")
        grid = f_hz
        out[code] = (f_hz, t, cl)
    f_ps, ps = parse_ac(folder / PS_FILE.format(BW_CODE), PS_COLUMNS, PS_END)
    if not _same_grid(f_ps, grid):
        raise BenchError(f"the supply data have other frequencies than the loop gain's")
    return out, (f_ps, ps)


def _interp_abs(f_hz, x, f):
    """|x| at f, in log f and log |x|."""
    if not f_hz[0] <= f <= f_hz[-1]:
        raise BenchError(f"{f:g} Hz is outside the sweep")
    return float(10 ** np.interp(math.log10(f), np.log10(f_hz), np.log10(np.abs(x))))


def bandwidth_hz(f_hz, h, f_ref=F_GAIN_HZ):
    """The first frequency above f_ref where |h| falls 3 dB below |h(f_ref)|, in log f and dB;
    none in the sweep raises."""
    ref_db = 20 * math.log10(_interp_abs(f_hz, h, f_ref))
    db = 20 * np.log10(np.abs(h))
    for k in range(len(f_hz) - 1):
        if f_hz[k + 1] <= f_ref:
            continue
        if db[k] - ref_db > -3 >= db[k + 1] - ref_db:
            x0, x1 = math.log10(f_hz[k]), math.log10(f_hz[k + 1])
            y0, y1 = db[k] - ref_db, db[k + 1] - ref_db
            return 10 ** (x0 + (-3 - y0) * (x1 - x0) / (y1 - y0))
    raise BenchError(f"|Iout / Iin| never falls 3 dB below its {f_ref:g} Hz value")


def peaking_db(f_hz, h, f_ref=F_GAIN_HZ):
    """The largest 20 log10 |h(f) / h(f_ref)| for f >= f_ref (0 where |h| only falls)."""
    ref = _interp_abs(f_hz, h, f_ref)
    sel = f_hz >= f_ref
    return max(0.0, float(20 * np.log10(np.max(np.abs(h[sel])) / ref)))


def loop_figures(data, supply):
    """The loop bench's figures from read_loop's data."""
    fig, t10k, pms, fcs, gain_err, peaks = {}, {}, {}, {}, {}, {}
    for code, (f_hz, t, cl) in data.items():
        d2 = 2 ** BITS - 1 - code
        try:
            t_10k = loopgain.at_hz(f_hz, t, F_T_HZ[0])
            t_100k = loopgain.at_hz(f_hz, t, F_T_HZ[1])
            fc = loopgain.crossover_hz(f_hz, t)
            pm = loopgain.phase_margin_deg(f_hz, t)
        except loopgain.LoopGainError as err:
            raise BenchError(f"code {code}: {err}") from None
        gain_db = 20 * math.log10(_interp_abs(f_hz, cl, F_GAIN_HZ))
        fig[f"tdc_d{code}"] = abs(t[0])
        fig[f"t10k_d{code}"] = abs(t_10k)
        fig[f"t10k_phase_deg_d{code}"] = math.degrees(math.atan2(t_10k.imag, t_10k.real))
        fig[f"t100k_d{code}"] = abs(t_100k)
        fig[f"fc_mhz_d{code}"] = fc / 1e6
        fig[f"pm_deg_d{code}"] = pm
        fig[f"gain_db_d{code}"] = gain_db
        t10k[code], pms[code], fcs[code] = abs(t_10k), pm, fc / 1e6
        gain_err[code] = abs(gain_db - 20 * math.log10(code / d2))
        peaks[code] = peaking_db(f_hz, cl)
    fig["t10k_min"] = min(t10k.values())
    fig["pm_min_deg"] = min(pms.values())
    fig["fc_min_mhz"] = min(fcs.values())
    fig["fc_max_mhz"] = max(fcs.values())
    fig["gain_err_db"] = max(gain_err.values())
    fig["peaking_db"] = max(peaks.values())
    f_hz, _, cl = data[BW_CODE]
    fig[f"bw_mhz_d{BW_CODE}"] = bandwidth_hz(f_hz, cl) / 1e6
    f_hz, ps = supply
    for tag, f in F_PSR_HZ.items():
        # A/V to nA/mV: x 1e9 / 1e3
        fig[f"psr_na_per_mv_{tag}"] = _interp_abs(f_hz, ps, f) * 1e6
    return fig


def run_loop(corner, work, codes=CODES, dac_netlist=NETLISTS["dac"],
             ota_netlist=NETLISTS["ota"], sizes=None, timing=None,
             trim_netlist=NETLISTS["trim"]):
    """The loop bench at a corner in its own folder WORK/loop_<corner>: the first op (a run of
    its own, for the nodesets), then every code in one run; returns its figures (and appends
    each run's seconds to `timing`)."""
    sizes = sizes or load_sizes()
    codes = check_codes(codes)
    folder = Path(work) / f"loop_{corner}"
    op_deck = loop_deck(corner, codes, dac_netlist, ota_netlist, sizes, op_only=True,
                        trim_netlist=trim_netlist)
    deck = loop_deck(corner, codes, dac_netlist, ota_netlist, sizes, trim_netlist=trim_netlist)
    _clean(folder, [p.name for p in folder.glob("*_d*.txt")] + [NODES_FILE, NODESET_FILE])
    _run(op_deck, folder, "ota_loop_op", timing)
    lines = nodeset_lines(folder / NODES_FILE)
    (folder / NODESET_FILE).write_text(
        f"* .nodeset of every node from the op at d1 = {op_code(codes)} ({NODES_FILE}); "
        f"written by weave_ladder/ota/bench.py\n" + "\n".join(lines) + "\n")
    _run(deck, folder, "ota_loop", timing)
    return loop_figures(*read_loop(folder, codes))


# -- running -----------------------------------------------------------------------------------

def _clean(folder, names):
    folder = Path(folder)
    for name in names:
        path = folder / name
        if path.exists():
            path.unlink()


def _run(deck, folder, name, timing=None):
    """spice.run of a deck; its seconds are appended to `timing` as (name, seconds)."""
    start = time.monotonic()
    try:
        spice.run(deck, folder, name=name)
    except (spice.SpiceError, kit.KitError) as err:
        raise BenchError(f"{name} in {folder}: {err}") from None
    if timing is not None:
        timing.append((name, time.monotonic() - start))


def _text_lines(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    return path.read_text().splitlines()


def views(sizes_path, work):
    """The transconductor's netlists made from a sizes file other than the design's: cell,
    symbol and ota_dc bench written and netlisted with xschem in WORK/views (as the Makefile
    does for designs/gaincell/sizes.toml); returns {'ota': path, 'dc': path}."""
    sizes = load_sizes(sizes_path)
    try:
        made = schematic.netlist_views(sizes, Path(work) / "views")
    except RuntimeError as err:
        raise BenchError(str(err)) from None
    return {"ota": made["cell"], "trim": made["trim"], "dc": made["dc"]}


def inputs(sizes_path=None, work=DEFAULT_WORK):
    """(sizes, netlists) of the runs: the design's sizes and the netlists `make` built, or,
    with sizes_path, that file's sizes and netlists made from it (views)."""
    if sizes_path is None:
        return load_sizes(), dict(NETLISTS)
    return load_sizes(sizes_path), {**NETLISTS, **views(sizes_path, work)}


def run_bench(bench, corner, work=DEFAULT_WORK, sizes=None, netlists=None):
    """(figures, [(ngspice run, seconds)]) of one bench at one corner (sizes and netlists
    from inputs())."""
    if bench not in BENCHES:
        raise BenchError(f"no bench '{bench}': one of {', '.join(BENCHES)}")
    if corner not in SPECIFIED:
        raise BenchError(f"no corner '{corner}': one of {', '.join(SPECIFIED)}")
    if sizes is None or netlists is None:
        sizes, netlists = inputs(None, work)
    timing = []
    if bench == "dc":
        fig = run_dc(corner, work, netlists["dc"], sizes, timing)
    else:
        fig = run_loop(corner, work, CODES, netlists["dac"], netlists["ota"], sizes, timing,
                       netlists["trim"])
    return fig, timing


def _job(args):
    bench, corner, work, sizes, netlists = args
    try:
        return bench, corner, run_bench(bench, corner, work, sizes, netlists), None
    except BenchError as err:
        return bench, corner, None, str(err)


def run_all(work=DEFAULT_WORK, workers=None, sizes=None, netlists=None, benches=BENCHES,
            corners=SPECIFIED):
    """[(bench, corner, (figures, timing) or None, error or None)] of every bench at every
    corner, each run on a worker of its own (one folder, one ngspice thread each)."""
    if sizes is None or netlists is None:
        sizes, netlists = inputs(None, work)
    jobs = [(b, c, work, sizes, netlists) for b in benches for c in corners]
    workers = workers or min(len(jobs), os.cpu_count() or 1)
    return files.run_jobs(_job, jobs, workers)


def timing_line(bench, corner, timing):
    runs = ", ".join(f"{name} {s:.1f} s" for name, s in timing)
    return f"* ota_{bench} at {corner}: ngspice runs {runs} (one thread each)"


def format_figures(fig, suffix=""):
    return [f"{name}{suffix} = {value:.6g}" for name, value in fig.items()]


def main(argv=None):
    parser = Parser(prog="weave-ladder ota-bench", description=HELP,
                    formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=BENCHES + ("all",))
    parser.add_argument("--corner", default="tt", choices=SPECIFIED)
    parser.add_argument("--workers", type=positive_int, default=None, help="all: parallel runs")
    parser.add_argument("--work", default=DEFAULT_WORK, help="the runs' folders")
    parser.add_argument("--sizes", default=None,
                        help=f"a sizes file other than {SIZES}: its netlists are made in "
                        f"WORK/views (default: the design's, as `make netlists` built them)")
    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    try:
        sizes, netlists = inputs(args.sizes, args.work)
    except BenchError as err:
        print(f"ota-bench: {err}", file=sys.stderr)
        return 2
    if args.bench != "all":
        try:
            fig, seconds = run_bench(args.bench, args.corner, args.work, sizes, netlists)
        except BenchError as err:
            print(f"ota-bench: {err}", file=sys.stderr)
            return 2
        print(timing_line(args.bench, args.corner, seconds))
        print("\n".join(format_figures(fig)))
        return 0
    results = run_all(args.work, args.workers, sizes, netlists)
    failed = [(b, c, e) for b, c, r, e in results if e]
    for bench, corner, result, _ in results:
        if result is None:
            continue
        fig, seconds = result
        print(timing_line(bench, corner, seconds))
        print("\n".join(format_figures(fig, f"_{corner}")))
    for bench, corner, err in failed:
        print(f"ota-bench: ota_{bench} at {corner}: {err}", file=sys.stderr)
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
