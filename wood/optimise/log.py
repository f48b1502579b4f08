"""Sizing trial log"""

import json
import math
import os

import numpy as np

from wood.optimise.result import Evaluation


class LogError(Exception):
    pass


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
    """One JSON line a trial, rewritten from the start at each run or extended on a resume."""

    def __init__(self, path, append=False):
        self.path = path
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        self.handle = open(path, "a" if append else "w")

    def write(self, record):
        self.write_lines([line(record)])

    def write_lines(self, texts):
        self.handle.write("".join(texts))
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
        "phase": trial.phase,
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


def entries(path, shown=None):
    """Return (line, entry) pairs of a log to resume, refusing a cut or garbled line."""
    shown = shown or path
    try:
        with open(path, "rb") as handle:
            parts = handle.read().decode().split("\n")
    except FileNotFoundError:
        raise LogError(f"no trial log {shown}")
    except (OSError, UnicodeDecodeError) as error:
        raise LogError(f"can't read the trial log {shown}: {error}")
    if parts[-1]:
        raise LogError(f"line {len(parts)} of {shown} is cut short")
    found = []
    for number, part in enumerate(parts[:-1], 1):
        text = part + "\n"
        try:
            entry = json.loads(text)
        except json.JSONDecodeError as error:
            raise LogError(f"line {number} of {shown} is garbled: {error}")
        if not isinstance(entry, dict) or entry.get("trial") != number:
            raise LogError(f"line {number} of {shown} is not trial {number}")
        found.append((text, entry))
    return found


def evaluation(entry, values):
    """Return the Evaluation that a log entry records, with the values the engine asks."""
    area = entry.get("area")
    try:
        found = Evaluation(dict(values), entry["sizing"], math.nan if area is None else area,
                           dict(entry["margins"]), entry["worst"], entry["figures"],
                           entry["points"], list(entry["problems"]))
        causes = {worst.get("screened_by") for worst in found.worst.values()
                  if isinstance(worst, dict)} - {None}
    except (KeyError, TypeError, AttributeError) as error:
        raise LogError(f"trial {entry.get('trial')} of the log lacks {error}")

    # Take the screening back from the mismatch rows that were not run
    if len(causes) > 1:
        raise LogError(f"trial {entry.get('trial')} of the log names two screening rows,"
                       f" {', '.join(sorted(causes))}")
    found.screened = causes.pop() if causes else None
    return found
