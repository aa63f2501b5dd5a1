"""weave-ladder: the tool's commands.

    weave-ladder [--root DIR] schematic DESIGN [--out DIR]   xschem cell, symbol and benches
    weave-ladder [--root DIR] layout DESIGN [--out DIR]      the cell's GDS on the kit's PCells
    weave-ladder [--root DIR] char [--device D] [--corner C] [--workers N]
                                                             gm/ID tables (ROOT/data/char)
    weave-ladder [--root DIR] mismatch [--samples N] [--workers N]
                                                             mismatch Monte Carlo and its fit
    weave-ladder [--root DIR] size SPEC [--out DIR]          the ladder unit from a specification
    weave-ladder [--root DIR] trim [--samples N] [--workers N]
                                                             the gain cell's trim over Monte Carlo

DESIGN names the folder designs/DESIGN of the project root (--root, default: here), whose
sizes.toml is the one source of sizes; --out is the folder the files are written to, relative
to the current folder. A sizes file with a missing key or a size the kit can't draw stops the
command with a message naming the file and the key, and nothing is written. Every error ends
the command with one line on stderr and a non-zero exit.
"""
import argparse
import sys
from pathlib import Path

from weave_ladder.args import Parser, UsageError, positive_int
from weave_ladder.files import write_all
from weave_ladder.kit import KitError
from weave_ladder.sizes import SizesError, load_sizes


def _sizes(design, root):
    return load_sizes(Path(root) / "designs" / design / "sizes.toml")


def cmd_schematic(args):
    from weave_ladder.schematic import xschem
    if args.design == "gaincell":   # wl_ota and wl_gaincell (weave_ladder/schematic/gaincell.py)
        from weave_ladder.schematic import gaincell
        out = Path(args.out)
        files = {out / name: text for name, text in gaincell.all_files(args.root).items()}
        write_all(files)
        for path in files:
            print(f"wrote {path}")
        return 0
    sizes = _sizes(args.design, args.root)
    cell = sizes["cell"]["name"]
    out = Path(args.out)
    files = {
        out / f"{cell}.sch": xschem.cell_sch(sizes, args.design),
        out / f"{cell}.sym": xschem.cell_sym(sizes, args.design),
    }
    files.update({out / name: text for name, text in xschem.benches(sizes, args.design).items()})
    write_all(files)
    for path in files:
        print(f"wrote {path}")
    return 0


def cmd_layout(args):
    from weave_ladder.layout import top
    sizes = _sizes(args.design, args.root)
    cell = sizes["cell"]["name"]
    path = Path(args.out) / f"{cell}.gds"
    data = top.gds_bytes(sizes)
    write_all({path: data})
    print(f"wrote {path}")
    return 0


def cmd_char(args):
    from weave_ladder import characterise
    argv = ["--out", str(Path(args.root) / "data" / "char")] if args.out is None else \
        ["--out", args.out]
    for d in args.device or []:
        argv += ["--device", d]
    for c in args.corner or []:
        argv += ["--corner", c]
    if args.workers is not None:
        argv += ["--workers", str(args.workers)]
    argv += ["--work", args.work]
    return characterise.main(argv)


def cmd_mismatch(args):
    from weave_ladder import mismatch
    out = str(Path(args.root) / "data" / "char") if args.out is None else args.out
    argv = ["--out", out, "--work", args.work, "--samples", str(args.samples)]
    if args.workers is not None:
        argv += ["--workers", str(args.workers)]
    return mismatch.main(argv)


def cmd_trim(args):
    from weave_ladder import trim
    argv = ["mc", "--samples", str(args.samples), "--work", args.work,
            "--out", str(Path(args.root) / "data" / "mc") if args.out is None else args.out,
            "--png", str(Path(args.root) / "docs" / "trim_mc.png") if args.png is None
            else args.png]
    if args.workers is not None:
        argv += ["--workers", str(args.workers)]
    return trim.main(argv)


def cmd_size(args):
    from weave_ladder import engine
    argv = [args.spec, "--root", args.root] + (["--out", args.out] if args.out else [])
    return engine.main(argv)


def parser():
    p = Parser(prog="weave-ladder", description=__doc__,
               formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--root", default=".", help="the project root: the folder holding designs/ "
                   "and data/ (default: the current folder)")
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=Parser)
    s = sub.add_parser("schematic", help="xschem cell, symbol and benches from sizes.toml",
                       description="Write the xschem cell, its symbol and its benches from "
                       "designs/DESIGN/sizes.toml of the project root.")
    s.add_argument("design", help="the design's folder name under designs/ (e.g. dac6)")
    s.add_argument("--out", default="build/xschem",
                   help="the folder the .sch and .sym files go to (default: build/xschem)")
    s.set_defaults(func=cmd_schematic)
    s = sub.add_parser("layout", help="the cell's GDS from sizes.toml",
                       description="Draw the cell's GDS on the kit's PCells from "
                       "designs/DESIGN/sizes.toml of the project root.")
    s.add_argument("design", help="the design's folder name under designs/ (e.g. dac6)")
    s.add_argument("--out", default="build/gds",
                   help="the folder CELL.gds goes to (default: build/gds)")
    s.set_defaults(func=cmd_layout)
    from weave_ladder.characterise import DEVICES
    s = sub.add_parser("char", help="gm/ID and current-factor tables per corner (data/char)",
                       description="Characterise the kit's lv MOS devices with ngspice and "
                       "write the tables to ROOT/data/char (or --out).")
    s.add_argument("--device", action="append", choices=sorted(DEVICES))
    s.add_argument("--corner", action="append", help="e.g. tt_27, ss_m40 (default: all)")
    s.add_argument("--workers", type=positive_int, default=None,
                   help="parallel ngspice runs, at least 1 (default: all cores)")
    s.add_argument("--out", default=None, help="default: ROOT/data/char")
    s.add_argument("--work", default="build/char/run", help="the runs' folders")
    s.set_defaults(func=cmd_char)
    from weave_ladder.mismatch import N_SAMPLES
    s = sub.add_parser("mismatch", help="mismatch Monte Carlo of device pairs and its fit "
                       "(data/char/mismatch*)",
                       description="Fixed-seed Monte Carlo of sg13_lv_nmos and sg13_lv_pmos "
                       "pairs over a W x L grid with the kit's mismatch section, per-geometry "
                       "sigma tables and the fitted law, written to ROOT/data/char (or --out).")
    s.add_argument("--samples", type=positive_int, default=N_SAMPLES,
                   help=f"samples a geometry, seeds 1..N (default {N_SAMPLES})")
    s.add_argument("--workers", type=positive_int, default=None,
                   help="parallel ngspice runs, at least 1 (default: all cores)")
    s.add_argument("--out", default=None, help="default: ROOT/data/char")
    s.add_argument("--work", default="build/mismatch/run", help="the runs' folders")
    s.set_defaults(func=cmd_mismatch)
    from weave_ladder.trim import N_SAMPLES as TRIM_SAMPLES
    s = sub.add_parser("trim", help="the gain cell's trim routine over the tool's own Monte "
                       "Carlo (data/mc/trim_*.csv, docs/trim_mc.png)",
                       description="Run the trim bench's routine over fixed seeds 1..N at tt "
                       "at d1 = 13, 32 and 50, the drift of the code found at the extreme "
                       "corners over seeds 1..40, the exhaustive cross-check at seed 1, and "
                       "write the tables and the histogram.")
    s.add_argument("--samples", type=positive_int, default=TRIM_SAMPLES,
                   help=f"seeds 1..N (default {TRIM_SAMPLES})")
    s.add_argument("--workers", type=positive_int, default=None,
                   help="parallel ngspice runs (default: the cores, at most 4; never more "
                   "than the cores)")
    s.add_argument("--out", default=None, help="the tables' folder (default: ROOT/data/mc)")
    s.add_argument("--png", default=None, help="default: ROOT/docs/trim_mc.png")
    s.add_argument("--work", default="build/trim/run", help="the runs' folders")
    s.set_defaults(func=cmd_trim)
    s = sub.add_parser("size", help="size the ladder unit from a specification (specs/NAME.toml)",
                       description="Size the unit of the MOS R-2R divider from specs/NAME.toml "
                       "and the project's data (data/char), and write designs/NAME/sizes.toml, "
                       "predictions.csv and predictions_pair.csv (or into --out).")
    s.add_argument("spec", help="the design input, e.g. specs/dac6.toml")
    s.add_argument("--out", default=None, help="default: ROOT/designs/NAME")
    s.set_defaults(func=cmd_size)
    return p


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        args = parser().parse_args(argv)
        return args.func(args)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    except (SizesError, KitError) as err:
        print(f"weave-ladder: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
