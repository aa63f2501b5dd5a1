"""Figures of the gain cell's benches from the data their decks wrote."""
import math
import os
import re
import sys
from pathlib import Path

BITS = 6
CODES = range(13, 51)
F_REF_HZ = 1e4
BW_CODE = 50
IDD_CODES = (32, 13, 50)
FB_CODE = 32
PEAK_CODES = (32, 13, 50)
NOISE_CODES = (50, 32, 13)
DATA = {"gain": "gaincell_gain.txt", "ac": "gaincell_ac.txt", "idd": "gaincell_idd.txt",
        "thd": "gaincell_thd_peaks.txt", "noise": "gaincell_noise.txt",
        "trim": "gaincell_trim.txt", "startup": "gaincell_startup.txt"}
USAGE = ("usage: python3 benches/gaincell_post.py gain|ac|idd|thd|noise|trim|startup [DATA] "
         "[--log LOG]")

# record names
GAIN_HEADER = ("iin_ac",)
GAIN_RECORD = ("vx_v", "fb_v", "iout_dc", "iout_re", "iout_im")
IDD_RECORD = ("idd",)
NOISE_RECORD = ("onoise_total_a",)
PEAK_RECORD = ("vref_in_max_a", "vref_in_min_a", "fb_min_v", "fb_max_v", "iin_min_v", "iin_max_v")
AC_COLUMNS = ("frequency", "iout_re", "iout_im")
AC_END_RE = re.compile(r"\* end of code (\S+): (\S+) points")
NAME_RE = re.compile(r"[A-Za-z_]\w*")

# trim
TRIM_RECORD = ("d1", "i_mid", "i_lo", "i_hi", "t_sar", "i_t", "t_next", "i_next", "t_best",
               "t_pair", "vdd_v", "i_vdd_lo", "i_pair_vdd_lo", "i_vdd_hi", "i_pair_vdd_hi",
               "i_mid_again")
TRIM_ONE_T = ("i_one", "i_one_pair")
ONE_T_D1 = 32
TRIM_VDD = (("vdd_lo", "1p1"), ("vdd_hi", "1p3"))
REPEAT_REL = 1e-4
REPEAT_FLOOR_A = 1e-12

# start-up
STARTUP_CODES = (13, 32, 50)
STARTUP_RECORD = ("iout_tran", "idd_tran", "iout_op", "idd_op")
STARTUP_IOUT_TOL_A = 100e-9
# At zero input the output holds only the offset (tens of nA), so a dead cell's output also lies
# within 100 nA of the op. The supply current tells them apart.
STARTUP_IDD_REL = 0.01

NODESET_WARNING = "Nodeset on non-existent node"


class DataError(ValueError):
    """Data that give no figure; the message says what is wrong and where."""


def d2_of(d1):
    """CD2's code, the bitwise complement of d1."""
    return 2 ** BITS - 1 - d1


def ideal_db(d1):
    return 20 * math.log10(d1 / d2_of(d1))


# data files

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: bad number {text!r}") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: value {text!r} is not finite")
    return value


def parse_line(line, where):
    """'name = value' -> (name, float value)."""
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
    """(header, {code: record}) of a 'name = value' file: the header names before the first
    code, then per code `code` and each record name once, for exactly `codes`."""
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

    # completeness
    missing = [name for name in header_names if name not in header]
    if missing:
        raise DataError(f"{source}: no {', '.join(missing)}")
    want = sorted(codes)
    if sorted(records) != want:
        lost = sorted(set(want) - set(records))
        extra = sorted(set(records) - set(want))
        raise DataError(f"{source}: codes missing {lost}, not asked for {extra}")
    for code, record in records.items():
        lost = [name for name in record_names if name not in record]
        if lost:
            raise DataError(f"{source}: code {code} has no {', '.join(lost)}")
    return header, records


def read_ac(lines, codes=CODES, source="data"):
    """{code: ([f_hz], [complex Iout])} of the ac file, whose blocks each end with a line
    that gives the code and the row count."""
    out, rows, header_at = {}, None, None
    for n, line in enumerate(lines, 1):
        where = f"{source}:{n}"
        text = line.strip()
        if not text:
            continue
        end = AC_END_RE.fullmatch(text)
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
        elif text.startswith("*"):
            continue
        elif text.split() == list(AC_COLUMNS):
            if rows is not None:
                raise DataError(f"{where}: a header inside the block from line {header_at}")
            rows, header_at = [], n
        elif rows is None:
            raise DataError(f"{where}: a row outside a block: {text!r}")
        else:
            fields = text.split()
            if len(fields) != len(AC_COLUMNS):
                raise DataError(f"{where}: {len(fields)} fields, {len(AC_COLUMNS)} expected")
            rows.append([_number(x, where) for x in fields])
    if rows is not None:
        raise DataError(f"{source}: the block from line {header_at} has no end line")

    # codes and sweeps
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
    """Fail on a nodeset on a node that does not exist. ngspice only warns, and the op would
    then start from a guess that is not the design's."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no log {path}")
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if NODESET_WARNING in line:
            raise DataError(f"{path}:{n}: {line.strip()}")


# gain

def gain_figures(gain_db):
    """gain_err_db and step_min_db, with their codes, from {d1: G dB}."""
    missing = [c for c in CODES if c not in gain_db]
    if missing:
        raise DataError(f"no gain at d1 = {missing}")
    errors = {c: abs(gain_db[c] - ideal_db(c)) for c in CODES}
    steps = {c: gain_db[c + 1] - gain_db[c] for c in CODES if c + 1 in CODES}
    worst = max(errors, key=errors.get)
    least = min(steps, key=steps.get)
    return {"gain_err_db": errors[worst], "gain_err_at": worst,
            "step_min_db": steps[least], "step_min_at": least}


def gain_from_records(header, records):
    """{d1: 20 log10 |Iout / Iin|}."""
    iin = header["iin_ac"]
    if iin == 0:
        raise DataError("iin_ac is 0")
    out = {}
    for code, record in records.items():
        magnitude = abs(complex(record["iout_re"], record["iout_im"]) / iin)
        if magnitude == 0:
            raise DataError(f"code {code}: no output at all")
        out[code] = 20 * math.log10(magnitude)
    return out


# ac

def _interpolate_db(f_hz, db, f):
    """db at f, linear in log f."""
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
    """The first frequency above f_ref where |h| is 3 dB below |h(f_ref)|, in log f and dB
    between points."""
    db = _db(h)
    ref = _interpolate_db(f_hz, db, f_ref)
    for k in range(len(f_hz) - 1):
        if f_hz[k + 1] <= f_ref:
            continue
        y0, y1 = db[k] - ref, db[k + 1] - ref
        if y0 > -3 >= y1:
            x0, x1 = math.log10(f_hz[k]), math.log10(f_hz[k + 1])
            return 10 ** (x0 + (-3 - y0) * (x1 - x0) / (y1 - y0))
    raise DataError(f"|Iout / Iin| never falls 3 dB below its {f_ref:g} Hz value")


def peaking_db(f_hz, h, f_ref=F_REF_HZ):
    """The largest rise of |h| above |h(f_ref)| at or above f_ref, 0 where it only falls."""
    db = _db(h)
    ref = _interpolate_db(f_hz, db, f_ref)
    return max(0.0, max(y - ref for f, y in zip(f_hz, db) if f >= f_ref))


def ac_figures(data):
    if BW_CODE not in data:
        raise DataError(f"no response at d1 = {BW_CODE}")
    peaks = {code: peaking_db(f, h) for code, (f, h) in data.items()}
    worst = max(peaks, key=peaks.get)
    return {"bw_mhz": bandwidth_hz(*data[BW_CODE]) / 1e6, "peaking_db": peaks[worst],
            "peaking_at": worst}


# idd, thd peaks, noise, start-up

def idd_figures(records):
    worst = max(records, key=lambda c: records[c]["idd"])
    idd_ua = 1e6 * records[worst]["idd"]
    if not idd_ua > 0:
        raise DataError(f"the supply current {idd_ua:g} uA is not positive: a sign or a "
                        f"source is wrong")
    return {"idd_ua": idd_ua, "idd_at": worst}


def peak_figures(records):
    """fb's extremes at FB_CODE, and per code the peak currents that vref must source and
    sink and the extremes of CD1's input."""
    for code, record in records.items():
        for low, high in (("vref_in_min_a", "vref_in_max_a"), ("fb_min_v", "fb_max_v"),
                          ("iin_min_v", "iin_max_v")):
            if record[low] > record[high]:
                raise DataError(f"code {code}: {low} = {record[low]:g} is above {high} = "
                                f"{record[high]:g}")
    fb = records[FB_CODE]
    out = {"fb_min_v": fb["fb_min_v"], "fb_max_v": fb["fb_max_v"]}
    for code in sorted(records):
        out[f"vref_source_ua_d{code}"] = 1e6 * records[code]["vref_in_max_a"]
        out[f"vref_sink_ua_d{code}"] = -1e6 * records[code]["vref_in_min_a"]
        out[f"iin_min_v_d{code}"] = records[code]["iin_min_v"]
        out[f"iin_max_v_d{code}"] = records[code]["iin_max_v"]
    return out


def noise_figures(records):
    """noise_na at the row's code (NOISE_CODES[0]) and noise_na_dN at the others."""
    out = {}
    for k, code in enumerate(NOISE_CODES):
        noise_na = 1e9 * records[code]["onoise_total_a"]
        if not noise_na > 0:
            raise DataError(f"code {code}: the output noise {noise_na:g} nA is not positive")
        out["noise_na" if k == 0 else f"noise_na_d{code}"] = noise_na
    return out


def startup_figures(records):
    """Per code whether the cell came up after the supply ramp (up_dN) and the currents
    behind it, and codes_down."""
    out, down = {}, 0
    for code in STARTUP_CODES:
        record = records[code]
        if not record["idd_op"] > 0:
            raise DataError(f"code {code}: the op's supply current "
                            f"{1e6 * record['idd_op']:g} uA is not positive")
        error_a = abs(record["iout_tran"] - record["iout_op"])
        up = (error_a <= STARTUP_IOUT_TOL_A
              and abs(record["idd_tran"] - record["idd_op"]) <= STARTUP_IDD_REL * record["idd_op"])
        down += not up
        out.update({f"up_d{code}": int(up), f"iout_err_na_d{code}": 1e9 * error_a,
                    f"iout_na_d{code}": 1e9 * record["iout_tran"],
                    f"iout_op_na_d{code}": 1e9 * record["iout_op"],
                    f"idd_ua_d{code}": 1e6 * record["idd_tran"],
                    f"idd_op_ua_d{code}": 1e6 * record["idd_op"]})
    out["codes_down"] = down
    return out


# trim

def _residual(i_a, i_pair_a, what):
    """|i| over the gap to the pair's other code, in steps."""
    gap = abs(i_pair_a - i_a)
    if gap == 0:
        raise DataError(f"{what}: the two codes give the same output: no step")
    return abs(i_a) / gap


def trim_figures(record, one_t=None):
    """The trim routine's figures from its record and, at d1 = ONE_T_D1, the one-t records.

    A missing bracket or a mid code that reads differently after the resets is not raised
    but returned under 'error', because main must print the figures found so far before it
    fails the bench."""
    sense = (record["i_hi"] > record["i_lo"]) - (record["i_hi"] < record["i_lo"])
    if sense == 0:
        raise DataError("the output does not move between t = 0 and the top code: no trim")

    # reach on the offset's side
    move = -record["i_mid"]
    toward_hi = record["i_hi"] - record["i_mid"]
    reach = abs(toward_hi) if move * toward_hi > 0 else abs(record["i_lo"] - record["i_mid"])
    if reach == 0:
        raise DataError("the trim's reach on the offset's side is 0")
    out = {"offset_over_halfrange": record["i_mid"] / reach, "offset_na": 1e9 * record["i_mid"]}

    # bracket
    t, t_next = round(record["t_sar"]), round(record["t_next"])
    if not (t_next == t + 1 and record["i_t"] * sense <= 0 < record["i_next"] * sense):
        out["error"] = (f"no bracket at t = {t} ({1e9 * record['i_t']:.4g} nA) and {t_next} "
                        f"({1e9 * record['i_next']:.4g} nA): the untrimmed offset "
                        f"{1e9 * record['i_mid']:.4g} nA lies beyond the trim's range or its steps "
                        f"are not monotone there")
        return out

    # the code left and its residual
    step = abs(record["i_next"] - record["i_t"])
    if abs(record["i_t"]) <= abs(record["i_next"]):
        code, residual = t, record["i_t"]
    else:
        code, residual = t_next, record["i_next"]
    pair = t_next if code == t else t
    if (round(record["t_best"]), round(record["t_pair"])) != (code, pair):
        raise DataError(f"the deck held t_best {record['t_best']:g} and t_pair "
                        f"{record['t_pair']:g}, the bracket gives {code} and {pair}")
    out.update({"residual_steps": abs(residual) / step, "trim_code": code,
                "residual_na": 1e9 * residual, "trim_step_na": 1e9 * step})

    # drift with the supply
    for key, tag in TRIM_VDD:
        out[f"residual_vdd_{tag}_steps"] = _residual(record[f"i_{key}"],
                                                     record[f"i_pair_{key}"], f"vdd {tag}")

    # one t over every d1
    if one_t:
        residuals = {d: _residual(v["i_one"], v["i_one_pair"], f"one t at d1 = {d}")
                     for d, v in one_t.items()}
        worst = max(residuals, key=residuals.get)
        out.update({"one_t_residual_steps": residuals[worst], "one_t_residual_at": worst,
                    "one_t_codes_over_half": sum(v > 0.5 for v in residuals.values())})

    # the sample's mismatch kept through the resets
    if not abs(record["i_mid_again"] - record["i_mid"]) <= max(REPEAT_REL * step,
                                                               REPEAT_FLOOR_A):
        out["error"] = (f"the mid code gave {1e9 * record['i_mid']:.6g} nA first and "
                        f"{1e9 * record['i_mid_again']:.6g} nA after the resets: the run did not "
                        f"keep its sample's mismatch")
    return out


def read_trim(lines, source="data"):
    """(record, one-t records or None): the one-t records at every d1 of CODES are there
    only where the record's d1 is ONE_T_D1."""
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


# command

def figures(bench, lines, source):
    if bench == "gain":
        header, records = read_records(lines, GAIN_HEADER, GAIN_RECORD, CODES, source)
        fig = gain_figures(gain_from_records(header, records))
        dc_na = [1e9 * record["iout_dc"] for record in records.values()]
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
    """'name = value' lines, and '*' lines for the note and the code where each is set."""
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

    # arguments
    args, log = list(argv), None
    if "--log" in args:
        k = args.index("--log")
        if k + 1 >= len(args):
            print(USAGE, file=sys.stderr)
            return 1
        log = args[k + 1]
        del args[k:k + 2]
    if not args or args[0] not in DATA or len(args) > 2:
        print(USAGE, file=sys.stderr)
        return 1
    bench = args[0]
    if len(args) == 2:
        path = Path(args[1])
    else:
        folder = env.get("SIGNOFF_DIR")
        if not folder:
            print("gaincell_post: SIGNOFF_DIR is not set and no data file is given",
                  file=sys.stderr)
            return 1
        path, log = Path(folder) / DATA[bench], Path(folder) / "run.log"

    # figures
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
