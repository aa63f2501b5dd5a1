"""Check that signoff/pending holds no row that an earlier commit removed (design review DR-13).

Signoff's lock accepts any row of the locked list, so a row dropped when it was met could come
back when the figure slips and read OPEN instead of FAIL.
"""

import fnmatch
import os
import re
import subprocess
import sys

KEY_RE = re.compile(r"[A-Za-z0-9_:*.-]+")
SHAPE_RE = re.compile(r"[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*.-]+){1,2}")
TOOL_PREFIX = "tool:"
MISS_PREFIX = "weave-ladder:miss:"


class CheckError(Exception):
    """The check can't decide; the message says why."""


def run_git(args, cwd):
    """git's stdout as bytes; any failure raises CheckError."""
    env = dict(os.environ, LC_ALL="C", GIT_TERMINAL_PROMPT="0")
    try:
        proc = subprocess.run(["git", "--literal-pathspecs", *args], cwd=cwd, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, check=False)
    except FileNotFoundError as exc:
        raise CheckError(f"git is not installed or not on PATH: {exc}") from exc
    except OSError as exc:
        raise CheckError(f"git could not be started: {exc}") from exc
    if proc.returncode != 0:
        err = proc.stderr.decode("utf-8", "replace").strip()
        raise CheckError(f"'git {' '.join(args)}' failed with exit {proc.returncode}: {err}")
    return proc.stdout


def git_text(args, cwd):
    """git's stdout as stripped text."""
    return run_git(args, cwd).decode("utf-8", "replace").strip()


def decode_text(data, where):
    """File content as UTF-8 text; anything else raises CheckError naming `where`."""
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise CheckError(f"{where}: not UTF-8 text ({exc})") from exc


def content_lines(text):
    """(line number, stripped line) of each line that is neither blank nor a comment."""
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            yield number, stripped


def parse_rows(text, where):
    """[(line number, key, reason)] of the working-tree file, read strictly: a key of other
    characters than [A-Za-z0-9_:*.-], not of the shape NAME:CHECK[:ITEM], or without a reason
    raises CheckError."""
    rows = []
    for number, line in content_lines(text):
        parts = line.split(None, 1)
        key = parts[0]
        if not KEY_RE.fullmatch(key):
            raise CheckError(f"{where}:{number}: garbled row, key {key!r} has characters "
                             f"outside [A-Za-z0-9_:*.-]")
        if not SHAPE_RE.fullmatch(key):
            raise CheckError(f"{where}:{number}: garbled row, key {key!r} is not of the shape "
                             f"NAME:CHECK or NAME:CHECK:ITEM")
        if len(parts) < 2:
            raise CheckError(f"{where}:{number}: garbled row, key {key!r} has no reason")
        rows.append((number, key, parts[1].strip()))
    return rows


def history_keys(text):
    """Keys of a committed version, read leniently: the first word of each row."""
    return {line.split(None, 1)[0] for _, line in content_lines(text)}


def is_tool_row(reason):
    return reason.startswith(TOOL_PREFIX)


def is_miss_key(key):
    return key.startswith(MISS_PREFIX)


def key_matches_removed(current_key, removed_key):
    """True where the current key is the removed one or a wildcard that covers it. A specific
    key under a removed wildcard is a narrowing and does not match."""
    return current_key == removed_key or fnmatch.fnmatchcase(removed_key, current_key)


def locate(path):
    """(top level, path in the repository) of `path`, which must lie in a git work tree."""
    real = os.path.realpath(path)
    folder = os.path.dirname(real)
    inside = git_text(["rev-parse", "--is-inside-work-tree"], folder)
    if inside != "true":
        raise CheckError(f"{path}: not inside a git work tree (git says {inside!r})")
    top = os.path.realpath(git_text(["rev-parse", "--show-toplevel"], folder))
    repo_path = os.path.relpath(real, top)
    if repo_path == os.pardir or repo_path.startswith(os.pardir + os.sep):
        raise CheckError(f"{path}: lies outside the work tree {top}")
    return top, repo_path.replace(os.sep, "/")


def check_not_shallow(top):
    """A shallow clone raises CheckError because its history is incomplete."""
    shallow = git_text(["rev-parse", "--is-shallow-repository"], top)
    if shallow == "true":
        raise CheckError("the clone is shallow, so the file's history is incomplete "
                         "(fetch it whole: git fetch --unshallow)")
    if shallow != "false":
        raise CheckError(f"can't tell whether the clone is shallow (git says {shallow!r})")


def head_is_unborn(top):
    """True where HEAD names a branch with no commit yet."""
    env = dict(os.environ, LC_ALL="C")
    try:
        proc = subprocess.run(["git", "rev-parse", "--verify", "--quiet", "HEAD^{commit}"],
                              cwd=top, env=env, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, check=False)
    except OSError as exc:
        raise CheckError(f"git could not be started: {exc}") from exc
    if proc.returncode == 0:
        return False
    branch = git_text(["symbolic-ref", "--quiet", "HEAD"], top)
    if not branch:
        raise CheckError("HEAD does not name a commit or a branch")
    return True


def commits_touching(top, repo_path):
    """[(commit, [parents])] of the commits reachable from HEAD that change the file, oldest
    first."""
    out = git_text(["log", "--full-history", "--topo-order", "--reverse",
                    "--format=%H %P", "HEAD", "--", repo_path], top)
    commits = []
    for line in out.splitlines():
        hashes = line.split()
        if not hashes:
            raise CheckError(f"unparsed line from git log: {line!r}")
        commits.append((hashes[0], hashes[1:]))
    return commits


def blob_at(top, commit, repo_path):
    """The blob id of the file in `commit`, or None where the commit has no such file."""
    out = run_git(["ls-tree", "-z", commit, "--", repo_path], top)
    entries = [e for e in out.split(b"\0") if e]
    if not entries:
        return None
    if len(entries) != 1:
        raise CheckError(f"{commit}: more than one tree entry for {repo_path}")
    meta, _, name = entries[0].partition(b"\t")
    fields = meta.split()
    if name.decode("utf-8", "replace") != repo_path or len(fields) != 3 or fields[1] != b"blob":
        raise CheckError(f"{commit}: {repo_path} is not a file there ({entries[0]!r})")
    return fields[2].decode("ascii")


def keys_at(top, commit, repo_path, cache):
    """Keys of the file in `commit` (none where it is absent), cached by blob id."""
    blob = blob_at(top, commit, repo_path)
    if blob is None:
        return set()
    if blob not in cache:
        data = run_git(["cat-file", "blob", blob], top)
        cache[blob] = history_keys(decode_text(data, f"{repo_path} in {commit}"))
    return cache[blob]


def removals(top, repo_path, commits):
    """[(removed key, commit)] over all commits. A key is removed by a commit where a parent's
    version holds it and the commit's does not. Each commit is compared with its own parents,
    so rows added on a merged branch are not taken as removed."""
    cache = {}
    found = []
    for commit, parents in commits:
        now = keys_at(top, commit, repo_path, cache)
        before = set()
        for parent in parents:
            before |= keys_at(top, parent, repo_path, cache)
        found.extend((key, commit) for key in sorted(before - now))
    return found


def returning_rows(rows, removed):
    """[(line number, key, reason, removed key, commit)] of the rows that come back; a row
    whose reason starts with 'tool:' never does."""
    returning = []
    for number, key, reason in rows:
        if is_tool_row(reason):
            continue
        for removed_key, commit in removed:
            if key_matches_removed(key, removed_key):
                returning.append((number, key, reason, removed_key, commit))
    return returning


def split_miss_rows(returning):
    """(offending matches, line numbers of miss rows that came back). A miss row may come back
    any number of times, because a test case that passes again and then fails after a
    re-sizing must be listed again under its own key (design review DR-21)."""
    bad = [match for match in returning if not is_miss_key(match[1])]
    miss_lines = sorted({match[0] for match in returning if is_miss_key(match[1])})
    return bad, miss_lines


def miss_note(miss_lines):
    return f"{len(miss_lines)} {MISS_PREFIX}* row(s) came back, which is allowed"


def read_current(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: file is missing")

    with open(path, "rb") as handle:
        data = handle.read()
    return parse_rows(decode_text(data, path), path)


def check(path):
    """(exit code, [message lines]) of the check. A file with no committed version passes."""
    rows = read_current(path)
    top, repo_path = locate(path)
    check_not_shallow(top)

    if head_is_unborn(top):
        return 0, [f"PASS {path}: {len(rows)} rows read, 0 committed versions "
                   f"(no commit yet: a brand-new file)"]
    commits = commits_touching(top, repo_path)
    if not commits:
        return 0, [f"PASS {path}: {len(rows)} rows read, 0 committed versions "
                   f"(never committed: a brand-new file)"]

    bad, miss_lines = split_miss_rows(returning_rows(rows, removals(top, repo_path, commits)))
    if bad:
        lines = [f"FAIL {path}:{number}: row '{key}  {reason}' comes back: key {removed_key} "
                 f"was removed by commit {commit}"
                 for number, key, reason, removed_key, commit in bad]
        lines.append(f"FAIL {path}: {len(bad)} row match(es) of removed keys; a met row may "
                     f"not come back (design review DR-13). {miss_note(miss_lines)}.")
        return 1, lines
    return 0, [f"PASS {path}: {len(rows)} rows and {len(commits)} committed versions read, "
               f"no other removed row comes back ({miss_note(miss_lines)})"]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m weave_ladder.checks.pending_history signoff/pending",
              file=sys.stderr)
        return 1
    try:
        code, lines = check(args[0])
    except CheckError as exc:
        print(f"FAIL {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(line, file=sys.stdout if code == 0 else sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
