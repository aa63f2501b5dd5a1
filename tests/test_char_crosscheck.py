"""Cross-checks of the characterisation tables against fresh ngspice runs."""

import pytest

from table_edit import NMOS, NMOS_VT, edited_copy
from weave_ladder.char import characterise, crosscheck

MID = {"l_um": 1.0, "vsb_v": 0.0, "vds_v": 0.6, "vgs_v": 0.05}


# weak inversion

def test_weak_inversion_agrees():
    f = crosscheck.weak_inversion()
    print("\n".join(crosscheck.report(f)))
    assert abs(f["ratio"] - 1) <= crosscheck.TOL_WEAK
    assert 1.0 < f["n"] < 2.0


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_weak_inversion_catches_factor_two_in_gm_id(tmp_path, factor):
    d = edited_copy(tmp_path, NMOS, MID, "gm_id_per_v", lambda v: v * factor).parent
    with pytest.raises(crosscheck.CrossCheckError, match="ratio"):
        crosscheck.weak_inversion(char_dir=d)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_weak_inversion_catches_factor_two_in_slope(tmp_path, factor):
    # I_D at V_GS + step moved so that S and n change by the factor and gm/ID stays
    rows = characterise.read_table(NMOS)
    id_lo = crosscheck.table_row(rows, NMOS, **dict(MID, vgs_v=0.0))["id_a_per_um"]
    id_hi = crosscheck.table_row(rows, NMOS, **dict(MID, vgs_v=0.1))["id_a_per_um"]
    d = edited_copy(tmp_path, NMOS, dict(MID, vgs_v=0.1), "id_a_per_um",
                    lambda v: id_lo * (id_hi / id_lo) ** (1 / factor)).parent
    with pytest.raises(crosscheck.CrossCheckError, match="ratio"):
        crosscheck.weak_inversion(char_dir=d)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_weak_inversion_catches_factor_two_in_ut(monkeypatch, factor):
    # U_T cancels in 1/(n U_T) = 1/S, so a wrong U_T shows only in n
    ut = crosscheck.thermal_voltage_v
    monkeypatch.setattr(crosscheck, "thermal_voltage_v", lambda t: factor * ut(t))
    with pytest.raises(crosscheck.CrossCheckError, match="n = "):
        crosscheck.weak_inversion()


@pytest.mark.parametrize("off, fails", [(+0.019, False), (+0.021, True),
                                        (-0.019, False), (-0.021, True)])
def test_weak_inversion_limit(tmp_path, off, fails):
    expected = crosscheck.weak_inversion()["gm_id_expected_per_v"]
    d = edited_copy(tmp_path, NMOS, MID, "gm_id_per_v", lambda v: expected * (1 + off)).parent
    if fails:
        with pytest.raises(crosscheck.CrossCheckError):
            crosscheck.weak_inversion(char_dir=d)
    else:
        assert abs(crosscheck.weak_inversion(char_dir=d)["ratio"] - 1 - off) < 1e-9


def test_weak_inversion_refuses_a_point_near_vt():
    with pytest.raises(crosscheck.CrossCheckError, match="not deep in weak inversion"):
        crosscheck.weak_inversion(vgs_v=0.1)


def test_weak_inversion_missing_row_fails():
    with pytest.raises(characterise.CharError, match="0 rows"):
        crosscheck.weak_inversion(vgs_v=0.0)


def test_weak_inversion_garbled_table_fails(tmp_path):
    d = edited_copy(tmp_path, NMOS, MID, "gm_id_per_v", lambda v: v).parent
    p = d / NMOS.name
    p.write_text(p.read_text().replace("0.13,0,0.05,0,", "0.13,0,0.05,x,", 1))
    with pytest.raises(characterise.CharError, match="not all numbers"):
        crosscheck.weak_inversion(char_dir=d)


def test_thermal_voltage():
    assert crosscheck.thermal_voltage_v(27) == pytest.approx(0.025865, rel=1e-4)
    assert crosscheck.thermal_voltage_v(-40) < crosscheck.thermal_voltage_v(125)


# kp by finite difference

@pytest.fixture(scope="module")
def beta(tmp_path_factory):
    return crosscheck.beta_fd(tmp_path_factory.mktemp("beta_fd"))


def test_beta_agrees(beta):
    print("\n".join(crosscheck.report(beta)))
    assert abs(beta["ratio"] - 1) <= crosscheck.TOL_BETA
    assert beta["id_15mv_a"] > beta["id_5mv_a"] > 0


@pytest.mark.parametrize("factor, fails", [(2.0, True), (0.5, True), (1.0095, False),
                                           (1.0105, True), (0.9905, False), (0.9895, True)])
def test_beta_limits(beta, factor, fails):
    kp = beta["kp_fd_a_per_v2"] * factor
    args = (kp, beta["vgs_v"], [beta["id_5mv_a"], beta["id_15mv_a"]], crosscheck.VDS_FD_V, 1.0)
    if fails:
        with pytest.raises(crosscheck.CrossCheckError, match="beta_fd"):
            crosscheck.beta_figures(*args)
    else:
        assert crosscheck.beta_figures(*args)["ratio"] == pytest.approx(factor, rel=1e-9)


def test_beta_catches_a_factor_two_in_the_committed_kp(tmp_path):
    d = edited_copy(tmp_path, NMOS_VT, {"l_um": 1.0, "vsb_v": 0.0}, "kp_a_per_v2",
                    lambda v: v / 2).parent
    with pytest.raises(crosscheck.CrossCheckError, match="beta_fd"):
        crosscheck.beta_fd(tmp_path / "run", char_dir=d)


# one op point

@pytest.fixture(scope="module")
def op(tmp_path_factory):
    return crosscheck.op_point(tmp_path_factory.mktemp("op_point"))


def test_op_point_agrees(op):
    print("\n".join(crosscheck.report(op)))
    for name in ("id_a_per_um", "gm_id_per_v", "gm_gds"):
        assert abs(op[f"{name}_ratio"] - 1) <= crosscheck.TOL_OP


@pytest.mark.parametrize("name", ["id_a_per_um", "gm_id_per_v", "gm_gds"])
@pytest.mark.parametrize("factor, fails", [(2.0, True), (0.5, True), (1.0009, False),
                                           (1.0011, True), (0.9991, False), (0.9989, True)])
def test_op_point_limits(op, name, factor, fails):
    fresh_id_a = op["id_a_per_um_fresh"] * characterise.W_UM
    gm_s = op["gm_id_per_v_fresh"] * fresh_id_a
    gds_s = gm_s / op["gm_gds_fresh"]
    row = {n: op[f"{n}_fresh"] for n in ("id_a_per_um", "gm_id_per_v", "gm_gds")}
    row[name] *= factor
    if fails:
        with pytest.raises(crosscheck.CrossCheckError, match="op_point"):
            crosscheck.op_figures(row, fresh_id_a, gm_s, gds_s)
    else:
        assert crosscheck.op_figures(row, fresh_id_a, gm_s, gds_s)[f"{name}_ratio"] == \
            pytest.approx(factor, rel=1e-9)


def test_op_point_catches_a_changed_committed_value(tmp_path):
    at = {"l_um": 1.0, "vsb_v": 0.0, "vds_v": 0.6, "vgs_v": 0.7}
    d = edited_copy(tmp_path, NMOS, at, "gm_gds", lambda v: v * 1.002).parent
    with pytest.raises(crosscheck.CrossCheckError, match="gm_gds_ratio = 1.002"):
        crosscheck.op_point(tmp_path / "run", char_dir=d)


def test_op_point_missing_table_row_fails(tmp_path):
    with pytest.raises(characterise.CharError, match="0 rows"):
        crosscheck.op_point(tmp_path, vgs_v=0.71)
