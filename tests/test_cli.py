"""Command line"""

import subprocess
import sys

from wood import block as blocks


def run(*args):
    return subprocess.run([sys.executable, "-m", "wood", *args], cwd=blocks.root(),
                          capture_output=True, text=True)


def test_unknown_kit_exits_with_one_line():
    print("running wood signoff --kit nokit")
    done = run("signoff", "--kit", "nokit")
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert "nokit" in done.stderr


def test_unknown_block_exits_with_one_line():
    done = run("signoff", "--block", "nothing")
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1


def test_wood_runs_from_this_tree():
    import wood
    assert wood.__file__.startswith(blocks.root())
