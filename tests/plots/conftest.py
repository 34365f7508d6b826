import importlib.util
import os

import pytest

TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(os.path.dirname(TESTS), "doc", "plots.py")
CASES = os.path.join(TESTS, "cases", "plots")


@pytest.fixture(scope="session")
def plots():
    # loaded under its own name, because doc/ is no package
    spec = importlib.util.spec_from_file_location("weyline_plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def case():
    def path(name):
        found = os.path.join(CASES, name)
        if not os.path.isfile(found):
            pytest.fail(f"test input {found} is missing")
        return found
    return path
