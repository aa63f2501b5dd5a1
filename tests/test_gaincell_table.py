"""benches/gaincell_table.py, the table of the gain cell's rows per corner."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("gaincell_table",
                                               ROOT / "benches" / "gaincell_table.py")
gaincell_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gaincell_table)


@pytest.mark.parametrize("kind,value,holds", [("max", 0.299, True), ("max", 0.301, False),
                                              ("min", 0.301, True), ("min", 0.299, False)])
def test_margin_is_positive_where_the_row_holds(kind, value, holds):
    assert (gaincell_table.margin(kind, 0.3, value) > 0) is holds


@pytest.mark.parametrize("order", [1, -1])
def test_least_step_in_either_order(order):
    loop_err = {31: 0.0, 32: -0.01, 33: 0.0}   # the step 31 -> 32 falls by 10 mdB
    items = list(loop_err.items())[::order]
    step, d1 = gaincell_table.least_step(dict(items))
    assert d1 == 31
    assert step == pytest.approx(gaincell_table.ideal_db(32) - gaincell_table.ideal_db(31) - 0.01)


def test_least_step_needs_two_adjacent_codes():
    with pytest.raises(gaincell_table.TableError, match="adjacent"):
        gaincell_table.least_step({13: 0.0, 20: 0.0})


def test_a_missing_signoff_run_fails(tmp_path, capsys):
    assert gaincell_table.main(["--signoff", str(tmp_path)]) == 1
    assert "no " in capsys.readouterr().err


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain_err,tt,abc,dB,x\n")
    with pytest.raises(gaincell_table.TableError, match="not a row, where and value"):
        gaincell_table.read_values(tmp_path / "values.csv")


def test_a_post_log_without_the_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("gain_err_db = 0.01\n")
    with pytest.raises(gaincell_table.TableError, match="does not say where gain_err is set"):
        gaincell_table.set_at(tmp_path / "post.log", "gain_err")
    (tmp_path / "post.log").write_text("gain_err_db = 0.01\n* gain_err is set at d1 = 16\n")
    assert gaincell_table.set_at(tmp_path / "post.log", "gain_err") == 16
