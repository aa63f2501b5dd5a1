"""The transconductor's loop bench: its data reading, its refusals and one run at tt."""
import math
from pathlib import Path

import numpy as np
import pytest

from weave_ladder.common import loopgain
from weave_ladder.common.sizes import load_sizes
from weave_ladder.divider import schematic as divider_schematic
from weave_ladder.ota import bench
from weave_ladder.ota import schematic as ota_schematic
from weave_ladder.ota.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CODES = [48, 49, 50]
F_HZ = np.logspace(0, 9, 181)
T0, P1_HZ = 1000.0, 1e3           # T = T0 / (1 + j f / P1): crossover near T0 P1 = 1 MHz
BW_HZ = 2e6                       # Iout / Iin = -d1/d2 / (1 + j f / BW)
PSR_A_PER_V = 1e-6                # 1 nA/mV


def t_of(f):
    return T0 / (1 + 1j * np.asarray(f) / P1_HZ)


def columns_text(names, rows, end):
    lines = [" " + "  ".join(names)]
    lines += [" " + "  ".join(f"{x:.15e}" for x in row) for row in rows]
    return "\n".join(lines + [end]) + "\n"


def write_code(folder, code):
    """lg_d and cl_d files of one code as the deck writes them: T_v = T, T_i = 1e12."""
    t = t_of(F_HZ)
    vf, vr = np.ones_like(t), -t
    i_f, ir = np.ones_like(t), -1e12 * np.ones_like(t)
    rows = [[f] + [x for z in (a, b, c, d) for x in (z.real, z.imag)]
            for f, a, b, c, d in zip(F_HZ, vr, vf, ir, i_f)]
    (folder / f"lg_d{code}.txt").write_text(columns_text(
        ["frequency"] + loopgain.columns(), rows, loopgain.END_LINE.format(len(rows))))
    h = -(code / (63 - code)) / (1 + 1j * F_HZ / BW_HZ)
    (folder / f"cl_d{code}.txt").write_text(columns_text(
        bench.CL_COLUMNS, [[f, z.real, z.imag] for f, z in zip(F_HZ, h)],
        bench.CL_END.format(len(F_HZ))))


def write_supply(folder, code=bench.BW_CODE):
    (folder / f"ps_d{code}.txt").write_text(columns_text(
        bench.PS_COLUMNS, [[f, PSR_A_PER_V, 0.0] for f in F_HZ],
        bench.PS_END.format(len(F_HZ))))


@pytest.fixture
def good(tmp_path):
    for code in CODES:
        write_code(tmp_path, code)
    write_supply(tmp_path)
    return tmp_path


def test_synthetic_data_give_their_figures(good):
    fig = bench.loop_figures(*bench.read_loop(good, CODES))
    assert fig["t10k_d50"] == pytest.approx(abs(t_of(1e4)), rel=1e-3)
    assert fig["t10k_phase_deg_d50"] == pytest.approx(-math.degrees(math.atan(10)), abs=0.1)
    assert fig["tdc_d49"] == pytest.approx(abs(t_of(1.0)), rel=1e-6)
    fc_hz = P1_HZ * math.sqrt(T0 ** 2 - 1)
    assert fig["fc_mhz_d48"] == pytest.approx(fc_hz / 1e6, rel=1e-2)
    assert fig["pm_deg_d48"] == pytest.approx(180 - math.degrees(math.atan(fc_hz / P1_HZ)),
                                              abs=0.1)
    assert fig["gain_db_d50"] == pytest.approx(20 * math.log10(50 / 13), abs=1e-3)
    assert fig["gain_err_db"] < 1e-3
    assert fig["peaking_db"] == pytest.approx(0.0, abs=1e-9)
    assert fig["bw_mhz_d50"] == pytest.approx(BW_HZ / 1e6, rel=2e-2)
    assert fig["psr_na_per_mv_10k"] == pytest.approx(1.0, rel=1e-9)
    assert fig["psr_na_per_mv_1m"] == pytest.approx(1.0, rel=1e-9)


def test_a_missing_code_is_refused(good):
    (good / "cl_d49.txt").unlink()
    with pytest.raises(BenchError, match="no data file"):
        bench.read_loop(good, CODES)


def test_a_missing_loop_gain_file_is_refused(good):
    (good / "lg_d48.txt").unlink()
    with pytest.raises(BenchError, match="code 48"):
        bench.read_loop(good, CODES)


def test_a_missing_supply_file_is_refused(good):
    (good / "ps_d50.txt").unlink()
    with pytest.raises(BenchError, match="no data file"):
        bench.read_loop(good, CODES)


def test_data_of_a_code_not_asked_for_is_refused(good):
    write_code(good, 47)
    with pytest.raises(BenchError, match="did not ask"):
        bench.read_loop(good, CODES)


def garble(path, kind):
    lines = path.read_text().splitlines()
    if kind == "nan":
        lines[3] = lines[3].replace(lines[3].split()[1], "nan")
    elif kind == "inf":
        lines[4] = lines[4].replace(lines[4].split()[2], "inf")
    elif kind == "word":
        lines[5] = lines[5].replace(lines[5].split()[1], "abc")
    elif kind == "cut_short":
        lines = lines[:50]
    elif kind == "missing_field":
        lines[6] = " ".join(lines[6].split()[:-1])
    elif kind == "header":
        lines[0] = lines[0].replace("cl_im", "cl_imag").replace("lg_if_im", "lg_if_imag")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", ["lg_d49.txt", "cl_d49.txt", "ps_d50.txt"])
@pytest.mark.parametrize("kind", ["nan", "inf", "word", "cut_short", "missing_field", "header"])
def test_a_garbled_file_is_refused(good, name, kind):
    if name == "ps_d50.txt" and kind == "header":
        kind = "nan"
    garble(good / name, kind)
    with pytest.raises(BenchError):
        bench.read_loop(good, CODES)


def test_another_frequency_grid_is_refused(good):
    text = (good / "cl_d49.txt").read_text().replace("1.000000000000000e+00 ",
                                                      "1.100000000000000e+00 ", 1)
    (good / "cl_d49.txt").write_text(text)
    with pytest.raises(BenchError, match="frequencies"):
        bench.read_loop(good, CODES)


@pytest.mark.parametrize("codes", [[48, 50], [13, 14, 16, 50], [50, 49], [], [49, 50, 50],
                                   [0, 1], [62, 63], [48.0, 49.0, 50.0], [46, 47, 48]])
def test_a_code_list_with_a_gap_or_out_of_range_is_refused(good, codes):
    with pytest.raises(BenchError):
        bench.check_codes(codes)
    with pytest.raises(BenchError):
        bench.read_loop(good, codes)


def test_nodeset_lines_from_wrnodev(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n"
                    ".ic v(xota_v.n1) = 0.61234\n")
    assert bench.nodeset_lines(path) == [".nodeset v(vdd) = 1.2",
                                            ".nodeset v(xota_v.n1) = 0.61234"]
    for bad in (".ic v(vdd) = nan\n", "v(vdd) = 1\n", "* nothing\n"):
        path.write_text(bad)
        with pytest.raises(BenchError):
            bench.nodeset_lines(path)


def test_loop_deck_alters_both_ladders_and_runs_one_ac_a_code(tmp_path):
    dac = tmp_path / "wl_dac6.spice"
    dac.write_text(".subckt wl_dac6 vdd vss in out dump b[5] b[4] b[3] b[2] b[1] b[0]\n.ends\n")
    amp = tmp_path / "wl_ota.spice"
    amp.write_text(".subckt wl_ota " + " ".join(ota_schematic.PINS) + "\n.ends\n")
    sizes = ota_schematic.load(ROOT / "tests" / "cases" / "ota" / "placeholder_sizes.toml")
    deck = bench.loop_deck("tt", bench.CODES, dac, amp, sizes)
    assert deck.splitlines()[0].startswith("* Generated by `weave-ladder ota-bench loop`")
    loop = deck[deck.index("while code"):deck.index("\nend\n")]
    assert [l.split()[0] for l in loop.splitlines()].count("ac") == 2   # one, and psr at 50
    assert "alter vb2_0 dc = const.vdd_v * (1 - const.bit0)" in loop
    assert "xcd2_v vdd 0 fb_v vxr_v vref b2_5 b2_4 b2_3 b2_2 b2_1 b2_0 wl_dac6" in deck
    assert "xota_i vdd 0 vref vxf_i fb_i out_i ibias_i f1_i f2_i itrim_i wl_ota" in deck
    assert "xtrim_i vdd 0 itrim_i f1_i f2_i vdd 0 0 0 0 wl_trim" in deck    # at its mid code 16
    assert "xtrim_c vdd_c 0 itrim_c f1_c f2_c vdd_c 0 0 0 0 wl_trim" in deck
    assert "Vlg_inj vxf_v vxr_v DC 0 AC 1" in deck
    assert "Iin_c 0 iin_c DC 0 AC 1" in deck
    op = bench.loop_deck("tt", bench.CODES, dac, amp, sizes, op_only=True)
    assert "wrnodev" in op and "\nac " not in op and "Vb1_5 b1_5 0 1.2" in op   # d1 = 32


# -- one run at tt ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    work = tmp_path_factory.mktemp("loop_views")
    sizes = ota_schematic.load(ROOT / "designs" / "gaincell" / "sizes.toml")
    made = ota_schematic.netlist_views(sizes, work / "ota")
    dac = divider_schematic.netlist_cell(load_sizes(ROOT / "designs" / "dac6" / "sizes.toml"), "dac6",
                              work / "dac6")
    return sizes, {"dac": dac, "ota": made["cell"], "dc": made["dc"]}


def test_one_run_at_tt_gives_a_finite_loop_gain(netlists, tmp_path):
    sizes, paths = netlists
    timing = []
    fig = bench.run_loop("tt", tmp_path, bench.CODES, paths["dac"], paths["ota"], sizes,
                            timing)
    t10k = fig["t10k_d50"]
    assert math.isfinite(t10k) and 20 < t10k < 20000
    assert fig["tdc_d50"] > t10k > fig["t100k_d50"] > 1
    assert 0 < fig["pm_min_deg"] < 180 and 0.1 < fig["bw_mhz_d50"] < 100
    assert fig["gain_err_db"] < 1.0
    assert [name for name, _ in timing] == ["ota_loop_op", "ota_loop"]
    assert all(math.isfinite(v) for v in fig.values())
