"""Substrate guard ring check"""

import os
import re
import shutil
import subprocess

import pytest

from wood import block as blocks

ROOT = blocks.root()
CHECK = os.path.join(ROOT, "wood/checks/guard_ring.py")
DRAW = os.path.join(ROOT, "tests/cases/draw_guard_cases.py")
BUILT = os.path.join(ROOT, "build/gds/twin_tia.gds")
PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
CELL = "ring_case"


def run_check(path, cell=CELL):
    command = [PYTHON_EXE, CHECK, str(path)] + (["--cell", cell] if cell else [])
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(f"exit {done.returncode}: {done.stdout.strip()} {done.stderr.strip()}")
    return done


def assert_fails(done, fragment, code=1):
    lines = done.stderr.splitlines()
    assert done.returncode == code, done.stdout + done.stderr
    assert done.stdout == "", done.stdout
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("guard_ring: FAIL "), lines[0]
    assert fragment in lines[0], lines[0]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    assert os.path.exists(PYTHON_EXE), f"no KLayout Python at {PYTHON_EXE} (set PYTHON_EXE)"
    folder = tmp_path_factory.mktemp("guard_cases")
    print(f"drawing the guard ring cases into {folder}")
    done = subprocess.run([PYTHON_EXE, DRAW, str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_closed_ring_passes(cases):
    done = run_check(cases / "closed.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith(f"guard_ring: PASS {CELL}: closed p+ tap ring"), done.stdout


@pytest.mark.parametrize("case, fragment", [
    ("contacts_within_pitch", "without licon 0.330 um on a side (limit 0.340 um)"),
    ("corner_within_bound", "and 1.270 um at a corner or junction (limit 1.280 um)"),
    ("mcon_within_pitch", "without mcon 0.350 um on a side (limit 0.360 um)"),
    ("mcon_corner_within_bound", "and 1.310 um at a corner or junction (limit 1.320 um), li1"),
])
def test_contacts_just_within_bounds_pass(cases, case, fragment):
    done = run_check(cases / f"{case}.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert fragment in done.stdout, done.stdout


def test_tap_gap_gives_its_place(cases):
    done = run_check(cases / "tap_gap.gds")
    assert_fails(done, "")
    assert done.stderr == (f"guard_ring: FAIL {CELL}: gap in the p+ tap ring at "
                           "(0.000, 5.130) um on the left side, 0.260 um long\n")


@pytest.mark.parametrize("case, fragment", [
    ("corner_gap", "gap in the p+ tap ring at (0.177, 9.822) um in the top-left corner, "
                   "1.000 um long"),
    ("left_side_missing", "gap in the p+ tap ring at (0.645, 5.000) um on the left side"),
    ("contacts_past_pitch", "no licon over 0.350 um of the p+ tap ring's right side "
                            "between (12.000, 4.890) and (12.000, 5.240) um, limit 0.340 um"),
    ("corner_past_bound", "no licon over 1.290 um of the p+ tap ring's top-right corner "
                          "between (11.355, 10.000) and (12.000, 9.355) um, limit 1.280 um"),
    ("licon_1_missing", "no licon over 0.510 um of the p+ tap ring's left side "
                        "between (0.000, 4.890) and (0.000, 5.400) um"),
    ("licon_2_missing", "no licon over 0.850 um of the p+ tap ring's left side "
                        "between (0.000, 4.890) and (0.000, 5.740) um"),
    ("licon_3_missing", "no licon over 1.190 um of the p+ tap ring's left side "
                        "between (0.000, 4.890) and (0.000, 6.080) um"),
    ("licon_every_other", "no licon over 0.510 um of the p+ tap ring's bottom side "
                          "between (0.470, 0.000) and (0.980, 0.000) um, limit 0.340 um, "
                          "and 15 more"),
    ("top_without_contacts", "no licon over 12.700 um of the p+ tap ring's top side"),
    ("no_ring", "no p+ substrate ring"),
    ("n_ring", "no p+ substrate ring"),
    ("device_outside", "device outside the p+ tap ring at (14.975, 4.500) um"),
    ("mcon_past_pitch", "no mcon over 0.370 um of the p+ tap ring's right side "
                        "between (12.000, 4.790) and (12.000, 5.160) um, limit 0.360 um"),
    ("mcon_corner_past_bound", "no mcon over 1.330 um of the p+ tap ring's top-right corner "
                               "between (11.335, 10.000) and (12.000, 9.335) um, limit 1.320 um"),
    ("mcon_3_missing", "no mcon over 1.270 um of the p+ tap ring's right side "
                       "between (12.000, 4.790) and (12.000, 6.060) um, limit 0.360 um"),
    ("no_mcon", "no mcon over the p+ tap ring"),
    ("li1_gap", "gap in the li1 over the p+ tap ring at (5.250, 10.000) um on the top side"),
    ("li1_short_gap", "gap in the li1 over the p+ tap ring at (5.005, 10.000) um "
                      "on the top side, 0.010 um long"),
    ("metal1_gap", "gap in the metal1 over the p+ tap ring at (5.250, 10.000) um"),
    ("no_label", "no vss label on the metal1 of the p+ tap ring"),
])
def test_faulty_ring_fails(cases, case, fragment):
    assert_fails(run_check(cases / f"{case}.gds"), fragment)


# The corner bound covers the whole corner, so the first cut of a side can go
# missing beside it (0.97 um of bare band against the 1.28 um bound)
@pytest.mark.xfail(strict=True, reason="listed miss: one licon missing next to a corner"
                   " stays within the corner bound")
def test_licon_missing_next_to_corner_fails(cases):
    assert_fails(run_check(cases / "licon_missing_at_corner.gds"), "no licon over")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(run_check(path), "cannot read", code=2)


def test_truncated_file_fails(cases, tmp_path):
    path = tmp_path / "truncated.gds"
    whole = (cases / "closed.gds").read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    assert_fails(run_check(path), "cannot read", code=2)


def test_missing_file_fails(tmp_path):
    assert_fails(run_check(tmp_path / "absent.gds"), "no GDS at", code=2)


def test_missing_cell_fails(cases):
    assert_fails(run_check(cases / "closed.gds", cell="twin_tia"),
                 "cell twin_tia is not in", code=2)


def test_klayout_batch_mode_agrees(cases, tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"

    # Run from outside the project too, so the check must find the kit itself
    for case, code, folder in (("closed", 0, ROOT), ("tap_gap", 1, ROOT),
                               ("closed", 0, tmp_path)):
        command = [klayout, "-b", "-r", CHECK, "-rd", f"gds={cases / (case + '.gds')}",
                   "-rd", f"cell={CELL}"]
        print("running", " ".join(command), "in", folder)
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
        assert done.returncode == code, done.stdout + done.stderr
        assert (done.stdout + done.stderr).startswith("guard_ring: "), done.stdout + done.stderr


def built_cell():
    assert os.path.exists(BUILT), f"no {BUILT}: run make layout first"
    return BUILT


def test_built_cell_passes():
    done = run_check(built_cell(), cell="twin_tia")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith("guard_ring: PASS twin_tia: "), done.stdout


def test_gap_in_built_cell_is_placed(tmp_path):
    target = tmp_path / "twin_tia_gap.gds"
    command = [PYTHON_EXE, DRAW, "--cut-left", built_cell(), str(target)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    print(done.stdout.strip())
    y = re.search(r"at y = (-?[0-9.]+) um", done.stdout).group(1)
    failed = run_check(target, cell="twin_tia")
    assert_fails(failed, f", {y}) um on the left side, 1.000 um long")


@pytest.mark.parametrize("layer, count", [
    ("licon", "1"), ("licon", "2"), ("licon", "3"), ("mcon", "1"), ("mcon", "all"),
])
def test_missing_contacts_in_built_cell_fail(tmp_path, layer, count):
    target = tmp_path / f"twin_tia_{layer}_{count}.gds"
    command = [PYTHON_EXE, DRAW, "--drop", layer, count, built_cell(), str(target)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    print(done.stdout.strip())
    if count == "all":
        fragment = f"no {layer} over the p+ tap ring"
    else:
        found = re.search(r"bare for ([0-9.]+) um between (\(.*?\)) and (\(.*?\)) um", done.stdout)
        length, low, high = found.groups()
        fragment = (f"no {layer} over {length} um of the p+ tap ring's left side "
                    f"between {low} and {high} um")
    assert_fails(run_check(target, cell="twin_tia"), fragment)
