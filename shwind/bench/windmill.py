"""The windmill of kit cells, the bar for our divider, through the divider measurements."""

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
vrst rst 0 PWL(0 {vdd} {{ release }} {vdd} {{ release_end }} 0)
* ideal LO input gates: both internal LO lines held high while RST is high
blopi lopi 0 V = max(v(lop), v(rst))
blomi lomi 0 V = max(v(lom), v(rst))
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


def deck(corner, rate, netlists, models):
    ports = {}
    for cell in KIT.values():
        path = Path(netlists[cell])
        if not path.is_file():
            raise WindmillError(f"no extracted netlist {path}: run signoff extract on the kit cells")
        try:
            ports[cell] = subcircuit(path.read_text(), cell)[1]
        except FmaxError as error:
            raise WindmillError(f"{path}: {error}") from None
    period = 1 / rate
    release = RELEASE_PERIOD * period + period / 2 + period / 9 + RELEASE_AFTER
    return DECK.render(title=f"windmill of kit cells at {rate / 1e9:.1f} GHz LO, {corner.name}", models=models,
                       corner=corner, netlists=[str(Path(netlists[cell]).resolve()) for cell in KIT.values()],
                       period=f"{period:.9g}", release=f"{release:.6g}", release_end=f"{release + 10e-12:.6g}",
                       instances=instances(ports), phases=divider.PHASES, load=f"{LOAD:.4g}",
                       step=f"{period / STEPS:.4g}", stop=f"{divider.PERIODS * period * (1 + 1e-6):.9g}", wave=divider.WAVE,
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shwind.bench.windmill")
    parser.add_argument("--netlists", default=str(EXTRACTED))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/windmill/results.json")
    args = parser.parse_args(argv)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise WindmillError("PDK_ROOT is not set")
        models, init = str(characterise.models_lib(pdk_root)), characterise.spiceinit(pdk_root)
        bounds = limits(args.limits)
        netlists = {cell: Path(args.netlists) / f"{cell}.spice" for cell in KIT.values()}
        jobs = []
        for corner in characterise.corners(args.limits):
            for rate in RATES:
                name = f"{corner.name}_{rate / 1e9:.1f}g"
                job = characterise.Job(name, Path(args.folder) / name, deck(corner, rate, netlists, models),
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


if __name__ == "__main__":
    sys.exit(main())
