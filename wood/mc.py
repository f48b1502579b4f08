"""Mismatch yield at every corner"""

import dataclasses
import math
import os
import shutil
import statistics
import sys
import threading
from dataclasses import dataclass

from wood import block as blocks
from wood import kits, size
from wood.optimise import objective
from wood.spice import batch, netlist, parse

DEFAULT_SEED = 1

# ngspice takes a setseed value as a signed 32-bit integer
SEED_TOP = 2**31 - 1

# The RC netlist that signoff's spec checks simulate, with the schematic's ports
EXTRACTED = os.path.join("build", "signoff", "{block}_{kit}", "netlists", "{block}.spice")

# Benches that reach devices by their schematic names, so they cannot run on an extracted cell
SCHEMATIC_ONLY = ("gmrf",)

UNITS = {"gm_rf_l": "", "gm_rf_d": "", "sense": "Ohm"}

SUMMARY = "summary.csv"
SAMPLES = "samples.csv"
PROBLEMS = "problems.log"

# Problems printed before the rest are left to the log
SHOWN_PROBLEMS = 10


class McError(Exception):
    pass


def add_arguments(parser):
    parser.add_argument("--runs", type=int, required=True,
                        help="mismatch samples at every point")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--block", default="twin_tia")
    parser.add_argument("--sizing", metavar="FILE",
                        help="sizing of the schematic (default: blocks/BLOCK/sizing_KIT.toml)")
    parser.add_argument("--extracted", nargs="?", metavar="NETLIST",
                        const=EXTRACTED,
                        help="run the extracted cell (default: the netlist that signoff extracted,"
                             " build/signoff/BLOCK_KIT/netlists/BLOCK.spice)")
    parser.add_argument("--jobs", type=int, default=size.usable_cores(),
                        help="parallel ngspice processes (default: the cores this process"
                             " may run on)")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED,
                        help="ngspice seed of the first sample; sample k takes SEED + k - 1"
                             f" (default: {DEFAULT_SEED}, signoff's samples)")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="run this corner only (repeatable; default: every locked corner)")
    parser.add_argument("--temp", action="append", type=float, metavar="C",
                        help="run this temperature only (repeatable; default: every one)")
    parser.add_argument("--row", action="append", metavar="NAME",
                        help="run this row only (repeatable; default: every binding row)")
    parser.add_argument("--output", metavar="FOLDER",
                        help="folder of the summary, the samples, the histograms and the"
                             " ngspice runs (default: runs/mc/KIT/BLOCK)")


# Arguments and inputs

def read_sizing(path, kit, shown):
    try:
        return blocks.read_sizing(path, kit, shown)
    except blocks.BlockError as error:
        raise McError(str(error))


def has_layout(root, block, kit_name):
    from wood import cli

    config = os.path.join("signoff", f"{block}_{kit_name}.toml")
    return cli.has_layout(os.path.join(root, config), block, config)


def extracted_netlist(args, root):
    """Return the path of the extracted cell, refusing one that is missing or not the cell."""
    if not has_layout(root, args.block, args.kit):
        raise McError(f"the {args.block} cell is not laid out on {args.kit} yet, so it has no"
                      f" extracted netlist")
    given = args.extracted.replace("{block}", args.block).replace("{kit}", args.kit)
    path = given if os.path.isabs(given) else os.path.join(root, given)
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise McError(f"no extracted netlist {given}; run signoff run"
                      f" signoff/{args.block}_{args.kit}.toml first")
    except (OSError, UnicodeDecodeError) as error:
        raise McError(f"can't read the extracted netlist {given}: {error}")
    try:
        parse.read_cell(text, args.block)
    except parse.NetlistError as error:
        raise McError(f"the extracted netlist {given}: {error}")
    return path, given


def check(args, root):
    """Refuse a bad argument before anything is simulated or written."""
    if args.runs < 1:
        raise McError(f"--runs must be 1 or more, not {args.runs}")
    if args.jobs < 1:
        raise McError(f"--jobs must be 1 or more, not {args.jobs}")
    if not 0 <= args.seed <= SEED_TOP - args.runs + 1:
        raise McError(f"--seed must be from 0 to {SEED_TOP - args.runs + 1} with"
                      f" {args.runs} runs, not {args.seed}")
    kit = kits.load(args.kit)
    blocks.block_dir(args.block, root)
    if args.extracted is not None and args.sizing is not None:
        raise McError("--sizing and --extracted exclude each other, as the extracted cell"
                      " carries the sizing it was drawn with")
    return kit


# Rows and points

def places(row):
    """Return the corner and temperature points of a row, without samples, in order."""
    found = {}
    for point in row.points:
        plain = dataclasses.replace(point, sample=None)
        found.setdefault(plain.name, plain)
    return list(found.values())


def chosen_rows(rows, args, extracted):
    """Return the rows to run, each with its points, and a line on each row left out."""
    known = [row.name for row in rows]
    for name in args.row or []:
        if name not in known:
            raise McError(f"unknown row '{name}' (rows: {', '.join(known)})")
    corners = {point.corner for row in rows for point in row.points}
    for name in args.corner or []:
        if name not in corners:
            raise McError(f"unknown corner '{name}' (corners: {', '.join(sorted(corners))})")
    temps = {point.temp for row in rows for point in row.points}
    for temp in args.temp or []:
        if temp not in temps:
            raise McError(f"no row is held at {temp:g} C (temperatures:"
                          f" {', '.join(f'{value:g}' for value in sorted(temps))})")

    chosen, notes = [], []
    for row in rows:
        if args.row and row.name not in args.row:
            continue
        if not row.points:
            notes.append(f"mc: {row.name} is held by the area model, which mismatch does not"
                         f" move, so it is left out")
            continue
        if extracted and row.bench in SCHEMATIC_ONLY:
            notes.append(f"mc: {row.name} is left out, because the {row.bench} bench reaches"
                         f" the devices by their schematic names")
            continue
        kept = [point for point in places(row)
                if (not args.corner or point.corner in args.corner)
                and (not args.temp or point.temp in args.temp)]
        if not kept:
            notes.append(f"mc: {row.name} has no point at the chosen corners and"
                         f" temperatures, so it is left out")
            continue
        chosen.append((row, kept))
    if not chosen:
        raise McError("no row is left to run")
    return chosen, notes


def unique(chosen):
    found = {}
    for _, points in chosen:
        for point in points:
            found.setdefault(point.name, point)
    return list(found.values())


# Yield of one row

@dataclass
class Summary:
    row: str
    figure: str
    sense: str
    limit: float
    unit: str
    total: int
    met: int
    missing: int
    worst: float | None
    worst_point: str | None
    worst_sample: int | None
    mean: float | None
    sigma: float | None

    @property
    def missed(self):
        return self.total - self.met

    @property
    def yield_pct(self):
        return 100.0 * self.met / self.total


def finite(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def meets(value, sense, limit):
    if sense == "min":
        return value >= limit
    if sense == "max":
        return value <= limit
    raise McError(f"unknown sense {sense!r}")


def summarise(name, figure, sense, limit, unit, values):
    """Return the yield of a row from (point, sample, value) triples.

    A value that is None, NaN or infinite is a sample that was not measured. It
    counts as a miss and stays in the total, and the mean and sigma are taken over
    the measured samples only. The worst is the least value of a lower limit or the
    greatest of an upper limit, the first one found on a tie.
    """
    if sense not in ("min", "max"):
        raise McError(f"{name}: unknown sense {sense!r}")
    if not values:
        raise McError(f"{name}: no samples")
    measured = [(value, point, sample) for point, sample, value in values if finite(value)]
    met = sum(1 for value, _, _ in measured if meets(value, sense, limit))
    worst = point = sample = mean = sigma = None
    if measured:
        pick = min if sense == "min" else max
        worst, point, sample = pick(measured, key=lambda item: item[0])
        numbers = [value for value, _, _ in measured]
        mean = statistics.fmean(numbers)
        sigma = statistics.stdev(numbers) if len(numbers) > 1 else None
    return Summary(name, figure, sense, limit, unit, len(values), met,
                   len(values) - len(measured), worst, point, sample, mean, sigma)


# Simulation

def cell_text(args, root, kit):
    """Return the netlist of the cell that every job includes, a few words naming it and
    the piece counts of its strings."""
    if args.extracted is not None:
        source, shown = extracted_netlist(args, root)
        with open(source) as handle:
            return handle.read(), f"the extracted cell {shown}", {}

    if args.sizing is None:
        sizing_path = os.path.join(blocks.block_dir(args.block, root), f"sizing_{args.kit}.toml")
    else:
        sizing_path = os.path.abspath(args.sizing)
    shown = os.path.relpath(sizing_path, root) if sizing_path.startswith(root) else args.sizing
    sizing = read_sizing(sizing_path, kit, shown)
    text = netlist.write(args.block, args.kit, root, sizing, shown)

    # Add the sizes as .param values for the gmrf deck's copy of the Rf string. They draw
    # nothing, so the samples stay signoff's.
    text += "\n".join(f".param {name}={kit.fmt(number)}"
                      for name, number in netlist.parameters(sizing).items()) + "\n"
    return text, f"the schematic of {shown}", dict(netlist.counts(sizing))


class Progress:
    """Print a line as each job ends, from the runner's worker threads."""

    def __init__(self, jobs, samples):
        self.jobs = jobs
        self.samples = samples
        self.done = 0
        self.lock = threading.Lock()

    def hook(self, post, per_job):
        def done(job, outcomes):
            if post:
                post(job, outcomes)
            with self.lock:
                self.done += 1
                print(f"mc: {self.done} of {self.jobs} points, {self.done * per_job} of"
                      f" {self.samples} samples done", flush=True)
        return done


def simulate(target, points, path, counts, seeds, folder):
    """Run every sample at every point and return the figures and problems of each."""
    progress = Progress(len(points), len(points) * len(seeds))
    jobs = []
    for point in points:
        where = os.path.join(folder, objective.safe(point.name))
        post = target.loop_post if point.bench == "loop" else None
        expected = () if point.bench == "loop" else target.expected(point.bench)
        text = target.deck_text(point, path, counts, [{}], seeds)
        jobs.append(batch.Job(point, where, text, [{}], expected,
                              tuple(target.kit_module.spiceinit()),
                              progress.hook(post, len(seeds)), tuple(seeds)))
    results = batch.run(jobs, target.jobs)

    figures, problems = {}, []
    for job, outcomes in zip(jobs, results):
        for unit, outcome in enumerate(outcomes):
            point, _ = job.unit(unit)
            found = dict(outcome.figures)
            for name in objective.POSITIVE:
                value = found.get(name)
                if value is not None and value <= 0:
                    found[name] = None
                    problems.append(f"{point.name}: {name} reads {value:g}, which is not above 0")
            figures[(job.point.name, point.sample)] = found
            problems += outcome.problems
    return figures, problems


def row_values(row, points, seeds, figures):
    values = []
    for point in points:
        for seed in seeds:
            value = (figures.get((point.name, seed)) or {}).get(row.figure)
            values.append((point.name, seed, value))
    return values


# Output

def shown_number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def limit_text(summary):
    sign = ">=" if summary.sense == "min" else "<="
    unit = f" {summary.unit}" if summary.unit else ""
    return f"{sign} {summary.limit:g}{unit}"


def table_lines(summaries):
    head = ("row", "limit", "yield", "worst", "at", "sample", "mean", "sigma")
    lines = []
    for item in summaries:
        missing = f", {item.missing} not measured" if item.missing else ""
        lines.append((item.row, limit_text(item),
                      f"{item.met}/{item.total} ({item.yield_pct:.1f} %){missing}",
                      shown_number(item.worst), item.worst_point or "",
                      "" if item.worst_sample is None else str(item.worst_sample),
                      shown_number(item.mean), shown_number(item.sigma, 3)))
    widths = [max(len(text) for text in column) for column in zip(head, *lines)]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
            for line in [head] + lines]


def write_summary(path, title, summaries):
    import csv

    with open(path, "w", newline="") as handle:
        handle.write(f"# {title}\n")
        out = csv.writer(handle)
        out.writerow(["row", "figure", "sense", "limit", "unit", "samples", "met", "missed",
                      "not_measured", "yield_pct", "worst", "worst_point", "worst_sample",
                      "mean", "sigma"])
        for item in summaries:
            out.writerow([item.row, item.figure, item.sense, f"{item.limit:g}", item.unit,
                          item.total, item.met, item.missed, item.missing,
                          f"{item.yield_pct:.2f}", shown_number(item.worst, 10),
                          item.worst_point or "",
                          "" if item.worst_sample is None else item.worst_sample,
                          shown_number(item.mean, 10), shown_number(item.sigma, 10)])


def write_samples(path, title, points, seeds, figures):
    import csv

    with open(path, "w", newline="") as handle:
        handle.write(f"# {title}\n")
        out = csv.writer(handle)
        out.writerow(["bench", "corner", "temp", "vdd", "sample", "figure", "value"])
        for point in points:
            for seed in seeds:
                found = figures.get((point.name, seed)) or {}
                for name in sorted(found):
                    value = found[name]
                    out.writerow([point.bench, point.corner, f"{point.temp:g}",
                                  f"{point.vdd:g}", seed, name,
                                  "" if value is None else f"{value:.10g}"])


def histogram(path, summary, values, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    numbers = [value for _, _, value in values if finite(value)]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    if numbers:
        axes.hist(numbers, bins=min(40, max(5, len(numbers) // 3)), color="tab:blue")
    axes.axvline(summary.limit, color="tab:red", linewidth=1.5,
                 label=f"limit {limit_text(summary)}")
    unit = f" ({summary.unit})" if summary.unit else ""
    axes.set_xlabel(f"{summary.figure}{unit}")
    axes.set_ylabel("samples")
    missing = f", {summary.missing} not measured" if summary.missing else ""
    axes.set_title(f"{summary.row}: yield {summary.met}/{summary.total}{missing}\n{title}",
                   fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def clear(folder, rows):
    """Remove what an earlier run wrote, so that no stale histogram or table is left."""
    shutil.rmtree(os.path.join(folder, "spice"), ignore_errors=True)
    for name in [SUMMARY, SAMPLES, PROBLEMS] + [f"{row.name}.png" for row in rows]:
        try:
            os.remove(os.path.join(folder, name))
        except FileNotFoundError:
            pass


# Command

def units_of(target):
    found = dict(UNITS)
    for entry in list(target.limits.get("spec", [])) + list(target.config.get("spec", [])):
        found.setdefault(entry["name"], entry.get("unit", ""))
    return found


def command(args):
    root = blocks.root()

    # Check the arguments and read the cell before anything is written
    try:
        kit = check(args, root)
        output = os.path.abspath(args.output or os.path.join(root, "runs", "mc", args.kit,
                                                             args.block))
        target = objective.build(args.kit, args.block, args.jobs,
                                 os.path.join(output, "spice"), root)
        chosen, notes = chosen_rows(target.rows, args, args.extracted is not None)
        text, cell, counts = cell_text(args, root, kit)
    except (McError, kits.KitError, blocks.BlockError, objective.ObjectiveError,
            parse.NetlistError) as error:
        print(f"wood: {error}", file=sys.stderr)
        return 2

    seeds = tuple(range(args.seed, args.seed + args.runs))
    points = unique(chosen)
    folder = os.path.join(output, "spice")
    path = os.path.join(folder, "cell.spice")

    # Start the run folder afresh
    try:
        os.makedirs(output, exist_ok=True)
        clear(output, target.rows)
        os.makedirs(folder)
        with open(path, "w") as handle:
            handle.write(text)
    except OSError as error:
        print(f"wood: can't write the run folder {output}: {error}", file=sys.stderr)
        return 2

    view = "extracted" if args.extracted is not None else "schematic"
    title = (f"generated by wood mc --kit {args.kit} --block {args.block} --runs {args.runs}"
             f" --seed {args.seed} on {cell}")
    for line in notes:
        print(line, flush=True)
    print(f"mc: {args.block} on {args.kit}, {cell}, {len(chosen)} rows, {len(points)} points,"
          f" {args.runs} samples each (seeds {seeds[0]} to {seeds[-1]}), {args.jobs} jobs",
          flush=True)

    # Run every sample at every point
    try:
        figures, problems = simulate(target, points, path, counts, seeds, folder)
    except KeyboardInterrupt:
        print("wood: mc stopped by an interrupt, so no summary was written", file=sys.stderr)
        return 130
    except (batch.BatchError, parse.NetlistError) as error:
        print(f"wood: {error}", file=sys.stderr)
        return 2

    # Summarise every row and draw its histogram
    units = units_of(target)
    summaries = []
    for row, row_points in chosen:
        values = row_values(row, row_points, seeds, figures)
        summary = summarise(row.name, row.figure, row.sense, row.limit,
                            units.get(row.name, ""), values)
        summaries.append(summary)
        histogram(os.path.join(output, f"{row.name}.png"), summary, values,
                  f"{args.block} on {args.kit}, {view}, {args.runs} samples a point")

    write_summary(os.path.join(output, SUMMARY), title, summaries)
    write_samples(os.path.join(output, SAMPLES), title, points, seeds, figures)
    with open(os.path.join(output, PROBLEMS), "w") as handle:
        handle.write(f"# {title}\n" + "".join(f"{line}\n" for line in problems))

    for line in table_lines(summaries):
        print(line)
    for line in problems[:SHOWN_PROBLEMS]:
        print(f"mc: {line}")
    if len(problems) > SHOWN_PROBLEMS:
        print(f"mc: {len(problems) - SHOWN_PROBLEMS} more problems in"
              f" {os.path.join(output, PROBLEMS)}")
    missing = sum(item.missing for item in summaries)
    if missing:
        print(f"mc: {missing} samples were not measured and count as misses")
    print(f"mc: wrote {os.path.join(output, SUMMARY)} and {len(summaries)} histograms")
    return 0 if all(item.met == item.total for item in summaries) else 1
