"""The layout rules check on small cases and on the dac6 layout."""
from pathlib import Path

import klayout.db as db
import pytest

from weave_ladder.checks import rules
from weave_ladder.checks.extract import CheckError, extract
from weave_ladder.common.sizes import load_sizes
from weave_ladder.divider import layout as divider_layout

from tiny_gds import mos, new_layout

ROOT = Path(__file__).resolve().parents[1]
SIZES = load_sizes(ROOT / "designs" / "dac6" / "sizes.toml")


def row(y, dummies):
    return [rules.Unit(5000 * i, y, d, f"u{i}") for i, d in enumerate(dummies)]


def test_rows_grouped_by_gate_y():
    units = row(0, [True, False, True]) + row(rules.ROW_TOLERANCE_NM, [True, True])
    assert [len(r) for r in rules.rows_of(units)] == [5]
    units = row(0, [True, False, True]) + row(rules.ROW_TOLERANCE_NM + 5, [True, True])
    assert [len(r) for r in rules.rows_of(units)] == [3, 2]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("low,high", [(3, 2), (2, 3)])
@pytest.mark.parametrize("dy,rows", [(rules.ROW_TOLERANCE_NM, 1), (rules.ROW_TOLERANCE_NM + 1, 2)])
def test_row_tolerance_in_both_orders(dy, rows, low, high, reverse):
    """A row of `low` units at y = 0 and one of `high` units dy above, listed in either order:
    within ROW_TOLERANCE_NM one row, 1 nm past it two, the lower one first."""
    units = row(0, [True] * low) + row(dy, [True] * high)
    got = rules.rows_of(units[::-1] if reverse else units)
    assert [len(r) for r in got] == ([low + high] if rows == 1 else [low, high])
    assert all([u.x for u in r] == sorted(u.x for u in r) for r in got)


def test_end_dummies_both_ends_pass():
    assert rules.end_dummy_faults(rules.rows_of(row(0, [True, False, False, True]))) == []


@pytest.mark.parametrize("dummies,side", [([False, False, True], "left"),
                                          ([True, False, False], "right")])
def test_row_with_one_end_dummy_fails(dummies, side):
    faults = rules.end_dummy_faults(rules.rows_of(row(0, dummies)))
    assert len(faults) == 1 and f"ends at its {side}" in faults[0]


def test_order_of_input_does_not_matter():
    units = row(0, [True, False, True])
    assert rules.end_dummy_faults(rules.rows_of(units[::-1])) == []


def ring(inner, width=500, gap_nm=0):
    """A ring region around box `inner`; gap_nm > 0 cuts its bottom side."""
    r = db.Region(inner.enlarged(width, width)) - db.Region(inner)
    if gap_nm:
        x = inner.center().x
        r -= db.Region(db.Box(x, inner.bottom - width - 10, x + gap_nm, inner.bottom + 10))
    return r


INNER = db.Box(0, 0, 20000, 10000)
LADDER = db.Region(db.Box(1000, 1000, 19000, 9000))


def on(net):
    return lambda poly: net


def test_closed_ring_passes():
    assert rules.ring_faults("guard_ring", ring(INNER), LADDER, on("vss"), "vss") == []


def test_ring_with_a_gap_of_one_grid_step_fails():
    faults = rules.ring_faults("guard_ring", ring(INNER, gap_nm=5), LADDER, on("vss"), "vss")
    assert faults and "no closed ring" in faults[0]


def test_ring_on_another_net_fails():
    faults = rules.ring_faults("guard_ring", ring(INNER), LADDER, on("vdd"), "vss")
    assert faults and "on net vdd, not vss" in faults[0]


OUTER = INNER.enlarged(1500, 1500)     # a second ring, 1 um outside the first


def two_rings(outer_first):
    both = [ring(OUTER), ring(INNER)] if outer_first else [ring(INNER), ring(OUTER)]
    return both[0] + both[1]


def nets_by_ring(inner_net, outer_net):
    """net_of for two_rings(): the ring's net by its outer left edge."""
    nets = {INNER.left - 500: inner_net, OUTER.left - 500: outer_net}
    return lambda poly: nets[poly.bbox().left]


@pytest.mark.parametrize("outer_first", [False, True])
@pytest.mark.parametrize("inner_net,outer_net", [("vss", "vdd"), ("vdd", "vss")])
def test_two_rings_on_different_nets_the_wanted_one_found(inner_net, outer_net, outer_first):
    """Two closed rings round the ladder, one on vss and one on vdd: the vss ring is found
    whether it is the inner one, which the merged region yields first, or the outer one, and
    whichever of the two was drawn first."""
    faults = rules.ring_faults("guard_ring", two_rings(outer_first), LADDER,
                               nets_by_ring(inner_net, outer_net), "vss")
    assert faults == []


@pytest.mark.parametrize("outer_first", [False, True])
def test_two_rings_neither_on_the_wanted_net_both_named(outer_first):
    faults = rules.ring_faults("guard_ring", two_rings(outer_first), LADDER,
                               nets_by_ring("vdd", "a"), "vss")
    assert sorted(faults) == [
        "guard_ring: the ring at (-0.500, -0.500) um is on net vdd, not vss",
        "guard_ring: the ring at (-2.000, -2.000) um is on net a, not vss"]


@pytest.mark.parametrize("dx", [0, 5])
def test_active_area_just_inside_and_just_past_the_ring(dx):
    """Ladder Activ reaching the ring's inner edge passes; 5 nm into the ring fails."""
    ladder = db.Region(db.Box(1000, 1000, 20000 + dx, 9000))
    faults = rules.ring_faults("guard_ring", ring(INNER), ladder, on("vss"), "vss")
    assert (faults == []) == (dx == 0)


def test_nothing_to_enclose_fails():
    assert rules.ring_faults("nwell_ring", ring(INNER), db.Region(), on("vdd"), "vdd")


@pytest.mark.parametrize("unit_l_um,found", [(0.5009, [(1000, True)]),     # 0.500 in, 0.502 out
                                              (0.5011, [(6000, False)]),    # 0.500 out, 0.502 in
                                              (0.4989, None)])              # both out
def test_ladder_units_l_tolerance(tmp_path, unit_l_um, found):
    """A dummy NMOS of L = 0.500 um at x = 1 um and an NMOS of L = 0.502 um at x = 6 um, drawn
    here; the unit's L set so that each device is 0.0009 um (in) or 0.0011 um (out) from it,
    shorter or longer."""
    layout, cell = new_layout("t")
    mos(layout, cell, 0, 0.5, "vss", "vss", "vss")
    mos(layout, cell, 5, 0.502, "a", "g", "b")
    path = tmp_path / "t.gds"
    layout.write(str(path))
    ext = extract(path, "t")
    assert sorted(round(d.parameter("L"), 6) for d in ext.circuit.each_device()) == [0.5, 0.502]
    if found is None:
        with pytest.raises(CheckError, match="no ladder unit"):
            rules.ladder_units(ext, unit_l_um)
    else:
        assert [(u.x, u.dummy) for u in rules.ladder_units(ext, unit_l_um)] == found


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "wl_dac6.gds"
    path.write_bytes(divider_layout.gds_bytes(SIZES))
    return path


def _without_layer(gds, tmp_path, name):
    """A copy of the GDS with one of the kit's drawn layers cleared."""
    from weave_ladder.common import kit
    layout = db.Layout()
    layout.read(str(gds))
    ln, dt = kit.layer(f"{name}.drawing")
    layout.clear_layer(layout.layer(ln, dt))
    out = tmp_path / "wl_dac6.gds"
    layout.write(str(out))
    return out


def test_nwell_cleared_is_no_pass(gds, tmp_path, capsys):
    """With the NWell layer cleared no PMOS is recognised. The design has 24 PMOS, so the
    nwell_ring rule has nothing to judge and fails."""
    bad = _without_layer(gds, tmp_path, "NWell")
    _units, faults = rules.check(bad, "wl_dac6", SIZES["unit"]["l_um"], pmos_in_design=24)
    assert [f for f in faults if f.startswith("nwell_ring:")] == [
        "nwell_ring: the design has 24 PMOS, but the layout shows none (no gate on Activ inside "
        "pSD and NWell), so there is nothing to judge"]
    code = rules.main(["--root", str(ROOT), "--gds", str(bad)])
    out = capsys.readouterr().out
    assert code == 1 and "FAIL nwell_ring" in out and "PASS nwell_ring" not in out


def test_no_pmos_in_design_or_layout_passes_nwell_ring(gds, tmp_path):
    """A design without PMOS and a layout without PMOS: nothing to judge, and nothing asked."""
    bad = _without_layer(gds, tmp_path, "NWell")
    _units, faults = rules.check(bad, "wl_dac6", SIZES["unit"]["l_um"], pmos_in_design=0)
    assert not [f for f in faults if f.startswith("nwell_ring:")]


def test_clean_dac6_passes(gds):
    units, faults = rules.check(gds, "wl_dac6", SIZES["unit"]["l_um"])
    assert faults == []
    assert sum(u.dummy for u in units) == 2 * SIZES["layout"]["rows"]


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(CheckError):
        rules.check(bad, "wl_dac6", 4.0)


def test_empty_gds_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    with pytest.raises(CheckError, match="no cell"):
        rules.check(empty, "wl_dac6", 4.0)


def test_missing_cell_and_file_fail(gds, tmp_path):
    with pytest.raises(CheckError, match="no cell no_such_cell"):
        rules.check(gds, "no_such_cell", 4.0)
    with pytest.raises(CheckError, match="no GDS file"):
        rules.check(tmp_path / "none.gds", "wl_dac6", 4.0)


def test_no_ladder_units_fails(gds):
    with pytest.raises(CheckError, match="no ladder unit"):
        rules.check(gds, "wl_dac6", 7.5)


def test_main_exit_status(tmp_path):
    assert rules.main(["--root", str(ROOT), "--gds", str(tmp_path / "none.gds")]) == 1
