import os
from dataclasses import dataclass

import numpy as np

from . import netlists, parameters, spice
from .waves import MeasurementError, crossing, settled_mean, value_at

BITS = 16
ROW = 15

# columns of the far row in the block deck: read 1 after 0, read 0 after 1,
# the two current sinks that measure C_rbl, and the clamped bitline whose
# current is i_read
ONES = tuple(range(8))
ZEROS = (8, 9, 10, 11, 15)
SINKS = (12, 13)
CLAMP = 14
STORED = sum(1 << bit for bit in ONES + (CLAMP,))

LOAD_CAPACITANCE = 20e-15
SOURCE_OHM = 500
EDGE = 0.2e-9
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
PRECHARGED = 0.9

# t_row ends with RWL at 0.9 vdd rather than half supply, because the RBL
# fall that follows is taken at the full read current, which needs RWL up
WORDLINE_ON = 0.9
SETTLE_TOLERANCE = 0.01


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


def nanoseconds(seconds):
    return f"{seconds * 1e9:.4f}n"


def includes(setup, *paths):
    lines = [f".include {setup.header}", f".include {setup.netlist}",
             f".include {netlists.standard_cells()}"]
    lines += [f".include {path}" for path in paths]
    return "\n".join(lines)


def dout_load(bit):
    return (f"xload{bit} dout{bit} vss vss vload vload load{bit} sky130_fd_sc_hd__inv_1\n"
            f"cwire{bit} dout{bit} vss {LOAD_CAPACITANCE:g}")


def source(name, steps, driven=True):
    """Piecewise-linear input; steps are (time, level) pairs, each reached after one edge."""
    points = [(0.0, steps[0][1])]
    previous = steps[0][1]
    for time, level in steps[1:]:
        if level == previous:
            continue
        points += [(time, previous), (time + EDGE, level)]
        previous = level
    pin = f"{name}_source" if driven else name
    card = [f"v{name}", pin, "0", "pwl("] + [f"{nanoseconds(time)} {level}" for time, level in points] + [")"]
    lines = [netlists.wrap(card)]
    if driven:
        lines.append(f"r{name} {pin} {name} {SOURCE_OHM}")
    return "\n".join(lines)


def level(bit):
    return "{vdd}" if bit else "0"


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
    """Sense trip point, where sn crosses half supply, and the keeper current there."""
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
    return float(trip), current


def run_trip(setup, folder):
    spice.run(trip_deck(setup), "trip", folder)
    sweep, vectors = spice.read_table(os.path.join(folder, "trip.txt"), ["sn", "keeper"])
    return trip_point(sweep, vectors["sn"], vectors["keeper"], setup.supply)


# block deck: periphery and the extracted array

def probes():
    names = ["clk", "xp.wl_en", "xp.rd_en_column", "xp.pc_n_column", f"rwl{ROW}"]
    names += [f"rbl{bit}" for bit in range(BITS) if bit != CLAMP]
    names += [f"dout{bit}" for bit in range(BITS)]
    for bit in range(BITS):
        names += [f"xarray.xr{ROW}c{bit}_q", f"xarray.xr{ROW}c{bit}_qb"]
    return names


def sink_currents(supply, trip, keeper, phase):
    low = CAPACITANCE_GUESS * (supply - trip) / (SINK_TIME * phase) + keeper
    return low, 2 * low


def block_deck(setup, trip, keeper, times, level_paths, array_nodes, ports):
    supply = setup.supply
    rise1, fall2, rise2 = times.rise(1), times.fall(2), times.rise(2)
    clock = [(0.0, "{vdd}")]
    for cycle in (1, 2, 3):
        clock += [(times.fall(cycle), "0"), (times.rise(cycle), "{vdd}")]
    written = ~STORED & 0xffff
    inputs = {
        "en": [(0.0, "{vdd}"), (rise1 + LAUNCH, "0"), (rise2 + LAUNCH, "{vdd}")],
        "we": [(0.0, "0"), (rise2 + LAUNCH, "{vdd}")],
    }
    for bit in range(4):
        inputs[f"addr{bit}"] = [(0.0, level((ROW >> bit) & 1))]
    for bit in range(BITS):
        inputs[f"din{bit}"] = [(0.0, "0"), (rise2 + LAUNCH, level((written >> bit) & 1))]

    # the array's side of the clamped bitline is held at the trip point, and
    # the column's side is left on a node of its own
    connection = {node: node for node in array_nodes}
    connection[f"rbl{CLAMP}"] = f"rbl{CLAMP}_column"
    extra = [node for node in array_nodes if node not in ports]
    periphery_card = ["xp", *ports, *[connection[node] for node in extra], netlists.PERIPHERY]
    array_card = ["xarray", *array_nodes, "weyline_array"]

    low, high = sink_currents(supply, trip, keeper, times.phase)
    sink_on = fall2 + 0.25 * times.phase
    sink_off = rise2 - 0.05 * times.phase
    floor = 0.5 * trip

    stored = []
    for bit in range(BITS):
        one = (STORED >> bit) & 1
        stored.append(f"v(xarray.xr{ROW}c{bit}_q)={level(one)}")
        stored.append(f"v(xp.xcolumn.xsense{bit}.held_n)={level(bit in ONES)}")
    names = probes()
    vectors = [f"v({name})" for name in names] + ["i(vclamp)"]

    lines = [
        "weyline model: control, decoder and column with the extracted array",
        includes(setup, *level_paths),
        "",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vload vload 0 {vdd}",
        "",
        "* inputs through the bench's source resistance",
        source("clk", clock),
    ]
    lines += [source(name, steps) for name, steps in inputs.items()]
    lines += [
        "",
        netlists.wrap(periphery_card),
        netlists.wrap(array_card),
    ]
    lines += [dout_load(bit) for bit in range(BITS)]
    lines += [
        "",
        f"vclamp rbl{CLAMP} 0 {trip:.6g}",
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
        "* far row stored, and each dout starting at the value it will not read",
        netlists.wrap([".ic", *stored]),
        netlists.wrap([".save", *vectors]),
        ".option klu bypass=1",
        f".tran 10p {nanoseconds(times.stop)} 0 {times.step * 1e12:.4g}p",
        "",
        ".control",
        "set num_threads=1",
        "run",
        netlists.wrap(["wrdata", "block.txt", *vectors]),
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


def read_figures(waves, edges, trip):
    supply = waves.supply
    half = supply / 2
    fall, rise = edges["fall", 1], edges["rise", 1]
    figures = {}

    word_line = waves.crossing("xp.wl_en", half, "rise", fall, rise)
    read_enable = waves.crossing("xp.rd_en_column", half, "rise", fall, rise)
    row = waves.crossing(f"rwl{ROW}", WORDLINE_ON * supply, "rise", fall, rise)
    figures["t_clk_wl"] = word_line - fall
    figures["t_clk_rd"] = read_enable - fall
    figures["t_row"] = row - word_line

    # ones: RBL falls through the trip point, then dout rises
    sense, bitline, access = [], [], []
    for bit in ONES:
        if waves.at(f"dout{bit}", fall) > half:
            raise MeasurementError(f"dout{bit} does not start low")
        tripped = waves.crossing(f"rbl{bit}", trip, "fall", row, rise)
        output = waves.crossing(f"dout{bit}", half, "rise", tripped, rise, which="last")
        sense.append(output - tripped)
        bitline.append(tripped - row)
        access.append(output - fall)
    figures["t_sense"] = max(sense)
    figures["block_t_rbl"] = max(bitline)
    figures["block_access1"] = max(access)

    # zeros: the opening latch takes dout down; the hold is the earliest move
    latch, hold, access = [], [], []
    for bit in ZEROS + SINKS + (CLAMP,):
        if waves.at(f"dout{bit}", fall) < half:
            raise MeasurementError(f"dout{bit} does not start high")
        moved = waves.crossing(f"dout{bit}", PRECHARGED * supply, "fall", fall, rise)
        output = waves.crossing(f"dout{bit}", half, "fall", fall, rise, which="last")
        latch.append(output - read_enable)
        hold.append(moved - fall)
        access.append(output - fall)
        if waves.at(f"dout{bit}", rise) > 0.1 * supply:
            raise WindowError(f"dout{bit} did not settle at 0 before the clock rose")
    figures["t_latch"] = max(latch)
    figures["t_out_hold"] = min(hold)
    figures["block_access0"] = max(access)

    for bit in ONES:
        if waves.at(f"dout{bit}", rise) < 0.9 * supply:
            raise WindowError(f"dout{bit} did not settle at 1 before the clock rose")
    return figures


def read_current(waves, edges):
    rise = edges["rise", 1]
    start = rise - 0.25 * waves.times.phase
    stop = rise - 0.05 * waves.times.phase
    if waves.at(f"rwl{ROW}", start) < 0.99 * waves.supply:
        raise WindowError(f"rwl{ROW} is not at the supply when the read current is taken")
    current = -settled_mean(waves.time, waves["i(vclamp)"], start, stop, SETTLE_TOLERANCE,
                            name="read current")
    if current <= 0:
        raise MeasurementError(f"read current {current:.3g} A is not positive")
    return current


def precharge_time(waves, edges):
    supply = waves.supply
    rise, fall = edges["rise", 1], edges["fall", 2]
    times = []
    for bit in ONES:
        if waves.at(f"rbl{bit}", rise) > DISCHARGED * supply:
            raise WindowError(f"rbl{bit} is not discharged when the clock rises")
        recovered = waves.crossing(f"rbl{bit}", PRECHARGED * supply, "rise", rise, fall)
        times.append(recovered - rise)
    return max(times)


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


def write_time(waves, edges):
    half = waves.supply / 2
    fall, rise = edges["fall", 3], edges["rise", 3]
    written = ~STORED & 0xffff
    flips = []
    for bit in range(BITS):
        q, qb = f"xarray.xr{ROW}c{bit}_q", f"xarray.xr{ROW}c{bit}_qb"
        one = (written >> bit) & 1
        q_time = waves.crossing(q, half, "rise" if one else "fall", fall, rise)
        qb_time = waves.crossing(qb, half, "fall" if one else "rise", fall, rise)
        flips.append(max(q_time, qb_time) - fall)
        if (waves.at(q, rise) > half) != bool(one):
            raise MeasurementError(f"cell {bit} of row {ROW} was not written")
    return max(flips)


def run_block(setup, folder, trip, keeper, times):
    text = netlists.project_file("netlist", "weyline.sp")
    with open(text) as handle:
        subckt, ports, array_nodes = netlists.periphery(handle.read())
    periphery_path = os.path.join(folder, "periphery.sp")
    with open(periphery_path, "w") as handle:
        handle.write(subckt)
    levels = [netlists.project_file("netlist", name) for name in netlists.LEVELS[1:]]
    deck, sinks = block_deck(setup, trip, keeper, times, levels + [periphery_path], array_nodes, ports)
    spice.run(deck, "block", folder)
    names = probes() + ["i(vclamp)"]
    time, vectors = spice.read_table(os.path.join(folder, "block.txt"), names)
    waves = BlockWaves(time, vectors, setup.supply, times)

    edges = clock_edges(waves)
    figures = read_figures(waves, edges, trip)
    figures["i_read"] = read_current(waves, edges)
    figures["t_precharge"] = precharge_time(waves, edges)
    low, high, sink_on, sink_off = sinks
    if waves.at("xp.pc_n_column", sink_on) < 0.95 * setup.supply:
        raise WindowError("precharge is still on when the sinks start")
    figures["c_rbl"] = bitline_capacitance(time, waves[f"rbl{SINKS[0]}"], waves[f"rbl{SINKS[1]}"],
                                           (low, high), sink_on, sink_off, TOP * setup.supply, trip)
    figures["t_write"] = write_time(waves, edges)
    return figures


def characterise(setup, folder, step_scale=1.0, log=print):
    """Block runs at the setup's corner; returns the model's parameters and the diagnostics."""
    os.makedirs(folder, exist_ok=True)
    trip, keeper = run_trip(setup, folder)
    log(f"trip point {trip:.4f} V, keeper {keeper * 1e6:.3f} uA")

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

    values = {
        "vdd_characterised": setup.supply,
        "t_clk_wl": block["t_clk_wl"] * 1e9,
        "t_row": block["t_row"] * 1e9,
        "c_rbl": block["c_rbl"] * 1e15,
        "v_trip": trip,
        "i_read": block["i_read"] * 1e6,
        "i_keeper": keeper * 1e6,
        "t_sense": block["t_sense"] * 1e9,
        "t_clk_rd": block["t_clk_rd"] * 1e9,
        "t_latch": block["t_latch"] * 1e9,
        "t_out_hold": block["t_out_hold"] * 1e9,
        "t_write": block["t_write"] * 1e9,
        "t_precharge": block["t_precharge"] * 1e9,
    }
    parameters.check(values)
    diagnostics = {
        "block_t_rbl_ns": block["block_t_rbl"] * 1e9,
        "block_access1_ns": block["block_access1"] * 1e9,
        "block_access0_ns": block["block_access0"] * 1e9,
        "block_phase_ns": times.phase * 1e9,
    }
    return values, diagnostics
