import os

from . import netlists, spice, waves
from .waves import MeasurementError, value_at

BITS = 16
STIMULUS = ("benches", "stimulus", "read_access.sp")
VECTORS = ["clk", "vdd"] + [f"dout{bit}" for bit in range(BITS)]


def deck(setup, stop):
    levels = [netlists.project_file("netlist", name) for name in netlists.LEVELS]
    macro = netlists.project_file("benches", "macro.inc")
    stimulus = netlists.project_file(*STIMULUS)
    lines = [
        "weyline model: transistor read access, far row, 1 after 0, 1 after 1 and 0 after 1",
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
        "* the step bound and options of the sign-off read_access deck, to the end of the stimulus",
        ".option klu bypass=1",
        f".tran 10p {stop * 1e9:.6g}n 0 150p",
        "",
        ".control",
        "set num_threads=1",
        "run",
        netlists.wrap(["wrdata", "transistor.txt", *(f"v({name})" for name in VECTORS)]),
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(setup, folder, stop):
    return spice.run(deck(setup, stop), "transistor", folder)


def measure(folder, period):
    """Worst access of a 1 and of a 0 over every bit, and the notes on bits not timed."""
    time, vectors = spice.read_table(os.path.join(folder, "transistor.txt"), VECTORS)
    supply = value_at(time, vectors["vdd"], 1e-9, name="vdd")
    if supply <= 0:
        raise MeasurementError(f"supply {supply:g} V at 1 ns")
    outputs = [vectors[f"dout{bit}"] for bit in range(BITS)]
    delays, notes = waves.access_times(time, vectors["clk"], outputs, supply, period)
    return waves.worst_by_level(delays), delays, notes
