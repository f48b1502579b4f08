"""Guard-band spread tables"""

import importlib.util
import json
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "guard_spread")

spec = importlib.util.spec_from_file_location("guard_spread",
                                              os.path.join(ROOT, "bench", "guard_spread.py"))
guard_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_spread)


def arguments(folder, kits=("sky130",), draws=("default", "seed11")):
    """Return the command line of the small cases, with the reference first."""
    argv = ["--variables", os.path.join(folder, "variables.toml")]
    for kit in kits:
        argv += ["--config", f"{kit}={os.path.join(folder, f'config_{kit}.toml')}"]
        reference = "sky130_schematic" if kit == "sky130" else f"{kit}_default"
        argv += ["--run", f"{kit}:schematic={os.path.join(folder, reference)}"]
        for draw in draws:
            argv += ["--run", f"{kit}:{draw}={os.path.join(folder, f'{kit}_{draw}')}"]
    return argv


def run(argv, capsys):
    status = guard_spread.main(argv)
    out, err = capsys.readouterr()
    with capsys.disabled():
        print(out + err)
    start = out.find("guard_spread: worst")
    return status, out[start:] if start >= 0 else out, err


def proposed(out, row):
    """Return the proposed band and its place from the last table."""
    for line in out.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == row and len(cells) == 5:
            return cells[4], cells[3]
    raise AssertionError(f"no proposal for {row}")


@pytest.fixture
def cases(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    return str(folder)


def reverse_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    with open(path) as handle:
        header, *lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join([header] + lines[::-1]) + "\n")


# Rounding to the band's step
@pytest.mark.parametrize("value, step, expected", [
    (1.5, 0.5, 1.5), (1.51, 0.5, 2.0), (32.5 - 31.0, 0.5, 1.5), (32.5 - 30.99, 0.5, 2.0),
    (0.0, 0.5, 0.0), (40.0, 10.0, 40.0), (48.01, 10.0, 50.0), (0.12 * 400.0, 10.0, 50.0),
])
def test_round_up(value, step, expected):
    found = guard_spread.round_up(value, step)
    print(f"round_up({value!r}, {step}) = {found}")
    assert found == pytest.approx(expected)


# Bands from the small cases
def test_the_bands_of_one_kit(cases, capsys):
    print("guard_spread on the SKY130 cases")
    status, out, _ = run(arguments(cases), capsys)
    assert status == 0
    assert proposed(out, "cmrr_mismatch") == ("2.0 dB", "sky130, tt, 27 C, seed11")
    assert proposed(out, "cmrr_mismatch_corners") == ("1.0 dB", "sky130, ss_rlow, -40 C, seed11")
    assert proposed(out, "bw") == ("60.0 MHz", "sky130, tt, -40 C")
    assert "| sky130 | tt, all temperatures (6) | 32.50 (2) | 31.50 (1) | 30.99 (110002) | 1.51 (seed11) |" in out


def test_a_drop_on_the_half_db_step_is_kept(cases, capsys):
    print("seed11 worst at 31.0 dB, 1.5 dB under the schematic's 32.5 dB")
    path = os.path.join(cases, "sky130_seed11", "spec", "values.csv")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("tt temp=27 sample 110002,30.99,", "tt temp=27 sample 110002,31,"))
    report = os.path.join(cases, "sky130_seed11", "report.json")
    with open(report) as handle:
        text = handle.read()
    with open(report, "w") as handle:
        handle.write(text.replace('"30.99 dB', '"31 dB'))
    status, out, _ = run(arguments(cases), capsys)
    assert status == 0
    assert proposed(out, "cmrr_mismatch")[0] == "1.5 dB"


def test_the_worst_sample_in_both_orders(cases, capsys):
    print("the same draws with values.csv read forwards and backwards")
    _, forwards, _ = run(arguments(cases), capsys)
    for folder in ("sky130_schematic", "sky130_default", "sky130_seed11"):
        reverse_values(os.path.join(cases, folder))
    status, backwards, _ = run(arguments(cases), capsys)
    assert status == 0
    assert backwards == forwards
    assert "| sky130 | ss_rlow, -40 C (3) | 30.50 (2) | 30.00 (1) | 29.80 (110002) | 0.70 (seed11) |" in backwards


def test_the_largest_drop_in_both_orders(cases, capsys):
    print("draws default, seed11 and seed11, default; kits in both orders")
    for draws in (("default", "seed11"), ("seed11", "default")):
        for kits in (("sky130", "sg13g2"), ("sg13g2", "sky130")):
            status, out, _ = run(arguments(cases, kits, draws), capsys)
            assert status == 0
            assert proposed(out, "cmrr_mismatch") == ("2.0 dB", "sg13g2, tt, 27 C, seed11")
            assert proposed(out, "cmrr_mismatch_corners") == ("1.0 dB",
                                                              "sky130, ss_rlow, -40 C, seed11")


def test_the_largest_bw_loss_in_both_orders(cases, capsys):
    print("bw loss of 12 % first at tt, -40 C and then at ss_rlow, 27 C")
    status, out, _ = run(arguments(cases), capsys)
    assert status == 0 and proposed(out, "bw") == ("60.0 MHz", "sky130, tt, -40 C")
    for folder in ("sky130_default", "sky130_seed11"):
        path = os.path.join(cases, folder, "spec", "values.csv")
        with open(path) as handle:
            text = handle.read()
        text = text.replace("bw,tt temp=-40,440,", "bw,tt temp=-40,460,")
        text = text.replace("bw,ss_rlow temp=27,315,", "bw,ss_rlow temp=27,308.4,")
        with open(path, "w") as handle:
            handle.write(text)
    status, out, _ = run(arguments(cases), capsys)
    assert status == 0 and proposed(out, "bw") == ("60.0 MHz", "sky130, ss_rlow, 27 C")


def test_a_starved_point_is_left_out(cases, capsys):
    print("bw loses 66.7 % at ss_rlow, -40 C, where zt is 50 dBOhm on the schematic, then 65 dBOhm")
    status, out, _ = run(arguments(cases), capsys)
    assert status == 0
    assert "| sky130 | ss_rlow, -40 C | 300.0 | 100.0 | 66.7 | no, zt 50.0 dBOhm on the schematic |" in out
    assert proposed(out, "bw") == ("60.0 MHz", "sky130, tt, -40 C")
    edit_values(cases, "sky130_schematic", "zt,ss_rlow temp=-40,50,", "zt,ss_rlow temp=-40,65,")
    status, out, _ = run(arguments(cases), capsys)
    assert status == 0
    assert proposed(out, "bw") == ("800.0 MHz", "sky130, ss_rlow, -40 C")


def test_a_band_is_never_lowered(cases, capsys):
    print("today's bands raised to 3 dB and 70 MHz stay as they are")
    path = os.path.join(cases, "variables.toml")
    with open(path, "w") as handle:
        handle.write("[guard]\nbw = 70.0\ncmrr_mismatch = 3.0\ncmrr_mismatch_corners = 3.0\n")
    status, out, _ = run(arguments(cases), capsys)
    assert status == 0
    assert proposed(out, "cmrr_mismatch")[0] == "3.0 dB"
    assert proposed(out, "bw")[0] == "70.0 MHz"


# Inputs that must fail with one line
def edit_values(cases, folder, old, new):
    path = os.path.join(cases, folder, "spec", "values.csv")
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))


def drop_lines(cases, folder, prefix):
    path = os.path.join(cases, folder, "spec", "values.csv")
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(line for line in lines if not line.startswith(prefix)) + "\n")


def refused(cases, capsys, words, argv=None):
    status, out, err = run(argv or arguments(cases), capsys)
    assert status == 2
    lines = err.strip().splitlines()
    assert len(lines) == 1 and all(word in lines[0] for word in words), err
    assert "Proposed guard bands" not in out


def test_a_missing_report_fails(cases, capsys):
    print("sky130_default without report.json")
    os.remove(os.path.join(cases, "sky130_default", "report.json"))
    refused(cases, capsys, ["cannot read", "report.json"])


def test_missing_values_fail(cases, capsys):
    print("sky130_seed11 without spec/values.csv")
    os.remove(os.path.join(cases, "sky130_seed11", "spec", "values.csv"))
    refused(cases, capsys, ["cannot read", "values.csv"])


def test_a_missing_row_fails(cases, capsys):
    print("sky130_default without the cmrr_mismatch_corners row")
    drop_lines(cases, "sky130_default", "cmrr_mismatch_corners,")
    refused(cases, capsys, ["has no row cmrr_mismatch_corners"])


def test_a_row_missing_from_the_report_fails(cases, capsys):
    print("sky130_seed11 report.json without the cmrr_mismatch item")
    path = os.path.join(cases, "sky130_seed11", "report.json")
    with open(path) as handle:
        report = json.load(handle)
    spec_items = report["checks"]["spec"]["items"]
    report["checks"]["spec"]["items"] = [item for item in spec_items
                                         if item["name"] != "cmrr_mismatch"]
    with open(path, "w") as handle:
        json.dump(report, handle)
    refused(cases, capsys, ["report.json has no row cmrr_mismatch"])


def test_a_missing_bw_point_fails(cases, capsys):
    print("the schematic reference without bw at tt, 27 C")
    drop_lines(cases, "sky130_schematic", "bw,tt temp=27,")
    refused(cases, capsys, ["row bw has no figure at tt, 27 C"])


def test_a_missing_zt_row_fails(cases, capsys):
    print("the schematic reference without its zt row")
    drop_lines(cases, "sky130_schematic", "zt,")
    refused(cases, capsys, ["has no row zt"])


def test_fewer_samples_than_the_row_names_fail(cases, capsys):
    print("sky130_seed11 with sample 110003 of cmrr_mismatch at tt, -40 C left out")
    drop_lines(cases, "sky130_seed11", "cmrr_mismatch,tt temp=-40 sample 110003,")
    refused(cases, capsys, ["cmrr_mismatch at tt, -40 C has 2 of its 3 samples"])


def test_samples_out_of_line_fail(cases, capsys):
    print("sky130_seed11 with sample 110002 of cmrr_mismatch at tt, 27 C numbered 110005")
    edit_values(cases, "sky130_seed11", "tt temp=27 sample 110002,", "tt temp=27 sample 110005,")
    refused(cases, capsys, ["has samples 110001 to 110005, not 3 in a row"])


def test_a_report_that_disagrees_fails(cases, capsys):
    print("report.json counts 5 cmrr_mismatch values where values.csv has 6")
    path = os.path.join(cases, "sky130_default", "report.json")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("sample 1; 6 values", "sample 1; 5 values"))
    refused(cases, capsys, ["report.json gives cmrr_mismatch"])


@pytest.mark.parametrize("folder, old, new, words", [
    ("sky130_default", "tt temp=27 sample 2,33,", "tt temp=27 sample 2,nan,", ["not a point and a number"]),
    ("sky130_default", "tt temp=27 sample 2,33,", "tt temp=27 sample 2,,", ["not a point and a number"]),
    ("sky130_seed11", "bw,tt temp=27,540,MHz,layout", "bw,tt temp=27,540", ["has 3 fields, not 5"]),
    ("sky130_seed11", "row,where,value", "row;where;value", ["header"]),
    ("sky130_default", "cmrr_mismatch,tt temp=-40 sample 1,", "cmrr_mismatch,tt temp=-40 sample 2,",
     ["repeats cmrr_mismatch"]),
])
def test_garbled_values_fail(cases, capsys, folder, old, new, words):
    print(f"{folder}/spec/values.csv with {old!r} made {new!r}")
    edit_values(cases, folder, old, new)
    refused(cases, capsys, words)


def test_a_garbled_report_fails(cases, capsys):
    print("sky130_default/report.json cut in half")
    path = os.path.join(cases, "sky130_default", "report.json")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text[:len(text) // 2])
    refused(cases, capsys, ["is not a signoff report"])


def test_a_garbled_configuration_fails(cases, capsys):
    print("config_sky130.toml with a broken table")
    with open(os.path.join(cases, "config_sky130.toml"), "a") as handle:
        handle.write("[[spec\n")
    refused(cases, capsys, ["is not TOML"])


def test_a_reference_on_the_layout_fails(cases, capsys):
    print("the schematic reference of bw read from the extracted cell")
    edit_values(cases, "sky130_schematic", "bw,tt temp=-40,500,MHz,schematic",
                "bw,tt temp=-40,500,MHz,layout")
    refused(cases, capsys, ["not the schematic"])


def test_a_kit_without_its_reference_fails(cases, capsys):
    print("sky130 draws with no schematic run")
    argv = ["--variables", os.path.join(cases, "variables.toml"),
            "--config", f"sky130={os.path.join(cases, 'config_sky130.toml')}",
            "--run", f"sky130:default={os.path.join(cases, 'sky130_default')}"]
    refused(cases, capsys, ["needs a schematic run"], argv)
