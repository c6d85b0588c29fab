"""Windmill dividers of kit cells and of our extracted units, through the divider measurements."""

import argparse
import json
import os
import sys
import tomllib
from pathlib import Path

import jinja2

from ..characterise import run as characterise
from ..characterise.run import CharacteriseError
from . import divider
from .divider import DividerError
from .fmax import FmaxError, subcircuit

EXTRACTED = Path("build/extracted")
LIMITS = "signoff/shwind.limits.toml"
FOLDER = Path("build/windmill")
LOAD = 10e-15
STEPS = 400                     # time steps an LO period
RATES = [round(1.0e9 + 0.1e9 * k, 1) for k in range(26)]     # 1.0 to 3.5 GHz
RELEASE_PERIOD = 2              # RST falls just after the rising edge of LOM in this LO period
RELEASE_AFTER = 5e-12

# Unit i: E = NOR(R, EN), EN = NOR(S, E), Q = NOR(LO, E), with S = Q(i+1) and R = Q(i-1). RST enters the
# NOR that drives E in the lead unit (armed) and the NOR that drives EN in the others (disarmed).
KIT = {"latch": "sg13g2_nor2_1", "reset": "sg13g2_nor3_1", "output": "sg13g2_nor2_2"}
UNITS = {"lead": "cmos_wmlead_x1", "unit": "cmos_wmunit_x1"}
DESIGNS = {"kit": KIT, "ours": UNITS}

DECK = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True).from_string("""\
* {{ title }}
.lib {{ models }} mos_{{ corner.process }}
.temp {{ corner.temp }}
{%- for netlist in netlists %}
.include "{{ netlist }}"
{%- endfor %}
.param vdd={{ corner.vdd }} T={{ period }} tr={T/9}
vvdd vdd 0 {vdd}
vvss vss 0 0
vp lop 0 PULSE(0 {vdd} 0 {tr} {tr} {T/2-tr} {T})
vm lom 0 PULSE({vdd} 0 0 {tr} {tr} {T/2-tr} {T})
vrst rst 0 {{ rst }}
vhold hold 0 PWL(0 {vdd} {{ release }} {vdd} {{ release_end }} 0)
* ideal LO input gates: both internal LO lines held high until the release
blopi lopi 0 V = max(v(lop), v(hold))
blomi lomi 0 V = max(v(lom), v(hold))
{%- for line in ics %}
{{ line }}
{%- endfor %}
{%- for line in instances %}
{{ line }}
{%- endfor %}
{%- for phase in phases %}
cl{{ phase }} {{ phase }} 0 {{ load }}
{%- endfor %}
.control
tran {{ step }} {{ stop }}
wrdata {{ wave }} v(lop) v(q0) v(q1) v(q2) v(q3)
echo "{{ done }}"
quit
.endc
.end
""")


class WindmillError(Exception):
    pass


def _wire(ports, nets, cell):
    if sorted(ports) != sorted(nets):
        raise WindmillError(f"{cell}: ports {ports} against the bench's {sorted(nets)}")
    return " ".join(nets[port] for port in ports) + f" {cell}"


def instances(ports):
    """The four units of kit cells, each line an instance."""
    lines = []
    for unit in range(4):
        e, en, q = f"e{unit}", f"en{unit}", f"q{unit}"
        set_by, reset_by = f"q{(unit + 1) % 4}", f"q{(unit - 1) % 4}"
        lo = "lomi" if unit % 2 == 0 else "lopi"
        power = {"VDD": "vdd", "VSS": "vss"}
        if unit == 0:
            lines.append(f"xe{unit} " + _wire(ports[KIT["reset"]], {"A": reset_by, "B": en, "C": "rst", "Y": e,
                                                                 **power}, KIT["reset"]))
            lines.append(f"xen{unit} " + _wire(ports[KIT["latch"]], {"A": set_by, "B": e, "Y": en, **power},
                                               KIT["latch"]))
        else:
            lines.append(f"xe{unit} " + _wire(ports[KIT["latch"]], {"A": reset_by, "B": en, "Y": e, **power},
                                              KIT["latch"]))
            lines.append(f"xen{unit} " + _wire(ports[KIT["reset"]], {"A": set_by, "B": e, "C": "rst", "Y": en,
                                                                  **power}, KIT["reset"]))
        lines.append(f"xq{unit} " + _wire(ports[KIT["output"]], {"A": lo, "B": e, "Y": q, **power}, KIT["output"]))
    return lines


def unit_instances(ports):
    """Our preview: the lead unit and three plain units, wired ideally."""
    lines = []
    for unit in range(4):
        cell = UNITS["lead"] if unit == 0 else UNITS["unit"]
        nets = {"LO": "lomi" if unit % 2 == 0 else "lopi", "S": f"q{(unit + 1) % 4}", "R": f"q{(unit - 1) % 4}",
                "RST": "rst", "Q": f"q{unit}", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"xu{unit} " + _wire(ports[cell], nets, cell))
    return lines


def deck(corner, rate, netlists, models, design="kit", release=None, reset=True, state=None, periods=None):
    """A run of periods LO periods (the divider's 24 unless given). RST and the LO hold fall together at
    release, by default just after the rising edge of LOM in LO period RELEASE_PERIOD; with reset off, RST
    stays low and only the LO lines are held. state sets E0..E3 with .ic, each EN its complement."""
    cells = DESIGNS[design]
    ports = {}
    for cell in cells.values():
        path = Path(netlists[cell])
        if not path.is_file():
            raise WindmillError(f"no extracted netlist {path}: run signoff extract on the kit cells")
        try:
            ports[cell] = subcircuit(path.read_text(), cell)[1]
        except FmaxError as error:
            raise WindmillError(f"{path}: {error}") from None
    period = 1 / rate
    if release is None:
        release = RELEASE_PERIOD * period + period / 2 + period / 9 + RELEASE_AFTER
    periods = periods or divider.PERIODS
    lines = instances(ports) if design == "kit" else unit_instances(ports)
    ics = []
    if state is not None:
        for unit, bit in enumerate(state):
            if design == "kit":
                e, en = f"e{unit}", f"en{unit}"
            else:
                e, en = f"xu{unit}.e", f"xu{unit}.en"
            ics.append(f".ic v({e})={corner.vdd * bit:g} v({en})={corner.vdd * (1 - bit):g}")
    rst = (f"PWL(0 {{vdd}} {release:.6g} {{vdd}} {release + 10e-12:.6g} 0)" if reset else "DC 0")
    return DECK.render(title=f"windmill of {design} cells at {rate / 1e9:.1f} GHz LO, {corner.name}", models=models,
                       corner=corner, netlists=[str(Path(netlists[cell]).resolve()) for cell in cells.values()],
                       period=f"{period:.9g}", release=f"{release:.6g}", release_end=f"{release + 10e-12:.6g}",
                       instances=lines, rst=rst, ics=ics, phases=divider.PHASES, load=f"{LOAD:.4g}",
                       step=f"{period / STEPS:.4g}", stop=f"{periods * period * (1 + 1e-6):.9g}", wave=divider.WAVE,
                       done=characterise.DONE)


def limits(path=LIMITS, bench="divider_cmos"):
    """The bounds of each divider figure in the specification: figure -> (min, max)."""
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for row in table.get("spec", []):
        bench_name, _, figure = row.get("figure", "").partition(".")
        if bench_name != bench:
            continue
        low, high = found.get(figure, (None, None))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        found[figure] = (low, high)
    needed = {"ratio_error_pct", "duty_min_pct", "duty_max_pct", "gap_ps"}
    if set(found) != needed:
        raise WindmillError(f"{path}: divider figures {sorted(found)}, not {sorted(needed)}")
    return found


def holds(figures, bounds):
    """Every bounded figure is printed and within its bounds; a figure left out fails its row."""
    for name, (low, high) in bounds.items():
        if name not in figures:
            return False
        if low is not None and figures[name] < low or high is not None and figures[name] > high:
            return False
    return True


def highest(results):
    """The highest rate that holds, from (rate, holds) pairs in any order, and the rates below it that
    fail; None when none holds."""
    passing = [rate for rate, good in results if good]
    if not passing:
        return None, []
    top = max(passing)
    return top, sorted(rate for rate, good in results if not good and rate < top)


STARTUP_RATE = 2e9
STARTUP_AFTER = 12              # LO periods run after the release
STARTUP_JUDGED = 4              # the last ones, which must rotate


def startup_cases(rate=STARTUP_RATE):
    """The plan's start-up case: reset from each of the sixteen latch states set with .ic, released just
    after a rising edge of LOM, then from the state 0000 released at eight phases of one LO period."""
    period = 1 / rate
    cases = []
    for number in range(16):
        state = [(number >> unit) & 1 for unit in range(4)]
        release = RELEASE_PERIOD * period + period / 2 + period / 9 + RELEASE_AFTER
        cases.append({"name": "state_" + "".join(str(bit) for bit in state), "state": state, "reset": True,
                      "release": release})
    for step in range(8):
        cases.append({"name": f"release_{step}_8", "state": [0, 0, 0, 0], "reset": True,
                      "release": RELEASE_PERIOD * period + step * period / 8})
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shwind.bench.windmill")
    parser.add_argument("--netlists", default=str(EXTRACTED))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--design", choices=sorted(DESIGNS), default="kit",
                        help="kit cells, or our extracted lead unit and three units")
    parser.add_argument("--out", help="default: FOLDER/DESIGN/results.json")
    parser.add_argument("--startup", action="store_true", help="the 24 start-up runs instead of the rates")
    parser.add_argument("--startup-rate", type=float, default=STARTUP_RATE, help="LO rate of the start-up runs, Hz")
    args = parser.parse_args(argv)
    args.folder = str(Path(args.folder) / args.design)
    args.out = args.out or str(Path(args.folder) / "results.json")
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise WindmillError("PDK_ROOT is not set")
        models, init = str(characterise.models_lib(pdk_root)), characterise.spiceinit(pdk_root)
        bounds = limits(args.limits)
        netlists = {cell: Path(args.netlists) / f"{cell}.spice" for cell in DESIGNS[args.design].values()}
        if args.startup:
            return startup(args, netlists, models, init, args.startup_rate)
        jobs = []
        for corner in characterise.corners(args.limits):
            for rate in RATES:
                name = f"{corner.name}_{rate / 1e9:.1f}g"
                job = characterise.Job(name, Path(args.folder) / name, deck(corner, rate, netlists, models, args.design),
                                       [divider.WAVE], init)
                job.extra = {"corner": corner, "rate": rate}
                jobs.append(job)
        characterise.run_all(jobs, args.jobs, report=lambda text: None)
        found = {}
        for job in jobs:
            corner, rate = job.extra["corner"], job.extra["rate"]
            try:
                figures = divider.figures(divider.read(job.folder / divider.WAVE), corner.vdd, rate)
            except DividerError as error:
                figures = {"error": str(error)}
            found.setdefault(corner.name, []).append({"rate": rate, **figures, "holds": holds(figures, bounds)})
        summary = {}
        for corner, rows in found.items():
            top, holes = highest([(row["rate"], row["holds"]) for row in rows])
            summary[corner] = {"highest_rate": top, "failing_below": holes, "runs": rows}
            print(f"{corner}: highest LO rate that holds the specification: "
                  + (f"{top / 1e9:.1f} GHz" if top else "none")
                  + (f", failing below it at {', '.join(f'{r / 1e9:.1f}' for r in holes)} GHz" if holes else ""))
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(json.dumps(summary, indent=2) + "\n")
        return 0
    except (WindmillError, CharacteriseError, OSError, ValueError) as error:
        print(f"windmill: {error}", file=sys.stderr)
        return 1


def startup(args, netlists, models, init, rate=STARTUP_RATE):
    period = 1 / rate
    jobs = []
    for corner in characterise.corners(args.limits):
        for case in startup_cases(rate):
            periods = int(case["release"] / period) + 1 + STARTUP_AFTER
            name = f"startup_{rate / 1e9:g}g_{corner.name}_{case['name']}"
            text = deck(corner, rate, netlists, models, args.design, case["release"], case["reset"], case["state"],
                        periods)
            job = characterise.Job(name, Path(args.folder) / name, text, [divider.WAVE], init)
            job.extra = {"corner": corner, "case": case, "stop": periods * period}
            jobs.append(job)
    characterise.run_all(jobs, args.jobs, report=lambda text: None)
    found = {}
    for job in jobs:
        corner, stop = job.extra["corner"], job.extra["stop"]
        waves = divider.read(job.folder / divider.WAVE)
        good = divider.rotates(waves, corner.vdd, period, stop - STARTUP_JUDGED * period, stop)
        found.setdefault(corner.name, {})[job.extra["case"]["name"]] = good
    for corner, cases in found.items():
        bad = sorted(name for name, good in cases.items() if not good)
        print(f"{corner}: {len(cases) - len(bad)} of {len(cases)} start-up runs end in the correct rotation"
              + (f"; not: {', '.join(bad)}" if bad else ""))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).with_name(f"startup_{rate / 1e9:g}g.json").write_text(json.dumps(found, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
