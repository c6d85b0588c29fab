"""One cell from schematic to GDS: fold, place, route, draw."""

import contextlib
import json
import os
import time
from dataclasses import dataclass
from pathlib import Path

from . import draw, netlist, place, route
from .solve import STEP_UNITS, Effort, SolveError, Undecided


@dataclass
class Generated:
    name: str
    layout: object
    width: int
    placement: object
    routing: object
    limits: object
    effort: Effort
    seconds: float
    landings: dict
    contacts: tuple
    devices: int
    fingers: int
    layers: str = "Metal1"     # the routing layers of the cell
    metal1_miss: str = None    # why Metal1 alone did not serve, where Metal2 was added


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


# Of what the Metal1 placement leaves of the allowance, the Metal2 placement leaves this share to the routing.
METAL2_ROUTING_SHARE = 0.5


def generate(schematic, rules, limits):
    """Metal1 and poly alone first, as every cell was drawn before Metal2; Metal2 jumpers only for a cell
    whose Metal1 placement has no answer or whose Metal1 routing is unsat."""
    cell = netlist.read_cell(schematic, rules.gate_length)
    effort = Effort()
    start = time.process_time()
    fingers = place.fold(cell, rules)
    layers, reason = "Metal1", None
    try:
        placement = place.place(cell, fingers, rules, limits, effort)
    except (place.Unplaced, Undecided) as error:
        layers, reason = "Metal1 and Metal2", str(error)
        left = max(limits.steps - effort.steps, 0) / limits.steps
        with _after(reason, cell.name):
            placement = place.place(cell, fingers, rules, limits, effort, metal2=True,
                                    keep=left * METAL2_ROUTING_SHARE, ranked=False)
    try:
        with _after(reason, cell.name) if reason else contextlib.nullcontext():
            grid, routing = route.route(cell, placement, rules, limits, effort, metal2=reason is not None)
    except route.Unrouted as error:
        layers, reason = "Metal1 and Metal2", str(error)
        with _after(reason, cell.name):
            grid, routing = route.route(cell, placement, rules, limits, effort, metal2=True)
    layout, frame = draw.draw(cell, placement, grid, routing, rules)
    seconds = time.process_time() - start
    landings = draw.pin_landings(layout, cell, rules)
    contacts = _contacts(grid, routing)
    return Generated(cell.name, layout, frame.width, placement, routing, limits, effort, seconds,
                     landings, contacts, len(cell.devices), len(fingers), layers, reason), cell


@contextlib.contextmanager
def _after(reason, name):
    """A Metal2 model's error, put after the reason why Metal1 alone did not serve, with the cell named once."""
    try:
        yield
    except SolveError as error:
        text = str(error)
        text = text[len(name) + 2:] if text.startswith(f"{name}: ") else text
        raise SolveError(f"{reason}; with Metal2: {text}") from None


def _contacts(grid, routing):
    """Diffusion contacts drawn, against those that fit in the diffusion."""
    drawn = len(routing.contacts)
    fit = sum(len(region.tracks) for region in grid.regions.values() if region.net in grid.nets)
    return drawn, fit


@contextlib.contextmanager
def staged(paths):
    """Temporary files beside each target, renamed together only when every one was written."""
    paths = [Path(path) for path in paths]
    temporary = {path: path.with_name(f".{path.stem}.part{path.suffix}") for path in paths}
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
    try:
        yield temporary
        for path in paths:
            if not temporary[path].is_file():
                raise OSError(f"{path} was not written")
        for path in paths:
            os.replace(temporary[path], path)
    finally:
        for part in temporary.values():
            part.unlink(missing_ok=True)


def summary(generated, rules):
    effort, limits = generated.effort, generated.limits
    return {
        "cell": generated.name,
        "solver": limits.backend,
        "width_um": generated.width / 1000,
        "area_um2": round(generated.width * rules.row_height / 1e6, 4),
        "columns": generated.placement.columns,
        "routing_cost": generated.routing.cost,
        "routing_proven_least": generated.routing.proven,
        "unproven_models": effort.unproven,
        "solver_calls": effort.calls,
        "step_unit": STEP_UNITS[limits.backend],
        "allowance": limits.steps,
        "steps": round(effort.steps, 3),
        "steps_most_in_one_model": round(effort.most, 3),
        "models": [{"model": purpose, "calls": calls, "steps": round(steps, 3), "cpu_seconds": round(seconds, 2)}
                   for purpose, calls, steps, seconds in effort.models],
        "devices": generated.devices,
        "fingers": generated.fingers,
        "seed": limits.seed,
        "cpu_seconds": round(generated.seconds, 2),
        "pin_landing_points": dict(sorted(generated.landings.items())),
        "contacts_drawn": generated.contacts[0],
        "contacts_that_fit": generated.contacts[1],
        "layers": generated.layers,
        "metal1_miss": generated.metal1_miss,
        "metal2_jumpers": len(generated.routing.jumpers),
    }


def summary_text(data):
    return json.dumps(data, indent=2, sort_keys=True) + "\n"
