"""xschem writing and netlisting shared by the blocks' schematic generators."""
import os
import shutil
import subprocess
from pathlib import Path

import jinja2

# pin offsets of sg13g2_pr/sg13_lv_nmos.sym and sg13_lv_pmos.sym
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}

RCFILE = Path(__file__).resolve().parents[2] / "xschem" / "xschemrc"


def environment(templates):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def um(value):
    """A length for the netlist: '3.125u'."""
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def number(x):
    return f"{x:g}"


def two_pin(sym, name, attrs, x, y, top, bottom, rot=0):
    """A two-pin element of xschem's devices library (pins 30 above and below its origin) with
    a label on each pin. Top and bottom are the nets as drawn, so with rot=2 the second SPICE
    pin is on top."""
    return {"sym": sym, "name": name, "attrs": attrs, "x": x, "y": y, "rot": rot,
            "top": {"x": x, "y": y - 30, "net": top},
            "bottom": {"x": x, "y": y + 30, "net": bottom}}


def netlist_tops(views, tops, work, cell):
    """Netlist xschem views {file name: text} as the Makefile does; returns {key: path}.

    Each of `tops` is (key, top, as subcircuit 1 or 0[, the cell it must hold]). A netlist that
    xschem does not write, or that fails the netlist check, raises RuntimeError."""
    from weave_ladder.checks import netlist

    if shutil.which("xschem") is None:
        raise RuntimeError("xschem is not on PATH; the netlist can't be made")

    # views in a cell folder, xschem with a private HOME
    work = Path(work).resolve()
    cells = work / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for name, text in views.items():
        (cells / name).write_text(text)
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", WL_XSCHEM_CELLS=str(cells))

    out = {}
    for key, top, subckt, *must_hold in tops:
        folder = work / "netlist" / top
        folder.mkdir(parents=True, exist_ok=True)
        run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
                              "--tcl", f"set top_is_subckt {subckt}; set undo_type memory",
                              "-o", str(folder), str(cells / f"{top}.sch")], cwd=work, env=env,
                             capture_output=True, text=True)
        path = folder / f"{top}.spice"
        if run.returncode != 0 or not path.is_file():
            raise RuntimeError(f"xschem wrote no netlist {path}: {run.stderr.strip()[:500]}")
        found = netlist.check_file(path, cell=must_hold[0] if must_hold else cell)
        if found:
            raise RuntimeError(f"netlist {path}: {found[0]}")
        out[key] = path
    return out
