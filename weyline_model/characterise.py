import os
from dataclasses import dataclass

import numpy as np

from . import decks, parameters, spice, terms, window
from .decks import dout_load, includes, level, nanoseconds, opening, source
from .netlists import PERIPHERY, wrap
from .waves import MeasurementError, crossing, settled_mean, value_at

BITS = 16
ROW = 15

# columns of the far row in the block deck: two clamped bitlines whose
# currents give i_read, held at the trip point and at the supply, twelve
# bitlines that read 1 after 0, and two that store 0 and carry the current
# sinks that measure C_rbl in the idle cycle; the clamped columns' periphery
# sides and the sink columns read 0 after 1, and the write flips every cell
CLAMPS = {0: "trip", 1: "supply"}
ONES = tuple(range(2, 14))
SINKS = (14, 15)
ZEROS = tuple(CLAMPS) + SINKS
STORED = sum(1 << bit for bit in tuple(CLAMPS) + ONES)
WRITTEN = ~STORED & 0xffff

LAUNCH = 0.5e-9

# a phase of 2.5 ns at 1.8 V, longer as the supply drops, and doubled for a
# rerun when an event misses its phase
BASE_PHASE = 2.5e-9
PHASE_EXPONENT = 3
RERUNS = 2
STEPS_PER_PHASE = 100

# C_rbl from two sinks, one twice the other, over bins from 0.95 vdd down to
# the trip point; the guess only sizes the sinks
BINS = 8
TOP = 0.95
CAPACITANCE_GUESS = 30e-15
SINK_TIME = 0.6
DISCHARGED = 0.1
SETTLE_TOLERANCE = 0.01

WINDOW_RERUNS = 2


class WindowError(MeasurementError):
    pass


@dataclass(frozen=True)
class Timeline:
    phase: float
    step: float

    def fall(self, cycle):
        return (2 * cycle - 1) * self.phase

    def rise(self, cycle):
        return 2 * cycle * self.phase

    @property
    def stop(self):
        return self.rise(3) + 0.5 * self.phase


def timeline(supply, scale=1.0, step_scale=1.0):
    phase = BASE_PHASE * (1.8 / supply) ** PHASE_EXPONENT * scale
    return Timeline(phase=phase, step=phase / STEPS_PER_PHASE * step_scale)


# trip point and keeper

def trip_deck(setup):
    step = setup.supply / 2000
    return f"""weyline model: sense trip point and keeper current
{includes(setup)}

vsupply vdd 0 {{vdd}}
vground vss 0 0
vload vload 0 {{vdd}}
vrbl rbl 0 0

* sense with its output latch open and the dout load
vread rd_en 0 {{vdd}}
xsense rbl rd_en dout0 sn vdd vss weyline_sense
{dout_load(0)}

* keeper with precharge off and the sense output low
vkeeper keeper_rbl rbl 0
vprecharge pc_n 0 {{vdd}}
vsense_low sense_low 0 0
xprecharge keeper_rbl pc_n sense_low vdd vss weyline_precharge

.control
set num_threads=1
dc vrbl 0 {setup.supply:.6g} {step:.6g}
wrdata trip.txt v(sn) i(vkeeper)
echo "{spice.DONE}"
.endc
.end
"""


def trip_point(rbl, sense, keeper, supply):
    """Sense trip point, where sn crosses half supply, the keeper current there, and the keeper
    current averaged over the read bitline's swing from the trip point to the supply."""
    half = supply / 2
    falls = np.nonzero((sense[:-1] > half) & (sense[1:] <= half))[0]
    if falls.size != 1:
        raise MeasurementError(f"sn crosses half supply {falls.size} times in the sweep, not once")
    index = falls[0]
    fraction = (half - sense[index]) / (sense[index + 1] - sense[index])
    trip = rbl[index] + fraction * (rbl[index + 1] - rbl[index])
    current = float(np.interp(trip, rbl, keeper))
    if current <= 0:
        raise MeasurementError(f"keeper current {current:.3g} A at the trip point is not positive")
    swing = np.linspace(trip, supply, 201)
    mean = float(np.mean(np.interp(swing, rbl, keeper)))
    return float(trip), current, mean


def run_trip(setup, folder):
    spice.run(trip_deck(setup), "trip", folder)
    sweep, vectors = spice.read_table(os.path.join(folder, "trip.txt"), ["sn", "keeper"])
    return trip_point(sweep, vectors["sn"], vectors["keeper"], setup.supply)


# block deck: periphery and the extracted array

def probes():
    names = ["clk", "xp.wl_en", "xp.rd_en_column", "xp.pc_n_column", f"rwl{ROW}"]
    names += [f"rbl{bit}" for bit in range(BITS) if bit not in CLAMPS]
    names += [f"dout{bit}" for bit in range(BITS)]
    for bit in range(BITS):
        names += [f"xarray.xr{ROW}c{bit}_q", f"xarray.xr{ROW}c{bit}_qb"]
    return names + [f"i(vclamp{bit})" for bit in CLAMPS]


def term_signals():
    """The terms' signal names against the block deck's nodes."""
    names = {"clk": "clk", "wl_en": "xp.wl_en", "rd_en": "xp.rd_en_column", "rwl": f"rwl{ROW}"}
    for bit in range(BITS):
        if bit not in CLAMPS:
            names[f"rbl{bit}"] = f"rbl{bit}"
        names[f"dout{bit}"] = f"dout{bit}"
        names[f"q{bit}"] = f"xarray.xr{ROW}c{bit}_q"
        names[f"qb{bit}"] = f"xarray.xr{ROW}c{bit}_qb"
    return names


def sink_currents(supply, trip, keeper, phase):
    low = CAPACITANCE_GUESS * (supply - trip) / (SINK_TIME * phase) + keeper
    return low, 2 * low


def stored_values():
    """Initial conditions: every cell's q, the far row as STORED and the rest 0, the write
    bitlines as the far row's word last written, and each dout at the value it will not read."""
    values = []
    for row in range(16):
        word = STORED if row == ROW else 0
        values += [f"v(xarray.xr{row}c{bit}_q)={level((word >> bit) & 1)}" for bit in range(BITS)]
    for bit in range(BITS):
        one = (STORED >> bit) & 1
        values += [f"v(wbl{bit})={level(one)}", f"v(wblb{bit})={level(not one)}"]
        values.append(f"v(xp.xcolumn.xsense{bit}.held_n)={level(bit in ONES)}")
    return values


def block_deck(setup, trip, keeper, times, level_paths, array_nodes, ports):
    supply = setup.supply
    rise1, fall2, rise2 = times.rise(1), times.fall(2), times.rise(2)
    clock = [(0.0, "{vdd}")]
    for cycle in (1, 2, 3):
        clock += [(times.fall(cycle), "0"), (times.rise(cycle), "{vdd}")]
    inputs = {
        "en": [(0.0, "{vdd}"), (rise1 + LAUNCH, "0"), (rise2 + LAUNCH, "{vdd}")],
        "we": [(0.0, "0"), (rise2 + LAUNCH, "{vdd}")],
        "wmask0": [(0.0, "{vdd}")],
        "wmask1": [(0.0, "{vdd}")],
    }
    for bit in range(4):
        inputs[f"addr{bit}"] = [(0.0, level((ROW >> bit) & 1))]
    for bit in range(BITS):
        inputs[f"din{bit}"] = [(0.0, level((STORED >> bit) & 1)), (rise2 + LAUNCH, level((WRITTEN >> bit) & 1))]

    # the array's side of each clamped bitline is held, and the column's side
    # is left on a node of its own
    connection = {node: node for node in array_nodes}
    for bit in CLAMPS:
        connection[f"rbl{bit}"] = f"rbl{bit}_column"
    extra = [node for node in array_nodes if node not in ports]
    periphery_card = ["xp", *ports, *[connection[node] for node in extra], PERIPHERY]
    array_card = ["xarray", *array_nodes, "weyline_array"]
    clamp_levels = {"trip": f"{trip:.6g}", "supply": "{vdd}"}

    low, high = sink_currents(supply, trip, keeper, times.phase)
    sink_on = fall2 + 0.25 * times.phase
    sink_off = rise2 - 0.05 * times.phase
    floor = 0.5 * trip
    vectors = [name if name.startswith("i(") else f"v({name})" for name in probes()]

    lines = opening("control, decoder and column with the extracted array", setup, level_paths, clock)
    lines += [source(name, steps) for name, steps in inputs.items()]
    lines += [
        "",
        wrap(periphery_card),
        wrap(array_card),
    ]
    lines += [dout_load(bit) for bit in range(BITS)]
    lines.append("")
    lines += [f"vclamp{bit} rbl{bit} 0 {clamp_levels[where]}" for bit, where in CLAMPS.items()]
    lines += [
        "",
        "* sinks on two bitlines in the idle cycle; each lets go below half the trip",
        "* point, so that the bitline is not driven under ground",
        source("sink_on", [(0.0, "0"), (sink_on, "1"), (sink_off, "0")], driven=False),
    ]
    for bit, current in zip(SINKS, (low, high)):
        lines.append(f"bsink{bit} rbl{bit} vss i = {current:.6g} * v(sink_on) * "
                     f"0.5 * (1 + tanh((v(rbl{bit}) - {floor:.6g}) / 0.02))")
    lines += [
        "",
        wrap([".ic", *stored_values()]),
        wrap([".save", *vectors]),
        ".option klu bypass=1",
        f".tran 10p {nanoseconds(times.stop)} 0 {times.step * 1e12:.4g}p",
        "",
        ".control",
        "set num_threads=1",
        "run",
        wrap(["wrdata", "block.txt", *vectors]),
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", (low, high, sink_on, sink_off)


class BlockWaves:
    def __init__(self, time, vectors, supply, times):
        self.time = time
        self.vectors = vectors
        self.supply = supply
        self.times = times

    def __getitem__(self, name):
        return self.vectors[name]

    def crossing(self, name, level, direction, start, stop, which="first"):
        try:
            return crossing(self.time, self.vectors[name], level, direction, start, stop, which, name=name)
        except MeasurementError as error:
            raise WindowError(str(error)) from None

    def at(self, name, time):
        return value_at(self.time, self.vectors[name], time, name=name)


def clock_edges(waves):
    half = waves.supply / 2
    times = waves.times
    edges = {}
    for cycle in (1, 2, 3):
        edges["fall", cycle] = waves.crossing("clk", half, "fall", times.fall(cycle) - LAUNCH,
                                              times.fall(cycle) + LAUNCH)
        edges["rise", cycle] = waves.crossing("clk", half, "rise", times.rise(cycle) - LAUNCH,
                                              times.rise(cycle) + LAUNCH)
    return edges


def block_cases(times):
    """The windows and bits of each case of the terms in the block deck."""
    read = (times.fall(1) - LAUNCH, times.rise(1))
    return {
        "read1": [(read, {bit: None for bit in ONES})],
        "read0": [(read, {bit: None for bit in ZEROS})],
        "precharge": [((times.rise(1) - LAUNCH, times.fall(2)), {bit: None for bit in ONES})],
        "write": [((times.fall(3) - LAUNCH, times.rise(3)), {bit: (WRITTEN >> bit) & 1 for bit in range(BITS)})],
    }


def check_levels(waves, edges):
    """Every dout starts at its old value and settles at its new one, the ones' bitlines are
    discharged when precharge starts, and the write lands."""
    supply = waves.supply
    fall, rise = edges["fall", 1], edges["rise", 1]
    for bit in range(BITS):
        one = bit in ONES
        if (waves.at(f"dout{bit}", fall) > supply / 2) == one:
            raise MeasurementError(f"dout{bit} does not start at {int(not one)}")
        settled = waves.at(f"dout{bit}", rise)
        if (one and settled < 0.9 * supply) or (not one and settled > 0.1 * supply):
            raise WindowError(f"dout{bit} did not settle at {int(one)} before the clock rose")
    for bit in ONES:
        if waves.at(f"rbl{bit}", rise) > DISCHARGED * supply:
            raise WindowError(f"rbl{bit} is not discharged when the clock rises")
    for bit in range(BITS):
        one = (WRITTEN >> bit) & 1
        if (waves.at(f"xarray.xr{ROW}c{bit}_q", edges["rise", 3]) > supply / 2) != bool(one):
            raise MeasurementError(f"cell {bit} of row {ROW} was not written")


def read_current(waves, edges):
    """The read buffer's current averaged over the swing, from the bitlines clamped at its two ends."""
    rise = edges["rise", 1]
    start = rise - 0.25 * waves.times.phase
    stop = rise - 0.05 * waves.times.phase
    if waves.at(f"rwl{ROW}", start) < 0.99 * waves.supply:
        raise WindowError(f"rwl{ROW} is not at the supply when the read current is taken")
    currents = []
    for bit, where in CLAMPS.items():
        current = -settled_mean(waves.time, waves[f"i(vclamp{bit})"], start, stop, SETTLE_TOLERANCE,
                                name=f"read current at the {where}")
        if current <= 0:
            raise MeasurementError(f"read current {current:.3g} A at the {where} is not positive")
        currents.append(current)
    return float(np.mean(currents))


def bitline_capacitance(time, low_wave, high_wave, currents, start, stop, top, trip):
    """C_rbl from two bitlines discharged by unequal sinks.

    At equal voltage the keeper and the leakage take the same current from both, so the
    difference of the sinks over the difference of the slopes is the capacitance, bin by bin.
    """
    low, high = currents
    levels = np.linspace(top, trip, BINS + 1)
    slopes = []
    for wave, name in ((low_wave, "low sink"), (high_wave, "high sink")):
        passed = []
        for voltage in levels:
            try:
                passed.append(crossing(time, wave, voltage, "fall", start, stop, name=name))
            except MeasurementError as error:
                raise WindowError(str(error)) from None
        passed = np.array(passed)
        if np.any(np.diff(passed) <= 0):
            raise MeasurementError(f"the {name} bitline does not fall steadily")
        slopes.append(-np.diff(levels) / np.diff(passed))
    difference = slopes[1] - slopes[0]
    if np.any(difference <= 0):
        raise MeasurementError("the larger sink does not discharge its bitline faster")
    return float(np.mean((high - low) / difference))


def block_terms(waves, trip):
    signals = term_signals()
    vectors = {name: waves[node] for name, node in signals.items()}
    try:
        return terms.measure(terms.Waves(waves.time, vectors, waves.supply, trip), block_cases(waves.times))
    except MeasurementError as error:
        raise WindowError(str(error)) from None


def run_block(setup, folder, trip, keeper, times):
    level_paths, ports, array_nodes = decks.periphery(folder)
    deck, sinks = block_deck(setup, trip, keeper, times, level_paths, array_nodes, ports)
    spice.run(deck, "block", folder)
    time, vectors = spice.read_table(os.path.join(folder, "block.txt"), probes())
    waves = BlockWaves(time, vectors, setup.supply, times)

    edges = clock_edges(waves)
    check_levels(waves, edges)
    figures = block_terms(waves, trip)
    figures["i_read"] = read_current(waves, edges)
    low, high, sink_on, sink_off = sinks
    if waves.at("xp.pc_n_column", sink_on) < 0.95 * setup.supply:
        raise WindowError("precharge is still on when the sinks start")
    figures["c_rbl"] = bitline_capacitance(time, waves[f"rbl{SINKS[0]}"], waves[f"rbl{SINKS[1]}"],
                                           (low, high), sink_on, sink_off, TOP * setup.supply, trip)
    return figures


def run_window(setup, folder, step_scale, log):
    os.makedirs(folder, exist_ok=True)
    level_paths, ports, array_nodes = decks.periphery(folder)
    scale = 1.0
    for attempt in range(WINDOW_RERUNS + 1):
        phase = timeline(setup.supply, scale).phase
        try:
            return window.run(setup, folder, phase, level_paths, array_nodes, ports, step_scale)
        except window.WindowError as error:
            if attempt == WINDOW_RERUNS:
                raise MeasurementError(f"{error}, with offsets from {-window.EARLY * phase * 1e9:.3g} ns") from None
            log(f"{error}; rerun with offsets from {-2 * window.EARLY * phase * 1e9:.3g} ns")
            scale *= 2


def characterise(setup, folder, step_scale=1.0, log=print):
    """Block runs at the setup's corner; returns the model's parameters and the diagnostics."""
    os.makedirs(folder, exist_ok=True)
    trip, keeper_at_trip, keeper = run_trip(setup, folder)
    log(f"trip point {trip:.4f} V, keeper {keeper_at_trip * 1e6:.3f} uA there and {keeper * 1e6:.3f} uA "
        "over the swing")

    scale = 1.0
    for attempt in range(RERUNS + 1):
        times = timeline(setup.supply, scale, step_scale)
        try:
            block = run_block(setup, folder, trip, keeper, times)
            break
        except WindowError as error:
            if attempt == RERUNS:
                raise MeasurementError(f"{error}, with phases of {times.phase * 1e9:.3g} ns") from None
            log(f"{error}; rerun with phases of {2 * times.phase * 1e9:.3g} ns")
            scale *= 2

    setup_time, hold_time = run_window(setup, os.path.join(folder, "window"), step_scale, log)

    values = {"vdd_characterised": setup.supply, "v_trip": trip, "i_keeper": keeper * 1e6,
              "i_read": block["i_read"] * 1e6, "c_rbl": block["c_rbl"] * 1e15,
              "t_setup": setup_time * 1e9, "t_hold": hold_time * 1e9}
    for name in terms.NAMES:
        if name in parameters.NAMES:
            values[name] = block[name] * 1e9
    parameters.check(values)
    diagnostics = {
        "block_t_rbl_ns": block["t_rbl"] * 1e9,
        "block_phase_ns": times.phase * 1e9,
        "keeper_trip_ua": keeper_at_trip * 1e6,
    }
    return values, diagnostics
