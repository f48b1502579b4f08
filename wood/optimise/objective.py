"""Sizing objective: area under every binding row at every point"""

import dataclasses
import math
import os
import shutil
from dataclasses import dataclass

from wood import area as areas
from wood import block as blocks
from wood import kits
from wood.benches import loop
from wood.optimise import reduce, space
from wood.optimise.result import Evaluation
from wood.spice import batch, deck, netlist, parse

# Benches that the objective runs, with the figures each must print
DECK_BENCHES = {
    "ac": ("zt_dbohm", "bw_mhz", "idd_ma"),
    "noise": ("in_rms_na",),
    "cmrr": ("cmrr_db",),
}
OWN_BENCHES = {"loop": ("pm_deg",),
               "gmrf": ("gm_rf_l", "gm_rf_d", "rf_ohm", "gm_l_s", "gm_d_s", "trip_l_v", "trip_d_v")}

# Figures above 0 by nature. One that reads 0 or below was not measured (a noise
# node that ngspice lacks integrates to exactly 0), so the trial must not score it.
POSITIVE = ("in_rms_na", "bw_mhz", "idd_ma", "pm_deg", "rf_ohm",
            "gm_rf_l", "gm_rf_d", "gm_l_s", "gm_d_s")

# The ac bench's projection on the expected sense at 1 MHz, printed after its own lines
# and only where the bench printed zt
SENSE_LINES = ["if zt_found > 0", 'echo "zt_sense_ohm = $&zre"', "end"]

# Rows that hold a drawn figure rather than a simulated one
AREA_FIGURE = "area_um2"
UNSCORED = {"areamodel.error_pct": "the area model's error needs the drawn cell"}

# Structural rows: gm·Rf in both TIAs, and the transimpedance in its expected sense.
# The sense floor is the ac bench's own (it prints -60 dBOhm at or below 1 mOhm).
GM_RF_MIN = 3.0
SENSE_MIN = 1e-3
SCALES = {"sense": 1000.0}

# Test voltage across the Rf copy of the gmrf deck (V)
RF_PROBE_V = 0.1


class ObjectiveError(Exception):
    pass


@dataclass
class Row:
    """A constraint: a figure's worst over its points against a limit."""
    name: str
    bench: str
    figure: str
    sense: str
    limit: float
    points: tuple
    guard: float = 0.0
    scale: float = 1.0


def corner_table(limits):
    return {corner["name"]: corner for corner in limits["corner"]}


def row_points(row, corners):
    """Return every point at which signoff judges a row: corners, temperatures, samples."""
    bench = row["figure"].split(".")[0]
    samples = row.get("samples")
    names = row.get("corners") or (["tt"] if samples else list(corners))
    points = []
    for name in names:
        if name not in corners:
            raise ObjectiveError(f"row {row['name']} names corner {name}, which is not locked")
        corner = corners[name]
        temps = row.get("at", {}).get("temp") or [corner["temp"]]
        for temp in temps:
            for sample in (range(1, samples + 1) if samples else [None]):
                points.append(batch.Point(
                    bench, name, corner["process"], corner["vdd"], float(temp),
                    corner.get("res", "typical"), corner.get("cap", "typical"), sample))
    return tuple(points)


def rows_of(limits, config, guards):
    """Return the binding rows of the locked limits and the configuration, and the points.

    Stretch rows are left out. The structural rows gm_rf_l, gm_rf_d and sense are held
    at the corner and temperature points of the zt row. A scored row with no guard band
    is refused.
    """
    corners = corner_table(limits)
    rows = []
    for entry in list(limits.get("spec", [])) + list(config.get("spec", [])):
        if entry.get("stretch") or entry["figure"] in UNSCORED:
            continue
        sense = "min" if "min" in entry else "max"
        limit = float(entry[sense])
        bench, figure = entry["figure"].split(".", 1)
        points = () if figure == AREA_FIGURE else row_points(entry, corners)
        rows.append(Row(entry["name"], bench, figure, sense, limit, points,
                        space.band(guards, entry["name"]), max(abs(limit), 1.0)))

    # Add the structural rows at the zt row's points
    zt = next((row for row in rows if row.name == "zt"), None)
    if zt is None:
        raise ObjectiveError("the limits have no zt row to take the structural points from")
    plain = tuple(point for point in zt.points if point.sample is None)
    gm_points = tuple(dataclasses.replace(point, bench="gmrf") for point in plain)
    for side in ("l", "d"):
        rows.append(Row(f"gm_rf_{side}", "gmrf", f"gm_rf_{side}", "min", GM_RF_MIN,
                        gm_points, space.band(guards, "gm_rf"), GM_RF_MIN))
    rows.append(Row("sense", "ac", "zt_sense_ohm", "min", SENSE_MIN, plain,
                    space.band(guards, "sense"), SCALES["sense"]))
    return rows


def unique_points(rows):
    """Return every point of every row once, in a fixed order."""
    seen = {}
    for row in rows:
        for point in row.points:
            seen.setdefault(point.name, point)
    return list(seen.values())


class Objective:
    """The area model of a block under its binding rows, scored by the batch runner."""

    def __init__(self, kit_name, block, jobs, folder, base=None):
        self.kit = kit_name
        self.block = block
        self.base = base or blocks.root()
        self.jobs = jobs
        self.folder = os.path.abspath(folder)
        self.kit_module = kits.load(kit_name)
        self.topology = blocks.load_topology(block, self.base)
        self.variables = space.load(block, kit_name, self.base)
        try:
            self.limits = deck.limits(block, kit_name, self.base)
            self.config = deck.config(block, kit_name, self.base)
        except deck.DeckError as error:
            raise ObjectiveError(str(error))
        self.rows = rows_of(self.limits, self.config, space.guards(block, self.base))
        self.points = unique_points(self.rows)
        self.constraint_names = [row.name for row in self.rows]
        self.decks = self.bench_decks()
        self.batches = 0

    def bench_decks(self):
        """Return the deck path of each deck bench, as the configuration names it."""
        found = {}
        for entry in self.config.get("bench", []):
            if entry.get("name") in DECK_BENCHES and "deck" in entry:
                found[entry["name"]] = os.path.join(self.base, entry["deck"])
        missing = [name for name in DECK_BENCHES if name not in found]
        if missing:
            raise ObjectiveError(f"the sign-off configuration has no deck for"
                                 f" {', '.join(missing)}")
        return found

    # Decks

    def circuit(self, point, netlist_path, counts):
        """Return the circuit lines, control lines and bench parameters of a point's bench."""
        if point.bench in DECK_BENCHES:
            path = self.decks[point.bench]
            with open(path) as handle:
                text = handle.read().split("\n", 1)[1]
            folder = os.path.dirname(path)
            text = deck.INCLUDE.sub(
                lambda match: f'.include "{os.path.join(folder, match.group(1))}"', text)
            circuit, control, defaults = batch.bench_parts(text)
            if point.bench == "ac":
                control = control + SENSE_LINES
            return [f'.include "{netlist_path}"', circuit], control, defaults
        if point.bench == "loop":
            return self.loop_circuit(netlist_path)
        return self.gmrf_circuit(netlist_path, counts)

    def fixture(self):
        return os.path.join(blocks.block_dir(self.block, self.base), "benches", "fixture.inc")

    def loop_strings(self):
        return [(name, first, last) for name, first, last, group in self.topology.STRINGS
                if group == "rf"]

    def loop_circuit(self, netlist_path):
        """Splice the loop probes into the netlist, as the loop bench does."""
        with open(netlist_path) as handle:
            text = handle.read()
        spliced, strings = loop.splice(text, self.topology.NAME, self.loop_strings(), self.kit)
        probed_path = netlist_path.replace(".spice", "_probed.spice")
        if not os.path.exists(probed_path):
            with open(probed_path, "w") as handle:
                handle.write(spliced)
        ports = " ".join(f"{string.name}_x {string.name}_y" for string in strings)
        names = [string.name for string in strings]
        lines = [f'.include "{probed_path}"',
                 f"xdut inl ind out vdd 0 {ports} {loop.probed(self.topology.NAME)}",
                 f'.include "{self.fixture()}"']
        for name in names:
            lines += loop.probes(name)
        control = loop.injections(names, suffix=f"_{batch.TRIAL}")[1:-1]
        return lines, control, {}

    def gmrf_circuit(self, netlist_path, counts):
        """Return the cell with a copy of one Rf string beside it, 0.1 V across the copy."""
        kit = self.kit_module
        lines = [f'.include "{netlist_path}"', f"xdut inl ind out vdd 0 {self.topology.NAME}",
                 f'.include "{self.fixture()}"']
        strings = [(name, first) for name, first, _, group in self.topology.STRINGS
                   if group == "rf"]
        count = counts["rf"]
        nets = ["rfa"] + [f"rfa_{index}" for index in range(1, count)] + ["0"]
        for index in range(count):
            lines.append(kit.resistor_param_line(
                f"rfcopy{index}", nets[index], nets[index + 1], "0",
                netlist.parameter("rf", "piece_w"), netlist.parameter("rf", "piece_l")))
        lines.append(f"vrf rfa 0 {RF_PROBE_V}")

        # Sum gm over each TIA's two devices, by the net the pair drives
        control = ["op", f"let rf = {RF_PROBE_V}/abs(i(vrf))", 'echo "rf_ohm = $&rf"']
        for name, drain in strings:
            side = name[len("rf"):]
            devices = [(device, kind) for device, kind, net, _, _, _, grouping
                       in self.topology.MOSFETS if grouping == "tia" and net == drain]
            terms = "+".join(kit.gm_vector(f"xdut.x{device}", kind) for device, kind in devices)
            control += [f"let gm_{side} = {terms}", f"let gmrf_{side} = gm_{side}*rf",
                        f'echo "gm_{side}_s = $&gm_{side}"', f'echo "gm_rf_{side} = $&gmrf_{side}"',
                        f"let trip_{side} = v(xdut.{drain})", f'echo "trip_{side}_v = $&trip_{side}"']
        return lines, control, {}

    def header(self, point):
        corner = corner_table(self.limits)[point.corner]
        return deck.header(self.kit, corner, point.temp, self.block, self.base, point.sample)

    def deck_text(self, point, netlist_path, counts, trials):
        header = self.header(point)
        circuit, control, defaults = self.circuit(point, netlist_path, counts)
        controls = batch.control_lines(trials, control, defaults, point.sample)
        return "\n".join([f"* {point.name}, generated by wood.optimise.objective", header,
                          *circuit, *controls, ".end", ""])

    # Scoring

    def evaluate(self, trial_values):
        """Score a batch of trials, each a value by variable name, and return Evaluations."""
        self.batches += 1
        folder = os.path.join(self.folder, f"batch_{self.batches}")
        previous = os.path.join(self.folder, f"batch_{self.batches - 1}")
        shutil.rmtree(previous, ignore_errors=True)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)

        # Size each trial and estimate its area
        evaluations, groups = [], {}
        for index, values in enumerate(trial_values):
            sizing = space.sizing_of(self.variables, values)
            evaluation = Evaluation(dict(values), sizing, float("nan"),
                                    {name: None for name in self.constraint_names},
                                    points={point.name: point.record() for point in self.points})
            try:
                blocks.check_sizing(sizing, self.kit_module, "the trial's sizing")
                evaluation.area = areas.estimate(self.block, self.kit, sizing, self.base).total
            except (blocks.BlockError, areas.AreaError) as error:
                evaluation.problems.append(f"not drawn: {error}")
            evaluations.append(evaluation)
            if not evaluation.problems:
                groups.setdefault(netlist.counts(sizing), []).append(index)

        # Run every point of every netlist group
        jobs, owners = [], []
        for number, (key, members) in enumerate(sorted(groups.items())):
            sizing = evaluations[members[0]].sizing
            path = os.path.join(folder, f"netlist_{number}.spice")
            with open(path, "w") as handle:
                handle.write(netlist.parametric(self.block, self.kit, sizing,
                                                self.base, "a trial's sizing"))
            trials = [{name: f"{value:.10g}" for name, value in
                       netlist.parameters(evaluations[index].sizing).items()}
                      for index in members]
            for point in self.points:
                where = os.path.join(folder, f"netlist_{number}", safe(point.name))
                post = self.loop_post if point.bench == "loop" else None
                expected = () if point.bench == "loop" else self.expected(point.bench)
                text = self.deck_text(point, path, dict(key), trials)
                jobs.append(batch.Job(point, where, text, trials, expected,
                                      tuple(self.kit_module.spiceinit()), post))
                owners.append(members)
        results = batch.run(jobs, self.jobs)

        # Gather each trial's figures by point
        for job, members, outcomes in zip(jobs, owners, results):
            for index, outcome in zip(members, outcomes):
                evaluations[index].figures[job.point.name] = outcome.figures
                evaluations[index].problems += outcome.problems
        for evaluation in evaluations:
            self.score(evaluation)
        return evaluations

    def expected(self, bench):
        figures = DECK_BENCHES.get(bench) or OWN_BENCHES[bench]
        return figures + (("zt_sense_ohm",) if bench == "ac" else ())

    def loop_post(self, job, outcomes):
        """Turn each trial's two injections into the worse phase margin."""
        for index, outcome in enumerate(outcomes):
            margins = []
            try:
                for name, _, _ in self.loop_strings():
                    margins.append(loop.phase_margin(
                        *loop.measure(job.folder, name, f"_{index}"))[0])
            except loop.LoopError as error:
                outcome.figures["pm_deg"] = None
                outcome.problems.append(f"{job.point.name}: {error}")
                continue
            outcome.figures["pm_deg"] = min(margins)

    def score(self, evaluation):
        """Reduce every row over its points and set the trial's margins."""
        refuse_non_positive(evaluation)
        for row in self.rows:
            if row.figure == AREA_FIGURE:
                value = evaluation.area if math.isfinite(evaluation.area) else None
                worst = reduce.Worst(value, "area model" if value is not None else None,
                                     [] if value is not None else ["no area"])
            else:
                values = {}
                for point in row.points:
                    figures = evaluation.figures.get(point.name)
                    if figures is not None and row.figure in figures:
                        values[point.name] = figures[row.figure]
                worst = reduce.worst(values, [point.name for point in row.points], row.sense)
            evaluation.constraints[row.name] = reduce.margin(
                worst.value, row.sense, row.limit, row.guard, row.scale)
            evaluation.worst[row.name] = {"value": worst.value, "point": worst.point,
                                          "limit": row.limit, "sense": row.sense}
            if worst.problems and not evaluation.problems:
                evaluation.problems += [f"{row.name}: {problem}" for problem in worst.problems]


def refuse_non_positive(evaluation):
    """Take out every figure of POSITIVE that reads 0 or below, and name it in the problems."""
    for point, figures in evaluation.figures.items():
        for name in POSITIVE:
            value = (figures or {}).get(name)
            if value is not None and value <= 0:
                figures[name] = None
                evaluation.problems.append(f"{point}: {name} reads {value:g}, which is not above 0")


def safe(name):
    return name.replace("/", "_")


def build(kit, block, jobs, folder, base=None):
    """Return the objective of a block on a kit, its runs under FOLDER."""
    try:
        return Objective(kit, block, jobs, folder, base)
    except (space.SpaceError, deck.DeckError, parse.NetlistError) as error:
        raise ObjectiveError(str(error))
