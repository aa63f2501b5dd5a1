"""Point checks of dac6: the engine's predictions that no Monte Carlo covers, against ngspice.

Each bench is a small deck of one wl_dac6 from the cell's netlist on the kit's nominal models at
a corner, with its bits driven to 0 or vdd and out and dump held at vref by 0 V sources. The
current i(vout) is positive where it leaves the ladder by out, as in the engine.
"""
import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from weave_ladder.char import lookup, mismatch
from weave_ladder.common import kit, montecarlo, project, spice
from weave_ladder.common.corners import PROCESS, SPECIFIED, TEMP_C
from weave_ladder.common.sizes import SizesError, load_sizes
from weave_ladder.divider import engine, ladder

CELL = "wl_dac6"
BITS = 6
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

# Each tolerance still catches a factor of 2, a swapped sign or the other edge of the window.
# The lag's is wider, and it must also hold TOL_LAG_DEG, because the engine's c_u is the gate
# capacitance alone without the units' junctions to vss, so the engine predicts the lag low.
TOL = {"r_in": 0.15,
       "offset": 0.15,
       "noise": 0.15,
       "lag": 0.25}
TOL_LAG_DEG = 1.0
TOL_WINDOW_V = 0.030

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


# Inputs

def netlist_path(path):
    """The cell's netlist as an absolute path; a missing file, or one without `.subckt wl_dac6`,
    fails."""
    try:
        montecarlo.netlist_text(path)
    except montecarlo.McError as err:
        raise PointError(str(err)) from None
    return Path(path).resolve()


def design_of(sizes_path):
    """{'w_um', 'l_um', 'vref_v'} of the sizes file.

    A cell other than wl_dac6 of 6 bits, or element counts other than the engine's, fail,
    because the engine's predictions are of its own ladder."""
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
    """{'spec', 'design', 'netlist', 'codes', 'lag'} for the benches.

    codes is the frame of engine.predict_codes, and lag holds the engine's worst lag_deg and its
    lag_at."""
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


# Decks

def bits_of(code):
    """[b5, ..., b0] of a code 0..63."""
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
    """A bench of one wl_dac6 at `code` and a corner, with the input's `sources` and the
    `control` lines, whose 'print NAME >> DATA_FILE' lines give its figures."""
    if corner not in SPECIFIED:
        raise PointError(f"no corner '{corner}': {', '.join(SPECIFIED)}")
    try:
        lib = spice.corner_lib_line(PROCESS[corner])
    except (spice.SpiceError, kit.KitError) as err:
        raise PointError(str(err)) from None

    bits = " ".join(f"b{k}" for k in range(BITS - 1, -1, -1))
    lines = [f"* {title}",
             f"* corner {corner}: section mos_{PROCESS[corner]}, no mismatch, "
             f"{TEMP_C[corner]} C; out and dump held at vref {vref_v:g} V",
             lib, f".include {netlist}", f".temp {TEMP_C[corner]}",
             "* noopiter: each op starts with gmin stepping (the drivers' nodes)",
             f".option {OPTIONS}", f"Vdd vdd 0 {vdd_v:g}",
             f"xdut vdd 0 in out dump {bits} {CELL}",
             f"Vref vref 0 {vref_v:g}", "Vout out vref 0", "Vdump dump vref 0"]
    lines += bit_lines(code, vdd_v) + list(sources)
    lines += [".control", "set num_threads = 1", "set numdgt = 12",
              f"echo * {title} > {DATA_FILE}"] + list(control) + [".endc", ".end", ""]
    return "\n".join(lines)


def parse_data(lines, names, source="data", error=None):
    """{name: value} of a bench's 'name = value' lines, where '*' lines are comments.

    A line of another form, a value that is not finite, or a name not asked for, given twice or
    missing raises `error` (PointError by default, as the transconductor's benches pass their
    own)."""
    error = error or PointError
    out = {}
    for number, line in enumerate(lines, 1):
        where = f"{source}:{number}"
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
    """Run a bench in `folder` and read its figures; a failed run or a missing or garbled data
    file fails with a message."""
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


# Points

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
    simulated_kohm = 1e-3 * (got["vin_pos"] - got["vin_neg"]) / (2 * R_IN_I_A)
    predicted = float(inputs["codes"].r_in_kohm[R_IN_CODE])
    return Figure(f"r_in_kohm_tt_code{R_IN_CODE}", "r_in", "kohm", predicted, simulated_kohm)


def offset(inputs, work, corner):
    """The gate-current offset at out, code 63, zero input (nA, leaving by out)."""
    spec, vref = inputs["spec"], inputs["design"]["vref_v"]
    title = (f"gate-current offset of wl_dac6 at {corner}, code {OFFSET_CODE}: i(vout) with in "
             f"open (its source at 0 A), out and dump at vref")
    text = deck(title, corner, inputs["netlist"], vref, spec["vdd_v"], OFFSET_CODE,
                ["Iin 0 in 0"], ["op", *_print("iout", "i(vout)")])
    got = simulate(text, Path(work) / f"offset_{corner}", ["iout"])
    predicted = float(inputs["codes"][f"offset_na_{corner}"][OFFSET_CODE])
    return Figure(f"offset_na_{corner}_code{OFFSET_CODE}", "offset", "nA", predicted,
                  1e9 * got["iout"])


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
    predicted = float(inputs["codes"].noise_na_rms[code])
    return Figure(f"noise_na_rms_tt_code{code}", "noise", "nA", predicted,
                  1e9 * got["noise_a_rms"])


def lag_point(lag_at):
    """(corner, vdd in V or None, code) of the engine's lag_at, 'CORNER, [VDD V, ]code N'."""
    match = LAG_AT_RE.match(str(lag_at))
    if not match or match.group(1) not in SPECIFIED:
        raise PointError(f"the engine's lag_at {lag_at!r} is not 'CORNER, [VDD V, ]code N' of a "
                         f"known corner")
    return (match.group(1), (float(match.group(2)) if match.group(2) else None),
            int(match.group(3)))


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
    simulated = -math.degrees(math.atan2(got["f_im"], got["f_re"]))
    predicted = predicted_lag_deg(spec, design, corner, code)
    return Figure(f"lag_deg_{corner}_code{code}", "lag", "deg", predicted, simulated)


def predicted_node_v(spec, design, corner, direction):
    """The engine's input node voltage at +I_max (direction +1) or -I_max (-1); a node outside
    the tables fails."""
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
    predicted = {d: predicted_node_v(spec, design, corner, d) for d in (1, -1)}
    return [{"name": f"window_v_{corner}_code{code}_{'pos' if d > 0 else 'neg'}",
             "corner": corner, "code": code, "direction": d, "simulated_v": got[n],
             "predicted_v": predicted[d]} for n, code, d in names]


# Comparisons

def ratio_of(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        return float("nan")
    return predicted / simulated


def check_ratio(name, predicted, simulated, rel_tol):
    """|predicted / simulated - 1| <= rel_tol; a ratio that is not finite or not positive
    (a swapped sign) fails."""
    ratio = ratio_of(predicted, simulated)
    if not (math.isfinite(ratio) and ratio > 0 and abs(ratio - 1) <= rel_tol):
        raise PointError(f"{name}: predicted {predicted:.5g} against simulated {simulated:.5g} "
                         f"(ratio {ratio:.4g}, outside 1 +- {rel_tol:g})")


def check_lag(name, predicted_deg, simulated_deg, rel_tol=TOL["lag"], abs_deg=TOL_LAG_DEG):
    """Both |predicted / simulated - 1| <= rel_tol and |predicted - simulated| <= abs_deg."""
    check_ratio(name, predicted_deg, simulated_deg, rel_tol)
    if not abs(predicted_deg - simulated_deg) <= abs_deg:
        raise PointError(f"{name}: predicted {predicted_deg:.4g} deg against simulated "
                         f"{simulated_deg:.4g} deg (differ by more than {abs_deg:g} deg)")


def margin_v(v, direction, window_v):
    """The node's distance in V to its own edge of the window, the high edge at +I_max and the
    low one at -I_max; negative outside."""
    lo, hi = window_v
    if direction > 0:
        return hi - v
    if direction < 0:
        return v - lo
    raise PointError("direction must be +1 or -1")


def check_window(name, direction, simulated_v, predicted_v, window_v, tol_v=TOL_WINDOW_V):
    """The simulated node inside both edges of the window and within tol_v of the
    prediction."""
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


# Command

def run_all(inputs, work):
    """([Figure], [window rows]) of every bench, run one after the other."""
    spec = inputs["spec"]
    figures = [r_in(inputs, work)]
    figures += [offset(inputs, work, corner) for corner in OFFSET_CORNERS]
    figures += [noise(inputs, work, code) for code in NOISE_CODES]
    figures.append(lag(inputs, work))
    rows = [row for corner in spec["corners"] for row in window(inputs, work, corner)]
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
    design, spec = inputs["design"], inputs["spec"]

    # figures
    print(f"* point checks of {CELL}: W_u = {design['w_um']:.3f} um, "
          f"L_u = {design['l_um']:.3f} um, vref = {design['vref_v']:.3f} V", file=out)
    print("* name = predicted / simulated / ratio (predicted / simulated)", file=out)
    failed = []
    for figure in figures:
        print(f"{figure.name} = {figure.predicted:.5g} / {figure.simulated:.5g} / "
              f"{ratio_of(figure.predicted, figure.simulated):.4f}  ({figure.unit})", file=out)
        try:
            check_figure(figure)
        except PointError as err:
            failed.append(str(err))

    # window
    lo, hi = spec["window_v"]
    print(f"* window {lo:g} .. {hi:g} V at +-{spec['i_max_a'] * 1e6:g} uA: "
          f"name = predicted / simulated / difference (V); margin to the window (V)", file=out)
    for row in rows:
        margin = margin_v(row["simulated_v"], row["direction"], spec["window_v"])
        print(f"{row['name']} = {row['predicted_v']:.4f} / {row['simulated_v']:.4f} / "
              f"{row['predicted_v'] - row['simulated_v']:+.4f}", file=out)
        print(f"{row['name']}_margin = {margin:.4f}", file=out)
        try:
            check_window(row["name"], row["direction"], row["simulated_v"], row["predicted_v"],
                         spec["window_v"])
        except PointError as err:
            failed.append(str(err))
    bound = binding(rows, spec["window_v"])
    print(f"* the window binds at {bound['corner']}, "
          f"{'+' if bound['direction'] > 0 else '-'}I_max, code {bound['code']}: node at "
          f"{bound['simulated_v']:.4f} V, margin "
          f"{1e3 * margin_v(bound['simulated_v'], bound['direction'], spec['window_v']):.1f} mV",
          file=out)

    # verdict
    count = len(figures) + len(rows)
    for message in failed:
        print(f"FAIL {message}", file=out)
    print(f"FAIL points: {len(failed)} of {count} comparisons" if failed
          else f"PASS points: {count} comparisons", file=out)
    return len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weave_ladder.divider.points",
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
