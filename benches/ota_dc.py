"""Figures of wl_ota's ota_dc bench from the data its deck wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from weave_ladder.ota import bench  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 benches/ota_dc.py [FOLDER]", file=sys.stderr)
        return 1
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = bench.dc_from_folder(folder)
    except bench.BenchError as err:
        print(f"ota_dc: {err}", file=sys.stderr)
        return 1
    print("\n".join(bench.format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
