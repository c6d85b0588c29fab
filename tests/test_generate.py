import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from shwind import netlist, place, route, rules
from shwind.generate import generate
from shwind.place import Placement
from shwind.solve import Limits, SolveError, solve

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "tiny_inverter.spice"
INVERTER_X2 = CASES / "two_finger_inverter.spice"
NOR = ROOT / "cells" / "cmos_nor2_x1.spice"
BACKENDS = ("z3", "cpsat")
LIMIT = {"z3": 200_000_000, "cpsat": 20.0}


@pytest.fixture(scope="module")
def table():
    return rules.table()


def limits(backend):
    return Limits(backend, LIMIT[backend], seed=1)


def read(path, table):
    cell = netlist.read_cell(path, table.gate_length)
    return cell, place.fold(cell, table)


def rows_of(fingers):
    return {"n": [f for f in fingers if f.row == "n"], "p": [f for f in fingers if f.row == "p"]}


def finger(rows, row, device):
    return next(k for k, f in enumerate(rows[row]) if f.device == device)


def fixed_placement(fingers, arrangement):
    """Placement from (device, flipped) per column and row, with no solver."""
    by_device = {}
    for f in fingers:
        by_device.setdefault(f.device, []).append(f)
    layout = {}
    for row, entries in arrangement.items():
        layout[row] = [(by_device[device].pop(0), flipped) if device else None for device, flipped in entries]
    return Placement(len(arrangement["n"]), layout)


# PLACEMENT MODEL

@pytest.mark.parametrize("backend", BACKENDS)
def test_placement_refuses_two_gate_nets_in_one_column(table, backend):
    cell, fingers = read(NOR, table)
    rows = rows_of(fingers)
    results = []
    for p_device in ("XP1", "XP0"):    # gate B, then gate A beside the N finger of gate A
        model, slots = place.placement_model(cell.name, rows, 2)
        model.clause([slots["at"]["n", finger(rows, "n", "XN0"), 0]])
        model.clause([slots["at"]["p", finger(rows, "p", p_device), 0]])
        results.append(solve(model, limits(backend)) is not None)
    assert results == [False, True]


@pytest.mark.parametrize("backend", BACKENDS)
def test_placement_refuses_neighbours_that_do_not_share_a_net(table, backend):
    cell, fingers = read(NOR, table)
    rows = rows_of(fingers)
    results = []
    for flipped in (False, True):    # XN1 unflipped faces VSS to the Y of XN0; flipped it faces Y
        model, slots = place.placement_model(cell.name, rows, 2)
        first, second = finger(rows, "n", "XN0"), finger(rows, "n", "XN1")
        model.clause([slots["at"]["n", first, 0]])
        model.clause([slots["at"]["n", second, 1]])
        model.clause([~slots["flip"]["n", first]])
        model.clause([slots["flip"]["n", second] if flipped else ~slots["flip"]["n", second]])
        results.append(solve(model, limits(backend)) is not None)
    assert results == [False, True]


@pytest.mark.parametrize("backend", BACKENDS)
def test_placement_shares_columns_and_diffusion(table, backend):
    cell, fingers = read(NOR, table)
    placement = place.place(cell, fingers, limits(backend))
    assert placement.columns == 2
    for column in range(2):
        assert placement.finger("n", column).gate == placement.finger("p", column).gate
    for row in ("n", "p"):
        assert placement.diffusion(row, 2) is not None


# ROUTING MODEL

NOR_PLACEMENT = {"n": [("XN0", False), ("XN1", True)], "p": [("XP0", False), ("XP1", False)]}


@pytest.mark.parametrize("backend", BACKENDS)
def test_routing_refuses_another_net_on_the_next_node(table, backend):
    cell, fingers = read(NOR, table)
    grid = route.Grid(cell, fixed_placement(fingers, NOR_PLACEMENT), table)
    results = []
    for gap in (1, 2):
        model, parts = route.routing_model(cell.name, grid)
        model.minimize([])
        model.clause([parts["occ"]["A", 1, 5]])
        model.clause([parts["occ"]["Y", 1 + gap, 5]])
        results.append(solve(model, limits(backend)) is not None)
    assert results == [False, True]


def test_head_rule_from_the_rule_table(table):
    pitch = table.half_pitch
    low, high = table.middle_tracks
    assert pitch - table.rule("Cnt.a") < table.rule("Cnt.b") <= 2 * pitch - table.rule("Cnt.a")
    for same_net in (True, False):
        assert table.heads_clash(1, low, low, same_net)
        assert not table.heads_clash(2, low, low, same_net)
    assert not table.heads_clash(0, low, low, True)
    assert table.heads_clash(0, low, low, False)
    assert not table.heads_clash(0, low, high, True)
    assert table.heads_clash(0, low, high, False)
    assert table.heads_clash(1, high, low, False)


def test_routing_refuses_gate_heads_side_by_side_on_one_track(table):
    cell, fingers = read(INVERTER_X2, table)

    # Y at both ends leaves the middle tracks free between the two gates of A.
    arrangement = {"n": [("XN0", True), ("XN0", False)], "p": [("XP0", True), ("XP0", False)]}
    grid = route.Grid(cell, fixed_placement(fingers, arrangement), table)
    assert grid.gates == {1: "A", 3: "A"}
    track = grid.middle[1]
    for backend in BACKENDS:
        results = []
        for first, second in ((2, 3), (2, 4)):
            model, parts = route.routing_model(cell.name, grid)
            model.minimize([])
            model.clause([parts["head"][1, first, track]])
            model.clause([parts["head"][3, second, track]])
            results.append(solve(model, limits(backend)) is not None)
        assert results == [False, True], backend


@pytest.mark.parametrize("backend", BACKENDS)
@pytest.mark.parametrize("case", ["tiny_inverter", "two_finger_inverter", "cmos_nor2_x1"])
def test_routed_heads_keep_their_spacing(table, backend, case):
    path = NOR if case == "cmos_nor2_x1" else CASES / f"{case}.spice"
    generated, _ = generate(path, table, limits(backend))
    heads = sorted({(p, t) for _, p, t in generated.routing.heads})
    nets = {(p, t): generated.routing.nodes[p, t] for p, t in heads}
    for k, (p, t) in enumerate(heads):
        for q, u in heads[k + 1:]:
            same = nets[p, t] == nets[q, u]
            assert not table.heads_clash(abs(p - q), table.tracks[t], table.tracks[u], same), (p, t, q, u)


@pytest.mark.parametrize("backend", BACKENDS)
def test_back_ends_agree_on_the_least_routing(table, backend):
    cell, fingers = read(NOR, table)
    grid = route.Grid(cell, fixed_placement(fingers, NOR_PLACEMENT), table)
    model, _ = route.routing_model(cell.name, grid)
    answer = solve(model, limits(backend))
    assert answer.proven
    assert answer.cost == 4


# DRAWING

@pytest.mark.parametrize("backend", BACKENDS)
def test_contacts_have_metal_end_caps(table, backend):
    generated, _ = generate(INVERTER_X2, table, limits(backend))
    layout = generated.layout
    top = layout.top_cell()
    metal = kdb.Region(top.begin_shapes_rec(layout.find_layer(*table.layer("Metal1.drawing")))).merged()
    contacts = kdb.Region(top.begin_shapes_rec(layout.find_layer(*table.layer("Cont.drawing"))))
    cap = table.rule("M1.c1")
    assert contacts.count() > 4
    for contact in contacts.each():
        box = contact.bbox()
        across = kdb.Region(box.enlarged(cap, 0)) - metal
        along = kdb.Region(box.enlarged(0, cap)) - metal
        assert across.is_empty() or along.is_empty(), box


# WHOLE CELLS

@pytest.mark.parametrize("backend", BACKENDS)
def test_exhausted_limit_is_an_error(table, backend):
    steps = {"z3": 50, "cpsat": 1e-9}[backend]
    with pytest.raises(SolveError) as caught:
        generate(CASES / "two_finger_inverter.spice", table, Limits(backend, steps))
    message = str(caught.value)
    assert "two_finger_inverter" in message and backend in message and "\n" not in message


def test_too_few_columns_names_the_cell(table):
    cell, fingers = read(NOR, table)
    with pytest.raises(SolveError, match="cmos_nor2_x1.*1 columns.*unsat"):
        place.place(cell, fingers, limits("cpsat"), columns=1)


def test_width_off_the_grid_is_refused(table, tmp_path):
    schematic = tmp_path / "odd.spice"
    schematic.write_text(".subckt odd A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.352u l=0.13u\n"
                         "XP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="odd: XN0.*grid"):
        generate(schematic, table, limits("cpsat"))


def layers(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index))
        texts = sorted(str(shape.text) for shape in top.shapes(index).each() if shape.is_text())
        result[info.layer, info.datatype] = (region, texts)
    return result


@pytest.mark.parametrize("backend", BACKENDS)
def test_same_cell_twice_gives_the_same_layout(tmp_path, backend):
    outputs = []
    for hash_seed in ("0", "1"):
        out = tmp_path / hash_seed
        subprocess.run([sys.executable, "-m", "shwind.cli", "cells", "tiny_inverter", "two_finger_inverter",
                        "--solver", backend, "--schematics", str(CASES), "--out", str(out)],
                       check=True, env={**os.environ, "PYTHONHASHSEED": hash_seed})
        outputs.append([layers(out / "gds" / f"{name}.gds") for name in ("tiny_inverter", "two_finger_inverter")])
    for first, second in zip(*outputs):
        assert first.keys() == second.keys()
        for key in first:
            assert (first[key][0] ^ second[key][0]).is_empty(), key
            assert first[key][1] == second[key][1], key
