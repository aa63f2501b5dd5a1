"""Check that signoff/pending holds no row that an earlier commit removed (design review DR-13).

Usage: python3 -m weave_ladder.checks.pending_history signoff/pending

Signoff's lock accepts any row of the locked list, so a row dropped when it was met could be
added back when the figure slips, and would read OPEN instead of FAIL. This check reads the file
in the working tree and every committed version of it reachable from HEAD, and fails (exit 1)
when a current row whose reason does not start with 'tool:' has a key that a commit removed,
or is a wildcard ('*') that covers such a key. A current specific key under a removed wildcard
is a narrowing and passes.

Rows keyed under 'weave-ladder:miss:' are exempt and may leave and come back any number of
times, because a test case that passes again and then fails after a re-sizing must be listed
again under its own key (design review DR-21).

A key is removed by a commit when it is in a parent commit's version of the file and not in
that commit's version (a commit that deletes the file removes all its keys). Each commit is
compared with its own parents, so rows added on a merged branch are not taken as removed.

It also fails when the history can't be read: no git, not inside a git work tree, a shallow
clone, or a git command that errors; and when the file is missing, is not UTF-8, or holds a
garbled row (a key without a reason, a key with characters outside [A-Za-z0-9_:*.-], or a key
not of the shape NAME:CHECK or NAME:CHECK:ITEM, such as 'gaincell drc ...').
A file that has no committed version at all (a brand-new file) passes, and says so.
Committed versions are read leniently: the first word of each row is taken as its key.
"""

import fnmatch
import os
import re
import subprocess
import sys

KEY_RE = re.compile(r"[A-Za-z0-9_:*.-]+")
SHAPE_RE = re.compile(r"[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*.-]+){1,2}")   # NAME:CHECK[:ITEM]
TOOL_PREFIX = "tool:"
MISS_PREFIX = "weave-ladder:miss:"


class CheckError(Exception):
    """The check can't decide; the message says why."""


def run_git(args, cwd):
    """Run git with args in cwd and return its stdout as bytes; raise CheckError on any failure."""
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
    """Run git and return its stdout as stripped text."""
    return run_git(args, cwd).decode("utf-8", "replace").strip()


def decode_text(data, where):
    """Decode file content as UTF-8; raise CheckError naming where when it is not."""
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise CheckError(f"{where}: not UTF-8 text ({exc})") from exc


def content_lines(text):
    """Yield (line_number, stripped_line) for each line that is neither blank nor a comment."""
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            yield number, stripped


def parse_rows(text, where):
    """Parse the working-tree file strictly into a list of (line_number, key, reason)."""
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
    """Return the set of keys in a committed version: the first word of each row."""
    return {line.split(None, 1)[0] for _, line in content_lines(text)}


def is_tool_row(reason):
    """A 'tool:' row is one whose reason starts with 'tool:'."""
    return reason.startswith(TOOL_PREFIX)


def is_miss_key(key):
    """A miss key starts with exactly 'weave-ladder:miss:'."""
    return key.startswith(MISS_PREFIX)


def key_matches_removed(current_key, removed_key):
    """True when the current key equals the removed key or is a pattern that covers it."""
    return current_key == removed_key or fnmatch.fnmatchcase(removed_key, current_key)


def locate(path):
    """Return (top_level, path_in_repo) for path; raise CheckError when it isn't in a work tree."""
    real = os.path.realpath(path)
    folder = os.path.dirname(real)
    inside = git_text(["rev-parse", "--is-inside-work-tree"], folder)
    if inside != "true":
        raise CheckError(f"{path}: not inside a git work tree (git says {inside!r})")
    top = os.path.realpath(git_text(["rev-parse", "--show-toplevel"], folder))
    rel = os.path.relpath(real, top)
    if rel == os.pardir or rel.startswith(os.pardir + os.sep):
        raise CheckError(f"{path}: lies outside the work tree {top}")
    return top, rel.replace(os.sep, "/")


def check_not_shallow(top):
    """Raise CheckError when the clone is shallow, since its history is incomplete."""
    shallow = git_text(["rev-parse", "--is-shallow-repository"], top)
    if shallow == "true":
        raise CheckError("the clone is shallow, so the file's history is incomplete "
                         "(fetch it whole: git fetch --unshallow)")
    if shallow != "false":
        raise CheckError(f"can't tell whether the clone is shallow (git says {shallow!r})")


def head_is_unborn(top):
    """True when HEAD names a branch with no commit yet; raise CheckError when HEAD is unreadable."""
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


def commits_touching(top, rel):
    """Return [(commit, [parents])] of commits reachable from HEAD that change rel, oldest first."""
    out = git_text(["log", "--full-history", "--topo-order", "--reverse",
                    "--format=%H %P", "HEAD", "--", rel], top)
    commits = []
    for line in out.splitlines():
        hashes = line.split()
        if not hashes:
            raise CheckError(f"unparsed line from git log: {line!r}")
        commits.append((hashes[0], hashes[1:]))
    return commits


def blob_at(top, commit, rel):
    """Return the blob id of rel in commit, or None when the commit has no such file."""
    out = run_git(["ls-tree", "-z", commit, "--", rel], top)
    entries = [e for e in out.split(b"\0") if e]
    if not entries:
        return None
    if len(entries) != 1:
        raise CheckError(f"{commit}: more than one tree entry for {rel}")
    meta, _, name = entries[0].partition(b"\t")
    fields = meta.split()
    if name.decode("utf-8", "replace") != rel or len(fields) != 3 or fields[1] != b"blob":
        raise CheckError(f"{commit}: {rel} is not a file there ({entries[0]!r})")
    return fields[2].decode("ascii")


def keys_at(top, commit, rel, cache):
    """Return the set of keys of rel in commit (empty when absent), caching by blob id."""
    blob = blob_at(top, commit, rel)
    if blob is None:
        return set()
    if blob not in cache:
        data = run_git(["cat-file", "blob", blob], top)
        cache[blob] = history_keys(decode_text(data, f"{rel} in {commit}"))
    return cache[blob]


def removals(top, rel, commits):
    """Return [(removed_key, commit)] over all commits, each commit against each of its parents."""
    cache = {}
    found = []
    for commit, parents in commits:
        now = keys_at(top, commit, rel, cache)
        before = set()
        for parent in parents:
            before |= keys_at(top, parent, rel, cache)
        found.extend((key, commit) for key in sorted(before - now))
    return found


def returning_rows(rows, removed):
    """Return [(line_number, key, reason, removed_key, commit)] for returning non-'tool:' rows."""
    back = []
    for number, key, reason in rows:
        if is_tool_row(reason):
            continue
        for removed_key, commit in removed:
            if key_matches_removed(key, removed_key):
                back.append((number, key, reason, removed_key, commit))
    return back


def split_miss_rows(back):
    """Split returning rows into (offending matches, line numbers of miss rows that came back)."""
    bad = [match for match in back if not is_miss_key(match[1])]
    miss_lines = sorted({match[0] for match in back if is_miss_key(match[1])})
    return bad, miss_lines


def miss_note(miss_lines):
    """Say how many exempt miss rows came back, for information."""
    return f"{len(miss_lines)} {MISS_PREFIX}* row(s) came back, which is allowed"


def read_current(path):
    """Read and parse the working-tree file; raise CheckError when missing or garbled."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: file is missing")
    with open(path, "rb") as handle:
        data = handle.read()
    return parse_rows(decode_text(data, path), path)


def check(path):
    """Run the check on path; return (exit_code, [message lines])."""
    rows = read_current(path)
    top, rel = locate(path)
    check_not_shallow(top)
    if head_is_unborn(top):
        return 0, [f"PASS {path}: {len(rows)} rows read, 0 committed versions "
                   f"(no commit yet: a brand-new file)"]
    commits = commits_touching(top, rel)
    if not commits:
        return 0, [f"PASS {path}: {len(rows)} rows read, 0 committed versions "
                   f"(never committed: a brand-new file)"]
    bad, miss_lines = split_miss_rows(returning_rows(rows, removals(top, rel, commits)))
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
    """Command-line entry: one argument, the path of signoff/pending."""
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
