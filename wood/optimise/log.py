"""Sizing trial log"""

import json
import math
import os

import numpy as np


def plain(value):
    """Return value as JSON types, with NaN and infinity as None."""
    if isinstance(value, np.generic):
        value = value.item()
    if isinstance(value, bool) or value is None or isinstance(value, (int, str)):
        return value
    if isinstance(value, float):
        return value if math.isfinite(value) else None
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    raise TypeError(f"can't write {type(value).__name__} {value!r} to the trial log")


def line(record):
    return json.dumps(plain(record), sort_keys=True, allow_nan=False) + "\n"


class TrialLog:
    """One JSON line a trial, rewritten from the start at each run."""

    def __init__(self, path):
        self.path = path
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        self.handle = open(path, "w")

    def write(self, record):
        self.handle.write(line(record))
        self.handle.flush()

    def close(self):
        self.handle.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def record(trial, objective, seed):
    """Return the log entry of one scored trial."""
    evaluation = trial.evaluation
    return {
        "trial": trial.count,
        "engine": trial.engine,
        "method": trial.method,
        "engine_trial": trial.number,
        "generation": trial.generation,
        "seed": seed,
        "kit": getattr(objective, "kit", None),
        "block": getattr(objective, "block", None),
        "values": evaluation.values,
        "sizing": evaluation.sizing,
        "area": evaluation.area,
        "margins": {**dict.fromkeys(objective.constraint_names), **evaluation.constraints},
        "worst": evaluation.worst,
        "figures": evaluation.figures,
        "points": evaluation.points,
        "problems": evaluation.problems,
        "feasible": evaluation.feasible,
    }


def read(path):
    """Return the entries of a trial log, in order."""
    with open(path) as handle:
        return [json.loads(text) for text in handle]
