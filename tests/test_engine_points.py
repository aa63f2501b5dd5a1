"""Point checks of the sizing engine against ngspice on wl_dac6."""
import math
from pathlib import Path

import pytest

from weave_ladder.divider import points

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / points.DEFAULT_SPEC
SIZES = ROOT / points.DEFAULT_SIZES
NETLIST = ROOT / points.DEFAULT_NETLIST
EPS = 1e-6


@pytest.fixture(scope="module")
def inputs():
    return points.load(SPEC, SIZES, NETLIST)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("points")


# Benches

def test_r_in(inputs, work):
    points.check_figure(points.r_in(inputs, work))


@pytest.mark.parametrize("corner", points.OFFSET_CORNERS)
def test_offset(inputs, work, corner):
    points.check_figure(points.offset(inputs, work, corner))


@pytest.mark.parametrize("code", points.NOISE_CODES)
def test_noise(inputs, work, code):
    points.check_figure(points.noise(inputs, work, code))


def test_lag_at_the_engines_worst_point(inputs, work):
    fig = points.lag(inputs, work)
    corner, vdd, code = points.lag_point(inputs["lag"]["lag_at"])
    # the lowest supply of the ranges binds
    assert vdd == 1.08
    assert fig.name == f"lag_deg_{corner}_code{code}"
    assert fig.predicted == pytest.approx(inputs["lag"]["lag_deg"], rel=1e-9)
    points.check_figure(fig)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_window(inputs, work, corner):
    rows = points.window(inputs, work, corner)
    assert len(rows) == 2 * len(points.WINDOW_CODES)
    failed = []
    for row in rows:
        try:
            points.check_window(row["name"], row["direction"], row["simulated_v"],
                                row["predicted_v"], inputs["spec"]["window_v"])
        except points.PointError as err:
            failed.append(str(err))
    assert not failed, "\n".join(failed)


@pytest.mark.parametrize("text, got", [("ss_hot, code 15", ("ss_hot", None, 15)),
                                       ("ss_hot, 1.08 V, code 15", ("ss_hot", 1.08, 15))])
def test_lag_point_with_and_without_a_supply(text, got):
    assert points.lag_point(text) == got


@pytest.mark.parametrize("text", ["sf_hot, code 15", "ss_hot, 1.08, code 15", "ss_hot"])
def test_lag_point_garbled_or_unknown_fails(text):
    with pytest.raises(points.PointError, match="lag_at"):
        points.lag_point(text)


# Comparisons

@pytest.mark.parametrize("tol", [0.15, 0.25])
def test_ratio_fails_just_past_its_tolerance(tol):
    points.check_ratio("x", 1 + tol - EPS, 1.0, tol)
    points.check_ratio("x", 1 - tol + EPS, 1.0, tol)
    for predicted in (1 + tol + EPS, 1 - tol - EPS, 2.0, 0.5):
        with pytest.raises(points.PointError, match="outside 1"):
            points.check_ratio("x", predicted, 1.0, tol)


@pytest.mark.parametrize("predicted, simulated", [(-1.0, 1.0), (1.0, -1.0), (1.0, 0.0),
                                                  (math.nan, 1.0), (1.0, math.inf)])
def test_ratio_fails_on_a_swapped_sign_or_no_number(predicted, simulated):
    with pytest.raises(points.PointError):
        points.check_ratio("x", predicted, simulated, 0.15)


def test_lag_fails_past_either_limit():
    points.check_lag("lag", 3.0, 3.0 / (1 - points.TOL["lag"] + EPS))    # ratio 0.75, 1.0 deg
    points.check_lag("lag", 3.0, 3.0 / (1 + points.TOL["lag"] - EPS))    # ratio 1.25, 0.6 deg
    points.check_lag("lag", 10.0, 10.0 + points.TOL_LAG_DEG - 0.01)
    with pytest.raises(points.PointError, match="outside 1"):             # ratio past, 0.3 deg
        points.check_lag("lag", 1.0, 1.0 / (1 - points.TOL["lag"] - EPS) + 0.01)
    with pytest.raises(points.PointError, match="more than"):             # 1.01 deg, 10 %
        points.check_lag("lag", 10.0, 10.0 + points.TOL_LAG_DEG + 0.01)
    with pytest.raises(points.PointError):                                # opposite sign
        points.check_lag("lag", 4.0, -4.0)


def test_window_fails_just_past_its_edges_and_tolerance():
    window, tol = [0.15, 0.70], points.TOL_WINDOW_V
    points.check_window("w", 1, 0.70, 0.70 - tol + EPS, window)
    points.check_window("w", -1, 0.15, 0.15 + tol - EPS, window)
    with pytest.raises(points.PointError, match="outside the window"):
        points.check_window("w", 1, 0.70 + EPS, 0.70, window)
    with pytest.raises(points.PointError, match="outside the window"):
        points.check_window("w", -1, 0.15 - EPS, 0.15, window)
    with pytest.raises(points.PointError, match="outside the window"):     # the other edge
        points.check_window("w", 1, 0.15 - EPS, 0.15, window)
    for predicted in (0.5 + tol + EPS, 0.5 - tol - EPS):
        with pytest.raises(points.PointError, match="differ by more"):
            points.check_window("w", 1, 0.5, predicted, window)
    with pytest.raises(points.PointError, match="not a number"):
        points.check_window("w", 1, math.nan, 0.5, window)


def _row(corner, direction, v):
    return {"corner": corner, "direction": direction, "code": 13, "simulated_v": v,
            "predicted_v": v, "name": corner}


def test_binding_is_the_least_margin_in_either_order():
    window = [0.15, 0.70]
    a = _row("ss_hot", 1, 0.69)       # 10 mV below the high edge
    b = _row("ff_hot", -1, 0.17)      # 20 mV above the low edge
    assert points.binding([a, b], window) is a
    assert points.binding([b, a], window) is a
    c = _row("tt", -1, 0.155)         # 5 mV
    assert points.binding([a, c], window) is c
    assert points.binding([c, a], window) is c
    with pytest.raises(points.PointError):
        points.binding([], window)


def test_unknown_kind_has_no_tolerance():
    with pytest.raises(points.PointError, match="no tolerance"):
        points.check_figure(points.Figure("x", "gain", "dB", 1.0, 1.0))


# Missing and garbled inputs

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(points.PointError, match="no netlist"):
        points.load(SPEC, SIZES, tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(points.PointError, match="no `.subckt wl_dac6`"):
        points.netlist_path(other)


def test_main_fails_with_one_line_on_a_missing_netlist(tmp_path, capsys):
    code = points.main(["--spec", str(SPEC), "--sizes", str(SIZES),
                        "--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path)])
    assert code == 2
    assert "no netlist" in capsys.readouterr().err


def test_a_failed_ngspice_run_fails(inputs, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt wl_dac6 vdd vss in out dump b[5] b[4] b[3] b[2] b[1] b[0]\n"
                   "XM0 out vdd in vss sg13_no_such_model w=1u l=1u\n.ends\n")
    with pytest.raises(points.PointError, match="bench in"):
        points.r_in(dict(inputs, netlist=bad.resolve()), tmp_path)


def test_a_bench_that_prints_nothing_fails(inputs, tmp_path):
    text = points.deck("* prints nothing", "tt", inputs["netlist"], 0.37, 1.2, 0, ["Iin 0 in 0"],
                       ["op"])
    with pytest.raises(points.PointError, match="missing iout"):
        points.simulate(text, tmp_path, ["iout"])


@pytest.mark.parametrize("lines, match", [
    (["x = 1", "x = 2"], "twice"),
    (["y = 1"], "not asked for"),
    (["x 1"], "not a 'name = value'"),
    (["x = one"], "bad number"),
    (["x = nan"], "not finite"),
    (["* comment only"], "missing x"),
])
def test_garbled_data_fails(lines, match):
    with pytest.raises(points.PointError, match=match):
        points.parse_data(lines, ["x"])


@pytest.mark.parametrize("lag_at", ["", "ss_hot code 15", "warm, code 3", "ss_hot, code x"])
def test_a_garbled_lag_at_fails(lag_at):
    with pytest.raises(points.PointError, match="lag_at"):
        points.lag_point(lag_at)


def test_a_node_voltage_outside_the_tables_fails(inputs):
    spec = dict(inputs["spec"], i_max_a=1.0)
    with pytest.raises(points.PointError, match="outside V_DS"):
        points.predicted_node_v(spec, inputs["design"], "tt", 1)
