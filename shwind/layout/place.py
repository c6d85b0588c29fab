"""Folding and placement: fingers to columns, with orientation and diffusion sharing."""

import math
from dataclasses import dataclass

from .frame import Frame, landing_sites
from .metal2 import add_jumpers, landing_clash, spacing
from .model import Model, apart
from .netlist import SUPPLIES, NetlistError
from .solve import SolveError, Undecided, solve
from .symmetry import interchangeable


@dataclass(frozen=True)
class Finger:
    device: str
    row: str         # "n" or "p"
    gate: str
    left: str        # diffusion nets before any flip
    right: str
    width: int


@dataclass
class Placement:
    columns: int
    rows: dict       # row -> list of (finger, flipped) or None, one entry a column
    jumpers: frozenset = None   # (net, position) where the channel crossed on Metal2, or None without Metal2
    channel: frozenset = None   # (net, position, track) of the channel's nodes, with Metal2

    def finger(self, row, column):
        entry = self.rows[row][column]
        return entry[0] if entry else None

    def touching(self, row, position):
        """Fingers whose diffusion reaches an even position, with the net each brings there."""
        found = []
        for column, side in ((position // 2 - 1, "right"), (position // 2, "left")):
            if 0 <= column < self.columns and self.rows[row][column]:
                finger, flipped = self.rows[row][column]
                found.append((finger, _side(finger, flipped, side)))
        return found

    def diffusion(self, row, position):
        """Net at an even position and the fingers that meet there, or None."""
        found = self.touching(row, position)
        if not found:
            return None
        nets = {net for _, net in found}
        if len(nets) != 1:
            raise SolveError(f"placement shares diffusion between {sorted(nets)}")
        return nets.pop(), [finger for finger, _ in found]


def fold(cell, rules):
    """Split each device into equal fingers that fit its band, matching finger counts across a gate."""
    band = {"n": rules.n_band.size, "p": rules.p_band.size}
    least = rules.min_finger
    counts = {}
    for device in cell.devices:
        if device.width % rules.grid:
            raise NetlistError(f"{cell.name}: {device.name} is {device.width} nm wide, off the {rules.grid} nm grid")
        if device.width < least:
            raise SolveError(f"{cell.name}: {device.name} is {device.width} nm wide, "
                             f"under the {least} nm that a contacted finger needs")
        counts[device.name] = math.ceil(device.width / band[device.kind])
        if device.width // counts[device.name] < least:
            raise SolveError(f"{cell.name}: {device.name} is {device.width} nm wide, too wide for one "
                             f"{band[device.kind]} nm finger and too narrow for {counts[device.name]} of {least} nm")

    # A gate net gets as many fingers in its lighter row as in the other, where the widths allow,
    # so that its N and P fingers can pair up in columns. A row is never split past the other row's
    # finger count, which would widen the cell for pairs that the other row cannot give.
    rows = {}
    for device in cell.devices:
        rows.setdefault((device.gate, device.kind), []).append(device)
    total = {kind: sum(counts[d.name] for d in cell.devices if d.kind == kind) for kind in ("n", "p")}
    for (gate, kind), devices in rows.items():
        opposite = "p" if kind == "n" else "n"
        target = sum(counts[d.name] for d in rows.get((gate, opposite), []))
        while sum(counts[d.name] for d in devices) < target and total[kind] < total[opposite]:
            widest = max(devices, key=lambda d: (d.width // (counts[d.name] + 1), d.name))
            if widest.width // (counts[widest.name] + 1) < least:
                break
            counts[widest.name] += 1
            total[kind] += 1
    fingers = []
    for device in cell.devices:
        for width in _split_width(device.width, counts[device.name], rules.grid):
            fingers.append(Finger(device.name, device.kind, device.gate, device.source, device.drain, width))
    return fingers


def _split_width(width, count, grid):
    base, extra = divmod(width // grid, count)
    return [(base + (1 if k < extra else 0)) * grid for k in range(count)]


@dataclass(frozen=True)
class Channel:
    """What the placement model knows of the routing: the tracks, and which of them each finger can contact."""
    tracks: tuple        # Metal1 track heights, lowest first
    heads: dict          # row -> track indices where that row's gate may take a contact
    free: tuple          # track indices where a gate contact needs narrow P fingers around it
    contacts: dict       # (row, finger index) -> track indices of its contacts, rail side first
    signals: tuple       # nets that the router must connect
    series: tuple        # nets between two fingers only, which need routing unless the two share diffusion
    narrow: frozenset    # P fingers that leave the free tracks open for a gate contact
    ports: tuple         # signal ports, each needing two Via1 landing sites
    rules: object
    metal2: bool = False # whether nets may cross on Metal2 jumpers


def channel(cell, fingers, rules, metal2=False):
    tracks = tuple(rules.tracks)
    low, high = (tracks.index(y) for y in rules.middle_tracks)
    reach = rules.contact_reach
    head = rules.head_clearance
    free = tuple(t for t, y in enumerate(tracks) if y > tracks[high] and y + head <= rules.p_band.hi
                 and not rules.contact_tracks("p", y - reach, y + reach))
    limit = rules.p_band.hi - (tracks[free[0]] + head) if free else -1
    contacts, narrow = {}, set()
    for row in ("n", "p"):
        for k, f in enumerate(f for f in fingers if f.row == row):
            extent = rules.extent(row, f.width)
            found = [tracks.index(y) for y in rules.contact_tracks(row, extent.lo, extent.hi)]
            contacts[row, k] = tuple(sorted(found, reverse=row == "p"))
            if row == "p" and f.width <= limit:
                narrow.add(k)
    occurrences = {}
    for f in fingers:
        for net in (f.left, f.right):
            occurrences.setdefault(net, []).append("diffusion")
        occurrences.setdefault(f.gate, []).append("gate")
    signals, series = [], []
    for net, kinds in sorted(occurrences.items()):
        if net in SUPPLIES:
            continue
        if net not in cell.ports and "gate" not in kinds and len(kinds) == 2:
            series.append(net)
        elif net in cell.ports or len(kinds) > 1:
            signals.append(net)
    heads = {"n": (low, high) + free, "p": (low, high) + free}
    ports = tuple(net for net in signals if net in cell.ports)
    return Channel(tracks, heads, free, contacts, tuple(signals), tuple(series), frozenset(narrow), ports, rules,
                   metal2)


# The placement models leave this share of the cell's allowance to the routing model.
ROUTING_SHARE = 0.25

# A placement bound may spend at most this share of the allowance; the bound only saves proofs, and for
# the widest cells it cost more than the placement it bounds.
BOUND_SHARE = 0.1


class Unplaced(SolveError):
    """No column count has a placement: every model tried is unsat."""


def place(cell, fingers, rules, limits, effort=None, columns=None, most=None, metal2=False, keep=ROUTING_SHARE,
          ranked=True):
    """Fewest columns that the channel can route; complementary gates share a column wherever the solver can.
    With metal2 the channel may cross its Metal1 on Metal2 jumpers. keep is the share of the allowance left
    for the models that come after placement. Without ranked, the first placement found in the fewest
    columns is taken, with no objective and no floors."""
    rows = {"n": [f for f in fingers if f.row == "n"], "p": [f for f in fingers if f.row == "p"]}
    routes = channel(cell, fingers, rules, metal2)
    least = max(len(rows["n"]), len(rows["p"]))
    most = most if most is not None else len(fingers) + 1
    for count in ([columns] if columns is not None else range(least, most + 1)):
        model, slots = placement_model(cell.name, rows, count, routes)
        if ranked:
            model.floors = floors(cell.name, rows, count, limits, effort, keep)
        else:
            model.purpose += ", first answer"
            model.minimize()
        answer = solve(model, limits, effort, keep=limits.steps * keep)
        if answer is not None:
            placement = read_placement(rows, slots, answer, count)
            over = [entry for entry in boundary_demand(placement, routes) if entry["demand"] > entry["tracks"]]
            if over:
                raise SolveError(f"{cell.name}: placement with {limits.backend} asks {over[0]['demand']} tracks "
                                 f"of {over[0]['tracks']} at position {over[0]['position']}")
            return placement
    layers = " with Metal2" if metal2 else ""
    raise Unplaced(f"{cell.name}: no placement of {least} to {most} columns routes in the channel{layers} "
                     f"({limits.backend})" if columns is None else
                     f"{cell.name}: placement in {count} columns{layers}: unsat with {limits.backend}")


def floors(name, rows, count, limits, effort=None, keep=ROUTING_SHARE):
    """The least value of each objective tier with the channel left out, as floors for the whole model.

    The model without the channel holds a subset of the whole model's constraints, so its lexicographic
    least is never above the whole model's. A back end that reaches a floor has proven that tier least
    without a proof of its own. None where the bound is not proven."""
    relaxed, _ = placement_model(name, rows, count)
    relaxed.purpose = f"placement bound in {count} columns"
    spent = effort.steps if effort is not None else 0
    try:
        answer = solve(relaxed, limits, effort, keep=max(limits.steps * keep, limits.steps * (1 - BOUND_SHARE) - spent))
    except Undecided:
        return None
    if answer is None or not answer.proven:
        return None
    return relaxed.tier_values(answer.values)


def placement_model(name, rows, count, routes=None):
    """One-hot columns a finger, sharing, and a relaxed channel routing, all from the nets."""
    model = Model(name, f"placement in {count} columns" + (" with Metal2" if routes is not None and routes.metal2 else ""))
    at, flip, slot = {}, {}, {}

    # COLUMNS AND ORIENTATION
    for row, fingers in rows.items():
        for k in range(len(fingers)):
            flip[row, k] = model.boolean(f"flip_{row}{k}")
            for column in range(count):
                at[row, k, column] = model.boolean(f"at_{row}{k}_{column}")
            model.linear([(1, at[row, k, column]) for column in range(count)], 1, 1)
            slot[row, k] = model.integer(f"slot_{row}{k}", 0, count - 1)
            model.linear([(1, slot[row, k])] + [(-column, at[row, k, column]) for column in range(count)], 0, 0)
        for column in range(count):
            model.linear([(1, at[row, k, column]) for k in range(len(fingers))], hi=1)

    # DIFFUSION SHARING: neighbours in a row meet on one net
    for row, fingers in rows.items():
        for a, left in enumerate(fingers):
            for b, right in enumerate(fingers):
                if a == b:
                    continue
                clashes = [(flip_a, flip_b)
                           for flip_a in (False, True) for flip_b in (False, True)
                           if _side(left, flip_a, "right") != _side(right, flip_b, "left")]
                if not clashes:
                    continue
                beside = model.boolean(f"beside_{row}{a}_{b}")
                for column in range(count - 1):
                    model.clause([~at[row, a, column], ~at[row, b, column + 1], beside])
                for flip_a, flip_b in clashes:
                    model.forbid(beside, flip[row, a] if flip_a else ~flip[row, a],
                                 flip[row, b] if flip_b else ~flip[row, b])

    # GATE NETS OF EACH COLUMN
    gates = sorted({f.gate for fingers in rows.values() for f in fingers})
    holds, occupied = {}, {}
    for row, fingers in rows.items():
        for column in range(count):
            occupied[row, column] = variable = model.boolean(f"occupied_{row}_{column}")
            model.linear([(1, variable)] + [(-1, at[row, k, column]) for k in range(len(fingers))], 0, 0)
        for net in gates:
            members = [k for k, f in enumerate(fingers) if f.gate == net]
            for column in range(count):
                holds[row, net, column] = variable = model.boolean(f"gate_{row}_{net}_{column}")
                model.linear([(1, variable)] + [(-1, at[row, k, column]) for k in members], 0, 0)

    # A column with fingers in both rows holds one gate net, or two with the poly cut between the rows.
    same, split = {}, {}
    for column in range(count):
        same[column] = agree = model.boolean(f"same_{column}")
        model.implies(agree, occupied["n", column])
        model.implies(agree, occupied["p", column])
        for net in gates:
            model.clause([~agree, ~holds["n", net, column], holds["p", net, column]])
        split[column] = cut = model.boolean(f"split_{column}")
        model.linear([(1, cut), (-1, occupied["n", column]), (-1, occupied["p", column]), (1, agree)], lo=-1)

    # SYMMETRY: interchangeable components in order of their first fingers, and one N finger in the
    # left half. That finger is one that no exchange moves, or else the first of an ordered set, so
    # that the mirror of a placement can always be put back in order.
    sets = interchangeable(rows, routes.ports if routes is not None else ())
    for components in sets:
        for earlier, later in zip(components, components[1:]):
            model.linear([(1, slot[earlier[0]]), (-1, slot[later[0]])], hi=-1)
    moved = {key for components in sets for component in components for key in component}
    anchors = [("n", k) for k in range(len(rows["n"])) if ("n", k) not in moved]
    anchors += [components[0][0] for components in sets if components[0][0][0] == "n"]
    if anchors:
        model.linear([(2, slot[anchors[0]])], hi=count - 1)

    jumpers, nodes = {}, {}
    if routes is not None:
        jumpers, nodes = _channel_model(model, rows, count, routes, at, flip, holds, occupied, same)

    # OBJECTIVE: fewest split columns, then shared columns, runs of one gate net, and few signal regions.
    # Flipping a finger is free: its orientation changes no count that the router ranks.
    shared, runs = [], []
    for column in range(count):
        both = model.boolean(f"shared_{column}")
        for row, fingers in rows.items():
            model.linear([(1, both)] + [(-1, at[row, k, column]) for k in range(len(fingers))], hi=0)
        shared.append(both)
    for row in rows:
        for net in gates:
            for column in range(count - 1):
                run = model.boolean(f"run_{row}_{net}_{column}")
                model.linear([(1, run), (-1, holds[row, net, column])], hi=0)
                model.linear([(1, run), (-1, holds[row, net, column + 1])], hi=0)
                runs.append(run)

    # Each diffusion region of a signal net is one more contact that the router must reach.
    regions = []
    for row, fingers in rows.items():
        signals = sorted({net for f in fingers for net in (f.left, f.right) if net not in SUPPLIES})
        for position in range(0, 2 * count + 1, 2):
            for net in signals:
                region = model.boolean(f"region_{row}_{net}_{position}")
                for column, side in ((position // 2 - 1, "right"), (position // 2, "left")):
                    if not 0 <= column < count:
                        continue
                    for k, f in enumerate(fingers):
                        for flipped in (False, True):
                            if _side(f, flipped, side) == net:
                                model.clause([~at[row, k, column], flip[row, k] if not flipped else ~flip[row, k],
                                              region])
                regions.append(region)
    model.minimize([(1, v) for v in split.values()], [(-1, v) for v in shared], [(-1, v) for v in runs],
                   [(1, v) for v in regions])
    return model, {"at": at, "flip": flip, "jumper": jumpers, "node": nodes}


def _channel_model(model, rows, count, routes, at, flip, holds, occupied, same):
    """Coarse routing on the router's positions and tracks, as a condition that every routable placement meets.

    Every contacted diffusion takes one of its contact tracks (a supply the one beside its rail), every
    gate takes a contact at its column or one position aside, a net is present at every position
    between its terminals and joined to one root, and no two nets meet on neighbouring positions of
    one track. Exact poly shapes, contact counts and wire ends are left to the router."""
    positions = range(2 * count + 1)
    tracks = routes.tracks
    span = range(len(tracks))
    nets = routes.signals + routes.series
    owners = nets + tuple(SUPPLIES)
    low = min(routes.heads["n"])
    gate_nets = [net for net in nets if any(f.gate == net for fingers in rows.values() for f in fingers)]

    # NODES: one net a node or none, and no other net on the next node of a track
    node, empty = _nodes(model, owners, positions, span)

    # METAL2: jumpers of the signal nets between two of their nodes at one position, with nothing of the
    # net between the two ends, so that the net's nodes at a position still form one line
    frame = Frame(routes.rules, len(positions))
    jumpers = None
    if routes.metal2:
        space = spacing(routes.rules, frame)
        jumpers = add_jumpers(model, nets, positions, node, space, "channel_", empty)
        for (net, position, low, high), variable in jumpers.jumper.items():
            for track in range(low + 1, high):
                model.implies(variable, ~node[net, position, track])

        # The router needs a Metal1 wire at every node, so a jumper's end has a neighbour of its net on
        # Metal1 or takes the grown pad, which meets M1.d alone
        for (net, position, end), found in jumpers.ends.items():
            neighbours = [node[net, position + step, end] for step in (-1, 1) if 0 <= position + step < len(positions)]
            neighbours += [node[net, position, track] for track in (end - 1, end + 1) if track in span]
            for variable in found:
                model.clause([jumpers.grown[net, position, end]] + neighbours, when=[variable])

        # Each pad keeps M1.b from other nets' diffusion contacts. The channel has no contacts of its own, so
        # it keeps the pad from any other net on a contact track of a diffusion position, stricter than the
        # router, which lets a wire that is no contact pass there.
        contact_tracks = {track for options in routes.contacts.values() for track in options}
        pads = [(variable, net, position, end, space.pad) for (net, position, low, high), variable
                in jumpers.jumper.items() for end in (low, high)]
        pads += [(variable, net, position, end, space.grown) for (net, position, end), variable in jumpers.grown.items()]
        for variable, net, position, end, pad in pads:
            for k, track, other in sorted(pad.contacts):
                near = position + k
                if track == end and other in contact_tracks and 0 <= near < len(positions) and near % 2 == 0:
                    for owner in owners:
                        if owner != net:
                            model.forbid(variable, node[owner, near, other])

    # DIFFUSION: a supply on its rail-side contact track, a signal on one of its finger's contact tracks.
    # A net between two fingers only needs none where the two share their diffusion.
    terminal = {(net, position): model.boolean(f"term_{net}_{position}") for net in nets for position in positions}
    shared, sides = {}, {}
    for net in routes.series:
        shared[net] = model.boolean(f"paired_{net}")
    supply_nodes = set()
    for row, fingers in rows.items():
        for k, f in enumerate(fingers):
            options = routes.contacts[row, k]
            for column in range(count):
                for flipped in (False, True):
                    state = flip[row, k] if flipped else ~flip[row, k]
                    for position, side in ((2 * column, "left"), (2 * column + 2, "right")):
                        net = _side(f, flipped, side)
                        escape = [shared[net]] if net in shared else []
                        if net in SUPPLIES:
                            supply_nodes.add((net, position, options[0]))
                            model.clause([~at[row, k, column], ~state, node[net, position, options[0]]])
                        elif net in nets:
                            model.clause([~at[row, k, column], ~state, terminal[net, position]] + escape)
                            model.clause([~at[row, k, column], ~state] + escape
                                         + [node[net, position, t] for t in options])
                        if net in shared:
                            here = model.boolean(f"side_{row}{k}_{net}_{position}_{int(flipped)}")
                            model.implies(here, at[row, k, column])
                            model.implies(here, state)
                            sides.setdefault((net, position), []).append((k, here))
    for net, variable in shared.items():
        meets = []
        for position in positions:
            found = sides.get((net, position), [])
            for a, (k1, first) in enumerate(found):
                for k2, second in found[a + 1:]:
                    if k1 != k2:
                        both = model.boolean(f"meet_{net}_{len(meets)}")
                        model.implies(both, first)
                        model.implies(both, second)
                        meets.append(both)
        model.clause([~variable] + meets)
    for (net, position, track), variable in node.items():
        if net in SUPPLIES and (net, position, track) not in supply_nodes:
            model.linear([(1, variable)], hi=0)
    for net in gate_nets:
        for column in range(count):
            for row in rows:
                model.implies(holds[row, net, column], terminal[net, 2 * column + 1])

    # GATE CONTACTS: at the column or one position aside; a split column keeps its N contact on the
    # low track, and a contact on a free P track needs narrow P fingers around it
    head = {}
    for column in range(count):
        gate = 2 * column + 1
        for row in rows:
            for place in (gate - 1, gate, gate + 1):
                for track in routes.heads[row]:
                    head[column, row, place, track] = variable = model.boolean(f"hd_{column}{row}_{place}_{track}")
                    model.implies(variable, occupied[row, column])
                    for net in gate_nets:
                        model.clause([~variable, ~holds[row, net, column], node[net, place, track]])
                    if row == "n" and track != low:
                        model.clause([~variable, ~occupied["p", column], same[column]])
                    if row == "p" and track == low:
                        model.clause([~variable, ~occupied["n", column]])
                    if track in routes.free:
                        _narrow_only(model, variable, rows, count, routes, at, place)
                        if row == "n":
                            _narrow_only(model, variable, rows, count, routes, at, gate, occupied["p", column])
                    if place != gate:
                        _jog_clear(model, variable, rows, count, holds, occupied, row, column,
                                   column - 1 if place < gate else column + 1, track, low)

        # a gate is served by its own contact, by its partner in the other row, or by a poly link to the left
        for row in rows:
            options = [v for (c, r, _, _), v in head.items() if c == column and r == row]
            if row == "p":
                options.append(same[column])
            if column > 0:
                link = model.boolean(f"link_{row}_{column}")
                model.implies(link, occupied[row, column])
                for net in sorted({f.gate for f in rows[row]}):
                    model.clause([~link, ~holds[row, net, column], holds[row, net, column - 1]])
                options.append(link)
            model.clause([~occupied[row, column]] + options)

    # Two contacts on one track, or on neighbouring tracks, stay two positions apart unless they coincide.
    spots = sorted(head.items())
    for i, ((c1, r1, p1, t1), v1) in enumerate(spots):
        for (c2, r2, p2, t2), v2 in spots[i + 1:]:
            if (p1, t1) != (p2, t2) and abs(p1 - p2) <= 1 and abs(t1 - t2) <= 1:
                model.forbid(v1, v2)

    # PRESENCE: a net passes every position between its outermost terminals, unless a poly link carries it
    # A node counts as a terminal here, so that a net cannot change tracks away from its own wires.
    before, after = {}, {}
    for net in nets:
        for position in positions:
            used = [terminal[net, position]] + [node[net, position, track] for track in span]
            before[net, position] = variable = model.boolean(f"before_{net}_{position}")
            for literal in used:
                model.implies(literal, variable)
            if position > 0:
                model.implies(before[net, position - 1], variable)
        for position in reversed(positions):
            used = [terminal[net, position]] + [node[net, position, track] for track in span]
            after[net, position] = variable = model.boolean(f"after_{net}_{position}")
            for literal in used:
                model.implies(literal, variable)
            if position + 1 < len(positions):
                model.implies(after[net, position + 1], variable)
        for position in positions[1:-1]:
            present = [node[net, position, track] for track in span]
            escape = []
            if position % 2 == 0 and net in gate_nets:
                linked = model.boolean(f"linked_{net}_{position}")
                for column in (position // 2 - 1, position // 2):
                    model.linear([(1, linked)] + [(-1, holds[row, net, column]) for row in rows], hi=0)
                escape.append(linked)
            model.clause([~before[net, position - 1], ~after[net, position + 1]] + escape + present)

    # PINS: two Via1 landing sites, each on a node of the net with no other net close along its track
    sites = landing_sites(routes.rules, frame)
    above = {(site.x, track): landing_clash(routes.rules, frame, site.x, track)[0]
             for site in sites for track in span} if jumpers is not None else {}
    for net in routes.ports:
        lands = []
        for site in sites:
            for track in span:
                land = model.boolean(f"land_{net}_{site.x}_{track}")
                model.implies(land, node[net, site.nearest, track])
                for position in site.clear:
                    model.clause([node[net, position, track], empty[position, track]], when=[land])
                if jumpers is not None:
                    for key in above[site.x, track]:
                        if key in jumpers.taken:
                            model.forbid(land, jumpers.taken[key])
                lands.append(land)
        model.linear([(1, land) for land in lands], lo=2)

    # BOUNDARY DEMAND: nets that span a column boundary, and the supply contacts there, within the tracks
    for position in range(2, 2 * count - 1, 2):
        crossing = []
        for net in nets:
            spans = model.boolean(f"spans_{net}_{position}")
            model.clause([~before[net, position], ~after[net, position], spans])
            crossing.append((1, spans))
        blocked = [(1, node[supply, position, track]) for supply in SUPPLIES for track in span]
        model.linear(crossing + blocked, hi=len(tracks))

    # CONNECTION: every node of a signal net reaches the net's one root through nodes of the net
    _tree(model, nets, positions, span, node, jumpers.jumper if jumpers is not None else {})

    # TRACK CHANGES: a net with nodes on both sides of a track boundary joins across it somewhere
    for net in nets:
        for track in span[:-1]:
            below = model.boolean(f"uses_{net}_{track}_below")
            above = model.boolean(f"uses_{net}_{track}_above")
            for position in positions:
                for t in span:
                    model.implies(node[net, position, t], below if t <= track else above)
            joins = []
            for position in positions:
                join = model.boolean(f"join_{net}_{position}_{track}")
                model.implies(join, node[net, position, track])
                model.implies(join, node[net, position, track + 1])
                joins.append(join)
            if jumpers is not None:
                joins += [variable for (owner, _, low, high), variable in jumpers.jumper.items()
                          if owner == net and low <= track < high]
            model.clause([~below, ~above] + joins)
    return (jumpers.jumper if jumpers is not None else {}), node


def _nodes(model, nets, positions, span):
    """A node for each net, position and track, kept apart as the router keeps its nodes."""
    node = {(net, position, track): model.boolean(f"ch_{net}_{position}_{track}")
            for net in nets for position in positions for track in span}
    return node, apart(model, node, nets, positions, span)


def _tree(model, nets, positions, span, node, jumper=None):
    """Each net's nodes reach one root. The net grows outward from its root's position: a node left of
    that position may hang on its right neighbour, a node right of it on its left neighbour, and any
    node on a neighbour at its own position, where two nodes never hang on each other. Every node other
    than the root hangs on at least one neighbour. A step along a parent moves toward the root's position
    or, within one position, on in one direction, so every chain of parents ends at the root, with no
    depth labels. A node may hang on more than one neighbour: asking for exactly one would only make the
    solver choose among equal trees. A net whose only tree turns back toward its root's position twice,
    as an S across the whole span does, is refused, which the router would allow."""
    for net in nets:
        past = {position: model.boolean(f"past_{net}_{position}") for position in positions}
        for position in positions[1:]:
            model.implies(past[position - 1], past[position])
        roots, vertical = [], {}
        for position in positions:
            for track in span:
                here = node[net, position, track]
                root = model.boolean(f"root_{net}_{position}_{track}")
                model.implies(root, here)
                model.implies(root, past[position])
                if position > 0:
                    model.implies(root, ~past[position - 1])
                roots.append(root)
                parents = []
                if position > 0:
                    parent = model.boolean(f"left_{net}_{position}_{track}")
                    model.implies(parent, node[net, position - 1, track])
                    model.implies(parent, past[position - 1])
                    parents.append(parent)
                if position + 1 < len(positions):
                    parent = model.boolean(f"right_{net}_{position}_{track}")
                    model.implies(parent, node[net, position + 1, track])
                    model.implies(parent, ~past[position])
                    parents.append(parent)
                for other in (track - 1, track + 1):
                    if other in span:
                        parent = model.boolean(f"along_{net}_{position}_{track}_{other}")
                        model.implies(parent, node[net, position, other])
                        vertical[position, track, other] = parent
                        parents.append(parent)
                for other in span:
                    key = (net, position, min(track, other), max(track, other))
                    if jumper and key in jumper:
                        parent = model.boolean(f"jumped_{net}_{position}_{track}_{other}")
                        model.implies(parent, jumper[key])
                        vertical[position, track, other] = parent
                        parents.append(parent)
                for parent in parents:
                    model.implies(parent, here)
                model.clause([root] + parents, when=[here])
        for (position, track, other), parent in vertical.items():
            if other > track:
                model.forbid(parent, vertical[position, other, track])
        model.linear([(1, root) for root in roots], hi=1)


def boundary_demand(placement, routes):
    """At each inner column boundary: the signal nets that span it and the supply contacts there, and the tracks."""
    terminals = {}
    for row in ("n", "p"):
        for column in range(placement.columns):
            finger = placement.finger(row, column)
            if finger and finger.gate in routes.signals:
                terminals.setdefault(finger.gate, set()).add(2 * column + 1)
        for position in range(0, 2 * placement.columns + 1, 2):
            found = placement.diffusion(row, position)
            if found and found[0] in routes.signals + routes.series:
                terminals.setdefault(found[0], set()).add(position)

    # a net between two fingers that share their diffusion needs no track
    for net in routes.series:
        if len(terminals.get(net, ())) == 1:
            del terminals[net]
    result = []
    for position in range(2, 2 * placement.columns - 1, 2):
        spanning = sorted(net for net, places in terminals.items() if min(places) <= position <= max(places))
        supplies = 0
        for row in ("n", "p"):
            found = placement.diffusion(row, position)
            if found and found[0] in SUPPLIES:
                supplies += 1
        result.append({"position": position, "nets": spanning, "supplies": supplies,
                       "demand": len(spanning) + supplies, "tracks": len(routes.tracks)})
    return result


def _narrow_only(model, variable, rows, count, routes, at, place, unless=None):
    """A contact on the free P track needs every P finger within reach of its poly at a position to be
    narrow. An N gate with no P finger above it also rises alone past its neighbours' P diffusion, which
    the caller asks for at the gate's own position, unless the column holds a P finger."""
    for k, f in enumerate(rows["p"]):
        if k in routes.narrow:
            continue
        for column in range(count):
            if 2 * column - 1 <= place <= 2 * column + 3:
                model.clause([~variable, ~at["p", k, column]] + ([unless] if unless is not None else []))


def _jog_clear(model, variable, rows, count, holds, occupied, row, column, far, track, low):
    """A contact moved beside its gate lies next to the far column's poly, which must be of the same net."""
    if not 0 <= far < count:
        return
    nets = sorted({f.gate for fingers in rows.values() for f in fingers})
    near_row, other_row = ("n", "p") if track == low else ("p", "n")
    for net in nets:
        for other in nets:
            if other == net:
                continue
            model.clause([~variable, ~holds[row, net, column], ~holds[near_row, other, far]])
            model.clause([~variable, ~holds[row, net, column], ~holds[other_row, other, far], occupied[near_row, far]])


def _side(finger, flipped, which):
    if which == "left":
        return finger.right if flipped else finger.left
    return finger.left if flipped else finger.right


def read_placement(rows, slots, answer, count):
    layout = {"n": [None] * count, "p": [None] * count}
    for (row, k, column), variable in slots["at"].items():
        if answer.values[variable.index]:
            layout[row][column] = (rows[row][k], bool(answer.values[slots["flip"][row, k].index]))
    jumpers = channel = None
    if slots["jumper"]:
        jumpers = frozenset((net, position) for (net, position, _, _), variable in slots["jumper"].items()
                            if answer.values[variable.index])
        channel = frozenset(key for key, variable in slots["node"].items() if answer.values[variable.index])
    return Placement(count, layout, jumpers, channel)
