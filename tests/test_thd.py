"""THD by coherent FFT (benches/thd.py) and the generated dac6 lin bench."""
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from weave_ladder.common.sizes import load_sizes
from weave_ladder.divider import schematic

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "thd.py"

_spec = importlib.util.spec_from_file_location("thd", SCRIPT)
thd = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(thd)

LIMIT_PCT = {row["name"]: row["max"] for row in tomllib.loads(
    (ROOT / "signoff/dac6.limits.toml").read_text())["spec"]}["lin_thd"]

F_HZ = 100e3
A1 = 5e-6            # fundamental amplitude, A (the lin bench's out current at code 32)
PERIODS = 4
SAMPLES = 1000       # a period


def record(harmonics=None, periods=PERIODS, samples=SAMPLES, n=None, step_scale=1.0,
           dc=3e-9, t0=20e-6):
    """(time, signal) of A1 sin plus harmonics {k: fraction of A1}, n samples (default a whole
    number of periods) at a step of step_scale x period / samples."""
    step = step_scale / (F_HZ * samples)
    n = periods * samples if n is None else n
    t = t0 + step * np.arange(n)
    w = 2 * math.pi * F_HZ * (t - t0)
    x = dc + A1 * np.sin(w)
    for k, frac in (harmonics or {}).items():
        x = x + frac * A1 * np.sin(k * w + 0.3 * k)
    return t, x


def write(path, t, x, names=("time", "iout")):
    """A record file as the deck's echo and ngspice's wrdata write it."""
    lines = ["* lin data: synthetic", f" {names[0]}   {names[1]}"]
    lines += [f" {a:.15e}  {b:.15e}" for a, b in zip(t, x)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys, freq_hz=F_HZ, extra=()):
    """The post entry on a file: (exit status, {figure: value}, stderr)."""
    rc = thd.main(["--data", str(path), "--freq-hz", str(freq_hz), *extra], {})
    out, err = capsys.readouterr()
    figs = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figs[name] = float(value)
    return rc, figs, err


def thd_of(t, x):
    periods = thd.record_periods(t, F_HZ)
    return thd.thd_pct(thd.harmonic_amplitudes(x, periods))


# --- known harmonics ------------------------------------------------------------------------

def test_the_thd_figure_takes_its_name(tmp_path, capsys):
    rc, figs, err = run(write(tmp_path / "r.txt", *record({3: 0.02})), capsys,
                        extra=["--thd-name", "thd_d13_pct", "--amp-name", "fund_ua_d13"])
    assert rc == 0, err
    assert figs == {"thd_d13_pct": pytest.approx(2.0, abs=1e-6),
                    "fund_ua_d13": pytest.approx(5.0, abs=1e-6)}


@pytest.mark.parametrize("k", [2, 3])
def test_one_percent_harmonic_reads_one_percent(tmp_path, capsys, k):
    rc, figs, err = run(write(tmp_path / "r.txt", *record({k: 0.01})), capsys)
    assert rc == 0, err
    assert figs["thd_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figs["fund_ua"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("h2, h3", [(0.01, 0.005), (0.005, 0.01)])
def test_two_harmonics_either_order(h2, h3):
    # sqrt(1^2 + 0.5^2) = sqrt(1.25) = 1.1180340 %
    assert thd_of(*record({2: h2, 3: h3})) == pytest.approx(math.sqrt(1.25), abs=1e-6)


@pytest.mark.parametrize("k, counted", [(10, True), (11, False)])
def test_harmonics_2_to_10_count(k, counted):
    assert thd_of(*record({k: 0.01})) == pytest.approx(1.0 if counted else 0.0, abs=1e-6)


def test_dc_and_a_clean_sine_give_no_thd():
    assert thd_of(*record(dc=1e-6)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("pct, past", [(0.099, False), (0.101, True)])
def test_thd_at_the_rows_limit(tmp_path, capsys, pct, past):
    rc, figs, _ = run(write(tmp_path / "r.txt", *record({3: pct / 100})), capsys)
    assert rc == 0
    assert figs["thd_pct"] == pytest.approx(pct, abs=1e-6)
    assert (figs["thd_pct"] > LIMIT_PCT) is past


# --- records that are not a whole number of periods at a fixed step -------------------------

@pytest.mark.parametrize("n", [PERIODS * SAMPLES - 1, PERIODS * SAMPLES + 1])
def test_record_one_sample_short_or_long_fails(tmp_path, capsys, n):
    # one sample long: the sample that closes the last period is in the record
    rc, figs, err = run(write(tmp_path / "r.txt", *record({2: 0.01}, n=n)), capsys)
    assert rc == 1 and figs == {} and "not a whole number" in err
    assert err.count("\n") == 1


@pytest.mark.parametrize("off_periods, refused", [(0.5e-6, False), (2e-6, True)])
def test_record_length_tolerance(off_periods, refused):
    # the step stretched so that the record is PERIODS + off_periods periods long
    t, _ = record(step_scale=1 + off_periods / PERIODS)
    if refused:
        with pytest.raises(thd.RecordError, match="not a whole number"):
            thd.record_periods(t, F_HZ)
    else:
        assert thd.record_periods(t, F_HZ) == PERIODS


@pytest.mark.parametrize("off, refused", [(0.5e-6, False), (2e-6, True)])
def test_one_uneven_step(off, refused):
    t, _ = record()
    step = t[1] - t[0]
    t = t.copy()
    t[1000:] += off * step         # the step from sample 999 to 1000 longer by off
    if refused:
        with pytest.raises(thd.RecordError, match="between samples 999 and 1000"):
            thd.record_periods(t, F_HZ)
    else:
        assert thd.record_periods(t, F_HZ) == PERIODS


def test_steps_of_a_raw_transient_fail(tmp_path, capsys):
    # the transient's own time points (not linearized): steps of varying length
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(0.5, 1.5, PERIODS * SAMPLES)) / (F_HZ * SAMPLES)
    x = A1 * np.sin(2 * math.pi * F_HZ * t)
    rc, figs, err = run(write(tmp_path / "r.txt", t, x), capsys)
    assert rc == 1 and figs == {} and "non-uniform time step" in err


@pytest.mark.parametrize("samples, refused", [(20, True), (21, False)])
def test_too_few_samples_a_period_for_harmonic_10(samples, refused):
    t, x = record({10: 0.01}, samples=samples)
    if refused:
        with pytest.raises(thd.RecordError, match="too few for harmonic 10"):
            thd.record_periods(t, F_HZ)
    else:
        assert thd_of(t, x) == pytest.approx(1.0, abs=1e-6)


def test_zero_fundamental_fails():
    t, _ = record()
    with pytest.raises(thd.RecordError, match="fundamental is zero"):
        thd.thd_pct(thd.harmonic_amplitudes(np.zeros_like(t), PERIODS))


# --- missing and garbled files --------------------------------------------------------------

def _fails(capsys, path, words):
    rc, figs, err = run(path, capsys)
    assert rc == 1 and figs == {}
    assert words in err and err.count("\n") == 1


def test_missing_file_fails(tmp_path, capsys):
    _fails(capsys, tmp_path / "none.txt", "no data file")


@pytest.mark.parametrize("text, words", [("", "empty"), ("* only a comment\n\n", "empty"),
                                         (" time  iout\n", "no samples")])
def test_empty_file_fails(tmp_path, capsys, text, words):
    path = tmp_path / "r.txt"
    path.write_text(text)
    _fails(capsys, path, words)


@pytest.mark.parametrize("garbled, words", [
    (" 2.5e-05  1.2e-06 A", ":502: 3 fields"),
    (" 2.5e-05", ":502: 1 fields"),
    (" 2.5e-05  1.2e-0x6", ":502: not a number"),
    (" 2.5e-05  nan", ":502: value is not finite"),
    ("Error: no such vector iout", ":502: 5 fields")])
def test_garbled_line_fails(tmp_path, capsys, garbled, words):
    path = write(tmp_path / "r.txt", *record())
    lines = path.read_text().splitlines()
    lines[501] = garbled
    path.write_text("\n".join(lines) + "\n")
    _fails(capsys, path, words)


def test_missing_column_fails(tmp_path, capsys):
    _fails(capsys, write(tmp_path / "r.txt", *record(), names=("time", "iout2")),
           "no column iout")


def test_repeated_column_name_fails(tmp_path, capsys):
    _fails(capsys, write(tmp_path / "r.txt", *record(), names=("iout", "iout")),
           "repeated column name")


def test_post_script_reads_signoff_dir(tmp_path):
    write(tmp_path / "dac6_lin.txt", *record({2: 0.01}))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    res = subprocess.run([sys.executable, str(SCRIPT), "--data", "dac6_lin.txt",
                          "--freq-hz", "100e3"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    assert [l.split(" = ")[0] for l in res.stdout.splitlines()] == ["thd_pct", "fund_ua"]


def test_relative_path_without_signoff_dir_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = subprocess.run([sys.executable, str(SCRIPT), "--data", "dac6_lin.txt",
                          "--freq-hz", "100e3"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 1 and res.stdout == "" and "SIGNOFF_DIR" in res.stderr


@pytest.mark.parametrize("argv", [[], ["--data", "x.txt"], ["--data", "x", "--freq-hz", "a"]])
def test_bad_arguments_fail_in_one_line(capsys, argv):
    assert thd.main(argv, {"SIGNOFF_DIR": "/nonexistent"}) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1


# --- one point against ngspice's fourier ----------------------------------------------------

FOURIER_DECK = """* thd check: 1 mA at 100 kHz with 1 % second and 0.5 % third harmonic into 1 kohm
I1 0 a sin(0 1m 100k)
I2 0 a sin(0 10u 200k 0 0 30)
I3 0 a sin(0 5u 300k 0 0 60)
R1 a 0 1k
.control
set numdgt = 15
set wr_vecnames
set wr_singlescale
tran 10n 29.99u 10u 2.5n
fourier 100k v(a)
linearize
let va = v(a)
wrdata rec.txt va
.endc
.end
"""


def test_against_ngspice_fourier(tmp_path):
    """ngspice's fourier (harmonics 2 to 9 of the last period) and this FFT on the same
    transient: 1.118 % (sqrt(1^2 + 0.5^2)) and a 1 V fundamental, each within 0.1 %, so that
    a factor of 2 (or amplitudes added as powers: 1.25 %) can't pass."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: the comparison can't run"
    (tmp_path / "check.sp").write_text(FOURIER_DECK)
    res = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert res.returncode == 0, res.stderr[-2000:]
    m = re.search(r"Fourier analysis for v\(a\):\s*No\. Harmonics: 10, THD: (\S+) %", res.stdout)
    assert m, "no fourier THD in ngspice's output"
    fourier_pct = float(m.group(1))
    fund = re.search(r"^\s*1\s+100000\s+(\S+)", res.stdout, flags=re.M)
    assert fund, "no fundamental in ngspice's fourier table"
    ours_pct, ours_fund = thd.measure(tmp_path / "rec.txt", F_HZ, "time", "va")
    assert ours_pct == pytest.approx(fourier_pct, rel=1e-3)
    assert ours_pct == pytest.approx(math.sqrt(1.25), rel=1e-3)
    assert ours_fund == pytest.approx(float(fund.group(1)), rel=1e-3)
    assert ours_fund == pytest.approx(1.0, rel=1e-3)


# --- the generated bench --------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_text():
    return schematic.bench_lin_sch(load_sizes(ROOT / "designs/dac6/sizes.toml"), "dac6")


def test_bench_says_what_it_measures(bench_text):
    lines = bench_text.splitlines()
    assert lines[1].startswith(
        "* Generated by `weave-ladder schematic dac6` from designs/dac6/sizes.toml")
    title = next(l for l in lines if l.startswith("T {"))
    assert "THD" in title and "code 32" in title


def test_bench_supply_is_vdd_with_the_kits_tt_block(bench_text):
    start = bench_text.index("{name=MODEL")
    end = bench_text.index('"}', start)
    value = bench_text[bench_text.index('value="', start) + 7:end]
    assert [l for l in value.splitlines() if l and not l.startswith("*")] == [
        ".lib cornerMOSlv.lib mos_tt", ".param vdd = 1.2"]
    assert "1.2" not in (bench_text[:start] + bench_text[end:]).split("\n", 1)[1]


def test_bench_sources_code_32_and_sine_without_bias(bench_text):
    assert '{name=Iin value="dc 0 sin(0 10u 100k)"}' in bench_text
    assert r"{name=Vb5 value=\{vdd\} " in bench_text
    for k in range(5):
        assert f"{{name=Vb{k} value=0 " in bench_text
    assert "{name=Vout savecurrent=false}" in bench_text
    assert "{name=Vdump savecurrent=false}" in bench_text


def test_bench_record_is_whole_periods_at_a_fixed_step(bench_text):
    ctl = bench_text[bench_text.index(".control"):bench_text.index(".endc")]
    tran = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", ctl, flags=re.M)
    step, tstop, tstart, max_step = (float(v) for v in tran.groups())
    assert step == pytest.approx(10e-9) and max_step == pytest.approx(2.5e-9)
    assert tstart == pytest.approx(2 / F_HZ)
    # ngspice's linearize keeps int((tstop - tstart) / step + 1.5) samples from tstart
    n = int((tstop - tstart) / step + 1.5)
    assert n == 4000 and n * step * F_HZ == pytest.approx(4, abs=1e-9)
    t = tstart + step * np.arange(n)
    assert thd.record_periods(t, F_HZ) == 4
    assert ctl.index("tran") < ctl.index("linearize") < ctl.index("wrdata dac6_lin.txt iout")
    assert "let iout = i(vout)" in ctl and "set wr_vecnames" in ctl


def test_signoff_post_reads_what_the_deck_writes(bench_text):
    conf = tomllib.loads((ROOT / "signoff/dac6.toml").read_text())
    lin = [b for b in conf["bench"] if b["name"] == "lin"]
    assert len(lin) == 1 and lin[0]["deck"] == "build/netlist/dac6_lin.spice"
    post = lin[0]["post"].split()
    assert post[:2] == ["python3", "benches/thd.py"]
    args = dict(zip(post[2::2], post[3::2]))
    assert args["--data"] == "dac6_lin.txt" and "dac6_lin.txt" in bench_text
    assert float(args["--freq-hz"]) == F_HZ and args["--signal"] == "iout"
    assert {"committed": "xschem/dac6_lin.sch", "built": "build/xschem/dac6_lin.sch"} in \
        conf["rebuilt"]
