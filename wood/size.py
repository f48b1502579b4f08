"""Corner-aware sizing command"""

import argparse
import hashlib
import json
import math
import os
import sys
import tomllib

from wood import block as blocks
from wood import kits
from wood.optimise import engines, space
from wood.optimise import log as trial_log

DEFAULT_SEED = 1

# Share of the trials kept for the refinement when --refine is not given, as a fraction
REFINE_SHARE = (2, 5)

# Seeds that every engine accepts (numpy's legacy seeding stops at 2**32 - 1)
SEED_RANGE = (0, 2**32 - 1)

# Key order of a written sizing table, as in the committed sizing files
KEY_ORDER = ("wn", "wp", "ln", "lp", "nf", "piece_w", "piece_l", "pieces")

# Files of a run folder
LOG = "trials.jsonl"
HEADER = "run.toml"
BEST = "best_sizing.toml"

# Header keys that a resume must match, and how a refusal names them
MATCHED = ("block", "kit", "engine", "method", "seed", "trials", "refine", "batch", "study")
HASHED = {"start": "the start files", "variables": "variables.toml",
          "limits": "the locked limits", "rows": "the configuration's rows"}


class SizeError(Exception):
    pass


def usable_cores():
    """Return the count of cores this process may run on, which taskset can narrow."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def add_arguments(parser):
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--block", default="twin_tia")
    parser.add_argument("--engine", default="optuna",
                        help="optuna, pymoo or scipy (default: optuna)")
    parser.add_argument("--sampler", default="tpe",
                        help="Optuna sampler, tpe, nsga2 or random (default: tpe)")
    parser.add_argument("--trials", type=int, default=200,
                        help="trials to simulate (default: 200)")
    parser.add_argument("--refine", type=int,
                        help="trials kept for the refinement around the best trial, 0 for none"
                             " (default: 40 %% of --trials, rounded down)")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED,
                        help=f"random seed of the engine and the refinement"
                             f" (default: {DEFAULT_SEED})")
    parser.add_argument("--batch", type=int, default=8,
                        help="trials simulated together, and the population of NSGA-II,"
                             " pymoo and SciPy (default: 8)")
    parser.add_argument("--jobs", type=int, default=usable_cores(),
                        help="parallel ngspice processes (default: the cores this process"
                             " may run on)")
    parser.add_argument("--start", nargs="+", metavar="FILE",
                        help="sizings of the first trials, in order"
                             " (default: blocks/BLOCK/seed_KIT.toml)")
    parser.add_argument("--output", help="run folder of the log and the best sizing"
                                         " (default: runs/size/BLOCK_KIT_ENGINE_METHOD_seedSEED)")
    parser.add_argument("--storage", help="Optuna RDB URL of a shared study"
                                          " (default: a fresh study in OUTPUT/optuna.db)")
    parser.add_argument("--study", help="Optuna study name (default: BLOCK_KIT_SAMPLER)")
    parser.add_argument("--resume", action="store_true",
                        help="go on with the unfinished run in the run folder")


def check(args):
    """Refuse a bad argument before anything is written."""
    if args.engine not in engines.ENGINES:
        raise SizeError(f"unknown engine '{args.engine}' (known: {', '.join(engines.ENGINES)})")
    if args.sampler not in engines.SAMPLERS:
        raise SizeError(f"unknown sampler '{args.sampler}'"
                        f" (known: {', '.join(engines.SAMPLERS)})")
    for name in ("trials", "batch", "jobs"):
        if getattr(args, name) < 1:
            raise SizeError(f"--{name} must be 1 or more, not {getattr(args, name)}")
    if args.refine is None:
        args.refine = args.trials * REFINE_SHARE[0] // REFINE_SHARE[1]
    if not 0 <= args.refine <= args.trials:
        raise SizeError(f"--refine must be from 0 to --trials ({args.trials}), not {args.refine}")
    if not SEED_RANGE[0] <= args.seed <= SEED_RANGE[1]:
        raise SizeError(f"--seed must be from {SEED_RANGE[0]} to {SEED_RANGE[1]},"
                        f" not {args.seed}")
    if args.engine != "optuna":
        for name in ("storage", "study"):
            if getattr(args, name) is not None:
                raise SizeError(f"--{name} is an Optuna option, and the engine is {args.engine}")
    if args.resume and args.storage is not None:
        raise SizeError("--resume replays the run in its own study, so it takes no --storage")
    kit = kits.load(args.kit)
    blocks.block_dir(args.block)
    return kit


def start_sizing(path, kit, shown):
    """Read the start sizing and check it against the kit."""
    return blocks.read_sizing(path, kit, shown, what="start file")


def start_point(variables, sizing, where=""):
    """Return the grid indexes of the start sizing, and a line for each value moved."""
    indexes = space.indexes_of(variables, sizing)
    moves = []
    for variable, index in zip(variables, indexes):
        number = space.given(variable, sizing)
        if not math.isclose(number, variable.values[index], rel_tol=1e-9):
            moves.append(f"size: start {variable.name} {number:.6g} moved to the grid value"
                         f" {variable.values[index]:.6g}{where}")
    return indexes, moves


def start_points(paths, shown, kit, variables):
    """Return the grid indexes of every start file, in order, and the lines of their moves."""
    starts, moves = [], []
    for path, name in zip(paths, shown):
        sizing = start_sizing(path, kit, name)
        where = f" in {name}" if len(paths) > 1 else ""
        try:
            indexes, moved = start_point(variables, sizing, where)
        except space.SpaceError as error:
            raise SizeError(f"start file {name}: {error}")
        starts.append(indexes)
        moves += moved
    return starts, moves


def open_storage(url):
    """Open a shared Optuna storage, so that a bad URL stops the command before any write."""
    import optuna
    from sqlalchemy.engine import make_url

    try:
        shown = make_url(url).render_as_string(hide_password=True)
    except Exception:
        raise SizeError("--storage is not a database URL")
    try:
        return optuna.storages.get_storage(url)
    except Exception as error:
        reason = (str(error).strip().splitlines() or [type(error).__name__])[0]
        raise SizeError(f"can't open the Optuna storage {shown}: {reason}")


# Run header

def digest(data):
    return hashlib.sha256(data).hexdigest()


def file_digest(path, what, root):
    shown = os.path.relpath(path, root)
    try:
        with open(path, "rb") as handle:
            return digest(handle.read())
    except FileNotFoundError:
        raise SizeError(f"no {what} {shown}")
    except OSError as error:
        raise SizeError(f"can't read the {what} {shown}: {error.strerror}")


def rows_digest(block, kit_name, root):
    """Return the hash of the configuration's own [[spec]] rows."""
    from wood.spice import deck

    try:
        config = deck.config(block, kit_name, root)
    except deck.DeckError as error:
        raise SizeError(str(error))
    rows = json.dumps(config.get("spec", []), sort_keys=True, default=str)
    return digest(rows.encode())


def run_header(args, root, start_paths, shown_starts):
    """Return what identifies a run: its options, start files and the hashes of its inputs."""
    signoff = os.path.join(root, "signoff")
    return {
        "block": args.block,
        "kit": args.kit,
        "engine": args.engine,
        "method": engines.method_of(args.engine, args.sampler),
        "seed": args.seed,
        "trials": args.trials,
        "refine": args.refine,
        "batch": args.batch,
        "study": "shared" if args.storage else "own",
        "start": list(shown_starts),
        "finished": False,
        "sha256": {
            "start": [file_digest(path, "start file", root) for path in start_paths],
            "variables": file_digest(space.path(args.block), "variables file", root),
            "limits": file_digest(os.path.join(signoff, f"{args.block}_{args.kit}.limits.toml"),
                                  "locked limits", root),
            "rows": rows_digest(args.block, args.kit, root),
        },
    }


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return json.dumps(value)


def header_text(header):
    lines = ["# Sizing run, generated by wood size. wood size --resume checks its options"
             " against these.", ""]
    lines += [f"{key} = {toml_value(value)}" for key, value in header.items()
              if not isinstance(value, dict)]
    for name, table in header.items():
        if isinstance(table, dict):
            lines += ["", f"[{name}]"]
            lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def differences(old, new):
    """Return a few words on each way an earlier run's header differs from this one."""
    found = []
    for key in MATCHED:
        if old.get(key) != new[key]:
            found.append(f"{key} ({old.get(key)} in the run, {new[key]} asked)")
    hashes = old.get("sha256") if isinstance(old.get("sha256"), dict) else {}
    for key, what in HASHED.items():
        if hashes.get(key) != new["sha256"][key]:
            found.append(what)
    return found


def resumed(folder, header, shown):
    """Return the log of the unfinished run in folder, after checking its header."""
    path = os.path.join(folder, HEADER)
    try:
        with open(path, "rb") as handle:
            old = tomllib.load(handle)
    except FileNotFoundError:
        raise SizeError(f"no run to resume in {shown} (no {HEADER})")
    except OSError as error:
        raise SizeError(f"can't read {os.path.join(shown, HEADER)}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"garbled run header {os.path.join(shown, HEADER)}: {error}")
    if old.get("finished") is not False:
        raise SizeError(f"the run in {shown} is finished, so there is nothing to resume")
    found = differences(old, header)
    if found:
        raise SizeError(f"can't resume the run in {shown}, it differs in {', '.join(found)}")
    try:
        replay = trial_log.entries(os.path.join(folder, LOG), os.path.join(shown, LOG))
    except trial_log.LogError as error:
        raise SizeError(f"can't resume: {error}")
    if len(replay) > header["trials"]:
        raise SizeError(f"can't resume the run in {shown}, its log holds {len(replay)} trials"
                        f" of {header['trials']}")
    return replay


def write_file(path, text):
    """Write a file whole, so that an interrupted write leaves the old one."""
    partial = f"{path}.partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, path)


# Best sizing

def sizing_text(outcome, block, kit_name, names, variables=(), log_name=LOG):
    trial = outcome.best
    evaluation = trial.evaluation
    lines = [
        f"# {block} sizing on {kit_name}, generated by wood size from trial {trial.count} of"
        f" {len(outcome.trials)} in {log_name} ({outcome.engine} {outcome.method},"
        f" seed {outcome.seed})",
        "# Widths and lengths in um, w is the total width over nf fingers. Do not edit;"
        " run wood size again.",
    ]
    if evaluation.feasible:
        lines.append(f"# Every constraint holds, area {evaluation.area:.1f} um2.")
    else:
        lines.append(f"# No trial was feasible. This one falls least short, and"
                     f" {engines.furthest(evaluation, names)}.")

    # Write the groups in the order of the variables, as a trial read back from the log
    # has them in alphabetical order
    order = list(dict.fromkeys(variable.group for variable in variables))
    groups = sorted(evaluation.sizing, key=lambda group: (
        order.index(group) if group in order else len(order), group))
    for group in groups:
        table = evaluation.sizing[group]
        keys = sorted(table, key=lambda key: (KEY_ORDER.index(key) if key in KEY_ORDER
                                              else len(KEY_ORDER), key))
        lines += ["", f"[{group}]"]
        lines += [f"{key} = {table[key]!r}" for key in keys]
    return "\n".join(lines) + "\n"


def shown_path(path):
    relative = os.path.relpath(path)
    return os.path.abspath(path) if relative.startswith("..") else relative


def summary(outcome, path):
    trial = outcome.best
    shown = shown_path(path)
    if trial.evaluation.feasible:
        return (f"size: best of {len(outcome.trials)} trials is trial {trial.count},"
                f" {trial.phase} phase, area {trial.evaluation.area:.1f} um2, written to {shown}")
    return (f"size: none of {len(outcome.trials)} trials is feasible, trial {trial.count}"
            f" ({trial.phase} phase) falls least short, written to {shown}")


def results(outcome):
    """Return the run's first feasible trial, best trial and trials by phase, for run.toml."""
    first = next((trial for trial in outcome.trials if trial.evaluation.feasible), None)
    found = {"first_feasible": first.count if first else "none"}
    if first:
        found["first_feasible_phase"] = first.phase
    found["best"] = outcome.best.count
    found["best_phase"] = outcome.best.phase
    found["phases"] = {phase: sum(trial.phase == phase for trial in outcome.trials)
                       for phase in engines.PHASES}
    return found


def result_lines(found):
    if found["first_feasible"] == "none":
        first = "size: no trial is feasible"
    else:
        first = (f"size: first feasible trial {found['first_feasible']},"
                 f" {found['first_feasible_phase']} phase")
    counts = ", ".join(f"{phase} {count}" for phase, count in found["phases"].items())
    return [first, f"size: trials by phase, {counts}"]


def default_output(args, root):
    method = engines.method_of(args.engine, args.sampler)
    return os.path.join(root, "runs", "size",
                        f"{args.block}_{args.kit}_{args.engine}_{method}_seed{args.seed}")


def command(args, build=None):
    """Size a block; 2 on a refusal, 1 when no trial is feasible, 128 + N on signal N."""
    from wood.spice import batch

    # End the ngspice processes of the real objective on a signal
    stop = batch.terminate_all if build is None else None
    state = {"written": None}
    with engines.Signals(stop) as signals:
        try:
            return sized(args, build, signals, state)
        except engines.Interrupted as interrupt:
            where = state["written"]
            resume = (f", logged in {where}, and --resume goes on from there" if where
                      else ", nothing was written")
            print(f"wood: stopped by {interrupt} after {interrupt.done} of {args.trials}"
                  f" trials{resume}", file=sys.stderr)
            return interrupt.status


def sized(args, build, signals, state):
    from wood.optimise import objective
    from wood.spice import batch

    if build is None:
        build = objective.build

    # Check every option and input, and build the objective, before any write
    try:
        with signals.running():
            kit = check(args)
            root = blocks.root()
            start_paths = args.start or [os.path.join(blocks.block_dir(args.block),
                                                      f"seed_{args.kit}.toml")]
            shown = args.start or [os.path.relpath(start_paths[0], root)]
            variables = space.load(args.block, args.kit)
            starts, moves = start_points(start_paths, shown, kit, variables)
            header = run_header(args, root, start_paths, shown)
            output = args.output or default_output(args, root)
            shown_output = shown_path(output)
            replay = resumed(output, header, shown_output) if args.resume else []
            storage = open_storage(args.storage) if args.storage else None
            target = build(args.kit, args.block, args.jobs, os.path.join(output, "spice"))
    except (SizeError, kits.KitError, blocks.BlockError, space.SpaceError,
            objective.ObjectiveError) as error:
        print(f"wood: {error}", file=sys.stderr)
        return 2

    print(f"size: {args.block} on {args.kit}, {args.engine} {header['method']}, {args.trials}"
          f" trials ({args.refine} of them refinement) in batches of {args.batch}, seed"
          f" {args.seed}, {args.jobs} jobs, start {', '.join(shown)}, run folder {shown_output}",
          flush=True)
    for text in moves:
        print(text, flush=True)
    if args.resume:
        print(f"size: resuming after {len(replay)} of {args.trials} trials, answered from"
              f" {os.path.join(shown_output, LOG)}", flush=True)

    # Start the run folder, removing an earlier run's best sizing first
    log_path = os.path.join(output, LOG)
    try:
        os.makedirs(output, exist_ok=True)
        if os.path.exists(os.path.join(output, BEST)):
            os.remove(os.path.join(output, BEST))
        if not args.resume:
            open(log_path, "w").close()
        write_file(os.path.join(output, HEADER), header_text(header))
    except OSError as error:
        print(f"wood: can't start the run folder {shown_output}: {error.strerror}",
              file=sys.stderr)
        return 2
    state["written"] = os.path.join(shown_output, LOG)

    # Run the engine
    if storage is None:
        storage = f"sqlite:///{os.path.abspath(os.path.join(output, 'optuna.db'))}"
    try:
        outcome = engines.run(
            args.engine, target, args.trials, args.seed, args.batch, starts=starts,
            refine=args.refine, log=log_path, storage=storage, study=args.study,
            sampler=args.sampler, fresh=args.storage is None, progress=lambda text: print(text, flush=True),
            replay=replay, signals=signals)
    except (engines.EngineError, space.SpaceError, objective.ObjectiveError,
            batch.BatchError, trial_log.LogError) as error:
        print(f"wood: {error}", file=sys.stderr)
        return 2

    # Write the best trial's sizing, then mark the run finished with its results
    path = os.path.join(output, BEST)
    found = results(outcome)
    try:
        write_file(path, sizing_text(outcome, args.block, args.kit, target.constraint_names,
                                     target.variables))
        write_file(os.path.join(output, HEADER),
                   header_text({**header, "finished": True, **found}))
    except OSError as error:
        print(f"wood: can't write {path}: {error.strerror}", file=sys.stderr)
        return 2
    for text in result_lines(found):
        print(text)
    print(summary(outcome, path))
    return 0 if outcome.best.evaluation.feasible else 1


def main(argv=None, build=None):
    parser = argparse.ArgumentParser(prog="wood size")
    add_arguments(parser)
    return command(parser.parse_args(argv), build)
