"""The project root the tool works in, and the folders it reads from there.

The tool reads its characterisation data from the project it is run in, not from where the
package is installed: a script run outside a clone must not read another clone's data without
saying so. The root is, in this order: the `root` given (the command line's --root), the
environment's WEAVE_LADDER_ROOT, the current folder. Each folder of data that is read is named
once on stderr.
"""
import os
import sys
from pathlib import Path

ROOT_ENV = "WEAVE_LADDER_ROOT"
_said = set()


class ProjectError(RuntimeError):
    """A project folder that is not there; the message names it."""


def project_root(root=None):
    """The project root as an absolute path (see the module's text for the order)."""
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
    """Name a folder on stderr the first time it is read in this process."""
    folder = Path(folder).resolve()
    if (what, folder) not in _said:
        _said.add((what, folder))
        print(f"weave-ladder: {what} from {folder}", file=sys.stderr)
