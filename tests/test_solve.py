import random

import pytest

from shwind import solve as solvers
from shwind.model import Model, ModelError, Variable
from shwind.solve import Limits, SolveError, solve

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
    def wrong(model, limits):
        values = [1] * len(model.variables)
        return solvers.Answer(values, model.cost(values), True), 1, 0

    monkeypatch.setattr(solvers, "_cpsat", wrong)
    with pytest.raises(SolveError, match="breaks the constraint list"):
        solve(knapsack()[0], limits("cpsat"))
