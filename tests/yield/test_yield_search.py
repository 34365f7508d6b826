import numpy as np
import pytest

from weyline_yield import sampler
from weyline_yield.modes import Mode


class Linear(Mode):
    """Margin falls linearly with the shift of each device in sigma, with an optional floor."""

    name = "hold"
    batches = (np.arange(0.0, 20.1, 2.0), np.arange(24.0, 60.1, 4.0))

    def __init__(self, start, slopes, floor=None, zero=0.0, bound_below=-np.inf):
        self.start, self.slopes, self.floor, self.zero, self.runs = start, np.array(slopes), floor, zero, 0
        self.bound_below = bound_below

    @property
    def devices(self):
        return [None, None]

    @property
    def sigmas(self):
        return np.array([0.01, 0.02])

    def margins(self, shift_rows, run_name, groups=None, keep=None):
        self.runs += 1
        values = self.start - np.abs(np.asarray(shift_rows) / self.sigmas) @ self.slopes
        if self.floor is not None:
            values = np.maximum(values, self.floor)
        self.bounds = values <= self.bound_below
        return np.maximum(values, self.bound_below)


FIRST = np.array([[1.0, 0.0]])
SECOND = np.array([[0.0, 1.0]])


def test_zero_found_in_first_batch():
    mode = Linear(0.4, [0.01, 0.05])
    assert sampler.zero_radius(mode, SECOND, "test") == pytest.approx(8.0, abs=1e-9)
    assert mode.runs == 2


def test_zero_found_in_a_later_batch():
    assert sampler.zero_radius(Linear(0.4, [0.01, 0.05]), FIRST, "test") == pytest.approx(40.0, abs=1e-9)


def test_clamped_margin_within_one_fine_step():
    mode = Linear(0.4, [0.0, 0.012], floor=2e-9, zero=1e-3)
    radius = sampler.zero_radius(mode, SECOND, "test")
    assert radius == pytest.approx((0.4 - 1e-3) / 0.012, abs=0.4)


@pytest.mark.parametrize("directions", [[[1.0, 0.0], [0.0, 1.0]], [[0.0, 1.0], [1.0, 0.0]]])
def test_worst_direction_decides_in_both_orders(directions):
    mode = Linear(0.4, [0.01, 0.05])
    assert sampler.zero_radius(mode, np.array(directions), "test") == pytest.approx(8.0, abs=1e-9)


def test_bound_is_not_interpolated():
    # margins below -0.01 are only known to be below it, as with a stalled read; the zero lies at
    # 4/3 sigma, and interpolating to the bound at 1.4 sigma would give 1.36
    mode = Linear(0.4, [0.0, 0.3], bound_below=-0.01)
    assert sampler.zero_radius(mode, SECOND, "test") == pytest.approx(1.2)


def test_failing_nominal_gives_zero():
    assert sampler.zero_radius(Linear(-0.1, [0.05, 0.05]), FIRST, "test") == 0.0


def test_undecided_search_fails():
    with pytest.raises(sampler.SearchError, match="undecided"):
        sampler.zero_radius(Linear(0.4, [0.001, 0.001]), FIRST, "test")


def test_worst_directions_order():
    levels = np.array([[1, 0], [0, 1], [1, 1]], dtype=float)
    directions = sampler.worst_directions(levels, np.array([0.3, 0.1, 0.2]), 2)
    assert np.allclose(directions, [[0, 1], [1 / np.sqrt(2), 1 / np.sqrt(2)]])


def test_supply_at_zero_linear_and_curved():
    supplies = (0.8, 1.0, 1.2)
    assert sampler.supply_at_zero(supplies, [-0.05, 0.05, 0.15]) == (pytest.approx(0.9), False)
    curved = [(v - 0.95) * (v + 1.0) for v in supplies]
    assert sampler.supply_at_zero(supplies, curved) == (pytest.approx(0.95), False)


def test_supply_at_zero_outside_range():
    assert sampler.supply_at_zero((0.8, 1.0, 1.2), [0.1, 0.2, 0.3]) is None
    with pytest.raises(sampler.SearchError, match="not positive"):
        sampler.supply_at_zero((0.8, 1.0, 1.2), [-0.3, -0.2, -0.1])
