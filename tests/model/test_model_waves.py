import numpy as np
import pytest

from weyline_model import figures, terms, waves
from weyline_model.waves import MeasurementError, ReadCase

NS = 1e-9
SUPPLY = 1.8


def ramp(time, start, duration, low, high):
    """From low to high, linearly, between start and start + duration."""
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def test_crossings_interpolate_in_both_directions():
    time = np.linspace(0, 10 * NS, 101)
    up = ramp(time, 2 * NS, 4 * NS, 0, SUPPLY)
    down = SUPPLY - up
    assert waves.crossings(time, up, 0.9, "rise") == pytest.approx([4 * NS])
    assert waves.crossings(time, up, 0.45, "rise") == pytest.approx([3 * NS])
    assert waves.crossings(time, up, 0.9, "fall").size == 0
    assert waves.crossings(time, down, 1.35, "fall") == pytest.approx([3 * NS])


def test_crossing_window_and_last():
    time = np.linspace(0, 10 * NS, 1001)
    wave = SUPPLY / 2 * (1 + np.sin(2 * np.pi * time / (4 * NS)))
    first = waves.crossing(time, wave, SUPPLY / 2, "rise", 1 * NS, 10 * NS)
    last = waves.crossing(time, wave, SUPPLY / 2, "rise", 1 * NS, 10 * NS, which="last")
    assert first == pytest.approx(4 * NS, rel=1e-6)
    assert last == pytest.approx(8 * NS, rel=1e-6)
    with pytest.raises(MeasurementError, match="never"):
        waves.crossing(time, wave, 2.5, "rise")


def test_settled_mean_refuses_a_moving_signal():
    time = np.linspace(0, 1, 101)
    assert waves.settled_mean(time, np.full(101, 3.0), 0.2, 0.8, 0.01) == pytest.approx(3.0)
    with pytest.raises(MeasurementError, match="settled"):
        waves.settled_mean(time, 1 + time, 0.2, 0.8, 0.01)


def bench_waves(access1, access0, dip=False, hold_broken=False, wrong=False):
    """Clock and one dout of the read_access stimulus, 20 ns cycles with the falling edge at 10.1 ns."""
    period = 20 * NS
    time = np.linspace(0, 5 * period, 10001)
    points = [(0.0, SUPPLY)]
    for cycle in range(5):
        if cycle:
            points += [(cycle * period, 0.0), (cycle * period + 0.2 * NS, SUPPLY)]
        points += [((cycle + 0.5) * period, SUPPLY), ((cycle + 0.5) * period + 0.2 * NS, 0.0)]
    clock = np.interp(time, *zip(*points))
    edge = lambda cycle: (cycle + 0.5) * period + 0.1 * NS
    dout = np.zeros_like(time)
    dout += ramp(time, edge(1) + access1 - 0.05 * NS, 0.1 * NS, 0, SUPPLY)
    dout -= ramp(time, edge(4) + access0 - 0.05 * NS, 0.1 * NS, 0, SUPPLY)
    if dip:
        dout -= ramp(time, edge(2) + 0.3 * NS, 0.1 * NS, 0, SUPPLY) - ramp(time, edge(2) + 0.9 * NS, 0.1 * NS, 0, SUPPLY)
    if hold_broken:
        dout -= ramp(time, edge(4) - 2 * NS, 0.1 * NS, 0, SUPPLY) - ramp(time, edge(4) - 1 * NS, 0.1 * NS, 0, SUPPLY)
    if wrong:
        dout += ramp(time, edge(4) + 3 * NS, 0.1 * NS, 0, SUPPLY)
    return time, clock, dout, period


def test_access_is_the_last_crossing_after_the_edge():
    time, clock, dout, period = bench_waves(1.2 * NS, 0.8 * NS, dip=True)
    delays, notes = waves.access_times(time, clock, [dout], SUPPLY, period)
    assert notes == []
    assert delays[1, 0] == pytest.approx(1.2 * NS, abs=2e-12)
    assert delays[2, 0] == pytest.approx(0.95 * NS, abs=2e-12)
    assert delays[4, 0] == pytest.approx(0.8 * NS, abs=2e-12)
    assert waves.worst_by_level(delays) == pytest.approx({1: 1.2 * NS, 0: 0.8 * NS}, abs=2e-12)


def test_one_after_one_with_no_dip_counts_zero():
    time, clock, dout, period = bench_waves(1.2 * NS, 0.8 * NS)
    delays, _ = waves.access_times(time, clock, [dout], SUPPLY, period)
    assert delays[2, 0] == 0.0


@pytest.mark.parametrize("broken", ["hold_broken", "wrong"])
def test_bit_that_is_not_timed_counts_a_whole_period(broken):
    time, clock, dout, period = bench_waves(1.2 * NS, 0.8 * NS, **{broken: True})
    delays, notes = waves.access_times(time, clock, [dout], SUPPLY, period)
    assert delays[4, 0] == period
    assert len(notes) == 1 and "cycle 4" in notes[0]


def test_no_falling_edge_fails():
    time, clock, dout, period = bench_waves(1.2 * NS, 0.8 * NS)
    with pytest.raises(MeasurementError, match="clk"):
        waves.access_times(time, np.full_like(time, SUPPLY), [dout], SUPPLY, period)


def test_worst_picks_each_level_in_either_order():
    cases = (ReadCase(2, 1, 0, 2), ReadCase(3, 1, 1, 3), ReadCase(5, 0, 1, 4))
    first = {(2, 0): 2.0, (2, 1): 1.0, (3, 0): 1.5, (3, 1): 3.0, (5, 0): 0.5, (5, 1): 0.7}
    second = {(2, 0): 3.0, (2, 1): 1.0, (3, 0): 1.5, (3, 1): 2.0, (5, 0): 0.7, (5, 1): 0.5}
    assert waves.worst_by_level(first, cases) == {1: 3.0, 0: 0.7}
    assert waves.worst_by_level(second, cases) == {1: 3.0, 0: 0.7}
    with pytest.raises(MeasurementError, match="read of 0"):
        waves.worst_by_level({(2, 0): 1.0}, cases)


def test_error_is_the_larger_of_the_two_values():
    assert figures.error_pct({1: 1.1, 0: 0.9}, {1: 1.0, 0: 1.0}) == pytest.approx(10.0)
    assert figures.error_pct({1: 1.0, 0: 1.3}, {1: 1.0, 0: 1.0}) == pytest.approx(30.0)
    assert figures.error_pct({1: 0.8, 0: 1.0}, {1: 1.0, 0: 1.0}) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        figures.error_pct({1: 1.0}, {1: 1.0, 0: 1.0})
    with pytest.raises(ValueError):
        figures.error_pct({1: 1.0, 0: 1.0}, {1: 1.0, 0: 0.0})


VALUES = {"t_clk_wl": 0.3, "t_row": 0.2, "t_rwl_rise": 0.16, "c_rbl": 30, "v_trip": 0.9, "i_read": 60,
          "i_keeper": 6, "t_sense": 0.25, "t_clk_rd": 0.4, "t_latch": 0.35, "t_out_hold": 0.6, "t_write": 1.0,
          "t_precharge": 1.5}


def test_model_equations():
    # the charge takes 0.5 ns, and the ramp of 1.25 * 0.16 = 0.2 ns costs half of itself
    assert figures.t_charge(VALUES, 1.8) == pytest.approx(0.5)
    assert figures.t_rbl(VALUES, 1.8) == pytest.approx(0.6)
    assert figures.model_access(VALUES, 1.8) == pytest.approx({1: 1.35, 0: 0.75})
    assert figures.t_rbl({**VALUES, "i_keeper": 60}, 1.8) == float("inf")


def test_bitline_that_trips_on_the_wordline_ramp():
    # a ramp of 1.25 * 8 = 10 ns: the charge of 0.5 ns is delivered by sqrt(2 * 10 * 0.5) ns
    slow = {**VALUES, "t_rwl_rise": 8.0}
    assert figures.t_rbl(slow, 1.8) == pytest.approx(10 ** 0.5)
    # the two branches meet where the charge takes half the ramp
    edge = {**VALUES, "t_rwl_rise": 0.8}
    assert figures.t_rbl(edge, 1.8) == pytest.approx(1.0)
    assert figures.t_rbl({**edge, "t_rwl_rise": 0.8 * 1.0001}, 1.8) == pytest.approx(1.0, rel=1e-3)


def test_model_terms_and_their_errors():
    model = figures.model_terms(VALUES, 1.8)
    assert set(model) == set(terms.NAMES)
    assert model["t_rbl"] == pytest.approx(0.6)
    transistor = {**model, "t_rbl": 1.2, "t_sense": 0.2}
    errors = figures.term_errors(model, transistor)
    assert errors["t_rbl"] == pytest.approx(50.0)
    assert errors["t_sense"] == pytest.approx(25.0)
    assert errors["t_write"] == 0.0
    assert figures.term_errors(model, {**model, "t_rbl": -0.1})["t_rbl"] == float("inf")
    untimed = figures.term_errors(model, {name: value for name, value in model.items() if name != "t_latch"})
    assert untimed["t_latch"] == float("inf")
    with pytest.raises(ValueError, match="t_extra"):
        figures.term_errors(model, {**model, "t_extra": 1.0})
