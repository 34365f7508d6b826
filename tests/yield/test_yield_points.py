from math import comb

import numpy as np
import pytest

from weyline_yield.points import factorial_levels, scale_to_radius


def test_six_devices_give_728_distinct_points():
    levels = factorial_levels(6)
    assert levels.shape == (728, 6)
    assert len({tuple(row) for row in levels}) == 728
    assert set(np.unique(levels)) == {-1.0, 0.0, 1.0}
    assert not np.any(np.all(levels == 0, axis=1))


def test_point_counts_by_active_devices():
    active = np.count_nonzero(factorial_levels(6), axis=1)
    for count in range(1, 7):
        assert np.sum(active == count) == comb(6, count) * 2 ** count


def test_two_devices_give_eight_points():
    assert factorial_levels(2).shape == (8, 2)


def test_every_point_has_the_target_length():
    points = scale_to_radius(factorial_levels(6), 5.0)
    assert np.allclose(np.linalg.norm(points, axis=1), 5.0)
    assert len({tuple(np.round(row, 9)) for row in points}) == 728


def test_scaling_keeps_direction_and_sign():
    point = scale_to_radius([[1, 0, -1, 0, 0, 0]], 5.0)[0]
    assert point[0] == pytest.approx(5 / np.sqrt(2))
    assert point[2] == pytest.approx(-5 / np.sqrt(2))
    single = scale_to_radius([[0, 0, 0, 0, -1, 0]], 5.0)[0]
    assert single[4] == pytest.approx(-5.0)


def test_zero_point_is_refused():
    with pytest.raises(ValueError):
        scale_to_radius([[0, 0]], 5.0)
