import re
from dataclasses import dataclass, field

from .netlists import NetlistError, cards

BITS = 16
BYTE_ENABLES = ("wmask0", "wmask1")
INPUTS = (("clk", "en", "we") + BYTE_ENABLES + tuple(f"addr{bit}" for bit in range(4))
          + tuple(f"din{bit}" for bit in range(BITS)))
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SOURCE = re.compile(r"^v(\w+)\s+\S+\s+0\s+pwl\s*\((.*)\)\s*$", re.IGNORECASE)
STORED = re.compile(r"^v\(xdut\.xarray\.xr(\d+)c(\d+)_(q|qb)\)=(\S+)$", re.IGNORECASE)
PARAMETER = re.compile(r"^\.csparam\s+(\w+)\s*=\s*(\S+)$", re.IGNORECASE)


class StimulusError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise StimulusError(f"not a number: {text}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] not in SCALE:
        raise StimulusError(f"unknown suffix in {text}")
    return value * SCALE[suffix[0]] if suffix else value


def logic_level(text):
    """1 for the supply, 0 for ground; the half-supply level of an expected value is None."""
    levels = {"{vdd}": 1, "0": 0, "{vdd/2}": None}
    if text not in levels:
        raise StimulusError(f"level {text} is neither 0, {{vdd}} nor {{vdd/2}}")
    return levels[text]


@dataclass
class Stimulus:
    period: float
    cycles: int
    events: list = field(default_factory=list)
    stored: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)

    def initial(self, name):
        for time, signal, value in self.events:
            if signal == name and time == 0:
                return value
        raise StimulusError(f"{name} has no level at time 0")

    def falling_edges(self):
        return [time for time, signal, value in self.events if signal == "clk" and value == 0 and time > 0]

    def level(self, name, at):
        """The logic level of an input at a time, from its events."""
        value = None
        for time, signal, level in self.events:
            if signal == name and time <= at:
                value = level
        if value is None:
            raise StimulusError(f"{name} has no level at {at:g} s")
        return value


def transitions(name, points):
    """Logic events of a piecewise-linear source, each at the middle of its edge."""
    events = [(0.0, name, points[0][1])]
    for (start, first), (end, second) in zip(points, points[1:]):
        if end < start:
            raise StimulusError(f"source of {name} goes back in time at {end:g} s")
        if first != second:
            events.append((0.5 * (start + end), name, second))
    return events


def parse(text):
    """Inputs, period and stored words of a stimulus that benches/stimulus.tcl wrote.

    Every input of the macro must have its source, the byte enables wmask0 and wmask1 included,
    so a stimulus written before the macro took byte writes is refused rather than read as one
    that writes whole words.
    """
    settings = {}
    sources = {}
    stored = {}
    given = set()
    inverse = {}
    for line in cards(text):
        setting = PARAMETER.match(line)
        if setting:
            settings[setting.group(1).lower()] = number(setting.group(2))
            continue
        card = SOURCE.match(line)
        if card:
            fields = card.group(2).split()
            if len(fields) % 2 or not fields:
                raise StimulusError(f"source v{card.group(1)} has an odd number of values")
            points = [(number(fields[index]), logic_level(fields[index + 1])) for index in range(0, len(fields), 2)]
            sources[card.group(1).lower()] = points
            continue
        if line.lower().startswith(".ic"):
            for item in line.split()[1:]:
                match = STORED.match(item)
                if not match:
                    raise StimulusError(f"initial condition {item} is not a stored bit of the array")
                row, bit = int(match.group(1)), int(match.group(2))
                value = logic_level(match.group(4))
                if value is None or not 0 <= row < 16 or not 0 <= bit < BITS:
                    raise StimulusError(f"initial condition {item} is out of range")
                if match.group(3).lower() == "qb":
                    inverse[(row, bit)] = value
                else:
                    stored[row] = stored.get(row, 0) | (value << bit)
                    given.add((row, bit))
    for (row, bit), value in inverse.items():
        if (row, bit) not in given or ((stored[row] >> bit) & 1) == value:
            raise StimulusError(f"qb of row {row}, bit {bit} is not the inverse of its q")
    for key in ("period", "cycles"):
        if key not in settings:
            raise StimulusError(f"the stimulus gives no {key}")
    events = []
    for name in INPUTS:
        if name not in sources:
            raise StimulusError(f"the stimulus has no source for {name}")
        if any(level is None for _, level in sources[name]):
            raise StimulusError(f"input {name} is driven to half supply")
        events += transitions(name, sources[name])
    events.sort(key=lambda event: event[0])
    cycles = int(round(settings["cycles"]))
    if cycles != settings["cycles"] or cycles < 1:
        raise StimulusError(f"cycles = {settings['cycles']} is not a positive count")
    return Stimulus(period=settings["period"], cycles=cycles, events=events, stored=stored,
                    points={name: sources[name] for name in INPUTS})


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StimulusError(f"{path} can't be read: {error}") from None
    try:
        return parse(text)
    except NetlistError as error:
        raise StimulusError(f"{path}: {error}") from None


def from_cycles(cycles, period, launch, stored=None, edge=0.2e-9):
    """A stimulus laid out as benches/stimulus.tcl lays one out, for a sweep of the period.

    A cycle is (en, we, address, word); the clock is high in the first half of each cycle, and
    the inputs of cycle k change launch seconds after the falling edge of cycle k - 1. Both byte
    enables stay high, so every write is a whole word.
    """
    if period <= 0 or not 0 < launch < period:
        raise StimulusError(f"period {period:g} s with launch {launch:g} s is not a cycle")
    events = [(0.0, "clk", 1)]
    for k in range(len(cycles)):
        if k:
            events.append((k * period + edge / 2, "clk", 1))
        events.append(((k + 0.5) * period + edge / 2, "clk", 0))
    for k, (enable, write, address, word) in enumerate(cycles):
        time = 0.0 if k == 0 else (k - 0.5) * period + launch + edge / 2
        levels = {"en": enable, "we": write}
        levels.update({name: 1 for name in BYTE_ENABLES})
        levels.update({f"addr{bit}": (address >> bit) & 1 for bit in range(4)})
        levels.update({f"din{bit}": (word >> bit) & 1 for bit in range(BITS)})
        events += [(time, name, int(value)) for name, value in levels.items()]
    events.sort(key=lambda event: event[0])
    return Stimulus(period=period, cycles=len(cycles), events=events, stored=dict(stored or {}))
