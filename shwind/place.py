"""Folding and placement: fingers to columns, with orientation and diffusion sharing."""

import math
from dataclasses import dataclass

from .model import Model
from .netlist import SUPPLIES, NetlistError
from .solve import SolveError, solve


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

    def finger(self, row, column):
        entry = self.rows[row][column]
        return entry[0] if entry else None

    def diffusion(self, row, position):
        """Net and width of the diffusion at an even position, or None."""
        column_left, column_right = position // 2 - 1, position // 2
        nets, widths = set(), []
        for column, side in ((column_left, "right"), (column_right, "left")):
            if 0 <= column < self.columns and self.rows[row][column]:
                finger, flipped = self.rows[row][column]
                if side == "right":
                    nets.add(finger.left if flipped else finger.right)
                else:
                    nets.add(finger.right if flipped else finger.left)
                widths.append(finger.width)
        if not nets:
            return None
        if len(nets) != 1:
            raise SolveError(f"placement shares diffusion between {sorted(nets)}")
        return nets.pop(), min(widths)


def fold(cell, rules):
    """Split each device into equal fingers that fit its band, matching finger counts across a gate."""
    band = {"n": rules.n_band.size, "p": rules.p_band.size}
    least = {"n": _least_finger(rules, "n"), "p": _least_finger(rules, "p")}
    counts = {}
    for device in cell.devices:
        if device.width % rules.grid:
            raise NetlistError(f"{cell.name}: {device.name} is {device.width} nm wide, off the {rules.grid} nm grid")
        if device.width < least[device.kind]:
            raise SolveError(f"{cell.name}: {device.name} is {device.width} nm wide, "
                             f"under the {least[device.kind]} nm that a contacted finger needs")
        counts[device.name] = math.ceil(device.width / band[device.kind])
    by_gate = {}
    for device in cell.devices:
        by_gate.setdefault(device.gate, []).append(device)
    fingers = []
    for device in cell.devices:
        count = counts[device.name]
        shared = max(counts[d.name] for d in by_gate[device.gate])
        if device.width // shared >= least[device.kind]:
            count = max(count, shared)
        widths = _split_width(device.width, count, rules.grid)
        for width in widths:
            fingers.append(Finger(device.name, device.kind, device.gate, device.source, device.drain, width))
    return fingers


def _least_finger(rules, row):
    """Narrowest finger that still takes a contact on a track."""
    band = rules.n_band if row == "n" else rules.p_band
    tracks = rules.n_tracks if row == "n" else rules.p_tracks
    reach = rules.contact_reach
    if row == "n":
        return min(band.hi - (y - reach) for y in tracks if y + reach <= band.hi)
    return min((y + reach) - band.lo for y in tracks if y - reach >= band.lo)


def _split_width(width, count, grid):
    base, extra = divmod(width // grid, count)
    return [(base + (1 if k < extra else 0)) * grid for k in range(count)]


def place(cell, fingers, limits, effort=None, columns=None):
    """Fewest columns; complementary gates share a column wherever the solver can."""
    rows = {"n": [f for f in fingers if f.row == "n"], "p": [f for f in fingers if f.row == "p"]}
    least = max(len(rows["n"]), len(rows["p"]))
    for count in ([columns] if columns is not None else range(least, len(fingers) + 2)):
        model, slots = placement_model(cell.name, rows, count)
        answer = solve(model, limits, effort)
        if answer is not None:
            return read_placement(rows, slots, answer, count)
    raise SolveError(f"{cell.name}: placement in {count} columns: unsat with {limits.backend}")


def placement_model(name, rows, count):
    """One-hot columns a finger; sharing, one gate net a column, and the objective, all from the nets."""
    model = Model(name, f"placement in {count} columns")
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

    # ONE GATE NET A COLUMN
    gates = sorted({f.gate for fingers in rows.values() for f in fingers})
    holds = {}
    for row, fingers in rows.items():
        for net in gates:
            members = [k for k, f in enumerate(fingers) if f.gate == net]
            for column in range(count):
                holds[row, net, column] = variable = model.boolean(f"gate_{row}_{net}_{column}")
                model.linear([(1, variable)] + [(-1, at[row, k, column]) for k in members], 0, 0)
    for column in range(count):
        for net_n in gates:
            for net_p in gates:
                if net_n != net_p:
                    model.forbid(holds["n", net_n, column], holds["p", net_p, column])

    # SYMMETRY: equal fingers in order, and the first N finger in the left half
    for row, fingers in rows.items():
        for k in range(1, len(fingers)):
            if fingers[k] == fingers[k - 1]:
                model.linear([(1, slot[row, k - 1]), (-1, slot[row, k])], hi=-1)
    if rows["n"]:
        model.linear([(2, slot["n", 0])], hi=count - 1)

    # OBJECTIVE: shared columns, then runs of one gate net, then fewest signal regions, then fewest flips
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
    flips = list(flip.values())
    region_weight = len(flips) + 1
    run_weight = region_weight * (len(regions) + 1)
    shared_weight = run_weight * (len(runs) + 1)
    model.minimize([(-shared_weight, v) for v in shared] + [(region_weight, v) for v in regions]
                   + [(-run_weight, v) for v in runs] + [(1, v) for v in flips])
    return model, {"at": at, "flip": flip}


def _side(finger, flipped, which):
    if which == "left":
        return finger.right if flipped else finger.left
    return finger.left if flipped else finger.right


def read_placement(rows, slots, answer, count):
    layout = {"n": [None] * count, "p": [None] * count}
    for (row, k, column), variable in slots["at"].items():
        if answer.values[variable.index]:
            layout[row][column] = (rows[row][k], bool(answer.values[slots["flip"][row, k].index]))
    return Placement(count, layout)
