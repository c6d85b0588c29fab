"""Routing on the Metal1 track grid, with poly heads, poly links and rail stubs."""

from dataclasses import dataclass, field

from .model import Model
from .solve import SolveError, solve

SUPPLY_TRACK = {"VSS": 0, "VDD": -1}


@dataclass
class Routing:
    positions: int
    nodes: dict = field(default_factory=dict)       # (i, t) -> net
    horizontal: set = field(default_factory=set)    # (i, t): wire from i to i + 1
    vertical: set = field(default_factory=set)      # (i, t): wire from t to t + 1
    contacts: set = field(default_factory=set)      # (row, i, t)
    heads: set = field(default_factory=set)         # (gate position, p, t)
    links: set = field(default_factory=set)         # gate position i joined to i + 2
    stubs: set = field(default_factory=set)         # (supply net, i)
    pads: dict = field(default_factory=dict)        # net -> (i, t)
    cost: int = 0
    proven: bool = False


class Grid:
    """What the placement leaves for the router to connect."""

    def __init__(self, cell, placement, rules):
        self.name = cell.name
        self.rules = rules
        self.positions = 2 * placement.columns + 1
        self.tracks = rules.tracks
        self.middle = [rules.tracks.index(y) for y in rules.middle_tracks]
        self.ports = set(cell.signals)
        self.regions = {}     # (row, i) -> net, contactable track indices
        self.gates = {}       # i -> net
        for i in range(0, self.positions, 2):
            for row in ("n", "p"):
                found = placement.diffusion(row, i)
                if found:
                    net, width = found
                    band = rules.n_band if row == "n" else rules.p_band
                    lo, hi = (band.hi - width, band.hi) if row == "n" else (band.lo, band.lo + width)
                    tracks = [self.tracks.index(y) for y in rules.contact_tracks(row, lo, hi)]
                    if not tracks:
                        raise SolveError(f"{cell.name}: no contact fits the {row} diffusion at position {i}")
                    self.regions[row, i] = (net, tracks)
        for column in range(placement.columns):
            nets = {placement.finger(row, column).gate for row in ("n", "p") if placement.finger(row, column)}
            if len(nets) > 1:
                raise SolveError(f"{cell.name}: column {column} holds gates {sorted(nets)}")
            if nets:
                self.gates[2 * column + 1] = nets.pop()
        self.nets = self._routed_nets()

    def _routed_nets(self):
        count = {}
        for net, _ in self.regions.values():
            count[net] = count.get(net, 0) + 1
        for net in self.gates.values():
            count[net] = count.get(net, 0) + 1
        nets = [n for n in sorted(count) if n in ("VDD", "VSS") or n in self.ports or count[n] > 1]
        missing = self.ports - set(count)
        if missing:
            raise SolveError(f"{self.name}: ports {sorted(missing)} reach no device")
        return nets

    def reach(self, net):
        """Positions that a net's Metal1 may use."""
        diffusion = {i for (row, i), (owner, _) in self.regions.items() if owner == net}
        if net in SUPPLY_TRACK:
            return diffusion
        ends = set(diffusion)
        for g, owner in self.gates.items():
            if owner == net:
                ends.update(self.head_places(g))
        return set(range(max(min(ends) - 1, 0), min(max(ends) + 1, self.positions - 1) + 1))

    def head_places(self, i):
        """Positions where gate i may take its contact: on itself, or jogged to a side whose far gate agrees."""
        net = self.gates[i]
        places = [i]
        for p in (i - 1, i + 1):
            far = 2 * p - i
            if 0 <= p < self.positions and self.gates.get(far, net) == net:
                places.append(p)
        return places


def route(cell, placement, rules, limits, effort=None):
    """Least-cost routing where the back end proves it within its steps; the answer says whether it did."""
    grid = Grid(cell, placement, rules)
    model, parts = routing_model(cell.name, grid)
    answer = solve(model, limits, effort)
    if answer is None:
        raise SolveError(f"{cell.name}: routing in {placement.columns} columns: unsat with {limits.backend}")
    broken = islands(parts, answer.values)
    if broken:
        raise SolveError(f"{cell.name}: routing with {limits.backend} left {', '.join(broken)} in pieces")
    return grid, read_routing(grid, parts, answer)


def routing_model(name, grid):
    model = Model(name, "routing")
    P, T = grid.positions, len(grid.tracks)
    nets = grid.nets
    node = [(i, t) for i in range(P) for t in range(T)]
    occ = {(n, i, t): model.boolean(f"occ_{n}_{i}_{t}") for n in nets for (i, t) in node}
    hor = {(n, i, t): model.boolean(f"h_{n}_{i}_{t}") for n in nets for i in range(P - 1) for t in range(T)}
    ver = {(n, i, t): model.boolean(f"v_{n}_{i}_{t}") for n in nets for i in range(P) for t in range(T - 1)}
    edges = {n: [] for n in nets}     # net -> (variable, vertex, vertex)
    required = {n: set() for n in nets}

    # REACH: a supply stays on the positions of its own diffusion, a signal within its terminals
    for n in nets:
        allowed = grid.reach(n)
        for (i, t) in node:
            if i not in allowed:
                model.linear([(1, occ[n, i, t])], hi=0)

    # EXCLUSION: one net a node, and no other net on the next node of a track (M1.b)
    for (i, t) in node:
        model.linear([(1, occ[n, i, t]) for n in nets], hi=1)
        if i + 1 < P:
            for n in nets:
                for m in nets:
                    if m != n:
                        model.forbid(occ[n, i, t], occ[m, i + 1, t])
    for (n, i, t), var in hor.items():
        model.implies(var, occ[n, i, t])
        model.implies(var, occ[n, i + 1, t])
        edges[n].append((var, ("node", i, t), ("node", i + 1, t)))
    for (n, i, t), var in ver.items():
        model.implies(var, occ[n, i, t])
        model.implies(var, occ[n, i, t + 1])
        edges[n].append((var, ("node", i, t), ("node", i, t + 1)))

    # DIFFUSION CONTACTS
    contact = {}
    for (row, i), (net, tracks) in grid.regions.items():
        if net not in nets:
            continue
        required[net].add(("region", row, i))
        options = []
        for t in tracks:
            contact[row, i, t] = var = model.boolean(f"c_{row}_{i}_{t}")
            model.implies(var, occ[net, i, t])
            edges[net].append((var, ("region", row, i), ("node", i, t)))
            options.append(var)
        model.clause(options)

    # GATE HEADS AND POLY LINKS
    head = {}
    for g, net in grid.gates.items():
        required[net].add(("gate", g))
        for p in grid.head_places(g):
            for t in grid.middle:
                head[g, p, t] = var = model.boolean(f"head_{g}_{p}_{t}")
                model.implies(var, occ[net, p, t])
                edges[net].append((var, ("gate", g), ("node", p, t)))
    places = sorted(head.items())
    for k, ((g, p, t), var) in enumerate(places):
        for (h, q, u), other in places[k + 1:]:
            same_net = grid.gates[g] == grid.gates[h]
            if grid.rules.heads_clash(abs(p - q), grid.tracks[t], grid.tracks[u], same_net):
                model.forbid(var, other)
    link = {}
    for g, net in grid.gates.items():
        if grid.gates.get(g + 2) == net:
            link[g] = var = model.boolean(f"link_{g}")
            edges[net].append((var, ("gate", g), ("gate", g + 2)))

    # SUPPLY STUBS
    stub = {}
    for n in nets:
        if n in SUPPLY_TRACK:
            t = SUPPLY_TRACK[n] % T
            for i in range(P):
                stub[n, i] = var = model.boolean(f"stub_{n}_{i}")
                model.implies(var, occ[n, i, t])
                edges[n].append((var, ("node", i, t), ("rail", n)))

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
            wired.setdefault(end, []).append(var)
    for (n, i, t), var in ver.items():
        for end in ((n, i, t), (n, i, t + 1)):
            wired.setdefault(end, []).append(var)
    for (n, i), var in stub.items():
        wired.setdefault((n, i, SUPPLY_TRACK[n] % T), []).append(var)
    for (n, i, t), var in occ.items():
        incident = touching.get((n, ("node", i, t)), [])
        if len(incident) < 2 or (n, i, t) not in wired:
            model.linear([(1, var)], hi=0)
            continue
        model.clause([~var] + wired[n, i, t])
    for n, vertices in required.items():
        for vertex in sorted(vertices):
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

    # PIN PADS AND METAL AREA
    pad = {}
    for n in nets:
        if n in grid.ports:
            options = []
            for (i, t) in node:
                pad[n, i, t] = var = model.boolean(f"pad_{n}_{i}_{t}")
                model.implies(var, occ[n, i, t])
                for j in (i - 1, i + 1):
                    if 0 <= j < P:
                        for m in nets:
                            if m != n:
                                model.forbid(var, occ[m, j, t])
                options.append(var)
            model.linear([(1, v) for v in options], 1, 1)
        wires = [v for (m, _, _), v in ver.items() if m == n] + [v for (m, _), v in stub.items() if m == n]
        spread = model.boolean(f"spread_{n}")
        model.linear([(1, occ[n, i, t]) for (i, t) in node], lo=3, when=[spread])
        model.clause([spread] + wires)

    # LEAVES: only the pad may end a wire, so that an answer holds no dangling stubs
    for (n, i, t), var in occ.items():
        incident = touching.get((n, ("node", i, t)), [])
        if len(incident) >= 2:
            when = [var] + ([~pad[n, i, t]] if (n, i, t) in pad else [])
            model.linear([(1, v) for v in incident], lo=2, when=when)

    # COST: wire, fewer pads, more contacts
    model.minimize([(1, v) for v in occ.values()] + [(1, v) for v in pad.values()]
                   + [(-2, v) for v in contact.values()])
    parts = {"occ": occ, "hor": hor, "ver": ver, "contact": contact, "head": head, "link": link,
             "stub": stub, "pad": pad, "edges": edges, "required": required, "root": root}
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
    routing.heads = {key for key, var in parts["head"].items() if on(var)}
    routing.links = {g for g, var in parts["link"].items() if on(var)}
    routing.stubs = {key for key, var in parts["stub"].items() if on(var)}
    for (n, i, t), var in parts["pad"].items():
        if on(var) and n not in routing.pads:
            routing.pads[n] = (i, t)
    routing.cost = answer.cost
    routing.proven = answer.proven
    return routing
