from dataclasses import dataclass

from .waves import MeasurementError, crossings

# the thresholds of the terms, as fractions of the supply; the trip point is
# the sense's own, from its DC sweep
HALF = 0.5
HIGH = 0.9


@dataclass(frozen=True)
class Crossing:
    signal: str
    level: str
    direction: str
    which: str = "first"


@dataclass(frozen=True)
class Term:
    name: str
    label: str
    case: str
    start: Crossing
    end: Crossing
    worst: str = "max"


# Every term of the model, as the block run measures it, the model adds it up
# and the transistor run of the whole macro is held against it. Each crossing
# is searched over the whole of its case's phase, so no term assumes the order
# of its two crossings, and an interval may come out negative. rbl, dout and
# cell are taken bit by bit; a cell's crossing is the later of q and qb
# passing half supply towards the written value.
TERMS = (
    Term("t_clk_wl", "clock to wordline enable", "read1",
         Crossing("clk", "half", "fall"), Crossing("wl_en", "half", "rise")),
    Term("t_row", "wordline", "read1",
         Crossing("wl_en", "half", "rise"), Crossing("rwl", "half", "rise")),
    Term("t_rwl_rise", "wordline rise", "read1",
         Crossing("rwl", "half", "rise"), Crossing("rwl", "high", "rise")),
    Term("t_rbl", "bitline fall", "read1",
         Crossing("rwl", "half", "rise"), Crossing("rbl", "trip", "fall")),
    Term("t_sense", "sense", "read1",
         Crossing("rbl", "trip", "fall"), Crossing("dout", "half", "rise", "last")),
    Term("t_clk_rd", "clock to read enable", "read0",
         Crossing("clk", "half", "fall"), Crossing("rd_en", "half", "rise")),
    Term("t_latch", "output latch", "read0",
         Crossing("rd_en", "half", "rise"), Crossing("dout", "half", "fall", "last")),
    Term("t_out_hold", "output hold", "read0",
         Crossing("clk", "half", "fall"), Crossing("dout", "high", "fall"), worst="min"),
    Term("t_write", "write", "write",
         Crossing("clk", "half", "fall"), Crossing("cell", "half", "flip")),
    Term("t_precharge", "precharge", "precharge",
         Crossing("clk", "half", "rise"), Crossing("rbl", "high", "rise")),
)
NAMES = tuple(term.name for term in TERMS)
BY_NAME = {term.name: term for term in TERMS}
PER_BIT = ("rbl", "dout")


class Waves:
    """Waveforms under the terms' own signal names: clk, wl_en, rd_en, rwl, and rbl, dout, q and
    qb followed by the bit."""

    def __init__(self, time, vectors, supply, trip):
        self.time = time
        self.vectors = vectors
        self.supply = supply
        self.trip = trip

    def level(self, name):
        if name == "trip":
            return self.trip
        fractions = {"half": HALF, "high": HIGH}
        if name not in fractions:
            raise ValueError(f"no level {name}")
        return fractions[name] * self.supply

    def find(self, signal, level, direction, window, which="first"):
        if signal not in self.vectors:
            raise MeasurementError(f"no waveform of {signal}")
        found = crossings(self.time, self.vectors[signal], level, direction)
        found = found[(found >= window[0]) & (found <= window[1])]
        if found.size == 0:
            raise MeasurementError(f"{signal} never {direction}s through {level:.4g} V between "
                                   f"{window[0] * 1e9:.4g} and {window[1] * 1e9:.4g} ns")
        return float(found[0] if which == "first" else found[-1])


def crossing_time(waves, crossing, window, bit=None, written=None):
    level = waves.level(crossing.level)
    if crossing.signal == "cell":
        if written not in (0, 1):
            raise ValueError(f"cell {bit} has no written value")
        toward, away = ("rise", "fall") if written else ("fall", "rise")
        return max(waves.find(f"q{bit}", level, toward, window), waves.find(f"qb{bit}", level, away, window))
    name = f"{crossing.signal}{bit}" if crossing.signal in PER_BIT else crossing.signal
    return waves.find(name, level, crossing.direction, window, crossing.which)


def intervals(waves, term, window, bits):
    """The term in every bit, in s, with both crossings searched over the window.

    bits maps each bit to the value written to its cell; only a write reads the value.
    """
    if not bits:
        raise MeasurementError(f"no bit to time the {term.label} on")
    found = {}
    for bit, written in bits.items():
        start = crossing_time(waves, term.start, window, bit, written)
        end = crossing_time(waves, term.end, window, bit, written)
        found[bit] = end - start
    return found


def worst(term, values):
    """The longest interval over the bits, or the shortest for the output hold."""
    values = list(values)
    if not values:
        raise MeasurementError(f"the {term.label} was timed on no bit")
    return min(values) if term.worst == "min" else max(values)


def measure(waves, cases, missed=None):
    """Every term, in s, each the worst over the windows and bits of its case.

    cases maps each case (read1, read0, write, precharge) to a list of (window, bits), bits
    mapping each bit timed in that window to the value written to its cell. A term that can't
    be timed raises, or, where a list is given as missed, is left out and its reason added.
    """
    figures = {}
    for term in TERMS:
        try:
            if not cases.get(term.case):
                raise MeasurementError(f"no {term.case} case to time the {term.label} on")
            values = []
            for window, bits in cases[term.case]:
                values += intervals(waves, term, window, bits).values()
            figures[term.name] = worst(term, values)
        except MeasurementError as error:
            if missed is None:
                raise
            missed.append(f"{term.label}: {error}")
    return figures
