"""Generator benchmark: every cell with both back ends, tabulated for doc/."""

import argparse
import datetime
import json
import os
import platform
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from importlib import metadata
from pathlib import Path

from . import rules as rule_table
from .solve import BACKENDS

COLUMNS = ("cell", "solver", "columns", "width (um)", "routing cost", "least", "calls", "steps", "CPU (s)",
           "contacts drawn of those that fit", "Via1 landing points per pin")
AREA_COLUMNS = ("cell", "solver", "area (um2)", "nearest kit cells", "kit area (um2)", "ratio")
MISS_COLUMNS = ("cell", "solver", "CPU (s)", "error")
DRAFTS = "tests/cases/draft_*.spice"

# the kit cells that each of ours is set beside, as the plan names them
PARTNERS = {
    "cmos_nor2_x1": ("sg13g2_nor2_1",),
    "cmos_nor2_x4": ("sg13g2_nor2_2",),
    "cmos_srlatch_x1": ("sg13g2_nor2_1", "sg13g2_nor2_1"),
    "cmos_tinv_x1": ("sg13g2_einvn_2",),
    "cmos_tinv_x2": ("sg13g2_einvn_2",),
    "cmos_tbuf_x4": ("sg13g2_ebufn_4",),
    "cmos_mux2_x2": ("sg13g2_mux2_1",),
    # a unit of kit cells: a latch of a three- and a two-input NOR, and the output NOR
    "cmos_wmlead_x1": ("sg13g2_nor3_1", "sg13g2_nor2_1", "sg13g2_nor2_2"),
    "cmos_wmunit_x1": ("sg13g2_nor3_1", "sg13g2_nor2_1", "sg13g2_nor2_2"),
    # drafts under tests/cases, written with other sizes and device orders
    "draft_nor2_b_outer": ("sg13g2_nor2_1",),
    "draft_srlatch_inner": ("sg13g2_nor2_1", "sg13g2_nor2_1"),
    "draft_mux2_aoi": ("sg13g2_mux2_1",),
    "draft_tinv_x2": ("sg13g2_einvn_2",),
    "draft_tinv_three_finger": ("sg13g2_einvn_4",),
    "draft_tbuf_x4": ("sg13g2_ebufn_4",),
}


def schematics(library, drafts):
    """Every library cell and every draft, each with the folder that holds it."""
    found = [(path.stem, path.parent) for path in sorted(Path(library).glob("*.spice"))]
    found += [(path.stem, path.parent) for path in sorted(Path().glob(drafts))]
    if not found:
        raise SystemExit(f"benchmark: no schematics in {library} or {drafts}")
    return found


def run(out, cells, jobs):
    """Each cell and back end in its own process, as many at once as jobs. A cell that does not generate
    is a miss with its one-line error, and the others go on."""
    for backend in BACKENDS:
        shutil.rmtree(out / backend, ignore_errors=True)
        (out / backend / "misses").mkdir(parents=True)

    def one(task):
        (name, folder), backend = task
        returncode, printed, errors, cpu = timed([sys.executable, "-m", "shwind.cli", "cells", name, "--solver",
                                                  backend, "--schematics", str(folder), "--out", str(out / backend)])
        print(printed, end="", flush=True)
        if returncode:
            lines = errors.strip().splitlines() or [f"exit {returncode} with no message"]
            miss = {"cell": name, "solver": backend, "error": lines[-1], "cpu_seconds": round(cpu, 1)}
            (out / backend / "misses" / f"{name}.json").write_text(json.dumps(miss, indent=2) + "\n")
            print(f"{name} ({backend}): not generated: {lines[-1]}", flush=True)

    tasks = [(cell, backend) for cell in cells for backend in BACKENDS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, tasks))


def timed(command):
    """Exit code, output and CPU seconds of one command. wait4 gives the CPU of this process and the
    processes that it waited for, whatever else runs beside it in other threads."""
    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(command, stdout=stdout, stderr=stderr, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        return process.returncode, stdout.read(), stderr.read(), usage.ru_utime + usage.ru_stime


def misses(out):
    found = []
    for backend in BACKENDS:
        for path in sorted((out / backend / "misses").glob("*.json")):
            data = json.loads(path.read_text())
            found.append((data["cell"], data["solver"], f"{data['cpu_seconds']:.1f}", data["error"]))
    return sorted(found)


def rows(out):
    found = []
    for backend in BACKENDS:
        summaries = sorted((out / backend / "cells").glob("*.json"))
        for path in summaries:
            data = json.loads(path.read_text())
            found.append((data["cell"], data["solver"], str(data["columns"]), f"{data['width_um']:.2f}",
                          str(data["routing_cost"]), "yes" if data["routing_proven_least"] else "no",
                          str(data["solver_calls"]), steps(data),
                          f"{data['cpu_seconds']:.1f}",
                          f"{data['contacts_drawn']} of {data['contacts_that_fit']}",
                          ", ".join(f"{pin} {count}" for pin, count in data["pin_landing_points"].items())))
    return sorted(found)


def kit_areas(rules):
    """Cell areas from the kit's cell LEF, in um2."""
    text = rules._cell_lef
    found = {}
    for match in re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S):
        found[match.group(1)] = float(match.group(2)) * float(match.group(3))
    return found


def areas(out, rules):
    """The z3 cell's area beside its kit cells, or the CP-SAT cell's where z3 drew none."""
    kit = kit_areas(rules)
    drawn = {}
    for backend in reversed(BACKENDS):
        for path in sorted((out / backend / "cells").glob("*.json")):
            data = json.loads(path.read_text())
            drawn[data["cell"]] = data
    found = []
    for name, data in sorted(drawn.items()):
        partners = PARTNERS.get(name)
        if not partners:
            raise SystemExit(f"benchmark: no kit cell named beside {name}")
        missing = [cell for cell in partners if cell not in kit]
        if missing:
            raise SystemExit(f"benchmark: kit cells {missing} not in the kit's LEF")
        total = sum(kit[cell] for cell in partners)
        found.append((name, data["solver"], f"{data['area_um2']:.2f}", " + ".join(partners), f"{total:.2f}",
                      f"{data['area_um2'] / total:.2f}"))
    return found


def steps(data):
    if data["solver"] == "z3":
        return f"{int(data['steps']):,} {data['step_unit']}"
    return f"{data['steps']:.3f} {data['step_unit']}"


def table(found, area_rows, missed):
    versions = ", ".join(f"{name} {metadata.version(name)}" for name in ("z3-solver", "ortools"))
    lines = [
        f".. Generated by `make benchmark` (shwind/benchmark.py) on {datetime.date.today()}, host "
        f"{platform.node()} with {os.cpu_count()} cores, Python {platform.python_version()}, {versions}.",
        "   Rerun the target instead of editing this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [COLUMNS] + found:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {value}" for value in row[1:])
    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    for row in [AREA_COLUMNS] + area_rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {value}" for value in row[1:])
    if missed:
        lines += ["", ".. list-table::", "   :header-rows: 1", ""]
        for row in [MISS_COLUMNS] + missed:
            lines.append(f"   * - {row[0]}")
            lines.extend(f"     - {value}" for value in row[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shwind.benchmark")
    parser.add_argument("--out", default="build/benchmark")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--drafts", default=DRAFTS, help="drafts generated beside the library")
    parser.add_argument("--jobs", type=int, default=2, help="cells solved at once, one process each")
    parser.add_argument("--table", default="doc/generation_figures.rst")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise SystemExit("benchmark: --jobs must be at least 1")
    out = Path(args.out)
    run(out, schematics(args.schematics, args.drafts), args.jobs)
    found = rows(out)
    if not found:
        raise SystemExit(f"benchmark: no cell generated with either back end in {out}")
    text = table(found, areas(out, rule_table.table()), misses(out))
    Path(args.table).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
