"""The fmax fixture of the tri-state cells at schematic level, and the criterion that judges its output."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy

from ..characterise import measure, run as characterise
from ..characterise.measure import MeasureError


class FmaxError(Exception):
    pass


class WaveformError(FmaxError):
    pass


# CRITERION
HIGH = 0.9          # of VDD, every cycle rises above it
LOW = 0.1           # of VDD, every cycle falls below it
MIDDLE = 0.5        # of VDD, the high time is the time above it
FLAT_TOP = 0.2      # least time above HIGH, as a share of the high time
OVERSHOOT = 0.1     # of VDD, above VDD or below ground
# A flat top of exactly FLAT_TOP comes out of the interpolated crossings a few ulp either side of it,
# so the comparison allows for that.
ROUNDING = 1e-9


@dataclass
class Cycle:
    start: float
    end: float
    high: float         # greatest level, share of VDD
    low: float          # least level, share of VDD
    high_time: float    # s above MIDDLE
    flat_time: float    # s above HIGH
    reason: str = ""

    @property
    def flat_top(self):
        return self.flat_time / self.high_time if self.high_time > 0 else 0.0

    @property
    def overshoot(self):
        return max(0.0, self.high - 1.0)

    @property
    def undershoot(self):
        return max(0.0, -self.low)


@dataclass
class Verdict:
    cycles: list = field(default_factory=list)

    @property
    def passed(self):
        return all(not cycle.reason for cycle in self.cycles)

    @property
    def reason(self):
        for index, cycle in enumerate(self.cycles, 1):
            if cycle.reason:
                return f"cycle {index} of {len(self.cycles)} at {cycle.start * 1e9:.3f} ns: {cycle.reason}"
        return ""

    @property
    def least_high(self):
        return min(cycle.high for cycle in self.cycles)

    @property
    def greatest_low(self):
        return max(cycle.low for cycle in self.cycles)

    @property
    def least_flat_top(self):
        return min(cycle.flat_top for cycle in self.cycles)

    @property
    def greatest_overshoot(self):
        return max(cycle.overshoot for cycle in self.cycles)

    @property
    def greatest_undershoot(self):
        return max(cycle.undershoot for cycle in self.cycles)

    def summary(self):
        return {"passed": self.passed, "reason": self.reason, "least_high_pct": 100 * self.least_high,
                "greatest_low_pct": 100 * self.greatest_low, "least_flat_top_pct": 100 * self.least_flat_top,
                "greatest_overshoot_pct": 100 * self.greatest_overshoot,
                "greatest_undershoot_pct": 100 * self.greatest_undershoot,
                "cycles": [{"start_s": cycle.start, "high_pct": 100 * cycle.high, "low_pct": 100 * cycle.low,
                            "high_time_s": cycle.high_time, "flat_top_pct": 100 * cycle.flat_top,
                            "reason": cycle.reason} for cycle in self.cycles]}


def _checked(times, volts, origin="waveform"):
    times = numpy.asarray(times, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape:
        raise WaveformError(f"{origin}: {times.size} times for {volts.size} values")
    if len(times) < 2:
        raise WaveformError(f"{origin}: {len(times)} time points")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(volts))):
        raise WaveformError(f"{origin}: not finite")
    if numpy.any(numpy.diff(times) < 0):
        raise WaveformError(f"{origin}: time runs backwards")
    return times, volts


def _window(times, volts, start, end):
    inside = (times > start) & (times < end)
    ends = numpy.interp([start, end], times, volts)
    return (numpy.concatenate(([start], times[inside], [end])),
            numpy.concatenate((ends[:1], volts[inside], ends[1:])))


def time_above(times, volts, level):
    """Time a piecewise linear waveform spends above level."""
    span = numpy.diff(times)
    before, after = volts[:-1], volts[1:]
    total = span[(before > level) & (after > level)].sum()
    crossing = (before > level) != (after > level)
    top = numpy.maximum(before, after)[crossing]
    swing = numpy.abs(after - before)[crossing]
    return float(total + (span[crossing] * (top - level) / swing).sum())


def _crossings(times, volts, level, rising):
    above = volts > level
    edges = numpy.nonzero((above[1:] & ~above[:-1]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - volts[edges]) / (volts[edges + 1] - volts[edges])
    return times[edges] + share * (times[edges + 1] - times[edges])


def _low_middle(times, volts, level, after):
    """Middle of the first low part after a time, from a fall through level to the next rise."""
    falls = _crossings(times, volts, level, False)
    falls = falls[falls >= after]
    if not len(falls):
        return None
    rises = _crossings(times, volts, level, True)
    rises = rises[rises > falls[0]]
    return (falls[0] + rises[0]) / 2 if len(rises) else None


def _fault(cycle):
    if cycle.high > 1 + OVERSHOOT:
        return f"overshoot to {100 * cycle.high:.2f}% of VDD, over {100 * (1 + OVERSHOOT):.0f}%"
    if cycle.low < -OVERSHOOT:
        return f"undershoot to {100 * cycle.low:.2f}% of VDD, under {-100 * OVERSHOOT:.0f}%"
    if cycle.high <= HIGH:
        return f"high level {100 * cycle.high:.2f}% of VDD, not above {100 * HIGH:.0f}%"
    if cycle.low >= LOW:
        return f"low level {100 * cycle.low:.2f}% of VDD, not below {100 * LOW:.0f}%"
    if cycle.flat_top < FLAT_TOP - ROUNDING:
        return f"flat top {100 * cycle.flat_top:.2f}% of the high time, under {100 * FLAT_TOP:.0f}%"
    return ""


def judge(times, volts, vdd, period, cycles=4):
    """The last whole cycles of an output against the criterion. Each cycle runs one period from the
    middle of a low part of the output, so that a late output keeps its whole high part in one cycle."""
    times, volts = _checked(times, volts)
    if vdd <= 0 or period <= 0 or cycles < 1:
        raise FmaxError(f"VDD {vdd:g} V, period {period:g} s and {cycles} cycles: each must be positive")
    span = times[-1] - cycles * period
    if span - period < times[0] - ROUNDING * period:
        raise WaveformError(f"the waveform holds {(times[-1] - times[0]) / period:.2f} periods, "
                            f"fewer than the {cycles + 1} that {cycles} judged cycles need")

    # Cycle boundaries
    # An output that never crosses VDD/2 both ways has no low part, and fails on its levels in any window.
    middle = _low_middle(times, volts, MIDDLE * vdd, span - period)
    phase = period if middle is None else (middle - span) % period
    first = max(times[0], span - period + phase)

    verdict = Verdict()
    for index in range(cycles):
        start = first + index * period
        window_times, window_volts = _window(times, volts, start, start + period)
        cycle = Cycle(start, start + period, float(window_volts.max()) / vdd, float(window_volts.min()) / vdd,
                      time_above(window_times, window_volts, MIDDLE * vdd),
                      time_above(window_times, window_volts, HIGH * vdd))
        cycle.reason = _fault(cycle)
        verdict.cycles.append(cycle)
    return verdict


# WAVEFORM FILES

def read_wrdata(path, names, until=None):
    """Time and the named vectors from an ngspice wrdata file, read by the characteriser's reader. A
    missing, empty or garbled file fails, and so does one that ends before the time until."""
    try:
        waves = measure.read_wrdata(path, names)
    except (MeasureError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: {error}") from None
    for values in waves.vectors.values():
        _checked(waves.time, values, str(path))
    if until is not None and waves.time[-1] < until * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {waves.time[-1]:.6g} s, before {until:.6g} s")
    return waves.time, waves.vectors


# CELLS AND THEIR KIT PARTNERS

@dataclass(frozen=True)
class TriState:
    """Pins of a tri-state cell and the data ties of its two copies: the first copy drives while LOP is
    high and the second while LOM is high."""
    enable: str
    data: str
    output: str
    enabled: int        # the enable level that turns the driver on
    ties: tuple         # data levels of the LOP copy and the LOM copy
    supplies: tuple = ("VDD", "VSS")


# Each LOP copy drives Z high. The kit's cells are enabled by TE_B low, so their LOP copy takes TE_B
# from LOM.
TRISTATES = {
    "cmos_tinv_x1": TriState("EN", "A", "Z", 1, (0, 1)),
    "cmos_tinv_x2": TriState("EN", "A", "Z", 1, (0, 1)),
    "cmos_tbuf_x4": TriState("EN", "A", "Z", 1, (1, 0)),
    "draft_tbuf_x4": TriState("EN", "A", "Z", 1, (1, 0)),
    "draft_tbuf_x4_predriver": TriState("EN", "A", "Z", 1, (1, 0)),
    "sg13g2_einvn_2": TriState("TE_B", "A", "Z", 0, (0, 1)),
    "sg13g2_ebufn_2": TriState("TE_B", "A", "Z", 0, (1, 0)),
    "sg13g2_ebufn_4": TriState("TE_B", "A", "Z", 0, (1, 0)),
}


def copies(ports, tristate):
    """The nets on the ports of the two copies."""
    if set(tristate.ties) != {0, 1}:
        raise FmaxError(f"data ties {tristate.ties} leave the node at one level")
    found = []
    for own, other, tie in (("lop", "lom", tristate.ties[0]), ("lom", "lop", tristate.ties[1])):
        nets = {tristate.enable: own if tristate.enabled else other, tristate.data: "vdd" if tie else "vss",
                tristate.output: "z", tristate.supplies[0]: "vdd", tristate.supplies[1]: "vss"}
        unknown = sorted(set(nets) - set(ports))
        if unknown:
            raise FmaxError(f"pins {', '.join(unknown)} are not ports of the cell ({' '.join(ports)})")
        loose = [port for port in ports if port not in nets]
        if loose:
            raise FmaxError(f"ports {', '.join(loose)} have no net in the fixture")
        found.append([nets[port] for port in ports])
    return found


# SUBCIRCUITS
KIT_CELLS = "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "{root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def subcircuit(text, name):
    """The .subckt block of one cell from a netlist's text, and its ports."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            break
    else:
        raise FmaxError(f"no subcircuit {name}")
    for end in range(index + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            ports = [port for port in fields[2:] if "=" not in port]
            return "\n".join(lines[index:end + 1]) + "\n", ports
    raise FmaxError(f"subcircuit {name} has no .ends")


def netlist_of(cell, netlist=None, cells="cells", pdk_root=None):
    """The netlist text that holds a cell: the given file, the kit's cell library or our schematic."""
    if netlist is None:
        if cell.startswith("sg13g2_"):
            netlist = KIT_CELLS.format(root=pdk_root)
        else:
            netlist = Path(cells) / f"{cell}.spice"
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FmaxError(f"no netlist {netlist}")
    return netlist.read_text()


# FIXTURE
LOAD = 10e-15
PERIODS = 8
JUDGED = 4
STEPS = 500         # time steps a period at the least, about 55 on each LO edge
TIMEOUT = 600       # s
WAVE = "wave.txt"
VERDICT = "verdict.json"
DONE = "fmax: done"
# Only these are cleared from a run folder, which may be one that holds other files
OUTPUTS = (".spiceinit", "deck.cir", "ngspice.log", WAVE, VERDICT)

# The LO edges are PULSE ramps of one ninth of the period from rail to rail, as in
# benches/probe_output_nor.cir, so that 10 to 90% takes 0.8 of that.
DECK = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True).from_string("""\
* {{ title }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
{{ subcircuit -}}
.param vdd={{ corner.vdd }} T={{ period }} tr={T/9}
VDD vdd 0 {vdd}
VSS vss 0 0
VP lop 0 PULSE(0 {vdd} 0 {tr} {tr} {T/2-tr} {T})
VM lom 0 PULSE({vdd} 0 0 {tr} {tr} {T/2-tr} {T})
XP {{ copies[0]|join(" ") }} {{ cell }}
XM {{ copies[1]|join(" ") }} {{ cell }}
CL z 0 {{ load }}
.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata {{ wave }} v(z) v(lop)
echo "{{ done }}"
quit
.endc
.end
""")


@dataclass(frozen=True)
class Fixture:
    deck: str
    period: float
    stop: float


def fixture(cell, text, tristate, corner, rate, periods=PERIODS, load=LOAD):
    if rate <= 0:
        raise FmaxError(f"LO rate {rate:g} Hz")
    block, ports = subcircuit(text, cell)
    period = f"{1 / rate:.6g}"
    stop = f"{periods / rate:.6g}"
    deck = DECK.render(title=f"fmax of {cell}: two copies on one {load * 1e15:g} fF node, {rate / 1e9:g} GHz LO "
                             f"at {corner.name}", corner=corner, subcircuit=block, period=period, cell=cell,
                       copies=copies(ports, tristate), load=f"{load:.6g}", step=f"{1 / rate / STEPS:.4g}",
                       stop=stop, wave=WAVE, done=DONE)
    return Fixture(deck, float(period), float(stop))


def execute(folder, deck="deck.cir", ngspice="ngspice", timeout=TIMEOUT):
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True, env=environment,
                              timeout=timeout)
    except FileNotFoundError:
        raise FmaxError(f"{ngspice} not found") from None
    except subprocess.TimeoutExpired:
        raise FmaxError(f"{folder}: ngspice still running after {timeout} s") from None
    log = done.stdout + done.stderr
    (Path(folder) / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise FmaxError(f"{folder}: ngspice exited with {done.returncode}, see ngspice.log")
    if DONE not in done.stdout:
        raise FmaxError(f"{folder}: ngspice stopped before the end, see ngspice.log")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise FmaxError(f"{folder}: {line.strip()}")
    return log


def corner_named(name, limits="signoff/shwind.limits.toml"):
    try:
        found = {corner.name: corner for corner in characterise.corners(limits)}
    except characterise.CharacteriseError as error:
        raise FmaxError(str(error)) from None
    if name not in found:
        raise FmaxError(f"no corner {name} in {limits} ({', '.join(found)})")
    return found[name]


def default_folder(cell, corner, rate):
    return Path("build") / "fmax" / f"{cell}_{corner.name}_{rate / 1e9:g}g"


def run(cell, corner, rate, folder=None, netlist=None, cells="cells", pdk_root=None, ngspice="ngspice",
        periods=PERIODS, judged=JUDGED, load=LOAD, timeout=TIMEOUT):
    """Writes the fixture of one cell in its own folder, runs it and judges the last cycles."""
    if isinstance(corner, str):
        corner = corner_named(corner)
    if cell not in TRISTATES:
        raise FmaxError(f"{cell} is not in the tri-state table")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FmaxError("PDK_ROOT is not set")
    spiceinit = Path(SPICEINIT.format(root=pdk_root))
    if not spiceinit.is_file():
        raise FmaxError(f"no {spiceinit}")
    setup = fixture(cell, netlist_of(cell, netlist, cells, pdk_root), TRISTATES[cell], corner, rate, periods, load)

    folder = Path(folder or default_folder(cell, corner, rate))
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "deck.cir").write_text(setup.deck)
    execute(folder, "deck.cir", ngspice, timeout)

    times, vectors = read_wrdata(folder / WAVE, ("z", "lop"), until=setup.stop)
    return judge(times, vectors["z"], corner.vdd, setup.period, judged)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shwind.bench.fmax",
                                     description="Tri-state fmax fixture of one cell at one corner and LO rate.")
    parser.add_argument("cell", choices=sorted(TRISTATES))
    parser.add_argument("--corner", required=True, help="a corner of the limits file")
    parser.add_argument("--rate", required=True, type=float, help="LO rate in Hz")
    parser.add_argument("--folder", help="run folder, build/fmax/CELL_CORNER_RATE if not given")
    parser.add_argument("--netlist", help="netlist holding the cell, in place of cells/CELL.spice or the kit's")
    parser.add_argument("--limits", default="signoff/shwind.limits.toml")
    args = parser.parse_args(argv)
    try:
        corner = corner_named(args.corner, args.limits)
        folder = Path(args.folder or default_folder(args.cell, corner, args.rate))
        verdict = run(args.cell, corner, args.rate, folder, args.netlist)
    except (FmaxError, OSError) as error:
        print(f"fmax: {error}", file=sys.stderr)
        return 2
    summary = verdict.summary()
    summary.update(cell=args.cell, corner=corner.name, rate_hz=args.rate, netlist=args.netlist)
    (folder / VERDICT).write_text(json.dumps(summary, indent=1) + "\n")
    print(f"{args.cell} {corner.name} {args.rate / 1e9:g} GHz: {'pass' if verdict.passed else 'fail'}, "
          f"least high {summary['least_high_pct']:.1f}%, greatest low {summary['greatest_low_pct']:.1f}%, "
          f"least flat top {summary['least_flat_top_pct']:.1f}%"
          + (f", {verdict.reason}" if verdict.reason else ""))
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
