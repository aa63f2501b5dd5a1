#!/usr/bin/env python3
"""Operating-range crossings of the gain cell and dac6 through `signoff sim`."""
import argparse
import csv
import datetime
import importlib.util
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from weave_ladder.common import montecarlo

ROOT = Path(__file__).resolve().parents[1]
WORK = Path("build/crossings")
DATA = Path("data/crossings")
SIGNOFF = "signoff"

NOMINAL_TEMP_C = 27
TEMP_WORDS = {-40: "cold", 125: "hot"}
VDD_V = (1.08, 1.32)
SKEWS = ("sf", "fs")
IBIAS_UA = (0.8, 1.2)
OTHER_CAP = {"ss": "bcs", "ff": "wcs"}
# The review named no cap for ff at 125 C and 1.08 V, so we take ff_hot's own and that case
# is ff_hot_1v08 of the supply group. A case equal to an earlier one is run once.
REVIEW = ({"process": "ss", "temp_c": 125, "cap": "bcs", "vdd_v": 1.08},
          {"process": "sf", "temp_c": 125, "vdd_v": 1.08},
          {"process": "fs", "temp_c": 125, "vdd_v": 1.08},
          {"process": "ff", "temp_c": 125, "cap": "bcs", "vdd_v": 1.08},
          {"process": "ss", "temp_c": -40, "cap": "wcs", "ibias_ua": 0.8},
          {"process": "ff", "temp_c": 125, "cap": "bcs", "ibias_ua": 1.2})

BLOCKS = {
    "gaincell": {"config": "signoff/gaincell.toml", "limits": "signoff/gaincell.limits.toml",
                 "sizes": "designs/gaincell/sizes.toml", "schematic": True, "has_cap": True,
                 "has_ibias": True,
                 "benches": (("thd", None), ("gain", None), ("ac", None), ("trim", "d1=32"))},
    "dac6": {"config": "signoff/dac6.toml", "limits": "signoff/dac6.limits.toml",
             "sizes": None, "schematic": False, "has_cap": False, "has_ibias": False,
             "benches": (("dc", None),)},
}
STARTUP = {"block": "gaincell", "bench": "startup", "deck": "build/netlist/gaincell_startup.spice",
           "post": "python3 benches/gaincell_post.py startup"}
# Figures that no row names are shown for information, each read against a row's limit or
# against bounds of its own. CD1's input window is dac6's input.window_v.
INFO = {"gaincell": (("thd.thd_d13_pct", "thd at d1 = 13", "thd", None),
                     ("thd.iin_max_v_d13", "CD1's input, highest at d1 = 13", None,
                      [("max", 0.70)]),
                     ("thd.iin_min_v_d13", "CD1's input, lowest at d1 = 13", None,
                      [("min", 0.15)])),
        "dac6": ()}
CSV_COLUMNS = ("case", "process", "temp_c", "vdd_v", "cap", "ibias_ua", "netlist", "bench",
               "figure", "value", "row", "limit", "sense", "stretch", "samples", "verdict")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class CrossingError(Exception):
    pass


def _post_module():
    spec = importlib.util.spec_from_file_location("gaincell_post",
                                                  ROOT / "benches" / "gaincell_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# limits and cases

def locked(block, root=ROOT):
    """(corners, specs) of a block's locked limits file."""
    data = tomllib.loads((root / BLOCKS[block]["limits"]).read_text())
    return data["corner"], data["spec"]


def limits(specs):
    """[{row, figure, sense, limit, stretch, samples, corners}], a two-sided row as two."""
    out = []
    for spec in specs:
        for sense in ("min", "max"):
            if sense in spec:
                out.append({"row": spec["name"], "figure": spec["figure"], "sense": sense,
                            "limit": float(spec[sense]), "stretch": bool(spec.get("stretch")),
                            "samples": int(spec.get("samples", 0)),
                            "corners": spec.get("corners")})
    return out


def nominal_ibias_ua(block, root=ROOT):
    sizes = BLOCKS[block]["sizes"]
    if sizes is None:
        return None
    return float(tomllib.loads((root / sizes).read_text())["bias"]["ibias_ua"])


def _tag(value):
    return f"{value:g}".replace(".", "p")


def case_name(case, corners, ibias_ua):
    """The base corner's name (or SKEW_cold, SKEW_hot) with a suffix for each setting that
    differs from it (_capCAP, _1v08, _ib0p8)."""
    base = next((c for c in corners if c["process"] == case["process"]
                 and c["temp"] == case["temp_c"]), None)
    if base is None:
        own_vdd = next(c["vdd"] for c in corners if c["name"] == "tt")
        name, own_cap = f"{case['process']}_{TEMP_WORDS[case['temp_c']]}", "typ"
    else:
        name, own_cap, own_vdd = base["name"], base.get("cap", "typ"), base["vdd"]
    if case["cap"] != own_cap:
        name += f"_cap{case['cap']}"
    if case["vdd_v"] != own_vdd:
        name += f"_{case['vdd_v']:.2f}".replace(".", "v")
    if ibias_ua is not None and case["ibias_ua"] != ibias_ua:
        name += f"_ib{_tag(case['ibias_ua'])}"
    return name


def _case(corner, nominal_ua, **changes):
    case = {"process": corner["process"], "temp_c": corner["temp"], "vdd_v": corner["vdd"],
            "cap": corner.get("cap", "typ"), "ibias_ua": nominal_ua}
    case.update(changes)
    return case


def cases(block, root=ROOT):
    """The block's crossing cases in run order, each once."""
    info = BLOCKS[block]
    corners, _ = locked(block, root)
    ibias_ua = nominal_ibias_ua(block, root)
    vdd_v = next(c["vdd"] for c in corners if c["name"] == "tt")
    wanted = []
    if info["has_cap"]:
        wanted += [("cap", _case(c, ibias_ua, cap=OTHER_CAP[c["process"]]))
                   for c in corners if c["process"] in OTHER_CAP]
    wanted += [("vdd", _case(c, ibias_ua, vdd_v=v)) for c in corners for v in VDD_V]
    wanted += [("skew", {"process": p, "temp_c": t, "vdd_v": vdd_v, "cap": "typ",
                         "ibias_ua": ibias_ua}) for p in SKEWS for t in TEMP_WORDS]
    if info["has_ibias"]:
        wanted += [("ibias", _case(c, ibias_ua, ibias_ua=i)) for c in corners for i in IBIAS_UA]
    for review in REVIEW:
        if "ibias_ua" in review and not info["has_ibias"]:
            continue
        case = {"vdd_v": vdd_v, "cap": "typ", "ibias_ua": ibias_ua, **review}
        wanted.append(("review", case))

    out, seen = [], {}
    for group, case in wanted:
        if not info["has_cap"]:
            base = next((c for c in corners if c["process"] == case["process"]
                         and c["temp"] == case["temp_c"]), None)
            case["cap"] = base.get("cap", "typ") if base else "typ"
        name = case_name(case, corners, ibias_ua)
        if name in seen:
            seen[name]["group"] += f"+{group}"
            continue
        if name in (c["name"] for c in corners):
            continue
        seen[name] = {"name": name, **case, "group": group}
        out.append(seen[name])
    return out


# variant configurations

def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    return f"{value:g}"


def variant_text(block, case_list, root=ROOT):
    """The configuration that adds the block's cases as corners (and, for the gain cell, the
    start-up bench) to the project's own."""
    info = BLOCKS[block]
    ibias_ua = nominal_ibias_ua(block, root)
    lines = ["# Generated by `make crossings` (benches/crossings.py); do not edit.",
             f'include = "{info["config"]}"', f'name = "{block}-crossings"', ""]
    if block == STARTUP["block"]:
        lines += ["[[bench]]", f'name = "{STARTUP["bench"]}"', f'deck = "{STARTUP["deck"]}"',
                  f'post = "{STARTUP["post"]}"', ""]
    for case in case_list:
        lines += ["[[corner]]", f'name = "{case["name"]}"', f'process = "{case["process"]}"',
                  f"vdd = {_toml_value(case['vdd_v'])}", f"temp = {_toml_value(case['temp_c'])}"]
        if case["cap"] != "typ":
            lines.append(f'cap = "{case["cap"]}"')
        if ibias_ua is not None and case["ibias_ua"] != ibias_ua:
            lines.append(f"params = {{ibias_ua = {_toml_value(case['ibias_ua'])}}}")
        lines.append("")
    return "\n".join(lines)


def write_variants(case_lists, work=WORK, root=ROOT):
    paths = {}
    for block, case_list in case_lists.items():
        path = root / work / f"{block}.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(variant_text(block, case_list, root))
        paths[block] = path.relative_to(root)
    return paths


# runs

def jobs(case_lists, root=ROOT):
    """Every bench at every case, then the start-up bench at the locked corners, with the
    long transients first."""
    out = []
    for block, case_list in case_lists.items():
        for bench, at in BLOCKS[block]["benches"]:
            out += [{"block": block, "case": case, "bench": bench, "at": at}
                    for case in case_list]
        if block == STARTUP["block"]:
            corners, _ = locked(block, root)
            ibias_ua = nominal_ibias_ua(block, root)
            out += [{"block": block, "case": {"name": c["name"], **_case(c, ibias_ua),
                                              "group": "locked"},
                     "bench": STARTUP["bench"], "at": None} for c in corners]
    order = {"thd": 0, STARTUP["bench"]: 1}
    return sorted(out, key=lambda j: order.get(j["bench"], 2))


def out_dir(job, work=WORK):
    return work / "runs" / job["block"] / job["case"]["name"] / job["bench"]


def command(job, config, work=WORK):
    cmd = [SIGNOFF, "sim", str(config), job["bench"], "--corner", job["case"]["name"],
           "--samples", "0", "-j", "1", "--out", str(out_dir(job, work))]
    if BLOCKS[job["block"]]["schematic"]:
        cmd.append("--schematic")
    if job["at"]:
        cmd += ["--at", job["at"]]
    return cmd


def run_job(job, config, work=WORK, root=ROOT):
    """Run one job; (rc, log path)."""
    cmd = command(job, config, work)
    done = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    log = root / out_dir(job, work).parent / f"{job['bench']}.log"
    log.write_text(f"$ {' '.join(cmd)}\n{done.stdout}{done.stderr}")
    return done.returncode, log


# reading a run

def read_figures(path):
    """{name: value} of a post's log, read with montecarlo's line parser."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no post log {path}")
    figures = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.strip().startswith("*"):
            continue
        try:
            name, value = montecarlo.parse_line(line, f"{path}:{n}")
        except montecarlo.McError as err:
            raise CrossingError(str(err)) from None
        if name in figures:
            raise CrossingError(f"{path}:{n}: {name} printed twice")
        figures[name] = value
    return figures


def read_values(path):
    """[{row, where, value, unit, netlist}] of signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no values file {path}")
    rows = list(csv.reader(path.read_text(errors="replace").splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: header {rows[0] if rows else 'missing'}, not "
                            f"{','.join(VALUES_HEADER)}")
    out = []
    for n, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise CrossingError(f"{path}:{n}: unparsed line {','.join(row)!r}")
        entry = dict(zip(VALUES_HEADER, row))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise CrossingError(f"{path}:{n}: unparsed value {entry['value']!r}") from None
        out.append(entry)
    return out


def expected_figures(job, limit_list):
    bench = job["bench"]
    if bench == STARTUP["bench"]:
        codes = _post_module().STARTUP_CODES
        return [f"{name}_d{c}" for c in codes for name in ("up", "iout_err_na", "idd_ua")] + [
            "codes_down"]
    info = [f.split(".", 1)[1] for f, *_ in INFO[job["block"]] if f.startswith(bench + ".")]
    return sorted({limit["figure"].split(".", 1)[1] for limit in limit_list
                   if limit["figure"].startswith(bench + ".")} | set(info))


def judged_rows(job, limit_list):
    """The bench's rows without samples that hold at the run's corner."""
    return sorted({limit["row"] for limit in limit_list
                   if limit["figure"].startswith(job["bench"] + ".") and not limit["samples"]
                   and (limit["corners"] is None or job["case"]["name"] in limit["corners"])})


def judge(value, limit):
    if limit["sense"] == "max":
        return "pass" if value <= limit["limit"] else "miss"
    return "pass" if value >= limit["limit"] else "miss"


def check_run(job, rc, folder, limit_list):
    """The run's figures. A run that failed or left a figure out raises CrossingError
    naming the case and bench."""
    where = f"{job['block']} {job['case']['name']} {job['bench']}"
    folder = Path(folder)
    try:
        if rc not in (0, 1):
            raise CrossingError(f"signoff sim exited with {rc}")
        runs = sorted(p for p in (folder / "spec" / job["bench"]).glob("*") if p.is_dir())
        if len(runs) != 1:
            raise CrossingError(f"{len(runs)} run folders under {folder / 'spec' / job['bench']}")
        figures = read_figures(runs[0] / "post.log")
        missing = [f for f in expected_figures(job, limit_list) if f not in figures]
        if missing:
            raise CrossingError(f"no {', '.join(missing)} in {runs[0] / 'post.log'}")
        values = read_values(folder / "spec" / "values.csv")
        netlist = "schematic" if BLOCKS[job["block"]]["schematic"] else "layout"
        seen = {v["row"] for v in values}
        unjudged = [r for r in judged_rows(job, limit_list) if r not in seen]
        if unjudged:
            raise CrossingError(f"signoff judged no {', '.join(unjudged)}: the run failed")
        other = sorted({v["netlist"] for v in values} - {netlist})
        if other:
            raise CrossingError(f"ran on the {', '.join(other)} netlist, not the {netlist}")
        if rc == 1:
            missed = [limit for limit in limit_list
                      if limit["row"] in judged_rows(job, limit_list) and not limit["stretch"]
                      and judge(figures[limit["figure"].split(".", 1)[1]], limit) == "miss"]
            if not missed:
                raise CrossingError("signoff sim exited with 1 and no row missed: the run failed")
    except CrossingError as err:
        raise CrossingError(f"{where}: {err}") from None
    return figures


# results

def result_rows(job, figures, limit_list):
    """The CSV rows of one run, each figure against each row that names it (a figure that
    no row names once, with no limit)."""
    case, block = job["case"], job["block"]
    head = {"case": case["name"], "process": case["process"], "temp_c": f"{case['temp_c']:g}",
            "vdd_v": f"{case['vdd_v']:g}", "cap": case["cap"],
            "ibias_ua": "" if case["ibias_ua"] is None else f"{case['ibias_ua']:g}",
            "netlist": "schematic" if BLOCKS[block]["schematic"] else "layout",
            "bench": job["bench"]}
    out = []
    for name, value in figures.items():
        named = [limit for limit in limit_list if limit["figure"] == f"{job['bench']}.{name}"]
        base = {**head, "figure": name, "value": f"{value:.6g}"}
        if not named:
            out.append({**base, "row": "", "limit": "", "sense": "", "stretch": "",
                        "samples": "", "verdict": ""})
        for limit in named:
            out.append({**base, "row": limit["row"], "limit": f"{limit['limit']:g}",
                        "sense": limit["sense"], "stretch": "yes" if limit["stretch"] else "no",
                        "samples": str(limit["samples"]), "verdict": judge(value, limit)})
    return out


def columns(limit_list, benches):
    """The binding rows of the benches run, one column for each figure and bounds."""
    out = {}
    for limit in limit_list:
        bench = limit["figure"].split(".", 1)[0]
        if limit["stretch"] or bench not in benches:
            continue
        column = out.setdefault(limit["row"], {"row": limit["row"], "figure": limit["figure"],
                                               "bounds": []})
        column["bounds"].append(limit)
    unique, seen = [], set()
    for column in out.values():
        key = (column["figure"], tuple((b["sense"], b["limit"]) for b in column["bounds"]))
        if key not in seen:
            seen.add(key)
            unique.append(column)
    return unique


def margin(value, column):
    """The distance to the nearest bound in the figure's unit, negative past it."""
    return min(b["limit"] - value if b["sense"] == "max" else value - b["limit"]
               for b in column["bounds"])


def relative_margin(value, column):
    return min((b["limit"] - value if b["sense"] == "max" else value - b["limit"])
               / (abs(b["limit"]) or 1.0) for b in column["bounds"])


def worst_of(entries, column):
    """The (case, value) of least margin, the first of equals."""
    return min(entries, key=lambda entry: margin(entry[1], column))


def _bounds_text(column):
    bounds = {b["sense"]: b["limit"] for b in column["bounds"]}
    if len(bounds) == 2:
        return f"{bounds['min']:g} to {bounds['max']:g}"
    return ("at most " if "max" in bounds else "at least ") + f"{next(iter(bounds.values())):g}"


def _cell(value, column):
    text = f"{value:.4g}"
    return f"**{text} miss**" if margin(value, column) < 0 else text


def info_columns(block, limit_list):
    """INFO's columns: {row, figure, bounds, info} with the named row's bounds."""
    out = []
    for figure, heading, row, own in INFO[block]:
        if row is None:
            bounds = [{"sense": s, "limit": v} for s, v in own]
        else:
            bounds = [limit for limit in limit_list if limit["row"] == row]
        if not bounds:
            raise CrossingError(f"{block}: no row {row} for {figure}")
        out.append({"row": heading, "figure": figure, "bounds": bounds, "info": True})
    return out


def block_table(block, case_list, figures, limit_list):
    """Markdown rows, one per case and the worst of each column over the cases."""
    benches = [b for b, _ in BLOCKS[block]["benches"]]
    table_columns = columns(limit_list, benches) + info_columns(block, limit_list)
    head = ["Case", "Process", "T (C)", "vdd (V)", "Cap"]
    if BLOCKS[block]["has_ibias"]:
        head.append("Ibias (uA)")
    head += [f"{c['row']} ({_bounds_text(c)}{'; information' if c.get('info') else ''})"
             for c in table_columns] + ["Nearest its limit", "Misses"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for case in case_list:
        values = {c["row"]: figures[case["name"]][c["figure"]] for c in table_columns}
        row = [case["name"], case["process"], f"{case['temp_c']:g}", f"{case['vdd_v']:g}",
               case["cap"]]
        if BLOCKS[block]["has_ibias"]:
            row.append(f"{case['ibias_ua']:g}")
        row += [_cell(values[c["row"]], c) for c in table_columns]
        judged = [c for c in table_columns if not c.get("info")]
        nearest = min(judged, key=lambda c: relative_margin(values[c["row"]], c))
        row.append(nearest["row"])
        row.append(", ".join(c["row"] for c in judged if margin(values[c["row"]], c) < 0)
                   or "none")
        lines.append("| " + " | ".join(row) + " |")
    worst = ["worst", "", "", "", ""] + ([""] if BLOCKS[block]["has_ibias"] else [])
    for column in table_columns:
        name, value = worst_of([(case["name"], figures[case["name"]][column["figure"]])
                                for case in case_list], column)
        worst.append(f"{_cell(value, column)} ({name})")
    lines.append("| " + " | ".join(worst + ["", ""]) + " |")
    return lines


def startup_table(corners, figures, codes):
    head = ["Corner"] + [f"d1 = {c}" for c in codes]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner in corners:
        found = figures[corner["name"]]
        cells = []
        for c in codes:
            word = "up" if found[f"startup.up_d{c}"] == 1 else "**not up**"
            cells.append(f"{word}: output {found[f'startup.iout_err_na_d{c}']:.3g} nA from the "
                         f"op, supply {found[f'startup.idd_ua_d{c}']:.4g} uA")
        lines.append("| " + " | ".join([corner["name"]] + cells) + " |")
    return lines


def stamp(root=ROOT):
    """The date and the commit of the netlists' sources, marked where the tree differs."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "weave_ladder", "designs",
                            "specs", "data/char"], cwd=root, capture_output=True, text=True,
                           check=True).stdout.strip()
    note = " with uncommitted changes to the netlists' sources" if dirty else ""
    return f"{datetime.date.today().isoformat()}, netlists of commit {head}{note}"


def write_csv(path, rows, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        f.write(f"# Generated by `make crossings` (benches/crossings.py); do not edit.\n"
                f"# {when}\n")
        writer = csv.DictWriter(f, fieldnames=CSV_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


# command

def run_all(job_list, configs, workers):
    """[(rc, log)] of every job in the order given."""
    results = [None] * len(job_list)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(run_job, job, configs[job["block"]]): k
                   for k, job in enumerate(job_list)}
        for n, future in enumerate(as_completed(running), 1):
            k = running[future]
            results[k] = future.result()
            job = job_list[k]
            print(f"crossings: {n}/{len(job_list)} {job['block']} {job['case']['name']} "
                  f"{job['bench']} (exit {results[k][0]})", flush=True)
    return results


def report(case_lists, figures, rows, limit_lists, when):
    """The markdown tables and the list of binding misses."""
    out = [f"Crossings of {when} (`make crossings`)."]
    for block in BLOCKS:
        out += ["", f"## {block}", ""]
        out += block_table(block, case_lists[block], figures[block], limit_lists[block])
    corners, _ = locked(STARTUP["block"])
    codes = _post_module().STARTUP_CODES
    out += ["", f"## {STARTUP['block']} start-up", ""]
    out += startup_table(corners, figures[STARTUP["block"]], codes)
    misses = [r for block in BLOCKS for r in rows[block]
              if r["verdict"] == "miss" and r["stretch"] == "no"]
    out += ["", "Misses of binding rows:" if misses else "No binding row is missed."]
    out += [f"- {r['case']}: {r['row']} {r['bench']}.{r['figure']} = {r['value']} "
            f"({r['sense']} {r['limit']})" for r in misses]
    info = info_misses(case_lists, figures, limit_lists)
    if info:
        out += ["", "Past a row's limit at a code the row does not judge (information):"]
        out += [f"- {case}: {heading} = {value:.4g} ({_bounds_text(column)})"
                for case, heading, value, column in info]
    return "\n".join(out) + "\n"


def info_misses(case_lists, figures, limit_lists):
    """[(case, heading, value, column)] of INFO's figures past their row's bounds."""
    out = []
    for block in BLOCKS:
        for column in info_columns(block, limit_lists[block]):
            for case in case_lists[block]:
                value = figures[block][case["name"]][column["figure"]]
                if margin(value, column) < 0:
                    out.append((case["name"], column["row"], value, column))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the short benches of both blocks at the cases outside the "
                    "specification's corners, and the gain cell's start-up bench at its corners, "
                    "through `signoff sim`. Writes data/crossings/gaincell.csv, dac6.csv and "
                    "table.md.")
    parser.add_argument("--workers", type=int, default=4, help="runs at once, one core each")
    parser.add_argument("--list", action="store_true", help="print the runs and stop")
    args = parser.parse_args(argv)

    case_lists = {block: cases(block) for block in BLOCKS}
    configs = write_variants(case_lists)
    job_list = jobs(case_lists)
    if args.list:
        for job in job_list:
            print(" ".join(command(job, configs[job["block"]])))
        return 0
    when = stamp()

    # runs
    print(f"crossings: {len(job_list)} runs on {args.workers} workers", flush=True)
    done = run_all(job_list, configs, args.workers)

    # figures
    limit_lists = {block: limits(locked(block)[1]) for block in BLOCKS}
    errors, rows, figures = [], {b: [] for b in BLOCKS}, {b: {} for b in BLOCKS}
    for job, (rc, log) in zip(job_list, done):
        block = job["block"]
        try:
            found = check_run(job, rc, ROOT / out_dir(job), limit_lists[block])
        except CrossingError as err:
            errors.append(f"{err} (log {log.relative_to(ROOT)})")
            continue
        rows[block] += result_rows(job, found, limit_lists[block])
        figures[block].setdefault(job["case"]["name"], {}).update(
            {f"{job['bench']}.{name}": value for name, value in found.items()})
    if errors:
        for line in errors:
            print(f"crossings: FAIL {line}", file=sys.stderr)
        return 1

    # tables
    for block in BLOCKS:
        write_csv(ROOT / DATA / f"{block}.csv", rows[block], when)
    text = report(case_lists, figures, rows, limit_lists, when)
    print(text, end="")
    (ROOT / DATA / "table.md").write_text(
        "<!-- Generated by `make crossings` (benches/crossings.py); do not edit. -->\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
