"""Constraint list shared by the placement and routing models and read by every solver back end."""

from dataclasses import dataclass, field


class ModelError(Exception):
    """A constraint list that a back end must not translate."""


@dataclass(frozen=True)
class Variable:
    index: int
    name: str
    lo: int
    hi: int

    @property
    def boolean(self):
        return (self.lo, self.hi) == (0, 1)

    def __invert__(self):
        return Literal(self, False)


@dataclass(frozen=True)
class Literal:
    variable: Variable
    positive: bool

    def __invert__(self):
        return Literal(self.variable, not self.positive)


@dataclass(frozen=True)
class Linear:
    terms: tuple      # (coefficient, Variable)
    lo: int | None
    hi: int | None
    when: tuple       # Literals that must all hold for the bounds to apply


@dataclass(frozen=True)
class Clause:
    literals: tuple   # at least one holds
    when: tuple


def value_of(terms, values):
    """A linear form's value in an assignment."""
    return sum(coefficient * values[variable.index] for coefficient, variable in terms)


def literal(item):
    if isinstance(item, Literal):
        return item
    if isinstance(item, Variable):
        return Literal(item, True)
    raise ModelError(f"not a literal: {item!r}")


@dataclass
class Model:
    cell: str
    purpose: str
    variables: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    objective: tuple = ()     # (coefficient, Variable), minimised: the tiers as one weighted sum
    tiers: tuple = ()         # the same terms a tier, most significant first
    floors: tuple | None = None   # a proven lower bound of each tier, from a relaxation, or None
    _names: dict = field(default_factory=dict)

    @property
    def title(self):
        return f"{self.cell}: {self.purpose}"

    # VARIABLES

    def integer(self, name, lo, hi):
        if name in self._names:
            raise ModelError(f"{self.title}: variable {name} defined twice")
        if not (isinstance(lo, int) and isinstance(hi, int)) or lo > hi:
            raise ModelError(f"{self.title}: variable {name} has bounds {lo!r} to {hi!r}")
        variable = Variable(len(self.variables), name, lo, hi)
        self.variables.append(variable)
        self._names[name] = variable
        return variable

    def boolean(self, name):
        return self.integer(name, 0, 1)

    # CONSTRAINTS

    def linear(self, terms, lo=None, hi=None, when=()):
        if lo is None and hi is None:
            raise ModelError(f"{self.title}: a linear constraint has no bound")
        self.constraints.append(Linear(tuple(terms), lo, hi, tuple(literal(item) for item in when)))

    def clause(self, literals, when=()):
        self.constraints.append(Clause(tuple(literal(item) for item in literals), tuple(literal(item) for item in when)))

    def forbid(self, *literals):
        """Not all of these together."""
        self.clause([~literal(item) for item in literals])

    def implies(self, condition, consequence):
        self.clause([consequence], when=[condition])

    def minimize(self, *tiers):
        """Lexicographic objective, most significant tier first. Each tier's weight in the sum exceeds the
        whole range of the tiers below it, so the least sum is the lexicographic least."""
        self.tiers = tuple(tuple(tier) for tier in tiers)
        self.objective = tuple((weight * coefficient, variable) for tier, weight in zip(self.tiers, self.weights())
                               for coefficient, variable in tier)

    def weights(self):
        """The weight of each tier in the sum: one more than the whole range of the tiers below it."""
        weight, found = 1, []
        for tier in reversed(self.tiers):
            found.insert(0, weight)
            weight *= sum(abs(coefficient) for coefficient, _ in tier) + 1
        return found

    # CHECK BEFORE TRANSLATION

    def check(self):
        """Every constraint names this model's variables with whole coefficients and real bounds."""
        def own(variable, where):
            if not isinstance(variable, Variable) or variable.index >= len(self.variables) \
                    or self.variables[variable.index] is not variable:
                raise ModelError(f"{self.title}: {where} names a variable that is not in the model: {variable!r}")

        def whole(value, where):
            if isinstance(value, bool) or not isinstance(value, int):
                raise ModelError(f"{self.title}: {where} has a value that is not a whole number: {value!r}")

        def terms(items, where):
            for item in items:
                if not (isinstance(item, tuple) and len(item) == 2):
                    raise ModelError(f"{self.title}: {where} has a term that is not (coefficient, variable): {item!r}")
                whole(item[0], where)
                own(item[1], where)

        def literals(items, where):
            for item in items:
                if not isinstance(item, Literal):
                    raise ModelError(f"{self.title}: {where} has a literal of the wrong kind: {item!r}")
                own(item.variable, where)
                if not item.variable.boolean:
                    raise ModelError(f"{self.title}: {where} uses the integer {item.variable.name} as a literal")

        for number, constraint in enumerate(self.constraints):
            where = f"constraint {number}"
            if not isinstance(constraint, (Linear, Clause)):
                raise ModelError(f"{self.title}: {where} is of no known kind: {constraint!r}")
            literals(constraint.when, where)
            if isinstance(constraint, Linear):
                terms(constraint.terms, where)
                for bound in (constraint.lo, constraint.hi):
                    if bound is not None:
                        whole(bound, where)
            else:
                literals(constraint.literals, where)
        terms(self.objective, "the objective")
        for number, tier in enumerate(self.tiers):
            terms(tier, f"objective tier {number}")
        if self.floors is not None:
            if len(self.floors) != len(self.tiers):
                raise ModelError(f"{self.title}: {len(self.floors)} floors for {len(self.tiers)} objective tiers")
            for floor in self.floors:
                whole(floor, "a floor")
        return True

    def tier_values(self, values):
        return tuple(value_of(tier, values) for tier in self.tiers)

    def floor_cost(self):
        """The objective's value at the floors: a lower bound of the least cost."""
        return sum(weight * floor for weight, floor in zip(self.weights(), self.floors))

    def cost(self, values):
        return value_of(self.objective, values)

    def holds(self, values):
        """Whether an assignment meets every constraint: read back after each answer."""
        def true(item):
            return values[item.variable.index] == (1 if item.positive else 0)

        for variable in self.variables:
            if not variable.lo <= values[variable.index] <= variable.hi:
                return False
        for constraint in self.constraints:
            if not all(true(item) for item in constraint.when):
                continue
            if isinstance(constraint, Clause):
                if not any(true(item) for item in constraint.literals):
                    return False
            else:
                total = value_of(constraint.terms, values)
                if (constraint.lo is not None and total < constraint.lo) or (constraint.hi is not None and total > constraint.hi):
                    return False
        return True


def apart(model, node, nets, positions, tracks):
    """One net a node or none, and nothing of another net on the next node of a track (M1.b).

    node maps (net, position, track) to a Boolean. Each node gets an empty marker beside its nets,
    so a node of a net has its own net or nothing next to it in one clause a net and neighbour,
    rather than one a pair of nets. Returns the markers."""
    empty = {(position, track): model.boolean(f"empty_{position}_{track}")
             for position in positions for track in tracks}
    last = len(positions) - 1
    for position in positions:
        for track in tracks:
            model.linear([(1, node[net, position, track]) for net in nets] + [(1, empty[position, track])], 1, 1)
            if position < last:
                for net in nets:
                    model.clause([node[net, position + 1, track], empty[position + 1, track]],
                                 when=[node[net, position, track]])
                    model.clause([node[net, position, track], empty[position, track]],
                                 when=[node[net, position + 1, track]])
    return empty
