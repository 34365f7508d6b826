import numpy as np
import pytest

from weyline_model import characterise
from weyline_model.waves import MeasurementError

NS = 1e-9
FF = 1e-15
UA = 1e-6
SUPPLY = 1.8


def test_trip_point_and_keeper_current_there():
    rbl = np.linspace(0, SUPPLY, 1801)
    sense = SUPPLY / (1 + np.exp((rbl - 0.87) / 0.02))
    keeper = 8 * UA * (1 - rbl / SUPPLY)
    trip, current, mean = characterise.trip_point(rbl, sense, keeper, SUPPLY)
    assert trip == pytest.approx(0.87, abs=1e-4)
    assert current == pytest.approx(8 * UA * (1 - 0.87 / SUPPLY), rel=1e-3)
    # a keeper linear in RBL averages to its value at the middle of the swing
    assert mean == pytest.approx(8 * UA * (1 - (0.87 + SUPPLY) / 2 / SUPPLY), rel=1e-3)


def test_trip_point_needs_one_crossing():
    rbl = np.linspace(0, SUPPLY, 181)
    with pytest.raises(MeasurementError, match="0 times"):
        characterise.trip_point(rbl, np.full_like(rbl, SUPPLY), np.ones_like(rbl), SUPPLY)
    with pytest.raises(MeasurementError, match="not positive"):
        characterise.trip_point(rbl, SUPPLY * (rbl < 0.9), -np.ones_like(rbl), SUPPLY)


def discharge(capacitance, sink, keeper, start, time):
    """Bitline from the supply under a sink, against a keeper that grows as it falls: C dV/dt = keeper - sink."""
    voltage = np.full_like(time, SUPPLY)
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        on = sink if time[index] > start else 0.0
        pulled = keeper * (SUPPLY - voltage[index - 1]) / SUPPLY
        voltage[index] = max(voltage[index - 1] + step * (pulled - on) / capacitance(voltage[index - 1]), 0.0)
    return voltage


@pytest.mark.parametrize("keeper", [0.0, 6 * UA])
def test_bitline_capacitance_from_two_sinks(keeper):
    time = np.linspace(0, 4 * NS, 40001)
    constant = lambda voltage: 30 * FF
    low = discharge(constant, 20 * UA, keeper, 0.5 * NS, time)
    high = discharge(constant, 40 * UA, keeper, 0.5 * NS, time)
    found = characterise.bitline_capacitance(time, low, high, (20 * UA, 40 * UA), 0.5 * NS, 4 * NS,
                                             0.95 * SUPPLY, 0.9)
    assert found == pytest.approx(30 * FF, rel=0.01)


def test_bitline_capacitance_is_the_mean_over_the_swing():
    time = np.linspace(0, 4 * NS, 40001)
    growing = lambda voltage: (20 + 10 * (SUPPLY - voltage) / SUPPLY) * FF
    low = discharge(growing, 20 * UA, 3 * UA, 0.5 * NS, time)
    high = discharge(growing, 40 * UA, 3 * UA, 0.5 * NS, time)
    found = characterise.bitline_capacitance(time, low, high, (20 * UA, 40 * UA), 0.5 * NS, 4 * NS,
                                             0.95 * SUPPLY, 0.9)
    middle = 0.5 * (0.95 * SUPPLY + 0.9)
    assert found == pytest.approx((20 + 10 * (SUPPLY - middle) / SUPPLY) * FF, rel=0.01)


def test_bitline_capacitance_refuses_swapped_sinks():
    time = np.linspace(0, 4 * NS, 4001)
    constant = lambda voltage: 30 * FF
    low = discharge(constant, 20 * UA, 0.0, 0.5 * NS, time)
    high = discharge(constant, 40 * UA, 0.0, 0.5 * NS, time)
    with pytest.raises(MeasurementError, match="faster"):
        characterise.bitline_capacitance(time, high, low, (20 * UA, 40 * UA), 0.5 * NS, 4 * NS,
                                         0.95 * SUPPLY, 0.9)


def test_bitline_that_never_reaches_the_trip_point_is_a_window_error():
    time = np.linspace(0, 4 * NS, 4001)
    flat = np.full_like(time, SUPPLY)
    with pytest.raises(characterise.WindowError):
        characterise.bitline_capacitance(time, flat, flat, (20 * UA, 40 * UA), 0.5 * NS, 4 * NS, 0.95 * SUPPLY, 0.9)


def test_timeline_stretches_at_low_supply():
    fast = characterise.timeline(1.8)
    slow = characterise.timeline(1.2)
    assert fast.phase == pytest.approx(2.5 * NS)
    assert slow.phase == pytest.approx(2.5 * NS * 1.5 ** 3)
    assert fast.fall(1) == pytest.approx(2.5 * NS) and fast.rise(1) == pytest.approx(5 * NS)
    assert characterise.timeline(1.8, step_scale=0.5).step == pytest.approx(fast.step / 2)
