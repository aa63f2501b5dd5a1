"""Total harmonic distortion of a sampled record by a coherent FFT; the post script of the dac6
`lin` bench and of the gain cell's thd bench.

Measures, from a record of a periodic signal at a fundamental frequency f:

    thd_pct = 100 sqrt(A_2^2 + A_3^2 + ... + A_10^2) / A_1, in %,

A_k the amplitude of harmonic k (k f), found in FFT bin k M of a record that holds exactly M
periods at a fixed step (coherent: no window, no leakage). Harmonics 2 to 10 count; DC does
not. It prints thd_pct and, for information, the fundamental's amplitude (fund_ua for a current
in A: A_1 x 1e6, by default).

The record is a text file of whitespace-separated columns, with a first line of column names
(ngspice `wrdata` with `wr_vecnames` and `wr_singlescale`); lines starting with '*' are
comments. It is refused (a one-line message on stderr, exit status 1, no figure printed) when:
the file is missing, empty or has no samples; a line is garbled (a field that is not a finite
number, a wrong number of fields); a named column is missing; the time step is not uniform
(every step within STEP_TOL of the mean step, relative); the record, N samples x step x f, is
not a whole number of periods within PERIOD_TOL periods (the samples are t_0 + k step,
k = 0..N - 1: the sample that would close the last period is not in the record); it holds too
few samples a period for harmonic 10; or its fundamental is zero.

    python3 benches/thd.py --data dac6_lin.txt --freq-hz 100e3 --time time --signal iout

A relative --data path is read from the run folder $SIGNOFF_DIR (as signoff runs a post
script); an absolute one as it is.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HARMONICS = range(2, 11)       # counted in the THD: 2nd to 10th
PERIOD_TOL = 1e-6              # periods: the record's length off a whole number by at most this
STEP_TOL = 1e-6                # each time step within this fraction of the mean step


class RecordError(ValueError):
    """A record that gives no figure; the message says what is wrong and where."""


def read_columns(path, names):
    """{name: numpy array} of the named columns of a record file; RecordError if the file is
    missing, empty or garbled, or lacks a column."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no data file {path}")
    header = None
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = line.split()
        if header is None:
            header = fields
            if len(set(header)) != len(header):
                raise RecordError(f"{path}:{n}: repeated column name in {line.strip()!r}")
            continue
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
    """The whole number of periods M in a record of samples at times time_s; RecordError if
    the step is not uniform, the record is not M periods within PERIOD_TOL, or a period holds
    too few samples for max_harmonic."""
    t = np.asarray(time_s, dtype=float)
    n = len(t)
    if n < 3:
        raise RecordError(f"{n} samples: too few for a record")
    if not freq_hz > 0:
        raise RecordError(f"frequency {freq_hz!r} Hz is not positive")
    step = (t[-1] - t[0]) / (n - 1)
    if not step > 0:
        raise RecordError("time does not increase")
    off = np.abs(np.diff(t) - step) / step
    worst = int(np.argmax(off))
    if off[worst] > STEP_TOL:
        raise RecordError(f"non-uniform time step between samples {worst} and {worst + 1} "
                          f"(t = {t[worst]:.9g} s): {t[worst + 1] - t[worst]:.9g} s, the mean "
                          f"{step:.9g} s")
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
    """[A_0, A_1, ..., A_max]: A_0 the mean, A_k the amplitude of harmonic k (FFT bin
    k x periods of a coherent record)."""
    x = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(x)
    n = len(x)
    amps = [abs(spectrum[0]) / n]
    for k in range(1, max_harmonic + 1):
        amps.append(2 * abs(spectrum[k * periods]) / n)
    return amps


def thd_pct(amps, harmonics=HARMONICS):
    """100 sqrt(sum A_k^2 over harmonics) / A_1; RecordError for a zero fundamental."""
    if not amps[1] > 0:
        raise RecordError("the fundamental is zero: no THD")
    return 100 * math.sqrt(sum(amps[k] ** 2 for k in harmonics)) / amps[1]


def measure(path, freq_hz, time_name="time", signal_name="iout"):
    """(thd in %, fundamental amplitude in the signal's unit) of a record file."""
    cols = read_columns(path, [time_name, signal_name])
    periods = record_periods(cols[time_name], freq_hz)
    amps = harmonic_amplitudes(cols[signal_name], periods)
    return thd_pct(amps), amps[1]


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise RecordError(message)


def _args(argv):
    p = _Parser(prog="thd.py", description="THD of a record by a coherent FFT")
    p.add_argument("--data", required=True, help="record file; relative: in $SIGNOFF_DIR")
    p.add_argument("--freq-hz", type=float, required=True, help="the fundamental")
    p.add_argument("--time", default="time", help="the time column's name")
    p.add_argument("--signal", default="iout", help="the signal column's name")
    p.add_argument("--thd-name", default="thd_pct", help="the THD's figure name")
    p.add_argument("--amp-name", default="fund_ua", help="the fundamental's figure name")
    p.add_argument("--amp-scale", type=float, default=1e6,
                   help="factor from the signal's unit to the figure's (A to uA: 1e6)")
    return p.parse_args(argv)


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
        thd, fund = measure(data_path(args.data, environ), args.freq_hz, args.time,
                            args.signal)
    except (RecordError, OSError, UnicodeDecodeError) as err:
        print(f"thd: {err}", file=sys.stderr)
        return 1
    print(f"{args.thd_name} = {thd:.6g}")
    print(f"{args.amp_name} = {fund * args.amp_scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
