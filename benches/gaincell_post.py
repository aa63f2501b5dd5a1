"""The gain cell's benches gain, ac, idd, thd, noise, trim and startup: figures from the data
their decks wrote.

Prints, in the units of the specification rows (the gain cell's locked limits):

    gain   gain_err_db  worst |G(d1) - 20 log10(d1 / d2)| over d1 = 13..50, G = 20 log10 |Iout /
                        Iin| at 10 kHz and d2 = 63 - d1 (rows gain_err)
           step_min_db  the smallest signed step G(d1 + 1) - G(d1) over d1 = 13..49: a step down
                        is negative (rows step, step_mc; design review DR-05)
    ac     bw_mhz       the first frequency above 10 kHz where |Iout / Iin| at d1 = 50 falls 3 dB
                        below its 10 kHz value, in log f and dB between points (row bw)
           peaking_db   the worst rise of |Iout / Iin| above its 10 kHz value over every code
                        d1 = 13..50, 0 where it only falls (row peaking)
    idd    idd_ua       the supply current -i(Vdd), the bias reference included, the worst of
                        d1 = 32, 13 and 50 (row idd)
    thd    fb_min_v     the least and the greatest v(xdut.fb), CD2's input node, over the
           fb_max_v     record at d1 = 32 (10 uA peak out at 100 kHz; design review DR-09)
           vref_source_ua_dN  the most positive current into the cell's vref pin over the record
                        at d1 = N (13, 32, 50; 10 uA peak out at each): the peak current that
                        vref must source
           vref_sink_ua_dN    minus the most negative one: the peak current that vref must sink
                        (either negative where the current never flows that way)
           iin_min_v_dN, iin_max_v_dN  the least and the greatest v(iin), CD1's input node, at
                        d1 = N (its window at d1 = 13, 38.5 uA peak in)
    noise  noise_na     the output noise current, rms from 1 kHz to 1 MHz (ngspice's
                        onoise_total of 1 ohm x i(Vout)), at d1 = 50, nA (stretch row noise)
           noise_na_dN  the same at d1 = N (32, 13), for information
    trim   residual_steps  after the routine (successive approximation on t, then the code found
                        or the one above, whichever leaves less), |residual| over the trim step
                        measured there: the gap between the two codes that bracket zero, t and
                        t + 1 (rows trim_residual, trim_residual_mc; design review DR-16)
           offset_over_halfrange  the untrimmed output offset (t at the mid code) over the trim's
                        reach on the side that cancels it (the output at t = 0 or at the top
                        code less the untrimmed one), signed as the offset (row trim_range)
           offset_na, trim_code, residual_na, trim_step_na  for information
           residual_vdd_1p1_steps, residual_vdd_1p3_steps  the code found, at vdd 1.1 and 1.3 V:
                        |output| over the gap to the other code of the bracketing pair there
                        (the supply's drift of a trim made at the run's vdd), for information
           one_t_residual_steps  at d1 = 32 only: the worst over d1 = 13..50 of |output| over
                        the gap to the pair's other code, with the code found at d1 = 32
                        (design review DR-17), with one_t_codes_over_half, the count of d1
                        where it exceeds half a step; for information
           The mid code is set again after the bench's resets: an output other than the first
           (the run lost its sample's mismatch) fails the bench after the figures are printed.
           No bracket (the output does not change sign between t and t + 1 in the trim's own
           sense: an offset beyond the range, or steps that are not monotone there) fails the
           bench after offset_over_halfrange is printed.
    startup up_dN       1 where the cell came up at d1 = N (13, 32, 50) after vdd rose from 0 in
                        10 us: the output's DC current averaged over 30 to 40 us within 100 nA of
                        the same code's op, and the supply current within 1 % of the op's; else 0
           iout_err_na_dN  |output after the ramp - output at the op|, nA
           iout_na_dN, iout_op_na_dN  the output's DC current after the ramp and at the op, nA
           idd_ua_dN, idd_op_ua_dN  the supply current -i(Vdd) after the ramp and at the op, uA
           codes_down   how many of the codes did not come up

and, as '*' lines, the code where each figure is set (gain: and the range of the output's DC
current at zero input over the codes, for information). The thd bench's figures here are for
information: its rows' figure thd_pct comes from benches/thd.py on the same run's record. Run
as a bench's post script from the project root (`python3 benches/gaincell_post.py BENCH`) it
reads the deck's data file in $SIGNOFF_DIR and the deck's log there (run.log), where a nodeset
on a node that does not exist (ngspice only warns) fails the bench: the op would start from a
guess that is not the design's. `python3 benches/gaincell_post.py BENCH PATH [--log LOG]`
reads PATH (and LOG).

The data files: gain, idd, thd and noise hold 'name = value' lines (ngspice print; '*' lines are
comments), a record per code that starts with `code`; ac holds per code a header `frequency
iout_re iout_im`, rows of three numbers and the end line `* end of code D1: N points`. A
missing file, a line of any other form, a value that is not finite, a missing, repeated or
extra code or name, a least value above its greatest (thd), a cut-short block, frequencies that
do not rise from 10 kHz or a response that never falls 3 dB stop the script with one line on
stderr and exit status 1; it prints no figure then.
"""
import math
import os
import re
import sys
from pathlib import Path

BITS = 6
CODES = range(13, 51)               # d1 of the gain cell's range
F_REF_HZ = 1e4                      # the gain's frequency and the ac's reference
BW_CODE = 50
IDD_CODES = (32, 13, 50)
FB_CODE = 32                        # the code of fb's extremes (the thd row's)
PEAK_CODES = (32, 13, 50)           # the codes of the current into the vref pin
NOISE_CODES = (50, 32, 13)          # the row's code first
DATA = {"gain": "gaincell_gain.txt", "ac": "gaincell_ac.txt", "idd": "gaincell_idd.txt",
        "thd": "gaincell_thd_peaks.txt", "noise": "gaincell_noise.txt",
        "trim": "gaincell_trim.txt", "startup": "gaincell_startup.txt"}
GAIN_HEADER = ("iin_ac",)
GAIN_RECORD = ("vx_v", "fb_v", "iout_dc", "iout_re", "iout_im")
IDD_RECORD = ("idd",)
NOISE_RECORD = ("onoise_total_a",)
TRIM_RECORD = ("d1", "i_mid", "i_lo", "i_hi", "t_sar", "i_t", "t_next", "i_next", "t_best",
               "t_pair", "vdd_v", "i_vdd_lo", "i_pair_vdd_lo", "i_vdd_hi", "i_pair_vdd_hi",
               "i_mid_again")
TRIM_ONE_T = ("i_one", "i_one_pair")
ONE_T_D1 = 32                       # the d1 whose t the bench holds over every d1
TRIM_VDD = (("vdd_lo", "1p1"), ("vdd_hi", "1p3"))   # the bench's 1.1 and 1.3 V
REPEAT_REL = 1e-4                   # the mid code again: within this of the step
REPEAT_FLOOR_A = 1e-12
STARTUP_CODES = (13, 32, 50)
STARTUP_RECORD = ("iout_tran", "idd_tran", "iout_op", "idd_op")
STARTUP_IOUT_TOL_A = 100e-9
# At zero input the output holds only the offset (tens of nA), so a dead cell's output also lies
# within 100 nA of the op; the supply current tells them apart.
STARTUP_IDD_REL = 0.01
PEAK_RECORD = ("vref_in_max_a", "vref_in_min_a", "fb_min_v", "fb_max_v", "iin_min_v", "iin_max_v")
AC_COLUMNS = ("frequency", "iout_re", "iout_im")
AC_END_RE = re.compile(r"\* end of code (\S+): (\S+) points")
NODESET_WARNING = "Nodeset on non-existent node"
NAME_RE = re.compile(r"[A-Za-z_]\w*")


class DataError(ValueError):
    """Data that give no figure; the message says what is wrong and where."""


def d2_of(d1):
    """CD2's code: the bitwise complement of d1."""
    return 2 ** BITS - 1 - d1


def ideal_db(d1):
    return 20 * math.log10(d1 / d2_of(d1))


# -- reading -----------------------------------------------------------------------------------

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: bad number {text!r}") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: value {text!r} is not finite")
    return value


def parse_line(line, where):
    """'name = value' -> (name, float value); anything else raises DataError."""
    parts = line.split("=")
    if len(parts) != 2 or not NAME_RE.fullmatch(parts[0].strip()):
        raise DataError(f"{where}: not a 'name = value' line: {line.strip()!r}")
    return parts[0].strip(), _number(parts[1].strip(), where)


def _code(value, where):
    code = round(value)
    if abs(value - code) > 1e-9 or not 0 <= code < 2 ** BITS:
        raise DataError(f"{where}: code {value!r} is not a whole number in 0..{2 ** BITS - 1}")
    return code


def read_records(lines, header_names, record_names, codes, source="data"):
    """(header {name: value}, {code: {name: value}}) of a 'name = value' file: the header
    names once before the first code, then per code `code` and each record name once; the
    codes must be exactly `codes`."""
    header, records, current = {}, {}, None
    for n, line in enumerate(lines, 1):
        where = f"{source}:{n}"
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        name, value = parse_line(line, where)
        if name in header_names:
            if records or name in header:
                raise DataError(f"{where}: {name} repeated or after the first code")
            header[name] = value
        elif name == "code":
            current = _code(value, where)
            if current in records:
                raise DataError(f"{where}: code {current} repeated")
            records[current] = {}
        elif name in record_names:
            if current is None:
                raise DataError(f"{where}: {name} before the first code")
            if name in records[current]:
                raise DataError(f"{where}: {name} repeated in code {current}")
            records[current][name] = value
        else:
            raise DataError(f"{where}: unknown name {name!r}")
    missing = [name for name in header_names if name not in header]
    if missing:
        raise DataError(f"{source}: no {', '.join(missing)}")
    want = sorted(codes)
    if sorted(records) != want:
        lost = sorted(set(want) - set(records))
        extra = sorted(set(records) - set(want))
        raise DataError(f"{source}: codes missing {lost}, not asked for {extra}")
    for code, rec in records.items():
        lost = [name for name in record_names if name not in rec]
        if lost:
            raise DataError(f"{source}: code {code} has no {', '.join(lost)}")
    return header, records


def read_ac(lines, codes=CODES, source="data"):
    """{code: ([f_hz], [complex Iout])} of the ac file: per code a header, rows and its end
    line with the code and the count; the codes must be exactly `codes`, in order."""
    out, rows, header_at = {}, None, None
    for n, line in enumerate(lines, 1):
        where = f"{source}:{n}"
        s = line.strip()
        if not s:
            continue
        end = AC_END_RE.fullmatch(s)
        if end:
            if rows is None:
                raise DataError(f"{where}: an end line with no block before it")
            code = _code(_number(end.group(1), where), where)
            count = _number(end.group(2), where)
            if count != len(rows) or not rows:
                raise DataError(f"{where}: code {code}: {len(rows)} rows, the end line says "
                                f"{end.group(2)}: the block is cut short or edited")
            if code in out:
                raise DataError(f"{where}: code {code} repeated")
            out[code] = ([r[0] for r in rows], [complex(r[1], r[2]) for r in rows])
            rows = None
        elif s.startswith("*"):
            continue
        elif s.split() == list(AC_COLUMNS):
            if rows is not None:
                raise DataError(f"{where}: a header inside the block from line {header_at}")
            rows, header_at = [], n
        elif rows is None:
            raise DataError(f"{where}: a row outside a block: {s!r}")
        else:
            fields = s.split()
            if len(fields) != len(AC_COLUMNS):
                raise DataError(f"{where}: {len(fields)} fields, {len(AC_COLUMNS)} expected")
            rows.append([_number(x, where) for x in fields])
    if rows is not None:
        raise DataError(f"{source}: the block from line {header_at} has no end line")
    if list(out) != list(codes):
        raise DataError(f"{source}: codes {list(out)[:3]}..., not {list(codes)[0]}.."
                        f"{list(codes)[-1]} in order")
    for code, (f_hz, _) in out.items():
        if any(b <= a for a, b in zip(f_hz, f_hz[1:])):
            raise DataError(f"{source}: code {code}: frequencies do not rise")
        if abs(f_hz[0] / F_REF_HZ - 1) > 1e-6:
            raise DataError(f"{source}: code {code}: the sweep starts at {f_hz[0]:g} Hz, not "
                            f"{F_REF_HZ:g} Hz")
    return out


def check_log(path):
    """A deck's log: it must exist and hold no nodeset on a node that does not exist."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no log {path}")
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if NODESET_WARNING in line:
            raise DataError(f"{path}:{n}: {line.strip()}")


# -- figures -----------------------------------------------------------------------------------

def gain_figures(gain_db):
    """{gain_err_db, step_min_db} and the codes where they are set ('*_at') from {d1: G dB}
    at every code of CODES."""
    missing = [c for c in CODES if c not in gain_db]
    if missing:
        raise DataError(f"no gain at d1 = {missing}")
    errs = {c: abs(gain_db[c] - ideal_db(c)) for c in CODES}
    steps = {c: gain_db[c + 1] - gain_db[c] for c in CODES if c + 1 in CODES}
    worst = max(errs, key=errs.get)
    least = min(steps, key=steps.get)
    return {"gain_err_db": errs[worst], "gain_err_at": worst,
            "step_min_db": steps[least], "step_min_at": least}


def gain_from_records(header, records):
    """{d1: 20 log10 |Iout / Iin|} of the gain file's records."""
    iin = header["iin_ac"]
    if iin == 0:
        raise DataError("iin_ac is 0")
    out = {}
    for code, rec in records.items():
        mag = abs(complex(rec["iout_re"], rec["iout_im"]) / iin)
        if mag == 0:
            raise DataError(f"code {code}: no output at all")
        out[code] = 20 * math.log10(mag)
    return out


def _interp_db(f_hz, db, f):
    """db at f, linear in log f between the points either side."""
    if not f_hz[0] <= f <= f_hz[-1]:
        raise DataError(f"{f:g} Hz is outside the sweep")
    for k in range(len(f_hz) - 1):
        if f_hz[k] <= f <= f_hz[k + 1]:
            x0, x1 = math.log10(f_hz[k]), math.log10(f_hz[k + 1])
            return db[k] + (db[k + 1] - db[k]) * (math.log10(f) - x0) / (x1 - x0)
    return db[-1]


def _db(h):
    if any(abs(x) == 0 for x in h):
        raise DataError("a response of exactly 0")
    return [20 * math.log10(abs(x)) for x in h]


def bandwidth_hz(f_hz, h, f_ref=F_REF_HZ):
    """The first frequency above f_ref where |h| falls 3 dB below |h(f_ref)|, in log f and dB
    between points; none in the sweep raises."""
    db = _db(h)
    ref = _interp_db(f_hz, db, f_ref)
    for k in range(len(f_hz) - 1):
        if f_hz[k + 1] <= f_ref:
            continue
        y0, y1 = db[k] - ref, db[k + 1] - ref
        if y0 > -3 >= y1:
            x0, x1 = math.log10(f_hz[k]), math.log10(f_hz[k + 1])
            return 10 ** (x0 + (-3 - y0) * (x1 - x0) / (y1 - y0))
    raise DataError(f"|Iout / Iin| never falls 3 dB below its {f_ref:g} Hz value")


def peaking_db(f_hz, h, f_ref=F_REF_HZ):
    """The largest rise of |h(f)| above |h(f_ref)| for f >= f_ref, in dB; 0 where it only
    falls."""
    db = _db(h)
    ref = _interp_db(f_hz, db, f_ref)
    return max(0.0, max(y - ref for f, y in zip(f_hz, db) if f >= f_ref))


def ac_figures(data):
    """{bw_mhz, peaking_db} and the code of the worst peaking from read_ac's data."""
    if BW_CODE not in data:
        raise DataError(f"no response at d1 = {BW_CODE}")
    peaks = {code: peaking_db(f, h) for code, (f, h) in data.items()}
    worst = max(peaks, key=peaks.get)
    return {"bw_mhz": bandwidth_hz(*data[BW_CODE]) / 1e6, "peaking_db": peaks[worst],
            "peaking_at": worst}


def idd_figures(records):
    """{idd_ua} (the worst of the codes) and its code from the idd file's records."""
    worst = max(records, key=lambda c: records[c]["idd"])
    idd_ua = 1e6 * records[worst]["idd"]
    if not idd_ua > 0:
        raise DataError(f"the supply current {idd_ua:g} uA is not positive: a sign or a "
                        f"source is wrong")
    return {"idd_ua": idd_ua, "idd_at": worst}


def peak_figures(records):
    """{fb_min_v, fb_max_v} at FB_CODE and per code of PEAK_CODES {vref_source_ua_dN,
    vref_sink_ua_dN, iin_min_v_dN, iin_max_v_dN} from the thd peaks file's records; a record whose greatest value is below
    its least raises."""
    for code, rec in records.items():
        for low, high in (("vref_in_min_a", "vref_in_max_a"), ("fb_min_v", "fb_max_v"),
                          ("iin_min_v", "iin_max_v")):
            if rec[low] > rec[high]:
                raise DataError(f"code {code}: {low} = {rec[low]:g} is above {high} = "
                                f"{rec[high]:g}")
    fb = records[FB_CODE]
    out = {"fb_min_v": fb["fb_min_v"], "fb_max_v": fb["fb_max_v"]}
    for code in sorted(records):
        out[f"vref_source_ua_d{code}"] = 1e6 * records[code]["vref_in_max_a"]
        out[f"vref_sink_ua_d{code}"] = -1e6 * records[code]["vref_in_min_a"]
        out[f"iin_min_v_d{code}"] = records[code]["iin_min_v"]
        out[f"iin_max_v_d{code}"] = records[code]["iin_max_v"]
    return out


def noise_figures(records):
    """{noise_na} at NOISE_CODES[0] and {noise_na_dN} at the others from the noise file's
    records; a noise that is not positive raises (a noise analysis of a dead output)."""
    out = {}
    for k, code in enumerate(NOISE_CODES):
        na = 1e9 * records[code]["onoise_total_a"]
        if not na > 0:
            raise DataError(f"code {code}: the output noise {na:g} nA is not positive")
        out["noise_na" if k == 0 else f"noise_na_d{code}"] = na
    return out


def startup_figures(records):
    """Per code of STARTUP_CODES {up_dN, iout_err_na_dN, iout_na_dN, iout_op_na_dN, idd_ua_dN,
    idd_op_ua_dN} and codes_down from the startup file's records; a supply current at the op
    that is not positive raises (a source or a sign is wrong)."""
    out, down = {}, 0
    for code in STARTUP_CODES:
        r = records[code]
        if not r["idd_op"] > 0:
            raise DataError(f"code {code}: the op's supply current {1e6 * r['idd_op']:g} uA is "
                            f"not positive")
        err_a = abs(r["iout_tran"] - r["iout_op"])
        up = (err_a <= STARTUP_IOUT_TOL_A
              and abs(r["idd_tran"] - r["idd_op"]) <= STARTUP_IDD_REL * r["idd_op"])
        down += not up
        out.update({f"up_d{code}": int(up), f"iout_err_na_d{code}": 1e9 * err_a,
                    f"iout_na_d{code}": 1e9 * r["iout_tran"],
                    f"iout_op_na_d{code}": 1e9 * r["iout_op"],
                    f"idd_ua_d{code}": 1e6 * r["idd_tran"],
                    f"idd_op_ua_d{code}": 1e6 * r["idd_op"]})
    out["codes_down"] = down
    return out


def _residual(i_a, i_pair_a, what):
    """|i| over the gap to the pair's other code, in steps; a gap of 0 raises DataError."""
    gap = abs(i_pair_a - i_a)
    if gap == 0:
        raise DataError(f"{what}: the two codes give the same output: no step")
    return abs(i_a) / gap


def trim_figures(r, one_t=None):
    """The trim routine's figures from its record (TRIM_RECORD, A) and, at d1 = ONE_T_D1, the
    one-t records {d1: {i_one, i_one_pair}}. Where no bracket is found the figures hold
    offset_over_halfrange and offset_na only, and the key 'error' with the reason, which main
    prints after them and then fails; so does a mid code that, repeated after the resets,
    gives another output (the sample lost its mismatch). An output that does not move with t,
    a reach of 0, or a t_best and t_pair that are not the pair this script chooses raise
    DataError."""
    sense = (r["i_hi"] > r["i_lo"]) - (r["i_hi"] < r["i_lo"])
    if sense == 0:
        raise DataError("the output does not move between t = 0 and the top code: no trim")
    move = -r["i_mid"]
    toward_hi = r["i_hi"] - r["i_mid"]
    reach = abs(toward_hi) if move * toward_hi > 0 else abs(r["i_lo"] - r["i_mid"])
    if reach == 0:
        raise DataError("the trim's reach on the offset's side is 0")
    out = {"offset_over_halfrange": r["i_mid"] / reach, "offset_na": 1e9 * r["i_mid"]}
    t, tn = round(r["t_sar"]), round(r["t_next"])
    if not (tn == t + 1 and r["i_t"] * sense <= 0 < r["i_next"] * sense):
        out["error"] = (f"no bracket at t = {t} ({1e9 * r['i_t']:.4g} nA) and {tn} "
                        f"({1e9 * r['i_next']:.4g} nA): the untrimmed offset "
                        f"{1e9 * r['i_mid']:.4g} nA lies beyond the trim's range or its steps "
                        f"are not monotone there")
        return out
    step = abs(r["i_next"] - r["i_t"])
    code, resid = (t, r["i_t"]) if abs(r["i_t"]) <= abs(r["i_next"]) else (tn, r["i_next"])
    pair = tn if code == t else t
    if (round(r["t_best"]), round(r["t_pair"])) != (code, pair):
        raise DataError(f"the deck held t_best {r['t_best']:g} and t_pair {r['t_pair']:g}, "
                        f"the bracket gives {code} and {pair}")
    out.update({"residual_steps": abs(resid) / step, "trim_code": code,
                "residual_na": 1e9 * resid, "trim_step_na": 1e9 * step})
    for key, tag in TRIM_VDD:
        out[f"residual_vdd_{tag}_steps"] = _residual(r[f"i_{key}"], r[f"i_pair_{key}"],
                                                     f"vdd {tag}")
    if one_t:
        res = {d: _residual(v["i_one"], v["i_one_pair"], f"one t at d1 = {d}")
               for d, v in one_t.items()}
        worst = max(res, key=res.get)
        out.update({"one_t_residual_steps": res[worst], "one_t_residual_at": worst,
                    "one_t_codes_over_half": sum(v > 0.5 for v in res.values())})
    if not abs(r["i_mid_again"] - r["i_mid"]) <= max(REPEAT_REL * step, REPEAT_FLOOR_A):
        out["error"] = (f"the mid code gave {1e9 * r['i_mid']:.6g} nA first and "
                        f"{1e9 * r['i_mid_again']:.6g} nA after the resets: the run did not "
                        f"keep its sample's mismatch")
    return out


def read_trim(lines, source="data"):
    """(record, {d1: one-t record} or None) of the trim bench's file: the one-t records at
    every d1 of CODES where the record's d1 is ONE_T_D1, none elsewhere."""
    d1 = None
    for n, line in enumerate(lines, 1):
        if line.strip() and not line.lstrip().startswith("*"):
            name, value = parse_line(line, f"{source}:{n}")
            if name == "d1":
                d1 = _code(value, f"{source}:{n}")
                break
    if d1 is None:
        raise DataError(f"{source}: no d1")
    header, records = read_records(lines, TRIM_RECORD, TRIM_ONE_T,
                                   CODES if d1 == ONE_T_D1 else (), source)
    return header, (records or None)


# -- the command -------------------------------------------------------------------------------

def figures(bench, lines, source):
    if bench == "gain":
        header, records = read_records(lines, GAIN_HEADER, GAIN_RECORD, CODES, source)
        fig = gain_figures(gain_from_records(header, records))
        dc_na = [1e9 * rec["iout_dc"] for rec in records.values()]
        fig["note"] = (f"the output's DC current at zero input (the offset the trim takes out): "
                       f"{min(dc_na):.4g} to {max(dc_na):.4g} nA over d1 = {CODES[0]}..{CODES[-1]}")
        return fig
    if bench == "ac":
        return ac_figures(read_ac(lines, CODES, source))
    if bench == "thd":
        _, records = read_records(lines, (), PEAK_RECORD, PEAK_CODES, source)
        return peak_figures(records)
    if bench == "noise":
        _, records = read_records(lines, (), NOISE_RECORD, NOISE_CODES, source)
        return noise_figures(records)
    if bench == "trim":
        return trim_figures(*read_trim(lines, source))
    if bench == "startup":
        _, records = read_records(lines, (), STARTUP_RECORD, STARTUP_CODES, source)
        return startup_figures(records)
    _, records = read_records(lines, (), IDD_RECORD, IDD_CODES, source)
    return idd_figures(records)


def report(fig):
    """The figures as 'name = value' lines and where each is set as '*' lines."""
    out = []
    for name, value in fig.items():
        if name == "note":
            out.append(f"* {value}")
        elif name.endswith("_at"):
            out.append(f"* {name[:-3]} is set at d1 = {value}")
        else:
            out.append(f"{name} = {value:.6g}")
    return out


def main(argv=None, env=None):
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ if env is None else env
    usage = ("usage: python3 benches/gaincell_post.py gain|ac|idd|thd|noise|trim|startup [DATA] "
             "[--log LOG]")
    args, log = list(argv), None
    if "--log" in args:
        k = args.index("--log")
        if k + 1 >= len(args):
            print(usage, file=sys.stderr)
            return 1
        log = args[k + 1]
        del args[k:k + 2]
    if not args or args[0] not in DATA or len(args) > 2:
        print(usage, file=sys.stderr)
        return 1
    bench = args[0]
    if len(args) == 2:
        path = Path(args[1])
    else:
        folder = env.get("SIGNOFF_DIR")
        if not folder:
            print(f"gaincell_post: SIGNOFF_DIR is not set and no data file is given", file=sys.stderr)
            return 1
        path, log = Path(folder) / DATA[bench], Path(folder) / "run.log"
    try:
        if log is not None:
            check_log(log)
        if not path.is_file():
            raise DataError(f"no data file {path}")
        fig = figures(bench, path.read_text(errors="replace").splitlines(), str(path))
    except DataError as err:
        print(f"gaincell_post {bench}: {err}", file=sys.stderr)
        return 1
    error = fig.pop("error", None)
    print("\n".join(report(fig)))
    if error:
        print(f"gaincell_post {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
