import os

import numpy as np
import pytest

from weyline_yield import __main__ as command
from weyline_yield import points, stats
from weyline_yield.modes import Hold, Read, Write

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")

# kit sigma in volts of each device of the case cell, from the formula for its size
CORE_SIGMA = np.array([14.6914, 12.9355, 12.7788, 11.712, 18.7988, 14.9552]) * 1e-3
READ_SIGMA = np.array([10.5954, 8.0544]) * 1e-3

# the margin falls along every direction from reach to zero at this rate a sigma
SLOPE = {"hold": 0.05, "write": 0.04, "read": 0.2e-9}
WORST_REACH = {"hold": 10.752, "write": 11.5, "read": 8.0}
OTHER_REACH = {"hold": 11.0, "write": 12.0, "read": 9.0}


class Fake:
    """A mode whose margin is linear in the radius along each factorial direction, with one direction worst.

    Every row handed to it is recorded in volts, with the run's name.
    """

    worst_index = 0

    def margins(self, shift_rows, run_name, groups=None, keep=None):
        rows = np.array(shift_rows, dtype=float)
        self.setup.record.append((self.name, run_name, rows))
        sigmas = CORE_SIGMA if self.name != "read" else READ_SIGMA
        units = rows / sigmas
        radii = np.linalg.norm(units, axis=1)
        levels = self.levels / np.linalg.norm(self.levels, axis=1)[:, None]
        directions = np.argmax((units / np.where(radii > 0, radii, 1.0)[:, None]) @ levels.T, axis=1)
        reach = OTHER_REACH[self.name] + 0.001 * directions
        reach[directions == self.worst_index] = WORST_REACH[self.name]
        self.bounds = np.zeros(len(rows), dtype=bool)
        return SLOPE[self.name] * (reach - radii)


def fakes(worst):
    return tuple(type(f"Fake{mode.__name__}", (Fake, mode), {"worst_index": worst[mode.name]})
                 for mode in (Hold, Write, Read))


def run_factorial(tmp_path, monkeypatch, capsys, worst):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": os.path.join(CASES, "bitcell_unequal.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2"}
    record = []
    original = command.setup_from

    def setup_from(environ):
        setup = original(environ)
        setup.record = record
        return setup

    monkeypatch.setattr(command, "setup_from", setup_from)
    monkeypatch.setattr(command, "MODES", fakes(worst))
    assert command.main(["factorial"], environ) == 0
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, record


def expected_rows(count, sigmas, radius):
    levels = points.factorial_levels(count)
    return levels / np.linalg.norm(levels, axis=1)[:, None] * radius * sigmas


FIRST = {"hold": 0, "write": 0, "read": 0}
LAST = {"hold": 727, "write": 727, "read": 7}
MIXED = {"hold": 0, "write": 727, "read": 7}


@pytest.mark.parametrize("worst", [FIRST, LAST, MIXED], ids=["first", "last", "mixed"])
def test_printed_figures(worst, tmp_path, monkeypatch, capsys):
    figures, _ = run_factorial(tmp_path, monkeypatch, capsys, worst)
    # each worst margin is its slope times (reach - 5 sigma), to the rounding of the typed sigmas
    assert figures["hold_snm_mv"] == pytest.approx(287.6, abs=0.01)
    assert figures["write_margin_mv"] == pytest.approx(260.0, abs=0.01)
    assert figures["read_margin_ns"] == pytest.approx(0.6, abs=1e-4)
    # hold counts as failed once the margin is under 1 mV, 0.02 sigma before its reach
    assert figures["hold_sigma"] == pytest.approx(10.732, abs=1e-3)
    assert figures["write_sigma"] == pytest.approx(11.5, abs=1e-3)
    assert figures["read_sigma"] == pytest.approx(8.0, abs=1e-3)
    fraction = 2 * stats.tail(10.732) + 2 * stats.tail(11.5) + stats.tail(8.0)
    assert figures["fail_fraction"] == pytest.approx(fraction, rel=1e-2)
    assert list(figures) == ["hold_snm_mv", "write_margin_mv", "read_margin_ns", "hold_sigma", "write_sigma",
                             "read_sigma", "fail_fraction", "yield_pct"]


def test_factorial_rows_are_five_sigma_of_each_device(tmp_path, monkeypatch, capsys):
    _, record = run_factorial(tmp_path, monkeypatch, capsys, MIXED)
    runs = {(name, run): rows for name, run, rows in record}
    hold, write, read = (runs[name, f"{name}_factorial"] for name in ("hold", "write", "read"))
    assert hold.shape == write.shape == (728, 6) and read.shape == (8, 2)
    assert np.allclose(hold, expected_rows(6, CORE_SIGMA, 5.0), rtol=1e-4, atol=0)
    assert np.allclose(write, hold, rtol=0, atol=0)
    assert np.allclose(read, expected_rows(2, READ_SIGMA, 5.0), rtol=1e-4, atol=0)
    # every device at -5/sqrt(6) of its own sigma, and the read pair at -5/sqrt(2) of theirs
    assert hold[0] * 1e3 == pytest.approx([-29.989, -26.405, -26.085, -23.907, -38.373, -30.527], abs=1e-3)
    assert read[0] * 1e3 == pytest.approx([-37.461, -28.477], abs=1e-3)
    assert hold[-1] == pytest.approx(-hold[0], abs=1e-12)


def test_search_rows_follow_the_worst_directions(tmp_path, monkeypatch, capsys):
    _, record = run_factorial(tmp_path, monkeypatch, capsys, MIXED)
    for name, run, rows in record:
        if "search" not in run:
            continue
        sigmas = CORE_SIGMA if name != "read" else READ_SIGMA
        units = rows / sigmas
        # the first coarse run starts at radius 0, then each row has one of the worst factorial directions
        moved = units[np.linalg.norm(units, axis=1) > 0]
        directions = moved / np.linalg.norm(moved, axis=1)[:, None]
        levels = points.factorial_levels(len(sigmas))
        worst = levels[MIXED[name]]
        assert np.any(np.all(np.isclose(directions, worst / np.linalg.norm(worst), atol=1e-9), axis=1))
