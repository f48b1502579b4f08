"""Bandwidth and mismatch cmrr front of sizing runs"""

import os
import random
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import sizing_front  # noqa: E402

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def point(run, trial, bw, cmrr, area):
    return {"run": run, "trial": trial, "phase": "search", "bw": bw, "cmrr": cmrr, "area": area}


def case(name):
    return os.path.join(CASES, name)


def kept_of(found):
    return [(item["run"], item["trial"]) for item in sizing_front.front(found)]


@pytest.mark.parametrize("reverse", [False, True])
def test_dominated_points_leave_the_front_in_either_order(reverse):
    found = [point("a", 1, 400.0, 32.0, 2500.0),
             point("a", 2, 450.0, 31.0, 2400.0),
             point("b", 3, 420.0, 30.5, 2000.0),
             point("b", 4, 450.0, 30.9, 2000.0),
             point("b", 5, 500.0, 30.0, 2600.0),
             point("a", 6, 390.0, 32.0, 2100.0)]
    if reverse:
        found = found[::-1]
    kept = kept_of(found)
    print(f"front {kept}")
    assert kept == [("a", 1), ("a", 2), ("b", 5)]


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_points_are_kept_once_by_least_area(reverse):
    found = [point("a", 7, 450.0, 31.0, 2500.0),
             point("b", 2, 450.0, 31.0, 2400.0),
             point("c", 1, 450.0, 31.0, 2400.0),
             point("a", 3, 470.0, 30.0, 2600.0)]
    if reverse:
        found = found[::-1]
    kept = kept_of(found)
    print(f"front {kept}")
    assert kept == [("b", 2), ("a", 3)]


def test_front_does_not_depend_on_the_order():
    generator = random.Random(18)
    found = []
    for index in range(40):
        bw = generator.choice([400.0, 420.0, 450.0, 480.0, 500.0])
        cmrr = 34.0 - bw / 100.0 - generator.choice([0.0, 0.0, 0.5, 1.0])
        found.append(point("abc"[index % 3], index, bw, cmrr, generator.choice([2000.0, 2100.0])))
    first = kept_of(found)
    for _ in range(5):
        generator.shuffle(found)
        assert kept_of(found) == first
    bws = [item["bw"] for item in sizing_front.front(found)]
    cmrrs = [item["cmrr"] for item in sizing_front.front(found)]
    print(f"front of 40 made-up points: {first}")
    assert bws == sorted(set(bws)) and cmrrs == sorted(set(cmrrs), reverse=True)


def test_run_is_drawn_with_screened_and_missing_trials_counted(tmp_path, capsys):
    output = tmp_path / "front.png"
    status = sizing_front.main([f"made_up={case('front_run')}", "--output", str(output)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "made_up: 5 trials, 3 drawn, 1 screened and left out, 1 missing a figure" in out
    assert "limits 400 MHz and 30 dB, guard bands 70 MHz and 2.5 dB" in out
    rows = [line for line in out.splitlines() if line.startswith("| made_up |")]
    assert rows == ["| made_up | 1 (start) | 450.0 | 31.00 | 2500.0 |",
                    "| made_up | 2 (search) | 480.0 | 30.50 | 2400.0 |"]
    with open(output, "rb") as handle:
        assert handle.read(8) == PNG_SIGNATURE


def fails(argv, capsys, words):
    status = sizing_front.main(argv)
    err = capsys.readouterr().err
    lines = [line for line in err.splitlines() if not line.startswith("reading ")]
    print(f"status {status}: {lines}")
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("sizing_front: ") and words in lines[0]


def test_garbled_line_fails(tmp_path, capsys):
    fails([f"garbled={case('front_garbled')}", "--output", str(tmp_path / "x.png")], capsys,
          "line 2 is garbled")
    assert not (tmp_path / "x.png").exists()


def test_missing_folder_fails(tmp_path, capsys):
    fails([f"gone={tmp_path / 'nowhere'}", "--output", str(tmp_path / "x.png")], capsys,
          "no run folder")


def test_run_without_both_figures_fails(tmp_path, capsys):
    fails([f"made_up={case('front_run')}", f"none={case('front_none')}",
           "--output", str(tmp_path / "x.png")], capsys,
          "run none in")


def test_label_is_needed(tmp_path, capsys):
    fails([case("front_run"), "--output", str(tmp_path / "x.png")], capsys,
          "is not LABEL=FOLDER")


def test_missing_guard_band_fails(tmp_path, capsys):
    fails([f"made_up={case('front_run')}", "--variables", case("front_variables_no_band.toml"),
           "--output", str(tmp_path / "x.png")], capsys,
          "[guard] cmrr_mismatch_corners = None")


def test_runs_with_other_limits_fail(tmp_path, capsys):
    folder = tmp_path / "other"
    shutil.copytree(case("front_run"), folder)
    log = folder / "trials.jsonl"
    log.write_text(log.read_text().replace('"limit": 400.0', '"limit": 450.0'))
    fails([f"made_up={case('front_run')}", f"other={folder}", "--output", str(tmp_path / "x.png")],
          capsys, "different limits (400, 450)")


def test_garbled_figure_fails(tmp_path, capsys):
    folder = tmp_path / "text"
    shutil.copytree(case("front_run"), folder)
    log = folder / "trials.jsonl"
    log.write_text(log.read_text().replace('"value": 450.0', '"value": "450"', 1))
    fails([f"text={folder}", "--output", str(tmp_path / "x.png")], capsys,
          "trial 1 is garbled: its worst bw is '450'")
