"""The project root the tool reads its data from, never the installed package's."""
import os
import sys
from pathlib import Path

ROOT_ENV = "WEAVE_LADDER_ROOT"
_said = set()


class ProjectError(RuntimeError):
    """A project folder that is not there; the message names it."""


def project_root(root=None):
    """The project root as an absolute path: `root` (--root) where given, else
    $WEAVE_LADDER_ROOT, else the current folder."""
    chosen = root if root is not None else os.environ.get(ROOT_ENV) or "."
    path = Path(chosen).resolve()
    if not path.is_dir():
        raise ProjectError(f"the project root {path} is not a folder")
    return path


def char_dir(root=None):
    """data/char of the project root; a root without one raises ProjectError."""
    folder = project_root(root) / "data" / "char"
    if not folder.is_dir():
        raise ProjectError(f"no characterisation tables in {folder}: run `weave-ladder char` in "
                           f"the project root, or name the root (--root or {ROOT_ENV})")
    return folder


def say_read(folder, what="characterisation tables"):
    """Name a folder on stderr the first time it is read in this process, so that a script
    run outside a clone never reads another clone's data unsaid."""
    folder = Path(folder).resolve()
    if (what, folder) not in _said:
        _said.add((what, folder))
        print(f"weave-ladder: {what} from {folder}", file=sys.stderr)
