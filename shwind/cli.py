"""Command line: shwind cells [--solver z3|cpsat] [CELL ...]."""

import argparse
import multiprocessing
import sys
from pathlib import Path

from . import rules as rule_table
from .generate import directions, generate, staged, summary, summary_text
from .lef import LefError, lef_text
from .model import ModelError
from .netlist import NetlistError
from .rules import KitError
from .solve import BACKENDS, STEP_UNITS, Limits, SolveError

SEED = 1
STEPS = {"z3": 1_000_000_000, "cpsat": 120.0}   # a model's limit: rlimit steps, or deterministic seconds
OUT = {"z3": "build", "cpsat": "build/cpsat"}


def _cells(args):
    folder = Path(args.schematics)
    names = args.cells or sorted(path.stem for path in folder.glob("*.spice"))
    if not names:
        raise NetlistError(f"no schematics in {folder}")
    return [(name, folder / f"{name}.spice") for name in names]


def _build(name, schematic, args):
    rules = rule_table.table(args.kit)
    limits = Limits(args.solver, args.steps, args.seed)
    generated, cell = generate(schematic, rules, limits)
    data = summary(generated, rules)
    out = Path(args.out)
    gds, lef, record = out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef", out / "cells" / f"{name}.json"

    # GDS, LEF and summary land together or not at all
    with staged([gds, lef, record]) as part:
        generated.layout.write(str(part[gds]))
        part[lef].write_text(lef_text(part[gds], name, rules, directions(cell)))
        part[record].write_text(summary_text(data))
    return data


def line(data):
    proven = "least" if data["routing_proven_least"] else "not proven least"
    return (f"{data['cell']} ({data['solver']}): {data['width_um']:.2f} um wide, {data['columns']} columns, "
            f"routing cost {data['routing_cost']} ({proven}), {data['solver_calls']} calls, "
            f"{data['steps']:g} {data['step_unit']}, {data['cpu_seconds']} s")


def cells(args):
    rule_table.table(args.kit)
    Limits(args.solver, args.steps, args.seed)

    # Each cell is solved in a fresh process. z3 shares one term table per process, so its
    # answers for a cell would otherwise depend on which cells were solved before it.
    spawn = multiprocessing.get_context("spawn")
    for name, schematic in _cells(args):
        with spawn.Pool(1) as pool:
            data = pool.apply(_build, (name, schematic, args))
        print(line(data), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shwind")
    commands = parser.add_subparsers(dest="command", required=True)
    generate_cells = commands.add_parser("cells", help="generate GDS and LEF from cells/NAME.spice")
    generate_cells.add_argument("cells", nargs="*")
    generate_cells.add_argument("--solver", default="z3", choices=BACKENDS)
    generate_cells.add_argument("--steps", type=float,
                                help="limit for each model: " + ", ".join(
                                    f"{STEPS[name]:g} {STEP_UNITS[name]} for {name}" for name in BACKENDS))
    generate_cells.add_argument("--kit", default="ihp-sg13g2")
    generate_cells.add_argument("--seed", type=int, default=SEED)
    generate_cells.add_argument("--schematics", default="cells")
    generate_cells.add_argument("--out", help="build folder: " + ", ".join(f"{OUT[name]} for {name}" for name in BACKENDS))
    args = parser.parse_args(argv)
    args.steps = args.steps if args.steps is not None else STEPS[args.solver]
    args.out = args.out or OUT[args.solver]
    try:
        cells(args)
    except (KitError, NetlistError, SolveError, ModelError, LefError, ValueError, OSError) as error:
        print(f"shwind: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
