"""The prediction test."""
import shutil
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from weave_ladder.char import mismatch
from weave_ladder.checks import predict

ROOT = Path(__file__).resolve().parents[1]


def run(args):
    return subprocess.run([sys.executable, "-m", "weave_ladder.checks.predict"] + args,
                          capture_output=True, text=True, cwd=ROOT)


def test_passes_on_the_committed_design_and_monte_carlo():
    r = run([])
    assert r.returncode == 0 and "PASS predict" in r.stdout, r.stdout + r.stderr


@pytest.mark.parametrize("ratio,fails", [(1.199, False), (1.201, True), (0.801, False),
                                         (0.799, True)])
def test_compare_just_inside_and_past_20_percent(ratio, fails):
    assert (predict.compare("x", ratio * 2.0, 2.0) is not None) is fails


@pytest.mark.parametrize("p,m", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0),
                                 (1.0, float("inf"))])
def test_compare_refuses_what_is_not_comparable(p, m):
    assert "not comparable" in predict.compare("x", p, m)


@pytest.mark.parametrize("order", [1, -1])
def test_law_picks_smallest_and_largest_in_either_order(order):
    rows = [{"device": "nmos", "w_um": w, "l_um": l, "area_um2": w * l, "n": 200,
             "sigma_vt": 4.0 / (w * l) ** 0.5, "sigma_beta": 0.5 / (w * l) ** 0.5}
            for w, l in ((0.5, 0.5), (1.0, 1.0), (10.0, 10.0))]
    sig = pd.DataFrame(rows[::order])
    rec = {"fit": {"nmos": {"vt": {"terms": {"a": {"value": 4.0}}},
                            "beta": {"terms": {"a": {"value": 0.5}}}}}}
    comps = predict.law_comparisons(rec, sig)
    names = sorted({c[0].split("W/L ")[1] for c in comps})
    assert names == ["0.5/0.5 um", "10/10 um"]
    assert all(predict.compare(*c) is None for c in comps)


def test_law_refuses_a_range_under_100x():
    sig = pd.DataFrame([{"device": "nmos", "w_um": w, "l_um": 1.0, "area_um2": w, "n": 200,
                         "sigma_vt": 1.0, "sigma_beta": 1.0} for w in (1.0, 10.0)])
    with pytest.raises(predict.PredictError, match="100 x"):
        predict.law_comparisons({"fit": {}}, sig)


def test_missing_monte_carlo_fails(tmp_path):
    r = run(["--mc", str(tmp_path)])
    assert r.returncode == 2 and "no table" in r.stderr, r.stderr


def test_monte_carlo_of_other_sizes_fails(tmp_path):
    sizes = tmp_path / "sizes.toml"
    text = (ROOT / "designs" / "dac6" / "sizes.toml").read_text()
    sizes.write_text(text.replace("\nl_um = ", "\nl_um = 1", 1))    # another unit L
    r = run(["--sizes", str(sizes)])
    assert r.returncode == 2 and "FAIL predict" in r.stderr, r.stderr


def test_garbled_monte_carlo_fails(tmp_path):
    mc = tmp_path / "mc"
    shutil.copytree(ROOT / "data" / "mc", mc)
    lines = (mc / "dac6_mc.csv").read_text().splitlines(keepends=True)
    lines[40] = "1,2,abc,3\n"
    (mc / "dac6_mc.csv").write_text("".join(lines))
    r = run(["--mc", str(mc)])
    assert r.returncode == 2 and "FAIL predict" in r.stderr, r.stderr


def test_a_sigma_law_twice_too_large_fails():
    """One comparison kind at one point: the law's area term doubled moves sigma F out of 20 %."""
    rec = mismatch.read_record(ROOT / "data" / "char" / "mismatch.json")
    from weave_ladder.divider import engine
    spec = engine.load_spec(ROOT / "specs" / "dac6.toml")
    design = predict.design_of(ROOT / "designs" / "dac6" / "sizes.toml")
    a = engine.predict_codes(spec, rec, design).sigma_f[32]
    for q in ("vt", "beta"):
        rec["fit"]["nmos"][q]["terms"]["a"]["value"] *= 2
    for t in ("s_w", "s_l"):
        rec["fit"]["nmos"]["beta"]["terms"][t]["value"] *= 2
    b = engine.predict_codes(spec, rec, design).sigma_f[32]
    assert predict.compare("sigma_f 32", b, a) is not None


# -- the whole cell ----------------------------------------------------------------------------

def cell_copy(tmp_path, change):
    """A copy of the engine's cell predictions with `change` applied to its frame, written as
    the table module writes it."""
    from weave_ladder.common import tables
    frame, lines = tables.read_csv(ROOT / predict.CELL_PREDICTIONS, predict.PredictError)
    header = [l[2:] for l in lines if l.startswith("# ") and not l.startswith("# end of table")]
    path = tmp_path / "predictions_cell.csv"
    path.write_text(tables.csv_text(change(frame), header, 6))
    return path


def test_a_cell_sigma_twice_too_large_fails(tmp_path):
    """One comparison kind at one point: the gain sigma (the copies' mismatch in it) doubled."""
    def double(frame):
        frame.loc[frame.d1 == 32, "sigma_gain_db"] *= 2
        return frame
    r = run(["--cell-predictions", str(cell_copy(tmp_path, double))])
    assert r.returncode == 1, r.stdout + r.stderr
    fails = [l for l in r.stdout.splitlines() if l.startswith("FAIL predict: cell")]
    assert len(fails) == 1 and "cell sigma_gain_db d1 32" in fails[0]


def test_a_listed_cell_miss_fails_nothing_and_a_holding_one_is_reported(tmp_path):
    def double(frame):
        frame.loc[frame.d1 == 32, "sigma_gain_db"] *= 2
        return frame
    pending = tmp_path / "pending"
    pending.write_text((ROOT / "signoff" / "pending").read_text()
                       + "weave-ladder:miss:predict_cell_sigma_gain_db_d32  test row\n"
                       + "weave-ladder:miss:predict_cell_step_db_d20  test row\n")
    r = run(["--cell-predictions", str(cell_copy(tmp_path, double)), "--pending", str(pending)])
    assert r.returncode == 0 and "PASS predict" in r.stdout, r.stdout + r.stderr
    assert "listed miss: cell sigma_gain_db d1 32: predicted" in r.stdout
    assert "predict_cell_step_db_d20 can leave the list" in r.stdout


def test_cell_miss_keys():
    assert predict.cell_miss_key("cell sigma_gain_db d1 13") == "predict_cell_sigma_gain_db_d13"
    assert predict.cell_miss_key("cell step_db d1 13->14") == "predict_cell_step_db_d13"


@pytest.mark.parametrize("change,says", [
    (lambda f: f.drop(columns="sigma_step_db"), "no column sigma_step_db"),
    (lambda f: f.assign(gain=f.gain.where(f.d1 != 20)), "missing or not finite"),
    (lambda f: f.iloc[0:0], "no row"),
])
def test_bad_cell_predictions_fail(tmp_path, change, says):
    with pytest.raises(predict.PredictError, match=says):
        predict.read_cell_predictions(cell_copy(tmp_path, change))


def test_missing_or_cut_cell_predictions_fail(tmp_path):
    r = run(["--cell-predictions", str(tmp_path / "none.csv")])
    assert r.returncode == 2 and "no table" in r.stderr, r.stderr
    path = cell_copy(tmp_path, lambda f: f)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    r = run(["--cell-predictions", str(path)])
    assert r.returncode == 2 and "cut short" in r.stderr, r.stderr
