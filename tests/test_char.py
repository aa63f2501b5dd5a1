"""Characterisation runs, their raw files and the lookup."""
import math
import shutil

import pytest

from weave_ladder.char import characterise, crosscheck, lookup
from weave_ladder.common import kit, spice

from table_edit import NMOS, NMOS_VT, edited_copy
AT = {"l_um": 1.0, "vds_v": 0.6, "vsb_v": 0.0}


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    """The CI short form's fresh run: nmos tt_27 on the short sub-grid."""
    return crosscheck.rerun_short(tmp_path_factory.mktemp("short"))


@pytest.fixture(scope="module")
def raw_file(short):
    return short.parent / "run" / "nmos_tt_27_l1.0" / "r_0_0.raw"


# unreadable ngspice output

def test_garbled_raw_file_fails(tmp_path):
    p = tmp_path / "r_0_0.raw"
    p.write_bytes(b"Title: not a raw file\n\x00\x13\x37 garbage garbage\n" * 20)
    with pytest.raises(spice.SpiceError, match="r_0_0.raw"):
        spice.read_raw(p, ["i(vd)"], 25)


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_raw_file_truncated_in_its_data_fails(tmp_path, raw_file, keep):
    data = raw_file.read_bytes()
    assert b"Binary:" in data[:int(len(data) * keep)]
    p = tmp_path / "r_0_0.raw"
    p.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(spice.SpiceError, match="r_0_0.raw"):
        spice.read_raw(p, ["i(vd)", "v(g)"], 25)


def test_raw_file_truncated_in_its_header_fails(tmp_path, raw_file):
    p = tmp_path / "r_0_0.raw"
    p.write_bytes(raw_file.read_bytes()[:200])
    with pytest.raises(spice.SpiceError, match="r_0_0.raw"):
        spice.read_raw(p, ["i(vd)", "v(g)"], 25)


def test_missing_raw_file_fails_the_run_reader(tmp_path, raw_file):
    run = tmp_path / "run"
    shutil.copytree(raw_file.parent, run)
    (run / "r_1_0.raw").unlink()
    with pytest.raises(spice.SpiceError, match="no raw file"):
        characterise.read_run("nmos", 1.0, run, vds_list=crosscheck.SHORT_VDS_V,
                              vsb_list=crosscheck.SHORT_VSB_V, temp_c=27)


def test_sweep_not_on_the_grid_fails(raw_file, monkeypatch):
    shifted = [v + 0.01 for v in characterise.vgs_points()]
    monkeypatch.setattr(characterise, "vgs_points", lambda: shifted)
    with pytest.raises(characterise.CharError,
                       match=r"r_0_0.raw: V_GS swept 0\.000\.\.1\.200 V, not"):
        characterise.read_sweep(raw_file, "nmos")


@pytest.mark.parametrize("corner, up", [("tt_27", False), ("ss_m40", False), ("sf_125", False),
                                        ("fs_27", True), ("fs_125", True)])
def test_the_sweep_runs_down_except_where_it_hangs(corner, up):
    """Swept down, fs 27 and 125 C hang in ngspice's fallbacks at the long PMOS; swept up,
    ss -40 C does: each corner's deck runs the way that finishes."""
    sweeps = [l for l in characterise.deck("pmos", corner, 10.0).splitlines()
              if l.startswith("dc vg ")]
    assert sweeps and len(set(sweeps)) == 1
    start, stop, _ = (abs(float(x)) for x in sweeps[0].split()[2:5])
    assert (start, stop) == ((0.0, characterise.VGS_STOP_V) if up
                             else (characterise.VGS_STOP_V, 0.0))


def test_raw_file_with_too_few_points_fails(raw_file):
    with pytest.raises(spice.SpiceError, match="25 points expected|26 points expected"):
        spice.read_raw(raw_file, ["i(vd)"], 26)


def test_ngspice_error_line_fails_though_it_exits_0(tmp_path):
    deck = "* error line\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint @r9[i]\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="reported an error.*no such device"):
        spice.run(deck, tmp_path)


def test_ngspice_exit_with_error_fails(tmp_path):
    deck = ("* bad model name\nXM1 d g 0 0 sg13_lv_nmoz w=5u l=1u\nVd d 0 0.6\nVg g 0 0.7\n"
            ".control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="exited with 1.*unknown subckt"):
        spice.run(deck, tmp_path)


# unknown corner, device and kit

@pytest.mark.parametrize("corner", ["tt_30", "xx_27", "tt27", "sx_27"])
def test_unknown_corner_refused(corner):
    with pytest.raises(characterise.CharError, match="corner"):
        characterise.deck("nmos", corner, 1.0)
    with pytest.raises(characterise.CharError, match="corner"):
        lookup.at_vgs("nmos", corner, **AT, vgs_v=0.7)


def test_unknown_corner_refused_before_any_run(tmp_path):
    with pytest.raises(characterise.CharError, match="tt_30"):
        characterise.characterise(["nmos"], ["tt_27", "tt_30"], tmp_path / "out",
                                  tmp_path / "run", workers=1, progress=False)
    assert not (tmp_path / "run").exists()


def test_unknown_device_refused():
    with pytest.raises(characterise.CharError, match="nmos_hv"):
        characterise.deck("nmos_hv", "tt_27", 1.0)
    with pytest.raises(characterise.CharError, match="nmos_hv"):
        lookup.at_gm_id("nmos_hv", "tt_27", **AT, gm_id_per_v=10)


def test_kit_nokit_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        spice.corner_lib_line("tt", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        lookup.at_vgs("nmos", "tt_27", **AT, vgs_v=0.7, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        lookup.vt_kp("nmos", "tt_27", 1.0, 0.0, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        crosscheck.single_deck("nmos", "tt_27", 1.0, 0.7, 0.6, 0.0, ["op"], kit_name="nokit")


# lookup: on grid points, inside and past each edge

def table_rows():
    return characterise.read_table(NMOS)


def test_lookup_on_grid_points_gives_the_table_row():
    rows = table_rows()
    for at in [(0.13, 0.0, 0.05, 0.0), (10.0, 0.6, 1.2, 1.2), (1.0, 0.3, 0.6, 0.7),
               (0.25, 0.6, 0.05, 0.35)]:
        row = crosscheck.table_row(rows, NMOS, **dict(zip(crosscheck.KEY_COLUMNS, at)))
        p = lookup.at_vgs("nmos", "tt_27", l_um=at[0], vsb_v=at[1], vds_v=at[2], vgs_v=at[3])
        for q in lookup.QUANTITIES:
            assert getattr(p, q) == pytest.approx(row[q], rel=1e-12), (at, q)
        assert p.suspect is False


EDGES = [("l_um", 0.13, 0.1299), ("l_um", 10.0, 10.001), ("vds_v", 0.05, 0.0499),
         ("vds_v", 1.2, 1.2001), ("vsb_v", 0.0, -0.0001), ("vsb_v", 0.6, 0.6001)]


@pytest.mark.parametrize("axis, inside, past", EDGES)
def test_lookup_edges(axis, inside, past):
    at = dict(AT, **{axis: inside})
    p = lookup.at_vgs("nmos", "tt_27", **at, vgs_v=0.7)
    assert p.id_a_per_um > 0
    assert lookup.at_gm_id("nmos", "tt_27", **at, gm_id_per_v=8.0).gm_id_per_v == \
        pytest.approx(8.0)
    rng = {"l_um": "0.13..10 um", "vds_v": "0.05..1.2 V", "vsb_v": "0..0.6 V"}[axis]
    for call in (lambda: lookup.at_vgs("nmos", "tt_27", **dict(AT, **{axis: past}), vgs_v=0.7),
                 lambda: lookup.at_gm_id("nmos", "tt_27", **dict(AT, **{axis: past}),
                                         gm_id_per_v=8.0),
                 lambda: lookup.gm_id_range("nmos", "tt_27", **dict(AT, **{axis: past}))):
        with pytest.raises(lookup.OutsideTable, match=f"{axis} = .*range {rng}") as err:
            call()
        assert err.value.axis == axis
        assert isinstance(err.value, LookupError)


@pytest.mark.parametrize("inside, past", [(0.0, -0.001), (1.2, 1.201)])
def test_lookup_vgs_edges(inside, past):
    assert lookup.at_vgs("nmos", "tt_27", **AT, vgs_v=inside).vgs_v == inside
    with pytest.raises(lookup.OutsideTable, match=r"vgs_v = .*range 0\.\.1\.2 V"):
        lookup.at_vgs("nmos", "tt_27", **AT, vgs_v=past)


def test_lookup_gm_id_ends_of_the_curve():
    """nmos tt_27 at L = 1 um, V_DS = 0.6 V, V_SB = 0: gm/ID peaks at 31.5251 /V (V_GS =
    0.05 V) and ends at 1.46467 /V (V_GS = 1.2 V)."""
    lo, hi = lookup.gm_id_range("nmos", "tt_27", **AT)
    assert (lo, hi) == (1.46467, 31.5251)
    assert lookup.at_gm_id("nmos", "tt_27", **AT, gm_id_per_v=hi).vgs_v == 0.05
    assert lookup.at_gm_id("nmos", "tt_27", **AT, gm_id_per_v=lo).vgs_v == 1.2
    for past in (hi * 1.0001, lo * 0.9999, 40.0, 0.5):
        with pytest.raises(lookup.OutsideTable, match=r"gm_id_per_v = .*spans 1\.46467\.\."
                                                      r"31\.5251 1/V") as err:
            lookup.at_gm_id("nmos", "tt_27", **AT, gm_id_per_v=past)
        assert err.value.axis == "gm_id_per_v"
    for bad in (float("nan"), "10"):
        with pytest.raises(lookup.OutsideTable, match="not a number"):
            lookup.at_gm_id("nmos", "tt_27", **AT, gm_id_per_v=bad)


def test_lookup_gm_id_between_curves_is_their_shared_range():
    # between L = 1 and 2 um the range is what both curves reach
    lo1, hi1 = lookup.gm_id_range("nmos", "tt_27", **AT)
    lo2, hi2 = lookup.gm_id_range("nmos", "tt_27", **dict(AT, l_um=2.0))
    lo, hi = lookup.gm_id_range("nmos", "tt_27", **dict(AT, l_um=1.5))
    assert (lo, hi) == (max(lo1, lo2), min(hi1, hi2))
    assert lo1 != lo2 and hi1 != hi2


def test_lookup_gm_id_shared_range_other_order(tmp_path):
    # the L = 1 um curve made to peak higher and end lower than the L = 2 um one: the shared
    # range is now the L = 2 um curve's on both ends
    at = {"l_um": 1.0, "vsb_v": 0.0, "vds_v": 0.6}
    p = edited_copy(tmp_path, NMOS, dict(at, vgs_v=0.05), "gm_id_per_v", lambda v: 35.0)
    edited_copy(tmp_path, p, dict(at, vgs_v=1.2), "gm_id_per_v", lambda v: 1.0)
    lo1, hi1 = lookup.gm_id_range("nmos", "tt_27", **AT, char_dir=tmp_path)
    lo2, hi2 = lookup.gm_id_range("nmos", "tt_27", **dict(AT, l_um=2.0), char_dir=tmp_path)
    assert (lo1, hi1) == (1.0, 35.0) and lo1 < lo2 and hi1 > hi2
    assert lookup.gm_id_range("nmos", "tt_27", **dict(AT, l_um=1.5), char_dir=tmp_path) == \
        (lo2, hi2)


def test_lookup_gm_id_round_trip_and_order():
    p = lookup.at_gm_id("nmos", "tt_27", **AT, gm_id_per_v=10.0)
    assert p.gm_id_per_v == pytest.approx(10.0, rel=1e-9)
    assert 0.4 < p.vgs_v < 0.45
    q = lookup.at_vgs("nmos", "tt_27", **AT, vgs_v=p.vgs_v)
    assert q.id_a_per_um == pytest.approx(p.id_a_per_um, rel=1e-9)
    # between grid lengths: the current density lies between its neighbours' at equal gm/ID
    ids = [lookup.at_gm_id("nmos", "tt_27", **dict(AT, l_um=l), gm_id_per_v=10.0).id_a_per_um
           for l in (1.0, 1.5, 2.0)]
    assert ids[0] > ids[1] > ids[2]
    # a higher gm/ID is a lower V_GS and a lower current density
    a = lookup.at_gm_id("nmos", "tt_27", **AT, gm_id_per_v=20.0)
    assert a.vgs_v < p.vgs_v and a.id_a_per_um < p.id_a_per_um


@pytest.mark.parametrize("curve, start", [([5, 9, 7, 3], 1), ([9, 5, 7, 3], 2),
                                          ([3, 7, 9, 5], 2), ([9, 7, 5, 3], 0),
                                          ([3, 5, 7, 9], 3)])
def test_tail_start_takes_the_last_peak(curve, start):
    assert lookup.tail_start(curve) == start


def test_lookup_marks_suspect_points():
    # pmos tt_27, L = 1 um, V_SB = 0, V_DS = 0.6 V: V_GS = 0.05..0.45 V are marked suspect
    # (gm/gds above the PMOS limit, 170)
    at = dict(AT)
    assert lookup.at_vgs("pmos", "tt_27", **at, vgs_v=0.25).suspect is True
    assert lookup.at_vgs("pmos", "tt_27", **at, vgs_v=0.7).suspect is False
    p = lookup.at_vgs("pmos", "tt_27", **at, vgs_v=0.25)
    assert p.gm_gds > characterise.GM_GDS_SUSPECT["pmos"]  # marked, not hidden
    # V_GS = 0.05 V is marked at V_SB = 0, not at 0.3 V: a V_SB between uses both curves
    assert lookup.at_vgs("pmos", "tt_27", **dict(at, vsb_v=0.3), vgs_v=0.05).suspect is False
    assert lookup.at_vgs("pmos", "tt_27", **dict(at, vsb_v=0.1), vgs_v=0.05).suspect is True
    # up to V_GS = 0.45 V is marked: the PCHIP stencil of 0.52 V (0.45..0.6 V) reaches it,
    # that of 0.57 V (0.5..0.65 V) does not
    assert lookup.at_vgs("pmos", "tt_27", **at, vgs_v=0.52).suspect is True
    assert lookup.at_vgs("pmos", "tt_27", **at, vgs_v=0.57).suspect is False
    # along V_DS the PCHIP stencil too: at V_SB = 0.3 V, V_GS = 0.5 V is marked from V_DS =
    # 0.6 V up; 0.52 V (stencil 0.45..0.6 V) rests on it, 0.47 V (0.4..0.55 V) does not
    at3 = dict(at, vsb_v=0.3)
    marks = {v: lookup.at_vgs("pmos", "tt_27", **dict(at3, vds_v=v), vgs_v=0.5).suspect
             for v in (0.55, 0.6, 0.7)}
    assert marks == {0.55: False, 0.6: True, 0.7: True}
    assert lookup.at_vgs("pmos", "tt_27", **dict(at3, vds_v=0.52), vgs_v=0.5).suspect is True
    assert lookup.at_vgs("pmos", "tt_27", **dict(at3, vds_v=0.47), vgs_v=0.5).suspect is False


@pytest.mark.parametrize("device, gm_gds, marked", [("pmos", 169.0, 0), ("pmos", 171.0, 1),
                                                    ("nmos", 171.0, 0), ("nmos", 999.0, 0),
                                                    ("nmos", 1001.0, 1)])
def test_suspect_limit_per_device(device, gm_gds, marked):
    # I_D = 1 uA, gm/ID = 10 /V: only gm/gds decides
    gm = 1e-5
    assert characterise.suspect(gm, gm / gm_gds, 1e-6, 27,
                                characterise.GM_GDS_SUSPECT[device]) == marked


def test_lookup_vt_kp():
    assert lookup.vt_kp("nmos", "tt_27", 1.0, 0.0) == (0.270971, 0.000398458)
    assert lookup.vt_kp("nmos", "tt_27", 10.0, 0.6) == (0.278082, 0.000396326)
    vt, kp = lookup.vt_kp("nmos", "tt_27", math.sqrt(2.0), 0.15)
    # half way in log(L) between 1 and 2 um, half way in V_SB between 0 and 0.3 V
    expected = (0.270971 + 0.305436 + 0.247059 + 0.282258) / 4
    assert vt == pytest.approx(expected, rel=1e-12)
    for l_um, vsb_v, axis in [(0.1299, 0.0, "l_um"), (10.001, 0.0, "l_um"),
                              (1.0, -0.0001, "vsb_v"), (1.0, 0.6001, "vsb_v")]:
        with pytest.raises(lookup.OutsideTable, match=f"{axis} = .*range"):
            lookup.vt_kp("nmos", "tt_27", l_um, vsb_v)


def test_lookup_refuses_a_garbled_table(tmp_path):
    p = edited_copy(tmp_path, NMOS, None, "", None)
    p.write_text(p.read_text().replace("1,0,0.6,0.7,", "1,0,0.6,0.7x,", 1))
    with pytest.raises(characterise.CharError, match="not all numbers"):
        lookup.at_vgs("nmos", "tt_27", **AT, vgs_v=0.7, char_dir=tmp_path)


def test_lookup_refuses_a_table_with_a_missing_row(tmp_path):
    p = edited_copy(tmp_path, NMOS, None, "", None)
    lines = p.read_text().splitlines()
    p.write_text("\n".join(l for l in lines if not l.startswith("1,0,0.6,0.7,")) + "\n")
    with pytest.raises(characterise.CharError, match="1 of the 15600 points"):
        lookup.at_vgs("nmos", "tt_27", **AT, vgs_v=0.5, char_dir=tmp_path)


@pytest.mark.parametrize("column, value, message", [
    ("id_a_per_um", "0", "id_a_per_um holds a value <= 0"),
    ("cgg_f_per_um", "nan", "cgg_f_per_um holds a value <= 0 or nan"),
    ("vgs_v", "nan", "not a finite number")])
def test_lookup_refuses_values_it_cannot_use(tmp_path, column, value, message):
    p = edited_copy(tmp_path, NMOS, None, "", None)
    lines = p.read_text().splitlines()
    cols = lines[3].split(",")
    k = next(i for i, l in enumerate(lines) if l.startswith("1,0,0.6,0.7,"))
    cells = lines[k].split(",")
    cells[cols.index(column)] = value
    lines[k] = ",".join(cells)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.CharError, match=message):
        lookup.at_vgs("nmos", "tt_27", **AT, vgs_v=0.5, char_dir=tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:len(text) // 2], "not all numbers"),            # cut inside a row
    (lambda text: text.replace("1,0,0.6,0.7,", "1,0,0.6,0.7,3,", 1), "not a table"),
    (lambda text: text.replace("1,0,0.6,0.7,", "1,0,0.6,0.7\n", 1), "not all numbers"),
    (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "holds no row"),
    (lambda text: "", "holds no row")])
def test_lookup_refuses_a_truncated_or_misshapen_table(tmp_path, edit, message):
    p = edited_copy(tmp_path, NMOS, None, "", None)
    p.write_text(edit(p.read_text()))
    with pytest.raises(characterise.CharError, match=f"nmos_tt_27.csv.*{message}"):
        lookup.at_vgs("nmos", "tt_27", **AT, vgs_v=0.5, char_dir=tmp_path)


def test_lookup_refuses_a_missing_table(tmp_path):
    with pytest.raises(characterise.CharError, match="no table"):
        lookup.at_vgs("nmos", "tt_27", **AT, vgs_v=0.5, char_dir=tmp_path)


# the CI short form: the committed tables against a fresh run

def test_short_form_committed_tables_match_a_fresh_run(short):
    fresh = characterise.read_table(short / "nmos_tt_27.csv")
    assert len(fresh) == 3 * 2 * 3 * 25
    assert crosscheck.table_differences(NMOS, short / "nmos_tt_27.csv") == []
    assert crosscheck.table_differences(NMOS_VT, short / "nmos_tt_27_vt.csv",
                                        crosscheck.VT_KEY_COLUMNS) == []


ID_AT = {"l_um": 1.0, "vsb_v": 0.0, "vds_v": 1.2, "vgs_v": 0.7}
IG_AT = {"l_um": 0.13, "vsb_v": 0.0, "vds_v": 0.05, "vgs_v": 0.0}


@pytest.mark.parametrize("factor, fails", [(1.0009, False), (1.0011, True),
                                           (0.9991, False), (0.9989, True)])
def test_short_form_fails_on_a_changed_value(short, tmp_path, factor, fails):
    p = edited_copy(tmp_path, NMOS, ID_AT, "id_a_per_um", lambda v: v * factor)
    diff = crosscheck.table_differences(p, short / "nmos_tt_27.csv")
    assert len(diff) == (1 if fails else 0)
    if fails:
        assert "vgs_v = 0.7: id_a_per_um committed" in diff[0]


@pytest.mark.parametrize("col, factor, fails", [("vt_v", 1.0011, True), ("vt_v", 0.9989, True),
                                                ("kp_a_per_v2", 1.0011, True),
                                                ("kp_a_per_v2", 0.9991, False)])
def test_short_form_fails_on_a_changed_vt_value(short, tmp_path, col, factor, fails):
    p = edited_copy(tmp_path, NMOS_VT, {"l_um": 10.0, "vsb_v": 0.6}, col, lambda v: v * factor)
    diff = crosscheck.table_differences(p, short / "nmos_tt_27_vt.csv",
                                        crosscheck.VT_KEY_COLUMNS)
    assert len(diff) == (1 if fails else 0)


@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True), (-0.9, False), (-1.1, True)])
def test_short_form_floor_near_zero(short, tmp_path, share, fails):
    """I_G/(W L) at L = 0.13 um, V_GS = 0 is 2.8e-18 A/um2, near zero; the floor there is
    abstol / (W L) = 1e-14 A / 0.65 um2 = 1.54e-14 A/um2."""
    floor = crosscheck.deck_abstol_a() / (characterise.W_UM * 0.13)
    assert floor == pytest.approx(1.538e-14, rel=1e-3)
    p = edited_copy(tmp_path, NMOS, IG_AT, "ig_a_per_um2", lambda v: v + share * floor)
    diff = crosscheck.table_differences(p, short / "nmos_tt_27.csv")
    assert len(diff) == (1 if fails else 0)


def test_short_form_fails_on_a_flipped_suspect_mark(short, tmp_path):
    p = edited_copy(tmp_path, NMOS, ID_AT, "suspect", lambda v: 1)
    diff = crosscheck.table_differences(p, short / "nmos_tt_27.csv")
    assert len(diff) == 1 and "suspect committed 1" in diff[0]


def test_short_form_fails_on_a_missing_row(short, tmp_path):
    p = edited_copy(tmp_path, NMOS, None, "", None)
    lines = p.read_text().splitlines()
    p.write_text("\n".join(l for l in lines if not l.startswith("10,0.6,1.2,1.2,")) + "\n")
    diff = crosscheck.table_differences(p, short / "nmos_tt_27.csv")
    assert diff == ["l_um = 10, vsb_v = 0.6, vds_v = 1.2, vgs_v = 1.2: 0 committed rows, "
                    "one expected"]


def test_short_form_fails_on_a_garbled_or_empty_table(short, tmp_path):
    p = edited_copy(tmp_path, NMOS, None, "", None)
    p.write_text(p.read_text().replace("1,0,1.2,0.7,", "1,0,1.2,0.7,x", 1))
    with pytest.raises(characterise.CharError):
        crosscheck.table_differences(p, short / "nmos_tt_27.csv")
    head = "\n".join(l for l in NMOS.read_text().splitlines()[:4])
    p.write_text(head + "\n")
    with pytest.raises(characterise.CharError, match="no row"):
        crosscheck.table_differences(p, short / "nmos_tt_27.csv")


def test_a_corner_swept_up_matches_its_committed_table(tmp_path):
    """fs 27 C runs its sweeps up from 0 V: a fresh short run of pmos there, read the other way
    round, gives the committed table's values."""
    fresh = crosscheck.rerun_short(tmp_path, "pmos", "fs_27")
    assert crosscheck.table_differences(NMOS.parent / "pmos_fs_27.csv",
                                        fresh / "pmos_fs_27.csv") == []
