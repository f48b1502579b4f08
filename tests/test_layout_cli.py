"""wood layout command"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from wood import block as blocks
from wood.layout import draw

ROOT = blocks.root()
CASES = os.path.join(ROOT, "tests", "cases")
GDS = "build/gds/twin_tia.gds"
PICTURE = "build/layout/twin_tia_sky130.png"
NETLIST = "build/layout/twin_tia_sky130.spice"
SCHEMATIC = "blocks/twin_tia/twin_tia_sky130.spice"
DRAWABLE = os.path.join(CASES, "layout_lower_sky130.toml")


def wood_layout(folder, *options):
    command = [sys.executable, "-m", "wood", "layout", *options]
    print(f"running wood layout {' '.join(options)} in {folder}", flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    last = (done.stdout + done.stderr).strip().splitlines()[-1:]
    print(f"exit {done.returncode}, ending with: {' | '.join(last)}", flush=True)
    return done


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project with the committed sizing drawn in it."""
    folder = tmp_path_factory.mktemp("layout_cli") / "project"
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others",
                             "--exclude-standard"], cwd=ROOT, capture_output=True, text=True)
    assert listed.returncode == 0, listed.stderr
    print(f"copying the project into {folder}")
    for name in filter(None, listed.stdout.split("\0")):
        source = os.path.join(ROOT, name)
        if os.path.isfile(source) and not name.startswith("build/"):
            os.makedirs(folder / os.path.dirname(name), exist_ok=True)
            shutil.copy2(source, folder / name)
    done = wood_layout(folder, "--kit", "sky130")
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    return folder, done


def assert_one_line(done, fragment):
    lines = done.stderr.strip().splitlines()
    print(f"stderr: {lines}")
    assert done.returncode != 0
    assert len(lines) == 1, done.stderr
    assert fragment in lines[0]


# ---- Refusals ----

def test_unknown_kit_is_refused(project):
    folder, _ = project
    before = os.path.getmtime(folder / GDS)
    done = wood_layout(folder, "--kit", "nokit")
    assert_one_line(done, "unknown kit 'nokit'")
    assert os.path.getmtime(folder / GDS) == before, "a refused run touched the GDS"


def test_unknown_block_is_refused(project):
    folder, _ = project
    before = os.path.getmtime(folder / GDS)
    assert_one_line(wood_layout(folder, "--kit", "sky130", "--block", "noblock"),
                    "unknown block 'noblock'")
    assert os.path.getmtime(folder / GDS) == before, "a refused run touched the GDS"


def refused_in_copy(folder, tmp_path, sizing, fragment):
    """Refuse a sizing in a copy of the drawn project, and check that its GDS is gone."""
    copy = tmp_path / "project"
    shutil.copytree(folder, copy)
    assert (copy / GDS).exists()
    assert_one_line(wood_layout(copy, "--kit", "sky130", "--sizing", sizing), fragment)
    assert not (copy / GDS).exists(), "the GDS of the last sizing is left behind"


def test_missing_sizing_is_refused(project, tmp_path):
    folder, _ = project
    path = os.path.join(CASES, "layout_missing_sky130.toml")
    assert not os.path.exists(path)
    refused_in_copy(folder, tmp_path, path, f"no sizing file {path}")


def test_garbled_sizing_is_refused(project, tmp_path):
    folder, _ = project
    path = os.path.join(CASES, "layout_garbled_sky130.toml")
    refused_in_copy(folder, tmp_path, path, f"garbled sizing file {path}")


def test_sg13g2_is_not_laid_out_yet(project):
    folder, _ = project
    assert_one_line(wood_layout(folder, "--kit", "sg13g2"),
                    "the SG13G2 cell of twin_tia is not laid out yet")
    assert os.path.isfile(folder / GDS), "the refusal removed the SKY130 GDS"


@pytest.mark.parametrize("case, fragment", [
    ("layout_pair_one_finger_sky130.toml", "csda_pair.nf = 1 cannot be drawn"),
    ("layout_off_grid_sky130.toml", "tia.wn = 40.02 gives 5.0025 um a finger over nf = 8,"
                                    " off Magic's 0.005 um grid"),
])
def test_undrawable_sizing_names_its_variable(project, tmp_path, case, fragment):
    folder, _ = project
    refused_in_copy(folder, tmp_path, os.path.join(CASES, case), fragment)


@pytest.mark.parametrize("case, fragment", [
    ("layout_narrow_pair_sky130.toml",
     "csda_pair finger_wp = 1.050 um (w / nf) cannot be drawn, because the pair tracks across"
     " it need finger_wp of 2.900 um or more"),
    ("layout_narrow_tail_sky130.toml",
     "csda_tail finger_wn = 2.000 um (w / nf) cannot be drawn"),
])
def test_layout_script_error_names_the_fingers(project, tmp_path, case, fragment):
    """A sizing under the layout script's finger limits stops it with the value named."""
    folder, _ = project
    copy = tmp_path / "project"
    shutil.copytree(folder, copy)
    done = wood_layout(copy, "--kit", "sky130", "--sizing", os.path.join(CASES, case))
    print(f"{case}: exit {done.returncode}")
    assert done.returncode == 1, done.stdout[-2000:] + done.stderr
    assert fragment in done.stdout + done.stderr, done.stdout[-2000:] + done.stderr
    assert not (copy / GDS).exists(), "a GDS from a failed run is left behind"


# ---- Limits of the drawability check ----

def check(sizing):
    draw.check_drawable(sizing, "case")


def hand():
    with open(os.path.join(CASES, "matching_sizing_sky130_hand.toml"), "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("group, key, inside, outside", [
    ("tia", "wn", 40.04, 40.02),
    ("tia", "wp", 80.04, 80.02),
    ("tia", "ln", 0.155, 0.1525),
    ("csda_tail", "lp", 0.505, 0.5025),
    ("rf", "piece_l", 17.005, 17.0025),
    ("csda_pair", "nf", 2, 1),
])
def test_drawability_limits(group, key, inside, outside):
    sizing = hand()
    sizing[group][key] = inside
    print(f"{group}.{key} = {inside} is drawn")
    check(sizing)
    sizing[group][key] = outside
    print(f"{group}.{key} = {outside} is refused")
    with pytest.raises(draw.LayoutError, match=rf"{group}\.{key} = "):
        check(sizing)


@pytest.mark.parametrize("log, fragment", [
    ("twin_tia layout: pair fingers are too narrow for three tracks",
     "csda_pair.wn = 20.0 (5 um a finger), csda_pair.wp = 40.0 (10 um a finger)"),
    ("twin_tia layout: fingers of mnb_right are too narrow for the drain track",
     "the fingers of mnb_right are too narrow for its drain track: csda_pair.wn = 20.0"),
    ("twin_tia layout: fingers of mpt are too narrow for the drain track",
     "csda_tail.wn = 32.0 (4 um a finger), csda_tail.wp = 64.0 (8 um a finger)"),
    ("twin_tia layout: mpa needs two fingers to be split", "csda_pair.nf must be 2 or more"),
])
def test_layout_script_errors_are_traced_to_the_sizing(log, fragment):
    line = draw.explain(log, hand(), blocks.load_topology("twin_tia"))
    print(f"{log} -> {line}")
    assert fragment in line


def test_unknown_layout_script_error_names_no_variable():
    assert draw.explain('Error parsing "x.tcl": invalid command name "oops"', hand(),
                        blocks.load_topology("twin_tia")) is None


# ---- Drawn cell ----

def printed(text, pattern):
    found = re.search(pattern, text)
    assert found, text[-3000:]
    return [float(value) for value in found.groups()]


def test_bounding_box_and_area_error_match_the_areamodel_bench(project):
    folder, done = project
    width, height, drawn = printed(
        done.stdout, r"bounding box ([\d.]+) x ([\d.]+) um, drawn area ([\d.]+) um2")
    model, error = printed(done.stdout, r"area model [\d.]+ x [\d.]+ um, ([\d.]+) um2,"
                                        r" error ([\d.]+) %")
    print(f"wood layout: {width} x {height} um, {drawn} um2, model {model} um2, {error} %")
    assert width > 0 and height > 0
    assert drawn == pytest.approx(width * height, abs=0.01)

    # Run the bench on the schematic, which holds the devices that it checks
    bench = subprocess.run(
        [sys.executable, "-m", "wood.benches.areamodel", "--config",
         "signoff/twin_tia_sky130.toml", "--kit", "sky130"], cwd=folder,
        capture_output=True, text=True,
        env=dict(os.environ, SIGNOFF_NETLIST=str(folder / SCHEMATIC)))
    print(bench.stdout + bench.stderr)
    assert bench.returncode == 0, bench.stderr
    figures = dict(re.findall(r"^(\w+) = ([\d.]+)$", bench.stdout, re.M))
    assert float(figures["layout_um2"]) == pytest.approx(drawn, abs=0.01)
    assert float(figures["model_um2"]) == pytest.approx(model, abs=0.01)
    assert float(figures["error_pct"]) == pytest.approx(error, abs=0.001)


def test_picture_is_a_png(project):
    folder, done = project
    with open(folder / PICTURE, "rb") as handle:
        head = handle.read(24)
    width = int.from_bytes(head[16:20], "big")
    height = int.from_bytes(head[20:24], "big")
    print(f"{PICTURE}: {width} x {height} pixels")
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert width > 100 and height > 100


def test_picture_script_refuses_a_garbled_gds(tmp_path):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    script = os.path.join(ROOT, "wood", "layout", "picture.py")
    done = subprocess.run([python, script, os.path.join(CASES, "area_garbled.gds"),
                           "twin_tia", str(tmp_path / "cell.png")],
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "can't read" in done.stderr
    assert not (tmp_path / "cell.png").exists()


def test_default_run_says_which_schematic_lvs_reads(project):
    _, done = project
    assert ("LVS compares the cell with blocks/twin_tia/twin_tia_sky130.spice, the netlist of"
            " blocks/twin_tia/sizing_sky130.toml") in done.stdout


def test_other_sizing_warns_until_its_schematic_is_written(project, tmp_path):
    folder, _ = project
    copy = tmp_path / "project"
    shutil.copytree(folder, copy)
    committed_schematic = (copy / SCHEMATIC).read_text()

    # Without --schematic the committed netlist stays, and the mismatch is said
    done = wood_layout(copy, "--kit", "sky130", "--sizing", DRAWABLE)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    assert f"{SCHEMATIC}, which LVS compares the cell with, is the netlist of another" \
           f" sizing" in done.stderr
    assert (copy / SCHEMATIC).read_text() == committed_schematic
    assert f"generated by wood.spice.netlist from blocks/twin_tia/topology.py and" \
           f" {DRAWABLE}" in (copy / NETLIST).read_text()

    # With --schematic the sizing's netlist is what LVS reads
    done = wood_layout(copy, "--kit", "sky130", "--sizing", DRAWABLE, "--schematic")
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    assert f"LVS compares the cell with {SCHEMATIC}, the netlist of {DRAWABLE}" in done.stdout
    assert (copy / SCHEMATIC).read_text() == (copy / NETLIST).read_text()


def test_parameter_file_of_a_given_sizing(tmp_path):
    output = tmp_path / "params.tcl"
    done = subprocess.run([sys.executable, "-m", "wood.layout.params", "--sizing", DRAWABLE,
                           "--output", str(output)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert text.splitlines()[0].endswith(f"blocks/twin_tia/topology.py and {DRAWABLE}")
    assert "name mpa type p group csda_pair drain vb gate tial source ps body vdd w 6.1" in text

    # A garbled file writes nothing
    garbled = os.path.join(CASES, "layout_garbled_sky130.toml")
    output.unlink()
    done = subprocess.run([sys.executable, "-m", "wood.layout.params", "--sizing", garbled,
                           "--output", str(output)], cwd=ROOT, capture_output=True, text=True)
    assert_one_line(done, f"garbled sizing file {garbled}")
    assert not output.exists()


def test_command_is_on_the_wood_parser():
    parser = argparse.ArgumentParser()
    draw.add_arguments(parser)
    args = parser.parse_args([])
    print(f"defaults: {vars(args)}")
    assert (args.kit, args.block, args.sizing, args.schematic) == \
        ("sky130", "twin_tia", None, False)
