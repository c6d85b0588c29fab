"""Verilog models of the cells, their specify delays and limits read back from a Liberty file."""

from pathlib import Path

import numpy

from . import liberty
from .functions import Expression
from .run import TEMPLATES, CharacteriseError

# The delays of the model: Liberty at one input slew and external load, as OpenSTA times them
SLEW_NS = 0.05
LOAD_PF = 0.01


def _delay(library, pin, timing, name):
    value = liberty.lookup_external(library, pin, timing, name, SLEW_NS, LOAD_PF)
    if value < 0:
        raise CharacteriseError(f"{name} of {timing.attribute('related_pin')} is negative at the model's point")
    return f"{value:.4f}"


def _limit(library, timing, name):
    """A constraint at the model's slew: a table over the related pin's slew, or a scalar."""
    group = timing.one(name)
    if group.args[:1] == ["scalar"]:
        values = liberty.numbers(group.complex["values"][0][0]) if group.complex.get("values") else []
        if len(values) != 1:
            raise CharacteriseError(f"{name} of {timing.attribute('related_pin')}: a scalar holds {len(values)} values")
        value = values[0]
    else:
        index, second, values = liberty.table(library, group)
        if second is not None:
            raise CharacteriseError(f"{name} of {timing.attribute('related_pin')}: not a table over one slew")
        if not index[0] <= SLEW_NS <= index[-1]:
            raise CharacteriseError(f"{name} of {timing.attribute('related_pin')}: the model's slew is outside it")
        value = float(numpy.interp(SLEW_NS, index, values))
    if value < 0:
        raise CharacteriseError(f"{name} of {timing.attribute('related_pin')} is negative at the model's point")
    return f"{value:.4f}"


def limits(library, cell):
    """$width of each pin that clears or presets the latch, and $recrem of each released pin."""
    group = library.one("cell", cell.name)
    lines = []
    for pin in cell.inputs:
        for timing in group.one("pin", pin).all("timing"):
            kind = timing.attributes.get("timing_type", "")
            if kind == "min_pulse_width":
                lines.append(f"$width (posedge {pin}, {_limit(library, timing, 'rise_constraint')});")
        recovery = {timing.attributes.get("timing_type"): timing for timing in group.one("pin", pin).all("timing")
                    if timing.attributes.get("timing_type") in ("recovery_falling", "removal_falling")}
        if recovery:
            if set(recovery) != {"recovery_falling", "removal_falling"}:
                raise CharacteriseError(f"{cell.name}: {pin} has no pair of recovery and removal")
            related = {timing.attribute("related_pin") for timing in recovery.values()}
            if len(related) != 1:
                raise CharacteriseError(f"{cell.name}: {pin} has recovery and removal against different pins")
            lines.append(f"$recrem (negedge {pin}, negedge {related.pop()}, "
                         f"{_limit(library, recovery['recovery_falling'], 'fall_constraint')}, "
                         f"{_limit(library, recovery['removal_falling'], 'fall_constraint')});")
    return lines


def paths(library, cell):
    """One specify line per related pin and condition."""
    group = library.one("cell", cell.name)
    lines = []
    for output in cell.outputs:
        pin = group.one("pin", output.name)
        enables = {}
        for timing in pin.all("timing"):
            related = timing.attribute("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if kind == "combinational":
                path = f"({related} => {output.name}) = ({_delay(library, pin, timing, 'cell_rise')}, " \
                       f"{_delay(library, pin, timing, 'cell_fall')});"
                when = timing.attributes.get("when")
                lines.append(f"if ({Expression(when).verilog()}) {path}" if when else path)
            elif kind in ("three_state_enable", "three_state_disable"):
                enables.setdefault(related, {})[kind] = timing
            elif kind in ("preset", "clear"):
                # The pin asserts by rising, and the output goes one way only
                table, level = ("cell_rise", "1") if kind == "preset" else ("cell_fall", "0")
                lines.append(f"(posedge {related} => ({output.name} : 1'b{level})) = "
                             f"{_delay(library, pin, timing, table)};")
            else:
                raise CharacteriseError(f"{cell.name}: timing type {kind} has no Verilog form here")
        for related, kinds in enables.items():
            if set(kinds) != {"three_state_enable", "three_state_disable"}:
                raise CharacteriseError(f"{cell.name}: {related} has no pair of enable and disable arcs")
            on, off = kinds["three_state_enable"], kinds["three_state_disable"]
            rise, fall = _delay(library, pin, on, "cell_rise"), _delay(library, pin, on, "cell_fall")

            # Verilog's six delays: 01, 10, 0z, z1, 1z, z0
            values = (rise, fall, _delay(library, pin, off, "cell_rise"), rise, _delay(library, pin, off, "cell_fall"),
                      fall)
            lines.append(f"({related} => {output.name}) = ({', '.join(values)});")
    return lines


def text(cell, library_path, functions_path):
    library = liberty.read(library_path)
    ports = [f"input {name}" for name in cell.inputs] + [f"output {output.name}" for output in cell.outputs]
    order = {name: index for index, name in enumerate(cell.ports)}
    ports.sort(key=lambda port: order[port.split()[1]])
    assigns = []
    for output in cell.outputs:
        value = output.function.verilog()
        if output.three_state is not None:
            value = f"{output.three_state.verilog()} ? 1'bz : {value}"
        assigns.append(f"assign {output.name} = {value};")
    latch = None
    if cell.latch is not None:
        names = {0: "1'b0", 1: "1'b1"}
        latch = {"clear": cell.latch.clear.verilog(), "preset": cell.latch.preset.verilog(),
                 "var1": names[cell.latch.var1], "var2": names[cell.latch.var2]}
    return TEMPLATES.get_template("cell.v.j2").render(
        functions=Path(functions_path).as_posix(), liberty=Path(library_path).as_posix(), cell=cell.name,
        ports=ports, assigns=assigns, paths=paths(library, cell) + limits(library, cell), latch=latch,
        slew_ps=f"{SLEW_NS * 1e3:g}", load_ff=f"{LOAD_PF * 1e3:g}")
