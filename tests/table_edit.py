"""Test helper: copies of the committed characterisation tables with one value changed."""
import csv
import shutil
from pathlib import Path

DATA_DIR = Path(__file__).resolve().parents[1] / "data" / "char"
NMOS = DATA_DIR / "nmos_tt_27.csv"
NMOS_VT = DATA_DIR / "nmos_tt_27_vt.csv"


def edited_copy(folder, src, at, column, fn):
    """A copy of table `src` in `folder` with `column` of the row at `at` replaced by fn(value)
    (at = None: no row changed); the other table of the pair is copied where it is not there
    yet."""
    lines = src.read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    for other in (NMOS, NMOS_VT):
        if other.name != src.name and not (folder / other.name).exists():
            shutil.copy(other, folder / other.name)
    head = [l for l in lines if l.startswith("#")]
    rows = list(csv.reader(l for l in lines if not l.startswith("#")))
    cols = rows[0]
    hits = 0
    for r in rows[1:]:
        if at is not None and all(float(r[cols.index(k)]) == v for k, v in at.items()):
            r[cols.index(column)] = repr(fn(float(r[cols.index(column)])))
            hits += 1
    assert hits == (0 if at is None else 1)
    (folder / src.name).write_text("\n".join(head + [",".join(r) for r in rows]) + "\n")
    return folder / src.name
