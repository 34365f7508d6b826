import os

from . import netlists

LOAD_CAPACITANCE = 20e-15
SOURCE_OHM = 500
EDGE = 0.2e-9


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


def opening(title, setup, level_paths, clock):
    """A block deck's first lines: title, includes, supplies and the clock source."""
    return [
        f"weyline model: {title}",
        includes(setup, *level_paths),
        "",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vload vload 0 {vdd}",
        "",
        "* inputs through the bench's source resistance",
        source("clk", clock),
    ]


def level(bit):
    return "{vdd}" if bit else "0"


def periphery(folder):
    """The macro's periphery as a subcircuit in folder, with the level netlists below it.

    Returns the paths to include, the macro's ports and the array instance's nodes.
    """
    with open(netlists.project_file("netlist", "weyline.sp")) as handle:
        subckt, ports, array_nodes = netlists.periphery(handle.read())
    path = os.path.join(folder, "periphery.sp")
    with open(path, "w") as handle:
        handle.write(subckt)
    levels = [netlists.project_file("netlist", name) for name in netlists.LEVELS[1:]]
    return levels + [path], ports, array_nodes
