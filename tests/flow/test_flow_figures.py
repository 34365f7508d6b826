import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "bist_flow.tcl"


def figures(timing, drc):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on the path"
    result = subprocess.run([tclsh, str(SCRIPT), "figures", str(timing), str(drc)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return result.returncode, printed, result.stderr


def test_known_slack_and_clean_route():
    code, printed, _ = figures(CASES / "flow_timing.rpt", CASES / "flow_drc_clean.rpt")
    assert code == 0
    assert printed == {"setup_slack_ns": 1.234, "hold_slack_ns": 0.056, "violations": 0}


def test_negative_slack_is_kept():
    code, printed, _ = figures(CASES / "flow_timing_negative.rpt", CASES / "flow_drc_clean.rpt")
    assert code == 0
    assert printed["setup_slack_ns"] == -5.457


def test_router_violations_are_counted():
    code, printed, _ = figures(CASES / "flow_timing.rpt", CASES / "flow_drc_three.rpt")
    assert code == 0
    assert printed["violations"] == 3


@pytest.mark.parametrize("timing, drc", [
    ("missing_timing.rpt", "flow_drc_clean.rpt"),
    ("flow_timing.rpt", "missing_drc.rpt"),
    ("flow_timing_cut.rpt", "flow_drc_clean.rpt"),
    ("flow_timing_unconstrained.rpt", "flow_drc_clean.rpt"),
    ("flow_timing.rpt", "flow_drc_garbled.rpt"),
])
def test_unreadable_reports_fail(timing, drc):
    code, printed, message = figures(CASES / timing, CASES / drc)
    assert code != 0
    assert printed == {}
    assert message.startswith("bist_flow: ")
