import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts import case_finder, load  # noqa: E402


@pytest.fixture(scope="session")
def shmoo():
    return load("model/shmoo.py", "weyline_shmoo")


@pytest.fixture
def case():
    return case_finder("shmoo")
