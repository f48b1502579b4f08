"""One-variable sensitivity of bench figures"""

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import sensitivity  # noqa: E402

SIZING = os.path.join(CASES, "sensitivity_sizing_sg13g2.toml")
SIGNOFF = os.path.join(ROOT, "tests", "fixtures", "sensitivity_signoff_cmrr_tt_sg13g2.txt")


def signoff_figures():
    """Read cmrr at tt, 27 C and the worst tt sample (sample 6) from signoff's printout."""
    with open(SIGNOFF) as handle:
        text = handle.read()
    nominal = re.search(r"^cmrr tt temp=27: cmrr_db=(\S+)$", text, re.M)
    sample = re.search(r"^row cmrr_mismatch_corners, met on the schematic: (\S+) dB .* at tt"
                       r" sample 6;", text, re.M)
    assert nominal and sample, f"{SIGNOFF} lost its cmrr lines"
    return float(nominal.group(1)), float(sample.group(1))


def fails(argv, capsys, words):
    status = sensitivity.main(argv)
    err = capsys.readouterr().err
    lines = [line for line in err.splitlines() if not line.startswith(("running ", "ran "))]
    print(f"status {status}: {lines}")
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("sensitivity: ") and words in lines[0]


def base_args(tmp_path, point="cmrr/tt/27", step=None, sizing=SIZING, kit="sg13g2"):
    argv = ["--kit", kit, "--sizing", sizing, "--point", point, "--work", str(tmp_path)]
    return argv + (["--step", step] if step else [])


@pytest.mark.parametrize("point, words", [
    ("cmrr/tt", "is not BENCH/CORNER/TEMP"),
    ("cmrr/tt/27/6", "is not BENCH/CORNER/TEMP"),
    ("cmrr/tt/27/s6/x", "is not BENCH/CORNER/TEMP"),
    ("cmrr/tt/warm", "has the temperature 'warm', not a number"),
    ("cmrr/tt/nan", "has the temperature 'nan', not a number"),
    ("cmrr/tt/27/s0", "has sample 0, the first is s1"),
])
def test_garbled_point_fails(tmp_path, capsys, point, words):
    fails(base_args(tmp_path, point), capsys, words)


def test_unknown_corner_fails(tmp_path, capsys):
    fails(base_args(tmp_path, "cmrr/tt_rmid/27"), capsys, "unknown corner 'tt_rmid'")


@pytest.mark.parametrize("point, words", [
    ("gain/tt/27", "unknown bench 'gain'"),
    ("eye/tt/27", "bench eye prints no figure of its own"),
])
def test_unknown_bench_fails(tmp_path, capsys, point, words):
    fails(base_args(tmp_path, point), capsys, words)


@pytest.mark.parametrize("step, words", [
    ("csda.ln=0.6", "has no group 'csda'"),
    ("csda_pair.l=0.6", "has no key csda_pair.l"),
    ("rl.piece_x=3", "has no key rl.piece_x"),
    ("csda_pair.ln", "is not GROUP.KEY=VALUE"),
    ("csda_pair.ln=long", "'long' is not a number"),
])
def test_unknown_variable_fails(tmp_path, capsys, step, words):
    fails(base_args(tmp_path, step=step), capsys, words)


@pytest.mark.parametrize("step, words", [
    ("csda_pair.ln=0.12", "csda_pair.ln = 0.12 is below the kit's 0.13 um"),
    ("rf.pieces=1.5", "rf.pieces = 1.5 must be a whole number"),
    ("rl.piece_l=0.4", "rl.piece_l = 0.4 is below the kit's 0.5 um"),
    ("tia.wn=-60", "tia.wn = -60.0 must be a finite length above 0 um"),
    ("csda_pair.wn=2", "below the kit's 0.15 um"),
])
def test_refused_value_fails(tmp_path, capsys, step, words):
    fails(base_args(tmp_path, step=step), capsys, words)
    assert not os.listdir(tmp_path)


def test_other_input_faults_fail(tmp_path, capsys):
    fails(base_args(tmp_path, kit="nokit"), capsys, "unknown kit 'nokit'")
    fails(base_args(tmp_path, sizing=str(tmp_path / "none.toml")), capsys, "no sizing file")
    fails(base_args(tmp_path, sizing=os.path.join(CASES, "sensitivity_garbled.toml")), capsys,
          "garbled sizing file")
    fails(base_args(tmp_path, step="rl.piece_l=15") + ["--step", "rl.piece_l=15"], capsys,
          "step rl.piece_l=15 is given twice")
    fails(base_args(tmp_path) + ["--jobs", "0"], capsys, "--jobs 0 is below 1")


@pytest.mark.parametrize("figures, words", [
    ({"zt_dbohm": 80.0, "idd_ma": 0.7}, "no bw_mhz"),
    ({"zt_dbohm": 80.0, "bw_mhz": 0.0}, "bw_mhz = 0 is not above 0"),
    ({"bw_mhz": float("nan")}, "no bw_mhz"),
])
def test_missing_figure_fails(tmp_path, capsys, monkeypatch, figures, words):
    monkeypatch.setattr(sensitivity.deck, "bench", lambda *args, **options: dict(figures))
    fails(base_args(tmp_path, "ac/ss_rhigh/-40"), capsys, words)


def test_failed_simulation_fails(tmp_path, capsys, monkeypatch):
    def broken(*args, **options):
        raise sensitivity.deck.DeckError("ngspice: Error: no such vector out (see cmrr.log)")
    monkeypatch.setattr(sensitivity.deck, "bench", broken)
    fails(base_args(tmp_path, step="rl.piece_l=15"), capsys, "no such vector out")


def test_signoff_figure_and_longer_rl_on_sg13g2(tmp_path):
    nominal, sample = signoff_figures()
    points, steps, jobs = sensitivity.plan(
        "sg13g2", SIZING, ["cmrr/tt/27", "cmrr/tt/27/s6"], ["rl.piece_l=15"], str(tmp_path))
    figures = sensitivity.run_jobs(jobs, 2)
    lines = sensitivity.table_lines(points, steps, figures)
    print("\n".join(lines))
    print(f"signoff prints {nominal} dB at tt, 27 C and {sample} dB at its sample 6")

    # One run folder a simulation
    folders = sorted(os.path.relpath(os.path.dirname(path), tmp_path)
                     for path in (os.path.join(root, name)
                                  for root, _, names in os.walk(tmp_path) for name in names)
                     if path.endswith("cmrr.sp"))
    assert len(folders) == 4 and len(set(folders)) == 4

    # Signoff prints 3 decimals of the nominal figure and 4 of the worst sample
    assert figures[("base", "cmrr/tt/27")] == pytest.approx(nominal, abs=6e-4)
    assert figures[("base", "cmrr/tt/27/s6")] == pytest.approx(sample, abs=6e-5)

    # A longer RL piece raises RL and so the CSDA's differential gain, while its
    # common-mode gain depends on neither, so cmrr rises
    change = figures[("rl.piece_l=15", "cmrr/tt/27")] - figures[("base", "cmrr/tt/27")]
    assert change > 0.1
    assert lines[3].startswith("| rl.piece_l 12 to 15 | +")
