import copy
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from shwind.layout import draw, netlist, place, route, rules
from shwind.layout.generate import generate
from shwind.layout.place import Placement
from shwind.layout.model import Model
from shwind.layout.solve import Limits, SolveError, solve

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "tiny_inverter.spice"
INVERTER_X2 = CASES / "two_finger_inverter.spice"
UNEQUAL = CASES / "unequal_series.spice"
STACK = CASES / "stack_join.spice"
NOR = ROOT / "cells" / "cmos_nor2_x1.spice"
TINV = ROOT / "cells" / "cmos_tinv_x1.spice"
LIBRARY = ("cmos_nor2_x1", "cmos_nor2_x4", "cmos_srlatch_x1", "cmos_tinv_x1")
BACKENDS = ("z3", "cpsat")
LIMIT = {"z3": 200_000_000, "cpsat": 20.0}


@pytest.fixture(scope="module")
def table():
    return rules.table()


@pytest.fixture(scope="module")
def library(table):
    return {name: generate(ROOT / "cells" / f"{name}.spice", table, limits("cpsat")) for name in LIBRARY}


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
    """Placement from (device, flipped) or None per column and row, with no solver."""
    by_device = {}
    for f in fingers:
        by_device.setdefault(f.device, []).append(f)
    layout = {}
    for row, entries in arrangement.items():
        layout[row] = [(by_device[entry[0]].pop(0), entry[1]) if entry else None for entry in entries]
    return Placement(len(arrangement["n"]), layout)


def mirrored(placement):
    rows = {row: [(entry[0], not entry[1]) if entry else None for entry in reversed(entries)]
            for row, entries in placement.rows.items()}
    return Placement(placement.columns, rows)


def box_gap(a, b):
    """Distance between two boxes (x1, y1, x2, y2), 0 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def shapes(layout, table, name):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.find_layer(*table.layer(name)))).merged()


def pin_shape(layout, table, port):
    top = layout.top_cell()
    labels = [text.text_pos for text in top.shapes(layout.find_layer(*table.layer("Metal1.text"))).each()
              if text.text_string == port]
    assert len(labels) == 1, port
    marker = kdb.Region(kdb.Box(labels[0], labels[0]).enlarged(1))
    return shapes(layout, table, "Metal1.pin").interacting(marker)


NOR_PLACEMENT = {"n": [("XN0", False), ("XN1", True)], "p": [("XP0", False), ("XP1", False)]}
INVERTER_PLACEMENT = {"n": [("XN0", False)], "p": [("XP0", False)]}

# Y at both ends leaves the middle tracks free between the two gates of A
INVERTER_X2_PLACEMENT = {"n": [("XN0", True), ("XN0", False)], "p": [("XP0", True), ("XP0", False)]}

# column 1 holds EN in the N row and ENB in the P row
TINV_PLACEMENT = {"n": [("XN0", True), ("XN1", False), ("XN2", False), None],
                  "p": [("XP0", True), ("XP1", False), ("XP2", False), None]}

UNEQUAL_PLACEMENTS = {
    "narrow_left": {"n": [("XN0", False), ("XN1", False)], "p": [("XP0", False), ("XP1", True)]},
    "wide_left": {"n": [("XN1", True), ("XN0", True)], "p": [("XP1", False), ("XP0", True)]},
}


# PLACEMENT MODEL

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
    placement = place.place(cell, fingers, table, limits(backend))
    assert placement.columns == 2
    for column in range(2):
        assert placement.finger("n", column).gate == placement.finger("p", column).gate
    for row in ("n", "p"):
        net, sharing = placement.diffusion(row, 2)
        assert len(sharing) == 2, (row, net)


# BOUNDARY DEMAND

@pytest.mark.parametrize("order", ["as_placed", "mirrored"])
def test_boundary_demand_at_and_one_past_the_tracks(table, order):
    cell, fingers = read(TINV, table)
    placement = fixed_placement(fingers, TINV_PLACEMENT)
    expected = {2: (["EN", "ENB"], 2), 4: ([], 0), 6: (["Z"], 0)}
    if order == "mirrored":
        placement = mirrored(placement)
        expected = {8 - position: entry for position, entry in expected.items()}
    routes = place.channel(cell, fingers, table)
    found = {entry["position"]: (entry["nets"], entry["supplies"]) for entry in place.boundary_demand(placement, routes)}
    assert found == expected

    # four tracks hold the demand of four, three do not
    crowded = 2 if order == "as_placed" else 6
    for count, over in ((4, []), (3, [crowded])):
        entries = place.boundary_demand(placement, replace(routes, tracks=routes.tracks[:count]))
        assert [entry["position"] for entry in entries if entry["demand"] > entry["tracks"]] == over, count


def test_boundary_demand_refuses_neighbours_on_different_nets(table):
    cell, fingers = read(TINV, table)
    arrangement = dict(TINV_PLACEMENT, n=[("XN0", True), ("XN1", True), ("XN2", False), None])
    with pytest.raises(SolveError, match="shares diffusion between"):
        place.boundary_demand(fixed_placement(fingers, arrangement), place.channel(cell, fingers, table))


def test_boundary_demand_counts_a_series_net_that_is_not_shared(table):
    cell, fingers = read(TINV, table)

    # mn on the outer sides of XN1 and XN2, at positions 0 and 6
    arrangement = {"n": [("XN1", True), ("XN0", False), None, ("XN2", False)],
                   "p": [("XP0", True), ("XP1", False), ("XP2", False), None]}
    placement = fixed_placement(fingers, arrangement)
    assert "mn" in route.Grid(cell, placement, table).nets
    entries = place.boundary_demand(placement, place.channel(cell, fingers, table))
    assert [entry["position"] for entry in entries if "mn" in entry["nets"]] == [2, 4, 6]


def test_place_refuses_a_placement_past_the_tracks(table, monkeypatch):
    cell, fingers = read(INVERTER_X2, table)
    chosen = place.place(cell, fingers, table, limits("cpsat"))
    demand = max(entry["demand"] for entry in place.boundary_demand(chosen, place.channel(cell, fingers, table)))
    measure = place.boundary_demand

    # The model keeps every track, so it finds the same placement; only the check after it sees fewer.
    def shortened(count):
        monkeypatch.setattr(place, "boundary_demand",
                            lambda placement, routes: measure(placement, replace(routes, tracks=routes.tracks[:count])))

    shortened(demand)
    assert place.place(cell, fingers, table, limits("cpsat")) == chosen
    shortened(demand - 1)
    with pytest.raises(SolveError, match=f"two_finger_inverter: .*asks {demand} tracks of {demand - 1}"):
        place.place(cell, fingers, table, limits("cpsat"))


# CHANNEL NODES AND TREES, on a bare grid of positions and tracks

def grid_model(nets, positions, tracks, marked, backend="cpsat"):
    """Nodes of each net as marked ({net: [(position, track)]}), every other node empty; sat or not."""
    model = Model("grid", "channel nodes")
    node, empty = place._nodes(model, nets, range(positions), range(tracks))
    place._tree(model, nets, range(positions), range(tracks), node)
    for (net, position, track), variable in node.items():
        model.linear([(1, variable)], *((1, 1) if (position, track) in marked.get(net, ()) else (0, 0)))
    return solve(model, limits(backend)) is not None


@pytest.mark.parametrize("backend", BACKENDS)
@pytest.mark.parametrize("gap, allowed", [(1, False), (2, True)])
def test_channel_refuses_another_net_on_the_next_node(backend, gap, allowed):
    assert grid_model(("A", "Y"), 4, 1, {"A": [(0, 0)], "Y": [(gap, 0)]}, backend) is allowed


def test_channel_lets_one_net_fill_neighbouring_nodes():
    assert grid_model(("A", "Y"), 4, 1, {"A": [(0, 0), (1, 0)], "Y": [(3, 0)]})


LINE = [(p, 0) for p in range(5)]
C_SHAPE = [(p, 0) for p in range(5)] + [(4, 1)] + [(p, 2) for p in range(5)]
S_SHAPE = [(p, 0) for p in range(5)] + [(4, 1)] + [(p, 2) for p in range(5)] + [(0, 3)] + [(p, 4) for p in range(5)]


@pytest.mark.parametrize("backend", BACKENDS)
@pytest.mark.parametrize("shape, allowed", [
    ("line", True),
    ("c_shape", True),            # root at the turn, both arms grow away from it
    ("two_pieces", False),
    ("two_pieces_one_upright", False),   # the upright piece may not hang on itself
    ("s_shape", False),           # turns back twice across the span: refused, though the router allows it
])
def test_channel_tree(backend, shape, allowed):
    marked = {"line": LINE, "c_shape": C_SHAPE, "s_shape": S_SHAPE,
              "two_pieces": [(0, 0), (1, 0), (3, 0), (4, 0)],
              "two_pieces_one_upright": [(0, 0), (1, 0), (3, 2), (3, 3)]}[shape]
    assert grid_model(("Y",), 5, 5, {"Y": marked}, backend) is allowed


def test_channel_tree_of_each_net_stands_alone():
    """Two nets each in one piece route together; cutting one of them is refused."""
    whole = {"A": [(0, 0), (1, 0), (2, 0)], "Y": [(0, 2), (1, 2), (2, 2)]}
    cut = {"A": [(0, 0), (1, 0), (2, 0)], "Y": [(0, 2), (2, 2)]}
    assert [grid_model(("A", "Y"), 3, 3, case) for case in (whole, cut)] == [True, False]


# COLUMN LIMITS

def test_too_few_columns_names_the_cell(table):
    cell, fingers = read(NOR, table)
    with pytest.raises(SolveError, match="cmos_nor2_x1.*1 columns.*unsat"):
        place.place(cell, fingers, table, limits("cpsat"), columns=1)


def test_latch_past_its_column_limit_names_the_cell(table, library):
    assert library["cmos_srlatch_x1"][0].placement.columns == 5
    cell, fingers = read(ROOT / "cells" / "cmos_srlatch_x1.spice", table)
    with pytest.raises(SolveError, match="cmos_srlatch_x1: no placement of 4 to 4 columns"):
        place.place(cell, fingers, table, limits("cpsat"), most=4)


# SPLIT COLUMNS

def test_column_with_two_gate_nets_is_cut_into_two_poly_pieces(table):
    cell, fingers = read(TINV, table)
    placement = fixed_placement(fingers, TINV_PLACEMENT)
    grid = route.Grid(cell, placement, table)
    cut = [piece for piece in grid.pieces if piece.column == 1]
    assert [(piece.rows, piece.net) for piece in cut] == [(("n",), "EN"), (("p",), "ENB")]
    assert cut[1].lo - cut[0].hi >= table.rule("Gat.b")

    grid, routing = route.route(cell, placement, table, limits("cpsat"))
    layout, frame = draw.draw(cell, placement, grid, routing, table)
    poly = shapes(layout, table, "GatPoly.drawing")
    assert poly.space_check(table.rule("Gat.b")).is_empty()
    x = frame.x(3)
    assert poly.interacting(kdb.Region(kdb.Box(x, 0, x + 1, table.row_height))).count() == 2


# STACKS OF SEVERAL FINGERS AND GATES JOINED IN POLY

def _without_net_wires(parts, values, net):
    """The same answer with the net's Metal1 kept only on its contacts, so its regions are not joined."""
    cut = list(values)
    kept = {(net, i, t) for (row, i, t), var in parts["contact"].items() if values[var.index]}
    for key in ("hor", "ver"):
        for (owner, *_), var in parts[key].items():
            if owner == net:
                cut[var.index] = 0
    for (owner, i, t), var in parts["occ"].items():
        if owner == net and (owner, i, t) not in kept:
            cut[var.index] = 0
    return cut


@pytest.mark.parametrize("backend", BACKENDS)
def test_stack_internal_node_is_joined(table, backend):
    """The internal node of a stack of several fingers lies in two diffusion regions. The routing that
    joins them is accepted, and the same routing with the join removed is refused."""
    cell, fingers = read(STACK, table)
    routes = place.channel(cell, fingers, table)
    assert "p" in routes.signals and "p" not in routes.series
    placement = place.place(cell, fingers, table, limits(backend))
    grid = route.Grid(cell, placement, table)
    assert sum(region.net == "p" for region in grid.regions.values()) == 2

    model, parts = route.routing_model(cell.name, grid)
    answer = solve(model, limits(backend))
    assert answer is not None and model.holds(answer.values)
    assert route.islands(parts, answer.values) == []

    cut = _without_net_wires(parts, answer.values, "p")
    assert not model.holds(cut)
    assert route.islands(parts, cut) == ["p"]


@pytest.mark.parametrize("backend", BACKENDS)
def test_stack_without_its_join_is_an_error_naming_the_cell(table, backend, monkeypatch):
    """With every wire of the internal node forbidden, routing ends unsat, as an error naming the cell."""
    cell, fingers = read(STACK, table)
    placement = place.place(cell, fingers, table, limits(backend))
    build = route.routing_model

    def no_join(name, grid, metal2=False):
        model, parts = build(name, grid, metal2)
        for key in ("hor", "ver"):
            for (owner, *_), var in parts[key].items():
                if owner == "p":
                    model.linear([(1, var)], hi=0)
        return model, parts

    monkeypatch.setattr(route, "routing_model", no_join)
    with pytest.raises(SolveError, match=f"^stack_join: routing in {placement.columns} columns: unsat with {backend}$"):
        route.route(cell, placement, table, limits(backend))


@pytest.mark.parametrize("backend", BACKENDS)
def test_stack_out_of_steps_names_the_cell(table, backend):
    steps = {"z3": 50, "cpsat": 1e-9}[backend]
    with pytest.raises(SolveError, match=f"^stack_join: placement in \\d+ columns: undecided by {backend}"):
        generate(STACK, table, Limits(backend, steps))


class OneRule:
    """The rule table with one rule set to another value, for the spacing cases of a candidate."""

    def __init__(self, rules, name, value):
        self._rules, self._name, self._value = rules, name, value

    def rule(self, name):
        return self._value if name == self._name else self._rules.rule(name)

    def __getattr__(self, name):
        return getattr(self._rules, name)


def _links(grid, rules):
    original = grid.rules
    grid.rules = rules
    try:
        return {(link.pieces, link.track) for link in grid._links()}
    finally:
        grid.rules = original


def test_two_finger_gate_is_joined_in_poly_outside_the_diffusion(table):
    """The two fingers of A are joined by a poly bar between the bands, which keeps Gat.d from every
    diffusion: a bar at exactly Gat.d stays a candidate, and one grid step past it does not."""
    cell, fingers = read(INVERTER_X2, table)
    grid = route.Grid(cell, fixed_placement(fingers, INVERTER_X2_PLACEMENT), table)
    links = grid.links
    assert links and all(grid.pieces[a].net == grid.pieces[b].net == "A" for a, b in (l.pieces for l in links))
    gaps = {(link.pieces, link.track): min(box_gap(box, activ) for box in link.poly for activ in grid.activ)
            for link in links}
    assert min(gaps.values()) >= table.rule("Gat.d") > 0
    nearest = min(gaps, key=lambda key: (gaps[key], key))
    assert _links(grid, OneRule(table, "Gat.d", gaps[nearest])) >= {nearest}
    assert nearest not in _links(grid, OneRule(table, "Gat.d", gaps[nearest] + table.grid))


def test_joined_gate_keeps_gat_b_from_the_other_net_of_a_split_column(table):
    """EN joins the inverter's column to the N piece of the split column beside it. The bar on the
    upper gate track passes under the ENB piece at 185 nm, just past Gat.b, so it is a candidate with
    the kit's rule and not with one grid step more than that gap."""
    cell, fingers = read(TINV, table)
    grid = route.Grid(cell, fixed_placement(fingers, TINV_PLACEMENT), table)
    upper = grid.tracks.index(table.middle_tracks[1])
    joins = {(link.pieces, link.track) for link in grid.links if grid.pieces[link.pieces[0]].net == "EN"}
    bar = next(key for key in joins if key[1] == upper)
    other = next(k for k, piece in enumerate(grid.pieces) if piece.net == "ENB" and piece.column == 1)
    link = next(l for l in grid.links if (l.pieces, l.track) == bar)
    gap = min(box_gap(box, grid.base(other)) for box in link.poly)
    assert table.rule("Gat.b") <= gap < table.rule("Gat.b") + 2 * table.grid
    assert bar in _links(grid, OneRule(table, "Gat.b", gap))
    assert bar not in _links(grid, OneRule(table, "Gat.b", gap + table.grid))


# ROUTING MODEL

@pytest.mark.parametrize("backend", BACKENDS)
def test_routing_refuses_another_net_on_the_next_node(table, backend):
    cell, fingers = read(NOR, table)
    grid = route.Grid(cell, fixed_placement(fingers, NOR_PLACEMENT), table)
    results = []
    for gap in (1, 2):
        model, parts = route.routing_model(cell.name, grid)
        model.minimize([])
        model.clause([parts["occ"]["A", 0, 2]])
        model.clause([parts["occ"]["Y", gap, 2]])
        results.append(solve(model, limits(backend)) is not None)
    assert results == [False, True]


def test_routing_refuses_gate_heads_side_by_side_on_one_track(table):
    cell, fingers = read(INVERTER_X2, table)
    grid = route.Grid(cell, fixed_placement(fingers, INVERTER_X2_PLACEMENT), table)
    assert [(piece.column, piece.net) for piece in grid.pieces] == [(0, "A"), (1, "A")]

    def head(piece, position):
        return next(k for k, h in enumerate(grid.heads) if (h.piece, h.place, h.track) == (piece, position, 2))

    pairs = [(head(0, 2), head(1, 3)), (head(0, 2), head(1, 4))]
    assert [grid.clash(grid.heads[a], grid.heads[b]) for a, b in pairs] == [True, False]
    for backend in BACKENDS:
        results = []
        for first, second in pairs:
            model, parts = route.routing_model(cell.name, grid)
            model.minimize([])
            model.clause([parts["head"][first]])
            model.clause([parts["head"][second]])
            results.append(solve(model, limits(backend)) is not None)
        assert results == [False, True], backend


@pytest.mark.parametrize("backend", BACKENDS)
@pytest.mark.parametrize("case", ["tiny_inverter", "two_finger_inverter", "cmos_nor2_x1"])
def test_routed_heads_keep_their_spacing(table, backend, case):
    path = NOR if case == "cmos_nor2_x1" else CASES / f"{case}.spice"
    generated, cell = generate(path, table, limits(backend))
    grid = route.Grid(cell, generated.placement, table)
    heads = [grid.heads[index] for index in sorted(generated.routing.heads)]
    assert heads
    for k, one in enumerate(heads):
        for other in heads[k + 1:]:
            if one.contact != other.contact:
                assert box_gap(one.contact, other.contact) >= table.rule("Cnt.b"), (one, other)
            if grid.pieces[one.piece].net != grid.pieces[other.piece].net:
                assert min(box_gap(a, b) for a in one.poly for b in other.poly) >= table.rule("Gat.b"), (one, other)
    assert shapes(generated.layout, table, "Cont.drawing").space_check(table.rule("Cnt.b")).is_empty()


@pytest.mark.parametrize("case, arrangement", [(INVERTER, INVERTER_PLACEMENT), (INVERTER_X2, INVERTER_X2_PLACEMENT),
                                               (NOR, NOR_PLACEMENT), (UNEQUAL, UNEQUAL_PLACEMENTS["narrow_left"])],
                         ids=["tiny_inverter", "two_finger_inverter", "cmos_nor2_x1", "unequal_series"])
def test_back_ends_agree_on_the_least_routing(table, case, arrangement):
    cell, fingers = read(case, table)
    placement = fixed_placement(fingers, arrangement)
    answers = [route.route(cell, placement, table, limits(backend))[1] for backend in BACKENDS]
    assert all(answer.proven for answer in answers)
    assert answers[0].cost == answers[1].cost


# PINS

def landing_pin(*boxes):
    return kdb.Region([kdb.Box(*box) for box in boxes])


PIN_CASES = {
    "pad_exactly": ([(335, 1155, 625, 1365)], [(480, 1260)]),
    "pad_turned": ([(375, 1115, 585, 1405)], [(480, 1260)]),
    "pad_one_grid_short": ([(340, 1155, 625, 1365)], []),
    "two_metal2_tracks": ([(335, 1155, 1105, 1365)], [(480, 1260), (960, 1260)]),
    "two_metal1_tracks": ([(375, 1115, 585, 1825)], [(480, 1260), (480, 1680)]),
    "off_every_track": ([(575, 1365, 865, 1575)], []),
    "on_the_cell_side": ([(-145, 1155, 145, 1365)], []),
    "no_shape": ([], []),
}


@pytest.mark.parametrize("case", sorted(PIN_CASES))
def test_landing_points_of_hand_made_pins(table, case):
    boxes, expected = PIN_CASES[case]
    assert draw.landing_points(landing_pin(*boxes), table, 1920) == expected


@pytest.fixture(scope="module")
def routed_nor(table):
    cell, fingers = read(NOR, table)
    placement = fixed_placement(fingers, NOR_PLACEMENT)
    grid, routing = route.route(cell, placement, table, limits("cpsat"))
    return cell, placement, grid, routing


def test_routed_pins_are_drawn(table, routed_nor):
    cell, placement, grid, routing = routed_nor
    layout, _ = draw.draw(cell, placement, grid, routing, table)
    drawn = draw.pin_landings(layout, cell, table)
    assert drawn == {net: len(sites) for net, sites in routing.landings.items()}
    assert sorted(drawn) == ["A", "B", "Y"] and min(drawn.values()) >= 2


@pytest.mark.parametrize("case, message", [
    ("one_site_off_the_tracks", "port A offers 1 Via1 landing points"),
    ("every_site_off_the_tracks", "port A offers 0 Via1 landing points"),
    ("sites_on_two_pieces", "port A has its landing sites on 2 Metal1 pieces"),
    ("no_sites", "port A has its landing sites on 0 Metal1 pieces"),
])
def test_pin_off_the_tracks_is_refused(table, routed_nor, case, message):
    cell, placement, grid, routing = routed_nor
    routing = copy.deepcopy(routing)
    (x, first), (_, second) = sorted(routing.landings["A"])
    pitch = table.router_grid["x_pitch"]

    # 100 nm aside the pad still overlaps the wire of A, so A stays one piece
    routing.landings["A"] = {
        "one_site_off_the_tracks": [(x, first), (x + 100, second)],
        "every_site_off_the_tracks": [(x + 100, first), (x + 100, second)],
        "sites_on_two_pieces": [(x, first), (x + pitch, len(table.tracks) - 1)],
        "no_sites": [],
    }[case]
    with pytest.raises(ValueError, match=f"cmos_nor2_x1: {message}"):
        draw.draw(cell, placement, grid, routing, table)


@pytest.mark.parametrize("name", LIBRARY)
def test_every_library_pin_offers_two_landing_points(library, name):
    generated, cell = library[name]
    assert sorted(generated.landings) == sorted(cell.signals)
    assert all(count >= 2 for count in generated.landings.values()), generated.landings


@pytest.mark.parametrize("name", LIBRARY)
def test_library_landings_lie_on_the_router_grid(table, library, name):
    generated, cell = library[name]
    grid = table.router_grid
    assert sorted(generated.routing.landings) == sorted(cell.signals)
    for port, sites in generated.routing.landings.items():
        assert len(set(sites)) >= 2, port
        found = draw.landing_points(pin_shape(generated.layout, table, port), table, generated.width)
        for x, track in sites:
            y = table.tracks[track]
            assert 0 < x < generated.width and (x - grid["x_offset"]) % grid["x_pitch"] == 0, (port, x)
            assert (y - grid["y_offset"]) % grid["y_pitch"] == 0, (port, y)
            assert (x, y) in found, (port, x, y)


# DRAWING

@pytest.mark.parametrize("backend", BACKENDS)
def test_contacts_have_metal_end_caps(table, backend):
    generated, _ = generate(INVERTER_X2, table, limits(backend))
    metal = shapes(generated.layout, table, "Metal1.drawing")
    contacts = shapes(generated.layout, table, "Cont.drawing")
    cap = table.rule("M1.c1")
    assert contacts.count() > 4
    for contact in contacts.each():
        box = contact.bbox()
        across = kdb.Region(box.enlarged(cap, 0)) - metal
        along = kdb.Region(box.enlarged(0, cap)) - metal
        assert across.is_empty() or along.is_empty(), box


@pytest.mark.parametrize("order", sorted(UNEQUAL_PLACEMENTS))
def test_unequal_fingers_sharing_diffusion_keep_their_own_widths(table, order):
    cell, fingers = read(UNEQUAL, table)
    placement = fixed_placement(fingers, UNEQUAL_PLACEMENTS[order])
    net, sharing = placement.diffusion("n", 2)
    assert net == "mid" and sorted(f.width for f in sharing) == [350, 560]
    grid = route.Grid(cell, placement, table)
    x = grid.frame.x

    # the finger box of a column is the one Activ box in its row that crosses its gate
    box, poly = {}, {}
    for column in range(2):
        device = placement.finger("n", column).device
        box[device], = [b for b in grid.activ if b[0] < x(2 * column + 1) < b[2] and b[3] <= table.n_band.hi]
        poly[device], = [grid.base(k) for k, piece in enumerate(grid.pieces) if piece.column == column]
    for device in box:
        assert box[device][3] - box[device][1] == next(f.width for f in sharing if f.device == device), device
    assert box_gap(box["XN1"], poly["XN0"]) >= table.rule("Gat.d")

    region = grid.regions["n", 2]
    assert region.net == "mid" and region.tracks
    activ = kdb.Region([kdb.Box(*b) for b in grid.activ]).merged()
    reach = table.contact_reach
    for track in region.tracks:
        y = table.tracks[track]
        for device in box:
            assert box[device][1] <= y - reach and y + reach <= box[device][3], (device, track)
        enclosed = kdb.Box(x(2) - reach, y - reach, x(2) + reach, y + reach)
        assert (kdb.Region(enclosed) - activ).is_empty(), track


@pytest.mark.parametrize("order", sorted(UNEQUAL_PLACEMENTS))
def test_every_drawn_channel_is_one_finger_at_its_own_width(table, order):
    cell, fingers = read(UNEQUAL, table)
    placement = fixed_placement(fingers, UNEQUAL_PLACEMENTS[order])
    grid, routing = route.route(cell, placement, table, limits("cpsat"))
    layout, frame = draw.draw(cell, placement, grid, routing, table)
    channels = shapes(layout, table, "GatPoly.drawing") & shapes(layout, table, "Activ.drawing")
    half = table.half_gate
    expected = []
    for row in ("n", "p"):
        for column in range(placement.columns):
            f = placement.finger(row, column)
            extent = table.extent(row, f.width)
            x = frame.x(2 * column + 1)
            expected.append((x - half, extent.lo, x + half, extent.hi))
    found = [(b.left, b.bottom, b.right, b.top) for b in (polygon.bbox() for polygon in channels.each())]
    assert all(polygon.is_box() for polygon in channels.each())
    assert sorted(found) == sorted(expected)


# FINGERS

@pytest.mark.parametrize("row", ["n", "p"])
def test_finger_extent_at_and_past_its_limits(table, row):
    band = table.band(row)
    assert table.extent(row, band.size) == band
    narrowest = table.extent(row, table.min_finger)
    assert narrowest.size == table.min_finger and table.contact_tracks(row, narrowest.lo, narrowest.hi)
    for width in (band.size + table.grid, table.min_finger - table.grid):
        with pytest.raises(rules.KitError, match=f"{row} finger of {width} nm"):
            table.extent(row, width)


def inverter(folder, name, n_width):
    schematic = folder / f"{name}.spice"
    schematic.write_text(f"* {name}\n.subckt {name} A Y VDD VSS\n"
                         f"XN0 Y A VSS VSS sg13_lv_nmos w={n_width} l=0.13u\n"
                         f"XP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u\n.ends\n")
    return schematic


def test_narrowest_device_is_drawn_and_one_grid_step_less_is_refused(table, tmp_path):
    generated, _ = generate(inverter(tmp_path, "narrowest", "0.3u"), table, limits("cpsat"))
    assert generated.contacts[0] == generated.contacts[1]
    with pytest.raises(SolveError, match="too_narrow: XN0 is 295 nm wide"):
        generate(inverter(tmp_path, "too_narrow", "0.295u"), table, limits("cpsat"))


def test_device_folded_into_two_contacted_fingers(table, tmp_path):
    generated, _ = generate(inverter(tmp_path, "two_fingers", "0.6u"), table, limits("cpsat"))
    assert [entry[0].width for entry in generated.placement.rows["n"] if entry] == [table.min_finger] * 2


def test_fold_pairs_gate_fingers_up_to_the_other_rows_count_and_no_further(table):
    """The enable inverter's PMOS (2.24 um, two fingers by its own width) gets fingers to pair with the EN
    gates of the N stacks, whose P partners take ENB, only until the P row has as many fingers as the N
    row (design review G15, where it took seven)."""
    cell, fingers = read(CASES / "draft_tbuf_x4_one_inverter.spice", table)
    counts = {row: sum(f.row == row for f in fingers) for row in ("n", "p")}
    assert counts == {"n": 14, "p": 14}
    assert [sum(f.device == name for f in fingers) for name in ("XN0", "XP0", "XN1", "XP1")] == [3, 3, 3, 3]


def test_device_too_wide_for_one_finger_and_too_narrow_for_two_names_the_cell(table, tmp_path):
    with pytest.raises((SolveError, rules.KitError)) as caught:
        generate(inverter(tmp_path, "between", "0.58u"), table, limits("cpsat"))
    assert "between: XN0" in str(caught.value)


# WHOLE CELLS

@pytest.mark.parametrize("backend", BACKENDS)
def test_exhausted_limit_is_an_error(table, backend):
    steps = {"z3": 50, "cpsat": 1e-9}[backend]
    with pytest.raises(SolveError) as caught:
        generate(INVERTER_X2, table, Limits(backend, steps))
    message = str(caught.value)
    assert "two_finger_inverter" in message and backend in message and "\n" not in message


def test_width_off_the_grid_is_refused(table, tmp_path):
    schematic = tmp_path / "odd.spice"
    schematic.write_text(".subckt odd A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.352u l=0.13u\n"
                         "XP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="odd: XN0.*grid"):
        generate(schematic, table, limits("cpsat"))


def layers(path):
    """Each layer's merged shapes and labels. The shapes are merged while the layout is read: a region
    that only iterates the layout's shapes comes back empty once the layout is gone."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        texts = sorted(str(shape.text) for shape in top.shapes(index).each() if shape.is_text())
        result[info.layer, info.datatype] = (region, texts)
    return result


def test_layer_reader_keeps_the_shapes_after_the_layout_is_gone(table, tmp_path):
    generated, _ = generate(INVERTER, table, limits("cpsat"))
    path = tmp_path / "tiny_inverter.gds"
    generated.layout.write(str(path))
    found = layers(path)
    metal = found[table.layer("Metal1.drawing")][0]
    assert metal.count() >= 3 and metal.area() > 0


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


# THE LATER LEAF CELLS: a solve that ends unsat or undecided names the cell

LATER = ("cmos_mux2_x2", "cmos_wmlead_x1", "cmos_wmunit_x1")


@pytest.mark.parametrize("backend", BACKENDS)
@pytest.mark.parametrize("name", LATER)
def test_later_cell_in_too_few_columns_names_the_cell(table, backend, name):
    """One column fewer than its widest row has fingers: unsat, and the error names the cell."""
    cell, fingers = read(ROOT / "cells" / f"{name}.spice", table)
    count = max(sum(f.row == row for f in fingers) for row in ("n", "p")) - 1
    with pytest.raises(SolveError, match=f"^{name}: placement in {count} columns: unsat with {backend}$"):
        place.place(cell, fingers, table, limits(backend), columns=count)


@pytest.mark.parametrize("backend", BACKENDS)
@pytest.mark.parametrize("name", LATER)
def test_later_cell_out_of_steps_names_the_cell(table, backend, name):
    """A limit of a few steps leaves the first placement model undecided, which is an error naming the cell."""
    steps = {"z3": 50, "cpsat": 1e-9}[backend]
    with pytest.raises(SolveError, match=f"^{name}: placement in \\d+ columns: undecided by {backend}"):
        generate(ROOT / "cells" / f"{name}.spice", table, Limits(backend, steps))


MODEL_DIGEST = """
import hashlib, sys
from shwind.layout import netlist, place, route, rules
table = rules.table()
cell = netlist.read_cell(sys.argv[1], table.gate_length)
fingers = place.fold(cell, table)
rows = {"n": [f for f in fingers if f.row == "n"], "p": [f for f in fingers if f.row == "p"]}
model, _ = place.placement_model(cell.name, rows, int(sys.argv[2]), place.channel(cell, fingers, table))
text = repr([(type(c).__name__, getattr(c, "terms", None) or getattr(c, "literals", None), c.when)
             for c in model.constraints]) + repr(model.objective)
print(hashlib.sha256(text.encode()).hexdigest())
"""


@pytest.mark.parametrize("name, columns", [("cmos_mux2_x2", 9), ("cmos_wmlead_x1", 11)])
def test_placement_model_is_the_same_under_any_hash_seed(name, columns):
    """The constraint list, in order, does not follow Python's string hashing, so a limited solve
    gives the same answer in every process."""
    digests = set()
    for hash_seed in ("0", "1", "2"):
        result = subprocess.run([sys.executable, "-c", MODEL_DIGEST, str(ROOT / "cells" / f"{name}.spice"),
                                 str(columns)], env={**os.environ, "PYTHONHASHSEED": hash_seed},
                                capture_output=True, text=True, check=True)
        digests.add(result.stdout.strip())
    assert len(digests) == 1


# ROUTING AND CHANNEL RULES THAT A RANDOM DRAW OF ONE-LINE EDITS LEFT UNTESTED
#
# The routing model's root is the least required vertex of each net. Taking the greatest instead
# changes nothing that a test could see: the root only anchors the depth labels, every required vertex
# is used and connected in any answer, so any of them may be the root of the same tree, and the set of
# answers and the least cost are the same.

@pytest.mark.parametrize("backend", BACKENDS)
def test_each_port_needs_two_landing_sites_of_its_own(table, backend):
    """Landing sites of the other ports do not count toward a port's two."""
    cell, fingers = read(NOR, table)
    grid = route.Grid(cell, fixed_placement(fingers, NOR_PLACEMENT), table)
    results = []
    for most in (1, 2):
        model, parts = route.routing_model(cell.name, grid)
        model.minimize([])
        model.linear([(1, v) for (net, _, _), v in parts["land"].items() if net == "A"], hi=most)
        results.append(solve(model, limits(backend)) is not None)
    assert results == [False, True]


def _corners(grid, parts, net):
    """Nodes of the net with two places for a wire or contact, one of them a wire along the track, each
    with the wire and the landing sites that could end there."""
    touching = {}
    for var, a, b in parts["edges"][net]:
        for end in (a, b):
            touching.setdefault(end, []).append(var)
    for (n, i, t), var in sorted(parts["occ"].items()):
        pieces = touching.get(("node", i, t), [])
        wires = [w for key, w in sorted(parts["hor"].items()) if key[0] == net and key[2] == t and key[1] in (i - 1, i)]
        if n == net and len(pieces) == 2 and wires:
            ends = [v for (m, s, u), v in parts["land"].items() if m == net and u == t and grid.sites[s].nearest == i]
            yield (i, t), pieces, wires[0], ends


@pytest.mark.parametrize("backend", BACKENDS)
def test_wire_may_not_end_on_a_node_with_two_pieces(table, backend):
    """A used node with two places for wire is passed through or is a landing site, never a stub end,
    even when the net has landing sites elsewhere. The first such node of Y that the net can pass
    through is tried with its other piece forbidden. Such nodes lie at the corners of the grid, where
    the empty right-hand column of this placement of cmos_tinv_x1 leaves Z room."""
    cell, fingers = read(TINV, table)
    grid = route.Grid(cell, fixed_placement(fingers, TINV_PLACEMENT), table)
    model, parts = route.routing_model(cell.name, grid)
    tried = []
    for where, pieces, wire, ends in _corners(grid, parts, "Z"):
        results = []
        for dangling in (False, True):
            model, parts = route.routing_model(cell.name, grid)
            model.minimize([])
            found = {key: value for key, *value in _corners(grid, parts, "Z")}[where]
            pieces, wire, ends = found
            model.clause([parts["occ"]["Z", *where]])
            model.clause([wire])
            for end in ends:
                model.linear([(1, end)], hi=0)
            if dangling:
                model.linear([(1, piece) for piece in pieces if piece is not wire], hi=0)
            results.append(solve(model, limits(backend)) is not None)
        tried.append((where, results))
        if results[0]:
            assert results == [True, False], where
            return
    raise AssertionError(f"no node of Z with two pieces that the net can pass through: {tried}")


@pytest.mark.parametrize("backend", BACKENDS)
def test_channel_keeps_the_n_gate_contact_of_a_cut_column_on_the_low_track(table, backend):
    """In a column cut between two gate nets, the N gate may take its contact on the low track only: here
    beside the first column of a four-column nor2, which has room for the rest."""
    cell, fingers = read(NOR, table)
    rows = rows_of(fingers)
    routes = place.channel(cell, fingers, table)
    low, high = sorted(routes.heads["n"])[:2]
    results = []
    for track in (high, low):
        model, _ = place.placement_model(cell.name, rows, 4, routes)
        model.minimize([])
        named = model._names
        model.clause([named[f"at_n{finger(rows, 'n', 'XN0')}_0"]])
        model.clause([named[f"at_p{finger(rows, 'p', 'XP1')}_0"]])
        model.clause([named[f"hd_0n_0_{track}"]])
        results.append(solve(model, limits(backend)) is not None)
    assert results == [False, True]


# THE ALLOWANCE OF ONE CELL, AND CELLS SIDE BY SIDE

def shwind_cells(*arguments, out):
    return subprocess.run([sys.executable, "-m", "shwind.cli", "cells", *arguments, "--schematics", str(CASES),
                           "--out", str(out)], capture_output=True, text=True)


@pytest.mark.parametrize("backend", BACKENDS)
def test_allowance_just_large_enough_generates_and_a_short_one_names_the_cell(tmp_path, backend):
    """stack_join, a cut-down tri-state stack, is generated once with the full allowance. Its placement
    models may spend all but the routing share, and the routing what is left, so the least allowance
    that lets it through is read off its models' spend. Each run is a fresh process, as in the library."""
    assert shwind_cells("stack_join", "--solver", backend, out=tmp_path / "full").returncode == 0
    data = json.loads((tmp_path / "full" / "cells" / "stack_join.json").read_text())
    placing = sum(model["steps"] for model in data["models"] if model["model"].startswith("placement"))
    need = max(placing / (1 - place.ROUTING_SHARE), data["steps"])
    enough = math.ceil(need * 1.01) if backend == "z3" else round(need * 1.01, 3)
    ran = shwind_cells("stack_join", "--solver", backend, "--steps", str(enough), out=tmp_path / "enough")
    assert ran.returncode == 0, ran.stderr
    again = json.loads((tmp_path / "enough" / "cells" / "stack_join.json").read_text())
    assert again["routing_cost"] == data["routing_cost"] and again["columns"] == data["columns"]

    # half of what the whole placement model spent: that model, or the routing after it, runs out
    short = next(model["steps"] for model in data["models"] if model["model"].startswith("placement in ")) / 2
    ran = shwind_cells("stack_join", "--solver", backend, "--steps", str(short), out=tmp_path / "short")
    assert ran.returncode == 1
    assert re.search(f"^shwind: {backend}: stack_join: (placement in|routing).*: undecided by {backend}",
                     ran.stderr, re.M), ran.stderr
    assert not (tmp_path / "short" / "cells" / "stack_join.json").exists()


def test_cells_side_by_side_are_drawn_as_when_alone(tmp_path):
    """Four cells with both back ends, four processes at once, against each cell alone."""
    names = ["tiny_inverter", "two_finger_inverter", "stack_join", "unequal_series"]
    together = shwind_cells(*names, "--solver", "both", "--jobs", "4", out=tmp_path / "together")
    assert together.returncode == 0, together.stderr
    for name in names:
        for backend, folder in (("z3", ""), ("cpsat", "cpsat")):
            alone = tmp_path / "alone" / name / backend
            assert shwind_cells(name, "--solver", backend, out=alone).returncode == 0
            first = layers(tmp_path / "together" / folder / "gds" / f"{name}.gds")
            second = layers(alone / "gds" / f"{name}.gds")
            assert first.keys() == second.keys()
            for key in first:
                assert (first[key][0] ^ second[key][0]).is_empty(), (name, backend, key)
                assert first[key][1] == second[key][1], (name, backend, key)
