"""The gain cell's predictions: offsets, noise and the gain's spread per code."""
import math

import numpy as np

from weave_ladder.common.corners import TEMP_C
from weave_ladder.divider import engine, ladder
from weave_ladder.gaincell import bias, loop, specification
from weave_ladder.ota import topology


K_B = 1.380649e-23
GAMMA = 2.0 / 3.0                  # channel thermal noise factor the noise estimate assumes


def copy_sigma_db(spec, divider, devs, op, side, record, d1=32):
    """The predicted sigma of the gain (dB) from the output copies' mismatch at tt."""
    unit = specification.unit_of(divider, "tt", spec["vdd_v"])
    net = loop.Network(devs, op, "tt", unit, side, d1)
    sens = copy_sensitivities(net, devs, spec["f_gain_hz"])
    var = sum((k * copy_gm_sigma(record, devs[name], op.v, spec["vdd_v"])) ** 2
              for name, k in sens.items())
    return 20 / math.log(10) * math.sqrt(var)


def mismatch_responses(net, devs, op, corner):
    """{device: (A of out current, A of fb current... per V of the device's V_T shift)} of the
    closed loop at DC: the response of the output current to each device's V_T step and to its
    current factor, as currents gm and I across the device."""
    y = net.matrix(1e-3)
    full = net.g.astype(complex)
    y_inverse = np.linalg.inv(y)
    out = {}
    vdd = op.v["vdd"]
    for name, dev in devs.items():
        gm, gds, gmb, *_, sign = topology.linearise(dev, op.v, corner, vdd)
        d, s = dev["d"], dev["s"]
        if sign < 0:
            d, s = s, d
        a, b = (d, s) if dev["type"] == "n" else (s, d)      # current flows a -> b
        per_a = loop.out_response(net, y_inverse, full, a, b).real
        out[name] = (per_a * gm, per_a * abs(op.i[name]))
    return out


def offsets(spec, divider, devs, ops, record):
    """Per corner: the input offset (mean: the op's; sigma: from every device, by the loop's
    response at d1 = 32 through the input pair's gm) and the copies' quiescent mismatch; per
    code and corner: the output offset's mean and sigma, and the dividers' gate-current offset."""
    divider_spec = {"bits": 6, "vdd_v": spec["vdd_v"]}
    first, last = spec["codes"]
    rows, corner_rows = [], []
    for c in spec["corners"]:
        op = ops[c]
        unit = specification.unit_of(divider, c, spec["vdd_v"])
        sig = {n: topology.device_sigmas(record, d) for n, d in devs.items()}
        copy_var = 0.0
        for n in ("MOPF", "MOPO", "MONF", "MONO"):
            gm = topology.linearise(devs[n], op.v, c, spec["vdd_v"])[0]
            copy_var += (gm * sig[n][0]) ** 2 + (abs(op.i[n]) * sig[n][1]) ** 2
        vos_sigma = None
        for d1 in range(first, last + 1):
            net = loop.Network(devs, op, c, unit, 20, d1)
            resp = mismatch_responses(net, devs, op, c)
            var = sum((r_vt * sig[n][0]) ** 2 + (r_b * sig[n][1]) ** 2
                      for n, (r_vt, r_b) in resp.items())
            per_v = abs(resp["M2"][0])          # out current per V of input offset (M2's V_T)
            if d1 == 32:
                vos_sigma = math.sqrt(var) / per_v
            g1 = ladder.out_conductance(6, d1, unit["g_u"])
            g2 = ladder.out_conductance(6, 63 - d1, unit["g_u"])
            leak = engine.offset_na(divider_spec, divider, d1, c) + \
                engine.offset_na(divider_spec, divider, 63 - d1, c)
            rows.append({"corner": c, "d1": d1, "d2": 63 - d1,
                         "trim_a_per_a": loop.trim_response(net),
                         "out_offset_mean_na": 1e9 * op.offset_v * per_v,
                         "out_offset_sigma_na": 1e9 * math.sqrt(var),
                         "g_vx_us": 1e6 * (g1 + g2),
                         "leak_offset_na": -leak * 64 / (63 - d1)})
        corner_rows.append({"corner": c, "vos_mean_uv": 1e6 * op.offset_v,
                            "vos_sigma_uv": 1e6 * vos_sigma,
                            "copy_sigma_na": 1e9 * math.sqrt(copy_var)})
    return rows, corner_rows


def noise_out_na(spec, divider, devs, op, corner, d1, band=(1e3, 1e6)):
    """The transconductor's own output noise (nA rms over the band) at d1: every device's
    channel thermal noise 4 k T GAMMA gm (flicker noise is not in the tables) carried to the
    output (held) through the closed loop."""
    unit = specification.unit_of(divider, corner, spec["vdd_v"])
    net = loop.Network(devs, op, corner, unit, 20, d1)
    temp = TEMP_C[corner] + 273.15
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), 31)
    io = net.idx["out"]
    gms = {}
    for name, dev in devs.items():
        gms[name] = topology.linearise(dev, op.v, corner, spec["vdd_v"])
    psd = []
    for fk in f:
        y = net.matrix(fk)
        full = (net.g + 2j * math.pi * fk * net.c).astype(complex)
        inv = np.linalg.inv(y)
        tot = 0.0
        for name, dev in devs.items():
            gm = gms[name][0]
            h = loop.out_response(net, inv, full, dev["d"], dev["s"])
            tot += abs(h) ** 2 * 4 * K_B * temp * GAMMA * gm
        psd.append(tot)
    return 1e9 * math.sqrt(np.trapezoid(psd, f))


def copy_sensitivities(net, devs, f_gain=1e4):
    """{device: d ln|H| / d ln gm} of the closed loop's |Iout / Iin| at f_gain to each output
    device's gm (one at a time, by a 1 % step in its small-signal stamp)."""
    base = abs(loop.closed_loop(net, np.array([f_gain]))[0])
    out = {}
    for name in specification.OUT_DEVICES:
        if name[2] not in ("P", "N") or name.startswith("MC"):
            continue                       # the cascodes carry the current, not the signal's gm
        dev = devs[name]
        g0 = net.g.copy()
        gm = net.gm_of[name]
        d, g, s = net.terminals_of[name]
        net._device(dev["type"], d, g, s, 0.01 * gm, 0.0, 0.0)
        out[name] = (abs(loop.closed_loop(net, np.array([f_gain]))[0]) / base - 1) / 0.01
        net.g = g0
    return out


COPY_DI_A = 0.5e-6          # the DC current step into the copies for the ratio's slope


def copy_gm_sigma(record, dev, v, vdd):
    """The relative gm mismatch of a copy device at its fixed gate voltage: sigma beta and
    sigma V_T times d ln gm / d V_GS (gm_vt_slope), in quadrature."""
    s_vt, s_b = topology.device_sigmas(record, dev)
    return math.hypot(topology.gm_vt_slope(dev, v, "tt", vdd) * s_vt, s_b)


def copy_slope(spec, divider, devs, op, side, record, d1=32, di=COPY_DI_A):
    """(mean, sigma) of d ln|Iout / Iin| / d I_dc (per A) at tt: how the copies' small-signal
    ratio moves with the DC current that both copies carry (the feedback copy's DC current into
    CD2's input, which the untrimmed offset sets and which changes with d1). The class-AB copies
    split the signal between their NMOS and PMOS halves by gm; a DC current shifts that split,
    so each sample's NMOS-PMOS mismatch moves the ratio with it. By the gain's sensitivities to
    each output device's gm (copy_sensitivities) at the ops with +-di pushed into fb."""
    unit = specification.unit_of(divider, "tt", spec["vdd_v"])
    sens, slopes, mags = [], [], []
    for i_a in (di, -di):
        op_i = topology.solve(devs, "tt", bias.op_spec(spec, divider), guess=op.v, i_fb_a=i_a)
        net = loop.Network(devs, op_i, "tt", unit, side, d1)
        mags.append(abs(loop.closed_loop(net, np.array([spec["f_gain_hz"]]))[0]))
        sens.append(copy_sensitivities(net, devs, spec["f_gain_hz"]))
        slopes.append({n: topology.gm_vt_slope(devs[n], op_i.v, "tt", spec["vdd_v"])
                       for n in sens[-1]})
    var = 0.0
    for n in sens[0]:
        s_vt, s_b = topology.device_sigmas(record, devs[n])
        # a V_T step moves ln gm by d ln gm / d V_GS, which itself moves with the current
        vt = (sens[0][n] * slopes[0][n] - sens[1][n] * slopes[1][n]) / (2 * di) * s_vt
        beta = (sens[0][n] - sens[1][n]) / (2 * di) * s_b
        var += vt ** 2 + beta ** 2
    return math.log(mags[0] / mags[1]) / (2 * di), math.sqrt(var)


def offset_steps(spec, divider, devs, op, side, record):
    """{d1: (mean, sigma) of the change of the output's DC current from d1 to d1 + 1 (A)} at
    tt: the code-dependent part of the untrimmed offset (the input offset through the dividers'
    conductance at vx, times 64 / d2; the copies' own quiescent mismatch is the same at every
    code and drops out), from every device's response (mismatch_responses)."""
    unit = specification.unit_of(divider, "tt", spec["vdd_v"])
    sig = {n: topology.device_sigmas(record, d) for n, d in devs.items()}
    first, last = spec["codes"]
    resp = {d1: mismatch_responses(loop.Network(devs, op, "tt", unit, side, d1), devs, op, "tt")
            for d1 in range(first, last + 1)}
    out = {}
    for d1 in range(first, last):
        a, b = resp[d1], resp[d1 + 1]
        var = sum(((b[n][0] - a[n][0]) * sig[n][0]) ** 2 + ((b[n][1] - a[n][1]) * sig[n][1]) ** 2
                  for n in a)
        mean = op.offset_v * (b["M2"][0] - a["M2"][0])
        out[d1] = (mean, math.sqrt(var))
    return out


def cell_predictions(spec, divider, devs, op, side, record, pair):
    """One row a d1 at tt: the gain |Iout / Iin| (linear) of the engine's closed loop at 10 kHz
    times the ladders' own ratio F(d1) / F(d2) over d1 / d2 (pair), the step to d1 + 1 (dB),
    the sigma of the gain (dB): the ladders' (pair) and the copies' mismatch in quadrature
    (design review DR-02: the same at every code), and the sigma of the step (dB): the
    ladders', and the copies' ratio moved by the untrimmed offset's change from d1 to d1 + 1
    (copy_slope times offset_steps: the product of two independent draws, var = s_k^2 (m_I^2 +
    s_I^2) + m_k^2 s_I^2). A copy device's gm mismatch at its fixed gate voltage is
    copy_gm_sigma, weighted by the gain's sensitivity to that gm."""
    unit = specification.unit_of(divider, "tt", spec["vdd_v"])
    db = 20 / math.log(10)
    first, last = spec["codes"]
    by_d1 = {int(r.d1): r for r in pair.itertuples()}
    m_k, s_k = copy_slope(spec, divider, devs, op, side, record)
    steps = offset_steps(spec, divider, devs, op, side, record)
    rows, gains = [], {}
    for d1 in range(first, last + 1):
        net = loop.Network(devs, op, "tt", unit, side, d1)
        h = abs(loop.closed_loop(net, np.array([spec["f_gain_hz"]]))[0])
        ladders = by_d1[d1].gain / (d1 / (63 - d1))
        gains[d1] = h * ladders
        sens = copy_sensitivities(net, devs, spec["f_gain_hz"])
        var = sum((k * copy_gm_sigma(record, devs[name], op.v, spec["vdd_v"])) ** 2
                  for name, k in sens.items())
        step_copies = float("nan")
        if d1 < last:
            m_i, s_i = steps[d1]
            step_copies = db * math.sqrt(s_k ** 2 * (m_i ** 2 + s_i ** 2) + (m_k * s_i) ** 2)
        rows.append({"d1": d1, "d2": 63 - d1, "gain": gains[d1],
                     "gain_err_db": db * math.log(gains[d1] / (d1 / (63 - d1))),
                     "sigma_copies_db": db * math.sqrt(var),
                     "sigma_gain_db": math.hypot(by_d1[d1].sigma_gain_db, db * math.sqrt(var)),
                     "sigma_step_copies_db": step_copies,
                     "sigma_step_db": math.hypot(by_d1[d1].sigma_step_db, step_copies)
                     if d1 < last else float("nan")})
    for r in rows:
        d1 = r["d1"]
        r["step_db"] = db * math.log(gains[d1 + 1] / gains[d1]) if d1 < last else float("nan")
    return rows
