from . import cell, kit

OPEN_CELL = "weyline_bitcell_open"
PROBE_CELL = "weyline_bitcell_probe"
PRECHARGE = "weyline_precharge"
SENSE = "weyline_sense"
ROW_DRIVER = "weyline_row_driver"

# wire capacitance of the heaviest read bitline (a low-byte column, under the metal3 of the
# wwl_hi lines) and the heaviest read wordline in the extraction of the drawn array
RBL_WIRE_FF = 13.59
RWL_WIRE_FF_DRAWN = 26.2
LEAKING_CELLS = 15
ROW_CELLS = 16
# the drawn read wordline in two sections, with the row's cells at its far end
RWL_WIRE_OHM = (36.0, 36.0)
RWL_WIRE_FF = (RWL_WIRE_FF_DRAWN / 4, RWL_WIRE_FF_DRAWN / 2, RWL_WIRE_FF_DRAWN / 4)
# every edge that a deck drives comes through this, as the macro benches drive their inputs
SOURCE_OHM = 500

# sweeps run as transients this slow, so that every time point is a DC solution
SECONDS_PER_VOLT = 1.0

# every transient and sweep stops here, about five times the longest good run (a read at Vmin)
POINT_LIMIT = 5000

HOLD_POINTS = 401
WRITE_STEP = 0.01
WRITE_FINE_STEP = 0.00025
# a coarse step can jump to the flipped state up to a step before the fold, so the fine window
# reaches well over a step below the last coarse point that held
WRITE_ABOVE = 0.002
WRITE_WINDOW = 0.016
WRITE_PASSES = 6
WRITE_UNDERSHOOT = 0.1
SETTLE_STEPS = 5
# each approach step halves the distance to the window, so no step is longer than what remains
APPROACH_STEPS = 12
TRIP_STEP = 0.002
READ_START = 0.1e-9
READ_EDGE = 0.1e-9
READ_WINDOW = 3e-9
READ_STEP = 20e-12
# a long window at a low supply coarsens the step, to stay clear of the point limit
READ_WINDOW_STEPS = 400


def control_start():
    return [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite", f"stop after {POINT_LIMIT}"]


def point_start(index):
    return [f"echo weyline point {index}"]


def bounded_tran(arguments):
    """A transient that ends the run when it reaches the point limit, instead of going on to the next point."""
    return [f"tran {arguments}", f"if length(time) ge {POINT_LIMIT}", "quit", "end"]


def control_end():
    return ["echo weyline run complete", "quit", ".endc", ".end"]


def device_path(instance, device):
    return f"@m.{instance}.{device.name}.m{device.model}[delvto]"


def base_name(instance, index):
    return f"base_{instance}_{index}"


def read_bases(instances, devices):
    """Keep each device's corner threshold term, so that a shift adds to it."""
    return [f"let {base_name(instance, index)} = {device_path(instance, device)}"
            for instance in instances for index, device in enumerate(devices)]


def alter_lines(instances, devices, shifts):
    lines = []
    for instance in instances:
        for index, (device, shift) in enumerate(zip(devices, shifts)):
            # a positive shift weakens the device, and a pfet threshold is negative in the model
            signed = -shift if device.model == kit.PFET else shift
            lines.append(f"alter {device_path(instance, device)} = {base_name(instance, index)} + {signed:.6e}")
    return lines


def deck_start(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


def hold_step(supply):
    return supply / (HOLD_POINTS - 1)


def hold_sweep(supply):
    """Time step and stop time of the hold transient, whose inverter inputs rise from 0 to vdd."""
    return hold_step(supply) * SECONDS_PER_VOLT, supply * SECONDS_PER_VOLT


def hold_input(time):
    return time / SECONDS_PER_VOLT


def hold_deck(name, header, netlist, bitcell, open_text, supply, shift_rows):
    # a ramp rather than .dc, because ngbehavior=hs solves every .dc point from scratch
    lines = deck_start("weyline hold butterfly", header, netlist)
    step, stop = hold_sweep(supply)
    lines += [open_text,
              f"vsupply vdd 0 {supply}",
              f"vbitline bitline 0 {supply}",
              f"vsweep sweep 0 pwl(0 0 {stop:.6e} {supply})",
              f"xcell 0 0 bitline bitline bitline vdd 0 sweep sweep {OPEN_CELL}"]
    devices = bitcell.core()
    lines += control_start() + read_bases(["xcell"], devices)
    for index, shifts in enumerate(shift_rows):
        lines += point_start(index) + alter_lines(["xcell"], devices, shifts)
        lines += bounded_tran(f"{step:.6e} {stop:.6e} 0 {step:.6e}")
        lines += [f"wrdata {name}.dat v(xcell.{bitcell.qb}) v(xcell.{bitcell.q})", "destroy all"]
    lines += control_end()
    return "\n".join(lines) + "\n", [f"{name}.dat"]


def write_sweep(supply, fine):
    """Time step, start of the measured ramp and stop time of a write transient."""
    volts = WRITE_FINE_STEP if fine else WRITE_STEP
    step = volts * SECONDS_PER_VOLT
    start = (SETTLE_STEPS + (APPROACH_STEPS + 1 if fine else 0)) * step
    span = WRITE_WINDOW if fine else supply + WRITE_UNDERSHOOT
    return step, start, start + span * SECONDS_PER_VOLT


def write_bitline(supply, fine, top):
    """Corners of the falling bitline, which waits at the supply while the cell settles.

    A fine sweep without a top keeps the bitline at the supply.
    """
    step, start, stop = write_sweep(supply, fine)
    if top is None:
        return f"0 {supply:.9e} {stop:.9e} {supply:.9e}"
    settle = SETTLE_STEPS * step
    corners = [(0.0, supply), (settle, supply)]
    if fine:
        corners += [(settle + index * step, top + (supply - top) / 2 ** index)
                    for index in range(1, APPROACH_STEPS + 1)]
        corners.append((start, top))
    corners.append((stop, top - (stop - start) / SECONDS_PER_VOLT))
    return " ".join(f"{time:.9e} {level:.9e}" for time, level in corners)


def write_deck(name, header, netlist, bitcell, supply, shift_rows, tops=None):
    """Flip point as in "SRAM Cell Optimization for Low AVT Transistors", Section 3.4.

    With WWL and both bitlines at vdd, xone starts at 1 and xzero at 0, then xone's WBL and xzero's
    WBLB fall slowly. Without tops, they sweep from vdd to below 0 in coarse steps. With tops, a
    pair for each row, they come down to their top in steps that halve and then sweep a short
    window in fine steps, or stay at vdd when their top is None.
    """
    fine = tops is not None
    lines = deck_start("weyline write flip point", header, netlist)
    step, _, stop = write_sweep(supply, fine)
    first = tops[0] if fine else (supply, supply)
    lines += [cell.probe_cell(bitcell, PROBE_CELL),
              f"vsupply vdd 0 {supply}",
              f"vone_wbl one_wbl 0 pwl({write_bitline(supply, fine, first[0])})",
              f"vzero_wblb zero_wblb 0 pwl({write_bitline(supply, fine, first[1])})",
              f"xone vdd 0 one_wbl vdd vdd vdd 0 one_q one_qb {PROBE_CELL}",
              f"xzero vdd 0 vdd zero_wblb vdd vdd 0 zero_q zero_qb {PROBE_CELL}",
              # the start state is set at the operating point, because a bitline cannot write it
              # through a badly weakened access device
              f".ic v(one_q)={supply} v(one_qb)=0 v(zero_q)=0 v(zero_qb)={supply}"]
    devices = bitcell.core()
    instances = ["xone", "xzero"]
    lines += control_start() + read_bases(instances, devices)
    for index, shifts in enumerate(shift_rows):
        lines += point_start(index) + alter_lines(instances, devices, shifts)
        if fine:
            for source, top in zip(("vone_wbl", "vzero_wblb"), tops[index]):
                lines.append(f"alter @{source}[pwl] = [ {write_bitline(supply, fine, top)} ]")
        lines += bounded_tran(f"{step:.6e} {stop:.6e} 0 {step:.6e}")
        lines += [f"wrdata {name}.dat v(one_wbl) v(one_q) v(one_qb) v(zero_wblb) v(zero_qb) v(zero_q)",
                  "destroy all"]
    lines += control_end()
    return "\n".join(lines) + "\n", [f"{name}.dat"]


def trip_deck(name, header, netlist, supply):
    """The sense input falls from vdd to 0 with the sense stage enabled."""
    lines = deck_start("weyline sense trip point", header, netlist)
    lines += [f"vsupply vdd 0 {supply}",
              f"venable rd_en 0 {supply}",
              f"vtrip trip_in 0 {supply}",
              f"xtrip trip_in rd_en trip_dout trip_node vdd 0 {SENSE}"]
    lines += control_start()
    lines += [f"dc vtrip {supply} 0 {-TRIP_STEP}", f"wrdata {name}.dat v(trip_node)", "destroy all"]
    lines += control_end()
    return "\n".join(lines) + "\n", [f"{name}.dat"]


def read_wordline(enable):
    """The row driver of a selected row, fired by enable, and its drawn read wordline."""
    return [f"xrow 0 0 {enable} 0 0 rwl_drive row_wwl_lo row_wwl_hi vdd 0 {ROW_DRIVER}",
            f"rrwl1 rwl_drive rwl_mid {RWL_WIRE_OHM[0]}",
            f"rrwl2 rwl_mid rwl {RWL_WIRE_OHM[1]}",
            f"crwl1 rwl_drive 0 {RWL_WIRE_FF[0]}f",
            f"crwl2 rwl_mid 0 {RWL_WIRE_FF[1]}f",
            f"crwl3 rwl 0 {RWL_WIRE_FF[2]}f"]


def read_step(window):
    return max(READ_STEP, window / READ_WINDOW_STEPS)


def read_deck(name, header, netlist, bitcell, supply, shift_rows, window=READ_WINDOW):
    """The cell under test reads a 1 against the keeper, 15 leaking cells and the wire."""
    lines = deck_start("weyline read discharge", header, netlist)
    model = bitcell.subcircuit.name
    wire = RBL_WIRE_FF
    lines += [f"vsupply vdd 0 {supply}",
              f"vprecharge pc_n 0 {supply}",
              "vkeeper keeper_gate 0 0",
              f"venable rd_en 0 {supply}",
              f"vread row_enable_source 0 pwl(0 0 {READ_START:.4e} 0 {READ_START + READ_EDGE:.4e} {supply})",
              f"rread row_enable_source row_enable {SOURCE_OHM}",
              f"vbitline bitline 0 {supply}",
              f"cwire rbl 0 {wire:.4f}f",
              f"xprecharge rbl pc_n keeper_gate vdd 0 {PRECHARGE}",
              f"xsense rbl rd_en dout sense_node vdd 0 {SENSE}",
              f"xcell 0 rwl bitline bitline rbl vdd 0 {model}"]
    lines += read_wordline("row_enable")
    holders = ["xcell"] + [f"xleak{index}" for index in range(1, LEAKING_CELLS + 1)]
    lines += [f"{holder} 0 0 bitline bitline rbl vdd 0 {model}" for holder in holders[1:]]
    lines.append(f".ic v(xcell.{bitcell.q})={supply} v(xcell.{bitcell.qb})=0")
    # the other cells store 0, because a stored 1 turns on their read buffers and helps rbl fall
    lines += [f".ic v({holder}.{bitcell.q})=0 v({holder}.{bitcell.qb})={supply}" for holder in holders[1:]]

    # the rest of the row loads rwl, storing 1 so that every read select forms its channel
    neighbours = [f"xrow_cell{index}" for index in range(1, ROW_CELLS)]
    lines += [f"{neighbour} 0 rwl bitline bitline vdd vdd 0 {model}" for neighbour in neighbours]
    lines += [f".ic v({neighbour}.{bitcell.q})={supply} v({neighbour}.{bitcell.qb})=0" for neighbour in neighbours]

    devices = bitcell.read()
    outputs = []
    lines += control_start() + read_bases(["xcell"], devices)
    for index, shifts in enumerate(shift_rows):
        outputs.append(f"{name}_{index}.dat")
        lines += point_start(index) + alter_lines(["xcell"], devices, shifts)
        lines += bounded_tran(f"2p {READ_START + window:.4e} 0 {read_step(window):.4e}")
        lines += [f"wrdata {outputs[-1]} v(rwl) v(rbl)", "destroy all"]
    lines += control_end()
    return "\n".join(lines) + "\n", outputs


# read path timing
REFERENCE_SUPPLY = 1.2
RBL_BUDGET = 1.5e-9
# an inv_1 input and its 20 fF wire, as the benches load dout
DOUT_LOAD_FF = 22.0
TIMING_START = 0.2e-9
TIMING_EDGE = 0.1e-9
# rbl falls at 1.2 V/ns at 1.2 V, between a nominal cell at tt and a cell that just meets its budget
RBL_RAMP = 1.0e-9
TIMING_STEP = 20e-12
TIMING_WINDOW = 40e-9


def timing_stop():
    return TIMING_START + TIMING_WINDOW


def timing_deck(name, header, netlist, bitcell, supplies):
    """Row driver and sense stage at each supply in turn, with the sense trip point before each transient.

    The edges are unit ramps times v(vdd), so that only the supply source changes between supplies.
    """
    lines = deck_start("weyline read path timing", header, netlist)
    model = bitcell.subcircuit.name
    end = TIMING_START + TIMING_EDGE
    lines += [f"vsupply vdd 0 {supplies[0]}",
              f"vstep step 0 pwl(0 0 {TIMING_START:.4e} 0 {end:.4e} 1)",
              f"vfall fall 0 pwl(0 1 {TIMING_START:.4e} 1 {TIMING_START + RBL_RAMP:.4e} 0)",
              "brd_en rd_en_source 0 v=v(vdd)*v(step)",
              f"rrd_en rd_en_source rd_en {SOURCE_OHM}",
              "bsense_rbl sense_source 0 v=v(vdd)*v(fall)",
              f"rsense_rbl sense_source sense_rbl {SOURCE_OHM}"]

    # row driver and its loaded read wordline
    lines += read_wordline("rd_en")
    # the row's cells are written to 1, so every read select forms its channel as rwl rises
    lines += [f"xrow_cell{index} vdd rwl vdd 0 vdd vdd 0 {model}" for index in range(ROW_CELLS)]

    # sense stage with its keeper gate, the read bitline's wire and cells, and the dout load
    lines += [f"cwire sense_rbl 0 {RBL_WIRE_FF:.4f}f"]
    lines += [f"xbit_cell{index} 0 0 vdd vdd sense_rbl vdd 0 {model}" for index in range(LEAKING_CELLS + 1)]
    lines += [f".ic v(xbit_cell{index}.{bitcell.q})=0" for index in range(LEAKING_CELLS + 1)]
    lines += [f"xsense sense_rbl vdd dout sense_node vdd 0 {SENSE}",
              f"xkeeper sense_rbl vdd sense_node vdd 0 {PRECHARGE}",
              f"cdout dout 0 {DOUT_LOAD_FF}f",
              f"vtrip trip_in 0 {supplies[0]}",
              f"xtrip trip_in vdd trip_dout trip_node vdd 0 {SENSE}"]

    lines += control_start()
    outputs = []
    for index, supply in enumerate(supplies):
        trip, wave = f"{name}_trip_{index}.dat", f"{name}_{index}.dat"
        outputs += [trip, wave]
        lines += point_start(index)
        lines += [f"alter vsupply dc = {supply}", f"alter vtrip dc = {supply}",
                  f"dc vtrip {supply} 0 {-TRIP_STEP}", f"wrdata {trip} v(trip_node)", "destroy all"]
        lines += bounded_tran(f"{TIMING_STEP:.4e} {timing_stop():.4e} 0 {TIMING_STEP:.4e}")
        lines += [f"wrdata {wave} v(rd_en) v(rwl) v(sense_rbl) v(dout)", "destroy all"]
    lines += control_end()
    return "\n".join(lines) + "\n", outputs
