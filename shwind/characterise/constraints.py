"""Constraints of the sequential cells: the least width of a high pulse on each pin that clears or presets
the latch, and the recovery and removal of a released pin against the falling edge of another pin."""

from pathlib import Path

import numpy

from . import measure
from .measure import MeasureError
from .run import (DONE, LOADS_PF, STEP_LEAST, STORED, TEMPLATES, CharacteriseError, Job, initial_state, level,
                  ramp, state_nodes)

# PULSE WIDTH
# Liberty's table runs over the pulse's own slew at four points, as the kit's does. The search halves
# the excess of the width over the least one that reaches VDD/2 at all, on a log scale, from 0.5 ps to
# 1 ns, nine times, and the reader judges the last width that set the latch and the last that did not.
CONSTRAINT_SLEWS_NS = (0.01, 0.04, 0.16, 0.64)
PULSE_LEAST, PULSE_MOST = 0.5e-12, 1e-9
PULSE_STEPS = 9
PULSE_T0 = 20e-12
PULSE_SETTLE = 0.6e-9       # from the end of the pulse to the judgement of the stored value
PULSE_BRACKET = 0.02        # the two judged widths lie within this share, or within 1 ps
PULSE_MARGIN = 1.05         # Liberty's width over the least one found

# RECOVERY AND REMOVAL
# The release moves from 200 ps before the falling edge to 200 ps after it in 10 ps steps, against a
# reference release 1 ns before the edge. A point is disturbed where an output or a state node strays
# by more than a tenth of VDD from the reference at any time from the first release on.
RECOVERY_SLEW_NS = 0.04
RECOVERY_SPAN, RECOVERY_STEP, RECOVERY_REFERENCE = 200e-12, 10e-12, 1e-9
RECOVERY_AFTER = 1e-9


def _stored(cell, state):
    """IQ once the pin has pulsed high and fallen again from the state."""
    return cell.values(state)["IQ"]


def pulse_sides(cell, pin):
    """Side states, with the stored value before the pulse, in which a high pulse on the pin leaves the
    latch holding the other value."""
    if cell.latch is None or pin not in cell.latch.pins():
        raise CharacteriseError(f"{cell.name}: {pin} neither clears nor presets a latch")
    others = [name for name in cell.inputs if name != pin]
    sides = []
    for side in cell.stable(others):
        before = {**side, pin: 0}
        if not cell.holds(before):
            continue
        during = _stored(cell, {**side, pin: 1})
        after = _stored(cell, {**before, "IQ": during})
        if after != side["IQ"]:
            sides.append(tuple(side.items()))
    if not sides:
        raise CharacteriseError(f"{cell.name}: no side state in which a pulse on {pin} changes the latch")
    return sides


def pulse_job(cell, pin, side, corner, netlist, models, init, folder, slews=CONSTRAINT_SLEWS_NS):
    state = dict(side)
    expected = _stored(cell, {**state, pin: 0, "IQ": _stored(cell, {**state, pin: 1})})
    nodes = state_nodes(cell)
    entries = []
    for index, slew_ns in enumerate(slews):
        full = ramp(slew_ns)
        step = max(STEP_LEAST, min(5e-12, full / 40))
        entries.append({"ramp": f"{full:.6g}", "half": f"{full / 2:.6g}", "lo": f"{PULSE_LEAST:.6g}",
                        "hi": f"{PULSE_MOST:.6g}", "step": f"{step:.3g}",
                        "tail": f"{PULSE_T0 + 2 * full + PULSE_SETTLE:.6g}",
                        "passing": f"passing_{index}.txt", "failing": f"failing_{index}.txt", "slew": slew_ns})
    vectors = [f"v({pin.lower()})"] + [f"v({node})" for node in nodes.values()]
    deck = TEMPLATES.get_template("pulse.sp.j2").render(
        title=f"{cell.name} pulse width of {pin} at {corner.name}", models=models, corner=corner,
        netlist=netlist, cell=cell.name, ports=cell.ports, pin=pin, t0=f"{PULSE_T0:.6g}",
        side={name: level(value, corner.vdd) for name, value in side if name != "IQ"},
        outputs=[output.name for output in cell.outputs], load=f"{LOADS_PF[0] * 1e-12:.6g}",
        state=nodes, ic=initial_state(cell, side, corner.vdd), slews=entries, steps=PULSE_STEPS,
        watch=nodes["IQ"], expected=expected, vectors=vectors, done=DONE,
        threshold=f"{((1 - STORED) if expected else STORED) * corner.vdd:.6g}")
    files = [name for entry in entries for name in (entry["passing"], entry["failing"])]
    job = Job(f"{corner.name} {cell.name} {pin} pulse width", Path(folder), deck, files, init)
    job.extra = {"cell": cell.name, "pin": pin, "side": side, "entries": entries, "expected": expected,
                 "nodes": list(nodes), "slews": tuple(slews)}
    return job


def pulse_width(waves, pin, vdd):
    """The width of the one high pulse on the pin, between its crossings of VDD/2."""
    rise = measure.crossing(waves, pin, vdd / 2, "rise")
    return measure.crossing(waves, pin, vdd / 2, "fall", rise) - rise


def takes(waves, nodes, expected, vdd):
    """True where every state node ends within a tenth of VDD of its level for the stored value."""
    levels = {"IQ": expected, "IQN": 1 - expected}
    end = waves.time[-1]
    return all(abs(waves.at(f"node_{name}", end) - levels[name] * vdd) <= STORED * vdd for name in nodes)


def pulse_widths(job, vdd):
    """The least width in ns at each slew that sets the latch, judged from the two last runs of the search:
    the shorter must leave the latch as it was, the longer must set it, and they must lie close."""
    pin = job.extra["pin"].lower()
    names = [pin] + [f"node_{name}" for name in job.extra["nodes"]]
    widths = []
    for entry in job.extra["entries"]:
        passing = measure.read_wrdata(job.folder / entry["passing"], names)
        failing = measure.read_wrdata(job.folder / entry["failing"], names)
        long_width, short_width = pulse_width(passing, pin, vdd), pulse_width(failing, pin, vdd)
        if not takes(passing, job.extra["nodes"], job.extra["expected"], vdd):
            raise MeasureError(f"{passing.origin}: a pulse of {long_width * 1e12:.1f} ps on {pin} does not set "
                               f"the latch, the longest searched")
        if takes(failing, job.extra["nodes"], job.extra["expected"], vdd):
            raise MeasureError(f"{failing.origin}: a pulse of {short_width * 1e12:.1f} ps on {pin} sets the latch, "
                               f"the shortest searched")
        if long_width - short_width > max(1e-12, PULSE_BRACKET * long_width) or long_width <= short_width:
            raise MeasureError(f"{passing.origin}: the search ends with {short_width * 1e12:.2f} and "
                               f"{long_width * 1e12:.2f} ps, not within {PULSE_BRACKET:.0%}")
        widths.append(long_width * 1e9)
    return widths


def recovery_job(cell, pin, related, corner, netlist, models, init, folder):
    full = ramp(RECOVERY_SLEW_NS)
    edge = RECOVERY_REFERENCE + 2 * full + PULSE_T0
    offsets = [-RECOVERY_REFERENCE] + list(numpy.arange(-RECOVERY_SPAN, RECOVERY_SPAN + RECOVERY_STEP / 2,
                                                       RECOVERY_STEP))
    points = [{"file": f"point_{index}.txt", "offset": float(offset), "release": f"{edge + offset:.6g}"}
              for index, offset in enumerate(offsets)]
    nodes = state_nodes(cell)
    outputs = [output.name for output in cell.outputs]
    vectors = [f"v({pin.lower()})", f"v({related.lower()})"] + [f"v({name.lower()})" for name in outputs] + \
        [f"v({node})" for node in nodes.values()]
    sides = [name for name in cell.inputs if name not in (pin, related)]
    deck = TEMPLATES.get_template("recovery.sp.j2").render(
        title=f"{cell.name} release of {pin} against {related} falling at {corner.name}", models=models,
        corner=corner, netlist=netlist, cell=cell.name, ports=cell.ports, pin=pin, related=related,
        ramp=f"{full:.6g}", edge=f"{edge:.6g}", sides=sides, outputs=outputs, load=f"{LOADS_PF[0] * 1e-12:.6g}",
        points=points, step="2p", stop=f"{edge + RECOVERY_SPAN + full + RECOVERY_AFTER:.6g}", vectors=vectors,
        done=DONE)
    job = Job(f"{corner.name} {cell.name} {pin} recovery against {related}", Path(folder), deck,
              [point["file"] for point in points], init)
    job.extra = {"cell": cell.name, "pin": pin, "related": related, "points": points, "edge": edge,
                 "names": [pin.lower(), related.lower()] + [name.lower() for name in outputs] +
                 [f"node_{name}" for name in nodes], "watched": [name.lower() for name in outputs] +
                 [f"node_{name}" for name in nodes]}
    return job


def disturbed(reference, waves, names, begin, vdd):
    """True where any of the named vectors strays by more than a tenth of VDD from the reference run at
    any of the reference's times from begin on."""
    times = reference.time[reference.time >= begin]
    if len(times) < 2:
        raise MeasureError(f"{reference.origin}: no points after {begin * 1e12:.1f} ps")
    if waves.time[-1] < times[-1] * 0.999:
        raise MeasureError(f"{waves.origin}: ends at {waves.time[-1]:.4g} s, before {times[-1]:.4g} s")
    for name in names:
        ours = numpy.interp(times, waves.time, waves[name])
        theirs = numpy.interp(times, reference.time, reference[name])
        if numpy.max(numpy.abs(ours - theirs)) > STORED * vdd:
            return True
    return False


def recovery_removal(job, vdd):
    """Recovery and removal in ns, with the sweep's disturbed offsets (s, release less edge). Recovery is
    the least lead of the release before the edge from which every earlier release is undisturbed, removal
    the least lag after it from which every later one is; a sweep with no disturbed point gives 0 for both,
    the least value that still has OpenSTA time the release against the edge."""
    points = job.extra["points"]
    waves = [measure.read_wrdata(job.folder / point["file"], job.extra["names"]) for point in points]
    reference, sweep = waves[0], list(zip(points[1:], waves[1:]))
    begin = job.extra["edge"] - RECOVERY_SPAN
    bad = [point["offset"] for point, wave in sweep if disturbed(reference, wave, job.extra["watched"], begin, vdd)]
    if not bad:
        return 0.0, 0.0, bad
    if len(bad) == len(sweep):
        raise MeasureError(f"{job.folder}: every release of the sweep is disturbed")
    recovery = max(0.0, -(min(bad) - RECOVERY_STEP))
    removal = max(0.0, max(bad) + RECOVERY_STEP)
    return recovery * 1e9, removal * 1e9, bad
