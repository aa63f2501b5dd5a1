"""Mismatch of the kit's lv MOS devices from the tool's own fixed-seed Monte Carlo, and its law."""
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd
from scipy import optimize, stats

from weave_ladder.char import characterise
from weave_ladder.common import kit, spice, tables
from weave_ladder.common.args import (Parser, UsageError, interrupted, positive_int,
                                      sample_count)
from weave_ladder.common.files import OutError, check_out_folder, run_jobs, write_all
from weave_ladder.common.tables import seeds_text

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
N_SAMPLES = 200
CONFIDENCE = 0.95
DIGITS = 7
PROG = "weave-ladder mismatch"
DEFAULT_OUT = "build/mismatch"
DEFAULT_WORK = "build/mismatch/run"

# grid, and the unit geometry of the corner runs and the short form
W_UM = (0.5, 1.0, 3.125, 10.0)
L_UM = (0.13, 0.5, 1.0, 4.0, 10.0)
UNIT_WL_UM = (3.125, 4.0)
CORNERS = {"tt_27": ("tt", 27), "ss_m40": ("ss", -40), "ff_125": ("ff", 125)}

# bias of the triode sweep, the ladder's op and saturation
VDD_V = 1.2
VGS_STEP_V = 0.01
VDS_TRIODE_V = 0.01
LADDER_VREF_V = 0.35
LADDER_VDS_V = 0.001
SAT_VGS_V = 0.6
SAT_VDS_V = 0.6

# quantities and the law
QUANTITIES = ("vt", "beta", "g", "isat")
UNITS = {"vt": "mV", "beta": "%", "g": "%", "isat": "%"}
LAW = {"vt": ("a",), "beta": ("a", "s_w", "s_l"), "g": ("a", "s_w", "s_l")}
FIT_QUANTITIES = tuple(LAW)
# The law is fitted from L = 0.5 um up. At 0.13 um the kit's dL moves V_T through the
# short-channel roll-off, which no 1 / L term holds. Those rows are kept but not fitted.
FIT_L_MIN_UM = 0.5
MIN_DISTINCT = 3


class MismatchError(RuntimeError):
    """Monte Carlo data or a fit that can't be used; the message says what and where."""


# -- the grid and the deck ---------------------------------------------------------------------

def grid(w_list=W_UM, l_list=L_UM, devices=tuple(DEVICES)):
    """[(device, w_um, l_um)] of every pair in a sample's deck."""
    return [(d, w, l) for d in devices for w in w_list for l in l_list]


def _inst(device, k, side):
    return f"x{device[0]}{k}{side}"


def ids_save(device, k, side):
    """The save name of a device's channel current (the PSP model's ids)."""
    return f"@n.{_inst(device, k, side)}.n{DEVICES[device]}[ids]"


def ids_vector(device, k, side):
    """That current's vector name in the raw file."""
    return f"i({ids_save(device, k, side)})"


def mismatch_lib(process):
    """The .lib line of the kit's lv MOS mismatch section for process tt, ss or ff."""
    line = spice.corner_lib_line(process)
    return f"{line}_mismatch"


def deck(pairs, seed, corner="tt_27", mismatch=True):
    """The ngspice deck of one sample: a pair of every geometry, triode sweeps of V_GS (NMOS,
    then PMOS), an op at the ladder's bias and one in saturation; each writes its raw file."""
    if corner not in CORNERS:
        raise MismatchError(f"no corner '{corner}': {sorted(CORNERS)}")
    process, temp_c = CORNERS[corner]
    lib = mismatch_lib(process) if mismatch else spice.corner_lib_line(process)
    lines = [f"* weave-ladder mismatch: sample seed {seed}, corner {corner}, "
             f"{len(pairs)} pairs", lib, f".temp {temp_c}",
             ".option abstol=1e-13 reltol=1e-6",
             f"Vgn gn 0 0", f"Vdn dn 0 {VDS_TRIODE_V}", "Vsn sn 0 0", "Vbn bn 0 0",
             f"Vgp gp 0 0", f"Vdp dp 0 {-VDS_TRIODE_V}", "Vsp sp 0 0", "Vbp bp 0 0"]
    for k, (device, w, l) in enumerate(pairs):
        letter = device[0]
        for side in "ab":
            lines.append(f"{_inst(device, k, side)} d{letter} g{letter} s{letter} b{letter} "
                         f"{DEVICES[device]} w={w}u l={l}u ng=1 m=1")
    saves = " ".join(ids_save(d, k, s) for k, (d, _, _) in enumerate(pairs) for s in "ab")
    vov_v = VDD_V - LADDER_VREF_V
    lines += [".control", "set num_threads = 1", "set filetype = binary",
              f"setseed {seed}", "mc_source", f"save {saves}",
              f"dc vgn 0 {VDD_V} {VGS_STEP_V}", "write tri_n.raw",
              f"dc vgp 0 {-VDD_V} {-VGS_STEP_V}", "write tri_p.raw",
              # the ladder's bias: gate at vdd, source at vref, bulk at vss, V_DS small
              f"alter vsn dc = {LADDER_VREF_V}", f"alter vdn dc = {LADDER_VREF_V + LADDER_VDS_V}",
              f"alter vgn dc = {VDD_V}",
              f"alter vbp dc = {LADDER_VREF_V}", f"alter vdp dc = {-LADDER_VDS_V}",
              f"alter vgp dc = {-vov_v}",
              "op", "write ladder.raw",
              "alter vsn dc = 0", f"alter vdn dc = {SAT_VDS_V}", f"alter vgn dc = {SAT_VGS_V}",
              "alter vbp dc = 0", f"alter vdp dc = {-SAT_VDS_V}", f"alter vgp dc = {-SAT_VGS_V}",
              "op", "write sat.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


# -- reading one sample ------------------------------------------------------------------------

def vt_beta(vgs_v, id_a, vds_v=VDS_TRIODE_V):
    """(V_T in V, beta in A/V^2) of one triode sweep by linear extrapolation at largest gm."""
    vgs_v = np.asarray(vgs_v, dtype=float)
    id_a = np.abs(np.asarray(id_a, dtype=float))
    if len(vgs_v) < 5 or len(vgs_v) != len(id_a) or not np.isfinite(id_a).all():
        raise MismatchError("a triode sweep with too few or non-finite points")
    gm = (id_a[2:] - id_a[:-2]) / (vgs_v[2:] - vgs_v[:-2])
    k = int(np.argmax(gm)) + 1
    if not gm[k - 1] > 0 or k in (1, len(vgs_v) - 2):
        raise MismatchError("the triode sweep's largest gm lies at its end: no V_T")
    vt = vgs_v[k] - id_a[k] / gm[k - 1] - vds_v / 2
    return float(vt), float(gm[k - 1] / vds_v)


def rel_pct(a, b):
    """(a - b) over the pair's mean, in %."""
    return 100.0 * (a - b) / (0.5 * (a + b))


def read_sample(folder, pairs, seed):
    """[dict] one row a pair: device, w_um, l_um, seed and the four pair deltas."""
    folder = Path(folder)
    names = [ids_vector(d, k, s) for k, (d, _, _) in enumerate(pairs) for s in "ab"]
    by_device = {}
    npts = int(round(VDD_V / VGS_STEP_V)) + 1
    sweep = "v(v-sweep)"
    for device, raw_name in (("nmos", "tri_n.raw"), ("pmos", "tri_p.raw")):
        mine = [n for n, (d, _, _) in zip(names, [p for p in pairs for _ in "ab"]) if d == device]
        if mine:
            by_device[device] = spice.read_raw(folder / raw_name, [sweep] + mine, npts)
    ladder = spice.read_raw(folder / "ladder.raw", names, 1)
    sat = spice.read_raw(folder / "sat.raw", names, 1)
    rows = []
    for k, (device, w, l) in enumerate(pairs):
        tri = by_device[device]
        vgs = np.abs(np.asarray(tri[sweep]))
        vals = {}
        for side in "ab":
            name = ids_vector(device, k, side)
            vt, beta = vt_beta(vgs, tri[name])
            g = abs(ladder[name][0]) / LADDER_VDS_V
            isat = abs(sat[name][0])
            vals[side] = (vt, beta, g, isat)
        (vta, ba, ga, ia), (vtb, bb, gb, ib) = vals["a"], vals["b"]
        rows.append({"device": device, "w_um": w, "l_um": l, "seed": seed,
                     "dvt_mv": 1e3 * (vta - vtb), "dbeta_pct": rel_pct(ba, bb),
                     "dg_pct": rel_pct(ga, gb), "disat_pct": rel_pct(ia, ib)})
    return rows


def run_sample(args):
    """One sample: write the deck into its folder, run ngspice, read the rows."""
    pairs, seed, folder, corner, mismatch = args
    spice.run(deck(pairs, seed, corner, mismatch), folder, name="mc")
    return seed, read_sample(folder, pairs, seed)


def monte_carlo(pairs, seeds, work_dir, corner="tt_27", workers=None, mismatch=True,
                progress=True):
    """Every sample of `seeds` on `workers` processes (default: all cores); a DataFrame of
    the pair deltas, sorted by device, W, L and seed."""
    workers = workers or os.cpu_count() or 1
    jobs = [(tuple(pairs), s, str(Path(work_dir) / f"{corner}_s{s}"), corner, mismatch)
            for s in seeds]

    def report(count, _job):
        if progress and (count % 10 == 0 or count == len(jobs)):
            print(f"mismatch: {corner} {count}/{len(jobs)} samples", file=sys.stderr)

    rows = [row for _seed, sample in run_jobs(run_sample, jobs, workers, report)
            for row in sample]
    frame = pd.DataFrame(rows)
    return frame.sort_values(["device", "w_um", "l_um", "seed"]).reset_index(drop=True)


# -- sigma per geometry ----------------------------------------------------------------------

SAMPLE_COLUMNS = ("device", "w_um", "l_um", "seed", "dvt_mv", "dbeta_pct", "dg_pct",
                  "disat_pct")
DELTA_OF = {"vt": "dvt_mv", "beta": "dbeta_pct", "g": "dg_pct", "isat": "disat_pct"}


def sigma_interval(s, n, confidence=CONFIDENCE):
    """The chi-square interval (lo, hi) of a normal sigma whose sample value is s of n draws."""
    if n < 2:
        raise MismatchError(f"a sigma needs two samples or more, not {n}")
    alpha = 1 - confidence
    lo = s * math.sqrt((n - 1) / stats.chi2.ppf(1 - alpha / 2, n - 1))
    hi = s * math.sqrt((n - 1) / stats.chi2.ppf(alpha / 2, n - 1))
    return lo, hi


def sigma_table(samples):
    """One row a geometry: N, seeds, and for each quantity the mean pair delta, one device's
    sigma (the pair's sample sigma over sqrt(2)) and its 95 % interval."""
    check_samples(samples)
    rows = []
    for (device, w, l), group in samples.groupby(["device", "w_um", "l_um"], sort=True):
        n = len(group)
        row = {"device": device, "w_um": w, "l_um": l, "area_um2": w * l, "n": n,
               "seeds": seeds_text(group["seed"])}
        for q in QUANTITIES:
            d = group[DELTA_OF[q]].to_numpy()
            s = float(np.std(d, ddof=1)) / math.sqrt(2)
            lo, hi = sigma_interval(s, n)
            row.update({f"mean_{q}": float(np.mean(d)), f"sigma_{q}": s,
                        f"sigma_{q}_lo": lo, f"sigma_{q}_hi": hi})
        rows.append(row)
    return pd.DataFrame(rows)


def check_samples(samples, where="samples"):
    """A sample table with every column, finite numbers and no repeated (geometry, seed)."""
    missing = [c for c in SAMPLE_COLUMNS if c not in samples.columns]
    if missing:
        raise MismatchError(f"{where}: no column {', '.join(missing)}")
    if samples.empty:
        raise MismatchError(f"{where}: no sample")
    nums = samples[[c for c in SAMPLE_COLUMNS if c != "device"]]
    try:
        finite = np.isfinite(nums.to_numpy(dtype=float)).all()
    except (TypeError, ValueError):
        raise MismatchError(f"{where}: a value is not a number") from None
    if not finite:
        raise MismatchError(f"{where}: a value is not a finite number")
    if not samples["device"].isin(list(DEVICES)).all():
        raise MismatchError(f"{where}: a device other than {sorted(DEVICES)}")
    dup = samples.duplicated(["device", "w_um", "l_um", "seed"])
    if dup.any():
        r = samples[dup].iloc[0]
        raise MismatchError(f"{where}: sample seed {r['seed']} of {r['device']} "
                            f"{r['w_um']}/{r['l_um']} um is there twice")


# -- the law and its fit -----------------------------------------------------------------------

def sigma_of(coef, w_um, l_um, m=1):
    """One device's sigma at W, L (um) from the law's coefficients {'a', 's_w', 's_l'} (the
    missing ones zero): sqrt(a^2 / (m W L) + s_w^2 / W^2 + s_l^2 / L^2). m is the device's
    multiplier as the kit's mismatch subcircuits take it: one draw a device, its area terms
    scaled by 1 / sqrt(m W L), its dW and dL not (so the edge terms do not shrink with m). The
    engine and the fit both use this function."""
    w_um = np.asarray(w_um, dtype=float)
    l_um = np.asarray(l_um, dtype=float)
    var = coef.get("a", 0.0) ** 2 / (m * w_um * l_um) + coef.get("s_w", 0.0) ** 2 / w_um ** 2 \
        + coef.get("s_l", 0.0) ** 2 / l_um ** 2
    return np.sqrt(var)


def _basis(terms, w, l):
    cols = {"a": 1 / (w * l), "s_w": 1 / w ** 2, "s_l": 1 / l ** 2}
    return np.column_stack([cols[t] for t in terms])


def check_grid(w_um, l_um):
    """Refuse a grid whose widths or lengths are too few to tell the area and edge terms apart."""
    nw, nl = len(set(np.round(w_um, 9))), len(set(np.round(l_um, 9)))
    if nw < MIN_DISTINCT or nl < MIN_DISTINCT:
        raise MismatchError(f"the grid has {nw} widths and {nl} lengths; the fit needs "
                            f"{MIN_DISTINCT} of each, else its area term and W and L edge "
                            f"terms can't be told apart")


def fit_law(w_um, l_um, sigma, n, terms=("a", "s_w", "s_l")):
    """Weighted least squares of sigma^2 = sum_t coef_t^2 basis_t(W, L).

    Each variance is weighted by its own spread, sqrt(2 / (N - 1)) sigma_model^2 (iterated
    twice from the data's own variances). Returns {'terms': {t: {'value', 'lo', 'hi'}},
    'chi2_per_dof', 'residuals_pct'} with 95 % intervals; the coefficients in the unit of
    sigma times um."""
    w = np.asarray(w_um, dtype=float)
    l = np.asarray(l_um, dtype=float)
    s = np.asarray(sigma, dtype=float)
    n = np.asarray(n, dtype=float)
    if not (len(w) == len(l) == len(s) == len(n)) or len(w) == 0:
        raise MismatchError("fit: W, L, sigma and N differ in length or are empty")
    if not (np.isfinite(s).all() and (s > 0).all() and (n >= 2).all()):
        raise MismatchError("fit: a sigma that is not a positive number, or N under 2")
    check_grid(w, l)
    if len(w) <= len(terms):
        raise MismatchError(f"fit: {len(w)} geometries for {len(terms)} coefficients")
    basis = _basis(terms, w, l)
    var = s ** 2
    model = var.copy()
    for _ in range(3):
        spread = model * np.sqrt(2.0 / (n - 1))
        solution = optimize.lsq_linear(basis / spread[:, None], var / spread, bounds=(0, np.inf),
                                  method="bvls")
        model = basis @ solution.x
        if not (model > 0).all():
            raise MismatchError("fit: the law gives a zero variance at a grid geometry")
    spread = model * np.sqrt(2.0 / (n - 1))
    a = basis / spread[:, None]
    resid = (var - model) / spread
    dof = len(w) - len(terms)
    chi2 = float(resid @ resid) / dof
    cov = np.linalg.pinv(a.T @ a) * max(chi2, 1.0)
    z = stats.norm.ppf(0.5 + CONFIDENCE / 2)
    out = {}
    for i, t in enumerate(terms):
        p, dp = float(solution.x[i]), float(math.sqrt(max(cov[i, i], 0.0)))
        out[t] = {"value": math.sqrt(p), "lo": math.sqrt(max(p - z * dp, 0.0)),
                  "hi": math.sqrt(p + z * dp), "square": p, "square_sigma": dp}
    return {"terms": out, "chi2_per_dof": chi2,
            "residuals_pct": [float(x) for x in 100 * (s / np.sqrt(model) - 1)]}


def coefficients(fit):
    """{'a': value, ...} of a fit's terms."""
    return {t: v["value"] for t, v in fit["terms"].items()}


def fit_rows(sigmas):
    """The geometries the law is fitted on: L >= FIT_L_MIN_UM."""
    return sigmas[sigmas.l_um >= FIT_L_MIN_UM - 1e-9]


def fit_all(sigmas):
    """{device: {quantity: fit}} of every quantity of FIT_QUANTITIES, on fit_rows."""
    out = {}
    for device, group in fit_rows(sigmas).groupby("device", sort=True):
        out[device] = {q: fit_law(group["w_um"], group["l_um"], group[f"sigma_{q}"], group["n"],
                                  LAW[q])
                       for q in FIT_QUANTITIES}
    return out


def fit_range(sigmas):
    """{'w_um': [lo, hi], 'l_um': [lo, hi]} of the geometries the law was fitted on."""
    rows = fit_rows(sigmas)
    return {"w_um": [float(rows.w_um.min()), float(rows.w_um.max())],
            "l_um": [float(rows.l_um.min()), float(rows.l_um.max())]}


def in_range(record, w_um, l_um):
    """Refuse a geometry outside the fitted law's range of a mismatch record."""
    span = record["fit_range"]
    for name, x in (("w_um", w_um), ("l_um", l_um)):
        lo, hi = span[name]
        if not lo - 1e-9 <= x <= hi + 1e-9:
            raise MismatchError(f"{name} = {x:g} is outside the mismatch law's range "
                                f"{lo:g}..{hi:g} (data/char/mismatch.json, fit_range)")
    return True


def outside_interval(sigmas, fits):
    """[(device, w_um, l_um, quantity, measured, fitted)] of geometries whose fitted sigma lies
    outside the measured sigma's 95 % interval."""
    out = []
    for r in fit_rows(sigmas).itertuples(index=False):
        for q in FIT_QUANTITIES:
            fitted = float(sigma_of(coefficients(fits[r.device][q]), r.w_um, r.l_um))
            lo, hi = getattr(r, f"sigma_{q}_lo"), getattr(r, f"sigma_{q}_hi")
            if not lo <= fitted <= hi:
                out.append((r.device, r.w_um, r.l_um, q, getattr(r, f"sigma_{q}"), fitted))
    return out


def miss_key(device, w_um, l_um, quantity):
    """The pending row's key of a geometry outside its interval."""
    return (f"weave-ladder:miss:mismatch_{device}_w{w_um:g}_l{l_um:g}_{quantity}"
            .replace(".", "p"))


# -- files -------------------------------------------------------------------------------------

def header_lines(what, command):
    return [f"Generated by `{command}` (weave_ladder/char/mismatch.py); do not edit.",
            f"{what}",
            "Methods: weave-ladder characterisation notes, section Mismatch."]


def read_frame(path, columns):
    """A committed table; missing, cut short, garbled or lacking a column raises MismatchError."""
    frame, _ = tables.read_csv(path, MismatchError)
    missing = [c for c in columns if c not in frame.columns]
    if missing:
        raise MismatchError(f"{path}: no column {', '.join(missing)}")
    return frame


def check_complete(samples, where="samples"):
    """Every geometry holds the same seeds."""
    seeds = None
    for (device, w, l), group in samples.groupby(["device", "w_um", "l_um"], sort=True):
        mine = sorted(group["seed"].astype(int))
        if seeds is None:
            seeds = mine
        elif mine != seeds:
            raise MismatchError(f"{where}: {device} {w:g}/{l:g} um has seeds "
                                f"{seeds_text(mine)}, others {seeds_text(seeds)}")


def read_samples(path):
    frame = read_frame(path, SAMPLE_COLUMNS)
    check_samples(frame, str(path))
    check_complete(frame, str(path))
    return frame


def read_record(path, least_samples=N_SAMPLES):
    """data/char/mismatch.json; one missing, garbled or fitted on fewer than least_samples
    samples a geometry raises MismatchError."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"no mismatch record {path} (run `make mismatch`)")
    try:
        record = json.loads(path.read_text())
        for device in DEVICES:
            for q in FIT_QUANTITIES:
                for t in LAW[q]:
                    float(record["fit"][device][q]["terms"][t]["value"])
        record["fit_range"]["w_um"], record["fit_range"]["l_um"]
        samples = int(record["runs"]["samples"])
    except (ValueError, KeyError, TypeError) as err:
        raise MismatchError(f"{path} is garbled or incomplete: {err!r}") from None
    if samples < least_samples:
        raise MismatchError(f"{path} is a fit of {samples} samples a geometry, fewer than the "
                            f"{least_samples} it needs (`make mismatch` makes them)")
    return record


# -- cross-checks ------------------------------------------------------------------------------

def kit_parameters(kit_name=kit.KIT):
    """{device: {'delvto', 'factuo', 'dw', 'dl'}} the kit's mismatch parameters (one sigma), read
    from its sg13g2_moslv_mismatch.lib .param lines."""
    import re
    path = kit.kit_root(kit_name) / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise MismatchError(f"no kit mismatch parameters {path}")
    out = {}
    pat = re.compile(r"^\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)")
    for line in path.read_text().splitlines():
        m = pat.match(line.strip())
        if m:
            out.setdefault(m.group(1), {})[m.group(2)] = float(m.group(3))
    for device in DEVICES:
        if set(out.get(device, {})) != {"delvto", "factuo", "dw", "dl"}:
            raise MismatchError(f"{path}: the {device} parameters delvto, factuo, dw, dl are "
                                f"not all there")
    return out


def kit_law(params):
    """The law's coefficients that the kit's parameters give in a plain calculation: delvto and
    factuo scale as 1 / sqrt(W L) in its subcircuits (sigma = p / sqrt(W L / um^2)), dW and dL
    are absolute.
    {'vt': {'a': mV um}, 'beta': {'a', 's_w', 's_l': % um}}."""
    return {"vt": {"a": 1e3 * params["delvto"]},
            "beta": {"a": 100 * params["factuo"], "s_w": 100 * params["dw"] * 1e6,
                     "s_l": 100 * params["dl"] * 1e6}}


def isat_predicted(fits, device, w_um, l_um, gm_id_per_v):
    """sigma of delta I / I (%) of one device in saturation from the V_T and beta laws:
    sqrt(sigma_beta^2 + (gm/ID sigma_VT)^2)."""
    s_vt_v = 1e-3 * float(sigma_of(coefficients(fits[device]["vt"]), w_um, l_um))
    s_beta = float(sigma_of(coefficients(fits[device]["beta"]), w_um, l_um))
    return math.hypot(s_beta, 100 * gm_id_per_v * s_vt_v)


def crosscheck_isat(fits, sigmas, device, w_um, l_um, char_dir=None):
    """(predicted, measured) sigma of delta I / I (%) at SAT_VGS_V, SAT_VDS_V; gm/ID from the
    characterisation tables (tt_27, V_SB = 0)."""
    from weave_ladder.char import lookup
    point = lookup.at_vgs(device, "tt_27", l_um, SAT_VDS_V, 0.0, SAT_VGS_V, char_dir=char_dir)
    row = sigmas[(sigmas.device == device) & np.isclose(sigmas.w_um, w_um)
                 & np.isclose(sigmas.l_um, l_um)]
    if len(row) != 1:
        raise MismatchError(f"no {device} {w_um:g}/{l_um:g} um in the sigma table")
    predicted = isat_predicted(fits, device, w_um, l_um, point.gm_id_per_v)
    return predicted, float(row.sigma_isat.iloc[0])


# -- the CI short form -------------------------------------------------------------------------

SHORT_SEEDS = (1, 100, 200)
SHORT_GEOMETRIES = ((0.5, 0.13), UNIT_WL_UM)
SHORT_REL = 1e-3


def compare_samples(fresh, committed, rel=SHORT_REL):
    """[message] of every fresh pair delta that differs from the committed one by more than
    rel of its value (with a floor of rel times the geometry's own spread, for deltas near
    zero); a fresh row with no committed row is a message too."""
    out = []
    keys = ["device", "w_um", "l_um", "seed"]
    spread = committed.groupby(["device", "w_um", "l_um"])[[DELTA_OF[q] for q in QUANTITIES]].std()
    merged = fresh.merge(committed, on=keys, how="left", suffixes=("", "_c"), indicator=True)
    for row in merged.to_dict("records"):
        where = f"{row['device']} {row['w_um']:g}/{row['l_um']:g} um seed {row['seed']}"
        if row["_merge"] != "both":
            out.append(f"{where}: not in the committed samples")
            continue
        for q in QUANTITIES:
            col = DELTA_OF[q]
            a, b = row[col], row[f"{col}_c"]
            floor = spread.loc[(row["device"], row["w_um"], row["l_um"]), col]
            if not abs(a - b) <= rel * max(abs(b), floor):
                out.append(f"{where} {col}: {a:.7g} against {b:.7g} committed")
    return out


def rerun_short(work_dir, seeds=SHORT_SEEDS, workers=None):
    """The short form's fresh pair deltas: the whole deck (so that each seed draws what it drew
    in the committed run) at `seeds`, kept at SHORT_GEOMETRIES."""
    fresh = monte_carlo(grid(), seeds, work_dir, "tt_27", workers, progress=False)
    keep = np.zeros(len(fresh), dtype=bool)
    for w, l in SHORT_GEOMETRIES:
        keep |= np.isclose(fresh.w_um, w) & np.isclose(fresh.l_um, l)
    return fresh[keep].reset_index(drop=True)


# -- the command -------------------------------------------------------------------------------

def unit_rows(samples, device="nmos"):
    w, l = UNIT_WL_UM
    return samples[(samples.device == device) & np.isclose(samples.w_um, w)
                   & np.isclose(samples.l_um, l)].reset_index(drop=True)


def corner_ratios(corner_samples, tt_samples):
    """{corner: {quantity: sigma at corner / sigma at tt}} of the unit geometry (NMOS), each
    corner's samples drawn with the same seeds as tt's."""
    tt = sigma_table(unit_rows(tt_samples))
    if len(tt) != 1:
        raise MismatchError("the unit geometry is not in the tt samples")
    out = {}
    for corner, frame in corner_samples.items():
        sig = sigma_table(unit_rows(frame))
        if len(sig) != 1 or sorted(frame.seed.unique()) != sorted(tt_samples.seed.unique()):
            raise MismatchError(f"the unit geometry's samples at {corner} are not tt's seeds")
        out[corner] = {q: float(sig[f"sigma_{q}"].iloc[0] / tt[f"sigma_{q}"].iloc[0])
                       for q in QUANTITIES}
    return out


def short_l_residuals(sigmas, fits):
    """{device: {quantity: {'l_um:w_um': residual %}}} of the rows below the law's range."""
    out = {}
    short = sigmas[sigmas.l_um < FIT_L_MIN_UM - 1e-9]
    for r in short.itertuples(index=False):
        for q in FIT_QUANTITIES:
            fitted = float(sigma_of(coefficients(fits[r.device][q]), r.w_um, r.l_um))
            out.setdefault(r.device, {}).setdefault(q, {})[f"{r.w_um:g}/{r.l_um:g}"] = \
                round(100 * (getattr(r, f"sigma_{q}") / fitted - 1), 1)
    return out


def fit_record(fits, sigmas, ratios, seeds, command, elapsed_s, workers):
    record = {"note": f"Generated by `{command}` (weave_ladder/char/mismatch.py); do not edit.",
              "law": "sigma^2 = a^2 / (W L) + s_w^2 / W^2 + s_l^2 / L^2 (W, L in um; vt: a only)",
              "units": {"vt": "mV and mV um", "beta": "% and % um", "g": "% and % um"},
              "confidence": CONFIDENCE, "corner": "tt_27", "seeds": seeds_text(seeds),
              "grid": {"w_um": list(W_UM), "l_um": list(L_UM), "unit": list(UNIT_WL_UM)},
              "fit_range": fit_range(sigmas),
              "bias": {"vds_triode_v": VDS_TRIODE_V, "ladder_vref_v": LADDER_VREF_V,
                       "ladder_vds_v": LADDER_VDS_V, "vdd_v": VDD_V,
                       "sat_vgs_v": SAT_VGS_V, "sat_vds_v": SAT_VDS_V},
              "fit": fits, "corner_ratios_unit_nmos": ratios,
              "outside_interval": [
                  {"device": d, "w_um": w, "l_um": l, "quantity": q, "measured": m, "fitted": f,
                   "key": miss_key(d, w, l, q)}
                  for d, w, l, q, m, f in outside_interval(sigmas, fits)],
              "below_range_residuals_pct": short_l_residuals(sigmas, fits),
              "runs": {"samples": len(seeds), "workers": workers, "seconds": round(elapsed_s, 1),
                       "tools": characterise.tool_versions()}}
    return record


def run_all(seeds, work, workers, progress=True):
    """(tt samples, {corner: unit samples}, seconds) of the whole Monte Carlo."""
    t0 = time.time()
    samples = monte_carlo(grid(), seeds, work, "tt_27", workers, progress=progress)
    corners = {c: unit_rows(monte_carlo(grid(), seeds, work, c, workers, progress=progress))
               for c in ("ss_m40", "ff_125")}
    return samples, corners, time.time() - t0


def write_tables(out, samples, corners, seeds, elapsed, workers, command):
    """Write the four files of data/char from the Monte Carlo; returns (sigmas, fits)."""
    sigmas = sigma_table(samples)
    fits = fit_all(sigmas)
    ratios = corner_ratios(corners, samples)
    out = Path(out)
    corner_rows = pd.concat([f.assign(corner=c) for c, f in corners.items()], ignore_index=True)
    record = fit_record(fits, sigmas, ratios, seeds, command, elapsed, workers)
    write_all({
        out / "mismatch_samples.csv": tables.csv_text(samples[list(SAMPLE_COLUMNS)], header_lines(
            "Pair deltas (a - b) of every sample at tt 27 C, mos_tt_mismatch; seed = sample.",
            command), DIGITS),
        out / "mismatch_corners.csv": tables.csv_text(
            corner_rows[["corner"] + list(SAMPLE_COLUMNS)], header_lines(
                "Pair deltas of the unit geometry (NMOS) at ss -40 C and ff 125 C, the same "
                "seeds and deck as tt.", command), DIGITS),
        out / "mismatch_sigma.csv": tables.csv_text(sigmas, header_lines(
            "One device's sigma (pair sigma / sqrt 2) per geometry, tt 27 C, with its 95 % "
            "interval.", command), DIGITS),
        out / "mismatch.json": json.dumps(record, indent=1) + "\n",
    })
    return sigmas, fits


def add_arguments(parser):
    parser.add_argument("--samples", type=sample_count, default=N_SAMPLES,
                        help=f"samples a geometry, seeds 1..N, at least 2 (default {N_SAMPLES})")
    parser.add_argument("--workers", type=positive_int, default=None,
                        help="parallel ngspice runs, at least 1 (default: all cores)")
    parser.add_argument("--out", default=DEFAULT_OUT,
                        help=f"the tables' folder (default {DEFAULT_OUT}; the committed tables "
                        f"are data/char)")
    parser.add_argument("--work", default=DEFAULT_WORK,
                        help=f"the runs' folders (default {DEFAULT_WORK})")


def run(args, prog=PROG):
    """The command on parsed arguments; returns its exit status."""
    seeds = list(range(1, args.samples + 1))
    workers = args.workers or os.cpu_count() or 1
    try:
        check_out_folder(args.out)
        samples, corners, elapsed = run_all(seeds, args.work, workers)
        _, fits = write_tables(args.out, samples, corners, seeds, elapsed, workers, PROG)
    except (MismatchError, OutError, spice.SpiceError, kit.KitError,
            characterise.CharError) as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return interrupted(prog, "the mismatch runs were stopped and no table was written")
    print(f"mismatch: {len(seeds)} samples of {len(grid())} pairs, 3 corners, in "
          f"{elapsed:.1f} s on {workers} workers; tables in {args.out}")
    for device in sorted(fits):
        for q in FIT_QUANTITIES:
            terms = ", ".join(f"{t} = {v['value']:.4g} [{v['lo']:.4g}, {v['hi']:.4g}]"
                              for t, v in fits[device][q]["terms"].items())
            print(f"{device} {q} ({UNITS[q]} um): {terms}")
    return 0


def main(argv=None):
    parser = Parser(prog=PROG, description="Fixed-seed mismatch Monte Carlo of device pairs "
                    "over a W x L grid, the sigma of each geometry and the fitted law.")
    add_arguments(parser)
    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    return run(args)


if __name__ == "__main__":
    sys.exit(main())
