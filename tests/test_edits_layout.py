from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from shwind.layout import draw, netlist, place, route, rules
from shwind.layout.model import Model, ModelError, Variable
from shwind.layout.place import Placement
from shwind.layout.rules import RuleTable
from shwind.layout.solve import Limits, solve

KIT = "ihp-sg13g2"
INVERTER = Path(__file__).parent / "cases" / "tiny_inverter.spice"
LIMIT = {"z3": 50_000_000, "cpsat": 20.0}


@pytest.fixture(scope="module")
def table():
    return rules.table()


def inverter(table):
    cell = netlist.read_cell(INVERTER, table.gate_length)
    return cell, place.fold(cell, table)


# MODEL CHECK

@pytest.mark.parametrize("index", [0, 1])
def test_variable_numbered_like_the_last_or_one_past_it_is_not_in_the_model(index):
    model = Model("case", "stranger")
    flag = model.boolean("flag")
    model.clause([flag, Variable(index, "stranger", 0, 1)])
    with pytest.raises(ModelError, match="not in the model"):
        model.check()


# BOOLEAN SUMS IN Z3

@pytest.mark.parametrize("backend", ["z3", "cpsat"])
@pytest.mark.parametrize("coefficients, lo, least", [
    ((1, 1), 0, 0),
    ((1, 1), 1, 1),
    ((-1, 1), -1, -1),
    ((-1, 1), 0, 0),
])
def test_boolean_sum_bounded_at_or_under_its_least_value_holds_for_any_answer(backend, coefficients, lo, least):
    model = Model("case", "lower bound")
    x, y = model.boolean("x"), model.boolean("y")
    terms = [(coefficients[0], x), (coefficients[1], y)]
    model.linear(terms, lo=lo)
    model.minimize(terms)
    answer = solve(model, Limits(backend, LIMIT[backend], seed=1))
    assert answer is not None and answer.proven and answer.cost == least


# FREE TRACKS AND NARROW P FINGERS

@pytest.mark.parametrize("past, narrow", [(0, True), (1, False)])
def test_p_finger_is_narrow_up_to_head_clearance_below_the_free_track(table, past, narrow):
    cell, fingers = inverter(table)
    # worked from the rule values: the P band ends at 3300 and the free track at 2100 keeps 220 nm of
    # head clearance, which leaves 980 nm of P finger
    assert [table.tracks[t] for t in place.channel(cell, fingers, table).free] == [2100]
    assert (table.p_band.hi, table.head_clearance) == (3300, 220)
    width = 980 + past * table.grid
    fingers = [replace(f, width=width) if f.row == "p" else f for f in fingers]
    assert (0 in place.channel(cell, fingers, table).narrow) == narrow


def test_track_above_the_top_of_the_p_band_is_not_free():
    # A rail of 220 nm lets a track through at 3360, 60 nm above the P band and inside its head clearance
    table = RuleTable(KIT)
    table.__dict__["rail_width"] = 220
    assert table.tracks[-1] == 3360 and table.p_band.hi == 3300
    cell, fingers = inverter(table)
    assert [table.tracks[t] for t in place.channel(cell, fingers, table).free] == [2100]


# RAIL STUBS

def test_rail_stubs_join_each_supply_contact_to_its_rail(table):
    cell, fingers = inverter(table)
    placement = Placement(1, {"n": [(fingers[0], False)], "p": [(fingers[1], False)]})
    grid, routing = route.route(cell, placement, table, Limits("cpsat", LIMIT["cpsat"], seed=1))
    assert sorted(net for net, _ in routing.stubs) == ["VDD", "VSS"]
    layout, frame = draw.draw(cell, placement, grid, routing, table)
    top = layout.top_cell()
    metal = kdb.Region(top.begin_shapes_rec(layout.find_layer(*table.layer("Metal1.drawing")))).merged()
    half = table.half_contact
    for net, y in (("VSS", 0), ("VDD", table.row_height)):
        rail = metal.interacting(kdb.Region(kdb.Box(frame.width // 2 - 1, y - 1, frame.width // 2 + 1, y + 1)))
        contacts = [(frame.x(i), table.tracks[t]) for row, i, t in routing.contacts if grid.regions[row, i].net == net]
        assert contacts, net
        for x, track in contacts:
            assert (kdb.Region(kdb.Box(x - half, track - half, x + half, track + half)) - rail).is_empty(), (net, x)
        assert rail.width_check(table.rule("M1.a")).is_empty(), net
