"""The loop's prediction test: limits, worst picks, listed misses and bad inputs."""
import math

import pytest

from weave_ladder.checks import loop_predict
from weave_ladder.common import tables


@pytest.mark.parametrize("figure", ["t10k", "fc"])
def test_a_ratio_just_inside_holds_and_just_past_misses(figure):
    assert loop_predict.compare(figure, 119.9, 100.0) is None
    assert loop_predict.compare(figure, 80.1, 100.0) is None
    assert loop_predict.compare(figure, 120.1, 100.0) is not None
    assert loop_predict.compare(figure, 79.9, 100.0) is not None


def test_a_phase_margin_just_inside_holds_and_just_past_misses():
    assert loop_predict.compare("pm", 69.9, 60.0) is None
    assert loop_predict.compare("pm", 50.1, 60.0) is None
    assert loop_predict.compare("pm", 70.1, 60.0) is not None
    assert loop_predict.compare("pm", 49.9, 60.0) is not None


@pytest.mark.parametrize("pred, meas", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0),
                                        (1.0, -2.0)])
def test_values_that_cant_be_compared_miss(pred, meas):
    assert loop_predict.compare("t10k", pred, meas) is not None


def rows_of(errors):
    """Comparison rows of t10k with the given relative errors, codes 13, 14, ..."""
    return [("t10k", "tt", 13 + k, 100.0 * (1 + e), 100.0) for k, e in enumerate(errors)]


@pytest.mark.parametrize("errors, at", [([0.05, -0.15], 14), ([-0.15, 0.05], 13)])
def test_the_worst_is_found_in_both_orders(errors, at):
    _, _, _, worst = loop_predict.judge(rows_of(errors), set())
    assert worst["t10k"][2] == at
    assert worst["t10k"][0] == pytest.approx(-0.15)


def test_an_unlisted_miss_fails_and_a_listed_one_does_not():
    rows = rows_of([0.05, 0.3])
    failures, known, stale, _ = loop_predict.judge(rows, set())
    assert len(failures) == 1 and "loop_t10k_tt_d14" in failures[0]
    failures, known, stale, _ = loop_predict.judge(rows, {"loop_t10k_tt_d14"})
    assert not failures and len(known) == 1


def test_a_listed_miss_that_holds_is_named_stale():
    _, _, stale, _ = loop_predict.judge(rows_of([0.05]), {"loop_t10k_tt_d13"})
    assert stale == ["loop_t10k_tt_d13"]


def test_report_exit_codes(capsys):
    assert loop_predict.report(rows_of([0.05]), set()) == 0
    assert "PASS loop_predict: 1 comparisons" in capsys.readouterr().out
    assert loop_predict.report(rows_of([0.5]), set()) == 1
    assert "FAIL loop_predict: 1 of 1" in capsys.readouterr().out


def test_a_corner_or_code_the_bench_did_not_give_is_refused():
    pred = {("tt", 13): {"t10k": 1.0, "fc": 1.0, "pm": 60.0}}
    with pytest.raises(loop_predict.LoopPredictError, match="no figures at tt"):
        loop_predict.comparisons(pred, {})
    with pytest.raises(loop_predict.LoopPredictError, match="pm_deg_d13"):
        loop_predict.comparisons(pred, {"tt": {"t10k_d13": 1.0, "fc_mhz_d13": 1.0}})


def write_table(path, rows, columns=("corner", "d1", "t10k", "fc_mhz", "pm_deg")):
    import pandas as pd
    path.write_text(tables.csv_text(pd.DataFrame(rows, columns=list(columns)), ["a case"], 6))


def test_predictions_are_read(tmp_path):
    p = tmp_path / "p.csv"
    write_table(p, [("tt", 13, 500.0, 5.0, 70.0), ("ss_hot", 50, 120.0, 1.2, 85.0)])
    got = loop_predict.read_predictions(p)
    assert got[("ss_hot", 50)] == {"t10k": 120.0, "fc": 1.2, "pm": 85.0}


def test_a_missing_garbled_or_cut_short_prediction_table_is_refused(tmp_path):
    with pytest.raises(loop_predict.LoopPredictError, match="no table"):
        loop_predict.read_predictions(tmp_path / "none.csv")
    p = tmp_path / "p.csv"
    write_table(p, [("tt", 13, 500.0, 5.0, 70.0)], ("corner", "d1", "t10k", "fc_mhz", "pmx"))
    with pytest.raises(loop_predict.LoopPredictError, match="no column pm_deg"):
        loop_predict.read_predictions(p)
    write_table(p, [("tt", 13, 500.0, 5.0, 70.0), ("tt", 13, 1.0, 1.0, 1.0)])
    with pytest.raises(loop_predict.LoopPredictError, match="twice"):
        loop_predict.read_predictions(p)
    write_table(p, [("tt", 13, 500.0, 5.0, 70.0)])
    p.write_text(p.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(loop_predict.LoopPredictError, match="cut short"):
        loop_predict.read_predictions(p)
    write_table(p, [("tt", "x", 500.0, 5.0, 70.0)])
    with pytest.raises(loop_predict.LoopPredictError):
        loop_predict.read_predictions(p)


def test_listed_misses_are_read_from_the_pending_list(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# a list\nweave-ladder:miss:loop_pm_ff_hot_d15  a reason\n"
                 "weave-ladder:miss:mismatch_x  another\n")
    assert loop_predict.listed_misses(p) == {"loop_pm_ff_hot_d15"}
    with pytest.raises(loop_predict.LoopPredictError):
        loop_predict.listed_misses(tmp_path / "none")


def test_the_committed_predictions_cover_every_code_and_corner():
    got = loop_predict.read_predictions(loop_predict.project.project_root() / loop_predict.PREDICTIONS)
    corners = {c for c, _ in got}
    assert corners == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert {d for _, d in got} == set(range(13, 51))
    assert all(math.isfinite(v) for fig in got.values() for v in fig.values())
