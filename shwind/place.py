"""Folding and placement: fingers to columns, with orientation and diffusion sharing."""

import math
from dataclasses import dataclass

import z3

from .solve import SolveError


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
    reach = rules.rule("Cnt.a") // 2 + rules.rule("Cnt.c")
    if row == "n":
        return min(band.hi - (y - reach) for y in tracks if y + reach <= band.hi)
    return min((y + reach) - band.lo for y in tracks if y - reach >= band.lo)


def _split_width(width, count, grid):
    steps = width // grid
    base, extra = divmod(steps, count)
    if width % grid:
        raise SolveError(f"width {width} nm is off the {grid} nm grid")
    return [(base + (1 if k < extra else 0)) * grid for k in range(count)]


def place(cell, fingers, budget, columns=None, exclude=()):
    """Fewest columns; complementary gates share a column wherever the solver can."""
    rows = {"n": [f for f in fingers if f.row == "n"], "p": [f for f in fingers if f.row == "p"]}
    least = max(len(rows["n"]), len(rows["p"]))
    for count in ([columns] if columns is not None else range(least, len(fingers) + 2)):
        model = _model(cell, rows, count, exclude)
        result = budget.check(model["solver"], cell.name, f"placement in {count} columns")
        if result is not None:
            return _read(model, result, count)
    raise SolveError(f"{cell.name}: placement model unsat up to {count} columns")


def _model(cell, rows, count, exclude):
    nets = sorted({n for f in rows["n"] + rows["p"] for n in (f.left, f.right, f.gate)})
    code = {net: k for k, net in enumerate(nets)}
    solver = z3.Optimize()
    slot, flip = {}, {}
    for row, fingers in rows.items():
        for k, finger in enumerate(fingers):
            slot[row, k] = z3.Int(f"slot_{row}{k}")
            flip[row, k] = z3.Bool(f"flip_{row}{k}")
            solver.add(slot[row, k] >= 0, slot[row, k] < count)
        solver.add(z3.Distinct(*[slot[row, k] for k in range(len(fingers))]) if len(fingers) > 1 else True)

    def side(row, k, which):
        finger = rows[row][k]
        left, right = code[finger.left], code[finger.right]
        if which == "left":
            return z3.If(flip[row, k], right, left)
        return z3.If(flip[row, k], left, right)

    # DIFFUSION SHARING
    for row, fingers in rows.items():
        for a in range(len(fingers)):
            for b in range(len(fingers)):
                if a != b:
                    solver.add(z3.Implies(slot[row, b] == slot[row, a] + 1,
                                          side(row, a, "right") == side(row, b, "left")))

    # ONE GATE NET A COLUMN
    shared = []
    for a, nf in enumerate(rows["n"]):
        for b, pf in enumerate(rows["p"]):
            if nf.gate != pf.gate:
                solver.add(slot["n", a] != slot["p", b])
            else:
                shared.append(slot["n", a] == slot["p", b])

    # SYMMETRY AND EARLIER PLACEMENTS
    for row, fingers in rows.items():
        for k in range(1, len(fingers)):
            if fingers[k] == fingers[k - 1]:
                solver.add(slot[row, k - 1] < slot[row, k])
    if rows["n"]:
        first = rows["n"][0]
        mirror = [k for k, f in enumerate(rows["n"]) if f == first]
        solver.add(slot["n", mirror[0]] <= count - 1 - slot["n", mirror[0]])
    for earlier in exclude:
        solver.add(z3.Not(z3.And(*[slot[key] == value for key, value in earlier.items()])))

    # RUNS OF ONE GATE NET, JOINED IN POLY
    runs = []
    for row, fingers in rows.items():
        for a in range(len(fingers)):
            for b in range(len(fingers)):
                if a != b and fingers[a].gate == fingers[b].gate:
                    runs.append(slot[row, b] == slot[row, a] + 1)

    solver.maximize(z3.Sum([z3.If(s, 1, 0) for s in shared]) if shared else z3.IntVal(0))
    solver.maximize(z3.Sum([z3.If(s, 1, 0) for s in runs]) if runs else z3.IntVal(0))
    solver.minimize(z3.Sum([z3.If(flip[key], 1, 0) for key in flip]))
    return {"solver": solver, "slot": slot, "flip": flip, "rows": rows}


def _read(model, result, count):
    layout = {"n": [None] * count, "p": [None] * count}
    slots = {}
    for (row, k), variable in model["slot"].items():
        column = result.eval(variable).as_long()
        flipped = z3.is_true(result.eval(model["flip"][row, k], model_completion=True))
        layout[row][column] = (model["rows"][row][k], flipped)
        slots[row, k] = column
    placement = Placement(count, layout)
    placement.slots = slots
    return placement
