"""Mismatch plot and figures, read from the committed tables in data/char (mismatch_sigma.csv,
mismatch.json).

Draws, per device and quantity (delta V_T, delta beta / beta, delta g / g of one device), the
measured sigma of every grid geometry with its 95 % interval against 1 / sqrt(W L), the fitted
law at each W (lines; the law's edge terms make the lines part), the law's area term alone
(dashed), and the rows below the law's range (open markers), into docs/mismatch.png; and prints
the figures that the characterisation notes (docs/char.md, section Mismatch) quote, as
'name = value':

    coef.DEVICE.QUANTITY.TERM     fitted coefficient [95 % interval], mV um or % um
    kit.DEVICE.QUANTITY.TERM      the same coefficient calculated from the kit's mismatch parameters
    chi2_per_dof.DEVICE.QUANTITY  of the fit
    all_lengths.DEVICE.QUANTITY   the law fitted on every L of the grid, 0.13 um included:
                                  chi-square per degree of freedom and largest residual
    vt_edge.DEVICE                the V_T fit with W and L edge terms added (a, s_w, s_l), to
                                  show whether the data ask for them
    max_residual_pct.DEVICE.QUANTITY  largest |measured / fitted - 1| in the law's range, and where
    outside_interval              geometries whose fitted sigma lies outside the measured interval
    isat_check.DEVICE             sigma of delta I / I at the unit geometry in saturation: predicted
                                  from the V_T and beta laws with gm/ID of the tables, and measured
    corner_ratio.CORNER.QUANTITY  sigma at the corner over sigma at tt, unit geometry, NMOS

A missing or garbled table stops the script with a message on stderr and exit status 1; it
then writes no PNG. Run from the project root:  python3 benches/mismatch_plots.py [--out DIR]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from weave_ladder import mismatch as mm  # noqa: E402

TITLE = {"vt": "delta V_T (mV)", "beta": "delta beta / beta (%)", "g": "delta g / g (%)"}
COLOUR = {0.5: "tab:blue", 1.0: "tab:orange", 3.125: "tab:green", 10.0: "tab:red"}


def figures(sigmas, fits, record):
    lines = []
    hand = {d: mm.kit_law(p) for d, p in mm.kit_parameters().items()}
    for device in sorted(fits):
        for q in mm.FIT_QUANTITIES:
            f = fits[device][q]
            for t, v in f["terms"].items():
                lines.append(f"coef.{device}.{q}.{t} = {v['value']:.3f} "
                             f"[{v['lo']:.3f}, {v['hi']:.3f}]")
                if t in hand[device].get(q, {}):
                    lines.append(f"kit.{device}.{q}.{t} = {hand[device][q][t]:.3f}")
            rows = mm.fit_rows(sigmas)
            rows = rows[rows.device == device]
            res = np.asarray(f["residuals_pct"])
            k = int(np.argmax(np.abs(res)))
            r = rows.iloc[k]
            lines.append(f"chi2_per_dof.{device}.{q} = {f['chi2_per_dof']:.2f}")
            lines.append(f"max_residual_pct.{device}.{q} = {res[k]:+.1f} "
                         f"(W/L {r.w_um:g}/{r.l_um:g} um)")
    for device in sorted(fits):
        rows = mm.fit_rows(sigmas)
        rows = rows[rows.device == device]
        f = mm.fit_law(rows.w_um, rows.l_um, rows.sigma_vt, rows.n, ("a", "s_w", "s_l"))
        lines.append(f"vt_edge.{device} = " + ", ".join(
            f"{t} {v['value']:.3f} [{v['lo']:.3f}, {v['hi']:.3f}]" for t, v in f["terms"].items())
            + f"; chi2_per_dof {f['chi2_per_dof']:.2f}")
    for device in sorted(fits):
        rows = sigmas[sigmas.device == device]
        for q in mm.FIT_QUANTITIES:
            f = mm.fit_law(rows.w_um, rows.l_um, rows[f"sigma_{q}"], rows.n, mm.LAW[q])
            res = np.asarray(f["residuals_pct"])
            k = int(np.argmax(np.abs(res)))
            lines.append(f"all_lengths.{device}.{q} = chi2_per_dof {f['chi2_per_dof']:.2f}, "
                         f"largest residual {res[k]:+.1f} % (W/L {rows.w_um.iloc[k]:g}/"
                         f"{rows.l_um.iloc[k]:g} um)")
    out = mm.outside_interval(sigmas, fits)
    lines.append(f"outside_interval = {len(out)} of "
                 f"{len(mm.fit_rows(sigmas)) * len(mm.FIT_QUANTITIES)}: "
                 + "; ".join(f"{d} {w:g}/{l:g} {q} {m:.3g} vs {fi:.3g}"
                             for d, w, l, q, m, fi in out))
    for device in sorted(fits):
        pred, meas = mm.crosscheck_isat(fits, sigmas, device, *mm.UNIT_WL_UM)
        lines.append(f"isat_check.{device} = predicted {pred:.4f} %, measured {meas:.4f} %, "
                     f"ratio {pred / meas:.3f}")
    for corner, ratios in record["corner_ratios_unit_nmos"].items():
        for q, v in ratios.items():
            lines.append(f"corner_ratio.{corner}.{q} = {v:.3f}")
    return lines


def plot(sigmas, fits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 3, figsize=(13, 8))
    for i, device in enumerate(sorted(fits)):
        for j, q in enumerate(mm.FIT_QUANTITIES):
            ax = axes[i][j]
            coef = mm.coefficients(fits[device][q])
            rows = sigmas[sigmas.device == device]
            for w in sorted(rows.w_um.unique()):
                r = rows[np.isclose(rows.w_um, w)]
                x = 1 / np.sqrt(r.w_um * r.l_um)
                inside = r.l_um >= mm.FIT_L_MIN_UM - 1e-9
                err = [r[f"sigma_{q}"] - r[f"sigma_{q}_lo"], r[f"sigma_{q}_hi"] - r[f"sigma_{q}"]]
                c = COLOUR.get(float(w), "black")
                ax.errorbar(x[inside], r[f"sigma_{q}"][inside],
                            yerr=[e[inside] for e in err], fmt="o", color=c, ms=4,
                            label=f"W = {w:g} um")
                ax.plot(x[~inside], r[f"sigma_{q}"][~inside], "o", mfc="none", color=c, ms=6)
                l_line = np.geomspace(mm.FIT_L_MIN_UM, 10, 40)
                ax.plot(1 / np.sqrt(w * l_line), mm.sigma_of(coef, w, l_line), "-", color=c,
                        lw=1)
            xs = np.geomspace(0.08, 2.2, 40)
            ax.plot(xs, mm.sigma_of({"a": coef["a"]}, 1 / xs ** 2, 1.0), "k--", lw=0.8,
                    label="area term alone")
            ax.set_xscale("log")
            ax.set_yscale("log")
            ax.set_xlabel("1 / sqrt(W L)  (1/um)")
            ax.set_ylabel(f"sigma of one device, {TITLE[q]}")
            ax.set_title(f"sg13_lv_{device}: {TITLE[q]}", fontsize=10)
            ax.grid(True, which="both", lw=0.3)
            if i == 0 and j == 0:
                ax.legend(fontsize=7)
    fig.suptitle("Mismatch of one device, tt 27 C, 200 samples a geometry: measured (95 % "
                 "interval), fitted law per W (lines, L >= 0.5 um); open: L = 0.13 um, below "
                 "the law's range", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--data", default=str(ROOT / "data" / "char"))
    p.add_argument("--out", default=str(ROOT / "docs"))
    args = p.parse_args(argv)
    try:
        samples = mm.read_samples(Path(args.data) / "mismatch_samples.csv")
        record = mm.read_record(Path(args.data) / "mismatch.json")
        sigmas = mm.sigma_table(samples)
        fits = mm.fit_all(sigmas)
        lines = figures(sigmas, fits, record)
    except (mm.MismatchError, LookupError, RuntimeError) as err:
        print(f"mismatch_plots: {err}", file=sys.stderr)
        return 1
    plot(sigmas, fits, Path(args.out) / "mismatch.png")
    print("\n".join(lines))
    print(f"wrote {Path(args.out) / 'mismatch.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
