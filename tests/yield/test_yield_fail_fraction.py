import pytest

from weyline_yield import sampler, stats


def test_tail_known_values():
    assert stats.tail(0.0) == pytest.approx(0.5)
    assert stats.tail(5.0) == pytest.approx(2.8665e-7, rel=1e-3)
    assert stats.tail(-5.0) == pytest.approx(1 - 2.8665e-7)


def test_hold_and_write_count_two_regions_and_read_one():
    far = 30.0
    hold = stats.fail_fraction({"hold": 5.0, "write": far, "read": far})
    write = stats.fail_fraction({"hold": far, "write": 5.0, "read": far})
    read = stats.fail_fraction({"hold": far, "write": far, "read": 5.0})
    assert hold == pytest.approx(2 * stats.tail(5.0))
    assert write == pytest.approx(2 * stats.tail(5.0))
    assert read == pytest.approx(stats.tail(5.0))


def test_modes_add():
    fraction = stats.fail_fraction({"hold": 5.0, "write": 5.5, "read": 4.5})
    expected = 2 * stats.tail(5.0) + 2 * stats.tail(5.5) + stats.tail(4.5)
    assert fraction == pytest.approx(expected)


def test_missing_mode_is_refused():
    with pytest.raises(ValueError, match="read"):
        stats.fail_fraction({"hold": 5.0, "write": 5.0})


def test_poisson_yield_of_4_kbit():
    assert stats.array_yield_pct(stats.fail_fraction({"hold": 5, "write": 5, "read": 5})) == \
        pytest.approx(99.41, abs=0.01)
    assert stats.array_yield_pct(stats.fail_fraction({"hold": 4.9, "write": 4.9, "read": 4.9})) == \
        pytest.approx(99.02, abs=0.01)
    assert stats.array_yield_pct(0.0) == 100.0


def test_target_radius_for_99_percent():
    radius = sampler.target_radius()
    assert radius == pytest.approx(4.90, abs=0.01)
    fraction = stats.fail_fraction({"hold": radius, "write": radius, "read": radius})
    assert stats.array_yield_pct(fraction) == pytest.approx(99.0, abs=1e-6)
