"""The R-2R ladder of MOS units and its bit drivers, as devices and as a linear model.

Both the schematic and the layout generator take their devices from here, so the two views hold
the same elements. A PMOS ladder (cell.polarity = "p", used by the gain cell's offset trim) is
the same network of sg13_lv_pmos units in an n-well at vdd, and it is on with its gate at vss.
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str      # also the layout's element name
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float    # of one unit
    l_um: float
    units: int     # m in the schematic
    role: str      # out, dump, series, term, inv_n or inv_p
    bit: int = -1  # -1 for series and termination


def node_name(k, bits):
    """Ladder node of bit k; the MSB node is the input pin."""
    return "in" if k == bits - 1 else f"n{k}"


def polarity(sizes):
    """'n' (the default: NMOS units, on at vdd) or 'p' (PMOS units, on at vss)."""
    value = sizes["cell"].get("polarity", "n")
    if value not in ("n", "p"):
        raise ValueError(f"cell.polarity = {value!r}: 'n' or 'p'")
    return value


def ladder_elements(sizes):
    """The ladder's elements, MSB first; each is one schematic device of several units.

    Each bit has an out switch (gate g<k>, high when the bit is 1) and a dump switch (gate
    gb<k>) from its node, and the series and termination units have their gates at vdd. A PMOS
    ladder swaps the two gates and ties the others to vss."""
    bits = sizes["cell"]["bits"]
    w_um = sizes["unit"]["w_um"]
    l_um = sizes["unit"]["l_um"]
    counts = sizes["ladder"]
    if polarity(sizes) == "n":
        model, bulk, on, out_gate, dump_gate = "sg13_lv_nmos", "vss", "vdd", "g{}", "gb{}"
    else:
        model, bulk, on, out_gate, dump_gate = "sg13_lv_pmos", "vdd", "vss", "gb{}", "g{}"

    out = []
    for k in range(bits - 1, -1, -1):
        node = node_name(k, bits)
        out.append(Device(f"M{k}o", model, "out", out_gate.format(k), node, bulk,
                          w_um, l_um, counts["switch_units"], "out", k))
        out.append(Device(f"M{k}d", model, "dump", dump_gate.format(k), node, bulk,
                          w_um, l_um, counts["switch_units"], "dump", k))
        if k > 0:
            out.append(Device(f"MS{k}", model, node_name(k - 1, bits), on, node,
                              bulk, w_um, l_um, counts["series_units"], "series"))
    out.append(Device("MT", model, "dump", on, node_name(0, bits), bulk,
                      w_um, l_um, counts["term_units"], "term"))
    return out


def driver_devices(sizes):
    """Two inverters a bit, MSB first: b[k] -> gb<k> (first), gb<k> -> g<k> (second)."""
    bits = sizes["cell"]["bits"]
    driver = sizes["driver"]
    out = []
    for k in range(bits - 1, -1, -1):
        for stage, (gate, drain) in enumerate(((f"b[{k}]", f"gb{k}"), (f"gb{k}", f"g{k}"))):
            out.append(Device(f"MN{k}{'ab'[stage]}", "sg13_lv_nmos", drain, gate, "vss", "vss",
                              driver["nmos_w_um"], driver["nmos_l_um"], 1, "inv_n", k))
            out.append(Device(f"MP{k}{'ab'[stage]}", "sg13_lv_pmos", drain, gate, "vdd", "vdd",
                              driver["pmos_w_um"], driver["pmos_l_um"], 1, "inv_p", k))
    return out


def pins(sizes):
    """The cell's pins in the symbol's order: vdd vss in out dump b[n-1:0]."""
    bits = sizes["cell"]["bits"]
    return ["vdd", "vss", "in", "out", "dump"] + [f"b[{k}]" for k in range(bits - 1, -1, -1)]


def unit_count(sizes):
    return sum(e.units for e in ladder_elements(sizes))


# Linear model
#
# Each element is `units` uniform RC lines of conductance g_u and gate capacitance c_u to AC
# ground. We hold out and dump at vref (ground here) and feed the input current into the MSB
# node, which is node bits - 1.

def elements_of(bits, switch_units=2, series_units=4, term_units=2):
    """[(kind, k, units)] of the ladder, MSB first.

    The kinds are out and dump (the switches of bit k), series (node k to node k - 1) and term
    (node 0 to dump)."""
    out = []
    for k in range(bits - 1, -1, -1):
        out += [("out", k, switch_units), ("dump", k, switch_units)]
        if k > 0:
            out.append(("series", k, series_units))
    out.append(("term", 0, term_units))
    return out


def rc_line_y(g_s, c_f, freq_hz):
    """(y11, y12) of a uniform RC line of total conductance g_s (1/R) and capacitance c_f at
    freq_hz; y22 = y11, y21 = y12. At DC: (g, -g)."""
    if freq_hz == 0 or c_f == 0:
        return complex(g_s), complex(-g_s)
    theta = (2j * 3.141592653589793 * freq_hz * c_f / g_s) ** 0.5
    if abs(theta) < 1e-4:
        return g_s * (1 + theta ** 2 / 3), -g_s * (1 - theta ** 2 / 6)
    import cmath
    return g_s * theta / cmath.tanh(theta), -g_s * theta / cmath.sinh(theta)


def _terminals(kind, k):
    """(node a, node b) of an element; 'out' and 'dump' are the held terminals."""
    if kind in ("out", "dump"):
        return k, kind
    if kind == "series":
        return k, k - 1
    return 0, "dump"


def solve(bits, code, g_u, c_u=0.0, freq_hz=0.0, eps=None, elements=None, inject=None,
          i_in=1.0):
    """(node voltages, i_out, i_dump) of the ladder at `code`, the currents complex.

    eps maps (kind, k) to an element's relative conductance error, and inject maps a node, out
    or dump to a current injected there besides i_in at the MSB node."""
    import numpy as np
    elements = elements or elements_of(bits)
    eps = eps or {}
    y = np.zeros((bits, bits), dtype=complex)
    rhs = np.zeros(bits, dtype=complex)
    rhs[bits - 1] += i_in
    direct = {"out": 0j, "dump": 0j}
    links = []
    for kind, k, units in elements:
        if kind in ("out", "dump") and bool(code >> k & 1) != (kind == "out"):
            continue
        g = units * g_u * (1 + eps.get((kind, k), 0.0))
        y11, y12 = rc_line_y(g, units * c_u, freq_hz)
        a, b = _terminals(kind, k)
        y[a, a] += y11
        if isinstance(b, int):
            y[b, b] += y11
            y[a, b] += y12
            y[b, a] += y12
        else:
            links.append((a, b, y12))
    for where, i in (inject or {}).items():
        if isinstance(where, int):
            rhs[where] += i
        else:
            direct[where] += i
    v = np.linalg.solve(y, rhs)
    i_held = dict(direct)
    for a, b, y12 in links:
        i_held[b] += -y12 * v[a]
    return v, i_held["out"], i_held["dump"]


def fraction(bits, code, g_u=1.0, **kw):
    """F(d) = I_out / I_in (complex where freq_hz is given)."""
    _, i_out, _ = solve(bits, code, g_u, **kw)
    return i_out


def sensitivities(bits, elements=None):
    """{code: {(kind, k): dF/d eps}} at DC, by a central difference."""
    elements = elements or elements_of(bits)
    h = 1e-6
    out = {}
    for code in range(2 ** bits):
        out[code] = {}
        for kind, k, _ in elements:
            f_plus = fraction(bits, code, eps={(kind, k): h}, elements=elements).real
            f_minus = fraction(bits, code, eps={(kind, k): -h}, elements=elements).real
            out[code][(kind, k)] = (f_plus - f_minus) / (2 * h)
    return out


def input_conductance(bits, code, g_u, elements=None):
    """Conductance looking into the MSB node, out and dump held (1 / R_in)."""
    v, _, _ = solve(bits, code, g_u, elements=elements)
    return 1.0 / v[bits - 1].real


def out_conductance(bits, code, g_u, elements=None):
    """Conductance seen into `out` with the input open and dump held."""
    import numpy as np
    elements = elements or elements_of(bits)

    # out becomes node `bits`
    n = bits + 1
    y = np.zeros((n, n))
    for kind, k, units in elements:
        if kind in ("out", "dump") and bool(code >> k & 1) != (kind == "out"):
            continue
        g = units * g_u
        a, b = _terminals(kind, k)
        b = bits if b == "out" else b
        y[a, a] += g
        if isinstance(b, int):
            y[b, b] += g
            y[a, b] -= g
            y[b, a] -= g

    # with every out switch off, out is open
    if not code:
        return 0.0
    rhs = np.zeros(n)
    rhs[bits] = 1.0
    v = np.linalg.solve(y, rhs)
    return 1.0 / v[bits]
