"""benches/gate_drive.py without ngspice."""
import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("gate_drive", ROOT / "benches" / "gate_drive.py")
gate_drive = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gate_drive)

NETLIST = """* cells
.subckt wl_gaincell vdd vss vref ibias iin iout d[5] d[0]
xcd1 vdd vss iin vx vref d[5] d[0] wl_dac6
xcd2 vdd vss fb vx vref e[5] e[0] wl_dac6
XMNE5 e[5] d[5] vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt wl_dac6 vdd vss in out dump b[5] b[0]
XM5o out g5 in vss sg13_lv_nmos w=2.225u l=2.8u ng=1 m=2
XMS5 n4 vdd in vss sg13_lv_nmos w=2.225u l=2.8u ng=1 m=4
XMN5 g5 b[5] vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_the_rail_netlist_moves_both_dividers_and_their_units():
    out = gate_drive.rail_netlist(NETLIST, 2.615, 2.25)
    assert "xcd1 vgate vss iin" in out and "xcd2 vgate vss fb" in out
    assert out.count("Vgate vgate 0 1") == 1
    assert out.index(".subckt wl_gaincell") < out.index("Vgate") < out.index("xcd1")
    assert out.count("w=2.615u l=2.25u") == 2 and "w=2.225u" not in out
    # bit drivers and inverters unchanged
    assert out.count("w=1u l=0.13u") == 2


def test_a_netlist_without_both_dividers_fails():
    with pytest.raises(gate_drive.StudyError, match="1 divider instances"):
        gate_drive.rail_netlist(NETLIST.replace("xcd2 vdd", "xcd2 vx"), 2.6, 2.2)


@pytest.mark.parametrize("text", ["bw_mhz = 1.2\n", "peaking_db = 0.3\n", ""])
def test_figures_missing_a_figure_fail(text):
    with pytest.raises(gate_drive.StudyError, match="no "):
        gate_drive.figures(text)


def test_figures_read_the_ac_post():
    got = gate_drive.figures("* comment\nbw_mhz = 2.67\npeaking_db = 2.088\n")
    assert got == {"bw_mhz": 2.67, "peaking_db": 2.088}


def test_r2r_at_the_nominal_supply_is_the_engines():
    """R_2R of the gates-at-vdd option at tt and 1.2 V is the one that the dac6 engine wrote
    to designs/dac6/sizes.toml."""
    sizes = tomllib.loads((ROOT / "designs" / "dac6" / "sizes.toml").read_text())
    design = {"w_um": sizes["unit"]["w_um"], "l_um": sizes["unit"]["l_um"],
              "vref_v": sizes["vref"]["v"]}
    got = gate_drive.r2r_kohm(design, "tt", 1.2)
    assert got == pytest.approx(sizes["engine"]["r2r_kohm_tt"], rel=1e-4)
    # higher at 1.08 V, lower at 1.32 V
    assert gate_drive.r2r_kohm(design, "tt", 1.08) > got > gate_drive.r2r_kohm(design, "tt", 1.32)
