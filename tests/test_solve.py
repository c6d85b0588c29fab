import random

import pytest

from shwind.layout import solve as solvers
from shwind.layout.model import Model, ModelError, Variable
from shwind.layout.solve import Limits, SolveError, solve

BACKENDS = ("z3", "cpsat")
LIMIT = {"z3": 50_000_000, "cpsat": 10.0}


def limits(backend, steps=None):
    return Limits(backend, steps or LIMIT[backend], seed=1)


def knapsack():
    """Pick items under a weight cap for the most value; the optimum (items 1, 3, 4) is unique."""
    model = Model("case", "knapsack")
    values, weights = [6, 10, 3, 8, 7], [3, 5, 2, 4, 4]
    items = [model.boolean(f"item{k}") for k in range(5)]
    model.linear([(weight, item) for weight, item in zip(weights, items)], hi=13)
    model.minimize([(-value, item) for value, item in zip(values, items)])
    return model, items


def pigeons(holes):
    model = Model("case", f"{holes + 1} pigeons in {holes} holes")
    sits = {(p, h): model.boolean(f"sit{p}_{h}") for p in range(holes + 1) for h in range(holes)}
    for p in range(holes + 1):
        model.linear([(1, sits[p, h]) for h in range(holes)], lo=1)
    for h in range(holes):
        model.linear([(1, sits[p, h]) for p in range(holes + 1)], hi=1)
    return model


# BOTH BACK ENDS AGREE

@pytest.mark.parametrize("backend", BACKENDS)
def test_unique_optimum(backend):
    model, items = knapsack()
    answer = solve(model, limits(backend))
    assert answer.proven
    assert answer.cost == -25
    assert [answer.values[item.index] for item in items] == [0, 1, 0, 1, 1]


def random_model(seed):
    """Integers, Booleans, negative coefficients, conditions and open sides, all in one list."""
    generator = random.Random(seed)
    model = Model("case", f"random {seed}")
    variables = [model.integer(f"x{k}", generator.randint(-3, 0), generator.randint(1, 4)) for k in range(3)]
    variables += [model.boolean(f"b{k}") for k in range(4)]
    for k in range(5):
        chosen = generator.sample(variables, 3)
        terms = [(generator.choice([-3, -2, -1, 1, 2]), variable) for variable in chosen]
        lo = generator.choice([None, generator.randint(-4, 1)])
        hi = generator.choice([None, generator.randint(0, 5)]) if lo is not None else generator.randint(0, 5)
        when = [variables[3 + generator.randrange(4)]] if k % 2 else []
        model.linear(terms, lo, hi, when=when)
    model.clause([variables[3], ~variables[4], variables[5]])
    model.minimize([(generator.choice([-2, -1, 1, 3]), variable) for variable in variables])
    return model


@pytest.mark.parametrize("seed", range(12))
def test_back_ends_reach_the_same_least_cost(seed):
    found = {}
    for backend in BACKENDS:
        answer = solve(random_model(seed), limits(backend))
        found[backend] = None if answer is None else (answer.cost, answer.proven)
    assert found["z3"] == found["cpsat"]


# ERRORS

@pytest.mark.parametrize("backend", BACKENDS)
def test_infeasible_is_none(backend):
    model = Model("case", "infeasible")
    flag = model.boolean("flag")
    model.clause([flag])
    model.clause([~flag])
    assert solve(model, limits(backend)) is None


@pytest.mark.parametrize("backend, steps", [("z3", 1000), ("cpsat", 1e-7)])
def test_undecided_model_is_charged_what_it_spent(backend, steps):
    """A model left undecided still spent its steps, and the models after it have that much less."""
    effort = solvers.Effort()
    with pytest.raises(solvers.Undecided):
        solve(pigeons(9), limits(backend, steps), effort)
    assert effort.steps > 0 and [model[0] for model in effort.models] == ["10 pigeons in 9 holes"]


@pytest.mark.parametrize("backend, steps", [("z3", 1000), ("cpsat", 1e-7)])
def test_unknown_is_an_error_naming_cell_model_and_back_end(backend, steps):
    with pytest.raises(SolveError) as caught:
        solve(pigeons(9), limits(backend, steps))
    message = str(caught.value)
    assert "case" in message and "pigeons" in message and backend in message
    assert "\n" not in message


@pytest.mark.parametrize("backend", BACKENDS)
def test_variable_from_another_model_is_refused(backend):
    model, _ = knapsack()
    stranger = Variable(0, "stranger", 0, 1)
    model.clause([stranger])
    with pytest.raises(ModelError, match="not in the model"):
        solve(model, limits(backend))


def test_garbled_lists_are_refused():
    cases = []

    model, items = knapsack()
    model.linear([(1.5, items[0])], hi=1)
    cases.append((model, "whole number"))

    model, items = knapsack()
    model.linear([(1, "item0")], hi=1)
    cases.append((model, "not in the model"))

    model, items = knapsack()
    count = model.integer("count", 0, 3)
    model.clause([count])
    cases.append((model, "integer"))

    model, items = knapsack()
    model.constraints.append(("item0", "or", "item1"))
    cases.append((model, "no known kind"))

    for model, message in cases:
        with pytest.raises(ModelError, match=message):
            model.check()


def test_bad_definitions_are_refused():
    model = Model("case", "definitions")
    model.boolean("flag")
    with pytest.raises(ModelError, match="twice"):
        model.boolean("flag")
    with pytest.raises(ModelError, match="bounds"):
        model.integer("backwards", 3, 1)
    with pytest.raises(ModelError, match="no bound"):
        model.linear([(1, model.boolean("other"))])


def test_limits_are_checked():
    with pytest.raises(SolveError, match="nosolver"):
        Limits("nosolver", 10)
    with pytest.raises(SolveError, match="positive"):
        Limits("z3", 0)


def test_missing_step_count_is_an_error():
    class Statistics:
        def keys(self):
            return ["conflicts"]

    class Solver:
        def statistics(self):
            return Statistics()

    model, _ = knapsack()
    with pytest.raises(SolveError, match="rlimit count"):
        solvers._z3_count(Solver(), model)


def test_answer_that_breaks_the_list_is_an_error(monkeypatch):
    def wrong(model, limits, available):
        values = [1] * len(model.variables)
        return solvers.Answer(values, model.cost(values), True), 1, 0

    monkeypatch.setattr(solvers, "_cpsat", wrong)
    with pytest.raises(SolveError, match="breaks the constraint list"):
        solve(knapsack()[0], limits("cpsat"))


# TIERS AND FLOORS

def contact_and_wires(wires):
    """A contact that needs every wire: taking it is worth more than all the wire it costs."""
    model = Model("case", "contact and wires")
    contact = model.boolean("contact")
    lines = [model.boolean(f"wire{k}") for k in range(wires)]
    for line in lines:
        model.implies(contact, line)
    model.minimize([(-1, contact)], [(1, line) for line in lines])
    return model, contact, lines


def test_each_tier_outweighs_the_whole_range_below_it():
    model, contact, lines = contact_and_wires(4)
    assert model.objective == ((-5, contact),) + tuple((1, line) for line in lines)


@pytest.mark.parametrize("backend", BACKENDS)
def test_upper_tier_wins_over_all_of_the_lower(backend):
    model, contact, lines = contact_and_wires(4)
    answer = solve(model, limits(backend))
    assert answer.proven and answer.values[contact.index] == 1 and answer.cost == -1


@pytest.mark.parametrize("backend", BACKENDS)
def test_tier_that_reaches_zero_closes_without_an_error(backend):
    """A unit tier at 0 is bounded below 0 by the descent, which must be plain false, not a bad constraint."""
    model = Model("case", "zero tier")
    x, y = model.boolean("x"), model.boolean("y")
    model.linear([(1, x)], hi=0)
    model.clause([y])
    model.minimize([(1, x)], [(-1, y)])
    answer = solve(model, limits(backend))
    assert answer.proven and (answer.values[x.index], answer.values[y.index]) == (0, 1)


@pytest.mark.parametrize("backend", BACKENDS)
def test_integer_above_zero_keeps_its_upper_bound(backend):
    """An integer from 5 to 9 is three bits of offset in z3, which must still stop at 9."""
    model = Model("case", "offset integer")
    value = model.integer("value", 5, 9)
    model.minimize([(-1, value)])
    answer = solve(model, limits(backend))
    assert answer.proven and answer.values[value.index] == 9


@pytest.mark.parametrize("backend", BACKENDS)
@pytest.mark.parametrize("floors", [(-1, 4), (-1, 0), (-1, 3)])
def test_floors_at_or_under_the_least_give_the_least(backend, floors):
    model, contact, lines = contact_and_wires(4)
    model.floors = floors
    answer = solve(model, limits(backend))
    assert answer.proven and answer.cost == -1 and answer.values[contact.index] == 1


def test_floor_that_is_reached_saves_the_proof():
    """With the floor at the least, z3 stops at the first answer that reaches it: fewer calls."""
    calls = []
    for floors in (None, (-1, 4)):
        model, _, _ = contact_and_wires(4)
        model.floors = floors
        effort = solvers.Effort()
        solve(model, limits("z3"), effort)
        calls.append(effort.calls)
    assert calls[1] < calls[0]


def test_floors_of_the_wrong_count_are_refused():
    model, _, _ = contact_and_wires(2)
    model.floors = (-1,)
    with pytest.raises(ModelError, match="1 floors for 2 objective tiers"):
        solve(model, limits("cpsat"))


@pytest.mark.parametrize("backend", BACKENDS)
def test_allowance_is_shared_by_the_models_of_one_cell(backend):
    """What one model spends is gone for the next; a model left nothing is an error naming it."""
    effort = solvers.Effort()
    budget = limits(backend)
    solve(knapsack()[0], budget, effort)
    assert solve(knapsack()[0], budget, effort).proven
    spent = effort.steps
    with pytest.raises(SolveError, match=f"^case: knapsack: undecided by {backend}: the allowance .* is spent"):
        solve(knapsack()[0], budget, effort, keep=budget.steps - spent)
    assert effort.steps == spent and len(effort.models) == 2


def test_each_z3_model_is_charged_its_own_steps():
    """z3 counts steps over the process: the second of two equal models must not be charged the first's."""
    effort = solvers.Effort()
    for _ in range(2):
        solve(knapsack()[0], limits("z3"), effort)
    first, second = (model[2] for model in effort.models)
    assert 0 < second < 1.5 * first and effort.steps == first + second


def test_z3_stops_when_the_allowance_is_spent_to_exactly_zero(monkeypatch):
    """A descent whose first answer leaves exactly nothing of the allowance ends there, unproven. z3 reads
    an rlimit of 0 as no limit at all, so one more check would run without a bound."""
    budget = limits("z3")
    counts = iter([0, int(budget.steps), int(budget.steps) * 2])
    monkeypatch.setattr(solvers, "_z3_count", lambda solver, model, before=False: next(counts))
    effort = solvers.Effort()
    answer = solve(knapsack()[0], budget, effort)
    assert answer is not None and not answer.proven
    assert effort.calls == 1 and effort.steps == budget.steps
