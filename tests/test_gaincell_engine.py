"""The gain cell's engine: spec checks, refusals, the device model, the loop model and a fresh run."""
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from weave_ladder.char import devices, lookup
from weave_ladder.common import loopgain
from weave_ladder.gaincell import bias, compensation, design, loop, offset_trim, specification
from weave_ladder.ota import topology

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "gaincell.toml"


def spec_data():
    return tomllib.loads(SPEC.read_text())


def checked(data):
    return specification.check_spec(data, "case")


@pytest.fixture(scope="module")
def spec():
    """The design input with the trim's feed sized for the design's trim current."""
    s = specification.load_spec(SPEC)
    s["source"] = "specs/gaincell.toml"
    i_t = 1e-6 * tomllib.loads((ROOT / "designs" / "gaincell" / "sizes.toml").read_text()
                               )["trim"]["i_ua_tt"]
    return offset_trim.spec_with_trim(s, i_t)


@pytest.fixture(scope="module")
def divider(spec):
    return specification.divider_of(spec)


@pytest.fixture(scope="module")
def sized(spec):
    s = specification.with_out_m(spec, 6)
    return s, topology.size(s)


# -- the specification -------------------------------------------------------------------------

def test_the_committed_spec_passes_its_checks(spec):
    assert spec["codes"] == (13, 50)
    assert spec["idd_max_a"] == pytest.approx(60e-6)
    assert set(spec["devices"]) == {t[0] for t in topology.TOPOLOGY}


@pytest.mark.parametrize("key", ["budget.idd_max_ua", "loop.bw_min_mhz", "cell.divider",
                                 "cell.divider_spec",
                                 "signal.i_peak_ua", "ota.out_m.range"])
def test_a_missing_key_is_named(key):
    data = spec_data()
    *path, last = key.split(".")
    cur = data
    for p in path:
        cur = cur[p]
    del cur[last]
    with pytest.raises(specification.CellSpecError, match=key.replace(".", r"\.")):
        checked(data)


@pytest.mark.parametrize("key, value", [("budget.idd_max_ua", "sixty"),
                                        ("budget.idd_max_ua", float("nan")),
                                        ("loop.peaking_max_db", -1.0),
                                        ("cell.first_code", 12.5)])
def test_a_garbled_value_is_named(key, value):
    data = spec_data()
    sec, k = key.split(".")
    data[sec][k] = value
    with pytest.raises(specification.CellSpecError, match=key.replace(".", r"\.")):
        checked(data)


def test_a_device_without_its_key_is_named():
    data = spec_data()
    del data["ota"]["devices"]["M11"]
    with pytest.raises(specification.CellSpecError, match="ota.devices.M11"):
        checked(data)


def test_another_kit_is_refused():
    data = spec_data()
    data["cell"]["kit"] = "nokit"
    with pytest.raises(specification.CellSpecError, match="nokit"):
        checked(data)


def test_an_asymmetric_code_range_is_refused():
    data = spec_data()
    data["cell"]["last_code"] = 49
    with pytest.raises(specification.CellSpecError, match="63"):
        checked(data)


# -- the refusals ------------------------------------------------------------------------------

def test_a_budget_below_the_bias_is_refused_naming_the_bound(spec, divider):
    s = dict(spec, out_m_range=[2, 3])
    _, s2, devs, ops = bias.choose_out_m(dict(s, idd_max_a=60e-6), divider)
    need = max(op.idd_a for op in ops.values())
    just_enough = need + spec["trim_reserve_a"] + spec["margin_a"] + 1e-9
    m, *_ = bias.choose_out_m(dict(s, idd_max_a=just_enough), divider)
    assert m == 3
    with pytest.raises(specification.CellSpecError, match=r"budget\.idd_max_ua.*fewest output fingers"):
        bias.choose_out_m(dict(s, idd_max_a=need * 0.8), divider)


def test_the_most_output_fingers_the_budget_allows_are_taken(spec, divider):
    m, _, _, ops = bias.choose_out_m(spec, divider)
    allowed = spec["idd_max_a"] - spec["trim_reserve_a"] - spec["margin_a"]
    assert max(op.idd_a for op in ops.values()) <= allowed
    if m < spec["out_m_range"][1]:
        _, _, _, more = bias.choose_out_m(dict(spec, out_m_range=[m + 1, m + 1],
                                               idd_max_a=1.0), divider)
        assert max(op.idd_a for op in more.values()) > allowed


def test_a_swing_that_saturates_a_copy_is_refused(spec, divider, sized):
    s, devs = sized
    bias.swing_check(dict(s, i_peak_a=10e-6), divider, devs)
    with pytest.raises(specification.CellSpecError, match=r"signal\.i_peak_ua = 20 uA.*leaves saturation"):
        bias.swing_check(dict(s, i_peak_a=20e-6), divider, devs)


def test_a_bandwidth_out_of_reach_is_refused(spec, divider, sized):
    s, devs = sized
    s = dict(s, corners=["tt"], cap_sides=[24])
    ops = bias.solve_all(s, divider, devs)
    side, low = compensation.choose_cap(dict(s, bw_min_hz=1e6), divider, devs, ops)
    assert side == 24
    with pytest.raises(specification.CellSpecError, match=r"loop\.bw_min_mhz = 20"):
        compensation.choose_cap(dict(s, bw_min_hz=20e6), divider, devs, ops)


def test_no_cap_holding_the_peaking_is_refused(spec, divider, sized):
    s, devs = sized
    s = dict(s, corners=["tt"], cap_sides=[5, 6], peaking_max_db=0.01)
    ops = bias.solve_all(s, divider, devs)
    with pytest.raises(specification.CellSpecError, match=r"loop\.peaking_max_db"):
        compensation.choose_cap(s, divider, devs, ops)


# -- the fast device model -----------------------------------------------------------------------

@pytest.mark.parametrize("device, corner, l_um", [("nmos", "tt_27", 1.7), ("pmos", "ff_125", 0.7),
                                                  ("nmos", "ss_m40", 0.5)])
def test_the_device_model_agrees_with_the_lookup_off_the_grid(device, corner, l_um):
    mdl = devices.model(device, corner, l_um)
    for vgs, vds, vsb in ((0.33, 0.23, 0.15), (0.47, 0.61, 0.42), (0.21, 0.12, 0.0)):
        p = lookup.at_vgs(device, corner, l_um, vds, vsb, vgs)
        q = mdl.point(vgs, vds, vsb)
        assert q["id_a_per_um"] / p.id_a_per_um == pytest.approx(1, abs=0.01)
        assert q["gm_id_per_v"] / p.gm_id_per_v == pytest.approx(1, abs=0.01)


def test_the_device_model_refuses_a_length_outside_the_tables():
    with pytest.raises(lookup.OutsideTable):
        devices.Model("nmos", "tt_27", 20.0)


def test_the_device_model_continues_to_zero_below_the_tables_vds():
    mdl = devices.model("nmos", "tt_27", 1.0)
    i5 = mdl.id_a_per_um(0.6, 0.05)
    assert mdl.id_a_per_um(0.6, 0.025) == pytest.approx(i5 / 2)
    assert mdl.id_a_per_um(0.6, 0.0) == 0.0


def test_vgs_at_inverts_the_current():
    mdl = devices.model("pmos", "tt_27", 2.0)
    i = mdl.id_a_per_um(0.45, 0.3, 0.1)
    assert mdl.vgs_at(i, 0.3, 0.1) == pytest.approx(0.45, abs=1e-6)
    with pytest.raises(lookup.OutsideTable):
        mdl.vgs_at(1.0, 0.3, 0.1)


# -- the loop model ------------------------------------------------------------------------------

def test_double_injection_equals_voltage_injection_at_an_ideal_break(spec, divider, sized):
    """With the transconductor's input gate's capacitance made a millionth, the break is all but
    ideal (the gate takes next to no current) and Middlebrook's T equals the voltage
    injection's T_v."""
    s, devs = sized
    op = topology.solve(devs, "tt", bias.op_spec(s, divider))
    net = loop.Network(devs, op, "tt", specification.unit_of(divider, "tt", 1.2), 24, 32)
    ig = net.idx["vxg"]
    net.c[ig, :] *= 1e-6
    net.c[:, ig] *= 1e-6
    f = np.array([1e4, 1e6])
    t = loop.loop_gain(net, f)
    y = net.matrix(1e4, join=False)
    a = np.zeros((net.n + 1, net.n + 1), dtype=complex)
    a[:net.n, :net.n] = y
    ix = net.idx["vx"]
    a[ig, net.n], a[ix, net.n] = 1.0, -1.0
    a[net.n, ig], a[net.n, ix] = 1.0, -1.0
    rhs = np.zeros(net.n + 1, dtype=complex)
    rhs[net.n] = 1.0
    v = np.linalg.solve(a, rhs)
    assert abs(t[0] / (-v[ix] / v[ig]) - 1) < 1e-4


def test_the_loop_gain_is_a_negative_feedback_with_a_dominant_pole(spec, divider, sized):
    s, devs = sized
    op = topology.solve(devs, "tt", bias.op_spec(s, divider))
    net = loop.Network(devs, op, "tt", specification.unit_of(divider, "tt", 1.2), 24, 50)
    t = loop.loop_gain(net, np.array([1.0, 1e4, 1e5]))
    assert t[0].real > 100 and abs(np.angle(t[0], deg=True)) < 10
    assert abs(t[1]) / abs(t[2]) == pytest.approx(10, rel=0.1)   # -20 dB a decade above the pole


def test_the_cap_value_follows_the_kits_corners():
    assert loop.cap_f(10, 10, "tt") == pytest.approx(150e-15 + 40e-18 * 40)
    assert loop.cap_f(10, 10, "ss_cold") == pytest.approx(1.1 * loop.cap_f(10, 10, "tt"))
    assert loop.cap_f(10, 10, "ff_hot") == pytest.approx(0.9 * loop.cap_f(10, 10, "tt"))


# -- the committed design ------------------------------------------------------------------------

def test_committed_gaincell_sizes_equal_a_fresh_run(tmp_path):
    assert design.size_cell(str(SPEC), out=tmp_path) == 0
    for name in ("sizes.toml", "predictions.csv", "predictions_cell.csv", "ranges.csv",
                 "corners.csv"):
        committed = (ROOT / "designs" / "gaincell" / name).read_text()
        assert (tmp_path / name).read_text() == committed, f"designs/gaincell/{name} is stale"


# -- the DC operating point against a second simulation -----------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_the_engines_operating_point_agrees_with_the_transconductor_bench(corner, tmp_path):
    """The engine's supply current and output quiescent currents (its own Newton solve on the
    tables) against ngspice's op of the design's wl_ota in the ota_dc bench (fb through
    4.7 kohm, vx servoed to zero fb current): within 5 %, tight enough to catch a mirror ratio
    or a finger count off by a factor of 2."""
    from weave_ladder.ota import bench
    sizes, netlists = bench.inputs(None, tmp_path)
    fig, _ = bench.run_bench("dc", corner, tmp_path, sizes, netlists)
    spec = specification.load_spec(SPEC)
    divider = specification.divider_of(spec)
    devs = {d["name"]: {"type": "n" if d["model"].endswith("nmos") else "p", "d": d["d"],
                        "g": d["g"], "s": d["s"], "w_um": d["w_um"], "l_um": d["l_um"],
                        "m": d["m"]}
            for d in tomllib.loads((ROOT / "designs" / "gaincell" / "sizes.toml").read_text())
            ["device"]}
    op = topology.solve(devs, corner, bias.op_spec(spec, divider))
    assert op.idd_a * 1e6 / fig["idd_ua"] == pytest.approx(1, abs=0.05)
    for name in ("MOPF", "MONF", "MOPO", "MONO"):
        assert abs(op.i[name]) * 1e6 / fig[f"iq_{name.lower()}_ua"] == pytest.approx(1, abs=0.05)


# -- the figures of one code ------------------------------------------------------------------------

def single_pole(f_hz, t0=1000.0, fp=1e3, gain=1.0):
    t = t0 / (1 + 1j * f_hz / fp)
    return t, gain * t / (1 + t)


def test_figures_of_a_single_pole_loop_match_its_closed_form():
    f = np.logspace(0, 9, 181)
    t, h = single_pole(f)
    fig = loop.figures_of(f, t, h, 32, 31)
    # crossover of 1000 / (1 + j f / 1 kHz): f = 1 kHz x sqrt(1000^2 - 1); bandwidth of T / (1 + T):
    # a pole at 1 kHz x 1001
    assert fig["fc_mhz"] == pytest.approx(math.sqrt(1000 ** 2 - 1) * 1e-3, rel=0.01)
    assert fig["bw_mhz"] == pytest.approx(1.001, rel=0.01)
    assert fig["pm_deg"] == pytest.approx(90.06, abs=0.5)
    assert fig["peaking_db"] == 0.0


@pytest.mark.parametrize("bumps", [((1e5, 1.5), (1e7, 1.2)), ((1e5, 1.2), (1e7, 1.5))])
def test_the_peaking_is_the_highest_bump_in_either_order(bumps):
    f = np.logspace(0, 9, 181)
    t, h = single_pole(f, fp=1e5)
    for fb, k in bumps:
        h = h * (1 + (k - 1) * np.exp(-np.log10(f / fb) ** 2 / 0.01))
    fig = loop.figures_of(f, t, h, 32, 31)
    assert fig["peaking_db"] == pytest.approx(20 * math.log10(1.5), abs=0.1)


def test_a_closed_loop_that_never_falls_has_no_bandwidth():
    f = np.logspace(0, 9, 181)
    t, _ = single_pole(f)
    fig = loop.figures_of(f, t, np.ones_like(f, dtype=complex), 32, 31)
    assert math.isnan(fig["bw_mhz"])


def test_a_loop_that_never_crosses_one_or_is_not_finite_is_refused():
    f = np.logspace(0, 9, 181)
    t, h = single_pole(f)
    with pytest.raises(loopgain.LoopGainError):
        loop.figures_of(f, t * 1e9 / abs(t), h, 32, 31)
    bad = t.copy()
    bad[5] = np.nan
    with pytest.raises(specification.CellSpecError, match="not finite"):
        loop.figures_of(f, bad, h, 32, 31)
