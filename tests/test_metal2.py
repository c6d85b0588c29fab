import re

import klayout.db as kdb
import pytest

from shwind.layout import draw, metal2, rules, route
from shwind.layout.frame import Frame
from shwind.layout.lef import lef_text
from shwind.layout.generate import directions
from shwind.layout.model import Model, apart
from shwind.layout.rules import RuleTable
from shwind.layout.solve import Limits, solve

from test_generate import CASES, fixed_placement, read

KIT = "ihp-sg13g2"
BACKENDS = ("z3", "cpsat")
LIMIT = {"z3": 200_000_000, "cpsat": 30.0}
WALL = CASES / "wall_crossing.spice"

# B on both sides of the strap of Y, and W at both ends: B and W must cross Y
WALL_PLACEMENT = {"n": [("XN0", True), ("XN1", False), ("XN2", True), ("XN3", False)],
                  "p": [("XP0", True), ("XP1", False), ("XP2", True), ("XP3", False)]}


@pytest.fixture(scope="module")
def table():
    return rules.table()


def limits(backend):
    return Limits(backend, LIMIT[backend])


def with_rule(name, value):
    """A fresh rule table with one kit rule set to another value, in um or um2 as the kit gives it."""
    fresh = RuleTable(KIT)
    fresh._values = {**fresh._values, name.replace(".", "_"): value}
    return fresh


def frame_of(table, positions=9):
    return Frame(table, positions)


# ROUTING

@pytest.fixture(scope="module")
def wall(table):
    cell, fingers = read(WALL, table)
    return cell, fixed_placement(fingers, WALL_PLACEMENT)


@pytest.mark.parametrize("backend", BACKENDS)
def test_wall_crossing_routes_on_metal2_and_not_on_metal1(table, wall, backend):
    cell, placement = wall
    with pytest.raises(route.Unrouted, match="^wall_crossing: routing in 4 columns: unsat"):
        route.route(cell, placement, table, limits(backend))
    grid, routing = route.route(cell, placement, table, limits(backend), metal2=True)
    assert routing.proven and routing.jumpers
    assert {net for net, *_ in routing.jumpers} <= {"W", "Y"}

    # the drawing keeps the kit's Metal2 and Via1 rules, and the LEF lists the Metal2 as an obstruction
    layout, frame = draw.draw(cell, placement, grid, routing, table)
    top = layout.top_cell()
    upper = kdb.Region(top.begin_shapes_rec(layout.find_layer(*table.layer("Metal2.drawing")))).merged()
    cuts = kdb.Region(top.begin_shapes_rec(layout.find_layer(*table.layer("Via1.drawing")))).merged()
    lower = kdb.Region(top.begin_shapes_rec(layout.find_layer(*table.layer("Metal1.drawing")))).merged()
    assert upper.count() == len(routing.jumpers) and cuts.count() == 2 * len(routing.jumpers)
    assert upper.width_check(table.rule("Mn.a")).is_empty()
    assert upper.space_check(table.rule("Mn.b")).is_empty()
    assert cuts.space_check(table.rule("V1.b")).is_empty()
    assert (cuts - upper).is_empty() and (cuts - lower).is_empty()
    assert all(count >= 2 for count in draw.pin_landings(layout, cell, table).values())


def test_wall_crossing_lef_lists_its_metal2_and_via1_as_obstructions(table, wall, tmp_path):
    cell, placement = wall
    grid, routing = route.route(cell, placement, table, limits("cpsat"), metal2=True)
    layout, _ = draw.draw(cell, placement, grid, routing, table)
    path = tmp_path / "wall_crossing.gds"
    layout.write(str(path))
    text = lef_text(path, cell.name, table, directions(cell))
    obstruction = re.search(r"  OBS\n(.*?)  END\n", text, re.S).group(1)
    layers = re.findall(r"LAYER (\w+) ;", obstruction)
    assert layers[-2:] == ["Via1", "Metal2"]
    assert len(re.findall(r"RECT", obstruction.split("LAYER Metal2 ;")[1])) == len(routing.jumpers)
    for pin in re.findall(r"  PIN (\w+)\n(.*?)  END \1", text, re.S):
        assert "Metal2" not in pin[1]


# METAL2 AND VIA1 RULES: a jumper one grid step inside each rule is refused, one on the rule is kept

def test_derived_metal2_sizes_of_the_kit(table):
    # worked from the rule values: Via1 190 with 5 on the sides is Mn.a's 200, and 50 at the ends
    assert (table.metal2_width, table.metal2_end, table.via1_enclosure_above) == (200, 145, (5, 50))
    assert table.jumper_pad == (290, 320)


@pytest.mark.parametrize("step, refused", [(0, False), (1, True)])
def test_metal2_of_two_nets_on_one_position_at_and_inside_mn_b(table, step, refused):
    # two jumpers ending on neighbouring tracks: 420 apart, 145 past each cut centre, so 130 nm between
    gap = table.track_pitch - 2 * table.metal2_end
    assert gap == 130
    fresh = with_rule("Mn.b", (gap + step * table.grid) / 1000)
    space = metal2.spacing(fresh, frame_of(fresh))
    assert ((0, 2, 3) in space.metal2) == refused


@pytest.mark.parametrize("step, refused", [(0, False), (1, True)])
def test_cuts_on_neighbouring_tracks_at_and_inside_v1_b(table, step, refused):
    gap = table.track_pitch - table.rule("V1.a")
    assert gap == 230
    fresh = with_rule("V1.b", (gap + step * table.grid) / 1000)
    space = metal2.spacing(fresh, frame_of(fresh))
    assert ((0, 2, 3) in space.cuts) == refused


@pytest.mark.parametrize("step, fits", [(0, True), (1, False)])
def test_jumper_of_one_track_at_and_past_mn_d(table, step, fits):
    # a jumper over one track is 200 nm wide and 420 + 2 x 145 long: 142,000 nm2, under the kit's Mn.d
    area = table.metal2_width * (table.track_pitch + 2 * table.metal2_end)
    assert area == 142_000 and not table.jumper_fits(table.tracks[1], table.tracks[2])
    fresh = with_rule("Mn.d", (area + step * table.grid * table.metal2_width) / 1e6)
    assert fresh.jumper_fits(fresh.tracks[1], fresh.tracks[2]) == fits


def test_metal2_strip_widens_to_mn_a(table):
    fresh = with_rule("Mn.a", (table.metal2_width + table.grid) / 1000)
    assert fresh.metal2_width == table.metal2_width + table.grid


def test_jumper_shapes_enclose_their_cuts(table):
    strip, cuts, pads = table.jumper_boxes(1000, table.tracks[0], table.tracks[4], (True, False))
    side, end = table.via1_enclosure_above
    assert strip[0] == cuts[0][0] - side and strip[2] == cuts[0][2] + side
    assert strip[1] == cuts[0][1] - end and strip[3] == cuts[1][3] + end
    for cut, pad in zip(cuts, pads):
        assert cut[0] - pad[0] >= table.rule("V1.c1") and cut[1] - pad[1] >= table.rule("V1.c")

    # the grown pad meets M1.d alone, and one grid step less would not
    grown = pads[0]
    assert (grown[2] - grown[0]) * (grown[3] - grown[1]) >= table.area_rule("M1.d")
    assert (grown[2] - grown[0]) * (grown[3] - grown[1] - 2 * table.grid) < table.area_rule("M1.d")


@pytest.mark.parametrize("pad, gap", [("pad", 185), ("grown", 130)])
@pytest.mark.parametrize("step, refused", [(0, False), (1, True)])
def test_pad_and_contact_on_the_next_track_at_and_inside_m1_b(table, pad, gap, step, refused):
    # a diffusion contact's Metal1 reaches 130 nm along the column, the Via1 pad 105 and the grown pad 160
    half = (table.via_pad if pad == "pad" else table.jumper_pad)[1] // 2
    assert table.track_pitch - half - table.contact_cap == gap
    fresh = with_rule("M1.b", (gap + step * table.grid) / 1000)
    found = getattr(metal2.spacing(fresh, frame_of(fresh)), pad)
    assert ((0, 1, 0) in found.contacts) == refused


# A MODEL OF TWO JUMPERS, with both back ends

def two_jumpers(fresh, first, second):
    model = Model("case", "two jumpers")
    nets = ["A", "B"]
    positions = range(3)
    span = range(len(fresh.tracks))
    node = {(net, position, track): model.boolean(f"node_{net}_{position}_{track}")
            for net in nets for position in positions for track in span}
    empty = apart(model, node, nets, positions, span)
    space = metal2.spacing(fresh, frame_of(fresh, 3))
    found = metal2.add_jumpers(model, nets, positions, node, space, "", empty)
    model.clause([found.jumper["A", 0, *first]])
    model.clause([found.jumper["B", 0, *second]])
    return model


@pytest.mark.parametrize("backend", BACKENDS)
def test_two_jumpers_on_one_position_at_and_inside_mn_b(table, backend):
    gap = table.track_pitch - 2 * table.metal2_end
    results = []
    for step in (0, 1):
        fresh = with_rule("Mn.b", (gap + step * table.grid) / 1000)
        results.append(solve(two_jumpers(fresh, (0, 2), (3, 5)), limits(backend)) is not None)
    assert results == [True, False]


# PINS: a landing keeps Mn.b from the cell's own Metal2

def pin_and_points(table):
    """A Metal1 pin along the track at 1.68 um over four Metal2 columns."""
    y = table.tracks[2]
    pin = kdb.Region(kdb.Box(300, y - 105, 2100, y + 105))
    return pin, draw.landing_points(pin, table, 2400)


def test_pin_whose_landings_lie_under_its_own_metal2_is_refused(table):
    pin, found = pin_and_points(table)
    assert len(found) == 4
    cover = kdb.Region(kdb.Box(380, 0, 2020, 3780))
    assert draw.landing_points(pin, table, 2400, cover, kdb.Region()) == []
    cuts = kdb.Region([kdb.Box(x - 95, y - 95, x + 95, y + 95) for x, y in found])
    assert draw.landing_points(pin, table, 2400, kdb.Region(), cuts) == []


@pytest.mark.parametrize("step, kept", [(0, True), (1, False)])
def test_landing_beside_metal2_at_and_inside_mn_b(table, step, kept):
    pin, found = pin_and_points(table)
    x, y = found[0]
    space = table.rule("Mn.b") - step * table.grid
    edge = x + table.metal2_width // 2 + space
    strip = kdb.Region(kdb.Box(edge, 0, edge + table.metal2_width, 3780))
    assert ((x, y) in draw.landing_points(pin, table, 2400, strip, kdb.Region())) == kept
