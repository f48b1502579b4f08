"""Generator of the tables of doc/guard_bands.md"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MISMATCH_ROWS = ("cmrr_mismatch", "cmrr_mismatch_corners")
BW_ROW = "bw"
ZT_ROW = "zt"
BW_CORNERS = ("tt", "ss_rhigh", "ss_rlow")
STEP_DB = 0.5
STEP_MHZ = 10.0
REFERENCE = "schematic"
WHERE = re.compile(r"^(?P<corner>\S+)(?: temp=(?P<temp>-?[0-9.]+))?(?: sample (?P<sample>\d+))?$")
REPORTED = re.compile(r"^(?P<value>\S+) ")
COUNT = re.compile(r"; (?P<count>\d+) values ")


class SpreadError(Exception):
    pass


def round_up(value, step):
    """Round VALUE up to a whole number of STEPs, ignoring float noise below 1e-9 of a step."""
    return math.ceil(round(value / step, 9)) * step


def temperature(text):
    return float(text) if text is not None else None


def label_of(corner, temp):
    return corner if temp is None else f"{corner}, {temp:g} C"


# Configuration

def load_config(path):
    """Return the corners and rows of a sign-off configuration and the files it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise SpreadError(f"{path} is not TOML: {error}")
    corners, rows = {}, {}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(os.path.join(ROOT, name)
                                              if not os.path.isabs(name) else name)
        corners.update(more_corners)
        rows.update(more_rows)
    for corner in config.get("corner", []):
        corners[corner["name"]] = corner
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return corners, rows


def groups_of(row, corners):
    """Return each (corner, temperature) of a row and the count of samples it holds there.

    A temperature of None means the corner's own, which signoff does not print.
    """
    samples = row.get("samples") or 1
    names = row.get("corners") or (["tt"] if row.get("samples") else list(corners))
    temps = row.get("at", {}).get("temp")
    groups = []
    for name in names:
        if name not in corners:
            raise SpreadError(f"row {row['name']} names corner {name}, which the configuration lacks")
        for temp in temps or [None]:
            groups.append(((name, None if temp is None else float(temp)), samples))
    return groups


# Run folders

def read_values(folder, names):
    """Return the figures of rows NAMES in spec/values.csv as {row: {(corner, temp): {sample: (value, netlist)}}}."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise SpreadError(f"{path} does not start with signoff's header row,where,value,unit,netlist")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise SpreadError(f"{path} line {number} has {len(fields)} fields, not 5")
        name, where, text, _, kind = fields
        if name not in names:
            continue
        found = WHERE.match(where)
        try:
            value = float(text)
        except ValueError:
            value = None
        if found is None or value is None or not math.isfinite(value):
            raise SpreadError(f"{path} line {number} is not a point and a number: {','.join(fields)}")
        key = (found["corner"], temperature(found["temp"]))
        sample = int(found["sample"]) if found["sample"] else None
        points = rows.setdefault(name, {}).setdefault(key, {})
        if sample in points:
            raise SpreadError(f"{path} line {number} repeats {name} at {where}")
        points[sample] = (value, kind)
    return rows


def read_report(folder):
    """Return the text of every spec item of report.json by row name."""
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
        return {item["name"]: item["text"] for item in items}
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}")
    except (ValueError, KeyError, TypeError) as error:
        raise SpreadError(f"{path} is not a signoff report with spec items ({error!r})")


class Run:
    """One signoff run of one kit: its figures, checked against the configuration."""

    def __init__(self, kit, label, folder, corners, rows):
        self.kit, self.label, self.folder = kit, label, folder
        self.values = read_values(folder, MISMATCH_ROWS + (BW_ROW, ZT_ROW))
        report = os.path.join(folder, "report.json")
        self.report = read_report(folder) if label != REFERENCE or os.path.exists(report) else None
        self.corners, self.rows = corners, rows

    def samples(self, name):
        """Return {group: [(value, sample)]} of a mismatch row, every sample present once."""
        if name not in self.values:
            raise SpreadError(f"{self.folder} has no row {name}")
        found = {}
        for group, count in groups_of(self.rows[name], self.corners):
            points = self.values[name].get(group, {})
            numbers = sorted(sample for sample in points if sample is not None)
            if len(numbers) < count:
                raise SpreadError(f"{self.folder}: row {name} at {label_of(*group)} has"
                                  f" {len(numbers)} of its {count} samples")

            # Accept the numbering of another draw (signoff run --seed 11 gives 110001 on)
            if numbers != list(range(numbers[0], numbers[0] + count)):
                raise SpreadError(f"{self.folder}: row {name} at {label_of(*group)} has samples"
                                  f" {numbers[0]} to {numbers[-1]}, not {count} in a row")
            found[group] = [(points[sample][0], sample) for sample in numbers]
        self.check_report(name, [value for values in found.values() for value, _ in values])
        return found

    def nominal(self, name):
        """Return {group: (value, netlist)} of a row without samples, every point present."""
        if name not in self.values:
            raise SpreadError(f"{self.folder} has no row {name}")
        found = {}
        for group, _ in groups_of(self.rows[name], self.corners):
            point = self.values[name].get(group, {}).get(None)
            if point is None:
                raise SpreadError(f"{self.folder}: row {name} has no figure at {label_of(*group)}")
            found[group] = point
        self.check_report(name, [value for value, _ in found.values()])
        return found

    def netlist(self, name):
        kinds = {kind for points in self.values[name].values() for _, kind in points.values()}
        return "/".join(sorted(kinds))

    def check_report(self, name, values):
        """Hold report.json's worst and count of a row to the figures of values.csv."""
        if self.report is None:
            return

        # Take the schematic item of a cell that is not laid out
        item = f"{name}/schematic" if f"{name}/schematic" in self.report else name
        if item not in self.report:
            raise SpreadError(f"{self.folder}/report.json has no row {name}")
        text = self.report[item]
        found = REPORTED.match(text)
        counted = COUNT.search(text)
        count = int(counted["count"]) if counted else 1
        try:
            reported = float(found["value"]) if found else None
        except ValueError:
            reported = None
        sense = "max" if "max" in self.rows[name] else "min"
        worst = min(values) if sense == "min" else max(values)
        if reported is None or count != len(values) or \
                abs(reported - worst) > 1e-4 * max(1.0, abs(worst)):
            raise SpreadError(f"{self.folder}: report.json gives {item} as '{text}',"
                              f" values.csv {worst:g} over {len(values)} points")


# Spread of the worst sample

def least(pairs):
    """Return the least (value, sample) of a list, the lower sample on a tie."""
    return min(pairs)


def spread(runs, name):
    """Return the rows of the mismatch table and the largest drop with where it was seen.

    Each row is (kit, set, reference worst, [draw worst], largest drop). A set is a
    group of samples or, for a row over several temperatures, the pool of all of them.
    """
    table, largest = [], None
    for kit, (reference, draws) in runs.items():
        if name not in reference.rows:
            continue
        sets = dict(reference.samples(name))
        drawn = [draw.samples(name) for draw in draws]
        keys = list(sets)
        if len(keys) > 1 and len({corner for corner, _ in keys}) == 1:
            pooled = (keys[0][0], "all")
            sets[pooled] = [pair for key in keys for pair in sets[key]]
            for groups in drawn:
                groups[pooled] = [pair for key in keys for pair in groups[key]]
            keys.append(pooled)
        for key in keys:
            base = least(sets[key])
            worsts = [least(groups[key]) for groups in drawn]
            drops = [(base[0] - worst[0], draw.label) for worst, draw in zip(worsts, draws)]
            drop = max(drops)
            table.append((kit, key, len(sets[key]), base, worsts, drop))
            if largest is None or drop[0] > largest[0]:
                largest = (drop[0], kit, key, drop[1])
    return table, largest


def set_name(key, corners):
    """Name a set of samples, with the corner's own temperature where the row has no sweep."""
    corner, temp = key
    if temp == "all":
        return f"{corner}, all temperatures"
    return label_of(corner, float(corners[corner]["temp"]) if temp is None else temp)


# Bandwidth lost to extraction

def bw_loss(runs, bw_corners):
    """Return the bw table of every kit with an extracted draw.

    Each entry is (kit, group, schematic, extracted, loss %, why it is left out or
    None). A point counts at the corners where bw binds, and only where the
    schematic meets the zt row: a cell starved there has no bandwidth to lose, and
    a sizing that meets zt never sits in that state.
    """
    table = []
    for kit, (reference, draws) in runs.items():
        figures = [draw.nominal(BW_ROW) for draw in draws]
        figures = [found for found, draw in zip(figures, draws) if draw.netlist(BW_ROW) == "layout"]
        if not figures:
            continue
        base = reference.nominal(BW_ROW)
        if reference.netlist(BW_ROW) != "schematic":
            raise SpreadError(f"{reference.folder}: the reference bw is on the"
                              f" {reference.netlist(BW_ROW)} netlist, not the schematic")
        transimpedance = reference.nominal(ZT_ROW)
        floor = float(reference.rows[ZT_ROW]["min"])
        for group, (value, _) in base.items():
            lowest = min(found[group][0] for found in figures)
            zt = transimpedance[group][0]
            if group[0] not in bw_corners:
                left_out = "not a binding corner"
            elif zt < floor:
                left_out = f"zt {zt:.1f} dBOhm on the schematic"
            else:
                left_out = None
            table.append((kit, group, value, lowest, 100.0 * (value - lowest) / value, left_out))
    return table


# Tables

def print_tables(runs, guards, bw_corners):
    print("guard_spread: worst sample of each set, and the drop from the schematic with the"
          " objective's seeds to each fresh draw", flush=True)
    proposals = []
    for name in MISMATCH_ROWS:
        table, largest = spread(runs, name)
        if largest is None:
            continue
        labels = [draw.label for draw in next(iter(runs.values()))[1]]
        print(f"\n{name}\n")
        print("| Kit | Set | Schematic, seeds 1 to 30 | "
              + " | ".join(labels) + " | Largest drop (dB) |")
        print("|---|---|---|" + "---|" * len(labels) + "---|")
        for kit, key, count, base, worsts, drop in table:
            cells = [f"{value:.2f} ({sample})" for value, sample in [base] + worsts]
            print(f"| {kit} | {set_name(key, runs[kit][0].corners)} ({count}) | " + " | ".join(cells)
                  + f" | {drop[0]:.2f} ({drop[1]}) |")
        today = guards[name]
        proposed = max(today, round_up(largest[0], STEP_DB))
        where = f"{largest[1]}, {set_name(largest[2], runs[largest[1]][0].corners)}, {largest[3]}"
        proposals.append((name, "dB", today, f"{largest[0]:.2f} dB drop", where, proposed))

    losses = bw_loss(runs, bw_corners)
    if losses:
        print("\nbw, schematic against extracted, nominal\n")
        print("| Kit | Point | Schematic (MHz) | Extracted (MHz) | Loss (%) | Counted |")
        print("|---|---|---|---|---|---|")
        for kit, group, base, extracted, loss, left_out in losses:
            print(f"| {kit} | {label_of(*group)} | {base:.1f} | {extracted:.1f} | {loss:.1f}"
                  f" | {'no, ' + left_out if left_out else 'yes'} |")
        binding = [entry for entry in losses if entry[1][0] in bw_corners]
        counted = [entry for entry in binding if entry[5] is None]
        if not counted:
            raise SpreadError(f"no bw point at the corners {', '.join(bw_corners)} where zt is met")
        kit, group, _, _, loss, _ = max(counted, key=lambda entry: entry[4])
        everything = max(binding, key=lambda entry: entry[4])
        print(f"\nLargest bw loss at {', '.join(bw_corners)}: {loss:.1f} % at {kit},"
              f" {label_of(*group)} ({everything[4]:.1f} % at {everything[0]},"
              f" {label_of(*everything[1])} with the points where zt is missed)")

        # Size the band so that the schematic figure less the loss still meets the limit
        limit = float(runs[kit][0].rows[BW_ROW]["min"])
        needed = limit / (1.0 - loss / 100.0)
        print(f"A schematic bw of {needed:.1f} MHz keeps {limit:g} MHz after a loss of {loss:.1f} %"
              f" ({loss:.1f} % of the limit alone is {loss / 100.0 * limit:.1f} MHz)")
        today = guards[BW_ROW]
        proposed = max(today, round_up(needed - limit, STEP_MHZ))
        proposals.append((BW_ROW, "MHz", today, f"{loss:.1f} % loss", f"{kit}, {label_of(*group)}",
                          proposed))

    print("\nProposed guard bands\n")
    print("| Row | Today | Largest loss | Where | Proposed |")
    print("|---|---|---|---|---|")
    for name, unit, today, loss, where, proposed in proposals:
        print(f"| {name} | {today:.1f} {unit} | {loss} | {where} | {proposed:.1f} {unit} |")


def read_guards(path):
    try:
        with open(path, "rb") as handle:
            guards = tomllib.load(handle)["guard"]
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise SpreadError(f"{path} has no readable [guard] table ({error!r})")
    missing = [name for name in MISMATCH_ROWS + (BW_ROW,) if name not in guards]
    if missing:
        raise SpreadError(f"{path} gives no guard band for {', '.join(missing)}")
    return guards


def parse_run(text):
    found = re.match(r"^(\w+):([\w.-]+)=(.+)$", text)
    if found is None:
        raise SpreadError(f"--run {text!r} is not KIT:LABEL=FOLDER")
    return found.groups()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/guard_spread.py")
    parser.add_argument("--run", action="append", default=[], metavar="KIT:LABEL=FOLDER",
                        help=f"a signoff run folder; the label {REFERENCE} names the objective's draw")
    parser.add_argument("--config", action="append", default=[], metavar="KIT=PATH")
    parser.add_argument("--variables", default=os.path.join(ROOT, "blocks/twin_tia/variables.toml"))
    parser.add_argument("--bw-corners", default=",".join(BW_CORNERS))
    args = parser.parse_args(argv)
    try:
        configs = dict(entry.split("=", 1) for entry in args.config)
        guards = read_guards(args.variables)

        # Read every run and set aside each kit's reference
        runs = {}
        for kit, label, folder in map(parse_run, args.run):
            path = configs.get(kit, os.path.join(ROOT, f"signoff/twin_tia_{kit}.toml"))
            corners, rows = load_config(path)
            print(f"guard_spread: reading {kit} {label} from {folder}", flush=True)
            run = Run(kit, label, folder, corners, rows)
            reference, draws = runs.setdefault(kit, [None, []])
            if label == REFERENCE:
                runs[kit][0] = run
            else:
                draws.append(run)
        if not runs:
            raise SpreadError("no --run given")
        for kit, (reference, draws) in runs.items():
            if reference is None or not draws:
                raise SpreadError(f"{kit} needs a {REFERENCE} run and at least one draw")
        labels = {tuple(draw.label for draw in draws) for _, draws in runs.values()}
        if len(labels) != 1:
            raise SpreadError("every kit must have the same draws in the same order")

        print_tables(runs, guards, tuple(args.bw_corners.split(",")))
    except SpreadError as error:
        print(f"guard_spread: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
