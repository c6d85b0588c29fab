from pathlib import Path

import pytest

from shwind.layout.netlist import NetlistError, parse, read_cell

GATE_LENGTH = 130
ROOT = Path(__file__).parents[1]
ORIGIN = "case.spice"
NMOS = "XN0 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13u"
PMOS = "XP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u"


def inverter(nmos=NMOS, pmos=PMOS, name="cell"):
    return f"* inverter\n.subckt {name} A Y VDD VSS\n{nmos}\n{pmos}\n.ends\n"


def refused(text, *names):
    with pytest.raises(NetlistError) as caught:
        parse(text, GATE_LENGTH, ORIGIN)
    message = str(caught.value)
    assert "\n" not in message
    for name in (ORIGIN, *names):
        assert name in message, message
    return message


# DEVICE REFUSALS

@pytest.mark.parametrize("nmos", [
    pytest.param(NMOS + " m=2", id="m2"),
    pytest.param(NMOS + " m=0", id="m0"),
    pytest.param(NMOS + " ng=2", id="ng2"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos l=0.13u", id="missing_w"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=0.35u", id="missing_l"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.5u", id="long_l"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.15u", id="l_150"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=0.3.5u l=0.13u", id="garbled_w"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13x", id="garbled_l"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w= l=0.13u", id="empty_w"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=0 l=0.13u", id="zero_w"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=-0.35u l=0.13u", id="negative_w"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=0.3505u l=0.13u", id="fraction_of_nm_w"),
    pytest.param(NMOS + " as=0.1p", id="unknown_parameter_as"),
    pytest.param(NMOS + " nf=2", id="unknown_parameter_nf"),
    pytest.param(NMOS + " w=0.7u", id="repeated_parameter"),
    pytest.param("XN0 Y A VSS VSS sg13_hv_nmos w=0.35u l=0.13u", id="unknown_model"),
    pytest.param("XN0 Y A VSS sg13_lv_nmos w=0.35u l=0.13u", id="four_nodes"),
    pytest.param("XN0 Y VDD VSS VSS sg13_lv_nmos w=0.35u l=0.13u", id="gate_on_supply"),
    pytest.param("XN0 Y A VSS VDD sg13_lv_nmos w=0.35u l=0.13u", id="nmos_body"),
])
def test_bad_nmos_is_refused(nmos):
    refused(inverter(nmos=nmos), "XN0", "cell")


def test_pmos_body_must_be_vdd():
    refused(inverter(pmos="XP0 Y A VDD VSS sg13_lv_pmos w=0.74u l=0.13u"), "XP0", "cell")


def test_device_name_used_twice():
    refused(inverter(pmos=NMOS), "XN0", "cell")


def test_device_outside_subckt():
    refused(NMOS + "\n" + inverter(), "XN0")


def test_unreadable_line():
    refused(inverter(pmos="MP0 Y A VDD VDD pmos w=0.74u l=0.13u"), "MP0")


# STRUCTURE REFUSALS

def test_missing_ends():
    message = refused(inverter().replace(".ends\n", ""), "cell")
    assert ":2:" in message


def test_ends_without_subckt():
    message = refused(inverter() + ".ends\n")
    assert ":6:" in message


def test_ends_names_another_subckt():
    refused(inverter().replace(".ends", ".ends other"), "cell", "other")


def test_nested_subckt():
    refused(".subckt outer A VDD VSS\n" + inverter(name="inner"), "outer", "inner")


def test_subckt_without_name():
    refused(".subckt\n" + inverter())


def test_subckt_defined_twice():
    refused(inverter() + inverter(), "cell")


def test_subckt_without_devices():
    refused(".subckt empty A VDD VSS\n.ends\n", "empty")


def test_continuation_line_first():
    refused("+ w=0.35u\n" + inverter())


# FILES

def test_missing_file(tmp_path):
    path = tmp_path / "none.spice"
    with pytest.raises(NetlistError, match="none.spice") as caught:
        read_cell(path, GATE_LENGTH)
    assert "\n" not in str(caught.value)


def test_missing_subckt_of_that_name(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(inverter())
    with pytest.raises(NetlistError, match="cell.spice.*other") as caught:
        read_cell(path, GATE_LENGTH, name="other")
    assert "\n" not in str(caught.value)


def test_binary_file(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt")
    with pytest.raises(NetlistError, match="cell.spice") as caught:
        read_cell(path, GATE_LENGTH)
    assert "\n" not in str(caught.value)


def test_file_error_names_file_line_and_device(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(inverter(nmos=NMOS + " m=2"))
    with pytest.raises(NetlistError, match=r"cell.spice:3: XN0 in cell: m=2") as caught:
        read_cell(path, GATE_LENGTH)
    assert "\n" not in str(caught.value)


# GOOD CELLS

@pytest.mark.parametrize("path, widths", [
    ("tests/cases/tiny_inverter.spice", {"XN0": 350, "XP0": 740}),
    ("cells/cmos_nor2_x1.spice", {"XN0": 350, "XN1": 350, "XP0": 1240, "XP1": 1240}),
    ("cells/cmos_nor2_x4.spice", {"XN0": 1400, "XN1": 1400, "XP0": 4960, "XP1": 4960}),
])
def test_good_cell_reads(path, widths):
    cell = read_cell(ROOT / path, GATE_LENGTH)
    assert cell.name == Path(path).stem
    assert {device.name: device.width for device in cell.devices} == widths
    assert {device.length for device in cell.devices} == {GATE_LENGTH}
    assert {device.name: device.kind for device in cell.devices} == {name: name[1].lower() for name in widths}
    assert cell.signals == [port for port in cell.ports if port not in ("VDD", "VSS")]


def test_nor2_connections():
    cell = read_cell(ROOT / "cells/cmos_nor2_x1.spice", GATE_LENGTH)
    assert cell.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert cell.signals == ["A", "B", "Y"]
    top = next(device for device in cell.devices if device.name == "XP1")
    assert (top.drain, top.gate, top.source, top.body) == ("Y", "B", "net1", "VDD")


@pytest.mark.parametrize("width, length", [
    ("350n", "130n"), (".35u", "0.13u"), ("3.5e-7", "1.3e-7"), ("0.35U", "0.13U"),
])
def test_size_spellings(width, length):
    nmos = f"XN0 Y A VSS VSS sg13_lv_nmos w={width} l={length} m=1 ng=1"
    cell = parse(inverter(nmos=nmos) + "\n.end\n", GATE_LENGTH, ORIGIN)["cell"]
    assert (cell.devices[0].width, cell.devices[0].length) == (350, GATE_LENGTH)


def test_continuation_and_comments():
    text = inverter(nmos="XN0 Y A VSS VSS sg13_lv_nmos ; drive\n+ w=0.35u\n* note\n+ l=0.13u")
    assert parse(text, GATE_LENGTH, ORIGIN)["cell"].devices[0].width == 350
