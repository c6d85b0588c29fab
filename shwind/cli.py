"""Command line: shwind cells and shwind characterise."""

import argparse
import json
import multiprocessing
import os
import sys
from pathlib import Path

from . import block as routed_block
from .block import BlockError
from .characterise import functions, library, run, verilog
from .characterise.liberty import LibertyError
from .characterise.functions import FunctionError
from .characterise.measure import MeasureError
from .characterise.run import CharacteriseError

from .layout import netlist, rules as rule_table
from .layout.generate import directions, generate, staged, summary, summary_text
from .layout.lef import LefError, lef_text
from .layout.model import ModelError
from .layout.netlist import NetlistError
from .layout.rules import KitError
from .layout.solve import BACKENDS, STEP_UNITS, Limits, SolveError

ERRORS = (KitError, NetlistError, SolveError, ModelError, LefError, FunctionError, MeasureError, CharacteriseError,
          LibertyError, BlockError, ValueError, OSError)

SEED = 1
# A cell's allowance over all of its models, with both back ends sized in doc/generation.rst
STEPS = {"z3": 600_000_000, "cpsat": 150.0}
OUT = {"z3": "build", "cpsat": "build/cpsat"}


class CellError(Exception):
    """One cell or more did not generate; each has printed its own line."""


def _cells(args):
    folder = Path(args.schematics)
    names = args.cells or sorted(path.stem for path in folder.glob("*.spice"))
    if not names:
        raise NetlistError(f"no schematics in {folder}")
    missing = [name for name in names if not (folder / f"{name}.spice").is_file()]
    if missing:
        raise NetlistError(f"no schematic {folder / missing[0]}.spice")
    return [(name, folder / f"{name}.spice") for name in names]


def _size(schematic, rules):
    """Devices in a schematic, to start the largest cells first. A schematic that does not read counts
    0 here, and its own task then fails with the reader's error."""
    try:
        return len(netlist.read_cell(schematic, rules.gate_length).devices)
    except (NetlistError, OSError):
        return 0


def _build(name, schematic, args, solver=None):
    solver = solver or args.solver
    rules = rule_table.table(args.kit)
    limits = Limits(solver, args.steps if args.steps is not None else STEPS[solver], args.seed)
    generated, cell = generate(schematic, rules, limits)
    data = summary(generated, rules)
    out = Path(args.out or OUT[solver])
    if args.out and args.solver == "both" and solver != BACKENDS[0]:
        out = out / solver
    gds, lef, record = out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef", out / "cells" / f"{name}.json"

    # GDS, LEF and summary land together or not at all
    with staged([gds, lef, record]) as part:
        generated.layout.write(str(part[gds]))
        part[lef].write_text(lef_text(part[gds], name, rules, directions(cell)))
        part[record].write_text(summary_text(data))
    return data


def _task(task):
    """One cell with one back end, in a process of its own: the summary, or the one-line error."""
    name, schematic, args, solver = task
    try:
        return name, solver, _build(name, schematic, args, solver), None
    except ERRORS as error:
        return name, solver, None, str(error)


def line(data):
    proven = "least" if data["routing_proven_least"] else "not proven least"
    return (f"{data['cell']} ({data['solver']}): {data['width_um']:.2f} um wide, {data['columns']} columns, "
            f"routing cost {data['routing_cost']} ({proven}), {data['solver_calls']} calls, "
            f"{data['steps']:g} {data['step_unit']}, {data['cpu_seconds']} s")


def cells(args):
    rules = rule_table.table(args.kit)
    solvers = BACKENDS if args.solver == "both" else (args.solver,)
    for solver in solvers:
        Limits(solver, args.steps if args.steps is not None else STEPS[solver], args.seed)
    found = _cells(args)
    tasks = [(name, schematic, args, solver) for name, schematic in found for solver in solvers]
    tasks.sort(key=lambda task: (-_size(task[1], rules), task[0], task[3]))

    # Each cell is solved in a fresh process, as many at once as jobs. z3 shares one term table per
    # process, so its answers for a cell would otherwise depend on which cells were solved before it.
    failed = 0
    spawn = multiprocessing.get_context("spawn")
    with spawn.Pool(max(1, min(args.jobs, len(tasks))), maxtasksperchild=1) as pool:
        for name, solver, data, error in pool.imap_unordered(_task, tasks):
            if error is None:
                print(line(data), flush=True)
            else:
                failed += 1
                print(f"shwind: {solver}: {error}", file=sys.stderr, flush=True)
    if failed:
        raise CellError(f"{failed} of {len(tasks)} cells did not generate")


def characterise(args):
    table = functions.read(args.functions, args.schematics)
    names = args.cells or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise FunctionError(f"{unknown[0]} has no entry in {args.functions}")
    areas = {}
    for name in names:
        record = Path(args.generated) / f"{name}.json"
        if not record.is_file():
            raise CharacteriseError(f"no {record}: generate the cell first")
        areas[name] = json.loads(record.read_text())["area_um2"]
    corners = run.corners(args.limits)
    if args.corner:
        corners = [corner for corner in corners if corner.name in args.corner]
        if len(corners) != len(set(args.corner)):
            raise CharacteriseError(f"unknown corner among {', '.join(args.corner)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    library.characterise([table[name] for name in names], corners, args.netlists, areas, args.out, args.run,
                         pdk_root, args.jobs, report=lambda text: print(text, flush=True))


def models(args):
    table = functions.read(args.functions, args.schematics)
    names = args.cells or list(table)
    texts = {}
    for name in names:
        if name not in table:
            raise FunctionError(f"{name} has no entry in {args.functions}")
        texts[name] = verilog.text(table[name], args.liberty, args.functions)
    for name, text in texts.items():
        path = Path(args.out) / f"{name}.v"
        library.write(path, text)
        print(f"wrote {path}")


def block(args):
    result = routed_block.figures(*routed_block.folders(args.work, args.platform, args.design, args.variant))
    print(routed_block.table(result))
    reasons = routed_block.judge(result)
    if reasons:
        raise BlockError("the routed block fails: " + "; ".join(reasons))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shwind")
    commands = parser.add_subparsers(dest="command", required=True)
    generate_cells = commands.add_parser("cells", help="generate GDS and LEF from cells/NAME.spice")
    generate_cells.add_argument("cells", nargs="*")
    generate_cells.add_argument("--solver", default="z3", choices=BACKENDS + ("both",))
    generate_cells.add_argument("--steps", type=float,
                                help="allowance of one cell over all of its models: " + ", ".join(
                                    f"{STEPS[name]:g} {STEP_UNITS[name]} for {name}" for name in BACKENDS))
    generate_cells.add_argument("--jobs", type=int, default=1, help="cells solved side by side, one process each")
    generate_cells.add_argument("--kit", default="ihp-sg13g2")
    generate_cells.add_argument("--seed", type=int, default=SEED)
    generate_cells.add_argument("--schematics", default="cells")
    generate_cells.add_argument("--out", help="build folder: " + ", ".join(f"{OUT[name]} for {name}" for name in BACKENDS)
                                + "; with both, CP-SAT in its cpsat folder")

    tables = commands.add_parser("characterise", help="Liberty from ngspice runs on the extracted netlists")
    tables.add_argument("cells", nargs="*")
    tables.add_argument("--functions", default="cells/functions.toml")
    tables.add_argument("--schematics", default="cells")
    tables.add_argument("--limits", default="signoff/shwind.limits.toml", help="the corners")
    tables.add_argument("--corner", action="append", help="one corner of the limits file; repeat for more")
    tables.add_argument("--netlists", default="build/extracted", help="the netlists of signoff extract")
    tables.add_argument("--generated", default="build/cells", help="the generator's cell records, for the area")
    tables.add_argument("--out", default="build/lib")
    tables.add_argument("--run", default="build/characterise", help="one run folder per ngspice process")
    tables.add_argument("--jobs", type=int, default=1, help="ngspice processes side by side")

    verilog_models = commands.add_parser("models", help="Verilog models with specify delays read from a Liberty")
    verilog_models.add_argument("cells", nargs="*")
    verilog_models.add_argument("--functions", default="cells/functions.toml")
    verilog_models.add_argument("--schematics", default="cells")
    verilog_models.add_argument("--liberty", default="lib/shwind_typ_1p20V_25C.lib")
    verilog_models.add_argument("--out", default="cells")

    routed = commands.add_parser("block", help="figures of the routed test block from the flow's logs and reports")
    routed.add_argument("--work", default="build/block", help="the flow's WORK_HOME")
    routed.add_argument("--platform", default=routed_block.PLATFORM)
    routed.add_argument("--design", default=routed_block.DESIGN)
    routed.add_argument("--variant", default=routed_block.VARIANT)
    args = parser.parse_args(argv)
    try:
        if args.command in ("characterise", "models", "block"):
            {"characterise": characterise, "models": models, "block": block}[args.command](args)
            return 0
        if args.solver == "both" and args.steps is not None:
            raise ValueError("--steps is an allowance of one back end: give --solver z3 or --solver cpsat with it")
        cells(args)
    except CellError as error:
        print(f"shwind: {error}", file=sys.stderr)
        return 1
    except ERRORS as error:
        print(f"shwind: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
