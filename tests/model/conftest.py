import os

import pytest

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cases", "model")


@pytest.fixture
def cases():
    return CASES
