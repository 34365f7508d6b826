from dataclasses import dataclass

import numpy as np


class MeasurementError(Exception):
    pass


def crossings(time, values, level, direction):
    """Times at which the waveform passes level, rising or falling, interpolated between samples."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if direction == "rise":
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(time, values, level, direction, start=None, stop=None, which="first", name="signal"):
    found = crossings(time, values, level, direction)
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    if found.size == 0:
        window = f" between {start:.4g} and {stop:.4g} s" if start is not None and stop is not None else ""
        raise MeasurementError(f"{name} never {direction}s through {level:.4g} V{window}")
    return float(found[0] if which == "first" else found[-1])


def value_at(time, values, at, name="signal"):
    # a time of the stimulus, such as six periods, can land a rounding error past the last sample
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= at <= time[-1] + slack:
        raise MeasurementError(f"{name} has no sample at {at:.4g} s")
    return float(np.interp(at, time, values))


def span(time, values, start, stop):
    """Samples from start to stop, with the waveform's values at both ends."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate(([ends[0]], values[inside], [ends[1]]))


def settled_mean(time, values, start, stop, tolerance, name="signal"):
    """Mean over the window, provided its two halves agree within the relative tolerance."""
    middle = 0.5 * (start + stop)
    first = span(time, values, start, middle).mean()
    second = span(time, values, middle, stop).mean()
    if abs(second - first) > tolerance * abs(second):
        raise MeasurementError(f"{name} has not settled: {first:.4g} then {second:.4g}")
    return float(span(time, values, start, stop).mean())


@dataclass(frozen=True)
class ReadCase:
    cycle: int
    level: int
    previous: int
    held_from: int


# cycles 1 (1 after 0), 2 (1 after 1) and 4 (0 after 1) of the read_access
# stimulus; the old value must hold from the start of cycle held_from
READ_ACCESS_CASES = (ReadCase(1, 1, 0, 1), ReadCase(2, 1, 1, 2), ReadCase(4, 0, 1, 3))


def falling_edge(time, clock, supply, period, cycle):
    start = (cycle + 0.5) * period - 0.5e-9
    stop = (cycle + 1) * period
    return crossing(time, clock, supply / 2, "fall", start, stop, name=f"clk in cycle {cycle}")


def access_times(time, clock, outputs, supply, period, cases=READ_ACCESS_CASES):
    """Access of every bit in every case, from the falling edge to the last crossing of half supply.

    A bit that does not hold its old value up to the edge, or is wrong at the end of the cycle,
    counts as a whole period, and a note says so.
    """
    half = supply / 2
    delays = {}
    notes = []
    for case in cases:
        edge = falling_edge(time, clock, supply, period, case.cycle)
        stop = (case.cycle + 1) * period
        held_from = case.held_from * period
        for bit, output in enumerate(outputs):
            name = f"dout{bit}"
            window = span(time, output, held_from, edge)
            old = window.min() if case.previous else window.max()
            final = value_at(time, output, stop, name)
            was_old = (old > half) == bool(case.previous)
            is_new = (final > half) == bool(case.level)
            if not (was_old and is_new):
                notes.append(f"{name} in cycle {case.cycle}: old value held {int(was_old)}, "
                             f"new value reached {int(is_new)}")
                delays[case.cycle, bit] = period
                continue
            found = crossings(time, output, half, "rise" if case.level else "fall")
            found = found[(found >= edge) & (found <= stop)]
            if found.size:
                delays[case.cycle, bit] = float(found[-1] - edge)
            elif case.previous == case.level:
                delays[case.cycle, bit] = 0.0
            else:
                raise MeasurementError(f"{name} changed in cycle {case.cycle} with no crossing found")
    return delays, notes


def worst_by_level(delays, cases=READ_ACCESS_CASES):
    """Worst access of a 1 and of a 0 over the cases that read each."""
    worst = {}
    for case in cases:
        for (cycle, _), delay in delays.items():
            if cycle == case.cycle:
                worst[case.level] = max(worst.get(case.level, delay), delay)
    for level in (0, 1):
        if level not in worst:
            raise MeasurementError(f"no read of {level} was timed")
    return worst
