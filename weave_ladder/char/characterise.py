"""gm/ID and current-factor tables of the kit's lv MOS devices, per corner, from ngspice."""
import io
import json
import os
import platform
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd

from weave_ladder.common import kit, spice
from weave_ladder.common.args import Parser, UsageError, interrupted, positive_int
from weave_ladder.common.files import OutError, check_out_folder, run_jobs, write_all

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 125)
L_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 7.0, 10.0)
W_UM = 5.0
VGS_STOP_V = 1.2
VGS_STEP_V = 0.05
# The V_DS steps are about a tenth of V_DS (10 mV up to 0.1 V, 100 mV above 0.6 V), since the
# knee of gm/gds at V_DSsat scales with V_DSsat (4 U_T in weak inversion, the overdrive above).
VDS_V = (0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.23, 0.26, 0.3, 0.35,
         0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
VDS_TRIODE_V = 0.01
VSB_V = (0.0, 0.3, 0.6)
SWEEP_UP = ("fs_27", "fs_125")
VOV_BETA_V = 0.3
# The PMOS limit is the NMOS's largest gm/gds (165) rounded up. Above it the PMOS figure comes
# from the kit's gds model rather than the device (characterisation notes, section PMOS gm/gds).
GM_GDS_SUSPECT = {"nmos": 1000.0, "pmos": 170.0}
ID_FLOOR_A = 1e-13
SOURCE_TOL = 1e-3
COLUMNS = ("l_um", "vsb_v", "vds_v", "vgs_v", "id_a_per_um", "gm_id_per_v", "gm_gds",
           "cgg_f_per_um", "ig_a_per_um2", "suspect")
VT_COLUMNS = ("l_um", "vsb_v", "vt_v", "kp_a_per_v2")
DIGITS = 6
DEFAULT_OUT = "build/char"
DEFAULT_WORK = "build/char/run"
PROG = "weave-ladder char"


class CharError(RuntimeError):
    """A characterisation run or table that can't be used; the message names it."""


def corner_name(process, temp_c):
    """'tt_27', 'ss_m40', 'ff_125'."""
    return f"{process}_{'m' if temp_c < 0 else ''}{abs(temp_c)}"


def parse_corner(name):
    try:
        process, temp = name.split("_")
        temp_c = -int(temp[1:]) if temp.startswith("m") else int(temp)
    except ValueError:
        raise CharError(f"corner '{name}' is not of the form PROCESS_TEMP (e.g. tt_27, ss_m40)")
    if process not in PROCESSES or temp_c not in TEMPS_C:
        raise CharError(f"no corner '{name}': processes {PROCESSES}, temperatures {TEMPS_C} C")
    return process, temp_c


def all_corners():
    return [corner_name(p, t) for p in PROCESSES for t in TEMPS_C]


def vgs_points():
    n = int(round(VGS_STOP_V / VGS_STEP_V)) + 1
    return [round(i * VGS_STEP_V, 6) for i in range(n)]


def deck(device, corner, l_um, vds_list=VDS_V, vsb_list=VSB_V):
    """The ngspice deck of one run: every (V_SB, V_DS) sweep of V_GS into its own raw file
    r_I_J.raw (I the V_SB, J the V_DS of vds_list and last VDS_TRIODE_V)."""
    if device not in DEVICES:
        raise CharError(f"no device '{device}': {sorted(DEVICES)}")
    process, temp_c = parse_corner(corner)
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    lines = [f"* weave-ladder characterisation: {model} L = {l_um} um, W = {W_UM} um, "
             f"corner {corner}",
             spice.corner_lib_line(process),
             f".temp {temp_c}",
             ".option abstol=1e-14 reltol=1e-6",
             f"XM1 d g 0 b {model} w={W_UM}u l={l_um}u ng=1 m=1",
             "Vd d 0 0", "Vg g 0 0", "Vb b 0 0",
             ".control", "set num_threads = 1", f"set rndseed = {spice.SEED}",
             "set filetype = binary",
             "save " + " ".join(_save_name(v) for v in _vectors(device).values())]
    # Sweeps run down from VGS_STOP_V, and up at the SWEEP_UP corners. The long PMOS reaches
    # some points only through ngspice's fallbacks, and the start that hangs there depends on
    # the corner. Swept up, ss -40 C at L = 10 um ran over 20 minutes, and swept down, fs
    # 125 C ran over 25 (126 s swept up).
    start, stop, step = (0, VGS_STOP_V, VGS_STEP_V) if corner in SWEEP_UP else \
        (VGS_STOP_V, 0, -VGS_STEP_V)
    for i, vsb in enumerate(vsb_list):
        lines.append(f"alter vb dc = {-sign * vsb}")
        for j, vds in enumerate(tuple(vds_list) + (VDS_TRIODE_V,)):
            lines.append(f"alter vd dc = {sign * vds}")
            lines.append(f"dc vg {sign * start} {sign * stop} {sign * step}")
            lines.append(f"write r_{i}_{j}.raw")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _vectors(device):
    """The vectors of a raw file: V_GS, the model's drain and gate terminal currents (ide, ige;
    ngspice names them i(...) there), the drain source's current (kept for comparison), gm,
    gds and cgg."""
    device_name = f"@n.xm1.n{DEVICES[device]}"
    return {"vg": "v(g)", "id": f"i({device_name}[ide])", "ig": f"i({device_name}[ige])",
            "id_src": "i(vd)", "gm": f"{device_name}[gm]", "gds": f"{device_name}[gds]",
            "cgg": f"{device_name}[cgg]"}


def _save_name(raw_name):
    """The name a vector is saved by: i(@dev[ide]) is saved as @dev[ide]."""
    return raw_name[2:-1] if raw_name.startswith("i(@") else raw_name


def vt_and_kp(vgs, id_a, gds, l_um):
    """V_T by linear extrapolation at the largest gm (V_DS = 10 mV) and the triode current
    factor per square at V_GS = V_T + VOV_BETA_V, from one triode sweep."""
    gm = [(id_a[k + 1] - id_a[k - 1]) / (vgs[k + 1] - vgs[k - 1]) for k in range(1, len(vgs) - 1)]
    k = max(range(len(gm)), key=lambda i: gm[i]) + 1
    vt = vgs[k] - id_a[k] / gm[k - 1] - VDS_TRIODE_V / 2
    target = vt + VOV_BETA_V
    if not vgs[0] <= target <= vgs[-1]:
        return vt, float("nan")
    beta = float(np.interp(target, vgs, gds)) / VOV_BETA_V
    return vt, beta * l_um / W_UM


def suspect(gm, gds, id_a, temp_c, limit):
    """1 where the point is not physical or not resolved: gds <= 0, gm/gds above `limit`
    (GM_GDS_SUSPECT of the device), a drain current below ID_FLOOR_A (ten times the decks'
    abstol, where gm/ID and gm/gds are the solver's noise), or gm/ID above 1/U_T (no MOS
    reaches it). Numbers or arrays."""
    gm, gds, id_a = (np.asarray(x, dtype=float) for x in (gm, gds, id_a))
    u_t = 8.617333e-5 * (temp_c + 273.15)
    with np.errstate(divide="ignore", invalid="ignore"):
        bad = (gds <= 0) | (gm / gds > limit) | (id_a < ID_FLOOR_A) | (gm / id_a > 1 / u_t)
    return bad.astype(int)


def run_one(device, corner, l_um, folder, vds_list=VDS_V, vsb_list=VSB_V):
    """Simulate one (device, corner, L); returns read_run's (table, vt_table, off)."""
    spice.run(deck(device, corner, l_um, vds_list, vsb_list), folder)
    return read_run(device, l_um, folder, vds_list, vsb_list, temp_c=parse_corner(corner)[1])


def read_sweep(path, device):
    """{quantity: magnitudes in V_GS order} of one sweep's raw file; a sweep whose V_GS are not
    the grid's raises CharError."""
    vgs = np.array(vgs_points())
    names = _vectors(device)
    raw = spice.read_raw(path, list(names.values()), len(vgs))
    sweep = {k: np.abs(raw[name]) for k, name in names.items()}
    if sweep["vg"][0] > sweep["vg"][-1]:
        sweep = {k: v[::-1] for k, v in sweep.items()}
    if not np.allclose(sweep["vg"], vgs, rtol=0, atol=1e-9):
        raise CharError(f"{path}: V_GS swept {sweep['vg'][0]:.3f}..{sweep['vg'][-1]:.3f} V, "
                        f"not the grid 0..{VGS_STOP_V:g} V in {VGS_STEP_V:g} V steps")
    return sweep


def source_current_off(sweep):
    """Points where the drain source's current is not the model's drain current (by more than
    SOURCE_TOL of it plus ten times the decks' abstol)."""
    return int((np.abs(sweep["id_src"] - sweep["id"]) > SOURCE_TOL * sweep["id"] + 1e-13).sum())


def read_run(device, l_um, folder, vds_list=VDS_V, vsb_list=VSB_V, *, temp_c):
    """(table, vt_table, points where source_current_off) of one run's raw files; the tables
    as DataFrames of COLUMNS and VT_COLUMNS."""
    vgs = np.array(vgs_points())
    parts, vt_rows, off = [], [], 0
    for i, vsb in enumerate(vsb_list):
        for j, vds in enumerate(tuple(vds_list) + (VDS_TRIODE_V,)):
            sweep = read_sweep(Path(folder) / f"r_{i}_{j}.raw", device)
            off += source_current_off(sweep)
            if j == len(vds_list):
                vt_rows.append((l_um, vsb)
                               + vt_and_kp(list(vgs), sweep["id"], sweep["gds"], l_um))
                continue
            with np.errstate(divide="ignore", invalid="ignore"):
                parts.append(pd.DataFrame({
                    "l_um": l_um, "vsb_v": vsb, "vds_v": vds, "vgs_v": vgs,
                    "id_a_per_um": sweep["id"] / W_UM,
                    "gm_id_per_v": np.where(sweep["id"] > 0, sweep["gm"] / sweep["id"], np.nan),
                    "gm_gds": np.where(sweep["gds"] > 0, sweep["gm"] / sweep["gds"], np.nan),
                    "cgg_f_per_um": sweep["cgg"] / W_UM,
                    "ig_a_per_um2": sweep["ig"] / (W_UM * l_um),
                    "suspect": suspect(sweep["gm"], sweep["gds"], sweep["id"], temp_c,
                                       GM_GDS_SUSPECT[device])}, columns=COLUMNS))
    return pd.concat(parts, ignore_index=True), pd.DataFrame(vt_rows, columns=VT_COLUMNS), off


def csv_text(header_lines, table):
    """The '#' header lines, then the table with DIGITS significant digits."""
    return "".join(f"# {line}\n" for line in header_lines) + table.to_csv(
        index=False, float_format=f"%.{DIGITS}g", na_rep="nan", lineterminator="\n")


def header(device, corner, command):
    process, temp_c = parse_corner(corner)
    return [f"Generated by `{command}` (weave_ladder/char/characterise.py); do not edit.",
            f"{DEVICES[device]}, W = {W_UM} um, process {process}, {temp_c} C, the kit's "
            f"cornerMOSlv.lib mos_{process}; PMOS values in magnitudes (V_SG, V_SD, V_BS, |I_D|).",
            "Columns and methods: weave-ladder characterisation notes."]


def _job(args):
    device, corner, l_um, folder, vds_list, vsb_list = args
    return (device, corner, l_um) + run_one(device, corner, l_um, folder, vds_list, vsb_list)


def characterise(devices, corners, out_dir, work_dir, workers=None, l_list=L_UM, vds_list=VDS_V,
                 vsb_list=VSB_V, command=PROG, progress=True, note=None):
    """Run every (device, corner, L) on `workers` processes, write the tables and return the
    record of what ran; with a note, the record goes beside the tables as record.json."""
    for c in corners:
        parse_corner(c)
    for d in devices:
        if d not in DEVICES:
            raise CharError(f"no device '{d}': {sorted(DEVICES)}")
    workers = workers or os.cpu_count() or 1
    jobs = [(d, c, l, str(Path(work_dir) / f"{d}_{c}_l{l}"), tuple(vds_list), tuple(vsb_list))
            for d in devices for c in corners for l in l_list]
    # the slowest runs first (long PMOS, whose first points need gmin or source stepping)
    jobs.sort(key=lambda j: (j[0] == "pmos", j[2]), reverse=True)

    def report(count, job):
        if progress:
            print(f"char: {count}/{len(jobs)} {job[0]} {job[1]} L = {job[2]} um", file=sys.stderr)

    t0 = time.time()
    results = {(device, corner, l_um): (table, vt_table, off)
               for device, corner, l_um, table, vt_table, off
               in run_jobs(_job, jobs, workers, report)}
    elapsed = time.time() - t0

    files = {}
    for d in devices:
        for c in corners:
            for suffix, k in (("", 0), ("_vt", 1)):
                table = pd.concat([results[(d, c, l)][k] for l in l_list], ignore_index=True)
                files[Path(out_dir) / f"{d}_{c}{suffix}.csv"] = csv_text(header(d, c, command),
                                                                        table)
    off = {f"{d}_{c}": sum(results[(d, c, l)][2] for l in l_list) for d in devices
           for c in corners}
    record = {"command": command, "devices": list(devices), "corners": list(corners),
              "l_um": list(l_list), "w_um": W_UM, "vgs_v": [0, VGS_STOP_V, VGS_STEP_V],
              "vds_v": list(vds_list), "vds_triode_v": VDS_TRIODE_V, "vsb_v": list(vsb_list),
              "runs": len(jobs), "workers": workers, "seconds": round(elapsed, 2),
              "seed": spice.SEED, "tools": tool_versions(),
              "source_current_off": {k: n for k, n in off.items() if n},
              "files": sorted(str(p) for p in files)}
    if note is not None:
        record = {"note": note, **record}
        files[Path(out_dir) / "record.json"] = json.dumps(record, indent=1) + "\n"
    write_all(files)
    return record


def tool_versions():
    out = {"python": platform.python_version()}
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
        out["ngspice"] = next((l.strip("* ").strip() for l in text.splitlines() if "ngspice-" in l),
                              "unknown")
    except OSError:
        out["ngspice"] = "missing"
    try:
        from importlib.metadata import PackageNotFoundError, version
        out["spicelib"] = version("spicelib")
    except PackageNotFoundError:
        out["spicelib"] = "missing"
    out["kit"] = str(kit.kit_root().name)
    return out


def read_table(path):
    """A committed table as a DataFrame of floats; a missing, empty or garbled file (a field
    that is not a number, a row with fields missing or extra) raises CharError naming it."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no table {path}")
    lines = path.read_text().splitlines()
    head = next((n for n, l in enumerate(lines) if not l.startswith("#")), len(lines))
    try:
        text = pd.read_csv(io.StringIO("\n".join(lines[head:])), dtype=str,
                           keep_default_na=False, skip_blank_lines=False)
    except pd.errors.EmptyDataError:
        raise CharError(f"{path} holds no row") from None
    except pd.errors.ParserError as err:
        raise CharError(f"{path}: not a table: {err}") from None
    table = text.apply(pd.to_numeric, errors="coerce").astype(float)
    bad = (table.isna() & text.ne("nan")).any(axis=1)
    if bad.any():
        k = int(bad.to_numpy().argmax())
        raise CharError(f"{path}: line {head + 2 + k} is not all numbers: "
                        f"{text.iloc[k].to_dict()}")
    if table.empty:
        raise CharError(f"{path} holds no row")
    return table


def add_arguments(parser):
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--corner", action="append", help="e.g. tt_27, ss_m40 (default: all)")
    parser.add_argument("--workers", type=positive_int, default=None,
                        help="parallel ngspice runs, at least 1 (default: all cores)")
    parser.add_argument("--out", default=DEFAULT_OUT,
                        help=f"the tables' folder (default {DEFAULT_OUT}; the committed tables "
                        f"are data/char)")
    parser.add_argument("--work", default=DEFAULT_WORK,
                        help=f"the runs' folders (default {DEFAULT_WORK})")


def run(args, prog=PROG):
    """The command on parsed arguments; returns its exit status."""
    devices = args.device or sorted(DEVICES)
    corners = args.corner or all_corners()
    try:
        check_out_folder(args.out)
        record = characterise(devices, corners, args.out, args.work, args.workers,
                              note=f"Generated by `{PROG}` with the tables beside it: what ran.")
    except (CharError, OutError, spice.SpiceError, kit.KitError) as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return interrupted(prog, "the characterisation runs were stopped and no table was "
                           "written")
    print(f"char: {record['runs']} runs on {record['workers']} workers in {record['seconds']} s; "
          f"record in {Path(args.out) / 'record.json'}")
    return 0


def main(argv=None):
    parser = Parser(prog=PROG, description="Characterise the kit's lv MOS devices with ngspice "
                    "and write their gm/ID tables.")
    add_arguments(parser)
    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    return run(args)


if __name__ == "__main__":
    sys.exit(main())
