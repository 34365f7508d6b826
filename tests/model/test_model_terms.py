import numpy as np
import pytest

from weyline_model import terms
from weyline_model.waves import MeasurementError

NS = 1e-9
SUPPLY = 1.2
TRIP = 0.6


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def read_waves(rwl_start=2.0, rwl_duration=0.2, trips=(3.0, 3.5), sense=0.4):
    """A read of 1 on two bits: clk falls through half supply at 1.0 ns, wl_en rises through it at
    1.5 ns, RWL ramps linearly from rwl_start over rwl_duration, and each RBL falls through the
    trip point at its own time, in ns."""
    time = np.linspace(0, 20 * NS, 20001)
    vectors = {
        "clk": SUPPLY - ramp(time, 0.9 * NS, 0.2 * NS, 0, SUPPLY),
        "wl_en": ramp(time, 1.4 * NS, 0.2 * NS, 0, SUPPLY),
        "rwl": ramp(time, rwl_start * NS, rwl_duration * NS, 0, SUPPLY),
    }
    for bit, trip in enumerate(trips):
        vectors[f"rbl{bit}"] = SUPPLY - ramp(time, (trip - 0.5) * NS, 1.0 * NS, 0, 2 * (SUPPLY - TRIP))
        vectors[f"dout{bit}"] = ramp(time, (trip + sense - 0.05) * NS, 0.1 * NS, 0, SUPPLY)
    return terms.Waves(time, vectors, SUPPLY, TRIP)


WINDOW = (0.5 * NS, 15 * NS)
BITS = {0: None, 1: None}


def interval(waves, name, bits=BITS, window=WINDOW):
    return terms.intervals(waves, terms.BY_NAME[name], window, bits)


def test_read_terms_have_their_known_values():
    waves = read_waves()
    assert interval(waves, "t_clk_wl")[0] == pytest.approx(0.5 * NS, abs=1e-12)
    assert interval(waves, "t_row")[0] == pytest.approx(0.6 * NS, abs=1e-12)
    assert interval(waves, "t_rwl_rise")[0] == pytest.approx(0.08 * NS, abs=1e-12)
    assert interval(waves, "t_rbl") == pytest.approx({0: 0.9 * NS, 1: 1.4 * NS}, abs=1e-12)
    assert interval(waves, "t_sense") == pytest.approx({0: 0.4 * NS, 1: 0.4 * NS}, abs=1e-12)


def test_bitline_that_trips_before_the_wordline_is_up_is_timed():
    # RWL takes 8 ns from 0 to the supply: half supply at 6 ns and 0.9 vdd at 9.2 ns, while the
    # bitlines trip at 7 and 8.5 ns
    waves = read_waves(rwl_start=2.0, rwl_duration=8.0, trips=(7.0, 8.5))
    assert interval(waves, "t_rwl_rise")[0] == pytest.approx(3.2 * NS, abs=1e-12)
    assert interval(waves, "t_rbl") == pytest.approx({0: 1.0 * NS, 1: 2.5 * NS}, abs=1e-12)
    assert interval(waves, "t_sense") == pytest.approx({0: 0.4 * NS, 1: 0.4 * NS}, abs=1e-12)


def test_bitline_that_trips_before_half_the_wordline_gives_a_negative_interval():
    waves = read_waves(rwl_start=2.0, rwl_duration=8.0, trips=(5.0, 5.5))
    assert interval(waves, "t_rbl") == pytest.approx({0: -1.0 * NS, 1: -0.5 * NS}, abs=1e-12)


def test_worst_is_the_longest_in_either_order_and_the_shortest_hold():
    first = read_waves(trips=(3.0, 3.5))
    second = read_waves(trips=(3.5, 3.0))
    for waves in (first, second):
        values = interval(waves, "t_rbl").values()
        assert terms.worst(terms.BY_NAME["t_rbl"], values) == pytest.approx(1.4 * NS, abs=1e-12)
        assert terms.worst(terms.BY_NAME["t_out_hold"], values) == pytest.approx(0.9 * NS, abs=1e-12)
    with pytest.raises(MeasurementError, match="no bit"):
        terms.worst(terms.BY_NAME["t_rbl"], [])


def test_write_ends_at_the_later_of_q_and_qb():
    time = np.linspace(0, 10 * NS, 10001)
    vectors = {
        "clk": SUPPLY - ramp(time, 0.9 * NS, 0.2 * NS, 0, SUPPLY),
        # bit 0 is written 1: q rises through half supply at 2.0 ns, qb falls through it at 2.3 ns
        "q0": ramp(time, 1.9 * NS, 0.2 * NS, 0, SUPPLY),
        "qb0": SUPPLY - ramp(time, 2.2 * NS, 0.2 * NS, 0, SUPPLY),
        # bit 1 is written 0: q falls at 2.6 ns and qb rises at 2.1 ns
        "q1": SUPPLY - ramp(time, 2.5 * NS, 0.2 * NS, 0, SUPPLY),
        "qb1": ramp(time, 2.0 * NS, 0.2 * NS, 0, SUPPLY),
    }
    waves = terms.Waves(time, vectors, SUPPLY, TRIP)
    found = terms.intervals(waves, terms.BY_NAME["t_write"], WINDOW, {0: 1, 1: 0})
    assert found == pytest.approx({0: 1.3 * NS, 1: 1.6 * NS}, abs=1e-12)
    with pytest.raises(MeasurementError, match="q0"):
        terms.intervals(waves, terms.BY_NAME["t_write"], WINDOW, {0: 0})


def test_missing_or_flat_signals_fail():
    waves = read_waves()
    del waves.vectors["rwl"]
    with pytest.raises(MeasurementError, match="rwl"):
        interval(waves, "t_row")
    waves = read_waves()
    waves.vectors["wl_en"] = np.zeros_like(waves.time)
    with pytest.raises(MeasurementError, match="wl_en never rises"):
        interval(waves, "t_clk_wl")
    with pytest.raises(MeasurementError, match="no read0 case"):
        terms.measure(read_waves(), {"read1": [(WINDOW, BITS)]})


def test_terms_that_cannot_be_timed_are_named_when_asked():
    missed = []
    found = terms.measure(read_waves(), {"read1": [(WINDOW, BITS)]}, missed)
    assert set(found) == {"t_clk_wl", "t_row", "t_rwl_rise", "t_rbl", "t_sense"}
    assert len(missed) == 5 and any(reason.startswith("write:") for reason in missed)


def test_crossings_outside_the_window_are_not_taken():
    waves = read_waves()
    with pytest.raises(MeasurementError, match="rbl1 never falls"):
        interval(waves, "t_rbl", window=(0.5 * NS, 3.2 * NS))
