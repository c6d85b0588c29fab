"""Our characteriser on the kit's extracted cells beside the kit's Liberty, and our cells beside their partners."""

import argparse
import itertools
import os
import sys
import time
from pathlib import Path

from . import functions, liberty, run, second
from .library import write
from .run import CharacteriseError

PARTNERS = (("cmos_nor2_x1", "sg13g2_nor2_1", {}), ("cmos_nor2_x4", "sg13g2_nor2_2", {}),
            ("cmos_mux2_x2", "sg13g2_mux2_1", {}), ("cmos_tinv_x1", "sg13g2_einvn_2", {"EN": "TE_B"}),
            ("cmos_tinv_x2", "sg13g2_einvn_2", {"EN": "TE_B"}), ("cmos_tbuf_x4", "sg13g2_ebufn_2", {"EN": "TE_B"}),
            ("cmos_tbuf_x4", "sg13g2_ebufn_4", {"EN": "TE_B"}))
KIT_LIBERTY = "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
# One grid point of the kit's tables: the second slew and the second load
KIT_POINT = (1, 1)
# The point at which our cells stand beside their partners
SLEW_NS, LOAD_PF = 0.05, 0.01
EDGES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))


def kit_group(cell_group, arc):
    """The kit's timing group for one of our arcs: same related pin, kind and sense, and the same `when`
    where ours has one."""
    pin = cell_group.one("pin", arc.output)
    for timing in pin.all("timing"):
        kind = timing.attributes.get("timing_type", "combinational")
        if timing.attributes.get("related_pin") != arc.pin or not kind.startswith(arc.kind):
            continue
        if timing.attributes.get("timing_sense") != arc.sense:
            continue
        if arc.when:
            when = timing.attributes.get("when")
            if when is None or not same_condition(functions.Expression(when), functions.Expression(arc.when)):
                continue
        yield timing


def same_condition(first, second):
    names = sorted(set(first.pins()) | set(second.pins()))
    return all(first(state) == second(state)
               for state in (dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))))


def kit_point(library, timing, table):
    """The slew, our external load and the kit's value at the chosen grid point of one table. A table whose
    loads are shifted by the output pin's own capacitance is shifted back."""
    index_1, index_2, values = liberty.table(library, timing.one(table))
    template = library.one("lu_table_template", timing.one(table).args[0])
    offset = index_2[0] - liberty.numbers(template.complex["index_2"][0][0])[0]
    row, column = KIT_POINT
    return float(index_1[row]), float(index_2[column] - offset), float(values[row, column])


def run_arcs(cells, corner, netlists, root, pdk_root, grid_of, processes):
    models, init = run.models_lib(pdk_root), run.spiceinit(pdk_root)
    jobs = []
    for cell in cells:
        netlist = (Path(netlists) / f"{cell.name}.spice").resolve()
        if not netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {netlist}: run signoff extract first")
        for arc in functions.arcs(cell):
            if arc.kind == "three_state_disable":
                continue
            jobs.append(run.arc_job(cell, arc, corner, netlist, models, init,
                                    Path(root) / corner.name / cell.name / arc.key, grid_of(cell, arc)))
    run.run_all(jobs, processes, report=lambda text: None)
    return {job.extra["arc"]: run.arc_tables(job, corner.vdd) for job in jobs}


def value_at(tables, grid, name, slew_ns, load_pf):
    return tables[name][grid[0].index(slew_ns)][grid[1].index(load_pf)]


def kit_check(kit_cells, corner, netlists, root, pdk_root, processes):
    """Rows of (cell, arc, table, slew, load, kit, ours) at one grid point of each kit table."""
    library = liberty.read(KIT_LIBERTY.format(root=pdk_root, corner=corner.name))
    points = {}
    for cell in kit_cells:
        group = library.one("cell", cell.name)
        for arc in functions.arcs(cell):
            if arc.kind == "three_state_disable":
                continue
            # The kit may split an arc into a group for each edge: the first group with a table wins
            for timing in kit_group(group, arc):
                for delay, transition in EDGES:
                    if delay in [item.kind for item in timing.groups] and (arc, delay) not in points:
                        points[(arc, delay)] = kit_point(library, timing, delay)
                        points[(arc, transition)] = kit_point(library, timing, transition)

    def grid_of(cell, arc):
        found = [point for (item, _), point in points.items() if item == arc]
        return (tuple(sorted({point[0] for point in found})) or (SLEW_NS,),
                tuple(sorted({point[1] for point in found})) or (LOAD_PF,))
    tables = run_arcs(kit_cells, corner, netlists, root, pdk_root, grid_of, processes)
    rows = []
    for (arc, table), (slew_ns, load_pf, kit) in sorted(points.items(), key=lambda item: (item[0][0].key, item[0][1])):
        ours = value_at(tables[arc], grid_of(None, arc), table, slew_ns, load_pf)
        rows.append((arc.cell, arc, table, slew_ns, load_pf, kit, ours))
    return rows


def partner_figures(cells, corner, netlists, root, pdk_root, processes):
    """Delay of each edge and energy per transition at one slew and load, for every arc of the cells."""
    grid = ((SLEW_NS,), (LOAD_PF,))
    tables = run_arcs(cells, corner, netlists, root, pdk_root, lambda cell, arc: grid, processes)
    return {arc: {name: rows[0][0] for name, rows in found.items()} for arc, found in tables.items()}


# BETWEEN GRID POINTS
# Each table at the geometric middle of every pair of neighbouring slews and loads, simulated, beside
# the Liberty's bilinear value. The score is the error over 5% or over 2 ps, whichever is larger, so a
# score above one is out of the tolerance that signoff's arcs check allows at a grid point.

def score(table_value, simulated):
    return min(abs(table_value - simulated) / abs(simulated) / 0.05, abs(table_value - simulated) * 1e3 / 2)


def worst(entries):
    """The entry with the greatest score: (score, payload) pairs, none missing."""
    if not entries:
        raise CharacteriseError("no point to judge")
    return max(entries, key=lambda entry: entry[0])


def middles(values):
    return tuple(float(f"{(low * high) ** 0.5:.5g}") for low, high in zip(values[:-1], values[1:]))


def between_points(cells, corner, netlists, library_path, root, pdk_root, processes):
    grid = (middles(run.SLEWS_NS), middles(run.LOADS_PF))
    library = liberty.read(library_path)
    tables = run_arcs(cells, corner, netlists, root, pdk_root, lambda cell, arc: grid, processes)
    rows = []
    for arc, found in sorted(tables.items(), key=lambda item: item[0].key):
        pin = library.one("cell", arc.cell).one("pin", arc.output)
        timing = next(item for item in pin.all("timing")
                      if item.attributes.get("related_pin") == arc.pin
                      and item.attributes.get("timing_type") == arc.kind
                      and item.attributes.get("when", "") == arc.when)
        entries = []
        # A preset arc has its rise tables only, a clear arc its fall tables
        for name in [name for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                     if name in found]:
            for row, slew_ns in enumerate(grid[0]):
                for column, load_pf in enumerate(grid[1]):
                    simulated = found[name][row][column]
                    value = liberty.lookup_external(library, pin, timing, name, slew_ns, load_pf)
                    entries.append((score(value, simulated), (name, slew_ns, load_pf, value, simulated)))
        rows.append((arc, *worst(entries)))
    return rows


# TABLES

def rst_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def arc_name(arc, pins=None):
    pins = pins or {}
    text = f"{pins.get(arc.pin, arc.pin)} to {arc.output}"
    if arc.kind != "combinational":
        text += f" ({arc.kind.replace('three_state_', '')})"
    if arc.when:
        text += f" when {arc.when}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shwind.characterise.compare")
    parser.add_argument("--functions", default="cells/functions.toml")
    parser.add_argument("--kit-functions", default="benches/kit_functions.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--liberty", default="lib/shwind_{corner}.lib")
    parser.add_argument("--limits", default="signoff/shwind.limits.toml")
    parser.add_argument("--run", default="build/compare")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="doc/characterisation_figures.rst")
    parser.add_argument("--timing", help="a characterisation log with its wall time, quoted in the note")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CharacteriseError("PDK_ROOT is not set")
        ours = functions.read(args.functions, "cells")
        kit = functions.read(args.kit_functions, args.netlists)
        corners = run.corners(args.limits)
        began = time.monotonic()
        text = [".. Generated by python -m shwind.characterise.compare from the committed Liberty and ngspice runs",
                "   on the netlists of signoff extract. Do not edit.", ""]

        # Kit tables against our characteriser
        text += ["Kit cells: our characteriser beside the kit's Liberty",
                 "-----------------------------------------------------", "",
                 "Each row is one table of the kit's Liberty at its second slew and second load, beside our "
                 "characteriser on the kit cell's extracted netlist at the same point. Loads are external: "
                 "where the kit's load index includes the output pin's own capacitance, it is taken off.", ""]
        for corner in corners:
            rows = []
            for cell, arc, table, slew_ns, load_pf, kit_value, ours_value in kit_check(
                    list(kit.values()), corner, args.netlists, Path(args.run) / "kit", pdk_root, args.jobs):
                rows.append((cell, arc_name(arc), table, f"{slew_ns * 1e3:.1f}", f"{load_pf * 1e3:.2f}",
                             f"{kit_value * 1e3:.1f}", f"{ours_value * 1e3:.1f}",
                             f"{(ours_value - kit_value) / kit_value * 100:+.1f}"))
            text += [f"{corner.name}:", "", rst_table(("cell", "arc", "table", "slew (ps)", "load (fF)", "kit (ps)",
                                                        "ours (ps)", "ours - kit (%)"), rows), ""]

        # Partners
        text += ["Our cells beside their kit partners", "-----------------------------------", "",
                 f"Delay and energy from our characteriser on both cells' extracted netlists, at a {SLEW_NS * 1e3:g} ps "
                 f"input slew and {LOAD_PF * 1e3:g} fF. Energy is the internal energy per output transition, the "
                 "mean of rise and fall, without the load's CV2. Areas are the Liberty's.", ""]
        for corner in corners:
            figures = partner_figures(list(ours.values()) + list(kit.values()), corner, args.netlists,
                                      Path(args.run) / "partners", pdk_root, args.jobs)
            kit_library = liberty.read(KIT_LIBERTY.format(root=pdk_root, corner=corner.name))
            our_library = liberty.read(args.liberty.format(corner=corner.name))
            rows = []
            for our_name, kit_name, pins in PARTNERS:
                kit_cell = kit[kit_name]
                kit_area = float(kit_library.one("cell", kit_name).attribute("area"))
                our_cell = ours.get(our_name)
                our_area = float(our_library.one("cell", our_name).attribute("area")) if our_cell else None
                for arc in functions.arcs(kit_cell):
                    if arc.kind == "three_state_disable":
                        continue
                    partner = None
                    if our_cell:
                        reverse = {value: key for key, value in pins.items()}
                        partner = next((item for item in functions.arcs(our_cell)
                                        if item.pin == reverse.get(arc.pin, arc.pin) and item.kind == arc.kind
                                        and (item.sense == arc.sense or arc.pin in reverse)
                                        and functions.Expression(item.when or "1").pins() ==
                                        functions.Expression(arc.when or "1").pins()), None)
                    kit_figure = figures[arc]
                    our_figure = figures.get(partner) if partner else None

                    def cells_of(figure):
                        if figure is None:
                            return ("not drawn" if our_cell is None else "no such arc", "", "")
                        return (f"{figure['cell_rise'] * 1e3:.1f}", f"{figure['cell_fall'] * 1e3:.1f}",
                                f"{(figure['rise_power'] + figure['fall_power']) / 2 * 1e3:.2f}")
                    rows.append((our_name, f"{our_area:.2f}" if our_area else "", kit_name, f"{kit_area:.2f}",
                                 arc_name(arc), *cells_of(our_figure), *cells_of(kit_figure)))
            text += [f"{corner.name}:", "", rst_table(
                ("ours", "area (um2)", "kit", "kit area (um2)", "arc (kit pins)", "rise (ps)", "fall (ps)",
                 "energy (fJ)", "kit rise (ps)", "kit fall (ps)", "kit energy (fJ)"), rows), ""]

        # Between grid points
        text += ["Between grid points", "-------------------", "",
                 "Each table of our cells simulated at the geometric middle of every pair of neighbouring "
                 "slews and loads, beside the Liberty's bilinear value. Each row is the worst point of one arc, "
                 "scored as its error over 5% or over 2 ps, whichever is larger: above 1 is outside the "
                 "tolerance that signoff's arcs check allows at a grid point.", ""]
        for corner in corners:
            rows = []
            for arc, value, (table, slew_ns, load_pf, liberty_value, simulated) in between_points(
                    list(ours.values()), corner, args.netlists, args.liberty.format(corner=corner.name),
                    Path(args.run) / "between", pdk_root, args.jobs):
                rows.append((arc.cell, arc_name(arc), table, f"{slew_ns * 1e3:.1f}", f"{load_pf * 1e3:.2f}",
                             f"{liberty_value * 1e3:.1f}", f"{simulated * 1e3:.1f}", f"{value:.2f}"))
            text += [f"{corner.name}:", "", rst_table(("cell", "arc", "worst table", "slew (ps)", "load (fF)",
                                                        "Liberty (ps)", "ngspice (ps)", "score"), rows), ""]

        # Second simulations
        text += ["Second simulations", "------------------", "",
                 "Figures that signoff does not simulate again, or compares only within a factor of 1.35, each "
                 f"at one point ({second.SLEW_NS * 1e3:g} ps, {second.LOAD_PF * 1e3:g} fF) beside an ngspice deck of "
                 "its own with PULSE sources and .meas. Energies are judged against the sum of rise and fall.", ""]
        corner = corners[0]
        rows = []
        for check in second.checks(ours["cmos_nor2_x1"], ours["cmos_tinv_x2"], corner, args.netlists,
                                   args.liberty.format(corner=corner.name), Path(args.run) / "second", pdk_root):
            rows.append((check.figure, check.cell, check.what, f"{check.liberty:.4g}", f"{check.second:.4g}",
                         check.unit, f"{check.error * 100:+.2f}", f"{check.tolerance * 100:g}",
                         "pass" if check.passed else "FAIL"))
        text += [f"{corner.name}:", "", rst_table(("figure", "cell", "what", "Liberty", "second", "unit",
                                                    "error (%)", "bound (%)", ""), rows), ""]
        write(args.out, "\n".join(text))
        print(f"wrote {args.out} in {time.monotonic() - began:.0f} s")
    except (CharacteriseError, functions.FunctionError, liberty.LibertyError, run.MeasureError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
