import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "bist_flow.tcl"


def figures(metrics, drc):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on the path"
    result = subprocess.run([tclsh, str(SCRIPT), "figures", str(metrics), str(drc)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return result.returncode, printed, result.stderr


def test_known_slack_and_clean_route():
    code, printed, _ = figures(CASES / "flow_metrics.json", CASES / "flow_drc_clean.rpt")
    assert code == 0
    assert printed == {"setup_slack_ns": 1.234, "hold_slack_ns": 0.056, "violations": 0}


def test_negative_slack_is_kept():
    code, printed, _ = figures(CASES / "flow_metrics_negative.json", CASES / "flow_drc_clean.rpt")
    assert code == 0
    assert printed["setup_slack_ns"] == -5.457


def test_router_violations_are_counted():
    code, printed, _ = figures(CASES / "flow_metrics.json", CASES / "flow_drc_three.rpt")
    assert code == 0
    assert printed["violations"] == 3


@pytest.mark.parametrize("metrics, drc", [
    ("missing_metrics.json", "flow_drc_clean.rpt"),
    ("flow_metrics.json", "missing_drc.rpt"),
    ("flow_metrics_cut.json", "flow_drc_clean.rpt"),
    ("flow_metrics_no_hold.json", "flow_drc_clean.rpt"),
    ("flow_metrics_unconstrained.json", "flow_drc_clean.rpt"),
    ("flow_metrics.json", "flow_drc_garbled.rpt"),
])
def test_unreadable_reports_fail(metrics, drc):
    code, printed, message = figures(CASES / metrics, CASES / drc)
    assert code != 0
    assert printed == {}
    assert message.startswith("bist_flow: ")
