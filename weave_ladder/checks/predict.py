"""The prediction test: the sizing engine's predictions against the tool's own Monte Carlo."""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from weave_ladder.char import mismatch
from weave_ladder.common import montecarlo, project, tables
from weave_ladder.divider import engine

TOL = 0.20
LAW_QUANTITIES = ("vt", "beta")
CELL_PREDICTIONS = "designs/gaincell/predictions_cell.csv"
CELL_COLUMNS = ("d1", "gain", "step_db", "sigma_gain_db", "sigma_step_db")
PENDING = "signoff/pending"
CELL_MISS_RE = re.compile(r"^weave-ladder:miss:(predict_cell_[a-z_]+_d\d+)\s")


class PredictError(RuntimeError):
    """Inputs the test can't use; the message names the file."""


def compare(name, predicted, measured, tol=TOL):
    """None where |predicted / measured - 1| <= tol, else a message; a measured value that is
    not a positive finite number, or a predicted one that is not finite, is a message too."""
    if not (math.isfinite(measured) and measured > 0 and math.isfinite(predicted)):
        return f"{name}: predicted {predicted!r} against measured {measured!r}: not comparable"
    ratio = predicted / measured
    if abs(ratio - 1) > tol:
        return (f"{name}: predicted {predicted:.5g} against measured {measured:.5g} "
                f"(ratio {ratio:.3f}, outside 1 +- {tol:g})")
    return None


def dac6_comparisons(codes, frame):
    """[(name, predicted, measured)] of dac6: sigma F per code, DNL sigma per step."""
    f, _ = montecarlo.f_matrix(frame)
    n = f.shape[1]
    out = []
    # code 0 sends every branch to dump: F is 0 in every sample, with no sigma to compare
    for code in range(1, n):
        out.append((f"dac6 sigma_f code {code}", float(codes.sigma_f[code]),
                    float(np.std(f[:, code], ddof=1))))
        out.append((f"dac6 sigma_dnl_lsb step {code - 1}->{code}", float(codes.sigma_dnl_lsb[code]),
                    float(n * np.std(f[:, code] - f[:, code - 1], ddof=1))))
    return out


def pair_comparisons(pair, frame, what="pair"):
    """[(name, predicted, measured)] of the pair (or the whole cell, what="cell"): gain, step,
    and their sigmas per d1; each name is 'WHAT FIGURE d1 D1' (a step's 'D1->D1+1')."""
    table = frame.pivot(index="seed", columns="d1", values="gain").sort_index()
    out = []
    for r in pair.itertuples(index=False):
        if r.d1 not in table.columns:
            raise PredictError(f"{what} Monte Carlo has no d1 = {r.d1}")
        g = table[r.d1].to_numpy()
        g_db = 20 * np.log10(g)
        out.append((f"{what} gain d1 {r.d1}", r.gain, float(np.mean(g))))
        out.append((f"{what} sigma_gain_db d1 {r.d1}", r.sigma_gain_db,
                    float(np.std(g_db, ddof=1))))
        if math.isfinite(r.step_db):
            if r.d1 + 1 not in table.columns:
                raise PredictError(f"{what} Monte Carlo has no d1 = {r.d1 + 1}")
            step = 20 * np.log10(table[r.d1 + 1].to_numpy()) - g_db
            out.append((f"{what} step_db d1 {r.d1}->{r.d1 + 1}", r.step_db,
                        float(np.mean(step))))
            out.append((f"{what} sigma_step_db d1 {r.d1}->{r.d1 + 1}", r.sigma_step_db,
                        float(np.std(step, ddof=1))))
    return out


def read_cell_predictions(path):
    """The engine's per-d1 predictions of the whole cell (a DataFrame with CELL_COLUMNS); a
    missing, cut-short or garbled file, or one without a column, raises PredictError."""
    frame, _ = tables.read_csv(path, PredictError, " (run `weave-ladder size specs/gaincell.toml`)")
    lack = [c for c in CELL_COLUMNS if c not in frame]
    if lack:
        raise PredictError(f"{path} has no column {', '.join(lack)}")
    if frame.empty:
        raise PredictError(f"{path} has no row")
    frame = frame[list(CELL_COLUMNS)]
    try:
        nums = frame.astype(float)
    except (TypeError, ValueError):
        raise PredictError(f"{path}: a value is not a number") from None
    firm = nums.drop(columns="step_db").drop(columns="sigma_step_db")
    if not np.isfinite(firm.to_numpy()).all():
        raise PredictError(f"{path}: a d1, gain or gain sigma is missing or not finite")
    out = nums.astype({"d1": int})
    return out


def cell_miss_key(name):
    """The listed-miss key of a cell comparison's name: 'cell sigma_gain_db d1 13' ->
    predict_cell_sigma_gain_db_d13 (a step's by its first code)."""
    parts = name.split()
    return f"predict_cell_{parts[1]}_d{parts[3].split('->')[0]}"


def listed_misses(pending_path):
    """The cell comparisons that signoff/pending lists as misses (keys of cell_miss_key); a
    missing pending list raises."""
    path = Path(pending_path)
    if not path.is_file():
        raise PredictError(f"no pending list {path}")
    return {m.group(1) for m in map(CELL_MISS_RE.match, path.read_text().splitlines()) if m}


def law_comparisons(record, sigmas, device="nmos"):
    """[(name, predicted, measured)] of the law at the smallest and largest geometry of its
    range, 100 x or more apart in area, so that a root inverted in the law can't hide where the
    unit's area is the grid's mean (design review DR-04)."""
    rows = mismatch.fit_rows(sigmas)
    rows = rows[rows.device == device]
    if rows.empty:
        raise PredictError(f"no {device} geometry in the law's range in the sigma table")
    small = rows.loc[rows.area_um2.idxmin()]
    large = rows.loc[rows.area_um2.idxmax()]
    if large.area_um2 < 100 * small.area_um2:
        raise PredictError(f"the law's range spans {large.area_um2 / small.area_um2:.0f} x in "
                           f"area, not 100 x")
    out = []
    for r in (small, large):
        for q in LAW_QUANTITIES:
            coef = mismatch.coefficients(record["fit"][device][q])
            out.append((f"law {device} {q} W/L {r.w_um:g}/{r.l_um:g} um",
                        float(mismatch.sigma_of(coef, r.w_um, r.l_um)), float(r[f"sigma_{q}"])))
    return out


def design_of(sizes_path):
    path = Path(sizes_path)
    if not path.is_file():
        raise PredictError(f"no sizes file {path}")
    try:
        s = tomllib.loads(path.read_text())
        return {"w_um": float(s["unit"]["w_um"]), "l_um": float(s["unit"]["l_um"]),
                "vref_v": float(s["vref"]["v"])}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as err:
        raise PredictError(f"{path}: no unit W, L or vref: {err!r}") from None


def split_cell_misses(comps, fails, listed):
    """(failures, listed misses that missed, listed misses that now hold) of the cell
    comparisons; `fails` maps a comparison's name to its message."""
    failures, missed, holds = [], [], []
    for name, *_ in comps:
        key = cell_miss_key(name)
        if name in fails:
            (missed if key in listed else failures).append(fails[name])
        elif key in listed:
            holds.append(f"{name}: holds now; the row weave-ladder:miss:{key} can leave the list")
    return failures, missed, holds


def enough_samples(count, least, path, remedy):
    """Refuse data of fewer samples than the test's rule needs."""
    if count < least:
        raise PredictError(f"{path} holds {count} samples, fewer than the {least} the "
                           f"prediction test needs ({remedy} makes them)")


def monte_carlo(mc_dir, kind, netlist, sizes_path):
    """A committed Monte Carlo table of N_SAMPLES samples or more."""
    path = Path(mc_dir) / montecarlo.FILES[kind]
    frame, _ = montecarlo.read_table(path, kind, netlist, sizes_path)
    enough_samples(frame.seed.nunique(), montecarlo.N_SAMPLES, path, "`make mc-long`")
    return frame


def run(spec_path, sizes_path, mc_dir, netlist, char_dir, cell_predictions=CELL_PREDICTIONS,
        cell_netlist=montecarlo.CELL_NETLIST, pending=PENDING):
    """(comparisons, failure messages, listed misses that missed, listed misses that hold)."""
    dac6_mc = monte_carlo(mc_dir, "dac6", netlist, sizes_path)
    pair_mc = monte_carlo(mc_dir, "pair", netlist, sizes_path)
    cell_mc = monte_carlo(mc_dir, "cell", cell_netlist, sizes_path)
    spec = engine.load_spec(spec_path)
    record = mismatch.read_record(Path(char_dir) / "mismatch.json")
    samples_path = Path(char_dir) / "mismatch_samples.csv"
    sigmas = mismatch.sigma_table(mismatch.read_samples(samples_path))
    enough_samples(int(sigmas.n.min()), mismatch.N_SAMPLES, samples_path, "`make mismatch`")
    design = design_of(sizes_path)
    codes = engine.predict_codes(spec, record, design)
    pair = engine.predict_pair(spec, record, design)
    cell = pair_comparisons(read_cell_predictions(cell_predictions), cell_mc, "cell")
    comps = (dac6_comparisons(codes, dac6_mc) + pair_comparisons(pair, pair_mc)
             + law_comparisons(record, sigmas))
    fails = [m for m in (compare(*c) for c in comps) if m]
    cell_fails = {c[0]: m for c in cell for m in [compare(*c)] if m}
    failures, missed, holds = split_cell_misses(cell, cell_fails, listed_misses(pending))
    return comps + cell, fails + failures, missed, holds


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m weave_ladder.checks.predict",
                                description=__doc__.splitlines()[0])
    p.add_argument("--spec", default="specs/dac6.toml")
    p.add_argument("--sizes", default="designs/dac6/sizes.toml")
    p.add_argument("--mc", default="data/mc")
    p.add_argument("--netlist", default=montecarlo.DEFAULT_NETLIST)
    p.add_argument("--char", default=None, help="default: data/char of the project root")
    p.add_argument("--cell-predictions", default=CELL_PREDICTIONS)
    p.add_argument("--cell-netlist", default=montecarlo.CELL_NETLIST)
    p.add_argument("--pending", default=PENDING)
    args = p.parse_args(argv)
    try:
        char_dir = args.char or project.char_dir()
        comps, fails, missed, holds = run(args.spec, args.sizes, args.mc, args.netlist, char_dir,
                                          args.cell_predictions, args.cell_netlist,
                                          args.pending)
    except (PredictError, engine.SpecError, mismatch.MismatchError, montecarlo.McError,
            project.ProjectError, LookupError, RuntimeError, ValueError) as err:
        print(f"FAIL predict: {err}", file=sys.stderr)
        return 2
    for m in missed:
        print(f"listed miss: {m}")
    for m in holds:
        print(f"listed miss: {m}")
    for m in fails:
        print(f"FAIL predict: {m}")
    if fails:
        print(f"FAIL predict: {len(fails)} of {len(comps)} comparisons outside 20 %")
        return 1
    print(f"PASS predict: {len(comps) - len(missed)} of {len(comps)} comparisons within 20 %, "
          f"{len(missed)} listed misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
