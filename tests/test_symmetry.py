from dataclasses import replace
from pathlib import Path

import pytest

from shwind.layout import netlist, place, route, rules
from shwind.layout.place import Placement
from shwind.layout.solve import Limits, SolveError, solve
from shwind.layout.symmetry import interchangeable

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
BACKENDS = ("z3", "cpsat")
LIMIT = {"z3": 300_000_000, "cpsat": 60.0}


@pytest.fixture(scope="module")
def table():
    return rules.table()


def limits(backend):
    return Limits(backend, LIMIT[backend], seed=1)


def read(path, table):
    cell = netlist.read_cell(path, table.gate_length)
    fingers = place.fold(cell, table)
    return cell, fingers, {"n": [f for f in fingers if f.row == "n"], "p": [f for f in fingers if f.row == "p"]}


def devices(rows, sets):
    return [[[rows[row][k].device for row, k in component] for component in components] for components in sets]


def arranged(rows, text):
    """Placement from one line a row of left|gate|right entries, or ---- for an empty column."""
    used, layout = set(), {}
    for row, line in text.items():
        layout[row] = []
        for entry in line.split():
            if entry == "----":
                layout[row].append(None)
                continue
            left, gate, right = entry.split("|")
            k = next(k for k, f in enumerate(rows[row]) if (row, k) not in used and f.gate == gate
                     and {f.left, f.right} == {left, right})
            used.add((row, k))
            layout[row].append((rows[row][k], rows[row][k].left != left))
    return Placement(len(layout["n"]), layout)


def forced(model, slots, rows, placement):
    """The model with every finger held at its column and orientation in the placement."""
    for row, entries in placement.rows.items():
        for column, entry in enumerate(entries):
            if entry:
                k = next(k for k, f in enumerate(rows[row]) if f is entry[0])
                model.clause([slots["at"][row, k, column]])
                model.clause([slots["flip"][row, k] if entry[1] else ~slots["flip"][row, k]])
    return model


# SETS OF INTERCHANGEABLE COMPONENTS

def test_identical_stacks_form_one_set_finger_for_finger(table):
    _, _, rows = read(CASES / "two_stacks.spice", table)
    assert devices(rows, interchangeable(rows)) == [[["XN0", "XN1"], ["XN2", "XN3"]],
                                                    [["XP0"], ["XP0"]], [["XP1"], ["XP1"]]]


def test_stacks_whose_inner_node_is_a_port_in_one_of_them_are_not_interchangeable(table):
    _, _, rows = read(CASES / "two_stacks.spice", table)
    assert devices(rows, interchangeable(rows, ports=("A", "B", "Y")))[0] == [["XN0", "XN1"], ["XN2", "XN3"]]
    assert [["XN0", "XN1"], ["XN2", "XN3"]] not in devices(rows, interchangeable(rows, ports=("A", "B", "Y", "m0")))


def test_mux_branches_with_their_own_pins_form_one_set(table):
    _, _, rows = read(CASES / "two_branches.spice", table)
    assert devices(rows, interchangeable(rows)) == [[["XN0", "XN1", "XN2", "XP0", "XP1", "XP2"],
                                                     ["XN3", "XN4", "XN5", "XP3", "XP4", "XP5"]]]


@pytest.mark.parametrize("which", ["XN1", "XN3"])
def test_stacks_one_grid_step_apart_in_width_are_not_interchangeable(table, which):
    _, _, rows = read(CASES / "two_stacks.spice", table)
    rows["n"] = [replace(f, width=f.width + table.grid) if f.device == which else f for f in rows["n"]]
    assert all(len(component) == 1 for components in interchangeable(rows) for component in components)


def test_branches_that_share_their_select_are_not_interchangeable(table):
    # each branch of the AND-OR-invert mux2 takes S in one and SN in the other
    _, _, rows = read(ROOT / "cells" / "cmos_mux2_x2.spice", table)
    assert devices(rows, interchangeable(rows)) == [[["XN5"], ["XN5"]], [["XP5"], ["XP5"]]]


def test_stacks_whose_sides_are_written_the_other_way_round_are_interchangeable(table):
    _, _, rows = read(CASES / "two_stacks.spice", table)
    rows["n"] = [replace(f, left=f.right, right=f.left) if f.device in ("XN2", "XN3") else f for f in rows["n"]]
    assert devices(rows, interchangeable(rows))[0] == [["XN0", "XN1"], ["XN2", "XN3"]]


# ORDER RULE IN THE PLACEMENT MODEL

TWO_STACKS = {"n": "VSS|B|m0 m0|A|Y Y|A|m1 m1|B|VSS",
              "p": "VDD|A|Y Y|A|VDD VDD|B|Y Y|B|VDD"}

TWO_BRANCHES = {"n": "X|XN|VSS ---- SN0|S0|VSS VSS|S0|n0 n0|A0|XN XN|A1|n1 n1|S1|VSS VSS|S1|SN1",
                "p": "X|XN|VDD ---- SN0|S0|VDD VDD|SN0|p0 p0|A0|XN XN|A1|p1 p1|SN1|VDD VDD|S1|SN1"}


def renamed(text, pairs):
    """The same arrangement with the own nets of two components exchanged."""
    swap = {}
    for a, b in pairs:
        swap[a], swap[b] = b, a
    return {row: " ".join("|".join(swap.get(net, net) for net in entry.split("|")) for entry in line.split())
            for row, line in text.items()}


@pytest.mark.parametrize("backend", BACKENDS)
def test_two_identical_stacks_keep_one_order_and_the_exchange_is_refused(table, backend):
    cell, fingers, rows = read(CASES / "two_stacks.spice", table)
    routes = place.channel(cell, fingers, table)
    kept, mirror = arranged(rows, TWO_STACKS), arranged(rows, renamed(TWO_STACKS, [("m0", "m1")]))
    assert mirror != kept
    verdicts = []
    for placement in (kept, mirror):
        model, slots = place.placement_model(cell.name, rows, placement.columns, routes)
        verdicts.append(solve(forced(model, slots, rows, placement), limits(backend)) is not None)
    assert verdicts == [True, False]

    # the exchanged placement is a layout all the same: the router completes it
    route.route(cell, mirror, table, limits("cpsat"))


@pytest.mark.parametrize("backend", BACKENDS)
def test_two_mux_branches_keep_one_order_and_the_exchange_with_their_pins_is_refused(table, backend):
    # the placement model without its channel, which keeps the same order rule
    cell, fingers, rows = read(CASES / "two_branches.spice", table)
    pairs = [("A0", "A1"), ("S0", "S1"), ("SN0", "SN1"), ("n0", "n1"), ("p0", "p1")]
    kept, mirror = arranged(rows, TWO_BRANCHES), arranged(rows, renamed(TWO_BRANCHES, pairs))
    verdicts = []
    for placement in (kept, mirror):
        model, slots = place.placement_model(cell.name, rows, placement.columns)
        verdicts.append(solve(forced(model, slots, rows, placement), limits(backend)) is not None)
    assert verdicts == [True, False]


# PLACEMENTS THAT THE ROUTER CANNOT COMPLETE

# Placements that the landed generator returned and that the router could not complete
UNROUTABLE = {
    "draft_tinv_x3_shared_p": {
        "p": "ENB|EN|VDD VDD|ENB|mp mp|ENB|VDD VDD|ENB|mp mp|A|Z Z|A|mp ---- ---- mp|A|Z ----",
        "n": "ENB|EN|VSS VSS|EN|mn2 ---- ---- mn2|A|Z Z|A|mn1 mn1|EN|VSS VSS|EN|mn0 mn0|A|Z ----"},
}


@pytest.mark.parametrize("backend", BACKENDS)
def test_placement_that_the_router_cannot_complete_is_refused(table, backend):
    cell, fingers, rows = read(CASES / "draft_tinv_x3_shared_p.spice", table)
    placement = arranged(rows, UNROUTABLE["draft_tinv_x3_shared_p"])
    model, slots = place.placement_model(cell.name, rows, placement.columns, place.channel(cell, fingers, table))
    assert solve(forced(model, slots, rows, placement), limits(backend)) is None
    with pytest.raises(SolveError, match="routing in 10 columns: unsat"):
        route.route(cell, placement, table, limits("cpsat"))


@pytest.mark.parametrize("backend", BACKENDS)
def test_gate_contact_on_the_free_track_beside_a_wide_p_finger_is_refused(table, backend):
    """An N gate alone in its column rises to the free track past the P diffusion of the column beside
    it, which the router refuses under Gat.d, so the placement model must refuse it too."""
    cell, fingers, rows = read(CASES / "lone_gate.spice", table)
    placement = arranged(rows, {"n": "VSS|A|Y Y|G|VSS", "p": "VDD|A|Y ----"})
    routes = place.channel(cell, fingers, table)
    free = routes.free[0]
    grid = route.Grid(cell, placement, table)
    piece = next(k for k, piece in enumerate(grid.pieces) if piece.column == 1)
    assert [head for head in grid.heads if head.piece == piece]
    assert not [head for head in grid.heads if head.piece == piece and head.track == free]

    verdicts = []
    for on_free_track in (False, True):
        model, slots = place.placement_model(cell.name, rows, placement.columns, routes)
        forced(model, slots, rows, placement)
        if on_free_track:
            model.clause([v for v in model.variables if v.name.startswith("hd_1n_") and v.name.endswith(f"_{free}")])
        verdicts.append(solve(model, limits(backend)) is not None)
    assert verdicts == [True, False]
