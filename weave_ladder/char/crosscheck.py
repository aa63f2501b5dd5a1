"""Cross-checks of the characterisation tables against fresh ngspice runs, and the short
re-run that CI holds the committed tables to."""
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import pandas as pd
from scipy import constants

from weave_ladder.char import characterise, lookup
from weave_ladder.common import kit, spice

# requirements
TOL_WEAK = 0.02
N_RANGE = (1.0, 2.0)
WEAK_MARGIN_V = 0.15
TOL_BETA = 0.01
VDS_FD_V = (0.005, 0.015)
TOL_OP = 1e-3
TOL_LOOKUP = 0.02

# Two points a transconductor would use, with V_DS and V_GS between grid values: well in
# saturation (NMOS) and near V_DSsat (PMOS, V_SD = 2 / (gm/ID) + 50 mV).
LOOKUP_POINTS = {
    "lookup_sat": dict(device="nmos", corner="tt_27", l_um=1.0, vds_v=0.42, vsb_v=0.0,
                       gm_id_per_v=12.0),
    "lookup_knee": dict(device="pmos", corner="tt_27", l_um=0.5, vds_v=0.25, vsb_v=0.0,
                        gm_id_per_v=10.0)}

# short re-run
REL_TOL = 1e-3
VT_FLOOR_V = 1e-4
SHORT_L_UM = (0.13, 1.0, 10.0)
SHORT_VSB_V = (0.0, 0.6)
SHORT_VDS_V = (0.05, 0.23, 1.2)
KEY_COLUMNS = ("l_um", "vsb_v", "vds_v", "vgs_v")
VT_KEY_COLUMNS = ("l_um", "vsb_v")


class CrossCheckError(RuntimeError):
    """A figure outside its requirement; the message names the figures."""


def thermal_voltage_v(temp_c):
    """U_T = k T / q."""
    return constants.k * (temp_c + constants.zero_Celsius) / constants.e


def deck_abstol_a(device="nmos", corner="tt_27"):
    """The ngspice abstol (A) of the characterisation decks, read from characterise.deck."""
    match = re.search(r"abstol\s*=\s*(\S+)", characterise.deck(device, corner, 1.0))
    if not match:
        raise CrossCheckError("the characterisation deck sets no abstol")
    return float(match.group(1))


def table_row(table, path, **at):
    """The one row of a table (a DataFrame) at the given column values, as a dict; none or
    several raise CharError."""
    hits = table[(table[list(at)] == pd.Series(at)).all(axis=1)]
    if len(hits) != 1:
        raise characterise.CharError(f"{path}: {len(hits)} rows at {at}, one expected")
    return hits.iloc[0].to_dict()


def report(figures):
    """'name = value' lines; ratios with 7 decimals."""
    return [f"{k} = {v:.7f}" if k.endswith("ratio") else f"{k} = {v:.6g}"
            for k, v in figures.items()]


def fail_if(bad, name, figures):
    if bad:
        text = ", ".join(report(figures))
        raise CrossCheckError(f"{name}: outside the requirement: {text}")
    return figures


def weak_inversion(device="nmos", corner="tt_27", l_um=1.0, vds_v=0.6, vsb_v=0.0, vgs_v=0.05,
                   char_dir=None):
    """gm/ID of the table at vgs_v against 1/(n U_T), with n = S / U_T from the same sweep's
    slope S = dV_GS / d ln I_D at vgs_v -/+ one step. The ratio must lie within TOL_WEAK and n
    inside N_RANGE. A factor 2 in gm or I_D puts the ratio at 2 or 0.5, and one in U_T puts n
    at about 0.6 or 2.5."""
    path = lookup.table_path(device, corner, char_dir=char_dir)
    rows = characterise.read_table(path)
    step = characterise.VGS_STEP_V
    at = dict(l_um=l_um, vsb_v=vsb_v, vds_v=vds_v)
    lo = table_row(rows, path, vgs_v=round(vgs_v - step, 6), **at)
    mid = table_row(rows, path, vgs_v=vgs_v, **at)
    hi = table_row(rows, path, vgs_v=round(vgs_v + step, 6), **at)

    vt_v, _ = lookup.vt_kp(device, corner, l_um, vsb_v, char_dir=char_dir)
    if hi["vgs_v"] > vt_v - WEAK_MARGIN_V:
        raise CrossCheckError(f"weak_inversion: V_GS up to {hi['vgs_v']:g} V is not deep in weak "
                              f"inversion (V_T = {vt_v:g} V, margin {WEAK_MARGIN_V} V)")

    _, temp_c = characterise.parse_corner(corner)
    ut_v = thermal_voltage_v(temp_c)
    if not 0 < lo["id_a_per_um"] < hi["id_a_per_um"]:
        raise CrossCheckError(f"weak_inversion: I_D/W does not rise from {lo['id_a_per_um']:g} to "
                              f"{hi['id_a_per_um']:g} A/um between V_GS = {lo['vgs_v']:g} and "
                              f"{hi['vgs_v']:g} V")

    s_v = (hi["vgs_v"] - lo["vgs_v"]) / math.log(hi["id_a_per_um"] / lo["id_a_per_um"])
    n = s_v / ut_v
    expected = 1.0 / (n * ut_v)
    ratio = mid["gm_id_per_v"] / expected
    figures = {"vgs_v": vgs_v, "vt_v": vt_v, "ut_v": ut_v, "s_mv_per_dec": 1e3 * s_v * math.log(10),
               "n": n, "gm_id_table_per_v": mid["gm_id_per_v"], "gm_id_expected_per_v": expected,
               "ratio": ratio}
    return fail_if(not (abs(ratio - 1) <= TOL_WEAK and N_RANGE[0] < n < N_RANGE[1]),
                   "weak_inversion", figures)


def single_deck(device, corner, l_um, vgs_v, vds_v, vsb_v, control, kit_name=kit.KIT):
    """A deck of one transistor of width characterise.W_UM at one bias (magnitudes; a PMOS
    gets negative voltages), with the control lines `control`; saves i(vd), gm and gds."""
    if device not in characterise.DEVICES:
        raise characterise.CharError(f"no device '{device}': {sorted(characterise.DEVICES)}")
    process, temp_c = characterise.parse_corner(corner)
    model = characterise.DEVICES[device]
    sign = 1 if device == "nmos" else -1
    instance = f"@n.xm1.n{model}"
    return "\n".join([
        f"* weave-ladder cross-check: {model} L = {l_um} um, W = {characterise.W_UM} um, "
        f"corner {corner}",
        spice.corner_lib_line(process, kit_name),
        f".temp {temp_c}",
        ".option abstol=1e-14 reltol=1e-6",
        f"XM1 d g 0 b {model} w={characterise.W_UM}u l={l_um}u ng=1 m=1",
        f"Vd d 0 {sign * vds_v}", f"Vg g 0 {sign * vgs_v}", f"Vb b 0 {-sign * vsb_v}",
        ".control", "set num_threads = 1", f"set rndseed = {spice.SEED}",
        "set filetype = binary", f"save i(vd) v(d) {instance}[gm] {instance}[gds]",
        *control, ".endc", ".end", ""])


def beta_fd(folder, device="nmos", corner="tt_27", l_um=1.0, vsb_v=0.0,
            char_dir=None, kit_name=kit.KIT):
    """The table's kp = beta L / W against a fresh finite difference, (I_D(15 mV) -
    I_D(5 mV)) / 10 mV / 0.3 V * L / W at V_GS = V_T + 0.3 V, within TOL_BETA."""
    vt_v, kp_table = lookup.vt_kp(device, corner, l_um, vsb_v, kit_name, char_dir)
    vgs_v = vt_v + characterise.VOV_BETA_V
    sign = 1 if device == "nmos" else -1
    low, high = VDS_FD_V
    deck = single_deck(device, corner, l_um, vgs_v, low, vsb_v,
                       [f"dc vd {sign * low} {sign * high} {sign * (high - low)}",
                        "write fd.raw"], kit_name)
    spice.run(deck, folder, "beta_fd")

    raw = spice.read_raw(Path(folder) / "fd.raw", ["i(vd)", "v(v-sweep)"], 2)
    i_a = [abs(x) for x in raw["i(vd)"]]
    v_v = [abs(x) for x in raw["v(v-sweep)"]]
    if abs(v_v[0] - low) > 1e-9 or abs(v_v[1] - high) > 1e-9:
        raise CrossCheckError(f"beta_fd: the run swept V_DS {v_v}, not {VDS_FD_V}")
    return beta_figures(kp_table, vgs_v, i_a, v_v, l_um)


def beta_figures(kp_table, vgs_v, id_a, vds_v, l_um):
    """The kp comparison of beta_fd from I_D at the two V_DS of the fresh run."""
    beta = (id_a[1] - id_a[0]) / (vds_v[1] - vds_v[0]) / characterise.VOV_BETA_V
    kp_fd = beta * l_um / characterise.W_UM
    ratio = kp_table / kp_fd
    figures = {"vgs_v": vgs_v, "id_5mv_a": id_a[0], "id_15mv_a": id_a[1],
               "kp_table_a_per_v2": kp_table, "kp_fd_a_per_v2": kp_fd, "ratio": ratio}
    return fail_if(not abs(ratio - 1) <= TOL_BETA, "beta_fd", figures)


def fresh_op(folder, device, corner, l_um, vgs_v, vds_v, vsb_v, kit_name=kit.KIT):
    """(|I_D| in A, gm in S, gds in S) of a fresh ngspice op of the table's transistor."""
    spice.run(single_deck(device, corner, l_um, vgs_v, vds_v, vsb_v, ["op", "write op.raw"],
                          kit_name), folder, "op")
    instance = f"@n.xm1.n{characterise.DEVICES[device]}"
    gm, gds = f"{instance}[gm]", f"{instance}[gds]"
    raw = spice.read_raw(Path(folder) / "op.raw", ["i(vd)", gm, gds], 1)
    return abs(raw["i(vd)"][0]), abs(raw[gm][0]), abs(raw[gds][0])


def op_point(folder, device="nmos", corner="tt_27", l_um=1.0, vsb_v=0.0, vds_v=0.6, vgs_v=0.7,
             char_dir=None, kit_name=kit.KIT):
    """One table row against a fresh op: I_D/W, gm/ID and gm/gds within TOL_OP."""
    path = lookup.table_path(device, corner, kit_name, char_dir)
    row = table_row(characterise.read_table(path), path, l_um=l_um, vsb_v=vsb_v, vds_v=vds_v,
                    vgs_v=vgs_v)
    return op_figures(row, *fresh_op(folder, device, corner, l_um, vgs_v, vds_v, vsb_v,
                                     kit_name))


def compare(name, values, id_a, gm_s, gds_s, tol):
    """{name_table, name_fresh, name_ratio} of I_D/W, gm/ID and gm/gds of `values` (a table
    row or a lookup Point) against a fresh op's I_D, gm and gds; raises CrossCheckError,
    naming the figures, where a ratio is off 1 by more than tol, and where a value is not a
    number above 0."""
    if isinstance(values, tuple) and hasattr(values, "_asdict"):
        values = values._asdict()
    given = {q: values.get(q) for q in ("id_a_per_um", "gm_id_per_v", "gm_gds")}
    given.update(id_a=id_a, gm_s=gm_s, gds_s=gds_s)
    bad = [k for k, v in given.items() if not (lookup.is_number(v) and v > 0)]
    if bad:
        raise CrossCheckError(f"{name}: no number above 0 for {', '.join(bad)}: {given}")

    fresh = {"id_a_per_um": id_a / characterise.W_UM, "gm_id_per_v": gm_s / id_a,
             "gm_gds": gm_s / gds_s}
    figures = {}
    off = False
    for q, value in fresh.items():
        ratio = given[q] / value
        figures.update({f"{q}_table": given[q], f"{q}_fresh": value, f"{q}_ratio": ratio})
        off = off or not abs(ratio - 1) <= tol
    return fail_if(off, name, figures)


def op_figures(row, id_a, gm_s, gds_s):
    """The comparison of op_point: a table row against I_D, gm and gds of the fresh op."""
    return compare("op_point", row, id_a, gm_s, gds_s, TOL_OP)


def lookup_point(folder, device, corner, l_um, vds_v, vsb_v, gm_id_per_v, char_dir=None,
                 kit_name=kit.KIT):
    """The lookup at a gm/ID off the grid against a fresh op at the V_GS it gives: I_D/W,
    gm/ID and gm/gds within TOL_LOOKUP; the figures also hold the point and its V_GS."""
    point = lookup.at_gm_id(device, corner, l_um, vds_v, vsb_v, gm_id_per_v, kit_name,
                            char_dir)
    figures = lookup_figures(point, *fresh_op(folder, device, corner, l_um, point.vgs_v, vds_v,
                                              vsb_v, kit_name))
    return {"l_um": l_um, "vds_v": vds_v, "vsb_v": vsb_v, "vgs_v": point.vgs_v,
            "suspect": int(point.suspect), **figures}


def lookup_figures(point, id_a, gm_s, gds_s):
    """The comparison of lookup_point: a lookup Point against a fresh op's I_D, gm, gds."""
    return compare("lookup_point", point, id_a, gm_s, gds_s, TOL_LOOKUP)


def rerun_short(work_dir, device="nmos", corner="tt_27"):
    """Re-run one device at one corner on the short sub-grid (SHORT_L_UM, SHORT_VSB_V,
    SHORT_VDS_V) with characterise's own functions; returns the folder of the fresh tables."""
    out = Path(work_dir) / "out"
    characterise.characterise([device], [corner], out, Path(work_dir) / "run",
                              workers=len(SHORT_L_UM), l_list=SHORT_L_UM, vds_list=SHORT_VDS_V,
                              vsb_list=SHORT_VSB_V, command="weave-ladder crosscheck short",
                              progress=False)
    return out


def floor_of(column, row, abstol_a):
    """The absolute floor of a column's comparison at one row: for currents the decks' abstol
    over the column's normaliser, for V_T VT_FLOOR_V."""
    if column == "id_a_per_um":
        return abstol_a / characterise.W_UM
    if column == "ig_a_per_um2":
        return abstol_a / (characterise.W_UM * row["l_um"])
    if column == "vt_v":
        return VT_FLOOR_V
    return 0.0


def table_differences(committed_path, fresh_path, key_columns=KEY_COLUMNS, abstol_a=None):
    """Every way the committed table differs from the fresh one at the fresh one's points:
    a missing row, or a value off by more than max(REL_TOL x |committed|, the column's floor),
    or a suspect mark that differs. [] where they agree."""
    abstol_a = deck_abstol_a() if abstol_a is None else abstol_a
    fresh = characterise.read_table(fresh_path)
    committed = characterise.read_table(committed_path)
    keys = list(key_columns)
    counts = committed.groupby(keys).size().rename("n_committed").reset_index()
    both = fresh.merge(counts, on=keys, how="left").merge(
        committed.drop_duplicates(keys), on=keys, how="left", suffixes=("", "_committed"))

    out = []
    for _, row in both.iterrows():
        where = ", ".join(f"{k} = {row[k]:g}" for k in keys)
        n = 0 if pd.isna(row["n_committed"]) else int(row["n_committed"])
        if n != 1:
            out.append(f"{where}: {n} committed rows, one expected")
            continue
        for column in fresh.columns.drop(keys):
            if column not in committed:
                out.append(f"{where}: committed table has no column {column}")
                continue
            old, new = row[f"{column}_committed"], row[column]
            if column == "suspect":
                if old != new:
                    out.append(f"{where}: suspect committed {old:g}, fresh {new:g}")
                continue
            if math.isnan(old) and math.isnan(new):
                continue
            allowed = max(REL_TOL * abs(old), floor_of(column, row, abstol_a))
            if not abs(old - new) <= allowed:
                out.append(f"{where}: {column} committed {old:.6g}, fresh {new:.6g} (allowed "
                           f"+/- {allowed:.3g})")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m weave_ladder.char.crosscheck",
        description="Run the one-point cross-checks of the characterisation tables (the lookup "
                    "at both LOOKUP_POINTS) and print their figures as 'name = value'.")
    parser.add_argument("--work", default=None, help="run folder (default: a temp folder)")
    args = parser.parse_args(argv)
    work = Path(args.work or tempfile.mkdtemp(prefix="wl_crosscheck_"))

    status = 0
    checks = [("weak_inversion", lambda: weak_inversion()),
              ("beta_fd", lambda: beta_fd(work / "beta_fd")),
              ("op_point", lambda: op_point(work / "op_point"))]
    checks += [(name, lambda name=name, at=at: lookup_point(work / name, **at))
               for name, at in LOOKUP_POINTS.items()]
    for name, check in checks:
        try:
            figures = check()
        except (CrossCheckError, characterise.CharError, spice.SpiceError, kit.KitError,
                lookup.OutsideTable) as err:
            print(f"{name}: FAIL: {err}")
            status = 1
            continue
        print("\n".join(f"{name}.{line}" for line in report(figures)))
    return status


if __name__ == "__main__":
    sys.exit(main())
