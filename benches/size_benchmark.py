"""Sizing benchmark: wall time of `weave-ladder size specs/dac6.toml` on one core.

Runs the engine (weave_ladder.engine.main) once in this process pinned to one CPU of its
affinity set, writing into a temporary folder, and checks that what it wrote equals the
committed designs/dac6 files. Prints, as 'name = value':

    cpu            the CPU the run was pinned to
    wall_s         wall time of the whole command (tables read, search, predictions, files), s
    same_as_committed  yes when sizes.toml, predictions.csv and predictions_pair.csv equal
                   the committed ones

A failed run stops the script with exit status 2; files that differ from the committed ones
with exit status 1, after the figures. Run from the project root:
    python3 benches/size_benchmark.py [--spec specs/dac6.toml]
"""
import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from weave_ladder import engine  # noqa: E402

FILES = ("sizes.toml", "predictions.csv", "predictions_pair.csv")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--spec", default="specs/dac6.toml")
    args = p.parse_args(argv)
    cpus = sorted(os.sched_getaffinity(0))
    os.sched_setaffinity(0, [cpus[0]])
    with tempfile.TemporaryDirectory(prefix="weave-size-bench-") as tmp:
        t0 = time.perf_counter()
        rc = engine.main([args.spec, "--out", tmp])
        wall = time.perf_counter() - t0
        if rc != 0:
            print("size_benchmark: the engine failed", file=sys.stderr)
            return 2
        committed = ROOT / "designs" / Path(args.spec).stem
        same = all((Path(tmp) / f).read_text() == (committed / f).read_text() for f in FILES)
    print(f"cpu = {cpus[0]}")
    print(f"wall_s = {wall:.1f}")
    print(f"same_as_committed = {'yes' if same else 'no'}")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
