"""Layout over the search space"""

import concurrent.futures
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib

import pytest

from wood import block as blocks

ROOT = blocks.root()
CASES = os.path.join(ROOT, "tests", "cases")
SIZING = "blocks/twin_tia/sizing_sky130.toml"
CONFIG = "signoff/twin_tia_sky130.toml"
REPORT = "build/signoff/twin_tia_sky130/report.json"

# The committed sizing, the lower and upper bound of every [sky130.*] variable
# of variables.toml, and the lower bound with TIA fingers whose source straps
# push the drain track off the finger centre
SIZINGS = {
    "committed": "layout_committed_sky130.toml",
    "lower": "layout_lower_sky130.toml",
    "upper": "layout_upper_sky130.toml",
    "narrow_tia": "layout_narrow_tia_sky130.toml",
}
MISSES = {}


def copy_tree(folder):
    """Copy the tracked and new files of the project, with shared/ beside the copy."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others",
                             "--exclude-standard"], cwd=ROOT, capture_output=True, text=True)
    assert listed.returncode == 0, listed.stderr
    project = folder / "project"
    for name in filter(None, listed.stdout.split("\0")):
        source = os.path.join(ROOT, name)
        if os.path.isfile(source) and not name.startswith("build/"):
            os.makedirs(project / os.path.dirname(name), exist_ok=True)
            shutil.copy2(source, project / name)

    # signoff reads ../shared for its lock
    shared = os.path.join(os.path.dirname(ROOT), "shared")
    if os.path.isdir(shared):
        os.symlink(shared, folder / "shared")
    return project


def step(project, name, command):
    done = subprocess.run(command, cwd=project, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    return {"name": name, "status": done.returncode, "output": output,
            "last": (output.strip().splitlines() or [""])[-1]}


def draw_and_check(folder, case):
    """Write the netlist, draw and run DRC and LVS on one sizing in its own copy."""
    start = time.monotonic()
    project = copy_tree(folder)
    shutil.copy(os.path.join(CASES, SIZINGS[case]), project / SIZING)
    steps = []
    for name, command in (
            ("make netlist", ["make", "--no-print-directory", "netlist",
                              f"PYTHON={sys.executable}"]),
            ("wood layout", [sys.executable, "-m", "wood", "layout", "--kit", "sky130"]),
            ("signoff", ["signoff", "run", CONFIG, "--only", "drc,lvs", "-j", "1"])):
        steps.append(step(project, name, command))
        if steps[-1]["status"] and name != "signoff":
            break
    report = None
    if os.path.isfile(project / REPORT) and steps[-1]["name"] == "signoff":
        with open(project / REPORT) as handle:
            report = json.load(handle)
    seconds = time.monotonic() - start
    shown = ", ".join(f"{one['name']} exit {one['status']}" for one in steps)
    print(f"{case}: {shown}, {seconds:.0f} s", flush=True)
    return {"steps": steps, "report": report, "seconds": seconds}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    workers = max(1, min(len(SIZINGS), len(os.sched_getaffinity(0))))
    print(f"drawing {len(SIZINGS)} sizings, {workers} at a time", flush=True)
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {case: pool.submit(draw_and_check, tmp_path_factory.mktemp(case), case)
                   for case in SIZINGS}
        found = {case: future.result() for case, future in futures.items()}
    print(f"all sizings done in {time.monotonic() - start:.0f} s", flush=True)
    return found


def case_params():
    for case in SIZINGS:
        marks = [pytest.mark.xfail(strict=True, reason=MISSES[case])] if case in MISSES else []
        yield pytest.param(case, marks=marks, id=case)


@pytest.mark.parametrize("case", list(case_params()))
def test_sizing_is_drawn_drc_and_lvs_clean(results, case):
    result = results[case]
    steps = {one["name"]: one for one in result["steps"]}
    for name in ("make netlist", "wood layout"):
        assert name in steps and steps[name]["status"] == 0, \
            f"{case}: {name} failed:\n{steps.get(name, {}).get('output', 'not run')[-3000:]}"
    assert "LVS compares the cell with blocks/twin_tia/twin_tia_sky130.spice" in \
        steps["wood layout"]["output"], steps["wood layout"]["output"][-3000:]
    signoff = steps["signoff"]
    print(f"{case}: {signoff['last']}")
    assert signoff["last"].startswith("SIGNOFF PARTIAL"), signoff["output"][-3000:]
    report = result["report"]
    assert report is not None, f"{case}: no {REPORT}"
    for check in ("drc", "lvs"):
        assert report["checks"].get(check, {}).get("status") == "pass", \
            f"{case}: {check} {json.dumps(report['checks'].get(check), indent=1)[:3000]}"


def test_fixtures_are_the_bounds_of_the_variables():
    """The lower and upper fixtures hold the bounds of every [sky130.*] variable."""
    with open(os.path.join(ROOT, "blocks", "twin_tia", "variables.toml"), "rb") as handle:
        variables = tomllib.load(handle)["sky130"]

    def bound(entry, end):
        if "values" in entry:
            return (min if end == "min" else max)(entry["values"])
        return entry[end]

    for case, end in (("lower", "min"), ("upper", "max")):
        with open(os.path.join(CASES, SIZINGS[case]), "rb") as handle:
            sizing = tomllib.load(handle)
        assert set(sizing) == set(variables), case
        for group, table in variables.items():
            fingers = bound(table["nf"], end) if "nf" in table else 1
            expected = {}
            for key, entry in table.items():
                if key.startswith("finger_"):
                    expected[key.removeprefix("finger_")] = round(bound(entry, end) * fingers, 6)
                else:
                    expected[key] = bound(entry, end)
            print(f"{case} {group}: {expected}")
            assert sizing[group] == expected, f"{case} {group}"


def test_committed_fixture_is_the_committed_sizing():
    with open(os.path.join(CASES, SIZINGS["committed"]), "rb") as handle:
        fixture = tomllib.load(handle)
    with open(os.path.join(ROOT, SIZING), "rb") as handle:
        committed = tomllib.load(handle)
    print(f"comparing {SIZINGS['committed']} with {SIZING}")
    assert fixture == committed, f"copy {SIZING} to tests/cases/{SIZINGS['committed']}"
