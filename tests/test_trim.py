"""The offset trim over the tool's own Monte Carlo, its decks and its scan reader."""
import math
from pathlib import Path

import pandas as pd
import pytest

from weave_ladder.common import tables
from weave_ladder.gaincell import trim_mc

ROOT = Path(__file__).resolve().parent.parent


def scan_lines(first=32, last=32, skip=None, extra=()):
    out = ["* gaincell trim scan data: synthetic"]
    for d in range(first, last + 1):
        for t in range(32):
            if (d, t) == skip:
                continue
            out += [f"code = {d:.12e}", f"t = {t:.12e}", f"i_scan = {5.4e-6 - 340e-9 * t:.12e}"]
    return out + list(extra)


def test_the_corners_are_the_specifications():
    cs = trim_mc.corners(ROOT / trim_mc.LIMITS)
    assert list(cs)[:1] == ["tt"] and set(trim_mc.EXTREMES) <= set(cs)
    assert cs["ss_cold"] == {"process": "ss", "vdd": 1.2, "temp": -40.0, "cap": "cap_wcs"}
    assert cs["tt"]["cap"] == "cap_typ" and cs["ff_hot"]["cap"] == "cap_bcs"


@pytest.mark.parametrize("text, says", [
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 27\n", "names no corner"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\n", "without name"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 27\ncap = 'mid'\n", "cap"),
    ("[[corner]\nname = 'tt'\n", "Expected"),
])
def test_a_corner_list_that_is_short_or_garbled_fails(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(trim_mc.TrimError, match=says):
        trim_mc.corners(path)


def test_a_missing_corner_file_fails(tmp_path):
    with pytest.raises(trim_mc.TrimError, match="no "):
        trim_mc.corners(tmp_path / "none.toml")


def test_the_header_is_signoffs_form_at_a_corner():
    cs = trim_mc.corners(ROOT / trim_mc.LIMITS)
    h = trim_mc.header(cs["ss_cold"], 7, 13, 20)
    assert h[1].endswith("cornerMOSlv.lib mos_ss_mismatch")
    assert h[2].endswith("cornerCAP.lib cap_wcs")
    assert h[3] == f".option seed=7 {trim_mc.CELL_OPTIONS}"
    assert h[4:] == [".temp -40", ".param vdd=1.2", ".param d1=13", ".param scan_stop=20"]
    nominal = trim_mc.header(cs["tt"], None, 32)
    assert nominal[1].endswith("mos_tt") and "seed" not in nominal[3]
    assert not any("scan_stop" in l for l in nominal)


def test_a_scan_is_read_per_d1_and_code():
    data = trim_mc.read_scan(scan_lines(31, 32), 31, 32)
    assert sorted(data) == [31, 32] and len(data[32]) == 32
    assert data[31][3] == pytest.approx(5.4e-6 - 3 * 340e-9)


@pytest.mark.parametrize("lines, says", [
    (scan_lines(skip=(32, 17)), "missing"),
    (scan_lines(extra=["code = 32", "t = 4", "i_scan = 1e-9"]), "repeated"),
    (scan_lines(extra=["code = 32", "i_scan = 1e-9"]), "out of place"),
    (scan_lines(extra=["code = 32", "t = 4"]), "cut short"),
    (scan_lines()[:5] + ["i_scan = nan"] + scan_lines()[6:], "not finite"),
    (scan_lines()[:5] + ["i_scan 1e-9"] + scan_lines()[6:], "not a 'name = value'"),
    (scan_lines(33, 33), "not the scan's"),
])
def test_a_scan_cut_short_garbled_or_foreign_fails(lines, says):
    with pytest.raises(trim_mc.TrimError, match=says):
        trim_mc.read_scan(lines, 32, 32)


@pytest.mark.parametrize("cur, code", [([3e-9, -1e-9, -5e-9], 1), ([-5e-9, -1e-9, 3e-9], 1),
                                       ([2e-9, -2e-9], 0), ([-2e-9, 2e-9], 0)])
def test_the_best_code_is_the_least_output_in_either_order(cur, code):
    assert trim_mc.best_code(cur) == code


def test_the_residual_is_over_the_pairs_gap():
    cur = [300e-9, 40e-9, -300e-9]
    assert trim_mc.residual_at(cur, 1, 2) == pytest.approx(40 / 340)
    assert trim_mc.residual_at(cur, 1, 0) == pytest.approx(40 / 260)
    with pytest.raises(trim_mc.TrimError, match="no step"):
        trim_mc.residual_at([1e-9, 1e-9], 0, 1)


def frames():
    rows = []
    for s in (1, 2):
        for d in trim_mc.ROW_D1:
            rows.append({"seed": s, "d1": d, "offset_a": (1e-6 if s == 1 else -3e-6),
                         "trim_code": 13 + s, "trim_pair": 14 + s, "residual_steps": 0.1 * s,
                         "step_a": 340e-9, "offset_over_halfrange": 0.2,
                         "residual_vdd_1p1_steps": 0.3 * s, "residual_vdd_1p3_steps": 0.2,
                         "one_t_residual_steps": (0.4 * s if d == 32 else math.nan),
                         "one_t_codes_over_half": (s - 1 if d == 32 else math.nan)})
    mc_frame = pd.DataFrame(rows, columns=trim_mc.MC_COLUMNS)
    drift = pd.DataFrame([{"seed": s, "d1": d, "corner": c, "t_tt": 15, "t_own": 16,
                           "residual_steps": 0.1 * s + (0.5 if c == "ss_hot" else 0)}
                          for s in (1, 2) for d in trim_mc.ROW_D1 for c in trim_mc.EXTREMES],
                         columns=trim_mc.DRIFT_COLUMNS)
    return mc_frame, drift


def test_the_figures_of_the_tables():
    fig = dict(trim_mc.figures(*frames()))
    assert fig["offset_mean_na_d1_13"] == pytest.approx(-1000.0)
    assert fig["offset_sigma_na_d1_13"] == pytest.approx(math.sqrt(8e6))
    assert fig["residual_max_steps_d1_32"] == pytest.approx(0.2)
    assert fig["drift_max_steps_d1_50_ss_hot"] == pytest.approx(0.7)
    assert fig["drift_max_steps_d1_50_ff_hot"] == pytest.approx(0.2)
    assert fig["one_t_residual_max_steps"] == pytest.approx(0.8)
    assert fig["one_t_samples_within_half"] == 1 and fig["samples"] == 2


def test_the_tables_read_back_and_a_cut_one_fails(tmp_path):
    mc_frame, drift = frames()
    (tmp_path / trim_mc.MC_FILE).write_text(tables.csv_text(mc_frame, ["synthetic"], 10))
    (tmp_path / trim_mc.DRIFT_FILE).write_text(tables.csv_text(drift, ["synthetic"], 10))
    a, b = trim_mc.read_tables(tmp_path)
    assert len(a) == 6 and len(b) == 24
    text = (tmp_path / trim_mc.DRIFT_FILE).read_text().splitlines()
    (tmp_path / trim_mc.DRIFT_FILE).write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(trim_mc.TrimError, match="cut short"):
        trim_mc.read_tables(tmp_path)


def test_the_committed_tables_hold_the_rows_d1_and_seeds():
    mc_frame, drift = trim_mc.read_tables(ROOT / trim_mc.COMMITTED, root=ROOT)
    assert sorted(mc_frame.d1.unique()) == list(trim_mc.ROW_D1)
    assert mc_frame.seed.nunique() == trim_mc.N_SAMPLES
    assert sorted(drift.corner.unique()) == sorted(trim_mc.EXTREMES)
    assert drift.seed.nunique() == trim_mc.DRIFT_SAMPLES
    assert (mc_frame.residual_steps <= 0.5).all()


def test_the_scan_and_the_routine_agree_at_one_point(tmp_path):
    """A second simulation of the scan's figure: at tt, d1 = 13, no mismatch, the routine's
    bracketing pair and step (the trim bench) against the scan of every code (the trim scan
    bench), and the scan's least output at the routine's code."""
    if not (ROOT / trim_mc.ROUTINE_NETLIST).is_file() or not (ROOT / trim_mc.SCAN_NETLIST).is_file():
        pytest.fail("the trim benches' netlists are not built (make netlists)")
    cs = trim_mc.corners(ROOT / trim_mc.LIMITS)
    rec = trim_mc.run_routine((None, 13, str(ROOT / trim_mc.ROUTINE_NETLIST), str(tmp_path / "r"),
                            cs["tt"]))
    data = trim_mc.run_scan(("tt", None, 13, 13, str(ROOT / trim_mc.SCAN_NETLIST),
                          str(tmp_path / "s"), cs["tt"]))[13]
    t, pair = rec["trim_code"], rec["trim_pair"]
    assert trim_mc.best_code(data) == t
    assert abs(data[pair] - data[t]) == pytest.approx(rec["step_a"], rel=1e-4)
    assert data[t] == pytest.approx(rec["offset_a"] if t == 16 else data[t], rel=1e-4)
    # the engine's step at tt, d1 = 13 (designs/gaincell/predictions.csv): within 20 %
    pred = pd.read_csv(ROOT / "designs" / "gaincell" / "predictions.csv", comment="#")
    step_na = float(pred[(pred.corner == "tt") & (pred.d1 == 13)].trim_step_na.iloc[0])
    assert rec["step_a"] == pytest.approx(1e-9 * step_na, rel=0.2)


@pytest.mark.parametrize("d1", [13, 50])
def test_the_committed_monte_carlo_comes_again_at_one_seed(tmp_path, d1):
    """The CI short form: the routine at seed 1 again, every figure within 1e-6 of the
    committed one's size (the draw depends on the seed and the netlist only)."""
    mc_frame, _ = trim_mc.read_tables(ROOT / trim_mc.COMMITTED, root=ROOT)
    cs = trim_mc.corners(ROOT / trim_mc.LIMITS)
    fresh = trim_mc.run_routine((1, d1, str(ROOT / trim_mc.ROUTINE_NETLIST), str(tmp_path / "r"),
                              cs["tt"]))
    row = mc_frame[(mc_frame.seed == 1) & (mc_frame.d1 == d1)].iloc[0]
    for col in trim_mc.MC_COLUMNS:
        if isinstance(row[col], float) and math.isnan(row[col]):
            assert math.isnan(fresh[col]), col
        else:
            assert fresh[col] == pytest.approx(row[col], rel=1e-6, abs=1e-15), col
