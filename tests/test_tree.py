"""The package under test is the tree the tests run from"""

import os

import wood


def test_tests_import_the_tree_they_run_from(request):
    """A fault's copy must test its own patched files, not an installed tree."""
    root = str(request.config.rootpath)
    print(f"wood from {wood.__file__}, tests from {root}")
    assert os.path.commonpath([os.path.abspath(wood.__file__), root]) == root
