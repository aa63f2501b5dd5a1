"""The prediction test: the sizing engine's per-code predictions against the tool's own
200-sample fixed-seed Monte Carlo (weave-ladder architecture, section 5.2).

The predictions are made afresh from the specification (specs/dac6.toml), the design's sizes
(designs/dac6/sizes.toml: unit W and L, vref) and the fitted mismatch law (data/char/
mismatch.json, through mismatch.sigma_of), so a fault in the law reaches them. The Monte Carlo
is the committed data of `make mc-long` (data/mc/dac6_mc.csv, pair_mc.csv; weave_ladder/
montecarlo.py), which must belong to the current netlist and sizes. Each comparison holds
|predicted / measured - 1| <= 20 %:

    dac6   every code 1..63: sigma of F; every step d - 1 -> d: the DNL sigma (LSB)
    pair   every d1 of the code range: the gain |Iout / Iin| as the linear ratio (the mean over
           the samples), the step to d1 + 1 (dB, mean), the sigma of gain and of step (dB)
    law    the fitted law against the measured sigma of the smallest and the largest geometry
           of the law's range (100 x or more apart in area), V_T and beta, NMOS (design review
           DR-04: a root inverted in the law can't hide where the unit's area is the grid's mean)

Code 0 has F = 0 in every sample (all switches to dump), so it has no sigma to compare.
Prints one line a failed comparison and 'PASS predict: N comparisons' or 'FAIL predict: M of N
comparisons'; exit 0 or 1. A missing, cut-short or garbled input, or Monte Carlo data of other
sizes, fails (exit 2) with one line.
"""
import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from weave_ladder import engine, mismatch, montecarlo, project

TOL = 0.20
LAW_QUANTITIES = ("vt", "beta")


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
    for code in range(1, n):
        out.append((f"dac6 sigma_f code {code}", float(codes.sigma_f[code]),
                    float(np.std(f[:, code], ddof=1))))
        out.append((f"dac6 sigma_dnl_lsb step {code - 1}->{code}", float(codes.sigma_dnl_lsb[code]),
                    float(n * np.std(f[:, code] - f[:, code - 1], ddof=1))))
    return out


def pair_comparisons(pair, frame):
    """[(name, predicted, measured)] of the pair: gain, step, and their sigmas per d1."""
    table = frame.pivot(index="seed", columns="d1", values="gain").sort_index()
    out = []
    for r in pair.itertuples(index=False):
        if r.d1 not in table.columns:
            raise PredictError(f"pair Monte Carlo has no d1 = {r.d1}")
        g = table[r.d1].to_numpy()
        g_db = 20 * np.log10(g)
        out.append((f"pair gain d1 {r.d1}", r.gain, float(np.mean(g))))
        out.append((f"pair sigma_gain_db d1 {r.d1}", r.sigma_gain_db, float(np.std(g_db, ddof=1))))
        if math.isfinite(r.step_db):
            if r.d1 + 1 not in table.columns:
                raise PredictError(f"pair Monte Carlo has no d1 = {r.d1 + 1}")
            step = 20 * np.log10(table[r.d1 + 1].to_numpy()) - g_db
            out.append((f"pair step_db d1 {r.d1}->{r.d1 + 1}", r.step_db, float(np.mean(step))))
            out.append((f"pair sigma_step_db d1 {r.d1}->{r.d1 + 1}", r.sigma_step_db,
                        float(np.std(step, ddof=1))))
    return out


def law_comparisons(record, sigmas, device="nmos"):
    """[(name, predicted, measured)] of the law at the smallest and largest geometry of its range."""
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


def run(spec_path, sizes_path, mc_dir, netlist, char_dir):
    """(comparisons, failure messages)."""
    spec = engine.load_spec(spec_path)
    record = mismatch.read_record(Path(char_dir) / "mismatch.json")
    sigmas = mismatch.sigma_table(mismatch.read_samples(Path(char_dir) / "mismatch_samples.csv"))
    design = design_of(sizes_path)
    codes = engine.predict_codes(spec, record, design)
    pair = engine.predict_pair(spec, record, design)
    dac6_mc, _ = montecarlo.read_table(Path(mc_dir) / montecarlo.FILES["dac6"], "dac6", netlist,
                                       sizes_path)
    pair_mc, _ = montecarlo.read_table(Path(mc_dir) / montecarlo.FILES["pair"], "pair", netlist,
                                       sizes_path)
    comps = (dac6_comparisons(codes, dac6_mc) + pair_comparisons(pair, pair_mc)
             + law_comparisons(record, sigmas))
    fails = [m for m in (compare(*c) for c in comps) if m]
    return comps, fails


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m weave_ladder.checks.predict",
                                description=__doc__.splitlines()[0])
    p.add_argument("--spec", default="specs/dac6.toml")
    p.add_argument("--sizes", default="designs/dac6/sizes.toml")
    p.add_argument("--mc", default="data/mc")
    p.add_argument("--netlist", default=montecarlo.DEFAULT_NETLIST)
    p.add_argument("--char", default=None, help="default: data/char of the project root")
    args = p.parse_args(argv)
    try:
        char_dir = args.char or project.char_dir()
        comps, fails = run(args.spec, args.sizes, args.mc, args.netlist, char_dir)
    except (PredictError, engine.SpecError, mismatch.MismatchError, montecarlo.McError,
            project.ProjectError, LookupError, RuntimeError, ValueError) as err:
        print(f"FAIL predict: {err}", file=sys.stderr)     # one line, never a pass
        return 2
    for m in fails:
        print(f"FAIL predict: {m}")
    if fails:
        print(f"FAIL predict: {len(fails)} of {len(comps)} comparisons outside 20 %")
        return 1
    print(f"PASS predict: {len(comps)} comparisons within 20 %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
