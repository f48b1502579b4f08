"""Batch runner speed against one ngspice process a simulation"""

import argparse
import os
import random
import re
import resource
import shutil
import sys
import time

# Import the package of this tree, not an installed copy from another tree
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from wood import block as blocks  # noqa: E402
from wood import size  # noqa: E402
from wood.optimise import objective, space  # noqa: E402
from wood.spice import batch, netlist  # noqa: E402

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
    """Return one job a trial and point: the trial's netlist and the bench once.

    A nominal point runs the parametric netlist with the trial's values, as the batch
    runner does. A sample point runs the netlist written with numbers, as signoff's
    is, because a SKY130 device line with a brace draws other mismatch samples. Each
    process prints ngspice's own analysis time at its end.
    """
    jobs = []
    for number, sizing in enumerate(sizings):
        paths = {}
        for kind, text in (("parametric", netlist.parametric(target.block, target.kit, sizing,
                                                             target.base, f"trial {number}")),
                           ("numbers", netlist.write(target.block, target.kit, target.base,
                                                     sizing, f"trial {number}"))):
            paths[kind] = os.path.join(folder, f"netlist_{number}_{kind}.spice")
            with open(paths[kind], "w") as handle:
                handle.write(text)
        counts = dict(netlist.counts(sizing))
        for point in points:
            path = paths["numbers" if point.sample is not None else "parametric"]
            circuit, control, _ = target.circuit(point, path, counts)
            control = [line.replace(batch.TRIAL, "0") for line in control]
            text = "\n".join([
                f"* {point.name}, trial {number}, one simulation",
                target.header(point), *circuit, ".control",
                f'echo "{batch.BEGIN} 0"', *control, "rusage time", f'echo "{batch.END} 0"',
                ".endc", ".end", ""])
            where = os.path.join(folder, f"single_{number}", objective.safe(point.name))
            post = target.loop_post if point.bench == "loop" else None
            expected = () if point.bench == "loop" else target.expected(point.bench)
            jobs.append(batch.Job(point, where, text, [{}], expected,
                                  tuple(target.kit_module.spiceinit()), post))
    return jobs


ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def analysis_seconds(jobs):
    """Return the analysis time that ngspice printed in every job's log, summed, and the jobs that lack it."""
    total, lacking = 0.0, []
    for job in jobs:
        with open(os.path.join(job.folder, "batch.log")) as handle:
            found = ANALYSIS_TIME.findall(handle.read())
        if len(found) != 1:
            lacking.append(job.point.name)
            continue
        total += float(found[0])
    return total, lacking


def timed(run):
    """Run a callable and return its result, the children's core-seconds and the wall time."""
    before, start = core_seconds(), time.monotonic()
    result = run()
    return result, core_seconds() - before, time.monotonic() - start


def compare(reference, evaluations, names=None):
    """Return the count of figures compared, the differences and the figures missing on a side.

    A difference is (relative size, trial, point, figure), and a missing figure is
    (trial, point, figure).
    """
    compared, differences, missing = 0, [], []
    for number, (first, second) in enumerate(zip(reference, evaluations)):
        for point, figures in first.figures.items():
            if names is not None and point not in names:
                continue
            other = second.figures.get(point) or {}
            for name, value in (figures or {}).items():
                found = other.get(name)
                if value is None or found is None:
                    missing.append((number, point, name))
                    continue
                compared += 1
                if value != found:
                    differences.append((abs(value - found) / max(abs(value), 1e-30),
                                        number, point, name))
    return compared, differences, missing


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
    args.folder = os.path.abspath(args.folder)
    shutil.rmtree(args.folder, ignore_errors=True)
    target = objective.build(args.kit, "twin_tia", args.jobs, os.path.join(args.folder, "batch"))
    trials = trial_values(target, args.trials, args.seed)
    points = target.points
    print(f"batch_speed: {args.trials} trials at {len(points)} points on {args.kit},"
          f" {args.jobs} processes at a time", flush=True)

    # Score the trials with the batch runner, every sample run
    full, full_cpu, full_wall = timed(lambda: target.evaluate(trials, screen=False))
    print(f"batch_speed: batch runner, full trials, {full_cpu:.1f} core-s, {full_wall:.1f} s",
          flush=True)

    # Score them again with screening on
    screened, screened_cpu, screened_wall = timed(lambda: target.evaluate(trials, screen=True))
    count = sum(1 for evaluation in screened if evaluation.screened)
    print(f"batch_speed: batch runner with screening, {count} of {args.trials} trials screened,"
          f" {screened_cpu:.1f} core-s, {screened_wall:.1f} s", flush=True)

    # Score the same trials with one process a simulation
    folder = os.path.join(args.folder, "single")
    os.makedirs(folder)
    jobs = single_jobs(target, points, [evaluation.sizing for evaluation in full], folder)
    results, single_cpu, single_wall = timed(lambda: batch.run(jobs, args.jobs))
    print(f"batch_speed: one process a simulation {single_cpu:.1f} core-s,"
          f" {single_wall:.1f} s", flush=True)

    # Sum the analyses' own time that every single process printed
    analyses_cpu, lacking = analysis_seconds(jobs)
    print(f"batch_speed: the analyses of the single runs took {analyses_cpu:.1f} s by ngspice's"
          f" own count", flush=True)

    # Gather the single runs' figures a trial
    singles = [type(full[0])({}, {}, 0.0, {}) for _ in full]
    problems = []
    for job, outcomes in zip(jobs, results):
        number = int(os.path.basename(os.path.dirname(job.folder)).split("_")[1])
        problems += outcomes[0].problems
        singles[number].figures[job.point.name] = outcomes[0].figures
    for evaluation in full:
        problems += evaluation.problems
    problems += [f"{name}: no analysis time in the log" for name in lacking]

    # Compare the figures: full batch against single runs, screened against full where run
    compared, differences, missing = compare(singles, full)
    nominal = {point.name for point in points if point.sample is None}
    screened_compared, screened_differences, _ = compare(full, screened, nominal)
    problems += [f"trial {number} {point}: {name} missing on one side"
                 for number, point, name in missing]

    # Report trials per core-second and every ratio
    rates = {"full": args.trials / full_cpu, "screened": args.trials / screened_cpu,
             "single": args.trials / single_cpu, "analyses": args.trials / analyses_cpu}
    print("| runner | core-s | wall s | trials per core-s | ratio to one process a simulation |")
    print("|---|---|---|---|---|")
    print(f"| batch runner, full trials | {full_cpu:.1f} | {full_wall:.1f} | {rates['full']:.4f}"
          f" | {rates['full'] / rates['single']:.2f} |")
    print(f"| batch runner with screening ({count} of {args.trials} screened) | {screened_cpu:.1f}"
          f" | {screened_wall:.1f} | {rates['screened']:.4f}"
          f" | {rates['screened'] / rates['single']:.2f} |")
    print(f"| one process a simulation | {single_cpu:.1f} | {single_wall:.1f}"
          f" | {rates['single']:.4f} | 1.00 |")
    print(f"| analyses alone (limit) | {analyses_cpu:.1f} | | {rates['analyses']:.4f}"
          f" | {rates['analyses'] / rates['single']:.2f} |")
    worst = max(differences, default=(0.0,))[0]
    print(f"batch_speed: full trials against one process a simulation, {compared} figures,"
          f" {len(differences)} differ (largest {worst:.2e} relative); screened against full"
          f" trials at the nominal points, {screened_compared} figures,"
          f" {len(screened_differences)} differ; {len(problems)} problems")

    # Show the largest differences and the first problems
    for size_, number, point, name in sorted(differences, reverse=True)[:5]:
        print(f"batch_speed: differs, trial {number} {point} {name}, {size_:.2e} relative")
    for text in problems[:5]:
        print(f"batch_speed: problem, {text}")
    return 1 if problems or differences or screened_differences else 0


if __name__ == "__main__":
    sys.exit(main())
