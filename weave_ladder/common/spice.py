"""One ngspice run in a folder of its own, on one thread, with its output checked."""
import os
import re
import shutil
import subprocess
from pathlib import Path

from weave_ladder.common import kit

SEED = 1
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|singular matrix|"
                        r"timestep too small|no such vector|unknown (model|subckt)", re.I)


# the tt block that each committed bench carries for a run by hand
OWN_BLOCK = re.compile(r"^\s*(\.lib\s+corner\w+\.lib\s+\w+|\.param\s+vdd\s*=\s*[\d.]+)\s*$", re.I)


def without_own_models(text):
    """A bench's deck without its own tt block, as signoff reads it. The runner's header sets
    the corner, and a second copy of cornerCAP.lib stops ngspice."""
    return "\n".join(line for line in text.splitlines() if not OWN_BLOCK.match(line)) + "\n"


class SpiceError(RuntimeError):
    """An ngspice run that failed or whose output can't be read."""


def corner_lib_line(corner, kit_name=kit.KIT):
    """The .lib line of the kit's lv MOS corner library (tt, ss, ff, sf or fs)."""
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"no process corner '{corner}' in the kit's cornerMOSlv.lib "
                         f"(tt, ss, ff, sf, fs)")
    lib = kit.kit_root(kit_name) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not lib.is_file():
        raise SpiceError(f"no corner library {lib}")
    return f".lib {lib} mos_{corner}"


def cap_lib_line(section, kit_name=kit.KIT):
    """The .lib line of the kit's MIM cap corner library at `section` (cap_typ, cap_wcs,
    cap_bcs)."""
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
    """Run `deck` (text) in `folder`; returns the folder. Raises SpiceError on any failure, so
    a run that can't be read never gives numbers."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # deck beside the kit's .spiceinit (OSDI models)
    spiceinit = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit has no ngspice .spiceinit at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)

    # batch run
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment(),
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)

    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited with {proc.returncode} in {folder}: "
                         f"{_first_error(log) or 'see ' + name + '.log'}")
    error = _first_error(log)
    if error:
        raise SpiceError(f"ngspice reported an error in {folder}: {error}")
    return folder


def _first_error(log):
    """The first line of ngspice's output that reports an error. The title line ngspice echoes
    ('Circuit: ...') is the deck's own words and never counts."""
    for line in log.splitlines():
        if line.lstrip().lower().startswith("circuit:"):
            continue
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def read_raw(path, names, points=None):
    """{name: list of floats} of the vectors `names` in an ngspice raw file. A missing or
    unreadable file or vector, or a vector of another length than `points` (where given) or
    than the others, raises SpiceError."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no raw file {path}")
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as err:  # spicelib raises several kinds on a bad file
        raise SpiceError(f"can't read raw file {path}: {err}") from None

    have = {trace.lower(): trace for trace in raw.get_trace_names()}
    out = {}
    for name in names:
        key = have.get(name.lower())
        if key is None:
            raise SpiceError(f"raw file {path} has no vector {name}")
        # spicelib reads the data only now, so a truncated file fails here
        try:
            wave = raw.get_trace(key).get_wave()
            out[name] = [float(v.real) if hasattr(v, "real") else float(v) for v in wave]
        except Exception as err:
            raise SpiceError(f"can't read vector {name} of raw file {path}: {err}") from None

    lengths = {len(v) for v in out.values()}
    if len(lengths) != 1 or (points is not None and lengths != {points}):
        raise SpiceError(f"raw file {path}: vectors of lengths {sorted(lengths)}, "
                         f"{points} points expected")
    return out
