import numpy as np
import pytest

from weyline_yield import curves

SUPPLY = 1.2


def inverter(sweep, threshold, low=0.0, high=SUPPLY, width=0.002):
    return low + (high - low) / (1 + np.exp((sweep - threshold) / width))


def butterfly(threshold_qb, threshold_q, **weak):
    sweep = np.linspace(0, SUPPLY, 1201)
    return sweep, inverter(sweep, threshold_qb), inverter(sweep, threshold_q, **weak)


def test_square_of_step_inverters():
    # the lobes are rectangles, 0.4 by 0.65 and 0.8 by 0.55
    lobes = curves.butterfly_lobes(*butterfly(0.40, 0.55))
    assert lobes == pytest.approx((0.40, 0.55), abs=0.005)
    assert curves.hold_margin(*butterfly(0.40, 0.55)) == pytest.approx(0.40, abs=0.005)


def test_square_with_inverters_swapped():
    lobes = curves.butterfly_lobes(*butterfly(0.55, 0.40))
    assert lobes == pytest.approx((0.55, 0.40), abs=0.005)
    assert curves.hold_margin(*butterfly(0.55, 0.40)) == pytest.approx(0.40, abs=0.005)


def test_square_of_linear_inverters():
    # both inverters fall linearly from 1.2 V at 0.4 V to 0 V at 0.8 V; the square in each
    # lobe has its corners on the two slopes and a side of 0.4 V
    sweep = np.linspace(0, SUPPLY, 1201)
    ramp = np.clip(SUPPLY * (0.8 - sweep) / 0.4, 0, SUPPLY)
    assert curves.butterfly_lobes(sweep, ramp, ramp) == pytest.approx((0.4, 0.4), abs=0.002)


def test_lost_lobe_has_no_square():
    # the inverter that drives q never pulls below 0.7 V, so q cannot stay low
    margin = curves.hold_margin(*butterfly(0.6, 0.6, low=0.7))
    assert margin < 1e-3


def test_butterfly_rejects_bad_curves():
    sweep = np.linspace(0, SUPPLY, 11)
    with pytest.raises(curves.CurveError):
        curves.butterfly_lobes(sweep, sweep * 2, SUPPLY - sweep)
    with pytest.raises(curves.CurveError):
        curves.butterfly_lobes(sweep[::-1], SUPPLY - sweep, SUPPLY - sweep)
    with pytest.raises(curves.CurveError):
        curves.butterfly_lobes(sweep, SUPPLY - sweep, (SUPPLY - sweep)[:5])


def write_curve(difference_of_bitline, count=131):
    bitline = np.linspace(SUPPLY, -0.1, count)
    return bitline, difference_of_bitline(bitline)


def test_write_flip_at_the_jump():
    # the cell holds 1 down to a bitline of 0.31 V, then jumps to 0
    curve = write_curve(lambda bitline: np.where(bitline > 0.31, 0.6 + bitline, -1.1))
    flip, above, below = curves.write_flip(*curve)
    assert (above, below) == pytest.approx((0.32, 0.31))
    assert above >= flip >= below


def test_write_flip_where_the_nodes_cross():
    # the difference falls smoothly and reaches zero at a bitline of 0.2 V
    flip, above, below = curves.write_flip(*write_curve(lambda bitline: bitline - 0.2))
    assert flip == pytest.approx(0.2, abs=1e-9)
    assert above > 0.2 >= below


def test_write_flip_refuses_a_cell_that_lost_its_state_at_the_start():
    with pytest.raises(curves.CurveError, match="does not hold its state"):
        curves.write_flip(*write_curve(lambda bitline: bitline - 2.0))


def test_write_flip_of_a_cell_that_never_flips():
    assert curves.write_flip(*write_curve(lambda bitline: bitline + 0.5)) is None


def test_write_flip_needs_a_falling_bitline():
    bitline, difference = write_curve(lambda bitline: bitline - 0.2)
    with pytest.raises(curves.CurveError, match="must fall"):
        curves.write_flip(bitline[::-1], difference)
    with pytest.raises(curves.CurveError, match="two equal"):
        curves.write_flip(bitline, difference[:5])


def test_first_crossing_interpolates():
    x = np.linspace(0, 2, 5)
    assert curves.first_crossing(x, 1.3 - x) == pytest.approx(1.3)
    assert curves.first_crossing(x, x - 1.3) == 0.0


@pytest.mark.parametrize("values, index", [([0.31, 0.12, 0.25], 1), ([0.25, 0.12, 0.31], 1),
                                           ([0.12, 0.31], 0), ([0.31, 0.12], 1), ([0.2, -0.05], 1)])
def test_worst_pick_in_both_orders(values, index):
    assert curves.worst(values) == (index, min(values))


def test_worst_pick_refuses_nan_and_empty():
    with pytest.raises(curves.CurveError):
        curves.worst([0.3, float("nan")])
    with pytest.raises(curves.CurveError):
        curves.worst([])


def test_trip_point_of_skewed_inverter():
    rbl = np.linspace(SUPPLY, 0, 601)
    sense = inverter(rbl, 0.78)
    assert curves.trip_point(rbl, sense, SUPPLY) == pytest.approx(0.78, abs=0.003)


def test_read_fall_time_known_answer():
    # rwl crosses 0.6 V at 0.15 ns, rbl falls linearly from 1.2 V at 0.2 ns to 0 V at 1.4 ns
    time = np.linspace(0, 3e-9, 3001)
    rwl = np.clip((time - 0.1e-9) / 0.1e-9, 0, 1) * SUPPLY
    rbl = SUPPLY - np.clip((time - 0.2e-9) / 1.2e-9, 0, 1) * SUPPLY
    assert curves.fall_time(time, rwl, rbl, 0.75, SUPPLY) == pytest.approx(0.5e-9, abs=2e-12)


def test_read_stall_and_bad_start():
    time = np.linspace(0, 3e-9, 301)
    rwl = np.where(time > 0.15e-9, SUPPLY, 0.0)
    assert curves.fall_time(time, rwl, np.full(301, 0.9), 0.75, SUPPLY) is None
    with pytest.raises(curves.CurveError, match="starts"):
        curves.fall_time(time, rwl, np.full(301, 0.7), 0.75, SUPPLY)
    with pytest.raises(curves.CurveError, match="never rises"):
        curves.fall_time(time, np.zeros(301), np.full(301, 0.9), 0.75, SUPPLY)
