"""wl_dac6's netlist: a subcircuit in the symbol's pin order (DR-01) holding the ladder's list."""
import re
from pathlib import Path

import pytest

from weave_ladder.common.sizes import load_sizes
from weave_ladder.common.xschem import um
from weave_ladder.divider import ladder
from weave_ladder.divider import schematic

ROOT = Path(__file__).resolve().parents[1]
SIZES = load_sizes(ROOT / "designs" / "dac6" / "sizes.toml")


def symbol_pins(sym_text):
    """Pin names in the order of the symbol's pin boxes, buses expanded MSB first."""
    names = re.findall(r"^B 5 [^{]*\{name=(\S+)", sym_text, flags=re.M)
    out = []
    for name in names:
        m = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if m:
            hi, lo = int(m.group(2)), int(m.group(3))
            out += [f"{m.group(1)}[{i}]" for i in range(hi, lo - 1, -1)]
        else:
            out.append(name)
    return out


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """(netlist text, symbol text) of the cell netlisted as the Makefile does."""
    work = tmp_path_factory.mktemp("xschem")
    path = schematic.netlist_cell(SIZES, "dac6", work)
    return path.read_text(), (work / "cells" / "wl_dac6.sym").read_text()


def test_subckt_line_and_pin_order(netlist):
    text, sym = netlist
    lines = [l for l in text.splitlines() if l.lower().startswith(".subckt")]
    assert len(lines) == 1, "one .subckt line"
    fields = lines[0].split()
    assert fields[1] == "wl_dac6"
    assert fields[2:] == symbol_pins(sym) == ladder.pins(SIZES)
    assert any(l.strip().lower() == ".ends" for l in text.splitlines())


def test_devices_match_the_device_list(netlist):
    text, _ = netlist
    got = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            f = line.split()
            params = dict(p.split("=") for p in f[6:])
            got[f[0][1:]] = (f[1], f[2], f[3], f[4], f[5], params["w"], params["l"], params["m"])
    want = {}
    for d in ladder.ladder_elements(SIZES) + ladder.driver_devices(SIZES):
        want[d.name] = (d.drain, d.gate, d.source, d.bulk, d.model, um(d.w_um), um(d.l_um),
                        str(d.units))
    assert got == want


def test_symbol_pin_order_garbled_fails():
    """The pin reader finds no pins in a symbol without pin boxes, so the order test fails."""
    assert symbol_pins("v {xschem version=3.4.5}\nL 4 0 0 10 10 {}\n") == []
