"""The extraction on tiny GDS files drawn on the kit's layers."""
from pathlib import Path

import klayout.db as db
import pytest

from weave_ladder.checks import extract
from weave_ladder.checks.extract import CheckError
from weave_ladder.common.sizes import load_sizes
from weave_ladder.divider import layout as divider_layout

from tiny_gds import box, mos, new_layout, ntap

ROOT = Path(__file__).resolve().parents[1]


def write(layout, tmp_path, name="t.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def devices(ext):
    """[(class, L um, W um, {terminal: net})] of the extraction, by class and position."""
    out = sorted(ext.circuit.each_device(),
                 key=lambda d: (d.device_class().name, d.trans.disp.x))
    return [(d.device_class().name, round(d.parameter("L"), 6), round(d.parameter("W"), 6),
             extract.terminal_nets(d)) for d in out]


def test_nmos_recognised_with_nets_from_labels(tmp_path):
    layout, cell = new_layout("t")
    mos(layout, cell, 0, 0.5, "a", "g", "b")
    ext = extract.extract(write(layout, tmp_path), "t")
    [(kind, l_um, w_um, nets)] = devices(ext)
    assert (kind, l_um, w_um) == ("NMOS", 0.5, 1.0)
    assert nets["G"] == "g" and {nets["S"], nets["D"]} == {"a", "b"}
    assert nets["B"] is None          # the substrate is not drawn: no bulk net
    box = extract.gate_box(ext, next(ext.circuit.each_device()))
    assert (box.left, box.bottom, box.right, box.top) == (750, 0, 1250, 1000)


def test_pmos_in_nwell_and_its_well_tie(tmp_path):
    """A PMOS in pSD and NWell next to an NMOS; the n+ tie in the PMOS's NWell gives the bulk
    its label's net, and the NMOS stays an NMOS."""
    layout, cell = new_layout("t")
    mos(layout, cell, 0, 0.13, "a", "g", "b")
    mos(layout, cell, 10, 0.13, "c", "g", "d", pmos=True)
    ntap(layout, cell, 12.7, "vdd")
    ext = extract.extract(write(layout, tmp_path), "t")
    (n_kind, _, _, n_nets), (p_kind, p_l, p_w, p_nets) = devices(ext)
    assert (n_kind, p_kind, p_l, p_w) == ("NMOS", "PMOS", 0.13, 1.0)
    assert p_nets["G"] == "g" and {p_nets["S"], p_nets["D"]} == {"c", "d"}
    assert p_nets["B"] == "vdd"
    assert n_nets["G"] == "g" and {n_nets["S"], n_nets["D"]} == {"a", "b"}
    assert not ext.regions["ntap"].is_empty() and ext.regions["ptap"].is_empty()


def test_gate_in_psd_outside_nwell_is_no_device(tmp_path):
    """GatPoly over Activ inside pSD but outside NWell is neither kind of MOS."""
    layout, cell = new_layout("t")
    mos(layout, cell, 0, 0.5, "a", "g", "b")
    box(layout, cell, "pSD.drawing", -0.3, -0.3, 2.3, 1.3)
    ext = extract.extract(write(layout, tmp_path), "t")
    assert devices(ext) == []


def test_missing_cell_fails(tmp_path):
    layout, cell = new_layout("t")
    mos(layout, cell, 0, 0.5, "a", "g", "b")
    with pytest.raises(CheckError, match="has no cell wl_dac6"):
        extract.extract(write(layout, tmp_path), "wl_dac6")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(CheckError, match="no GDS file"):
        extract.extract(tmp_path / "none.gds", "t")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(CheckError, match="can't read"):
        extract.extract(empty, "t")
    db.Layout().write(str(empty))          # a readable GDS that holds no cell
    with pytest.raises(CheckError, match="holds no cell"):
        extract.extract(empty, "t")


def records(data):
    """Byte offsets at which the GDS records of `data` start."""
    out, i = [], 0
    while i < len(data):
        out.append(i)
        i += int.from_bytes(data[i:i + 2], "big")
    assert i == len(data)
    return out


@pytest.fixture(scope="module")
def dac6_gds():
    return divider_layout.gds_bytes(load_sizes(ROOT / "designs" / "dac6" / "sizes.toml"))


def test_gds_cut_part_way_fails(tmp_path, dac6_gds):
    """The dac6 GDS cut inside a record, at a record boundary half way, and just before its
    last record (ENDLIB): each is refused, never read as a smaller layout."""
    starts = records(dac6_gds)
    assert dac6_gds[starts[-1]:] == bytes.fromhex("00040400")        # ENDLIB
    path = tmp_path / "wl_dac6.gds"
    for cut in (len(dac6_gds) // 2 + 1, starts[len(starts) // 2], starts[-1]):
        path.write_bytes(dac6_gds[:cut])
        with pytest.raises(CheckError, match="can't read"):
            extract.read_gds(path, "wl_dac6")
    path.write_bytes(dac6_gds)                                     # whole: it reads
    layout, cell = extract.read_gds(path, "wl_dac6")
    assert cell.name == "wl_dac6"


@pytest.mark.parametrize("dbu,fails", [(0.001, False), (0.0001, True), (0.01, True)])
def test_database_unit_other_than_1_nm_fails(tmp_path, dbu, fails):
    """The checks count positions, pitches and tolerances in nm, one database unit each; a GDS
    in another unit would give figures 10 times off, so it is refused."""
    layout, cell = new_layout("t", dbu)
    mos(layout, cell, 0, 0.5, "a", "g", "b")
    path = write(layout, tmp_path)
    if fails:
        with pytest.raises(CheckError, match="database unit"):
            extract.read_gds(path, "t")
    else:
        layout, cell = extract.read_gds(path, "t")
        assert cell.name == "t"
