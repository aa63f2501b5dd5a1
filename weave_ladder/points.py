"""Point checks of dac6: the sizing engine's predictions that no Monte Carlo checks, each
compared at one point with ngspice on the cell's schematic netlist (wl_dac6).

Each bench is a small deck: the kit's cornerMOSlv.lib section mos_tt, mos_ss or mos_ff (nominal
models, no mismatch) at the corner's temperature (tt 27 C, ss_cold and ff_cold -40 C, ss_hot
and ff_hot 125 C), one wl_dac6 from build/netlist/wl_dac6.spice, its bits driven by voltage
sources (0 or vdd), out and dump held at vref by 0 V sources. Out's current is i(vout):
positive where it leaves the ladder by the out pin (the engine's sign). The predictions come
from the engine itself (weave_ladder.engine) with the specification (specs/dac6.toml) and the
design's current sizes (designs/dac6/sizes.toml: unit W and L, vref).

    r_in      tt, code 32: ops at +1 uA and -1 uA into in; R_in = (V(in)+ - V(in)-) / 2 uA,
              the mean of (V(in) - vref) / I at both, against r_in_kohm of predict_codes.
    offset    code 63, in open (its source at 0 A), tt and ff_hot: i(vout) in nA against
              offset_na_<corner> of predict_codes.
    noise     tt, codes 13, 32, 50, in open: .noise of the current through vout (a CCVS of
              1 ohm gives it as a voltage), onoise_total over the band of the specification,
              nA rms, against noise_na_rms of predict_codes.
    lag       the corner and code the engine names as its worst (phase_lag_deg, which its
              summary writes as lag_at, 'CORNER, code N'): .ac at the
              specification's frequency, F = i(vout) / i(in), lag = -phase(F) in degrees,
              against the engine's lag at that corner and code (ladder.fraction with the
              unit's g_u and c_u at that corner).
    window    every corner, codes 13 and 50, +I_max and -I_max into in: V(in) against the
              window of the specification (design review DR-15) and against the engine's own
              node voltage: the ladder as one device of width 2 x switch_units x W_u and
              length L_u whose current at the node voltage (the tables, lookup.at_vgs) is I_max,
              solved for V_DS with brentq (engine.input_node_v).

`python3 -m weave_ladder.points` runs every bench (one after the other, one ngspice thread, a
folder each under --work) and prints 'name = predicted / simulated / ratio' lines (the window:
'name = predicted / simulated / difference' in V, and each node's margin to the window), the
binding window corner, then 'PASS points: N comparisons' or 'FAIL points: M of N comparisons'
(exit 0 or 1). A missing netlist, sizes or specification file, a failed ngspice run or a data
line that can't be read stops it with one line (exit 2): never a number.
"""
import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple


from weave_ladder import engine, kit, ladder, lookup, mismatch, montecarlo, project, spice
from weave_ladder.sizes import SizesError, load_sizes

CELL = "wl_dac6"
BITS = 6
PROCESS = {"tt": "tt", "ss_cold": "ss", "ss_hot": "ss", "ff_cold": "ff", "ff_hot": "ff"}
OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-9 noopiter"
DATA_FILE = "points.txt"
DEFAULT_SPEC = "specs/dac6.toml"
DEFAULT_SIZES = "designs/dac6/sizes.toml"
DEFAULT_NETLIST = "build/netlist/wl_dac6.spice"
DEFAULT_WORK = "build/points/run"

R_IN_CODE = 32
R_IN_I_A = 1e-6
OFFSET_CODE = 63
OFFSET_CORNERS = ("tt", "ff_hot")
NOISE_CODES = (13, 32, 50)
NOISE_POINTS_PER_DECADE = 20
WINDOW_CODES = (13, 50)

# The tolerances, from what the benches measure (W_u 1.625 um, L_u 4.650 um, vref 0.370 V,
# the engine's sizes of 2026-12-23: predicted / simulated R_in 0.958, noise 1.011 at codes 13,
# 32, 50, offset 0.918 at tt and 0.930 at ff_hot, lag 0.838 (3.37 against 4.03 deg); node
# voltages within 3 .. 26 mV). Each catches a factor of 2, a swapped sign or the other edge.
# The lag's is wider: the engine's c_u is the gate capacitance only, without the units'
# source and drain junctions to vss, and it predicts about 16 % low.
TOL = {"r_in": 0.15,      # |predicted / simulated - 1|
       "offset": 0.15,
       "noise": 0.15,
       "lag": 0.25}       # and |predicted - simulated| <= TOL_LAG_DEG: both must hold
TOL_LAG_DEG = 1.0
TOL_WINDOW_V = 0.030      # |predicted - simulated| node voltage

LAG_AT_RE = re.compile(r"^\s*([a-z_]+)\s*,\s*(?:([0-9.]+)\s*V\s*,\s*)?code\s+(\d+)\s*$")
NAME_RE = re.compile(r"[a-z][a-z0-9_]*")


class PointError(RuntimeError):
    """A bench that can't run or be read, or a comparison outside its tolerance."""


class Figure(NamedTuple):
    name: str
    kind: str       # a key of TOL
    unit: str
    predicted: float
    simulated: float


# -- inputs ------------------------------------------------------------------------------------

def netlist_path(path):
    """The cell's subcircuit netlist as an absolute path; a missing file, or one without
    `.subckt wl_dac6`, fails (the Monte Carlo's own check, montecarlo.netlist_text)."""
    try:
        montecarlo.netlist_text(path)
    except montecarlo.McError as err:
        raise PointError(str(err)) from None
    return Path(path).resolve()


def design_of(sizes_path):
    """{'w_um', 'l_um', 'vref_v'} of the sizes file; a cell other than wl_dac6 of 6 bits, or
    element counts other than the engine's, fail (the engine's predictions are of its ladder)."""
    try:
        sizes = load_sizes(sizes_path)
    except (SizesError, kit.KitError) as err:
        raise PointError(str(err)) from None
    if sizes["cell"]["name"] != CELL or sizes["cell"]["bits"] != BITS:
        raise PointError(f"{sizes_path}: the benches are for {CELL} of {BITS} bits, not "
                         f"{sizes['cell']['name']} of {sizes['cell']['bits']}")
    units = {"switch": sizes["ladder"]["switch_units"], "series": sizes["ladder"]["series_units"],
             "term": sizes["ladder"]["term_units"]}
    if units != engine.UNITS:
        raise PointError(f"{sizes_path}: element units {units} are not the engine's "
                         f"{engine.UNITS}")
    return {"w_um": float(sizes["unit"]["w_um"]), "l_um": float(sizes["unit"]["l_um"]),
            "vref_v": float(sizes["vref"]["v"])}


def load(spec_path=DEFAULT_SPEC, sizes_path=DEFAULT_SIZES, netlist=DEFAULT_NETLIST):
    """Everything the benches and predictions need: {'spec', 'design', 'netlist', 'codes',
    'lag'} (codes: predict_codes' frame; lag: the engine's worst lag and where, as its
    summary writes them: lag_deg, lag_at)."""
    try:
        spec = engine.load_spec(spec_path)
    except (engine.SpecError, kit.KitError) as err:
        raise PointError(str(err)) from None
    if spec["bits"] != BITS:
        raise PointError(f"{spec_path}: the benches are for {BITS} bits, not {spec['bits']}")
    design = design_of(sizes_path)
    path = netlist_path(netlist)
    try:
        record = mismatch.read_record(project.char_dir() / "mismatch.json")
        codes = engine.predict_codes(spec, record, design)
        lag_deg, lag_at = engine.phase_lag_deg(spec, design["l_um"], design["vref_v"])
    except (mismatch.MismatchError, project.ProjectError, lookup.OutsideTable,
            kit.KitError) as err:
        raise PointError(f"the engine's predictions: {err}") from None
    return {"spec": spec, "design": design, "netlist": path, "codes": codes,
            "lag": {"lag_deg": lag_deg, "lag_at": lag_at}}


# -- decks -------------------------------------------------------------------------------------

def bits_of(code):
    """[b5, ..., b0] of a code 0..63 (montecarlo.bits_of)."""
    try:
        return montecarlo.bits_of(code)
    except montecarlo.McError as err:
        raise PointError(str(err)) from None


def bit_lines(code, vdd_v):
    return [f"Vb{k} b{k} 0 {vdd_v * b:g}" for k, b in zip(range(BITS - 1, -1, -1), bits_of(code))]


def alter_bits(code, vdd_v):
    return [f"alter vb{k} dc = {vdd_v * b:g}"
            for k, b in zip(range(BITS - 1, -1, -1), bits_of(code))]


def deck(title, corner, netlist, vref_v, vdd_v, code, sources, control):
    """A bench of one wl_dac6 at a corner: `title` (what it measures) first, the nominal
    models, the cell at `code` with out and dump held at vref, then `sources` (the input's)
    and the `control` lines, whose 'print NAME >> DATA_FILE' lines are its figures."""
    if corner not in PROCESS:
        raise PointError(f"no corner '{corner}': {', '.join(PROCESS)}")
    try:
        lib = spice.corner_lib_line(PROCESS[corner])
    except (spice.SpiceError, kit.KitError) as err:
        raise PointError(str(err)) from None
    bits = " ".join(f"b{k}" for k in range(BITS - 1, -1, -1))
    lines = [f"* {title}",
             f"* corner {corner}: section mos_{PROCESS[corner]}, no mismatch, "
             f"{engine.TEMP_C[corner]} C; out and dump held at vref {vref_v:g} V",
             lib, f".include {netlist}", f".temp {engine.TEMP_C[corner]}",
             "* noopiter: each op starts with gmin stepping (the drivers' nodes)",
             f".option {OPTIONS}", f"Vdd vdd 0 {vdd_v:g}",
             f"xdut vdd 0 in out dump {bits} {CELL}",
             f"Vref vref 0 {vref_v:g}", "Vout out vref 0", "Vdump dump vref 0"]
    lines += bit_lines(code, vdd_v) + list(sources)
    lines += [".control", "set num_threads = 1", "set numdgt = 12",
              f"echo * {title} > {DATA_FILE}"] + list(control) + [".endc", ".end", ""]
    return "\n".join(lines)


def parse_data(lines, names, source="data", error=None):
    """{name: value} of a bench's 'name = value' lines ('*' lines are comments); a line of
    another form, a value that is not finite, a name not asked for or given twice, or a name
    missing fails (raising `error`, PointError where not given: the transconductor's benches
    read their data with this too)."""
    error = error or PointError
    out = {}
    for n, line in enumerate(lines, 1):
        where = f"{source}:{n}"
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        parts = line.split("=")
        if len(parts) != 2 or not NAME_RE.fullmatch(parts[0].strip()):
            raise error(f"{where}: not a 'name = value' line: {line.strip()!r}")
        name = parts[0].strip()
        try:
            value = float(parts[1])
        except ValueError:
            raise error(f"{where}: bad number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise error(f"{where}: value is not finite: {line.strip()!r}")
        if name not in names or name in out:
            raise error(f"{where}: {name} is not asked for, or given twice")
        out[name] = value
    missing = [n for n in names if n not in out]
    if missing:
        raise error(f"{source}: missing {', '.join(missing)}")
    return out


def simulate(text, folder, names):
    """Run a bench in `folder` (spice.run: one thread, the kit's .spiceinit) and read its
    figures; a failed run or a data file that is missing or garbled fails with a message."""
    folder = Path(folder)
    data = folder / DATA_FILE
    if data.exists():
        data.unlink()
    try:
        spice.run(text, folder, name="bench")
    except (spice.SpiceError, kit.KitError) as err:
        raise PointError(f"bench in {folder}: {err}") from None
    if not data.is_file():
        raise PointError(f"the bench in {folder} wrote no {DATA_FILE}")
    return parse_data(data.read_text().splitlines(), names, str(data))


def _print(name, expr):
    return [f"let {name} = {expr}", f"print {name} >> {DATA_FILE}"]


# -- the points --------------------------------------------------------------------------------

def r_in(inputs, work):
    """R_in at tt, code 32 (kohm)."""
    spec, vref = inputs["spec"], inputs["design"]["vref_v"]
    title = (f"R_in of wl_dac6 at tt, code {R_IN_CODE}: V(in) at +-{R_IN_I_A * 1e6:g} uA into "
             f"in, R_in = (V(in)+ - V(in)-) / (2 I)")
    control = [f"alter iin dc = {R_IN_I_A:g}", "op", *_print("vin_pos", "v(in)"),
               f"alter iin dc = {-R_IN_I_A:g}", "op", *_print("vin_neg", "v(in)")]
    text = deck(title, "tt", inputs["netlist"], vref, spec["vdd_v"], R_IN_CODE,
                [f"Iin 0 in {R_IN_I_A:g}"], control)
    got = simulate(text, Path(work) / "r_in_tt", ["vin_pos", "vin_neg"])
    sim_kohm = 1e-3 * (got["vin_pos"] - got["vin_neg"]) / (2 * R_IN_I_A)
    pred = float(inputs["codes"].r_in_kohm[R_IN_CODE])
    return Figure(f"r_in_kohm_tt_code{R_IN_CODE}", "r_in", "kohm", pred, sim_kohm)


def offset(inputs, work, corner):
    """The gate-current offset at out, code 63, zero input (nA, out of the ladder by out)."""
    spec, vref = inputs["spec"], inputs["design"]["vref_v"]
    title = (f"gate-current offset of wl_dac6 at {corner}, code {OFFSET_CODE}: i(vout) with in "
             f"open (its source at 0 A), out and dump at vref")
    text = deck(title, corner, inputs["netlist"], vref, spec["vdd_v"], OFFSET_CODE,
                ["Iin 0 in 0"], ["op", *_print("iout", "i(vout)")])
    got = simulate(text, Path(work) / f"offset_{corner}", ["iout"])
    pred = float(inputs["codes"][f"offset_na_{corner}"][OFFSET_CODE])
    return Figure(f"offset_na_{corner}_code{OFFSET_CODE}", "offset", "nA", pred, 1e9 * got["iout"])


def noise(inputs, work, code):
    """The noise current at out, rms over the specification's band, tt (nA)."""
    spec, vref = inputs["spec"], inputs["design"]["vref_v"]
    f1, f2 = spec["band_hz"]
    title = (f"noise current at out of wl_dac6 at tt, code {code}, in open: .noise of i(vout) "
             f"(Hsense, 1 ohm), onoise_total over {f1:g} .. {f2:g} Hz")
    sources = ["Iin 0 in dc 0 ac 1", "* the output: 1 V at nsense for 1 A through vout",
               "Hsense nsense 0 Vout 1"]
    control = [f"noise v(nsense) iin dec {NOISE_POINTS_PER_DECADE} {f1:g} {f2:g}",
               "setplot noise2", *_print("noise_a_rms", "onoise_total")]
    text = deck(title, "tt", inputs["netlist"], vref, spec["vdd_v"], code, sources, control)
    got = simulate(text, Path(work) / f"noise_code{code}", ["noise_a_rms"])
    pred = float(inputs["codes"].noise_na_rms[code])
    return Figure(f"noise_na_rms_tt_code{code}", "noise", "nA", pred, 1e9 * got["noise_a_rms"])


def lag_point(lag_at):
    """(corner, vdd in V or None, code) of the engine's worst lag (its lag_at, 'CORNER, code N'
    or 'CORNER, VDD V, code N')."""
    m = LAG_AT_RE.match(str(lag_at))
    if not m or m.group(1) not in PROCESS:
        raise PointError(f"the engine's lag_at {lag_at!r} is not 'CORNER, [VDD V, ]code N' of a "
                         f"known corner")
    return m.group(1), (float(m.group(2)) if m.group(2) else None), int(m.group(3))


def predicted_lag_deg(spec, design, corner, code):
    g_u, c_u = engine.unit_at(spec, design, corner)
    f = ladder.fraction(spec["bits"], code, g_u, c_u=c_u, freq_hz=spec["f_hz"])
    return -math.degrees(math.atan2(f.imag, f.real))


def lag(inputs, work):
    """The phase lag of F = i(out) / i(in) at f_mhz at the engine's worst corner and code."""
    spec, design = inputs["spec"], inputs["design"]
    corner, vdd, code = lag_point(inputs["lag"]["lag_at"])
    spec = dict(spec, vdd_v=vdd if vdd is not None else spec["vdd_v"])
    f_hz = spec["f_hz"]
    title = (f"phase lag of F = i(out) / i(in) of wl_dac6 at {corner}, {spec['vdd_v']:g} V, "
             f"code {code}, {f_hz / 1e6:g} MHz: .ac, lag = -phase(F)")
    sources = ["Iin 0 inx dc 0 ac 1", "Vsin inx in 0"]
    control = [f"ac lin 1 {f_hz:g} {f_hz:g}", "let f = i(vout) / i(vsin)",
               *_print("f_re", "real(f)"), *_print("f_im", "imag(f)")]
    text = deck(title, corner, inputs["netlist"], design["vref_v"], spec["vdd_v"], code,
                sources, control)
    got = simulate(text, Path(work) / f"lag_{corner}", ["f_re", "f_im"])
    sim = -math.degrees(math.atan2(got["f_im"], got["f_re"]))
    pred = predicted_lag_deg(spec, design, corner, code)
    return Figure(f"lag_deg_{corner}_code{code}", "lag", "deg", pred, sim)


def predicted_node_v(spec, design, corner, direction):
    """The engine's input node voltage at +I_max (direction +1) or -I_max (-1)
    (engine.input_node_v); a node outside the tables fails."""
    try:
        return engine.input_node_v(spec, design, corner, direction)
    except engine.SpecError as err:
        raise PointError(str(err)) from None


def window(inputs, work, corner):
    """V(in) at +-I_max, codes 13 and 50, at a corner: [{'name', 'direction', 'code',
    'corner', 'simulated_v', 'predicted_v'}]."""
    spec, design = inputs["spec"], inputs["design"]
    vdd, i_max = spec["vdd_v"], spec["i_max_a"]
    title = (f"input window of wl_dac6 at {corner}: V(in) at +-{i_max * 1e6:g} uA into in, "
             f"codes {' and '.join(map(str, WINDOW_CODES))}")
    control, names = [], []
    for code in WINDOW_CODES:
        control += alter_bits(code, vdd)
        for direction, tag in ((1, "pos"), (-1, "neg")):
            name = f"vin_code{code}_{tag}"
            control += [f"alter iin dc = {direction * i_max:g}", "op", *_print(name, "v(in)")]
            names.append((name, code, direction))
    text = deck(title, corner, inputs["netlist"], design["vref_v"], vdd, WINDOW_CODES[0],
                [f"Iin 0 in {i_max:g}"], control)
    got = simulate(text, Path(work) / f"window_{corner}", [n for n, _, _ in names])
    pred = {d: predicted_node_v(spec, design, corner, d) for d in (1, -1)}
    return [{"name": f"window_v_{corner}_code{code}_{'pos' if d > 0 else 'neg'}",
             "corner": corner, "code": code, "direction": d, "simulated_v": got[n],
             "predicted_v": pred[d]} for n, code, d in names]


# -- comparisons (each raises PointError outside its tolerance) ---------------------------------

def ratio_of(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        return float("nan")
    return predicted / simulated


def check_ratio(name, predicted, simulated, rel_tol):
    """|predicted / simulated - 1| <= rel_tol; a ratio that is not finite or not positive
    (a swapped sign) fails."""
    r = ratio_of(predicted, simulated)
    if not (math.isfinite(r) and r > 0 and abs(r - 1) <= rel_tol):
        raise PointError(f"{name}: predicted {predicted:.5g} against simulated {simulated:.5g} "
                         f"(ratio {r:.4g}, outside 1 +- {rel_tol:g})")


def check_lag(name, predicted_deg, simulated_deg, rel_tol=TOL["lag"], abs_deg=TOL_LAG_DEG):
    """Both |predicted / simulated - 1| <= rel_tol and |predicted - simulated| <= abs_deg."""
    check_ratio(name, predicted_deg, simulated_deg, rel_tol)
    if not abs(predicted_deg - simulated_deg) <= abs_deg:
        raise PointError(f"{name}: predicted {predicted_deg:.4g} deg against simulated "
                         f"{simulated_deg:.4g} deg (differ by more than {abs_deg:g} deg)")


def margin_v(v, direction, window_v):
    """The node's distance to its edge of the window (V; negative outside): the high edge at
    +I_max, the low one at -I_max."""
    lo, hi = window_v
    if direction > 0:
        return hi - v
    if direction < 0:
        return v - lo
    raise PointError("direction must be +1 or -1")


def check_window(name, direction, simulated_v, predicted_v, window_v, tol_v=TOL_WINDOW_V):
    """The simulated node inside the window (at its own edge: the high one at +I_max, the low
    one at -I_max; and inside the other edge too), and within tol_v of the prediction."""
    lo, hi = window_v
    if not (math.isfinite(simulated_v) and math.isfinite(predicted_v)):
        raise PointError(f"{name}: not a number: simulated {simulated_v!r}, predicted "
                         f"{predicted_v!r}")
    if not (margin_v(simulated_v, direction, window_v) >= 0 and lo <= simulated_v <= hi):
        raise PointError(f"{name}: node at {simulated_v:.4f} V is outside the window "
                         f"{lo:g} .. {hi:g} V")
    if not abs(predicted_v - simulated_v) <= tol_v:
        raise PointError(f"{name}: predicted {predicted_v:.4f} V against simulated "
                         f"{simulated_v:.4f} V (differ by more than {tol_v * 1e3:g} mV)")


def binding(rows, window_v):
    """The row of least margin to the window (the binding corner and direction)."""
    if not rows:
        raise PointError("no window rows")
    return min(rows, key=lambda r: margin_v(r["simulated_v"], r["direction"], window_v))


# -- the command -------------------------------------------------------------------------------

def run_all(inputs, work):
    """([Figure], [window rows]) of every bench, run one after the other."""
    spec = inputs["spec"]
    figures = [r_in(inputs, work)]
    figures += [offset(inputs, work, c) for c in OFFSET_CORNERS]
    figures += [noise(inputs, work, c) for c in NOISE_CODES]
    figures.append(lag(inputs, work))
    rows = [r for c in spec["corners"] for r in window(inputs, work, c)]
    return figures, rows


def check_figure(fig):
    """A figure against its kind's tolerance (TOL); an unknown kind fails."""
    if fig.kind not in TOL:
        raise PointError(f"{fig.name}: no tolerance for kind '{fig.kind}'")
    if fig.kind == "lag":
        check_lag(fig.name, fig.predicted, fig.simulated)
    else:
        check_ratio(fig.name, fig.predicted, fig.simulated, TOL[fig.kind])


def report(inputs, figures, rows, out=sys.stdout):
    """Print the figures and the comparisons; returns the number of failed comparisons."""
    d, spec = inputs["design"], inputs["spec"]
    print(f"* point checks of {CELL}: W_u = {d['w_um']:.3f} um, L_u = {d['l_um']:.3f} um, "
          f"vref = {d['vref_v']:.3f} V", file=out)
    print("* name = predicted / simulated / ratio (predicted / simulated)", file=out)
    failed = []
    for f in figures:
        print(f"{f.name} = {f.predicted:.5g} / {f.simulated:.5g} / "
              f"{ratio_of(f.predicted, f.simulated):.4f}  ({f.unit})", file=out)
        try:
            check_figure(f)
        except PointError as err:
            failed.append(str(err))
    lo, hi = spec["window_v"]
    print(f"* window {lo:g} .. {hi:g} V at +-{spec['i_max_a'] * 1e6:g} uA: "
          f"name = predicted / simulated / difference (V); margin to the window (V)", file=out)
    for r in rows:
        m = margin_v(r["simulated_v"], r["direction"], spec["window_v"])
        print(f"{r['name']} = {r['predicted_v']:.4f} / {r['simulated_v']:.4f} / "
              f"{r['predicted_v'] - r['simulated_v']:+.4f}", file=out)
        print(f"{r['name']}_margin = {m:.4f}", file=out)
        try:
            check_window(r["name"], r["direction"], r["simulated_v"], r["predicted_v"],
                         spec["window_v"])
        except PointError as err:
            failed.append(str(err))
    b = binding(rows, spec["window_v"])
    print(f"* the window binds at {b['corner']}, {'+' if b['direction'] > 0 else '-'}I_max, "
          f"code {b['code']}: node at {b['simulated_v']:.4f} V, margin "
          f"{1e3 * margin_v(b['simulated_v'], b['direction'], spec['window_v']):.1f} mV",
          file=out)
    n = len(figures) + len(rows)
    for msg in failed:
        print(f"FAIL {msg}", file=out)
    print(f"FAIL points: {len(failed)} of {n} comparisons" if failed
          else f"PASS points: {n} comparisons", file=out)
    return len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weave_ladder.points",
                                     description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--spec", default=DEFAULT_SPEC)
    parser.add_argument("--sizes", default=DEFAULT_SIZES)
    parser.add_argument("--netlist", default=DEFAULT_NETLIST)
    parser.add_argument("--work", default=DEFAULT_WORK, help="the benches' run folders")
    args = parser.parse_args(argv)
    try:
        inputs = load(args.spec, args.sizes, args.netlist)
        figures, rows = run_all(inputs, args.work)
    except PointError as err:
        print(f"points: {err}", file=sys.stderr)
        return 2
    return 1 if report(inputs, figures, rows) else 0


if __name__ == "__main__":
    sys.exit(main())
