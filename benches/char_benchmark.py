"""Wall time of the whole characterisation on all cores and on one."""
import argparse
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from weave_ladder.char import characterise  # noqa: E402
from weave_ladder.common import kit, spice  # noqa: E402

COMMAND = "python3 benches/char_benchmark.py"
DESCRIPTION = (
    "Run the whole characterisation (both devices, nine corners) twice into a temporary "
    "folder, first with one worker pinned to one CPU, then with one worker per CPU, and print "
    "the wall times as 'name = value'. The tables of the two legs must be identical (exit 1 "
    "otherwise), and their data rows are compared with data/char. A failed ngspice run or a "
    "missing kit gives exit 2.")


def affinity():
    """The CPUs this process may run on."""
    try:
        return sorted(os.sched_getaffinity(0))
    except AttributeError:
        return list(range(os.cpu_count() or 1))


def run_leg(folder, workers, cpus=None):
    """Wall seconds of the whole characterisation into folder/out. With `cpus`, the process
    and every worker and ngspice it starts run on those only."""
    before = affinity()
    if cpus is not None:
        os.sched_setaffinity(0, cpus)
    try:
        start = time.perf_counter()
        characterise.characterise(sorted(characterise.DEVICES), characterise.all_corners(),
                                  folder / "out", folder / "work", workers=workers,
                                  command=COMMAND, progress=False)
        return time.perf_counter() - start
    finally:
        if cpus is not None:
            os.sched_setaffinity(0, before)


def table_names(folder):
    return sorted(p.name for p in Path(folder).glob("*.csv"))


def compare_legs(out_a, out_b):
    """(all table names, those not byte for byte the same in both folders)."""
    names = sorted(set(table_names(out_a)) | set(table_names(out_b)))
    differ = []
    for name in names:
        a, b = Path(out_a) / name, Path(out_b) / name
        if not (a.is_file() and b.is_file()) or a.read_bytes() != b.read_bytes():
            differ.append(name)
    return names, differ


def data_rows(path):
    return [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]


def compare_committed(out, committed):
    """Names of the tables whose data rows differ from `committed` or are not there."""
    return [name for name in table_names(out)
            if not (Path(committed) / name).is_file()
            or data_rows(Path(out) / name) != data_rows(Path(committed) / name)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--workers", type=int, default=None,
                        help="workers of the all-core leg (default: one per CPU of the affinity)")
    parser.add_argument("--keep", action="store_true", help="keep the temporary folder")
    args = parser.parse_args(argv)
    cpus = affinity()
    workers_all = args.workers or len(cpus)
    if workers_all < 1:
        print("char_benchmark: --workers must be at least 1", file=sys.stderr)
        return 2
    tmp = Path(tempfile.mkdtemp(prefix="weave-char-bench-"))
    keep = args.keep

    # both legs
    try:
        wall_one = run_leg(tmp / "one", 1, cpus=[cpus[0]])
        wall_all = run_leg(tmp / "all", workers_all)
    except (characterise.CharError, spice.SpiceError, kit.KitError) as err:
        print(f"char_benchmark: {err} (folders kept in {tmp})", file=sys.stderr)
        return 2

    # tables
    names, differ = compare_legs(tmp / "one" / "out", tmp / "all" / "out")
    corners = characterise.all_corners()
    expected = 2 * len(characterise.DEVICES) * len(corners)
    if len(names) != expected:
        differ = differ or [f"{len(names)} tables written, {expected} expected"]
    committed = ROOT / "data" / "char"
    off = compare_committed(tmp / "all" / "out", committed)

    # figures
    runs = len(characterise.DEVICES) * len(corners) * len(characterise.L_UM)
    print(f"# {COMMAND}: both devices, {len(corners)} corners, {len(characterise.L_UM)} "
          f"lengths; one-core leg first, then all cores")
    print(f"cpu_count = {os.cpu_count()}")
    print(f"affinity_cpus = {len(cpus)}")
    print(f"runs = {runs}")
    print(f"workers_all = {workers_all}")
    print(f"wall_one_s = {wall_one:.1f}")
    print(f"wall_all_s = {wall_all:.1f}")
    print(f"speed_up = {wall_one / wall_all:.2f}")
    print(f"tables_identical = {'no' if differ else 'yes'} ({len(names)} tables)")
    print(f"same_as_data_char = {'no' if off else 'yes'}"
          + (f" (differ: {', '.join(off)})" if off else ""))
    if differ:
        keep = True
        print(f"char_benchmark: tables differ between the legs: {', '.join(differ)} "
              f"(folders kept in {tmp})", file=sys.stderr)
        return 1
    if keep:
        print(f"# folders kept in {tmp}")
    else:
        shutil.rmtree(tmp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
