import numpy as np
import pytest

from weyline_model import window
from weyline_model.waves import MeasurementError

NS = 1e-9
SUPPLY = 1.8
PHASE = 2.5 * NS


def latch_waves(capture, falling_capture=None, slow=()):
    """Clock, inputs and latch outputs of the window deck, with known capture points.

    An input that crosses half supply before capture (in s from the clock's crossing) reaches its
    latch, and one that crosses later leaves the old value; falling_capture sets the point for the
    falling edge. The inputs named in slow are caught half way at the edge, so their output sits
    at half supply until the clock rises.
    """
    falling_capture = capture if falling_capture is None else falling_capture
    time = np.linspace(0, 4 * PHASE, 40001)
    falls = window.edge_times(PHASE)
    clock_points = [(0.0, SUPPLY)]
    for fall in falls:
        clock_points += [(fall, SUPPLY), (fall + 0.2 * NS, 0.0), (fall + window.LOW * PHASE, 0.0),
                         (fall + window.LOW * PHASE + 0.2 * NS, SUPPLY)]
    vectors = {"clk": np.interp(time, *zip(*clock_points))}
    table = window.offsets(PHASE)
    for name, latch in window.LATCHES.items():
        pin_points, out_points = [(0.0, 0.0)], [(0.0, 0.0)]
        level = 0.0
        for edge, fall in enumerate(falls, start=1):
            edge_time = fall + 0.1 * NS
            new = SUPPLY - level
            moved = edge_time + table[edge, name]
            pin_points += [(moved - 0.1 * NS, level), (moved + 0.1 * NS, new)]
            limit = capture if edge % 2 else falling_capture
            reopen = fall + window.LOW * PHASE + 0.3 * NS
            if name in slow and edge == 1:
                out_points += [(moved, level), (moved + 0.1 * NS, SUPPLY / 2), (reopen, SUPPLY / 2),
                               (reopen + 0.1 * NS, new)]
            elif moved - edge_time <= limit:
                out_points += [(moved + 0.05 * NS, level), (moved + 0.15 * NS, new)]
            else:
                out_points += [(reopen, level), (reopen + 0.1 * NS, new)]
            level = new
        vectors[name] = np.interp(time, *zip(*pin_points))
        vectors[latch] = np.interp(time, *zip(*out_points))
    return time, vectors


def step():
    return (window.EARLY + window.LATE) * PHASE / (len(window.LATCHES) - 1)


def test_window_of_a_latch_that_closes_before_the_edge():
    time, vectors = latch_waves(capture=-0.06 * NS)
    setup, hold = window.window(window.outcomes(time, vectors, SUPPLY, PHASE))
    # the grid points about -0.06 ns, one step apart, bound the window
    assert -setup <= -0.06 * NS < -setup + step() + 1e-15
    assert hold - step() - 1e-15 < -0.06 * NS <= hold
    assert hold + setup == pytest.approx(step(), rel=1e-6)


def test_window_is_the_worse_of_the_two_directions_in_either_order():
    first = window.window(window.outcomes(*latch_waves(-0.16 * NS, 0.04 * NS), SUPPLY, PHASE))
    second = window.window(window.outcomes(*latch_waves(0.04 * NS, -0.16 * NS), SUPPLY, PHASE))
    assert first == pytest.approx(second, abs=1e-15)
    setup, hold = first
    assert 0.16 * NS <= setup < 0.16 * NS + step()
    assert 0.04 * NS <= hold < 0.04 * NS + step()


def test_an_output_caught_half_way_widens_the_window():
    clean = window.window(window.outcomes(*latch_waves(0.01 * NS), SUPPLY, PHASE))
    names = list(window.LATCHES)
    table = window.offsets(PHASE)
    # the last input that the clean latch captured, caught half way instead
    captured = max((name for name in names if table[1, name] <= 0.01 * NS), key=lambda name: table[1, name])
    widened = window.window(window.outcomes(*latch_waves(0.01 * NS, slow=(captured,)), SUPPLY, PHASE))
    assert widened[0] == pytest.approx(clean[0] + step(), abs=1e-15)
    assert widened[1] == pytest.approx(clean[1], abs=1e-15)


def test_window_beyond_the_offsets_asks_for_a_rerun():
    with pytest.raises(window.WindowError, match="was not captured"):
        window.window(window.outcomes(*latch_waves(-0.45 * NS), SUPPLY, PHASE))
    with pytest.raises(window.WindowError, match="reached a latch"):
        window.window(window.outcomes(*latch_waves(0.2 * NS), SUPPLY, PHASE))


def test_missing_or_stuck_outputs_fail():
    time, vectors = latch_waves(0.0)
    del vectors["din3"]
    with pytest.raises(KeyError):
        window.outcomes(time, vectors, SUPPLY, PHASE)
    time, vectors = latch_waves(0.0)
    vectors["xp.xcolumn.d3"] = np.full_like(time, SUPPLY)
    with pytest.raises(window.WindowError, match="old value"):
        window.outcomes(time, vectors, SUPPLY, PHASE)
    with pytest.raises(MeasurementError, match="moves"):
        window.window([("rise", 0.0, "new")])
