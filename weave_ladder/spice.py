"""One ngspice run: its own folder, one thread, a fixed seed, and checked output.

The deck is written into the run's folder beside a copy of the kit's .spiceinit (which loads
the PSP and R3 OSDI models), and ngspice runs in batch mode there with one thread
(OMP_NUM_THREADS=1 and `set num_threads = 1`). A run that exits non-zero, prints an ngspice
error, or leaves a raw file that is missing, truncated or lacks a vector fails with a message:
a run that can't be read never gives numbers. Raw files are read with spicelib's RawRead.
No time limit decides anything: a run ends when ngspice ends.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

from weave_ladder import kit

SEED = 1
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|singular matrix|"
                        r"timestep too small|no such vector|unknown (model|subckt)", re.I)


class SpiceError(RuntimeError):
    """An ngspice run that failed or whose output can't be read."""


def corner_lib_line(corner, kit_name=kit.KIT):
    """The .lib line of the kit's lv MOS corner library for process corner tt, ss or ff
    (also sf and fs)."""
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"no process corner '{corner}' in the kit's cornerMOSlv.lib "
                         f"(tt, ss, ff, sf, fs)")
    lib = kit.kit_root(kit_name) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not lib.is_file():
        raise SpiceError(f"no corner library {lib}")
    return f".lib {lib} mos_{corner}"


def cap_lib_line(section, kit_name=kit.KIT):
    """The .lib line of the kit's MIM cap corner library (cornerCAP.lib) at `section`
    (cap_typ, cap_wcs, cap_bcs); a missing library or section raises."""
    lib = kit.kit_root(kit_name) / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    if not lib.is_file():
        raise SpiceError(f"no cap corner library {lib}")
    if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", lib.read_text(errors="replace"),
                     re.I | re.M):
        raise SpiceError(f"the kit's {lib.name} has no section {section}")
    return f".lib {lib} {section}"


def environment():
    env = dict(os.environ)
    env["PDK"] = kit.KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck, folder, name="run"):
    """Run `deck` (text) in `folder`; returns the folder. Raises SpiceError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit has no ngspice .spiceinit at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment(),
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited with {proc.returncode} in {folder}: "
                         f"{_first_error(log) or 'see ' + name + '.log'}")
    err = _first_error(log)
    if err:
        raise SpiceError(f"ngspice reported an error in {folder}: {err}")
    return folder


def _first_error(log):
    """The first line of ngspice's output that reports an error; the title line that ngspice
    echoes ('Circuit: ...') is the deck's own words and never counts."""
    for line in log.splitlines():
        if line.lstrip().lower().startswith("circuit:"):
            continue
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def read_raw(path, names, points=None):
    """{name: list of floats} of the vectors `names` in an ngspice raw file.

    A missing file, a file spicelib can't read, a missing vector or a vector of another
    length than `points` (where given) or than the others raises SpiceError."""
    from spicelib import RawRead
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no raw file {path}")
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as err:  # spicelib raises several kinds on a bad file
        raise SpiceError(f"can't read raw file {path}: {err}") from None
    have = {n.lower(): n for n in raw.get_trace_names()}
    out = {}
    for name in names:
        key = have.get(name.lower())
        if key is None:
            raise SpiceError(f"raw file {path} has no vector {name}")
        try:   # spicelib reads the data only now, so a truncated file fails here
            wave = raw.get_trace(key).get_wave()
            out[name] = [float(v.real) if hasattr(v, "real") else float(v) for v in wave]
        except Exception as err:
            raise SpiceError(f"can't read vector {name} of raw file {path}: {err}") from None
    lengths = {len(v) for v in out.values()}
    if len(lengths) != 1 or (points is not None and lengths != {points}):
        raise SpiceError(f"raw file {path}: vectors of lengths {sorted(lengths)}, "
                         f"{points} points expected")
    return out
