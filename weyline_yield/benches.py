from . import cell, kit

OPEN_CELL = "weyline_bitcell_open"
PROBE_CELL = "weyline_bitcell_probe"
PRECHARGE = "weyline_precharge"
SENSE = "weyline_sense"

WIRE_UM = 64.0
WIRE_FF_PER_UM = 0.12
LEAKING_CELLS = 15

# sweeps run as transients this slow, so that every time point is a DC solution
SECONDS_PER_VOLT = 1.0

HOLD_POINTS = 401
WRITE_STEP = 0.005
WRITE_UNDERSHOOT = 0.1
WRITE_GAIN = 1e6
WRITE_CLAMP = 0.5
WRITE_SPILL_OHMS = 1e5
TRIP_STEP = 0.002
READ_START = 0.1e-9
READ_EDGE = 0.1e-9
READ_WINDOW = 3e-9


def control_start():
    return [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite"]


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
    for shifts in shift_rows:
        lines += alter_lines(["xcell"], devices, shifts)
        lines += [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                  f"wrdata {name}.dat v(xcell.{bitcell.qb}) v(xcell.{bitcell.q})",
                  "destroy all"]
    lines += control_end()
    return "\n".join(lines) + "\n", [f"{name}.dat"]


def write_sweep(supply):
    """Time step and stop time of the write transient, which drives the high node from just below vdd to 0."""
    return WRITE_STEP * SECONDS_PER_VOLT, (supply - WRITE_STEP) * SECONDS_PER_VOLT


def write_drive(supply, time):
    return supply - WRITE_STEP - time / SECONDS_PER_VOLT


def write_clamp(supply):
    """Lowest and highest bitline that the write servo can set."""
    return -WRITE_UNDERSHOOT - WRITE_CLAMP, supply + WRITE_CLAMP


def write_deck(name, header, netlist, bitcell, supply, shift_rows):
    """Flip point as in "SRAM Cell Optimization for Low AVT Transistors", Section 3.4.

    The high node of xone (q) and of its mirror xzero (qb) follows the drive voltage, held there by a
    servo that moves the falling bitline, while WWL and the other bitline stay at vdd. Each row is
    then the one bitline voltage at which the cell rests with its node at that level, and the
    flip is where this curve turns back up or the nodes cross, so no row depends on the state
    that the simulator happened to find before it.
    """
    lines = deck_start("weyline write flip point", header, netlist)
    step, stop = write_sweep(supply)
    lowest, highest = write_clamp(supply)
    lines += [cell.probe_cell(bitcell, PROBE_CELL),
              f"vsupply vdd 0 {supply}",
              f"vdrive drive 0 pwl(0 {supply - WRITE_STEP} {stop:.6e} 0)",
              f"xone vdd 0 one_wbl vdd vdd vdd 0 one_q one_qb {PROBE_CELL}",
              f"xzero vdd 0 vdd zero_wblb vdd vdd 0 zero_q zero_qb {PROBE_CELL}"]
    # the bitline is clamped a little beyond the sweep, and the rest of the servo output goes into the
    # node as a current, so the node stays on the drive and the solution unique. Rows at the clamp are
    # no rest point of the cell.
    for bitline, held in (("one_wbl", "one_q"), ("zero_wblb", "zero_qb")):
        servo = f"{WRITE_GAIN:g} * (v(drive) - v({held}))"
        lines += [f"b{bitline} {bitline} 0 v = min(max({servo}, {lowest:g}), {highest:g})",
                  f"b{held} 0 {held} i = ({servo} - v({bitline})) / {WRITE_SPILL_OHMS:g}"]
    devices = bitcell.core()
    instances = ["xone", "xzero"]
    lines += control_start() + read_bases(instances, devices)
    for shifts in shift_rows:
        lines += alter_lines(instances, devices, shifts)
        lines += [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                  f"wrdata {name}.dat v(one_q) v(one_qb) v(one_wbl) v(zero_qb) v(zero_q) v(zero_wblb)",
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


def read_deck(name, header, netlist, bitcell, supply, shift_rows, window=READ_WINDOW):
    """The cell under test reads a 1 against the keeper, 15 cells holding 1 and the wire."""
    lines = deck_start("weyline read discharge", header, netlist)
    model = bitcell.subcircuit.name
    wire = WIRE_UM * WIRE_FF_PER_UM
    lines += [f"vsupply vdd 0 {supply}",
              f"vprecharge pc_n 0 {supply}",
              "vkeeper keeper_gate 0 0",
              f"venable rd_en 0 {supply}",
              f"vread rwl 0 pwl(0 0 {READ_START:.4e} 0 {READ_START + READ_EDGE:.4e} {supply})",
              f"vbitline bitline 0 {supply}",
              f"cwire rbl 0 {wire:.4f}f",
              f"xprecharge rbl pc_n keeper_gate vdd 0 {PRECHARGE}",
              f"xsense rbl rd_en dout sense_node vdd 0 {SENSE}",
              f"xcell 0 rwl bitline bitline rbl vdd 0 {model}"]
    holders = ["xcell"] + [f"xleak{index}" for index in range(1, LEAKING_CELLS + 1)]
    lines += [f"{holder} 0 0 bitline bitline rbl vdd 0 {model}" for holder in holders[1:]]
    lines += [f".ic v({holder}.{bitcell.q})={supply} v({holder}.{bitcell.qb})=0" for holder in holders]

    devices = bitcell.read()
    outputs = []
    lines += control_start() + read_bases(["xcell"], devices)
    for index, shifts in enumerate(shift_rows):
        outputs.append(f"{name}_{index}.dat")
        lines += alter_lines(["xcell"], devices, shifts)
        lines += [f"tran 2p {READ_START + window:.4e} 0 10p",
                  f"wrdata {outputs[-1]} v(rwl) v(rbl)",
                  "destroy all"]
    lines += control_end()
    return "\n".join(lines) + "\n", outputs
