"""Entry points: one-line errors, a missing or wrong kit, the Makefile and the lookup's tables."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(args, env=None, cwd=ROOT):
    full = dict(os.environ) if env is None else env
    return subprocess.run(args, cwd=cwd, env=full, capture_output=True, text=True)


def without(*names):
    env = dict(os.environ)
    for n in names:
        env.pop(n, None)
    return env


def one_line(text):
    lines = [l for l in text.splitlines() if l.strip()]
    return len(lines) == 1 and "Traceback" not in text


WL = [sys.executable, "-m", "weave_ladder.cli"]


@pytest.mark.parametrize("argv,says", [
    (["--root", ".", "char", "--workers", "-1"], "-1 must be at least 1"),
    (["char", "--workers", "0"], "0 must be at least 1"),
    (["char", "--workers", "x"], "'x' is not a whole number"),
    (["nothing"], "invalid choice: 'nothing'"),
    ([], "a command is needed, one of schematic, layout"),
    (["schematic"], "required: design"),
    (["layout", "dac6", "--bogus"], "unrecognized arguments: --bogus"),
    (["mismatch", "--workers", "0"], "0 must be at least 1"),
    (["mismatch", "--samples", "1"], "argument --samples: 1 must be at least 2"),
])
def test_command_line_errors_are_one_line(argv, says):
    r = run(WL + argv)
    assert r.returncode == 2 and one_line(r.stderr) and says in r.stderr, r.stderr


def test_root_before_char_is_taken(tmp_path):
    """--root before char names the project (it gave an AttributeError traceback); a device
    that isn't one is refused before any run starts."""
    r = run(WL + ["--root", str(tmp_path), "char", "--device", "nmos_hv"])
    assert r.returncode == 2 and one_line(r.stderr) and "invalid choice" in r.stderr


@pytest.mark.parametrize("command", ["schematic", "layout", "mismatch"])
@pytest.mark.parametrize("env_change,says", [
    ("unset", "PDK_ROOT is not set"),
    ("empty", "no kit ihp-sg13g2 under PDK_ROOT"),
])
def test_missing_kit_is_one_line_and_writes_nothing(tmp_path, command, env_change, says):
    env = without("PDK_ROOT")
    if env_change == "empty":
        env["PDK_ROOT"] = str(tmp_path)
    out = tmp_path / "out"
    args = ["dac6"] if command != "mismatch" else ["--samples", "2", "--work",
                                                    str(tmp_path / "work")]
    r = run(WL + [command] + args + ["--out", str(out)], env)
    assert r.returncode != 0 and one_line(r.stderr) and says in r.stderr, r.stderr
    assert not out.exists()


@pytest.mark.parametrize("module", ["weave_ladder.checks.placement", "weave_ladder.checks.rules"])
def test_checks_without_kit_are_one_line(module):
    r = run([sys.executable, "-m", module, "--design", "dac6"], without("PDK_ROOT"))
    assert r.returncode == 1 and one_line(r.stdout + r.stderr)
    assert "PDK_ROOT is not set" in r.stdout


def test_cell_name_with_path_writes_nothing_outside_out(tmp_path):
    design = tmp_path / "designs" / "dac6"
    design.mkdir(parents=True)
    text = (ROOT / "designs" / "dac6" / "sizes.toml").read_text()
    (design / "sizes.toml").write_text(text.replace('name = "wl_dac6"', 'name = "../escape"'))
    out = tmp_path / "build" / "out"
    r = run(WL + ["--root", str(tmp_path), "schematic", "dac6", "--out", str(out)])
    assert r.returncode == 2 and one_line(r.stderr) and "cell.name" in r.stderr
    assert str(design / "sizes.toml") in r.stderr
    assert not any(tmp_path.rglob("escape*"))


@pytest.mark.parametrize("command", ["schematic", "layout"])
def test_help_explains_design_and_out(command):
    r = run(WL + [command, "--help"])
    assert r.returncode == 0
    assert "design's folder name under designs/" in r.stdout and "the folder" in r.stdout


# -- the Makefile ------------------------------------------------------------------------------

@pytest.mark.parametrize("env_change,extra,says", [
    ("unset", [], "PDK_ROOT is not set"),
    ("empty", [], "holds no ihp-sg13g2 kit"),
    ("keep", ["PDK=nokit"], "PDK=nokit: weave-ladder builds for the ihp-sg13g2 kit only"),
])
def test_make_stops_with_one_line(tmp_path, env_change, extra, says):
    env = without("PDK_ROOT") if env_change != "keep" else dict(os.environ)
    if env_change == "empty":
        env["PDK_ROOT"] = str(tmp_path)
    r = run(["make", "-n", "-B", "all"] + extra, env)
    assert r.returncode != 0 and says in r.stderr and one_line(r.stderr), r.stderr


def test_shell_pdk_of_another_kit_is_overridden():
    """The machine's shell sets PDK to another kit's name; the Makefile builds ihp-sg13g2."""
    r = run(["make", "-n", "-B", "netlists"], dict(os.environ, PDK="sky130A"))
    assert r.returncode == 0, r.stderr


@pytest.fixture(scope="module")
def project_copy(tmp_path_factory):
    """A copy of the project (its git files and files not yet added), built once with
    `make netlists`."""
    if shutil.which("git") is None or shutil.which("make") is None:
        pytest.fail("git and make are needed for this test")
    dest = tmp_path_factory.mktemp("copy") / "project"
    files = run(["git", "ls-files", "-z", "-c", "-o", "--exclude-standard"]).stdout.split("\0")
    for f in filter(None, files):
        target = dest / f
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / f).is_file():
            shutil.copy2(ROOT / f, target)
    home = dest / "home"
    home.mkdir()
    env = dict(os.environ, HOME=str(home))
    r = run(["make", "netlists"], env, dest)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return dest, env


def test_failed_netlist_keeps_the_good_one(project_copy):
    """A bench whose cell symbol is missing: xschem exits 0 and writes 'IS MISSING'; the build
    fails on the netlist check and the previous good netlist stays (it used to be replaced,
    or deleted by .DELETE_ON_ERROR)."""
    dest, env = project_copy
    good = (dest / "build" / "netlist" / "dac6_dc.spice").read_bytes()
    bench = dest / "build" / "xschem" / "dac6_dc.sch"
    saved = bench.read_text()
    bench.write_text(saved.replace("C {wl_dac6.sym}", "C {wl_nocell.sym}"))
    try:
        r = run(["make", "-o", "build/xschem/dac6.stamp", "-W", "build/xschem/dac6.stamp",
                 "build/netlist/dac6_dc.spice"], env, dest)
    finally:
        bench.write_text(saved)
    assert r.returncode != 0
    assert "FAIL netlist" in r.stdout and "no symbol" in r.stdout, r.stdout[-2000:]
    assert (dest / "build" / "netlist" / "dac6_dc.spice").read_bytes() == good


def test_make_without_kit_keeps_the_good_netlist(project_copy):
    dest, env = project_copy
    good = (dest / "build" / "netlist" / "wl_dac6.spice").read_bytes()
    r = run(["make", "-B", "netlists"], {k: v for k, v in env.items() if k != "PDK_ROOT"}, dest)
    assert r.returncode != 0 and "PDK_ROOT is not set" in r.stderr
    assert (dest / "build" / "netlist" / "wl_dac6.spice").read_bytes() == good


# -- where the lookup reads its tables -----------------------------------------------------------

LOOKUP = ("from weave_ladder.char import lookup; "
          "print(lookup.at_vgs('nmos', 'tt_27', l_um=1.0, vds_v=0.6, vsb_v=0.0, vgs_v=0.7).vgs_v)")


def test_lookup_outside_a_project_fails_naming_the_folder(tmp_path):
    """A script run outside the clone finds no data/char there: one error naming the folder,
    never another clone's tables read without a word."""
    env = without("WEAVE_LADDER_ROOT")
    env["PYTHONPATH"] = str(ROOT)
    r = run([sys.executable, "-c", LOOKUP], env, tmp_path)
    assert r.returncode != 0
    assert f"no characterisation tables in {tmp_path.resolve() / 'data' / 'char'}" in r.stderr


def test_lookup_says_which_folder_it_read(tmp_path):
    env = dict(os.environ, WEAVE_LADDER_ROOT=str(ROOT), PYTHONPATH=str(ROOT))
    r = run([sys.executable, "-c", LOOKUP], env, tmp_path)
    assert r.returncode == 0, r.stderr
    assert r.stderr.strip() == f"weave-ladder: characterisation tables from {ROOT / 'data' / 'char'}"
    assert float(r.stdout) == 0.7
