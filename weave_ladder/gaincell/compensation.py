"""The cap_cmim's choice from the loop's figures."""
from weave_ladder.gaincell import loop, specification


SEARCH_CODES = (13, 15, 16, 20, 24, 32, 40, 50)


def loop_table(spec, divider, devs, ops, side, codes=None):
    rows = []
    first, last = spec["codes"]
    for c in spec["corners"]:
        unit = specification.unit_of(divider, c, spec["vdd_v"])
        for d1 in (codes or range(first, last + 1)):
            net = loop.Network(devs, ops[c], c, unit, side, d1)
            rows.append({"corner": c, "d1": d1, "d2": 63 - d1, **loop.code_figures(net)})
    return rows


def choose_cap(spec, divider, devs, ops):
    """The smallest square cap_cmim (most loop gain) whose predicted peaking stays within
    loop.peaking_max_db at every corner and search code; then bw and T at d1 = 50 must hold."""
    last = spec["codes"][1]
    cache = {}

    def rows_at(side):
        if side not in cache:
            cache[side] = loop_table(spec, divider, devs, ops, side, SEARCH_CODES)
        return cache[side]

    def holds(side):
        return max(r["peaking_db"] for r in rows_at(side)) <= spec["peaking_max_db"]

    found = least_side(holds, spec["cap_sides"])     # the peaking falls as the cap grows
    for side in ([found] if found is not None else []):
        rows = rows_at(side)
        at_last = [r for r in rows if r["d1"] == last]
        bw = min(at_last, key=lambda r: r["bw_mhz"])
        tl = min(at_last, key=lambda r: r["t10k"])
        if bw["bw_mhz"] * 1e6 < spec["bw_min_hz"]:
            raise specification.CellSpecError(
                f"{spec['source']}: loop.bw_min_mhz = {spec['bw_min_hz'] / 1e6:g}: at most "
                f"{bw['bw_mhz']:.2f} MHz at d1 = {last} ({bw['corner']}) within the budget and "
                f"loop.peaking_max_db = {spec['peaking_max_db']} (cap side {side} um)")
        return side, tl
    raise specification.CellSpecError(
        f"{spec['source']}: loop.peaking_max_db = {spec['peaking_max_db']}: no cap side in "
        f"loop.cap_side_um holds it")


def least_side(holds, sides):
    """The least cap side where holds(side) is true, holds rising with the side (bisection);
    None where even the largest fails."""
    if holds(sides[0]):
        return sides[0]
    if not holds(sides[-1]):
        return None
    lo, hi = 0, len(sides) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if holds(sides[mid]):
            hi = mid
        else:
            lo = mid
    return sides[hi]


def most_side(holds, sides):
    """The largest cap side where holds(side) is true, holds falling with the side."""
    got = least_side(lambda sd: not holds(sd), sides)
    if got is None:
        return sides[-1]
    i = sides.index(got)
    return sides[i - 1] if i > 0 else None
