"""ngspice runs on the extracted netlists: delay, slew and energy tables, pin capacitance and leakage."""

import os
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import measure
from .functions import condition
from .measure import MeasureError

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("shwind.characterise", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
DONE = "characterise: done"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# GRID
# Input slews (20 to 80%) and loads span what the block and the benches present: LO edges of a
# few tens of ps, and from a single gate to the 10 fF of a phase line and the wiring of a block.
SLEWS_NS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64)
LOADS_PF = (0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08)
GRID = (SLEWS_NS, LOADS_PF)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# TIMING OF ONE POINT
# The input ramp runs rail to rail, so it lasts slew / 0.6. Each edge has a window long enough for
# the slowest output at that load to settle; a run that has not settled by the next edge fails.
LEAD = 20e-12
SETTLE_BASE = 300e-12
SETTLE_LATCH = 1e-9       # an edge that sets or clears a latch goes round its loop before the output moves
SETTLE_OHMS = 60e3
SETTLED = 0.01            # share of VDD
STORED = 0.1              # share of VDD within which a latch's state node counts as at its level
STEP_SHARE = 1 / 400     # of the window: the largest time step, within the two bounds below
STEP_LEAST, STEP_MOST = 1e-12, 10e-12

# Pin capacitance: one slew, and the output loaded with four times the pin's plain capacitance
CAPACITANCE_SLEW_NS = 0.04
FANOUT = 4


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits):
    limits = Path(limits)
    if not limits.is_file():
        raise CharacteriseError(f"limits file missing: {limits}")
    table = tomllib.loads(limits.read_text())
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
             for entry in table.get("corner", [])]
    if not found:
        raise CharacteriseError(f"{limits}: no corners")
    return found


def models_lib(pdk_root, kit="ihp-sg13g2"):
    path = Path(pdk_root) / kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise CharacteriseError(f"no MOS models at {path}")
    return path


def spiceinit(pdk_root, kit="ihp-sg13g2"):
    folder = Path(pdk_root) / kit / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (folder / name).is_file():
            raise CharacteriseError(f"no compiled model {folder / name}")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"


def ramp(slew_ns):
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def window(slew_ns, load_pf, base=SETTLE_BASE):
    return ramp(slew_ns) + base + SETTLE_OHMS * load_pf * 1e-12


def point_times(slew_ns, load_pf, base=SETTLE_BASE):
    span = window(slew_ns, load_pf, base)
    t0 = LEAD
    t1 = t0 + span
    return t0, t1, t1 + span


# RUNS

@dataclass
class Job:
    """One ngspice process: a deck in its own folder and the data files it must leave."""
    name: str
    folder: Path
    deck: str
    files: list
    init: str
    log: str = ""
    extra: dict = field(default_factory=dict)


def execute(job, ngspice="ngspice"):
    job.folder.mkdir(parents=True, exist_ok=True)
    for path in job.folder.iterdir():
        if path.is_file():
            path.unlink()
    (job.folder / ".spiceinit").write_text(job.init)
    (job.folder / "deck.sp").write_text(job.deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=job.folder, capture_output=True, text=True,
                              env=environment)
    except FileNotFoundError:
        raise CharacteriseError(f"{job.name}: {ngspice} not found") from None
    job.log = done.stdout + done.stderr
    (job.folder / "ngspice.log").write_text(job.log)
    if done.returncode != 0:
        raise CharacteriseError(f"{job.name}: ngspice exited with {done.returncode}, see {job.folder}/ngspice.log")
    if DONE not in done.stdout:
        raise CharacteriseError(f"{job.name}: ngspice stopped before the end, see {job.folder}/ngspice.log")
    for line in job.log.splitlines():
        if line.lower().startswith("error"):
            raise CharacteriseError(f"{job.name}: {line.strip()}")
    for name in job.files:
        if not (job.folder / name).is_file():
            raise CharacteriseError(f"{job.name}: ngspice wrote no {name}")
    return job


def run_all(jobs, processes, ngspice="ngspice", report=print):
    """Runs every job, processes at a time. Any failure is raised after the others have ended."""
    failures = []

    def one(job):
        try:
            began = time.monotonic()
            execute(job, ngspice)
            report(f"ran {job.name} in {time.monotonic() - began:.1f} s")
        except CharacteriseError as error:
            failures.append(str(error))
    with ThreadPoolExecutor(max(1, processes)) as pool:
        list(pool.map(one, jobs))
    if failures:
        raise CharacteriseError("; ".join(sorted(failures)))
    return jobs


# DECKS

def level(value, vdd):
    return f"{vdd:g}" if value else "0"


def state_nodes(cell):
    """The nodes of the deck that hold a sequential cell's IQ and IQN: a port's own node, or the net
    inside the instance."""
    if cell.latch is None:
        return {}
    ports = {port.lower() for port in cell.ports}
    return {name: (net.lower() if net.lower() in ports else f"xdut.{net.lower()}")
            for name, net in cell.latch.nets.items()}


def initial_state(cell, side, vdd):
    """Levels of the state nodes for a side state that gives IQ: .ic values, one per state variable. The
    pin that moves is low at the start: a side state holds IQ with it low, and an arc's also with it high."""
    if cell is None or cell.latch is None:
        return {}
    state = dict(side)
    if "IQ" not in state:
        raise CharacteriseError(f"{cell.name}: a side state of a sequential cell has no IQ")
    values = cell.values({**{name: 0 for name in cell.inputs}, **state})
    return {name: level(values[name], vdd) for name in state_nodes(cell)}


def table_deck(cell, corner, netlist, models, pin, output, start, sides, points, vectors, loaded, floating, title,
               held=False):
    # The other outputs carry the least load of the grid, as the cell's own next gate would
    others = [item.name for item in cell.outputs if item.name != output] if loaded else []
    return TEMPLATES.get_template("table.sp.j2").render(
        title=title, models=models, corner=corner, netlist=netlist, cell=cell.name, ports=cell.ports,
        pin=pin, output=output, start=level(start, corner.vdd), other=level(1 - start, corner.vdd),
        sides=[name for name in cell.inputs if name != pin and name != output] if sides else [],
        points=points, vectors=vectors, loaded=loaded, floating=floating, held=held, done=DONE,
        state=state_nodes(cell), others=others, least_load=f"{LOADS_PF[0] * 1e-12:.6g}")


def _point(index, slew_ns, load_pf, side, vdd, out0=0.0, cell=None, base=SETTLE_BASE, start=None, edges=2):
    """One run of the deck. With a start level the input begins there, and with one edge the run ends
    when the first edge's window does."""
    # The times as the deck prints them, so that every window ends inside the run
    t0, t1, stop = (float(f"{time:.6g}") for time in point_times(slew_ns, load_pf, base))
    if edges == 1:
        stop = t1
    step = min(STEP_MOST, max(STEP_LEAST, (t1 - t0) * STEP_SHARE))
    point = {"file": f"point_{index}.txt", "ramp": f"{ramp(slew_ns):.6g}", "t0": f"{t0:.6g}",
             "t1": f"{t1:.6g}", "stop": f"{stop:.6g}", "step": f"{step:.3g}", "load": f"{load_pf * 1e-12:.6g}",
             "out0": f"{out0:g}", "side": {name: level(value, vdd) for name, value in side if name != "IQ"},
             "ic": initial_state(cell, side, vdd), "edges": edges,
             "slew": slew_ns, "load_pf": load_pf, "times": (t0, t1, stop), "side_state": side}
    if start is not None:
        point.update(vstart=level(start, vdd), vother=level(1 - start, vdd), start=start)
    return point


# ARC TABLES
ASYNCHRONOUS = ("preset", "clear")

def arc_job(cell, arc, corner, netlist, models, init, folder, grid=GRID):
    """The arc's whole table at one corner, every side state, slew and load, in one process. An enable
    arc starts with the driver off and the output held by its load at the rail opposite to where the
    enable drives it. A combinational arc has two runs a point: one from the start level with both
    edges, and one from the other level with its first edge only, so that each input edge has a run
    in which it is the first edge after the operating point."""
    points = []
    enable = arc.kind == "three_state_enable"
    # A pin that clears or presets the latch asserts by rising, whichever way the output goes
    start = 0 if arc.sense == "positive_unate" or arc.kind in ASYNCHRONOUS else 1
    both = arc.kind == "combinational"
    output = next(item for item in cell.outputs if item.name == arc.output)
    base = SETTLE_LATCH if arc.kind in ASYNCHRONOUS else SETTLE_BASE
    for side in arc.sides:
        state = dict(side)
        out0 = 0.0
        if enable:
            driven = output.function({**state, arc.pin: 1 - start})
            out0 = 0.0 if driven else corner.vdd
        for slew_ns in grid[0]:
            for load_pf in grid[1]:
                points.append(_point(len(points), slew_ns, load_pf, side, corner.vdd, out0, cell, base, start))
                if both:
                    points.append(_point(len(points), slew_ns, load_pf, side, corner.vdd, out0, cell, base,
                                         1 - start, edges=1))
    deck = table_deck(cell, corner, netlist, models, arc.pin, arc.output, start, True, points,
                      [f"v({arc.pin.lower()})", f"v({arc.output.lower()})", "i(vvdd)"],
                      loaded=True, floating=enable, title=f"{arc.key} at {corner.name}")
    job = Job(f"{corner.name} {arc.key}", Path(folder), deck, [point["file"] for point in points], init)
    job.extra = {"arc": arc, "points": points, "start": start, "output": output, "grid": grid}
    return job


def supply_energy(waves, vdd, begin, end):
    """Energy from VDD over a window beyond leakage, taken as the mean of the currents at its ends."""
    supply = -measure.integral(waves, "vdd", begin, end) * vdd
    leak = -(waves.at("vdd", begin) + waves.at("vdd", end)) / 2 * vdd * (end - begin)
    return supply - leak


def _edge_figures(waves, pin, output, pin_edge, out_edge, vdd, begin, end, load_pf, charged):
    settle = SETTLED * vdd
    final = vdd if out_edge == "rise" else 0.0
    measure.settled(waves, output, final, end, settle)
    time_delay = measure.delay(waves, pin, pin_edge, output, out_edge, vdd, begin, end)
    time_slew = measure.slew(waves, output, out_edge, vdd, begin, end, SLEW_LOW, SLEW_HIGH)
    # The supply charged the load by what the output actually moved in the window
    moved = waves.at(output, end) - waves.at(output, begin)
    energy = supply_energy(waves, vdd, begin, end) - (load_pf * 1e-12 * vdd * moved if charged else 0.0)
    return time_delay, time_slew, energy


def _candidates(job, vdd):
    """Delay, slew and energy of every edge of every point, keyed by output edge and grid point, each with
    the point's side state and whether the edge is the first of its run, from the operating point."""
    arc = job.extra["arc"]
    pin, output = arc.pin.lower(), arc.output.lower()
    enable = arc.kind == "three_state_enable"
    candidates = {}
    for point in job.extra["points"]:
        start = point["start"]
        first_edge = "rise" if start == 0 else "fall"
        second_edge = "fall" if start == 0 else "rise"
        waves = measure.read_wrdata(job.folder / point["file"], [pin, output, "vdd"])
        t0, t1, stop = point["times"]
        if waves.time[-1] < stop * 0.999:
            raise MeasureError(f"{waves.origin}: run ends at {waves.time[-1]:.4g} s, before {stop:.4g} s")
        edges = [(first_edge, t0, t1), (second_edge, t1, stop)][:point["edges"]]
        if arc.kind in ASYNCHRONOUS:
            # Only the asserting edge moves the output: the release leaves the stored value
            edges = [(first_edge, t0, t1, "rise" if arc.kind == "preset" else "fall")]
        elif enable:
            driven = job.extra["output"].function({**dict(point["side_state"]), arc.pin: 1 - start})
            edges = [(first_edge, t0, t1, "rise" if driven else "fall")]
        else:
            positive = arc.sense == "positive_unate"
            edges = [(edge, begin, end, edge if positive else ("fall" if edge == "rise" else "rise"))
                     for edge, begin, end in edges]
        key = (point["slew"], point["load_pf"])
        for pin_edge, begin, end, out_edge in edges:
            figures = _edge_figures(waves, pin, output, pin_edge, out_edge, vdd, begin, end,
                                    point["load_pf"], out_edge == "rise")
            candidates.setdefault((out_edge, key), []).append((figures[0], figures, point["side_state"],
                                                               begin == t0))
    return candidates


def arc_tables(job, vdd):
    """cell_rise, rise_transition, cell_fall, fall_transition and the two energies of one arc. Delay and slew
    of each point come from the side state and run with the greatest delay for that output edge, the
    energy from the slowest of the edges that start at the operating point, whose supply current before
    the edge is the leakage. An enable run yields the enable tables only: its second edge turns the
    driver off."""
    tables = {}
    for (out_edge, key), found in _candidates(job, vdd).items():
        _, (time_delay, time_slew, _) = measure.slowest([(value, figures) for value, figures, _, _ in found])
        _, (_, _, energy) = measure.slowest([(value, figures) for value, figures, _, rest in found if rest])
        tables.setdefault(f"cell_{out_edge}", {})[key] = time_delay * 1e9
        tables.setdefault(f"{out_edge}_transition", {})[key] = time_slew * 1e9
        tables.setdefault(f"{out_edge}_power", {})[key] = energy * 1e12
    slews, loads = job.extra["grid"]
    return {name: [[values[(slew, load)] for load in loads] for slew in slews]
            for name, values in tables.items()}


# SIDE STATES
# An arc with more side states than SCREEN_MOST is first run at the four corners of the grid, and its
# tables then come from the side states that are the slowest at one of those points for either output
# edge. A side state that is slowest only between them is missed by what separates it from these, which
# on the windmill units' LO arcs is well inside the 5% that signoff's arcs check allows.
SCREEN_MOST = 2
SCREEN_GRID = ((SLEWS_NS[0], SLEWS_NS[-1]), (LOADS_PF[0], LOADS_PF[-1]))


def slowest_sides(job, vdd):
    """The side states of a screening run that are the slowest at one of its points for one output edge."""
    kept = []
    for found in _candidates(job, vdd).values():
        _, _, side, _ = max(found, key=lambda candidate: candidate[0])
        if side not in kept:
            kept.append(side)
    order = {side: index for index, side in enumerate(job.extra["arc"].sides)}
    return tuple(sorted(kept, key=order.__getitem__))


# DISABLE
# The output is held at VDD/2 by an ideal source, and the driver counts as off once its current into
# that source has fallen to a tenth of its value while enabled. The load does not enter, so each row of
# the table repeats one value across the loads.
OFF_SHARE = 0.1


def disable_job(cell, arc, corner, netlist, models, init, folder, grid=GRID):
    points = []
    start = 1 if arc.sense == "negative_unate" else 0
    for side in arc.sides:
        for slew_ns in grid[0]:
            points.append(_point(len(points), slew_ns, 0.0, side, corner.vdd, cell=cell))
    deck = table_deck(cell, corner, netlist, models, arc.pin, arc.output, start, True, points,
                      [f"v({arc.pin.lower()})", "i(vhold)"], loaded=False, floating=False,
                      title=f"{arc.key} at {corner.name}", held=True)
    job = Job(f"{corner.name} {arc.key}", Path(folder), deck, [point["file"] for point in points], init)
    output = next(item for item in cell.outputs if item.name == arc.output)
    job.extra = {"arc": arc, "points": points, "start": start, "output": output, "grid": grid}
    return job


def turn_off(waves, pin, pin_edge, vdd, begin, end):
    """Time from the enable's 50% crossing until the driver's current is a tenth of its enabled value. It is
    negative where a slow enable edge turns the driver off before it reaches 50%."""
    current = waves["hold"]
    enabled = waves.at("hold", begin)
    if enabled == 0:
        raise MeasureError(f"{waves.origin}: the driver gives no current before it is disabled")
    waves.vectors["share"] = current / enabled
    moment = measure.crossing(waves, pin, 0.5 * vdd, pin_edge, begin, end)
    return measure.crossing(waves, "share", OFF_SHARE, "fall", begin, end) - moment


def disable_tables(job, vdd):
    """cell_rise (0 to Z) and cell_fall (1 to Z), each the slowest of the side states."""
    arc, start = job.extra["arc"], job.extra["start"]
    pin = arc.pin.lower()
    pin_edge = "fall" if start == 1 else "rise"
    candidates = {}
    for point in job.extra["points"]:
        waves = measure.read_wrdata(job.folder / point["file"], [pin, "hold"])
        t0, t1, stop = point["times"]
        driven = job.extra["output"].function({**dict(point["side_state"]), arc.pin: start})
        table = "cell_fall" if driven else "cell_rise"
        value = turn_off(waves, pin, pin_edge, vdd, t0, t1)
        candidates.setdefault((table, point["slew"]), []).append((value, value))
    tables = {}
    for (table, slew_ns), found in candidates.items():
        tables.setdefault(table, {})[slew_ns] = measure.slowest(found)[0] * 1e9
    slews, loads = job.extra["grid"]
    return {name: [[values[slew] for _ in loads] for slew in slews] for name, values in tables.items()}


# HIDDEN POWER
# Energy drawn while an input moves and no output does, over each slew, the mean of such side states.
# Each edge starts from the operating point, as the output arcs' first edges do: an inner node that
# floats between two off devices settles at its leakage level there, and the edge recharges it.

def hidden_job(cell, pin, sides, corner, netlist, models, init, folder, grid=GRID):
    points = []
    for slew_ns in grid[0]:
        for side in sides:
            for start in (0, 1):
                point = _point(len(points), slew_ns, 0.0, side, corner.vdd, cell=cell)
                point.update(vstart=level(start, corner.vdd), vother=level(1 - start, corner.vdd), start=start)
                points.append(point)
    deck = table_deck(cell, corner, netlist, models, pin, pin, 0, True, points, [f"v({pin.lower()})", "i(vvdd)"],
                      loaded=False, floating=False, title=f"{cell.name} {pin} with no output moving at {corner.name}")
    job = Job(f"{corner.name} {cell.name} {pin} hidden power", Path(folder), deck,
              [point["file"] for point in points], init)
    job.extra = {"pin": pin, "points": points, "grid": grid}
    return job


def hidden_energy(job, vdd):
    """rise_power and fall_power of the input pin in pJ, one value a slew."""
    pin = job.extra["pin"].lower()
    found = {}
    for point in job.extra["points"]:
        waves = measure.read_wrdata(job.folder / point["file"], [pin, "vdd"])
        t0, t1, _ = point["times"]
        name = "fall_power" if point["start"] else "rise_power"
        found.setdefault((name, point["slew"]), []).append(supply_energy(waves, vdd, t0, t1) * 1e12)
    return {name: [sum(found[(name, slew)]) / len(found[(name, slew)]) for slew in job.extra["grid"][0]]
            for name in ("rise_power", "fall_power")}


# PIN CAPACITANCE

def capacitance_job(cell, pin, sides, corner, netlist, models, init, folder, load_pf, output=None, title=""):
    """The charge through one pin over a rise and a fall, for each side state."""
    points = [_point(index, CAPACITANCE_SLEW_NS, load_pf, side, corner.vdd, cell=cell)
              for index, side in enumerate(sides)]
    loaded = output is not None and load_pf > 0
    deck = table_deck(cell, corner, netlist, models, pin, output or pin, 0, True, points,
                      [f"v({pin.lower()})", "i(vin)"], loaded=loaded, floating=False, title=title)
    job = Job(title, Path(folder), deck, [point["file"] for point in points], init)
    job.extra = {"pin": pin, "points": points}
    return job


def pin_capacitance(job, vdd):
    """Rise and fall capacitance in pF: the greatest charge over the swing among the side states."""
    pin = job.extra["pin"].lower()
    rises, falls = [], []
    for point in job.extra["points"]:
        waves = measure.read_wrdata(job.folder / point["file"], [pin, "in"])
        t0, t1, stop = point["times"]
        measure.settled(waves, pin, vdd, t1, SETTLED * vdd)
        measure.settled(waves, pin, 0.0, stop, SETTLED * vdd)
        rise = -measure.integral(waves, "in", t0, t1) / vdd * 1e12
        fall = measure.integral(waves, "in", t1, stop) / vdd * 1e12
        rises.append((rise, point["side_state"]))
        falls.append((fall, point["side_state"]))
    rise = measure.slowest(rises)[0]
    fall = measure.slowest(falls)[0]
    if rise <= 0 or fall <= 0:
        raise MeasureError(f"{job.name}: pin charge is not positive ({rise:.4g}, {fall:.4g} pF)")
    return rise, fall


# LEAKAGE

def leakage_job(cell, corner, netlist, models, init, folder):
    """One operating point for each input state, and in a sequential cell for each stored value that
    the inputs hold, the state nodes steered to it with .nodeset."""
    states = []
    for state in cell.stable():
        if not cell.holds(state):
            continue
        inputs = {name: value for name, value in state.items() if name != "IQ"}
        states.append({"file": f"state_{len(states)}.txt", "values": inputs, "state": state,
                       "levels": {name: level(value, corner.vdd) for name, value in inputs.items()},
                       "ic": initial_state(cell, tuple(state.items()), corner.vdd)})
    deck = TEMPLATES.get_template("leakage.sp.j2").render(
        title=f"{cell.name} leakage at {corner.name}", models=models, corner=corner, netlist=netlist,
        cell=cell.name, ports=cell.ports, inputs=cell.inputs, states=states, done=DONE, nodes=state_nodes(cell))
    job = Job(f"{corner.name} {cell.name} leakage", Path(folder), deck, [state["file"] for state in states], init)
    job.extra = {"states": states, "model": cell}
    return job


def leakage_condition(cell, state):
    """The `when` of a leakage state: the inputs, and for a sequential cell the outputs too, since Liberty
    cannot name the stored value. States that the pins cannot tell apart share one condition."""
    inputs = {name: value for name, value in state.items() if name != "IQ"}
    if cell.latch is None:
        return condition(inputs)
    values = cell.values(state)
    return condition({**inputs, **{output.name: output.function(values) for output in cell.outputs}})


def leakage(job, vdd):
    """Leakage power in pW of every input state at the operating point, the mean of the stored values
    that share one condition."""
    found = {}
    cell = job.extra["model"]
    for state in job.extra["states"]:
        nodes = list(state["ic"])
        names = ["vdd"] + [f"level_{pin}" for pin in state["values"]] + [f"node_{name}" for name in nodes]
        waves = measure.read_wrdata(job.folder / state["file"], names, least=1)
        if len(waves.time) != 1:
            raise MeasureError(f"{waves.origin}: {len(waves.time)} rows, not one operating point")

        # A latch that settled to the other stored value would give that value's leakage
        for name in nodes:
            wanted = float(state["ic"][name])
            if abs(float(waves[f"node_{name}"][0]) - wanted) > STORED * vdd:
                raise MeasureError(f"{waves.origin}: {name} settled at {float(waves[f'node_{name}'][0]):.3g} V, "
                                   f"not at {wanted:g} V")

        # Every source's power: the inputs that sit at VDD feed gate leakage too
        power = -float(waves["vdd"][0]) * vdd
        for pin, value in state["values"].items():
            power -= float(waves[f"level_{pin}"][0]) * (vdd if value else 0.0)
        found.setdefault(leakage_condition(cell, state["state"]), []).append(power * 1e12)
    return [(when, sum(values) / len(values)) for when, values in found.items()]
