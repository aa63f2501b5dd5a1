"""Loop gain T by Middlebrook's double injection in one ngspice AC analysis.

Method: R. D. Middlebrook, "Measurement of loop gain in feedback systems", International
Journal of Electronics (1975), the general (double injection) form. The deck holds two copies of
the circuit cut at the same break, one with a 1 V AC source in series and one with a 1 A AC
source into the joined node, and one `ac dec` sweep writes both copies' vectors to one file.
"""
import math
import re
from pathlib import Path

import numpy as np

VECTORS = ("vr", "vf", "ir", "if")
MIN_POINTS = 2
NAME_RE = re.compile(r"[a-z][a-z0-9_]*")
END_LINE = "* end of loop gain data: {} points"
FIRST_PHASE_DEG = (-225.0, 135.0)


class LoopGainError(ValueError):
    """A loop gain deck, data file or sweep that can't give T."""


def columns(prefix="lg"):
    """The data file's column names after 'frequency': real and imaginary part of v_return,
    v_forward, i_return and i_forward."""
    return [f"{prefix}_{v}_{part}" for v in VECTORS for part in ("re", "im")]


def deck_lines(v_forward, v_return, i_forward, i_return, f_start_hz, f_stop_hz,
               points_per_decade=20, data_file="loopgain.txt", prefix="lg"):
    """(element lines, control lines) of a double injection.

    v_forward, v_return: copy V's nodes either side of the break; i_forward, i_return: copy
    I's. The elements are the series source of copy V (+ at v_forward), and the current source
    into node PREFIX_ni of copy I with zero-volt probes return -> PREFIX_ni -> forward. The
    control block runs one `ac dec` sweep and writes frequency and the eight columns of
    `columns(prefix)` to `data_file` (in the run's folder), then an end line with the count."""
    elements = element_lines(v_forward, v_return, i_forward, i_return, prefix)
    control = [".control", "set num_threads = 1", "set numdgt = 15", "set wr_singlescale",
               "set wr_vecnames",
               ac_line(f_start_hz, f_stop_hz, points_per_decade)]
    control += write_lines(v_forward, v_return, data_file, prefix) + [".endc"]
    return elements, control


def element_lines(v_forward, v_return, i_forward, i_return, prefix="lg"):
    """The injection elements of deck_lines: copy V's series source, copy I's current source
    into PREFIX_ni and its two probes."""
    nodes = [v_forward, v_return, i_forward, i_return]
    for node in nodes:
        if not isinstance(node, str) or not node or re.search(r"[\s=(),]", node):
            raise LoopGainError(f"bad node name {node!r}")
    if len({n.lower() for n in nodes}) != 4 or "0" in nodes:
        raise LoopGainError(f"the four break nodes must be distinct and not ground: {nodes}")
    _check_prefix(prefix)

    node = f"{prefix}_ni"
    return [
        f"* loop gain, copy V: 1 V in series at the break, + side at {v_forward}",
        f"V{prefix}_inj {v_forward} {v_return} DC 0 AC 1",
        f"* loop gain, copy I: 1 A into {node}; probes {i_return} -> {node} -> {i_forward}",
        f"I{prefix}_inj 0 {node} DC 0 AC 1",
        f"V{prefix}_ir {i_return} {node} DC 0",
        f"V{prefix}_if {node} {i_forward} DC 0",
    ]


def ac_line(f_start_hz, f_stop_hz, points_per_decade=20):
    """The `ac dec` line of the sweep; a sweep that is not 0 < start < stop or a count that
    is not a whole number >= 1 raises."""
    if not (isinstance(points_per_decade, int) and points_per_decade >= 1):
        raise LoopGainError(f"points_per_decade must be a whole number >= 1, "
                            f"not {points_per_decade!r}")
    f_start_hz, f_stop_hz = float(f_start_hz), float(f_stop_hz)
    if not (math.isfinite(f_start_hz) and math.isfinite(f_stop_hz)
            and 0 < f_start_hz < f_stop_hz):
        raise LoopGainError(f"sweep {f_start_hz:g} to {f_stop_hz:g} Hz: need 0 < start < stop")
    return f"ac dec {points_per_decade} {f_start_hz:.12g} {f_stop_hz:.12g}"


def write_lines(v_forward, v_return, data_file="loopgain.txt", prefix="lg"):
    """Control lines, after an ac analysis, that write frequency and `columns(prefix)` to
    data_file and then the end line with the count (set wr_singlescale and wr_vecnames
    before). data_file may hold an ngspice substitution such as {$&code} (a file a code)."""
    _check_prefix(prefix)
    if not isinstance(data_file, str) or not data_file or re.search(r"[\s\"']", data_file):
        raise LoopGainError(f"bad data file name {data_file!r}")

    expressions = {"vr": f"v({v_return})", "vf": f"v({v_forward})",
                   "ir": f"i(v{prefix}_ir)", "if": f"i(v{prefix}_if)"}
    lines = [f"let {prefix}_n = length(frequency)"]
    for v in VECTORS:
        lines += [f"let {prefix}_{v}_re = real({expressions[v]})",
                  f"let {prefix}_{v}_im = imag({expressions[v]})"]
    lines += [f"wrdata {data_file} {' '.join(columns(prefix))}",
              f'echo "{END_LINE.format("$&" + prefix + "_n")}" >> {data_file}']
    return lines


def _check_prefix(prefix):
    if not isinstance(prefix, str) or not NAME_RE.fullmatch(prefix):
        raise LoopGainError(f"prefix {prefix!r} is not a lowercase name")


def parse(path, prefix="lg"):
    """(f_hz, tv, ti) from the data file of `deck_lines`: T_v = -v_return / v_forward and
    T_i = -i_return / i_forward per frequency.

    Both ratios are return side over forward side. For a loop of gain A (positive at DC for
    negative feedback) with Z_o behind the return side and Z_i at the forward side, T_v =
    A + Z_o / Z_i and T_i = (A + 1) Z_i / Z_o, so T_v alone is T only where Z_o << Z_i and
    T_i alone only where Z_i << Z_o.

    A missing file, a header other than frequency and `columns(prefix)`, a line that is not
    numbers, a row with a missing field, a value that is not finite, frequencies not rising,
    fewer than MIN_POINTS points, a missing or wrong end line, or a zero v_forward or
    i_forward (an ideal side at the break) raises LoopGainError."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"no loop gain data file {path}")

    # header
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise LoopGainError(f"{path} is not a text file") from None
    lines = [(n, line) for n, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise LoopGainError(f"{path} is empty")
    names = ["frequency"] + columns(prefix)
    n, head = lines[0]
    if head.split() != names:
        missing = [c for c in names if c not in head.split()]
        raise LoopGainError(f"{path}:{n}: header {head.split()} is not {names}"
                            + (f" (missing {', '.join(missing)})" if missing else ""))

    # rows and end line
    n_end, end = lines[-1]
    rows = []
    for n, line in lines[1:-1]:
        fields = line.split()
        if len(fields) != len(names):
            raise LoopGainError(f"{path}:{n}: {len(fields)} fields, {len(names)} expected: "
                                f"{line.strip()!r}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise LoopGainError(f"{path}:{n}: not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise LoopGainError(f"{path}:{n}: value not finite: {line.strip()!r}")
        rows.append(row)
    if end.strip() != END_LINE.format(len(rows)):
        raise LoopGainError(f"{path}:{n_end}: last line {end.strip()!r} is not "
                            f"{END_LINE.format(len(rows))!r}: the file is cut short or edited")
    if len(rows) < MIN_POINTS:
        raise LoopGainError(f"{path}: {len(rows)} frequency point(s), at least {MIN_POINTS} "
                            f"needed")

    # ratios
    data = np.array(rows)
    f_hz = data[:, 0]
    _check_frequencies(f_hz, str(path))
    vectors = {v: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, v in enumerate(VECTORS)}
    for v, what in (("vf", "v_forward"), ("if", "i_forward")):
        zero = np.flatnonzero(vectors[v] == 0)
        if zero.size:
            raise LoopGainError(f"{path}: {what} is zero at {f_hz[zero[0]]:g} Hz: the break "
                                f"has an ideal side there; break the loop elsewhere")
    return f_hz, -vectors["vr"] / vectors["vf"], -vectors["ir"] / vectors["if"]


def return_ratio(tv, ti):
    """T = (T_v T_i - 1) / (T_v + T_i + 2), complex, per point. This is A / (1 + Z_o / Z_i)
    with T_v and T_i as parse gives them; their reciprocals give another number."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.ndim != 1 or tv.shape != ti.shape or tv.size == 0:
        raise LoopGainError(f"T_v and T_i must be 1-D of one length, not {tv.shape} and "
                            f"{ti.shape}")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise LoopGainError("T_v or T_i is not finite")

    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopGainError(f"T_v + T_i + 2 is zero at point "
                            f"{np.flatnonzero(denominator == 0)[0]}")
    return (tv * ti - 1) / denominator


def phase_deg(t):
    """T's phase (deg), unwrapped along the sweep from the first point, which is taken in
    (-225, 135] deg: 0 for a positive real T, -90 for an integrator, -180 for two. The sweep
    must be fine enough that the phase moves less than 180 deg between points."""
    t = np.asarray(t, dtype=complex)
    phase = np.degrees(np.unwrap(np.angle(t)))
    high = FIRST_PHASE_DEG[1]
    return phase - 360.0 * math.ceil((phase[0] - high) / 360.0)


def at_hz(f_hz, t, f):
    """T at frequency f (Hz), interpolated in log f: |T| in log, phase unwrapped. f outside
    the sweep raises."""
    f_hz, t = _sweep(f_hz, t)
    f = float(f)
    if not (math.isfinite(f) and f_hz[0] <= f <= f_hz[-1]):
        raise LoopGainError(f"{f:g} Hz is outside the sweep {f_hz[0]:g} to {f_hz[-1]:g} Hz")
    x = math.log10(f)
    mag = 10 ** np.interp(x, np.log10(f_hz), np.log10(np.abs(t)))
    phase = np.interp(x, np.log10(f_hz), phase_deg(t))
    return complex(mag * np.exp(1j * np.radians(phase)))


def crossover_hz(f_hz, t):
    """The first frequency where |T| falls through 1 (from above 1 to 1 or below), found in
    log f / log |T|. |T| at or below 1 at the first point, or never falling through 1, raises."""
    f_hz, t = _sweep(f_hz, t)
    mag = np.abs(t)
    if not mag[0] > 1:
        raise LoopGainError(f"|T| = {mag[0]:.6g} at the first point ({f_hz[0]:g} Hz): "
                            f"it must start above 1")
    for k in range(len(mag) - 1):
        if mag[k] > 1 >= mag[k + 1]:
            x0, x1 = math.log10(f_hz[k]), math.log10(f_hz[k + 1])
            y0, y1 = math.log10(mag[k]), math.log10(mag[k + 1])
            return 10 ** (x0 + (0.0 - y0) * (x1 - x0) / (y1 - y0))
    raise LoopGainError(f"|T| never falls through 1 in the sweep {f_hz[0]:g} to "
                        f"{f_hz[-1]:g} Hz (|T| = {mag[-1]:.6g} at the last point)")


def phase_margin_deg(f_hz, t):
    """180 deg + T's phase (phase_deg) at crossover_hz."""
    f_hz, t = _sweep(f_hz, t)

    fc = crossover_hz(f_hz, t)
    return 180.0 + float(np.interp(math.log10(fc), np.log10(f_hz), phase_deg(t)))


def _check_frequencies(f_hz, where):
    if not np.all(np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise LoopGainError(f"{where}: frequencies must be finite and above 0 Hz")
    if np.any(np.diff(f_hz) <= 0):
        k = int(np.flatnonzero(np.diff(f_hz) <= 0)[0])
        raise LoopGainError(f"{where}: frequencies do not rise at {f_hz[k]:g} -> "
                            f"{f_hz[k + 1]:g} Hz")


def _sweep(f_hz, t):
    """f_hz and t as arrays of one length, at least MIN_POINTS, f rising and T finite, not 0."""
    f_hz = np.asarray(f_hz, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f_hz.ndim != 1 or f_hz.shape != t.shape:
        raise LoopGainError(f"f_hz and T must be 1-D of one length, not {f_hz.shape} and "
                            f"{t.shape}")
    if f_hz.size < MIN_POINTS:
        raise LoopGainError(f"{f_hz.size} frequency point(s), at least {MIN_POINTS} needed")
    _check_frequencies(f_hz, "sweep")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise LoopGainError("T is not finite, or zero, somewhere in the sweep")
    return f_hz, t
