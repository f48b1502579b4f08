"""Device thresholds: sizing keys, netlists, layout parameters and the search space"""

import copy
import os
import shutil

import pytest

from wood import block as blocks
from wood import kits
from wood.layout import params
from wood.optimise import space
from wood.spice import netlist

ROOT = blocks.root()
SKY130 = kits.load("sky130")
SG13G2 = kits.load("sg13g2")

# A SKY130 sizing with low-threshold CSDA pairs and p tail
LOW = {
    "tia": {"wn": 40.0, "wp": 80.0, "ln": 0.15, "lp": 0.15, "nf": 8},
    "csda_pair": {"wn": 22.0, "wp": 40.0, "ln": 0.3, "lp": 0.35, "nf": 4,
                  "vtn": "low", "vtp": "low"},
    "csda_tail": {"wn": 48.0, "wp": 32.0, "ln": 0.55, "lp": 1.9, "nf": 8, "vtp": "low"},
    "rf": {"piece_w": 2.85, "piece_l": 13.0, "pieces": 2},
    "rl": {"piece_w": 0.35, "piece_l": 6.0, "pieces": 1},
}

MODELS = {"mnl": "nfet_01v8", "mpl": "pfet_01v8", "mna": "nfet_01v8_lvt",
          "mpa": "pfet_01v8_lvt", "mnt": "nfet_01v8", "mpt": "pfet_01v8_lvt"}


def device_models(text):
    """Return the model of each MOS instance line, by device name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("xm"):
            found[words[0][1:]] = words[5].removeprefix("sky130_fd_pr__")
    return found


# Netlists and layout parameters
@pytest.mark.parametrize("form", ["numbers", "parameters"])
def test_each_device_takes_its_group_threshold(form):
    print(f"writing a low-threshold CSDA with {form}")
    if form == "numbers":
        text = netlist.write("twin_tia", "sky130", sizing=LOW, source="a test sizing")
    else:
        text = netlist.parametric("twin_tia", "sky130", LOW, source="a test sizing")
    found = device_models(text)
    print(found)
    for name, model in MODELS.items():
        assert found[name] == model


def test_a_group_without_thresholds_stays_standard():
    sizing = copy.deepcopy(LOW)
    for group in ("csda_pair", "csda_tail"):
        for key in ("vtn", "vtp"):
            sizing[group].pop(key, None)
    sizing["csda_pair"]["lp"] = 0.15
    found = device_models(netlist.write("twin_tia", "sky130", sizing=sizing))
    assert set(found.values()) == {"nfet_01v8", "pfet_01v8"}


def test_thresholds_are_no_parameters_but_key_the_netlist():
    values = netlist.parameters(LOW)
    assert not any(name.endswith(("_vtn", "_vtp")) for name in values)
    standard = copy.deepcopy(LOW)
    standard["csda_tail"].pop("vtp")
    print(netlist.structure(LOW))
    assert netlist.counts(LOW) == netlist.counts(standard)
    assert netlist.structure(LOW) != netlist.structure(standard)
    assert ("csda_tail", "vtp", "low") in netlist.structure(LOW)


def test_layout_params_carry_each_threshold():
    text = params.write("twin_tia", "sky130", sizing=LOW, source="a test sizing")
    lines = {line.split(" name ")[1].split()[0]: line for line in text.splitlines()
             if line.startswith("lappend mosfets")}
    print(lines["mpt"])
    assert " vt low " in lines["mpt"] and " vt standard " in lines["mnt"]
    assert " vt low " in lines["mna"] and " vt standard " in lines["mnl"]


def test_gm_vector_names_the_threshold_model():
    assert SKY130.gm_vector("xdut.xmpa", "p", "low") == (
        "@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]")
    assert SKY130.gm_vector("xdut.xmnl", "n") == "@m.xdut.xmnl.msky130_fd_pr__nfet_01v8[gm]"


# Refusals
@pytest.mark.parametrize("value", ["lvt", "Low", "", 1, True])
def test_a_garbled_threshold_is_refused(value):
    sizing = copy.deepcopy(LOW)
    sizing["csda_tail"]["vtp"] = value
    with pytest.raises(blocks.BlockError) as caught:
        blocks.check_sizing(sizing, SKY130, "test.toml")
    print(caught.value)
    assert "csda_tail.vtp" in str(caught.value)
    assert "is not a threshold of the kit (standard, low)" in str(caught.value)


def test_sg13g2_has_no_low_threshold():
    sizing = {"csda_tail": {"wn": 4.0, "wp": 8.0, "ln": 0.5, "lp": 0.5, "nf": 2,
                            "vtp": "low"}}
    with pytest.raises(blocks.BlockError) as caught:
        blocks.check_sizing(sizing, SG13G2, "sizing_sg13g2.toml")
    print(caught.value)
    assert str(caught.value) == ('sizing_sg13g2.toml: csda_tail.vtp = "low" is not a'
                                 ' threshold of the kit (standard)')
    sizing["csda_tail"]["vtp"] = "standard"
    blocks.check_sizing(sizing, SG13G2, "sizing_sg13g2.toml")


@pytest.mark.parametrize("group, key, short, least", [
    ("csda_pair", "lp", 0.349, 0.35), ("csda_tail", "lp", 0.34, 0.35),
    ("csda_pair", "ln", 0.149, 0.15)])
def test_a_length_just_under_its_threshold_minimum_is_refused(group, key, short, least):
    sizing = copy.deepcopy(LOW)
    sizing[group][key] = least
    blocks.check_sizing(sizing, SKY130, "test.toml")
    sizing[group][key] = short
    with pytest.raises(blocks.BlockError) as caught:
        blocks.check_sizing(sizing, SKY130, "test.toml")
    print(caught.value)
    assert f"{group}.{key} = {short!r} is below" in str(caught.value)


def test_a_standard_p_device_keeps_the_kit_minimum():
    sizing = copy.deepcopy(LOW)
    sizing["csda_pair"]["vtp"] = "standard"
    sizing["csda_pair"]["lp"] = 0.15
    blocks.check_sizing(sizing, SKY130, "test.toml")


# The search space
def variables_tree(tmp_path, text):
    """Return a project root whose variables.toml is the committed one with TEXT added."""
    block = tmp_path / "blocks" / "twin_tia"
    shutil.copytree(os.path.join(ROOT, "blocks", "twin_tia"), block)
    with open(block / "variables.toml", "a") as handle:
        handle.write(text)
    return str(tmp_path)


def test_every_trial_takes_the_space_thresholds(tmp_path):
    base = variables_tree(tmp_path, "")
    fixed = space.thresholds("twin_tia", "sky130", base)
    variables = space.load("twin_tia", "sky130", base)
    values = space.values_of(variables, [0] * len(variables))
    sizing = space.sizing_of(variables, values, fixed)
    print(fixed)
    for group, table in fixed.items():
        for key, value in table.items():
            assert sizing[group][key] == value
    assert space.thresholds("twin_tia", "sg13g2", base) == {}


def with_line(table, line):
    """Return the committed variables.toml with LINE in TABLE, in place of that table's
    own key of the same name."""
    path = os.path.join(ROOT, "blocks", "twin_tia", "variables.toml")
    key = line.split("=")[0].strip()
    lines, inside = [], False
    for entry in open(path).read().splitlines():
        if entry.startswith("["):
            inside = entry == f"[{table}]"
            lines.append(entry)
            if inside:
                lines.append(line)
            continue
        if not (inside and entry.split("=")[0].strip() == key):
            lines.append(entry)
    return "\n".join(lines) + "\n"


def threshold_error(tmp_path, kit_name, text):
    """Return the refusal of space.thresholds on a tree whose variables.toml is TEXT."""
    block = tmp_path / "blocks" / "twin_tia"
    shutil.copytree(os.path.join(ROOT, "blocks", "twin_tia"), block)
    (block / "variables.toml").write_text(text)
    with pytest.raises(space.SpaceError) as caught:
        space.thresholds("twin_tia", kit_name, str(tmp_path))
    print(caught.value)
    return str(caught.value)


@pytest.mark.parametrize("kit_name, line, message", [
    ("sky130", 'vtp = "lvt"', "sky130.rl.vtp is not a key of rl in twin_tia, which has no p device"),
    ("sg13g2", 'vtp = "low"', "sg13g2.rl.vtp is not a key of rl in twin_tia, which has no p device"),
])
def test_a_threshold_in_a_group_without_that_device_is_refused(tmp_path, kit_name, line,
                                                                message):
    assert threshold_error(tmp_path, kit_name, with_line(f"{kit_name}.rl", line)) == message


@pytest.mark.parametrize("kit_name, line, message", [
    ("sky130", 'vtp = "lvt"',
     "sky130.csda_tail.vtp = 'lvt' is not a threshold of sky130 (standard, low)"),
    ("sky130", "vtp = 1", "sky130.csda_tail.vtp = 1 is not a threshold of sky130 (standard, low)"),
    ("sg13g2", 'vtp = "low"', "sg13g2.csda_tail.vtp = 'low' is not a threshold of sg13g2"
     " (standard)"),
])
def test_a_garbled_space_threshold_is_refused(tmp_path, kit_name, line, message):
    text = with_line(f"{kit_name}.csda_tail", line)
    assert threshold_error(tmp_path, kit_name, text) == message


def test_an_unknown_kit_has_no_thresholds():
    with pytest.raises(kits.KitError):
        space.thresholds("twin_tia", "nokit")
