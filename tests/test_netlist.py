"""Netlist and layout parameter writers"""

import os
import re
import shutil
import tomllib

import pytest

from wood import block as blocks
from wood import kits
from wood.layout import params
from wood.spice import netlist

ROOT = blocks.root()


def test_committed_netlist_is_current():
    print("writing the twin_tia netlist and comparing it with the committed one")
    committed = open(os.path.join(ROOT, "blocks/twin_tia/twin_tia_sky130.spice")).read()
    assert netlist.write("twin_tia", "sky130") == committed


def test_first_line_names_generator():
    print("checking the generator line of the netlist")
    first = netlist.write("twin_tia", "sky130").splitlines()[0]
    assert first.startswith("*") and "wood.spice.netlist" in first


def test_no_ideal_element_in_cell():
    print("checking that every element of the cell is a kit device")
    text = netlist.write("twin_tia", "sky130")
    body = [line for line in text.splitlines()
            if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert body
    for line in body:
        assert line[0].lower() == "x", line
        assert "sky130_fd_pr__" in line, line


def test_strings_and_dummies_follow_sizing():
    print("checking piece counts and the dummies")
    topology = blocks.load_topology("twin_tia")
    sizing = blocks.load_sizing("twin_tia", "sky130")
    pieces = list(blocks.string_pieces(topology, sizing, 0.35))
    for name, group in (("rfl", "rf"), ("rfd", "rf"), ("rl", "rl")):
        count = [piece for piece in pieces if piece["string"] == name]
        assert len(count) == sizing[group]["pieces"]
    dummies = [piece for piece in pieces if piece["dummy"]]
    assert len(dummies) == 2
    assert all(piece["a"] == piece["b"] == "vss" for piece in dummies)


def test_string_runs_from_inverter_end():
    print("checking that a three-piece Rf string starts at the inverter output")
    topology = blocks.load_topology("twin_tia")
    sizing = {"rf": {"piece_l": 2.0, "pieces": 3, "piece_w": 0.35},
              "rl": {"piece_l": 2.0, "pieces": 1}}
    pieces = [piece for piece in blocks.string_pieces(topology, sizing, 0.35)
              if piece["string"] == "rfl"]
    assert [(piece["a"], piece["b"]) for piece in pieces] == [
        ("tial", "rfl_1"), ("rfl_1", "rfl_2"), ("rfl_2", "inl")]


def test_unknown_kit_fails():
    print("writing the netlist for kit nokit")
    with pytest.raises(kits.KitError):
        netlist.write("twin_tia", "nokit")
    assert netlist.main(["--kit", "nokit", "--output", os.devnull]) == 2


def test_unknown_block_fails():
    print("writing the netlist of an unknown block")
    with pytest.raises(blocks.BlockError):
        netlist.write("nothing", "sky130")


def test_missing_and_garbled_sizing_fail(tmp_path):
    print("checking a missing and a garbled sizing file")
    shutil.copytree(os.path.join(ROOT, "blocks"), tmp_path / "blocks")
    sizing = tmp_path / "blocks/twin_tia/sizing_sky130.toml"
    sizing.write_text("[tia\nwn = ")
    with pytest.raises(blocks.BlockError):
        netlist.write("twin_tia", "sky130", base=str(tmp_path))
    sizing.unlink()
    with pytest.raises(blocks.BlockError):
        netlist.write("twin_tia", "sky130", base=str(tmp_path))


def test_missing_sizing_key_fails(tmp_path):
    print("writing the netlist with tia.nf left out")
    shutil.copytree(os.path.join(ROOT, "blocks"), tmp_path / "blocks")
    sizing = tmp_path / "blocks/twin_tia/sizing_sky130.toml"
    sizing.write_text(sizing.read_text().replace("nf = 8\n", "", 1))
    with pytest.raises(blocks.BlockError):
        netlist.write("twin_tia", "sky130", base=str(tmp_path))


def test_zero_pieces_fail(tmp_path):
    print("writing the netlist with no Rf pieces")
    shutil.copytree(os.path.join(ROOT, "blocks"), tmp_path / "blocks")
    sizing = tmp_path / "blocks/twin_tia/sizing_sky130.toml"
    sizing.write_text(sizing.read_text().replace("pieces = 2", "pieces = 0"))
    with pytest.raises(blocks.BlockError):
        netlist.write("twin_tia", "sky130", base=str(tmp_path))


def test_layout_params_list_every_device():
    print("checking the layout parameters against the netlist")
    text = params.write("twin_tia", "sky130")
    assert text.startswith("# ") and "wood.layout.params" in text.splitlines()[0]
    spice = netlist.write("twin_tia", "sky130")
    devices = [line.split()[0][1:] for line in spice.splitlines() if line.startswith("x")]
    for name in devices:
        assert f"name {name} " in text, name


def test_layout_params_name_library_gds_and_ring_inset():
    print("checking the paths and the ring contact inset in the layout parameters")
    kit = kits.load("sky130")
    text = params.write("twin_tia", "sky130", gds="build/gds/other.gds")
    lines = text.splitlines()
    assert "set layout_library wood/layout/sky130.tcl" in lines
    assert os.path.isfile(os.path.join(ROOT, "wood/layout/sky130.tcl"))
    assert "set gds_path build/gds/other.gds" in lines
    assert f"set ring_contact_inset {kit.RING_CONTACT_INSET}" in lines
    assert "set gds_path build/gds/twin_tia.gds" in params.write("twin_tia", "sky130").splitlines()


# SG13G2

SG13G2_LINE = re.compile(
    r"^x(\w+) (\S+ \S+ \S+ \S+) (sg13_lv_nmos|sg13_lv_pmos) w=(\S+)u l=(\S+)u ng=(\d+)$")
RPPD_LINE = re.compile(r"^x(\w+) (\S+) (\S+) (\S+) rppd w=(\S+)u l=(\S+)u$")


def sg13g2_body():
    text = netlist.write("twin_tia", "sg13g2")
    return [line for line in text.splitlines()
            if line and not line.startswith(("*", ".subckt", ".ends"))]


def test_sg13g2_committed_netlist_is_current():
    print("writing the SG13G2 netlist and comparing it with the committed one")
    committed = open(os.path.join(ROOT, "blocks/twin_tia/twin_tia_sg13g2.spice")).read()
    written = netlist.write("twin_tia", "sg13g2")
    assert written.splitlines()[0].startswith("* twin_tia on sg13g2, generated by wood.spice.netlist")
    assert written == committed


def test_sg13g2_mos_lines_in_um_with_ng():
    print("checking every SG13G2 MOS line against the sizing, in u with ng")
    topology = blocks.load_topology("twin_tia")
    sizing = blocks.load_sizing("twin_tia", "sg13g2")
    lines = {SG13G2_LINE.match(line).group(1): SG13G2_LINE.match(line)
             for line in sg13g2_body() if not RPPD_LINE.match(line)}
    assert len(lines) == len(topology.MOSFETS)
    for name, kind, drain, gate, source, body, group in topology.MOSFETS:
        match = lines[name]
        assert match.group(2) == f"{drain} {gate} {source} {body}"
        assert match.group(3) == ("sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos")
        width = sizing[group]["wn" if kind == "n" else "wp"]
        assert float(match.group(4)) == pytest.approx(width)
        assert float(match.group(5)) == pytest.approx(sizing[group]["ln" if kind == "n" else "lp"])
        assert int(match.group(6)) == sizing[group]["nf"]


def test_sg13g2_rppd_pieces():
    print("checking the SG13G2 rppd pieces: count, ends, body net and size in u")
    topology = blocks.load_topology("twin_tia")
    sizing = blocks.load_sizing("twin_tia", "sg13g2")
    pieces = [RPPD_LINE.match(line) for line in sg13g2_body() if RPPD_LINE.match(line)]
    expected = list(blocks.string_pieces(topology, sizing, kits.load("sg13g2").RESISTOR_W))
    assert [match.group(1) for match in pieces] == [piece["name"] for piece in expected]
    for match, piece in zip(pieces, expected):
        assert (match.group(2), match.group(3), match.group(4)) == (piece["a"], piece["b"], "vss")
        assert float(match.group(5)) == pytest.approx(sizing[piece["group"]]["piece_w"])
        assert float(match.group(6)) == pytest.approx(sizing[piece["group"]]["piece_l"])
    for name, group in (("rfl", "rf"), ("rfd", "rf"), ("rl", "rl")):
        count = sum(1 for piece in expected if piece["string"] == name)
        print(f"{name}: {count} pieces")
        assert count == sizing[group]["pieces"]


def test_sg13g2_cell_holds_only_kit_devices():
    print("checking that every element of the SG13G2 cell is a kit device")
    body = sg13g2_body()
    assert body
    for line in body:
        assert SG13G2_LINE.match(line) or RPPD_LINE.match(line), line
        assert "sky130" not in line, line


SPLIT_SIZING = os.path.join(ROOT, "tests", "cases", "sizing_sky130_split_lengths.toml")
SKY130_MOS = re.compile(r"^x(\w+) (\S+ \S+ \S+ \S+) (sky130_fd_pr__[np]fet_01v8) w=(\S+) l=(\S+)"
                        r" nf=(\d+)")
SKY130_PARAM_MOS = re.compile(r"^x(\w+) .* w=\{(\w+)\} l=\{(\w+)\} nf=\{(\w+)\}")
SG13G2_PARAM_MOS = re.compile(r"^x(\w+) .* w=\{(\w+)\*1e-6\} l=\{(\w+)\*1e-6\} ng=\{(\w+)\}")


def split_sizing():
    with open(SPLIT_SIZING, "rb") as handle:
        return tomllib.load(handle)


def length_key(kind):
    return "ln" if kind == "n" else "lp"


def test_split_lengths_reach_each_device_type():
    print("writing tests/cases/sizing_sky130_split_lengths.toml and reading each MOS length")
    topology = blocks.load_topology("twin_tia")
    sizing = split_sizing()
    text = netlist.write("twin_tia", "sky130", sizing=sizing, source="the split sizing")
    lines = {match.group(1): match for match in map(SKY130_MOS.match, text.splitlines())
             if match}
    assert len(lines) == len(topology.MOSFETS)
    for name, kind, *_nets, group in topology.MOSFETS:
        assert float(lines[name].group(5)) == sizing[group][length_key(kind)], name
    for group in ("tia", "csda_pair", "csda_tail"):
        assert sizing[group]["ln"] != sizing[group]["lp"]


def test_split_lengths_in_the_layout_params(tmp_path):
    print("writing the layout parameters of the split sizing and reading each device's l")
    block = tmp_path / "blocks" / "twin_tia"
    block.mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "blocks/twin_tia/topology.py"), block)
    shutil.copy(SPLIT_SIZING, block / "sizing_sky130.toml")
    text = params.write("twin_tia", "sky130", base=str(tmp_path))
    lengths = dict(re.findall(r"^lappend mosfets \[dict create name (\w+) .* l (\S+) nf \d+\]$",
                              text, re.M))
    print(lengths)
    assert {name: float(value) for name, value in lengths.items()} == {
        "mnl": 0.2, "mpl": 0.15, "mnd": 0.2, "mpd": 0.15, "mpt": 0.45, "mpa": 0.15,
        "mpb": 0.15, "mna": 0.3, "mnb": 0.3, "mnt": 0.55}


@pytest.mark.parametrize("kit, pattern", [("sky130", SKY130_PARAM_MOS),
                                          ("sg13g2", SG13G2_PARAM_MOS)])
def test_parametric_netlist_has_one_length_parameter_a_group_and_type(kit, pattern):
    topology = blocks.load_topology("twin_tia")
    sizing = blocks.load_sizing("twin_tia", kit)
    sizing["tia"]["ln"], sizing["tia"]["lp"] = 0.2, 0.3
    sizing["csda_pair"]["ln"], sizing["csda_pair"]["lp"] = 0.35, 0.2
    print(f"{kit}: tia ln 0.2 below lp 0.3, csda_pair ln 0.35 above lp 0.2")
    text = netlist.parametric("twin_tia", kit, sizing, source="the split sizing")
    values = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.M))
    assert float(values["tia_ln"]) == 0.2 and float(values["tia_lp"]) == 0.3
    assert float(values["csda_pair_ln"]) == 0.35 and float(values["csda_pair_lp"]) == 0.2
    assert "tia_l" not in values and "csda_pair_l" not in values
    lines = {match.group(1): match for match in map(pattern.match, text.splitlines()) if match}
    assert len(lines) == len(topology.MOSFETS)
    for name, kind, *_nets, group in topology.MOSFETS:
        width = "wn" if kind == "n" else "wp"
        assert lines[name].group(2, 3, 4) == (f"{group}_{width}",
                                              f"{group}_{length_key(kind)}", f"{group}_nf")


@pytest.mark.parametrize("ln, lp", [(0.2, 0.3), (0.3, 0.2)])
def test_sg13g2_split_lengths_in_um(ln, lp):
    print(f"SG13G2 csda_tail with ln {ln} and lp {lp}")
    sizing = blocks.load_sizing("twin_tia", "sg13g2")
    sizing["csda_tail"]["ln"], sizing["csda_tail"]["lp"] = ln, lp
    text = netlist.write("twin_tia", "sg13g2", sizing=sizing, source="the split sizing")
    tails = dict(re.findall(r"^x(mnt|mpt) .* l=(\S+)u ng=", text, re.M))
    assert (float(tails["mnt"]), float(tails["mpt"])) == (ln, lp)
