"""One cell from schematic to GDS: fold, place, route, draw."""

import json
import os
import time
from dataclasses import dataclass
from pathlib import Path

from . import draw, netlist, place, route
from .solve import Budget


@dataclass
class Generated:
    name: str
    layout: object
    width: int
    placement: object
    routing: object
    budget: Budget
    seconds: float


def directions(cell):
    """Static CMOS: a port on diffusion drives, a port only on gates listens."""
    on_diffusion = {net for device in cell.devices for net in (device.drain, device.source)}
    result = {}
    for port in cell.ports:
        if port in ("VDD", "VSS"):
            result[port] = "INOUT"
        else:
            result[port] = "OUTPUT" if port in on_diffusion else "INPUT"
    return result


def generate(schematic, rules, rlimit, seed=1, routing_calls=12):
    cell = netlist.read_cell(schematic)
    budget = Budget(rlimit, seed)
    start = time.process_time()
    fingers = place.fold(cell, rules)
    placement = place.place(cell, fingers, budget)
    grid, routing = route.route(cell, placement, rules, budget, routing_calls)
    layout, frame = draw.draw(cell, placement, grid, routing, rules)
    seconds = time.process_time() - start
    return Generated(cell.name, layout, frame.width, placement, routing, budget, seconds), cell


def write_atomic(path, write):
    """Write through a temporary file beside the target, so that a failure leaves nothing half-written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.stem}.part{path.suffix}")
    try:
        write(str(temporary))
        os.replace(temporary, path)
    finally:
        if temporary.exists():
            temporary.unlink()


def summary(generated, rules):
    return {
        "cell": generated.name,
        "width_um": generated.width / 1000,
        "area_um2": round(generated.width * rules.row_height / 1e6, 4),
        "columns": generated.placement.columns,
        "routing_cost": generated.routing.cost,
        "routing_calls": generated.routing.calls,
        "routing_proven_least": generated.routing.proven,
        "solver_calls": generated.budget.calls,
        "rlimit_per_call": generated.budget.rlimit,
        "rlimit_spent": generated.budget.steps,
        "rlimit_most_in_one_call": generated.budget.most,
        "seed": generated.budget.seed,
        "cpu_seconds": round(generated.seconds, 2),
    }


def save_summary(path, data):
    write_atomic(path, lambda name: Path(name).write_text(json.dumps(data, indent=2, sort_keys=True) + "\n"))
