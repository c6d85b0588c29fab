"""Divider measurements from the written waveforms of a windmill divider run."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..characterise import measure
from ..characterise.measure import MeasureError

PHASES = ("q0", "q1", "q2", "q3")
WAVE = "divider.txt"            # wrdata of v(lop) and the four phases, in that order
PERIODS = 24                    # LO periods of a run
JUDGED = 16                     # the last ones, which every figure is taken over
FIRST_FIRE = 8                  # Q0 must have risen through VDD/2 within these LO periods
GAP_LEVEL = 0.45                # V
TOGETHER = 0.25                 # of an LO period: two rises closer than this fire together
RATE_SLACK = 0.005              # within the specification's 0.5%, a phase runs at half the LO rate


class DividerError(Exception):
    pass


@dataclass
class Edges:
    rises: list
    falls: list


def _crossings(time, values, level):
    """Interpolated rising and falling crossings of level."""
    above = values >= level
    rises, falls = [], []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        (rises if v1 > v0 else falls).append(float(moment))
    return Edges(rises, falls)


def _high_time(time, values, level, start, end):
    """Time above level within [start, end], from the interpolated crossings."""
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.interp(points, time, values)
    total = 0.0
    for t0, t1, v0, v1 in zip(points[:-1], points[1:], samples[:-1], samples[1:]):
        if v0 >= level and v1 >= level:
            total += t1 - t0
        elif v0 >= level or v1 >= level:
            cross = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            total += (t1 - cross) if v1 >= level else (cross - t0)
    return total


def figures(waves, vdd, rate, periods=PERIODS, judged=JUDGED):
    """ratio_error_pct always; duty_min_pct, duty_max_pct and gap_ps only for a divider whose phases each
    run at half the LO rate and fire singly in the order Q0, Q1, Q2, Q3. A divider whose Q0 has not
    fired by FIRST_FIRE LO periods fails."""
    if rate <= 0 or vdd <= 0:
        raise DividerError(f"LO rate {rate:g} Hz and VDD {vdd:g} V")
    period = 1 / rate
    stop = periods * period
    if waves.time[-1] < stop * (1 - 1e-6):
        raise DividerError(f"{waves.origin}: the run ends at {waves.time[-1] * 1e9:.3f} ns, before its "
                           f"{periods} LO periods ({stop * 1e9:.3f} ns)")
    start = stop - judged * period
    mid = vdd / 2
    edges = {name: _crossings(waves.time, waves[name], mid) for name in PHASES}

    first = [t for t in edges["q0"].rises]
    if not first or first[0] > FIRST_FIRE * period:
        raise DividerError(f"{waves.origin}: Q0 has not fired by LO period {FIRST_FIRE}")

    # RATE
    found = {}
    errors = []
    for name in PHASES:
        rises = [t for t in edges[name].rises if start <= t <= stop]
        if len(rises) < 2:
            errors.append(100.0)
            continue
        measured = (len(rises) - 1) / (rises[-1] - rises[0])
        errors.append(100.0 * abs(measured / (rate / 2) - 1))
    found["ratio_error_pct"] = max(errors)
    if found["ratio_error_pct"] > 100 * RATE_SLACK:
        return found

    # ORDER: the rises of all phases, merged, cycle Q0, Q1, Q2, Q3 and never come together
    merged = sorted((t, index) for index, name in enumerate(PHASES) for t in edges[name].rises if start <= t <= stop)
    for (t0, k0), (t1, k1) in zip(merged, merged[1:]):
        if k1 != (k0 + 1) % len(PHASES) or t1 - t0 < TOGETHER * period:
            return found

    # DUTY at VDD/2, over whole phase periods
    duties = []
    for name in PHASES:
        rises = [t for t in edges[name].rises if start <= t <= stop]
        span = rises[-1] - rises[0]
        duties.append(100.0 * _high_time(waves.time, waves[name], mid, rises[0], rises[-1]) / span)
    found["duty_min_pct"] = min(duties)
    found["duty_max_pct"] = max(duties)

    # GAP at 0.45 V: each rise against the fall of the phase before it on the same LO edge
    low = {name: _crossings(waves.time, waves[name], GAP_LEVEL) for name in PHASES}
    gaps = []
    for index, name in enumerate(PHASES):
        before = low[PHASES[index - 1]].falls
        for rise in (t for t in low[name].rises if start <= t <= stop):
            nearest = min(before, key=lambda fall: abs(fall - rise), default=None)
            if nearest is None or abs(nearest - rise) > period / 4:
                raise DividerError(f"{waves.origin}: {name} rises at {rise * 1e9:.3f} ns with no fall of "
                                   f"{PHASES[index - 1]} on the same LO edge")
            gaps.append(rise - nearest)
    if not gaps:
        raise DividerError(f"{waves.origin}: no hand-over between phases in the judged periods")
    found["gap_ps"] = min(gaps) * 1e12
    return found


def rotates(waves, vdd, period, start, stop):
    """Within [start, stop] the phases rise through VDD/2 in the order Q0, Q1, Q2, Q3, none with another,
    and each as often as half the LO rate gives (one more where a rise falls on the window's edge)."""
    if not waves.time[0] <= start < stop <= waves.time[-1] * (1 + 1e-6):
        raise DividerError(f"{waves.origin}: window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
    merged = sorted((t, index) for index, name in enumerate(PHASES)
                    for t in _crossings(waves.time, waves[name], vdd / 2).rises if start <= t <= stop)
    expected = round((stop - start) / (2 * period))
    counts = [sum(1 for _, index in merged if index == phase) for phase in range(len(PHASES))]
    if expected < 1 or any(not expected <= count <= expected + 1 for count in counts):
        return False
    return all(k1 == (k0 + 1) % len(PHASES) and t1 - t0 >= TOGETHER * period
               for (t0, k0), (t1, k1) in zip(merged, merged[1:]))


def read(path):
    return measure.read_wrdata(path, ("lop",) + PHASES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shwind.bench.divider")
    parser.add_argument("--wave", help=f"default: $SIGNOFF_DIR/{WAVE}")
    parser.add_argument("--rate", type=float, help="LO rate in Hz; default $SIGNOFF_LO")
    parser.add_argument("--vdd", type=float, help="default $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        wave = args.wave or (Path(os.environ["SIGNOFF_DIR"]) / WAVE if "SIGNOFF_DIR" in os.environ else None)
        rate = args.rate if args.rate is not None else float(os.environ.get("SIGNOFF_LO", "nan"))
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if wave is None or not rate == rate or not vdd == vdd:
            raise DividerError("give the waveform, the LO rate and VDD, or run under signoff")
        for name, value in figures(read(wave), vdd, rate).items():
            print(f"{name} = {value:.6g}")
        return 0
    except (DividerError, MeasureError, OSError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
