"""One-variable sensitivity of bench figures"""

import argparse
import concurrent.futures
import copy
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from wood import block as blocks  # noqa: E402
from wood import kits  # noqa: E402
from wood.optimise.objective import POSITIVE  # noqa: E402
from wood.spice import deck, netlist  # noqa: E402

BLOCK = "twin_tia"
WORK = os.path.join(ROOT, "build", "sensitivity")
FIGURES = {"cmrr": "cmrr_db", "ac": "bw_mhz"}
UNITS = {"cmrr_db": "dB", "bw_mhz": "MHz", "zt_dbohm": "dBOhm", "idd_ma": "mA", "in_rms_na": "nA"}
POINT = re.compile(r"^(?P<bench>\w+)/(?P<corner>\w+)/(?P<temp>[^/]+)(?:/s(?P<sample>\d+))?$")
STEP = re.compile(r"^(?P<group>\w+)\.(?P<key>\w+)=(?P<value>\S+)$")
ECHO = re.compile(r'^\s*echo\s+"(\w+) = ', re.M)


class SensitivityError(Exception):
    pass


def bench_figure(bench):
    """Return the figure read from a bench: its own for cmrr and ac, else the first it prints."""
    path = os.path.join(blocks.block_dir(BLOCK), "benches", f"{bench}.sp")
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise SensitivityError(f"unknown bench {bench!r}: no deck {os.path.relpath(path, ROOT)}")
    if bench in FIGURES:
        return FIGURES[bench]
    found = ECHO.search(text)
    if not found:
        raise SensitivityError(f"bench {bench} prints no figure of its own")
    return found.group(1)


def parse_point(text, corners):
    """Return bench, corner, temperature and sample of BENCH/CORNER/TEMP[/sN]."""
    found = POINT.match(text)
    if not found:
        raise SensitivityError(f"point {text!r} is not BENCH/CORNER/TEMP or BENCH/CORNER/TEMP/sN")
    try:
        temp = float(found["temp"])
    except ValueError:
        temp = math.nan
    if not math.isfinite(temp):
        raise SensitivityError(f"point {text!r} has the temperature {found['temp']!r},"
                               f" not a number")
    if found["corner"] not in corners:
        raise SensitivityError(f"point {text!r} names the unknown corner {found['corner']!r}"
                               f" (known: {', '.join(corners)})")
    sample = int(found["sample"]) if found["sample"] is not None else None
    if sample is not None and sample < 1:
        raise SensitivityError(f"point {text!r} has sample {sample}, the first is s1")
    bench = found["bench"]
    return {"text": text, "bench": bench, "figure": bench_figure(bench),
            "corner": found["corner"], "temp": temp, "sample": sample}


def parse_step(text, base, kit, source):
    """Return the sizing of one step GROUP.KEY=VALUE, checked as the writers check it."""
    found = STEP.match(text)
    if not found:
        raise SensitivityError(f"step {text!r} is not GROUP.KEY=VALUE")
    group, key = found["group"], found["key"]
    if group not in base:
        raise SensitivityError(f"step {text!r}: {source} has no group {group!r}"
                               f" (groups: {', '.join(base)})")
    if key not in base[group]:
        raise SensitivityError(f"step {text!r}: {source} has no key {group}.{key}"
                               f" (keys: {', '.join(base[group])})")
    try:
        value = int(found["value"])
    except ValueError:
        try:
            value = float(found["value"])
        except ValueError:
            raise SensitivityError(f"step {text!r}: {found['value']!r} is not a number")
    if key in blocks.SIZES and type(value) is int:
        value = float(value)
    sizing = copy.deepcopy(base)
    sizing[group][key] = value
    try:
        blocks.check_sizing(sizing, kit, f"step {text}")
    except blocks.BlockError as error:
        raise SensitivityError(str(error))
    return {"text": text, "group": group, "key": key, "value": value,
            "from": base[group][key], "sizing": sizing}


def read_sizing(path, kit):
    try:
        return blocks.read_sizing(path, kit)
    except blocks.BlockError as error:
        raise SensitivityError(str(error))


def folder_name(text):
    return re.sub(r"[^\w.=+-]", "_", text)


def simulate(job):
    """Run one bench at one point on one sizing and return its figure."""
    try:
        figures = deck.bench(BLOCK, job["bench"], job["cell"], job["header"], job["folder"],
                             init=job["init"])
    except (deck.DeckError, OSError) as error:
        raise SensitivityError(f"{job['variant']} at {job['point']}: {error}")
    name = job["figure"]
    value = figures.get(name)
    log = os.path.join(job["folder"], f"{job['bench']}.log")
    if value is None or not math.isfinite(value):
        raise SensitivityError(f"{job['variant']} at {job['point']}: no {name} (see {log})")
    if name in POSITIVE and value <= 0:
        raise SensitivityError(f"{job['variant']} at {job['point']}: {name} = {value:g}"
                               f" is not above 0 (see {log})")
    return value


def plan(kit_name, sizing_path, point_texts, step_texts, work):
    """Return every simulation of the base and of each step at each point."""
    try:
        kit = kits.load(kit_name)
        corners = deck.corners(BLOCK, kit_name)
    except (kits.KitError, deck.DeckError) as error:
        raise SensitivityError(str(error))
    base = read_sizing(sizing_path, kit)
    points = [parse_point(text, corners) for text in point_texts]
    steps = [parse_step(text, base, kit, sizing_path) for text in step_texts]
    for kind, texts in (("point", point_texts), ("step", step_texts)):
        repeated = sorted({text for text in texts if texts.count(text) > 1})
        if repeated:
            raise SensitivityError(f"{kind} {repeated[0]} is given twice")

    # Netlist of each variant
    variants = [("base", base)] + [(step["text"], step["sizing"]) for step in steps]
    try:
        cells = {name: netlist.write(BLOCK, kit_name, sizing=sizing, source=name)
                 for name, sizing in variants}
        init = deck.spiceinit(kit_name)
        headers = {point["text"]: deck.header(kit_name, corners[point["corner"]], point["temp"],
                                              block=BLOCK, sample=point["sample"])
                   for point in points}
    except (kits.KitError, blocks.BlockError, deck.DeckError) as error:
        raise SensitivityError(str(error))

    jobs = []
    for name, _ in variants:
        for point in points:
            jobs.append({"variant": name, "point": point["text"], "bench": point["bench"],
                         "figure": point["figure"], "cell": cells[name],
                         "header": headers[point["text"]], "init": init,
                         "folder": os.path.join(work, folder_name(name),
                                                folder_name(point["text"]))})
    return points, steps, jobs


def run_jobs(jobs, workers):
    """Return the figure of every job, or raise on the first that fails."""
    figures, done = {}, 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(simulate, job): job for job in jobs}
        try:
            for future in concurrent.futures.as_completed(running):
                job = running[future]
                figures[(job["variant"], job["point"])] = future.result()
                done += 1
                print(f"ran {job['variant']} at {job['point']}: {job['figure']} ="
                      f" {figures[(job['variant'], job['point'])]:.4f} ({done} of {len(jobs)})",
                      file=sys.stderr, flush=True)
        except SensitivityError:
            pool.shutdown(cancel_futures=True)
            raise
    return figures


def signed(change):
    # Round before formatting, so a change under 0.0005 reads +0.000 and never -0.000
    return f"{round(change, 3) + 0.0:+.3f}"


def table_lines(points, steps, figures):
    heads = [f"{point['text']} {point['figure']} ({UNITS.get(point['figure'], 'as printed')})"
             for point in points]
    lines = ["| Sizing | " + " | ".join(heads) + " |", "|---" * (len(points) + 1) + "|"]
    lines.append("| base | " + " | ".join(f"{figures[('base', point['text'])]:.3f}"
                                          for point in points) + " |")
    for step in steps:
        changes = [figures[(step["text"], point["text"])] - figures[("base", point["text"])]
                   for point in points]
        shown = f"{step['group']}.{step['key']} {step['from']:g} to {step['value']:g}"
        lines.append(f"| {shown} | " + " | ".join(map(signed, changes)) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print bench figures of a sizing and their change under one-variable steps")
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--sizing", required=True, help="the base sizing file")
    parser.add_argument("--point", action="append", required=True,
                        help="BENCH/CORNER/TEMP, or BENCH/CORNER/TEMP/sN for mismatch sample N")
    parser.add_argument("--step", action="append", default=[], help="GROUP.KEY=VALUE")
    parser.add_argument("--work", default=WORK, help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise SensitivityError(f"--jobs {args.jobs} is below 1")
        points, steps, jobs = plan(args.kit, args.sizing, args.point, args.step, args.work)
        print(f"running {len(jobs)} simulations on {args.jobs} workers in {args.work}",
              file=sys.stderr, flush=True)
        figures = run_jobs(jobs, args.jobs)
    except SensitivityError as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 2
    print(f"{args.kit}, {args.sizing}: the base figure and the change from it at each point")
    print("\n".join(table_lines(points, steps, figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
