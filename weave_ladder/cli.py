"""The weave-ladder command."""
import argparse
import sys
from pathlib import Path

from weave_ladder.common.args import Parser, UsageError, interrupted, positive_int
from weave_ladder.common.files import OutError, check_out_folder, write_all
from weave_ladder.common.kit import KitError
from weave_ladder.common.sizes import SizesError, load_sizes

DESCRIPTION = """\
Size, draw and simulate the MOS R-2R divider dac6 and the trimmed gain cell in IHP SG13G2.

DESIGN names the folder designs/DESIGN of the project root (--root, default: here), whose
sizes.toml is the one source of sizes. --out is the folder the files are written to, relative
to the current folder. The runs write under build/ unless --out names another folder, which
is how the Makefile's targets replace the committed data in data/ and doc/. A sizes file with
a missing key or a size the kit can't draw stops the command with a message naming the file
and the key, and nothing is written. Every error ends the command with one line on stderr and
exit status 2; Ctrl-C stops the runs, writes nothing and ends with exit status 130."""

SIZE_HELP = """\
Size a block from its specification and the project's data (data/char), and write the files
into designs/NAME of the project root (NAME the spec file's name) or into --out.

  specs/dac6.toml      the ladder unit of the MOS R-2R divider: sizes.toml, predictions.csv
                       (every code) and predictions_pair.csv (two ladders in an ideal loop)
  specs/gaincell.toml  the gain cell's transconductor, cap_cmim and offset trim on dac6's
                       sizes: sizes.toml, predictions.csv (every corner and code),
                       predictions_cell.csv (the whole cell at tt), ranges.csv (every case of
                       the operating ranges) and corners.csv"""

ON_INTERRUPT = {
    "schematic": "no view was written",
    "layout": "no GDS was written",
    "size": "the sizing was stopped and no file was written",
    "ota-bench": "the bench runs were stopped",
}


def _sizes(design, root):
    return load_sizes(Path(root) / "designs" / design / "sizes.toml")


def _write(files):
    write_all(files)
    for path in files:
        print(f"wrote {path}")
    return 0


def cmd_schematic(args):
    check_out_folder(args.out)
    out = Path(args.out)
    if args.design == "gaincell":
        from weave_ladder.gaincell import schematic as gaincell_schematic
        views = gaincell_schematic.all_files(args.root)
        return _write({out / name: text for name, text in views.items()})
    from weave_ladder.divider import schematic as divider_schematic
    sizes = _sizes(args.design, args.root)
    cell = sizes["cell"]["name"]
    files = {
        out / f"{cell}.sch": divider_schematic.cell_sch(sizes, args.design),
        out / f"{cell}.sym": divider_schematic.cell_sym(sizes, args.design),
    }
    files.update({out / name: text
                  for name, text in divider_schematic.benches(sizes, args.design).items()})
    return _write(files)


def cmd_layout(args):
    from weave_ladder.divider import layout
    check_out_folder(args.out)
    sizes = _sizes(args.design, args.root)
    path = Path(args.out) / f"{sizes['cell']['name']}.gds"
    return _write({path: layout.gds_bytes(sizes)})


def cmd_size(args):
    from weave_ladder.gaincell import specification
    out = args.out or Path(args.root) / "designs" / Path(args.spec).stem
    check_out_folder(out)
    argv = [args.spec, "--root", args.root] + (["--out", args.out] if args.out else [])
    if specification.is_cell_spec(args.spec):
        from weave_ladder.gaincell import design
        return design.main(argv)
    from weave_ladder.divider import engine
    return engine.main(argv)


def cmd_ota_bench(args):
    from weave_ladder.ota import bench
    argv = [args.bench, "--corner", args.corner, "--work", args.work]
    if args.workers is not None:
        argv += ["--workers", str(args.workers)]
    if args.sizes is not None:
        argv += ["--sizes", args.sizes]
    return bench.main(argv)


def parser():
    from weave_ladder.char import characterise, mismatch
    from weave_ladder.common import montecarlo
    from weave_ladder.gaincell import trim_mc
    from weave_ladder.ota import bench

    top = Parser(prog="weave-ladder", description=DESCRIPTION,
                 formatter_class=argparse.RawDescriptionHelpFormatter)
    top.add_argument("--root", default=".", help="the project root: the folder holding "
                     "designs/ and data/ (default: the current folder)")
    commands = top.add_subparsers(dest="command", metavar="COMMAND", parser_class=Parser)

    def command(name, help_line, description=None, **options):
        return commands.add_parser(name, help=help_line, description=description or help_line,
                                   **options)

    # views and layout
    sub = command("schematic", "xschem cell, symbol and benches from sizes.toml",
                  "Write the xschem cell, its symbol and its benches from "
                  "designs/DESIGN/sizes.toml of the project root.")
    sub.add_argument("design", help="the design's folder name under designs/ (dac6 or gaincell)")
    sub.add_argument("--out", default="build/xschem",
                     help="the folder the .sch and .sym files go to (default: build/xschem)")
    sub.set_defaults(run=cmd_schematic)

    sub = command("layout", "the cell's GDS from sizes.toml",
                  "Draw the cell's GDS on the kit's PCells from designs/DESIGN/sizes.toml of "
                  "the project root.")
    sub.add_argument("design", help="the design's folder name under designs/ (e.g. dac6)")
    sub.add_argument("--out", default="build/gds",
                     help="the folder CELL.gds goes to (default: build/gds)")
    sub.set_defaults(run=cmd_layout)

    # data
    sub = command("char", "gm/ID and current-factor tables per corner",
                  "Characterise the kit's lv MOS devices with ngspice and write the tables "
                  "into --out.")
    characterise.add_arguments(sub)
    sub.set_defaults(run=lambda args: characterise.run(args, "weave-ladder char"))

    sub = command("mismatch", "mismatch Monte Carlo of device pairs and its fitted law",
                  "Fixed-seed Monte Carlo of sg13_lv_nmos and sg13_lv_pmos pairs over a W x L "
                  "grid with the kit's mismatch section, the sigma of each geometry and the "
                  "fitted law, written into --out.")
    mismatch.add_arguments(sub)
    sub.set_defaults(run=lambda args: mismatch.run(args, "weave-ladder mismatch"))

    sub = command("montecarlo", "fixed-seed Monte Carlo of dac6, the pair and the gain cell",
                  "Run the Monte Carlo decks of the prediction test (dac6, the pair of ladders "
                  "in an ideal loop, the whole gain cell at tt) and write their tables into "
                  "--out, or print the figures of the tables in --out.")
    montecarlo.add_arguments(sub)
    sub.set_defaults(run=lambda args: montecarlo.run(args, "weave-ladder montecarlo",
                                                     args.command_line))

    sub = command("trim", "the gain cell's trim routine over Monte Carlo, or its scan",
                  "mc (the default): the trim bench's routine over fixed seeds 1..N at tt at "
                  "d1 = 13, 32 and 50, the drift of the code found at the extreme corners over "
                  "seeds 1..40 and the exhaustive cross-check at seed 1, with the tables and "
                  "the histogram. scan: the nominal cell's output at every trim code, every d1 "
                  "and every corner of the specification. figures: those of the mc tables.")
    trim_mc.add_arguments(sub, what_default="mc")
    sub.set_defaults(run=lambda args: trim_mc.run(args, "weave-ladder trim", args.command_line))

    # design
    sub = command("size", "size a block from its specification (specs/NAME.toml)", SIZE_HELP,
                  formatter_class=argparse.RawDescriptionHelpFormatter)
    sub.add_argument("spec", help="the design input: specs/dac6.toml or specs/gaincell.toml")
    sub.add_argument("--out", default=None, help="default: ROOT/designs/NAME")
    sub.set_defaults(run=cmd_size)

    sub = command("ota-bench", "the transconductor's dc and loop benches", bench.HELP,
                  formatter_class=argparse.RawDescriptionHelpFormatter)
    sub.add_argument("bench", choices=bench.BENCHES + ("all",))
    sub.add_argument("--corner", default="tt", choices=bench.SPECIFIED,
                     help="dc, loop: the corner (default tt)")
    sub.add_argument("--workers", type=positive_int, default=None, help="all: parallel runs")
    sub.add_argument("--work", default=bench.DEFAULT_WORK,
                     help=f"the runs' folders (default {bench.DEFAULT_WORK})")
    sub.add_argument("--sizes", default=None,
                     help=f"a sizes file other than {bench.SIZES}: its netlists are made in "
                     f"WORK/views")
    sub.set_defaults(run=cmd_ota_bench)

    top.set_defaults(commands=tuple(commands.choices))
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    prog, command = "weave-ladder", None
    try:
        top = parser()
        args = top.parse_args(argv)
        if args.command is None:
            top.error(f"a command is needed, one of {', '.join(args.commands)}")
        command = args.command
        prog = f"weave-ladder {command}"
        args.command_line = " ".join([prog] + argv[argv.index(command) + 1:])
        return args.run(args)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    except (SizesError, KitError, OutError) as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return interrupted(prog, ON_INTERRUPT.get(command, "nothing was written"))


if __name__ == "__main__":
    sys.exit(main())
