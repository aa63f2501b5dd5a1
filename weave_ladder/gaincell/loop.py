"""The gain cell's loop in the engine's own small-signal model."""
import math

import numpy as np

from weave_ladder.common import loopgain
from weave_ladder.common.corners import CAP_OF
from weave_ladder.divider import ladder
from weave_ladder.gaincell import specification
from weave_ladder.ota import topology


BITS = 6
F_HZ = np.logspace(0, 9, 181)

# the kit's cmim: cap_carea at cap_typ, CJSW of cmim_core, and the cap corners' scale
CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_EDGE_F_PER_UM = 40e-18
CAP_K = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def cap_f(w_um, l_um, corner, cap=None):
    """The cap_cmim's capacitance at a MOS corner with the cap's own corner (typ, wcs, bcs; the
    one the specification pairs with the MOS corner where not given), on both the area and the
    edge terms, as cornerCAP.lib scales them."""
    k = CAP_K[cap or CAP_OF[corner]]
    return k * (CAP_AREA_F_PER_UM2 * w_um * l_um + CAP_EDGE_F_PER_UM * 2 * (w_um + l_um))


def ladder_y(code, g_u, c_u, f_hz, elements=None):
    """2 x 2 admittance (in, out) of one divider at `code`, dump grounded, every element an RC
    line of its units' conductance and gate capacitance (the gates are AC ground)."""
    elements = elements or ladder.elements_of(BITS)
    n = BITS + 1
    y = np.zeros((n, n), dtype=complex)
    for kind, k, units in elements:
        if kind in ("out", "dump") and bool(code >> k & 1) != (kind == "out"):
            continue
        y11, y12 = ladder.rc_line_y(units * g_u, units * c_u, f_hz)
        a, b = ladder._terminals(kind, k)
        b = BITS if b == "out" else b
        y[a, a] += y11
        if isinstance(b, int):
            y[b, b] += y11
            y[a, b] += y12
            y[b, a] += y12
    ports = [BITS - 1, BITS]
    inner = [i for i in range(n) if i not in ports]
    ypp = y[np.ix_(ports, ports)]
    ypi = y[np.ix_(ports, inner)]
    yip = y[np.ix_(inner, ports)]
    yii = y[np.ix_(inner, inner)]
    return ypp - ypi @ np.linalg.solve(yii, yip)


class Network:
    """The small-signal network at one corner and code: node list, the frequency-independent
    conductance stamps, the capacitance stamps, and the two dividers."""

    def __init__(self, ota_devs, op, corner, unit, cap_w_um, d1, cap=None):
        self.corner, self.d1, self.d2 = corner, d1, 63 - d1
        self.unit = unit
        names = [n for n in topology.NODES if n != "vx"] + ["vxg", "vx", "fb", "in", "out"]
        self.idx = {n: i for i, n in enumerate(names)}
        self.n = len(names)
        self.g = np.zeros((self.n, self.n))
        self.c = np.zeros((self.n, self.n))
        vdd = op.v["vdd"]
        self.gm_of, self.terminals_of = {}, {}
        for name, dev in ota_devs.items():
            gm, gds, gmb, cgs, cgd, cdb, csb, sign = topology.linearise(dev, op.v, corner, vdd)
            d, g, s = dev["d"], dev["g"], dev["s"]
            if sign < 0:
                d, s = s, d
            if name == "M2":
                g = "vxg"
            self.gm_of[name] = gm
            self.terminals_of[name] = (d, g, s)
            self._device(dev["type"], d, g, s, gm, gds, gmb)
            self._cap(g, s, cgs)
            self._cap(g, d, cgd)
            self._cap(d, None, cdb)
            self._cap(s, None, csb)
        self._cap(topology.CAP["plus"], topology.CAP["minus"],
                  cap_f(cap_w_um, cap_w_um, corner, cap))

    def _i(self, node):
        return None if node in ("vdd", "vss", "vref") else self.idx[node]

    def _stamp(self, m, a, b, value):
        ia, ib = self._i(a) if a else None, self._i(b) if b else None
        if ia is not None:
            m[ia, ia] += value
        if ib is not None:
            m[ib, ib] += value
        if ia is not None and ib is not None:
            m[ia, ib] -= value
            m[ib, ia] -= value

    def _cap(self, a, b, c):
        self._stamp(self.c, a, b, c)

    def _vccs(self, out_p, out_n, ctl_p, ctl_n, gm):
        """A current gm (v(ctl_p) - v(ctl_n)) flowing from out_p through the element to out_n."""
        for o, so in ((out_p, 1.0), (out_n, -1.0)):
            io = self._i(o)
            if io is None:
                continue
            for c, sc in ((ctl_p, 1.0), (ctl_n, -1.0)):
                ic = self._i(c)
                if ic is not None:
                    self.g[io, ic] += so * sc * gm

    def _device(self, t, d, g, s, gm, gds, gmb):
        if t == "n":
            self._vccs(d, s, g, s, gm)
            self._vccs(d, s, d, s, gds)
            self._vccs(d, s, "vss", s, gmb)
        else:
            self._vccs(s, d, s, g, gm)
            self._vccs(s, d, s, d, gds)
            self._vccs(s, d, s, "vss", gmb)

    def matrix(self, f_hz, join=True, cut=False):
        """Y at f_hz with the dividers; the output node held (a row that holds v(out) = 0);
        join ties vxg to vx (the closed loop)."""
        y = self.g + 2j * math.pi * f_hz * self.c
        y = y.astype(complex)
        for code, port_in in ((self.d1, "in"), (self.d2, "fb")):
            yl = ladder_y(code, self.unit["g_u"], self.unit["c_u"], f_hz)
            ii, ix = self.idx[port_in], self.idx["vx"]
            y[np.ix_([ii, ix], [ii, ix])] += yl
        io = self.idx["out"]
        y[io, :] = 0.0
        y[io, io] = 1.0
        if join:
            ig, ix = self.idx["vxg"], self.idx["vx"]
            y[ix, :] += y[ig, :]
            y[ig, :] = 0.0
            y[ig, ig], y[ig, ix] = 1.0, -1.0
        return y


def out_current(net, y_unheld_row, v):
    """The current the out copy pushes into the out node (held at AC ground)."""
    return -(y_unheld_row @ v)


def closed_loop(net, f_hz):
    """Iout / Iin at each frequency: 1 A into CD1's input, out held; the current into out."""
    h = []
    io, ii = net.idx["out"], net.idx["in"]
    for f in f_hz:
        y = net.matrix(f)
        full = (net.g + 2j * math.pi * f * net.c).astype(complex)
        rhs = np.zeros(net.n, dtype=complex)
        rhs[ii] = 1.0
        v = np.linalg.solve(y, rhs)
        h.append(full[io, :] @ v)
    return np.array(h)


def loop_gain(net, f_hz):
    """T at each frequency by Middlebrook's double injection at the break between the dividers'
    vx and the transconductor's input vxg (weave_ladder.common.loopgain.return_ratio)."""
    ig, ix = net.idx["vxg"], net.idx["vx"]
    tv, ti = [], []
    for f in f_hz:
        y = net.matrix(f, join=False)
        # voltage injection
        a = np.zeros((net.n + 1, net.n + 1), dtype=complex)
        a[:net.n, :net.n] = y
        a[ig, net.n] += 1.0
        a[ix, net.n] -= 1.0
        a[net.n, ig], a[net.n, ix] = 1.0, -1.0
        rhs = np.zeros(net.n + 1, dtype=complex)
        rhs[net.n] = 1.0
        v = np.linalg.solve(a, rhs)
        tv.append(-v[ix] / v[ig])
        # current injection through a 0 V link from vx to vxg
        b = np.zeros((net.n + 1, net.n + 1), dtype=complex)
        b[:net.n, :net.n] = y
        b[ig, net.n] -= 1.0
        b[ix, net.n] += 1.0
        b[net.n, ig], b[net.n, ix] = 1.0, -1.0
        rhs = np.zeros(net.n + 1, dtype=complex)
        rhs[ix] = 1.0
        v = np.linalg.solve(b, rhs)
        i_f = v[net.n]
        i_r = 1.0 - i_f
        ti.append(-i_r / i_f)
    return loopgain.return_ratio(np.array(tv), np.array(ti))


def trim_response(net):
    """The current into the out node (held) per A moved from the fold node f2 to f1 (the trim
    code one step up moves its step this way), at DC."""
    y = net.matrix(1e-3)
    full = net.g.astype(complex)
    return out_response(net, np.linalg.inv(y), full, "f2", "f1").real


def code_figures(net, f_hz=F_HZ, f_gain=1e4):
    """The loop's figures at one code (figures_of)."""
    return figures_of(f_hz, loop_gain(net, f_hz), closed_loop(net, f_hz), net.d1, net.d2, f_gain)


def figures_of(f_hz, t, h, d1, d2, f_gain=1e4):
    """The figures of one code from its loop gain t and closed loop h over f_hz: the -3 dB
    bandwidth is the first frequency above f_gain where |h| falls below its f_gain value over
    sqrt 2 (interpolated in log f, log |h|; nan where it never does), the peaking the most
    |h| rises above its f_gain value at or above f_gain (0 where it never does)."""
    f_hz, t, h = np.asarray(f_hz), np.asarray(t), np.asarray(h)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(h)) and len(f_hz) == len(t) == len(h)):
        raise specification.CellSpecError("the loop model gave a value that is not finite")
    h10 = abs(loopgain.at_hz(f_hz, h, f_gain))
    i3 = np.nonzero(abs(h) < h10 / math.sqrt(2))[0]
    i3 = i3[i3 > np.searchsorted(f_hz, f_gain)]
    if len(i3):
        k = i3[0]
        bw = math.exp(np.interp(math.log(h10 / math.sqrt(2)),
                                [math.log(abs(h[k])), math.log(abs(h[k - 1]))],
                                [math.log(f_hz[k]), math.log(f_hz[k - 1])]))
    else:
        bw = float("nan")
    above = f_hz >= f_gain
    t10 = loopgain.at_hz(f_hz, t, f_gain)
    return {"t_dc": abs(t[0]), "t10k": abs(t10),
            "t10k_deg": float(np.degrees(np.angle(t10))),
            "t100k": abs(loopgain.at_hz(f_hz, t, 1e5)),
            "fc_mhz": loopgain.crossover_hz(f_hz, t) / 1e6,
            "pm_deg": loopgain.phase_margin_deg(f_hz, t),
            "bw_mhz": bw / 1e6,
            "peaking_db": max(0.0, 20 * math.log10(abs(h[above]).max() / h10)),
            "loop_err_db": 20 * math.log10(h10 / (d1 / d2))}


def out_response(net, inv, full, a, b):
    """The current into the out node (held) per A of extra current through an element from node
    a to node b (the element's own share where a or b is out counted)."""
    io = net.idx["out"]
    rhs = np.zeros(net.n, dtype=complex)
    for node, k in ((a, -1.0), (b, 1.0)):
        i = net._i(node)
        if i is not None:
            rhs[i] += k
    j_out = rhs[io]
    rhs[io] = 0.0
    v = inv @ rhs
    return j_out - full[io, :] @ v
