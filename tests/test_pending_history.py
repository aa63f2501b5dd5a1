"""The pending-row history check, each case in a throwaway git repository."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO_ROOT = Path(__file__).resolve().parents[1]
PENDING = "signoff/pending"

HEADER = "# open items\n\n"
ROWS_V1 = {
    "dac6:spec:dnl": "the Monte Carlo DNL bench is not run yet",
    "dac6:faults:*": "a planted fault whose target row does not pass yet",
    "gaincell:spec:bw": "the gain cell is not built yet",
    "gaincell:faults:msb_half_width": "the fault is not planted yet",
}


def pending_text(rows):
    """File text with a comment header, a blank line and one row a key."""
    return HEADER + "".join(f"{key:<32}{reason}\n" for key, reason in rows.items())


def without(rows, *keys):
    return {k: v for k, v in rows.items() if k not in keys}


def git_env(tmp_path):
    """No user or system git config, and no search above tmp_path."""
    env = dict(os.environ)
    env.update(GIT_CONFIG_GLOBAL=os.devnull, GIT_CONFIG_NOSYSTEM="1",
               GIT_CEILING_DIRECTORIES=str(tmp_path), PYTHONPATH=str(REPO_ROOT),
               PYTHONDONTWRITEBYTECODE="1", LC_ALL="C")
    return env


def git(repo, env, *args):
    """git's stripped stdout; the test fails where git fails."""
    proc = subprocess.run(["git", *args], cwd=repo, env=env, capture_output=True, text=True,
                          check=False)
    assert proc.returncode == 0, f"git {args}: {proc.stderr}"
    return proc.stdout.strip()


@pytest.fixture
def env(tmp_path):
    return git_env(tmp_path)


@pytest.fixture
def repo(tmp_path, env):
    """An empty git repository with a local user."""
    path = tmp_path / "repo"
    path.mkdir()
    git(path, env, "init", "-q", "-b", "main")
    git(path, env, "config", "user.name", "Test")
    git(path, env, "config", "user.email", "test@example.invalid")
    git(path, env, "config", "commit.gpgsign", "false")
    (path / "signoff").mkdir()
    return path


def write(repo, text):
    """Write signoff/pending in the working tree (str or bytes)."""
    target = repo / PENDING
    target.parent.mkdir(parents=True, exist_ok=True)
    if isinstance(text, bytes):
        target.write_bytes(text)
    else:
        target.write_text(text, encoding="utf-8")


def commit(repo, env, rows, message):
    """Commit rows as signoff/pending; returns the commit hash."""
    write(repo, pending_text(rows))
    git(repo, env, "add", PENDING)
    git(repo, env, "commit", "-q", "-m", message)
    return git(repo, env, "rev-parse", "HEAD")


def run_check(cwd, env, *args):
    """(exit code, stdout + stderr) of the check run as the Makefile does."""
    argv = list(args) if args else [PENDING]
    proc = subprocess.run([sys.executable, "-m", "weave_ladder.checks.pending_history", *argv],
                          cwd=cwd, env=env, capture_output=True, text=True, check=False)
    return proc.returncode, proc.stdout + proc.stderr


def test_clean_history_passes(repo, env):
    commit(repo, env, ROWS_V1, "v1")
    commit(repo, env, without(ROWS_V1, "dac6:spec:dnl"), "dac6 dnl met")
    code, out = run_check(repo, env)
    assert code == 0, out
    assert "3 rows and 2 committed versions read" in out


def test_row_removed_then_readded_fails(repo, env):
    commit(repo, env, ROWS_V1, "v1")
    removing = commit(repo, env, without(ROWS_V1, "gaincell:spec:bw"), "bw met")
    commit(repo, env, ROWS_V1, "bw slips, row back")
    code, out = run_check(repo, env)
    assert code == 1, out
    assert f"{PENDING}:5: row 'gaincell:spec:bw" in out
    assert f"removed by commit {removing}" in out
    assert out.count("comes back") == 1


def test_readded_as_tool_row_passes(repo, env):
    commit(repo, env, ROWS_V1, "v1")
    commit(repo, env, without(ROWS_V1, "gaincell:spec:bw"), "bw met")
    commit(repo, env, dict(ROWS_V1, **{"gaincell:spec:bw": "tool: the bw bench is rebuilt"}),
           "tool row")
    code, out = run_check(repo, env)
    assert code == 0, out


@pytest.mark.parametrize("reason", ["tools: just past the prefix", "Tool: wrong case",
                                    "the bench says tool: later"])
def test_readded_with_reason_just_past_tool_fails(repo, env, reason):
    commit(repo, env, ROWS_V1, "v1")
    commit(repo, env, without(ROWS_V1, "gaincell:spec:bw"), "bw met")
    write(repo, pending_text(dict(ROWS_V1, **{"gaincell:spec:bw": reason})))
    code, out = run_check(repo, env)
    assert code == 1, out
    assert "gaincell:spec:bw" in out


@pytest.mark.parametrize("key", ["weave-ladder:miss:case1", "weave-ladder:miss:*"])
def test_miss_row_removed_then_readded_passes(repo, env, key):
    rows = dict(ROWS_V1, **{key: "the case fails"})
    commit(repo, env, rows, "v1 with a miss")
    commit(repo, env, ROWS_V1, "the case passes")
    commit(repo, env, rows, "the case fails again after a re-sizing")
    code, out = run_check(repo, env)
    assert code == 0, out
    assert "1 weave-ladder:miss:* row(s) came back" in out


def test_miss_row_back_twice_passes(repo, env):
    rows = dict(ROWS_V1, **{"weave-ladder:miss:case1": "the case fails"})
    commit(repo, env, rows, "v1 with a miss")
    commit(repo, env, ROWS_V1, "passes")
    commit(repo, env, rows, "fails again")
    commit(repo, env, ROWS_V1, "passes again")
    write(repo, pending_text(rows))
    code, out = run_check(repo, env)
    assert code == 0, out
    assert "1 weave-ladder:miss:* row(s) came back" in out


def test_non_miss_row_back_beside_miss_row_fails(repo, env):
    rows = dict(ROWS_V1, **{"weave-ladder:miss:case1": "the case fails"})
    commit(repo, env, rows, "v1 with a miss")
    removing = commit(repo, env, without(rows, "gaincell:spec:bw", "weave-ladder:miss:case1"),
                      "bw met and the case passes")
    write(repo, pending_text(rows))
    code, out = run_check(repo, env)
    assert code == 1, out
    assert f"row 'gaincell:spec:bw" in out and f"removed by commit {removing}" in out
    assert out.count("comes back:") == 1 and "row 'weave-ladder:miss:case1" not in out
    assert "1 weave-ladder:miss:* row(s) came back" in out


@pytest.mark.parametrize("removed, readded", [
    ("weave-ladder:missing:x", "weave-ladder:missing:x"),
    ("gaincell:miss:x", "gaincell:miss:x"),
    ("weave-ladder:miss", "weave-ladder:miss"),
    ("Weave-ladder:miss:x", "Weave-ladder:miss:x"),
    ("xweave-ladder:miss:x", "xweave-ladder:miss:x"),
    ("weave-ladder:miss:x", "weave-ladder:*"),       # a wider wildcard is not a miss row
    ("weave-ladder:miss:x", "weave-ladder:mis*"),
])
def test_look_alike_of_miss_key_back_fails(repo, env, removed, readded):
    commit(repo, env, dict(ROWS_V1, **{removed: "open"}), "v1")
    removing = commit(repo, env, ROWS_V1, "met")
    write(repo, pending_text(dict(ROWS_V1, **{readded: "open again"})))
    code, out = run_check(repo, env)
    assert code == 1, out
    assert f"row '{readded}" in out
    assert f"key {removed} was removed by commit {removing}" in out
    assert "0 weave-ladder:miss:* row(s) came back" in out


def test_narrowing_wildcard_passes(repo, env):
    commit(repo, env, ROWS_V1, "v1")
    narrowed = dict(without(ROWS_V1, "dac6:faults:*"), **{"dac6:faults:x": "fault x open"})
    commit(repo, env, narrowed, "narrow dac6 faults")
    code, out = run_check(repo, env)
    assert code == 0, out


@pytest.mark.parametrize("removed, readded", [
    ("gaincell:faults:msb_half_width", "gaincell:faults:*"),  # wildcard over a specific key
    ("dac6:faults:*", "dac6:*"),                              # wider wildcard over a wildcard
    ("dac6:faults:*", "dac6:faults:*"),                       # same wildcard back
])
def test_wildcard_over_removed_key_fails(repo, env, removed, readded):
    commit(repo, env, ROWS_V1, "v1")
    removing = commit(repo, env, without(ROWS_V1, removed), "met")
    write(repo, pending_text(dict(without(ROWS_V1, removed), **{readded: "open again"})))
    code, out = run_check(repo, env)
    assert code == 1, out
    assert f"row '{readded}" in out
    assert f"key {removed} was removed by commit {removing}" in out


def test_wildcard_not_covering_removed_key_passes(repo, env):
    commit(repo, env, ROWS_V1, "v1")
    commit(repo, env, without(ROWS_V1, "dac6:spec:dnl"), "dnl met")
    write(repo, pending_text(dict(without(ROWS_V1, "dac6:spec:dnl"), **{"dac6:spec:i*": "x"})))
    code, out = run_check(repo, env)
    assert code == 0, out


def test_readded_in_working_tree_only_fails(repo, env):
    commit(repo, env, ROWS_V1, "v1")
    removing = commit(repo, env, without(ROWS_V1, "dac6:spec:dnl"), "dnl met")
    write(repo, pending_text(ROWS_V1))  # not committed
    code, out = run_check(repo, env)
    assert code == 1, out
    assert f"key dac6:spec:dnl was removed by commit {removing}" in out


def test_file_deleted_and_recreated_fails(repo, env):
    commit(repo, env, ROWS_V1, "v1")
    git(repo, env, "rm", "-q", PENDING)
    git(repo, env, "commit", "-q", "-m", "drop the list")
    removing = git(repo, env, "rev-parse", "HEAD")
    write(repo, pending_text({"dac6:spec:dnl": "open"}))
    code, out = run_check(repo, env)
    assert code == 1, out
    assert f"removed by commit {removing}" in out


def test_row_added_on_merged_branch_passes(repo, env):
    # Each branch adds a row. Comparing versions in log order instead of with each commit's
    # parents would take one of them as removed, whichever order the log gives.
    commit(repo, env, ROWS_V1, "v1")
    git(repo, env, "checkout", "-q", "-b", "side")
    side_rows = dict(ROWS_V1, **{"weave-ladder:miss:case1": "a listed miss"})
    commit(repo, env, side_rows, "side adds a miss")
    git(repo, env, "checkout", "-q", "main")
    main_rows = dict(without(ROWS_V1, "dac6:spec:dnl"), **{"weave-ladder:miss:case2": "miss"})
    commit(repo, env, main_rows, "dnl met and a miss added on main")
    subprocess.run(["git", "merge", "-q", "--no-ff", "--no-commit", "side"], cwd=repo, env=env,
                   capture_output=True, check=False)
    commit(repo, env, dict(main_rows, **{"weave-ladder:miss:case1": "a listed miss"}), "merge")
    assert len(git(repo, env, "rev-list", "--parents", "-n1", "HEAD").split()) == 3
    code, out = run_check(repo, env)
    assert code == 0, out
    write(repo, pending_text(dict(main_rows, **{"weave-ladder:miss:case1": "a listed miss",
                                                "dac6:spec:dnl": "open again"})))
    code, out = run_check(repo, env)
    assert code == 1, out
    assert "dac6:spec:dnl" in out and "case1" not in out and "case2" not in out


def test_brand_new_file_passes(repo, env):
    write(repo, pending_text(ROWS_V1))
    code, out = run_check(repo, env)  # no commit at all yet
    assert code == 0, out
    assert "brand-new file" in out
    (repo / "README").write_text("x\n")
    git(repo, env, "add", "README")
    git(repo, env, "commit", "-q", "-m", "other file")
    code, out = run_check(repo, env)  # commits exist, none holds the file
    assert code == 0, out
    assert "brand-new file" in out and "4 rows read, 0 committed versions" in out


def test_not_a_git_repo_fails(tmp_path, env):
    plain = tmp_path / "plain"
    (plain / "signoff").mkdir(parents=True)
    write(plain, pending_text(ROWS_V1))
    code, out = run_check(plain, env)
    assert code == 1, out
    assert "not a git repository" in out


def test_missing_file_fails(repo, env):
    commit(repo, env, ROWS_V1, "v1")
    (repo / PENDING).unlink()
    code, out = run_check(repo, env)
    assert code == 1, out
    assert "file is missing" in out


@pytest.mark.parametrize("line, why", [
    ("gaincell:spec:bw", "has no reason"),
    ("gaincell:spec:bw    ", "has no reason"),
    ("gaincell/spec:bw  reason", "outside [A-Za-z0-9_:*.-]"),
    ("gaincell:spec:bw?  reason", "outside [A-Za-z0-9_:*.-]"),
    ("gaincell drc  the gain cell is not laid out", "not of the shape NAME:CHECK"),
    ("dac6  everything slips", "not of the shape NAME:CHECK"),
    ("dac6:  an empty check", "not of the shape NAME:CHECK"),
    (":spec:bw  no name", "not of the shape NAME:CHECK"),
    ("dac6:spec:dnl:sample:3  one part too many", "not of the shape NAME:CHECK"),
    ("weave-ladder:miss:case1", "has no reason"),
    ("weave-ladder:miss:case1:sample3  one part too many", "not of the shape NAME:CHECK"),
])
def test_garbled_row_fails(repo, env, line, why):
    commit(repo, env, ROWS_V1, "v1")
    write(repo, pending_text(ROWS_V1) + line + "\n")
    code, out = run_check(repo, env)
    assert code == 1, out
    assert f"{PENDING}:7: garbled row" in out and why in out


def test_not_utf8_fails(repo, env):
    write(repo, HEADER.encode() + b"dac6:spec:dnl  caf\xe9\n")
    code, out = run_check(repo, env)
    assert code == 1, out
    assert "not UTF-8" in out


def test_shallow_clone_fails(repo, env, tmp_path):
    commit(repo, env, ROWS_V1, "v1")
    commit(repo, env, without(ROWS_V1, "dac6:spec:dnl"), "dnl met")
    clone = tmp_path / "clone"
    git(tmp_path, env, "clone", "-q", "--depth", "1", f"file://{repo}", str(clone))
    code, out = run_check(clone, env)
    assert code == 1, out
    assert "shallow" in out


def test_git_missing_fails(repo, env, tmp_path):
    commit(repo, env, ROWS_V1, "v1")
    empty_bin = tmp_path / "empty_bin"
    empty_bin.mkdir()
    code, out = run_check(repo, dict(env, PATH=str(empty_bin)))
    assert code == 1, out
    assert "git is not installed" in out


def test_git_error_fails(repo, env):
    commit(repo, env, ROWS_V1, "v1")
    commit(repo, env, without(ROWS_V1, "dac6:spec:dnl"), "dnl met")
    blob = git(repo, env, "rev-parse", f"HEAD~1:{PENDING}")
    (repo / ".git" / "objects" / blob[:2] / blob[2:]).unlink()
    code, out = run_check(repo, env)
    assert code == 1, out
    assert "failed with exit" in out


def test_no_argument_fails(repo, env):
    code, out = run_check(repo, env, "a", "b")
    assert code == 1, out
    assert "usage" in out
