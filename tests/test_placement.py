"""The common-centroid placement check on small cases and on the dac6 layout."""
import random
from pathlib import Path

import klayout.db as db
import pytest

from weave_ladder.checks import placement
from weave_ladder.checks.extract import CheckError, extract
from weave_ladder.common.sizes import load_sizes
from weave_ladder.divider import layout as divider_layout
from weave_ladder.divider import placement as ladder_placement
from weave_ladder.divider import schematic

from tiny_gds import mos, new_layout

ROOT = Path(__file__).resolve().parents[1]
SIZES = load_sizes(ROOT / "designs" / "dac6" / "sizes.toml")
PITCH_NM = 5000

# near the dac6 unit's gate, and even so that centres are whole nm
GATE_NM = (4000, 3126)


# small cases

def unit(name, x, y):
    """A unit whose gate centre is (x, y) nm."""
    w, h = GATE_NM
    return placement.Unit(name, (x - w // 2, y - h // 2, x + w // 2, y + h // 2))


NAMES = "ABCDE"
WANT = {n: 2 for n in NAMES}


def grid(moves=None):
    """Two rows of five, point-symmetric about (10000, 5000): row 0 (y = 0) holds A B C D E
    at x = 0, 5000, .. 20000, row 1 (y = 10000) E D C B A. moves {(row, col): (dx, dy)} moves
    single units; moving one unit of an element moves its centroid by half of it."""
    moves = moves or {}
    units = []
    for r, names in ((0, NAMES), (1, NAMES[::-1])):
        for c, name in enumerate(names):
            dx, dy = moves.get((r, c), (0, 0))
            units.append(unit(name, PITCH_NM * c + dx, 10000 * r + dy))
    return units


@pytest.mark.parametrize("reverse", [False, True])
def test_centred_array_passes(reverse):
    units = grid()[::-1] if reverse else grid()
    result = placement.judge(units, WANT)
    assert result.centre == (10000, 5000) and result.pitch_nm == PITCH_NM
    assert result.faults == []
    assert all(o.offset_nm == 0 for o in result.offsets.values())


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("fraction,fails", [(0.099, False), (0.101, True)])
def test_limit_a_tenth_of_the_pitch(fraction, fails, reverse):
    """B's centroid at 0.099 and 0.101 pitch from the centre (its row-0 unit moved twice that
    in x); two steps of row 0 change, the most frequent one stays 5000 nm."""
    units = grid({(0, 1): (round(2 * fraction * PITCH_NM), 0)})
    result = placement.judge(units[::-1] if reverse else units, WANT)
    assert result.pitch_nm == PITCH_NM and result.centre == (10000, 5000)
    assert result.offsets["B"].offset_nm == pytest.approx(fraction * PITCH_NM)
    if fails:
        assert result.faults == ["B: centroid 0.505 um = 0.101 pitch from the array centre "
                                 "(dx = 0.505 um, dy = 0.000 um), over the limit of 0.500 um"]
    else:
        assert result.faults == []


@pytest.mark.parametrize("move,fails", [((700, 700), False), ((800, 800), True)])
def test_limit_is_euclidean(move, fails):
    """B's centroid 0.07 or 0.08 pitch off in both x and y: 0.099 pitch passes, 0.113 pitch
    fails, though 0.08 pitch in x or y alone would pass."""
    result = placement.judge(grid({(0, 1): move}), WANT)
    assert result.pitch_nm == PITCH_NM and result.centre == (10000, 5000)
    assert bool(result.faults) == fails


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("b_nm,d_nm", [(1200, 1600), (1600, 1200)])
def test_two_elements_off_both_named(b_nm, d_nm, reverse):
    """B off in x and D off in y by unequal amounts, either one the larger, units listed in
    either order: both are named, in the order of the elements, with their own offsets."""
    units = grid({(0, 1): (b_nm, 0), (0, 3): (0, d_nm)})
    result = placement.judge(units[::-1] if reverse else units, WANT)
    assert [f.split(":")[0] for f in result.faults] == ["B", "D"]
    assert result.offsets["B"].offset_nm == pytest.approx(b_nm / 2)
    assert result.offsets["D"].offset_nm == pytest.approx(d_nm / 2)
    assert result.offsets["C"].offset_nm == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_pitch_most_frequent_and_on_a_tie_the_smaller(reverse):
    row = [unit("A", x, 0) for x in (0, 5000, 10000, 15000, 21000)]   # 5000 x3, 6000 x1
    assert placement.unit_pitch(row[::-1] if reverse else row) == 5000
    row = [unit("A", x, 0) for x in (0, 6000, 11000)]                  # 6000 and 5000
    assert placement.unit_pitch(row[::-1] if reverse else row) == 5000
    row = [unit("A", x, 0) for x in (0, 5000, 11000)]                  # 5000 and 6000
    assert placement.unit_pitch(row[::-1] if reverse else row) == 5000


def test_no_pitch_without_two_units_in_a_row():
    with pytest.raises(CheckError, match="no row holds two ladder units"):
        placement.unit_pitch([unit("A", 0, 0), unit("A", 0, 10000)])
    with pytest.raises(CheckError, match="no ladder units"):
        placement.judge([], WANT)


@pytest.mark.parametrize("reverse", [False, True])
def test_pitch_skips_a_zero_step(reverse):
    """Two units at one x in a row (one drawn over the other) give a step of 0, which is no
    pitch: the pitch is the most frequent step that is not zero, though 0 is as frequent."""
    row = [unit("A", x, 0) for x in (0, 0, 5000, 5000, 10000)]    # 0 x2, 5000 x2
    assert placement.unit_pitch(row[::-1] if reverse else row) == 5000


@pytest.mark.parametrize("reverse", [False, True])
def test_pitch_of_only_zero_steps_fails(reverse):
    """Rows whose units all stand at one x each have no pitch."""
    units = [unit("A", 0, 0), unit("B", 0, 0), unit("C", 5000, 10000), unit("D", 5000, 10000)]
    with pytest.raises(CheckError, match="no row holds two ladder units"):
        placement.unit_pitch(units[::-1] if reverse else units)


def sch(name, gate, source, drain, kind="NMOS"):
    return placement.SchDevice(name, kind, drain, gate, source, 1)


def candidate(gate, source, drain):
    return placement.Candidate("$1", (0, 0, 4000, 3126), {"G": gate, "S": source, "D": drain})


LAYOUT_TO_SCH = {"g": "G", "a": "A", "b": "B"}


@pytest.mark.parametrize("reverse", [False, True])
def test_unit_of_several_schematic_devices_is_a_fault_naming_them(reverse):
    """MA and MB share the gate and, the other way round, the source and drain nets: a unit on
    those nets belongs to neither, and the fault names both, whichever the schematic lists
    first. A PMOS on the same nets is not counted."""
    devices = [sch("MB", "G", "B", "A"), sch("MA", "G", "A", "B"), sch("MP", "G", "A", "B", "PMOS")]
    devices = {d.name: d for d in (devices[::-1] if reverse else devices)}
    units, faults = placement.trace([candidate("g", "a", "b")], LAYOUT_TO_SCH, devices,
                                    {"MA": "MA", "MB": "MB"})
    assert units == []
    assert faults == ["the NMOS at (2.000, 1.563) um ($1): gate g, source and drain a and b "
                      "match 2 schematic devices (MA, MB), not one"]


def test_unit_of_one_schematic_device_is_traced():
    """The counterpart: with MB gone, the same unit is one of MA's; a driver's is no unit."""
    devices = {"MA": sch("MA", "G", "B", "A"), "MD": sch("MD", "B", "A", "G")}
    units, faults = placement.trace([candidate("g", "a", "b"), candidate("b", "g", "a")],
                                    LAYOUT_TO_SCH, devices, {"MA": "MA"})
    assert faults == [] and units == [placement.Unit("MA", (0, 0, 4000, 3126))]


def two_nmos_gds(tmp_path, gate_a, gate_b):
    """Two NMOS side by side, nets a, b and a2, c, gates on separate poly labelled as given."""
    layout, cell = new_layout("t")
    mos(layout, cell, 0, 0.5, "a", gate_a, "b")
    mos(layout, cell, 5, 0.5, "a2", gate_b, "c")
    path = tmp_path / "t.gds"
    layout.write(str(path))
    return path


def test_net_names_of_a_tiny_layout(tmp_path):
    spice = tmp_path / "t.spice"
    spice.write_text(".subckt t a g b a2 g2 c vss\n"
                     "XM1 b g a vss sg13_lv_nmos w=1u l=0.5u\n"
                     "XM2 c g2 a2 vss sg13_lv_nmos w=1u l=0.5u\n.ends\n")
    netlist, _ = placement.read_schematic(spice, "t")
    matched, names = placement.net_names(extract(two_nmos_gds(tmp_path, "g", "g2"), "t"),
                                         netlist)
    assert matched
    assert names == {"a": "A", "b": "B", "g": "G", "a2": "A2", "c": "C", "g2": "G2"}


def test_two_nets_named_alike_fail(tmp_path):
    """Both gates labelled g but not joined: two nets of one name, which can't be traced."""
    extracted = extract(two_nmos_gds(tmp_path, "g", "g"), "t")
    assert [n.expanded_name() for n in extracted.circuit.each_net()].count("g") == 2
    with pytest.raises(CheckError, match="names two nets alike"):
        placement.net_names(extracted, db.Netlist())


def test_unit_counts_against_the_schematic():
    units = [u for u in grid() if u.element != "E"]
    faults = placement.count_faults(units, {"A": 2, "B": 4, "C": 2, "D": 2, "E": 2})
    assert faults == ["B: 2 units in the layout, m = 4 in the schematic",
                      "E: no unit in the layout (m = 2 in the schematic)"]
    assert placement.count_faults(grid(), WANT) == []
    assert placement.count_faults(grid(), {"A": 2, "B": 2, "C": 2, "D": 2}) == [
        "E: 2 units in the layout of no schematic ladder element"]


# the dac6 layout

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The cell's schematic netlist, made as the Makefile does."""
    return schematic.netlist_cell(SIZES, "dac6", tmp_path_factory.mktemp("xschem"))


@pytest.fixture(scope="module")
def clean_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "wl_dac6.gds"
    path.write_bytes(divider_layout.gds_bytes(SIZES))
    return path


def run_main(capsys, gds, netlist, *extra):
    code = placement.main(["--root", str(ROOT), "--gds", str(gds), "--schematic", str(netlist),
                           *extra])
    return code, capsys.readouterr().out.splitlines()


def test_clean_dac6_passes(capsys, clean_gds, netlist):
    code, lines = run_main(capsys, clean_gds, netlist)
    assert code == 0 and lines[-1] == "PASS", "\n".join(lines)
    assert "ladder_units = 46" in lines
    assert len([l for l in lines if l.startswith("pitch_um = ")]) == 1
    elements = [l for l in lines if ": units = " in l]
    assert len(elements) == 18
    assert all(l.endswith("offset_um = 0.000, offset_pitch = 0.000") for l in elements)


def swapped_place(a, b):
    place = ladder_placement.place

    def swapped(sizes):
        rows, cols, slots = place(sizes)
        slots[a], slots[b] = slots[b], slots[a]
        return rows, cols, slots
    return swapped


@pytest.mark.parametrize("a,b,sign", [((0, 10), (0, 11), -1),    # MS5 | M5o in row 0
                                      ((1, 11), (1, 12), +1)])   # M5o | MS5 in row 1
def test_swapped_units_fail(capsys, monkeypatch, tmp_path, netlist, a, b, sign):
    monkeypatch.setattr(ladder_placement, "place", swapped_place(a, b))
    gds = tmp_path / "wl_dac6.gds"
    gds.write_bytes(divider_layout.gds_bytes(SIZES))
    result, faults = placement.check(str(gds), str(netlist), "wl_dac6", SIZES)
    # By hand: the rows lie symmetric about the centre, so only x moves, and the centre column
    # is 11. After the row-0 swap M5o's units stand in columns 11 and 10, a centroid at -0.5
    # pitch. MS5's four stand in columns 10, 12, 11 and 12, a centroid at +0.25 pitch. The
    # row-1 swap mirrors both.
    m5o, ms5 = result.offsets["M5o"], result.offsets["MS5"]
    pitch_um = result.pitch_nm / 1000
    assert m5o.dx_nm == pytest.approx(sign * 500 * pitch_um) and m5o.dy_nm == pytest.approx(0)
    assert ms5.dx_nm == pytest.approx(-sign * 250 * pitch_um) and ms5.dy_nm == pytest.approx(0)
    assert faults == [
        f"M5o: centroid {0.5 * pitch_um:.3f} um = 0.500 pitch from the array centre "
        f"(dx = {sign * 0.5 * pitch_um:.3f} um, dy = 0.000 um), over the limit of "
        f"{0.1 * pitch_um:.3f} um",
        f"MS5: centroid {0.25 * pitch_um:.3f} um = 0.250 pitch from the array centre "
        f"(dx = {-sign * 0.25 * pitch_um:.3f} um, dy = 0.000 um), over the limit of "
        f"{0.1 * pitch_um:.3f} um"]
    code, lines = run_main(capsys, gds, netlist)
    assert code == 1 and lines[-1] == "FAIL"


def test_garbled_gds_fails(capsys, tmp_path, netlist):
    gds = tmp_path / "wl_dac6.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    code, lines = run_main(capsys, gds, netlist)
    assert code == 1 and lines[-1].startswith("FAIL placement: ") and "can't read" in lines[-1]


def test_empty_gds_fails(capsys, tmp_path, netlist):
    gds = tmp_path / "wl_dac6.gds"
    gds.write_bytes(b"")
    code, lines = run_main(capsys, gds, netlist)
    assert code == 1 and lines[-1].startswith("FAIL placement: ")
    layout = db.Layout()                     # a readable GDS without a cell
    layout.write(str(gds))
    code, lines = run_main(capsys, gds, netlist)
    assert code == 1 and lines[-1].startswith("FAIL placement: ") and "holds no cell" in lines[-1]


def test_cell_without_units_fails(capsys, tmp_path, netlist):
    layout = db.Layout()
    layout.create_cell("wl_dac6")
    gds = tmp_path / "wl_dac6.gds"
    layout.write(str(gds))
    code, lines = run_main(capsys, gds, netlist)
    assert code == 1 and lines[-1].startswith("FAIL placement: ")


def test_missing_cell_and_file_fail(capsys, tmp_path, clean_gds, netlist):
    for args, cause in (((clean_gds, netlist, "--cell", "wl_missing"), "has no cell wl_missing"),
                        ((tmp_path / "none.gds", netlist), "no GDS file"),
                        ((clean_gds, tmp_path / "none.spice"), "no schematic netlist")):
        code, lines = run_main(capsys, *args)
        assert code == 1 and lines[-1].startswith("FAIL placement: ") and cause in lines[-1]


def test_garbled_netlist_fails(capsys, tmp_path, clean_gds):
    bad = tmp_path / "wl_dac6.spice"
    bad.write_text(".subckt wl_dac6 vdd vss\nXM1 a b sg13_lv_nmos w=1u\n.ends\n")
    code, lines = run_main(capsys, clean_gds, bad)
    assert code == 1 and lines[-1].startswith("FAIL placement: ")
    assert "a MOS needs four nets" in lines[-1]

    bad.write_text("")
    code, lines = run_main(capsys, clean_gds, bad)
    assert code == 1 and lines[-1].startswith("FAIL placement: ")
    assert "no subcircuit wl_dac6" in lines[-1]


def test_schematic_m_differs_fails(capsys, tmp_path, clean_gds, netlist):
    text = netlist.read_text()
    line = next(l for l in text.splitlines() if l.startswith("XM5o "))
    changed = tmp_path / "wl_dac6.spice"
    changed.write_text(text.replace(line, line.replace("m=2", "m=3")))
    code, lines = run_main(capsys, clean_gds, changed)
    assert code == 1 and lines[-1] == "FAIL"
    assert "FAIL placement: M5o: 2 units in the layout, m = 3 in the schematic" in lines


def test_schematic_element_missing_fails(capsys, tmp_path, clean_gds, netlist):
    """Without XMT, MT's two units match no schematic device: each fails with its place."""
    text = netlist.read_text()
    changed = tmp_path / "wl_dac6.spice"
    changed.write_text("\n".join(l for l in text.splitlines() if not l.startswith("XMT ")))
    code, lines = run_main(capsys, clean_gds, changed)
    assert code == 1 and lines[-1] == "FAIL"
    assert any(l.startswith("FAIL placement: MT: no device XMT") for l in lines)
    assert sum(l.startswith("FAIL placement: the NMOS at (") for l in lines) == 2
