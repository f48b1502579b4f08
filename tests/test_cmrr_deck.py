"""CMRR deck on one load"""

import math
import os
import re

import pytest

from wood import block as blocks
from wood import kits
from wood.spice import batch, deck, netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCHES = os.path.join(ROOT, "blocks", "twin_tia", "benches")
KITS = ("sky130", "sg13g2")

# The three drive sources and their AC magnitudes in the first run
SOURCE = re.compile(r"^(il|id|isource)(\s+\S+\s+\S+\s+dc\s+0\s+ac\s+)(\S+)(.*)$", re.I | re.M)
FIRST_RUN = {"il": "0.5", "id": "0.5", "isource": "0"}
SWAPPED = ["alter il acmag=0", "alter id acmag=0", "alter isource acmag=1"]
ANALYSIS = "ac lin 1 10Meg 10Meg"


def committed():
    with open(os.path.join(BENCHES, "cmrr.sp")) as handle:
        return handle.read()


def with_includes(text):
    return deck.INCLUDE.sub(
        lambda match: f'.include "{os.path.join(BENCHES, match.group(1))}"', text)


def schematic(kit):
    with open(os.path.join(ROOT, "blocks", "twin_tia", f"twin_tia_{kit}.spice")) as handle:
        return handle.read()


def one_drive(circuit, magnitudes):
    """Return the deck's circuit with the sources' AC magnitudes set by name."""
    found = []

    def set_magnitude(match):
        found.append(match.group(1).lower())
        return match.group(1) + match.group(2) + magnitudes[match.group(1).lower()] + match.group(4)

    text = SOURCE.sub(set_magnitude, circuit)
    assert sorted(found) == sorted(magnitudes), f"drive sources found: {found}"
    return text


# Deck shape
def test_both_drives_run_on_one_load():
    print("reading the control section and drive sources of cmrr.sp")
    circuit, control, defaults = batch.bench_parts(committed())
    control = [line.strip() for line in control if not line.strip().startswith("*")]
    print(f"control: {control}")
    assert not [line for line in control if line.lower() == "reset"], "the deck resets"
    assert not [line for line in control if line.lower().startswith("alterparam")]
    assert defaults == {}, f"the deck has parameters of its own: {defaults}"

    # Find the alter lines between the two analyses
    analyses = [index for index, line in enumerate(control) if line == ANALYSIS]
    assert len(analyses) == 2
    between = [line for line in control[analyses[0]:analyses[1]] if line.startswith("alter")]
    assert between == SWAPPED

    # Read the magnitudes as written
    magnitudes = {match.group(1).lower(): match.group(3) for match in SOURCE.finditer(circuit)}
    print(f"first run magnitudes: {magnitudes}")
    assert magnitudes == FIRST_RUN


# alter against one load a drive
@pytest.mark.parametrize("kit", KITS)
def test_alter_gives_the_figure_of_one_load_a_drive(kit, tmp_path):
    corner = deck.corners("twin_tia", kit)["tt"]
    header = deck.header(kit, corner)
    init = deck.spiceinit(kit)
    print(f"running cmrr.sp on the {kit} schematic at tt, 27 C")
    figure = deck.bench("twin_tia", "cmrr", schematic(kit), header, str(tmp_path / "deck"),
                        init)["cmrr_db"]

    # Load the circuit once for each drive, with the magnitudes written in
    title, body = committed().split("\n", 1)
    circuit = with_includes(batch.bench_parts(body)[0])
    drives = {
        "differential": ({"il": "0.5", "id": "0.5", "isource": "0"}, "abs(v(out))"),
        "common": ({"il": "0", "id": "0", "isource": "1"}, "abs(v(out))/abs(v(pole))"),
    }
    responses = {}
    for name, (magnitudes, measure) in drives.items():
        control = [".control", ANALYSIS, f"let z = {measure}", 'echo "z_ohm = $&z"', ".endc"]
        text = "\n".join([title, header, schematic(kit), one_drive(circuit, magnitudes),
                          *control, ".end", ""])
        print(f"running the {name} drive alone")
        responses[name] = deck.run(text, str(tmp_path / name), name, init)["z_ohm"]
    apart = 20 * math.log10(responses["differential"] / responses["common"])

    # Allow for the six digits that the deck keeps of the differential response
    print(f"{kit}: deck {figure} dB, two loads {apart:.6f} dB")
    assert figure == pytest.approx(apart, abs=2e-4)
    assert abs(figure) > 1.0


# Planted faults
@pytest.mark.parametrize("source", ["il", "id", "isource"])
def test_alter_on_a_missing_source_fails(source, tmp_path):
    line = next(each for each in SWAPPED if each.split()[1] == source)
    title, body = committed().split("\n", 1)
    assert body.count(line) == 1
    planted = with_includes(body.replace(line, line.replace(f" {source} ", " nosource ")))
    with open(os.path.join(CASES, "cmrr_known.spice")) as handle:
        cell = handle.read()
    corner = deck.corners("twin_tia", "sky130")["tt"]
    text = "\n".join([title, deck.header("sky130", corner), cell, planted])
    print(f"running cmrr.sp with {source} misspelt in its alter line")
    with pytest.raises(deck.DeckError) as caught:
        deck.run(text, str(tmp_path), "cmrr")
    print(caught.value)
    assert "no such device" in str(caught.value)


def test_no_common_mode_response_prints_no_figure(tmp_path):
    corner = deck.corners("twin_tia", "sky130")["tt"]
    with open(os.path.join(CASES, "cmrr_no_common.spice")) as handle:
        cell = handle.read()
    print("running cmrr.sp on a cell whose out follows the input difference only")
    figures = deck.bench("twin_tia", "cmrr", cell, deck.header("sky130", corner),
                         str(tmp_path))
    with open(os.path.join(tmp_path, "cmrr.log")) as handle:
        log = handle.read()
    print(f"figures {figures}")
    assert "cmrr_db" not in figures
    assert "cmrr_db not printed: out has no common-mode response" in log


# Drive of the next trial in a batch process
@pytest.mark.parametrize("kit", KITS)
def test_second_trial_of_a_batch_starts_differential(kit, tmp_path):
    sizing = blocks.load_sizing("twin_tia", kit)
    other = {group: dict(table) for group, table in sizing.items()}
    other["csda_tail"]["wn"] = 1.5 * sizing["csda_tail"]["wn"]
    path = str(tmp_path / "netlist.spice")
    with open(path, "w") as handle:
        handle.write(netlist.parametric("twin_tia", kit, sizing))

    # Build one deck for a list of trials, as the objective does
    corner = deck.corners("twin_tia", kit)["tt"]
    point = batch.Point("cmrr", "tt", "tt", corner["vdd"], 27.0)
    title, body = committed().split("\n", 1)
    circuit, control, defaults = batch.bench_parts(with_includes(body))

    def job(name, sizings):
        trials = [{key: f"{value:.10g}" for key, value in netlist.parameters(each).items()}
                  for each in sizings]
        text = "\n".join([title, deck.header(kit, corner), f'.include "{path}"', circuit,
                          *batch.control_lines(trials, control, defaults), ".end", ""])
        return batch.Job(point, str(tmp_path / name), text, trials, ("cmrr_db",),
                         tuple(kits.load(kit).spiceinit()))

    print(f"running two trials in one {kit} process, then the second alone")
    batched = batch.run_job(job("batched", [other, sizing]))
    alone = batch.run_job(job("alone", [sizing]))
    print(f"batched {[each.figures for each in batched]}, alone {alone[0].figures}")
    assert not any(each.problems for each in batched + alone)
    assert batched[1].figures["cmrr_db"] == alone[0].figures["cmrr_db"]
    assert batched[0].figures["cmrr_db"] != batched[1].figures["cmrr_db"]
