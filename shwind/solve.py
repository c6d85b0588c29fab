"""z3 set-up shared by the placement and routing models."""

import z3


class SolveError(Exception):
    """unsat, unknown or an exhausted step limit, naming the cell and the model."""


class Budget:
    """Fixed seed, one thread and a step limit (z3's rlimit) for each solver call; never a time-out."""

    def __init__(self, rlimit, seed=1):
        if rlimit <= 0:
            raise ValueError("rlimit must be positive")
        self.rlimit = rlimit
        self.seed = seed
        self.steps = 0       # rlimit spent, summed over calls
        self.calls = 0
        self.most = 0        # largest spend of one call

    def check(self, solver, cell, model):
        """Model, or None when unsat; an undecided answer is an error."""
        z3.set_param("parallel.enable", False)
        z3.set_param("smt.random_seed", self.seed)
        z3.set_param("sat.random_seed", self.seed)
        solver.set("rlimit", self.rlimit)
        before = _spent(solver)
        answer = solver.check()
        spent = _spent(solver) - before
        self.steps += spent
        self.calls += 1
        self.most = max(self.most, spent)
        if answer == z3.sat:
            return solver.model()
        if answer == z3.unsat:
            return None
        raise SolveError(f"{cell}: {model} undecided by z3 ({solver.reason_unknown()}) "
                         f"within rlimit {self.rlimit}")


def _spent(solver):
    statistics = solver.statistics()
    return statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else 0
