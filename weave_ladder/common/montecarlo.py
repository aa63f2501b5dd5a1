"""Fixed-seed Monte Carlo of dac6, of the gain cell's pair of ladders and of the whole gain cell."""
import hashlib
import math
import re
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd

from weave_ladder.common import kit, spice, tables
from weave_ladder.common.args import (Parser, UsageError, interrupted, positive_int,
                                      sample_count)
from weave_ladder.common.corners import CORNERS, cap_section
from weave_ladder.common.files import OutError, check_out_folder, run_jobs, write_all
from weave_ladder.common.sizes import SizesError, load_sizes
from weave_ladder.common.tables import seeds_text

BITS = 6
N_CODES = 2 ** BITS
FULL_CODE = N_CODES - 1
PAIR_D1 = tuple(range(13, 51))
IIN_I0_A = 0.0
IIN_I1_A = 10e-6
VDD_V = 1.2
PROCESS = CORNERS["tt"].process
TEMP_C = CORNERS["tt"].temp_c
OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-9 noopiter"
N_SAMPLES = 200
MAX_WORKERS = 4
DIGITS = 10

# The ideal loop's residual moves the pair's gain by 1 / (LOOP_GAIN F2) of itself, at most
# 5e-7 at d1 = 13. A run whose residual over the input passes RESIDUAL_MAX fails.
LOOP_GAIN = 1e7
RESIDUAL_MAX = 1e-5

# CI short form. The floors are for values near zero, such as F(0) and dac6's offset (the
# ladder's leakage, nA or less, against 100s of nA in the cell).
SHORT_SEEDS = (1, 100, 200)
SHORT_REL = 1e-3
FLOOR = {"f": 1.0 / N_CODES, "offset_a": 1e-9, "gain": 1e-2}

KINDS = ("dac6", "pair", "cell")
FILES = {"dac6": "dac6_mc.csv", "pair": "pair_mc.csv", "cell": "cell_mc.csv"}
KEY = {"dac6": "code", "pair": "d1", "cell": "d1"}
VALUES = {"dac6": ("f", "offset_a"), "pair": ("gain",), "cell": ("gain", "offset_a")}
CODES = {"dac6": tuple(range(N_CODES)), "pair": PAIR_D1, "cell": PAIR_D1}
DEFAULT_NETLIST = "build/netlist/wl_dac6.spice"
DEFAULT_SIZES = "designs/dac6/sizes.toml"
DEFAULT_OUT = "build/mc"
COMMITTED = "data/mc"
DEFAULT_WORK = "build/mc/run"

# the cell deck, the gain bench with signoff's options (signoff/gaincell.toml)
CELL_NETLIST = "build/netlist/gaincell_gain.spice"
CELL_DATA = "gaincell_gain.txt"
CELL_CAP = cap_section(CORNERS["tt"].cap)
CELL_OPTIONS = "reltol=1e-6 abstol=1e-15 gmin=1e-15"
CELL_HEADER = ("iin_ac",)
CELL_SUBCKT_RE = re.compile(r"^\s*\.subckt\s+wl_gaincell\b", re.I | re.M)
DATA_FILE = "mc.txt"
HEADER_KEYS = ("netlist", "netlist_sha256", "sizes", "unit_w_um", "unit_l_um", "vref_v",
               "models", "iin_a", "seeds")
SUBCKT_RE = re.compile(r"^\s*\.subckt\s+wl_dac6\b", re.I | re.M)


class McError(RuntimeError):
    """Monte Carlo data that can't be made or used; the message says what and where."""


# -- the netlist and the sizes -----------------------------------------------------------------

def netlist_text(path, kind="dac6"):
    """The cell's subcircuit netlist; a missing file or one without `.subckt wl_dac6` fails, and
    for the cell deck one without `.subckt wl_gaincell`."""
    path = Path(path)
    if not path.is_file():
        raise McError(f"no netlist {path} (make it with `make netlists`)")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise McError(f"{path} is not a text netlist") from None
    if not SUBCKT_RE.search(text):
        raise McError(f"{path} holds no `.subckt wl_dac6`")
    if kind == "cell" and not CELL_SUBCKT_RE.search(text):
        raise McError(f"{path} holds no `.subckt wl_gaincell`")
    return text


def netlist_hash(text):
    """sha256 of the netlist's lines other than comments ('*' first), each stripped. xschem's
    comment lines name the schematic's absolute path, which differs between clones."""
    body = "\n".join(line.strip() for line in spice.without_own_models(text).splitlines()
                     if line.strip() and not line.lstrip().startswith("*"))
    return hashlib.sha256(body.encode()).hexdigest()


def design_values(sizes_path):
    """{'unit_w_um', 'unit_l_um', 'vref_v'} of the sizes file; a design of other than BITS
    bits fails (the decks drive b[5:0])."""
    try:
        sizes = load_sizes(sizes_path)
    except (SizesError, kit.KitError) as err:
        raise McError(str(err)) from None
    if sizes["cell"]["bits"] != BITS or sizes["cell"]["name"] != "wl_dac6":
        raise McError(f"{sizes_path}: the decks are for wl_dac6 of {BITS} bits, not "
                      f"{sizes['cell']['name']} of {sizes['cell']['bits']}")
    return {"unit_w_um": float(sizes["unit"]["w_um"]), "unit_l_um": float(sizes["unit"]["l_um"]),
            "vref_v": float(sizes["vref"]["v"])}


# -- the decks ---------------------------------------------------------------------------------

def bits_of(code):
    """[b5, ..., b0] of a code 0..63, each 0 or 1."""
    if not 0 <= code <= FULL_CODE:
        raise McError(f"code {code} is outside 0..{FULL_CODE}")
    return [(code >> k) & 1 for k in range(BITS - 1, -1, -1)]


def _bit_nodes(prefix):
    return " ".join(f"{prefix}{k}" for k in range(BITS - 1, -1, -1))


def _bit_sources(prefix):
    return [f"V{prefix}{k} {prefix}{k} 0 0" for k in range(BITS - 1, -1, -1)]


def _alter_bits(prefix, code):
    return [f"alter v{prefix}{k} dc = {VDD_V * b:g}"
            for k, b in zip(range(BITS - 1, -1, -1), bits_of(code))]


def _head(title, netlist, mismatch):
    section = "_mismatch" if mismatch else ""
    return [title, f"{spice.corner_lib_line(PROCESS)}{section}",
            f".include {Path(netlist).resolve()}", f".temp {TEMP_C}",
            "* noopiter: every op starts with gmin stepping from the previous op's solution; the",
            "* direct Newton fails now and then on the bit drivers' nodes, and its fallback",
            "* once hit a singular matrix (dac6 sample 14) and settled 2 pA off",
            f".option {OPTIONS}", f"Vdd vdd 0 {VDD_V}"]


def _control(seed, mismatch):
    lines = [".control", "set num_threads = 1", "set numdgt = 12"]
    if mismatch:
        lines += [f"setseed {seed}", "mc_source"]
    return lines


def dac6_deck(netlist, seed, vref_v, mismatch=True, codes=CODES["dac6"]):
    """The deck of one dac6 sample: codes (0..63) by `alter`, two input currents a code; it
    writes code, iout_i0 and iout_i1 lines ('name = value', A) to DATA_FILE.

    The codes are set by `alter` alone: a `reset`, or anything that parses the deck again,
    would draw new mismatch within the sample."""
    lines = _head(f"* weave-ladder dac6 Monte Carlo, sample seed {seed}: F(d) = dIout / dIin "
                  f"and Iout at zero input, every code", netlist, mismatch)
    lines += ["* out and dump at vref through 0 V sources; an ideal DC current into in",
              f"xdut vdd 0 in out dump {_bit_nodes('b')} wl_dac6",
              f"Vref vref 0 {vref_v}", "Vout out vref 0", "Vdump dump vref 0",
              f"Iin 0 in {IIN_I0_A}"] + _bit_sources("b")
    lines += _control(seed, mismatch)
    lines += [f"echo * dac6 data: per code, code iout_i0 iout_i1 (A) > {DATA_FILE}"]
    for code in codes:
        lines += _alter_bits("b", code)
        lines += [f"alter iin dc = {IIN_I0_A}", "op", f"let code = {code}",
                  f"print code >> {DATA_FILE}", "let iout_i0 = i(vout)",
                  f"print iout_i0 >> {DATA_FILE}",
                  f"alter iin dc = {IIN_I1_A}", "op", "let iout_i1 = i(vout)",
                  f"print iout_i1 >> {DATA_FILE}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pair_deck(netlist, seed, vref_v, mismatch=True, codes=CODES["pair"]):
    """The deck of one pair sample: d1 over d1_list by `alter`, CD2 at 63 - d1, two input
    currents a code; it writes d1, iout_i0, isense_i0, iout_i1 and isense_i1 lines."""
    lines = _head(f"* weave-ladder pair Monte Carlo, sample seed {seed}: gain d iout / d iin of "
                  f"two wl_dac6 in an ideal loop, d2 = 63 - d1", netlist, mismatch)
    lines += ["* CD1 (code d1) and CD2 (code d2): outs into vx, dumps at vref",
              f"x1 vdd 0 in1 vx vref {_bit_nodes('a')} wl_dac6",
              f"x2 vdd 0 in2 vx vref {_bit_nodes('c')} wl_dac6",
              f"Vref vref 0 {vref_v}", f"Iin 0 in1 {IIN_I0_A}",
              "* the ideal loop: vx held at vref by the sense source; its current (out1 + out2)",
              "* draws LOOP_GAIN times itself out of CD2's input (negative feedback)",
              "Vsense vx vref 0", "Vin2 in2 in2l 0", f"Floop in2l 0 Vsense {LOOP_GAIN:g}",
              "* the ideal output copy: iout = the current out of CD2's input",
              "Fout 0 nio Vin2 1", "Vio nio 0 0"] + _bit_sources("a") + _bit_sources("c")
    lines += _control(seed, mismatch)
    lines += [f"echo * pair data: per d1, d1 iout_i0 isense_i0 iout_i1 isense_i1 (A) "
              f"> {DATA_FILE}"]
    for d1 in codes:
        lines += _alter_bits("a", d1) + _alter_bits("c", FULL_CODE - d1)
        lines += [f"alter iin dc = {IIN_I0_A}", "op", f"let d1 = {d1}",
                  f"print d1 >> {DATA_FILE}", "let iout_i0 = i(vio)", "let isense_i0 = i(vsense)",
                  f"print iout_i0 >> {DATA_FILE}", f"print isense_i0 >> {DATA_FILE}",
                  f"alter iin dc = {IIN_I1_A}", "op", "let iout_i1 = i(vio)",
                  "let isense_i1 = i(vsense)",
                  f"print iout_i1 >> {DATA_FILE}", f"print isense_i1 >> {DATA_FILE}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cell_deck(netlist, seed, vref_v, mismatch=True, codes=CODES["cell"]):
    """The deck of one sample of the whole gain cell: the gain bench's own deck (`netlist`,
    build/netlist/gaincell_gain.spice: wl_gaincell with both dividers and the transconductor,
    every d1 = 13..50 in one run by alterparam and reset, each op from its nodesets, an ac at
    10 kHz with 1 A ac into iin) under the header that signoff would give it at tt: the lv MOS
    section (with mismatch: mos_tt_mismatch and `.option seed=SEED`, whose draw a reset keeps),
    the cap_cmim's cap_typ, 27 C, vdd. It writes gaincell_gain.txt. Its codes are the bench's
    own: every d1 of CODES["cell"] (a deck of fewer codes is not made)."""
    if tuple(codes) != CODES["cell"]:
        raise McError(f"the cell deck runs the gain bench's codes {seeds_text(CODES['cell'])} "
                      f"only")
    section = "_mismatch" if mismatch else ""
    seed_option = f"seed={seed} " if mismatch else ""
    lines = [f"* weave-ladder gain cell Monte Carlo, sample seed {seed}: the gain bench at "
             f"{PROCESS}, {TEMP_C} C, {VDD_V:g} V{'' if mismatch else ', no mismatch'}",
             f"{spice.corner_lib_line(PROCESS)}{section}", spice.cap_lib_line(CELL_CAP),
             f".option {seed_option}{CELL_OPTIONS}", f".temp {TEMP_C}",
             f".param vdd={VDD_V:g}",
             f"* the gain bench's deck ({netlist}), as xschem wrote it",
             spice.without_own_models(Path(netlist).read_text())]
    return "\n".join(lines)


# -- reading a run -----------------------------------------------------------------------------

RECORD_NAMES = {"dac6": ("iout_i0", "iout_i1"),
                "pair": ("iout_i0", "isense_i0", "iout_i1", "isense_i1"),
                "cell": ("vx_v", "fb_v", "iout_dc", "iout_re", "iout_im")}
DATA_KEY = {"dac6": "code", "pair": "d1", "cell": "code"}


def parse_line(line, where):
    """'name = value' -> (name, float); any other line, or a value that is not finite, fails."""
    parts = line.split("=")
    if len(parts) != 2 or not re.fullmatch(r"[a-z0-9_]+", parts[0].strip()):
        raise McError(f"{where}: not a 'name = value' line: {line.strip()!r}")
    try:
        value = float(parts[1])
    except ValueError:
        raise McError(f"{where}: bad number in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise McError(f"{where}: value is not finite: {line.strip()!r}")
    return parts[0].strip(), value


def read_data(lines, kind, codes, source="data"):
    """{code: {name: A}} of a run's data lines; a missing, repeated, foreign or incomplete
    code or name fails. The cell's data open with the header names (CELL_HEADER) once each,
    kept under the key None."""
    key, names = DATA_KEY[kind], RECORD_NAMES[kind]
    heads = CELL_HEADER if kind == "cell" else ()
    records, current, header = {}, None, {}
    for n, line in enumerate(lines, 1):
        where = f"{source}:{n}"
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        name, value = parse_line(line, where)
        if name in heads and not records and name not in header:
            header[name] = value
        elif name == key:
            current = int(round(value))
            if abs(value - current) > 1e-9 or current not in codes or current in records:
                raise McError(f"{where}: {key} {value!r} is not one of the deck's, or repeated")
            records[current] = {}
        elif name in names and current is not None and name not in records[current]:
            records[current][name] = value
        else:
            raise McError(f"{where}: {name} out of place")
    missing = [c for c in codes if c not in records]
    if missing:
        raise McError(f"{source}: {key} missing: {missing}")
    for c in codes:
        lack = [n for n in names if n not in records[c]]
        if lack:
            raise McError(f"{source}: {key} {c} lacks {', '.join(lack)}")
    lack = [n for n in heads if n not in header]
    if lack:
        raise McError(f"{source}: no {', '.join(lack)} before the first {key}")
    if heads:
        records[None] = header
    return records


def incremental(i0_a, i1_a):
    """d I / d Iin between the two input currents."""
    return (i1_a - i0_a) / (IIN_I1_A - IIN_I0_A)


def dac6_rows(records, seed):
    return [{"seed": seed, "code": d, "f": incremental(r["iout_i0"], r["iout_i1"]),
             "offset_a": r["iout_i0"]} for d, r in sorted(records.items())]


def pair_rows(records, seed, residual_max=RESIDUAL_MAX):
    """Rows of a pair run; a gain that is not positive or a loop residual past residual_max
    fails, naming the seed and d1."""
    rows = []
    for d1, r in sorted(records.items()):
        gain = incremental(r["iout_i0"], r["iout_i1"])
        residual = incremental(r["isense_i0"], r["isense_i1"])
        if not gain > 0:
            raise McError(f"pair seed {seed} d1 {d1}: gain {gain!r} is not positive: the loop "
                          f"is not closed with negative feedback")
        if not abs(residual) <= residual_max:
            raise McError(f"pair seed {seed} d1 {d1}: the loop's residual {residual:.3g} of the "
                          f"input exceeds {residual_max:g}")
        rows.append({"seed": seed, "d1": d1, "gain": gain})
    return rows


def cell_rows(records, seed):
    """Rows of a cell run: gain = |Iout / Iin| at 10 kHz (the ac's iout over iin_ac), offset_a
    = the output's DC current at zero input; an iin_ac of 0 or a gain that is not positive
    fails, naming the seed and d1."""
    iin = records[None]["iin_ac"]
    if iin == 0:
        raise McError(f"cell seed {seed}: iin_ac is 0")
    rows = []
    for d1, r in sorted((c, r) for c, r in records.items() if c is not None):
        gain = abs(complex(r["iout_re"], r["iout_im"]) / iin)
        if not gain > 0:
            raise McError(f"cell seed {seed} d1 {d1}: no output at 10 kHz")
        rows.append({"seed": seed, "d1": d1, "gain": gain, "offset_a": r["iout_dc"]})
    return rows


def run_sample(job):
    """One sample: write the deck into its folder, run ngspice, read its rows."""
    kind, netlist, seed, folder, vref_v, mismatch, codes = job
    make = {"dac6": dac6_deck, "pair": pair_deck, "cell": cell_deck}[kind]
    spice.run(make(netlist, seed, vref_v, mismatch, codes), folder, name="mc")
    data_file = CELL_DATA if kind == "cell" else DATA_FILE
    path = Path(folder) / data_file
    if not path.is_file():
        raise McError(f"the run in {folder} wrote no {data_file}")
    records = read_data(path.read_text().splitlines(), kind, codes, str(path))
    rows = {"dac6": dac6_rows, "pair": pair_rows, "cell": cell_rows}[kind]
    return rows(records, seed)


def monte_carlo(kind, seeds, work_dir, netlist, vref_v, workers=MAX_WORKERS, mismatch=True,
                progress=True, codes=None):
    """Every sample of `seeds` of deck `kind` on `workers` processes (codes: all the deck's
    unless given; a nominal deck without mismatch where mismatch is False); a DataFrame
    sorted by seed and code."""
    if kind not in KINDS:
        raise McError(f"no deck '{kind}': {', '.join(KINDS)}")
    codes = tuple(CODES[kind] if codes is None else codes)
    foreign = sorted(set(codes) - set(CODES[kind]))
    if foreign or not codes:
        raise McError(f"{kind}: codes {foreign or 'none'} are not the deck's "
                      f"({seeds_text(CODES[kind])})")
    netlist_text(netlist, kind)
    jobs = [(kind, str(netlist), s, str(Path(work_dir) / f"{kind}_s{s}"), vref_v, mismatch,
             codes) for s in seeds]
    t0 = time.time()

    def report(count, _job):
        if progress and (count % 10 == 0 or count == len(jobs)):
            print(f"montecarlo: {kind} {count}/{len(jobs)} samples, {time.time() - t0:.0f} s",
                  file=sys.stderr)

    rows = [row for sample in run_jobs(run_sample, jobs, workers, report) for row in sample]
    frame = pd.DataFrame(rows, columns=["seed", KEY[kind], *VALUES[kind]])
    return frame.sort_values(["seed", KEY[kind]]).reset_index(drop=True)


# -- tables ------------------------------------------------------------------------------------

def header_lines(kind, command, netlist, sizes_path, design, seeds):
    what = {"dac6": "dac6 Monte Carlo: per sample (seed) and code, f = dIout / dIin between "
                    "the two input currents and offset_a = Iout at the first (A); out and dump "
                    "at vref.",
            "pair": "pair Monte Carlo: per sample (seed) and d1, gain = d iout / d iin of CD1 "
                    "at d1 and CD2 at 63 - d1 in an ideal loop; dumps at vref.",
            "cell": "cell Monte Carlo: the gain bench of the whole gain cell wl_gaincell per "
                    "sample (seed) and d1: gain = |Iout / Iin| at 10 kHz and offset_a = Iout "
                    "at zero input (A); iout at vref."}[kind]
    if kind == "cell":
        models = (f"cornerMOSlv.lib mos_{PROCESS}_mismatch and cornerCAP.lib {CELL_CAP}, "
                  f"{TEMP_C} C, .option seed=SEED")
        options, iin = CELL_OPTIONS, "dc 0 ac 1"
    else:
        models = (f"cornerMOSlv.lib mos_{PROCESS}_mismatch, {TEMP_C} C, setseed SEED and "
                  f"mc_source")
        options, iin = OPTIONS, f"{IIN_I0_A:g} {IIN_I1_A:g}"
    return [f"Generated by `{command}` (weave_ladder/common/montecarlo.py); do not edit. "
            f"Made again by `make mc-long`.",
            what,
            f"netlist: {netlist}",
            f"netlist_sha256: {netlist_hash(netlist_text(netlist, kind))}",
            f"sizes: {sizes_path}",
            f"unit_w_um: {design['unit_w_um']:g}",
            f"unit_l_um: {design['unit_l_um']:g}",
            f"vref_v: {design['vref_v']:g}",
            f"models: {models}",
            f"options: {options}",
            f"iin_a: {iin}",
            f"seeds: {seeds_text(seeds)}"]


def parse_header(lines):
    """{key: text} of the '# key: value' lines at the head of a table."""
    out = {}
    for line in lines:
        if not line.startswith("#"):
            break
        m = re.fullmatch(r"#\s*([a-z0-9_]+):\s*(.*)", line.strip())
        if m:
            out[m.group(1)] = m.group(2).strip()
    return out


def check_frame(frame, kind, where):
    """Columns, whole seeds and codes, finite values, each seed with every code once."""
    key = KEY[kind]
    want = ["seed", key, *VALUES[kind]]
    if list(frame.columns) != want:
        raise McError(f"{where}: columns {list(frame.columns)}, not {want}")
    if frame.empty:
        raise McError(f"{where}: no row")
    try:
        nums = frame.to_numpy(dtype=float)
    except (TypeError, ValueError):
        raise McError(f"{where}: a value is not a number") from None
    if not np.isfinite(nums).all():
        raise McError(f"{where}: a value is missing or not finite")
    for col in ("seed", key):
        if (np.round(frame[col]) != frame[col]).any():
            raise McError(f"{where}: a {col} is not a whole number")
    codes = set(CODES[kind])
    for seed, grp in frame.groupby("seed", sort=True):
        have = sorted(int(c) for c in grp[key])
        if have != sorted(codes):
            raise McError(f"{where}: seed {int(seed)} has {key}s {seeds_text(have)}, not "
                          f"{seeds_text(codes)} once each")


def netlist_of(kind, netlist=DEFAULT_NETLIST, cell_netlist=CELL_NETLIST):
    """The netlist a deck reads: the cell's gain bench for the cell, wl_dac6's otherwise."""
    return cell_netlist if kind == "cell" else netlist


def read_table(path, kind, netlist=None, sizes_path=DEFAULT_SIZES):
    """(frame, header) of a committed table. A missing, cut-short or garbled table fails, and
    so does one whose netlist hash, unit or vref differ from the current netlist (netlist_of
    the kind unless given) and sizes."""
    netlist = netlist_of(kind) if netlist is None else netlist
    frame, lines = tables.read_csv(path, McError, " (make it with `make mc-long`)")
    header = parse_header(lines)
    lack = [k for k in HEADER_KEYS if k not in header]
    if lack:
        raise McError(f"{path}: its header lacks {', '.join(lack)}")
    check_frame(frame, kind, str(path))
    frame = frame.astype({"seed": int, KEY[kind]: int})
    if header["seeds"] != seeds_text(frame.seed):
        raise McError(f"{path}: its header names seeds {header['seeds']}, its rows hold "
                      f"{seeds_text(frame.seed)}")
    now = netlist_hash(netlist_text(netlist, kind))
    if header["netlist_sha256"] != now:
        raise McError(f"{path} was made from another netlist (sha256 "
                      f"{header['netlist_sha256'][:12]}..., {netlist} now {now[:12]}...): the "
                      f"data belong to other sizes; make them again with `make mc-long`")
    design = design_values(sizes_path)
    for k, v in design.items():
        try:
            same = math.isclose(float(header[k]), v, rel_tol=1e-9)
        except ValueError:
            raise McError(f"{path}: header {k} {header[k]!r} is not a number") from None
        if not same:
            raise McError(f"{path} was made with {k} = {header[k]}, {sizes_path} now says "
                          f"{v:g}: make the data again with `make mc-long`")
    return frame, header


# -- the CI short form -------------------------------------------------------------------------

def compare(kind, fresh, committed, rel=SHORT_REL):
    """[message] of every fresh value that differs from the committed one by more than rel of
    the committed value's size (at least FLOOR of its column), and of every fresh row that the
    committed table lacks; each message names deck, seed and code."""
    key = KEY[kind]
    out = []
    merged = fresh.merge(committed, on=["seed", key], how="left", suffixes=("", "_c"),
                         indicator=True)
    for r in merged.to_dict("records"):
        where = f"{kind} seed {int(r['seed'])} {key} {int(r[key])}"
        if r["_merge"] != "both":
            out.append(f"{where}: not in the committed table")
            continue
        for col in VALUES[kind]:
            a, b = r[col], r[f"{col}_c"]
            tol = rel * max(abs(b), FLOOR[col])
            if not abs(a - b) <= tol:
                out.append(f"{where} {col}: {a:.10g} against {b:.10g} committed "
                           f"(differs by {abs(a - b):.3g}, allowed {tol:.3g})")
    return out


def short_form(data_dir, work_dir, netlist=DEFAULT_NETLIST, sizes_path=DEFAULT_SIZES,
               seeds=SHORT_SEEDS, workers=MAX_WORKERS, kinds=KINDS, cell_netlist=CELL_NETLIST):
    """Run `seeds` of the decks of `kinds` (default all three) again and compare them with the
    committed tables; any difference, a committed table that can't be read or lacks a seed
    fails with McError."""
    vref_v = design_values(sizes_path)["vref_v"]
    messages = []
    for kind in kinds:
        deck_netlist = netlist_of(kind, netlist, cell_netlist)
        committed, _ = read_table(Path(data_dir) / FILES[kind], kind, deck_netlist, sizes_path)
        lack = sorted(set(seeds) - set(committed.seed))
        if lack:
            raise McError(f"{Path(data_dir) / FILES[kind]} holds no seed {seeds_text(lack)}")
        fresh = monte_carlo(kind, seeds, work_dir, deck_netlist, vref_v, workers,
                            progress=False)
        messages += compare(kind, fresh, committed)
    if messages:
        raise McError(f"{len(messages)} values differ from the committed Monte Carlo:\n  "
                      + "\n  ".join(messages))


# -- figures -----------------------------------------------------------------------------------

def f_matrix(frame):
    """F as an array [sample, code] (rows sorted by seed) and the seeds."""
    table = frame.pivot(index="seed", columns="code", values="f").sort_index()
    return table.to_numpy(), list(table.index)


def dnl_lsb(f):
    """DNL of every step, [sample, step d - 1 -> d] in LSB: N (F(d) - F(d - 1)) - 1."""
    return N_CODES * np.diff(f, axis=1) - 1


def worst_dnl(frame, seeds=None):
    """(|DNL| worst in LSB, its seed, its code d of the step d - 1 -> d) over `seeds`."""
    if seeds is not None:
        frame = frame[frame.seed.isin(list(seeds))]
    if frame.empty:
        raise McError("no sample for a worst DNL")
    f, have = f_matrix(frame)
    dnl = np.abs(dnl_lsb(f))
    i, j = np.unravel_index(int(np.argmax(dnl)), dnl.shape)
    return float(dnl[i, j]), int(have[i]), int(j + 1)


def sigma_f(frame, code):
    f, _ = f_matrix(frame)
    return float(np.std(f[:, code], ddof=1))


def sigma_step_lsb(frame, code):
    """N times the sample sigma of the step F(code) - F(code - 1), LSB."""
    f, _ = f_matrix(frame)
    return float(N_CODES * np.std(f[:, code] - f[:, code - 1], ddof=1))


def sigma_gain_db(frame, d1):
    gains = frame[frame.d1 == d1].gain.to_numpy()
    if len(gains) < 2:
        raise McError(f"fewer than two samples at d1 {d1}")
    return float(np.std(20 * np.log10(gains), ddof=1))


def offset_na(frame, d1):
    """(mean, sample sigma) of the cell's output offset at d1, nA."""
    offsets_na = frame[frame.d1 == d1].offset_a.to_numpy() * 1e9
    if len(offsets_na) < 2:
        raise McError(f"fewer than two samples at d1 {d1}")
    return float(np.mean(offsets_na)), float(np.std(offsets_na, ddof=1))


def figures(dac6=None, pair=None, cell=None):
    """[(name, value)] for information: sigmas of F and of two steps, the worst DNL, the
    sigma of the pair's and of the cell's gain in dB, the cell's output offset."""
    out = []
    if dac6 is not None:
        out += [(f"sigma_f_{d}", sigma_f(dac6, d)) for d in (13, 32, 63)]
        out += [(f"sigma_step_{d - 1}_{d}_lsb", sigma_step_lsb(dac6, d)) for d in (32, 16)]
        n = sorted(int(s) for s in dac6.seed.unique())
        for seeds in ([s for s in n if s <= 40], n):
            v, s, d = worst_dnl(dac6, seeds)
            tag = f"seeds_{seeds[0]}_{seeds[-1]}"
            out += [(f"dnl_worst_lsb_{tag}", v), (f"dnl_worst_{tag}_at_seed", s),
                    (f"dnl_worst_{tag}_at_d", d)]
    if pair is not None:
        out += [(f"sigma_gain_db_d1_{d}", sigma_gain_db(pair, d)) for d in (13, 32, 50)]
    if cell is not None:
        for d in (13, 32, 50):
            mean, sigma = offset_na(cell, d)
            out += [(f"cell_sigma_gain_db_d1_{d}", sigma_gain_db(cell, d)),
                    (f"cell_offset_mean_na_d1_{d}", mean), (f"cell_offset_sigma_na_d1_{d}", sigma)]
    return out


# -- the command -------------------------------------------------------------------------------

def run_and_write(kinds, seeds, out, work, netlist, sizes_path, workers, command,
                  cell_netlist=CELL_NETLIST):
    """Run the decks of `kinds` and write their tables (all written only after every run has
    been read); returns ({kind: frame}, seconds)."""
    design = design_values(sizes_path)
    t0 = time.time()
    frames, files = {}, {}
    for kind in kinds:
        deck_netlist = netlist_of(kind, netlist, cell_netlist)
        frames[kind] = monte_carlo(kind, seeds, Path(work), deck_netlist, design["vref_v"],
                                   workers)
        files[Path(out) / FILES[kind]] = tables.csv_text(
            frames[kind], header_lines(kind, command, deck_netlist, sizes_path, design, seeds),
            DIGITS)
    write_all(files)
    return frames, time.time() - t0


def add_arguments(parser):
    parser.add_argument("what", choices=("dac6", "pair", "cell", "all", "figures"),
                        help="the deck(s) to run, or `figures` of the tables in --out")
    parser.add_argument("--samples", type=sample_count, default=N_SAMPLES,
                        help=f"samples, seeds 1..N, at least 2 (default {N_SAMPLES})")
    parser.add_argument("--workers", type=positive_int, default=MAX_WORKERS,
                        help=f"parallel ngspice runs (default and most {MAX_WORKERS})")
    parser.add_argument("--out", default=None,
                        help=f"the tables' folder (default {DEFAULT_OUT}; figures read "
                        f"{COMMITTED}, the committed tables)")
    parser.add_argument("--netlist", default=DEFAULT_NETLIST, help=f"default {DEFAULT_NETLIST}")
    parser.add_argument("--cell-netlist", default=CELL_NETLIST,
                        help=f"the cell deck's (default {CELL_NETLIST})")
    parser.add_argument("--sizes", default=DEFAULT_SIZES, help=f"default {DEFAULT_SIZES}")
    parser.add_argument("--work", default=DEFAULT_WORK, help=f"the runs' folders "
                        f"(default {DEFAULT_WORK})")


def out_of(args):
    """The tables' folder: --out, else the committed tables for figures and build/ for runs."""
    if args.out is not None:
        return Path(args.out)
    return Path(COMMITTED if args.what == "figures" else DEFAULT_OUT)


def run(args, prog, command):
    """The command on parsed arguments; returns its exit status."""
    if args.workers > MAX_WORKERS:
        print(f"{prog}: --workers {args.workers}: at most {MAX_WORKERS}", file=sys.stderr)
        return 2
    out = out_of(args)
    try:
        if args.what == "figures":
            frames = {k: read_table(out / FILES[k], k,
                                    netlist_of(k, args.netlist, args.cell_netlist),
                                    args.sizes)[0] for k in KINDS}
        else:
            check_out_folder(out)
            kinds = KINDS if args.what == "all" else (args.what,)
            seeds = list(range(1, args.samples + 1))
            frames, elapsed = run_and_write(kinds, seeds, out, args.work, args.netlist,
                                            args.sizes, args.workers, command,
                                            args.cell_netlist)
            print(f"montecarlo: {', '.join(kinds)}: {len(seeds)} samples in {elapsed:.1f} s on "
                  f"{args.workers} workers; tables in {out}")
        for name, value in figures(frames.get("dac6"), frames.get("pair"), frames.get("cell")):
            print(f"{name} = {value:.6g}")
    except (McError, OutError, spice.SpiceError, kit.KitError) as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return interrupted(prog, "the Monte Carlo runs were stopped and no table was written")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    prog = "python3 -m weave_ladder.common.montecarlo"
    parser = Parser(prog=prog, description="Fixed-seed Monte Carlo of dac6, of the pair of "
                    "ladders in an ideal loop and of the whole gain cell at tt: the data of the "
                    "prediction test.")
    add_arguments(parser)
    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    return run(args, prog, f"{prog} {' '.join(argv)}")


if __name__ == "__main__":
    sys.exit(main())
