"""SG13G2 schematic sign-off"""

import os
import shutil
import stat
import subprocess
import sys

import pytest

from wood import block as blocks
from wood import cli
from wood.benches import loop
from wood.spice import parse

ROOT = blocks.root()
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCHEMATIC = os.path.join(ROOT, "blocks/twin_tia/twin_tia_sg13g2.spice")
LOOPS = [("rfl", "tial", "inl"), ("rfd", "tiad", "ind")]
CONFIG = "signoff/twin_tia_sg13g2.toml"


# Loop bench string tracing

def test_sg13g2_schematic_is_spliced():
    print("splicing the committed SG13G2 schematic with the rppd strings")
    text = open(SCHEMATIC).read()
    spliced, strings = loop.splice(text, "twin_tia", LOOPS, "sg13g2")
    assert [[piece.name for piece in string.pieces] for string in strings] == [
        ["xrfl0", "xrfl1"], ["xrfd0", "xrfd1"]]
    assert [string.drive for string in strings] == ["tial", "tiad"]
    lines = spliced.splitlines()
    assert ".subckt twin_tia_probed inl ind out vdd vss tial rfl_probe tiad rfd_probe" in lines
    assert any(line.startswith("xrfl0 rfl_probe rfl_1 vss rppd ") for line in lines)
    assert any(line.startswith("xrfd0 rfd_probe rfd_1 vss rppd ") for line in lines)
    assert lines[-1] == ".ends"


def test_sg13g2_schematic_traced_with_the_wrong_kit_fails():
    print("tracing the SG13G2 schematic for sky130 resistor pieces")
    text = open(SCHEMATIC).read()
    with pytest.raises(parse.NetlistError, match="no sky130_fd_pr__res_high_po string from tial"):
        loop.splice(text, "twin_tia", LOOPS, "sky130")


def test_sg13g2_schematic_without_rfd_fails():
    print("tracing the SG13G2 schematic with rfd taken out")
    text = "\n".join(line for line in open(SCHEMATIC).read().splitlines()
                     if not line.startswith("xrfd"))
    with pytest.raises(parse.NetlistError, match="no rppd string from tiad to ind"):
        loop.splice(text, "twin_tia", LOOPS, "sg13g2")


# Layout or not, from the configuration

@pytest.mark.parametrize("name, expected", [
    ("config_layout_empty.toml", False),
    ("config_layout_path.toml", True),
    ("config_layout_unset.toml", True),
])
def test_layout_read_from_configuration(name, expected):
    print(f"reading the layout of twin_tia from {name}")
    assert cli.has_layout(os.path.join(CASES, name), "twin_tia") is expected


def test_committed_configurations():
    print("reading the layout of twin_tia from both committed configurations")
    assert cli.has_layout(os.path.join(ROOT, CONFIG), "twin_tia") is False
    assert cli.has_layout(os.path.join(ROOT, "signoff/twin_tia_sky130.toml"), "twin_tia") is True


@pytest.mark.parametrize("name, message", [
    ("no_such_config.toml", "no sign-off configuration"),
    ("config_garbled.toml", "garbled sign-off configuration"),
    ("config_no_cell.toml", "0 [[cell]] tables named twin_tia"),
    ("config_two_cells.toml", "2 [[cell]] tables named twin_tia"),
    ("config_layout_number.toml", "the layout of twin_tia is 0, not a path"),
    ("config_cell_not_list.toml", "cell is not a list of [[cell]] tables"),
])
def test_bad_configuration_fails(name, message):
    print(f"reading the layout of twin_tia from {name}")
    with pytest.raises(blocks.BlockError, match=message.replace("[", r"\[").replace("]", r"\]")):
        cli.has_layout(os.path.join(CASES, name), "twin_tia")


# wood signoff --kit sg13g2 in a copy, with a stand-in for signoff

@pytest.fixture
def tree(tmp_path):
    """Copy the package, blocks, lock and Makefile, and put a stand-in signoff on the path."""
    for part in ("wood", "blocks", "signoff"):
        shutil.copytree(os.path.join(ROOT, part), tmp_path / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path / "Makefile")
    (tmp_path / "blocks/twin_tia/twin_tia_sg13g2.spice").unlink()
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in = tools / "signoff"
    stand_in.write_text("#!/bin/sh\necho \"stand-in signoff $*\"\nexit 3\n")
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IXUSR)
    print(f"copied the project into {tmp_path}")
    return tmp_path


def run_wood(tree, *args):
    environment = dict(os.environ, PYTHONPATH=str(tree),
                       PATH=f"{tree / 'tools'}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, "-m", "wood", *args], cwd=tree, env=environment,
                          capture_output=True, text=True)


def test_signoff_builds_netlist_and_skips_layout(tree):
    print("running wood signoff --kit sg13g2 with a stand-in signoff that exits 3")
    done = run_wood(tree, "signoff", "--kit", "sg13g2")
    print(done.stdout, done.stderr)
    assert done.returncode == 3
    assert "wood: make netlist" in done.stdout
    assert "wood: make layout" not in done.stdout
    assert f'{CONFIG} gives twin_tia layout = "", so make layout is skipped' in done.stdout
    assert f"stand-in signoff run {CONFIG}" in done.stdout
    committed = open(SCHEMATIC).read()
    assert (tree / "blocks/twin_tia/twin_tia_sg13g2.spice").read_text() == committed


def test_signoff_with_a_layout_path_stops_at_make_layout(tree):
    print("running wood signoff --kit sg13g2 with a layout path in the configuration")
    config = tree / CONFIG
    config.write_text(config.read_text().replace('layout = ""', 'layout = "build/gds/twin_tia.gds"'))
    done = run_wood(tree, "signoff", "--kit", "sg13g2")
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "wood: make layout" in done.stdout
    assert "KIT=sg13g2 has no layout yet" in done.stderr
    assert "wood: make layout failed" in done.stderr
    assert "stand-in signoff" not in done.stdout


def test_signoff_with_a_garbled_configuration_fails_in_one_line(tree):
    print("running wood signoff --kit sg13g2 on a garbled configuration")
    (tree / CONFIG).write_text("[[cell]\nname = ")
    done = run_wood(tree, "signoff", "--kit", "sg13g2")
    print(done.stderr)
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1
    assert "garbled sign-off configuration" in done.stderr
    assert "stand-in signoff" not in done.stdout
    assert not (tree / "blocks/twin_tia/twin_tia_sg13g2.spice").exists()


@pytest.mark.parametrize("target", ["layout", "check-guard"])
def test_make_refuses_layout_targets_on_sg13g2(target, tree):
    print(f"running make {target} KIT=sg13g2")
    done = subprocess.run(["make", "--no-print-directory", target, "KIT=sg13g2"], cwd=tree,
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert ("make: KIT=sg13g2 has no layout yet, and make layout and make check-guard take"
            " KIT=sky130 only") in done.stderr
