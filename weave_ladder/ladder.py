"""The R-2R ladder of one MOS unit and its bit drivers, as a list of devices.

Both the schematic and the layout generator take their devices from here, so the two views
hold the same elements. Ladder of n bits (Bult and Geelen's MOS-only current division):

    in = node n-1 --R-- node n-2 --R-- ... --R-- node 0 --2R-- dump
          |                                 |
       bit n-1 leg                       bit 0 leg

Each bit leg is a pair of switches from its node, one to `out` (gate g<k>, high when the bit
is 1) and one to `dump` (gate gb<k>); each switch is `switch_units` units in parallel. Each
series R is `series_units` units with the gate at vdd, the termination 2R is `term_units` units
with the gate at vdd. The fraction of the input current that leaves by `out` is d / 2^n.

Each bit has two own CMOS inverters: b[k] -> gb<k> -> g<k>, so a switch that is on has its gate
at vdd, like the series and termination units.

A PMOS ladder (cell.polarity = "p"; the gain cell's offset trim) is the same network of
sg13_lv_pmos units in an n-well at vdd: on is a gate at vss, so the out switch of bit k takes
gb<k> (low when the bit is 1), the dump switch g<k>, and the series and termination units have
their gates at vss.
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str      # schematic instance name; in the layout, the element its units belong to
    model: str     # sg13_lv_nmos or sg13_lv_pmos
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float    # width of one unit
    l_um: float
    units: int     # units in parallel (m in the schematic)
    role: str      # "out", "dump", "series", "term", "inv_n", "inv_p"
    bit: int = -1  # the bit a switch or driver belongs to; -1 for series and termination


def node_name(k, bits):
    """Ladder node of bit k; the MSB node is the input pin."""
    return "in" if k == bits - 1 else f"n{k}"


def polarity(sizes):
    """'n' (the default: NMOS units, on at vdd) or 'p' (PMOS units, on at vss)."""
    pol = sizes["cell"].get("polarity", "n")
    if pol not in ("n", "p"):
        raise ValueError(f"cell.polarity = {pol!r}: 'n' or 'p'")
    return pol


def ladder_elements(sizes):
    """The ladder's elements, MSB first; each is one schematic device of several units."""
    bits = sizes["cell"]["bits"]
    w_um = sizes["unit"]["w_um"]
    l_um = sizes["unit"]["l_um"]
    lad = sizes["ladder"]
    if polarity(sizes) == "n":
        model, bulk, on, out_gate, dump_gate = "sg13_lv_nmos", "vss", "vdd", "g{}", "gb{}"
    else:
        model, bulk, on, out_gate, dump_gate = "sg13_lv_pmos", "vdd", "vss", "gb{}", "g{}"
    out = []
    for k in range(bits - 1, -1, -1):
        node = node_name(k, bits)
        out.append(Device(f"M{k}o", model, "out", out_gate.format(k), node, bulk,
                          w_um, l_um, lad["switch_units"], "out", k))
        out.append(Device(f"M{k}d", model, "dump", dump_gate.format(k), node, bulk,
                          w_um, l_um, lad["switch_units"], "dump", k))
        if k > 0:
            out.append(Device(f"MS{k}", model, node_name(k - 1, bits), on, node,
                              bulk, w_um, l_um, lad["series_units"], "series"))
    out.append(Device("MT", model, "dump", on, node_name(0, bits), bulk,
                      w_um, l_um, lad["term_units"], "term"))
    return out


def driver_devices(sizes):
    """Two inverters a bit, MSB first: b[k] -> gb<k> (first), gb<k> -> g<k> (second)."""
    bits = sizes["cell"]["bits"]
    drv = sizes["driver"]
    out = []
    for k in range(bits - 1, -1, -1):
        for stage, (inp, outp) in enumerate(((f"b[{k}]", f"gb{k}"), (f"gb{k}", f"g{k}"))):
            out.append(Device(f"MN{k}{'ab'[stage]}", "sg13_lv_nmos", outp, inp, "vss", "vss",
                              drv["nmos_w_um"], drv["nmos_l_um"], 1, "inv_n", k))
            out.append(Device(f"MP{k}{'ab'[stage]}", "sg13_lv_pmos", outp, inp, "vdd", "vdd",
                              drv["pmos_w_um"], drv["pmos_l_um"], 1, "inv_p", k))
    return out


def pins(sizes):
    """The cell's pins in the symbol's order: vdd vss in out dump b[n-1:0]."""
    bits = sizes["cell"]["bits"]
    return ["vdd", "vss", "in", "out", "dump"] + [f"b[{k}]" for k in range(bits - 1, -1, -1)]


def unit_count(sizes):
    return sum(e.units for e in ladder_elements(sizes))


# -- the ladder's linear model (the sizing engine's R-2R algebra) ------------------------------
#
# The ladder at small signal: each element is `units` unit devices in parallel, each a uniform
# RC line of conductance g_u (the unit's triode conductance at V_DS near 0) and gate capacitance
# c_u to AC ground (its gate sits at vdd or vss). `out` and `dump` are held at vref (ground
# here); the input current enters the MSB node. Nodes are numbered 0..bits-1, the MSB node
# last. Element kinds: ("out", k) and ("dump", k) the switches of bit k (only the one that is on
# conducts), ("series", k) between node k and node k - 1, ("term", 0) node 0 to dump.

def elements_of(bits, switch_units=2, series_units=4, term_units=2):
    """[(kind, k, units)] of the ladder, MSB first."""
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
    """Node voltages and the currents into `out` and `dump` of the ladder at `code`.

    eps: {(kind, k): relative conductance error} of elements; inject: {node or 'out' or
    'dump': current injected there} added to i_in at the MSB node. Returns (v, i_out, i_dump)
    with v an array over the nodes, currents complex."""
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
            continue        # the switch that is off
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
    """{code: {(kind, k): dF/d eps}} of the fraction to each element's relative conductance
    error, at DC, by a central difference (F is smooth; the step is 1e-6)."""
    elements = elements or elements_of(bits)
    h = 1e-6
    out = {}
    for code in range(2 ** bits):
        out[code] = {}
        for kind, k, _ in elements:
            fp = fraction(bits, code, eps={(kind, k): h}, elements=elements).real
            fm = fraction(bits, code, eps={(kind, k): -h}, elements=elements).real
            out[code][(kind, k)] = (fp - fm) / (2 * h)
    return out


def input_conductance(bits, code, g_u, elements=None):
    """Conductance looking into the MSB node, out and dump held (1 / R_in)."""
    v, _, _ = solve(bits, code, g_u, elements=elements)
    return 1.0 / v[bits - 1].real


def out_conductance(bits, code, g_u, elements=None):
    """Conductance from `out` to dump with the input open: the current into `out` for 1 V at
    `out`, found as the current that a 1 A source at `out` returns, by reciprocity: a unit
    current injected into the network at out's switches' far ends. Solved directly: out is
    made a node and dump held."""
    import numpy as np
    elements = elements or elements_of(bits)
    n = bits + 1             # node `bits` is out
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
    if not code:             # all out switches off: out is open
        return 0.0
    rhs = np.zeros(n)
    rhs[bits] = 1.0
    v = np.linalg.solve(y, rhs)
    return 1.0 / v[bits]
