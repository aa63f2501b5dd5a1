"""Mismatch benchmark: wall time of the whole mismatch Monte Carlo on all cores and on one.

Measures, in one run, the wall time of weave_ladder.mismatch.run_all (200 samples of the deck
of 40 pairs at tt 27 C, and the same at ss -40 C and ff 125 C: 600 ngspice runs), first with
one worker on one core (the process and its children pinned to one CPU of the affinity set),
then with one worker per CPU of the affinity set; checks that the two legs gave the same
pair deltas, and compares them with the committed data/char/mismatch_samples.csv. Prints, as
'name = value':

    cpu_count          os.cpu_count()
    affinity_cpus      CPUs this process may run on (os.sched_getaffinity)
    runs               ngspice runs per leg
    workers_all        workers of the all-core leg
    wall_one_s         wall time of the one-core leg, s
    wall_all_s         wall time of the all-core leg, s
    speed_up           wall_one_s / wall_all_s
    legs_identical     yes when every pair delta of the two legs is the same number
    same_as_committed  yes when the tt pair deltas equal the committed table within 0.1 %

Both legs run in their own folders under a new temporary folder (TMPDIR), never in data/char
or build/; the folder is removed at the end unless --keep is given. Legs that differ stop the
script with exit status 1 after the figures; a failed ngspice run or a missing kit stops it
with exit status 2 and a message on stderr.

Run from the project root:  python3 benches/mismatch_benchmark.py [--keep] [--samples N]
"""
import argparse
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from weave_ladder import kit, spice  # noqa: E402
from weave_ladder import mismatch as mm  # noqa: E402

COMMAND = "python3 benches/mismatch_benchmark.py"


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
        t0 = time.perf_counter()
        samples, corners, _ = mm.run_all(seeds, folder, workers, progress=False)
        return samples, corners, time.perf_counter() - t0
    finally:
        if cpus is not None:
            os.sched_setaffinity(0, before)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=mm.N_SAMPLES)
    parser.add_argument("--keep", action="store_true", help="keep the temporary folder")
    args = parser.parse_args(argv)
    if args.samples < 2:
        print("mismatch_benchmark: --samples must be at least 2", file=sys.stderr)
        return 2
    cpus = affinity()
    seeds = list(range(1, args.samples + 1))
    tmp = Path(tempfile.mkdtemp(prefix="weave-mismatch-bench-"))
    try:
        one, one_c, wall_one = run_leg(tmp / "one", seeds, 1, cpus=[cpus[0]])
        alls, all_c, wall_all = run_leg(tmp / "all", seeds, len(cpus))
        committed = mm.read_samples(ROOT / "data" / "char" / "mismatch_samples.csv")
    except (mm.MismatchError, spice.SpiceError, kit.KitError) as err:
        print(f"mismatch_benchmark: {err} (folders kept in {tmp})", file=sys.stderr)
        return 2
    same = one.equals(alls) and all(one_c[c].equals(all_c[c]) for c in one_c)
    off = mm.compare_samples(alls, committed)
    print(f"# {COMMAND}: {len(seeds)} samples of {len(mm.grid())} pairs at tt_27, ss_m40, "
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
