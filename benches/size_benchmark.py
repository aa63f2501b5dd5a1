"""Wall time of the dac6 sizing engine on one core."""
import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from weave_ladder.divider import engine  # noqa: E402

FILES = ("sizes.toml", "predictions.csv", "predictions_pair.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Time `weave-ladder size` on one CPU, writing into a temporary folder, and "
                    "compare its files with the committed designs/DESIGN. Exit 1 where they "
                    "differ, 2 where the engine fails.")
    parser.add_argument("--spec", default="specs/dac6.toml")
    args = parser.parse_args(argv)
    cpus = sorted(os.sched_getaffinity(0))
    os.sched_setaffinity(0, [cpus[0]])

    # one run
    with tempfile.TemporaryDirectory(prefix="weave-size-bench-") as tmp:
        start = time.perf_counter()
        rc = engine.main([args.spec, "--out", tmp])
        wall = time.perf_counter() - start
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
