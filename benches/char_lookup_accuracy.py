"""Lookup accuracy between the V_DS grid values of the characterisation tables."""
import argparse
import shutil
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from weave_ladder.char import characterise  # noqa: E402
from weave_ladder.char import crosscheck, lookup  # noqa: E402
from weave_ladder.common import kit, spice  # noqa: E402

COMMAND = "python3 benches/char_lookup_accuracy.py"
DESCRIPTION = (
    "Largest error |lookup / truth - 1| in %, as 'name = value'. The grid part re-runs the "
    "whole characterisation at 10 mV steps of V_DS and predicts the points between each "
    "candidate grid's values the lookup's way (PCHIP through the four nearest). The scan part "
    "compares the lookup of the committed tables at N random points (seed 1) with a fresh "
    "ngspice op. Errors are given per region of V_DS against V_DSsat = 2 / (gm/ID): sat (at "
    "least 50 mV above), knee and below. A failed ngspice run or an unreadable table gives "
    "exit 2.")
DENSE_VDS_V = tuple(round(0.05 + 0.01 * k, 6) for k in range(116))
GRIDS = {
    "committed": characterise.VDS_V,
    "uniform_50mV": tuple(round(0.05 + 0.05 * k, 6) for k in range(24)),
    "uniform_20mV": tuple(sorted({round(0.05 + 0.02 * k, 6) for k in range(58)} | {1.2})),
    "before": (0.05, 0.3, 0.6, 1.2),
}
QUANTITIES = ("id_a_per_um", "gm_id_per_v", "gm_gds")
LOG = ("id_a_per_um", "gm_gds")
REGIONS = ("sat", "knee", "below")
SCAN_CORNERS = ("tt_27", "ss_m40", "ff_125", "tt_125", "ss_27")


def region(vds_v, gm_id_per_v):
    vdsat = 2.0 / np.asarray(gm_id_per_v)
    return np.where(vds_v >= vdsat + 0.05, "sat", np.where(vds_v >= vdsat, "knee", "below"))


def leave_out(table, grid):
    """{(region, quantity): (error, (L, V_SB, V_GS, V_DS))}, the largest error of predicting
    the 10 mV table's points off `grid` from the points on it."""
    pivots = {quantity: table.pivot_table(index=["l_um", "vsb_v", "vgs_v"], columns="vds_v",
                                          values=quantity)
              for quantity in QUANTITIES + ("suspect",)}
    dense = pivots["suspect"].columns.to_numpy()
    on_grid = np.array([int(np.argmin(abs(dense - x))) for x in grid])
    if not np.allclose(dense[on_grid], grid, atol=1e-9):
        raise ValueError(f"grid {grid} is not on the 10 mV sweep")

    # Points that are suspect, carry less than 1e-10 A/um or lie outside gm/ID 3..28 /V are
    # left out, and so is every point whose stencil holds a suspect one.
    gm_id = pivots["gm_id_per_v"].to_numpy()
    bad = (pivots["suspect"].to_numpy() != 0) | (pivots["id_a_per_um"].to_numpy() < 1e-10)
    use = np.zeros_like(bad)
    for j, vds_v in enumerate(dense):
        if j in on_grid:
            continue
        k = np.searchsorted(dense[on_grid], vds_v)
        stencil = on_grid[max(k - 2, 0):min(k + 2, len(on_grid))]
        use[:, j] = ~bad[:, j] & ~bad[:, stencil].any(axis=1) & (gm_id[:, j] > 3) & \
            (gm_id[:, j] < 28)
    where = region(dense[None, :], gm_id)

    # worst per region
    out = {}
    for quantity in QUANTITIES:
        truth = pivots[quantity].to_numpy()
        scale = np.log if quantity in LOG else (lambda a: a)
        estimate = PchipInterpolator(dense[on_grid], scale(truth[:, on_grid]), axis=1)(dense)
        error = np.abs((np.exp(estimate) if quantity in LOG else estimate) / truth - 1)
        for name in REGIONS:
            masked = np.where(use & (where == name), error, 0.0)
            i, j = np.unravel_index(np.argmax(masked), masked.shape)
            out[(name, quantity)] = (masked[i, j], tuple(pivots[quantity].index[i]) + (dense[j],))
    return out


def grid_part(folder, workers):
    characterise.characterise(sorted(characterise.DEVICES), characterise.all_corners(),
                              folder / "out", folder / "run", workers=workers,
                              vds_list=DENSE_VDS_V, command=f"{COMMAND} --grid", progress=False)
    worst = {}
    for device in sorted(characterise.DEVICES):
        for corner in characterise.all_corners():
            table = characterise.read_table(folder / "out" / f"{device}_{corner}.csv")
            for name, grid in GRIDS.items():
                for key, (error, at) in leave_out(table, grid).items():
                    if error >= worst.get((name,) + key, (-1,))[0]:
                        worst[(name,) + key] = (error, (device, corner) + at)

    # figures
    lines = []
    for name, grid in GRIDS.items():
        lines.append(f"grid.{name}.n = {len(grid)}")
        for part in REGIONS:
            for quantity in QUANTITIES:
                error, (device, corner, l_um, vsb_v, vgs_v, vds_v) = worst[(name, part, quantity)]
                lines.append(f"grid.{name}.{part}.{quantity}_pct = {100 * error:.2f} ({device} "
                             f"{corner}, L = {l_um:g} um, V_DS = {vds_v:g} V, V_SB = {vsb_v:g} V, "
                             f"V_GS = {vgs_v:g} V)")
    return lines


def scan_point(args):
    folder, device, corner, l_um, vds_v, vsb_v, gm_id_per_v = args
    try:
        point = lookup.at_gm_id(device, corner, l_um, vds_v, vsb_v, gm_id_per_v)
    except lookup.OutsideTable:
        return None
    id_a, gm_s, gds_s = crosscheck.fresh_op(folder, device, corner, l_um, point.vgs_v, vds_v,
                                            vsb_v)
    return {"device": device, "vds_v": vds_v, "gm_id_per_v": gm_id_per_v,
            "marked": point.suspect,
            "id_a_per_um": point.id_a_per_um / (id_a / characterise.W_UM) - 1,
            "gm_id_per_v_err": point.gm_id_per_v / (gm_s / id_a) - 1,
            "gm_gds": point.gm_gds / (gm_s / gds_s) - 1}


def scan_part(folder, n, workers, all_axes=False):
    # random points
    generator = np.random.default_rng(1)
    jobs = []
    for k in range(n):
        if all_axes:
            l_um = round(float(np.exp(generator.uniform(np.log(0.5), np.log(10)))), 4)
            vsb_v = round(float(generator.uniform(0, 0.6)), 4)
        else:
            l_um = float(generator.choice(characterise.L_UM))
            vsb_v = float(generator.choice(characterise.VSB_V))
        jobs.append((str(folder / f"p{k}"), sorted(characterise.DEVICES)[k % 2],
                     SCAN_CORNERS[k % len(SCAN_CORNERS)], l_um,
                     round(float(generator.uniform(0.05, 1.2)), 4), vsb_v,
                     round(float(generator.uniform(4, 25)), 3)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        rows = [r for r in pool.map(scan_point, jobs) if r]

    # figures
    points = pd.DataFrame(rows).rename(columns={"gm_id_per_v_err": "gm_id"})
    points["region"] = region(points.vds_v, points.gm_id_per_v)
    lines = [f"scan.points = {len(points)} of {n} (the others outside the curve's gm/ID range)"]
    for (device, part), group in points.groupby(["device", "region"]):
        lines.append(f"scan.{device}.{part}.points = {int((~group.marked).sum())}, "
                     f"{int(group.marked.sum())}")
        for label, chosen in (("", group[~group.marked]), ("marked.", group[group.marked])):
            for quantity, column in (("id_a_per_um", "id_a_per_um"), ("gm_id_per_v", "gm_id"),
                                     ("gm_gds", "gm_gds")):
                if len(chosen):
                    lines.append(f"scan.{device}.{part}.{label}{quantity}_pct = "
                                 f"{100 * chosen[column].abs().max():.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--grid", action="store_true", help="the grid part (a 10 mV re-run)")
    parser.add_argument("--scan", type=int, default=0, metavar="N", help="random points")
    parser.add_argument("--all-axes", action="store_true",
                        help="scan L (0.5 to 10 um) and V_SB (0 to 0.6 V) between grid values "
                             "too")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--keep", action="store_true", help="keep the temporary folder")
    args = parser.parse_args(argv)
    if args.workers < 1 or args.scan < 0 or not (args.grid or args.scan):
        print("char_lookup_accuracy: give --grid and/or --scan N (N >= 1), --workers >= 1",
              file=sys.stderr)
        return 2
    tmp = Path(tempfile.mkdtemp(prefix="weave-char-accuracy-"))
    print(f"# {COMMAND}{' --grid' if args.grid else ''}"
          f"{f' --scan {args.scan}' if args.scan else ''}"
          f"{' --all-axes' if args.all_axes else ''} --workers {args.workers}")
    try:
        if args.grid:
            print("\n".join(grid_part(tmp / "grid", args.workers)), flush=True)
        if args.scan:
            print("\n".join(scan_part(tmp / "scan", args.scan, args.workers, args.all_axes)))
    except (characterise.CharError, spice.SpiceError, kit.KitError, ValueError) as err:
        print(f"char_lookup_accuracy: {err} (folder kept: {tmp})", file=sys.stderr)
        return 2
    if args.keep:
        print(f"# folder kept: {tmp}")
    else:
        shutil.rmtree(tmp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
