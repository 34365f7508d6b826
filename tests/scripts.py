import importlib.util
import os

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)


def load(relative, name):
    """A project script as a module, loaded under its own name because its folder is no package."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, relative))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case_finder(folder):
    """A function that gives the path of a test input in tests/cases/FOLDER, failing when it is missing."""
    def path(name):
        found = os.path.join(TESTS, "cases", folder, name)
        if not os.path.exists(found):
            pytest.fail(f"test input {found} is missing")
        return found
    return path
