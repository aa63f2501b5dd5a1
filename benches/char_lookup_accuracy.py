"""Lookup accuracy between the V_DS grid values: what chose the V_DS grid, and what it gives.

Measures, as 'name = value' (errors in %, largest |lookup / truth - 1|):

  grid part (--grid): the whole characterisation re-run with V_DS from 0.05 to 1.2 V in 10 mV
  steps (weave_ladder.characterise, into a temporary folder); each candidate V_DS grid of
  GRIDS is taken out of it and the left-out 10 mV points are predicted the lookup's way along
  V_DS (PCHIP through the four nearest grid values; I_D and gm/gds as logs, gm/ID as it is).
      grid.NAME.n                          V_DS values of the candidate grid
      grid.NAME.REGION.QUANTITY_pct        largest error and where (device, corner, L, V_DS,
                                           V_SB, V_GS)
  scan part (--scan N): N random points (seed 1) over both devices and five corners, L and
  V_SB on their grid values (with --all-axes: L from 0.5 to 10 um, log-uniform, and V_SB from
  0 to 0.6 V), V_DS between 0.05 and 1.2 V and gm/ID between 4 and 25 /V; at
  each the lookup of the committed tables (weave_ladder/lookup.py, at_gm_id) against a fresh
  ngspice op at the V_GS it gives (weave_ladder/crosscheck.py, fresh_op).
      scan.DEVICE.REGION.QUANTITY_pct      largest error of the unmarked points
      scan.DEVICE.REGION.marked.QUANTITY_pct  the same over points the lookup marks suspect
      scan.DEVICE.REGION.points            points in the region (unmarked, marked)
  REGION: sat, V_DS at least 2/(gm/ID) + 50 mV; knee, V_DS from 2/(gm/ID) to 50 mV above;
  below, V_DS under 2/(gm/ID) (2/(gm/ID) is V_DSsat: 2 n U_T in weak inversion, about the
  overdrive in strong). Points where I_D < 1e-10 A/um, gm/ID is outside 3..28 /V or a point of
  the stencil is marked suspect are left out of the grid part.

Fresh runs go in a temporary folder (removed unless --keep), one ngspice thread each, on
--workers processes. A failed ngspice run or an unreadable table stops the bench with exit
status 2. Run from the project root:
    python3 benches/char_lookup_accuracy.py --grid --scan 600 --workers 4
"""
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

from weave_ladder import characterise as ch  # noqa: E402
from weave_ladder import crosscheck, kit, lookup, spice  # noqa: E402

COMMAND = "python3 benches/char_lookup_accuracy.py"
DENSE_VDS_V = tuple(round(0.05 + 0.01 * k, 6) for k in range(116))
GRIDS = {
    "committed": ch.VDS_V,
    "uniform_50mV": tuple(round(0.05 + 0.05 * k, 6) for k in range(24)),
    "uniform_20mV": tuple(sorted({round(0.05 + 0.02 * k, 6) for k in range(58)} | {1.2})),
    "before": (0.05, 0.3, 0.6, 1.2),
}
QUANTITIES = ("id_a_per_um", "gm_id_per_v", "gm_gds")
LOG = ("id_a_per_um", "gm_gds")
SCAN_CORNERS = ("tt_27", "ss_m40", "ff_125", "tt_125", "ss_27")


def region(vds_v, gm_id_per_v):
    vdsat = 2.0 / np.asarray(gm_id_per_v)
    return np.where(vds_v >= vdsat + 0.05, "sat", np.where(vds_v >= vdsat, "knee", "below"))


def leave_out(table, grid):
    """Largest error per (region, quantity) of predicting the 10 mV table's points off `grid`
    from the points on it: {(region, quantity): (error, (L, V_SB, V_GS, V_DS))}."""
    piv = {q: table.pivot_table(index=["l_um", "vsb_v", "vgs_v"], columns="vds_v", values=q)
           for q in QUANTITIES + ("suspect",)}
    dense = piv["suspect"].columns.to_numpy()
    gi = np.array([int(np.argmin(abs(dense - x))) for x in grid])
    if not np.allclose(dense[gi], grid, atol=1e-9):
        raise ValueError(f"grid {grid} is not on the 10 mV sweep")
    gmid = piv["gm_id_per_v"].to_numpy()
    bad = (piv["suspect"].to_numpy() != 0) | (piv["id_a_per_um"].to_numpy() < 1e-10)
    use = np.zeros_like(bad)
    for j, v in enumerate(dense):
        if j in gi:
            continue
        k = np.searchsorted(dense[gi], v)
        stencil = gi[max(k - 2, 0):min(k + 2, len(gi))]
        use[:, j] = ~bad[:, j] & ~bad[:, stencil].any(axis=1) & (gmid[:, j] > 3) & \
            (gmid[:, j] < 28)
    where = region(dense[None, :], gmid)
    out = {}
    for q in QUANTITIES:
        y = piv[q].to_numpy()
        f = np.log if q in LOG else (lambda a: a)
        est = PchipInterpolator(dense[gi], f(y[:, gi]), axis=1)(dense)
        err = np.abs((np.exp(est) if q in LOG else est) / y - 1)
        for reg in ("sat", "knee", "below"):
            e = np.where(use & (where == reg), err, 0.0)
            i, j = np.unravel_index(np.argmax(e), e.shape)
            out[(reg, q)] = (e[i, j], tuple(piv[q].index[i]) + (dense[j],))
    return out


def grid_part(folder, workers):
    ch.characterise(sorted(ch.DEVICES), ch.all_corners(), folder / "out", folder / "run",
                    workers=workers, vds_list=DENSE_VDS_V, command=f"{COMMAND} --grid",
                    progress=False)
    worst = {}
    for device in sorted(ch.DEVICES):
        for corner in ch.all_corners():
            table = ch.read_table(folder / "out" / f"{device}_{corner}.csv")
            for name, grid in GRIDS.items():
                for key, (e, at) in leave_out(table, grid).items():
                    if e >= worst.get((name,) + key, (-1,))[0]:
                        worst[(name,) + key] = (e, (device, corner) + at)
    lines = []
    for name, grid in GRIDS.items():
        lines.append(f"grid.{name}.n = {len(grid)}")
        for reg in ("sat", "knee", "below"):
            for q in QUANTITIES:
                e, (dev, corner, l_um, vsb, vgs, vds) = worst[(name, reg, q)]
                lines.append(f"grid.{name}.{reg}.{q}_pct = {100 * e:.2f} ({dev} {corner}, "
                             f"L = {l_um:g} um, V_DS = {vds:g} V, V_SB = {vsb:g} V, "
                             f"V_GS = {vgs:g} V)")
    return lines


def scan_point(args):
    folder, device, corner, l_um, vds_v, vsb_v, gm_id_per_v = args
    try:
        p = lookup.at_gm_id(device, corner, l_um, vds_v, vsb_v, gm_id_per_v)
    except lookup.OutsideTable:
        return None
    id_a, gm_s, gds_s = crosscheck.fresh_op(folder, device, corner, l_um, p.vgs_v, vds_v, vsb_v)
    return {"device": device, "vds_v": vds_v, "gm_id_per_v": gm_id_per_v,
            "marked": p.suspect, "id_a_per_um": p.id_a_per_um / (id_a / ch.W_UM) - 1,
            "gm_id_per_v_err": p.gm_id_per_v / (gm_s / id_a) - 1,
            "gm_gds": p.gm_gds / (gm_s / gds_s) - 1}


def scan_part(folder, n, workers, all_axes=False):
    rng = np.random.default_rng(1)
    jobs = []
    for k in range(n):
        if all_axes:
            l_um = round(float(np.exp(rng.uniform(np.log(0.5), np.log(10)))), 4)
            vsb_v = round(float(rng.uniform(0, 0.6)), 4)
        else:
            l_um, vsb_v = float(rng.choice(ch.L_UM)), float(rng.choice(ch.VSB_V))
        jobs.append((str(folder / f"p{k}"), sorted(ch.DEVICES)[k % 2],
                     SCAN_CORNERS[k % len(SCAN_CORNERS)], l_um,
                     round(float(rng.uniform(0.05, 1.2)), 4), vsb_v,
                     round(float(rng.uniform(4, 25)), 3)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        rows = [r for r in pool.map(scan_point, jobs) if r]
    t = pd.DataFrame(rows).rename(columns={"gm_id_per_v_err": "gm_id"})
    t["region"] = region(t.vds_v, t.gm_id_per_v)
    lines = [f"scan.points = {len(t)} of {n} (the others outside the curve's gm/ID range)"]
    for (device, reg), g in t.groupby(["device", "region"]):
        lines.append(f"scan.{device}.{reg}.points = {int((~g.marked).sum())}, "
                     f"{int(g.marked.sum())}")
        for label, part in (("", g[~g.marked]), ("marked.", g[g.marked])):
            for q, col in (("id_a_per_um", "id_a_per_um"), ("gm_id_per_v", "gm_id"),
                           ("gm_gds", "gm_gds")):
                if len(part):
                    lines.append(f"scan.{device}.{reg}.{label}{q}_pct = "
                                 f"{100 * part[col].abs().max():.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--grid", action="store_true", help="the grid part (a 10 mV re-run)")
    parser.add_argument("--scan", type=int, default=0, metavar="N", help="random points")
    parser.add_argument("--all-axes", action="store_true",
                        help="scan L and V_SB between grid values too")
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
    except (ch.CharError, spice.SpiceError, kit.KitError, ValueError) as err:
        print(f"char_lookup_accuracy: {err} (folder kept: {tmp})", file=sys.stderr)
        return 2
    if args.keep:
        print(f"# folder kept: {tmp}")
    else:
        shutil.rmtree(tmp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
