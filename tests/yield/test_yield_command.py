import os

import pytest

from weyline_yield.__main__ import main

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")


@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    return {"SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": os.path.join(CASES, "bitcell_renamed.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
            "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_SEED": ""}


def run(environ, capsys, command="factorial"):
    status = main([command], environ)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_unknown_command(environ, capsys):
    status, out, err = run(environ, capsys, "montecarlo")
    assert status == 2 and out == "" and "usage" in err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_variable(environ, capsys, name):
    del environ[name]
    status, out, err = run(environ, capsys)
    assert status == 1 and out == "" and f"{name} is not set" in err


def test_missing_netlist_file(environ, capsys):
    environ["SIGNOFF_NETLIST"] = os.path.join(CASES, "no_such_netlist.spice")
    status, out, err = run(environ, capsys)
    assert status == 1 and out == "" and "does not exist" in err


def test_netlist_without_periphery(environ, capsys):
    status, out, err = run(environ, capsys)
    assert status == 1 and out == "" and "no subcircuit weyline_precharge" in err


def test_garbled_netlist(environ, capsys):
    environ["SIGNOFF_NETLIST"] = os.path.join(CASES, "bitcell_unterminated.spice")
    status, out, err = run(environ, capsys, "vmin")
    assert status == 1 and out == "" and "no .ends" in err


def test_supply_disagreement(environ, capsys):
    environ["SIGNOFF_VDD"] = "1.8"
    status, out, err = run(environ, capsys)
    assert status == 1 and out == "" and "disagrees" in err


def test_supply_not_a_number(environ, capsys):
    environ["SIGNOFF_VDD"] = "high"
    status, out, err = run(environ, capsys)
    assert status == 1 and "not a number" in err


def test_random_mismatch_is_refused(environ, capsys):
    with open(environ["SIGNOFF_HEADER"], "a") as handle:
        handle.write(".param MC_MM_SWITCH=1\n")
    status, out, err = run(environ, capsys)
    assert status == 1 and out == "" and "random mismatch" in err


def test_last_supply_in_header_counts(environ, capsys):
    with open(environ["SIGNOFF_HEADER"], "w") as handle:
        handle.write(".param vdd=1.8\n.temp 25\n.param vdd=1.2\n")
    status, out, err = run(environ, capsys)
    assert status == 1 and "disagrees" not in err and "no subcircuit weyline_precharge" in err
