import os

import numpy as np
import pytest

from weyline_yield import __main__ as command
from weyline_yield import curves, sampler, timing
from weyline_yield.modes import Hold, Read, Setup, Write

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")
SUPPLIES = (0.8, 0.9, 1.0)


def test_supply_at_zero_over_five_supplies():
    supplies = (0.6, 0.7, 0.8, 0.9, 1.0)
    # fails at 0.6 and 0.7, and crosses zero at 0.74 on a straight line
    margins = [0.5 * (supply - 0.74) for supply in supplies]
    assert sampler.supply_at_zero(supplies, margins) == (pytest.approx(0.74), False)
    # a margin that comes back below zero at 0.8 sets the crossing above it
    margins[2] = -0.01
    found, bound = sampler.supply_at_zero(supplies, margins)
    assert 0.8 < found < 0.9 and not bound


def test_failing_bound_gives_the_supply_above_it():
    # a stalled read at 0.8 V is only known to fail by at least 1 ns
    found = sampler.supply_at_zero(SUPPLIES, [-1e-9, 2e-9, 3e-9], [True, False, False])
    assert found == (pytest.approx(0.9), True)


def test_bound_kept_out_of_the_fit():
    # the crossing lies between 0.9 and 1.0 on the line through the last two points
    found = sampler.supply_at_zero((0.8, 0.9, 1.0, 1.1), [-5e-9, -1e-9, 1e-9, 2e-9], [True, False, False, False])
    assert found == (pytest.approx(0.95), False)


def test_supply_at_zero_refuses_bad_input():
    with pytest.raises(sampler.SearchError, match="three or more"):
        sampler.supply_at_zero((0.8, 0.9), [0.1, 0.2])
    with pytest.raises(sampler.SearchError, match="rising"):
        sampler.supply_at_zero((0.9, 0.8, 1.0), [0.1, 0.2, 0.3])
    with pytest.raises(sampler.SearchError, match="finite"):
        sampler.supply_at_zero(SUPPLIES, [0.1, float("nan"), 0.3])


@pytest.mark.parametrize("write_zero, read_zero", [(0.87, 0.85), (0.85, 0.87)])
def test_vmin_is_the_largest_mode(write_zero, read_zero):
    worst = {"hold": [0.2, 0.25, 0.3],
             "write": [0.6 * (supply - write_zero) for supply in SUPPLIES],
             "read": [1e-8 * (supply - read_zero) for supply in SUPPLIES]}
    bounds = {name: [False] * 3 for name in worst}
    figures, notes = sampler.vmin_figures(SUPPLIES, worst, bounds)
    assert figures == {"vmin_hold_v": 0.8, "vmin_write_v": pytest.approx(write_zero),
                       "vmin_read_v": pytest.approx(read_zero), "vmin_v": pytest.approx(0.87)}
    assert list(figures) == ["vmin_hold_v", "vmin_write_v", "vmin_read_v", "vmin_v"]
    assert notes == ["hold: margin positive at every supply down to 0.8 V, so vmin_hold_v is that supply, a bound"]


def test_vmin_when_every_mode_holds_at_the_lowest_supply():
    worst = {name: [0.1, 0.2, 0.3] for name in ("hold", "write", "read")}
    bounds = {name: [False] * 3 for name in worst}
    figures, notes = sampler.vmin_figures(SUPPLIES, worst, bounds)
    assert figures["vmin_v"] == 0.8 and len(notes) == 3


def test_vmin_caveat_names_both_radii():
    caveat = sampler.vmin_caveat()
    assert "errs high" in caveat and "4.90 sigma" in caveat and "4.71 sigma" in caveat
    assert sampler.target_radius(regions=2) == pytest.approx(4.71, abs=0.005)
    assert sampler.target_radius(regions=1) == pytest.approx(4.57, abs=0.005)


def ramp(time, start, stop, low, high):
    return low + (high - low) * np.clip((time - start) / (stop - start), 0, 1)


def wave(supply, enable_at, wordline_at, bitline_trip_at, trip, output_at):
    """Linear edges 0.2 ns long, each crossing its threshold at the time given."""
    time = np.linspace(0, 20e-9, 20001)
    edge = 0.2e-9
    enable = ramp(time, enable_at - edge / 2, enable_at + edge / 2, 0, supply)
    wordline = ramp(time, wordline_at - edge / 2, wordline_at + edge / 2, 0, supply)
    # the bitline falls from the supply to 0 over 1 ns and passes the trip point at the time given
    start = bitline_trip_at - (supply - trip) / supply * 1e-9
    bitline = ramp(time, start, start + 1e-9, supply, 0)
    output = ramp(time, output_at - edge / 2, output_at + edge / 2, 0, supply)
    return np.column_stack([time, enable, wordline, bitline, output])


def test_path_delay_known_answer():
    # the trip point sits well above half the supply, so a sense delay timed from half the supply differs
    delay = timing.path_delay(0.9, 0.6, wave(0.9, 0.3e-9, 1.3e-9, 2.0e-9, 0.6, 4.0e-9))
    assert delay.row == pytest.approx(1.0e-9, abs=1e-13)
    assert delay.sense == pytest.approx(2.0e-9, abs=1e-13)


def test_budget_scales_with_the_path_delay_in_both_directions():
    reference = timing.PathDelay(supply=1.2, trip=0.6, row=0.3e-9, sense=0.7e-9)
    slow = timing.PathDelay(supply=0.9, trip=0.5, row=1.0e-9, sense=2.0e-9)
    fast = timing.PathDelay(supply=1.8, trip=0.9, row=0.15e-9, sense=0.35e-9)
    assert timing.scaled_budget(slow, reference) == pytest.approx(4.5e-9)
    assert timing.scaled_budget(fast, reference) == pytest.approx(0.75e-9)
    assert timing.scaled_budget(reference, reference) == pytest.approx(1.5e-9)


@pytest.mark.parametrize("broken, message", [("output", "dout never rises"), ("wordline", "rwl never rises"),
                                             ("start", "dout starts at or above")])
def test_path_delay_refuses_a_missing_edge(broken, message):
    table = wave(1.2, 0.3e-9, 0.6e-9, 1.0e-9, 0.6, 2.0e-9)
    if broken == "output":
        table[:, 4] = 0.0
    elif broken == "wordline":
        table[:, 2] = 0.0
    else:
        table[:, 4] = 1.2
    with pytest.raises(curves.CurveError, match=message):
        timing.path_delay(1.2, 0.6, table)


# known answers for the vmin command: hold holds everywhere, write and read cross zero at the given supplies
BUDGETS = {0.8: 24e-9, 0.9: 7e-9, 1.0: 3e-9}


class Record:
    """A mode whose worst margin at each supply is known, and which records what it was handed."""

    zeros = {}
    worst_last = False

    def margins(self, shift_rows, run_name, groups=None, keep=None):
        supply = self.setup.supply
        rows = np.asarray(shift_rows, dtype=float)
        self.setup.record.append((self.name, supply, self.setup.read_budget, self.setup.read_window,
                                  np.linalg.norm(rows / self.sigmas, axis=1)))
        if self.name == "hold":
            worst, step = 0.3 * supply, 0.01
        elif self.name == "write":
            worst, step = 0.6 * (supply - self.zeros["write"]), 0.01
        else:
            worst, step = 1e-8 * (supply - self.zeros["read"]), 1e-11
        values = worst + step * np.arange(len(rows))
        self.bounds = np.zeros(len(rows), dtype=bool)
        return (values[::-1] if self.worst_last else values) + self.zero


def vmin_run(tmp_path, monkeypatch, capsys, zeros, worst_last):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.8\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": os.path.join(CASES, "bitcell_unequal.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8"}
    record = []
    classes = tuple(type(f"Record{mode.__name__}", (Record, mode), {"zeros": zeros, "worst_last": worst_last})
                    for mode in (Hold, Write, Read))
    monkeypatch.setattr(command, "MODES", classes)
    monkeypatch.setattr(command.timing, "budgets",
                        lambda header, netlist, bitcell, folder, supplies: (dict(BUDGETS), ["budgets from the test"]))
    monkeypatch.setattr(command, "Setup", recording_setup(record))
    status = command.main(["vmin"], environ)
    captured = capsys.readouterr()
    assert status == 0, captured.err
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return {name: float(value) for name, value in figures.items()}, captured.err, record


def recording_setup(record):
    def build(**fields):
        setup = Setup(**fields)
        setup.record = record
        return setup
    return build


@pytest.mark.parametrize("zeros, worst_last", [({"write": 0.87, "read": 0.85}, False),
                                               ({"write": 0.85, "read": 0.87}, True)])
def test_vmin_command_prints_each_mode_and_the_largest(zeros, worst_last, tmp_path, monkeypatch, capsys):
    figures, err, record = vmin_run(tmp_path, monkeypatch, capsys, zeros, worst_last)
    assert figures == {"vmin_hold_v": 0.8, "vmin_write_v": pytest.approx(zeros["write"], abs=1e-6),
                       "vmin_read_v": pytest.approx(zeros["read"], abs=1e-6), "vmin_v": pytest.approx(0.87, abs=1e-6)}
    assert "budgets from the test" in err and "errs high" in err and "a bound" in err

    # every mode runs at the 99% radius of tied modes, and read gets its own budget and twice it as window
    assert {(name, supply) for name, supply, *_ in record} == {(name, supply) for name in ("hold", "write", "read")
                                                               for supply in SUPPLIES}
    for name, supply, budget, window, radii in record:
        assert radii == pytest.approx(4.895, abs=0.001)
        assert budget == BUDGETS[supply]
        assert window == pytest.approx(max(10e-9, 2 * BUDGETS[supply]))
