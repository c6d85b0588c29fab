import os
import re
import subprocess
from pathlib import Path

import pytest

from shwind.characterise import functions, liberty, run, second
from test_liberty import TRISTATE as LINEAR_TRISTATE, at_model, write_library

ROOT = Path(__file__).parents[1]
CORNERS = run.corners(ROOT / "signoff" / "shwind.limits.toml")
TRISTATE = ("cmos_tinv_x1", "cmos_tinv_x2", "cmos_tbuf_x4")
SLEW_NS, LOAD_PF = 0.05, 0.01
ARC = re.compile(r"^(\S+) ([v^]) -> (\S+) (\S+)$")
FIGURE = re.compile(r"^(Delay|Slew) = (\S+)$")
# The output's transition in report_dcalc: a driven edge, an edge out of high impedance, or into it
DRIVEN = {"^": "rise", "v": "fall"}
ENABLED = {"Z1": "rise", "Z0": "fall"}


def within(timed, simulated):
    """Signoff's tolerance for a table against ngspice: 5% or 2 ps, whichever is larger."""
    return abs(timed - simulated) <= max(0.05 * abs(simulated), 2.0)


def dcalc_figures(report, edges=DRIVEN):
    """Delay and slew in ps of each output edge from report_dcalc, from the arcs whose output transition is a
    key of edges: exactly one to a rise and one to a fall, each with one delay and one slew, or it fails."""
    found = {}
    edge = None
    started = False
    for line in report.splitlines():
        line = line.strip()
        match = ARC.match(line)
        if match:
            started = True
            edge = edges.get(match.group(4))
            assert edge is None or f"{edge}_delay" not in found, f"two arcs to a {edge}:\n{report}"
            continue
        match = FIGURE.match(line)
        if match:
            assert started, f"a {match.group(1).lower()} before any arc:\n{report}"
            if edge is None:
                continue
            name = f"{edge}_{match.group(1).lower()}"
            assert name not in found, f"two figures {name}:\n{report}"
            found[name] = float(match.group(2)) * 1e3
    assert sorted(found) == sorted(second.STAGE_FIGURES), f"report_dcalc gave {sorted(found)}:\n{report}"
    return found


# ONE STAGE IN OPENSTA
# The cell alone, its other inputs tied or left as free ports, the timed input at a straight ramp and a port
# load on its output. OpenSTA adds the output pin's own capacitance to the net before it looks a table up.

def opensta_stage(folder, library_path, cell, pin, tied, edges=DRIVEN):
    output = cell.outputs[0].name
    free = [name for name in cell.inputs if name not in tied]
    ports = ", ".join([*[f".{name}({name})" for name in free],
                       *[f".{name}(1'b{value})" for name, value in tied.items()], f".{output}(Z)"])
    (folder / "stage.v").write_text(f"module stage ({', '.join(free)}, Z);\n  input {', '.join(free)};\n"
                                    f"  output Z;\n  {cell.name} dut ({ports});\nendmodule\n")
    (folder / "stage.tcl").write_text("\n".join([
        f"read_liberty {library_path}", "read_verilog stage.v", "link_design stage",
        f"set_input_transition {SLEW_NS} [get_ports {pin}]", f"set_load {LOAD_PF} [get_ports Z]",
        f"report_dcalc -from dut/{pin} -to dut/{output} -digits 6", ""]))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "stage.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    report = done.stdout + done.stderr
    assert done.returncode == 0, report
    assert "Warning" not in report and "Error" not in report, report
    return dcalc_figures(report, edges)


@pytest.fixture(scope="module")
def cells():
    return functions.read(ROOT / "cells" / "functions.toml", ROOT / "cells")


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
@pytest.mark.parametrize("name", TRISTATE)
@pytest.mark.parametrize("pin", ["A", "EN"])
def test_opensta_times_one_tristate_stage_as_the_extracted_cell(cells, name, corner, pin, tmp_path):
    cell = cells[name]
    netlists = ROOT / "build" / "extracted"
    assert (netlists / f"{name}.spice").is_file(), "run make extract first"
    library_path = ROOT / "lib" / f"shwind_{corner.name}.lib"
    if pin == "EN":
        timed = opensta_stage(tmp_path, library_path, cell, pin, {}, ENABLED)
        figures = second.enable_figures
    else:
        enable = next(arc for arc in functions.arcs(cell) if arc.kind == "three_state_enable")
        timed = opensta_stage(tmp_path, library_path, cell, pin,
                              {enable.pin: 1 if enable.sense == "positive_unate" else 0})
        figures = second.stage_figures
    simulated = figures(cell, pin, corner, netlists, tmp_path / "ngspice", os.environ["PDK_ROOT"], SLEW_NS, LOAD_PF)
    failed = [f"{figure}: OpenSTA {timed[figure]:.1f} ps, ngspice {simulated[figure]:.1f} ps"
              for figure in second.STAGE_FIGURES if not within(timed[figure], simulated[figure])]
    assert not failed


# THE INDEX THAT OPENSTA LOOKS UP
# Tables linear in load, with rise and fall capacitances of Z that differ, so that a table indexed by the
# other edge's capacitance, or by the external load alone, gives another delay.

def test_three_state_tables_are_indexed_by_external_load_plus_own_capacitance_of_their_edge(tmp_path):
    group = liberty.read(write_library(tmp_path / "char.lib", [LINEAR_TRISTATE]))
    pin = group.one("cell", "char_tinv").one("pin", "Z")
    own = {"rise": float(pin.attribute("rise_capacitance")), "fall": float(pin.attribute("fall_capacitance"))}
    assert own["rise"] != own["fall"]
    loads = run.LOADS_PF
    for timing in pin.all("timing") + pin.all("internal_power"):
        for table in timing.groups:
            edge = "rise" if "rise" in table.kind else "fall"
            _, index_2, _ = liberty.table(group, table)
            assert index_2 == pytest.approx([load + own[edge] for load in loads], abs=1e-9), table.kind
    assert float(pin.attribute("max_capacitance")) == pytest.approx(loads[-1] + min(own.values()))


def test_opensta_times_a_three_state_cell_at_its_external_load(tmp_path):
    path = write_library(tmp_path / "char.lib", [LINEAR_TRISTATE])
    timed = opensta_stage(tmp_path, path, LINEAR_TRISTATE, "A", {"EN": 1})
    assert timed == pytest.approx({"rise_delay": at_model(0.1) * 1e3, "fall_delay": at_model(0.2) * 1e3,
                                   "rise_slew": at_model(0.11) * 1e3, "fall_slew": at_model(0.21) * 1e3}, abs=1e-3)


def test_own_capacitance_of_each_edge():
    pin = liberty.parse('''library (x) { cell (c) { pin (Z) { capacitance : 3; rise_capacitance : 2;
        fall_capacitance : 4; } pin (Y) { capacitance : 5; } pin (X) { direction : output; } } }''').one("cell", "c")
    assert liberty.own_capacitance(pin.one("pin", "Z"), "cell_rise") == 2
    assert liberty.own_capacitance(pin.one("pin", "Z"), "fall_transition") == 4
    assert liberty.own_capacitance(pin.one("pin", "Z"), "rise_power") == 2
    assert liberty.own_capacitance(pin.one("pin", "Y"), "cell_fall") == 5
    assert liberty.own_capacitance(pin.one("pin", "X"), "cell_rise") == 0


# THE READERS OF THIS TEST

REPORT = """A ^ -> Z v
Table value = 0.0779
Delay = 0.0779
Table value = 0.0671
Slew = 0.0671
Driver waveform slew = 0.0671

A v -> Z ^
Delay = 0.0758
Slew = 0.0719
"""


ENABLE_REPORT = """EN v -> Z 0Z
Delay = 0.016336
Slew = 0.050903

EN ^ -> Z Z1
Delay = 0.088039
Slew = 0.050903

EN ^ -> Z Z0
Delay = 0.065138
Slew = 0.048733
"""


def test_dcalc_reader_takes_the_enable_arcs_and_leaves_the_disable_arcs():
    assert dcalc_figures(ENABLE_REPORT, ENABLED) == pytest.approx(
        {"rise_delay": 88.039, "rise_slew": 50.903, "fall_delay": 65.138, "fall_slew": 48.733})
    with pytest.raises(AssertionError):
        dcalc_figures(ENABLE_REPORT)


def test_dcalc_reader_takes_one_delay_and_slew_an_edge():
    expected = {"fall_delay": 77.9, "fall_slew": 67.1, "rise_delay": 75.8, "rise_slew": 71.9}
    assert dcalc_figures(REPORT) == pytest.approx(expected)
    swapped = "\n\n".join(reversed(REPORT.strip().split("\n\n")))
    assert dcalc_figures(swapped) == pytest.approx(expected)


@pytest.mark.parametrize("report", ["", REPORT.split("\n\n")[0], REPORT.replace("Delay = 0.0758", "Delay 0.0758"),
                                    REPORT.replace("A v -> Z ^", "A v -> Z v"),
                                    REPORT.replace("Slew = 0.0719\n", "Slew = 0.0719\nSlew = 0.0720\n"),
                                    "Delay = 0.0779\n" + REPORT,
                                    REPORT.replace("Delay = 0.0758", "Delay = 0.0758\nDelay = 0.0759")])
def test_dcalc_reader_refuses_a_short_or_garbled_report(report):
    with pytest.raises(AssertionError):
        dcalc_figures(report)


@pytest.mark.parametrize("timed, simulated, expected", [
    (105.0, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False),
    (22.0, 20.0, True), (22.01, 20.0, False), (17.99, 20.0, False)])
def test_tolerance_is_five_percent_or_two_ps(timed, simulated, expected):
    assert within(timed, simulated) is expected


@pytest.mark.parametrize("figures", [second.stage_figures, second.enable_figures])
def test_stage_figures_refuse_a_missing_netlist(cells, tmp_path, figures):
    pin = "A" if figures is second.stage_figures else "EN"
    with pytest.raises(second.CharacteriseError, match="no extracted netlist"):
        figures(cells["cmos_tinv_x1"], pin, CORNERS[0], tmp_path, tmp_path / "run", os.environ["PDK_ROOT"], SLEW_NS,
                LOAD_PF)


def test_enable_figures_refuse_a_pin_with_no_enable_arc(cells, tmp_path):
    with pytest.raises(second.CharacteriseError, match="no enable arc"):
        second.enable_figures(cells["cmos_tinv_x1"], "A", CORNERS[0], ROOT / "build" / "extracted", tmp_path,
                              os.environ["PDK_ROOT"], SLEW_NS, LOAD_PF)
