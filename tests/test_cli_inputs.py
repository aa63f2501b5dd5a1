"""The tool tried with bad input, as a new user would."""
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from weave_ladder.char import mismatch
from weave_ladder.common import files, montecarlo, tables
from weave_ladder.gaincell import trim_mc

ROOT = Path(__file__).resolve().parents[1]
WL = [sys.executable, "-m", "weave_ladder.cli"]
UNWRITABLE = Path("/sys/weave-ladder-out")


def run(args, cwd=ROOT):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(args, cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


def one_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return len(lines) == 1 and "Traceback" not in text


def outs(tmp_path):
    """(--out, what the line says) of a file, a folder under a file and an unwritable folder."""
    plain = tmp_path / "plain"
    plain.write_text("not a folder\n")
    return [(plain, "is a file"), (plain / "sub", "lies under"),
            (UNWRITABLE, "can't be written")]


# -- an output that can't be written -----------------------------------------------------------

@pytest.mark.parametrize("command", [["schematic", "dac6"], ["schematic", "gaincell"],
                                     ["layout", "dac6"], ["size", "specs/dac6.toml"],
                                     ["size", "specs/gaincell.toml"]])
def test_bad_out_is_one_line_before_the_work(tmp_path, command):
    for out, says in outs(tmp_path):
        start = time.time()
        r = run(WL + command + ["--out", str(out)])
        assert r.returncode == 2 and one_line(r.stderr) and says in r.stderr, r.stderr
        assert time.time() - start < 30
    assert sorted(p.name for p in tmp_path.iterdir()) == ["plain"]


@pytest.mark.parametrize("module,argv", [
    ("weave_ladder.common.montecarlo", ["dac6", "--samples", "2"]),
    ("weave_ladder.char.characterise", ["--device", "nmos", "--corner", "tt_27"]),
    ("weave_ladder.char.mismatch", ["--samples", "2"]),
    ("weave_ladder.gaincell.trim_mc", ["mc", "--samples", "2"]),
])
def test_bad_out_of_a_module_is_one_line_before_any_run(tmp_path, module, argv):
    for out, says in outs(tmp_path):
        r = run([sys.executable, "-m", module] + argv
                + ["--out", str(out), "--work", str(tmp_path / "work")])
        assert r.returncode == 2 and one_line(r.stderr) and says in r.stderr, r.stderr
    assert not (tmp_path / "work").exists()


def test_trim_scan_out_naming_a_folder_is_refused(tmp_path):
    r = run(WL + ["trim", "scan", "--out", str(tmp_path), "--work", str(tmp_path / "work")])
    assert r.returncode == 2 and one_line(r.stderr) and "is a folder" in r.stderr, r.stderr
    assert not (tmp_path / "work").exists()


def test_check_out_folder(tmp_path):
    for out, says in outs(tmp_path):
        with pytest.raises(files.OutError, match=says):
            files.check_out_folder(out)
    files.check_out_folder(tmp_path)
    files.check_out_folder(tmp_path / "new" / "deeper")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["plain"]


# -- runs write under build/ unless told -------------------------------------------------------

def test_monte_carlo_writes_under_build_unless_told(tmp_path):
    r = run([sys.executable, "-m", "weave_ladder.common.montecarlo", "dac6", "--samples", "2",
             "--workers", "2", "--netlist", str(ROOT / montecarlo.DEFAULT_NETLIST),
             "--sizes", str(ROOT / montecarlo.DEFAULT_SIZES)], cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "build" / "mc" / "dac6_mc.csv").is_file()
    assert not (tmp_path / "data").exists()


def test_mismatch_writes_under_build_unless_told(tmp_path):
    """The whole grid at two samples, three corners: six ngspice runs."""
    r = run(WL + ["mismatch", "--samples", "2", "--workers", "3"], cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "build" / "mismatch" / "mismatch.json").is_file()
    assert not (tmp_path / "data").exists()


@pytest.mark.parametrize("argv,out", [
    (["char"], "build/char"),
    (["mismatch"], "build/mismatch"),
    (["montecarlo", "all"], "build/mc"),
    (["montecarlo", "figures"], "data/mc"),
    (["trim"], "build/trim"),
    (["trim", "scan"], "build/trim/scan.csv"),
    (["trim", "figures"], "data/mc"),
])
def test_runs_default_to_build(argv, out):
    from weave_ladder import cli
    args = cli.parser().parse_args(argv)
    resolve = {"montecarlo": montecarlo.out_of, "trim": trim_mc.out_of}.get(argv[0])
    assert str(resolve(args) if resolve else args.out) == out


def test_trim_figures_read_the_committed_tables():
    r = run(WL + ["trim", "figures"])
    assert r.returncode == 0 and "samples = 200" in r.stdout, r.stderr


# -- data of too few samples -------------------------------------------------------------------

def short_record(tmp_path, samples=3):
    record = json.loads((ROOT / "data" / "char" / "mismatch.json").read_text())
    record["runs"]["samples"] = samples
    record["seeds"] = f"1-{samples}"
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(record))
    return path


def test_record_of_too_few_samples_is_refused(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="3 samples.*200"):
        mismatch.read_record(short_record(tmp_path))
    assert mismatch.read_record(short_record(tmp_path, mismatch.N_SAMPLES))


def test_engine_refuses_a_fit_of_too_few_samples(tmp_path):
    char = tmp_path / "root" / "data" / "char"
    char.mkdir(parents=True)
    for path in (ROOT / "data" / "char").iterdir():
        if path.name != "mismatch.json":
            (char / path.name).symlink_to(path)
    short_record(char)
    out = tmp_path / "out"
    r = run(WL + ["--root", str(tmp_path / "root"), "size", str(ROOT / "specs" / "dac6.toml"),
                  "--out", str(out)])
    assert r.returncode == 2 and "3 samples" in r.stderr and "Traceback" not in r.stderr, r.stderr
    assert not out.exists()


def short_table(source, target, samples):
    frame, lines = tables.read_csv(source, montecarlo.McError)
    header = [line[2:] for line in lines if line.startswith("# ")
              and not line.startswith("# end of table")]
    header = [f"seeds: 1-{samples}" if line.startswith("seeds:") else line for line in header]
    target.write_text(tables.csv_text(frame[frame.seed <= samples], header,
                                      montecarlo.DIGITS))


@pytest.mark.parametrize("kind", montecarlo.KINDS)
def test_prediction_test_refuses_a_monte_carlo_of_too_few_samples(tmp_path, kind):
    for name in montecarlo.FILES.values():
        source = ROOT / "data" / "mc" / name
        if name == montecarlo.FILES[kind]:
            short_table(source, tmp_path / name, 3)
        else:
            (tmp_path / name).symlink_to(source)
    r = run([sys.executable, "-m", "weave_ladder.checks.predict", "--mc", str(tmp_path)])
    assert r.returncode == 2 and one_line(r.stderr), r.stdout + r.stderr
    assert "3 samples" in r.stderr and "200" in r.stderr and montecarlo.FILES[kind] in r.stderr


# -- Ctrl-C ------------------------------------------------------------------------------------

def ngspice_under(folder):
    """Pids of the ngspice processes that run in `folder` or below."""
    found = []
    for proc in Path("/proc").iterdir():
        try:
            if (proc / "comm").read_text().strip() == "ngspice" and \
                    Path(os.readlink(proc / "cwd")).is_relative_to(folder):
                found.append(int(proc.name))
        except (OSError, ValueError):
            continue
    return found


def no_ngspice_left(folder):
    """True once no ngspice runs under `folder` (a stopped run takes a moment to go)."""
    for _ in range(40):
        if not ngspice_under(folder):
            return True
        time.sleep(0.05)
    return False


def without_progress(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix))


def interrupt(argv, tmp_path):
    """Start argv, send SIGINT once an ngspice runs under tmp_path, and return (exit status,
    stderr, seconds from the signal to the exit)."""
    proc = subprocess.Popen(argv, cwd=ROOT, stderr=subprocess.PIPE, stdout=subprocess.DEVNULL,
                            text=True)
    start = time.time()
    while not ngspice_under(tmp_path) and proc.poll() is None and time.time() - start < 30:
        time.sleep(0.05)
    sent = time.time()
    proc.send_signal(signal.SIGINT)
    try:
        _, rest = proc.communicate(timeout=60)
    finally:
        proc.kill()
    return proc.returncode, rest, time.time() - sent


def test_ctrl_c_on_char_stops_the_runs_and_writes_nothing(tmp_path):
    out, work = tmp_path / "out", tmp_path / "work"
    status, rest, seconds = interrupt(
        WL + ["char", "--device", "pmos", "--corner", "tt_27", "--workers", "2", "--work",
              str(work), "--out", str(out)], tmp_path)
    rest = without_progress(rest, "char: ")
    assert status == 130 and one_line(rest) and "characterisation runs" in rest, rest
    assert seconds < 3
    assert no_ngspice_left(tmp_path)
    assert not out.exists()


def test_ctrl_c_on_montecarlo_stops_the_runs_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    status, rest, seconds = interrupt(
        [sys.executable, "-m", "weave_ladder.common.montecarlo", "pair", "--samples", "40",
         "--workers", "2", "--netlist", str(ROOT / montecarlo.DEFAULT_NETLIST),
         "--sizes", str(ROOT / montecarlo.DEFAULT_SIZES), "--work", str(tmp_path / "work"),
         "--out", str(out)], tmp_path)
    rest = without_progress(rest, "montecarlo: ")
    assert status == 130 and one_line(rest) and "Monte Carlo runs" in rest, rest
    assert seconds < 3
    assert no_ngspice_left(tmp_path)
    assert not out.exists()


def test_ctrl_c_on_size_is_one_line(tmp_path):
    """The ladder unit's engine runs about 5 s in one process; the signal goes once it reads
    the characterisation tables."""
    out = tmp_path / "out"
    proc = subprocess.Popen(WL + ["size", "specs/dac6.toml", "--out", str(out)], cwd=ROOT,
                            stderr=subprocess.PIPE, stdout=subprocess.DEVNULL, text=True)
    assert "characterisation tables from" in proc.stderr.readline()
    proc.send_signal(signal.SIGINT)
    _, rest = proc.communicate(timeout=60)
    assert proc.returncode == 130 and one_line(rest) and "sizing" in rest, rest
    assert not out.exists()


def test_write_all_holds_ctrl_c_until_every_file_is_in_place(tmp_path, monkeypatch):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text("old\n")
    second.write_text("old\n")
    replace = os.replace

    def replace_then_interrupt(source, target):
        replace(source, target)
        os.kill(os.getpid(), signal.SIGINT)

    monkeypatch.setattr(files.os, "replace", replace_then_interrupt)
    with pytest.raises(KeyboardInterrupt):
        files.write_all({first: "new\n", second: "new\n"})
    assert first.read_text() == second.read_text() == "new\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["first.txt", "second.txt"]


def _sleep_or_fail(seconds):
    if seconds < 0:
        raise RuntimeError("failed job")
    subprocess.run(["sleep", str(seconds)], check=True)
    return seconds


def test_a_failed_job_stops_the_running_ones(tmp_path):
    start = time.time()
    with pytest.raises(RuntimeError, match="failed job"):
        files.run_jobs(_sleep_or_fail, [30, 30, -1, 30], workers=3)
    assert time.time() - start < 10
    assert files.run_jobs(_sleep_or_fail, [0, 0.2, 0], workers=2) == [0, 0.2, 0]


# -- the command line's own words --------------------------------------------------------------

def test_no_command_names_the_commands():
    r = run(WL)
    assert r.returncode == 2 and one_line(r.stderr), r.stderr
    assert "cmd" not in r.stderr
    for name in ("schematic", "layout", "char", "mismatch", "montecarlo", "trim", "size",
                 "ota-bench"):
        assert name in r.stderr


def test_size_help_describes_both_specifications():
    r = run(WL + ["size", "--help"])
    assert r.returncode == 0
    for name in ("specs/dac6.toml", "predictions_pair.csv", "specs/gaincell.toml",
                 "predictions_cell.csv", "ranges.csv", "corners.csv"):
        assert name in r.stdout


@pytest.mark.parametrize("argv", [["mismatch"], ["montecarlo", "dac6"], ["trim"]])
@pytest.mark.parametrize("samples", ["0", "1"])
def test_samples_below_two_are_refused_by_the_parser(argv, samples):
    r = run(WL + argv + ["--samples", samples])
    assert r.returncode == 2 and one_line(r.stderr), r.stderr
    assert f"argument --samples: {samples} must be at least 2" in r.stderr


@pytest.mark.parametrize("argv", [["mismatch"], ["montecarlo"], ["trim"]])
def test_samples_help_says_at_least_two(argv):
    r = run(WL + argv + ["--help"])
    assert r.returncode == 0 and "at least 2" in " ".join(r.stdout.split()), r.stdout


@pytest.mark.parametrize("argv,says", [(["montecarlo", "--help"], "{dac6,pair,cell,all,figures}"),
                                       (["trim", "scan", "--help"], "{mc,scan,figures}"),
                                       (["ota-bench", "--help"], "{dc,loop,all}")])
def test_runners_are_commands(argv, says):
    r = run(WL + argv)
    assert r.returncode == 0 and r.stdout.startswith("usage: weave-ladder"), r.stderr
    assert says in r.stdout


@pytest.mark.parametrize("argv,says", [
    (["ota-bench", "nothing"], "invalid choice: 'nothing'"),
    (["ota-bench", "all", "--workers", "0"], "0 must be at least 1"),
    (["montecarlo", "nothing"], "invalid choice: 'nothing'"),
    (["trim", "nothing"], "invalid choice: 'nothing'"),
])
def test_runner_command_line_errors_are_one_line(argv, says):
    r = run(WL + argv)
    assert r.returncode == 2 and one_line(r.stderr) and says in r.stderr, r.stderr


def test_montecarlo_figures_of_the_committed_tables():
    r = run(WL + ["montecarlo", "figures"])
    assert r.returncode == 0 and "sigma_f_13 = " in r.stdout, r.stderr


def test_makefile_runs_the_commands():
    r = run(["make", "-n", "-B", "-W", "build/netlist/wl_dac6.spice", "char", "mismatch",
             "mc-long", "trim-mc", "build/trim/scan.csv", "ota-dc", "ota-loop", "ota-all"])
    assert r.returncode == 0, r.stderr
    recipes = [line for line in r.stdout.splitlines() if "weave_ladder" in line
               and "checks.netlist" not in line]
    wanted = ["weave_ladder.cli char --out data/char",
              "weave_ladder.cli mismatch --out data/char",
              "weave_ladder.cli montecarlo all --samples 200 --workers 4 --out data/mc",
              "weave_ladder.cli trim --samples 200 --out data/mc --png doc/trim_mc.png",
              "weave_ladder.cli trim scan --out build/trim/scan.csv",
              "weave_ladder.cli ota-bench dc --corner tt",
              "weave_ladder.cli ota-bench loop --corner tt",
              "weave_ladder.cli ota-bench all"]
    for want in wanted:
        assert any(line.endswith(want) for line in recipes), (want, recipes)
    assert not [line for line in recipes if "weave_ladder.cli" not in line], recipes


@pytest.mark.parametrize("module, spec", [("weave_ladder.divider.engine", "specs/dac6.toml"),
                                          ("weave_ladder.gaincell.design", "specs/gaincell.toml")])
def test_the_engines_own_mains_refuse_an_out_that_is_a_file(tmp_path, module, spec):
    target = tmp_path / "a_file"
    target.write_text("")
    run = subprocess.run([sys.executable, "-m", module, str(ROOT / spec), "--out", str(target)],
                         capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert run.returncode == 2
    assert run.stderr.strip() == f"weave-ladder size: --out {target} is a file, not a folder"
