"""The gain cell's operating ranges in the engine."""
import math
import tomllib
from pathlib import Path

import pytest

from weave_ladder.divider import engine
from weave_ladder.gaincell import compensation, design, ranges, specification

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "gaincell.toml"


def spec_data():
    return tomllib.loads(SPEC.read_text())


def checked(data):
    return specification.check_spec(data, "case")


# -- the spec's keys

def test_the_committed_ranges():
    s = checked(spec_data())
    assert s["vdd_range_v"] == [1.08, 1.32] and s["ibias_tol"] == pytest.approx(0.2)
    assert s["cap_crossings"] == ["ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert s["copy_l_um"]["nmos"][0] == 0.5


@pytest.mark.parametrize("key", ["ranges.vdd_v", "ranges.ibias_tolerance",
                                 "ranges.mixed_corners", "ranges.cap_crossings",
                                 "ota.copies.nmos_l_um", "ota.copies.sigmas"])
def test_a_missing_range_key_is_named(key):
    data = spec_data()
    table, name = key.rsplit(".", 1)
    node = data
    for part in table.split("."):
        node = node[part]
    del node[name]
    with pytest.raises(specification.CellSpecError, match=key.replace(".", r"\.")):
        checked(data)


@pytest.mark.parametrize("vdd", [[1.21, 1.32], [1.08, 1.19], [1.08], "1.08..1.32", [0.9, 1.32]])
def test_a_supply_range_not_around_the_nominal_is_refused(vdd):
    data = spec_data()
    data["ranges"]["vdd_v"] = vdd
    with pytest.raises(specification.CellSpecError, match=r"ranges\.vdd_v"):
        checked(data)


def test_a_cap_crossing_at_a_typical_corner_is_refused():
    data = spec_data()
    data["ranges"]["cap_crossings"] = ["tt"]
    with pytest.raises(specification.CellSpecError, match=r"ranges\.cap_crossings"):
        checked(data)


def test_an_unknown_mixed_corner_is_refused():
    data = spec_data()
    data["ranges"]["mixed_corners"] = ["nokit_cold"]
    with pytest.raises(specification.CellSpecError, match=r"ranges\.mixed_corners"):
        checked(data)


@pytest.mark.parametrize("ls", [[1.0, 0.5], [0.4], [], ["0.5"]])
def test_copy_lengths_out_of_order_or_range_are_refused(ls):
    data = spec_data()
    data["ota"]["copies"]["pmos_l_um"] = ls
    with pytest.raises(specification.CellSpecError, match=r"ota\.copies\.pmos_l_um"):
        checked(data)


# -- the cases

def test_every_combination_once():
    s = checked(spec_data())
    cases = ranges.range_cases(s)
    names = [c["name"] for c in cases]
    assert len(names) == len(set(names))
    # 9 corners x 3 supplies x 3 ibias, and the 4 cap crossings again
    assert len(cases) == (9 + 4) * 3 * 3
    locked = [c["name"] for c in cases if c["locked"]]
    assert locked == s["corners"]
    assert "ss_hot_capbcs_1v08_ib1p2" in names and "sf_hot_1v32_ib0p8" in names
    assert not any(n.startswith("tt_cap") for n in names)


# -- misses and the binding case

TESTS = [("peaking_db", "max", 0.5), ("bw_mhz", "min", 1.0)]


@pytest.mark.parametrize("pk, bw, missed", [(0.5, 1.0, []), (0.5001, 1.0, ["peaking_db"]),
                                            (0.5, 0.9999, ["bw_mhz"]),
                                            (math.nan, 1.0, ["peaking_db"])])
def test_a_figure_just_past_its_target_is_a_miss(pk, bw, missed):
    rows = [{"name": "a", "peaking_db": pk, "bw_mhz": bw}]
    assert [m[1] for m in ranges.misses(rows, TESTS)] == missed


@pytest.mark.parametrize("order", [0, 1])
def test_the_binding_case_of_unequal_values_in_either_order(order):
    rows = [{"name": "a", "peaking_db": 0.3, "bw_mhz": 1.5},
            {"name": "b", "peaking_db": 0.7, "bw_mhz": 1.1}]
    rows = rows if order == 0 else rows[::-1]
    assert ranges.binding(rows, "peaking_db", "max")["name"] == "b"
    assert ranges.binding(rows, "bw_mhz", "min")["name"] == "b"


def test_a_case_that_did_not_solve_binds():
    rows = [{"name": "a", "headroom_mv": 5.0}, {"name": "b", "headroom_mv": math.nan}]
    assert ranges.binding(rows, "headroom_mv", "min")["name"] == "b"
    assert ranges.binding(rows[::-1], "headroom_mv", "min")["name"] == "b"


# -- the cap's bisections

SIDES = list(range(10, 31))


@pytest.mark.parametrize("edge", [10, 11, 19, 30])
def test_the_least_side_that_holds(edge):
    assert compensation.least_side(lambda s: s >= edge, SIDES) == edge


def test_no_side_holds():
    assert compensation.least_side(lambda s: False, SIDES) is None
    assert compensation.most_side(lambda s: False, SIDES) is None


@pytest.mark.parametrize("edge", [10, 20, 29, 30])
def test_the_largest_side_that_holds(edge):
    assert compensation.most_side(lambda s: s <= edge, SIDES) == edge


# -- the copies' order

def test_the_copies_are_tried_least_area_first():
    s = checked(spec_data())
    pairs = design.copy_choices(s)
    assert pairs[0] == (0.5, 0.5)
    areas = [ln ** 2 + lp ** 2 for ln, lp in pairs]
    assert areas == sorted(areas)
    assert len(pairs) == len(s["copy_l_um"]["nmos"]) * len(s["copy_l_um"]["pmos"])


# -- sizes.toml's sections

def _design(misses, lo, hi):
    row = {"name": "ss_hot_capbcs_1v08", "peaking_db": 0.8, "bw_mhz": 1.2}
    return {"copies": {"nmos_l_um": 1.0, "pmos_l_um": 0.75, "sigma_db": 0.09, "meets": True},
            "side_locked": 19, "side_reason": "the locked corners' own choice",
            "ranges": {"rows": [row], "tests": TESTS,
                       "binding": {"peaking_db": row, "bw_mhz": row},
                       "misses": misses,
                       "intervals": [{"pair": "p", "peak_case": "a", "bw_case": "b",
                                      "side_lo": lo, "side_hi": hi}]}}


def test_the_ranges_section_reads_as_toml():
    d = _design([("ss_hot_capbcs_1v08", "peaking_db", 0.8, "max", 0.5)], 24, 21)
    data = tomllib.loads("\n".join(ranges.ranges_text(d)))
    assert data["copies"]["nmos_l_um"] == 1.0 and data["copies"]["meets"] is True
    assert data["ranges"]["cases"] == 1
    assert data["ranges"]["misses"] == {"peaking_db": 1, "bw_mhz": 0}
    assert data["ranges"]["interval"][0]["width"] == "-3 um"
    assert data["ranges"]["binding"]["peaking_db"].startswith("ss_hot_capbcs_1v08: 0.8 dB")


def test_an_interval_with_no_side_says_so():
    d = _design([], None, 21)
    data = tomllib.loads("\n".join(ranges.ranges_text(d)))
    assert data["ranges"]["interval"][0]["side_lo_um"] == -1
    assert data["ranges"]["interval"][0]["width"] == "none in loop.cap_side_um"


# -- the input node below the tables' least V_DS

@pytest.fixture(scope="module")
def divider():
    return specification.divider_of(specification.load_spec(SPEC))


@pytest.mark.parametrize("corner, direction", [("ss_cold", -1), ("ff_cold", +1)])
def test_the_node_below_the_tables_is_linear_from_zero(divider, corner, direction):
    """Hand calculation: in deep triode the ladder is a conductance, so the node's offset from
    vref is I over the current per volt at the tables' least V_DS, and it lies below it."""
    dspec = dict(engine.load_spec(ROOT / "specs" / "dac6.toml"), vdd_v=1.32)
    v = engine.input_node_v(dspec, divider, corner, direction)
    lo = engine.vds_grid(corner)[0]
    dv = direction * (v - divider["vref_v"])
    assert 0 < dv < lo
    # the current halves with half the input: the node's offset halves too
    half = engine.input_node_v(dict(dspec, i_max_a=dspec["i_max_a"] / 2), divider, corner,
                               direction)
    assert direction * (half - divider["vref_v"]) == pytest.approx(dv / 2, rel=1e-9)
