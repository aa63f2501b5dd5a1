"""Check an xschem netlist before the build takes it: no missing symbol, no unknown subcircuit."""
import argparse
import re
import sys
from functools import lru_cache
from pathlib import Path

from weave_ladder.common import kit


class NetlistError(RuntimeError):
    """A netlist the build must not take; the message says which line and why."""


SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)


def logical_lines(text):
    """[(line number, text)] with '+' continuation lines joined to the line they continue;
    comment lines ('*') are kept as they are."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((n, line))
    return out


def defined_subckts(text):
    """Lower-case names of the subcircuits a netlist text defines."""
    matches = (SUBCKT_RE.match(line) for _, line in logical_lines(text))
    return {match.group(1).lower() for match in matches if match}


def instance_subckt(line):
    """The subcircuit name of an X instance line: its last word that is not a parameter."""
    words = [w for w in line.split() if "=" not in w]
    if len(words) < 2:
        return None
    return words[-1]


@lru_cache(maxsize=None)
def kit_subckts():
    """Lower-case subcircuit names of the kit's ngspice model libraries."""
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    libs = sorted(models.glob("*.lib"))
    if not libs:
        raise kit.KitError(f"no ngspice model library in the kit under {models}")

    names = set()
    for lib in libs:
        names |= defined_subckts(lib.read_text(errors="replace"))
    if not names:
        raise kit.KitError(f"the kit's model libraries under {models} define no subcircuit")
    return frozenset(names)


def faults(text, known=(), cell=None, kit_names=None):
    """Faults of a netlist text: a missing symbol, an X instance whose subcircuit is defined
    neither here, nor in `known`, nor in the kit's models (kit_names, read from the kit where
    not given), and with `cell` a netlist without `.subckt cell`."""
    if not text.strip():
        return ["the netlist is empty"]

    kit_names = kit_subckts() if kit_names is None else kit_names
    have = defined_subckts(text) | {k.lower() for k in known} | set(kit_names)
    out = []
    for n, line in logical_lines(text):
        # xschem exits 0 on a symbol it can't find and writes this in place of the instance.
        if "IS MISSING" in line:
            out.append(f"line {n}: xschem found no symbol: {line.strip()}")
            continue
        if not line[:1] in ("x", "X"):
            continue
        name = instance_subckt(line)
        if name is None:
            out.append(f"line {n}: an X instance without a subcircuit: {line.strip()}")
        elif name.lower() not in have:
            out.append(f"line {n}: subcircuit {name} of {line.split()[0]} is defined nowhere "
                       f"(not in the netlist, the known cells or the kit's models)")

    if cell is not None and cell.lower() not in defined_subckts(text):
        out.append(f"no .subckt {cell} in the netlist")
    return out


def check_file(path, known_files=(), cell=None):
    """Faults of the netlist file at `path`; raises NetlistError where a file can't be read."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")

    known = set()
    for other in known_files:
        other = Path(other)
        if not other.is_file():
            raise NetlistError(f"no netlist {other} (given with --known)")
        known |= defined_subckts(other.read_text(errors="replace"))
    return faults(path.read_text(errors="replace"), known, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="weave_ladder.checks.netlist",
        description="Fail an xschem netlist that holds a missing symbol ('IS MISSING'), an X "
                    "instance of a subcircuit defined nowhere, or (with --cell) no .subckt of "
                    "the cell. Prints one line, PASS or FAIL with the cause.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="the subcircuit the netlist must define")
    parser.add_argument("--known", action="append", default=[],
                        help="a netlist whose subcircuits the instances may use")
    args = parser.parse_args(argv)
    try:
        found = check_file(args.netlist, args.known, args.cell)
    except (NetlistError, kit.KitError, OSError) as err:
        print(f"FAIL netlist {args.netlist}: {err}")
        return 1
    if found:
        print(f"FAIL netlist {args.netlist}: {found[0]}"
              + (f" (and {len(found) - 1} more)" if len(found) > 1 else ""))
        return 1
    print(f"PASS netlist {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
