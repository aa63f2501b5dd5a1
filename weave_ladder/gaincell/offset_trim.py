"""Sizing of the gain cell's offset trim."""
import math

from weave_ladder.divider import ladder
from weave_ladder.gaincell import specification
from weave_ladder.ota import topology


def trim_elements(trim):
    return ladder.elements_of(trim["bits"], trim["switch_units"], trim["series_units"],
                              trim["term_units"])


def trim_w_eq_um(trim):
    """W of the one device that the trim divider acts as (its input conductance in units)."""
    g_in = ladder.input_conductance(trim["bits"], 2 ** (trim["bits"] - 1), 1.0,
                                    trim_elements(trim))
    return round(trim["w_um"] * g_in / 0.005) * 0.005


def mid_code(trim):
    """The trim code that moves no current: half of the divider's current into each fold node."""
    return 2 ** (trim["bits"] - 1)


def _grid_up(w_um):
    return max(topology.GRID_UM * 3, math.ceil(w_um / topology.GRID_UM - 1e-9) * topology.GRID_UM)


def with_trim(spec, i_t_a, w_mbp1_um, i_mbp1_a, w_mbn2_um=1.0):
    """The spec with MTF sized for the trim current i_t_a (W scaled from the PMOS rail's diode
    MBP1, which carries i_mbp1_a, on the engine's grid, rounded up), the trim's return sinks
    MTS1, MTS2 for half of it each (W scaled from the reference diode MBN2, which carries
    ibias; MTS2 replicates MTS1), and the trim divider's equivalent device at its mid code in
    the DC solve."""
    s = dict(spec)
    s["devices"] = {n: dict(d) for n, d in spec["devices"].items()}
    s["devices"]["MTF"]["w_um"] = _grid_up(w_mbp1_um * i_t_a / i_mbp1_a)
    s["devices"]["MTS1"]["w_um"] = _grid_up(w_mbn2_um * i_t_a / 2 / spec["ibias_a"])
    s["trim_i_a"] = i_t_a
    s["trim_op"] = trim_op(spec["trim"])
    return s


def trim_op(trim, code=None):
    """The trim divider in the DC solve: its equivalent device and the share of its current
    into f1 at `code` (the mid code where not given)."""
    code = mid_code(trim) if code is None else code
    return {"w_eq_um": trim_w_eq_um(trim), "l_um": trim["l_um"], "frac": code / 2 ** trim["bits"]}


def trim_current(op):
    """The trim divider's input current (A) at an op (MTF's current)."""
    return abs(op.i["MTF"])


def trim_need_a(spec, rows):
    """The current the trim must move from one fold node to the other on its shorter side (A):
    at every d1, the predicted untrimmed output offset at tt, |mean| + range_sigmas x sigma
    (3 sigma, times 1.25 for the prediction's 20 % and 1.18 for the 95 % bound of a 40-sample
    sigma: design review DR-10), over the trim's output per A at tt, plus the dividers'
    gate-current offset at ff_hot over the trim's output per A there; rows: {(corner, d1): row}
    with out_offset_mean_na, out_offset_sigma_na, leak_offset_na and trim_a_per_a."""
    k = spec["trim"]["range_sigmas"]
    first, last = spec["codes"]
    need, at = 0.0, None
    for d1 in range(first, last + 1):
        tt, ff = rows[("tt", d1)], rows.get(("ff_hot", d1), rows[("tt", d1)])
        n = (1e-9 * (abs(tt["out_offset_mean_na"]) + k * tt["out_offset_sigma_na"])
             / abs(tt["trim_a_per_a"])
             + 1e-9 * abs(ff["leak_offset_na"]) / abs(ff["trim_a_per_a"]))
        if n > need:
            need, at = n, d1
    return need, at


def trim_short_steps(trim):
    """The steps from the mid code to the nearer end (2^(bits-1) - 1: the top end)."""
    return 2 ** (trim["bits"] - 1) - 1


def trim_i_for(trim, need_a):
    """The divider's input current whose shorter side moves need_a: need x 2^bits / short."""
    return need_a * 2 ** trim["bits"] / trim_short_steps(trim)


def trim_dnl_sigma_steps(trim, record, op, corner, vdd):
    """The predicted sigma of the trim's worst step, in average steps (its DNL): every element's
    relative mismatch (sigma V_T times the units' gm / ID at the MSB node's bias, and sigma beta,
    over the root of its units) through the divider's sensitivities."""
    bits = trim["bits"]
    unit = {"type": "p", "w_um": trim["w_um"], "l_um": trim["l_um"], "m": 1,
            "d": "f1", "g": "vss", "s": "itrim"}
    s_vt, s_b = topology.device_sigmas(record, unit)
    vgs, vds, vsb, _ = topology.terminal_v(unit, op.v, vdd)
    gm_id = topology.model_of(unit, corner).point(vgs, vds, max(vsb, 0.0))["gm_id_per_v"]
    s_unit = math.hypot(gm_id * s_vt, s_b)
    elements = trim_elements(trim)
    sens = ladder.sensitivities(bits, elements)
    worst = 0.0
    for t in range(2 ** bits - 1):
        var = sum(((sens[t + 1][(kind, k)] - sens[t][(kind, k)]) * s_unit / math.sqrt(units))
                  ** 2 for kind, k, units in elements)
        worst = max(worst, 2 ** bits * math.sqrt(var))
    return worst


def trim_margin_v(spec, op, corner):
    """The trim divider's least saturation margin: its equivalent device's V_SD - V_SDsat,
    itrim to the higher fold node (its MSB switch's)."""
    dev = topology.trim_device(spec["trim_op"])
    v = dict(op.v)
    v["f1"] = max(op.v["f1"], op.v["f2"])
    vgs, vds, vsb, _ = topology.terminal_v(dev, v, spec["vdd_v"])
    return vds - topology.vdsat(dev, v, corner, spec["vdd_v"])


def trim_need(d):
    """{'d1', 'out_na'}: the trim's need at tt where the design sized it (|mean| + range_sigmas
    sigma of the untrimmed output offset)."""
    s = d["spec"]
    tt = {r["d1"]: r for r in d["rows"] if r["corner"] == "tt"}
    at = d["trim"]["need_at"]
    return {"d1": at, "out_na": abs(tt[at]["out_offset_mean_na"]) +
            s["trim"]["range_sigmas"] * tt[at]["out_offset_sigma_na"]}


def check_trim_design(spec, d):
    """Refuse a trim whose worst step's predicted sigma passes trim.dnl_sigma_max_steps, or
    whose divider leaves saturation at a corner (its least margin below 0)."""
    trim = spec["trim"]
    if d["trim"]["dnl_sigma_steps"] > trim["dnl_sigma_max"]:
        raise specification.CellSpecError(
            f"{spec['source']}: trim.unit_w_um, trim.unit_l_um = {trim['w_um']:g}, "
            f"{trim['l_um']:g} um: the trim's worst step sigma is "
            f"{d['trim']['dnl_sigma_steps']:.3f} steps, above trim.dnl_sigma_max_steps = "
            f"{trim['dnl_sigma_max']:g}")
    low = min(d["corners"], key=lambda row: row["trim_margin_mv"])
    if low["trim_margin_mv"] < 0:
        raise specification.CellSpecError(
            f"{spec['source']}: trim.unit_l_um = {trim['l_um']:g} um: the trim divider leaves "
            f"saturation at {low['corner']} ({low['trim_margin_mv']:.0f} mV)")


def spec_with_trim(spec, i_t):
    """with_trim for the trim current i_t (A), MTF and MTS1 scaled from the rail devices as
    the spec sizes them."""
    first_m = spec["out_m_range"][0]
    base = topology.size(specification.with_out_m(with_trim(spec, i_t, 1.0, 1.0), first_m))
    return with_trim(spec, i_t, base["MBP1"]["w_um"], topology.finger_current_a("MBP1", spec),
                     base["MBN2"]["w_um"])
