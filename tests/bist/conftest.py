import shutil

import pytest

from bist_scratch import Scratch


@pytest.fixture
def scratch(tmp_path):
    for tool in ("tclsh", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path")
    return Scratch(str(tmp_path / "root"))
