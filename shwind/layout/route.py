"""Routing on the Metal1 track grid, with gate contacts, poly links, rail stubs and pin landing sites."""

from dataclasses import dataclass, field

from .frame import Frame, landing_sites
from .frame import box_gap as _gap
from .metal2 import add_jumpers, landing_clash, landing_pads, spacing
from .model import Model, apart
from .netlist import SUPPLIES
from .solve import SolveError, solve

SUPPLY_TRACK = {"VSS": 0, "VDD": -1}


@dataclass
class Routing:
    positions: int
    nodes: dict = field(default_factory=dict)       # (i, t) -> net
    horizontal: set = field(default_factory=set)    # (i, t): wire from i to i + 1
    vertical: set = field(default_factory=set)      # (i, t): wire from t to t + 1
    contacts: set = field(default_factory=set)      # (row, i, t)
    heads: set = field(default_factory=set)         # indices into Grid.heads
    links: set = field(default_factory=set)         # indices into Grid.links
    stubs: set = field(default_factory=set)         # (supply net, i)
    landings: dict = field(default_factory=dict)    # net -> [(x of the Metal2 track, t)]
    jumpers: set = field(default_factory=set)       # (net, i, t, u): Metal2 from track t to u at i
    grown: set = field(default_factory=set)         # (net, i, t): a jumper's end whose pad meets M1.d alone
    cost: int = 0
    proven: bool = False


@dataclass(frozen=True)
class Region:
    net: str
    tracks: tuple       # contact track indices, rail side first
    lo: int
    hi: int


@dataclass(frozen=True)
class Piece:
    """One stretch of gate poly: a column's gate, or one row's half of a column cut between the rows."""
    column: int
    rows: tuple
    net: str
    lo: int             # poly ends, endcaps included
    hi: int


@dataclass(frozen=True)
class Head:
    piece: int
    place: int          # grid position of the contact
    track: int
    poly: tuple         # boxes added to the piece's poly
    contact: tuple      # the contact box


@dataclass(frozen=True)
class Link:
    pieces: tuple
    track: int
    poly: tuple


def _closer(boxes, others, least):
    return any(_gap(a, b) < least for a in boxes for b in others)


class Grid:
    """What the placement leaves for the router: contacts, gate poly, and the places a gate may be contacted."""

    def __init__(self, cell, placement, rules):
        self.name = cell.name
        self.rules = rules
        self.positions = 2 * placement.columns + 1
        self.frame = Frame(rules, self.positions)
        self.tracks = rules.tracks
        self.ports = set(cell.signals)
        x = self.frame.x

        # DIFFUSION: each finger at its own width, stopping Gat.d short of its neighbour's gate, and
        # each region at the width that all of its fingers share, where its contacts go
        extension = rules.half_pitch - rules.half_gate - rules.rule("Gat.d")
        self.fingers = []      # (row, column, finger)
        self.activ = []
        for row in ("n", "p"):
            for column in range(placement.columns):
                finger = placement.finger(row, column)
                if finger:
                    extent = rules.extent(row, finger.width)
                    self.fingers.append((row, column, finger))
                    self.activ.append((x(2 * column) - extension, extent.lo, x(2 * column + 2) + extension, extent.hi))
        self.regions = {}      # (row, i) -> Region
        for i in range(0, self.positions, 2):
            for row in ("n", "p"):
                found = placement.diffusion(row, i)
                if not found:
                    continue
                net, fingers = found
                extents = [rules.extent(row, f.width) for f in fingers]
                lo, hi = max(e.lo for e in extents), min(e.hi for e in extents)
                self.activ.append((x(i) - rules.contact_reach, lo, x(i) + rules.contact_reach, hi))
                tracks = [self.tracks.index(y) for y in rules.contact_tracks(row, lo, hi)]
                if not tracks:
                    raise SolveError(f"{cell.name}: no contact fits the {row} diffusion at position {i}")
                self.regions[row, i] = Region(net, tuple(sorted(tracks, reverse=row == "p")), lo, hi)

        # GATE POLY: one piece a column, or one a row where the column holds two gate nets
        self.pieces = []
        endcap = rules.rule("Gat.c")
        for column in range(placement.columns):
            found = [(row, placement.finger(row, column)) for row in ("n", "p") if placement.finger(row, column)]
            nets = {finger.gate for _, finger in found}
            groups = [found] if len(nets) == 1 else [[entry] for entry in found]
            for group in groups:
                extents = [rules.extent(row, finger.width) for row, finger in group]
                self.pieces.append(Piece(column, tuple(row for row, _ in group), group[0][1].gate,
                                         min(e.lo for e in extents) - endcap, max(e.hi for e in extents) + endcap))
        self.nets = self._routed_nets()
        self.heads = self._heads()
        self.links = self._links()
        self.sites = landing_sites(rules, self.frame)

        # Where the placement's channel crossed on Metal2, the router keeps each net near the channel's
        # nodes of that net and offers Metal2 where the channel took it, one position either side
        self.jumpers = self.guide = None
        if placement.jumpers is not None:
            self.jumpers = {(net, position + step) for net, position in placement.jumpers for step in (-1, 0, 1)}
            self.guide = {(net, position + step, track + lift) for net, position, track in placement.channel
                          for step in (-1, 0, 1) for lift in (-1, 0, 1)}

    def _routed_nets(self):
        count = {}
        for region in self.regions.values():
            count[region.net] = count.get(region.net, 0) + 1
        for piece in self.pieces:
            count[piece.net] = count.get(piece.net, 0) + 1
        missing = self.ports - set(count)
        if missing:
            raise SolveError(f"{self.name}: ports {sorted(missing)} reach no device")
        return [n for n in sorted(count) if n in SUPPLIES or n in self.ports or count[n] > 1]

    def base(self, k):
        piece = self.pieces[k]
        x = self.frame.x(2 * piece.column + 1)
        half = self.rules.half_gate
        return (x - half, piece.lo, x + half, piece.hi)

    def _reach(self, k, y, half_height):
        """Poly that takes piece k from its own ends to a height y, as boxes beyond the piece."""
        piece = self.pieces[k]
        x = self.frame.x(2 * piece.column + 1)
        half = self.rules.half_gate
        boxes = []
        if y - half_height < piece.lo:
            boxes.append((x - half, y - half_height, x + half, piece.lo))
        if y + half_height > piece.hi:
            boxes.append((x - half, piece.hi, x + half, y + half_height))
        return boxes

    def _poly_clear(self, k, boxes):
        """New poly of piece k keeps Gat.d from every diffusion and Gat.b from the poly of other nets."""
        rule = self.rules.rule
        if _closer(boxes, self.activ, rule("Gat.d")):
            return False
        others = [self.base(j) for j, other in enumerate(self.pieces) if other.net != self.pieces[k].net]
        return not _closer(boxes, others, rule("Gat.b"))

    def _heads(self):
        rules = self.rules
        x = self.frame.x
        half, arm = rules.head_half, rules.rule("Gat.a") // 2
        contact = rules.half_contact
        heads = []
        for k, piece in enumerate(self.pieces):
            gate = 2 * piece.column + 1
            for place in (gate - 1, gate, gate + 1):
                for t, y in enumerate(self.tracks):
                    square = (x(place) - half, y - half, x(place) + half, y + half)
                    cut = (x(place) - contact, y - contact, x(place) + contact, y + contact)
                    poly = [square] + self._reach(k, y, arm if place != gate else half)
                    if place != gate:
                        left, right = sorted((x(gate), x(place)))
                        poly.append((left - rules.half_gate, y - arm, right, y + arm))
                    if _closer([cut], self.activ, rules.rule("Cnt.e")) or not self._poly_clear(k, poly):
                        continue
                    heads.append(Head(k, place, t, tuple(poly), cut))
        return heads

    def _links(self):
        rules = self.rules
        x = self.frame.x
        arm = rules.rule("Gat.a") // 2
        links = []
        for a, first in enumerate(self.pieces):
            for b, second in enumerate(self.pieces):
                if second.column != first.column + 1 or second.net != first.net:
                    continue
                for t, y in enumerate(self.tracks):
                    bar = (x(2 * first.column + 1) - rules.half_gate, y - arm, x(2 * second.column + 1) + rules.half_gate, y + arm)
                    poly = [bar] + self._reach(a, y, arm) + self._reach(b, y, arm)
                    if self._poly_clear(a, poly):
                        links.append(Link((a, b), t, tuple(poly)))
        return links

    def near_channel(self, net, i, t):
        return self.guide is None or (net, i, t) in self.guide

    def reach(self, net):
        """Positions that a net's Metal1 may use: a supply its own diffusion, a signal the whole cell.

        The placement model routes its nets over the whole cell too, so a signal kept to its own span
        could fail where the placement model found a way round."""
        if net in SUPPLIES:
            return {i for (row, i), region in self.regions.items() if region.net == net}
        return set(range(self.positions))

    def clash(self, one, other):
        """Whether two gate contacts or links may not both be drawn."""
        rules = self.rules
        net_one = self.pieces[one.piece if isinstance(one, Head) else one.pieces[0]].net
        net_other = self.pieces[other.piece if isinstance(other, Head) else other.pieces[0]].net
        if isinstance(one, Head) and isinstance(other, Head):
            if (one.place, one.track) == (other.place, other.track):
                return net_one != net_other
            if _gap(one.contact, other.contact) < rules.rule("Cnt.b"):
                return True
        return net_one != net_other and _closer(one.poly, other.poly, rules.rule("Gat.b"))


class Unrouted(SolveError):
    """A placement that the routing model proves cannot be routed."""


def route(cell, placement, rules, limits, effort=None, metal2=False):
    """Most contacts, then least Metal2, then least wire, where the back end proves it within its steps; the
    answer says whether it did. Metal2 jumpers are offered only when metal2 is set."""
    grid = Grid(cell, placement, rules)
    model, parts = routing_model(cell.name, grid, metal2)
    answer = solve(model, limits, effort)
    if answer is None:
        layers = " with Metal2" if metal2 else ""
        raise Unrouted(f"{cell.name}: routing in {placement.columns} columns{layers}: unsat with {limits.backend}")
    broken = islands(parts, answer.values)
    if broken:
        raise SolveError(f"{cell.name}: routing with {limits.backend} left {', '.join(broken)} in pieces")
    return grid, read_routing(grid, parts, answer)


def routing_model(name, grid, metal2=False):
    model = Model(name, "routing with Metal2" if metal2 else "routing")
    P, T = grid.positions, len(grid.tracks)
    nets = grid.nets
    node = [(i, t) for i in range(P) for t in range(T)]

    # REACH: a supply stays on the positions of its own diffusion, a signal within its terminals. Where the
    # placement routed its channel on Metal2, each signal also stays near the channel's nodes of its net,
    # and a node out of reach is one variable that is always off, so that nothing is built on it.
    reach = {n: grid.reach(n) for n in nets}
    never = None
    if grid.guide is not None:
        never = model.boolean("never")
        model.linear([(1, never)], hi=0)

    def live(n, i, t):
        return never is None or (i in reach[n] and (n in SUPPLIES or grid.near_channel(n, i, t)))

    occ = {(n, i, t): model.boolean(f"occ_{n}_{i}_{t}") if live(n, i, t) else never for n in nets for (i, t) in node}
    hor = {(n, i, t): model.boolean(f"h_{n}_{i}_{t}") if occ[n, i, t] is not never and occ[n, i + 1, t] is not never
           else never for n in nets for i in range(P - 1) for t in range(T)}
    ver = {(n, i, t): model.boolean(f"v_{n}_{i}_{t}") if occ[n, i, t] is not never and occ[n, i, t + 1] is not never
           else never for n in nets for i in range(P) for t in range(T - 1)}
    dead = {key for key, var in occ.items() if never is not None and var is never}
    edges = {n: [] for n in nets}     # net -> (variable, vertex, vertex)
    required = {n: set() for n in nets}
    for n in nets:
        for (i, t) in node:
            if i not in reach[n] and occ[n, i, t] is not never:
                model.linear([(1, occ[n, i, t])], hi=0)

    # EXCLUSION: one net a node or none, and a net's node has its own net or nothing on the next node
    # of a track (M1.b)
    empty = apart(model, occ, nets, range(P), range(T))
    for (n, i, t), var in hor.items():
        if var is never:
            continue
        model.implies(var, occ[n, i, t])
        model.implies(var, occ[n, i + 1, t])
        edges[n].append((var, ("node", i, t), ("node", i + 1, t)))
    for (n, i, t), var in ver.items():
        if var is never:
            continue
        model.implies(var, occ[n, i, t])
        model.implies(var, occ[n, i, t + 1])
        edges[n].append((var, ("node", i, t), ("node", i, t + 1)))

    # METAL2 JUMPERS: an upright Metal2 between two nodes of a signal net, Via1 at both ends
    jumpers = None
    if metal2:
        space = spacing(grid.rules, grid.frame)
        jumpers = add_jumpers(model, [n for n in nets if n not in SUPPLIES], range(P), occ, space, "route_", empty,
                              grid.jumpers, dead)
        for (n, i, t, u), var in jumpers.jumper.items():
            edges[n].append((var, ("node", i, t), ("node", i, u)))

    # DIFFUSION CONTACTS: at least one a region, a supply's from its rail side, a strap between neighbours
    contact = {}
    for (row, i), region in grid.regions.items():
        net = region.net
        if net not in nets:
            continue
        required[net].add(("region", row, i))
        options = []
        for t in region.tracks:
            if occ[net, i, t] is never:
                continue
            contact[row, i, t] = var = model.boolean(f"c_{row}_{i}_{t}")
            model.implies(var, occ[net, i, t])
            edges[net].append((var, ("region", row, i), ("node", i, t)))
            options.append(var)
        model.clause(options)
        if net in SUPPLIES and options:
            model.linear([(1, options[0])], 1, 1)
            for nearer, farther in zip(options, options[1:]):
                model.implies(farther, nearer)
        ordered = sorted(region.tracks)
        for low, high in zip(ordered, ordered[1:]):
            if high == low + 1 and (row, i, low) in contact and (row, i, high) in contact:
                model.clause([~contact[row, i, low], ~contact[row, i, high], ver[net, i, low]])

    # GATE CONTACTS AND POLY LINKS
    pieces = [k for k, piece in enumerate(grid.pieces) if piece.net in nets]
    for k in pieces:
        required[grid.pieces[k].net].add(("gate", k))
    head = {}
    for index, candidate in enumerate(grid.heads):
        net = grid.pieces[candidate.piece].net
        if net not in nets or occ[net, candidate.place, candidate.track] is never:
            continue
        head[index] = var = model.boolean(f"head_{index}")
        model.implies(var, occ[net, candidate.place, candidate.track])
        edges[net].append((var, ("gate", candidate.piece), ("node", candidate.place, candidate.track)))
    link = {}
    for index, candidate in enumerate(grid.links):
        net = grid.pieces[candidate.pieces[0]].net
        if net not in nets:
            continue
        link[index] = var = model.boolean(f"link_{index}")
        edges[net].append((var, ("gate", candidate.pieces[0]), ("gate", candidate.pieces[1])))
    drawn = [(grid.heads[index], var) for index, var in head.items()] + [(grid.links[index], var) for index, var in link.items()]
    for k, (one, first) in enumerate(drawn):
        for other, second in drawn[k + 1:]:
            if grid.clash(one, other):
                model.forbid(first, second)

    # A port's Metal1 is one piece, so that a router may take any part of it for the pin: a port's gate
    # never bridges two wires through its poly.
    for k in pieces:
        if grid.pieces[k].net in grid.ports:
            model.linear([(1, var) for index, var in head.items() if grid.heads[index].piece == k], hi=1)

    # SUPPLY STUBS
    stub = {}
    for n in nets:
        if n in SUPPLY_TRACK:
            t = SUPPLY_TRACK[n] % T
            for i in range(P):
                if occ[n, i, t] is never:
                    continue
                stub[n, i] = var = model.boolean(f"stub_{n}_{i}")
                model.implies(var, occ[n, i, t])
                edges[n].append((var, ("node", i, t), ("rail", n)))
            for (row, i), region in grid.regions.items():
                if region.net == n:
                    if (n, i) in stub:
                        model.linear([(1, stub[n, i])], 1, 1)
                    else:
                        model.clause([])

    # DEGREE: whatever is used touches something else of its net
    touching = {}
    for n, listed in edges.items():
        for var, a, b in listed:
            touching.setdefault((n, a), []).append(var)
            touching.setdefault((n, b), []).append(var)

    # Every used node also carries a wire, so that no Metal1 piece is a bare contact cap under M1.d.
    wired = {}
    for (n, i, t), var in hor.items():
        for end in ((n, i, t), (n, i + 1, t)):
            if var is not never:
                wired.setdefault(end, []).append(var)
    for (n, i, t), var in ver.items():
        for end in ((n, i, t), (n, i, t + 1)):
            if var is not never:
                wired.setdefault(end, []).append(var)
    for (n, i), var in stub.items():
        wired.setdefault((n, i, SUPPLY_TRACK[n] % T), []).append(var)

    # A jumper's end grown to M1.d counts as the node's wire. Each pad keeps M1.b from other nets'
    # diffusion and gate contacts, whose Metal1 reaches further than a wire's.
    if jumpers is not None:
        heads_at = {}
        for index, candidate in head.items():
            found = grid.heads[index]
            heads_at.setdefault((found.place, found.track), []).append((grid.pieces[found.piece].net, candidate))
        pads = [(var, n, i, end, space.pad) for (n, i, t, u), var in jumpers.jumper.items() for end in (t, u)]
        pads += [(var, n, i, end, space.grown) for (n, i, end), var in jumpers.grown.items()]
        for (n, i, end), var in jumpers.grown.items():
            wired.setdefault((n, i, end), []).append(var)
        for var, n, i, end, pad in pads:
            for k, track, other in sorted(pad.contacts):
                for row in ("n", "p"):
                    if track == end and (row, i + k, other) in contact and grid.regions[row, i + k].net != n:
                        model.forbid(var, contact[row, i + k, other])
            for k, track, other in sorted(pad.heads):
                if track == end:
                    for net, candidate in heads_at.get((i + k, other), ()):
                        if net != n:
                            model.forbid(var, candidate)
    for (n, i, t), var in occ.items():
        if var is never:
            continue
        incident = touching.get((n, ("node", i, t)), [])
        if len(incident) < 2 or (n, i, t) not in wired:
            model.linear([(1, var)], hi=0)
            continue
        model.clause([~var] + wired[n, i, t])
    for n, vertices in required.items():
        for vertex in sorted(vertices):
            if (n, vertex) not in touching:
                raise SolveError(f"{name}: {vertex[0]} of net {n} has no place to connect")
            model.clause(touching[n, vertex])

    # ROOTS: the rail for a supply, else the first gate or diffusion of the net
    root = {}
    for n in nets:
        if n in SUPPLY_TRACK:
            root[n] = ("rail", n)
        elif required[n]:
            root[n] = min(required[n])
        else:
            raise SolveError(f"{name}: net {n} reaches no gate or diffusion")

    # TREE ORDER: every used vertex has a used edge toward a vertex nearer its root, so no island survives.
    # A node belongs to one net at most, so nets share node depths. A falling chain visits each vertex
    # at most once, so the vertex count bounds the depth.
    everything = sorted({(n,) + v if v[0] != "node" else v for n, listed in edges.items()
                         for _, a, b in listed for v in (a, b)})
    level = {key: model.integer("d_" + "_".join(map(str, key)), 0, len(everything)) for key in everything}
    for n, listed in edges.items():
        vertices = sorted({v for _, a, b in listed for v in (a, b)})
        depth = {v: level[v if v[0] == "node" else (n,) + v] for v in vertices}
        model.linear([(1, depth[root[n]])], 0, 0)
        for vertex in vertices:
            if vertex == root[n]:
                continue
            if vertex[0] == "node":
                used = occ[n, vertex[1], vertex[2]]
            elif vertex in required[n]:
                used = None
            else:
                continue
            parents = []
            for k, (var, a, b) in enumerate(listed):
                if vertex in (a, b):
                    far = b if a == vertex else a
                    parent = model.boolean(f"up_{n}_{k}_{'_'.join(map(str, vertex))}")
                    model.implies(parent, var)
                    model.linear([(1, depth[far]), (-1, depth[vertex])], hi=-1, when=[parent])
                    parents.append(parent)
            model.clause(parents, when=[used] if used is not None else [])

    # PIN LANDING SITES: a Via1 pad on a node of the port, with no other net close along its track
    land = {}
    above = {}
    if jumpers is not None:
        for s, site in enumerate(grid.sites):
            for t in range(T):
                above[s, t] = (*landing_clash(grid.rules, grid.frame, site.x, t),
                               landing_pads(grid.rules, grid.frame, site.x, t, grid.rules.via_pad),
                               landing_pads(grid.rules, grid.frame, site.x, t, grid.rules.jumper_pad))
    for n in nets:
        if n not in grid.ports:
            continue
        for s, site in enumerate(grid.sites):
            for t in range(T):
                if occ[n, site.nearest, t] is never:
                    continue
                land[n, s, t] = var = model.boolean(f"land_{n}_{s}_{t}")
                model.implies(var, occ[n, site.nearest, t])
                for i in site.clear:
                    model.clause([occ[n, i, t], empty[i, t]], when=[var])
                for index, other in head.items():
                    candidate = grid.heads[index]
                    if candidate.track == t and candidate.place in site.clear_heads \
                            and grid.pieces[candidate.piece].net != n:
                        model.forbid(var, other)
                if jumpers is not None:
                    near, cuts, pads, grown_pads = above[s, t]
                    for key in near:
                        if key in jumpers.taken:
                            model.forbid(var, jumpers.taken[key])
                    for key in cuts:
                        if key in jumpers.cut:
                            model.forbid(var, jumpers.cut[key])
                    for (m, i, low, high), jumper in jumpers.jumper.items():
                        if m != n and any((i, end) in pads for end in (low, high)):
                            model.forbid(var, jumper)
                    for (m, i, end), grown in jumpers.grown.items():
                        if m != n and (i, end) in grown_pads:
                            model.forbid(var, grown)
        model.linear([(1, v) for (m, _, _), v in land.items() if m == n], lo=2)
    for n in nets:
        wires = [v for (m, _, _), v in ver.items() if m == n and v is not never]
        wires += [v for (m, _), v in stub.items() if m == n]
        spread = model.boolean(f"spread_{n}")
        model.linear([(1, occ[n, i, t]) for (i, t) in node if occ[n, i, t] is not never], lo=3, when=[spread])
        model.clause([spread] + wires)

    # LEAVES: only a landing site may end a wire, so that an answer holds no dangling stubs
    for (n, i, t), var in occ.items():
        incident = touching.get((n, ("node", i, t)), [])
        if len(incident) >= 2 and var is not never:
            ends = [v for (m, s, u), v in land.items() if m == n and u == t and grid.sites[s].nearest == i]
            model.linear([(1, v) for v in incident] + [(2, v) for v in ends], lo=2, when=[var])

    # COST: as many contacts as fit, then least Metal2, which the block router must go round, then least wire
    wire = [(1, v) for v in occ.values() if v is not never]
    if jumpers is None:
        model.minimize([(-1, v) for v in contact.values()], wire)
    else:
        model.minimize([(-1, v) for v in contact.values()], [(1, v) for v in jumpers.taken.values()], wire)
    parts = {"occ": occ, "hor": hor, "ver": ver, "contact": contact, "head": head, "link": link,
             "stub": stub, "land": land, "edges": edges, "required": required, "root": root,
             "jumper": jumpers.jumper if jumpers is not None else {},
             "grown": jumpers.grown if jumpers is not None else {}}
    return model, parts


def islands(parts, values):
    """Nets whose used metal, gates and diffusion do not all reach the net's root."""
    def on(var):
        return values[var.index] == 1

    broken = []
    for n, edges in parts["edges"].items():
        neighbours = {}
        for var, a, b in edges:
            if on(var):
                neighbours.setdefault(a, set()).add(b)
                neighbours.setdefault(b, set()).add(a)
        used = {("node", i, t) for (m, i, t), var in parts["occ"].items() if m == n and on(var)}
        if (used | parts["required"][n]) - _reach(neighbours, parts["root"][n]):
            broken.append(n)
    return broken


def _reach(neighbours, start):
    seen, stack = {start}, [start]
    while stack:
        for other in neighbours.get(stack.pop(), ()):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


def read_routing(grid, parts, answer):
    def on(var):
        return answer.values[var.index] == 1

    routing = Routing(grid.positions)
    for (n, i, t), var in parts["occ"].items():
        if on(var):
            routing.nodes[i, t] = n
    routing.horizontal = {(i, t) for (n, i, t), var in parts["hor"].items() if on(var)}
    routing.vertical = {(i, t) for (n, i, t), var in parts["ver"].items() if on(var)}
    routing.contacts = {key for key, var in parts["contact"].items() if on(var)}
    routing.heads = {index for index, var in parts["head"].items() if on(var)}
    routing.links = {index for index, var in parts["link"].items() if on(var)}
    routing.stubs = {key for key, var in parts["stub"].items() if on(var)}
    routing.jumpers = {key for key, var in parts["jumper"].items() if on(var)}
    routing.grown = {key for key, var in parts["grown"].items() if on(var)}
    for (n, s, t), var in sorted(parts["land"].items()):
        if on(var):
            routing.landings.setdefault(n, []).append((grid.sites[s].x, t))
    routing.cost = answer.cost
    routing.proven = answer.proven
    return routing
