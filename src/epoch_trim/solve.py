import sys
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

SEED = 20261219


class SolveError(Exception):
    pass


@dataclass
class StageRecord:
    cell: str
    part: str       # slice name or "route"
    stage: str
    status: str
    objective: float
    deterministic: float
    limit: float
    rounds: int = 1             # solves the stage took, with connectivity cuts between them


@dataclass
class Log:
    records: list = field(default_factory=list)

    def add(self, record):
        self.records.append(record)


def progress(record):
    """One line a stage as it ends, so that a long build shows where it is."""
    rounds = f", {record.rounds} rounds" if record.rounds > 1 else ""
    print(f"{record.cell}: {record.part}: {record.stage} {record.status} "
          f"{record.objective:g} (deterministic {record.deterministic:.3f} of {record.limit:g}{rounds})",
          file=sys.stderr, flush=True)


def set_objective(model, objective=None, sense="min"):
    if objective is None:
        model.clear_objective()
    elif sense == "min":
        model.minimize(objective)
    else:
        model.maximize(objective)


def single_solver(limit):
    """One worker, the fixed seed and a deterministic limit, so that every run is repeatable."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = float(limit)
    return solver


def solve_stage(model, cell, part, stage, limit, log, objective=None, sense="min"):
    """Solve one proven stage. Anything but OPTIMAL stops the build."""
    set_objective(model, objective, sense)
    solver = single_solver(limit)
    status = solver.solve(model)
    name = solver.status_name(status)
    used = solver.response_proto.deterministic_time
    value = solver.objective_value if (objective is not None and status == cp_model.OPTIMAL) else 0.0
    record = StageRecord(cell, part, stage, name, value, used, float(limit))
    log.add(record)
    progress(record)
    if status != cp_model.OPTIMAL:
        raise SolveError(f"{cell}: {part}: stage {stage} ended {name} "
                         f"(deterministic time {used:.3f} of {limit})")
    return solver


def fix_and_hint(model, solver, variables, objective, value):
    """Hold a proven objective value and start the next stage from the solution."""
    model.add(objective == int(round(value)))
    model.clear_hints()
    for variable in variables:
        model.add_hint(variable, solver.value(variable))
