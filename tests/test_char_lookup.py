"""The lookup off the grid against a fresh ngspice op, and its refusals."""
import math

import pytest

from table_edit import NMOS, edited_copy
from weave_ladder.char import characterise, crosscheck, lookup

QUANTITIES = ("id_a_per_um", "gm_id_per_v", "gm_gds")


@pytest.fixture(scope="module", params=sorted(crosscheck.LOOKUP_POINTS))
def point(request, tmp_path_factory):
    name = request.param
    at = crosscheck.LOOKUP_POINTS[name]
    return name, crosscheck.lookup_point(tmp_path_factory.mktemp(name), **at)


def test_lookup_off_the_grid_agrees_with_a_fresh_op(point):
    name, figures = point
    print("\n".join(f"{name}.{line}" for line in crosscheck.report(figures)))
    at = crosscheck.LOOKUP_POINTS[name]
    grid = lookup.load_table(at["device"], at["corner"])["axes"]
    assert at["vds_v"] not in grid[2] and figures["vgs_v"] not in grid[3]
    for q in QUANTITIES:
        assert abs(figures[f"{q}_ratio"] - 1) <= crosscheck.TOL_LOOKUP


def fresh_of(figures):
    """(I_D, gm, gds) of the fresh op behind a point's figures."""
    id_a = figures["id_a_per_um_fresh"] * characterise.W_UM
    gm_s = figures["gm_id_per_v_fresh"] * id_a
    return id_a, gm_s, gm_s / figures["gm_gds_fresh"]


@pytest.mark.parametrize("name", QUANTITIES)
@pytest.mark.parametrize("factor, fails", [(1.019, False), (1.021, True), (0.981, False),
                                           (0.979, True)])
def test_lookup_comparison_limit(point, name, factor, fails):
    _, figures = point
    looked_up = {q: figures[f"{q}_fresh"] for q in QUANTITIES}
    looked_up[name] *= factor
    if fails:
        with pytest.raises(crosscheck.CrossCheckError, match=f"lookup_point:.*{name}_ratio"):
            crosscheck.lookup_figures(looked_up, *fresh_of(figures))
    else:
        got = crosscheck.lookup_figures(looked_up, *fresh_of(figures))
        assert got[f"{name}_ratio"] == pytest.approx(factor, rel=1e-9)


@pytest.mark.parametrize("bad", [math.nan, None, "3.3e-6", 0.0, -1.0, math.inf])
@pytest.mark.parametrize("where", ["lookup", "fresh"])
def test_lookup_comparison_refuses_a_value_that_is_not_a_number(point, bad, where):
    _, figures = point
    looked_up = {q: figures[f"{q}_fresh"] for q in QUANTITIES}
    fresh = list(fresh_of(figures))
    if where == "lookup":
        looked_up["gm_gds"] = bad
    else:
        fresh[2] = bad
    with pytest.raises(crosscheck.CrossCheckError, match="no number above 0"):
        crosscheck.lookup_figures(looked_up, *fresh)


def test_lookup_comparison_refuses_a_missing_value(point):
    _, figures = point
    looked_up = {q: figures[f"{q}_fresh"] for q in ("id_a_per_um", "gm_id_per_v")}
    with pytest.raises(crosscheck.CrossCheckError, match="no number above 0 for gm_gds"):
        crosscheck.lookup_figures(looked_up, *fresh_of(figures))


SAT = crosscheck.LOOKUP_POINTS["lookup_sat"]


def test_lookup_point_garbled_table_fails(tmp_path):
    p = edited_copy(tmp_path / "char", NMOS, None, "", None)
    p.write_text(p.read_text().replace("1,0,0.4,0.35,", "1,0,0.4,0.35x,", 1))
    with pytest.raises(characterise.CharError, match="nmos_tt_27.csv: line .* not all numbers"):
        crosscheck.lookup_point(tmp_path / "run", **SAT, char_dir=tmp_path / "char")


def test_lookup_point_table_missing_a_row_fails(tmp_path):
    p = edited_copy(tmp_path / "char", NMOS, None, "", None)
    lines = p.read_text().splitlines()
    p.write_text("\n".join(l for l in lines if not l.startswith("1,0,0.45,0.4,")) + "\n")
    with pytest.raises(characterise.CharError, match="1 of the 15600 points .* missing"):
        crosscheck.lookup_point(tmp_path / "run", **SAT, char_dir=tmp_path / "char")


def test_lookup_point_missing_table_fails(tmp_path):
    (tmp_path / "char").mkdir()
    with pytest.raises(characterise.CharError, match="no table"):
        crosscheck.lookup_point(tmp_path / "run", **SAT, char_dir=tmp_path / "char")


def test_lookup_point_outside_the_table_fails(tmp_path):
    with pytest.raises(lookup.OutsideTable, match="gm_id_per_v"):
        crosscheck.lookup_point(tmp_path / "run", **dict(SAT, gm_id_per_v=60.0))
    assert not (tmp_path / "run").exists()
