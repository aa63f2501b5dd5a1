"""gm/ID plots and the characterisation notes' figures from the tables in data/char."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from weave_ladder.char import characterise  # noqa: E402
from weave_ladder.char import lookup  # noqa: E402

COMMAND = "python3 benches/char_plots.py"
DESCRIPTION = (
    "Draw gm/ID against I_D/W per device at L = 0.13, 1 and 4 um over the five specification "
    "corners (V_DS = 0.6 V, V_SB = 0, magnitudes for the PMOS) into OUT/char_DEVICE.png, and "
    "print the figures that the characterisation notes quote as 'name = value'. A missing or "
    "garbled table gives exit 1 and no plot.")
PLOT_CORNERS = ("tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125")
TABLE_CORNERS = ("tt_27", "ss_m40", "ff_125")
PLOT_L_UM = (0.13, 1.0, 4.0)
PLOT_VDS_V = 0.6
PLOT_VSB_V = 0.0
FIG_L_UM = 4.0
IG_VGS_V = 1.2
GAIN_VDS_V = (0.3, 0.6, 1.2)
GAIN_GM_ID_PER_V = (10, 20)
STYLE = {"tt_27": ("black", "-"), "ss_m40": ("tab:blue", "--"), "ss_125": ("tab:blue", "-"),
         "ff_m40": ("tab:red", "--"), "ff_125": ("tab:red", "-")}
LABEL = {"tt_27": "tt 27 C", "ss_m40": "ss -40 C", "ss_125": "ss 125 C",
         "ff_m40": "ff -40 C", "ff_125": "ff 125 C"}


class PlotError(ValueError):
    """Data that give no plot or figure; the message says what is missing and where."""


def load(data_dir, device, corner, vt=False):
    name = f"{device}_{corner}{'_vt' if vt else ''}.csv"
    try:
        return characterise.read_table(Path(data_dir) / name)
    except characterise.CharError as err:
        raise PlotError(str(err)) from None


def at(table, **values):
    """Rows of a table at the given column values (to 1e-9)."""
    hit = np.ones(len(table), dtype=bool)
    for column, value in values.items():
        hit &= np.isclose(table[column], value, rtol=0, atol=1e-9)
    return table[hit]


def curve(table, l_um, vds_v, vsb_v, where):
    """(I_D/W, gm/ID) at one L, V_DS and V_SB in V_GS order, where I_D > 0."""
    rows = at(table, l_um=l_um, vds_v=vds_v, vsb_v=vsb_v).sort_values("vgs_v")
    if rows.empty:
        raise PlotError(f"{where}: no rows at L = {l_um} um, V_DS = {vds_v} V, V_SB = {vsb_v} V")
    rows = rows[(rows.id_a_per_um > 0) & rows.gm_id_per_v.notna()]
    return list(rows.id_a_per_um), list(rows.gm_id_per_v)


def plot_device(device, tables, out_png, data_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # one panel per L
    fig, axes = plt.subplots(1, len(PLOT_L_UM), figsize=(9.0, 3.4), sharey=True)
    for ax, l_um in zip(axes, PLOT_L_UM):
        for corner in PLOT_CORNERS:
            x, y = curve(tables[corner], l_um, PLOT_VDS_V, PLOT_VSB_V, f"{device}_{corner}.csv")
            color, line_style = STYLE[corner]
            ax.semilogx(x, y, color=color, ls=line_style, lw=1.2, label=LABEL[corner])
        ax.set_title(f"L = {l_um:g} um", fontsize=9)
        ax.set_xlabel("I_D / W (A/um)", fontsize=8)
        ax.grid(True, which="major", lw=0.4, alpha=0.6)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("gm / I_D (1/V)", fontsize=8)
    axes[0].set_ylim(bottom=0)
    axes[-1].legend(fontsize=7, loc="upper right")

    # title and source
    model = characterise.DEVICES[device]
    magnitudes = " (magnitudes)" if device == "pmos" else ""
    fig.suptitle(f"{model}, W = {characterise.W_UM:g} um: gm/ID against I_D/W at "
                 f"V_DS = {PLOT_VDS_V} V, V_SB = 0{magnitudes}", fontsize=9)
    fig.text(0.01, 0.01, f"data: {data_dir}/{device}_CORNER.csv (weave-ladder char); "
             f"plot: {COMMAND}", fontsize=6, color="dimgray")
    fig.tight_layout(rect=(0, 0.04, 1, 0.95))
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, dpi=90, metadata={"Software": None})
    plt.close(fig)


def vt_row(table, l_um, vsb_v, where):
    rows = at(table, l_um=l_um, vsb_v=vsb_v)
    if rows.empty:
        raise PlotError(f"{where}: no row at L = {l_um} um, V_SB = {vsb_v} V")
    return rows.iloc[0]


def span(values):
    ordered = sorted(set(values))
    return f"{ordered[0]:g}" + (f"..{ordered[-1]:g}" if len(ordered) > 1 else "")


def figures(data_dir):
    """'name = value' lines of the figures the notes quote."""
    lines = []

    # V_T and current factor at L = 4 um
    for device in sorted(characterise.DEVICES):
        for corner in TABLE_CORNERS:
            row = vt_row(load(data_dir, device, corner, vt=True), FIG_L_UM, 0.0,
                         f"{device}_{corner}_vt.csv")
            lines.append(f"vt_v.{device}.{corner} = {row['vt_v']:.3f}")
            lines.append(f"kp_ua_per_v2.{device}.{corner} = {row['kp_a_per_v2'] * 1e6:.0f}")

    # NMOS gate current
    for corner in TABLE_CORNERS:
        rows = at(load(data_dir, "nmos", corner), l_um=FIG_L_UM, vsb_v=0.0, vgs_v=IG_VGS_V)
        gate_pa = dict(zip(rows.vds_v, rows.ig_a_per_um2 * 1e12))
        if PLOT_VDS_V not in gate_pa:
            raise PlotError(f"nmos_{corner}.csv: no row at V_GS = {IG_VGS_V} V, "
                            f"V_DS = {PLOT_VDS_V} V, L = {FIG_L_UM} um")
        lines.append(f"ig_pa_per_um2.nmos.{corner} = {gate_pa[PLOT_VDS_V]:.1f} "
                     f"(V_DS = {min(gate_pa):g}..{max(gate_pa):g} V: "
                     f"{min(gate_pa.values()):.1f}..{max(gate_pa.values()):.1f})")

    # largest gm/ID and gm/gds, suspect points
    for device in sorted(characterise.DEVICES):
        for corner in characterise.all_corners():
            rows = load(data_dir, device, corner)
            for l_um in PLOT_L_UM:
                _, y = curve(rows, l_um, PLOT_VDS_V, PLOT_VSB_V, f"{device}_{corner}.csv")
                lines.append(f"gmid_max_per_v.{device}.{corner}.L{l_um:g} = {max(y):.1f}")
            top = rows.loc[rows.gm_gds.idxmax()]
            lines.append(f"gm_gds_max.{device}.{corner} = {top['gm_gds']:.0f} (L = "
                         f"{top['l_um']:g} um, V_DS = {top['vds_v']:g} V, V_SB = "
                         f"{top['vsb_v']:g} V, V_GS = {top['vgs_v']:g} V)")
            resolved = rows[rows.id_a_per_um * characterise.W_UM >= characterise.ID_FLOOR_A]
            per_l = resolved.groupby("l_um").gm_gds.max()
            lines.append(f"gm_gds_max.{device}.{corner}.L = "
                         + ", ".join(f"{length:g}: {gain:.0f}" for length, gain in per_l.items()))
            bad = rows[rows.suspect == 1]
            where = (f" (L = {span(bad.l_um)} um, V_DS = {span(bad.vds_v)} V, "
                     f"V_GS = {span(bad.vgs_v)} V)") if len(bad) else ""
            lines.append(f"suspect_points.{device}.{corner} = {len(bad)} of {len(rows)}{where}")

    # gm/gds of the lookup at tt_27
    for device in sorted(characterise.DEVICES):
        for vds_v in GAIN_VDS_V:
            for l_um in characterise.L_UM:
                gains = ", ".join(f"{g}: {gain_at(data_dir, device, l_um, vds_v, g)}"
                                  for g in GAIN_GM_ID_PER_V)
                lines.append(f"gm_gds.{device}.tt_27.L{l_um:g}.vds{vds_v:g} = {gains}")
    return lines


def gain_at(data_dir, device, l_um, vds_v, gm_id_per_v):
    """gm/gds of the lookup at tt_27 and V_SB = 0, '-' where the curve does not reach gm/ID."""
    try:
        point = lookup.at_gm_id(device, "tt_27", l_um, vds_v, 0.0, gm_id_per_v,
                                char_dir=data_dir)
    except lookup.OutsideTable:
        return "-"
    except characterise.CharError as err:
        raise PlotError(str(err)) from None
    return f"{point.gm_gds:.0f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--data", default="data/char", help="tables (default: data/char)")
    parser.add_argument("--out", default="doc", help="folder of the PNGs (default: doc)")
    args = parser.parse_args(argv)

    # every table and curve read before anything is written
    try:
        lines = figures(args.data)
        tables = {d: {c: load(args.data, d, c) for c in PLOT_CORNERS}
                  for d in sorted(characterise.DEVICES)}
        for device in sorted(characterise.DEVICES):
            for corner in PLOT_CORNERS:
                for l_um in PLOT_L_UM:
                    curve(tables[device][corner], l_um, PLOT_VDS_V, PLOT_VSB_V,
                          f"{device}_{corner}.csv")
    except PlotError as err:
        print(f"char_plots: {err}", file=sys.stderr)
        return 1

    print(f"# {COMMAND}: figures from {args.data}")
    for line in lines:
        print(line)
    for device in sorted(characterise.DEVICES):
        png = Path(args.out) / f"char_{device}.png"
        plot_device(device, tables[device], png, args.data)
        print(f"# wrote {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
