"""The ota_dc bench of wl_ota, on synthetic data and in one run at tt."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from weave_ladder.ota import bench
from weave_ladder.ota import schematic
from weave_ladder.ota.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]


def test_range_edge_is_interpolated_between_the_points_either_side():
    rows = np.array([[0, 0.450, 0, 0], [1e-6, 0.451, 0, 0], [2e-6, 0.481, 0, 0],
                     [3e-6, 0.520, 0, 0]])
    assert bench.range_edge_ua(rows, 0.450) == pytest.approx(1.0 + 19 / 30, rel=1e-9)
    with pytest.raises(BenchError, match="no range edge"):
        bench.range_edge_ua(rows[:2], 0.450)


def range_text(pos_rows, neg_rows):
    out = ["* ota_dc range data"]
    for sign, rows in ((1, pos_rows), (-1, neg_rows)):
        out.append(f"* side {sign}")
        out += [" " + "  ".join(f"{x:.12e}" for x in r) for r in rows]
        out.append(f"* end of side {sign}: 1 sweeps")
    return "\n".join(out) + "\n"


POS = [[0, 0.45, 0, 0], [1e-5, 0.46, 1e-5, 1e-5], [2e-5, 0.50, 1.2e-5, 2e-5]]
NEG = [[0, 0.45, 0, 0], [-1e-5, 0.44, -1e-5, -1e-5], [-2e-5, 0.40, -1.2e-5, -2e-5]]


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("* end of side -1: 1 sweeps\n", ""), "both sides"),
    (lambda t: t.replace(" -1.000000000000e-05  4.4", " nan  4.4"), "not finite"),
    (lambda t: t.replace("* side -1\n", ""), "outside a side"),
    (lambda t: t.replace("* end of side 1: 1 sweeps\n", ""), "starts before"),
    (lambda t: t.replace("4.600000000000e-01", "4.6e-01 7"), "fields"),
])
def test_range_file_refusals(tmp_path, edit, match):
    path = tmp_path / "range.txt"
    path.write_text(range_text(POS, NEG))
    ranges = bench.parse_range(path)
    assert bench.range_edge_ua(ranges[1], 0.45) == pytest.approx(12.5, rel=1e-9)
    assert bench.range_edge_ua(ranges[-1], 0.45) == pytest.approx(-12.5, rel=1e-9)
    path.write_text(edit(range_text(POS, NEG)))
    with pytest.raises(BenchError, match=match):
        bench.parse_range(path)


def test_sweep_file_must_end_with_its_count(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = [f" {i * 1e-6:.6e} 0.45 {i * 1e-6:.6e} {i * 1e-6:.6e}" for i in range(-2, 3)]
    path.write_text(" i-sweep vx_v ifb_a iout_a\n" + "\n".join(rows) +
                    "\n* end of ota_dc sweep: 5 points\n")
    assert len(bench.parse_sweep(path, 5)[0]) == 5
    with pytest.raises(BenchError, match="121 expected"):
        bench.parse_sweep(path, 121)
    path.write_text(" i-sweep vx_v ifb_a iout_a\n" + "\n".join(rows[:3]) +
                    "\n* end of ota_dc sweep: 5 points\n")
    with pytest.raises(BenchError, match="cut short"):
        bench.parse_sweep(path)


def test_values_refuse_a_missing_or_garbled_line():
    names = ["idd_a", "vx_v"]
    assert bench.parse_values(["* c", "idd_a = 4e-5", "vx_v = 0.45"], names) == \
        {"idd_a": 4e-5, "vx_v": 0.45}
    for lines in (["idd_a = 4e-5"], ["idd_a = 4e-5", "vx_v = inf"], ["idd_a = 4e-5",
                  "vx_v 0.45"], ["idd_a = 4e-5", "vx_v = 0.45", "vx_v = 0.45"]):
        with pytest.raises(BenchError):
            bench.parse_values(lines, names)


def test_post_script_fails_on_a_folder_without_data(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "ota_dc.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == "" and "no data file" in run.stderr


def test_one_run_at_tt(tmp_path):
    sizes = schematic.load(ROOT / "designs" / "gaincell" / "sizes.toml")
    made = schematic.netlist_views(sizes, tmp_path / "views")
    fig = bench.run_dc("tt", tmp_path, made["dc"], sizes)
    assert 10 < fig["idd_ua"] < 100
    iq = [v for k, v in fig.items() if k.startswith("iq_")]
    assert len(iq) == 4 and all(0.5 < v < 50 for v in iq)
    assert fig["gm_ms"] < 0 and fig["gm_out_ms"] < 0
    assert abs(fig["offset_mv"]) < 5
    assert 0 <= fig["copy_ratio_err_pct"] < 5
    assert fig["range_pos_ua"] > 10 and fig["range_neg_ua"] < -10
    assert all(math.isfinite(v) for v in fig.values())
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "ota_dc.py"),
                          str(tmp_path / "dc_tt")], capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.splitlines() == bench.format_figures(fig)
