"""Command line: shwind cells [--solver z3] [CELL ...]."""

import argparse
import multiprocessing
import sys
from pathlib import Path

from . import rules as rule_table
from .generate import directions, generate, save_summary, summary, write_atomic
from .lef import LefError, write_lef
from .netlist import NetlistError
from .rules import KitError
from .solve import SolveError

RLIMIT = 200_000_000   # z3 steps for each solver call
SEED = 1
ROUTING_CALLS = 12     # cost steps before an unproven routing is accepted


def _cells(args):
    folder = Path(args.schematics)
    names = args.cells or sorted(path.stem for path in folder.glob("*.spice"))
    if not names:
        raise NetlistError(f"no schematics in {folder}")
    return [(name, folder / f"{name}.spice") for name in names]


def _build(name, schematic, args):
    rules = rule_table.table(args.kit)
    out = Path(args.out)
    generated, cell = generate(schematic, rules, args.rlimit, args.seed, args.routing_calls)
    gds = out / "gds" / f"{name}.gds"
    write_atomic(gds, generated.layout.write)
    write_lef(gds, name, out / "lef" / f"{name}.lef", rules, directions(cell))
    data = summary(generated, rules)
    save_summary(out / "cells" / f"{name}.json", data)
    return data


def cells(args):
    if args.solver != "z3":
        raise SolveError(f"solver back end '{args.solver}' is not built; only z3 is")
    rule_table.table(args.kit)

    # Each cell is solved in a fresh process. z3 shares one term table per process, so its
    # answers for a cell would otherwise depend on which cells were solved before it.
    spawn = multiprocessing.get_context("spawn")
    for name, schematic in _cells(args):
        with spawn.Pool(1) as pool:
            data = pool.apply(_build, (name, schematic, args))
        print(f"{name}: {data['width_um']:.2f} um wide, {data['columns']} columns, "
              f"routing cost {data['routing_cost']} ({'least' if data['routing_proven_least'] else 'not proven least'}), "
              f"{data['solver_calls']} z3 calls, {data['rlimit_spent']} steps, {data['cpu_seconds']} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shwind")
    commands = parser.add_subparsers(dest="command", required=True)
    generate_cells = commands.add_parser("cells", help="generate GDS and LEF from cells/NAME.spice")
    generate_cells.add_argument("cells", nargs="*")
    generate_cells.add_argument("--solver", default="z3", choices=["z3", "cpsat"])
    generate_cells.add_argument("--kit", default="ihp-sg13g2")
    generate_cells.add_argument("--rlimit", type=int, default=RLIMIT)
    generate_cells.add_argument("--seed", type=int, default=SEED)
    generate_cells.add_argument("--routing-calls", type=int, default=ROUTING_CALLS)
    generate_cells.add_argument("--schematics", default="cells")
    generate_cells.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        cells(args)
    except (KitError, NetlistError, SolveError, LefError, ValueError, OSError) as error:
        print(f"shwind: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
