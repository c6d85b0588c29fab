"""The characterisation of a library at its corners, and the Liberty text that it gives."""

import copy
import dataclasses
import json
from pathlib import Path

from . import constraints, run
from .functions import arcs as cell_arcs, input_sides, quiet_sides
from .run import (FANOUT, GRID, TEMPLATES, CharacteriseError, arc_job, arc_tables,
                  capacitance_job, leakage, leakage_job, pin_capacitance)


def number(value):
    return f"{value:.6g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


TEMPLATES.filters["number"] = number
TEMPLATES.filters["numbers"] = numbers
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def sdf_condition(sides):
    terms = [" && ".join(f"{name} == 1'b{value}" for name, value in side) for side in sides]
    return terms[0] if len(terms) == 1 else " || ".join(f"({term})" for term in terms)


def library_name(corner):
    return f"shwind_{corner.name}"


def _disabled_sides(cell, output):
    return [tuple(state.items()) for state in cell.states() if output.three_state(state)]


def screening_jobs(cells, corner, netlists, models, init, root):
    """A run at the grid's four corners of every arc with more side states than the screen takes whole."""
    jobs = []
    for cell in cells:
        netlist = Path(netlists) / f"{cell.name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {netlist}: run signoff extract first")
        for arc in cell_arcs(cell):
            if arc.kind != "three_state_disable" and len(arc.sides) > run.SCREEN_MOST:
                jobs.append(arc_job(cell, arc, corner, netlist.resolve(), models, init,
                                    Path(root) / corner.name / cell.name / f"screen_{arc.key}", run.SCREEN_GRID))
    return jobs


def jobs_first(cells, corner, netlists, models, init, root, grid=GRID, kept=None):
    """Every run of a corner that needs no other: arc tables, plain pin charge, driver-off charge, leakage,
    and the constraints of the sequential cells. kept gives the side states that the screen left of an arc."""
    jobs = []
    kept = kept or {}
    for cell in cells:
        netlist = Path(netlists) / f"{cell.name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {netlist}: run signoff extract first")
        folder = Path(root) / corner.name / cell.name
        for arc in cell_arcs(cell):
            make = run.disable_job if arc.kind == "three_state_disable" else arc_job
            simulated = dataclasses.replace(arc, sides=kept.get(arc.key, arc.sides))
            job = make(cell, simulated, corner, netlist.resolve(), models, init, folder / arc.key, grid)
            job.extra["arc"] = arc
            jobs.append(job)
        for pin in cell.inputs:
            sides = input_sides(cell, pin)
            if not sides:
                raise CharacteriseError(f"{cell.name}: input {pin} moves no output")
            job = capacitance_job(cell, pin, sides, corner, netlist.resolve(), models, init,
                                  folder / f"plain_{pin}", 0.0, title=f"{corner.name} {cell.name} {pin} plain charge")
            job.extra.update(cell=cell.name, kind="plain")
            jobs.append(job)
            quiet = quiet_sides(cell, pin)
            if quiet:
                job = run.hidden_job(cell, pin, quiet, corner, netlist.resolve(), models, init,
                                     folder / f"hidden_{pin}", grid)
                job.extra.update(cell=cell.name, kind="hidden")
                jobs.append(job)
        for output in cell.outputs:
            if output.three_state is None:
                continue
            job = capacitance_job(cell, output.name, _disabled_sides(cell, output), corner, netlist.resolve(),
                                  models, init, folder / f"off_{output.name}", 0.0,
                                  title=f"{corner.name} {cell.name} {output.name} charge with the driver off")
            job.extra.update(cell=cell.name, kind="off")
            jobs.append(job)
        job = leakage_job(cell, corner, netlist.resolve(), models, init, folder / "leakage")
        job.extra.update(cell=cell.name)
        jobs.append(job)
        if cell.latch is None:
            continue
        for pin in cell.latch.pins():
            for index, side in enumerate(constraints.pulse_sides(cell, pin)):
                job = constraints.pulse_job(cell, pin, side, corner, netlist.resolve(), models, init,
                                            folder / f"pulse_{pin}_{index}")
                job.extra.update(kind="pulse")
                jobs.append(job)
        for pin, related in cell.latch.recovery.items():
            job = constraints.recovery_job(cell, pin, related, corner, netlist.resolve(), models, init,
                                           folder / f"recovery_{pin}")
            job.extra.update(kind="recovery")
            jobs.append(job)
    return jobs


def jobs_loaded(cells, corner, netlists, models, init, root, plain):
    """Pin charge with the output loaded by four times the pin's plain capacitance (design review R5)."""
    jobs = []
    for cell in cells:
        netlist = (Path(netlists) / f"{cell.name}.spice").resolve()
        folder = Path(root) / corner.name / cell.name
        for pin in cell.inputs:
            rise, fall = plain[(cell.name, pin)]
            load_pf = FANOUT * (rise + fall) / 2
            for output in cell.outputs:
                job = capacitance_job(cell, pin, input_sides(cell, pin), corner, netlist, models, init,
                                      folder / f"fanout_{pin}_{output.name}", load_pf, output.name,
                                      title=f"{corner.name} {cell.name} {pin} charge into {output.name} at fanout 4")
                job.extra.update(cell=cell.name, kind="fanout", load_pf=load_pf)
                jobs.append(job)
    return jobs


def characterise_corner(cells, corner, netlists, areas, models, init, root, processes, report=print, grid=GRID):
    screens = screening_jobs(cells, corner, netlists, models, init, root)
    run.run_all(screens, processes, report=report)
    kept = {job.extra["arc"].key: run.slowest_sides(job, corner.vdd) for job in screens}
    jobs = jobs_first(cells, corner, netlists, models, init, root, grid, kept)
    run.run_all(jobs, processes, report=report)
    plain = {}
    for job in jobs:
        if job.extra.get("kind") == "plain":
            plain[(job.extra["cell"], job.extra["pin"])] = pin_capacitance(job, corner.vdd)
    loaded = jobs_loaded(cells, corner, netlists, models, init, root, plain)
    run.run_all(loaded, processes, report=report)
    fanout = {}
    for job in loaded:
        key = (job.extra["cell"], job.extra["pin"])
        rise, fall = pin_capacitance(job, corner.vdd)
        old = fanout.get(key, (0.0, 0.0))
        fanout[key] = (max(old[0], rise), max(old[1], fall))

    data = {"corner": corner.name, "cells": []}
    figures = {"corner": corner.name, "cells": {}}
    for cell in cells:
        if cell.name not in areas:
            raise CharacteriseError(f"no area for {cell.name}: generate the cell first")
        entry = {"name": cell.name, "area": areas[cell.name], "inputs": [], "outputs": [], "leakage": [],
                 "latch": _latch(cell)}
        extra = {"plain_pf": {}, "fanout_pf": {}, "fanout_load_pf": {}, "off_pf": {}, "pulse_ns": {},
                 "recovery": {}}
        hidden = {}
        for job in jobs:
            if job.extra.get("cell") != cell.name:
                continue
            if job.extra.get("kind") == "pulse":
                widths = constraints.pulse_widths(job, corner.vdd)
                old = extra["pulse_ns"].get(job.extra["pin"], [0.0] * len(widths))
                extra["pulse_ns"][job.extra["pin"]] = [max(pair) for pair in zip(old, widths)]
            elif job.extra.get("kind") == "recovery":
                recovery, removal, bad = constraints.recovery_removal(job, corner.vdd)
                extra["recovery"][job.extra["pin"]] = {"related": job.extra["related"], "recovery_ns": recovery,
                                                       "removal_ns": removal, "disturbed_s": bad}
            elif "states" in job.extra:
                entry["leakage"] = [{"when": when, "value": value} for when, value in leakage(job, corner.vdd)]
            elif job.extra.get("kind") == "off":
                extra["off_pf"][job.extra["pin"]] = pin_capacitance(job, corner.vdd)
            elif job.extra.get("kind") == "hidden":
                hidden[job.extra["pin"]] = run.hidden_energy(job, corner.vdd)
        for job in loaded:
            if job.extra["cell"] == cell.name:
                extra["fanout_load_pf"][job.extra["pin"]] = job.extra["load_pf"]
        values = [state["value"] for state in entry["leakage"]]
        entry["leakage_mean"] = sum(values) / len(values)
        for pin in cell.inputs:
            rise, fall = fanout[(cell.name, pin)]
            extra["plain_pf"][pin] = plain[(cell.name, pin)]
            extra["fanout_pf"][pin] = (rise, fall)
            checks = []
            if pin in extra["pulse_ns"]:
                # A high pulse: Liberty's rise_constraint of min_pulse_width, with a margin over the least
                checks.append({"pin": pin, "kind": "min_pulse_width", "name": "rise_constraint",
                               "template": "width_4", "values": [constraints.PULSE_MARGIN * value
                                                                 for value in extra["pulse_ns"][pin]]})
            if pin in extra["recovery"]:
                found = extra["recovery"][pin]
                for kind in ("recovery", "removal"):
                    checks.append({"pin": found["related"], "kind": f"{kind}_falling", "name": "fall_constraint",
                                   "template": "scalar", "values": [found[f"{kind}_ns"]]})
            entry["inputs"].append({"name": pin, "capacitance": (rise + fall) / 2,
                                    "rise_capacitance": rise, "fall_capacitance": fall, "checks": checks,
                                    "power": [{"name": name, "values": values}
                                              for name, values in hidden.get(pin, {}).items()]})
        for output in cell.outputs:
            pin = {"name": output.name, "function": output.function.text,
                   "three_state": output.three_state.text if output.three_state else "", "timing": [], "power": []}
            if output.three_state is not None:
                rise, fall = extra["off_pf"][output.name]
                pin.update(capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall)
            for job in jobs:
                arc = job.extra.get("arc")
                if arc is None or arc.cell != cell.name or arc.output != output.name:
                    continue
                if arc.kind == "three_state_disable":
                    tables = run.disable_tables(job, corner.vdd)
                else:
                    tables = arc_tables(job, corner.vdd)
                when = arc.when
                timing = {"pin": arc.pin, "kind": arc.kind, "sense": arc.sense, "when": when,
                          "sdf_cond": sdf_condition(arc.sides) if when else "",
                          "tables": [{"name": name, "rows": tables[name]} for name in TABLE_ORDER
                                     if name in tables]}
                pin["timing"].append(timing)
                if "rise_power" in tables or "fall_power" in tables:
                    pin["power"].append({"pin": arc.pin, "when": when, "tables": [
                        {"name": name, "rows": tables[name]} for name in ("rise_power", "fall_power")
                        if name in tables]})

            # The output has no edge of its own as the driver turns off. The disable arc carries the
            # enable arc's transitions, so that a load on the bus is timed with a driven edge.
            for timing in pin["timing"]:
                if timing["kind"] != "three_state_disable":
                    continue
                enable = next(item for item in pin["timing"]
                              if item["kind"] == "three_state_enable" and item["pin"] == timing["pin"])
                found = {table["name"]: table for table in enable["tables"] + timing["tables"]}
                timing["tables"] = [found[name] for name in TABLE_ORDER]
            entry["outputs"].append(pin)
        data["cells"].append(entry)
        figures["cells"][cell.name] = extra
    return data, figures


def _latch(cell):
    if cell.latch is None:
        return None
    names = {0: "L", 1: "H"}
    return {"clear": cell.latch.clear.text, "preset": cell.latch.preset.text,
            "var1": names[cell.latch.var1], "var2": names[cell.latch.var2]}


def own_load_index(cells, loads):
    """The cells with each three-state output's tables indexed as OpenSTA looks them up: the external load
    plus the pin's own capacitance of the table's edge, which OpenSTA adds to the net. The simulated
    points are the external loads."""
    cells = copy.deepcopy(cells)
    for cell in cells:
        for pin in cell["outputs"]:
            if not pin["three_state"]:
                continue
            own = {"rise": pin["rise_capacitance"], "fall": pin["fall_capacitance"]}
            pin["max_capacitance"] = loads[-1] + min(own.values())
            for group in pin["timing"] + pin["power"]:
                for table in group["tables"]:
                    table["index_2"] = [load + own["rise" if "rise" in table["name"] else "fall"] for load in loads]
    return cells


def liberty_text(data, corner, grid=GRID):
    return TEMPLATES.get_template("library.lib.j2").render(
        library=library_name(corner), corner=corner, slews=grid[0], loads=grid[1],
        cells=own_load_index(data["cells"], grid[1]), constraint_slews=constraints.CONSTRAINT_SLEWS_NS)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f".{path.name}.part")
    part.write_text(text)
    part.replace(path)


def characterise(cells, corners, netlists, areas, out, root, pdk_root, processes, report=print):
    models = run.models_lib(pdk_root)
    init = run.spiceinit(pdk_root)
    written = []
    for corner in corners:
        data, figures = characterise_corner(cells, corner, netlists, areas, models, init, root, processes, report)
        path = Path(out) / f"{library_name(corner)}.lib"
        write(path, liberty_text(data, corner))
        write(Path(root) / corner.name / "figures.json", json.dumps(figures, indent=1, sort_keys=True) + "\n")
        written.append(path)
        report(f"wrote {path}")
    return written
