"""THD of a sampled record by a coherent FFT, the post script of the lin and thd benches."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HARMONICS = range(2, 11)
PERIOD_TOL = 1e-6
STEP_TOL = 1e-6


class RecordError(ValueError):
    """A record that gives no figure; the message says what is wrong and where."""


def read_columns(path, names):
    """{name: array} of the named columns of an ngspice wrdata file (wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no data file {path}")
    header = None
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = line.split()

        # header line
        if header is None:
            header = fields
            if len(set(header)) != len(header):
                raise RecordError(f"{path}:{n}: repeated column name in {line.strip()!r}")
            continue

        # one sample
        if len(fields) != len(header):
            raise RecordError(f"{path}:{n}: {len(fields)} fields, the header names "
                              f"{len(header)}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise RecordError(f"{path}:{n}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise RecordError(f"{path}:{n}: value is not finite: {line.strip()!r}")
        rows.append(values)

    if header is None:
        raise RecordError(f"{path}: empty: no header line of column names")
    if not rows:
        raise RecordError(f"{path}: no samples under the header")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (columns: "
                          f"{' '.join(header)})")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def record_periods(time_s, freq_hz, max_harmonic=max(HARMONICS)):
    """The whole number of periods in a record at a uniform step."""
    t = np.asarray(time_s, dtype=float)
    n = len(t)
    if n < 3:
        raise RecordError(f"{n} samples: too few for a record")
    if not freq_hz > 0:
        raise RecordError(f"frequency {freq_hz!r} Hz is not positive")

    # uniform step
    step = (t[-1] - t[0]) / (n - 1)
    if not step > 0:
        raise RecordError("time does not increase")
    off = np.abs(np.diff(t) - step) / step
    worst = int(np.argmax(off))
    if off[worst] > STEP_TOL:
        raise RecordError(f"non-uniform time step between samples {worst} and {worst + 1} "
                          f"(t = {t[worst]:.9g} s): {t[worst + 1] - t[worst]:.9g} s, the mean "
                          f"{step:.9g} s")

    # The record holds n samples t_0 + k step, so it spans n steps: the sample that would
    # close the last period is not in it.
    periods = n * step * freq_hz
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOL:
        raise RecordError(f"the record is {periods:.9f} periods of {freq_hz:g} Hz ({n} samples "
                          f"at {step:.9g} s), not a whole number")
    if n / whole <= 2 * max_harmonic:
        raise RecordError(f"{n / whole:g} samples a period: too few for harmonic "
                          f"{max_harmonic}")
    return whole


def harmonic_amplitudes(samples, periods, max_harmonic=max(HARMONICS)):
    """[A_0, A_1, ..., A_max], harmonic k in FFT bin k x periods."""
    x = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(x)
    n = len(x)
    amplitudes = [abs(spectrum[0]) / n]
    for k in range(1, max_harmonic + 1):
        amplitudes.append(2 * abs(spectrum[k * periods]) / n)
    return amplitudes


def thd_pct(amplitudes, harmonics=HARMONICS):
    if not amplitudes[1] > 0:
        raise RecordError("the fundamental is zero: no THD")
    return 100 * math.sqrt(sum(amplitudes[k] ** 2 for k in harmonics)) / amplitudes[1]


def measure(path, freq_hz, time_name="time", signal_name="iout"):
    """(THD in %, fundamental amplitude in the signal's unit) of a record file."""
    columns = read_columns(path, [time_name, signal_name])
    periods = record_periods(columns[time_name], freq_hz)
    amplitudes = harmonic_amplitudes(columns[signal_name], periods)
    return thd_pct(amplitudes), amplitudes[1]


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise RecordError(message)


def _args(argv):
    parser = _Parser(
        prog="thd.py",
        description="THD (harmonics 2 to 10 over the fundamental, in %) of a record that holds "
                    "a whole number of periods at a uniform step, by a coherent FFT with no "
                    "window. A record it cannot measure gives one line on stderr and exit 1.")
    parser.add_argument("--data", required=True,
                        help="ngspice wrdata file with wr_vecnames and wr_singlescale; a "
                             "relative path is read in $SIGNOFF_DIR")
    parser.add_argument("--freq-hz", type=float, required=True, help="the fundamental")
    parser.add_argument("--time", default="time", help="the time column's name")
    parser.add_argument("--signal", default="iout", help="the signal column's name")
    parser.add_argument("--thd-name", default="thd_pct", help="the THD's figure name")
    parser.add_argument("--amp-name", default="fund_ua", help="the fundamental's figure name")
    parser.add_argument("--amp-scale", type=float, default=1e6,
                        help="factor from the signal's unit to the figure's (A to uA: 1e6)")
    return parser.parse_args(argv)


def data_path(name, environ):
    path = Path(name)
    if path.is_absolute():
        return path
    run_dir = environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise RecordError(f"relative data path {name} and SIGNOFF_DIR is not set")
    return Path(run_dir) / path


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    try:
        args = _args(argv)
        thd, fundamental = measure(data_path(args.data, environ), args.freq_hz, args.time,
                                   args.signal)
    except (RecordError, OSError, UnicodeDecodeError) as err:
        print(f"thd: {err}", file=sys.stderr)
        return 1
    print(f"{args.thd_name} = {thd:.6g}")
    print(f"{args.amp_name} = {fundamental * args.amp_scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
