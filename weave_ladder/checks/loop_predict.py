"""The prediction test's loop part: the engine's loop figures against the loop bench.

Each code and corner of designs/gaincell/predictions.csv is compared with the loop bench of
wl_ota and two wl_dac6 at the same corner. |T(10 kHz)| and the crossover must hold within 20 %
and the phase margin within 10 deg. A comparison that misses fails unless signoff/pending
lists it as weave-ladder:miss:loop_<figure>_<corner>_d<d1>.
"""
import argparse
import math
import re
import sys
from pathlib import Path

from weave_ladder.common import project, tables
from weave_ladder.ota import bench as ota_bench

TOL = {"t10k": 0.20, "fc": 0.20}
TOL_DEG = 10.0
PREDICTIONS = "designs/gaincell/predictions.csv"
PENDING = "signoff/pending"
MISS_RE = re.compile(r"^weave-ladder:miss:(loop_(t10k|fc|pm)_([a-z_]+)_d(\d+))\s")
COLUMNS = {"t10k": "t10k", "fc": "fc_mhz", "pm": "pm_deg"}
BENCH_NAMES = {"t10k": "t10k_d{}", "fc": "fc_mhz_d{}", "pm": "pm_deg_d{}"}


class LoopPredictError(RuntimeError):
    """Inputs the test can't use; the message names the file or the run."""


def miss_key(figure, corner, d1):
    return f"loop_{figure}_{corner}_d{d1}"


def compare(figure, predicted, measured):
    """None where the figure holds, else (error, message); a value that is not finite, or a
    measured ratio figure that is not positive, is a miss that says so."""
    if not (math.isfinite(predicted) and math.isfinite(measured)):
        return float("inf"), f"predicted {predicted!r} against measured {measured!r}: not comparable"
    if figure == "pm":
        err = predicted - measured
        if abs(err) > TOL_DEG:
            return err, (f"predicted {predicted:.2f} deg against measured {measured:.2f} deg "
                         f"({err:+.2f} deg, outside +-{TOL_DEG:g})")
        return None
    if measured <= 0:
        return float("inf"), f"measured {measured!r} is not positive"
    err = predicted / measured - 1
    if abs(err) > TOL[figure]:
        return err, (f"predicted {predicted:.5g} against measured {measured:.5g} (ratio "
                     f"{1 + err:.3f}, outside 1 +- {TOL[figure]:g})")
    return None


def error_of(figure, predicted, measured):
    return predicted - measured if figure == "pm" else predicted / measured - 1


def read_predictions(path):
    frame, _ = tables.read_csv(path, LoopPredictError,
                               " (run `weave-ladder size specs/gaincell.toml`)")
    for col in ("corner", "d1") + tuple(COLUMNS.values()):
        if col not in frame:
            raise LoopPredictError(f"{path} has no column {col}")
    out = {}
    for _, row in frame.iterrows():
        try:
            key = (str(row["corner"]), int(row["d1"]))
            values = {f: float(row[c]) for f, c in COLUMNS.items()}
        except (TypeError, ValueError):
            raise LoopPredictError(f"{path}: a row that is not a corner, a code and numbers: "
                                   f"{dict(row)}") from None
        if key in out:
            raise LoopPredictError(f"{path}: {key} is there twice")
        out[key] = values
    if not out:
        raise LoopPredictError(f"{path} holds no row")
    return out


def listed_misses(path):
    """{miss key} of the loop rows of signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise LoopPredictError(f"no file {path}")
    out = set()
    for line in path.read_text().splitlines():
        m = MISS_RE.match(line)
        if m:
            out.add(m.group(1))
    return out


def comparisons(predicted, measured):
    """[(figure, corner, d1, predicted, measured)] of every predicted code and corner; a
    corner or code the bench did not give raises."""
    out = []
    for (corner, d1), pred in sorted(predicted.items()):
        if corner not in measured:
            raise LoopPredictError(f"the loop bench gave no figures at {corner}")
        fig = measured[corner]
        for figure, name in BENCH_NAMES.items():
            key = name.format(d1)
            if key not in fig:
                raise LoopPredictError(f"the loop bench at {corner} gave no {key}")
            out.append((figure, corner, d1, pred[figure], float(fig[key])))
    return out


def judge(rows, listed):
    """(failures, listed misses, stale rows, worst of each figure): a failure is a miss that is
    not listed; a stale row a listed miss that holds now."""
    failures, known, stale = [], [], []
    worst = {}
    for figure, corner, d1, pred, meas in rows:
        key = miss_key(figure, corner, d1)
        res = compare(figure, pred, meas)
        err = error_of(figure, pred, meas) if math.isfinite(pred) and math.isfinite(meas) \
            and (figure == "pm" or meas > 0) else float("inf")
        if figure not in worst or abs(err) > abs(worst[figure][0]):
            worst[figure] = (err, corner, d1)
        if res is None:
            if key in listed:
                stale.append(key)
            continue
        line = f"{key}: {res[1]}"
        (known if key in listed else failures).append(line)
    return failures, known, stale, worst


def bench_figures(workers=None, work="build/loop_predict"):
    """{corner: figures} of the loop bench at every corner (ota_bench.run_all); a failed run
    raises."""
    results = ota_bench.run_all(work=work, workers=workers, benches=("loop",))
    out = {}
    for bench, corner, result, err in results:
        if err:
            raise LoopPredictError(f"the loop bench at {corner} failed: {err}")
        out[corner] = result[0]
    return out


def report(rows, listed, out=None):
    out = out or sys.stdout
    failures, known, stale, worst = judge(rows, listed)
    for line in failures:
        print(f"MISS {line}", file=out)
    for line in known:
        print(f"listed miss {line}", file=out)
    for key in stale:
        print(f"listed miss weave-ladder:miss:{key} holds now: its row can leave "
              f"signoff/pending", file=out)
    for figure, (err, corner, d1) in sorted(worst.items()):
        unit = " deg" if figure == "pm" else ""
        shown = f"{err:+.2f}{unit}" if figure == "pm" else f"{100 * err:+.1f} %"
        print(f"worst {figure}: {shown} ({corner}, d1 = {d1})", file=out)
    if failures:
        print(f"FAIL loop_predict: {len(failures)} of {len(rows)} comparisons", file=out)
        return 1
    print(f"PASS loop_predict: {len(rows)} comparisons ({len(known)} listed misses)", file=out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weave_ladder.checks.loop_predict",
                                     description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--work", default="build/loop_predict")
    args = parser.parse_args(argv)
    root = project.project_root()
    try:
        predicted = read_predictions(root / PREDICTIONS)
        listed = listed_misses(root / PENDING)
        measured = bench_figures(args.workers, args.work)
        rows = comparisons(predicted, measured)
    except (LoopPredictError, ota_bench.BenchError, project.ProjectError) as err:
        print(f"loop_predict: {err}", file=sys.stderr)
        return 2
    return report(rows, listed)


if __name__ == "__main__":
    sys.exit(main())
