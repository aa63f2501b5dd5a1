"""The offset trim's sizing and its PMOS divider."""
import copy
from pathlib import Path

import pytest

from weave_ladder.common.sizes import SizesError, read_toml
from weave_ladder.divider import ladder
from weave_ladder.gaincell import offset_trim, specification
from weave_ladder.ota import schematic
from weave_ladder.ota import topology

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "gaincell.toml"


def trim_sizes(polarity="p"):
    return {"cell": {"name": "wl_trim", "bits": 5, "polarity": polarity},
            "unit": {"w_um": 0.5, "l_um": 10.0},
            "ladder": {"switch_units": 2, "series_units": 4, "term_units": 2}}


def test_a_pmos_divider_is_on_at_vss_with_its_out_switch_on_gb():
    els = {e.name: e for e in ladder.ladder_elements(trim_sizes())}
    assert all(e.model == "sg13_lv_pmos" and e.bulk == "vdd" for e in els.values())
    assert els["MS4"].gate == "vss" and els["MT"].gate == "vss"
    assert (els["M4o"].gate, els["M4d"].gate) == ("gb4", "g4")
    nmos = {e.name: e for e in ladder.ladder_elements(trim_sizes("n"))}
    assert (nmos["M4o"].gate, nmos["MS4"].gate, nmos["M4o"].bulk) == ("g4", "vdd", "vss")


def test_an_unknown_polarity_is_refused():
    with pytest.raises(ValueError, match="polarity"):
        ladder.ladder_elements(trim_sizes("x"))


def test_the_dc_solve_splits_the_trims_current_by_its_code():
    trim = {"w_eq_um": 2.0, "l_um": 10.0, "frac": 0.25}
    v = {"itrim": 0.8, "f1": 0.18, "f2": 0.18, "vdd": 1.2, "vss": 0.0, "ibias": 0.25}
    into = topology.kcl({}, v, "tt", 1.2, 0.0, trim)
    i = topology.trim_current_a(trim, v, "tt", 1.2)
    assert i > 0
    assert into["f1"] == pytest.approx(0.25 * i) and into["f2"] == pytest.approx(0.75 * i)
    assert into["itrim"] == pytest.approx(-i)


def test_the_trims_current_for_a_need_by_hand():
    """5 bits: the mid code 16 is 15 steps from the top end, a step i / 32, so moving
    0.25 uA on that side takes i = 0.25 x 32 / 15 = 0.5333 uA."""
    trim = {"bits": 5}
    assert offset_trim.trim_short_steps(trim) == 15
    assert offset_trim.mid_code(trim) == 16
    assert offset_trim.trim_i_for(trim, 0.25e-6) == pytest.approx(0.25e-6 * 32 / 15)


def need_rows(order):
    rows = {}
    for k, d1 in enumerate((13, 14)[::order]):
        big = d1 == 14
        for c in ("tt", "ff_hot"):
            rows[(c, d1)] = {"out_offset_mean_na": 10.0, "out_offset_sigma_na": 100.0 if big
                             else 50.0, "leak_offset_na": 5.0, "trim_a_per_a": 2.0}
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_the_need_is_the_largest_code_in_either_order(order):
    spec = {"trim": {"range_sigmas": 4.4}, "codes": (13, 14)}
    need, at = offset_trim.trim_need_a(spec, need_rows(order))
    assert at == 14
    assert need == pytest.approx(1e-9 * ((10 + 4.4 * 100) / 2 + 5 / 2))


def design_stub(dnl, margin_mv):
    return {"trim": {"dnl_sigma_steps": dnl},
            "corners": [{"corner": "tt", "trim_margin_mv": 50.0},
                        {"corner": "ff_hot", "trim_margin_mv": margin_mv}]}


@pytest.mark.parametrize("dnl,margin,says", [
    (0.126, 10.0, "worst step sigma is 0.126 steps, above trim.dnl_sigma_max_steps"),
    (0.1, -0.1, "leaves saturation at ff_hot"),
])
def test_the_trim_is_refused_just_past_its_limits(dnl, margin, says):
    spec = {"source": "specs/gaincell.toml",
            "trim": {"dnl_sigma_max": 0.125, "w_um": 0.5, "l_um": 10.0}}
    with pytest.raises(specification.CellSpecError, match=says):
        offset_trim.check_trim_design(spec, design_stub(dnl, margin))
    offset_trim.check_trim_design(spec, design_stub(0.124, 0.1))     # just inside both


def test_the_committed_trim_holds_its_limits():
    data = read_toml(ROOT / "designs" / "gaincell" / "sizes.toml")["trim"]
    spec = specification.load_spec(SPEC)
    assert data["dnl_sigma_steps"] <= spec["trim"]["dnl_sigma_max"]
    assert data["i_ua_tt"] * 15 / 32 >= data["need_ua"]


@pytest.mark.parametrize("key,value,says", [
    ("name", "wl_other", "the generator makes wl_trim"),
    ("bits", 9, "trim.bits"),
    ("mid_code", 32, "trim.mid_code"),
    ("switch_units", 3, "an even integer"),
    ("unit_l_um", None, "missing key 'trim.unit_l_um'"),
])
def test_a_bad_trim_section_is_refused(key, value, says):
    data = read_toml(ROOT / "designs" / "gaincell" / "sizes.toml")
    data = copy.deepcopy(data)
    if value is None:
        del data["trim"][key]
    else:
        data["trim"][key] = value
    with pytest.raises(SizesError, match=says):
        schematic.check_ota(data, "sizes")


def test_the_trims_step_against_ngspice_at_one_code(tmp_path):
    """The engine's trim step at tt, d1 = 32 (predictions.csv) against ngspice's op of the whole
    cell's netlist at t = 15, 16 and 17 (the output's DC current at zero input): the mean of
    the two steps within 20 %, tight enough to catch a factor of 2; a step up in t lowers the
    output (the trim moves current into f1, the vref side of the pair)."""
    import csv
    from weave_ladder.common import spice
    netlist = ROOT / "build" / "netlist" / "wl_gaincell.spice"
    d1, codes = 32, (16, 15, 17)
    lines = ["* the trim's step at tt, d1 = 32", spice.corner_lib_line("tt"),
             spice.cap_lib_line("cap_typ"), f".include {netlist}", ".temp 27",
             ".option reltol=1e-6 abstol=1e-15 gmin=1e-15", "Vdd vdd 0 1.2", "Vref vref 0 0.45",
             "Ibias vdd ibias 1u", "Iin 0 iin 0", "Vout iout vref 0",
             "xdut vdd 0 vref ibias iin iout d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 wl_gaincell"]
    lines += [f"Vd{k} d{k} 0 {1.2 if d1 >> k & 1 else 0}" for k in range(6)]
    lines += [f"Vt{k} t{k} 0 {1.2 if 16 >> k & 1 else 0}" for k in range(5)]
    lines += [".control", "set num_threads = 1", "set numdgt = 10", "echo * trim > trim.txt"]
    for t in codes:
        lines += [f"alter vt{k} dc = {1.2 if t >> k & 1 else 0}" for k in range(5)]
        lines += ["op", f"let t_{t} = i(vout)", f"print t_{t} >> trim.txt"]
    lines += [".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path, name="trim")
    got = {}
    for line in (tmp_path / "trim.txt").read_text().splitlines():
        if "=" in line:
            name, value = line.split("=")
            got[int(name.strip()[2:])] = float(value)
    assert sorted(got) == sorted(codes)
    down, up = got[15] - got[16], got[16] - got[17]
    assert down > 0 and up > 0
    rows = [l for l in (ROOT / "designs" / "gaincell" / "predictions.csv").read_text()
            .splitlines() if not l.startswith("#")]
    pred = {(r["corner"], int(r["d1"])): float(r["trim_step_na"]) for r in csv.DictReader(rows)}
    assert 1e9 * (down + up) / 2 / pred[("tt", d1)] == pytest.approx(1, abs=0.2)
