"""Metal2 jumpers inside a cell: upright Metal2 between two Metal1 nodes of one net at one grid position."""

from dataclasses import dataclass

from .frame import box_gap


@dataclass(frozen=True)
class Pad:
    """Where a jumper end's Metal1 pad of one size comes within M1.b of another net's Metal1.

    Each set holds (k, t, u): the pad on track t against a wire node, a diffusion contact or a gate
    contact on track u, k positions to either side."""
    size: tuple
    nodes: frozenset
    contacts: frozenset
    heads: frozenset


@dataclass(frozen=True)
class Spacing:
    """Which Metal2, Via1 and Metal1 of a jumper may not lie near other shapes, from the kit's rules.

    metal2 holds (k, t, u): Metal2 on track t at a position and Metal2 on track u k positions to its
    right come closer than Mn.b. cuts holds the same for two Via1 cuts and V1.b. At k = 0 only other
    tracks count. A jumper's end takes the Via1 pad, or the grown pad where its node has no Metal1 wire
    to meet M1.d."""
    metal2: frozenset
    cuts: frozenset
    pad: Pad
    grown: Pad
    spans: tuple        # (low, high): a jumper leaves a diffusion contact row for another track


def _box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def _pad(rules, frame, size):
    pad_x, pad_y = (side // 2 for side in size)
    wire, cap, space = rules.half_wire, rules.contact_cap, rules.rule("M1.b")
    shapes = {"nodes": (wire, wire), "contacts": (wire, cap), "heads": (cap, wire)}
    near = {name: set() for name in shapes}
    reach = pad_x + cap + space
    for k in range(-(reach // frame.half) - 1, reach // frame.half + 2):
        for t, y in enumerate(rules.tracks):
            for u, v in enumerate(rules.tracks):
                for name, (other_x, other_y) in shapes.items():
                    if box_gap(_box(0, y, pad_x, pad_y), _box(k * frame.half, v, other_x, other_y)) < space:
                        near[name].add((k, t, u))
    return Pad(size, frozenset(near["nodes"]), frozenset(near["contacts"]), frozenset(near["heads"]))


def spacing(rules, frame):
    tracks = rules.tracks
    half, end, cut = rules.metal2_width // 2, rules.metal2_end, rules.rule("V1.a") // 2
    metal2, cuts = set(), set()
    reach = max(rules.rule("Mn.b") + 2 * half, rules.rule("V1.b") + 2 * cut)
    k = 0
    while k * frame.half < reach + frame.half:
        dx = k * frame.half
        for t, y in enumerate(tracks):
            for u, v in enumerate(tracks):
                if k == 0 and u <= t:
                    continue
                if box_gap(_box(0, y, half, end), _box(dx, v, half, end)) < rules.rule("Mn.b"):
                    metal2.add((k, t, u))
                if box_gap(_box(0, y, cut, cut), _box(dx, v, cut, cut)) < rules.rule("V1.b"):
                    cuts.add((k, t, u))
        k += 1
    rows = {tracks.index(y) for row, band in (("n", rules.n_band), ("p", rules.p_band))
            for y in rules.contact_tracks(row, band.lo, band.hi)}
    spans = tuple((low, high) for low in range(len(tracks)) for high in range(low + 1, len(tracks))
                  if (low in rows or high in rows) and rules.jumper_fits(tracks[low], tracks[high]))
    return Spacing(frozenset(metal2), frozenset(cuts), _pad(rules, frame, rules.via_pad),
                   _pad(rules, frame, rules.jumper_pad), spans)


def landing_clash(rules, frame, site_x, track):
    """Metal2 nodes and cuts of ours that a block router's Via1 at a landing site would come too close to.

    The router's Via1 takes its Metal2 along the column, as the kit's Via1_XY does."""
    tracks = rules.tracks
    half, end, cut = rules.metal2_width // 2, rules.metal2_end, rules.rule("V1.a") // 2
    y = tracks[track]
    router_metal2 = _box(site_x, y, half, end)
    router_cut = _box(site_x, y, cut, cut)
    metal2, cuts = [], []
    for position in range(frame.positions):
        x = frame.x(position)
        for t, v in enumerate(tracks):
            if box_gap(router_metal2, _box(x, v, half, end)) < rules.rule("Mn.b"):
                metal2.append((position, t))
            if box_gap(router_cut, _box(x, v, cut, cut)) < rules.rule("V1.b"):
                cuts.append((position, t))
    return metal2, cuts


def landing_pads(rules, frame, site_x, track, size):
    """(position, track) of the jumper ends whose Metal1 pads of this size come within M1.b of a landing
    site's pad."""
    tracks = rules.tracks
    pad = _box(site_x, tracks[track], rules.via_pad[0] // 2, rules.via_pad[1] // 2)
    pad_x, pad_y = (side // 2 for side in size)
    return {(position, t) for position in range(frame.positions) for t, y in enumerate(tracks)
            if box_gap(pad, _box(frame.x(position), y, pad_x, pad_y)) < rules.rule("M1.b")}


@dataclass
class Jumpers:
    jumper: dict        # (net, position, low, high) -> variable
    cover: dict         # (net, position, track) -> variable: the net's Metal2 over that node
    taken: dict         # (position, track) -> variable: any Metal2 there
    cut: dict           # (position, track) -> variable: a Via1 there
    ends: dict          # (net, position, track) -> the jumpers of the net that end there
    grown: dict         # (net, position, track) -> variable: the end's pad grown to M1.d


def add_jumpers(model, nets, positions, node, space, prefix, empty=None, where=None, dead=()):
    """Jumper variables of each net, diffusion position and span, and the spacing of their Metal2 and Via1.
    where, if given, holds the (net, position) pairs that may take a jumper, and no jumper ends on a node of
    dead.

    A jumper takes a diffusion contact row over the middle tracks, where the Metal1 strap of a net with N
    and P diffusion would be a wall for the nets that must cross it. Diffusion positions are where those
    contacts lie, and the gate columns beside them hold no contact for a pad to come near.

    node maps (net, position, track) to the net's Metal1 there, which each end of a jumper needs.
    empty, where given, maps (position, track) to the empty markers of node, so that no other net's
    wire comes near a jumper's Metal1 pads, of either size."""
    tracks = sorted({t for low, high in space.spans for t in range(low, high + 1)})
    jumper, cover, taken, cut, ends = {}, {}, {}, {}, {}
    for position in positions:
        if position % 2:
            continue
        for track in tracks:
            taken[position, track] = model.boolean(f"{prefix}taken_{position}_{track}")
            cut[position, track] = model.boolean(f"{prefix}cut_{position}_{track}")
        for net in nets:
            for track in tracks:
                cover[net, position, track] = model.boolean(f"{prefix}cover_{net}_{position}_{track}")
                model.implies(cover[net, position, track], taken[position, track])
            for low, high in space.spans if where is None or (net, position) in where else ():
                if (net, position, low) in dead or (net, position, high) in dead:
                    continue
                jumper[net, position, low, high] = variable = model.boolean(f"{prefix}jumper_{net}_{position}_{low}_{high}")
                model.implies(variable, cut[position, low])
                model.implies(variable, cut[position, high])
                for track in range(low, high + 1):
                    model.implies(variable, cover[net, position, track])
                for end in (low, high):
                    model.implies(variable, node[net, position, end])
                    ends.setdefault((net, position, end), []).append(variable)
                    if empty is not None:
                        _clear(model, variable, space.pad.nodes, net, position, end, node, empty)
        for track in tracks:
            model.linear([(1, cover[net, position, track]) for net in nets], hi=1)

    grown = {}
    for (net, position, end), found in ends.items():
        grown[net, position, end] = variable = model.boolean(f"{prefix}grown_{net}_{position}_{end}")
        model.clause(found, when=[variable])
        if empty is not None:
            _clear(model, variable, space.grown.nodes, net, position, end, node, empty)

    # Another net's Metal2 on a track of the same position, and any Metal2 or cut at the next positions
    last = max(positions)
    for position in positions:
        for k, t, u in sorted(space.metal2):
            other = position + k
            if other > last or (position, t) not in taken or (other, u) not in taken:
                continue
            if k == 0:
                for net in nets:
                    model.clause([cover[net, position, u]], when=[cover[net, position, t], taken[position, u]])
                    model.clause([cover[net, position, t]], when=[cover[net, position, u], taken[position, t]])
            else:
                model.forbid(taken[position, t], taken[other, u])
        for k, t, u in sorted(space.cuts):
            other = position + k
            if other <= last and (position, t) in cut and (other, u) in cut:
                model.forbid(cut[position, t], cut[other, u])
    return Jumpers(jumper, cover, taken, cut, ends, grown)


def _clear(model, variable, near, net, position, end, node, empty):
    for k, t, u in sorted(near):
        # the node itself, and the same track one position aside, which the empty markers keep already
        if t == end and not (u == end and abs(k) <= 1) and (net, position + k, u) in node:
            model.clause([node[net, position + k, u], empty[position + k, u]], when=[variable])
