"""Fingers, stacks and branches that are interchangeable once their own nets are renamed."""

from .netlist import SUPPLIES


def _colours(rows, ports):
    """Colour refinement of the graph of fingers and nets, with supplies fixed and ports kept apart
    from inner nets. Two fingers or nets of one colour may be exchanged by a renaming; a net of a
    colour of its own never is."""
    fingers = [(row, k) for row in ("n", "p") for k in range(len(rows[row]))]
    terminals = {}
    for key in fingers:
        f = rows[key[0]][key[1]]
        terminals[key] = [("gate", f.gate), ("diffusion", f.left), ("diffusion", f.right)]
    nets = sorted({net for items in terminals.values() for _, net in items})
    colour = {("finger", key): (key[0], rows[key[0]][key[1]].width) for key in fingers}
    for net in nets:
        colour["net", net] = ("supply", net) if net in SUPPLIES else ("port",) if net in ports else ("net",)
    touching = {net: [] for net in nets}
    for key, items in terminals.items():
        for role, net in items:
            touching[net].append((role, key))

    classes = len(set(colour.values()))
    while True:
        refined = {}
        for key, items in terminals.items():
            seen = sorted(repr((role, colour["net", net])) for role, net in items)
            refined["finger", key] = repr((colour["finger", key], seen))
        for net in nets:
            seen = sorted(repr((role, colour["finger", key])) for role, key in touching[net])
            refined["net", net] = repr((colour["net", net], seen))
        count = len(set(refined.values()))
        colour = refined
        if count == classes:
            return colour, terminals
        classes = count


def _match(first, second, terminals, colour, repeated):
    """A map of the fingers of one component onto another's that renames only their repeated nets,
    or None."""
    names = {}

    def bind(mapping, a, b):
        if (a in repeated) != (b in repeated) or (a not in repeated and a != b):
            return None
        if mapping.get(a, b) != b or (b in mapping.values() and mapping.get(a) != b):
            return None
        grown = dict(mapping)
        grown[a] = b
        return grown

    def terms(key):
        items = terminals[key]
        return items[0][1], (items[1][1], items[2][1])

    def extend(index, used, mapping, found):
        if index == len(first):
            return found
        key = first[index]
        for other in second:
            if other in used or colour["finger", other] != colour["finger", key]:
                continue
            gate, sides = terms(key)
            other_gate, other_sides = terms(other)
            for order in (other_sides, other_sides[::-1]):
                grown = bind(mapping, gate, other_gate)
                for a, b in zip(sides, order):
                    grown = grown and bind(grown, a, b)
                if grown is None:
                    continue
                result = extend(index + 1, used | {other}, grown, found + [other])
                if result is not None:
                    return result
        return None

    return extend(0, frozenset(), names, [])


def interchangeable(rows, ports=()):
    """Sets of components that any one of them may replace, each a list of components whose fingers
    correspond in order. A component holds the fingers joined through nets that a renaming may
    exchange; every other net it touches is shared, so that exchanging two components with their own
    nets maps every placement onto another one of the same cost."""
    colour, terminals = _colours(rows, set(ports))
    size = {}
    for (kind, name), value in colour.items():
        if kind == "net":
            size[value] = size.get(value, 0) + 1
    repeated = {name for (kind, name), value in colour.items() if kind == "net" and size[value] > 1}

    # COMPONENTS: fingers joined through repeated nets
    parent = {key: key for key in terminals}

    def root(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    holder = {}
    for key in sorted(terminals):
        for _, net in terminals[key]:
            if net in repeated:
                if net in holder:
                    parent[root(key)] = root(holder[net])
                else:
                    holder[net] = key
    members = {}
    for key in sorted(terminals):
        members.setdefault(root(key), []).append(key)
    components = sorted(members.values())

    # CLASSES: components that map onto each other
    groups = {}
    for component in components:
        signature = tuple(sorted(colour["finger", key] for key in component))
        groups.setdefault(signature, []).append(component)
    found = []
    for candidates in groups.values():
        while len(candidates) > 1:
            first, rest = candidates[0], candidates[1:]
            ordered = sorted(first, key=lambda key: (key[0] != "n", key))
            same, left = [ordered], []
            for other in rest:
                image = _match(ordered, other, terminals, colour, repeated)
                (same if image is not None else left).append(image if image is not None else other)
            if len(same) > 1:
                found.append(same)
            candidates = left
    return sorted(found)
