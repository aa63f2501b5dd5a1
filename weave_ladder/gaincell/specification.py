"""The gain cell's specification (specs/gaincell.toml), read and checked."""
import math
import tomllib
from pathlib import Path

from weave_ladder.common import kit, project
from weave_ladder.common.corners import CAP_OF, CORNER_TABLE
from weave_ladder.divider import engine
from weave_ladder.ota import topology


OUT_DEVICES = ("MOPF", "MCPF", "MONF", "MCNF", "MOPO", "MCPO", "MONO", "MCNO")


class CellSpecError(ValueError):
    """A gain-cell specification the engine refuses; the message names the key and the bound."""


def _get(data, dotted, source):
    cur = data
    for part in dotted.split("."):
        if not isinstance(cur, dict) or part not in cur:
            raise CellSpecError(f"{source}: no key '{dotted}'")
        cur = cur[part]
    return cur


def _num(data, dotted, source, lo, hi, integer=False):
    v = _get(data, dotted, source)
    ok = isinstance(v, int) if integer else isinstance(v, (int, float))
    if isinstance(v, bool) or not ok or not math.isfinite(v) or not lo <= v <= hi:
        raise CellSpecError(f"{source}: key '{dotted}' = {v!r} must be a "
                            f"{'whole ' if integer else ''}number in {lo} .. {hi}")
    return v


def check_spec(data, source):
    s = {"source": source}
    if _get(data, "cell.kit", source) != kit.KIT:
        raise CellSpecError(f"{source}: key 'cell.kit' = {data['cell']['kit']!r}: the engine "
                            f"sizes for {kit.KIT} only")
    kit.kit_root()
    s["name"] = _get(data, "cell.name", source)
    s["ota"] = _get(data, "cell.ota", source)
    s["divider"] = _get(data, "cell.divider", source)
    s["divider_spec"] = _get(data, "cell.divider_spec", source)
    s["codes"] = (_num(data, "cell.first_code", source, 1, 62, True),
                  _num(data, "cell.last_code", source, 1, 62, True))
    if s["codes"][0] + s["codes"][1] != 63 or s["codes"][0] >= s["codes"][1]:
        raise CellSpecError(f"{source}: cell.first_code + cell.last_code must be 63 (d2 = 63 - "
                            f"d1 spans the same range)")
    s["vdd_v"] = _num(data, "supply.vdd_v", source, 1.08, 1.32)
    s["corners"] = _get(data, "supply.corners", source)
    if not isinstance(s["corners"], list) or not s["corners"] or \
            any(c not in CORNER_TABLE for c in s["corners"]):
        raise CellSpecError(f"{source}: supply.corners must list corners of "
                            f"{sorted(CORNER_TABLE)}")
    s["idd_max_a"] = 1e-6 * _num(data, "budget.idd_max_ua", source, 1, 1e4)
    s["trim_reserve_a"] = 1e-6 * _num(data, "budget.trim_reserve_ua", source, 0, 1e4)
    s["margin_a"] = 1e-6 * _num(data, "budget.margin_ua", source, 0, 1e4)
    s["ibias_a"] = 1e-6 * _num(data, "bias.ibias_ua", source, 0.05, 100)
    s["pmos_rail_gain"] = _num(data, "bias.pmos_rail_gain", source, 0.5, 2)
    s["i_peak_a"] = 1e-6 * _num(data, "signal.i_peak_ua", source, 0.01, 1e3)
    s["headroom_v"] = _num(data, "signal.headroom_v", source, -0.5, 0.5)
    s["f_gain_hz"] = _num(data, "loop.f_gain_hz", source, 1, 1e7)
    s["t_min"] = _num(data, "loop.t_min", source, 1, 1e6)
    s["peaking_max_db"] = _num(data, "loop.peaking_max_db", source, 0.01, 20)
    s["bw_min_hz"] = 1e6 * _num(data, "loop.bw_min_mhz", source, 1e-3, 1e3)
    side = _get(data, "loop.cap_side_um", source)
    if not (isinstance(side, list) and len(side) == 2 and all(isinstance(x, int) for x in side)
            and 5 <= side[0] <= side[1] <= 200):
        raise CellSpecError(f"{source}: loop.cap_side_um must be [from, to] whole um in 5..200")
    s["cap_sides"] = list(range(side[0], side[1] + 1))
    devs = _get(data, "ota.devices", source)
    for name, *_ in topology.TOPOLOGY:
        if name not in devs:
            raise CellSpecError(f"{source}: no key 'ota.devices.{name}'")
        d = devs[name]
        _num(devs, f"{name}.l_um", f"{source}: ota.devices", 0.5, 10)
        _num(devs, f"{name}.m", f"{source}: ota.devices", 1, 64, True)
        for k in ("gm_id", "w_um"):
            if k in d:
                _num(devs, f"{name}.{k}", f"{source}: ota.devices", 0.15 if k == "w_um" else 3,
                     100 if k == "w_um" else 30)
    s["devices"] = {n: dict(d) for n, d in devs.items()}
    out_m_range = _get(data, "ota.out_m.range", source)
    if not (isinstance(out_m_range, list) and len(out_m_range) == 2
            and all(isinstance(x, int) for x in out_m_range)
            and 1 <= out_m_range[0] <= out_m_range[1] <= 64):
        raise CellSpecError(f"{source}: ota.out_m.range must be [from, to] fingers in 1..64")
    s["out_m_range"] = out_m_range
    s["trim"] = {"bits": _num(data, "trim.bits", source, 3, 8, True),
                 "w_um": _num(data, "trim.unit_w_um", source, 0.15, 100),
                 "l_um": _num(data, "trim.unit_l_um", source, 0.13, 100),
                 "switch_units": _num(data, "trim.switch_units", source, 2, 64, True),
                 "series_units": _num(data, "trim.series_units", source, 2, 64, True),
                 "term_units": _num(data, "trim.term_units", source, 2, 64, True),
                 "range_sigmas": _num(data, "trim.range_sigmas", source, 1, 10),
                 "i_start_a": 1e-6 * _num(data, "trim.i_start_ua", source, 0.01, 10),
                 "dnl_sigma_max": _num(data, "trim.dnl_sigma_max_steps", source, 0.01, 0.5)}
    check_ranges(data, source, s)
    copies = {}
    for kind in ("nmos", "pmos"):
        ls = _get(data, f"ota.copies.{kind}_l_um", source)
        if not (isinstance(ls, list) and ls and all(isinstance(x, (int, float)) and
                                                     not isinstance(x, bool) and 0.5 <= x <= 10
                                                     for x in ls) and ls == sorted(ls)):
            raise CellSpecError(f"{source}: ota.copies.{kind}_l_um must list lengths in 0.5 .. "
                                f"10 um, shortest first")
        copies[kind] = [float(x) for x in ls]
    s["copy_l_um"] = copies
    s["gain_err_max_db"] = _num(data, "ota.copies.gain_err_max_db", source, 0.01, 3)
    s["gain_sigmas"] = _num(data, "ota.copies.sigmas", source, 0.5, 6)
    return s


def check_ranges(data, source, s):
    """The operating ranges: the supply's range, the ibias tolerance, the mixed MOS corners and
    the corners whose cap_cmim also runs at its other extreme."""
    lo_hi = _get(data, "ranges.vdd_v", source)
    if not (isinstance(lo_hi, list) and len(lo_hi) == 2 and
            all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in lo_hi) and
            1.0 <= lo_hi[0] <= s["vdd_v"] <= lo_hi[1] <= 1.5):
        raise CellSpecError(f"{source}: ranges.vdd_v must be [low, high] in 1.0 .. 1.5 V around "
                            f"supply.vdd_v = {s['vdd_v']}")
    s["vdd_range_v"] = [float(x) for x in lo_hi]
    s["ibias_tol"] = _num(data, "ranges.ibias_tolerance", source, 0, 0.5)
    for key in ("mixed_corners", "cap_crossings"):
        got = _get(data, f"ranges.{key}", source)
        if not isinstance(got, list) or any(c not in CORNER_TABLE for c in got):
            raise CellSpecError(f"{source}: ranges.{key} must list corners of "
                                f"{sorted(CORNER_TABLE)}")
        s[key] = list(got)
    if any(CAP_OF[c] == "typ" for c in s["cap_crossings"]):
        raise CellSpecError(f"{source}: ranges.cap_crossings: a corner whose cap is typ has no "
                            f"other extreme")


def load_spec(path):
    path = Path(path)
    if not path.is_file():
        raise CellSpecError(f"spec: no file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise CellSpecError(f"{path}: not valid TOML: {err}") from None
    return check_spec(data, str(path))


def is_cell_spec(path):
    """True where the design input is a gain cell's (it has an [ota] table)."""
    try:
        return "ota" in tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError):
        return False


def divider_of(spec):
    """{'w_um', 'l_um', 'vref_v'} of the dividers: the dac6 engine's sizes."""
    path = project.project_root() / spec["divider"]
    if not path.is_file():
        raise CellSpecError(f"{spec['source']}: cell.divider = {spec['divider']}: no file "
                            f"(run `weave-ladder size specs/dac6.toml` first)")
    d = tomllib.loads(path.read_text())
    try:
        return {"w_um": float(d["unit"]["w_um"]), "l_um": float(d["unit"]["l_um"]),
                "vref_v": float(d["vref"]["v"]), "path": spec["divider"],
                "driver": {k: float(d["driver"][k]) for k in
                           ("nmos_w_um", "nmos_l_um", "pmos_w_um", "pmos_l_um")}}
    except (KeyError, TypeError, ValueError):
        raise CellSpecError(f"{spec['divider']}: no [unit] w_um, l_um, [vref] v or [driver] "
                            f"sizes") from None


def unit_of(divider, corner, vdd):
    b = engine.unit_bias(corner, divider["l_um"], divider["vref_v"], vdd)
    return {"g_u": b["g_s_per_um"] * divider["w_um"], "c_u": b["c_f_per_um"] * divider["w_um"]}


def with_out_m(spec, m):
    s = dict(spec)
    s["devices"] = {n: dict(d) for n, d in spec["devices"].items()}
    for n in OUT_DEVICES:
        s["devices"][n]["m"] = m
    return s
