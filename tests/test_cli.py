"""Command line"""

import os
import subprocess
import sys

from wood import block as blocks

# The tree these tests were started from, found from this file and not from the package
TREE = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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
    print("running wood signoff --block nothing")
    done = run("signoff", "--block", "nothing")
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1


def test_wood_runs_from_this_tree():
    import wood
    package = os.path.dirname(os.path.abspath(wood.__file__))
    print(f"wood is imported from {package}, the tests run from {TREE}")
    assert os.path.commonpath([package, TREE]) == TREE
    assert blocks.root() == TREE


def test_tree_check_catches_another_tree(tmp_path):
    print("running the tree test from a folder whose wood comes from elsewhere")
    (tmp_path / "tests").mkdir()
    with open(os.path.abspath(__file__)) as handle:
        (tmp_path / "tests" / "test_cli.py").write_text(handle.read())
    environment = dict(os.environ, PYTHONPATH=TREE)
    done = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
         "tests/test_cli.py::test_wood_runs_from_this_tree"],
        cwd=tmp_path, env=environment, capture_output=True, text=True)
    print(f"the tree test in that folder ended with: {done.stdout.strip().splitlines()[-1]}")
    assert done.returncode == 1
    assert "1 failed" in done.stdout
