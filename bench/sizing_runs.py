"""Sizing run summary"""

# Prints the tables of doc/sizing_quality.md from the run folders of wood size.

import argparse
import json
import math
import os
import sys
import tomllib


class SummaryError(Exception):
    pass


def shortfall(entry):
    """Return the sum of the margins below 0, an unscored margin counting as 1000."""
    total = 0.0
    for margin in entry["margins"].values():
        if margin is None or not math.isfinite(margin):
            total += 1e3
        elif margin < 0:
            total -= margin
    if entry.get("problems"):
        total += 1e3
    return total


def screened(entry):
    """Return whether a trial's mismatch rows are stand-ins, as wood size marks them."""
    return any(isinstance(worst, dict) and worst.get("screened_by")
               for worst in entry.get("worst", {}).values())


def read_run(folder):
    """Return the header and the trials of a finished run folder."""
    header_path = os.path.join(folder, "run.toml")
    log_path = os.path.join(folder, "trials.jsonl")
    try:
        with open(header_path, "rb") as handle:
            header = tomllib.load(handle)
    except FileNotFoundError:
        raise SummaryError(f"no run header {header_path}")
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SummaryError(f"can't read the run header {header_path}: {error}")
    if header.get("finished") is not True:
        raise SummaryError(f"the run in {folder} did not finish")
    trials = []
    try:
        with open(log_path) as handle:
            for number, text in enumerate(handle, 1):
                try:
                    entry = json.loads(text)
                    entry["margins"], entry["trial"], entry["area"], entry["phase"]
                except (json.JSONDecodeError, KeyError, TypeError) as error:
                    raise SummaryError(f"{log_path} line {number} is garbled: {error}")
                trials.append(entry)
    except FileNotFoundError:
        raise SummaryError(f"no trial log {log_path}")
    if len(trials) != header.get("trials"):
        raise SummaryError(f"{log_path} holds {len(trials)} trials, the header"
                           f" {header.get('trials')}")
    return header, trials


def summary(header, trials, seconds=None):
    """Return the figures of one run: first feasible trial, best trial, their phases.

    With no feasible trial the best is the fully run trial that falls least short, as
    wood size picks it, and a screened one only when every trial was screened.
    """
    feasible = [entry for entry in trials if entry.get("feasible")]
    first = min(feasible, key=lambda entry: entry["trial"]) if feasible else None
    if feasible:
        best = min(feasible, key=lambda entry: (entry["area"], entry["trial"]))
    else:
        measured = [entry for entry in trials if not screened(entry)] or trials
        best = min(measured, key=lambda entry: (shortfall(entry), entry["trial"]))
    short = {name: margin for name, margin in best["margins"].items()
             if margin is None or margin < 0}
    return {
        "run": f"{header['engine']} {header['method']}",
        "first": f"{first['trial']} ({first['phase']})" if first else "none",
        "feasible": len(feasible),
        "best": f"{best['trial']} ({best['phase']})",
        "area": best["area"],
        "shortfall": shortfall(best),
        "short": short,
        "seconds": seconds,
    }


def table_lines(rows):
    lines = ["| Run | First feasible trial | Feasible trials | Best trial | Area | Shortfall"
             " | Rows short (margin) | Wall time |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        short = ", ".join(f"{name} ({margin:.3f})" if margin is not None else f"{name} (unscored)"
                          for name, margin in sorted(row["short"].items())) or "none"
        time = f"{row['seconds'] / 60:.1f} min" if row["seconds"] is not None else "not given"
        lines.append(f"| {row['run']} | {row['first']} | {row['feasible']} | {row['best']}"
                     f" | {row['area']:.1f} um2 | {row['shortfall']:.3f} | {short} | {time} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the summary table of wood size runs")
    parser.add_argument("runs", nargs="+", help="FOLDER or FOLDER=SECONDS (wall time)")
    args = parser.parse_args(argv)
    rows = []
    try:
        for given in args.runs:
            folder, _, seconds = given.partition("=")
            print(f"reading {folder}", file=sys.stderr)
            if seconds:
                try:
                    seconds = float(seconds)
                except ValueError:
                    raise SummaryError(f"wall time {seconds!r} of {folder} is not a number")
            header, trials = read_run(folder)
            rows.append(summary(header, trials, seconds if seconds != "" else None))
    except SummaryError as error:
        print(f"sizing_runs: {error}", file=sys.stderr)
        return 2
    print("\n".join(table_lines(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
