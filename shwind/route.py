"""Routing on the Metal1 track grid, with poly heads, poly links and rail stubs."""

from dataclasses import dataclass, field

import z3

from .solve import SolveError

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
    calls: int = 0
    proven: bool = False


class Grid:
    """What the placement leaves for the router to connect."""

    def __init__(self, cell, placement, rules):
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
            raise SolveError(f"ports {sorted(missing)} reach no device")
        return nets

    def contacted(self, row, i):
        net, tracks = self.regions[row, i]
        return net in self.nets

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


def route(cell, placement, rules, budget, calls=12):
    """Descend on cost from the first connected answer, for at most `calls` solver calls.

    An unsat answer proves the last routing least. When the calls run out first, the best
    answer stands and is marked unproven; an undecided call is an error, never an answer.
    """
    grid = Grid(cell, placement, rules)
    model = _model(grid)
    solver = model["solver"]
    best = None
    for call in range(calls):
        result = budget.check(solver, cell.name, "routing")
        if result is None:
            if best is None:
                raise SolveError(f"{cell.name}: routing model unsat in {placement.columns} columns")
            best.proven = True
            break
        broken = _islands(grid, model, result)
        if broken:
            raise SolveError(f"{cell.name}: routing model left {', '.join(broken)} in pieces")
        best = _read(grid, model, result)
        best.calls = call + 1
        solver.add(z3.PbLe(model["terms"], best.cost - 1 + model["offset"]))
    if best is None:
        raise SolveError(f"{cell.name}: no routing found in {calls} solver calls")
    return grid, best


def _model(grid, solver=None):
    solver = solver if solver is not None else z3.SolverFor("QF_FD")
    P, T = grid.positions, len(grid.tracks)
    nets = grid.nets
    node = [(i, t) for i in range(P) for t in range(T)]
    occ = {(n, i, t): z3.Bool(f"occ_{n}_{i}_{t}") for n in nets for (i, t) in node}
    hor = {(n, i, t): z3.Bool(f"h_{n}_{i}_{t}") for n in nets for i in range(P - 1) for t in range(T)}
    ver = {(n, i, t): z3.Bool(f"v_{n}_{i}_{t}") for n in nets for i in range(P) for t in range(T - 1)}
    edges = {n: [] for n in nets}     # net -> (variable, vertex, vertex)
    required = {n: set() for n in nets}

    def other(n, i, t):
        return z3.Or([occ[m, i, t] for m in nets if m != n])

    # REACH: a supply stays on the positions of its own diffusion, a signal within its terminals
    for n in nets:
        allowed = grid.reach(n)
        for (i, t) in node:
            if i not in allowed:
                solver.add(z3.Not(occ[n, i, t]))

    # EXCLUSION
    for (i, t) in node:
        solver.add(z3.AtMost(*[occ[n, i, t] for n in nets], 1))
        if i + 1 < P:
            for n in nets:
                solver.add(z3.Implies(occ[n, i, t], z3.Not(other(n, i + 1, t))))
    for (n, i, t), var in hor.items():
        solver.add(z3.Implies(var, z3.And(occ[n, i, t], occ[n, i + 1, t])))
        edges[n].append((var, ("node", i, t), ("node", i + 1, t)))
    for (n, i, t), var in ver.items():
        solver.add(z3.Implies(var, z3.And(occ[n, i, t], occ[n, i, t + 1])))
        edges[n].append((var, ("node", i, t), ("node", i, t + 1)))

    # DIFFUSION CONTACTS
    contact = {}
    for (row, i), (net, tracks) in grid.regions.items():
        if net not in nets:
            continue
        required[net].add(("region", row, i))
        options = []
        for t in tracks:
            contact[row, i, t] = var = z3.Bool(f"c_{row}_{i}_{t}")
            solver.add(z3.Implies(var, occ[net, i, t]))
            edges[net].append((var, ("region", row, i), ("node", i, t)))
            options.append(var)
        solver.add(z3.Or(options))

    # GATE HEADS AND POLY LINKS
    head = {}
    for g, net in grid.gates.items():
        required[net].add(("gate", g))
        for p in grid.head_places(g):
            for t in grid.middle:
                head[g, p, t] = var = z3.Bool(f"head_{g}_{p}_{t}")
                solver.add(z3.Implies(var, occ[net, p, t]))
                edges[net].append((var, ("gate", g), ("node", p, t)))
    for (g, p, t), var in head.items():
        for (h, q, u), other_var in head.items():
            if (h, q, u) <= (g, p, t) or grid.gates[h] == grid.gates[g]:
                continue
            if abs(p - q) <= 1:
                solver.add(z3.Not(z3.And(var, other_var)))
    link = {}
    for g, net in grid.gates.items():
        if grid.gates.get(g + 2) == net:
            link[g] = var = z3.Bool(f"link_{g}")
            edges[net].append((var, ("gate", g), ("gate", g + 2)))

    # SUPPLY STUBS
    stub = {}
    for n in nets:
        if n in SUPPLY_TRACK:
            t = SUPPLY_TRACK[n] % T
            for i in range(P):
                stub[n, i] = var = z3.Bool(f"stub_{n}_{i}")
                solver.add(z3.Implies(var, occ[n, i, t]))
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
            solver.add(z3.Not(var))
            continue
        solver.add(z3.Implies(var, z3.Or(wired[n, i, t])))
    for n, vertices in required.items():
        for vertex in sorted(vertices):
            solver.add(z3.Or(touching[n, vertex]))

    # ROOTS: the rail for a supply, else the first gate or diffusion of the net
    root = {}
    for n in nets:
        if n in SUPPLY_TRACK:
            root[n] = ("rail", n)
        elif required[n]:
            root[n] = min(required[n])
        else:
            raise SolveError(f"net {n} reaches no gate or diffusion")

    # TREE ORDER: every used vertex has a used edge toward a vertex nearer its root, so no island survives.
    # Depths are sized by the vertex count, because a falling chain visits each vertex at most once.
    everything = {v for listed in edges.values() for _, a, b in listed for v in (a, b)}
    bits = len(everything).bit_length()
    level = {}

    def depth(n, vertex):
        key = vertex if vertex[0] == "node" else (n,) + vertex
        if key not in level:
            level[key] = z3.BitVec("d_" + "_".join(map(str, key)), bits)
        return level[key]

    for n, listed in edges.items():
        solver.add(depth(n, root[n]) == 0)
        vertices = {v for _, a, b in listed for v in (a, b)}
        for vertex in sorted(vertices):
            if vertex == root[n]:
                continue
            if vertex[0] == "node":
                used = occ[n, vertex[1], vertex[2]]
            elif vertex in required[n]:
                used = z3.BoolVal(True)
            else:
                continue
            toward = []
            for var, a, b in listed:
                if vertex in (a, b):
                    far = b if a == vertex else a
                    toward.append(z3.And(var, z3.ULT(depth(n, far), depth(n, vertex))))
            solver.add(z3.Implies(used, z3.Or(toward)))

    # PIN PADS AND METAL AREA
    pad = {}
    for n in nets:
        if n in grid.ports:
            options = []
            for (i, t) in node:
                pad[n, i, t] = var = z3.Bool(f"pad_{n}_{i}_{t}")
                side = [other(n, j, t) for j in (i - 1, i + 1) if 0 <= j < P]
                solver.add(z3.Implies(var, z3.And(occ[n, i, t], z3.Not(z3.Or(side)) if side else True)))
                options.append(var)
            solver.add(z3.PbEq([(v, 1) for v in options], 1))
        wires = [v for (m, _, _), v in ver.items() if m == n] + [v for (m, _), v in stub.items() if m == n]
        solver.add(z3.Or(z3.PbGe([(occ[n, i, t], 1) for (i, t) in node], 3), z3.Or(wires)))

    # LEAVES: only the pad may end a wire, so that an answer holds no dangling stubs
    for (n, i, t), var in occ.items():
        incident = touching.get((n, ("node", i, t)), [])
        if len(incident) >= 2:
            leaf_ok = pad.get((n, i, t), z3.BoolVal(False))
            solver.add(z3.Implies(z3.And(var, z3.Not(leaf_ok)), z3.AtLeast(*incident, 2)))

    # COST: wire, fewer pads, more contacts, as a pseudo-Boolean sum with an offset
    terms = [(v, 1) for v in occ.values()] + [(v, 1) for v in pad.values()] \
        + [(z3.Not(v), 2) for v in contact.values()]
    return {"solver": solver, "occ": occ, "hor": hor, "ver": ver, "contact": contact, "head": head,
            "link": link, "stub": stub, "pad": pad, "edges": edges, "required": required,
            "root": root, "terms": terms, "offset": 2 * len(contact)}


def _islands(grid, model, result):
    """Nets whose used metal, gates and diffusion do not all reach the net's root."""
    def on(var):
        return z3.is_true(result.eval(var, model_completion=True))

    broken = []
    for n, edges in model["edges"].items():
        neighbours = {}
        for var, a, b in edges:
            if on(var):
                neighbours.setdefault(a, set()).add(b)
                neighbours.setdefault(b, set()).add(a)
        used = {("node", i, t) for (m, i, t), var in model["occ"].items() if m == n and on(var)}
        if (used | model["required"][n]) - _reach(neighbours, model["root"][n]):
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


def _read(grid, model, result):
    def on(var):
        return z3.is_true(result.eval(var, model_completion=True))

    routing = Routing(grid.positions)
    for (n, i, t), var in model["occ"].items():
        if on(var):
            routing.nodes[i, t] = n
    routing.horizontal = {(i, t) for (n, i, t), var in model["hor"].items() if on(var)}
    routing.vertical = {(i, t) for (n, i, t), var in model["ver"].items() if on(var)}
    routing.contacts = {key for key, var in model["contact"].items() if on(var)}
    routing.heads = {key for key, var in model["head"].items() if on(var)}
    routing.links = {g for g, var in model["link"].items() if on(var)}
    routing.stubs = {key for key, var in model["stub"].items() if on(var)}
    for (n, i, t), var in model["pad"].items():
        if on(var) and n not in routing.pads:
            routing.pads[n] = (i, t)
    routing.cost = sum(weight for var, weight in model["terms"] if on(var)) - model["offset"]
    return routing
