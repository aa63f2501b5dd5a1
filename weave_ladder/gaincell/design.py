"""The gain cell's sizing from its specification: the engine's second part."""
import os
import sys
from pathlib import Path

from weave_ladder.char import mismatch
from weave_ladder.common import project, tables
from weave_ladder.divider import engine
from weave_ladder.gaincell import bias, compensation, loop, offset_trim, predict, ranges, specification
from weave_ladder.ota import topology


DIGITS = 6
COPIES = {"n": ("MONF", "MONO", "MNA1"), "p": ("MOPF", "MOPO", "MPA3")}


def with_copy_l(spec, l_n_um, l_p_um):
    s = dict(spec)
    s["devices"] = {n: dict(d) for n, d in spec["devices"].items()}
    for kind, l_um in (("n", l_n_um), ("p", l_p_um)):
        for n in COPIES[kind]:
            s["devices"][n]["l_um"] = l_um
    return s


def copy_choices(spec):
    """Every (nmos L, pmos L) of the copies' search, least gate area first."""
    pairs = [(ln, lp) for ln in spec["copy_l_um"]["nmos"] for lp in spec["copy_l_um"]["pmos"]]
    return sorted(pairs, key=lambda p: (p[0] ** 2 + p[1] ** 2, p))


def choose_copies(spec, divider, record, side=20):
    """The copies' lengths: the first pair of copy_choices whose predicted gain sigma (at tt, a
    mid cap side), times ota.copies.sigmas, plus 0.03 dB for the nominal gain error, is within
    ota.copies.gain_err_max_db; every pair with its sigma, for design() to fall back along."""
    tried = []
    base = offset_trim.spec_with_trim(spec, spec["trim"]["i_start_a"])
    for ln, lp in copy_choices(spec):
        s = with_copy_l(base, ln, lp)
        devs = topology.size(s)
        op = topology.solve(devs, "tt", bias.op_spec(s, divider))
        tried.append((ln, lp, predict.copy_sigma_db(s, divider, devs, op, side, record)))
    return tried


NOMINAL_GAIN_ERR_DB = 0.03  # kept for the nominal gain error in the copies' choice


def design(spec, record):
    """The sized transconductor, its cap, its offset trim and every prediction (dicts and row
    lists). The output copies' lengths first (choose_copies). The trim's current is sized from
    the predicted untrimmed offsets, which depend a little on it (it flows into the fold
    nodes): from trim.i_start_ua, passes until the current at tt covers the need (at most
    four); then the trim's step sigma and its saturation margin must hold, or the engine
    refuses naming the key. Last, the operating ranges (ranges_study): where the locked
    corners' cap leaves the peaking past its target at a case, the cap that range_side picks
    and the design again."""
    divider = specification.divider_of(spec)
    tried = choose_copies(spec, divider, record)
    bar = spec["gain_err_max_db"] - NOMINAL_GAIN_ERR_DB
    meets = [t for t in tried if spec["gain_sigmas"] * t[2] <= bar]
    order = meets + sorted([t for t in tried if t not in meets], key=lambda t: t[2])
    refused = []
    for ln, lp, sigma in order:
        try:
            d = design_trimmed(with_copy_l(spec, ln, lp), record, divider)
        except specification.CellSpecError as err:
            refused.append(f"copies at L = {ln:g} / {lp:g} um: {err}")
            continue
        d["copies"] = {"nmos_l_um": ln, "pmos_l_um": lp, "sigma_db": sigma,
                       "meets": (ln, lp, sigma) in meets, "tried": tried, "refused": refused,
                       "side_locked": d["side"]}
        break
    else:
        raise specification.CellSpecError("; ".join(refused))
    copies = d["copies"]
    d["ranges"] = ranges.ranges_study(d["spec"], divider, d["devs"], d["side"],
                                      offset_trim.trim_need(d))
    d["side_locked"], d["side_reason"] = d["side"], "the locked corners' own choice holds " \
        "the peaking over the operating ranges"
    side, reason = ranges.range_side(d)
    if side != d["side"]:
        d = design_trimmed(with_copy_l(spec, copies["nmos_l_um"], copies["pmos_l_um"]), record,
                           divider, side)
        d["copies"], d["side_locked"], d["side_reason"] = copies, copies["side_locked"], reason
        d["ranges"] = ranges.ranges_study(d["spec"], divider, d["devs"], d["side"],
                                          offset_trim.trim_need(d))
    return d


def design_trimmed(spec, record, divider, side=None):
    """design_pass until the trim's current at tt covers its need."""
    trim = spec["trim"]
    i_t = trim["i_start_a"]
    for _ in range(4):
        d = design_pass(spec, record, divider, i_t, side)
        want = offset_trim.trim_i_for(trim, d["trim"]["need_a"])
        if d["trim"]["i_tt_a"] >= want:
            break
        i_t = want * max(1.02, want / d["trim"]["i_tt_a"])
    else:
        raise specification.CellSpecError(f"{spec['source']}: trim.i_start_ua: the trim's "
                                          f"current did not settle on its need in four passes")
    offset_trim.check_trim_design(spec, d)
    return d


def design_pass(spec, record, divider, i_t, side=None):
    """One pass of the design with the trim's feed sized for i_t (A); the cap choose_cap's, or
    side (um) where given."""
    out_m, s, devs, ops = bias.choose_out_m(offset_trim.spec_with_trim(spec, i_t), divider)
    swings = bias.swing_check(s, divider, devs)
    if side is None:
        side, t_low = compensation.choose_cap(s, divider, devs, ops)
    else:
        last_rows = compensation.loop_table(s, divider, devs, ops, side, (s["codes"][1],))
        t_low = min(last_rows, key=lambda r: r["t10k"])
    rows = compensation.loop_table(s, divider, devs, ops, side)
    off_rows, corner_rows = predict.offsets(s, divider, devs, ops, record)
    by_key = {(r["corner"], r["d1"]): r for r in off_rows}
    for r in rows:
        r.update({k: v for k, v in by_key[(r["corner"], r["d1"])].items()
                  if k not in ("corner", "d1", "d2")})
    last = s["codes"][1]
    divider_spec = engine.load_spec(project.project_root() / s["divider_spec"])
    pair = engine.predict_pair(divider_spec, record, divider)
    cell_rows = predict.cell_predictions(s, divider, devs, ops["tt"], side, record, pair) \
        if "tt" in ops else []
    for row in corner_rows:
        c = row["corner"]
        op = ops[c]
        row["idd_ua"] = 1e6 * op.idd_a
        row["iq_ua"] = 1e6 * abs(op.i["MOPF"])
        for n in ("MT", "M3", "M5", "M11", "MABN", "MABP"):
            row[f"i_{n.lower()}_ua"] = 1e6 * abs(op.i[n])
        skip = set(topology.TRIODE) | set(topology.DIODES) | {"MNA4", "MPA4"}
        worst = min((m, n) for n, m in op.margin.items() if n not in skip)
        row["margin_min_mv"], row["margin_min_at"] = 1e3 * worst[0], worst[1]
        for direction, tag in ((+1, "pos"), (-1, "neg")):
            v_fb, margins, _ = swings[c][direction]
            row[f"fb_{tag}_v"] = v_fb
            for n, m in margins.items():
                row[f"margin_{n.lower()}_{tag}_mv"] = 1e3 * m
        row["noise_out_na_d50"] = predict.noise_out_na(s, divider, devs, op, c, last)
        row["trim_i_ua"] = 1e6 * offset_trim.trim_current(op)
        row["trim_margin_mv"] = 1e3 * offset_trim.trim_margin_v(s, op, c)
    trim = s["trim"]
    i_at = {row["corner"]: 1e-6 * row["trim_i_ua"] for row in corner_rows}
    for r in rows:
        step_a = i_at[r["corner"]] / 2 ** trim["bits"] * abs(r["trim_a_per_a"])
        r["trim_step_na"] = 1e9 * step_a
        r["trim_half_range_na"] = 1e9 * step_a * offset_trim.trim_short_steps(trim)
    need, need_at = offset_trim.trim_need_a(s, {(r["corner"], r["d1"]): r for r in rows})
    trim_out = {"i_tt_a": i_at.get("tt", min(i_at.values())), "need_a": need,
                "need_at": need_at, "w_eq_um": s["trim_op"]["w_eq_um"],
                "mtf_w_um": devs["MTF"]["w_um"],
                "dnl_sigma_steps": offset_trim.trim_dnl_sigma_steps(trim, record, ops["tt"], "tt",
                                                                    s["vdd_v"])}
    return {"spec": s, "divider": divider, "out_m": out_m, "devs": devs, "ops": ops,
            "side": side, "t_low": t_low, "rows": rows, "corners": corner_rows,
            "cell": cell_rows, "trim": trim_out}


def sizes_text(d, command):
    s, div, devs = d["spec"], d["divider"], d["devs"]
    lines = [f"# Generated by `{command}` (weave_ladder/gaincell/design.py) from {s['source']}; do "
             f"not edit.",
             f"# Sizes of {s['ota']}, the gain cell's class-AB transconductor, and its one "
             f"cap_cmim: W of every finger",
             "# from its gm/ID at tt (the project's tables), the output fingers the most the "
             "budget allows, the cap",
             "# the smallest whose predicted peaking holds (predictions.csv: every code and "
             "corner).", "",
             "[cell]", f'name = "{s["name"]}"', f'ota = "{s["ota"]}"',
             f'divider = "{div["path"]}"', "",
             "[ota]", "pins = [" + ", ".join(f'"{p}"' for p in topology.PINS) + "]", "",
             "[vref]", f"v = {div['vref_v']:.3f}", "",
             "[bias]", f"ibias_ua = {s['ibias_a'] * 1e6:g}", ""]
    for name, t, dn, g, sn, role in topology.TOPOLOGY:
        dev = devs[name]
        lines += ["[[device]]", f'name = "{name}"',
                  f'model = "sg13_lv_{"nmos" if t == "n" else "pmos"}"',
                  f'd = "{dn}"', f'g = "{g}"', f's = "{sn}"', f'b = "{"vss" if t == "n" else "vdd"}"',
                  f"w_um = {dev['w_um']:.2f}", f"l_um = {dev['l_um']:.2f}", f"m = {dev['m']}",
                  f'role = "{role}"', ""]
    lines += ["[cap]", f'name = "{topology.CAP["name"]}"', 'model = "cap_cmim"',
              f'plus = "{topology.CAP["plus"]}"', f'minus = "{topology.CAP["minus"]}"',
              f"w_um = {d['side']:.1f}", f"l_um = {d['side']:.1f}",
              'reason = "into the fold node f2 (the cascode M6 carries it into n1): a Miller '
              'capacitor around the second stage; the outputs drive low-impedance divider '
              'inputs, so a capacitor at the outputs would split no pole"', ""]
    trim, found = s["trim"], d["trim"]
    lines += ["[trim]                # the offset trim: a PMOS current divider (cell wl_trim) fed "
              "by MTF, out into f1, dump into f2",
              f'name = "{topology.TRIM_CELL}"', f"bits = {trim['bits']}",
              f"mid_code = {offset_trim.mid_code(trim)}          # moves no current: the untrimmed state",
              f"unit_w_um = {trim['w_um']:.3f}       # sg13_lv_pmos, ng = 1, gates at vss (on) "
              f"or vdd (off)",
              f"unit_l_um = {trim['l_um']:.3f}",
              f"switch_units = {trim['switch_units']}",
              f"series_units = {trim['series_units']}",
              f"term_units = {trim['term_units']}",
              f"i_ua_tt = {found['i_tt_a'] * 1e6:.4f}    # MTF's current at tt",
              f"need_ua = {found['need_a'] * 1e6:.4f}     # to move on the shorter side (at d1 = "
              f"{found['need_at']}); 15 steps of i / 32 cover it",
              f"w_eq_um = {found['w_eq_um']:.3f}      # the divider as one device (the DC solve)",
              f"dnl_sigma_steps = {found['dnl_sigma_steps']:.4f}   # the worst step's sigma at tt",
              f"driver_nmos_w_um = {div['driver']['nmos_w_um']:g}   # its bit drivers: the "
              f"dividers' ({div['path']})",
              f"driver_nmos_l_um = {div['driver']['nmos_l_um']:g}",
              f"driver_pmos_w_um = {div['driver']['pmos_w_um']:g}",
              f"driver_pmos_l_um = {div['driver']['pmos_l_um']:g}",
              f'reason = "range: |mean| + {trim["range_sigmas"]:g} sigma of the predicted '
              f'untrimmed offset at tt plus the dividers\' gate-current offset at ff_hot, at '
              f'every d1 (design review DR-10); saturated PMOS switches keep the steps monotone '
              f'whatever the fold nodes\' offset (second review, case 2)"', ""]
    lines += ranges.ranges_text(d)
    lines += ["[engine]              # the engine's figures (predictions.csv has every code)",
              f"out_m = {d['out_m']}",
              f"cap_pf_tt = {loop.cap_f(d['side'], d['side'], 'tt') * 1e12:.4f}",
              f"t10k_low = {d['t_low']['t10k']:.1f}",
              f't10k_low_at = "{d["t_low"]["corner"]}, d1 = {d["t_low"]["d1"]}"']
    for row in d["corners"]:
        c = row["corner"]
        lines += [f"idd_ua_{c} = {row['idd_ua']:.3f}", f"iq_ua_{c} = {row['iq_ua']:.3f}",
                  f"vos_sigma_uv_{c} = {row['vos_sigma_uv']:.1f}",
                  f"margin_min_mv_{c} = {row['margin_min_mv']:.1f}"]
    return "\n".join(lines) + "\n"


def table_rows(rows, keys=None):
    import pandas as pd
    return pd.DataFrame(rows)


def size_cell(spec_path, out=None, command=None):
    """`weave-ladder size specs/gaincell.toml`: writes designs/NAME/sizes.toml, predictions.csv
    (every code and corner), predictions_cell.csv, ranges.csv (every case of the operating
    ranges) and corners.csv (every corner)."""
    from weave_ladder.common.files import write_all
    spec = specification.load_spec(spec_path)
    spec["source"] = engine.spec_name(spec_path)
    command = command or f"weave-ladder size {spec['source']}"
    record = mismatch.read_record(project.char_dir() / "mismatch.json")
    d = design(spec, record)
    out = Path(out) if out else project.project_root() / "designs" / Path(spec_path).stem
    head = [f"Generated by `{command}` (weave_ladder/gaincell/design.py); do not edit.",
            f"{spec['ota']}: the engine's own model (gm/ID tables, dividers as RC lines); "
            f"cap_cmim {d['side']} x {d['side']} um, output fingers {d['out_m']}."]
    write_all({
        out / "sizes.toml": sizes_text(d, command),
        out / "predictions.csv": tables.csv_text(table_rows(d["rows"]), head + [
            "Per corner and d1: |T| at 1 Hz, 10 kHz (and its phase, deg) and 100 kHz, crossover "
            "(MHz), phase margin (deg), closed-loop -3 dB bandwidth (MHz) and peaking over the "
            "10 kHz gain (dB), the loop's and copies' share of the gain error at 10 kHz (dB), "
            "the output offset from the transconductor (mean and sigma, nA), the dividers' "
            "conductance at vx (uS) and their gate-current offset at the output (nA), the "
            "output per A moved by the trim from f2 to f1, the trim's step and its half range "
            "on the shorter side at the output (nA)."], DIGITS),
        out / "predictions_cell.csv": tables.csv_text(table_rows(d["cell"]), head + [
            "Per d1 at tt: the whole cell's gain |Iout / Iin| (linear) at 10 kHz, its error "
            "(dB), the step to d1 + 1 (dB), the sigma of the gain (dB): the ladders' and the "
            "output copies' mismatch in quadrature (the copies' alone too), and the sigma of the "
            "step (dB): the ladders' and the copies' (their ratio moved by the untrimmed "
            "offset's change from d1 to d1 + 1; alone too) in quadrature."], DIGITS),
        out / "ranges.csv": tables.csv_text(ranges.range_table(d["ranges"]), head + [
            "Per case of the operating ranges (the corner, the cap_cmim's corner, vdd in V, "
            "ibias over its nominal): the loop's peaking over the search codes (dB) and its "
            "code, the least phase margin (deg) and its code, the bandwidth (MHz) and |T(10 "
            "kHz)| at the last code, the least saturation margin at zero signal (mV) and its "
            "device, the feedback copy's least margin at the swing's peaks (mV; empty where the "
            "DC solve did not converge), CD1's input node at +- the divider's input.i_max_ua "
            "(V), the supply current (uA), the trim's reach over its need, and the figures "
            "past their targets."], DIGITS),
        out / "corners.csv": tables.csv_text(table_rows(d["corners"]), head + [
            "Per corner: the input offset (mean and sigma, uV), the copies' quiescent mismatch "
            "(sigma, nA), supply and branch currents (uA), the least saturation margin and its "
            "device, CD2's input and the feedback copy's margins at the swing peaks (V, mV), "
            "the transconductor's output noise at d1 = 50 (nA rms, 1 kHz .. 1 MHz), the "
            "trim's current (uA) and its divider's least saturation margin (mV)."], DIGITS),
    })
    print(f"size: {spec['ota']}: output fingers {d['out_m']}, cap_cmim {d['side']} x "
          f"{d['side']} um ({loop.cap_f(d['side'], d['side'], 'tt') * 1e12:.3f} pF at tt)")
    for row in d["corners"]:
        print(f"  {row['corner']:8s} idd {row['idd_ua']:.1f} uA, Iq {row['iq_ua']:.2f} uA, "
              f"offset {row['vos_mean_uv']:.0f} +- {row['vos_sigma_uv']:.0f} uV, least margin "
              f"{row['margin_min_mv']:.0f} mV ({row['margin_min_at']})")
    rows = d["rows"]
    worst_pk = max(rows, key=lambda r: r["peaking_db"])
    last = spec["codes"][1]
    bw = min((r for r in rows if r["d1"] == last), key=lambda r: r["bw_mhz"])
    pm = min(rows, key=lambda r: r["pm_deg"])
    print(f"  |T(10 kHz)| lowest {d['t_low']['t10k']:.0f} ({d['t_low']['corner']}, d1 = "
          f"{d['t_low']['d1']}); phase margin least {pm['pm_deg']:.1f} deg ({pm['corner']}, "
          f"d1 = {pm['d1']}); peaking most {worst_pk['peaking_db']:.2f} dB ({worst_pk['corner']}, "
          f"d1 = {worst_pk['d1']}); bandwidth at d1 = {last} least {bw['bw_mhz']:.2f} MHz "
          f"({bw['corner']})")
    print(f"  copies' mismatch in the gain at tt: sigma {d['cell'][0]['sigma_copies_db']:.3f} dB "
          f"at every code")
    c, r = d["copies"], d["ranges"]
    print(f"  output copies L = {c['nmos_l_um']:g} (nmos) / {c['pmos_l_um']:g} (pmos) um: gain "
          f"sigma {c['sigma_db']:.3f} dB at tt")
    print(f"  operating ranges: {len(r['rows'])} cases, {len({m[0] for m in r['misses']})} "
          f"missing a target; cap {d['side']} um ({d['side_reason']})")
    for key, sense, target in r["tests"]:
        b = r["binding"][key]
        n = sum(1 for m in r["misses"] if m[1] == key)
        print(f"    {key:12s} worst {b[key]:.4g} at {b['name']} (target {sense} {target:.4g}), "
              f"{n} cases past it")
    for iv in r["intervals"]:
        print(f"    cap interval, {iv['pair']}: peaking at {iv['peak_case']} holds from "
              f"{iv['side_lo']} um, bandwidth at {iv['bw_case']} up to {iv['side_hi']} um")
    print(f"    levers: {ranges.LEVERS}")
    print(f"wrote {out / 'sizes.toml'}, predictions.csv, predictions_cell.csv, ranges.csv, "
          f"corners.csv")
    return 0


def main(argv=None):
    from weave_ladder.char.characterise import CharError
    from weave_ladder.char.lookup import OutsideTable
    from weave_ladder.common import kit
    from weave_ladder.common.args import Parser, UsageError
    from weave_ladder.common.files import OutError, check_out_folder

    parser = Parser(prog="weave-ladder size", description="Size the gain cell's transconductor, "
                    "cap_cmim and offset trim from specs/gaincell.toml and its divider's sizes.")
    parser.add_argument("spec", help="the gain cell's design input, e.g. specs/gaincell.toml")
    parser.add_argument("--root", default=None, help="the project root (default: "
                        "WEAVE_LADDER_ROOT, else the current folder)")
    parser.add_argument("--out", default=None, help="the folder of sizes.toml and the tables "
                        "(default: designs/NAME of the project root)")
    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    if args.root is not None:
        os.environ[project.ROOT_ENV] = str(Path(args.root).resolve())
    try:
        check_out_folder(args.out or project.project_root() / "designs" / Path(args.spec).stem)
        return size_cell(args.spec, args.out)
    except (specification.CellSpecError, topology.OtaError, mismatch.MismatchError, kit.KitError,
            CharError, OutsideTable, project.ProjectError, engine.SpecError, OutError) as err:
        print(f"weave-ladder size: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
