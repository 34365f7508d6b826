import subprocess

import pytest

from bist_scratch import figures


def test_standin_cases_all_right(scratch):
    result = scratch.run("bist.tcl")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["failures = 0"]
    cases = [line for line in result.stdout.splitlines() if line.startswith("case ")]
    assert len(cases) == 10
    assert all("done 1" in line and "cycles 1122," in line and "verdict right" in line for line in cases)
    for byte in ("low", "high"):
        for value in (0, 1):
            assert f"case {byte}_byte_enable_stuck_at_{value}: done 1, fail 1," in result.stdout


def test_memory_that_ignores_the_byte_enables_fails(scratch):
    # a stand-in that writes whole words passes March C- but fails the byte writes
    path = scratch.path("model", "weyline.sv")
    with open(path) as handle:
        text = handle.read()
    masked = "memory[addr] = written(memory[addr], din);"
    assert masked in text
    with open(path, "w") as handle:
        handle.write(text.replace(masked, "memory[addr] = din;"))
    result = scratch.run("bist.tcl")
    assert result.returncode == 0, result.stderr
    assert "case good_memory: done 1, fail 1," in result.stdout


@pytest.mark.parametrize("patch", ["march_ascending.patch", "march_no_final_read.patch"])
def test_weaker_march_is_seen(scratch, patch):
    scratch.apply(f"tests/cases/bist/{patch}")
    result = scratch.run("bist.tcl")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["failures = 1"]
    assert "case word_4_bit_15_falling_sets_word_12: done 1, fail 0," in result.stdout
    assert "case word_10_bit_13_cannot_rise: done 1, fail 1," in result.stdout


def test_whole_word_writes_are_seen(scratch):
    scratch.apply("tests/cases/bist/march_whole_word_writes.patch")
    result = scratch.run("bist.tcl")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["failures = 2"]
    assert "case good_memory: done 1, fail 0," in result.stdout
    assert "case low_byte_enable_stuck_at_1: done 1, fail 0," in result.stdout
    assert "case high_byte_enable_stuck_at_1: done 1, fail 0," in result.stdout
    assert "case low_byte_enable_stuck_at_0: done 1, fail 1," in result.stdout


def test_counter_fault_is_seen(scratch):
    scratch.apply("tests/faults/march_counter_short.patch")
    result = scratch.run("bist.tcl")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["failures = 1"]
    assert "case good_memory: done 1, fail 1," in result.stdout


def test_count_read_exactly(scratch):
    scratch.echo("bist_tb.sv", ["case good_memory: done 1, fail 0, cycles 801", "failures = 17"])
    result = scratch.run("bist.tcl")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["failures = 17"]
    assert "case good_memory: done 1, fail 0, cycles 801" in result.stdout


@pytest.mark.parametrize("lines", [
    [],
    ["case good_memory: done 1, fail 0, cycles 801"],
    ["failures = two"],
    ["failures = 1.5"],
    ["failures = -1"],
    ["failures=0"],
    ["failures = 0 cases"],
    ["failures = 0", "failures = 0"],
    ["failures = 0", "cycles = 801"],
    ["failures = 0", "FATAL"],
])
def test_bad_output_fails(scratch, lines):
    scratch.echo("bist_tb.sv", lines)
    result = scratch.run("bist.tcl")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_compile_error_fails(scratch):
    with open(scratch.path("rtl", "weyline_bist.sv"), "a") as handle:
        handle.write("module broken (;\n")
    result = scratch.run("bist.tcl")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


def test_missing_model_fails(scratch):
    subprocess.run(["rm", scratch.path("model", "weyline.sv")], check=True)
    result = scratch.run("bist.tcl")
    assert result.returncode != 0
    assert "model/weyline.sv does not exist" in result.stderr


@pytest.mark.parametrize("case", ["bist_characterise_failing.py", "bist_characterise_no_output.py"])
def test_characterisation_failure_fails(scratch, case):
    scratch.characterise(case)
    result = scratch.run("bist.tcl")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


@pytest.mark.parametrize("environment", [{"SIGNOFF_DIR": None}, {"SIGNOFF_VDD": "1.2"},
                                         {"BIST_TEST_SUPPLY": "none"}, {"BIST_TEST_SUPPLY": "3.3"}])
def test_bad_setting_fails(scratch, environment):
    result = scratch.run("bist.tcl", environment)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_model_gets_the_characterised_supply(scratch):
    # the stand-in reads X below 1 V
    result = scratch.run("bist.tcl", {"SIGNOFF_VDD": None, "BIST_TEST_SUPPLY": "0.9"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["failures = 1"]
    assert "case good_memory: done 1, fail 0," in result.stdout
