"""Second simulations, with PULSE sources and ngspice's .meas, of the figures that signoff does not judge closely."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import liberty, run
from .functions import arcs as cell_arcs, condition, quiet_sides
from .run import DONE, TEMPLATES, CharacteriseError, Job

SLEW_NS = 0.04
LOAD_PF = 0.01
HALF = 2e-9                  # half period of the pulse: each edge settles well within it
DELAY = 0.2e-9
RESULT = re.compile(r"^result (\S+) = (\S+)$", re.M)


@dataclass
class Check:
    figure: str
    cell: str
    what: str
    liberty: float
    second: float
    unit: str
    tolerance: float          # relative to the scale
    scale: float = 0.0        # the second value's size unless set

    @property
    def error(self):
        return (self.liberty - self.second) / (self.scale or abs(self.second))

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance


def _pulse(name, node, start, vdd, ramp):
    other = 0 if start else vdd
    return (f"{name} {node} 0 pulse({start * vdd:g} {other:g} {DELAY:.6g} {ramp:.6g} {ramp:.6g} "
            f"{HALF - ramp:.6g} {2 * HALF:.6g})")


def _deck(cell, corner, netlist, models, sources, control, title):
    return TEMPLATES.get_template("second.sp.j2").render(
        title=title, models=models, corner=corner, netlist=netlist, cell=cell.name, ports=cell.ports,
        sources=sources, control=control, done=DONE)


def _levels(cell, state, vdd, skip=()):
    return [f"vlevel_{pin.lower()} {pin.lower()} 0 {vdd if state[pin] else 0:g}"
            for pin in cell.inputs if pin not in skip and pin in state]


def _run(job):
    run.execute(job)
    found = {name: float(value) for name, value in RESULT.findall(job.log)}
    if not found:
        raise CharacteriseError(f"{job.name}: ngspice printed no result")
    return found


def _print(names):
    return [f"echo \"result {name} = $&{name}\"" for name in names]


# DECKS

def energy(cell, pin, side, sense, corner, netlist, models, init, folder):
    """Supply energy beyond leakage of the output's rise and fall. The input starts where the output is low,
    so that the rise starts from the operating point, as in the tables."""
    ramp = run.ramp(SLEW_NS)
    span = run.window(SLEW_NS, LOAD_PF)
    output = cell.outputs[0].name.lower()
    start = 0 if sense == "positive_unate" else 1
    sources = [_pulse("vin", pin.lower(), start, corner.vdd, ramp), *_levels(cell, side, corner.vdd),
               f"cload {output} 0 {LOAD_PF * 1e-12:g}"]
    control = [f"tran {run.STEP_LEAST:g} {DELAY + 2 * HALF:g}",
               f"meas tran first integ i(vvdd) from={DELAY:g} to={DELAY + span:g}",
               f"meas tran second integ i(vvdd) from={DELAY + HALF:g} to={DELAY + HALF + span:g}",
               f"meas tran quiet find i(vvdd) at={DELAY - 1e-12:g}",
               f"meas tran out0 find v({output}) at={DELAY:g}",
               f"meas tran out1 find v({output}) at={DELAY + span:g}",
               f"meas tran out2 find v({output}) at={DELAY + HALF:g}",
               f"meas tran out3 find v({output}) at={DELAY + HALF + span:g}",
               f"let leak = -quiet * {corner.vdd:g} * {span:g}",
               f"let one = -first * {corner.vdd:g} - leak",
               f"let two = -second * {corner.vdd:g} - leak",
               "let moved1 = out1 - out0",
               "let moved2 = out3 - out2",
               *_print(["one", "two", "moved1", "moved2"])]
    deck = _deck(cell, corner, netlist, models, sources, control, f"{cell.name} energy from {pin}")
    return Job(f"second {cell.name} energy {pin}", Path(folder), deck, [], init)


def latch_energy(cell, arc, side, corner, netlist, models, init, folder):
    """Supply energy beyond leakage of one asserting edge of a preset or clear arc, from the stored value
    that the side state gives, with the table's load on the arc's output and the least load of the grid
    on the others. Only the edge is applied: the pin then stays high."""
    ramp = run.ramp(SLEW_NS)
    span = run.window(SLEW_NS, LOAD_PF, run.SETTLE_LATCH)
    output = arc.output.lower()
    nodes = run.state_nodes(cell)
    levels = run.initial_state(cell, tuple(side.items()), corner.vdd)
    sources = [f"vin {arc.pin.lower()} 0 pwl(0 0 {DELAY:.6g} 0 {DELAY + ramp:.6g} {corner.vdd:g})",
               *_levels(cell, side, corner.vdd, skip=(arc.pin,)), f"cload {output} 0 {LOAD_PF * 1e-12:g}",
               *[f"cother_{item.name.lower()} {item.name.lower()} 0 {run.LOADS_PF[0] * 1e-12:g}"
                 for item in cell.outputs if item.name != arc.output],
               ".ic " + " ".join(f"v({nodes[name]})={levels[name]}" for name in nodes)]
    control = [f"tran {run.STEP_LEAST:g} {DELAY + span + 100e-12:g}",
               f"meas tran first integ i(vvdd) from={DELAY:g} to={DELAY + span:g}",
               f"meas tran quiet find i(vvdd) at={DELAY - 1e-12:g}",
               f"meas tran out0 find v({output}) at={DELAY:g}",
               f"meas tran out1 find v({output}) at={DELAY + span:g}",
               f"let one = -first * {corner.vdd:g} + quiet * {corner.vdd:g} * {span:g}",
               "let moved = out1 - out0",
               *_print(["one", "moved"])]
    deck = _deck(cell, corner, netlist, models, sources, control, f"{cell.name} energy of {arc.kind} from {arc.pin}")
    return Job(f"second {cell.name} {arc.kind} energy {arc.pin}", Path(folder), deck, [], init)


def hidden(cell, pin, side, start, corner, netlist, models, init, folder):
    """Supply energy beyond leakage of one input edge that moves no output, from the operating point."""
    ramp = run.ramp(SLEW_NS)
    span = run.window(SLEW_NS, 0.0)
    sources = [_pulse("vin", pin.lower(), start, corner.vdd, ramp), *_levels(cell, side, corner.vdd)]
    control = [f"tran {run.STEP_LEAST:g} {DELAY + HALF:g}",
               f"meas tran first integ i(vvdd) from={DELAY:g} to={DELAY + span:g}",
               f"meas tran quiet find i(vvdd) at={DELAY - 1e-12:g}",
               f"let one = -first * {corner.vdd:g} + quiet * {corner.vdd:g} * {span:g}",
               *_print(["one"])]
    deck = _deck(cell, corner, netlist, models, sources, control, f"{cell.name} hidden energy of {pin}")
    return Job(f"second {cell.name} hidden {pin}", Path(folder), deck, [], init)


def leakage(cell, corner, netlist, models, init, folder):
    sources = [f"vlevel_{pin.lower()} {pin.lower()} 0 dc 0" for pin in cell.inputs]
    control = []
    for index, state in enumerate(cell.states()):
        for pin, value in state.items():
            control.append(f"alter vlevel_{pin.lower()} dc = {corner.vdd if value else 0:g}")
        control.append("op")
        power = [f"-i(vvdd) * {corner.vdd:g}"] + [f"-i(vlevel_{pin.lower()}) * {corner.vdd:g}"
                                                   for pin, value in state.items() if value]
        control.append(f"let state{index} = ({' + '.join(power)}) * 1e12")
        control.extend(_print([f"state{index}"]))
    deck = _deck(cell, corner, netlist, models, sources, control, f"{cell.name} leakage")
    return Job(f"second {cell.name} leakage", Path(folder), deck, [], init)


def charge(cell, pin, side, load_pf, corner, netlist, models, init, folder, loaded=True):
    """Charge into a pin over a rise and over a fall, over the swing, in fF."""
    ramp = run.ramp(SLEW_NS)
    sources = [_pulse("vin", pin.lower(), 0, corner.vdd, ramp), *_levels(cell, side, corner.vdd)]
    if loaded:
        sources.append(f"cload {cell.outputs[0].name.lower()} 0 {load_pf * 1e-12:g}")
    span = run.window(SLEW_NS, load_pf)
    control = [f"tran {run.STEP_LEAST:g} {DELAY + 2 * HALF:g}",
               f"meas tran first integ i(vin) from={DELAY:g} to={DELAY + span:g}",
               f"meas tran second integ i(vin) from={DELAY + HALF:g} to={DELAY + HALF + span:g}",
               f"let rise = -first / {corner.vdd:g} * 1e15",
               f"let fall = second / {corner.vdd:g} * 1e15",
               *_print(["rise", "fall"])]
    deck = _deck(cell, corner, netlist, models, sources, control, f"{cell.name} charge into {pin}")
    return Job(f"second {cell.name} charge {pin}", Path(folder), deck, [], init)


def stage(cell, arc, corner, netlist, models, init, folder, slew_ns, load_pf):
    """Delay (at 50%) and slew (20 to 80%) of the output's rise and fall from one combinational arc, in ps:
    the input a straight ramp of the given 20 to 80% time, the other inputs at the arc's first side state,
    and an external load."""
    ramp = run.ramp(slew_ns)
    pin, output = arc.pin.lower(), arc.output.lower()
    sources = [_pulse("vin", pin, 0, corner.vdd, ramp), *_levels(cell, dict(arc.sides[0]), corner.vdd),
               f"cload {output} 0 {load_pf * 1e-12:g}"]
    half, low, high = (share * corner.vdd for share in (0.5, run.SLEW_LOW, run.SLEW_HIGH))
    edges = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    control = [f"tran {run.STEP_LEAST:g} {DELAY + 2 * HALF:g}",
               f"meas tran first trig v({pin}) val={half:g} rise=1 targ v({output}) val={half:g} {edges[0]}=1",
               f"meas tran second trig v({pin}) val={half:g} fall=1 targ v({output}) val={half:g} {edges[1]}=1",
               f"meas tran up trig v({output}) val={low:g} rise=1 targ v({output}) val={high:g} rise=1",
               f"meas tran down trig v({output}) val={high:g} fall=1 targ v({output}) val={low:g} fall=1",
               f"let {edges[0]}_delay = first * 1e12",
               f"let {edges[1]}_delay = second * 1e12",
               "let rise_slew = up * 1e12",
               "let fall_slew = down * 1e12",
               *_print(["rise_delay", "fall_delay", "rise_slew", "fall_slew"])]
    deck = _deck(cell, corner, netlist, models, sources, control,
                 f"{cell.name} {arc.pin} to {arc.output} into {load_pf * 1e3:g} fF")
    return Job(f"second {cell.name} stage {arc.pin}", Path(folder), deck, [], init)


STAGE_FIGURES = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")


def stage_figures(cell, pin, corner, netlists, root, pdk_root, slew_ns, load_pf, sense=None):
    """Delay and slew in ps of each output edge of the extracted cell from one input, through its first
    combinational arc, or its first of the given sense. The input rests low before its first edge."""
    arc, _ = _first_arc_side(cell, pin, sense)
    netlist = (Path(netlists) / f"{cell.name}.spice").resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}: run signoff extract first")
    job = stage(cell, arc, corner, netlist, run.models_lib(pdk_root), run.spiceinit(pdk_root), root, slew_ns,
                load_pf)
    results = _run(job)
    missing = [name for name in STAGE_FIGURES if name not in results]
    if missing:
        raise CharacteriseError(f"{job.name}: ngspice printed no {', '.join(missing)}")
    return {name: results[name] for name in STAGE_FIGURES}


def enable(cell, arc, side, corner, netlist, models, init, folder, slew_ns, load_pf):
    """Delay and slew in ps of the output edge that an enable arc drives from one side state, the output held
    by its external load at the other rail until the enable's straight ramp turns the driver on."""
    ramp = run.ramp(slew_ns)
    pin, output = arc.pin.lower(), arc.output.lower()
    start = 0 if arc.sense == "positive_unate" else 1
    driven = next(item for item in cell.outputs if item.name == arc.output).function({**side, arc.pin: 1 - start})
    edge = "rise" if driven else "fall"
    sources = [f"vin {pin} 0 pwl(0 {start * corner.vdd:g} {DELAY:.6g} {start * corner.vdd:g} {DELAY + ramp:.6g} "
               f"{(1 - start) * corner.vdd:g})", *_levels(cell, side, corner.vdd, skip=(arc.pin,)),
               f"cload {output} 0 {load_pf * 1e-12:g}", f".ic v({output})={0 if driven else corner.vdd:g}"]
    half, low, high = (share * corner.vdd for share in (0.5, run.SLEW_LOW, run.SLEW_HIGH))
    first, second = (low, high) if driven else (high, low)
    control = [f"tran {run.STEP_LEAST:g} {DELAY + run.window(slew_ns, load_pf):g}",
               f"meas tran moved trig v({pin}) val={half:g} {'rise' if start == 0 else 'fall'}=1 "
               f"targ v({output}) val={half:g} {edge}=1",
               f"meas tran edge trig v({output}) val={first:g} {edge}=1 targ v({output}) val={second:g} {edge}=1",
               f"let {edge}_delay = moved * 1e12",
               f"let {edge}_slew = edge * 1e12",
               *_print([f"{edge}_delay", f"{edge}_slew"])]
    deck = _deck(cell, corner, netlist, models, sources, control,
                 f"{cell.name} {arc.pin} enables {arc.output} into {load_pf * 1e3:g} fF when {condition(side)}")
    return Job(f"second {cell.name} enable {arc.pin} when {condition(side)}", Path(folder), deck, [], init)


def enable_figures(cell, pin, corner, netlists, root, pdk_root, slew_ns, load_pf):
    """Delay and slew in ps of each output edge of the extracted cell through the enable arc of one pin, each
    edge from the one side state that drives it."""
    arc = next((item for item in cell_arcs(cell) if item.pin == pin and item.kind == "three_state_enable"), None)
    if arc is None:
        raise CharacteriseError(f"{cell.name}: no enable arc from {pin}")
    netlist = (Path(netlists) / f"{cell.name}.spice").resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}: run signoff extract first")
    models, init = run.models_lib(pdk_root), run.spiceinit(pdk_root)
    found = {}
    for index, side in enumerate(arc.sides):
        job = enable(cell, arc, dict(side), corner, netlist, models, init, Path(root) / f"enable_{index}", slew_ns,
                     load_pf)
        results = _run(job)
        if set(results) & set(found):
            raise CharacteriseError(f"{job.name}: a second side state drives the same edge")
        found.update(results)
    missing = [name for name in STAGE_FIGURES if name not in found]
    if missing:
        raise CharacteriseError(f"{cell.name} enable from {pin}: ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in STAGE_FIGURES}


def disable(cell, pin, side, corner, netlist, models, init, folder, enabled_level):
    """Time from the enable's 50% crossing to the held output's current at a tenth of its enabled value."""
    ramp = run.ramp(SLEW_NS)
    output = cell.outputs[0].name.lower()
    sources = [_pulse("vin", pin.lower(), enabled_level, corner.vdd, ramp), *_levels(cell, side, corner.vdd),
               f"vhold {output} 0 {corner.vdd / 2:g}"]
    edge = "fall" if enabled_level else "rise"
    control = [f"tran {run.STEP_LEAST:g} {DELAY + HALF:g}",
               f"meas tran held find i(vhold) at={DELAY - 1e-12:g}",
               f"meas tran half when v({pin.lower()})={corner.vdd / 2:g} {edge}=1",
               "let tenth = held / 10",
               f"meas tran off when i(vhold)=$&tenth cross=1",
               "let delay = (off - half) * 1e9",
               *_print(["delay"])]
    deck = _deck(cell, corner, netlist, models, sources, control, f"{cell.name} disable from {pin}")
    return Job(f"second {cell.name} disable {pin}", Path(folder), deck, [], init)


# COMPARISONS

def _timing(pin_group, related, kind):
    for timing in pin_group.all("timing"):
        if timing.attribute("related_pin") == related and timing.attributes.get("timing_type") == kind:
            return timing
    raise CharacteriseError(f"no {kind} arc from {related}")


def _power(pin_group, related):
    for power in pin_group.all("internal_power"):
        if power.attribute("related_pin") == related and "when" not in power.attributes:
            return power
    raise CharacteriseError(f"no internal power from {related}")


def _first_arc_side(cell, pin, sense=None):
    for arc in cell_arcs(cell):
        if arc.pin == pin and arc.kind == "combinational" and sense in (None, arc.sense):
            return arc, dict(arc.sides[0])
    raise CharacteriseError(f"{cell.name}: no {sense or 'combinational'} arc from {pin}")


def checks(switching, tristate, corner, netlists, library_path, root, pdk_root):
    """The second simulations of one switching cell (energy, leakage, pin capacitance) and one three-state
    cell (capacitance with the driver off, disable delay), against the Liberty."""
    library = liberty.read(library_path)
    models = run.models_lib(pdk_root)
    init = run.spiceinit(pdk_root)
    root = Path(root)
    found = []

    # Energy and pin capacitance of the first input, leakage of every state
    cell = switching
    netlist = (Path(netlists) / f"{cell.name}.spice").resolve()
    group = library.one("cell", cell.name)
    pin = cell.inputs[0]
    arc, side = _first_arc_side(cell, pin)
    output = group.one("pin", arc.output)
    power = _power(output, pin)
    results = _run(energy(cell, pin, side, arc.sense, corner, netlist, models, init, root / "energy"))

    # Both energies are judged against the pair's sum: the falling output draws almost nothing
    rise = results["one"] - LOAD_PF * 1e-12 * corner.vdd * results["moved1"]
    fall = results["two"]
    total = abs(rise) + abs(fall)
    for name, value in (("rise_power", rise), ("fall_power", fall)):
        table = liberty.lookup_external(library, output, power, name, SLEW_NS, LOAD_PF) * 1e3
        check = Check("energy", cell.name, f"{name} from {pin}", table, value * 1e15, "fJ", 0.03)
        check.scale = total * 1e15
        found.append(check)

    # Hidden power of the first input that has a state in which it moves no output
    for quiet_pin in cell.inputs:
        pin_group = group.one("pin", quiet_pin)
        if not pin_group.all("internal_power"):
            continue
        quiet = [dict(side) for side in quiet_sides(cell, quiet_pin)]
        if len(quiet) != 1:
            continue
        power = pin_group.one("internal_power")
        values = {}
        for start, name in ((0, "rise_power"), (1, "fall_power")):
            values[name] = _run(hidden(cell, quiet_pin, quiet[0], start, corner, netlist, models, init,
                                       root / f"hidden_{start}"))["one"] * 1e15
        for name, value in values.items():
            index, _, table = liberty.table(library, power.one(name))
            if SLEW_NS not in index:
                raise CharacteriseError(f"{cell.name}: {SLEW_NS} ns is no slew of the {name} table of {quiet_pin}")
            check = Check("hidden energy", cell.name, f"{name} of {quiet_pin} when {condition(quiet[0])}",
                          float(table[list(index).index(SLEW_NS)]) * 1e3, value, "fJ", 0.03)
            check.scale = sum(abs(item) for item in values.values())
            found.append(check)
        break
    else:
        raise CharacteriseError(f"{cell.name}: no input with one state that moves no output")
    results = _run(leakage(cell, corner, netlist, models, init, root / "leakage"))
    values = {state.attribute("when"): float(state.attribute("value")) for state in group.all("leakage_power")}
    for index, state in enumerate(cell.states()):
        when = condition(state)
        if when not in values:
            raise CharacteriseError(f"{cell.name}: no leakage when {when}")
        found.append(Check("leakage", cell.name, when, values[when], results[f"state{index}"], "pW", 0.01))
    pin_group = group.one("pin", pin)
    load_pf = run.FANOUT * float(pin_group.attribute("capacitance"))
    results = _run(charge(cell, pin, side, load_pf, corner, netlist, models, init, root / "capacitance"))
    for name in ("rise", "fall"):
        found.append(Check("pin capacitance", cell.name, f"{name}_capacitance of {pin}",
                           float(pin_group.attribute(f"{name}_capacitance")) * 1e3, results[name], "fF", 0.02))

    # Driver off: capacitance of the output and the disable delay of each edge
    cell = tristate
    netlist = (Path(netlists) / f"{cell.name}.spice").resolve()
    group = library.one("cell", cell.name)
    output = next(item for item in cell.outputs if item.three_state is not None)
    pin_group = group.one("pin", output.name)
    disabled = [state for state in cell.states() if output.three_state(state)]
    charges = [_run(charge(cell, output.name, state, 0.0, corner, netlist, models, init,
                           root / f"off_{index}", loaded=False)) for index, state in enumerate(disabled)]
    for name in ("rise", "fall"):
        found.append(Check("capacitance with the driver off", cell.name, f"{name}_capacitance of {output.name}",
                           float(pin_group.attribute(f"{name}_capacitance")) * 1e3,
                           max(result[name] for result in charges), "fF", 0.02))
    enable = next(arc for arc in cell_arcs(cell) if arc.kind == "three_state_disable")
    timing = _timing(pin_group, enable.pin, "three_state_disable")
    enabled_level = 1 if enable.sense == "negative_unate" else 0
    for index, side in enumerate(enable.sides):
        state = dict(side)
        driven = output.function({**state, enable.pin: enabled_level})
        table = "cell_fall" if driven else "cell_rise"
        results = _run(disable(cell, enable.pin, state, corner, netlist, models, init, root / f"disable_{index}",
                               enabled_level))
        found.append(Check("disable delay", cell.name, f"{table} from {enable.pin} when {condition(state)}",
                           liberty.lookup_external(library, pin_group, timing, table, SLEW_NS, LOAD_PF) * 1e3,
                           results["delay"] * 1e3, "ps", 0.03))
    return found


def latch_checks(cell, corner, netlists, library_path, root, pdk_root):
    """The energy of the first preset and the first clear arc of a sequential cell, each from its first side
    state, against the Liberty, which signoff does not simulate for a latch whose pin moves two outputs."""
    if cell.latch is None:
        raise CharacteriseError(f"{cell.name} has no latch")
    library = liberty.read(library_path)
    models = run.models_lib(pdk_root)
    init = run.spiceinit(pdk_root)
    netlist = (Path(netlists) / f"{cell.name}.spice").resolve()
    group = library.one("cell", cell.name)
    found = []
    for kind, table in (("preset", "rise_power"), ("clear", "fall_power")):
        arc = next((item for item in cell_arcs(cell) if item.kind == kind), None)
        if arc is None:
            raise CharacteriseError(f"{cell.name}: no {kind} arc")
        side = dict(arc.sides[0])
        results = _run(latch_energy(cell, arc, side, corner, netlist, models, init, Path(root) / f"latch_{kind}"))
        value = results["one"] - (LOAD_PF * 1e-12 * corner.vdd * results["moved"] if kind == "preset" else 0.0)
        output = group.one("pin", arc.output)
        power = _power(output, arc.pin)
        found.append(Check("latch energy", cell.name, f"{table} of {arc.output} from {arc.pin}",
                           liberty.lookup_external(library, output, power, table, SLEW_NS, LOAD_PF) * 1e3,
                           value * 1e15, "fJ", 0.03))
    return found
