"""Layout build against a failing Magic script"""

import os
import shutil
import subprocess
import sys

import pytest

from wood import block as blocks

ROOT = blocks.root()
SCRIPT = "blocks/twin_tia/layout/twin_tia_sky130.tcl"
GDS = "build/gds/twin_tia.gds"
LOG = "build/layout/twin_tia_sky130.magic.log"


def make_layout(folder):
    print(f"running make layout in {folder}")
    done = subprocess.run(["make", "--no-print-directory", "layout", f"PYTHON={sys.executable}"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    last = (done.stdout + done.stderr).strip().splitlines()[-2:]
    print(f"exit {done.returncode}, ending with: {' | '.join(last)}")
    return done


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_build") / "project"
    print(f"copying the tracked files into {folder}")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert listed.returncode == 0, listed.stderr
    for name in filter(None, listed.stdout.split("\0")):
        source = os.path.join(ROOT, name)
        if os.path.isfile(source):
            os.makedirs(folder / os.path.dirname(name), exist_ok=True)
            shutil.copy2(source, folder / name)

    # Build a good layout to leave a GDS behind
    done = make_layout(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    assert os.path.getsize(folder / GDS) > 0
    log = (folder / LOG).read_text()
    assert "bounding box" in log, log
    return folder


def plant(folder, where, line):
    """Copy the built project and put one Tcl line into its layout script."""
    copy = folder.parent / f"planted_{where}"
    shutil.copytree(folder, copy)
    script = copy / SCRIPT
    lines = script.read_text().splitlines()
    if where == "first":
        lines[0] = line
    else:
        lines.insert(lines.index("quit -noprompt"), line)
    script.write_text("\n".join(lines) + "\n")
    print(f"planted '{line}' at the {where} line of {SCRIPT}")
    return copy


def test_tcl_error_in_first_line_fails(built):
    copy = plant(built, "first", "set planted [")
    assert (copy / GDS).exists()
    done = make_layout(copy)
    assert done.returncode != 0, done.stdout + done.stderr
    assert not (copy / GDS).exists(), "the old GDS is still there"
    assert "Error parsing" in done.stderr, done.stderr
    assert "Error parsing" in (copy / LOG).read_text()


def test_tcl_error_after_gds_write_fails(built):
    copy = plant(built, "last", 'error "planted after the GDS write"')
    done = make_layout(copy)
    assert done.returncode != 0, done.stdout + done.stderr
    assert "Generating output for cell twin_tia" in (copy / LOG).read_text()
    assert not (copy / GDS).exists(), "a GDS from a failed run is left behind"
    assert "planted after the GDS write" in done.stderr, done.stderr
