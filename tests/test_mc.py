"""wood mc: seeds, yield, worst, refusals and signoff's cmrr spread"""

import csv
import math
import os
import statistics
import subprocess
import sys

import pytest

from wood import cli, mc
from wood.spice import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIXTURES = os.path.join(ROOT, "tests", "fixtures")

# Sigma of the difference of the two Rf strings, from doc/hand_sizing.md (%)
HAND_RF_SIGMA_PCT = 0.38


def run_mc(arguments, output):
    argv = ["mc", "--jobs", "2", "--output", str(output)] + arguments
    print(f"running wood {' '.join(argv)}")
    return cli.main(argv)


def table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def sample_values(output, figure):
    return {(row["corner"], row["temp"], row["vdd"], int(row["sample"])): row["value"]
            for row in table(os.path.join(output, mc.SAMPLES)) if row["figure"] == figure}


def refusal(capsys, arguments):
    status = cli.main(["mc"] + arguments)
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    print(f"wood mc {' '.join(arguments)}: status {status}, {lines}")
    return status, lines, captured.out


# Yield, worst, mean and sigma of one row

def test_a_value_just_past_a_lower_limit_is_a_miss():
    values = [("cmrr/tt/27C", 1, 30.0), ("cmrr/tt/27C", 2, math.nextafter(30.0, 0.0))]
    summary = mc.summarise("cmrr", "cmrr_db", "min", 30.0, "dB", values)
    print(f"min row: {summary.met} of {summary.total} met")
    assert (summary.met, summary.missed, summary.total) == (1, 1, 2)


def test_a_value_just_past_an_upper_limit_is_a_miss():
    values = [("noise/tt/27C", 1, 250.0), ("noise/tt/27C", 2, math.nextafter(250.0, 300.0))]
    summary = mc.summarise("noise", "in_rms_na", "max", 250.0, "nA", values)
    print(f"max row: {summary.met} of {summary.total} met")
    assert (summary.met, summary.missed, summary.total) == (1, 1, 2)


@pytest.mark.parametrize("sense, worst", [("min", 31.0), ("max", 33.0)])
def test_the_worst_is_found_in_either_order(sense, worst):
    values = [("cmrr/tt/27C", 1, 31.0), ("cmrr/ss_rlow/-40C", 2, 33.0)]
    for order in (values, values[::-1]):
        summary = mc.summarise("row", "figure", sense, 30.0 if sense == "min" else 40.0, "",
                               order)
        print(f"{sense}: worst {summary.worst} at {summary.worst_point} sample"
              f" {summary.worst_sample}")
        assert summary.worst == worst
        found = next(item for item in values if item[2] == worst)
        assert (summary.worst_point, summary.worst_sample) == found[:2]


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "garbled"])
def test_a_sample_without_a_figure_is_a_miss_and_stays_counted(bad):
    values = [("cmrr/tt/27C", 1, 35.0), ("cmrr/tt/27C", 2, bad), ("cmrr/tt/27C", 3, 37.0)]
    summary = mc.summarise("cmrr", "cmrr_db", "min", 30.0, "dB", values)
    print(f"{bad!r}: {summary.met} of {summary.total} met, {summary.missing} not measured,"
          f" mean {summary.mean}")
    assert (summary.total, summary.met, summary.missing, summary.missed) == (3, 2, 1, 1)
    assert summary.worst == 35.0
    assert summary.mean == 36.0


def test_a_row_of_unmeasured_samples_has_no_worst():
    summary = mc.summarise("cmrr", "cmrr_db", "min", 30.0, "dB",
                           [("cmrr/tt/27C", 1, None), ("cmrr/tt/27C", 2, float("nan"))])
    print(f"all missing: {summary}")
    assert (summary.met, summary.missing, summary.worst, summary.mean) == (0, 2, None, None)


def test_a_row_with_no_samples_or_sense_is_refused():
    with pytest.raises(mc.McError):
        mc.summarise("cmrr", "cmrr_db", "min", 30.0, "dB", [])
    with pytest.raises(mc.McError):
        mc.summarise("cmrr", "cmrr_db", "least", 30.0, "dB", [("cmrr/tt/27C", 1, 35.0)])


def test_a_sample_missing_from_the_run_fails_the_command(tmp_path, monkeypatch, capsys):
    real = mc.simulate

    def drop_one(*arguments):
        figures, problems = real(*arguments)
        figures[("cmrr/tt/27C", 2)] = {"cmrr_db": None}
        return figures, problems + ["cmrr/tt/27C/sample2: cmrr_db printed 0 times"]

    monkeypatch.setattr(mc, "simulate", drop_one)
    status = run_mc(["--runs", "2", "--corner", "tt", "--temp", "27", "--row", "cmrr"],
                    tmp_path)
    out = capsys.readouterr().out
    print(out)
    summary = table(os.path.join(tmp_path, mc.SUMMARY))[0]
    assert status == 1
    assert (summary["samples"], summary["met"], summary["not_measured"]) == ("2", "1", "1")
    assert "1 samples were not measured and count as misses" in out


# Seeds

def test_one_seed_repeats_and_two_seeds_differ(tmp_path):
    arguments = ["--runs", "2", "--corner", "tt", "--temp", "27", "--row", "cmrr"]
    first = tmp_path / "first"
    again = tmp_path / "again"
    other = tmp_path / "other"
    assert run_mc(arguments + ["--seed", "1"], first) == 0
    assert run_mc(arguments + ["--seed", "1"], again) == 0
    assert run_mc(arguments + ["--seed", "3"], other) == 0
    one = sample_values(first, "cmrr_db")
    print(f"seed 1: {one}")
    print(f"seed 3: {sample_values(other, 'cmrr_db')}")
    assert one == sample_values(again, "cmrr_db")
    assert len(set(one.values())) == 2
    assert not set(one.values()) & set(sample_values(other, "cmrr_db").values())


# Refusals

@pytest.mark.parametrize("arguments, says", [
    (["--runs", "1", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["--runs", "0"], "--runs must be 1 or more"),
    (["--runs", "2", "--jobs", "0"], "--jobs must be 1 or more"),
    (["--runs", "2", "--seed", "-1"], "--seed must be from 0"),
    (["--runs", "2", "--block", "nothing"], "unknown block 'nothing'"),
    (["--runs", "2", "--row", "gain"], "unknown row 'gain'"),
    (["--runs", "2", "--corner", "sf"], "unknown corner 'sf'"),
    (["--runs", "2", "--temp", "125"], "no row is held at 125 C"),
])
def test_a_bad_argument_stops_with_one_line(tmp_path, capsys, arguments, says):
    status, lines, _ = refusal(capsys, arguments + ["--output", str(tmp_path / "run")])
    assert status == 2
    assert len(lines) == 1 and says in lines[0]
    assert not os.path.exists(tmp_path / "run")


def test_the_module_exits_non_zero_on_an_unknown_kit(tmp_path):
    done = subprocess.run([sys.executable, "-m", "wood", "mc", "--runs", "1", "--kit", "nokit",
                           "--output", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(f"status {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 2
    assert done.stderr.strip() == "wood: unknown kit 'nokit' (known: sky130, sg13g2)"


@pytest.mark.parametrize("sizing, says", [
    ("mc_missing.toml", "no sizing file"),
    ("mc_garbled_sizing.toml", "garbled sizing file"),
    ("mc_narrow_sizing.toml", "rf.piece_w = 0.5"),
])
def test_a_bad_sizing_stops_with_one_line(tmp_path, capsys, sizing, says):
    status, lines, _ = refusal(capsys, ["--runs", "1", "--sizing", os.path.join(CASES, sizing),
                                        "--output", str(tmp_path / "run")])
    assert status == 2
    assert len(lines) == 1 and says in lines[0]
    assert not os.path.exists(tmp_path / "run")


def test_a_missing_extracted_netlist_fails(tmp_path, capsys):
    missing = os.path.join(tmp_path, "nowhere", "twin_tia.spice")
    status, lines, _ = refusal(capsys, ["--runs", "1", "--extracted", missing,
                                        "--output", str(tmp_path / "run")])
    assert status == 2
    assert len(lines) == 1 and "no extracted netlist" in lines[0]


def test_an_extracted_netlist_without_the_cell_fails(tmp_path, capsys):
    status, lines, _ = refusal(capsys, ["--runs", "1", "--extracted",
                                        os.path.join(CASES, "mc_extracted_no_cell.spice"),
                                        "--output", str(tmp_path / "run")])
    assert status == 2
    assert len(lines) == 1 and "holds no .subckt twin_tia" in lines[0]


def test_a_kit_without_layout_has_no_extracted_cell(tmp_path, capsys):
    status, lines, _ = refusal(capsys, ["--runs", "1", "--kit", "sg13g2", "--extracted",
                                        "--output", str(tmp_path / "run")])
    assert status == 2
    assert len(lines) == 1 and "not laid out on sg13g2" in lines[0]


def test_sizing_and_extracted_exclude_each_other(tmp_path, capsys):
    status, lines, _ = refusal(capsys, ["--runs", "1", "--extracted", "--sizing",
                                        os.path.join(ROOT, "blocks", "twin_tia",
                                                     "sizing_sky130.toml"),
                                        "--output", str(tmp_path / "run")])
    assert status == 2
    assert len(lines) == 1 and "exclude each other" in lines[0]


def test_a_given_extracted_netlist_runs_without_the_gmrf_rows(tmp_path, capsys):
    cell = tmp_path / "cell.spice"
    cell.write_text(netlist.write("twin_tia", "sky130", ROOT))
    arguments = ["--runs", "2", "--corner", "tt", "--temp", "27", "--row", "cmrr",
                 "--row", "gm_rf_l"]
    status = run_mc(arguments + ["--extracted", str(cell)], tmp_path / "extracted")
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "gm_rf_l is left out, because the gmrf bench" in out
    assert [row["row"] for row in table(tmp_path / "extracted" / mc.SUMMARY)] == ["cmrr"]

    # The same netlist as a schematic draws the same samples
    assert run_mc(arguments, tmp_path / "schematic") == 0
    assert (sample_values(tmp_path / "extracted", "cmrr_db")
            == sample_values(tmp_path / "schematic", "cmrr_db"))


# Outputs

def test_every_row_gets_a_line_a_histogram_and_a_summary_row(tmp_path, capsys):
    status = run_mc(["--runs", "2", "--corner", "tt", "--temp", "27"], tmp_path)
    out = capsys.readouterr().out
    print(out)
    rows = table(os.path.join(tmp_path, mc.SUMMARY))
    names = [row["row"] for row in rows]
    assert status == 0
    assert {"zt", "bw", "noise", "cmrr", "cmrr_mismatch", "pm", "gm_rf_l", "sense"} <= set(names)
    assert "area" not in names
    for name in names:
        with open(os.path.join(tmp_path, f"{name}.png"), "rb") as handle:
            assert handle.read(8) == b"\x89PNG\r\n\x1a\n"
    assert "mc: 8 of 8 points, 16 of 16 samples done" in out
    with open(os.path.join(tmp_path, mc.SUMMARY)) as handle:
        assert handle.readline().startswith("# generated by wood mc")


# Second simulation: signoff's own samples and the hand figure of the Rf strings

def signoff_cmrr():
    path = os.path.join(FIXTURES, "signoff_cmrr_tt27_sky130.csv")
    return [float(row["value"]) for row in table(path) if row["row"] == "cmrr_mismatch"]


def test_cmrr_spread_matches_signoff_at_tt_27(tmp_path):
    status = run_mc(["--runs", "30", "--corner", "tt", "--temp", "27", "--row", "cmrr_mismatch"],
                    tmp_path)
    ours = [float(value) for value in sample_values(tmp_path, "cmrr_db").values()]
    theirs = signoff_cmrr()
    mean, sigma = statistics.fmean(ours), statistics.stdev(ours)
    signoff_mean, signoff_sigma = statistics.fmean(theirs), statistics.stdev(theirs)
    print(f"wood mc: mean {mean:.3f} dB, sigma {sigma:.3f} dB over {len(ours)}")
    print(f"signoff: mean {signoff_mean:.3f} dB, sigma {signoff_sigma:.3f} dB over {len(theirs)}")
    assert status == 0
    assert len(ours) == len(theirs) == 30
    assert abs(mean - signoff_mean) <= 0.10 * abs(signoff_mean)
    assert abs(sigma - signoff_sigma) <= 0.30 * signoff_sigma


def test_rf_string_sigma_matches_the_hand_figure(tmp_path):
    status = run_mc(["--runs", "300", "--corner", "tt", "--temp", "27", "--row", "gm_rf_l"],
                    tmp_path)
    values = [float(value) for value in sample_values(tmp_path, "rf_ohm").values()]
    one = 100 * statistics.stdev(values) / statistics.fmean(values)
    difference = one * math.sqrt(2)
    print(f"one Rf string {one:.3f} %, two strings' difference {difference:.3f} %,"
          f" hand figure {HAND_RF_SIGMA_PCT} %")
    assert status == 0
    assert len(values) == 300
    assert abs(difference - HAND_RF_SIGMA_PCT) <= 0.2 * HAND_RF_SIGMA_PCT
