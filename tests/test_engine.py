"""Tests of the sizing engine and its ladder model."""
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy import stats

from weave_ladder.char import mismatch
from weave_ladder.divider import engine, ladder

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "engine"
SPEC = ROOT / "specs" / "dac6.toml"


@pytest.fixture(scope="module")
def record():
    return mismatch.read_record(ROOT / "data" / "char" / "mismatch.json")


@pytest.fixture(scope="module")
def spec():
    return engine.load_spec(SPEC)


# Ladder model against closed forms

@pytest.mark.parametrize("bits", [4, 6, 8])
def test_fraction_is_the_code_over_the_word(bits):
    n = 2 ** bits
    for code in (0, 1, n // 2 - 1, n // 2, n - 1):
        assert ladder.fraction(bits, code, 2e-4).real == pytest.approx(code / n, abs=1e-12)


@pytest.mark.parametrize("code", [0, 13, 32, 63])
def test_input_resistance_is_a_quarter_of_the_unit(code):
    # A 2-unit switch makes the 2R leg 2 g_u, so R_in = R = 1 / (4 g_u) at every code.
    assert 1 / ladder.input_conductance(6, code, 1e-4) == pytest.approx(2500, rel=1e-9)


def test_out_conductance_and_noise_by_hand(spec):
    g_u = 1e-4
    # At code 32 the MSB leg (2 g_u) is in series with the rest of the ladder (2 g_u).
    assert ladder.out_conductance(6, 32, g_u) == pytest.approx(g_u, rel=1e-9)
    assert ladder.out_conductance(6, 0, g_u) == 0.0
    band = spec["band_hz"][1] - spec["band_hz"][0]
    hand = 1e9 * math.sqrt(4 * 1.380649e-23 * 300.15 * g_u * band)
    assert engine.noise_na_rms(spec, g_u, 32, 27) == pytest.approx(hand, rel=1e-9)


def test_rc_line_against_lumped_sections():
    """The exact RC line against 400 lumped sections (a second calculation), and its DC limit."""
    g, c, f = 1e-4, 1e-12, 20e6
    y11, y12 = ladder.rc_line_y(g, c, f)
    n = 400
    w = 2 * math.pi * f
    # n sections of series R/n and shunt C/n
    abcd = np.eye(2, dtype=complex)
    for _ in range(n):
        abcd = abcd @ np.array([[1, 1 / (g * n)], [0, 1]]) @ np.array([[1, 0], [1j * w * c / n, 1]])
    a, b, cc, d = abcd.ravel()
    assert y12 == pytest.approx(-1 / b, rel=5e-3)
    assert y11 == pytest.approx(d / b, rel=5e-3)
    assert ladder.rc_line_y(g, c, 0) == (g, -g)


def test_sensitivities_sum_to_zero():
    """Scaling every element alike leaves F unchanged, so a code's sensitivities sum to 0. The
    MSB switch of code 32 carries F's whole 1/2 x (1 - 1/2)."""
    keys, s = engine.sensitivity_matrix(6)
    assert np.abs(s.sum(axis=1)).max() < 1e-6
    assert s[32][keys.index(("out", 5))] == pytest.approx(0.25, rel=1e-6)


# Worst-of-N statistic

def test_worst_of_one_sigma_by_hand():
    x = engine.worst_of([0.1], 40, 0.05)
    assert x == pytest.approx(0.1 * stats.norm.isf(0.05 / (2 * 40)), rel=1e-6)


def test_worst_of_is_the_same_in_both_orders():
    a = engine.worst_of([0.05, 0.1, 0.02], 40, 0.05)
    b = engine.worst_of([0.02, 0.1, 0.05], 40, 0.05)
    assert a == pytest.approx(b, rel=1e-12)
    assert a > engine.worst_of([0.1], 40, 0.05)


def test_matching_ok_just_inside_and_just_past_the_limit(spec, record):
    gm_id0 = engine.unit_bias("tt", 4.0, 0.35, 1.2)["gm_id0_per_v"]
    dnl, inl = engine.matching_figures(spec, record, 3.125, 4.0, gm_id0)
    for limit, ok in ((spec["margin"] * dnl * 1.001, True), (spec["margin"] * dnl * 0.999, False)):
        limited = dict(spec, dnl_max_lsb=limit)
        assert engine.matching_ok(limited, record, 3.125, 4.0, gm_id0) is ok


def test_element_sigma_against_the_direct_fit_of_g(record):
    """sigma_beta and gm/ID x sigma_VT at the ladder's bias (vref 0.35 V, the bias of the
    direct fit) against the fitted law of delta g / g, at the unit and at two corners of the
    law's range."""
    gm_id0 = {l_um: engine.unit_bias("tt", l_um, 0.35, 1.2)["gm_id0_per_v"]
              for l_um in (0.5, 4.0, 10.0)}
    g_law = mismatch.coefficients(record["fit"]["nmos"]["g"])
    for w_um, l_um in ((3.125, 4.0), (0.5, 0.5), (10.0, 10.0)):
        composed = 100 * engine.element_sigma(record, w_um, l_um, 1, gm_id0[l_um])
        direct = float(mismatch.sigma_of(g_law, w_um, l_um))
        assert composed / direct == pytest.approx(1.0, abs=0.12), (w_um, l_um, composed, direct)


def test_sigma_of_multiplier_scales_the_area_term_only():
    coef = {"a": 1.0, "s_w": 0.5}
    one = float(mismatch.sigma_of(coef, 1.0, 1.0, 1))
    four = float(mismatch.sigma_of(coef, 1.0, 1.0, 4))
    assert one == pytest.approx(math.sqrt(1.25))
    assert four == pytest.approx(math.sqrt(0.25 + 0.25))


# Impossible specifications

def spec_copy(tmp_path, old, new, name="bad.toml"):
    text = SPEC.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def run_size(args, env=None):
    return subprocess.run([sys.executable, "-m", "weave_ladder.cli", "--root", str(ROOT), "size"]
                          + args, capture_output=True, text=True, cwd=ROOT, env=env)


@pytest.mark.parametrize("old,new,says", [
    ("last_code = 50", "last_code = 70", "inside the 6-bit word"),
    ("first_code = 13 ", "first_code = 12 ", "symmetric"),
    ("bits = 6", "bits = 9", "cell.bits"),
    ("dnl_max_lsb = 0.35", "dnl_max_lsb = 0.01", "rows.dnl_max_lsb = 0.01"),
    ("max_lag_deg = 5.0", "max_lag_deg = 0.1", "with phase.max_lag_deg = 0.1"),
    ("max_lag_deg = 5.0", "max_lag_deg = 0.05", "phase.max_lag_deg = 0.05: even"),
    ("f_mhz = 1.5 ", "f_mhz = 1000 ", "phase.max_lag_deg = 5.0: even"),
    ("window_v = [0.15, 0.70]", "window_v = [0.40, 0.41]", "leaves nothing inside"),
    ("window_v = [0.15, 0.70]", "window_v = [0.05, 0.25]", "input.window_v = [0.05, 0.25] V: no room"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "sizes for ihp-sg13g2 only"),
    ("i_max_ua = 38.5", "", "missing key 'input.i_max_ua'"),
    ("window_v = [0.15, 0.70]", "window_v = [0.70, 0.15]", "input.window_v"),
])
def test_impossible_spec_is_one_line(tmp_path, old, new, says):
    out = tmp_path / "out"
    run = run_size([str(spec_copy(tmp_path, old, new)), "--out", str(out)])
    lines = [line for line in run.stderr.splitlines()
             if line.strip() and not line.startswith("weave-ladder: charact")]
    assert run.returncode == 2 and len(lines) == 1 and says in lines[0], run.stderr
    assert not out.exists()


def test_missing_and_garbled_spec_fail(tmp_path):
    run = run_size([str(tmp_path / "none.toml")])
    assert run.returncode == 2 and "no file" in run.stderr
    bad = tmp_path / "garbled.toml"
    bad.write_text("[cell\nname = ")
    run = run_size([str(bad)])
    assert run.returncode == 2 and "not valid TOML" in run.stderr


def test_kit_not_installed_is_one_line(tmp_path):
    import os
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    run = run_size([str(SPEC), "--out", str(tmp_path / "out")], env=env)
    assert run.returncode == 2 and "no kit ihp-sg13g2 under PDK_ROOT" in run.stderr, run.stderr


# Own cases at 4 and 8 bits

@pytest.mark.parametrize("case,bits", [("dac4", 4), ("dac8", 8)])
def test_own_cases_are_sized_and_predicted(tmp_path, record, case, bits):
    assert engine.main([str(CASES / f"{case}.toml"), "--out", str(tmp_path)]) == 0
    sizes = tomllib.loads((tmp_path / "sizes.toml").read_text())
    assert sizes["cell"]["bits"] == bits
    first = (tmp_path / "sizes.toml").read_text().splitlines()[0]
    assert first.startswith("# Generated by `weave-ladder size")
    codes = pd.read_csv(tmp_path / "predictions.csv", comment="#")
    pair = pd.read_csv(tmp_path / "predictions_pair.csv", comment="#")
    assert len(codes) == 2 ** bits
    spec = engine.load_spec(CASES / f"{case}.toml")
    assert list(pair.d1) == list(range(spec["codes"][0], spec["codes"][1] + 1))
    assert np.allclose(codes.f, codes.code / 2 ** bits, atol=1e-12)
    figures = sizes["engine"]
    assert spec["margin"] * figures["dnl_worst_lsb"] <= spec["dnl_max_lsb"] + 1e-9
    assert spec["margin"] * figures["inl_worst_lsb"] <= spec["inl_max_lsb"] + 1e-9
    assert figures["lag_deg"] <= spec["max_lag_deg"] + 1e-9


# Committed design against a fresh run

def test_committed_dac6_sizes_equal_a_fresh_run(tmp_path):
    assert engine.main([str(SPEC), "--out", str(tmp_path)]) == 0
    for name in ("sizes.toml", "predictions.csv", "predictions_pair.csv"):
        committed = (ROOT / "designs" / "dac6" / name).read_text()
        assert (tmp_path / name).read_text() == committed, name
