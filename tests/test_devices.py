"""Device list check of the twin TIA"""

import collections
import os
import subprocess

import pytest

from wood import block as blocks
from wood.checks import devices
from wood.spice import parse

ROOT = blocks.root()
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCHEMATIC = {kit: os.path.join(ROOT, "blocks", "twin_tia", f"twin_tia_{kit}.spice")
             for kit in ("sky130", "sg13g2")}


def run(capsys, path, kit="sky130"):
    print(f"checking {os.path.relpath(path, ROOT)} against the {kit} list")
    capsys.readouterr()
    status = devices.main([path, "--kit", kit])
    out, _ = capsys.readouterr()
    return status, out.splitlines()


def case(name):
    return os.path.join(CASES, f"devices_{name}.spice")


# Name the schematic device that an extracted finger belongs to, by model and nets
def counterpart(finger, schematic):
    if len(finger.nodes) != 4:
        return "no schematic device"
    drain, gate, source, _ = (parse.base(node) for node in finger.nodes)
    for device in schematic:
        nodes = [node.lower() for node in device.nodes]
        if (device.model.lower() == finger.model.lower() and len(nodes) == 4
                and nodes[1] == gate and {nodes[0], nodes[2]} == {drain, source}):
            return device.name.split("/")[-1]
    return "no schematic device"


def test_named_devices_pass(capsys):
    status, lines = run(capsys, case("named_sky130"))
    assert status == 0, lines
    assert lines == [f"devices: PASS 15 devices in {case('named_sky130')}, all on the sky130 list "
                     "(0 parasitic R and C)"]


def test_one_lvt_device_fails(capsys):
    status, lines = run(capsys, case("one_lvt_sky130"))
    assert status == 1
    assert lines == [
        "refused twin_tia/xmpt: sky130_fd_pr__pfet_01v8_lvt (line 7)",
        f"devices: FAIL 1 of 15 devices in {case('one_lvt_sky130')} are not on the sky130 list"]


def test_suffixes_in_both_orders(capsys):
    status, lines = run(capsys, case("suffix_sky130"))
    assert status == 1
    assert lines[:-1] == ["refused suffixes/xlvt: sky130_fd_pr__nfet_01v8_lvt (line 3)",
                          "refused suffixes/xxhigh: sky130_fd_pr__res_xhigh_po_2p85 (line 6)"]
    assert lines[-1].startswith("devices: FAIL 2 of 4 devices")


def test_placed_subcircuit_is_followed(capsys):
    status, lines = run(capsys, case("hierarchy_sky130"))
    assert status == 1
    assert lines[:-1] == ["refused twin_tia/xpa/xmn: sky130_fd_pr__nfet_01v8_lvt (line 4)",
                          "refused twin_tia/xpb/xmn: sky130_fd_pr__nfet_01v8_lvt (line 4)"]
    assert lines[-1].startswith("devices: FAIL 2 of 5 devices")


def test_extracted_style_passes(capsys):
    status, lines = run(capsys, case("extracted_sky130"))
    assert status == 0, lines
    assert lines == [f"devices: PASS 7 devices in {case('extracted_sky130')}, all on the sky130 "
                     "list (6 parasitic R and C)"]


@pytest.mark.parametrize("name, kit, words", [
    ("empty", "sky130", "no device in"),
    ("wiring_only", "sky130", "no device in"),
    ("garbled", "sky130",
     "cannot read line 4: xmnt ns vb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.55 nf"),
    ("no_such_file", "sky130", "no netlist at"),
    ("named_sky130", "nokit", "unknown kit 'nokit' (known: sky130, sg13g2)"),
])
def test_bad_input_fails(capsys, name, kit, words):
    status, lines = run(capsys, case(name), kit)
    print(f"exit {status}: {lines}")
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith("devices: FAIL ") and words in lines[0]


# The committed cells on the devices that the specification names
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_schematic_holds_named_devices(kit):
    print(f"checking the committed {kit} schematic")
    passed, lines = devices.report(SCHEMATIC[kit], kit)
    print("\n".join(lines))
    assert passed, "\n".join(lines)


def test_extracted_sky130_cell_holds_named_devices(tmp_path):
    print("extracting the built layout with signoff extract")
    gds = os.path.join(ROOT, "build", "gds", "twin_tia.gds")
    assert os.path.exists(gds), "no GDS at build/gds/twin_tia.gds (run make layout first)"

    # Extract into this run's own folders, so that two runs in one tree do not meet
    done = subprocess.run(["signoff", "extract", "signoff/twin_tia_sky130.toml",
                           "--out", str(tmp_path / "extract"), "--to", str(tmp_path / "cells")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    print("checking the extracted cell against the sky130 list")
    extracted = str(tmp_path / "cells" / "twin_tia.spice")
    passed, lines = devices.report(extracted, "sky130")

    # Name the schematic devices of the refused fingers
    if not passed and lines[0].startswith("refused "):
        schematic, _ = devices.read(open(SCHEMATIC["sky130"]).read())
        _, _, refused = devices.check(extracted, "sky130")
        owners = collections.Counter(counterpart(finger, schematic) for finger in refused)
        lines.append("schematic devices of the refused fingers: " + ", ".join(
            f"{name} ({count})" for name, count in sorted(owners.items())))
    print("\n".join(lines))
    assert passed, "\n".join(lines)
