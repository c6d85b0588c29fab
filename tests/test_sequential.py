"""The sequential cells' views: the latch in the functions file, its arcs, pulse widths, recovery and removal,
leakage states, Liberty and Verilog."""

from pathlib import Path

import numpy
import pytest

from shwind.characterise import constraints, functions, liberty, library, run, verilog
from shwind.characterise.functions import FunctionError
from shwind.characterise.measure import MeasureError
from shwind.characterise.run import CharacteriseError, Job
from test_liberty import opensta

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.2

FUNCTIONS = """
[char_srlatch.latch]
clear = "R"
preset = "S"
clear_preset_var1 = "L"
clear_preset_var2 = "L"
nets = {IQ = "Q", IQN = "QN"}

[char_srlatch.Q]
function = "IQ"

[char_srlatch.QN]
function = "IQN"

[char_unit.latch]
clear = "R"
preset = "S | RST"
clear_preset_var1 = "L"
clear_preset_var2 = "L"
nets = {IQ = "E", IQN = "EN"}
recovery = {RST = "LO"}

[char_unit.Q]
function = "!(LO | IQ)"
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "functions.toml"
    path.write_text(FUNCTIONS)
    return functions.read(path, CASES)


def summary(arcs):
    return [(arc.output, arc.pin, arc.kind, arc.sense, arc.sides) for arc in arcs]


# THE LATCH

def test_read_latch(cells):
    latch = cells["char_unit"].latch
    assert latch.clear.text == "R" and latch.preset.text == "S | RST"
    assert (latch.var1, latch.var2) == (0, 0)
    assert latch.nets == {"IQ": "E", "IQN": "EN"}
    assert latch.recovery == {"RST": "LO"}
    assert cells["char_unit"].inputs == ["LO", "S", "R", "RST"]
    assert cells["char_srlatch"].latch.recovery == {}


@pytest.mark.parametrize("values, stored, expected", [
    ({"S": 0, "R": 0}, 0, {"IQ": 0, "IQN": 1}),
    ({"S": 0, "R": 0}, 1, {"IQ": 1, "IQN": 0}),
    ({"S": 1, "R": 0}, 0, {"IQ": 1, "IQN": 0}),
    ({"S": 0, "R": 1}, 1, {"IQ": 0, "IQN": 1}),
    ({"S": 1, "R": 1}, 1, {"IQ": 0, "IQN": 0}),
    ({"S": 1, "R": 1}, 0, {"IQ": 0, "IQN": 0}),
])
def test_settle(cells, values, stored, expected):
    assert cells["char_srlatch"].latch.settle(values, stored) == expected


def test_settle_takes_the_both_asserted_levels_in_their_own_order(tmp_path):
    path = tmp_path / "functions.toml"
    path.write_text(FUNCTIONS.replace('clear_preset_var1 = "L"\nclear_preset_var2 = "L"\nnets = {IQ = "Q"',
                                      'clear_preset_var1 = "H"\nclear_preset_var2 = "L"\nnets = {IQ = "Q"'))
    latch = functions.read(path, CASES)["char_srlatch"].latch
    assert latch.settle({"S": 1, "R": 1}, 0) == {"IQ": 1, "IQN": 0}
    path.write_text(FUNCTIONS.replace('clear_preset_var1 = "L"\nclear_preset_var2 = "L"\nnets = {IQ = "Q"',
                                      'clear_preset_var1 = "L"\nclear_preset_var2 = "H"\nnets = {IQ = "Q"'))
    latch = functions.read(path, CASES)["char_srlatch"].latch
    assert latch.settle({"S": 1, "R": 1}, 1) == {"IQ": 0, "IQN": 1}


def test_arcs_of_the_set_reset_latch(cells):
    assert summary(functions.arcs(cells["char_srlatch"])) == [
        ("Q", "S", "preset", "positive_unate", ((("R", 0), ("IQ", 0)),)),
        ("Q", "R", "clear", "negative_unate", ((("S", 0), ("IQ", 1)), (("S", 1), ("IQ", 1)))),
        ("QN", "S", "clear", "negative_unate", ((("R", 0), ("IQ", 0)), (("R", 1), ("IQ", 0)))),
        ("QN", "R", "preset", "positive_unate", ((("S", 0), ("IQ", 1)),)),
    ]


def test_arcs_of_the_unit(cells):
    found = {(arc.pin, arc.kind, arc.sense): arc.sides for arc in functions.arcs(cells["char_unit"])}
    assert set(found) == {("LO", "combinational", "negative_unate"), ("S", "clear", "negative_unate"),
                          ("R", "preset", "positive_unate"), ("RST", "clear", "negative_unate")}
    # LO moves Q only while E is low, whatever holds it there
    assert all(dict(side)["IQ"] == 0 for side in found[("LO", "combinational", "negative_unate")])
    assert len(found[("LO", "combinational", "negative_unate")]) == 5
    assert found[("RST", "clear", "negative_unate")] == ((("LO", 0), ("S", 0), ("R", 0), ("IQ", 0)),)


def test_quiet_sides_hold_the_latch(cells):
    cell = cells["char_unit"]
    quiet = functions.quiet_sides(cell, "S")
    assert quiet == [(("LO", 0), ("R", 0), ("RST", 0), ("IQ", 1)), (("LO", 1), ("R", 0), ("RST", 0), ("IQ", 1))]
    assert functions.quiet_sides(cells["char_srlatch"], "S") == [(("R", 0), ("IQ", 1))]


@pytest.mark.parametrize("change, message", [
    (('clear = "R"\npreset = "S"\n', 'clear = "R"\npreset = "S"\nenable = "G"\n'), "unknown key enable"),
    (('clear_preset_var2 = "L"\nnets = {IQ = "Q"', 'nets = {IQ = "Q"'), "no clear_preset_var2"),
    (('clear_preset_var1 = "L"\nclear_preset_var2 = "L"\nnets = {IQ = "Q"',
      'clear_preset_var1 = "X"\nclear_preset_var2 = "L"\nnets = {IQ = "Q"'), "not L or H"),
    (('nets = {IQ = "Q", IQN = "QN"}', 'nets = {IQ = "Q"}'), "nets must name"),
    (('nets = {IQ = "Q", IQN = "QN"}', 'nets = {IQ = "Q", IQN = ""}'), "nets must name"),
    (('clear = "R"\npreset = "S"\n', 'clear = "R"\npreset = "S | T"\n'), "reads T, which is no input"),
    (('clear = "R"\npreset = "S"\n', 'clear = "!R"\npreset = "S"\n'), "asserts the latch while low"),
    (('recovery = {RST = "LO"}', 'recovery = {LO = "RST"}'), "recovery of LO, which is no asynchronous"),
    (('recovery = {RST = "LO"}', 'recovery = {RST = "RST"}'), "which is no other input"),
    (('recovery = {RST = "LO"}', 'recovery = {RST = "CLK"}'), "which is no other input"),
    (('[char_srlatch.latch]\nclear = "R"', '[char_srlatch.latched]\nclear = "R"'), "has no function"),
])
def test_read_latch_fails(tmp_path, change, message):
    old, new = change
    assert old in FUNCTIONS
    path = tmp_path / "functions.toml"
    path.write_text(FUNCTIONS.replace(old, new, 1))
    with pytest.raises(FunctionError, match=message):
        functions.read(path, CASES)


def test_state_without_a_latch_fails(tmp_path):
    path = tmp_path / "functions.toml"
    path.write_text('[char_nor2.Y]\nfunction = "IQ"\n')
    with pytest.raises(FunctionError, match="no latch"):
        functions.read(path, CASES)


# STATE NODES AND LEAKAGE STATES

def test_state_nodes_are_ports_or_inner_nets(cells):
    assert run.state_nodes(cells["char_srlatch"]) == {"IQ": "q", "IQN": "qn"}
    assert run.state_nodes(cells["char_unit"]) == {"IQ": "xdut.e", "IQN": "xdut.en"}


def test_initial_state_follows_the_inputs(cells):
    cell = cells["char_srlatch"]
    assert run.initial_state(cell, (("R", 0), ("IQ", 1)), VDD) == {"IQ": "1.2", "IQN": "0"}
    # R high clears the latch whatever the side state says it held
    assert run.initial_state(cell, (("R", 1), ("IQ", 1)), VDD) == {"IQ": "0", "IQN": "1.2"}
    with pytest.raises(CharacteriseError, match="no IQ"):
        run.initial_state(cell, (("R", 0),), VDD)


def test_leakage_conditions_name_the_outputs(cells):
    latch, unit = cells["char_srlatch"], cells["char_unit"]
    assert run.leakage_condition(latch, {"S": 0, "R": 0, "IQ": 1}) == "!S & !R & Q & !QN"
    assert run.leakage_condition(latch, {"S": 0, "R": 0, "IQ": 0}) == "!S & !R & !Q & QN"
    # With LO high, Q is low either way: the two stored values share one condition
    high = [run.leakage_condition(unit, {"LO": 1, "S": 0, "R": 0, "RST": 0, "IQ": stored}) for stored in (0, 1)]
    assert high[0] == high[1] == "LO & !S & !R & !RST & !Q"


# PULSE WIDTH

def test_pulse_sides(cells):
    assert constraints.pulse_sides(cells["char_srlatch"], "S") == [(("R", 0), ("IQ", 0))]
    assert constraints.pulse_sides(cells["char_unit"], "RST") == [
        (("LO", 0), ("S", 0), ("R", 0), ("IQ", 0)), (("LO", 1), ("S", 0), ("R", 0), ("IQ", 0))]
    with pytest.raises(CharacteriseError, match="neither clears nor presets"):
        constraints.pulse_sides(cells["char_unit"], "LO")


def write_waves(path, time, vectors):
    columns = []
    for values in vectors:
        columns.extend([time, values])
    numpy.savetxt(path, numpy.column_stack(columns))


def pulse(time, start, width, edge=10e-12):
    """A trapezoid that crosses VDD/2 at start and at start + width."""
    up = numpy.clip((time - start) / edge + 0.5, 0, 1)
    down = numpy.clip((start + width - time) / edge + 0.5, 0, 1)
    return VDD * numpy.minimum(up, down)


def pulse_job(folder, widths, ends, expected=1):
    """A finished pulse search: for each slew, the last passing and failing widths and where IQ ends."""
    folder.mkdir(parents=True, exist_ok=True)
    time = numpy.linspace(0, 1e-9, 2001)
    entries = []
    for index, ((long_width, short_width), (long_end, short_end)) in enumerate(zip(widths, ends)):
        entry = {"passing": f"passing_{index}.txt", "failing": f"failing_{index}.txt"}
        for name, width, end in ((entry["passing"], long_width, long_end), (entry["failing"], short_width, short_end)):
            iq = numpy.full_like(time, end)
            write_waves(folder / name, time, [pulse(time, 100e-12, width), iq, VDD - iq])
        entries.append(entry)
    job = Job("pulse", folder, "", [], "")
    job.extra = {"pin": "S", "nodes": ["IQ", "IQN"], "expected": expected, "entries": entries}
    return job


def test_pulse_widths(tmp_path):
    job = pulse_job(tmp_path, [(100e-12, 99e-12), (200e-12, 196.5e-12)], [(VDD, 0.0), (VDD, 0.0)])
    assert constraints.pulse_widths(job, VDD) == pytest.approx([0.1, 0.2], abs=1e-5)


def test_pulse_width_of_a_cleared_latch(tmp_path):
    job = pulse_job(tmp_path, [(100e-12, 99e-12)], [(0.0, VDD)], expected=0)
    assert constraints.pulse_widths(job, VDD) == pytest.approx([0.1], abs=1e-5)


@pytest.mark.parametrize("widths, ends, message", [
    # the longer run leaves IQ just past a tenth of VDD short of its level
    ([(100e-12, 99e-12)], [(0.9 * VDD - 0.01, 0.0)], "does not set the latch"),
    # the shorter run sets it too
    ([(100e-12, 99e-12)], [(VDD, 0.9 * VDD + 0.01)], "sets the latch"),
    # the two widths lie just past 2% apart
    ([(200e-12, 195.8e-12)], [(VDD, 0.0)], "not within"),
    # the widths are in the wrong order
    ([(99e-12, 100e-12)], [(VDD, 0.0)], "not within"),
])
def test_pulse_widths_fail(tmp_path, widths, ends, message):
    with pytest.raises(MeasureError, match=message):
        constraints.pulse_widths(pulse_job(tmp_path, widths, ends), VDD)


def test_pulse_widths_just_inside_their_bounds(tmp_path):
    job = pulse_job(tmp_path, [(200e-12, 196.1e-12)], [(0.9 * VDD + 0.01, 0.9 * VDD - 0.01)])
    assert constraints.pulse_widths(job, VDD) == pytest.approx([0.2], abs=1e-5)


def test_pulse_widths_with_a_missing_or_garbled_run_fail(tmp_path):
    job = pulse_job(tmp_path, [(100e-12, 99e-12)], [(VDD, 0.0)])
    (tmp_path / "failing_0.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        constraints.pulse_widths(job, VDD)
    job = pulse_job(tmp_path, [(100e-12, 99e-12)], [(VDD, 0.0)])
    (tmp_path / "passing_0.txt").write_text("0 0.1 0\n1e-12 zero 1e-12\n")
    with pytest.raises(MeasureError):
        constraints.pulse_widths(job, VDD)


def test_pulse_without_a_second_crossing_fails(tmp_path):
    job = pulse_job(tmp_path, [(100e-12, 99e-12)], [(VDD, 0.0)])
    time = numpy.linspace(0, 1e-9, 101)
    write_waves(tmp_path / "passing_0.txt", time, [numpy.clip(time / 1e-10, 0, 1) * VDD,
                                                   numpy.full_like(time, VDD), numpy.zeros_like(time)])
    with pytest.raises(MeasureError, match="does not fall"):
        constraints.pulse_widths(job, VDD)


# RECOVERY AND REMOVAL

EDGE = 1e-9


def recovery_job(folder, disturbed, size=0.5 * VDD):
    """A finished sweep: Q steps at the edge, and at each disturbed offset by size for 50 ps."""
    folder.mkdir(parents=True, exist_ok=True)
    offsets = [-constraints.RECOVERY_REFERENCE] + [step * 10e-12 for step in range(-20, 21)]
    time = numpy.linspace(0, 2e-9, 4001)
    points = []
    for index, offset in enumerate(offsets):
        q = numpy.where(time > EDGE, VDD, 0.0)
        if any(abs(offset - bad) < 1e-15 for bad in disturbed):
            q = numpy.where((time > EDGE) & (time < EDGE + 50e-12), VDD - size, q)
        write_waves(folder / f"point_{index}.txt", time, [q])
        points.append({"file": f"point_{index}.txt", "offset": offset})
    job = Job("recovery", folder, "", [], "")
    job.extra = {"points": points, "edge": EDGE, "names": ["q"], "watched": ["q"]}
    return job


def test_an_undisturbed_sweep_gives_zero(tmp_path):
    assert constraints.recovery_removal(recovery_job(tmp_path, []), VDD) == (0.0, 0.0, [])


@pytest.mark.parametrize("bad, recovery, removal", [
    # a release up to 30 ps before the edge disturbs: recovery is 40 ps, removal none
    ([-30e-12, -20e-12, -10e-12], 0.04, 0.0),
    # a release 20 and 30 ps after it disturbs: removal is 40 ps
    ([20e-12, 30e-12], 0.0, 0.04),
    # the two orders at once
    ([-20e-12, 0.0, 20e-12], 0.03, 0.03),
])
def test_disturbed_sweeps(tmp_path, bad, recovery, removal):
    found = constraints.recovery_removal(recovery_job(tmp_path, bad), VDD)
    assert found[0] == pytest.approx(recovery) and found[1] == pytest.approx(removal)
    assert found[2] == pytest.approx(sorted(bad))


def test_disturbance_just_inside_and_just_past_a_tenth_of_vdd(tmp_path):
    assert constraints.recovery_removal(recovery_job(tmp_path / "in", [0.0], 0.1 * VDD - 0.005), VDD)[2] == []
    assert constraints.recovery_removal(recovery_job(tmp_path / "out", [0.0], 0.1 * VDD + 0.005), VDD)[2] == [0.0]


def test_a_sweep_disturbed_throughout_fails(tmp_path):
    with pytest.raises(MeasureError, match="every release"):
        constraints.recovery_removal(recovery_job(tmp_path, [step * 10e-12 for step in range(-20, 21)]), VDD)


def test_a_sweep_with_a_missing_or_short_point_fails(tmp_path):
    job = recovery_job(tmp_path, [])
    (tmp_path / "point_7.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        constraints.recovery_removal(job, VDD)
    job = recovery_job(tmp_path, [])
    time = numpy.linspace(0, 1.5e-9, 100)
    write_waves(tmp_path / "point_3.txt", time, [numpy.zeros_like(time)])
    with pytest.raises(MeasureError, match="before"):
        constraints.recovery_removal(job, VDD)


def test_zero_delay_release_moves_nothing_in_the_committed_units():
    """The hand check of the committed recovery and removal of 0: at zero delay, releasing RST from the
    divider's reset state leaves every output and the stored value where RST had put them, at either level
    of LO, so no release time can disturb the cell."""
    cells = functions.read(ROOT / "cells" / "functions.toml", ROOT / "cells")
    checked = 0
    for cell in cells.values():
        if cell.latch is None:
            continue
        for pin, related in cell.latch.recovery.items():
            for level in (0, 1):
                side = {name: 0 for name in cell.inputs}
                side[related] = level
                forced = cell.values({**side, pin: 1, "IQ": 0})
                released = cell.values({**side, pin: 0, "IQ": forced["IQ"]})
                assert released == {**forced, pin: 0}
                for output in cell.outputs:
                    assert output.function(forced) == output.function(released)
                checked += 1
    assert checked == 4


# LIBERTY AND VERILOG

CORNER = run.Corner("typ_1p20V_25C", "typ", 1.2, 25.0)


def rows(base):
    return [[round(base + slew + 2 * load, 6) for load in run.LOADS_PF] for slew in run.SLEWS_NS]


def unit_data(cell, recovery=(0.0, 0.0), pulse_base=0.1):
    entry = {"name": cell.name, "area": 23.5872, "leakage": [{"when": "!LO", "value": 100.0}],
             "leakage_mean": 100.0, "latch": library._latch(cell), "inputs": [], "outputs": []}
    for pin in cell.inputs:
        checks = []
        if pin in cell.latch.pins():
            checks.append({"pin": pin, "kind": "min_pulse_width", "name": "rise_constraint", "template": "width_4",
                           "values": [pulse_base + slew for slew in constraints.CONSTRAINT_SLEWS_NS]})
        if pin in cell.latch.recovery:
            for kind, value in zip(("recovery", "removal"), recovery):
                checks.append({"pin": cell.latch.recovery[pin], "kind": f"{kind}_falling",
                               "name": "fall_constraint", "template": "scalar", "values": [value]})
        entry["inputs"].append({"name": pin, "capacitance": 0.002, "rise_capacitance": 0.002,
                                "fall_capacitance": 0.002, "checks": checks, "power": []})
    for output in cell.outputs:
        pin = {"name": output.name, "function": output.function.text, "three_state": "", "timing": [], "power": []}
        for arc in functions.arcs(cell):
            if arc.output != output.name:
                continue
            names = {"preset": ("cell_rise", "rise_transition"), "clear": ("cell_fall", "fall_transition")}.get(
                arc.kind, library.TABLE_ORDER)
            pin["timing"].append({"pin": arc.pin, "kind": arc.kind, "sense": arc.sense, "when": "", "sdf_cond": "",
                                  "tables": [{"name": name, "rows": rows(0.2)} for name in names]})
        entry["outputs"].append(pin)
    return entry


def write_unit(path, cell, **options):
    path.write_text(library.liberty_text({"corner": CORNER.name, "cells": [unit_data(cell, **options)]}, CORNER))
    return path


def test_opensta_reads_the_latch(tmp_path, cells):
    path = write_unit(tmp_path / "unit.lib", cells["char_unit"])
    output = opensta(tmp_path, path, [f"report_lib_cell {library.library_name(CORNER)}/char_unit"])
    assert "recovery" in output and "removal" in output and "width" in output
    # The preset and clear arcs are OpenSTA's set and clear arcs of a register
    assert output.count("Reg Set/Clr") == 3


def test_verilog_of_the_unit(tmp_path, cells):
    cell = cells["char_unit"]
    path = write_unit(tmp_path / "unit.lib", cell, recovery=(0.012, 0.034))
    text = verilog.text(cell, path, "functions.toml")
    assert "wire iq_clear = R;" in text and "wire iq_preset = S | RST;" in text
    assert "assign Q = ~(LO | IQ);" in text
    at_model = 0.2 + verilog.SLEW_NS + 2 * verilog.LOAD_PF
    assert f"(posedge RST => (Q : 1'b0)) = {at_model:.4f};" in text
    assert f"(posedge R => (Q : 1'b1)) = {at_model:.4f};" in text
    assert f"$width (posedge S, {0.1 + verilog.SLEW_NS:.4f});" in text
    assert "$recrem (negedge RST, negedge LO, 0.0120, 0.0340);" in text


def test_verilog_limits_fail_without_their_pair_or_below_zero(tmp_path, cells):
    cell = cells["char_unit"]
    path = write_unit(tmp_path / "unit.lib", cell)
    text = path.read_text()
    start = text.index('        timing_type : removal_falling;')
    broken = text[:start] + text[start:].replace("removal_falling", "setup_falling", 1)
    (tmp_path / "broken.lib").write_text(broken)
    with pytest.raises(CharacteriseError, match="no pair of recovery and removal"):
        verilog.limits(liberty.read(tmp_path / "broken.lib"), cell)
    path = write_unit(tmp_path / "negative.lib", cell, recovery=(-0.01, 0.0))
    with pytest.raises(CharacteriseError, match="negative"):
        verilog.limits(liberty.read(path), cell)


# THE COMMITTED LIBERTY

@pytest.mark.parametrize("corner", [corner.name for corner in run.corners(ROOT / "signoff" / "shwind.limits.toml")])
def test_committed_sequential_cells(corner):
    group = liberty.read(ROOT / "lib" / f"shwind_{corner}.lib")
    cells = functions.read(ROOT / "cells" / "functions.toml", ROOT / "cells")
    sequential = [cell for cell in cells.values() if cell.latch is not None]
    assert sorted(cell.name for cell in sequential) == ["cmos_srlatch_x1", "cmos_wmlead_x1", "cmos_wmunit_x1"]
    for cell in sequential:
        found = group.one("cell", cell.name)
        latch = found.one("latch")
        assert latch.attributes["clear"] == cell.latch.clear.text
        assert latch.attributes["preset"] == cell.latch.preset.text
        for pin in cell.latch.pins():
            kinds = [timing.attributes["timing_type"] for timing in found.one("pin", pin).all("timing")]
            assert "min_pulse_width" in kinds
            if pin in cell.latch.recovery:
                assert {"recovery_falling", "removal_falling"} <= set(kinds)
            width = found.one("pin", pin).all("timing")[0].one("rise_constraint")
            _, _, values = liberty.table(group, width)
            # each width grows with the pulse's slew
            assert list(values) == sorted(values) and values[0] > 0


@pytest.mark.parametrize("corner", [corner.name for corner in run.corners(ROOT / "signoff" / "shwind.limits.toml")])
def test_opensta_reports_the_power_of_every_committed_cell(tmp_path, corner):
    """OpenSTA's power analysis, which the flow runs after floorplanning, crashed on a latch group with no
    enable; the committed Liberty gives each latch the constant enable 0."""
    cells = functions.read(ROOT / "cells" / "functions.toml", ROOT / "cells")
    ports, lines = [], []
    for index, cell in enumerate(cells.values()):
        pins = []
        for pin in cell.inputs + [output.name for output in cell.outputs]:
            net = f"{pin.lower()}_{index}"
            ports.append(f"{'input' if pin in cell.inputs else 'output'} {net}")
            pins.append(f".{pin}({net})")
        lines.append(f"  {cell.name} u{index} ({', '.join(pins)});")
    (tmp_path / "top.v").write_text(f"module top ({', '.join(ports)});\n" + "\n".join(lines) + "\nendmodule\n")
    output = opensta(tmp_path, ROOT / "lib" / f"shwind_{corner}.lib", [
        "read_verilog top.v", "link_design top", "create_clock -name clk -period 1.5",
        "set_input_delay 0.1 -clock clk [all_inputs]", "report_power"])
    assert "Total" in output, output


def test_a_clear_arc_starts_with_its_pin_low(cells, tmp_path):
    """A pin that clears the latch asserts by rising, though its arc is negative unate."""
    cell = cells["char_unit"]
    arc = next(arc for arc in functions.arcs(cell) if arc.pin == "RST")
    assert (arc.kind, arc.sense) == ("clear", "negative_unate")
    job = run.arc_job(cell, arc, CORNER, CASES / "char_unit.spice", Path("models.lib"), "", tmp_path / "arc",
                      ((0.04,), (0.01,)))
    assert job.extra["start"] == 0
    assert {(point["start"], point["edges"]) for point in job.extra["points"]} == {(0, 2)}
    assert "vstart=0 vother=1.2" in job.deck and "alterparam vstart=1.2" not in job.deck
    assert ".ic v(xdut.e)={ic_iq}" in job.deck and "alterparam ic_iq=0" in job.deck
