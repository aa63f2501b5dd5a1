"""Wall time of the whole mismatch Monte Carlo on all cores and on one."""
import argparse
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from weave_ladder.char import mismatch  # noqa: E402
from weave_ladder.common import kit, spice  # noqa: E402

COMMAND = "python3 benches/mismatch_benchmark.py"
DESCRIPTION = (
    "Run the mismatch Monte Carlo (the deck of 40 pairs at tt 27 C, ss -40 C and ff 125 C) "
    "twice in a temporary folder, first with one worker pinned to one CPU, then with one "
    "worker per CPU, and print the wall times as 'name = value'. The pair deltas of the two "
    "legs must be the same (exit 1 otherwise), and the tt ones are compared with "
    "data/char/mismatch_samples.csv within 0.1 %. A failed ngspice run or a missing kit gives "
    "exit 2.")


def affinity():
    try:
        return sorted(os.sched_getaffinity(0))
    except AttributeError:
        return list(range(os.cpu_count() or 1))


def run_leg(folder, seeds, workers, cpus=None):
    """(tt samples, corner samples, wall seconds) of the whole Monte Carlo in folder."""
    before = affinity()
    if cpus is not None:
        os.sched_setaffinity(0, cpus)
    try:
        start = time.perf_counter()
        samples, corners, _ = mismatch.run_all(seeds, folder, workers, progress=False)
        return samples, corners, time.perf_counter() - start
    finally:
        if cpus is not None:
            os.sched_setaffinity(0, before)


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--samples", type=int, default=mismatch.N_SAMPLES)
    parser.add_argument("--keep", action="store_true", help="keep the temporary folder")
    args = parser.parse_args(argv)
    if args.samples < 2:
        print("mismatch_benchmark: --samples must be at least 2", file=sys.stderr)
        return 2
    cpus = affinity()
    seeds = list(range(1, args.samples + 1))
    tmp = Path(tempfile.mkdtemp(prefix="weave-mismatch-bench-"))

    # both legs
    try:
        one_tt, one_corners, wall_one = run_leg(tmp / "one", seeds, 1, cpus=[cpus[0]])
        all_tt, all_corners, wall_all = run_leg(tmp / "all", seeds, len(cpus))
        committed = mismatch.read_samples(ROOT / "data" / "char" / "mismatch_samples.csv")
    except (mismatch.MismatchError, spice.SpiceError, kit.KitError) as err:
        print(f"mismatch_benchmark: {err} (folders kept in {tmp})", file=sys.stderr)
        return 2
    same = one_tt.equals(all_tt) and all(one_corners[c].equals(all_corners[c])
                                         for c in one_corners)
    off = mismatch.compare_samples(all_tt, committed)

    # figures
    print(f"# {COMMAND}: {len(seeds)} samples of {len(mismatch.grid())} pairs at tt_27, ss_m40, "
          f"ff_125; one-core leg first, then all cores")
    print(f"cpu_count = {os.cpu_count()}")
    print(f"affinity_cpus = {len(cpus)}")
    print(f"runs = {3 * len(seeds)}")
    print(f"workers_all = {len(cpus)}")
    print(f"wall_one_s = {wall_one:.1f}")
    print(f"wall_all_s = {wall_all:.1f}")
    print(f"speed_up = {wall_one / wall_all:.2f}")
    print(f"legs_identical = {'yes' if same else 'no'}")
    print(f"same_as_committed = {'no' if off else 'yes'}"
          + (f" ({len(off)} values differ, first: {off[0]})" if off else ""))
    if not same:
        print(f"mismatch_benchmark: the legs differ (folders kept in {tmp})", file=sys.stderr)
        return 1
    if args.keep:
        print(f"# folders kept in {tmp}")
    else:
        shutil.rmtree(tmp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
