import os
import re
import subprocess

import pytest

# the control section of benches/standby.sp on a stand-in macro: a known
# supply current and the cell and dout levels that the deck checks; each
# case runs ngspice for well under a second

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "benches", "standby.sp")
PERIOD = 10e-6
# the read of ones in cycle 0 that sets dout high; the write is in cycle 1
SHIFT = PERIOD
SUPPLY = 1.8


def control():
    with open(DECK) as deck:
        text = deck.read()
    found = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not found:
        pytest.fail(f"{DECK} has no control section")
    return found.group(0)


def pwl(points):
    return "pwl(" + " ".join(f"{time:g} {value:g}" for time, value in points) + ")"


def stand_in(current, row15=0.0, dout_before=SUPPLY, dout_after=0.0, stop="45u"):
    """A deck whose supply current follows current (a list of (time, amperes)), with row 15
    ending at row15 after the write and every dout going from dout_before to dout_after in the read."""
    cells = "\n".join(f"vr15c{bit} xr15c{bit}_q vss {pwl([(0, SUPPLY), (SHIFT + 5.1e-6, SUPPLY), (SHIFT + 5.2e-6, row15)])}"
                      for bit in range(16))
    douts = "\n".join(f"vdout{bit} dout{bit} 0 {pwl([(0, dout_before), (SHIFT + 25.1e-6, dout_before), (SHIFT + 25.2e-6, dout_after)])}"
                      for bit in range(16))
    return f"""standby deck on a stand-in macro
.param vdd={SUPPLY}
.csparam period={PERIOD}
.subckt stand_in_array vss
{cells}
vr14c0 xr14c0_q vss {SUPPLY}
vr14c15 xr14c15_q vss {SUPPLY}
.ends stand_in_array
.subckt stand_in_macro vss
xarray vss stand_in_array
.ends stand_in_macro
xdut 0 stand_in_macro
vdd vdd 0 {{vdd}}
iload vdd 0 {pwl(current)}
{douts}
.tran 10n {stop} 0 100n
{control()}.end
"""


def run(tmp_path, deck):
    path = tmp_path / "standby.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def steps(write_ua, read_ua):
    """Idle currents after the write (cycle 2) and after the read (cycle 4), with a burst at each access."""
    return [(0, 1e-6)] + [(SHIFT + time, amperes) for time, amperes in [
        (5e-6, 1e-6), (5.1e-6, 50e-6), (6e-6, write_ua * 1e-6), (25e-6, write_ua * 1e-6),
        (25.1e-6, 50e-6), (26e-6, read_ua * 1e-6), (35e-6, read_ua * 1e-6)]]


@pytest.mark.parametrize("write_ua, read_ua", [(0.7, 1.3), (1.3, 0.7)])
def test_worse_of_write_and_read(tmp_path, write_ua, read_ua):
    result, figures = run(tmp_path, stand_in(steps(write_ua, read_ua)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["after_write_ua"] == pytest.approx(write_ua, rel=1e-3)
    assert figures["after_read_ua"] == pytest.approx(read_ua, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(1.3, rel=1e-3)


def test_current_still_falling_fails(tmp_path):
    # 3% down over the last microsecond of the idle after the write
    current = steps(1.0, 1.0)
    current[3:5] = [(SHIFT + t, a) for t, a in [(6e-6, 1e-6), (14e-6, 1e-6), (15e-6, 0.97e-6), (25e-6, 0.97e-6)]]
    result, figures = run(tmp_path, stand_in(current))
    assert result.returncode != 0
    assert "has not settled" in result.stdout
    assert "idd_ua" not in figures


def test_nanoampere_drift_is_settled(tmp_path):
    # 2.5 nA falling by 0.1 nA a microsecond, as the slow corners idle: 2% between the windows,
    # but 0.05 nA
    current = steps(0.0025, 0.0025)
    current[3:5] = [(SHIFT + t, a) for t, a in [(6e-6, 3.4e-9), (15e-6, 2.5e-9), (25e-6, 2.5e-9)]]
    result, figures = run(tmp_path, stand_in(current))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["idd_ua"] == pytest.approx(0.0025, rel=0.02)


def test_nanoampere_step_is_not_settled(tmp_path):
    current = steps(0.0025, 0.0025)
    current[3:5] = [(SHIFT + t, a) for t, a in [(6e-6, 3e-9), (14.5e-6, 3e-9), (14.51e-6, 2.5e-9), (25e-6, 2.5e-9)]]
    result, _ = run(tmp_path, stand_in(current))
    assert result.returncode != 0
    assert "has not settled" in result.stdout


def test_write_that_did_not_take_fails(tmp_path):
    result, figures = run(tmp_path, stand_in(steps(1.0, 1.0), row15=SUPPLY))
    assert result.returncode != 0
    assert "16 cell or dout levels" in result.stdout
    assert "idd_ua" not in figures


def test_read_that_left_dout_high_fails(tmp_path):
    result, _ = run(tmp_path, stand_in(steps(1.0, 1.0), dout_after=SUPPLY))
    assert result.returncode != 0
    assert "16 cell or dout levels" in result.stdout


def test_run_cut_short_fails(tmp_path):
    result, figures = run(tmp_path, stand_in(steps(1.0, 1.0), stop="22u"))
    assert result.returncode != 0
    assert "no supply current" in result.stdout
    assert "idd_ua" not in figures
