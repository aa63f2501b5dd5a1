"""The gain cell's offset trim over the tool's own fixed-seed Monte Carlo and over the corners."""
import importlib.util
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd

from weave_ladder.common import kit, spice, tables
from weave_ladder.common.args import (Parser, UsageError, interrupted, positive_int,
                                      sample_count)
from weave_ladder.common.files import (OutError, check_out_file, check_out_folder, run_jobs,
                                       write_all)
from weave_ladder.common.montecarlo import CELL_OPTIONS, McError, netlist_hash, parse_line
from weave_ladder.common.tables import seeds_text

ROOT = Path(__file__).resolve().parents[2]
ROUTINE_NETLIST = "build/netlist/gaincell_trim.spice"
SCAN_NETLIST = "build/netlist/gaincell_trimscan.spice"
LIMITS = "signoff/gaincell.limits.toml"
POST = ROOT / "benches" / "gaincell_post.py"
ROUTINE_DATA = "gaincell_trim.txt"
SCAN_DATA = "gaincell_trimscan.txt"
MC_FILE, DRIFT_FILE = "trim_mc.csv", "trim_drift.csv"

# codes, corners and samples
CODES = tuple(range(13, 51))
ROW_D1 = (13, 32, 50)
T_CODES = tuple(range(32))
TYPICAL = "tt"
EXTREMES = ("ss_cold", "ss_hot", "ff_cold", "ff_hot")
CAP_SECTION = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
N_SAMPLES = 200
DRIFT_SAMPLES = 40
CROSS_SEED = 1

# runs and outputs
SCAN_CHUNK = 10
MAX_WORKERS = 4
DIGITS = 10
DEFAULT_SCAN = "build/trim/scan.csv"
DEFAULT_OUT = "build/trim"
DEFAULT_PNG = "build/trim/trim_mc.png"
DEFAULT_WORK = "build/trim/run"
COMMITTED = "data/mc"
MC_COLUMNS = ["seed", "d1", "offset_a", "trim_code", "trim_pair", "residual_steps", "step_a",
              "offset_over_halfrange", "residual_vdd_1p1_steps", "residual_vdd_1p3_steps",
              "one_t_residual_steps", "one_t_codes_over_half"]
DRIFT_COLUMNS = ["seed", "d1", "corner", "t_tt", "t_own", "residual_steps"]
SCAN_COLUMNS = ["corner", "d1", "t", "i_a"]


class TrimError(RuntimeError):
    """A trim run or table that can't be made or used; the message says what and where."""


def _post():
    spec = importlib.util.spec_from_file_location("gaincell_post", POST)
    if spec is None or not POST.is_file():
        raise TrimError(f"no {POST}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -- corners and decks -------------------------------------------------------------------------

def corners(limits=LIMITS):
    """{name: {process, vdd, temp, cap}} of the specification's [[corner]] entries."""
    path = Path(limits)
    if not path.is_file():
        raise TrimError(f"no {path}")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise TrimError(f"{path}: {err}") from None
    out = {}
    for c in spec.get("corner", []):
        try:
            out[c["name"]] = {"process": c["process"], "vdd": float(c["vdd"]),
                              "temp": float(c["temp"]), "cap": CAP_SECTION[c.get("cap")]}
        except (KeyError, TypeError, ValueError):
            raise TrimError(f"{path}: a corner without name, process, vdd or temp, or with a "
                            f"cap other than wcs or bcs: {c}") from None
    lack = [n for n in (TYPICAL, *EXTREMES) if n not in out]
    if lack:
        raise TrimError(f"{path} names no corner {', '.join(lack)}")
    return out


def header(corner, seed, d1, scan_stop=None):
    """The lines signoff would put before the deck at `corner` ({process, vdd, temp, cap}):
    with mismatch where seed is not None."""
    mismatch = seed is not None
    lines = [f"* weave-ladder trim: {corner['process']}, {corner['temp']:g} C, "
             f"{corner['vdd']:g} V, d1 = {d1}"
             + (f", mismatch sample {seed}" if mismatch else ", no mismatch"),
             spice.corner_lib_line(corner["process"]) + ("_mismatch" if mismatch else ""),
             spice.cap_lib_line(corner["cap"]),
             f".option {f'seed={seed} ' if mismatch else ''}{CELL_OPTIONS}",
             f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}", f".param d1={d1}"]
    if scan_stop is not None:
        lines.append(f".param scan_stop={scan_stop}")
    return lines


def netlist_text(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"no netlist {path} (make it with `make netlists`)")
    text = path.read_text()
    if not re.search(r"^\s*\.subckt\s+wl_gaincell\b", text, re.I | re.M):
        raise TrimError(f"{path} holds no `.subckt wl_gaincell`")
    return spice.without_own_models(text)


# -- reading a run -----------------------------------------------------------------------------

def read_scan(lines, first, last, source="scan"):
    """{d1: [i_a at t = 0..31]} of a scan's data: per op the lines code, t and i_scan, every
    d1 of first..last with every t once; anything else fails."""
    want = {d: {} for d in range(first, last + 1)}
    triple = []
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        try:
            name, value = parse_line(s, f"{source}:{n}")
        except McError as err:
            raise TrimError(str(err)) from None
        if name != ("code", "t", "i_scan")[len(triple)]:
            raise TrimError(f"{source}:{n}: {name} out of place")
        triple.append(value)
        if len(triple) == 3:
            d1, t, i = round(triple[0]), round(triple[1]), triple[2]
            if d1 not in want or t not in T_CODES or t in want[d1]:
                raise TrimError(f"{source}:{n}: d1 {triple[0]:g}, t {triple[1]:g} is not the "
                                f"scan's or repeated")
            want[d1][t] = i
            triple = []
    if triple:
        raise TrimError(f"{source}: cut short after {triple}")
    lack = [(d, t) for d in want for t in T_CODES if t not in want[d]]
    if lack:
        raise TrimError(f"{source}: {len(lack)} ops missing, first d1 {lack[0][0]} t {lack[0][1]}")
    return {d: [v[t] for t in T_CODES] for d, v in want.items()}


def _data(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise TrimError(f"the run in {folder} wrote no {name}")
    return path.read_text(errors="replace").splitlines(), str(path)


def run_scan(job):
    """One scan run: (corner name, seed or None, first d1, last d1, netlist, folder, corner)
    -> {d1: [i_a]}."""
    name, seed, first, last, netlist, folder, corner = job
    deck = "\n".join(header(corner, seed, first, last) + [netlist_text(netlist)])
    spice.run(deck, folder, name="trim")
    lines, source = _data(folder, SCAN_DATA)
    return read_scan(lines, first, last, source)


def run_routine(job):
    """One routine run at tt: (seed, d1, netlist, folder, corner) -> a row of MC_COLUMNS.

    Its figures are the gain cell's post's (read_trim, trim_figures), so that this table and
    signoff's rows read one record one way."""
    seed, d1, netlist, folder, corner = job
    deck = "\n".join(header(corner, seed, d1) + [netlist_text(netlist)])
    spice.run(deck, folder, name="trim")
    lines, source = _data(folder, ROUTINE_DATA)
    post = _post()
    try:
        post.check_log(Path(folder) / "trim.log")
        record, one_t = post.read_trim(lines, source)
        summary = post.trim_figures(record, one_t)
    except post.DataError as err:
        raise TrimError(f"seed {seed} d1 {d1}: {err}") from None
    if "error" in summary:
        raise TrimError(f"seed {seed} d1 {d1}: {summary['error']}")
    step = 1e-9 * summary["trim_step_na"]
    return {"seed": seed, "d1": d1, "offset_a": record["i_mid"], "trim_code": summary["trim_code"],
            "trim_pair": round(record["t_pair"]), "residual_steps": summary["residual_steps"],
            "step_a": step, "offset_over_halfrange": summary["offset_over_halfrange"],
            "residual_vdd_1p1_steps": summary["residual_vdd_1p1_steps"],
            "residual_vdd_1p3_steps": summary["residual_vdd_1p3_steps"],
            "one_t_residual_steps": summary.get("one_t_residual_steps", float("nan")),
            "one_t_codes_over_half": summary.get("one_t_codes_over_half", float("nan"))}


def _pool(function, jobs, workers, what, progress=True):
    """[(job, result)] of function over jobs on `workers` processes; the first failure ends
    all."""
    t0 = time.time()

    def report(count, _job):
        if progress and (count % 10 == 0 or count == len(jobs)):
            print(f"trim: {what} {count}/{len(jobs)} runs, {time.time() - t0:.0f} s",
                  file=sys.stderr)

    return list(zip(jobs, run_jobs(function, jobs, workers, report)))


# -- the figures of a scan ---------------------------------------------------------------------

def best_code(currents):
    """The code of least |output| (the lower code where two tie)."""
    return min(range(len(currents)), key=lambda t: (abs(currents[t]), t))


def residual_at(currents, t, pair):
    """|output at t| over the gap to the pair's other code, in steps."""
    gap = abs(currents[pair] - currents[t])
    if gap == 0:
        raise TrimError(f"no step between t = {t} and {pair}")
    return abs(currents[t]) / gap


def scan_frame(results):
    rows = [{"corner": job[0], "d1": d1, "t": t, "i_a": i}
            for job, data in results for d1, cur in data.items() for t, i in enumerate(cur)]
    return (pd.DataFrame(rows, columns=SCAN_COLUMNS)
            .sort_values(["corner", "d1", "t"]).reset_index(drop=True))


# -- the commands ------------------------------------------------------------------------------

def _header_lines(command, what, netlists, more=()):
    out = [f"Generated by `{command}` (weave_ladder/gaincell/trim_mc.py); do not edit.", what]
    for n in netlists:
        out += [f"netlist: {n}", f"netlist_sha256: {netlist_hash(netlist_text(n))}"]
    return out + list(more)


def scan(out=DEFAULT_SCAN, work=DEFAULT_WORK, netlist=SCAN_NETLIST, limits=LIMITS,
         workers=MAX_WORKERS, command="python3 -m weave_ladder.gaincell.trim_mc scan"):
    """The nominal scan at every corner of the specification, every d1 and t: writes `out`."""
    specified = corners(limits)
    jobs = [(name, None, lo, min(lo + SCAN_CHUNK - 1, CODES[-1]), str(netlist),
             str(Path(work) / f"scan_{name}_{lo}"), c)
            for name, c in specified.items()
            for lo in range(CODES[0], CODES[-1] + 1, SCAN_CHUNK)]
    frame = scan_frame(_pool(run_scan, jobs, workers, "scan"))
    head = _header_lines(command, "the trim scan: the nominal gain cell's output i_a (A) at "
                         "zero input at every trim code t, every d1 and every corner of the "
                         "specification", [netlist],
                         [f"corners: {' '.join(specified)}", f"options: {CELL_OPTIONS}"])
    write_all({Path(out): tables.csv_text(frame, head, DIGITS)})
    return frame


def mc(seeds, out=DEFAULT_OUT, png=DEFAULT_PNG, work=DEFAULT_WORK, routine=ROUTINE_NETLIST,
       scan_netlist=SCAN_NETLIST, limits=LIMITS, workers=MAX_WORKERS, drift_seeds=None,
       command="weave-ladder trim"):
    """The routine over `seeds` at tt, the drift of the t found at tt over drift_seeds at the
    extreme corners, the cross-check at CROSS_SEED; writes the two tables and the histogram."""
    if CROSS_SEED not in seeds:
        raise TrimError(f"the cross-check's seed {CROSS_SEED} is not among the seeds")
    specified = corners(limits)
    drift_seeds = [s for s in seeds if s <= DRIFT_SAMPLES] if drift_seeds is None else drift_seeds
    jobs = [(s, d, str(routine), str(Path(work) / f"routine_s{s}_d{d}"), specified[TYPICAL])
            for s in seeds for d in ROW_D1]
    mc_rows = [r for _, r in _pool(run_routine, jobs, workers, "routine")]
    mc_frame = pd.DataFrame(mc_rows, columns=MC_COLUMNS).sort_values(["seed", "d1"])
    code = {(r["seed"], r["d1"]): (r["trim_code"], r["trim_pair"]) for r in mc_rows}
    # cross-check of every code at one sample
    cross = [(TYPICAL, CROSS_SEED, d, d, str(scan_netlist),
              str(Path(work) / f"cross_s{CROSS_SEED}_d{d}"), specified[TYPICAL]) for d in ROW_D1]
    for job, data in _pool(run_scan, cross, workers, "cross-check"):
        d = job[2]
        found, routine_code = best_code(data[d]), code[(CROSS_SEED, d)][0]
        if found != routine_code:
            raise TrimError(f"cross-check, seed {CROSS_SEED} d1 {d}: the scan of all 32 codes "
                            f"finds t = {found}, the routine {routine_code}")
    # the drift of the t found at tt
    drift_jobs = [(name, s, d, d, str(scan_netlist), str(Path(work) / f"drift_{name}_s{s}_d{d}"),
                   specified[name]) for name in EXTREMES for s in drift_seeds for d in ROW_D1]
    drift_rows = []
    for job, data in _pool(run_scan, drift_jobs, workers, "drift"):
        name, s, d = job[0], job[1], job[2]
        t, pair = code[(s, d)]
        drift_rows.append({"seed": s, "d1": d, "corner": name, "t_tt": t,
                           "t_own": best_code(data[d]),
                           "residual_steps": residual_at(data[d], t, pair)})
    drift = pd.DataFrame(drift_rows, columns=DRIFT_COLUMNS).sort_values(["seed", "d1", "corner"])
    typical = specified[TYPICAL]
    head = [f"models: cornerMOSlv.lib mos_tt_mismatch, .option seed=SEED, {typical['cap']}, "
            f"{typical['temp']:g} C, {typical['vdd']:g} V",
            f"options: {CELL_OPTIONS}", f"seeds: {seeds_text(seeds)}",
            f"cross_check: at seed {CROSS_SEED} a scan of all 32 codes finds the routine's code "
            f"at d1 = {', '.join(map(str, ROW_D1))}"]
    files = {
        Path(out) / MC_FILE: tables.csv_text(mc_frame, _header_lines(
            command, "the trim routine per sample (seed) and d1 at tt: the untrimmed offset "
            "offset_a (A), the code found and its bracketing pair, the residual over the pair's "
            "gap step_a, the offset over the reach, the code found's residual at vdd 1.1 and "
            "1.3 V, and at d1 = 32 the worst residual over every d1 with that code (steps)",
            [routine], head), DIGITS),
        Path(out) / DRIFT_FILE: tables.csv_text(drift, _header_lines(
            command, "the drift of a trim made at tt: per sample, d1 and extreme corner, the "
            "code found at tt, the corner's own best code and the residual there with the tt "
            "code over the gap to its pair (steps)", [scan_netlist],
            [f"seeds: {seeds_text(drift_seeds)}", f"corners: {' '.join(EXTREMES)}"]), DIGITS)}
    if png:
        files[Path(png)] = histogram(mc_frame, command)
    write_all(files)
    return mc_frame, drift


def histogram(frame, command):
    """PNG bytes: per d1 of the rows, the untrimmed offset over the half range's scale and
    the residual after the trim."""
    import io
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, len(ROW_D1), figsize=(11, 5.5))
    n = frame.seed.nunique()
    for k, d in enumerate(ROW_D1):
        at_d1 = frame[frame.d1 == d]
        ax[0, k].hist(1e9 * at_d1.offset_a, bins=25, color="0.4")
        ax[0, k].set_title(f"d1 = {d}: untrimmed offset")
        ax[0, k].set_xlabel("nA")
        ax[1, k].hist(at_d1.residual_steps, bins=np.linspace(0, 0.5, 21), color="0.4")
        ax[1, k].set_title(f"d1 = {d}: residual after trim")
        ax[1, k].set_xlabel("steps (bracketing gap)")
    fig.suptitle(f"gain cell offset trim, {n} samples at tt ({command})", fontsize=10)
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=90, metadata={"Software": None})
    plt.close(fig)
    return buffer.getvalue()


def check_hashes(lines, where, root="."):
    """Each '# netlist: PATH' line's next '# netlist_sha256: H' must be PATH's hash now."""
    pairs = [(lines[k][len("# netlist: "):], lines[k + 1][len("# netlist_sha256: "):])
             for k in range(len(lines) - 1) if lines[k].startswith("# netlist: ")
             and lines[k + 1].startswith("# netlist_sha256: ")]
    if not pairs:
        raise TrimError(f"{where}: its header names no netlist and hash")
    for path, digest in pairs:
        now = netlist_hash(netlist_text(Path(root) / path))
        if now != digest:
            raise TrimError(f"{where} was made from another {path} (sha256 {digest[:12]}..., "
                            f"now {now[:12]}...): make it again with `make trim-mc`")


def read_tables(out=DEFAULT_OUT, root=None):
    """(mc frame, drift frame) of the committed tables; a missing, cut-short or garbled one
    fails, and where root is given, one made from netlists other than root's now."""
    got = []
    for name, cols in ((MC_FILE, MC_COLUMNS), (DRIFT_FILE, DRIFT_COLUMNS)):
        frame, lines = tables.read_csv(Path(out) / name, TrimError,
                                       " (make it with `make trim-mc`)")
        if list(frame.columns) != cols:
            raise TrimError(f"{name}: columns {list(frame.columns)}, not {cols}")
        if root is not None:
            check_hashes(lines, Path(out) / name, root)
        got.append(frame)
    return tuple(got)


def figures(mc_frame, drift):
    """[(name, value)] for information, per d1 of the rows."""
    out = []
    for d in ROW_D1:
        at_d1 = mc_frame[mc_frame.d1 == d]
        out += [(f"offset_mean_na_d1_{d}", 1e9 * at_d1.offset_a.mean()),
                (f"offset_sigma_na_d1_{d}", 1e9 * at_d1.offset_a.std(ddof=1)),
                (f"step_mean_na_d1_{d}", 1e9 * at_d1.step_a.mean()),
                (f"residual_max_steps_d1_{d}", at_d1.residual_steps.max()),
                (f"code_min_d1_{d}", at_d1.trim_code.min()),
                (f"code_max_d1_{d}", at_d1.trim_code.max()),
                (f"residual_vdd_1p1_max_steps_d1_{d}", at_d1.residual_vdd_1p1_steps.max()),
                (f"residual_vdd_1p3_max_steps_d1_{d}", at_d1.residual_vdd_1p3_steps.max())]
        drift_at_d1 = drift[drift.d1 == d]
        for c in EXTREMES:
            worst = drift_at_d1[drift_at_d1.corner == c].residual_steps.max()
            out.append((f"drift_max_steps_d1_{d}_{c}", worst))
    one = mc_frame[mc_frame.d1 == 32]
    out += [("one_t_residual_max_steps", one.one_t_residual_steps.max()),
            ("one_t_samples_within_half", int((one.one_t_residual_steps <= 0.5).sum())),
            ("samples", int(one.seed.nunique()))]
    return out


def add_arguments(parser, what_default=None):
    """The command's arguments; `what` is optional where what_default is given."""
    whats = ("mc", "scan", "figures")
    if what_default is None:
        parser.add_argument("what", choices=whats)
    else:
        parser.add_argument("what", nargs="?", default=what_default, choices=whats,
                            help=f"default {what_default}")
    parser.add_argument("--samples", type=sample_count, default=N_SAMPLES,
                        help=f"mc: seeds 1..N, at least 2 (default {N_SAMPLES})")
    parser.add_argument("--workers", type=positive_int, default=None,
                        help=f"parallel ngspice runs (default: the cores, at most {MAX_WORKERS}; "
                        f"never more than the cores)")
    parser.add_argument("--out", default=None,
                        help=f"scan: the table (default {DEFAULT_SCAN}); mc: the tables' folder "
                        f"(default {DEFAULT_OUT}); figures: the tables read (default "
                        f"{COMMITTED}, the committed tables)")
    parser.add_argument("--png", default=DEFAULT_PNG,
                        help=f"mc: the histogram (default {DEFAULT_PNG})")
    parser.add_argument("--work", default=DEFAULT_WORK,
                        help=f"the runs' folders (default {DEFAULT_WORK})")


def out_of(args):
    """--out, else the default of the command: build/ for a run, the committed tables for
    figures."""
    if args.out is not None:
        return Path(args.out)
    return Path({"scan": DEFAULT_SCAN, "mc": DEFAULT_OUT, "figures": COMMITTED}[args.what])


def run(args, prog, command):
    """The command on parsed arguments; returns its exit status."""
    cores = os.cpu_count() or 1
    workers = args.workers or min(MAX_WORKERS, cores)
    if workers > cores:
        print(f"{prog}: --workers {workers}: this machine has {cores} cores", file=sys.stderr)
        return 2
    out = out_of(args)
    t0 = time.time()
    try:
        if args.what == "scan":
            check_out_file(out)
            frame = scan(out, args.work, workers=workers, command=command)
            print(f"trim: scan of {frame.corner.nunique()} corners x {frame.d1.nunique()} d1 "
                  f"x {frame.t.nunique()} codes in {time.time() - t0:.0f} s; {out}")
            return 0
        if args.what == "mc":
            check_out_folder(out)
            if args.png:
                check_out_file(args.png)
            mc_frame, drift = mc(list(range(1, args.samples + 1)), out, args.png, args.work,
                                 workers=workers, command=command)
            print(f"trim: {args.samples} samples in {time.time() - t0:.0f} s on {workers} "
                  f"workers; tables in {out}, histogram {args.png}")
        else:
            mc_frame, drift = read_tables(out, root=".")
        for name, value in figures(mc_frame, drift):
            print(f"{name} = {value:.6g}")
    except (TrimError, OutError, spice.SpiceError, kit.KitError) as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return interrupted(prog, "the trim runs were stopped and no table was written")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    prog = "python3 -m weave_ladder.gaincell.trim_mc"
    parser = Parser(prog=prog, description="The gain cell's offset trim: the routine over "
                    "fixed seeds at tt with its drift and cross-check (mc), the nominal scan "
                    "of every code at every corner (scan), or the figures of the mc tables.")
    add_arguments(parser)
    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    return run(args, prog, f"{prog} {' '.join(argv)}")


if __name__ == "__main__":
    sys.exit(main())
