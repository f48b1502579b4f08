"""Batch ngspice runner"""

import dataclasses
import math
import os
import re
import signal
import subprocess
import threading
import time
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
TRIAL_HEAD = re.compile(r"^\* trial (\d+)$")

# Iteration limits, pinned at ngspice's own defaults so that no figure moves. itl1 bounds
# the Newton iterations of an operating point, itl2 those of each gmin or source step and
# of each DC sweep point, and itl4 those of each transient time point. gminsteps=1 and
# srcsteps=1 keep ngspice's adaptive gmin and source stepping.
ITERATION_LIMITS = ".option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1"

# Stall guard of one ngspice process (s). With 8 trials at every point of the objective,
# the slowest process took 2.75 s on SKY130 (cmrr) and 2.94 s on SG13G2 (loop), 2 at a
# time on a loaded 8-core machine, and a process of one trial's 30 mismatch samples took
# up to 3.7 s on SKY130, 4 at a time, so the guard is about 100 times a normal process.
# It stops a process that stalls and decides no figure, so tests may lower it.
STALL_GUARD_S = 300.0

# Wait between SIGTERM and SIGKILL when the runner is stopped (s)
GRACE_S = 2.0


class BatchError(Exception):
    pass


class BatchStopped(BatchError):
    """terminate_all() stopped the runner, so the batch has no outcome."""


@dataclass(frozen=True)
class Point:
    """A bench at one corner and temperature, or at one mismatch sample there.

    MOVED marks a supply that a row's own `at` sets in place of the corner's, and
    the name then carries it.
    """
    bench: str
    corner: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    sample: int | None = None
    moved: bool = False

    @property
    def name(self):
        temp = f"{self.temp:g}C"
        supply = f"/{self.vdd:g}V" if self.moved else ""
        sample = "" if self.sample is None else f"/sample{self.sample}"
        return f"{self.bench}/{self.corner}/{temp}{supply}{sample}"

    def record(self):
        return {"bench": self.bench, "corner": self.corner, "process": self.process,
                "vdd": self.vdd, "temp": self.temp, "res": self.res, "sample": self.sample}


@dataclass
class Job:
    """One ngspice process: a point, one netlist and the trials that run on it.

    A job of mismatch samples runs every trial at its first sample, then at the
    next, and so on. Each of these runs is a unit, numbered in that order, and
    the job returns an Outcome a unit.
    """
    point: Point
    folder: str
    deck: str
    trials: list
    expected: tuple
    init: tuple = ()
    post: object = None
    samples: tuple = (None,)

    @property
    def units(self):
        return len(self.samples) * len(self.trials)

    def unit(self, number):
        """Return the point and the trial index of one unit."""
        sample, trial = divmod(number, len(self.trials))
        sample = self.samples[sample]
        point = self.point if sample is None else dataclasses.replace(self.point, sample=sample)
        return point, trial

    def names(self):
        return [self.unit(number)[0].name for number in range(self.units)]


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


def control_lines(trials, bench_control, bench_defaults, samples=(None,)):
    """Return a control section that runs every trial on the loaded circuit.

    Each trial sets its parameters and the bench's own, reloads the circuit and runs
    the bench's control lines, all between its markers, so that a parameter that
    alterparam skips fails the trial. With mismatch SAMPLES every trial runs at each
    sample in turn (see Job). A sample reseeds before every reset, since ngspice
    draws mismatch afresh at each one. destroy all drops the trial's plots, which
    would otherwise pile up in memory. TRIAL in a bench line becomes the unit's
    number, for files written a trial.
    """
    lines = [".control"]
    unit = 0
    for sample in samples:
        reseed = [] if sample is None else [f"setseed {sample}"]
        for values in trials:
            lines += [f"* trial {unit}", f"echo \"{BEGIN} {unit}\""]
            for name, value in {**bench_defaults, **values}.items():
                lines.append(f"alterparam {name}={value}")
            lines += reseed + ["reset"]
            for line in bench_control:
                line = line.replace(TRIAL, str(unit))
                lines += reseed + [line] if RESET.match(line) else [line]
            lines += [f"echo \"{END} {unit}\"", "destroy all"]
            unit += 1
    return lines + [".endc"]


def read_output(text, count, expected, point, numbers=None):
    """Return an Outcome a trial from what one process printed.

    Every expected figure must be printed once with a finite number, and no error
    may show between a trial's markers. A trial that never ends takes the blame of
    the process. POINT names the point in each problem, or is a list with the
    point of each unit, and NUMBERS gives each unit's trial where it is not the
    unit's own number.
    """
    names = [point] * count if isinstance(point, str) else list(point)
    numbers = list(range(count)) if numbers is None else list(numbers)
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
                raise BatchError(f"{names[0]}: trial marker {index} of {count} trials")
            if mark.group(1) == BEGIN:
                current, started = index, True
                seen[index].add(BEGIN)
            else:
                if current != index:
                    raise BatchError(f"{names[index]}: trial {index} ended out of order")
                seen[index].add(END)
                current = None
            continue
        if current is None:
            # Blame every trial for an error while the circuit first loads
            if not started and ngspice.FAILED.search(line):
                for name, outcome in zip(names, outcomes):
                    outcome.problems.append(f"{name}: ngspice, loading: {line.strip()}")
            continue
        if ngspice.FAILED.search(line):
            outcomes[current].problems.append(f"{names[current]}: ngspice: {line.strip()}")
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in expected:
            printed[current].setdefault(match.group(1), []).append(match.group(2))

    for index, outcome in enumerate(outcomes):
        where = names[index]
        if END not in seen[index]:
            outcome.problems.append(f"{where}: the run stopped before trial"
                                    f" {numbers[index]} ended")
        for name in expected:
            values = printed[index].get(name, [])
            if len(values) != 1:
                outcome.figures[name] = None
                if END in seen[index]:
                    outcome.problems.append(f"{where}: {name} printed {len(values)} times")
                continue
            value = number(values[0])
            outcome.figures[name] = value
            if value is None:
                outcome.problems.append(f"{where}: {name} = {values[0]!r} is not a finite number")
    return outcomes


def bounded(text):
    """Put the iteration limits right under a deck's title line."""
    title, _, body = text.partition("\n")
    return f"{title}\n{ITERATION_LIMITS}\n{body}"


def finished_trials(text):
    """Return the trials whose end marker a process printed."""
    found = set()
    for line in text.splitlines():
        mark = MARK.match(line)
        if mark and mark.group(1) == END:
            found.add(int(mark.group(2)))
    return found


def single_trial(text, index):
    """Return a deck that runs trial INDEX of a batch deck alone, or None if it can't split.

    The trial keeps its own lines and number, so its markers and the files it writes
    carry the number that they have in the batch.
    """
    lines = text.split("\n")
    heads = [position for position, line in enumerate(lines) if TRIAL_HEAD.match(line)]
    numbers = [int(TRIAL_HEAD.match(lines[position]).group(1)) for position in heads]
    if index >= len(heads) or numbers != list(range(len(heads))):
        return None
    ends = [position for position, line in enumerate(lines) if line == ".endc"]
    close = next((position for position in ends if position > heads[-1]), None)
    if close is None:
        return None
    stop = heads[index + 1] if index + 1 < len(heads) else close
    return "\n".join(lines[:heads[0]] + lines[heads[index]:stop] + lines[close:])


# Processes under way, by pid, and the stop set by terminate_all()
LIVE = {}
LIVE_LOCK = threading.RLock()
STOPPED = threading.Event()


def descendants(pid):
    """Return the pids of every process below PID, from the process table."""
    children = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        children.setdefault(int(fields[1]), []).append(int(name))
    found, waiting = [], list(children.get(pid, []))
    while waiting:
        child = waiting.pop()
        found.append(child)
        waiting += children.get(child, [])
    return found


def signal_tree(process, number):
    """Send a signal to a process and every process below it, unless it has been reaped.

    The process stays in the caller's process group, so an interrupt at the terminal
    still reaches it.
    """
    if process.returncode is not None:
        return

    # Signal ngspice ahead of its children, which would otherwise let it carry on with the
    # trial when a stalled child ends
    for pid in [process.pid] + descendants(process.pid):
        try:
            os.kill(pid, number)
        except ProcessLookupError:
            pass


def running(process):
    """Tell whether a process has yet to exit, without reaping it."""
    try:
        return os.waitid(os.P_PID, process.pid,
                         os.WEXITED | os.WNOHANG | os.WNOWAIT) is None
    except ChildProcessError:
        return False


def simulate(job, name, text):
    """Run one deck as NAME.sp in the job's folder under the stall guard.

    Return what ngspice printed, its exit status and whether the guard stopped it.
    """
    with open(os.path.join(job.folder, f"{name}.sp"), "w") as handle:
        handle.write(text)

    # Keep stdout and stderr in one stream, in order, so errors land inside their trial
    environment = dict(os.environ, SPICE_USERINIT_DIR=job.folder, OMP_NUM_THREADS="1")
    with LIVE_LOCK:
        if STOPPED.is_set():
            raise BatchStopped(f"{job.point.name}: the batch runner was stopped")
        try:
            process = subprocess.Popen(
                ["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=job.folder,
                env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                errors="replace")
        except FileNotFoundError:
            raise BatchError("ngspice or stdbuf is not on the path")
        LIVE[process.pid] = process

    # Wait for it under the guard
    stalled = False
    try:
        output, _ = process.communicate(timeout=STALL_GUARD_S)
    except subprocess.TimeoutExpired:
        stalled = True
        signal_tree(process, signal.SIGKILL)
        output, _ = process.communicate()
    except BaseException:
        signal_tree(process, signal.SIGKILL)
        process.wait()
        raise
    finally:
        with LIVE_LOCK:
            LIVE.pop(process.pid, None)

    with open(os.path.join(job.folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if STOPPED.is_set():
        raise BatchStopped(f"{job.point.name}: the batch runner was stopped")
    return output, process.returncode, stalled


def attempt(job, name, text):
    """Run a deck of the job's and return an Outcome for each of the job's units.

    Return also what ngspice printed and, if the guard stopped the process, its
    reason for each unit.
    """
    output, code, stalled = simulate(job, name, text)
    names = job.names()
    numbers = [job.unit(number)[1] for number in range(job.units)]
    outcomes = read_output(output, job.units, job.expected, names, numbers)
    log = os.path.join(job.folder, f"{name}.log")
    if stalled:
        return outcomes, output, [f"{where}: stopped by the stall guard after"
                                  f" {STALL_GUARD_S:g} s (see {log})" for where in names]
    if code:
        for where, outcome in zip(names, outcomes):
            outcome.problems.append(f"{where}: ngspice exited {code} (see {log})")
    return outcomes, output, None


def run_job(job):
    """Run one process and return an Outcome for each of its units.

    When the stall guard stops a process of several units, every unit that did not
    end with all its figures runs again, one process each, so that only a trial or
    sample that stalls on its own fails with the guard's reason.
    """
    if STOPPED.is_set():
        raise BatchStopped(f"{job.point.name}: the batch runner was stopped")
    os.makedirs(job.folder, exist_ok=True)
    ngspice.spiceinit(job.folder, job.init)
    outcomes, output, stall = attempt(job, "batch", bounded(job.deck))

    # Keep the complete units of a stalled process and run the others alone
    if stall:
        finished = finished_trials(output)
        for index, outcome in enumerate(outcomes):
            complete = all(value is not None for value in outcome.figures.values())
            if index in finished and complete:
                continue
            text = single_trial(job.deck, index) if job.units > 1 else None
            if text is None:
                outcome.problems.insert(0, stall[index])
                continue
            again, _, again_stall = attempt(job, f"trial_{index}", bounded(text))
            outcomes[index] = again[index]
            if again_stall:
                outcomes[index].problems.insert(0, again_stall[index])

    if job.post:
        job.post(job, outcomes)
    return outcomes


def run(jobs, workers):
    """Run every job, WORKERS processes at a time, and return their outcomes in order.

    After terminate_all() this raises BatchStopped, a BatchError, as soon as the jobs
    under way have seen their processes end, and starts no other job. An interrupt
    (KeyboardInterrupt) in the caller calls terminate_all() before it goes on.
    """
    if workers < 1:
        raise BatchError(f"{workers} workers")
    if STOPPED.is_set():
        raise BatchStopped("the batch runner was stopped")
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(run_job, job) for job in jobs]
        return [future.result() for future in futures]
    except KeyboardInterrupt:
        terminate_all()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def terminate_all():
    """Stop every ngspice process that the runner started, and every job not yet begun.

    Each process and its children get SIGTERM, and SIGKILL if they still run GRACE_S
    later. From then on run() and run_job() raise BatchStopped instead of starting
    ngspice, until resume() is called. It can be called from another thread or from a
    signal handler, and it returns the number of ngspice processes that it stopped.
    """
    STOPPED.set()
    with LIVE_LOCK:
        processes = list(LIVE.values())
        children = [pid for process in processes for pid in descendants(process.pid)]
        for process in processes:
            signal_tree(process, signal.SIGTERM)

    # Give each process the grace period, then kill what lingers. A child outlives its
    # parent's exit, so the children found first are killed by pid.
    deadline = time.monotonic() + GRACE_S
    while any(running(process) for process in processes) and time.monotonic() < deadline:
        time.sleep(0.02)
    with LIVE_LOCK:
        for process in processes:
            if process.pid in LIVE:
                signal_tree(process, signal.SIGKILL)
    for pid in children:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    # Wait for the workers to reap them
    deadline = time.monotonic() + GRACE_S
    while any(process.pid in LIVE for process in processes) and time.monotonic() < deadline:
        time.sleep(0.02)
    return len(processes)


def resume():
    """Let the runner start ngspice again after terminate_all()."""
    STOPPED.clear()
