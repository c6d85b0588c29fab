"""Generator benchmark: the library as `make cells` builds it, timed on two cores, and every draft with
both back ends, tabulated and plotted for doc/."""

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
import time
from concurrent.futures import ThreadPoolExecutor
from importlib import metadata
from pathlib import Path

from . import rules as rule_table
from .solve import BACKENDS

GROWTH_COLUMNS = ("cell", "solver", "devices", "fingers", "result", "steps", "CPU (s)")
COLUMNS = ("cell", "solver", "columns", "width (um)", "layers", "routing cost", "least", "calls", "steps", "CPU (s)",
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
    "draft_tbuf_x4_predriver": ("sg13g2_ebufn_4",),
    "draft_tbuf_x4_one_inverter": ("sg13g2_ebufn_4",),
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
    "draft_tbuf_x4_fingers": ("sg13g2_ebufn_4",),
    "draft_tbuf_x2": ("sg13g2_ebufn_2",),
    "draft_tinv_x2_p_pair": ("sg13g2_einvn_2",),
    "draft_tinv_x2_en_outer": ("sg13g2_einvn_2",),
    "draft_tinv_x3_shared_p": ("sg13g2_einvn_4",),
    "draft_mux4_onehot": ("sg13g2_mux4_1",),
}
# the library run is held to two cores, as on the two-core machine of the plan's budget
CORES = 2


def schematics(library, drafts):
    """Every library cell and every draft, each with the folder that holds it."""
    found = [(path.stem, path.parent) for path in sorted(Path(library).glob("*.spice"))]
    found += [(path.stem, path.parent) for path in sorted(Path().glob(drafts))]
    if not found:
        raise SystemExit(f"benchmark: no schematics in {library} or {drafts}")
    return found


def library(out, folder, jobs=2, cores=None):
    """The library as `make cells` builds it, both back ends in one command, held to the given cores, or
    to the first two that this process may use. Returns the wall and CPU seconds; a cell that does not
    generate is a miss with its one-line error."""
    shutil.rmtree(out, ignore_errors=True)
    (out / "misses").mkdir(parents=True)
    command = [sys.executable, "-m", "shwind.cli", "cells", "--solver", "both", "--jobs", str(jobs),
               "--schematics", str(folder), "--out", str(out)]
    available = sorted(os.sched_getaffinity(0))
    cores = list(cores) if cores is not None else available[:CORES]
    usable = sorted(set(cores) & set(available))
    if len(usable) != len(cores) or len(usable) < CORES:
        raise SystemExit(f"benchmark: cores {cores} are not {CORES} cores available here")
    start = time.monotonic()
    code, printed, errors, cpu = timed(command, usable)
    wall = time.monotonic() - start
    print(printed, end="", flush=True)
    for name in sorted(path.stem for path in Path(folder).glob("*.spice")):
        for backend, place in zip(BACKENDS, (out, out / "cpsat")):
            if not (place / "cells" / f"{name}.json").is_file():
                said = [line for line in errors.splitlines() if line.startswith(f"shwind: {backend}: {name}:")]
                miss = {"cell": name, "solver": backend, "cpu_seconds": None,
                        "error": said[0] if said else f"no summary, exit {code}"}
                (out / "misses" / f"{name}.{backend}.json").write_text(json.dumps(miss, indent=2) + "\n")
    record = {"command": " ".join(["shwind"] + command[3:]), "cores": usable, "jobs": jobs, "exit": code,
              "wall_seconds": round(wall, 1), "cpu_seconds": round(cpu, 1)}
    (out / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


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
            lines = [line for line in lines if line.startswith(f"shwind: {backend}: ")] or lines
            miss = {"cell": name, "solver": backend, "error": lines[-1], "cpu_seconds": round(cpu, 1)}
            (out / backend / "misses" / f"{name}.json").write_text(json.dumps(miss, indent=2) + "\n")
            print(f"{name} ({backend}): not generated: {lines[-1]}", flush=True)

    tasks = [(cell, backend) for cell in cells for backend in BACKENDS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, tasks))


def timed(command, cores=None):
    """Exit code, output and CPU seconds of one command. wait4 gives the CPU of this process and the
    processes that it waited for, whatever else runs beside it in other threads."""
    def hold():
        if cores:
            os.sched_setaffinity(0, cores)

    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(command, stdout=stdout, stderr=stderr, text=True, preexec_fn=hold)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        return process.returncode, stdout.read(), stderr.read(), usage.ru_utime + usage.ru_stime


def drafted(out):
    """Folders of the draft run, one a back end."""
    return [out / backend for backend in BACKENDS]


def built(out):
    """Folders of the library run: z3 in the folder itself, CP-SAT beside it, as `make cells` writes them."""
    return [out, out / "cpsat"]


def misses(folders):
    found = []
    for folder in folders:
        for path in sorted((folder / "misses").glob("*.json")):
            data = json.loads(path.read_text())
            cpu = "" if data["cpu_seconds"] is None else f"{data['cpu_seconds']:.1f}"
            found.append((data["cell"], data["solver"], cpu, data["error"]))
    return sorted(set(found))


def summaries(folders):
    found = []
    for folder in folders:
        found += [json.loads(path.read_text()) for path in sorted((folder / "cells").glob("*.json"))]
    return found


def rows(folders):
    found = []
    for data in summaries(folders):
        layers = data["layers"]
        if data["metal2_jumpers"]:
            layers += f", {data['metal2_jumpers']} jumpers"
        found.append((data["cell"], data["solver"], str(data["columns"]), f"{data['width_um']:.2f}", layers,
                      str(data["routing_cost"]), "yes" if data["routing_proven_least"] else "no",
                      str(data["solver_calls"]), steps(data),
                      f"{data['cpu_seconds']:.1f}",
                      f"{data['contacts_drawn']} of {data['contacts_that_fit']}",
                      ", ".join(f"{pin} {count}" for pin, count in data["pin_landing_points"].items())))
    return sorted(found)


def sizes(cells, rules):
    """Devices and fingers of each schematic, as the generator folds it."""
    from . import netlist, place
    from .solve import SolveError
    found = {}
    for name, folder in cells:
        cell = netlist.read_cell(Path(folder) / f"{name}.spice", rules.gate_length)
        try:
            fingers = len(place.fold(cell, rules))
        except (SolveError, netlist.NetlistError) as error:      # a cell that cannot be folded has no finger count
            fingers = None
            print(f"benchmark: {name}: {error}", flush=True)
        found[name] = (len(cell.devices), fingers)
    return found


def growth(folders, missed, size):
    """Steps and CPU seconds of every cell and back end against its devices and fingers."""
    found = []
    for data in summaries(folders):
        devices, fingers = size[data["cell"]]
        found.append((data["cell"], data["solver"], devices, fingers, "least" if data["routing_proven_least"]
                      and not data["unproven_models"] else "not proven least", steps(data),
                      float(data["cpu_seconds"])))
    for name, backend, cpu, error in missed:
        devices, fingers = size[name]
        found.append((name, backend, devices, fingers, "miss", "", float(cpu) if cpu else None))
    return sorted(found, key=lambda row: (row[2], row[0], row[1]))


def plot(found, path):
    """CPU seconds against fingers, one marker a cell and back end; a miss is drawn open at the CPU it spent."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for backend, colour in zip(BACKENDS, ("tab:blue", "tab:orange")):
        for result, face in (("generated", colour), ("miss", "none")):
            points = [(row[3], row[6]) for row in found if row[1] == backend and row[6] is not None
                      and row[3] is not None and (row[4] == "miss") == (result == "miss")]
            if points:
                axes.scatter(*zip(*points), marker="o" if backend == "z3" else "s", facecolors=face,
                             edgecolors=colour, label=f"{backend}, {result}")
    axes.set_yscale("log")
    axes.set_xlabel("fingers")
    axes.set_ylabel("CPU seconds of the cell")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "make benchmark (shwind/layout/benchmark.py)"})
    pyplot.close(figure)


def kit_areas(rules):
    """Cell areas from the kit's cell LEF, in um2."""
    text = rules._cell_lef
    found = {}
    for match in re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S):
        found[match.group(1)] = float(match.group(2)) * float(match.group(3))
    return found


def areas(folders, rules):
    """The z3 cell's area beside its kit cells, or the CP-SAT cell's where z3 drew none."""
    kit = kit_areas(rules)
    drawn = {}
    for data in sorted(summaries(folders), key=lambda data: data["solver"] == "z3"):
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


def _list_table(rows):
    lines = ["", ".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {value}" for value in row[1:])
    return lines


def table(found, area_rows, missed, growth_rows=(), run=None):
    versions = ", ".join(f"{name} {metadata.version(name)}" for name in ("z3-solver", "ortools"))
    lines = [
        f".. Generated by `make benchmark` (shwind/layout/benchmark.py) on {datetime.date.today()}, host "
        f"{platform.node()} with {os.cpu_count()} cores, Python {platform.python_version()}, {versions}.",
        "   Rerun the target instead of editing this file.",
    ]
    if run is not None:
        lines += ["", f"The library run (``{run['command']}``, held to cores {run['cores']}) ended with exit "
                      f"{run['exit']} after {run['wall_seconds']:.1f} s of wall time and {run['cpu_seconds']:.1f} s "
                      f"of CPU."]
    lines += _list_table([COLUMNS] + list(found))
    lines += _list_table([AREA_COLUMNS] + list(area_rows))
    if missed:
        lines += _list_table([MISS_COLUMNS] + list(missed))
    if growth_rows:
        lines += _list_table([GROWTH_COLUMNS] + [row[:6] + ("" if row[6] is None else f"{row[6]:.1f}",)
                                                 for row in growth_rows])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shwind.layout.benchmark")
    parser.add_argument("--out", default="build/benchmark")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--drafts", default=DRAFTS, help="drafts generated beside the library")
    parser.add_argument("--jobs", type=int, default=2, help="drafts solved at once, one process each")
    parser.add_argument("--table", default="doc/generation_figures.rst")
    parser.add_argument("--plot", default="doc/generation_growth.png")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise SystemExit("benchmark: --jobs must be at least 1")
    out = Path(args.out)
    rules = rule_table.table()
    cells = schematics(args.schematics, args.drafts)
    record = library(out / "library", args.schematics)
    drafts = [(name, folder) for name, folder in cells if Path(folder).resolve() != Path(args.schematics).resolve()]
    run(out / "drafts", drafts, args.jobs)
    folders = built(out / "library") + drafted(out / "drafts")
    found = rows(folders)
    if not found:
        raise SystemExit(f"benchmark: no cell generated with either back end in {out}")
    missed = misses([out / "library"] + drafted(out / "drafts"))
    growth_rows = growth(folders, missed, sizes(cells, rules))
    text = table(found, areas(folders, rules), missed, growth_rows, record)
    Path(args.table).write_text(text)
    plot(growth_rows, args.plot)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
