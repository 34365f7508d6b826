import os

import numpy as np

from . import spice
from .decks import dout_load, opening, source
from .netlists import PERIPHERY, wrap
from .waves import MeasurementError, crossing, span, value_at

BITS = 16

# every input pin and the output of the latch that captures it; en stays low,
# so that no access fires, and its latch is the address latches' cell on
# the same line
LATCHES = {"we": "xp.we_l"}
LATCHES.update({f"wmask{bit}": f"xp.xdecoder.wm{bit}_l" for bit in range(2)})
LATCHES.update({f"addr{bit}": f"xp.xdecoder.a{bit}" for bit in range(4)})
LATCHES.update({f"din{bit}": f"xp.xcolumn.d{bit}" for bit in range(BITS)})

# two falling edges, every input rising about the first and falling about
# the second, each at its own offset from 0.15 phase before the edge to 0.05
# phase after it, since the latches close before the data reaches them
EDGES = 2
EARLY = 0.15
LATE = 0.05
SETTLED = 0.1
STEPS_PER_PHASE = 400

# the latches reopen only once the replica row is down, 0.5 phase after the
# rising edge at tt, so the high phase is the longer
FIRST = 0.3
HIGH = 1.0
LOW = 0.3


class WindowError(MeasurementError):
    pass


def offsets(phase):
    """Offset of each input from each falling edge, in s."""
    grid = np.linspace(-EARLY * phase, LATE * phase, len(LATCHES))
    return {(edge, name): float(grid[index]) for edge in range(1, EDGES + 1)
            for index, name in enumerate(LATCHES)}


def edge_times(phase):
    """Falling edges of the clock source."""
    return [(FIRST + (edge - 1) * (HIGH + LOW)) * phase for edge in range(1, EDGES + 1)]


def deck(setup, phase, level_paths, array_nodes, ports, step_scale=1.0):
    falls = edge_times(phase)
    clock = [(0.0, "{vdd}")]
    for fall in falls:
        clock += [(fall, "0"), (fall + LOW * phase, "{vdd}")]
    table = offsets(phase)
    inputs = {}
    for name in LATCHES:
        steps = [(0.0, "0")]
        for edge, fall in enumerate(falls, start=1):
            steps.append((fall + table[edge, name], "{vdd}" if edge % 2 else "0"))
        inputs[name] = steps

    periphery_card = ["xp", *ports, *[node for node in array_nodes if node not in ports], PERIPHERY]
    names = ["clk", *LATCHES, *LATCHES.values()]
    vectors = [f"v({name})" for name in names]
    stop = falls[-1] + (LOW + 0.05) * phase
    step = phase / STEPS_PER_PHASE * step_scale

    lines = opening("input latches and their clock path, inputs moving about the falling edge",
                    setup, level_paths, clock)
    lines += [source(name, steps) for name, steps in inputs.items()]
    lines.append(source("en", [(0.0, "0")]))
    lines += [
        "",
        "* the periphery alone; the array's nets load only their periphery",
        wrap(periphery_card),
    ]
    lines += [dout_load(bit) for bit in range(BITS)]
    lines += [
        "",
        wrap([".save", *vectors]),
        ".option klu bypass=1",
        f".tran 10p {stop * 1e9:.4f}n 0 {step * 1e12:.4g}p",
        "",
        ".control",
        "set num_threads=1",
        "run",
        wrap(["wrdata", "window.txt", *vectors]),
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def outcomes(time, vectors, supply, phase):
    """(direction, offset, outcome) of every input at every edge: 'new', 'old' or 'neither'.

    The offset is the input pin's crossing of half supply less the clock pin's, so negative
    before the edge. An input captured its new value if the latch output is within 0.1 vdd of it
    when the clock rises again, and kept its old value if the output never strayed more than
    0.1 vdd from the old one between the earliest offset and that rise.
    """
    half = supply / 2
    results = []
    for edge, fall in enumerate(edge_times(phase), start=1):
        rising = bool(edge % 2)
        rise = fall + LOW * phase
        early = fall - (EARLY + 0.05) * phase
        clock = crossing(time, vectors["clk"], half, "fall", early, rise, name=f"clk at edge {edge}")
        old, new = (0.0, supply) if rising else (supply, 0.0)
        for name, latch in LATCHES.items():
            moved = crossing(time, vectors[name], half, "rise" if rising else "fall", early, rise,
                             name=f"{name} at edge {edge}")
            output = vectors[latch]
            if abs(value_at(time, output, early, name=latch) - old) > SETTLED * supply:
                raise WindowError(f"{latch} does not hold its old value before edge {edge}")
            kept = np.max(np.abs(span(time, output, early, rise) - old)) <= SETTLED * supply
            taken = abs(value_at(time, output, rise, name=latch) - new) <= SETTLED * supply
            outcome = "old" if kept else "new" if taken else "neither"
            results.append(("rise" if rising else "fall", moved - clock, outcome))
    return results


def window(results):
    """Setup and hold in s from the outcomes, worst over both directions.

    Setup is the lead before the edge from which every earlier move was captured, and hold the
    lag after it from which every later move left the old value; either may be negative.
    """
    setup = hold = None
    for direction in ("rise", "fall"):
        cases = sorted((offset, outcome) for way, offset, outcome in results if way == direction)
        if len(cases) < 2:
            raise MeasurementError(f"{len(cases)} moves of the inputs in the {direction} direction")
        if cases[0][1] != "new":
            raise WindowError(f"the earliest {direction} of an input, {cases[0][0] * 1e9:.3f} ns from the edge, "
                              "was not captured")
        if cases[-1][1] != "old":
            raise WindowError(f"the latest {direction} of an input, {cases[-1][0] * 1e9:.3f} ns from the edge, "
                              "reached a latch")
        captured = cases[0][0]
        for offset, outcome in cases:
            if outcome != "new":
                break
            captured = offset
        kept = cases[-1][0]
        for offset, outcome in reversed(cases):
            if outcome != "old":
                break
            kept = offset
        if kept <= captured:
            raise MeasurementError(f"the {direction} window closes at {kept * 1e9:.3f} ns before it opens "
                                   f"at {captured * 1e9:.3f} ns")
        setup = -captured if setup is None else max(setup, -captured)
        hold = kept if hold is None else max(hold, kept)
    return setup, hold


def run(setup, folder, phase, level_paths, array_nodes, ports, step_scale=1.0):
    """Setup and hold of the input latches, in s, at the setup's corner."""
    text = deck(setup, phase, level_paths, array_nodes, ports, step_scale)
    spice.run(text, "window", folder)
    names = ["clk", *LATCHES, *LATCHES.values()]
    time, vectors = spice.read_table(os.path.join(folder, "window.txt"), names)
    return window(outcomes(time, vectors, setup.supply, phase))
