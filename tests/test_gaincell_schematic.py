"""The gain cell's xschem views and benches."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from weave_ladder.common import kit
from weave_ladder.common.xschem import number
from weave_ladder.divider import ladder
from weave_ladder.gaincell import schematic as gaincell_schematic
from weave_ladder.ota import schematic as ota_schematic

ROOT = Path(__file__).resolve().parents[1]
PINS = "vdd vss vref ibias iin iout d[5] d[4] d[3] d[2] d[1] d[0] t[4] t[3] t[2] t[1] t[0]".split()
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """({'cell': netlist, BENCH: deck}, work) made as the Makefile does."""
    work = tmp_path_factory.mktemp("gaincell")
    return gaincell_schematic.netlist_views(work, ROOT), work


def logical(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def subckts(text):
    """{name: (pins, [element lines])} of every .subckt of a netlist."""
    out, name = {}, None
    for line in logical(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            out[name] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            out[name][1].append(line)
    return out


def symbol_pins(sym_text):
    """Pin names in the order of the symbol's pin boxes, buses expanded MSB first."""
    out = []
    for name in re.findall(r"^B 5 [^{]*\{name=(\S+)", sym_text, flags=re.M):
        m = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        out += ([f"{m.group(1)}[{i}]" for i in range(int(m.group(2)), int(m.group(3)) - 1, -1)]
                if m else [name])
    return out


def instances(elements):
    """{instance name: (nets, subcircuit or model)} of X lines."""
    out = {}
    for line in elements:
        words = [w for w in line.split() if "=" not in w]
        out[words[0].lower()] = (words[1:-1], words[-1])
    return out


def test_subckt_line_and_pin_order(made):
    paths, work = made
    text = paths["cell"].read_text()
    lines = [l for l in text.splitlines() if l.lower().startswith(".subckt wl_gaincell")]
    assert len(lines) == 1
    sym = (work / "cells" / "wl_gaincell.sym").read_text()
    assert lines[0].split()[2:] == symbol_pins(sym) == PINS
    sizes = gaincell_schematic.load(ROOT)
    assert gaincell_schematic.pins(sizes) == PINS


def test_the_netlist_holds_its_subcircuits_after_the_cell(made):
    paths, _ = made
    found = subckts(paths["cell"].read_text())
    assert list(found) == ["wl_gaincell", "wl_dac6", "wl_ota", "wl_trim"]
    assert found["wl_ota"][0] == list(ota_schematic.PINS)
    sizes = gaincell_schematic.load(ROOT)
    assert found["wl_dac6"][0] == ladder.pins(sizes["dac"])
    assert found["wl_trim"][0] == ladder.pins(sizes["trim"])


def test_cd2_bits_are_the_complement_of_d_through_six_inverters(made):
    paths, _ = made
    pins, elements = subckts(paths["cell"].read_text())["wl_gaincell"]
    found = instances(elements)
    bits_d = [f"d[{k}]" for k in range(5, -1, -1)]
    bits_e = [f"e[{k}]" for k in range(5, -1, -1)]
    assert found["xcd1"] == (["vdd", "vss", "iin", "vx", "vref"] + bits_d, "wl_dac6")
    assert found["xcd2"] == (["vdd", "vss", "fb", "vx", "vref"] + bits_e, "wl_dac6")
    assert found["xota"] == (["vdd", "vss", "vref", "vx", "fb", "iout", "ibias", "f1", "f2",
                             "itrim"], "wl_ota")
    mos = {n: v for n, v in found.items() if v[1] in ("sg13_lv_nmos", "sg13_lv_pmos")}
    assert len(mos) == 12
    for k in range(6):
        drivers = sorted((v[1], v[0]) for v in mos.values() if v[0][0] == f"e[{k}]")
        assert drivers == [("sg13_lv_nmos", [f"e[{k}]", f"d[{k}]", "vss", "vss"]),
                           ("sg13_lv_pmos", [f"e[{k}]", f"d[{k}]", "vdd", "vdd"])]
    # each e[k] is driven there only, and read by CD2 alone
    for net in bits_e:
        users = [n for n, v in found.items() if net in v[0]]
        assert sorted(users) == sorted(["xcd2", f"xmne{net[2]}", f"xmpe{net[2]}"])


def test_inverters_take_the_divider_driver_sizes(made):
    paths, _ = made
    driver = gaincell_schematic.load(ROOT)["dac"]["driver"]
    _, elements = subckts(paths["cell"].read_text())["wl_gaincell"]
    for line in elements:
        if line.startswith("XM"):
            params = dict(w.split("=") for w in line.split() if "=" in w)
            kind = "nmos" if "nmos" in line else "pmos"
            assert params["w"] == f"{driver[kind + '_w_um']:g}u"
            assert params["l"] == f"{driver[kind + '_l_um']:g}u"


def test_the_trim_takes_itrim_into_the_fold_nodes_from_the_t_pins(made):
    """wl_trim's in on the transconductor's itrim, its out on f1 and dump on f2, its bits on
    t[4:0]; those nets reach the transconductor and the trim only."""
    paths, _ = made
    _, elements = subckts(paths["cell"].read_text())["wl_gaincell"]
    found = instances(elements)
    bits_t = [f"t[{k}]" for k in range(4, -1, -1)]
    assert found["xtrim"] == (["vdd", "vss", "itrim", "f1", "f2"] + bits_t, "wl_trim")
    for net in ("f1", "f2", "itrim"):
        assert sorted(n for n, v in found.items() if net in v[0]) == ["xota", "xtrim"]


def test_the_trim_divider_is_pmos_on_at_vss(made):
    """Every unit of wl_trim an sg13_lv_pmos in the n-well at vdd; the series and termination
    units on at vss; the out switch of bit k on gb<k> (low when the bit is 1)."""
    paths, _ = made
    _, elements = subckts(paths["cell"].read_text())["wl_trim"]
    found = instances(elements)
    units = {n: v for n, v in found.items() if not n.startswith(("xmn", "xmp"))}
    assert len(units) == 15 and all(v[1] == "sg13_lv_pmos" and v[0][3] == "vdd"
                                    for v in units.values())
    assert found["xms4"][0][1] == "vss" and found["xmt"][0][1] == "vss"
    assert found["xm4o"][0][:3] == ["out", "gb4", "in"]
    assert found["xm4d"][0][:3] == ["dump", "g4", "in"]


def test_no_ideal_element_in_the_cell(made):
    paths, _ = made
    found = subckts(paths["cell"].read_text())
    for name, (_, elements) in found.items():
        assert elements, name
        for line in elements:
            assert line[0] in "Xx", f"{name}: {line}"
            assert instances([line]).popitem()[1][1] in DEVICES | set(found), line


def test_generated_files_say_so(made):
    _, work = made
    names = ["wl_gaincell.sch", "wl_gaincell.sym"] + [f"gaincell_{b}.sch"
                                                      for b in gaincell_schematic.BENCHES]
    for name in names:
        head = (work / "cells" / name).read_text().splitlines()[1]
        assert head.startswith("* Generated by `weave-ladder schematic gaincell`"), name
        assert "designs/gaincell/sizes.toml and designs/dac6/sizes.toml" in head


@pytest.mark.parametrize("bench", gaincell_schematic.BENCHES)
def test_each_deck_says_first_what_it_measures(made, bench):
    paths, _ = made
    lines = paths[bench].read_text().splitlines()
    assert lines[2].startswith(f"* gaincell {bench} bench: ")
    reader = ("weave_ladder/gaincell/trim_mc.py" if bench == "trimscan"
              else f"benches/gaincell_post.py {bench}")
    assert reader in "\n".join(lines[:6])


@pytest.mark.parametrize("bench", gaincell_schematic.BENCHES)
def test_only_the_benches_that_set_codes_by_alter_drop_the_gate_nodesets(made, bench):
    """A gate nodeset would hold the old code where alter sets it without reset."""
    paths, _ = made
    text = paths[bench].read_text()
    by_alter = bench in ("trim", "trimscan")
    assert (".nodeset v(xdut.xtrim.g0)" in text) != by_alter
    assert (".nodeset v(xdut.xcd1.g0)" in text) != by_alter
    assert (f".option rshunt={number(gaincell_schematic.RSHUNT_OHM)}" in text) == by_alter


@pytest.mark.parametrize("bench", gaincell_schematic.BENCHES)
def test_every_nodeset_names_a_node_of_the_deck(made, bench):
    """ngspice only warns of a nodeset on a missing node."""
    paths, _ = made
    text = paths[bench].read_text()
    found = subckts(text)

    def nets(elements):
        return {n for line in elements for n in instances([line]).popitem()[1][0]}

    top = nets([l for l in logical(text.split("**** begin user architecture code")[0])
                if l and l[0] in "VIXvix"])
    cell_pins, cell_elements = found["wl_gaincell"]
    inner = {name: nets(found[sub][1]) - set(found[sub][0])
             for name, (_, sub) in instances(cell_elements).items() if sub in found}
    paths_ = re.findall(r"^\.nodeset v\(([^)]+)\)", text, flags=re.M)
    assert len(paths_) > 40
    for path in paths_:
        parts = path.split(".")
        if len(parts) == 1:
            assert path in top, path
        elif len(parts) == 2:
            assert parts[0] == "xdut" and parts[1] in nets(cell_elements) - set(cell_pins), path
        else:
            assert parts[0] == "xdut" and parts[2] in inner[parts[1]], path


def test_the_nodesets_come_from_the_engine_at_tt(made):
    sizes = gaincell_schematic.load(ROOT)
    op_v = gaincell_schematic.engine_op(sizes, ROOT)
    nodes = dict(gaincell_schematic.nodesets(sizes, op_v))
    assert nodes["xdut.xota.a"] == pytest.approx(op_v["a"])
    assert nodes["xdut.vx"] == pytest.approx(op_v["vx"])
    assert nodes["xdut.xcd2.n0"] == sizes["vref_v"]
    assert 0.0 < min(nodes.values()) and max(nodes.values()) < 1.2


def test_a_wrong_kit_stops_the_build():
    run = subprocess.run(["make", "-s", "build/netlist/wl_gaincell.spice", "PDK=nokit"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    lines = [l for l in run.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and "PDK=nokit" in lines[0]


TT_BLOCK = [".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".param vdd = 1.2"]


@pytest.mark.parametrize("bench", gaincell_schematic.BENCHES)
def test_every_bench_carries_the_kits_tt_block(made, bench):
    paths, _ = made
    lines = [l.strip() for l in paths[bench].read_text().splitlines()]
    assert all(lines.count(l) == 1 for l in TT_BLOCK), bench
    assert max(lines.index(l) for l in TT_BLOCK) < lines.index(".control")
    assert ".lib" not in paths["cell"].read_text()


def test_a_bench_runs_in_plain_ngspice(made, tmp_path):
    """The idd deck as xschem wrote it, with the kit's .spiceinit beside it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    paths, _ = made
    shutil.copy(paths["idd"], tmp_path / "gaincell_idd.spice")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    # the kit's .spiceinit reads $PDK_ROOT/$PDK, and the shell may name another kit
    run = subprocess.run(["ngspice", "-b", "gaincell_idd.spice"], cwd=tmp_path,
                         env=dict(os.environ, PDK=kit.KIT), capture_output=True, text=True)
    (tmp_path / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr[-2000:]
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "gaincell_post.py"), "idd",
                           str(tmp_path / "gaincell_idd.txt"), "--log", str(tmp_path / "run.log")],
                          cwd=ROOT, capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    idd_ua = float(re.search(r"^idd_ua = (\S+)", post.stdout, flags=re.M).group(1))
    assert 20 < idd_ua < 60
