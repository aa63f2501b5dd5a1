"""The netlist check, and a designer's own bench netlisted and simulated by hand."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from weave_ladder.checks import netlist
from weave_ladder.common import spice

ROOT = Path(__file__).resolve().parents[1]
USER_BENCH = ROOT / "tests" / "cases" / "user_bench" / "dac6_user.sch"
KIT = frozenset({"sg13_lv_nmos", "sg13_lv_pmos"})

GOOD = """** a bench
xdut vdd GND in out wl_dac6
Vdd vdd GND 1.2
.subckt wl_dac6 vdd vss in out
XM1 out vdd in vss sg13_lv_nmos w=3.125u l=4u ng=1
+ m=2
.ends
.end
"""


def test_good_netlist_passes():
    assert netlist.faults(GOOD, kit_names=KIT) == []


def test_missing_symbol_fails():
    text = GOOD.replace("xdut vdd GND in out wl_dac6", "xdut - wl_dac6 IS MISSING")
    found = netlist.faults(text, kit_names=KIT)
    assert len(found) == 1 and "line 2" in found[0] and "no symbol" in found[0]


def test_unknown_subcircuit_fails_and_known_one_passes():
    text = GOOD.replace(".subckt wl_dac6 vdd vss in out", ".subckt wl_dac7 vdd vss in out")
    found = netlist.faults(text, kit_names=KIT)
    assert len(found) == 1 and "wl_dac6" in found[0] and "defined nowhere" in found[0]
    assert netlist.faults(text, known={"WL_DAC6"}, kit_names=KIT) == []


def test_unknown_kit_model_fails():
    text = GOOD.replace("sg13_lv_nmos", "nokit_nmos")
    assert any("nokit_nmos" in f for f in netlist.faults(text, kit_names=KIT))


def test_continuation_line_keeps_the_subcircuit_name():
    """A '+' line is part of the X line before it: the subcircuit is still sg13_lv_nmos."""
    line = "XM1 out vdd in vss sg13_lv_nmos w=1u l=1u m=2"
    assert netlist.instance_subckt(line) == "sg13_lv_nmos"
    assert [l for _, l in netlist.logical_lines(GOOD) if l.startswith("XM1")][0].endswith("m=2")


def test_cell_must_be_defined():
    assert netlist.faults(GOOD, cell="wl_dac6", kit_names=KIT) == []
    assert netlist.faults(GOOD, cell="wl_gaincell", kit_names=KIT) == \
        ["no .subckt wl_gaincell in the netlist"]


def test_instance_without_subcircuit_fails():
    assert "without a subcircuit" in netlist.faults("x1\n", kit_names=KIT)[0]


def test_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("\n \n")
    assert netlist.check_file(empty) == ["the netlist is empty"]
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.check_file(tmp_path / "none.spice")
    good = tmp_path / "good.spice"
    good.write_text(GOOD)
    with pytest.raises(netlist.NetlistError, match="--known"):
        netlist.check_file(good, known_files=[tmp_path / "none.spice"])


def test_kit_subcircuits_read_from_the_kit():
    names = netlist.kit_subckts()
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"} <= names


def test_main_exit_codes(tmp_path, capsys):
    bad = tmp_path / "bad.spice"
    bad.write_text("xdut - wl_dac6 IS MISSING\n")
    assert netlist.main([str(bad)]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("FAIL")


def _xschem(sch, work, env_pdk, libpath_cells=None):
    """Netlist `sch` from `work` with the project's xschemrc, as a user would (no Makefile)."""
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK=env_pdk)
    env.pop("WL_XSCHEM_CELLS", None)
    if libpath_cells is not None:
        env["WL_XSCHEM_CELLS"] = str(libpath_cells)
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile",
                          str(ROOT / "xschem" / "xschemrc"), "--tcl", "set undo_type memory",
                          "-o", str(work), str(sch)], cwd=work, env=env, capture_output=True,
                         text=True)
    return run, work / (sch.stem + ".spice")


@pytest.fixture
def user_folder(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    work = tmp_path / "my_bench"
    work.mkdir()
    shutil.copy(USER_BENCH, work / USER_BENCH.name)
    return work


def test_user_bench_finds_the_cell_under_another_pdk(user_folder):
    """PDK names another kit in the shell, and the project's xschemrc sets ihp-sg13g2 itself,
    so the committed wl_dac6 is found and netlisted."""
    run, path = _xschem(user_folder / USER_BENCH.name, user_folder, "sky130A")
    assert run.returncode == 0, run.stderr
    text = path.read_text()
    assert "IS MISSING" not in text
    assert ".subckt wl_dac6 vdd vss in out dump b[5] b[4] b[3] b[2] b[1] b[0]" in text
    assert netlist.check_file(path) == []


def test_user_bench_without_the_cell_fails_the_check(user_folder, tmp_path):
    """With an empty cell folder xschem still exits 0 but writes 'IS MISSING', which the check
    fails."""
    empty = tmp_path / "no_cells"
    empty.mkdir()
    run, path = _xschem(user_folder / USER_BENCH.name, user_folder, "sky130A", empty)
    assert run.returncode == 0
    assert "IS MISSING" in path.read_text()
    found = netlist.check_file(path)
    assert found and "no symbol" in found[0]


def test_user_bench_simulates_as_the_readme_says(user_folder):
    """The README's recipe: code 41 of 8 uA gives 41/64 x 8 = 5.125 uA within 0.5 %, which
    covers the gate leakage offset of a few nA (design review DR-11)."""
    run, path = _xschem(user_folder / USER_BENCH.name, user_folder, "sky130A")
    assert run.returncode == 0
    shutil.copy(spice.kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit",
                user_folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    sim = subprocess.run(["ngspice", "-b", path.name], cwd=user_folder, env=env,
                         capture_output=True, text=True)
    assert sim.returncode == 0, sim.stdout[-2000:] + sim.stderr[-2000:]
    lines = [l for l in sim.stdout.splitlines() if l.startswith("iout_ua = ")]
    assert len(lines) == 1, sim.stdout[-2000:]
    iout_ua = float(lines[0].split("=")[1])
    assert iout_ua == pytest.approx(41 / 64 * 8, rel=5e-3)


def test_netlist_check_command_line(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("xdut vdd GND in out wl_nocell\n")
    run = subprocess.run([sys.executable, "-m", "weave_ladder.checks.netlist", str(bad)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.count("\n") == 1 and "wl_nocell" in run.stdout
