"""Mismatch plot and the characterisation notes' mismatch figures from data/char."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from weave_ladder.char import mismatch  # noqa: E402

DESCRIPTION = (
    "Draw the measured sigma of every grid geometry against 1 / sqrt(W L) with the fitted law "
    "into OUT/mismatch.png, and print the fit's figures that the characterisation notes quote "
    "as 'name = value'. A missing or garbled table gives exit 1 and no plot.")
TITLE = {"vt": "delta V_T (mV)", "beta": "delta beta / beta (%)", "g": "delta g / g (%)"}
COLOUR = {0.5: "tab:blue", 1.0: "tab:orange", 3.125: "tab:green", 10.0: "tab:red"}


def figures(sigmas, fits, record):
    lines = []
    kit_laws = {d: mismatch.kit_law(p) for d, p in mismatch.kit_parameters().items()}

    # fitted coefficients against the kit's
    for device in sorted(fits):
        for quantity in mismatch.FIT_QUANTITIES:
            fit = fits[device][quantity]
            for term, coefficient in fit["terms"].items():
                lines.append(f"coef.{device}.{quantity}.{term} = {coefficient['value']:.3f} "
                             f"[{coefficient['lo']:.3f}, {coefficient['hi']:.3f}]")
                if term in kit_laws[device].get(quantity, {}):
                    lines.append(f"kit.{device}.{quantity}.{term} = "
                                 f"{kit_laws[device][quantity][term]:.3f}")
            rows = mismatch.fit_rows(sigmas)
            rows = rows[rows.device == device]
            residuals = np.asarray(fit["residuals_pct"])
            k = int(np.argmax(np.abs(residuals)))
            row = rows.iloc[k]
            lines.append(f"chi2_per_dof.{device}.{quantity} = {fit['chi2_per_dof']:.2f}")
            lines.append(f"max_residual_pct.{device}.{quantity} = {residuals[k]:+.1f} "
                         f"(W/L {row.w_um:g}/{row.l_um:g} um)")

    # V_T with edge terms
    for device in sorted(fits):
        rows = mismatch.fit_rows(sigmas)
        rows = rows[rows.device == device]
        fit = mismatch.fit_law(rows.w_um, rows.l_um, rows.sigma_vt, rows.n, ("a", "s_w", "s_l"))
        lines.append(f"vt_edge.{device} = " + ", ".join(
            f"{term} {coefficient['value']:.3f} [{coefficient['lo']:.3f}, "
            f"{coefficient['hi']:.3f}]" for term, coefficient in fit["terms"].items())
            + f"; chi2_per_dof {fit['chi2_per_dof']:.2f}")

    # the law over every L, 0.13 um included
    for device in sorted(fits):
        rows = sigmas[sigmas.device == device]
        for quantity in mismatch.FIT_QUANTITIES:
            fit = mismatch.fit_law(rows.w_um, rows.l_um, rows[f"sigma_{quantity}"], rows.n,
                                   mismatch.LAW[quantity])
            residuals = np.asarray(fit["residuals_pct"])
            k = int(np.argmax(np.abs(residuals)))
            lines.append(f"all_lengths.{device}.{quantity} = chi2_per_dof "
                         f"{fit['chi2_per_dof']:.2f}, largest residual {residuals[k]:+.1f} % "
                         f"(W/L {rows.w_um.iloc[k]:g}/{rows.l_um.iloc[k]:g} um)")

    # fits outside the measured interval
    outside = mismatch.outside_interval(sigmas, fits)
    lines.append(f"outside_interval = {len(outside)} of "
                 f"{len(mismatch.fit_rows(sigmas)) * len(mismatch.FIT_QUANTITIES)}: "
                 + "; ".join(f"{device} {w_um:g}/{l_um:g} {quantity} {measured:.3g} vs "
                             f"{fitted:.3g}"
                             for device, w_um, l_um, quantity, measured, fitted in outside))

    # saturation current at the unit geometry, corner ratios
    for device in sorted(fits):
        predicted, measured = mismatch.crosscheck_isat(fits, sigmas, device,
                                                       *mismatch.UNIT_WL_UM)
        lines.append(f"isat_check.{device} = predicted {predicted:.4f} %, measured "
                     f"{measured:.4f} %, ratio {predicted / measured:.3f}")
    for corner, ratios in record["corner_ratios_unit_nmos"].items():
        for quantity, ratio in ratios.items():
            lines.append(f"corner_ratio.{corner}.{quantity} = {ratio:.3f}")
    return lines


def plot(sigmas, fits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 3, figsize=(13, 8))
    for i, device in enumerate(sorted(fits)):
        for j, quantity in enumerate(mismatch.FIT_QUANTITIES):
            ax = axes[i][j]
            coefficients = mismatch.coefficients(fits[device][quantity])
            rows = sigmas[sigmas.device == device]
            sigma = f"sigma_{quantity}"

            # measured, with the law at each W
            for w_um in sorted(rows.w_um.unique()):
                at_w = rows[np.isclose(rows.w_um, w_um)]
                x = 1 / np.sqrt(at_w.w_um * at_w.l_um)
                inside = at_w.l_um >= mismatch.FIT_L_MIN_UM - 1e-9
                error = [at_w[sigma] - at_w[f"{sigma}_lo"], at_w[f"{sigma}_hi"] - at_w[sigma]]
                colour = COLOUR.get(float(w_um), "black")
                ax.errorbar(x[inside], at_w[sigma][inside],
                            yerr=[e[inside] for e in error], fmt="o", color=colour, ms=4,
                            label=f"W = {w_um:g} um")
                ax.plot(x[~inside], at_w[sigma][~inside], "o", mfc="none", color=colour, ms=6)
                l_line_um = np.geomspace(mismatch.FIT_L_MIN_UM, 10, 40)
                ax.plot(1 / np.sqrt(w_um * l_line_um),
                        mismatch.sigma_of(coefficients, w_um, l_line_um), "-", color=colour,
                        lw=1)

            # area term alone
            x_line = np.geomspace(0.08, 2.2, 40)
            ax.plot(x_line, mismatch.sigma_of({"a": coefficients["a"]}, 1 / x_line ** 2, 1.0),
                    "k--", lw=0.8, label="area term alone")

            ax.set_xscale("log")
            ax.set_yscale("log")
            ax.set_xlabel("1 / sqrt(W L)  (1/um)")
            ax.set_ylabel(f"sigma of one device, {TITLE[quantity]}")
            ax.set_title(f"sg13_lv_{device}: {TITLE[quantity]}", fontsize=10)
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
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--data", default=str(ROOT / "data" / "char"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        samples = mismatch.read_samples(Path(args.data) / "mismatch_samples.csv")
        record = mismatch.read_record(Path(args.data) / "mismatch.json")
        sigmas = mismatch.sigma_table(samples)
        fits = mismatch.fit_all(sigmas)
        lines = figures(sigmas, fits, record)
    except (mismatch.MismatchError, LookupError, RuntimeError) as err:
        print(f"mismatch_plots: {err}", file=sys.stderr)
        return 1
    plot(sigmas, fits, Path(args.out) / "mismatch.png")
    print("\n".join(lines))
    print(f"wrote {Path(args.out) / 'mismatch.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
