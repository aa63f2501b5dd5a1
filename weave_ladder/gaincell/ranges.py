"""The gain cell over its operating ranges: cases, figures, binding points and the cap interval."""
import math
import os

from weave_ladder.common import files, project
from weave_ladder.common.corners import CAP_OF
from weave_ladder.divider import engine
from weave_ladder.gaincell import bias, compensation, loop, offset_trim, specification
from weave_ladder.ota import topology


OTHER_CAP = {"wcs": "bcs", "bcs": "wcs"}


def case_name(corner, cap, vdd_v, ibias_k, spec):
    name = corner
    if cap != CAP_OF[corner]:
        name += f"_cap{cap}"
    if vdd_v != spec["vdd_v"]:
        name += "_" + f"{vdd_v:.2f}".replace(".", "v")
    if ibias_k != 1.0:
        name += "_ib" + f"{ibias_k:g}".replace(".", "p")
    return name


def range_cases(spec):
    """Every combination of the operating ranges: each MOS corner (the locked and the mixed
    ones) with its own cap corner, and the cap crossings with the other extreme too, at the
    supply's nominal and both ends, at ibias nominal and at both ends of its tolerance."""
    lo, hi = spec["vdd_range_v"]
    tol = spec["ibias_tol"]
    out = []
    for corner in spec["corners"] + [c for c in spec["mixed_corners"] if c not in spec["corners"]]:
        caps = [CAP_OF[corner]]
        if corner in spec["cap_crossings"]:
            caps.append(OTHER_CAP[CAP_OF[corner]])
        for cap in caps:
            for vdd in dict.fromkeys((spec["vdd_v"], lo, hi)):
                for k in dict.fromkeys((1.0, 1 - tol, 1 + tol)):
                    out.append({"name": case_name(corner, cap, vdd, k, spec), "corner": corner,
                                "cap": cap, "vdd_v": vdd, "ibias_k": k,
                                "locked": corner in spec["corners"] and cap == CAP_OF[corner]
                                and vdd == spec["vdd_v"] and k == 1.0})
    return out


def case_spec(spec, case):
    s = dict(spec)
    s["vdd_v"], s["ibias_a"] = case["vdd_v"], spec["ibias_a"] * case["ibias_k"]
    s["corners"] = [case["corner"]]
    return s


def case_op(spec, divider, devs, case):
    return topology.solve(devs, case["corner"], bias.op_spec(case_spec(spec, case), divider))


def case_loop(spec, divider, devs, op, side, case, codes=compensation.SEARCH_CODES):
    """{peaking_db, peaking_at, pm_deg, pm_at, bw_mhz, t10k} of one case at a cap side: the
    peaking and phase margin over the codes, the bandwidth and |T(10 kHz)| at the last code."""
    unit = specification.unit_of(divider, case["corner"], case["vdd_v"])
    last = spec["codes"][1]
    rows = []
    for d1 in codes:
        net = loop.Network(devs, op, case["corner"], unit, side, d1, case["cap"])
        rows.append({"d1": d1, **loop.code_figures(net, f_gain=spec["f_gain_hz"])})
    pk = max(rows, key=lambda r: r["peaking_db"])
    pm = min(rows, key=lambda r: r["pm_deg"])
    at_last = next(r for r in rows if r["d1"] == last)
    return {"peaking_db": pk["peaking_db"], "peaking_at": pk["d1"], "pm_deg": pm["pm_deg"],
            "pm_at": pm["d1"], "bw_mhz": at_last["bw_mhz"], "t10k": at_last["t10k"]}


def case_bw_mhz(spec, divider, devs, op, side, case):
    last = spec["codes"][1]
    return case_loop(spec, divider, devs, op, side, case, (last,))["bw_mhz"]


def case_window(spec, divider, divider_spec, case, cache=None):
    """CD1's input node (V) at +-input.i_max_ua into it at the case: the dac6 engine's model
    (the same at every cap and ibias: cache, a dict, keeps it per corner and supply); nan
    where the node lies beyond the tables (the ladder saturates before it carries the
    current)."""
    key = (case["corner"], case["vdd_v"])
    if cache is not None and key in cache:
        return cache[key]
    s = dict(divider_spec)
    s["vdd_v"] = case["vdd_v"]
    got = []
    for k in (+1, -1):
        try:
            got.append(engine.input_node_v(s, divider, case["corner"], k))
        except engine.SpecError:        # beyond the tables: the ladder saturates, a miss
            got.append(math.nan)
    got = tuple(got)
    if cache is not None:
        cache[key] = got
    return got


def case_headroom_mv(spec, divider, devs, case):
    """The feedback copy's least saturation margin (mV) at +-i_peak into CD2's input; nan where
    the DC solve at a peak does not converge (the copy far out of saturation: a miss)."""
    s = case_spec(spec, case)
    least = float("inf")
    for direction in (+1, -1):
        v_fb = bias.swing_input_v(s, divider, case["corner"], direction)
        try:
            op = topology.solve(devs, case["corner"], bias.op_spec(s, divider), v_fb=v_fb,
                                i_fb_a=direction * spec["i_peak_a"])
        except topology.OtaError:
            return math.nan
        least = min(least, min(op.margin[n] for n in specification.OUT_DEVICES if n.endswith("F")))
    return 1e3 * least


def case_figures(spec, divider, divider_spec, devs, side, case, need, windows=None):
    """Every figure the engine predicts at one case: the loop's (case_loop), the least
    saturation margin at zero signal and at the swing's peaks, CD1's input window, the idd and
    the trim's reach over its need (need: {'d1', 'out_na'} from the design at tt, plus the
    dividers' gate-current offset at the case)."""
    op = case_op(spec, divider, devs, case)
    out = dict(case)
    out.update(case_loop(spec, divider, devs, op, side, case))
    skip = set(topology.TRIODE) | set(topology.DIODES) | {"MNA4", "MPA4"}
    worst = min((m, n) for n, m in op.margin.items() if n not in skip)
    out["margin_mv"], out["margin_at"] = 1e3 * worst[0], worst[1]
    out["headroom_mv"] = case_headroom_mv(spec, divider, devs, case)
    out["window_hi_v"], out["window_lo_v"] = case_window(spec, divider, divider_spec, case, windows)
    out["idd_ua"] = 1e6 * op.idd_a
    unit = specification.unit_of(divider, case["corner"], case["vdd_v"])
    net = loop.Network(devs, op, case["corner"], unit, side, need["d1"], case["cap"])
    step_a = offset_trim.trim_current(op) / 2 ** spec["trim"]["bits"] * abs(loop.trim_response(net))
    reach_na = 1e9 * step_a * offset_trim.trim_short_steps(spec["trim"])
    d1 = need["d1"]
    lspec = {"bits": loop.BITS, "vdd_v": case["vdd_v"]}
    leak_na = abs(engine.offset_na(lspec, divider, d1, case["corner"]) +
                  engine.offset_na(lspec, divider, 63 - d1, case["corner"])) * 64 / (63 - d1)
    out["trim_reach"] = reach_na / (need["out_na"] + leak_na)
    return out


def targets(spec, divider_spec):
    lo, hi = divider_spec["window_v"]
    return [("peaking_db", "max", spec["peaking_max_db"]),
            ("bw_mhz", "min", spec["bw_min_hz"] / 1e6),
            ("t10k", "min", spec["t_min"]), ("pm_deg", "min", 45.0),
            ("margin_mv", "min", 0.0), ("headroom_mv", "min", 1e3 * spec["headroom_v"]),
            ("window_hi_v", "max", hi), ("window_lo_v", "min", lo),
            ("idd_ua", "max", 1e6 * spec["idd_max_a"]), ("trim_reach", "min", 1.0)]


def misses(rows, tests):
    """[(case, key, value, sense, target)] for every figure of every case past its target."""
    out = []
    for r in rows:
        for key, sense, target in tests:
            v = r[key]
            if not math.isfinite(v) or (v > target if sense == "max" else v < target):
                out.append((r["name"], key, v, sense, target))
    return out


def binding(rows, key, sense):
    """The case where a figure is worst (highest for a max, lowest for a min)."""
    pick = max if sense == "max" else min
    return pick(rows, key=lambda r: r[key] if math.isfinite(r[key]) else
                (math.inf if sense == "max" else -math.inf))


def cap_interval(spec, divider, devs, ops_of, peak_case, bw_case):
    """(least side holding the peaking at peak_case, largest side holding the bandwidth at
    bw_case) over loop.cap_side_um: an empty interval where the first passes the second."""
    sides = spec["cap_sides"]
    op_p, op_b = ops_of(peak_case), ops_of(bw_case)
    def peaking_holds(side):
        return case_loop(spec, divider, devs, op_p, side, peak_case)["peaking_db"] \
            <= spec["peaking_max_db"]

    lo = compensation.least_side(peaking_holds, sides)
    hi = compensation.most_side(lambda sd: case_bw_mhz(spec, divider, devs, op_b, sd, bw_case) * 1e6
                   >= spec["bw_min_hz"], sides)
    return lo, hi


RANGE_WORKERS = 4    # processes of the ranges study, one case at a time each


def _case_job(args):
    return case_figures(*args)


def ranges_study(spec, divider, devs, side, need):
    """Every case's figures at the design's cap, the misses, the binding case of each figure,
    and the cap intervals of the opposing pairs: the worst peaking crossing against the locked
    bandwidth at the corner of least bandwidth, and the worst peaking at ibias + tolerance
    against the least bandwidth at ibias - tolerance."""
    divider_spec = engine.load_spec(project.project_root() / spec["divider_spec"])
    cases = range_cases(spec)
    windows = {}
    for c in cases:
        case_window(spec, divider, divider_spec, c, windows)
    jobs = [(spec, divider, divider_spec, devs, side, c, need, windows) for c in cases]
    workers = min(RANGE_WORKERS, len(os.sched_getaffinity(0)))
    if workers > 1:
        rows = files.run_jobs(_case_job, jobs, workers)
    else:
        rows = [_case_job(j) for j in jobs]
    tests = targets(spec, divider_spec)
    by_name = {r["name"]: r for r in rows}
    cache = {}

    def ops_of(case):
        if case["name"] not in cache:
            cache[case["name"]] = case_op(spec, divider, devs, case)
        return cache[case["name"]]

    locked = [r for r in rows if r["locked"]]
    pairs = []
    bw_locked = binding(locked, "bw_mhz", "min")
    pk_cross = binding([r for r in rows if not r["locked"]], "peaking_db", "max")
    pairs.append(("peaking crossing against the locked bandwidth", pk_cross, bw_locked))
    if spec["ibias_tol"] > 0:
        k_hi, k_lo = 1 + spec["ibias_tol"], 1 - spec["ibias_tol"]
        pk_hi = binding([r for r in rows if r["ibias_k"] == k_hi], "peaking_db", "max")
        bw_lo = binding([r for r in rows if r["ibias_k"] == k_lo], "bw_mhz", "min")
        pairs.append((f"ibias +{spec['ibias_tol']:.0%} against -{spec['ibias_tol']:.0%}",
                      pk_hi, bw_lo))
    intervals = []
    for what, pk, bw in pairs:
        lo, hi = cap_interval(spec, divider, devs, ops_of, by_name[pk["name"]],
                              by_name[bw["name"]])
        intervals.append({"pair": what, "peak_case": pk["name"], "bw_case": bw["name"],
                          "side_lo": lo, "side_hi": hi})
    return {"rows": rows, "misses": misses(rows, tests), "tests": tests,
            "binding": {key: binding(rows, key, sense) for key, sense, _ in tests},
            "intervals": intervals}


PEAK_CASES = 4      # the worst peaking cases the cap's bisection follows


def range_side(d):
    """(cap side, reason): the least side holding the peaking at the worst PEAK_CASES cases of
    the ranges study, where the locked corners' bandwidth and |T(10 kHz)| at the last code
    still hold there; else the largest side that holds those, and no less than the locked
    choice."""
    s, divider, devs, r = d["spec"], d["divider"], d["devs"], d["ranges"]
    side0 = d["side"]
    over = sorted((row for row in r["rows"] if row["peaking_db"] > s["peaking_max_db"]),
                  key=lambda row: -row["peaking_db"])[:PEAK_CASES]
    if not over:
        return side0, "the locked corners' own choice holds the peaking over the operating ranges"
    ops = {row["name"]: case_op(s, divider, devs, row) for row in over}
    sides = s["cap_sides"]

    def peak_holds(sd):
        return all(case_loop(s, divider, devs, ops[row["name"]], sd, row)["peaking_db"]
                   <= s["peaking_max_db"] for row in over)

    def locked_holds(sd):
        rows = compensation.loop_table(s, divider, devs, d["ops"], sd, (s["codes"][1],))
        return all(row["bw_mhz"] * 1e6 >= s["bw_min_hz"] and row["t10k"] >= s["t_min"]
                   for row in rows)

    lo = compensation.least_side(peak_holds, sides)
    hi = compensation.most_side(locked_holds, sides)
    if lo is not None and hi is not None and lo <= hi:
        return max(lo, side0), (f"the least side holding the peaking at the ranges' worst "
                                f"cases ({', '.join(row['name'] for row in over)})")
    got = max(hi if hi is not None else side0, side0)
    return got, (f"no side holds both the peaking at the ranges' worst cases (least {lo} um) and "
                 f"the locked corners' bandwidth and |T| (largest {hi} um): the largest side "
                 f"that holds the locked corners")


LEVERS = ("a larger cap lowers the peaking and the bandwidth together; what moves them apart: "
          "a lower ladder resistance (wider, shorter units, the divider's window at the low "
          "supply), a faster second stage (more current in the output copies), a tighter "
          "ibias")


def _unit(key):
    return {"peaking_db": "dB", "bw_mhz": "MHz", "t10k": "", "pm_deg": "deg", "margin_mv": "mV",
            "headroom_mv": "mV", "window_hi_v": "V", "window_lo_v": "V", "idd_ua": "uA",
            "trim_reach": "x need"}[key]


def ranges_text(d):
    """sizes.toml's [copies] and [ranges]: the copies' lengths, the binding case of every
    figure over the operating ranges, each miss, and the cap interval of each opposing pair."""
    c, r = d["copies"], d["ranges"]
    lines = ["[copies]              # the output copies' length: the first pair whose gain sigma "
             "times ota.copies.sigmas fits",
             f"nmos_l_um = {c['nmos_l_um']:g}",
             f"pmos_l_um = {c['pmos_l_um']:g}",
             f"gain_sigma_db = {c['sigma_db']:.4f}",
             f"meets = {'true' if c['meets'] else 'false'}", "",
             "[ranges]              # every combination of the operating ranges (ranges.csv has "
             "each case's figures)",
             f"cases = {len(r['rows'])}",
             f"cases_missing = {len({m[0] for m in r['misses']})}   # cases that miss a target",
             f"cap_side_um_locked = {d['side_locked']:.1f}   # what the locked corners alone "
             f"would take",
             f'cap_reason = "{d["side_reason"]}"', "",
             "[ranges.binding]      # the case where each figure is worst, and its figure"]
    for key, sense, target in r["tests"]:
        b = r["binding"][key]
        lines.append(f'{key} = "{b["name"]}: {b[key]:.4g} {_unit(key)} (target {sense} '
                     f'{target:.4g})"'.replace("  (", " ("))
    lines += ["", "[ranges.misses]       # how many cases miss each figure's target "
              "(ranges.csv: which)"]
    for key, _, _ in r["tests"]:
        lines.append(f"{key} = {sum(1 for m in r['misses'] if m[1] == key)}")
    lines.append("")
    for iv in r["intervals"]:
        lo, hi = iv["side_lo"], iv["side_hi"]
        if lo is None or hi is None:
            gap = "none in loop.cap_side_um"
        else:
            gap = f"{hi - lo:+d} um" if isinstance(lo, int) and isinstance(hi, int) else \
                f"{hi - lo:+g} um"
        lines += ["[[ranges.interval]]", f'pair = "{iv["pair"]}"',
                  f'peaking_case = "{iv["peak_case"]}"', f'bw_case = "{iv["bw_case"]}"',
                  f"side_lo_um = {lo if lo is not None else -1}   # least side holding the "
                  f"peaking (-1: none)",
                  f"side_hi_um = {hi if hi is not None else -1}   # largest side holding the "
                  f"bandwidth (-1: none)",
                  f'width = "{gap}"', f'levers = "{LEVERS}"', ""]
    return lines


RANGE_COLUMNS = ("name", "corner", "cap", "vdd_v", "ibias_k", "locked", "peaking_db",
                 "peaking_at", "pm_deg", "pm_at", "bw_mhz", "t10k", "margin_mv", "margin_at",
                 "headroom_mv", "window_hi_v", "window_lo_v", "idd_ua", "trim_reach")


def range_table(r):
    """ranges.csv: RANGE_COLUMNS and each case's missed figures."""
    import pandas as pd
    missed = {}
    for case, key, *_ in r["misses"]:
        missed.setdefault(case, []).append(key)
    rows = [{**{k: row[k] for k in RANGE_COLUMNS}, "missed": " ".join(missed.get(row["name"], []))}
            for row in r["rows"]]
    return pd.DataFrame(rows)
