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

# Band keys of rows that share one
BAND_KEYS = {"gm_rf_l": "gm_rf", "gm_rf_d": "gm_rf"}

# Test voltage across the Rf copy of the gmrf deck (V)
RF_PROBE_V = 0.1

# Note on a mismatch row whose samples a screened trial did not run
SCREENED = "not run, screened"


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
    screen: float | None = None

    @property
    def mismatch(self):
        return bool(self.points) and all(point.sample is not None for point in self.points)

    @property
    def nominal(self):
        return bool(self.points) and all(point.sample is None for point in self.points)


def corner_table(limits, config=None):
    """Return the locked corners and the configuration's own corners, by name.

    signoff runs every row that names no corners at both kinds, so the objective does too.
    A configuration corner that takes a locked corner's name is refused.
    """
    table = {corner["name"]: corner for corner in limits["corner"]}
    for corner in (config or {}).get("corner", []):
        if corner["name"] in table:
            raise ObjectiveError(f"the configuration's corner {corner['name']} has the name"
                                 f" of a locked corner")
        table[corner["name"]] = corner
    return table


def row_supplies(row):
    """Return the supplies that a row's `at` sets, or None where it keeps each corner's."""
    found = row.get("at", {}).get("vdd")
    if found is None:
        return None
    found = found if isinstance(found, list) else [found]
    if not found or any(type(value) not in (int, float) or not math.isfinite(value)
                        or value <= 0 for value in found):
        raise ObjectiveError(f"row {row['name']} has at.vdd = {found!r}, which is not a"
                             f" list of supplies above 0")
    return [float(value) for value in found]


def row_points(row, corners):
    """Return every point at which signoff judges a row: corners, temperatures, supplies
    and samples."""
    supplies = row_supplies(row)
    bench = row["figure"].split(".")[0]
    samples = row.get("samples")
    names = row.get("corners") or (["tt"] if samples else list(corners))
    points = []
    for name in names:
        if name not in corners:
            raise ObjectiveError(f"row {row['name']} names corner {name}, which is neither"
                                 f" locked nor in the configuration")
        corner = corners[name]
        temps = row.get("at", {}).get("temp") or [corner["temp"]]
        for temp in temps:
            for vdd in supplies or [corner["vdd"]]:
                for sample in (range(1, samples + 1) if samples else [None]):
                    points.append(batch.Point(
                        bench, name, corner["process"], float(vdd), float(temp),
                        corner.get("res", "typical"), corner.get("cap", "typical"), sample,
                        moved=supplies is not None))
    return tuple(points)


def point_corner(corners, point):
    """Return the corner of a point from a corner table, with the point's own supply."""
    return dict(corners[point.corner], vdd=point.vdd)


def rows_of(limits, config, guards):
    """Return the binding rows of the locked limits and the configuration, and the points.

    Stretch rows are left out. The structural rows gm_rf_l, gm_rf_d and sense are held
    at the corner and temperature points of the zt row. A scored row with no guard band
    is refused.
    """
    corners = corner_table(limits, config)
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
        name = f"gm_rf_{side}"
        rows.append(Row(name, "gmrf", name, "min", GM_RF_MIN, gm_points,
                        space.band(guards, BAND_KEYS[name]), GM_RF_MIN))
    rows.append(Row("sense", "ac", "zt_sense_ohm", "min", SENSE_MIN, plain,
                    space.band(guards, "sense"), SCALES["sense"]))
    return rows


def set_screens(rows, screens):
    """Give every nominal row its screening band, refusing a row that has none."""
    for row in rows:
        if row.nominal:
            row.screen = space.band(screens, BAND_KEYS.get(row.name, row.name), "screen")


def outside(row, value):
    """Tell whether a worst value misses the row's limit by more than its screening band."""
    if row.sense == "min":
        return value < row.limit - row.screen
    return value > row.limit + row.screen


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
        self.corners = corner_table(self.limits, self.config)
        self.rows = rows_of(self.limits, self.config, space.guards(block, self.base))
        set_screens(self.rows, space.screens(block, self.base))
        self.screen = True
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
        probed_path = netlist_path.removesuffix(".spice") + "_probed.spice"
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
        """Return the header of one simulation of a point, seeded as signoff seeds a sample."""
        return deck.header(self.kit, point_corner(self.corners, point), point.temp, self.block,
                           self.base, point.sample)

    def deck_text(self, point, netlist_path, counts, trials, samples=None):
        """Return the deck of one process: every trial at a point, or at each of SAMPLES.

        A sample is seeded by setseed alone, since the header's seed option would be
        applied again at every reset.
        """
        samples = tuple(samples) if samples else (point.sample,)
        plain = dataclasses.replace(point, sample=None)
        header = deck.header(self.kit, point_corner(self.corners, point), point.temp, self.block,
                             self.base, mismatch=samples != (None,))
        circuit, control, defaults = self.circuit(plain, netlist_path, counts)
        controls = batch.control_lines(trials, control, defaults, samples)
        title = point.name
        if len(samples) > 1:
            title = f"{plain.name}/samples {samples[0]} to {samples[-1]}"
        return "\n".join([f"* {title}, generated by wood.optimise.objective", header,
                          *circuit, *controls, ".end", ""])

    # Scoring

    def evaluate(self, trial_values, screen=None):
        """Score a batch of trials, each a value by variable name, and return Evaluations.

        Every trial runs at the nominal points first. With screening on (the
        objective's screen attribute, unless SCREEN says otherwise) a trial runs its
        mismatch samples only while each nominal row misses its limit by no more than
        its screening band, and Evaluation.screened names the row of a trial that
        was screened out.
        """
        screen = self.screen if screen is None else screen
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

        # Write a netlist for each group of piece counts
        netlists = []
        for number, (key, members) in enumerate(sorted(groups.items())):
            sizing = evaluations[members[0]].sizing
            path = os.path.join(folder, f"netlist_{number}.spice")
            with open(path, "w") as handle:
                handle.write(netlist.parametric(self.block, self.kit, sizing,
                                                self.base, "a trial's sizing"))
            netlists.append((f"netlist_{number}", dict(key), members, path))

        # Run the nominal points, then screen each trial on its nominal rows
        plain = [point for point in self.points if point.sample is None]
        self.run_points(folder, netlists, evaluations, [(point, None) for point in plain])
        for evaluation in evaluations:
            refuse_non_positive(evaluation)
            if screen:
                evaluation.screened = self.screening(evaluation)
            if evaluation.screened:
                evaluation.points = {point.name: point.record() for point in plain}

        # Run the mismatch samples of the trials left
        left = [index for _, _, members, _ in netlists for index in members
                if not evaluations[index].screened]
        self.run_samples(folder, evaluations, left)

        for evaluation in evaluations:
            self.score(evaluation)
        return evaluations

    def area(self, values):
        """Return the area model's estimate of one trial, infinite where it can't be drawn."""
        sizing = space.sizing_of(self.variables, values)
        try:
            blocks.check_sizing(sizing, self.kit_module, "the trial's sizing")
            return areas.estimate(self.block, self.kit, sizing, self.base).total
        except (blocks.BlockError, areas.AreaError):
            return math.inf

    def run_samples(self, folder, evaluations, indexes):
        """Run the mismatch samples of the trials INDEXES and file their figures.

        Each trial runs in a process for each bench, corner and temperature, on a
        netlist of its own written with numbers. On SKY130 a size written as a .param
        expression on a device line moves the mismatch draw away from signoff's.
        """
        sampled = {}
        for point in self.points:
            if point.sample is not None:
                plain = dataclasses.replace(point, sample=None)
                sampled.setdefault(plain, []).append(point.sample)
        written = []
        for index in indexes:
            sizing = evaluations[index].sizing
            path = os.path.join(folder, f"trial_{index}.spice")
            with open(path, "w") as handle:
                handle.write(netlist.write(self.block, self.kit, self.base, sizing,
                                           "a trial's sizing"))
            written.append((f"trial_{index}", dict(netlist.counts(sizing)), [index], path))
        self.run_points(folder, written, evaluations,
                        [(point, tuple(samples)) for point, samples in sampled.items()],
                        numbers=True)

    def run_points(self, folder, netlists, evaluations, points, numbers=False):
        """Run every trial of every netlist at each (point, samples) and file the figures.

        NETLISTS holds a folder name, the piece counts, the trials and the path of each
        netlist. A netlist written with NUMBERS holds one trial and takes no sizes.
        """
        jobs, owners = [], []
        for label, counts, members, path in netlists:
            trials = [{name: f"{value:.10g}" for name, value in
                       netlist.parameters(evaluations[index].sizing).items()}
                      for index in members]
            if numbers:
                trials = [{}]
            for point, samples in points:
                name = safe(point.name) + ("_samples" if samples else "")
                where = os.path.join(folder, label, name)
                post = self.loop_post if point.bench == "loop" else None
                expected = () if point.bench == "loop" else self.expected(point.bench)
                text = self.deck_text(point, path, counts, trials, samples)
                jobs.append(batch.Job(point, where, text, trials, expected,
                                      tuple(self.kit_module.spiceinit()), post,
                                      samples or (point.sample,)))
                owners.append(members)
        results = batch.run(jobs, self.jobs) if jobs else []

        # Gather each trial's figures by point
        for job, members, outcomes in zip(jobs, owners, results):
            for unit, outcome in enumerate(outcomes):
                point, trial = job.unit(unit)
                evaluations[members[trial]].figures[point.name] = outcome.figures
                evaluations[members[trial]].problems += outcome.problems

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

    def worst_of(self, evaluation, row):
        """Return a row's worst figure over its points."""
        if row.figure == AREA_FIGURE:
            value = evaluation.area if math.isfinite(evaluation.area) else None
            return reduce.Worst(value, "area model" if value is not None else None,
                                [] if value is not None else ["no area"])
        values = {}
        for point in row.points:
            figures = evaluation.figures.get(point.name)
            if figures is not None and row.figure in figures:
                values[point.name] = figures[row.figure]
        return reduce.worst(values, [point.name for point in row.points], row.sense)

    def screening(self, evaluation):
        """Return the nominal row that screens a trial out, or None when none does.

        Of the rows that miss their limit by more than their screening band, the one
        of least margin is named. A row with a figure missing screens nothing, as the
        trial fails on it anyway.
        """
        found = []
        for order, row in enumerate(self.rows):
            if row.screen is None:
                continue
            worst = self.worst_of(evaluation, row)
            if worst.value is not None and outside(row, worst.value):
                found.append((reduce.margin(worst.value, row.sense, row.limit, row.guard,
                                            row.scale), order, row.name))
        return min(found)[2] if found else None

    def stand_in(self, evaluation, row):
        """Return the margin a mismatch row takes when its samples were screened out.

        It is the least margin of the nominal rows of the same figure and of the row
        that screened the trial. The nominal margin alone would let a trial screened
        out on another row look closer to feasible than a trial whose samples ran.
        """
        names = [other.name for other in self.rows
                 if other.nominal and (other.bench, other.figure) == (row.bench, row.figure)]
        margins = [evaluation.constraints.get(name) for name in names + [evaluation.screened]]
        if any(margin is None for margin in margins):
            return None
        return min(margins)

    def score(self, evaluation):
        """Reduce every row over its points and set the trial's margins."""
        refuse_non_positive(evaluation)
        skipped = []
        for row in self.rows:
            if row.mismatch and evaluation.screened:
                skipped.append(row)
                continue
            worst = self.worst_of(evaluation, row)
            evaluation.constraints[row.name] = reduce.margin(
                worst.value, row.sense, row.limit, row.guard, row.scale)
            evaluation.worst[row.name] = {"value": worst.value, "point": worst.point,
                                          "limit": row.limit, "sense": row.sense}
            if worst.problems and not evaluation.problems:
                evaluation.problems += [f"{row.name}: {problem}" for problem in worst.problems]

        # Give the mismatch rows of a screened trial their stand-in margins
        for row in skipped:
            evaluation.constraints[row.name] = self.stand_in(evaluation, row)
            evaluation.worst[row.name] = {"value": None, "point": None, "limit": row.limit,
                                          "sense": row.sense, "note": SCREENED,
                                          "screened_by": evaluation.screened}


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
