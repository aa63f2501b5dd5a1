"""Tests of dac6's layout generator."""
from pathlib import Path

import klayout.db as db
import pytest

from weave_ladder.common import kit
from weave_ladder.common.sizes import load_sizes
from weave_ladder.divider import ladder
from weave_ladder.divider import layout as divider_layout
from weave_ladder.divider import placement

ROOT = Path(__file__).resolve().parents[1]
SIZES = load_sizes(ROOT / "designs" / "dac6" / "sizes.toml")


@pytest.fixture(scope="module")
def layout():
    return divider_layout.build_layout(SIZES)


def test_pins_labelled_on_metal(layout):
    cell = layout.top_cell()
    assert cell.name == "wl_dac6"
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        text_layer = layout.layer(*kit.layer(f"{metal}.text"))
        drawing = layout.layer(*kit.layer(f"{metal}.drawing"))
        metal_region = db.Region(cell.begin_shapes_rec(drawing))
        for shape in cell.shapes(text_layer).each():
            text = shape.text
            probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not (probe & metal_region).is_empty(), f"label {text.string} is not on {metal}"
            found[text.string] = metal
    assert sorted(found) == sorted(ladder.pins(SIZES))


def test_on_grid(layout):
    cell = layout.top_cell()
    for layer in layout.layer_indexes():
        for item in cell.begin_shapes_rec(layer).each():
            if item.shape().is_text():
                continue
            box = item.shape().bbox().transformed(item.trans())
            for edge in (box.left, box.right, box.bottom, box.top):
                assert edge % 5 == 0, f"{layout.get_info(layer)} off grid at {box}"


def test_placement_point_symmetric():
    rows, cols, slots = placement.place(SIZES)
    assert len(slots) == rows * cols
    units = {}
    for (r, c), name in slots.items():
        assert slots[(rows - 1 - r, cols - 1 - c)] == name
        units[name] = units.get(name, 0) + 1
    want = {e.name: e.units for e in ladder.ladder_elements(SIZES)}
    assert {k: v for k, v in units.items() if k != "dummy"} == want


def test_same_gds_twice():
    assert divider_layout.gds_bytes(SIZES) == divider_layout.gds_bytes(SIZES)


def test_builds_side_by_side(tmp_path):
    """Four layout builds at once, as signoff builds its fault copies.

    The kit's PCell library writes preprocessed modules into the temporary folder, so each
    process needs its own, or a build dies on a file another one deleted."""
    import subprocess
    import sys
    runs = [subprocess.Popen([sys.executable, "-m", "weave_ladder.cli", "layout", "dac6",
                              "--out", str(tmp_path / str(i))], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for i in range(4)]
    outputs = [run.communicate()[0] for run in runs]
    assert [run.returncode for run in runs] == [0] * 4, outputs
    first = (tmp_path / "0" / "wl_dac6.gds").read_bytes()
    assert all((tmp_path / str(i) / "wl_dac6.gds").read_bytes() == first for i in range(4))
