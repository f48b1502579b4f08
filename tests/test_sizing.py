"""Sizing file checks"""

import os
import re
import shutil
import subprocess
import sys

import pytest

from wood import block as blocks

ROOT = blocks.root()
CASES = os.path.join(ROOT, "tests", "cases")
SIZING = "blocks/twin_tia/sizing_sky130.toml"
WRITERS = {
    "netlist": ["wood.spice.netlist", "--output"],
    "params": ["wood.layout.params", "--output"],
}

# SG13G2 has no layout writer yet, so only the netlist writer reads its sizing
SG13G2_SIZING = "blocks/twin_tia/sizing_sg13g2.toml"
SG13G2_WRITERS = {"netlist": ["wood.spice.netlist", "--kit", "sg13g2", "--output"]}


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    print(f"copying the package, blocks and lock into {folder}")
    for part in ("wood", "blocks", "signoff"):
        shutil.copytree(os.path.join(ROOT, part), folder / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def plant(copy, group, key, text, sizing=SIZING):
    """Write the committed sizing with one value replaced by text."""
    original = open(os.path.join(ROOT, sizing)).read()
    section = re.search(rf"(?ms)^\[{group}\]\n.*?(?=^\[|\Z)", original)
    assert section, group
    changed, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {text}", section.group(0), 1)
    assert count == 1, (group, key)
    (copy / sizing).write_text(original.replace(section.group(0), changed))


def run_writer(copy, command, output):
    return subprocess.run([sys.executable, "-m", *command, str(output)], cwd=copy,
                          capture_output=True, text=True)


def assert_refused(copy, fragments, writers=WRITERS):
    for writer, command in writers.items():
        output = copy / f"out_{writer}.txt"
        if output.exists():
            output.unlink()
        done = run_writer(copy, command, output)
        print(f"{writer}: exit {done.returncode}: {done.stderr.strip()}")
        lines = done.stderr.strip().splitlines()
        assert done.returncode != 0
        assert len(lines) == 1, done.stderr
        assert "Traceback" not in done.stderr
        for fragment in fragments:
            assert fragment in lines[0], lines[0]
        assert not output.exists(), f"{writer} wrote {output}"


def assert_written(copy, writers=WRITERS):
    for writer, command in writers.items():
        output = copy / f"out_{writer}.txt"
        done = run_writer(copy, command, output)
        print(f"{writer}: exit {done.returncode} {done.stderr.strip()}")
        assert done.returncode == 0, done.stderr
        assert output.stat().st_size > 0


@pytest.mark.parametrize("group, key, text, fragment", [
    ("tia", "wn", "-40", "tia.wn = -40"),
    ("tia", "wn", "0", "tia.wn = 0"),
    ("tia", "ln", "0", "tia.ln = 0"),
    ("csda_tail", "lp", "0", "csda_tail.lp = 0"),
    ("rf", "piece_l", "-17", "rf.piece_l = -17"),
    ("rf", "piece_w", "0", "rf.piece_w = 0"),
    ("tia", "wn", "nan", "tia.wn = nan"),
    ("tia", "wn", "inf", "tia.wn = inf"),
    ("tia", "nf", "-2", "tia.nf = -2"),
    ("tia", "nf", "2.7", "tia.nf = 2.7"),
    ("rf", "pieces", "2.5", "rf.pieces = 2.5"),
    ("tia", "nf", "0", "tia.nf = 0"),
    ("tia", "wn", '"forty"', 'tia.wn = "forty"'),
    ("tia", "nf", "true", "tia.nf = True"),
])
def test_bad_value_is_refused(copy, group, key, text, fragment):
    print(f"planting {group}.{key} = {text}")
    plant(copy, group, key, text)
    assert_refused(copy, [SIZING, fragment])


@pytest.mark.parametrize("group, key, inside, outside, fragment", [
    ("tia", "ln", "0.15", "0.149", "below the kit's 0.15 um"),
    ("csda_pair", "lp", "0.15", "0.149", "below the kit's 0.15 um"),
    ("tia", "wn", "3.36", "3.35", "below the kit's 0.42 um"),
    ("rf", "piece_l", "0.5", "0.49", "below the kit's 0.5 um"),
    ("rf", "piece_w", "1.41", "1.4", "is not a kit resistor width"),
])
def test_kit_minimum_from_both_sides(copy, group, key, inside, outside, fragment):
    print(f"writing {group}.{key} = {inside}, just inside the kit's limit")
    plant(copy, group, key, inside)
    assert_written(copy)
    print(f"writing {group}.{key} = {outside}, just past it")
    plant(copy, group, key, outside)
    assert_refused(copy, [SIZING, f"{group}.{key} = {outside}", fragment])


def test_group_that_is_no_table_is_refused(copy):
    print("planting tia = 3")
    original = open(os.path.join(ROOT, SIZING)).read()
    (copy / SIZING).write_text("tia = 3\n" + original.replace("[tia]", "[tia_old]"))
    assert_refused(copy, [SIZING, "tia = 3"])


@pytest.mark.parametrize("group, line, fragment", [
    ("tia", "wm = 4.0", "tia.wm = 4.0"),
    ("csda_pair", 'vtp = "low"', 'csda_pair.vtp = "low"'),
])
def test_unknown_key_is_refused(copy, group, line, fragment):
    print(f"planting {group}.{line}")
    original = open(os.path.join(ROOT, SIZING)).read()
    (copy / SIZING).write_text(original.replace(f"[{group}]\n", f"[{group}]\n{line}\n", 1))
    assert_refused(copy, [SIZING, fragment, "not a sizing key"])


@pytest.mark.parametrize("case, sizing, writers, fragment", [
    ("sizing_sky130_one_length.toml", SIZING, WRITERS, "tia.l = 0.15"),
    ("sizing_sg13g2_one_length.toml", SG13G2_SIZING, SG13G2_WRITERS, "tia.l = 0.2"),
])
def test_one_length_for_both_types_is_refused(copy, case, sizing, writers, fragment):
    print(f"writing {case}, which gives each MOS group one l")
    shutil.copy(os.path.join(CASES, case), copy / sizing)
    assert_refused(copy, [sizing, fragment, "one length for both device types",
                          "give tia.ln and tia.lp"], writers)
    shutil.copy(os.path.join(ROOT, sizing), copy / sizing)


def test_length_in_a_resistor_group_is_no_sizing_key(copy):
    print("planting rf.l = 17.0 beside rf.piece_l")
    original = open(os.path.join(ROOT, SIZING)).read()
    (copy / SIZING).write_text(original.replace("[rf]\n", "[rf]\nl = 17.0\n", 1))
    assert_refused(copy, [SIZING, "rf.l = 17.0", "not a sizing key"])


def test_binary_file_is_refused(copy):
    print("planting a binary sizing file")
    (copy / SIZING).write_bytes(bytes(range(256)) * 4)
    assert_refused(copy, [SIZING, "not a text file"])


def test_committed_sizing_is_written(copy):
    print("writing the committed sizing")
    shutil.copy(os.path.join(ROOT, SIZING), copy / SIZING)
    assert_written(copy)


@pytest.mark.parametrize("group, key, inside, outside, fragment", [
    ("tia", "lp", "0.13", "0.129", "below the kit's 0.13 um"),
    ("csda_tail", "ln", "0.13", "0.129", "below the kit's 0.13 um"),
    ("tia", "wn", "1.8", "1.79", "below the kit's 0.15 um"),
    ("csda_pair", "wp", "2.1", "2.09", "below the kit's 0.15 um"),
    ("rf", "piece_w", "0.5", "0.49", "below the kit's 0.5 um"),
    ("rf", "piece_l", "0.5", "0.49", "below the kit's 0.5 um"),
])
def test_sg13g2_minimum_from_both_sides(copy, group, key, inside, outside, fragment):
    print(f"writing the SG13G2 netlist with {group}.{key} = {inside}, just inside the kit's limit")
    plant(copy, group, key, inside, SG13G2_SIZING)
    assert_written(copy, SG13G2_WRITERS)
    print(f"writing it with {group}.{key} = {outside}, just past it")
    plant(copy, group, key, outside, SG13G2_SIZING)
    assert_refused(copy, [SG13G2_SIZING, f"{group}.{key} = {outside}", fragment], SG13G2_WRITERS)


def test_sg13g2_takes_any_rppd_width(copy):
    print("writing the SG13G2 netlist with rf.piece_w = 1.37, which is no SKY130 width")
    plant(copy, "rf", "piece_w", "1.37", SG13G2_SIZING)
    assert_written(copy, SG13G2_WRITERS)
    written = (copy / "out_netlist.txt").read_text()
    assert "xrfl0 tial rfl_1 vss rppd w=1.37u " in written


def test_sg13g2_committed_sizing_is_written(copy):
    print("writing the committed SG13G2 sizing")
    shutil.copy(os.path.join(ROOT, SG13G2_SIZING), copy / SG13G2_SIZING)
    assert_written(copy, SG13G2_WRITERS)


@pytest.mark.parametrize("module", ["wood.spice.netlist", "wood.layout.params",
                                    "wood.benches.prbs"])
def test_unwritable_output_is_refused(module, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    output = blocker / "sub" / "out.txt"
    print(f"running {module} with an output under a plain file")
    done = subprocess.run([sys.executable, "-m", module, "--output", str(output)], cwd=ROOT,
                          capture_output=True, text=True)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    assert "can't write" in done.stderr and "Traceback" not in done.stderr
