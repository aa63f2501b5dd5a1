"""CSV tables of the tool's own Monte Carlo (data/char/mismatch*, data/mc)."""
from pathlib import Path

import pandas as pd

END_MARK = "# end of table: {} rows"


def seeds_text(seeds):
    """'1-200' for a run of seeds, else the seeds listed with ' ' (each once)."""
    seeds = sorted(int(s) for s in set(seeds))
    if seeds and seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]}-{seeds[-1]}"
    return " ".join(str(s) for s in seeds)


def csv_text(frame, header, digits):
    """The table as text: '# ' header lines, the rows with `digits` significant digits, and
    the row-count line that lets read_csv refuse a table cut short or edited."""
    body = frame.to_csv(index=False, float_format=f"%.{digits}g", lineterminator="\n")
    return "".join(f"# {h}\n" for h in header) + body + END_MARK.format(len(frame)) + "\n"


def read_csv(path, error, remedy=""):
    """(frame, lines of the file) of a table. A missing, binary, garbled, cut-short or edited
    table raises `error` (an exception class) naming the file; `remedy` is appended to the
    message of a missing one."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no table {path}{remedy}")

    try:
        lines = path.read_text().rstrip("\n").splitlines()
    except UnicodeDecodeError:
        raise error(f"{path} is not a text table") from None
    try:
        frame = pd.read_csv(path, comment="#")
    except (pd.errors.ParserError, pd.errors.EmptyDataError, ValueError) as err:
        raise error(f"{path} can't be read as a table: {err}") from None

    if not lines or lines[-1] != END_MARK.format(len(frame)):
        raise error(f"{path} is cut short or edited: its last line is not "
                    f"'{END_MARK.format(len(frame))}'")
    return frame, lines
