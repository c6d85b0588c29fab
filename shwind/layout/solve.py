"""Solver back ends. Each only translates a constraint list from shwind.model."""

import time
from dataclasses import dataclass, field

from .model import Clause, Linear, ModelError, value_of

BACKENDS = ("z3", "cpsat")
STEP_UNITS = {"z3": "rlimit steps", "cpsat": "deterministic seconds"}


class SolveError(Exception):
    """unsat, unknown or an exhausted allowance, naming the cell, the model and the back end."""


class Undecided(SolveError):
    """A model that the back end left undecided within what was left of the cell's allowance. It carries
    the calls and steps that it spent, which count against the allowance like any other model's."""

    def __init__(self, message, calls=0, steps=0):
        super().__init__(message)
        self.calls, self.steps = calls, steps


@dataclass
class Limits:
    backend: str
    steps: float      # the allowance of one cell over all of its models: z3 rlimit steps, or CP-SAT deterministic seconds
    seed: int = 1

    def __post_init__(self):
        if self.backend not in BACKENDS:
            raise SolveError(f"unknown solver back end '{self.backend}': use one of {', '.join(BACKENDS)}")
        if not self.steps > 0:
            raise SolveError(f"the allowance of the {self.backend} back end must be positive, not {self.steps}")


@dataclass
class Effort:
    """Solver calls and steps spent on one cell, against its allowance."""
    calls: int = 0
    steps: float = 0
    most: float = 0       # largest spend of one model
    unproven: list = field(default_factory=list)
    models: list = field(default_factory=list)    # (purpose, calls, steps, CPU seconds) of each model solved

    def add(self, calls, steps, purpose="", seconds=0.0):
        self.calls += calls
        self.steps += steps
        self.most = max(self.most, steps)
        self.models.append((purpose, calls, steps, seconds))


@dataclass
class Answer:
    values: list
    cost: int
    proven: bool      # least cost proven, or no objective


def solve(model, limits, effort=None, keep=0):
    """Least-cost answer, or None when the model is infeasible. The model may spend what is left of the
    cell's allowance after effort, less keep for the models still to come. An undecided model is an error,
    charged what it spent."""
    model.check()
    spent = effort.steps if effort is not None else 0
    available = limits.steps - spent - keep
    if available <= 0:
        raise Undecided(f"{model.title}: undecided by {limits.backend}: the allowance of {limits.steps:g} "
                        f"{STEP_UNITS[limits.backend]} for the cell is spent ({spent:g} used, {keep:g} kept "
                        f"for the models to come)")
    run = _z3 if limits.backend == "z3" else _cpsat
    start = time.process_time()
    try:
        answer, calls, steps = run(model, limits, available)
    except Undecided as error:
        if effort is not None:
            effort.add(error.calls, error.steps, model.purpose, time.process_time() - start)
        raise
    if effort is not None:
        effort.add(calls, steps, model.purpose, time.process_time() - start)
        if answer is not None and not answer.proven:
            effort.unproven.append(model.purpose)
    if answer is not None and not model.holds(answer.values):
        raise SolveError(f"{model.title}: the {limits.backend} answer breaks the constraint list")
    return answer


def _undecided(model, limits, available, reason, calls=0, steps=0):
    return Undecided(f"{model.title}: undecided by {limits.backend} ({reason}) within {available:g} "
                     f"{STEP_UNITS[limits.backend]} of the cell's allowance of {limits.steps:g}", calls, steps)


def _spread(terms):
    """Sum bound of a linear form, for open sides of a range."""
    return sum(abs(coefficient) * max(abs(variable.lo), abs(variable.hi)) for coefficient, variable in terms) + 1


# Z3

def _z3(model, limits, available):
    """z3 proves the least cost by descent, a tier at a time, until unsat or the steps run out."""
    import z3

    z3.set_param("parallel.enable", False)
    z3.set_param("smt.random_seed", int(limits.seed))
    z3.set_param("sat.random_seed", int(limits.seed))
    solver = z3.SolverFor("QF_FD")
    # z3 counts steps over the whole process, so a model is charged from the count when it starts.
    start = _z3_count(solver, model, before=True)

    # Integers become unsigned bit-vectors holding value - lo, which z3 blasts into compact comparators.
    terms = []
    for variable in model.variables:
        if variable.boolean:
            terms.append(z3.Bool(variable.name))
        else:
            width = max((variable.hi - variable.lo).bit_length(), 1)
            term = z3.BitVec(variable.name, width)
            terms.append(term)
            if variable.hi - variable.lo < 2 ** width - 1:
                solver.add(z3.ULE(term, variable.hi - variable.lo))

    def literal(item):
        term = terms[item.variable.index]
        return term if item.positive else z3.Not(term)

    def bounded(pairs, lo, hi):
        if all(variable.boolean for _, variable in pairs):
            weighted, constant = [], 0
            for coefficient, variable in pairs:
                if coefficient > 0:
                    weighted.append((terms[variable.index], coefficient))
                elif coefficient < 0:
                    weighted.append((z3.Not(terms[variable.index]), -coefficient))
                    constant += coefficient
            if not weighted:
                return z3.BoolVal((lo is None or constant >= lo) and (hi is None or constant <= hi))
            lo = None if lo is None else lo - constant
            hi = None if hi is None else hi - constant
            if hi is not None and hi < 0 or lo is not None and lo > sum(weight for _, weight in weighted):
                return z3.BoolVal(False)
            if lo == hi:
                return z3.PbEq(weighted, lo)
            parts = []
            units = all(weight == 1 for _, weight in weighted)
            literals = [item for item, _ in weighted]
            if lo is not None and lo > 0:
                parts.append(z3.Or(literals) if units and lo == 1 else z3.PbGe(weighted, lo))
            if hi is not None:
                if hi == 0:
                    parts.append(z3.And([z3.Not(item) for item in literals]))
                else:
                    parts.append(z3.AtMost(*literals, hi) if units else z3.PbLe(weighted, hi))
            if not parts:
                return z3.BoolVal(True)
            return z3.And(parts) if len(parts) > 1 else parts[0]

        # Positive and negative terms go to opposite sides, so both sides are unsigned sums without a
        # multiplier for a unit coefficient, and the width leaves no room to wrap.
        constant = sum(coefficient * variable.lo for coefficient, variable in pairs if not variable.boolean)
        width = (2 * _spread(pairs) + abs(constant) + abs(lo or 0) + abs(hi or 0)).bit_length() + 1

        def side(sign):
            total = z3.BitVecVal(0, width)
            for coefficient, variable in pairs:
                if coefficient * sign <= 0:
                    continue
                term = terms[variable.index]
                if variable.boolean:
                    value = z3.If(term, z3.BitVecVal(1, width), z3.BitVecVal(0, width))
                else:
                    value = z3.ZeroExt(width - term.size(), term)
                total = total + (value if abs(coefficient) == 1 else z3.BitVecVal(abs(coefficient), width) * value)
            return total

        def at_most(small, large, gap):
            """small <= large + gap, for any whole gap."""
            if gap >= 0:
                return z3.ULE(small, large + z3.BitVecVal(gap, width)) if gap else z3.ULE(small, large)
            return z3.ULE(small + z3.BitVecVal(-gap, width), large)

        # A difference of two integers against 0 or -1 is a plain comparator, as blasted for depth labels.
        signs = [(coefficient, variable) for coefficient, variable in pairs]
        if len(signs) == 2 and sorted(c for c, _ in signs) == [-1, 1] and not any(v.boolean for _, v in signs):
            (_, first), (_, second) = sorted(signs, key=lambda item: -item[0])
            size = max(terms[first.index].size(), terms[second.index].size())
            plus = z3.ZeroExt(size - terms[first.index].size(), terms[first.index])
            minus = z3.ZeroExt(size - terms[second.index].size(), terms[second.index])
            gaps = [] if hi is None else [hi - constant]
            if lo is None and gaps and gaps[0] in (0, -1):
                return z3.ULE(plus, minus) if gaps[0] == 0 else z3.ULT(plus, minus)

        plus, minus = side(1), side(-1)
        parts = []
        if lo is not None:
            parts.append(at_most(minus, plus, -(lo - constant)))
        if hi is not None:
            parts.append(at_most(plus, minus, hi - constant))
        return z3.And(parts) if len(parts) > 1 else parts[0]

    for constraint in model.constraints:
        if isinstance(constraint, Linear):
            body = bounded(constraint.terms, constraint.lo, constraint.hi)
        elif isinstance(constraint, Clause):
            body = z3.Or([literal(item) for item in constraint.literals]) if constraint.literals else z3.BoolVal(False)
        else:
            raise ModelError(f"{model.title}: constraint of no known kind")
        if constraint.when:
            body = z3.Implies(z3.And([literal(item) for item in constraint.when]), body)
        solver.add(body)

    # Lexicographic descent: each sat answer bounds its tier below itself, until z3 answers unsat or the
    # tier reaches its floor, and the tier is fixed at its least; or the steps run out. A bound is assumed,
    # never asserted, so that the unsat answer that closes a tier leaves the solver usable for the next.
    # A floor holds only while every tier above it ended at its own floor.
    budget = int(available)
    floors = model.floors if model.floors is not None else [None] * len(model.tiers)
    tiers = [(tier, floor) for tier, floor in zip(model.tiers, floors) if tier] or [((), None)]
    best, calls, spent, proven, floored = None, 0, 0, True, model.floors is not None

    def tighten(number, values):
        """The tier's value in an answer, and an assumption that bounds the tier below it."""
        value = value_of(tiers[number][0], values)
        guard = z3.Bool(f"bound_{number}_{calls}")
        solver.add(z3.Implies(guard, bounded(tiers[number][0], None, value - 1)))
        return value, guard

    least = bound = None
    for number, (tier, floor) in enumerate(tiers):
        floor = floor if floored else None
        if best is not None and tier:
            least, bound = tighten(number, best.values)
        while least is None or floor is None or least > floor:
            if budget - spent <= 0:
                proven = False
                break
            solver.set("rlimit", budget - spent)
            result = solver.check(*([bound] if bound is not None else []))
            calls += 1
            spent = _z3_count(solver, model) - start
            if result == z3.sat:
                found = solver.model()
                values = [_z3_value(z3, found, term, variable) for term, variable in zip(terms, model.variables)]
                best = Answer(values, model.cost(values), False)
                if not tier:
                    break
                least, bound = tighten(number, values)
            elif result == z3.unsat:
                if best is None:
                    return None, calls, spent
                break
            else:
                # z3 names an exhausted rlimit in more than one way, so the count decides.
                if best is None or spent < budget:
                    raise _undecided(model, limits, available, solver.reason_unknown(), calls, spent)
                proven = False
                break
        if not proven:
            break
        if tier:
            floored = floored and floor is not None and least == floor
            solver.add(bounded(tier, least, least))
    if best is None:
        raise _undecided(model, limits, available, "no steps left", calls, spent)
    best.proven = proven
    return best, calls, spent


def _z3_count(solver, model, before=False):
    """Steps that z3 has counted in this process so far, over every solver. z3 leaves the count out of
    the statistics while it is 0, which only a solver that has not yet been asked can show."""
    statistics = solver.statistics()
    if "rlimit count" not in statistics.keys():
        if before:
            return 0
        raise SolveError(f"{model.title}: z3 statistics give no rlimit count, so the steps cannot be counted")
    return statistics.get_key_value("rlimit count")


def _z3_value(z3, found, term, variable):
    value = found.eval(term, model_completion=True)
    if variable.boolean:
        return 1 if z3.is_true(value) else 0
    return value.as_long() + variable.lo


# CP-SAT

def _cpsat(model, limits, available):
    """CP-SAT proves the least cost in one call where its deterministic time allows."""
    from ortools.sat.python import cp_model

    program = cp_model.CpModel()
    terms = [program.NewBoolVar(v.name) if v.boolean else program.NewIntVar(v.lo, v.hi, v.name)
             for v in model.variables]

    def literal(item):
        term = terms[item.variable.index]
        return term if item.positive else term.Not()

    for constraint in model.constraints:
        if isinstance(constraint, Linear):
            spread = _spread(constraint.terms)
            lo = constraint.lo if constraint.lo is not None else -spread
            hi = constraint.hi if constraint.hi is not None else spread
            expression = sum(coefficient * terms[v.index] for coefficient, v in constraint.terms)
            added = program.AddLinearConstraint(expression, lo, hi)
        elif isinstance(constraint, Clause):
            added = program.AddBoolOr([literal(item) for item in constraint.literals])
        else:
            raise ModelError(f"{model.title}: constraint of no known kind")
        if constraint.when:
            added.OnlyEnforceIf([literal(item) for item in constraint.when])
    if model.objective:
        objective = sum(coefficient * terms[v.index] for coefficient, v in model.objective)
        program.Minimize(objective)
        if model.floors is not None:
            program.Add(objective >= model.floor_cost())

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = int(limits.seed)
    solver.parameters.max_deterministic_time = float(available)
    solver.parameters.log_search_progress = False
    status = solver.Solve(program)
    steps = solver.ResponseProto().deterministic_time
    if status == cp_model.MODEL_INVALID:
        raise ModelError(f"{model.title}: CP-SAT refuses the model: {program.Validate()}")
    if status == cp_model.INFEASIBLE:
        return None, 1, steps
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise _undecided(model, limits, available, solver.StatusName(status), 1, steps)
    values = [int(solver.Value(term)) for term in terms]
    return Answer(values, model.cost(values), status == cp_model.OPTIMAL), 1, steps
