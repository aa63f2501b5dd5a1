"""The trim step check on synthetic scans."""
import pandas as pd
import pytest

from weave_ladder.checks import trim_steps
from weave_ladder.common import tables

STEP_A = 340e-9


def even(n_codes=32, step_a=STEP_A, start_a=5.4e-6):
    """An output falling by step_a per code, as the cell's does."""
    return [start_a - step_a * t for t in range(n_codes)]


def with_gap(ratio, at=15):
    """Gap `at` -> at + 1 is `ratio` of the average step, and the other 30 gaps share the rest
    of the span equally."""
    # 30 gaps of s and one of r avg, with avg = (30 s + r avg) / 31, give s = avg (31 - r) / 30
    average = STEP_A
    step = average * (31 - ratio) / 30
    currents, i = [], 5.4e-6
    for t in range(32):
        currents.append(i)
        i -= ratio * average if t == at else step
    return currents


def write_scan(path, scans, cut=False):
    rows = [{"corner": c, "d1": d, "t": t, "i_a": i}
            for (c, d), currents in scans.items() for t, i in enumerate(currents)]
    frame = pd.DataFrame(rows, columns=["corner", "d1", "t", "i_a"])
    text = tables.csv_text(frame, ["synthetic scan"], 10)
    if cut:
        text = "\n".join(text.splitlines()[:-5]) + "\n"
    path.write_text(text)
    return path


def write_predictions(path, steps_na):
    lines = ["# synthetic", "corner,d1,trim_step_na"]
    lines += [f"tt,{d},{v}" for d, v in steps_na.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, scans, pred=None, pending="", capsys=None, cut=False):
    scan = write_scan(tmp_path / "scan.csv", scans, cut)
    pred = write_predictions(tmp_path / "pred.csv",
                             pred if pred is not None else {d: 340.0 for c, d in scans
                                                            if c == "tt"})
    (tmp_path / "pending").write_text(pending)
    rc = trim_steps.main(["--scan", str(scan), "--predictions", str(pred),
                          "--pending", str(tmp_path / "pending")])
    return rc, capsys.readouterr().out


def test_even_steps_pass(tmp_path, capsys):
    rc, out = run(tmp_path, {("tt", 13): even(), ("ss_cold", 13): even()}, capsys=capsys)
    assert rc == 0 and "PASS trim_steps: 2 scans" in out and "PASS trim_predict: 1 of 1" in out


@pytest.mark.parametrize("ratio, ok", [(1.49, True), (1.51, False), (0.51, True), (0.49, False)])
def test_a_gap_just_past_either_limit_fails(tmp_path, capsys, ratio, ok):
    rc, out = run(tmp_path, {("tt", 32): with_gap(ratio)}, capsys=capsys)
    assert (rc == 0) == ok
    if not ok:
        assert "tt d1 32 t 15 -> 16" in out and f"{ratio:.3f} of the average" in out


def test_the_hand_made_gap_ratio(tmp_path):
    """with_gap's construction against a hand figure: gap 15 -> 16 is 1.51 x 340 nA."""
    g, avg, sense = trim_steps.gaps(with_gap(1.51))
    assert sense == -1 and avg == pytest.approx(340e-9)
    assert -g[15] == pytest.approx(1.51 * 340e-9)


def test_a_step_against_the_sense_fails(tmp_path, capsys):
    currents = even()
    currents[20], currents[21] = currents[21], currents[20]     # 20 -> 21 rises in a falling trim
    rc, out = run(tmp_path, {("tt", 13): currents}, capsys=capsys)
    assert rc == 1 and "not monotone" in out and "t 20 -> 21" in out


def test_a_rising_trim_is_judged_in_its_own_sense(tmp_path, capsys):
    rc, out = run(tmp_path, {("tt", 13): even()[::-1]}, capsys=capsys)
    assert rc == 0


@pytest.mark.parametrize("order", [0, 1])
def test_the_extremes_are_found_in_either_order(order):
    scans = [(("tt", 13), with_gap(1.3, at=4)), (("tt", 14), with_gap(0.7, at=9))]
    if order:
        scans.reverse()
    faults, lo, lo_at, hi, hi_at = trim_steps.step_faults(dict(scans))
    assert not faults
    assert lo == pytest.approx(0.7) and lo_at == "tt d1 14 t 9 -> 10"
    assert hi == pytest.approx(1.3) and hi_at == "tt d1 13 t 4 -> 5"


@pytest.mark.parametrize("pred_na, ok", [(340 * 1.19, True), (340 * 1.21, False),
                                          (340 * 0.81, True), (340 * 0.79, False),
                                          (170.0, False), (680.0, False)])
def test_the_predicted_step_just_past_20_percent_fails(tmp_path, capsys, pred_na, ok):
    rc, out = run(tmp_path, {("tt", 13): even()}, pred={13: pred_na}, capsys=capsys)
    assert (rc == 0) == ok
    assert ("FAIL trim_predict: d1 13" in out) != ok


def test_a_listed_miss_fails_nothing_and_a_holding_one_is_named(tmp_path, capsys):
    pending = ("weave-ladder:miss:predict_trim_step_d13  listed\n"
               "weave-ladder:miss:predict_trim_step_d14  listed\n")
    rc, out = run(tmp_path, {("tt", 13): even(), ("tt", 14): even()},
                  pred={13: 500.0, 14: 340.0}, pending=pending, capsys=capsys)
    assert rc == 0
    assert "MISS trim_predict (listed): d1 13" in out and "HOLDS trim_predict" in out


@pytest.mark.parametrize("case", ["cut", "missing_t", "garbled", "no_scan", "no_pred_d1",
                                  "flat"])
def test_a_missing_or_garbled_input_fails(tmp_path, capsys, case):
    scans = {("tt", 13): even()}
    if case == "missing_t":
        scans = {("tt", 13): even(31)}
    if case == "flat":
        scans = {("tt", 13): [1e-9] * 32}
    pred = {14: 340.0} if case == "no_pred_d1" else None
    if case == "garbled":
        path = write_scan(tmp_path / "scan.csv", scans)
        text = path.read_text().replace("5.4e-06", "five", 1)
        path.write_text(text)
        rc = trim_steps.main(["--scan", str(path), "--predictions",
                              str(write_predictions(tmp_path / "p.csv", {13: 340.0})),
                              "--pending", str(write_predictions(tmp_path / "pend", {}))])
        assert rc == 2 and capsys.readouterr().out.startswith("FAIL trim_steps:")
        return
    if case == "no_scan":
        rc = trim_steps.main(["--scan", str(tmp_path / "none.csv")])
        assert rc == 2 and "no table" in capsys.readouterr().out
        return
    rc, out = run(tmp_path, scans, pred=pred, capsys=capsys, cut=(case == "cut"))
    assert rc == 2 and out.startswith("FAIL trim_steps:")
