"""The gain cell's post scripts on synthetic records, and the noise method against a hand
calculation."""
import importlib.util
import math
import os
import shlex
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from weave_ladder.gaincell import schematic

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "gaincell_post.py"

_spec = importlib.util.spec_from_file_location("gaincell_post", SCRIPT)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

ROWS = {row["name"]: row
        for row in tomllib.loads((ROOT / "signoff/gaincell.limits.toml").read_text())["spec"]}
CODES = list(range(13, 51))


def ideal_db(d1):
    return 20 * math.log10(d1 / (63 - d1))


def bitreverse6(x):
    return int(f"{x:06b}"[::-1], 2)


# -- data files as the decks write them ---------------------------------------------------------

def gain_lines(gain_db, codes=CODES, iin=1.0):
    """The gain deck's data file for gains gain_db[d1] (dB), the output 0.1 deg off -180 deg."""
    lines = ["* gaincell gain data: synthetic", f"iin_ac = {iin:.12e}"]
    phase = math.radians(180 - 0.1)
    for d1 in codes:
        mag = iin * 10 ** (gain_db[d1] / 20)
        lines += [f"code = {d1:.12e}", f"vx_v = {0.45:.12e}", f"fb_v = {0.45:.12e}",
                  f"iout_dc = {1e-8:.12e}", f"iout_re = {mag * math.cos(phase):.12e}",
                  f"iout_im = {mag * math.sin(phase):.12e}"]
    return lines


def one_pole(f_hz, f3_hz, gain=1.0):
    return [gain / complex(1, f / f3_hz) for f in f_hz]


def peaked(f_hz, f0_hz, peak_db, gain=1.0):
    """A two-pole response whose maximum is peak_db above its low-frequency value."""
    m = 10 ** (peak_db / 20)          # 1 / (2 zeta sqrt(1 - zeta^2)) = m
    zeta = math.sqrt((1 - math.sqrt(1 - 1 / m ** 2)) / 2)
    out = []
    for f in f_hz:
        s = complex(0, f / f0_hz)
        out.append(gain / (s * s + 2 * zeta * s + 1))
    return out


def grid(ppd=40):
    return [1e4 * 10 ** (k / ppd) for k in range(5 * ppd + 1)]


def ac_lines(responses, codes=CODES):
    """The ac deck's data file: per code a header, rows and the end line."""
    lines = ["* gaincell ac data: synthetic"]
    for d1 in codes:
        f_hz, h = responses[d1]
        lines.append(" frequency           iout_re             iout_im            ")
        lines += [f" {f:.12e} {x.real:.12e} {x.imag:.12e} " for f, x in zip(f_hz, h)]
        lines.append(f"* end of code {d1}: {len(f_hz)} points")
    return lines


def default_ac(bw_hz=2e6, peaks=None):
    f = grid()
    peaks = peaks or {}
    out = {}
    for d1 in CODES:
        g = d1 / (63 - d1)
        out[d1] = (f, peaked(f, bw_hz, peaks[d1], g) if d1 in peaks else one_pole(f, bw_hz, g))
    return out


def idd_lines(idd_ua, codes=(32, 13, 50)):
    lines = ["* gaincell idd data: synthetic"]
    for d1 in codes:
        lines += [f"code = {d1:.12e}", f"idd = {idd_ua[d1] * 1e-6:.12e}"]
    return lines


def run(tmp_path, bench, lines, capsys, log=None):
    """The script's main on a data file (and a log); (exit status, {figure: value}, stderr)."""
    path = tmp_path / f"gaincell_{bench}.txt"
    path.write_text("\n".join(lines) + "\n")
    argv = [bench, str(path)]
    if log is not None:
        (tmp_path / "run.log").write_text(log)
        argv += ["--log", str(tmp_path / "run.log")]
    rc = post.main(argv, {})
    out, err = capsys.readouterr()
    figs = {}
    for line in out.splitlines():
        if not line.startswith("*"):
            name, value = line.split(" = ")
            figs[name] = float(value)
    return rc, figs, err


# -- gain ---------------------------------------------------------------------------------------

def test_ideal_gains_give_no_error_and_the_least_ideal_step(tmp_path, capsys):
    g = {d1: ideal_db(d1) for d1 in CODES}
    rc, figs, _ = run(tmp_path, "gain", gain_lines(g), capsys)
    assert rc == 0
    assert figs["gain_err_db"] == pytest.approx(0, abs=1e-9)
    least = min(ideal_db(d + 1) - ideal_db(d) for d in range(13, 50))
    assert figs["step_min_db"] == pytest.approx(least, rel=1e-6)


@pytest.mark.parametrize("err_db, passes", [(0.2999, True), (0.3001, False)])
def test_gain_err_just_either_side_of_its_limit(tmp_path, capsys, err_db, passes):
    g = {d1: ideal_db(d1) for d1 in CODES}
    g[40] += err_db
    rc, figs, _ = run(tmp_path, "gain", gain_lines(g), capsys)
    assert rc == 0
    assert figs["gain_err_db"] == pytest.approx(err_db, abs=1e-6)
    assert (figs["gain_err_db"] <= ROWS["gain_err"]["max"]) is passes


@pytest.mark.parametrize("step_db, passes", [(0.3001, True), (0.2999, False)])
def test_step_just_either_side_of_its_limit(tmp_path, capsys, step_db, passes):
    g = {d1: ideal_db(d1) for d1 in CODES}
    for d1 in range(32, 51):            # the step from 31 to 32 set to step_db
        g[d1] = ideal_db(d1) - ideal_db(32) + ideal_db(31) + step_db
    rc, figs, _ = run(tmp_path, "gain", gain_lines(g), capsys)
    assert rc == 0
    assert figs["step_min_db"] == pytest.approx(step_db, abs=1e-6)
    for row in ("step", "step_mc"):
        assert (figs["step_min_db"] >= ROWS[row]["min"]) is passes


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_gain_err_is_the_worst_in_either_order(tmp_path, capsys, first, second):
    g = {d1: ideal_db(d1) for d1 in CODES}
    g[20] -= first
    g[45] += second
    rc, figs, _ = run(tmp_path, "gain", gain_lines(g), capsys)
    assert figs["gain_err_db"] == pytest.approx(max(first, second), abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.35, 0.45), (0.45, 0.35)])
def test_step_is_the_least_in_either_order(tmp_path, capsys, first, second):
    g = {d1: 0.55 * (d1 - 13) for d1 in CODES}     # even steps of 0.55 dB
    g = {d1: v - (0.55 - first) * (d1 > 20) - (0.55 - second) * (d1 > 40)
         for d1, v in g.items()}
    rc, figs, _ = run(tmp_path, "gain", gain_lines(g), capsys)
    assert figs["step_min_db"] == pytest.approx(min(first, second), abs=1e-6)


def test_a_step_down_is_negative():
    g = {d1: ideal_db(d1) for d1 in CODES}
    g[30] = g[29] - 0.1
    fig = post.gain_figures(g)
    assert fig["step_min_db"] == pytest.approx(-0.1) and fig["step_min_at"] == 29


def test_the_signed_step_catches_a_reversed_d2_table():
    """CD2 with its bit order reversed (d2 = bitreverse(63 - d1)) jumps up and down."""
    g = {d1: 20 * math.log10(d1 / bitreverse6(63 - d1)) for d1 in CODES}
    fig = post.gain_figures(g)
    assert fig["step_min_db"] < 0
    assert fig["step_min_db"] < ROWS["step"]["min"]


def test_the_gain_divides_by_the_input_magnitude(tmp_path, capsys):
    g = {d1: ideal_db(d1) for d1 in CODES}
    rc, figs, _ = run(tmp_path, "gain", gain_lines(g, iin=1e-6), capsys)
    assert rc == 0 and figs["gain_err_db"] == pytest.approx(0, abs=1e-6)


# -- ac -----------------------------------------------------------------------------------------

# Between the sweep's points (40 a decade) the -3 dB frequency of one pole reads 0.25 % low.
@pytest.mark.parametrize("bw_mhz, passes", [(1.01, True), (0.99, False)])
def test_bw_just_either_side_of_its_limit(tmp_path, capsys, bw_mhz, passes):
    rc, figs, _ = run(tmp_path, "ac", ac_lines(default_ac(bw_mhz * 1e6)), capsys)
    assert rc == 0
    assert figs["bw_mhz"] == pytest.approx(bw_mhz, rel=4e-3)
    assert (figs["bw_mhz"] >= ROWS["bw"]["min"]) is passes


@pytest.mark.parametrize("peak_db, passes", [(0.98, True), (1.02, False)])
def test_peaking_just_either_side_of_its_limit(tmp_path, capsys, peak_db, passes):
    rc, figs, _ = run(tmp_path, "ac", ac_lines(default_ac(peaks={16: peak_db})), capsys)
    assert rc == 0
    assert figs["peaking_db"] == pytest.approx(peak_db, abs=0.01)
    assert (figs["peaking_db"] <= ROWS["peaking"]["max"]) is passes


def test_peaking_is_zero_where_the_response_only_falls(tmp_path, capsys):
    rc, figs, _ = run(tmp_path, "ac", ac_lines(default_ac()), capsys)
    assert rc == 0 and figs["peaking_db"] == 0


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_peaking_is_the_worst_code_in_either_order(tmp_path, capsys, first, second):
    rc, figs, _ = run(tmp_path, "ac", ac_lines(default_ac(peaks={15: first, 40: second})),
                      capsys)
    assert figs["peaking_db"] == pytest.approx(max(first, second), abs=0.01)


def test_bw_is_read_at_d1_50_only(tmp_path, capsys):
    data = default_ac(3e6)
    data[50] = (data[50][0], one_pole(data[50][0], 1.5e6, 50 / 13))
    rc, figs, _ = run(tmp_path, "ac", ac_lines(data), capsys)
    assert figs["bw_mhz"] == pytest.approx(1.5, rel=4e-3)


# -- idd ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("idd_ua, passes", [(59.99, True), (60.01, False)])
def test_idd_just_either_side_of_its_limit(tmp_path, capsys, idd_ua, passes):
    rc, figs, _ = run(tmp_path, "idd", idd_lines({32: 41.0, 13: idd_ua, 50: 41.2}), capsys)
    assert rc == 0
    assert figs["idd_ua"] == pytest.approx(idd_ua, rel=1e-9)
    assert (figs["idd_ua"] <= ROWS["idd"]["max"]) is passes


@pytest.mark.parametrize("first, second", [(40.0, 45.0), (45.0, 40.0)])
def test_idd_is_the_worst_code_in_either_order(tmp_path, capsys, first, second):
    rc, figs, _ = run(tmp_path, "idd", idd_lines({32: first, 13: 30.0, 50: second}), capsys)
    assert figs["idd_ua"] == pytest.approx(max(first, second))


# -- refusals -----------------------------------------------------------------------------------

def _gain_ok():
    return gain_lines({d1: ideal_db(d1) for d1 in CODES})


def _ac_ok():
    return ac_lines(default_ac())


def _idd_ok():
    return idd_lines({32: 41.0, 13: 41.0, 50: 41.0})


BAD = {
    "gain_missing_code": ("gain", lambda: _gain_ok()[:-6]),
    "gain_garbled_line": ("gain", lambda: _gain_ok()[:10] + ["iout_re 1.0"] + _gain_ok()[10:]),
    "gain_nan": ("gain", lambda: _gain_ok()[:6] + ["iout_re = nan"] + _gain_ok()[7:]),
    "gain_repeated_name": ("gain", lambda: _gain_ok() + ["iout_re = 1.0"]),
    "gain_no_iin": ("gain", lambda: [l for l in _gain_ok() if not l.startswith("iin_ac")]),
    "gain_extra_code": ("gain", lambda: _gain_ok() + gain_lines({51: 0.0}, [51])[2:]),
    "ac_cut_short": ("ac", lambda: _ac_ok()[:-3]),
    "ac_count_wrong": ("ac", lambda: _ac_ok()[:-1] + ["* end of code 50: 7 points"]),
    "ac_garbled_row": ("ac", lambda: _ac_ok()[:5] + [" 1e4 abc 0 "] + _ac_ok()[5:]),
    "ac_missing_code": ("ac", lambda: ac_lines(default_ac(), CODES[:-1])),
    "ac_not_from_10k": ("ac", lambda: ac_lines({d: (f[1:], h[1:]) for d, (f, h)
                                                in default_ac().items()})),
    "ac_never_falls": ("ac", lambda: ac_lines({d: (grid(), [1.0 + 0j] * len(grid()))
                                               for d in CODES})),
    "idd_missing_code": ("idd", lambda: _idd_ok()[:-2]),
    "idd_negative": ("idd", lambda: idd_lines({32: -41.0, 13: -41.0, 50: -41.0})),
    "idd_empty": ("idd", lambda: []),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_missing_or_garbled_data_fail(tmp_path, capsys, case):
    bench, lines = BAD[case]
    rc, figs, err = run(tmp_path, bench, lines(), capsys)
    assert rc == 1 and figs == {}
    assert err.startswith(f"gaincell_post {bench}:") and len(err.strip().splitlines()) == 1


@pytest.mark.parametrize("bench", ["gain", "ac", "idd"])
def test_a_missing_data_file_fails(tmp_path, capsys, bench):
    assert post.main([bench, str(tmp_path / "none.txt")], {}) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no data file" in err


def test_no_signoff_folder_and_no_file_fails(capsys):
    assert post.main(["gain"], {}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_an_unknown_bench_fails(capsys):
    assert post.main(["va", "none.txt"], {}) == 1
    assert "usage" in capsys.readouterr().err


def test_a_nodeset_on_a_missing_node_fails(tmp_path, capsys):
    log = "Warning : Nodeset on non-existent node - xdut.xota.zz, ignored\n"
    rc, figs, err = run(tmp_path, "gain", _gain_ok(), capsys, log=log)
    assert rc == 1 and figs == {} and "non-existent" in err


def test_the_signoff_folder_needs_its_log(tmp_path, capsys):
    (tmp_path / "gaincell_idd.txt").write_text("\n".join(_idd_ok()) + "\n")
    assert post.main(["idd"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "no log" in capsys.readouterr().err
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    assert post.main(["idd"], {"SIGNOFF_DIR": str(tmp_path)}) == 0
    assert "idd_ua = 41" in capsys.readouterr().out


# -- thd ----------------------------------------------------------------------------------------

PEAKS = {32: (0.30e-6, -0.37e-6, 0.425, 0.477, 0.40, 0.50),
         13: (28.4e-6, -28.5e-6, 0.420, 0.480, 0.36, 0.61),
         50: (7.30e-6, -7.48e-6, 0.430, 0.470, 0.43, 0.47)}
BENCH_THD = {b["name"]: b for b in tomllib.loads(
    (ROOT / "signoff/gaincell.toml").read_text())["bench"]}["thd"]


def peaks_lines(peaks=PEAKS, codes=(32, 13, 50)):
    """The thd deck's peaks file: per code (vref_in_max_a, vref_in_min_a, fb_min_v, fb_max_v,
    iin_min_v, iin_max_v)."""
    lines = ["* gaincell thd peaks data: synthetic"]
    for d1 in codes:
        lines.append(f"code = {d1:.12e}")
        lines += [f"{name} = {value:.12e}" for name, value in zip(post.PEAK_RECORD, peaks[d1])]
    return lines


def test_thd_peaks_give_fb_at_32_and_the_vref_currents_per_code(tmp_path, capsys):
    rc, figs, _ = run(tmp_path, "thd", peaks_lines(), capsys)
    assert rc == 0
    assert figs["fb_min_v"] == pytest.approx(0.425) and figs["fb_max_v"] == pytest.approx(0.477)
    for d1, (high, low, _, _, iin_lo, iin_hi) in PEAKS.items():
        assert figs[f"vref_source_ua_d{d1}"] == pytest.approx(1e6 * high)
        assert figs[f"vref_sink_ua_d{d1}"] == pytest.approx(-1e6 * low)
        assert (figs[f"iin_min_v_d{d1}"], figs[f"iin_max_v_d{d1}"]) == pytest.approx(
            (iin_lo, iin_hi))
    assert len(figs) == 2 + 4 * len(PEAKS)


@pytest.mark.parametrize("codes", [(32, 13, 50), (50, 13, 32)])
def test_fb_is_read_at_d1_32_in_either_order(tmp_path, capsys, codes):
    """The other codes' fb swings wider; the figures are d1 = 32's wherever its record is."""
    rc, figs, _ = run(tmp_path, "thd", peaks_lines(codes=codes), capsys)
    assert rc == 0
    assert (figs["fb_min_v"], figs["fb_max_v"]) == pytest.approx((0.425, 0.477))


def test_a_vref_current_of_one_sign_gives_a_negative_sink(tmp_path, capsys):
    peaks = {**PEAKS, 50: (7.3e-6, 0.2e-6, 0.43, 0.47, 0.43, 0.47)}
    rc, figs, _ = run(tmp_path, "thd", peaks_lines(peaks), capsys)
    assert rc == 0 and figs["vref_sink_ua_d50"] == pytest.approx(-0.2)


def _peaks_ok():
    return peaks_lines()


BAD_PEAKS = {
    "missing_code": lambda: _peaks_ok()[:-7],
    "garbled_line": lambda: _peaks_ok()[:3] + ["fb_min_v 0.4"] + _peaks_ok()[3:],
    "nan": lambda: _peaks_ok()[:2] + ["vref_in_max_a = nan"] + _peaks_ok()[3:],
    "repeated_name": lambda: _peaks_ok() + ["fb_max_v = 0.5"],
    "unknown_name": lambda: _peaks_ok() + ["fb_mid_v = 0.45"],
    "least_above_greatest": lambda: peaks_lines({**PEAKS, 32: (0.3e-6, -0.37e-6, 0.48, 0.42,
                                                               0.4, 0.5)}),
    "iin_least_above_greatest": lambda: peaks_lines({**PEAKS, 13: (28.4e-6, -28.5e-6, 0.42,
                                                                   0.48, 0.61, 0.36)}),
    "empty": lambda: [],
}


@pytest.mark.parametrize("case", sorted(BAD_PEAKS))
def test_missing_or_garbled_peaks_fail(tmp_path, capsys, case):
    rc, figs, err = run(tmp_path, "thd", BAD_PEAKS[case](), capsys)
    assert rc == 1 and figs == {}
    assert err.startswith("gaincell_post thd:") and len(err.strip().splitlines()) == 1


def test_the_bench_and_its_post_agree_on_files_codes_and_frequency():
    args = shlex.split(BENCH_THD["post"])
    assert args[:2] == ["python3", "benches/thd.py"]
    assert args[args.index("--data") + 1] == schematic.THD_DATA
    assert float(args[args.index("--freq-hz") + 1]) == schematic.THD_F_HZ
    assert args[args.index("--signal") + 1] == "iout"
    second = args[args.index("&&") + 1:]
    assert second[:2] == ["python3", "benches/thd.py"]
    assert second[second.index("--data") + 1] == schematic.thd_datafile(13)
    assert second[second.index("--thd-name") + 1] == "thd_d13_pct"
    assert args[-3:] == ["python3", "benches/gaincell_post.py", "thd"]
    assert post.DATA["thd"] == schematic.PEAKS_DATA
    assert post.PEAK_CODES == schematic.PEAK_CODES and post.FB_CODE == schematic.THD_CODE
    sizes = schematic.load(ROOT)
    assert schematic.thd_input_pk_a(sizes, 32) == pytest.approx(10e-6 * 31 / 32)
    assert schematic.thd_input_pk_a(sizes, 13) * 13 / 50 == pytest.approx(10e-6)


def thd_record(h3_pct, n=None, a1=10e-6, dc=8e-8):
    """The thd deck's record: time and iout over 4 periods of 100 kHz at 10 ns from 20 us, a
    10 uA fundamental with a third harmonic h3_pct % of it; n samples (default 4000)."""
    step = 1 / (schematic.THD_F_HZ * schematic.THD_SAMPLES_PER_PERIOD)
    n = schematic.THD_RECORD_PERIODS * schematic.THD_SAMPLES_PER_PERIOD if n is None else n
    t = 20e-6 + step * np.arange(n)
    w = 2 * math.pi * schematic.THD_F_HZ * (t - 20e-6)
    x = dc - a1 * np.sin(w) + h3_pct / 100 * a1 * np.sin(3 * w + 0.7)
    lines = ["* gaincell thd data: synthetic", " time                iout               "]
    return lines + [f" {a:.12e}  {b:.12e} " for a, b in zip(t, x)]


def run_post(folder, record=None, peaks=None, log="Note: Simulation executed\n"):
    """The thd bench's post command as signoff runs it (bash -e -o pipefail, from the project
    root, SIGNOFF_DIR the run folder): (exit status, {figure: value}, stderr)."""
    for name, lines in ((schematic.THD_DATA, record), (schematic.thd_datafile(13), record),
                        (schematic.PEAKS_DATA, peaks)):
        if lines is not None:
            (folder / name).write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(log)
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", BENCH_THD["post"]], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True,
                          text=True)
    figs = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            figs[name] = float(value)
    return done.returncode, figs, done.stderr


@pytest.mark.parametrize("row, h3_pct, passes", [("thd", 0.2999, True), ("thd", 0.3001, False),
                                                 ("thd_stretch", 0.0999, True),
                                                 ("thd_stretch", 0.1001, False)])
def test_thd_just_either_side_of_its_limits(tmp_path, row, h3_pct, passes):
    rc, figs, err = run_post(tmp_path, thd_record(h3_pct), _peaks_ok())
    assert rc == 0, err
    assert figs["thd_pct"] == pytest.approx(h3_pct, abs=1e-6)
    assert figs["fund_ua"] == pytest.approx(10, rel=1e-6)
    assert (figs["thd_pct"] <= ROWS[row]["max"]) is passes
    assert figs["vref_source_ua_d13"] == pytest.approx(28.4)


BAD_RUNS = {
    "no_record": lambda: (None, _peaks_ok()),
    "no_peaks": lambda: (thd_record(0.1), None),
    "record_cut_short": lambda: (thd_record(0.1, n=3990), _peaks_ok()),
    "record_garbled": lambda: (thd_record(0.1)[:100] + [" 2.1e-05 abc "] + thd_record(0.1)[100:],
                               _peaks_ok()),
    "peaks_missing_code": lambda: (thd_record(0.1), _peaks_ok()[:-5]),
}


@pytest.mark.parametrize("case", sorted(BAD_RUNS))
def test_a_missing_or_garbled_record_fails_the_bench(tmp_path, case):
    record, peaks = BAD_RUNS[case]()
    rc, _, err = run_post(tmp_path, record, peaks)
    assert rc != 0 and err.strip()


def test_a_nodeset_on_a_missing_node_fails_the_thd_bench(tmp_path):
    log = "Warning : Nodeset on non-existent node - xdut.xota.zz, ignored\n"
    rc, _, err = run_post(tmp_path, thd_record(0.1), _peaks_ok(), log=log)
    assert rc != 0 and "non-existent" in err


def test_the_thd_sheet_holds_the_vref_ammeter_the_timing_and_the_codes():
    """The generated sheet (no xschem needed): Vrefin from vref into the cell's vref pin, the
    input's amplitude a parameter at d1 = 32's value, 4 whole periods after 2 at 10 ns, the
    record written at d1 = 32 (the row's) and 13 (its THD for information), each code's peaks
    written."""
    sizes = schematic.load(ROOT)
    sheet = schematic.bench_thd_sch(sizes, [])
    assert "name=Vrefin" in sheet and "lab=vref_pin" in sheet
    assert f".param iin_pk_a = {10e-6 * 31 / 32:.9g}" in sheet
    step_s, tstart_s, tstop_s, max_step_s = schematic.thd_timing()
    assert (step_s, tstart_s, max_step_s) == pytest.approx((10e-9, 20e-6, 2.5e-9))
    assert (tstop_s + step_s - tstart_s) * schematic.THD_F_HZ == pytest.approx(4)
    assert sheet.count(f"tran {step_s:.6g} {tstop_s:.6g} {tstart_s:.6g} {max_step_s:.6g}") == 3
    codes = [int(line.split("=")[1]) for line in sheet.splitlines()
             if line.startswith("alterparam d1_code =")]
    assert codes == [32, 13, 50]
    assert sheet.count("wrdata gaincell_thd.txt iout") == 1
    assert sheet.index("wrdata gaincell_thd.txt") < sheet.index("alterparam d1_code = 13")
    assert sheet.count("wrdata gaincell_thd_d13.txt iout") == 1
    assert sheet.index("alterparam d1_code = 13") < sheet.index("wrdata gaincell_thd_d13.txt") \
        < sheet.index("alterparam d1_code = 50")
    assert "gaincell_thd_d50" not in sheet
    assert sheet.count(">> gaincell_thd_peaks.txt") == 3


# -- noise --------------------------------------------------------------------------------------

def noise_lines(noise_na, codes=(50, 32, 13)):
    lines = ["* gaincell noise data: synthetic"]
    for d1 in codes:
        lines += [f"code = {d1:.12e}", f"onoise_total_a = {noise_na[d1] * 1e-9:.12e}"]
    return lines


@pytest.mark.parametrize("noise_na, passes", [(6.99, True), (7.01, False)])
def test_noise_just_either_side_of_its_limit(tmp_path, capsys, noise_na, passes):
    rc, figs, _ = run(tmp_path, "noise", noise_lines({50: noise_na, 32: 30.0, 13: 3.0}), capsys)
    assert rc == 0
    assert figs["noise_na"] == pytest.approx(noise_na, rel=1e-9)
    assert figs["noise_na_d32"] == pytest.approx(30.0) and figs["noise_na_d13"] == pytest.approx(3)
    assert (figs["noise_na"] <= ROWS["noise"]["max"]) is passes


@pytest.mark.parametrize("codes", [(50, 32, 13), (13, 32, 50)])
def test_noise_is_read_at_d1_50_in_either_order(tmp_path, capsys, codes):
    rc, figs, _ = run(tmp_path, "noise", noise_lines({50: 100.0, 32: 30.0, 13: 25.0}, codes),
                      capsys)
    assert rc == 0 and figs["noise_na"] == pytest.approx(100.0)


BAD_NOISE = {
    "missing_code": lambda: noise_lines({50: 100.0, 32: 30.0, 13: 25.0})[:-2],
    "zero": lambda: noise_lines({50: 0.0, 32: 30.0, 13: 25.0}),
    "negative": lambda: noise_lines({50: 100.0, 32: -30.0, 13: 25.0}),
    "garbled": lambda: noise_lines({50: 100.0, 32: 30.0, 13: 25.0})[:2] + ["onoise_total_a 1e-7"],
    "unknown_name": lambda: noise_lines({50: 100.0, 32: 30.0, 13: 25.0}) + ["inoise_total = 1"],
    "empty": lambda: [],
}


@pytest.mark.parametrize("case", sorted(BAD_NOISE))
def test_missing_or_garbled_noise_fails(tmp_path, capsys, case):
    rc, figs, err = run(tmp_path, "noise", BAD_NOISE[case](), capsys)
    assert rc == 1 and figs == {}
    assert err.startswith("gaincell_post noise:") and len(err.strip().splitlines()) == 1


def test_the_noise_bench_and_its_post_agree_on_file_and_codes():
    assert post.NOISE_CODES == schematic.NOISE_CODES and post.NOISE_CODES[0] == 50
    assert post.DATA["noise"] == schematic.NOISE_DATA
    assert (schematic.NOISE_F_START_HZ, schematic.NOISE_F_STOP_HZ) == (1e3, 1e6)


def test_the_noise_method_against_a_hand_calculation(tmp_path, capsys):
    """The bench's form on a 1 Mohm resistor from the output node to ground behind the 0 V
    ammeter Vout: its thermal noise current, integrated over 1 kHz to 1 MHz, against
    sqrt(4 k T / R x (1 MHz - 1 kHz)) at 27 C, within 1 %."""
    from weave_ladder.common import spice
    sheet = (ROOT / "xschem" / "gaincell_noise.sch").read_text()
    assert "noise v(inoise) iin dec 50 1000 1e+06" in sheet
    assert "name=Hnoise vnam=Vout value=1" in sheet
    records = []
    for d1 in post.NOISE_CODES:
        records += ["noise v(inoise) iin dec 50 1000 1e+06", f"let code = {d1}",
                    "let onoise_total_a = onoise_total",
                    f"print code onoise_total_a >> {schematic.NOISE_DATA}", "destroy all"]
    deck = "\n".join(["* the noise bench's method on a resistor", ".temp 27",
                      "Iin 0 n dc 0 ac 1", "R1 n 0 1meg", "Vout n vref 0", "Vref vref 0 0.45",
                      "Hnoise inoise 0 Vout 1", ".control", "set num_threads = 1",
                      f"echo * noise data > {schematic.NOISE_DATA}"] + records
                     + [".endc", ".end", ""])
    spice.run(deck, tmp_path, name="noise")
    (tmp_path / "post").mkdir()
    rc, figs, _ = run(tmp_path / "post", "noise",
                      (tmp_path / schematic.NOISE_DATA).read_text().splitlines(), capsys)
    hand_na = math.sqrt(4 * 1.380649e-23 * 300.15 / 1e6 * (1e6 - 1e3)) * 1e9
    assert hand_na == pytest.approx(0.1287, rel=1e-3)
    assert rc == 0 and figs["noise_na"] == pytest.approx(hand_na, rel=0.01)


# -- trim -----------------------------------------------------------------------------------------

def trim_lines(i_mid=300e-9, i_lo=5.8e-6, i_hi=-5.0e-6, t_sar=17, i_t=40e-9, t_next=18,
               i_next=-300e-9, d1=13, one_t=None, **more):
    """A routine's record (the output falls as t rises, as in the cell): t_best and t_pair as
    the deck chooses them, the drift pair at 1.1 and 1.3 V, the mid code again; one_t
    {d1: (i_one, i_one_pair)} as the deck prints them at d1 = 32."""
    best, pair = (t_sar, t_next) if abs(i_t) <= abs(i_next) else (t_next, t_sar)
    vals = {"d1": d1, "i_mid": i_mid, "i_lo": i_lo, "i_hi": i_hi, "t_sar": t_sar, "i_t": i_t,
            "t_next": t_next, "i_next": i_next, "t_best": best, "t_pair": pair, "vdd_v": 1.2,
            "i_vdd_lo": 30e-9, "i_pair_vdd_lo": -250e-9, "i_vdd_hi": 50e-9,
            "i_pair_vdd_hi": -350e-9, "i_mid_again": i_mid}
    vals.update(more)
    lines = ["* gaincell trim data: synthetic"] + [f"{k} = {v:.12e}" for k, v in vals.items()]
    for code, (a, b) in (one_t or {}).items():
        lines += [f"code = {code:.12e}", f"i_one = {a:.12e}", f"i_one_pair = {b:.12e}"]
    return lines


def one_t_flat(**special):
    """One-t records at every d1 = 13..50: 34 nA over a 340 nA gap (0.1 step), but those
    named d{D} = (i_one, i_one_pair)."""
    out = {d: (34e-9, -306e-9) for d in range(13, 51)}
    out.update({int(k[1:]): v for k, v in special.items()})
    return out


def test_trim_residual_over_the_bracketing_gap(tmp_path, capsys):
    rc, figs, _ = run(tmp_path, "trim", trim_lines(), capsys)
    assert rc == 0
    assert figs["trim_step_na"] == pytest.approx(340.0)
    assert figs["residual_steps"] == pytest.approx(40.0 / 340.0)
    assert figs["trim_code"] == 17
    # the output falls as t rises: +300 nA is cancelled toward the top code, 5.3 uA away
    assert figs["offset_over_halfrange"] == pytest.approx(300.0 / 5300.0)


@pytest.mark.parametrize("i_t, i_next, code", [(40e-9, -300e-9, 17), (250e-9, -90e-9, 18)])
def test_trim_keeps_the_smaller_residual_in_either_order(tmp_path, capsys, i_t, i_next, code):
    rc, figs, _ = run(tmp_path, "trim", trim_lines(i_t=i_t, i_next=i_next), capsys)
    assert rc == 0 and figs["trim_code"] == code
    assert figs["residual_na"] == pytest.approx(1e9 * min(i_t, i_next, key=abs))


@pytest.mark.parametrize("above_na, code, steps", [(169.9, 17, 169.9 / 340), (170.1, 18, 169.9 / 340)])
def test_trim_residual_is_at_most_half_the_gap_either_side_of_the_middle(tmp_path, capsys,
                                                                        above_na, code, steps):
    """A gap of 340 nA with zero just below and just above its middle: the nearer code is taken
    and the residual is at most half a step (the trim_residual row's 0.5)."""
    i_t = above_na * 1e-9
    rc, figs, _ = run(tmp_path, "trim", trim_lines(i_t=i_t, i_next=i_t - 340e-9), capsys)
    assert rc == 0 and figs["trim_code"] == code
    assert figs["residual_steps"] == pytest.approx(steps)
    assert figs["residual_steps"] <= ROWS["trim_residual"]["max"]


@pytest.mark.parametrize("i_mid, side", [(300e-9, 5300.0), (-300e-9, 6100.0)])
def test_trim_reach_is_the_side_that_cancels_the_offset(tmp_path, capsys, i_mid, side):
    rc, figs, _ = run(tmp_path, "trim", trim_lines(i_mid=i_mid), capsys)
    assert figs["offset_over_halfrange"] == pytest.approx(1e9 * i_mid / side)


@pytest.mark.parametrize("change, says", [
    ({"i_lo": -6e-6, "t_sar": 0, "i_t": -6e-6, "t_next": 1, "i_next": -6.3e-6,
      "i_mid": -6.5e-6}, "no bracket"),
    ({"t_sar": 31, "t_next": 31, "i_t": 100e-9, "i_next": 100e-9}, "no bracket"),
    ({"i_t": -40e-9, "i_next": 300e-9}, "no bracket"),           # steps the wrong way there
    ({"i_hi": 5.8e-6}, "does not move"),
])
def test_trim_without_a_bracket_fails(tmp_path, capsys, change, says):
    rc, figs, err = run(tmp_path, "trim", trim_lines(**change), capsys)
    assert rc == 1 and says in err and "residual_steps" not in figs


@pytest.mark.parametrize("case", ["missing", "garbled", "extra"])
def test_a_missing_or_garbled_trim_record_fails(tmp_path, capsys, case):
    lines = trim_lines()
    lines = {"missing": lines[:-1], "garbled": lines[:3] + ["i_hi 1e-6"] + lines[4:],
             "extra": lines + ["code = 13"]}[case]
    rc, figs, err = run(tmp_path, "trim", lines, capsys)
    assert rc == 1 and figs == {} and err.startswith("gaincell_post trim:")


def test_trim_drift_over_the_supply_is_over_the_pair_there(tmp_path, capsys):
    rc, figs, _ = run(tmp_path, "trim", trim_lines(), capsys)
    assert rc == 0
    assert figs["residual_vdd_1p1_steps"] == pytest.approx(30.0 / 280.0, rel=1e-5)
    assert figs["residual_vdd_1p3_steps"] == pytest.approx(50.0 / 400.0, rel=1e-5)
    assert "one_t_residual_steps" not in figs       # d1 = 13: no one-t records


@pytest.mark.parametrize("special, worst, at", [
    ({"d20": (100e-9, -240e-9), "d45": (200e-9, -1000e-9)}, 100 / 340, 20),
    ({"d20": (200e-9, -1000e-9), "d45": (100e-9, -240e-9)}, 100 / 340, 45),
])
def test_one_t_residual_is_the_worst_d1_in_either_order(tmp_path, capsys, special, worst, at):
    lines = trim_lines(d1=32, one_t=one_t_flat(**special))
    figs = post.trim_figures(*post.read_trim(lines))
    assert "error" not in figs
    assert figs["one_t_residual_steps"] == pytest.approx(worst)
    assert figs["one_t_residual_at"] == at


@pytest.mark.parametrize("i_one, over", [(170.05e-9, 1), (169.95e-9, 0)])
def test_one_t_counts_the_codes_just_past_half_a_step(tmp_path, capsys, i_one, over):
    special = {"d30": (i_one, i_one - 340e-9)}
    lines = trim_lines(d1=32, one_t=one_t_flat(**special))
    rc, figs, _ = run(tmp_path, "trim", lines, capsys)
    assert rc == 0 and figs["one_t_codes_over_half"] == over


@pytest.mark.parametrize("d1, one_t, says", [
    (32, None, "codes missing"),                            # d1 = 32 without its sweep
    (13, {13: (1e-9, -3e-7)}, "not asked for"),             # a sweep at another d1
    (32, {d: (1e-9, -3e-7) for d in range(13, 50)}, "codes missing"),   # cut short
    (32, {**{d: (1e-9, -3e-7) for d in range(13, 51)}, 40: (1e-9, 1e-9)}, "no step"),
])
def test_a_missing_or_broken_one_t_sweep_fails(tmp_path, capsys, d1, one_t, says):
    rc, figs, err = run(tmp_path, "trim", trim_lines(d1=d1, one_t=one_t), capsys)
    assert rc == 1 and says in err


@pytest.mark.parametrize("again_na, ok", [(300.03, True), (300.05, False), (299.95, False)])
def test_the_mid_code_again_must_give_the_same_output(tmp_path, capsys, again_na, ok):
    """The step is 340 nA: 1e-4 of it is 34 pA."""
    rc, figs, err = run(tmp_path, "trim", trim_lines(i_mid_again=again_na * 1e-9), capsys)
    assert (rc == 0) == ok
    if not ok:
        assert "mismatch" in err and "residual_steps" in figs


def test_a_deck_choice_other_than_the_bracket_fails(tmp_path, capsys):
    rc, figs, err = run(tmp_path, "trim", trim_lines(t_best=18, t_pair=17), capsys)
    assert rc == 1 and "t_best" in err


# -- startup ------------------------------------------------------------------------------------

def startup_lines(records, codes=(13, 32, 50)):
    """records {d1: (iout_tran, idd_tran, iout_op, idd_op)} in A."""
    lines = ["* gaincell startup data: synthetic"]
    for d1 in codes:
        lines.append(f"code = {d1:.12e}")
        lines += [f"{name} = {value:.12e}" for name, value in zip(post.STARTUP_RECORD, records[d1])]
    return lines


UP = (45e-9, 41.4e-6, 45e-9, 41.4e-6)


@pytest.mark.parametrize("iout_na, up", [(144.9, 1), (145.1, 0), (-54.9, 1), (-55.1, 0)])
def test_startup_output_just_either_side_of_100_na(tmp_path, capsys, iout_na, up):
    records = {13: UP, 32: (iout_na * 1e-9, 41.4e-6, 45e-9, 41.4e-6), 50: UP}
    rc, figs, _ = run(tmp_path, "startup", startup_lines(records), capsys)
    assert rc == 0 and figs["up_d32"] == up and figs["up_d13"] == 1
    assert figs["codes_down"] == 1 - up
    assert figs["iout_err_na_d32"] == pytest.approx(abs(iout_na - 45), rel=1e-6)


def test_a_dead_cell_whose_output_lies_near_the_offset_is_not_up(tmp_path, capsys):
    """At zero input the op's output is only the offset: a cell that stayed off gives 0 nA,
    within 100 nA of it, but draws only the bias reference."""
    records = {13: UP, 32: UP, 50: (0.0, 1.0e-6, 45e-9, 41.4e-6)}
    rc, figs, _ = run(tmp_path, "startup", startup_lines(records), capsys)
    assert rc == 0 and figs["up_d50"] == 0 and figs["codes_down"] == 1
    assert figs["idd_ua_d50"] == pytest.approx(1.0) and figs["idd_op_ua_d50"] == pytest.approx(41.4)


@pytest.mark.parametrize("case", ["missing_code", "garbled", "negative_op_supply"])
def test_missing_or_garbled_startup_data_fail(tmp_path, capsys, case):
    lines = startup_lines({13: UP, 32: UP, 50: UP})
    if case == "missing_code":
        lines = lines[:-5]
    elif case == "garbled":
        lines[3] = "iout_tran = 4.5e-08.1"
    else:
        lines = startup_lines({13: UP, 32: UP, 50: (45e-9, 41.4e-6, 45e-9, -41.4e-6)})
    rc, figs, err = run(tmp_path, "startup", lines, capsys)
    assert rc == 1 and figs == {}
    assert err.startswith("gaincell_post startup:")


def test_the_startup_bench_and_its_post_agree_on_file_and_codes():
    assert post.STARTUP_CODES == schematic.STARTUP_CODES
    assert post.DATA["startup"] == schematic.STARTUP_DATA
