"""gm/ID and current-factor tables of the kit's lv MOS devices, per corner, from ngspice.

Each device (sg13_lv_nmos, sg13_lv_pmos) at each corner (tt, ss, ff at -40, 27 and 125 C)
and each gate length L is one ngspice run of a single transistor of width W_UM, with the
kit's .spiceinit and cornerMOSlv.lib: DC sweeps of V_GS from 0 to 1.2 V at every V_DS and V_SB
of the grid, each written to its own raw file, plus a sweep at V_DS = 10 mV for the triode
current factor. The PSP model's operating-point values gm, gds and cgg are saved along the
sweep; the gate current is the gate source's current. A PMOS is swept with negative voltages
and stored in magnitudes (V_SG, V_SD, V_BS, |I_D|).

Tables (data/char/DEVICE_CORNER.csv, one row a bias point):
    l_um, vsb_v, vds_v, vgs_v, id_a_per_um (I_D / W), gm_id_per_v, gm_gds, cgg_f_per_um
    (C_gg / W), ig_a_per_um2 (gate current per gate area W L), suspect (1 where gds <= 0;
    where gm/gds > GM_GDS_SUSPECT, an intrinsic gain the NMOS of this kit never shows, in no
    corner and at no length (at most 165 in these tables; the PMOS model gives such values);
    where I_D < ID_FLOOR_A, ten times the solver's abstol; or where gm/ID > 1/U_T)
and data/char/DEVICE_CORNER_vt.csv, one row a (L, V_SB):
    l_um, vsb_v, vt_v, kp_a_per_v2
V_T is found by linear extrapolation at the point of largest gm at V_DS = 10 mV:
V_T = V_GS(gm max) - I_D / gm - V_DS / 2. The triode current factor is
beta = (dI_D / dV_DS at V_DS = 10 mV) / (V_GS - V_T), taken at V_GS = V_T + 0.3 V and stored
per square: kp = beta L / W.

Runs: one folder a worker (build/char/run/...), one ngspice thread a run, as many workers as
asked (default: all cores); progress on stderr; data/char/record.json lists what ran.
"""
import argparse
import csv
import io
import json
import math
import os
import platform
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from weave_ladder import kit, spice

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PROCESSES = ("tt", "ss", "ff")
TEMPS_C = (-40, 27, 125)
L_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 7.0, 10.0)
W_UM = 5.0
VGS_STOP_V = 1.2
VGS_STEP_V = 0.05
VDS_V = (0.05, 0.3, 0.6, 1.2)
VDS_TRIODE_V = 0.01
VSB_V = (0.0, 0.3, 0.6)
VOV_BETA_V = 0.3
GM_GDS_SUSPECT = 1000.0
ID_FLOOR_A = 1e-13
COLUMNS = ("l_um", "vsb_v", "vds_v", "vgs_v", "id_a_per_um", "gm_id_per_v", "gm_gds",
           "cgg_f_per_um", "ig_a_per_um2", "suspect")
VT_COLUMNS = ("l_um", "vsb_v", "vt_v", "kp_a_per_v2")
DIGITS = 6


class CharError(RuntimeError):
    pass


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
    """The ngspice deck of one run: every (V_SB, V_DS) sweep of V_GS into its own raw file."""
    if device not in DEVICES:
        raise CharError(f"no device '{device}': {sorted(DEVICES)}")
    process, temp_c = parse_corner(corner)
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    inst = f"n.xm1.n{model}"
    lines = [f"* weave-ladder characterisation: {model} L = {l_um} um, W = {W_UM} um, "
             f"corner {corner}",
             spice.corner_lib_line(process),
             f".temp {temp_c}",
             ".option abstol=1e-14 reltol=1e-6",
             f"XM1 d g 0 b {model} w={W_UM}u l={l_um}u ng=1 m=1",
             "Vd d 0 0", "Vg g 0 0", "Vb b 0 0",
             ".control", "set num_threads = 1", f"set rndseed = {spice.SEED}",
             "set filetype = binary",
             f"save v(g) i(vd) i(vg) @{inst}[gm] @{inst}[gds] @{inst}[cgg]"]
    stop = sign * VGS_STOP_V
    step = sign * VGS_STEP_V
    for i, vsb in enumerate(vsb_list):
        lines.append(f"alter vb dc = {-sign * vsb}")
        for j, vds in enumerate(tuple(vds_list) + (VDS_TRIODE_V,)):
            lines.append(f"alter vd dc = {sign * vds}")
            lines.append(f"dc vg 0 {stop} {step}")
            lines.append(f"write r_{i}_{j}.raw")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _vectors(device):
    inst = f"n.xm1.n{DEVICES[device]}"
    return {"vg": "v(g)", "id": "i(vd)", "ig": "i(vg)", "gm": f"@{inst}[gm]",
            "gds": f"@{inst}[gds]", "cgg": f"@{inst}[cgg]"}


def vt_and_kp(vgs, id_a, gds, l_um):
    """V_T by linear extrapolation at the largest gm (V_DS = 10 mV) and the triode current
    factor per square at V_GS = V_T + VOV_BETA_V, from one triode sweep."""
    gm = [(id_a[k + 1] - id_a[k - 1]) / (vgs[k + 1] - vgs[k - 1]) for k in range(1, len(vgs) - 1)]
    k = max(range(len(gm)), key=lambda i: gm[i]) + 1
    vt = vgs[k] - id_a[k] / gm[k - 1] - VDS_TRIODE_V / 2
    target = vt + VOV_BETA_V
    if not vgs[0] <= target <= vgs[-1]:
        return vt, float("nan")
    g = _interp(vgs, gds, target)
    beta = g / VOV_BETA_V
    return vt, beta * l_um / W_UM


def suspect(gm, gds, id_a, temp_c):
    """1 where the point is not physical or not resolved: gds <= 0, gm/gds above
    GM_GDS_SUSPECT, a drain current below ID_FLOOR_A (ten times the decks' abstol, where gm/ID
    and gm/gds are the solver's noise), or gm/ID above 1/U_T (no MOS reaches it)."""
    u_t = 8.617333e-5 * (temp_c + 273.15)
    if gds <= 0 or gm / gds > GM_GDS_SUSPECT or id_a < ID_FLOOR_A or gm / id_a > 1 / u_t:
        return 1
    return 0


def _interp(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            t = (x - xs[k]) / (xs[k + 1] - xs[k])
            return ys[k] + t * (ys[k + 1] - ys[k])
    raise CharError(f"{x} outside {xs[0]}..{xs[-1]}")


def run_one(device, corner, l_um, folder, vds_list=VDS_V, vsb_list=VSB_V):
    """Simulate one (device, corner, L); returns (rows, vt_rows)."""
    spice.run(deck(device, corner, l_um, vds_list, vsb_list), folder)
    return read_run(device, l_um, folder, vds_list, vsb_list, temp_c=parse_corner(corner)[1])


def read_run(device, l_um, folder, vds_list=VDS_V, vsb_list=VSB_V, *, temp_c):
    names = _vectors(device)
    npts = len(vgs_points())
    rows, vt_rows = [], []
    area_um2 = W_UM * l_um
    for i, vsb in enumerate(vsb_list):
        data = {}
        for j, vds in enumerate(tuple(vds_list) + (VDS_TRIODE_V,)):
            raw = spice.read_raw(Path(folder) / f"r_{i}_{j}.raw", list(names.values()), npts)
            d = {k: [abs(v) for v in raw[name]] for k, name in names.items()}
            data[vds] = d
        for vds in vds_list:
            d = data[vds]
            for k in range(npts):
                idw = d["id"][k] / W_UM
                gm, gds, ida = d["gm"][k], d["gds"][k], d["id"][k]
                rows.append((l_um, vsb, vds, vgs_points()[k], idw,
                             gm / ida if ida > 0 else float("nan"),
                             gm / gds if gds > 0 else float("nan"),
                             d["cgg"][k] / W_UM, d["ig"][k] / area_um2,
                             suspect(gm, gds, ida, temp_c)))
        tri = data[VDS_TRIODE_V]
        vt, kp = vt_and_kp(vgs_points(), tri["id"], tri["gds"], l_um)
        vt_rows.append((l_um, vsb, vt, kp))
    return rows, vt_rows


def _fmt(v):
    if isinstance(v, int):
        return str(v)
    if math.isnan(v):
        return "nan"
    return f"{v:.{DIGITS}g}"


def csv_text(header_lines, columns, rows):
    out = io.StringIO()
    for line in header_lines:
        out.write(f"# {line}\n")
    w = csv.writer(out, lineterminator="\n")
    w.writerow(columns)
    for r in rows:
        w.writerow([_fmt(v) for v in r])
    return out.getvalue()


def header(device, corner, command):
    process, temp_c = parse_corner(corner)
    return [f"Generated by `{command}` (weave_ladder/characterise.py); do not edit.",
            f"{DEVICES[device]}, W = {W_UM} um, process {process}, {temp_c} C, the kit's "
            f"cornerMOSlv.lib mos_{process}; PMOS values in magnitudes (V_SG, V_SD, V_BS, |I_D|).",
            "Columns and methods: weave-ladder characterisation notes (docs/char.md)."]


def _job(args):
    device, corner, l_um, folder, vds_list, vsb_list = args
    return (device, corner, l_um) + run_one(device, corner, l_um, folder, vds_list, vsb_list)


def characterise(devices, corners, out_dir, work_dir, workers=None, l_list=L_UM, vds_list=VDS_V,
                 vsb_list=VSB_V, command="weave-ladder char", progress=True):
    """Run every (device, corner, L) on `workers` processes; write the tables; return the
    record of what ran."""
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
    results = {}
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_job, j) for j in jobs]
        for n, fut in enumerate(as_completed(futures), 1):
            device, corner, l_um, rows, vt_rows = fut.result()
            results[(device, corner, l_um)] = (rows, vt_rows)
            if progress:
                print(f"char: {n}/{len(jobs)} {device} {corner} L = {l_um} um", file=sys.stderr)
    elapsed = time.time() - t0
    files = {}
    for d in devices:
        for c in corners:
            rows, vt_rows = [], []
            for l in l_list:
                r, v = results[(d, c, l)]
                rows += r
                vt_rows += v
            files[Path(out_dir) / f"{d}_{c}.csv"] = csv_text(header(d, c, command), COLUMNS, rows)
            files[Path(out_dir) / f"{d}_{c}_vt.csv"] = csv_text(header(d, c, command), VT_COLUMNS,
                                                               vt_rows)
    from weave_ladder.files import write_all
    write_all(files)
    return {"command": command, "devices": list(devices), "corners": list(corners),
            "l_um": list(l_list), "w_um": W_UM, "vgs_v": [0, VGS_STOP_V, VGS_STEP_V],
            "vds_v": list(vds_list), "vds_triode_v": VDS_TRIODE_V, "vsb_v": list(vsb_list),
            "runs": len(jobs), "workers": workers, "seconds": round(elapsed, 2),
            "seed": spice.SEED, "tools": tool_versions(), "files": sorted(str(p) for p in files)}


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
    """Rows of a committed table as dicts of floats; a garbled file raises CharError."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no table {path}")
    numbered = [(n, l) for n, l in enumerate(path.read_text().splitlines(), 1)
                if not l.startswith("#")]
    reader = csv.DictReader(l for _, l in numbered)
    rows = []
    for (n, _), r in zip(numbered[1:], reader):
        try:
            rows.append({k: float(v) for k, v in r.items()})
        except (TypeError, ValueError):
            raise CharError(f"{path}: line {n} is not all numbers: {r}") from None
    if not rows:
        raise CharError(f"{path} holds no row")
    return rows


def main(argv=None):
    from weave_ladder.args import Parser, UsageError, positive_int
    parser = Parser(prog="weave-ladder char", description=__doc__,
                    formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--corner", action="append", help="e.g. tt_27, ss_m40 (default: all)")
    parser.add_argument("--workers", type=positive_int, default=None,
                        help="parallel ngspice runs, at least 1 (default: all cores)")
    parser.add_argument("--out", default="data/char")
    parser.add_argument("--work", default="build/char/run")
    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    devices = args.device or sorted(DEVICES)
    corners = args.corner or all_corners()
    try:
        record = characterise(devices, corners, args.out, args.work, args.workers)
    except (CharError, spice.SpiceError, kit.KitError) as err:
        print(f"weave-ladder char: {err}", file=sys.stderr)
        return 2
    record = {"note": "Generated by `weave-ladder char` with the tables beside it: what ran.",
              **record}
    rec = Path(args.out) / "record.json"
    rec.write_text(json.dumps(record, indent=1) + "\n")
    print(f"char: {record['runs']} runs on {record['workers']} workers in {record['seconds']} s; "
          f"record in {rec}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
