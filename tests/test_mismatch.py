"""Mismatch Monte Carlo, its fitted law and their cross-checks."""
import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from weave_ladder.char import mismatch as char_mismatch
from weave_ladder.common import tables

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "data" / "char"
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture(scope="module")
def samples():
    return char_mismatch.read_samples(CHAR / "mismatch_samples.csv")


@pytest.fixture(scope="module")
def sigmas(samples):
    return char_mismatch.sigma_table(samples)


@pytest.fixture(scope="module")
def fits(sigmas):
    return char_mismatch.fit_all(sigmas)


@pytest.fixture(scope="module")
def record():
    return char_mismatch.read_record(CHAR / "mismatch.json")


# -- the Monte Carlo ---------------------------------------------------------------------------

@pytest.mark.parametrize("on", [True, False])
def test_mismatch_is_on_only_with_the_mismatch_section(tmp_path, on):
    pairs = char_mismatch.grid((1.0,), (1.0,))
    frame = char_mismatch.monte_carlo(pairs, (1, 2), tmp_path, workers=1, mismatch=on, progress=False)
    deltas = frame[[char_mismatch.DELTA_OF[q] for q in char_mismatch.QUANTITIES]].to_numpy()
    assert deltas.shape == (4, 4)
    if on:
        assert (np.abs(deltas) > 1e-3).all()
    else:
        assert (np.abs(deltas) < 1e-9).all()


def test_fresh_run_gives_the_committed_samples(tmp_path, samples):
    fresh = char_mismatch.rerun_short(tmp_path, workers=2)
    assert len(fresh) == len(char_mismatch.SHORT_SEEDS) * len(char_mismatch.SHORT_GEOMETRIES) * len(char_mismatch.DEVICES)
    assert char_mismatch.compare_samples(fresh, samples) == []


def test_compare_samples_catches_just_over_the_tolerance(samples):
    fresh = samples[samples.seed == 1].reset_index(drop=True)
    assert char_mismatch.compare_samples(fresh, samples) == []
    for factor, fails in ((1 + 0.9e-3, False), (1 + 1.1e-3, True)):
        changed = fresh.copy()
        k = changed.index[(changed.w_um == 10) & (changed.l_um == 10)][0]
        changed.loc[k, "dg_pct"] = changed.loc[k, "dg_pct"] * factor
        assert bool(char_mismatch.compare_samples(changed, samples)) is fails


def test_compare_samples_names_a_row_not_committed(samples):
    fresh = samples[samples.seed == 1].reset_index(drop=True).copy()
    fresh.loc[0, "seed"] = 9999
    assert any("not in the committed" in m for m in char_mismatch.compare_samples(fresh, samples))


def test_vt_beta_of_a_known_triode_curve():
    """A hand-made triode curve: zero below V_T + V_DS / 2, a line of slope beta V_DS above it,
    half that slope above 0.7 V. The tangent at the largest gm is the line itself, so the
    extrapolation gives V_T and beta exactly."""
    vgs = np.round(np.arange(0, 1.2001, 0.01), 10)
    vt, beta, vds = 0.3, 2e-4, 0.01
    line = beta * vds * np.clip(vgs - vt - vds / 2, 0, None)
    i = np.where(vgs <= 0.7, line, beta * vds * (0.7 - vt - vds / 2 + 0.5 * (vgs - 0.7)))
    got_vt, got_beta = char_mismatch.vt_beta(vgs, i, vds)
    assert got_vt == pytest.approx(vt, abs=1e-9)
    assert got_beta == pytest.approx(beta, rel=1e-9)


@pytest.mark.parametrize("bad", [[1, 2, 3], [np.nan] * 121])
def test_vt_beta_refuses_a_bad_sweep(bad):
    with pytest.raises(char_mismatch.MismatchError):
        char_mismatch.vt_beta(np.linspace(0, 1.2, len(bad)), bad)


# -- the committed data and the fit ------------------------------------------------------------

def test_committed_data_fit_again_to_the_committed_record(samples, sigmas, fits, record):
    committed = char_mismatch.read_frame(CHAR / "mismatch_sigma.csv", ["device", "sigma_vt"])
    assert np.allclose(committed.sigma_g, sigmas.sigma_g, rtol=1e-6)
    for device in char_mismatch.DEVICES:
        for q in char_mismatch.FIT_QUANTITIES:
            for t, v in fits[device][q]["terms"].items():
                assert record["fit"][device][q]["terms"][t]["value"] == pytest.approx(
                    v["value"], rel=1e-5)   # the tables keep 7 digits
    assert record["seeds"] == char_mismatch.seeds_text(samples.seed.unique())
    assert (sigmas.n == char_mismatch.N_SAMPLES).all()


def test_every_geometry_in_its_interval_or_listed_as_a_miss(sigmas, fits):
    pending = PENDING.read_text()
    out = char_mismatch.outside_interval(sigmas, fits)
    unlisted = [char_mismatch.miss_key(d, w, l, q) for d, w, l, q, _, _ in out
                if char_mismatch.miss_key(d, w, l, q) not in pending]
    assert unlisted == []


@pytest.mark.parametrize("device", sorted(char_mismatch.DEVICES))
@pytest.mark.parametrize("q", char_mismatch.FIT_QUANTITIES)
def test_smallest_and_largest_geometries_within_20_percent(sigmas, fits, device, q):
    rows = char_mismatch.fit_rows(sigmas)
    rows = rows[rows.device == device]
    small = rows.loc[rows.area_um2.idxmin()]
    large = rows.loc[rows.area_um2.idxmax()]
    assert large.area_um2 / small.area_um2 >= 100
    for r in (small, large):
        fitted = float(char_mismatch.sigma_of(char_mismatch.coefficients(fits[device][q]), r.w_um, r.l_um))
        assert abs(fitted / r[f"sigma_{q}"] - 1) <= 0.2, (device, q, r.w_um, r.l_um)


def test_fit_range_is_written_and_checked(record):
    assert record["fit_range"] == {"w_um": [0.5, 10.0], "l_um": [char_mismatch.FIT_L_MIN_UM, 10.0]}
    assert char_mismatch.in_range(record, 3.125, 4.0)
    for w, l in ((3.125, 0.49), (0.49, 4.0), (10.01, 4.0), (3.125, 10.01)):
        with pytest.raises(char_mismatch.MismatchError, match="range"):
            char_mismatch.in_range(record, w, l)


def synthetic_sigmas(coef, n=200, noise=0.0, seed=7, w_list=char_mismatch.W_UM, l_list=(0.5, 1, 4, 10)):
    rng = np.random.default_rng(seed)
    rows = []
    for w in w_list:
        for l in l_list:
            s = float(char_mismatch.sigma_of(coef, w, l))
            s *= 1 + noise * rng.standard_normal()
            rows.append({"w_um": w, "l_um": l, "sigma": s, "n": n})
    return pd.DataFrame(rows)


def test_known_coefficients_are_recovered_exactly():
    coef = {"a": 0.5, "s_w": 0.4, "s_l": 0.2}
    f = synthetic_sigmas(coef)
    got = char_mismatch.fit_law(f.w_um, f.l_um, f.sigma, f.n)
    for t, v in coef.items():
        assert got["terms"][t]["value"] == pytest.approx(v, rel=1e-6)


def test_known_coefficients_are_recovered_from_drawn_samples():
    """Normal pair deltas drawn with a known law, through sigma_table and the fit: each
    coefficient's 95 % interval holds the true value."""
    coef = {"a": 0.5, "s_w": 0.4, "s_l": 0.2}
    rng = np.random.default_rng(11)
    rows = []
    for w in char_mismatch.W_UM:
        for l in (0.5, 1.0, 4.0, 10.0):
            s = math.sqrt(2) * float(char_mismatch.sigma_of(coef, w, l))
            for seed, x in enumerate(rng.normal(0, s, 200), 1):
                rows.append({"device": "nmos", "w_um": w, "l_um": l, "seed": seed,
                             "dvt_mv": x, "dbeta_pct": x, "dg_pct": x, "disat_pct": x})
    sig = char_mismatch.sigma_table(pd.DataFrame(rows))
    got = char_mismatch.fit_law(sig.w_um, sig.l_um, sig.sigma_beta, sig.n)
    for t, v in coef.items():
        assert got["terms"][t]["lo"] <= v <= got["terms"][t]["hi"], (t, got["terms"][t])


def test_sqrt_of_the_law_matters():
    """sigma_of falls with area: a law with the root inverted would not."""
    coef = {"a": 1.0}
    assert float(char_mismatch.sigma_of(coef, 10, 10)) == pytest.approx(0.1)
    assert float(char_mismatch.sigma_of(coef, 1, 1)) == pytest.approx(1.0)


def test_a_grid_with_one_width_is_refused():
    f = synthetic_sigmas({"a": 0.5, "s_w": 0.4, "s_l": 0.2}, w_list=(1.0,))
    with pytest.raises(char_mismatch.MismatchError, match="widths"):
        char_mismatch.fit_law(f.w_um, f.l_um, f.sigma, f.n)


def test_a_grid_with_two_lengths_is_refused():
    f = synthetic_sigmas({"a": 0.5}, l_list=(1.0, 4.0))
    with pytest.raises(char_mismatch.MismatchError, match="lengths"):
        char_mismatch.fit_law(f.w_um, f.l_um, f.sigma, f.n, ("a",))


@pytest.mark.parametrize("order", [1, -1])
def test_outside_interval_picks_the_geometry_out_in_either_order(order):
    sig = pd.DataFrame([
        {"device": "nmos", "w_um": w, "l_um": l, "n": 200,
         **{f"sigma_{q}{e}": v for q in char_mismatch.FIT_QUANTITIES
            for e, v in (("", 1.0), ("_lo", 0.9), ("_hi", 1.1))}}
        for w, l in ((1.0, 1.0), (10.0, 10.0))][::order])
    fits = {"nmos": {q: {"terms": {"a": {"value": 1.0}}} for q in char_mismatch.FIT_QUANTITIES}}
    out = char_mismatch.outside_interval(sig, fits)
    # the law gives 1.0 at 1/1 (inside) and 0.1 at 10/10 (outside)
    assert sorted({(d, w, l) for d, w, l, *_ in out}) == [("nmos", 10.0, 10.0)]


# -- bad files ---------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(char_mismatch.MismatchError, match="no table"):
        char_mismatch.read_samples(tmp_path / "mismatch_samples.csv")


def test_truncated_file_fails(tmp_path):
    text = (CHAR / "mismatch_samples.csv").read_text()
    for cut in (len(text) // 2, text.rindex("\n#")):    # mid-row; just before the end line
        p = tmp_path / "cut.csv"
        p.write_text(text[:cut])
        with pytest.raises(char_mismatch.MismatchError):
            char_mismatch.read_samples(p)


def test_garbled_file_fails(tmp_path):
    text = (CHAR / "mismatch_samples.csv").read_text().splitlines(keepends=True)
    text[10] = "nmos,0.5,0.13,abc,1,2,3,4\n"
    p = tmp_path / "garbled.csv"
    p.write_text("".join(text))
    with pytest.raises(char_mismatch.MismatchError):
        char_mismatch.read_samples(p)


def test_a_geometry_short_of_seeds_fails(tmp_path, samples):
    fewer = samples.drop(samples.index[5])
    p = tmp_path / "fewer.csv"
    p.write_text(tables.csv_text(fewer, ["test table"], char_mismatch.DIGITS))
    with pytest.raises(char_mismatch.MismatchError, match="seeds"):
        char_mismatch.read_samples(p)


def test_garbled_record_fails(tmp_path):
    record = json.loads((CHAR / "mismatch.json").read_text())
    del record["fit"]["pmos"]["vt"]
    p = tmp_path / "mismatch.json"
    p.write_text(json.dumps(record))
    with pytest.raises(char_mismatch.MismatchError, match="garbled"):
        char_mismatch.read_record(p)
    with pytest.raises(char_mismatch.MismatchError, match="no mismatch record"):
        char_mismatch.read_record(tmp_path / "none.json")


# -- cross-checks ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", sorted(char_mismatch.DEVICES))
def test_a_vt_against_the_kit_by_hand(fits, device):
    hand = char_mismatch.kit_law(char_mismatch.kit_parameters()[device])
    ratio = fits[device]["vt"]["terms"]["a"]["value"] / hand["vt"]["a"]
    assert 0.85 <= ratio <= 1.15


def test_kit_parameters_missing_one_fails(monkeypatch, tmp_path):
    lib = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lib.mkdir(parents=True)
    (lib / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    monkeypatch.setattr(char_mismatch.kit, "kit_root", lambda *a: tmp_path / "ihp-sg13g2")
    with pytest.raises(char_mismatch.MismatchError, match="not all there"):
        char_mismatch.kit_parameters()


@pytest.mark.parametrize("device", sorted(char_mismatch.DEVICES))
def test_isat_sigma_predicted_against_the_direct_monte_carlo(sigmas, fits, device):
    predicted, measured = char_mismatch.crosscheck_isat(fits, sigmas, device, *char_mismatch.UNIT_WL_UM)
    assert 0.8 <= predicted / measured <= 1.25


def test_isat_prediction_falls_for_a_vt_law_twice_too_large(fits):
    """A factor of 2 in A_VT moves the prediction out of the check's 20 %."""
    big = json.loads(json.dumps(fits))
    big["nmos"]["vt"]["terms"]["a"]["value"] *= 2
    a = char_mismatch.isat_predicted(fits, "nmos", 3.125, 4.0, 4.0)
    b = char_mismatch.isat_predicted(big, "nmos", 3.125, 4.0, 4.0)
    assert b / a > 1.25
