"""Photodiode capacitance from the kits' model cards, against ngspice"""

import math
import os
import shutil
import subprocess
import sys
import time

import pytest

from wood import block as blocks
from wood import photodiode
from wood.spice import deck, models

ROOT = blocks.root()
CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCHES = os.path.join(ROOT, "blocks", "twin_tia", "benches")
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def bases(tmp_path_factory):
    """Return the folder that holds each kit's sign-off files (None for this tree)."""
    if os.path.exists(os.path.join(ROOT, "signoff", "twin_tia_sg13g2.toml")):
        return {"sky130": None, "sg13g2": None}

    # Stand in for the SG13G2 configuration with its photodiode include only
    folder = tmp_path_factory.mktemp("sg13g2_base")
    os.makedirs(folder / "signoff")
    shutil.copy(os.path.join(ROOT, "signoff", "twin_tia_sg13g2.limits.toml"), folder / "signoff")
    include = os.path.join(BENCHES, "photodiode_sg13g2.inc")
    (folder / "signoff" / "twin_tia_sg13g2.toml").write_text(
        f'[spice]\ninclude = ["{include}"]\n')
    print("sg13g2: no signoff/twin_tia_sg13g2.toml in this tree, so a stand-in that"
          " includes only photodiode_sg13g2.inc is used")
    return {"sky130": None, "sg13g2": str(folder)}


def ac_capacitance(header, top, reverse, folder):
    """Return Im(I) / (2 pi f) of subcircuit TOP from ngspice, cathode at +reverse with AC 1."""
    text = "\n".join([
        f"* {top} capacitance at {reverse} V reverse from the AC current at {FREQUENCY:g} Hz",
        header,
        f"xpd 0 cathode {top}",
        f"vbias cathode 0 dc {reverse} ac 1",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let cap = -imag(i(vbias)) / (2 * pi * {FREQUENCY:g})",
        "print cap",
        ".endc",
        ".end",
        "",
    ])
    return deck.run(text, str(folder), "pdcap")["cap"]


def kit_ac(kit, corner, reverse, folder, base):
    settings = deck.corners("twin_tia", kit, base)[corner]
    return ac_capacitance(deck.header(kit, settings, base=base), "photodiode", reverse, folder)


def one_line(error):
    message = str(error.value)
    print(f"refused: {message}")
    assert message and "\n" not in message
    return message


# Kit cards against ngspice

@pytest.mark.parametrize("kit, corner, reverse", [
    ("sky130", "tt", 0.9), ("sky130", "tt", 0.5), ("sky130", "tt", -0.26),
    ("sg13g2", "tt", 0.6), ("sg13g2", "tt", 0.3),
    ("sky130", "ss_rhigh", 0.9), ("sky130", "ff_rhigh", 0.9),
    ("sg13g2", "ss_rhigh", 0.6), ("sg13g2", "ss_rlow", 0.6),
])
def test_kit_against_ngspice(kit, corner, reverse, bases, tmp_path):
    result = photodiode.capacitance(kit, corner, reverse, base=bases[kit])
    measured = kit_ac(kit, corner, reverse, tmp_path, bases[kit])
    error = result.total / measured - 1
    temp = deck.corners("twin_tia", kit, bases[kit])[corner]["temp"]
    print(f"{kit} {corner} at {temp} C, {reverse} V reverse: cards {result.total * 1e15:.3f} fF,"
          f" ngspice {measured * 1e15:.3f} fF ({error * 100:+.4f} %)")
    assert abs(error) < 0.02


@pytest.mark.parametrize("spacing", ["0.3u", "1u"])
def test_ddnwpsub_spacing_against_ngspice(spacing, bases, tmp_path):
    # The kit's xd moves the sidewall values and, from 0.6 um, the .if branch
    settings = deck.corners("twin_tia", "sg13g2", bases["sg13g2"])["tt"]
    header = "\n".join([
        deck.header("sg13g2", settings, base=bases["sg13g2"]),
        ".subckt spaced anode cathode",
        f"xjunction cathode anode ddnwpsub l=50u w=3u mf=5 xd={spacing}",
        ".ends spaced",
    ])
    result = photodiode.measure(models.Library.from_text(header, "spaced"), 0.6, 27, "spaced")
    measured = ac_capacitance(header, "spaced", 0.6, tmp_path)
    diodes = ", ".join(term.path.split(".")[-1] for term in result.terms)
    print(f"ddnwpsub xd = {spacing}: {diodes}, {result.total * 1e15:.3f} fF,"
          f" ngspice {measured * 1e15:.3f} fF")
    assert result.total == pytest.approx(measured, rel=0.02, abs=0)


def test_architecture_figures(bases):
    sky130 = photodiode.capacitance("sky130", "tt", 0.9, base=bases["sky130"])
    sg13g2 = photodiode.capacitance("sg13g2", "tt", 0.6, base=bases["sg13g2"])
    corner = sum(term.total for term in sg13g2.terms if term.model == "doutcapcorner_mod")
    print(f"sky130 {sky130.total * 1e15:.2f} fF at 0.9 V, sg13g2 {sg13g2.total * 1e15:.2f} fF"
          f" at 0.6 V with {corner * 1e15:.2f} fF in the corner diode")
    assert sky130.total == pytest.approx(286e-15, rel=0.02, abs=0)
    assert sg13g2.total == pytest.approx(264e-15, rel=0.02, abs=0)
    assert corner == pytest.approx(22e-15, rel=0.02, abs=0)
    assert [term.model for term in sg13g2.terms] == [
        "dsub_mod", "dsubedge0_mod", "doutcapcorner_mod", "doutcaparea_mod"]


def test_forward_past_the_knee(bases):
    # fc = 0.5 and pb = 0.5348 put the knee of pd2nw at 0.2674 V forward
    inside = photodiode.capacitance("sky130", "tt", -0.26)
    print(f"0.26 V forward: {inside.total * 1e15:.2f} fF")
    with pytest.raises(photodiode.PhotodiodeError) as error:
        photodiode.capacitance("sky130", "tt", -0.27)
    assert "knee at 0.267 V" in one_line(error)


def test_reads_only_what_it_needs(bases):
    settings = deck.corners("twin_tia", "sky130")["tt"]
    header = deck.header("sky130", settings)
    start = time.perf_counter()
    library = models.Library.from_text(header, "sky130 tt header")
    seconds = time.perf_counter() - start
    photodiode.measure(library, 0.9, 27)
    opened = sorted(subckt.name for subckt in library.subckts.values() if subckt.items is not None)
    print(f"sky130: {len(library.sources)} files and {len(library.subckts)} subcircuits in"
          f" {seconds:.3f} s, bodies read: {', '.join(opened)}")
    assert len(library.sources) >= 13
    assert opened == ["photodiode", "sky130_fd_pr__model__parasitic__diode_pd2nw"]
    assert not library.parsed


# Expressions against ngspice

EXPRESSIONS = [
    "2**3**2", "-2**2", "2**-2", "(-8)**2.5", "(-2)**2.4", "2^3", "2*3**2", "1meg", "1.5k",
    "3u/1u", "1a*1e18", "'3u/1u'", "log(100)", "ln(100)", "sqrt(16)+exp(1)",
    "abs(-2)+min(3,2)+max(1,4)", "pow(-2,3)", "floor(-1.5)", "10 > 3 ? 1 : 2", "3 == 3",
    "1 && 0 || 1", "2*-3", "8/2/2", "2-3-1", "agauss(7,1,3)*0+5", "Mixed*MIXED",
    "{9e-05+1*0.0} + 1*sw*gauss(0,0.025,1)",
]


def test_expressions_against_ngspice(tmp_path):
    lines = [".param sw = 0 mixed = 3"]
    for index, text in enumerate(EXPRESSIONS):
        value = text if text.startswith("'") else f"{{{text}}}"
        if text.startswith("{"):
            value = text
        lines += [f".param e{index} = {value}", f"v{index} n{index} 0 {{e{index}}}"]
    control = [".control", "op"] + [f"let x{index} = v(n{index})" for index in
                                    range(len(EXPRESSIONS))]
    control += [f"print x{index}" for index in range(len(EXPRESSIONS))] + [".endc", ".end", ""]
    figures = deck.run("\n".join(["* numparam expressions", *lines, *control]), str(tmp_path),
                       "expressions")
    library = models.Library.from_text("\n".join(lines), "expressions")
    for index, text in enumerate(EXPRESSIONS):
        ours = library.scope.find(f"e{index}").get()
        print(f"{text}: {ours:g}, ngspice {figures[f'x{index}']:g}")
        assert ours == pytest.approx(figures[f"x{index}"], rel=1e-9, abs=1e-30)


# Reader on small files against ngspice

@pytest.mark.parametrize("temp", [27, 85, -40])
@pytest.mark.parametrize("reverse", [0.7, -0.2])
def test_small_library_against_ngspice(temp, reverse, tmp_path):
    header = f".include {os.path.join(CASES, 'models_good.spice')}\n.temp {temp}"
    result = photodiode.measure(models.Library.from_text(header, "small"), reverse, temp, "top")
    measured = ac_capacitance(header, "top", reverse, tmp_path)
    print(f"top at {temp} C, {reverse} V reverse: {result.total * 1e15:.4f} fF,"
          f" ngspice {measured * 1e15:.4f} fF")
    assert result.total == pytest.approx(measured, rel=1e-6, abs=0)


def test_small_library_terms():
    library = models.Library.from_text(f".include {os.path.join(CASES, 'models_good.spice')}",
                                       "small")
    result = photodiode.measure(library, 0.7, 27, "top")
    for term in result.terms:
        print(f"{term.path} {term.model} area {term.area:g} pj {term.pj:g} cj {term.cj:g}")

    # Defaults, overrides, .if branches, the .lib section's scale_cj = 2 and cj after cjo
    assert [(term.path, term.model, term.area, term.pj) for term in result.terms] == [
        ("top.x1.d1", "dbottom", 12, 14), ("top.x2.d2", "dside", 12, 20),
        ("top.x3.d3", "dbottom", 40, 0), ("top.dlarge", "dlevel3", 200, 60)]
    assert result.terms[0].cj == pytest.approx(1e-15, rel=1e-6, abs=0)


def test_lazy_values():
    library = models.Library.from_text(f".include {os.path.join(CASES, 'models_lazy.spice')}",
                                       "lazy")
    result = photodiode.measure(library, 0.8, 27, "lazy")
    print(f"lazy: {result.total * 1e15:.4f} fF with garbage left unread")
    assert result.total == pytest.approx(2e-15 / math.sqrt(2), rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_later_definition_wins(first, second):
    library = models.Library.from_text(f".param dup = {first}\n.param dup = {second}", "dup")
    value = library.scope.find("dup").get()
    print(f"dup = {first} then {second}: {value:g}")
    assert value == second


@pytest.mark.parametrize("top, grading", [("grading_at", 0.9), ("grading_over", 0.91)])
def test_grading_limit(top, grading):
    library = models.Library.from_text(f".include {os.path.join(CASES, 'models_limits.spice')}",
                                       "limits")
    if grading <= 0.9:
        result = photodiode.measure(library, 0.8, 27, top)
        print(f"mj = {grading}: {result.total * 1e15:.4f} fF")
        assert result.total == pytest.approx(1e-15 / 2 ** grading, rel=1e-6, abs=0)
        return
    with pytest.raises(photodiode.PhotodiodeError) as error:
        photodiode.measure(library, 0.8, 27, top)
    assert "0.910 above 0.9" in one_line(error)


# Refusals

def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("name, top, place, fragment", [
    ("models_missing_file.spice", "top", "models_missing_file.spice:3", "models_nowhere.spice"),
    ("models_garbled_param.spice", "top", "models_garbled_param.spice:3", "expected name ="),
    ("models_missing_section.spice", "top", "models_missing_section.spice:2",
     "no section 'fast'"),
    ("models_refused.spice", "unknown_name", "models_refused.spice:4", "unknown name 'nosuch'"),
    ("models_refused.spice", "unknown_late", "models_refused.spice:56", "unknown name 'nosuch'"),
    ("models_refused.spice", "missing_subckt", "models_refused.spice:8",
     "no subcircuit 'nowhere'"),
    ("models_refused.spice", "circular", "models_refused.spice:11", "depends on itself"),
    ("models_refused.spice", "level2", "models_refused.spice:17", "level = 2"),
    ("models_refused.spice", "tlevc2", "models_refused.spice:22", "tlevc = 2"),
    ("models_refused.spice", "transit", "models_refused.spice:27", "transit time"),
    ("models_refused.spice", "internal", "models_refused.spice:31", "internal node"),
    ("models_refused.spice", "resistor", "models_refused.spice:37", "neither a diode"),
    ("models_refused.spice", "not_diode", "models_refused.spice:42", "not a diode"),
    ("models_refused.spice", "unclosed_if", "models_refused.spice:46", ".if without .endif"),
    ("models_refused.spice", "nowhere", "", "no subcircuit 'nowhere'"),
])
def test_refused_model_files(name, top, place, fragment):
    with pytest.raises((models.ModelError, photodiode.PhotodiodeError)) as error:
        library = models.Library.from_text(f".include {case(name)}", "case")
        photodiode.measure(library, 0.5, 27, top)
    message = one_line(error)
    assert place in message and fragment in message


@pytest.mark.parametrize("arguments, fragment", [
    (("nokit", "tt", 0.9), "unknown kit 'nokit'"),
    (("sky130", "nocorner", 0.9), "unknown corner 'nocorner'"),
    (("sky130", "tt", float("nan")), "not a finite number"),
    (("sky130", "tt", "0.9"), "not a finite number"),
])
def test_refused_arguments(arguments, fragment):
    with pytest.raises(photodiode.PhotodiodeError) as error:
        photodiode.capacitance(*arguments)
    assert fragment in one_line(error)


# Command

def command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "wood.photodiode", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def test_command_table():
    done = command("--kit", "sky130", "--corner", "tt", "--reverse", "0.9")
    print(done.stdout)
    assert done.returncode == 0 and not done.stderr
    total = float(done.stdout.strip().splitlines()[-1].split("=")[1].split()[0])
    assert total == pytest.approx(photodiode.capacitance("sky130", "tt", 0.9).total * 1e15,
                                  abs=0.005)
    assert "diodeint" in done.stdout


@pytest.mark.parametrize("arguments, fragment", [
    (["--kit", "nokit", "--corner", "tt", "--reverse", "0.9"], "unknown kit"),
    (["--kit", "sky130", "--corner", "nocorner", "--reverse", "0.9"], "unknown corner"),
    (["--kit", "sky130", "--corner", "tt", "--reverse", "0.9x"], "not a number"),
    (["--kit", "sky130", "--corner", "tt", "--reverse", "inf"], "not a finite number"),
    (["--kit", "sky130", "--corner", "tt", "--reverse", "0.9", "--temp", "hot"], "not a number"),
    (["--kit", "sky130", "--corner", "tt"], "required"),
    (["--kit", "sky130", "--corner", "tt", "--reverse", "0.9", "PDK_ROOT"], "can't read"),
])
def test_command_refusals(arguments, fragment, tmp_path):
    environment = dict(os.environ)
    if arguments[-1] == "PDK_ROOT":
        arguments = arguments[:-1]
        environment["PDK_ROOT"] = str(tmp_path / "nopdk")
    done = command(*arguments, environment=environment)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0 and not done.stdout
    assert len(done.stderr.strip().splitlines()) == 1 and fragment in done.stderr
