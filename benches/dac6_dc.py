"""Figures of dac6's dc bench from the data the deck wrote to dac6_dc.txt."""
import math
import os
import sys
from pathlib import Path

DATA_FILE = "dac6_dc.txt"
N_CODES = 64
RATIO_CODES = range(13, 51)
HEADER_NAMES = ("iin_i0", "iin_i1")
RECORD_NAMES = ("iout_i0", "idump_i0", "iout_i1", "idump_i1")
KCL_REL = 1e-3


class DataError(ValueError):
    """Data that give no figure; the message says what is wrong and where."""


def parse_line(line, where):
    """'name = value' -> (name, float value)."""
    parts = line.split("=")
    if len(parts) != 2:
        raise DataError(f"{where}: not a 'name = value' line: {line.strip()!r}")
    name = parts[0].strip()
    if not name or not all(c.isalnum() or c == "_" for c in name):
        raise DataError(f"{where}: bad name in {line.strip()!r}")
    try:
        value = float(parts[1])
    except ValueError:
        raise DataError(f"{where}: bad number in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: value is not finite: {line.strip()!r}")
    return name, value


def _code_of(value, where):
    if not math.isfinite(value):
        raise DataError(f"{where}: code {value!r} is not a finite number")
    code = round(value)
    if abs(value - code) > 1e-9 or not 0 <= code < N_CODES:
        raise DataError(f"{where}: code {value!r} is not a whole number in 0..{N_CODES - 1}")
    return code


def read_data(lines, source="data"):
    """(iin_i0_a, iin_i1_a, {code: {name: current in A}}) with every code exactly once."""
    header = {}
    records = {}
    current = None
    for n, line in enumerate(lines, 1):
        where = f"{source}:{n}"
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        name, value = parse_line(line, where)
        if name in HEADER_NAMES:
            if records or name in header:
                raise DataError(f"{where}: {name} repeated or after the first code")
            header[name] = value
        elif name == "code":
            current = _code_of(value, where)
            if current in records:
                raise DataError(f"{where}: code {current} repeated")
            records[current] = {}
        elif name in RECORD_NAMES:
            if current is None:
                raise DataError(f"{where}: {name} before the first code")
            if name in records[current]:
                raise DataError(f"{where}: {name} repeated in code {current}")
            records[current][name] = value
        else:
            raise DataError(f"{where}: unknown name {name!r}")

    # completeness
    for name in HEADER_NAMES:
        if name not in header:
            raise DataError(f"{source}: no {name}")
    missing = [d for d in range(N_CODES) if d not in records]
    if missing:
        raise DataError(f"{source}: codes missing: {missing}")
    for d in range(N_CODES):
        lack = [name for name in RECORD_NAMES if name not in records[d]]
        if lack:
            raise DataError(f"{source}: code {d} lacks {', '.join(lack)}")
    if header["iin_i1"] == header["iin_i0"]:
        raise DataError(f"{source}: the two input currents are equal")
    return header["iin_i0"], header["iin_i1"], records


def check_kcl(iin_i0_a, iin_i1_a, records):
    """Out and dump together must carry the input's step at every code. We refuse a code
    where they do not, because ngspice's transient fallback for the op can end with charge
    still moving."""
    step = iin_i1_a - iin_i0_a
    for d in sorted(records):
        r = records[d]
        got = (r["iout_i1"] + r["idump_i1"]) - (r["iout_i0"] + r["idump_i0"])
        if abs(got - step) > KCL_REL * abs(step):
            raise DataError(f"code {d}: out and dump carry {got * 1e6:.4f} uA of the input's "
                            f"{step * 1e6:.4f} uA step: an operating point did not settle")


def incremental_ratio(iin_i0_a, iin_i1_a, iout_i0_a, iout_i1_a):
    """dIout / dIin between the two input currents, so that a leakage offset at the output
    is not counted as ratio error (design review DR-11)."""
    return (iout_i1_a - iout_i0_a) / (iin_i1_a - iin_i0_a)


def ratios(iin_i0_a, iin_i1_a, records):
    return [incremental_ratio(iin_i0_a, iin_i1_a, records[d]["iout_i0"], records[d]["iout_i1"])
            for d in range(N_CODES)]


def ratio_err_db(f, codes=RATIO_CODES):
    worst = 0.0
    for d in codes:
        if not f[d] > 0:
            raise DataError(f"F({d}) = {f[d]!r} is not positive; no ratio error in dB")
        worst = max(worst, abs(20 * math.log10(f[d] / (d / len(f)))))
    return worst


def dnl_lsb(f):
    n = len(f)
    return max(abs(n * (f[d] - f[d - 1]) - 1) for d in range(1, n))


def inl_lsb(f):
    n = len(f)
    return max(abs(n * f[d] - d) for d in range(n))


def offset_na(records):
    """The zero-input output current of largest magnitude, signed."""
    worst = max((records[d]["iout_i0"] for d in sorted(records)), key=abs)
    return worst * 1e9


def figures(iin_i0_a, iin_i1_a, records):
    check_kcl(iin_i0_a, iin_i1_a, records)
    f = ratios(iin_i0_a, iin_i1_a, records)
    return [("ratio_err_db", ratio_err_db(f)), ("dnl_lsb", dnl_lsb(f)),
            ("inl_lsb", inl_lsb(f)), ("offset_na", offset_na(records))]


def data_path(argv, environ):
    if len(argv) > 1:
        return Path(argv[1])
    run_dir = environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise DataError("no data path given and SIGNOFF_DIR is not set")
    return Path(run_dir) / DATA_FILE


def main(argv=None, environ=None):
    argv = sys.argv if argv is None else argv
    environ = os.environ if environ is None else environ
    try:
        path = data_path(argv, environ)
        if not path.is_file():
            raise DataError(f"no data file {path}")
        lines = path.read_text().splitlines()
        out = figures(*read_data(lines, str(path)))
    except (DataError, OSError, UnicodeDecodeError) as err:
        print(f"dac6_dc: {err}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
