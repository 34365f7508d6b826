import math
import os

from . import netlists, spice, terms, waves
from .stimulus import BYTE_ENABLES, Stimulus, StimulusError
from .waves import READ_ACCESS_CASES, MeasurementError, value_at

BITS = 16
ROW = 15
STIMULUS = ("benches", "stimulus", "read_access.sp")
OUTPUTS = ["clk", "vdd"] + [f"dout{bit}" for bit in range(BITS)]

# the terms' signals against the macro's nets
SIGNALS = {"clk": "clk", "wl_en": "xdut.wl_en", "rd_en": "xdut.rd_en_column", "rwl": f"xdut.rwl{ROW}"}
for _bit in range(BITS):
    SIGNALS[f"rbl{_bit}"] = f"xdut.rbl{_bit}"
    SIGNALS[f"dout{_bit}"] = f"dout{_bit}"
    SIGNALS[f"q{_bit}"] = f"xdut.xarray.xr{ROW}c{_bit}_q"
    SIGNALS[f"qb{_bit}"] = f"xdut.xarray.xr{ROW}c{_bit}_qb"
VECTORS = OUTPUTS + [node for node in SIGNALS.values() if node not in OUTPUTS]

# read_access writes the far row only with 0 over 1 and din already 0, so the
# run adds a cycle that writes 1 over 0 with every write bitline swinging
ADDED_WORD = 0xffff
MARGIN = 0.5e-9


def added_write(pattern, row=ROW, word=ADDED_WORD):
    """The pattern with one more cycle, a write of the whole word to row.

    The clock repeats its last period and the inputs move as long after the new rising edge as
    those of the last cycle did. Returns the new pattern, whose points hold each input's
    piecewise-linear source as logic levels.
    """
    period, cycles = pattern.period, pattern.cycles
    points = {name: list(values) for name, values in pattern.points.items()}
    if "clk" not in points or len(points["clk"]) < 2:
        raise StimulusError("the stimulus has no clock source to extend")
    clock = points["clk"]
    edge = clock[-1][0] - clock[-2][0]
    if not 0 < edge < 0.1 * period or clock[-1][1] != 0:
        raise StimulusError("the stimulus does not end with a falling clock edge")
    starts = [first[0] for name, values in points.items() if name != "clk"
              for first, second in zip(values, values[1:]) if first[1] != second[1]]
    if not starts:
        raise StimulusError("no input of the stimulus moves, so its launch is unknown")
    launch = max(starts) - math.floor(max(starts) / period) * period
    start = cycles * period
    moved = start + launch
    clock += [(start, 0), (start + edge, 1), (start + period / 2, 1), (start + period / 2 + edge, 0)]
    events = list(pattern.events)
    events += [(start + edge / 2, "clk", 1), (start + period / 2 + edge / 2, "clk", 0)]

    levels = {"en": 1, "we": 1}
    levels.update({name: 1 for name in BYTE_ENABLES})
    levels.update({f"addr{bit}": (row >> bit) & 1 for bit in range(4)})
    levels.update({f"din{bit}": (word >> bit) & 1 for bit in range(BITS)})
    for name, value in levels.items():
        last = points[name][-1][1]
        if last != value:
            points[name] += [(moved, last), (moved + edge, value)]
            events.append((moved + edge / 2, name, value))
    events.sort(key=lambda event: event[0])
    return Stimulus(period=period, cycles=cycles + 1, events=events, stored=dict(pattern.stored), points=points)


def alter_lines(original, extended, supply):
    """ngspice alter commands that give each changed input source its extended points."""
    lines = []
    for name, values in extended.points.items():
        if values == original.points.get(name):
            continue
        numbers = " ".join(f"{time:.6e} {level * supply:.6g}" for time, level in values)
        lines.append(f"alter @v{name}[pwl] = [ {numbers} ]")
    return lines


def deck(setup, original, extended):
    levels = [netlists.project_file("netlist", name) for name in netlists.LEVELS]
    macro = netlists.project_file("benches", "macro.inc")
    stimulus = netlists.project_file(*STIMULUS)
    stop = extended.cycles * extended.period
    lines = [
        "weyline model: transistor read access, far row, 1 after 0, 1 after 1 and 0 after 1, and two writes",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {netlists.standard_cells()}",
    ]
    lines += [f".include {path}" for path in levels]
    lines += [
        f".include {macro}",
        f".include {stimulus}",
        "",
        netlists.wrap([".save", *(f"v({name})" for name in VECTORS)]),
        "* the bound, options and uic start of the sign-off read_access deck, but with trtol=1: the terms",
        "* are intervals of 0.1 to 0.4 ns at 1.8 V, and with the default trtol the bound sets",
        "* the step at the edges, so that they moved by up to 4% between bounds of 75 and 37.5 ps",
        ".option klu bypass=1 trtol=1",
        f".tran 10p {stop * 1e9:.6g}n 0 150p uic",
        "",
        ".control",
        "set num_threads=1",
        *alter_lines(original, extended, setup.supply),
        "run",
        netlists.wrap(["wrdata", "transistor.txt", *(f"v({name})" for name in VECTORS)]),
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(setup, folder, original):
    """The whole macro under the read_access stimulus and the added write; returns the extended pattern."""
    extended = added_write(original)
    spice.run(deck(setup, original, extended), "transistor", folder)
    return extended


def far_row_words(pattern):
    """The far row's word before each cycle and after the last, following the writes of the pattern
    in the bytes that they enable."""
    word = pattern.stored.get(ROW)
    if word is None:
        raise StimulusError(f"the stimulus stores no word in row {ROW}")
    words = []
    for cycle in range(pattern.cycles):
        words.append(word)
        edge = (cycle + 0.5) * pattern.period + 0.25e-9
        if pattern.level("en", edge) and pattern.level("we", edge):
            address = sum(pattern.level(f"addr{bit}", edge) << bit for bit in range(4))
            if address == ROW:
                written = sum(pattern.level(f"din{bit}", edge) << bit for bit in range(BITS))
                enabled = sum(0xff << 8 * index for index, name in enumerate(BYTE_ENABLES)
                              if pattern.level(name, edge))
                word = (word & ~enabled) | (written & enabled)
    return words + [word]


def cases(pattern):
    """The windows and bits of each case of the terms in the transistor run.

    Reads of the far row come from the read_access cases (1 after 0, and 0 after 1), the
    precharge from the rising edge that ends the read of 1, and the writes from every cycle that
    writes the far row, timing the cells that flip.
    """
    period = pattern.period
    words = far_row_words(pattern)

    def phase(cycle):
        return ((cycle + 0.5) * period - MARGIN, (cycle + 1) * period)

    found = {"read1": [], "read0": [], "precharge": [], "write": []}
    for case in READ_ACCESS_CASES:
        if case.previous == case.level:
            continue
        bits = {bit: None for bit in range(BITS) if (words[case.cycle] >> bit) & 1 == case.level}
        found["read1" if case.level else "read0"].append((phase(case.cycle), bits))
        if case.level:
            found["precharge"].append((((case.cycle + 1) * period - MARGIN, (case.cycle + 1.5) * period), bits))
    for cycle in range(pattern.cycles):
        before, after = words[cycle], words[cycle + 1]
        if after != before:
            flips = {bit: (after >> bit) & 1 for bit in range(BITS) if ((after ^ before) >> bit) & 1}
            found["write"].append((phase(cycle), flips))
    return found


def measure(folder, pattern, trip):
    """Worst access of a 1 and of a 0, every bit's access, notes on bits and terms not timed, and the
    terms that were."""
    time, vectors = spice.read_table(os.path.join(folder, "transistor.txt"), VECTORS)
    supply = value_at(time, vectors["vdd"], 1e-9, name="vdd")
    if supply <= 0:
        raise MeasurementError(f"supply {supply:g} V at 1 ns")
    outputs = [vectors[f"dout{bit}"] for bit in range(BITS)]
    delays, notes = waves.access_times(time, vectors["clk"], outputs, supply, pattern.period)
    signals = {name: vectors[node] for name, node in SIGNALS.items()}
    missed = []
    found = terms.measure(terms.Waves(time, signals, supply, trip), cases(pattern), missed)
    notes += [f"term not timed in the transistor run, {reason}" for reason in missed]
    return waves.worst_by_level(delays), delays, notes, found
