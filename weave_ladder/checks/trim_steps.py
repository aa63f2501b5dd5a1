"""The own check of the offset trim's 31 steps and of the engine's trim step (design review
DR-16)."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from weave_ladder.common import tables

SCAN = "build/trim/scan.csv"
PREDICTIONS = "designs/gaincell/predictions.csv"
PENDING = "signoff/pending"
TYPICAL = "tt"
T_CODES = tuple(range(32))
GAP_MIN, GAP_MAX = 0.5, 1.5
PREDICT_REL = 0.2
MISS_RE = re.compile(r"^weave-ladder:miss:predict_trim_step_d(\d+)\s")


class StepsError(RuntimeError):
    """An input that can't be judged; the message says which and why."""


def read_scan(path=SCAN):
    """{(corner, d1): array of i_a at t = 0..31} of the trim scan (weave-ladder trim scan)."""
    frame, _ = tables.read_csv(path, StepsError, " (make it with `make build/trim/scan.csv`)")
    want = ["corner", "d1", "t", "i_a"]
    if list(frame.columns) != want:
        raise StepsError(f"{path}: columns {list(frame.columns)}, not {want}")
    if frame.empty:
        raise StepsError(f"{path}: no row")

    try:
        numbers = frame[["d1", "t", "i_a"]].to_numpy(dtype=float)
    except (TypeError, ValueError):
        raise StepsError(f"{path}: a value is not a number") from None
    if not np.isfinite(numbers).all():
        raise StepsError(f"{path}: a value is missing or not finite")

    out = {}
    for (corner, d1), group in frame.groupby(["corner", "d1"], sort=True):
        if sorted(group.t.astype(int)) != list(T_CODES) or (group.t != group.t.round()).any():
            raise StepsError(f"{path}: {corner} d1 {int(d1)} has not every t = 0..31 once")
        out[(str(corner), int(d1))] = group.sort_values("t").i_a.to_numpy(dtype=float)
    return out


def gaps(currents):
    """(gaps i(t + 1) - i(t), average step |i(31) - i(0)| / 31, sense +1 or -1)."""
    steps = np.diff(np.asarray(currents, dtype=float))
    span = currents[-1] - currents[0]
    if span == 0:
        raise StepsError("the output does not move from t = 0 to 31")
    return steps, abs(span) / len(steps), 1 if span > 0 else -1


def step_faults(scan):
    """([message], least gap ratio, its place, greatest ratio, its place) over every scan.
    Every gap must go in the trim's own sense (the sign of i(31) - i(0)), none zero, and lie
    within GAP_MIN..GAP_MAX of the average step, so that a trim with one wide gap fails. A gap
    against the sense has ratio <= 0."""
    faults, least, most = [], (np.inf, None), (-np.inf, None)
    for (corner, d1), currents in sorted(scan.items()):
        steps, average, sense = gaps(currents)
        for t, gap in enumerate(steps):
            ratio = gap * sense / average
            where = f"{corner} d1 {d1} t {t} -> {t + 1}"
            if ratio < least[0]:
                least = (ratio, where)
            if ratio > most[0]:
                most = (ratio, where)
            if ratio <= 0:
                faults.append(f"{where}: the output steps against the trim's sense "
                              f"({1e9 * gap:.4g} nA): not monotone")
            elif not GAP_MIN <= ratio <= GAP_MAX:
                faults.append(f"{where}: gap {1e9 * abs(gap):.4g} nA is {ratio:.3f} of the "
                              f"average step {1e9 * average:.4g} nA (allowed {GAP_MIN} to "
                              f"{GAP_MAX})")
    return faults, least[0], least[1], most[0], most[1]


def read_predictions(path=PREDICTIONS):
    """{d1: predicted step, A} at tt."""
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"no {path} (make it with `make size`)")

    try:
        frame = pd.read_csv(path, comment="#")
    except (pd.errors.ParserError, pd.errors.EmptyDataError, ValueError) as err:
        raise StepsError(f"{path} can't be read: {err}") from None
    for col in ("corner", "d1", "trim_step_na"):
        if col not in frame.columns:
            raise StepsError(f"{path} has no column {col}")

    typical = frame[frame.corner == TYPICAL]
    try:
        steps = {int(d): float(v) * 1e-9 for d, v in zip(typical.d1, typical.trim_step_na)}
    except (TypeError, ValueError):
        raise StepsError(f"{path}: a trim_step_na or d1 is not a number") from None
    if not all(np.isfinite(v) and v > 0 for v in steps.values()):
        raise StepsError(f"{path}: a trim_step_na is not a positive number")
    return steps


def listed_misses(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"no {path}")
    return {int(m.group(1)) for line in path.read_text().splitlines()
            if (m := MISS_RE.match(line))}


def predict_faults(scan, predicted, listed=frozenset()):
    """([failure], [listed miss], [listed but holds], comparisons) at tt, per d1 of the scan:
    the predicted step against the measured average step, within PREDICT_REL. A miss listed in
    signoff/pending as weave-ladder:miss:predict_trim_step_d<d1> fails nothing."""
    fails, misses, holds, n = [], [], [], 0
    d1s = sorted(d for c, d in scan if c == TYPICAL)
    if not d1s:
        raise StepsError(f"the scan has no corner {TYPICAL}")

    for d1 in d1s:
        if d1 not in predicted:
            raise StepsError(f"the predictions hold no trim step at {TYPICAL} d1 {d1}")
        _, average, _ = gaps(scan[(TYPICAL, d1)])
        ratio = predicted[d1] / average
        n += 1
        text = (f"d1 {d1}: predicted step {1e9 * predicted[d1]:.4g} nA against "
                f"{1e9 * average:.4g} nA measured (ratio {ratio:.3f}, 1 +- {PREDICT_REL})")
        ok = abs(ratio - 1) <= PREDICT_REL
        if not ok:
            (misses if d1 in listed else fails).append(text)
        elif d1 in listed:
            holds.append(text)
    return fails, misses, holds, n


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m weave_ladder.checks.trim_steps",
        description=f"Check the offset trim's 31 steps in the trim scan at every corner and "
                    f"d1 (monotone, each gap within {GAP_MIN} to {GAP_MAX} of the average step) "
                    f"and the engine's predicted step at tt (within {PREDICT_REL:.0%}). Exit 1 "
                    f"on a failure, 2 on an input that can't be judged.")
    parser.add_argument("--scan", default=SCAN)
    parser.add_argument("--predictions", default=PREDICTIONS)
    parser.add_argument("--pending", default=PENDING)
    args = parser.parse_args(argv)
    try:
        scan = read_scan(args.scan)
        faults, lo, lo_at, hi, hi_at = step_faults(scan)
        fails, misses, holds, n = predict_faults(scan, read_predictions(args.predictions),
                                                 listed_misses(args.pending))
    except StepsError as err:
        print(f"FAIL trim_steps: {err}")
        return 2

    corners = sorted({c for c, _ in scan})
    for f in faults:
        print(f"FAIL trim_steps: {f}")
    verdict = "FAIL" if faults else "PASS"
    print(f"{verdict} trim_steps: {len(scan)} scans ({len(corners)} corners, "
          f"{len({d for _, d in scan})} d1), {len(T_CODES) - 1} gaps each, {len(faults)} "
          f"outside; gaps {lo:.3f} ({lo_at}) to {hi:.3f} ({hi_at}) of the average step")
    for f in fails:
        print(f"FAIL trim_predict: {f}")
    for m in misses:
        print(f"MISS trim_predict (listed): {m}")
    for h in holds:
        print(f"HOLDS trim_predict (listed, its row may leave): {h}")
    print(f"{'FAIL' if fails else 'PASS'} trim_predict: {n - len(fails) - len(misses)} of {n} "
          f"comparisons hold, {len(misses)} listed misses")
    return 1 if faults or fails else 0


if __name__ == "__main__":
    sys.exit(main())
