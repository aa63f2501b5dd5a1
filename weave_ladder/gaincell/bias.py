"""The transconductor's operating point inside the gain cell, and its headroom."""
from weave_ladder.divider import engine
from weave_ladder.gaincell import offset_trim, specification
from weave_ladder.ota import topology


def op_spec(spec, divider):
    """The DC solve's inputs, with the trim divider's equivalent device at its mid code (the
    one of with_trim, or of the spec's [trim])."""
    out = {"vdd_v": spec["vdd_v"], "vref_v": divider["vref_v"], "ibias_a": spec["ibias_a"]}
    if "trim_op" in spec:
        out["trim"] = spec["trim_op"]
    elif "trim" in spec:
        out["trim"] = offset_trim.trim_op(spec["trim"])
    return out


def solve_all(spec, divider, devs):
    return {c: topology.solve(devs, c, op_spec(spec, divider)) for c in spec["corners"]}


def worst_idd(ops):
    c = max(ops, key=lambda k: ops[k].idd_a)
    return ops[c].idd_a, c


def choose_out_m(spec, divider):
    """The output devices' fingers: the most within the budget (the idd row less the trim's
    reserve and the margin) at the worst corner; none fitting refuses with the bound."""
    # the trim's feed is in the solve's supply current and inside the reserve as well
    allowed = spec["idd_max_a"] - spec["trim_reserve_a"] - spec["margin_a"]
    lo, hi = spec["out_m_range"]
    for m in range(hi, lo - 1, -1):
        s = specification.with_out_m(spec, m)
        devs = topology.size(s)
        ops = solve_all(s, divider, devs)
        idd, corner = worst_idd(ops)
        if idd <= allowed:
            return m, s, devs, ops
    raise specification.CellSpecError(
        f"{spec['source']}: budget.idd_max_ua = {spec['idd_max_a'] * 1e6:g} uA (less "
        f"budget.trim_reserve_ua and budget.margin_ua: {allowed * 1e6:.1f} uA): the topology "
        f"needs {idd * 1e6:.1f} uA at {corner} with the fewest output fingers ({lo}) of "
        f"ota.out_m.range")


def swing_input_v(spec, divider, corner, direction):
    """CD2's input node at +-i_peak into it: the dac6 engine's large-signal model of the
    ladder's input (one device of 2 x switch_units units), where the swing reaches the tables'
    smallest V_DS (0.05 V); below that the ladder's input resistance at V_DS -> 0 (its units
    are in deep triode there, and the current is linear in V_DS to within the tables' step)."""
    divider_spec = {"vdd_v": spec["vdd_v"], "i_max_a": spec["i_peak_a"]}
    g = specification.unit_of(divider, corner, spec["vdd_v"])["g_u"] * 2 * engine.UNITS["switch"]
    if spec["i_peak_a"] / g < engine.vds_grid(corner)[0]:
        return divider["vref_v"] + direction * spec["i_peak_a"] / g
    return engine.input_node_v(divider_spec, divider, corner, direction)


def swing_check(spec, divider, devs):
    """{corner: {direction: (v_fb, {device: margin})}} at the swing peaks; an output device
    whose margin falls below signal.headroom_v refuses."""
    out = {}
    for c in spec["corners"]:
        out[c] = {}
        for direction in (+1, -1):
            v_fb = swing_input_v(spec, divider, c, direction)
            op = topology.solve(devs, c, op_spec(spec, divider), v_fb=v_fb,
                                i_fb_a=direction * spec["i_peak_a"])
            margins = {n: op.margin[n] for n in specification.OUT_DEVICES if n.endswith("F")}
            out[c][direction] = (v_fb, margins, op)
            worst = min(margins, key=margins.get)
            if margins[worst] < spec["headroom_v"]:
                raise specification.CellSpecError(
                    f"{spec['source']}: signal.i_peak_ua = {spec['i_peak_a'] * 1e6:g} uA: the "
                    f"feedback copy's {worst} leaves saturation at {c} at "
                    f"{'+' if direction > 0 else '-'}{spec['i_peak_a'] * 1e6:g} uA (CD2's input "
                    f"at {v_fb:.3f} V, margin {margins[worst] * 1e3:.0f} mV, least allowed "
                    f"signal.headroom_v = {spec['headroom_v']})")
    return out
