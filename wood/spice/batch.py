"""Batch ngspice runner"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from wood.spice import ngspice

BEGIN = "wood_trial_begin"
END = "wood_trial_end"
TRIAL = "@trial@"
MARK = re.compile(rf"^\s*({BEGIN}|{END})\s+(\d+)\s*$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
RESET = re.compile(r"^\s*reset\s*$", re.I)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
CONTROL = re.compile(r"^\s*\.control\s*$(.*?)^\s*\.endc\s*$", re.I | re.M | re.S)


class BatchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """A bench at one corner and temperature, or at one mismatch sample there."""
    bench: str
    corner: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    sample: int | None = None

    @property
    def name(self):
        temp = f"{self.temp:g}C"
        sample = "" if self.sample is None else f"/sample{self.sample}"
        return f"{self.bench}/{self.corner}/{temp}{sample}"

    def record(self):
        return {"bench": self.bench, "corner": self.corner, "process": self.process,
                "vdd": self.vdd, "temp": self.temp, "res": self.res, "sample": self.sample}


@dataclass
class Job:
    """One ngspice process: a point, one netlist and the trials that run on it."""
    point: Point
    folder: str
    deck: str
    trials: list
    expected: tuple
    init: tuple = ()
    post: object = None


@dataclass
class Outcome:
    """The figures of one trial at one point, and what went wrong there."""
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


def number(text):
    """Return a figure's value, or None where ngspice printed none or a garbled one."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def bench_parts(text):
    """Split a bench deck into its circuit lines and its control lines."""
    found = CONTROL.search(text)
    if not found:
        raise BatchError("the bench deck has no .control section")
    circuit = text[:found.start()] + text[found.end():]
    circuit = re.sub(r"^\s*\.end\s*$", "", circuit, flags=re.I | re.M)
    control = [line for line in found.group(1).splitlines() if line.strip()]
    defaults = {}
    for line in circuit.splitlines():
        match = PARAM.match(line)
        if match:
            defaults[match.group(1)] = match.group(2)
    return circuit, control, defaults


def control_lines(trials, bench_control, bench_defaults, sample=None):
    """Return a control section that runs every trial on the loaded circuit.

    Each trial sets its parameters and the bench's own, reloads the circuit and runs
    the bench's control lines, all between its markers, so that a parameter that
    alterparam skips fails the trial. A sample reseeds before every reset, since
    ngspice draws mismatch afresh at each one. destroy all drops the trial's plots,
    which would otherwise pile up in memory. TRIAL in a bench line becomes the
    trial's number, for files written a trial.
    """
    lines = [".control"]
    reseed = [] if sample is None else [f"setseed {sample}"]
    for index, values in enumerate(trials):
        lines += [f"* trial {index}", f"echo \"{BEGIN} {index}\""]
        for name, value in {**bench_defaults, **values}.items():
            lines.append(f"alterparam {name}={value}")
        lines += reseed + ["reset"]
        for line in bench_control:
            line = line.replace(TRIAL, str(index))
            lines += reseed + [line] if RESET.match(line) else [line]
        lines += [f"echo \"{END} {index}\"", "destroy all"]
    return lines + [".endc"]


def read_output(text, count, expected, point):
    """Return an Outcome a trial from what one process printed.

    Every expected figure must be printed once with a finite number, and no error
    may show between a trial's markers. A trial that never ends takes the blame of
    the process.
    """
    outcomes = [Outcome() for _ in range(count)]
    seen = [set() for _ in range(count)]
    printed = [dict() for _ in range(count)]
    current = None
    started = False
    for line in text.splitlines():
        mark = MARK.match(line)
        if mark:
            index = int(mark.group(2))
            if index >= count:
                raise BatchError(f"{point}: trial marker {index} of {count} trials")
            if mark.group(1) == BEGIN:
                current, started = index, True
                seen[index].add(BEGIN)
            else:
                if current != index:
                    raise BatchError(f"{point}: trial {index} ended out of order")
                seen[index].add(END)
                current = None
            continue
        if current is None:
            # Blame every trial for an error while the circuit first loads
            if not started and ngspice.FAILED.search(line):
                for outcome in outcomes:
                    outcome.problems.append(f"{point}: ngspice, loading: {line.strip()}")
            continue
        if ngspice.FAILED.search(line):
            outcomes[current].problems.append(f"{point}: ngspice: {line.strip()}")
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in expected:
            printed[current].setdefault(match.group(1), []).append(match.group(2))

    for index, outcome in enumerate(outcomes):
        if END not in seen[index]:
            outcome.problems.append(f"{point}: the run stopped before trial {index} ended")
        for name in expected:
            values = printed[index].get(name, [])
            if len(values) != 1:
                outcome.figures[name] = None
                if END in seen[index]:
                    outcome.problems.append(f"{point}: {name} printed {len(values)} times")
                continue
            value = number(values[0])
            outcome.figures[name] = value
            if value is None:
                outcome.problems.append(f"{point}: {name} = {values[0]!r} is not a finite number")
    return outcomes


def run_job(job):
    """Run one process and return an Outcome for each of its trials."""
    os.makedirs(job.folder, exist_ok=True)
    ngspice.spiceinit(job.folder, job.init)
    deck = os.path.join(job.folder, "batch.sp")
    with open(deck, "w") as handle:
        handle.write(job.deck)

    # Keep stdout and stderr in one stream, in order, so errors land inside their trial
    environment = dict(os.environ, SPICE_USERINIT_DIR=job.folder, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "batch.sp"],
                              cwd=job.folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise BatchError("ngspice or stdbuf is not on the path")
    with open(os.path.join(job.folder, "batch.log"), "w") as handle:
        handle.write(done.stdout)

    outcomes = read_output(done.stdout, len(job.trials), job.expected, job.point.name)
    if done.returncode:
        for outcome in outcomes:
            outcome.problems.append(f"{job.point.name}: ngspice exited {done.returncode}"
                                    f" (see {job.folder}/batch.log)")
    if job.post:
        job.post(job, outcomes)
    return outcomes


def run(jobs, workers):
    """Run every job, WORKERS processes at a time, and return their outcomes in order."""
    if workers < 1:
        raise BatchError(f"{workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_job, jobs))
