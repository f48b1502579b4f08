"""Batch runner speed against one ngspice process a simulation"""

import argparse
import os
import random
import resource
import shutil
import sys
import time

from wood import block as blocks
from wood import size
from wood.optimise import objective, space
from wood.spice import batch, netlist

SEED = 3


def core_seconds():
    """Return the user and system time of every child process so far (s)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def trial_values(target, count, seed):
    """Return COUNT trials: the start sizing and neighbours of it with the same piece counts."""
    start = space.indexes_of(target.variables, blocks.load_sizing(target.block, target.kit))
    generator = random.Random(seed)
    trials = [space.values_of(target.variables, start)]
    while len(trials) < count:
        indexes = list(start)
        for position, variable in enumerate(target.variables):
            if variable.key != "pieces":
                step = generator.choice((-2, -1, 1, 2))
                indexes[position] = min(max(indexes[position] + step, 0),
                                        len(variable.values) - 1)
        trials.append(space.values_of(target.variables, indexes))
    return trials


def single_jobs(target, points, sizings, folder):
    """Return one job a trial and point: a netlist with the trial's values and the bench once."""
    jobs = []
    for number, sizing in enumerate(sizings):
        path = os.path.join(folder, f"netlist_{number}.spice")
        with open(path, "w") as handle:
            handle.write(netlist.parametric(target.block, target.kit, sizing, target.base,
                                            f"trial {number}"))
        counts = dict(netlist.counts(sizing))
        for point in points:
            circuit, control, _ = target.circuit(point, path, counts)
            control = [line.replace(batch.TRIAL, "0") for line in control]
            text = "\n".join([
                f"* {point.name}, trial {number}, one simulation",
                target.header(point), *circuit, ".control",
                f'echo "{batch.BEGIN} 0"', *control, f'echo "{batch.END} 0"', ".endc", ".end", ""])
            where = os.path.join(folder, f"single_{number}", objective.safe(point.name))
            post = target.loop_post if point.bench == "loop" else None
            expected = () if point.bench == "loop" else target.expected(point.bench)
            jobs.append(batch.Job(point, where, text, [{}], expected,
                                  tuple(target.kit_module.spiceinit()), post))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/batch_speed.py")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--trials", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=size.usable_cores())
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--folder", default="runs/batch_speed")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.jobs < 1:
        print("batch_speed: --trials and --jobs must be 1 or more", file=sys.stderr)
        return 2
    shutil.rmtree(args.folder, ignore_errors=True)
    target = objective.build(args.kit, "twin_tia", args.jobs, os.path.join(args.folder, "batch"))
    trials = trial_values(target, args.trials, args.seed)
    points = target.points
    print(f"batch_speed: {args.trials} trials at {len(points)} points on {args.kit},"
          f" {args.jobs} processes at a time", flush=True)

    # Score the trials with the batch runner
    before, start = core_seconds(), time.monotonic()
    evaluations = target.evaluate(trials)
    batched_cpu, batched_wall = core_seconds() - before, time.monotonic() - start
    print(f"batch_speed: batch runner {batched_cpu:.1f} core-s, {batched_wall:.1f} s", flush=True)

    # Score the same trials with one process a simulation
    folder = os.path.join(args.folder, "single")
    os.makedirs(folder)
    jobs = single_jobs(target, points, [evaluation.sizing for evaluation in evaluations], folder)
    before, start = core_seconds(), time.monotonic()
    results = batch.run(jobs, args.jobs)
    single_cpu, single_wall = core_seconds() - before, time.monotonic() - start
    print(f"batch_speed: one process a simulation {single_cpu:.1f} core-s,"
          f" {single_wall:.1f} s", flush=True)

    # Compare the figures of the two runs
    differences, problems = [], 0
    for job, outcomes in zip(jobs, results):
        number = int(os.path.basename(os.path.dirname(job.folder)).split("_")[1])
        problems += len(outcomes[0].problems)
        batched = evaluations[number].figures[job.point.name]
        for name, value in outcomes[0].figures.items():
            other = batched.get(name)
            if value is None or other is None:
                problems += 1
            elif value != other:
                differences.append(abs(value - other) / max(abs(other), 1e-30))
    worst = max(differences, default=0.0)

    # Report trials per core-second
    batched_rate, single_rate = args.trials / batched_cpu, args.trials / single_cpu
    print(f"| runner | core-s | wall s | trials per core-s |")
    print(f"|---|---|---|---|")
    print(f"| batch (alterparam and reset) | {batched_cpu:.1f} | {batched_wall:.1f}"
          f" | {batched_rate:.4f} |")
    print(f"| one process a simulation | {single_cpu:.1f} | {single_wall:.1f}"
          f" | {single_rate:.4f} |")
    print(f"batch_speed: ratio {batched_rate / single_rate:.2f}, figures differing in"
          f" {len(differences)} places (largest {worst:.2e} relative), {problems} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
