"""Bandwidth and mismatch cmrr front of sizing runs"""

import argparse
import math
import os
import sys
import tomllib

import sizing_runs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VARIABLES = os.path.join(ROOT, "blocks", "twin_tia", "variables.toml")
OUTPUT = os.path.join(ROOT, "build", "sizing_front.png")
BW_ROW = "bw"
CMRR_ROW = "cmrr_mismatch_corners"
ROWS = (BW_ROW, CMRR_ROW)
MARKERS = ("o", "s", "^", "D", "v", "P", "X", "<", ">", "h")


class FrontError(Exception):
    pass


def number(found):
    return type(found) in (int, float) and math.isfinite(found)


def worst(entry, row, where):
    """Return a trial's worst figure and limit of ROW, or None for a figure it lacks."""
    table = entry.get("worst", {})
    if not isinstance(table, dict):
        raise FrontError(f"{where} is garbled: its worst entry is not a table")
    found = table.get(row)
    if found is None:
        return None
    if not isinstance(found, dict):
        raise FrontError(f"{where} is garbled: its worst {row} is not a table")
    value, limit = found.get("value"), found.get("limit")
    if not number(limit):
        raise FrontError(f"{where} is garbled: its worst {row} has the limit {limit!r}")
    if value is None:
        return None
    if not number(value):
        raise FrontError(f"{where} is garbled: its worst {row} is {value!r}")
    return float(value), float(limit)


def points(label, trials, log):
    """Return the drawn points of one run, the limits they carry and the trials left out.

    A screened trial is left out, because its mismatch rows hold a stand-in margin
    and no figure.
    """
    drawn, limits = [], {row: set() for row in ROWS}
    left = {"screened": 0, "missing": 0}
    for entry in trials:
        where = f"{log} trial {entry['trial']}"
        figures = {row: worst(entry, row, where) for row in ROWS}
        if not number(entry["area"]):
            raise FrontError(f"{where} is garbled: its area is {entry['area']!r}")
        if sizing_runs.screened(entry):
            left["screened"] += 1
            continue
        if None in figures.values():
            left["missing"] += 1
            continue
        for row in ROWS:
            limits[row].add(figures[row][1])
        drawn.append({"run": label, "trial": entry["trial"], "phase": entry["phase"],
                      "bw": figures[BW_ROW][0], "cmrr": figures[CMRR_ROW][0],
                      "area": float(entry["area"])})
    return drawn, limits, left


def front(found):
    """Return the points that no other point beats in both bw and cmrr, by rising bw.

    Equal points are kept once, the one of least area, then of the first run label
    and trial, so the front never depends on the order of the runs.
    """
    ordered = sorted(found, key=lambda point: (-point["bw"], -point["cmrr"], point["area"],
                                               point["run"], point["trial"]))
    kept, highest = [], -math.inf
    for point in ordered:
        if point["cmrr"] > highest:
            kept.append(point)
            highest = point["cmrr"]
    return kept[::-1]


def guard_bands(path):
    """Return the guard band of each drawn row from [guard] of variables.toml."""
    try:
        with open(path, "rb") as handle:
            guard = tomllib.load(handle).get("guard")
    except FileNotFoundError:
        raise FrontError(f"no variables file {path}")
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FrontError(f"can't read the variables file {path}: {error}")
    if not isinstance(guard, dict):
        raise FrontError(f"{path} has no [guard] table")
    bands = {}
    for row in ROWS:
        band = guard.get(row)
        if not number(band) or band < 0:
            raise FrontError(f"{path}: [guard] {row} = {band!r} is not a band of 0 or more")
        bands[row] = float(band)
    return bands


def read_runs(given):
    """Return every run's drawn points, the limits they share and the counts left out."""
    runs, labels, limits = [], set(), {row: set() for row in ROWS}
    for text in given:
        label, equals, folder = text.partition("=")
        if not equals or not label or not folder:
            raise FrontError(f"run {text!r} is not LABEL=FOLDER")
        if label in labels:
            raise FrontError(f"run label {label!r} is given twice")
        labels.add(label)
        if not os.path.isdir(folder):
            raise FrontError(f"no run folder {folder}")
        print(f"reading {label} from {folder}", file=sys.stderr, flush=True)
        try:
            header, trials = sizing_runs.read_run(folder)
        except sizing_runs.SummaryError as error:
            raise FrontError(str(error))
        drawn, carried, left = points(label, trials, os.path.join(folder, "trials.jsonl"))
        if not drawn:
            raise FrontError(f"run {label} in {folder} has no trial with both {BW_ROW} and"
                             f" {CMRR_ROW} ({left['screened']} screened,"
                             f" {left['missing']} missing a figure)")
        for row in ROWS:
            limits[row] |= carried[row]
        runs.append({"label": label, "kit": header.get("kit"), "trials": len(trials),
                     "points": drawn, **left})

    # Hold every run to one limit a row
    for row, found in limits.items():
        if len(found) != 1:
            shown = ", ".join(f"{limit:g}" for limit in sorted(found))
            raise FrontError(f"the runs give the {row} row different limits ({shown})")
    return runs, {row: found.pop() for row, found in limits.items()}


def count_lines(runs):
    return [f"{run['label']}: {run['trials']} trials, {len(run['points'])} drawn,"
            f" {run['screened']} screened and left out, {run['missing']} missing a figure"
            for run in runs]


def table_lines(kept):
    lines = [f"| Run | Trial | {BW_ROW} (MHz) | {CMRR_ROW} (dB) | Area (um2) |",
             "|---|---|---|---|---|"]
    for point in kept:
        lines.append(f"| {point['run']} | {point['trial']} ({point['phase']}) | {point['bw']:.1f}"
                     f" | {point['cmrr']:.2f} | {point['area']:.1f} |")
    return lines


def draw(runs, kept, limits, bands, output):
    """Write the PNG of every drawn trial, the limits, the bands and the front."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        raise FrontError(f"matplotlib is needed to draw the front: {error}")

    figure, axes = pyplot.subplots(figsize=(11, 6.5))
    colours = pyplot.get_cmap("tab10")

    # Trials of each run
    for index, run in enumerate(runs):
        axes.scatter([point["bw"] for point in run["points"]],
                     [point["cmrr"] for point in run["points"]],
                     marker=MARKERS[index % len(MARKERS)], color=colours(index % 10), s=22,
                     alpha=0.75, label=f"{run['label']} ({len(run['points'])} of {run['trials']})")

    # Limits and guard bands
    axes.axvline(limits[BW_ROW], color="black", linewidth=1.0, label="limits")
    axes.axhline(limits[CMRR_ROW], color="black", linewidth=1.0)
    axes.axvline(limits[BW_ROW] + bands[BW_ROW], color="black", linestyle="--", linewidth=1.0,
                 label="limits with guard bands")
    axes.axhline(limits[CMRR_ROW] + bands[CMRR_ROW], color="black", linestyle="--",
                 linewidth=1.0)

    # Front as a step line
    axes.step([point["bw"] for point in kept], [point["cmrr"] for point in kept], where="pre",
              color="crimson", linewidth=1.4, label=f"front ({len(kept)} trials)")

    screened = sum(run["screened"] for run in runs)
    axes.set_xlabel(f"worst {BW_ROW} (MHz)")
    axes.set_ylabel(f"worst {CMRR_ROW} (dB)")
    axes.set_title(f"{BW_ROW} against {CMRR_ROW}, {screened} screened trials left out",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()

    folder = os.path.dirname(os.path.abspath(output))
    try:
        os.makedirs(folder, exist_ok=True)
        figure.savefig(output, dpi=120, metadata={"Software": "bench/sizing_front.py"})
    except OSError as error:
        raise FrontError(f"can't write {output}: {error}")
    finally:
        pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Draw the worst {BW_ROW} against the worst {CMRR_ROW} of wood size runs")
    parser.add_argument("runs", nargs="+", metavar="LABEL=FOLDER",
                        help="a finished run folder of wood size and its label in the plot")
    parser.add_argument("--output", default=OUTPUT, help="the PNG to write")
    parser.add_argument("--variables", default=VARIABLES,
                        help="the variables file whose [guard] bands are drawn")
    args = parser.parse_args(argv)
    try:
        runs, limits = read_runs(args.runs)
        bands = guard_bands(args.variables)
        kept = front([point for run in runs for point in run["points"]])
        draw(runs, kept, limits, bands, args.output)
    except FrontError as error:
        print(f"sizing_front: {error}", file=sys.stderr)
        return 2
    print("\n".join(count_lines(runs)))
    print(f"limits {limits[BW_ROW]:g} MHz and {limits[CMRR_ROW]:g} dB, guard bands"
          f" {bands[BW_ROW]:g} MHz and {bands[CMRR_ROW]:g} dB")
    print("\n".join(table_lines(kept)))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
