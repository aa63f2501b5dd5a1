"""dac6 dc bench: benches/dac6_dc.py on synthetic data, and the generated bench."""
import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from weave_ladder.common.sizes import load_sizes
from weave_ladder.divider.schematic import bench_dc_sch

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dac6_dc.py"

_spec = importlib.util.spec_from_file_location("dac6_dc", SCRIPT)
dac6_dc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dac6_dc)

LIMITS = {row["name"]: row["max"]
          for row in tomllib.loads((ROOT / "signoff/dac6.limits.toml").read_text())["spec"]}

I1_A = 10e-6          # the bench's second input current; the first is 0
OFFSET_A = 20e-9      # a zero-input output current, the same at every code unless given


def ideal_f():
    return [d / 64 for d in range(64)]


def data_lines(f, offsets_a=None, codes=None):
    """Data file lines as the deck's ngspice print writes them, for ratios f[d]."""
    offsets_a = offsets_a or {}
    lines = ["* dac6 dc data: synthetic", f"iin_i0 = {0.0:.12e}", f"iin_i1 = {I1_A:.12e}"]
    for d in range(64) if codes is None else codes:
        off = offsets_a.get(d, OFFSET_A)
        lines += [f"code = {d:.12e}",
                  f"iout_i0 = {off:.12e}",
                  f"idump_i0 = {5e-9:.12e}",
                  f"iout_i1 = {off + f[d] * I1_A:.12e}",
                  f"idump_i1 = {5e-9 + (1 - f[d]) * I1_A:.12e}"]
    return lines


def run(tmp_path, lines, capsys):
    """Run the script's main on a data file; (exit status, {figure: value}, stderr)."""
    path = tmp_path / "dac6_dc.txt"
    path.write_text("\n".join(lines) + "\n")
    rc = dac6_dc.main(["dac6_dc.py", str(path)], {})
    out, err = capsys.readouterr()
    figs = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figs[name] = float(value)
    return rc, figs, err


def with_ratio_db(f, d, err_db):
    f = list(f)
    f[d] = f[d] * 10 ** (err_db / 20)
    return f


def with_lsb(f, d, err_lsb):
    f = list(f)
    f[d] = f[d] + err_lsb / 64
    return f


# --- each row's figure just inside and just past its limit ----------------------------------

@pytest.mark.parametrize("err_db, past", [(0.099, False), (0.101, True), (-0.101, True)])
def test_ratio_err_at_limit(tmp_path, capsys, err_db, past):
    rc, figs, _ = run(tmp_path, data_lines(with_ratio_db(ideal_f(), 20, err_db)), capsys)
    assert rc == 0
    assert figs["ratio_err_db"] == pytest.approx(abs(err_db), abs=1e-5)
    assert (figs["ratio_err_db"] > LIMITS["ratio_err"]) is past
    assert figs["dnl_lsb"] < LIMITS["dnl"] and figs["inl_lsb"] < LIMITS["inl"]


@pytest.mark.parametrize("d, counted", [(12, False), (13, True), (50, True), (51, False)])
def test_ratio_err_counts_only_codes_13_to_50(d, counted):
    f = with_ratio_db(ideal_f(), d, 0.2)
    assert dac6_dc.ratio_err_db(f) == pytest.approx(0.2 if counted else 0.0, abs=1e-9)


@pytest.mark.parametrize("err_lsb, past", [(0.349, False), (0.351, True), (-0.351, True)])
def test_dnl_at_limit(tmp_path, capsys, err_lsb, past):
    # one code off by err_lsb: the steps into and out of it are 1 + err and 1 - err LSB
    rc, figs, _ = run(tmp_path, data_lines(with_lsb(ideal_f(), 32, err_lsb)), capsys)
    assert rc == 0
    assert figs["dnl_lsb"] == pytest.approx(abs(err_lsb), abs=1e-5)
    assert (figs["dnl_lsb"] > LIMITS["dnl"]) is past
    assert figs["ratio_err_db"] < LIMITS["ratio_err"] and figs["inl_lsb"] < LIMITS["inl"]


@pytest.mark.parametrize("d", [0, 63])
def test_dnl_and_inl_count_the_end_codes(d):
    # code 0 enters only the step 0 -> 1, code 63 only the step 62 -> 63
    f = with_lsb(ideal_f(), d, 0.3)
    assert dac6_dc.dnl_lsb(f) == pytest.approx(0.3, abs=1e-9)
    assert dac6_dc.inl_lsb(f) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("inl_end, past", [(0.499, False), (0.501, True), (-0.501, True)])
def test_inl_at_limit(tmp_path, capsys, inl_end, past):
    # a gain error g: 64 F(d) = d (1 + g), worst INL at d = 63 is 63 g; DNL is g everywhere
    g = inl_end / 63
    rc, figs, _ = run(tmp_path, data_lines([d / 64 * (1 + g) for d in range(64)]), capsys)
    assert rc == 0
    assert figs["inl_lsb"] == pytest.approx(abs(inl_end), abs=1e-5)
    assert (figs["inl_lsb"] > LIMITS["inl"]) is past
    assert figs["ratio_err_db"] < LIMITS["ratio_err"] and figs["dnl_lsb"] < LIMITS["dnl"]


# --- the worst of two unequal errors, in both orders -----------------------------------------

@pytest.mark.parametrize("first, second", [(0.05, -0.08), (-0.08, 0.05)])
def test_ratio_err_worst_either_order(first, second):
    f = with_ratio_db(with_ratio_db(ideal_f(), 20, first), 40, second)
    assert dac6_dc.ratio_err_db(f) == pytest.approx(0.08, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.1, -0.25), (-0.25, 0.1)])
def test_dnl_and_inl_worst_either_order(first, second):
    f = with_lsb(with_lsb(ideal_f(), 10, first), 50, second)
    assert dac6_dc.dnl_lsb(f) == pytest.approx(0.25, abs=1e-9)
    assert dac6_dc.inl_lsb(f) == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("first, second", [(-30e-9, 20e-9), (20e-9, -30e-9)])
def test_offset_largest_magnitude_signed_either_order(tmp_path, capsys, first, second):
    rc, figs, _ = run(tmp_path, data_lines(ideal_f(), {5: first, 60: second}), capsys)
    assert rc == 0 and figs["offset_na"] == pytest.approx(-30.0, abs=1e-6)


# --- one point against a hand calculation ----------------------------------------------------

def test_one_point_by_hand(tmp_path, capsys):
    # Code 13 with I0 = 0, I1 = 10 uA, Iout(13, I0) = 20 nA, Iout(13, I1) = 2.05 uA:
    #   F(13) = (2.05e-6 - 20e-9) / (10e-6 - 0) = 2.03e-6 / 10e-6 = 0.203
    #   ideal 13 / 64 = 0.203125; F / ideal = 0.203 / 0.203125 = 0.99938462
    #   ln(0.99938462) = -0.00061538 - 0.00061538^2 / 2 = -0.00061557
    #   20 log10 = 20 x (-0.00061557 / 2.302585) = 20 x (-0.00026734) = -0.0053468 dB
    #   INL at 13: 64 x 0.203 - 13 = 12.992 - 13 = -0.008 LSB; DNL: steps 12->13 and
    #   13->14 are 0.992 and 1.008 LSB, so 0.008 LSB. Every other code is ideal.
    f = ideal_f()
    f[13] = (2.05e-6 - OFFSET_A) / I1_A
    assert f[13] == pytest.approx(0.203, rel=1e-12)
    rc, figs, _ = run(tmp_path, data_lines(f), capsys)
    assert rc == 0
    assert figs["ratio_err_db"] == pytest.approx(0.005347, abs=2e-6)
    assert figs["inl_lsb"] == pytest.approx(0.008, abs=2e-6)
    assert figs["dnl_lsb"] == pytest.approx(0.008, abs=2e-6)
    assert figs["offset_na"] == pytest.approx(20.0, abs=1e-6)


# --- bad data: a message on stderr, a non-zero exit and no figure ----------------------------

def _fails(tmp_path, capsys, lines, words):
    rc, figs, err = run(tmp_path, lines, capsys)
    assert rc != 0 and figs == {}
    assert words in err


def test_missing_file_fails(tmp_path, capsys):
    rc = dac6_dc.main(["dac6_dc.py", str(tmp_path / "none.txt")], {})
    out, err = capsys.readouterr()
    assert rc != 0 and out == "" and "no data file" in err


@pytest.mark.parametrize("garbled", ["iout_i1 = 1.5e-06 A", "iout_i1 = ", "iout_i1 = nan"])
def test_garbled_line_fails(tmp_path, capsys, garbled):
    lines = data_lines(ideal_f())
    lines[3 + 5 * 7 + 3] = garbled   # code 7's iout_i1: line 42 (3 header lines, 5 a code)
    rc, figs, err = run(tmp_path, lines, capsys)
    assert rc != 0 and figs == {} and ":42:" in err


def test_line_without_equals_fails(tmp_path, capsys):
    lines = data_lines(ideal_f())
    lines.insert(30, "Error: no such vector iout_i1")
    _fails(tmp_path, capsys, lines, "not a 'name = value' line")


def test_missing_code_fails(tmp_path, capsys):
    _fails(tmp_path, capsys, data_lines(ideal_f(), codes=[d for d in range(64) if d != 37]),
           "codes missing: [37]")


def test_repeated_code_fails(tmp_path, capsys):
    _fails(tmp_path, capsys, data_lines(ideal_f(), codes=list(range(64)) + [5]),
           "code 5 repeated")


def test_incomplete_code_fails(tmp_path, capsys):
    _fails(tmp_path, capsys, data_lines(ideal_f())[:-1], "code 63 lacks idump_i1")


def test_unknown_name_fails(tmp_path, capsys):
    lines = data_lines(ideal_f())
    lines.insert(10, "iout_i2 = 1.0e-06")
    _fails(tmp_path, capsys, lines, "unknown name")


def test_equal_input_currents_fail(tmp_path, capsys):
    lines = data_lines(ideal_f())
    lines[2] = f"iin_i1 = {0.0:.12e}"
    _fails(tmp_path, capsys, lines, "equal")


@pytest.mark.parametrize("value", [0.0, 63.0, 13.0, 13 + 5e-10])
def test_code_in_range_passes(value):
    assert dac6_dc._code_of(value, "x") == round(value)


@pytest.mark.parametrize("value", [64.0, -1.0, 13.5, 13 + 2e-9])
def test_code_out_of_range_or_not_whole_fails(value):
    with pytest.raises(dac6_dc.DataError, match="not a whole number in 0..63"):
        dac6_dc._code_of(value, "x")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_code_not_finite_fails(value):
    with pytest.raises(dac6_dc.DataError, match="not a finite number"):
        dac6_dc._code_of(value, "x")


def _read_fails(lines, words):
    with pytest.raises(dac6_dc.DataError, match=words):
        dac6_dc.read_data(lines)


@pytest.mark.parametrize("name", ["iin_i0", "iin_i1"])
def test_repeated_header_fails(name):
    lines = data_lines(ideal_f())
    lines.insert(3, f"{name} = {I1_A:.12e}")
    _read_fails(lines, f"data:4: {name} repeated or after the first code")


@pytest.mark.parametrize("at", [8, len(data_lines(ideal_f()))])   # in code 0, after code 63
def test_header_after_the_first_code_fails(at):
    lines = data_lines(ideal_f())
    del lines[1]                                          # iin_i0 only after the codes
    lines.insert(at - 1, f"iin_i0 = {0.0:.12e}")
    _read_fails(lines, "iin_i0 repeated or after the first code")


def test_record_before_the_first_code_fails():
    lines = data_lines(ideal_f())
    lines.insert(3, f"iout_i0 = {OFFSET_A:.12e}")
    _read_fails(lines, "data:4: iout_i0 before the first code")


@pytest.mark.parametrize("name", ["iin_i0", "iin_i1"])
def test_missing_input_current_fails(name):
    _read_fails([l for l in data_lines(ideal_f()) if not l.startswith(name)], f"no {name}")


def test_empty_file_fails(tmp_path, capsys):
    _read_fails([], "no iin_i0")
    _read_fails(["* only a comment", ""], "no iin_i0")
    _fails(tmp_path, capsys, [], "no iin_i0")


@pytest.mark.parametrize("at,value", [(1, "-inf"), (3, "inf"), (4, "inf"), (8, "-inf")])
def test_infinite_value_fails(at, value):
    """iin_i0, code 0's code line, its iout_i0 and its idump_i1, each infinite."""
    lines = data_lines(ideal_f())
    lines[at] = lines[at].split(" = ")[0] + f" = {value}"
    _read_fails(lines, f"data:{at + 1}: value is not finite")


def test_ratio_not_positive_fails(tmp_path, capsys):
    f = ideal_f()
    f[20] = -0.01
    _fails(tmp_path, capsys, data_lines(f), "F(20)")


def test_post_script_reads_signoff_dir(tmp_path):
    (tmp_path / "dac6_dc.txt").write_text("\n".join(data_lines(ideal_f())) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    res = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    names = [line.split(" = ")[0] for line in res.stdout.splitlines()]
    assert names == ["ratio_err_db", "dnl_lsb", "inl_lsb", "offset_na"]


def test_post_script_without_data_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=env,
                         capture_output=True, text=True)
    assert res.returncode != 0 and res.stdout == "" and "SIGNOFF_DIR" in res.stderr


# --- the generated bench ---------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_text():
    return bench_dc_sch(load_sizes(ROOT / "designs/dac6/sizes.toml"), "dac6")


def model_block(text):
    """(the MODEL element's SPICE lines, the sheet without it)."""
    start = text.index("C {code_shown.sym} 800 -300 0 0 {name=MODEL")
    end = text.index('"}\n', start) + 3
    block = text[start:end]
    value = block[block.index('value="') + 7:-3]
    return ([l for l in value.splitlines() if l.strip() and not l.startswith("*")],
            text[:start] + text[end:])


def _instances(text):
    """One-line instances: [(symbol, x, y, attributes)]."""
    pat = re.compile(r"^C \{(\S+)\} (-?\d+) (-?\d+) \d \d \{(.*)\}$")
    return [(m[1], int(m[2]), int(m[3]), m[4]) for m in map(pat.match, text.splitlines()) if m]


def _net_at(insts, x, y):
    nets = [re.search(r"lab=(\S+)", a)[1] for s, ix, iy, a in insts
            if s in ("lab_pin.sym", "gnd.sym") and (ix, iy) == (x, y)]
    assert len(nets) == 1, (x, y, nets)
    return nets[0]


def _source(insts, name):
    found = [(s, x, y, a) for s, x, y, a in insts if re.search(rf"\bname={name}\b", a)]
    assert len(found) == 1, name
    return found[0]


def test_bench_ammeters_hold_out_and_dump_at_vref(bench_text):
    insts = _instances(bench_text)
    for name, pin in (("Vout", "out"), ("Vdump", "dump")):
        sym, x, y, _ = _source(insts, name)
        assert sym == "ammeter.sym"
        assert (_net_at(insts, x, y - 30), _net_at(insts, x, y + 30)) == (pin, "vref")
    sym, x, y, attrs = _source(insts, "Vref")
    vref = tomllib.loads((ROOT / "designs" / "dac6" / "sizes.toml").read_text())["vref"]["v"]
    assert sym == "vsource.sym" and f"value={vref:g} " in attrs
    assert (_net_at(insts, x, y - 30), _net_at(insts, x, y + 30)) == ("vref", "GND")


def test_bench_supply_cell_and_input(bench_text):
    insts = _instances(bench_text)
    sym, x, y, attrs = _source(insts, "Vdd")
    assert r"value=\{vdd\}" in attrs and _net_at(insts, x, y - 30) == "vdd"
    assert any(s == "wl_dac6.sym" and "name=xdut" in a for s, _, _, a in insts)
    sym, x, y, attrs = _source(insts, "Iin")
    assert sym == "isource.sym" and " 2 0 {name=Iin" in bench_text   # turned: 'm' pin on top
    assert _net_at(insts, x, y - 30) == "in"
    _, rest = model_block(bench_text)
    assert ".param vdd" not in rest and ".lib" not in rest


def test_bench_control_loops_all_codes_in_one_run(bench_text):
    ctl = bench_text[bench_text.index(".control"):bench_text.index(".endc")]
    assert "set numdgt = 12" in ctl
    assert ctl.index("op\n") < ctl.index("let const.vdd_v = v(vdd)") < ctl.index("while")
    assert "let code = 0\n" in ctl and "while code < 64\n" in ctl
    assert "let const.code = code + 1\n" in ctl
    assert ctl.count("\nend\n") == 1 and "reset" not in ctl
    for k in range(6):
        assert f"alter vb{k} dc = vdd_v * bit{k}\n" in ctl
    assert "alter iin dc = iin_i0" in ctl and "alter iin dc = iin_i1" in ctl
    assert ctl.count("> dac6_dc.txt") - ctl.count(">> dac6_dc.txt") == 1
    assert ctl.index("echo") < ctl.index(">> dac6_dc.txt")


def test_bench_carries_the_kits_tt_block_and_no_other_supply(bench_text):
    block, rest = model_block(bench_text)
    assert block == [".lib cornerMOSlv.lib mos_tt", ".param vdd = 1.2"]
    first, rest = rest.split("\n", 1)
    assert first.startswith("v {xschem version=")       # file_version=1.2 is xschem's format
    assert "1.2" not in rest
    assert bench_text.splitlines()[1].startswith(
        "* Generated by `weave-ladder schematic dac6` from designs/dac6/sizes.toml")


# --- an operating point that did not settle ---------------------------------------------------

@pytest.mark.parametrize("lost_a, fails", [(0.99e-8, False), (1.01e-8, True), (-1.01e-8, True),
                                           (0.78e-6, True)])
def test_out_and_dump_must_carry_the_input_step(tmp_path, capsys, lost_a, fails):
    """Seen at ss -40 C, 1.08 V (the crossings): at code 13 the op at 10 uA ended by ngspice's
    transient fallback with 0.78 uA missing from out + dump. KCL_REL is 0.1 % of the step."""
    lines = data_lines(ideal_f())
    k = lines.index(f"code = {13:.12e}")
    name, value = lines[k + 4].split(" = ")
    assert name == "idump_i1"
    lines[k + 4] = f"idump_i1 = {float(value) - lost_a:.12e}"
    rc, figs, err = run(tmp_path, lines, capsys)
    if fails:
        assert rc == 1 and figs == {} and "code 13" in err and "did not settle" in err
    else:
        assert rc == 0 and figs["ratio_err_db"] < 0.01
