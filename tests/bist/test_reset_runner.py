import re

import pytest

from bist_scratch import figures


def test_clean_reset(scratch):
    result = scratch.run("reset.tcl")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["unknown_outputs = 0"]


def test_register_left_out_of_reset_is_counted(scratch):
    path = scratch.path("rtl", "weyline_bist.sv")
    with open(path) as handle:
        text = handle.read()
    reset = "            fail     <= 1'b0;\n        end else begin"
    assert reset in text
    with open(path, "w") as handle:
        handle.write(text.replace(reset, "        end else begin", 1))
    result = scratch.run("reset.tcl")
    assert result.returncode == 0, result.stderr
    [line] = figures(result.stdout)
    count = int(re.fullmatch(r"unknown_outputs = (\d+)", line).group(1))
    # fail is unknown from reset until the start edge clears it
    assert count >= 2 * 32


def test_count_read_exactly(scratch):
    scratch.echo("reset_tb.sv", ["reset test: 1866 edges after reset", "unknown_outputs = 40"])
    result = scratch.run("reset.tcl")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["unknown_outputs = 40"]


@pytest.mark.parametrize("lines", [
    [],
    ["unknown_outputs = none"],
    ["unknown_outputs = 0", "unknown_outputs = 0"],
    ["FATAL", "unknown_outputs = 0"],
])
def test_bad_output_fails(scratch, lines):
    scratch.echo("reset_tb.sv", lines)
    result = scratch.run("reset.tcl")
    assert result.returncode != 0
    assert "unknown_outputs = " not in result.stdout


def test_compile_error_fails(scratch):
    with open(scratch.path("benches", "bist", "reset_tb.sv"), "a") as handle:
        handle.write("module broken (;\n")
    result = scratch.run("reset.tcl")
    assert result.returncode != 0
