"""Figures of the routed test block, read from the logs and reports of OpenROAD-flow-scripts."""

import re
from dataclasses import dataclass
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "shwind_block"
VARIANT = "base"

# The flow's stages by the digit that starts each log's name
STAGES = {"1": "synth", "2": "floorplan", "3": "place", "4": "cts", "5": "route", "6": "finish"}

ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.")
CELL_COUNT = re.compile(r"^\s+(Fill cell|Total)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")
DESIGN_AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$")
WORST_SLACK = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")


class BlockError(Exception):
    pass


@dataclass
class Figures:
    instances: int              # placed cells, fill and decap left out
    fill: int
    area_um2: float
    utilisation: float          # percent of the core
    worst_slack_ns: float
    drc: int
    stage_seconds: dict

    @property
    def total_seconds(self):
        return sum(self.stage_seconds.values())


def _lines(path):
    if not path.is_file():
        raise BlockError(f"no {path}")
    return path.read_text(errors="replace").splitlines()


def _marked(path, marker):
    """The lines of a file that carry a marker. A line with the marker that the caller's pattern
    then refuses is garbled, which is why the marker is looser than the pattern."""
    found = [line for line in _lines(path) if marker in line]
    if not found:
        raise BlockError(f"{path}: no line with '{marker}'")
    return found


def _match(path, marker, pattern, line):
    matched = pattern.match(line)
    if not matched:
        raise BlockError(f"{path}: garbled '{marker}' line: {line.strip()}")
    return matched


def elapsed(path):
    line = _marked(path, "Elapsed time:")[-1]
    hours, minutes, seconds = _match(path, "Elapsed time:", ELAPSED, line).groups()
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


def stage_seconds(logs):
    logs = Path(logs)
    seconds = {name: 0.0 for name in STAGES.values()}
    seen = set()
    for path in sorted(logs.glob("[1-6]_*.log")):
        stage = STAGES[path.name[0]]
        seconds[stage] += elapsed(path)
        seen.add(stage)
    missing = [name for name in STAGES.values() if name not in seen]
    if missing:
        raise BlockError(f"{logs}: no log of stage {', '.join(missing)}")
    return seconds


def cell_counts(path):
    lines = _lines(path)
    starts = [index for index, line in enumerate(lines) if "Cell type report:" in line]
    if not starts:
        raise BlockError(f"{path}: no cell type report")
    counts = {}
    for line in lines[starts[-1] + 1:]:
        label = line.strip().split("  ")[0]
        if label in ("Fill cell", "Total"):
            counts[label] = int(_match(path, label, CELL_COUNT, line).group(2))
        if label == "Total":
            break
    for label in ("Fill cell", "Total"):
        if label not in counts:
            raise BlockError(f"{path}: no '{label}' row in the cell type report")
    return counts["Total"] - counts["Fill cell"], counts["Fill cell"]


def design_area(path):
    line = _marked(path, "Design area")[-1]
    area, utilisation = _match(path, "Design area", DESIGN_AREA, line).groups()
    return float(area), float(utilisation)


def worst_slack(path):
    line = _marked(path, "worst slack max")[-1]
    return float(_match(path, "worst slack max", WORST_SLACK, line).group(1))


def drc_count(path):
    """Violations after the router's last iteration."""
    line = _marked(path, "Number of violations")[-1]
    return int(_match(path, "Number of violations", VIOLATIONS, line).group(1))


def figures(logs, reports):
    logs, reports = Path(logs), Path(reports)
    instances, fill = cell_counts(logs / "6_report.log")
    area, utilisation = design_area(logs / "6_report.log")
    return Figures(instances=instances, fill=fill, area_um2=area, utilisation=utilisation,
                   worst_slack_ns=worst_slack(reports / "6_finish.rpt"),
                   drc=drc_count(logs / "5_2_route.log"), stage_seconds=stage_seconds(logs))


def folders(work, platform=PLATFORM, design=DESIGN, variant=VARIANT):
    work = Path(work)
    return work / "logs" / platform / design / variant, work / "reports" / platform / design / variant


def judge(result):
    """The reasons a routed block fails, none when it passes."""
    reasons = []
    if result.drc:
        reasons.append(f"{result.drc} detailed-routing DRC violation{'s' if result.drc > 1 else ''}")
    if result.worst_slack_ns < 0:
        reasons.append(f"worst setup slack {result.worst_slack_ns:.2f} ns")
    return reasons


def table(result):
    rows = [("instances, fill left out", f"{result.instances}"),
            ("fill and decap cells", f"{result.fill}"),
            ("cell area", f"{result.area_um2:.0f} um2"),
            ("utilisation", f"{result.utilisation:g}%"),
            ("worst setup slack", f"{result.worst_slack_ns:.2f} ns"),
            ("detailed-routing DRC", f"{result.drc}")]
    rows += [(f"{stage} time", f"{seconds:.1f} s") for stage, seconds in result.stage_seconds.items()]
    rows.append(("total time", f"{result.total_seconds:.1f} s"))
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)
