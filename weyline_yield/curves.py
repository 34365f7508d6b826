import numpy as np


class CurveError(Exception):
    pass


def butterfly_lobes(sweep, out_qb, out_q, samples=4001):
    """Side of the largest square in each lobe of the butterfly.

    This is the static noise margin of "Static-Noise Margin Analysis of MOS SRAM Cells" (Seevinck,
    List and Lohstroh), taken in coordinates turned by 45 degrees. The inverter that drives qb gives
    the curve (sweep, out_qb) and the one that drives q gives (out_q, sweep). Along each line
    y - x = c both curves are single-valued, and the distance between them in x is the side of the
    square whose diagonal lies on that line.
    """
    sweep, out_qb, out_q = (np.asarray(a, dtype=float) for a in (sweep, out_qb, out_q))
    if not (sweep.shape == out_qb.shape == out_q.shape) or sweep.ndim != 1 or sweep.size < 3:
        raise CurveError("butterfly needs three equal one-dimensional arrays")
    if np.any(np.diff(sweep) <= 0):
        raise CurveError("butterfly sweep must rise")

    offset_qb = out_qb - sweep
    offset_q = sweep - out_q
    if np.any(np.diff(offset_qb) >= 0) or np.any(np.diff(offset_q) <= 0):
        raise CurveError("an inverter curve rises with its input")
    low = max(offset_qb.min(), offset_q.min())
    high = min(offset_qb.max(), offset_q.max())
    if high <= low:
        raise CurveError("butterfly curves have no common range")
    offsets = np.linspace(low, high, samples)
    x_qb = np.interp(offsets, offset_qb[::-1], sweep[::-1])
    x_q = np.interp(offsets, offset_q, out_q)
    gap = x_qb - x_q
    return float(gap.max()), float((-gap).max())


def hold_margin(sweep, out_qb, out_q):
    return min(butterfly_lobes(sweep, out_qb, out_q))


def first_crossing(x, y):
    """x at which y first falls from above zero to zero or below, by linear interpolation.

    Returns None when y never does. y[0] <= 0 gives x[0].
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size == 0:
        raise CurveError("crossing needs two equal one-dimensional arrays")
    below = np.nonzero(y <= 0)[0]
    if below.size == 0:
        return None
    index = below[0]
    if index == 0:
        return float(x[0])
    x0, x1, y0, y1 = x[index - 1], x[index], y[index - 1], y[index]
    return float(x0 + (x1 - x0) * y0 / (y0 - y1))


def write_flip(bitline, difference):
    """Where a cell flips as its bitline falls, or None when it never does.

    Each row is a rest point of the cell, with the high node minus the low one in difference.
    Returns the bitline at which the difference first reaches zero, by linear interpolation, with
    the bitlines of the last row before it and the first row after it.
    """
    bitline, difference = (np.asarray(a, dtype=float) for a in (bitline, difference))
    if bitline.shape != difference.shape or bitline.ndim != 1 or bitline.size < 2:
        raise CurveError("write curve needs two equal one-dimensional arrays")
    if np.any(np.diff(bitline) > 0):
        raise CurveError("write curve bitline must fall")
    if difference[0] <= 0:
        raise CurveError("the cell does not hold its state with both bitlines at the supply")
    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        return None
    index = below[0]
    return first_crossing(bitline, difference), float(bitline[index - 1]), float(bitline[index])


def worst(values):
    """Index and value of the smallest margin."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise CurveError("no finite margins to pick from")
    index = int(np.argmin(values))
    return index, float(values[index])


def trip_point(falling_input, output, supply):
    """Input voltage at which the output of an inverter rises through half the supply."""
    return first_crossing(falling_input, supply / 2 - np.asarray(output, dtype=float))


def fall_time(time, wordline, bitline, trip, supply):
    """Time from the wordline at half the supply to the bitline at the trip point, or None."""
    start = first_crossing(time, supply / 2 - np.asarray(wordline, dtype=float))
    if start is None:
        raise CurveError("wordline never rises through half the supply")
    bitline = np.asarray(bitline, dtype=float)
    if bitline[0] <= trip:
        raise CurveError("bitline starts at or below the trip point")
    end = first_crossing(time, bitline - trip)
    return None if end is None else end - start
