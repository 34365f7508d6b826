import os
import re
import resource
import sys

from . import benches, cell, curves, netlist, sampler, spice, timing
from .modes import MODES, Setup

USAGE = "usage: python3 -m weyline_yield factorial|vmin"
VMIN_SUPPLIES = (0.8, 0.9, 1.0)
VMIN_READ_WINDOW = 10e-9
# twice the budget, so that a read which stalls is known to fail by a whole budget
VMIN_WINDOW_PER_BUDGET = 2.0
SHOWN = {"hold": (1e3, "mV"), "write": (1e3, "mV"), "read": (1e9, "ns")}


class UsageError(Exception):
    pass


def required(environ, name):
    value = environ.get(name, "").strip()
    if not value:
        raise UsageError(f"{name} is not set")
    return value


def header_parameter(path, name):
    """The last value that the header gives the parameter, as the simulator takes it."""
    value = None
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", line, re.IGNORECASE)
            if match:
                value = float(match.group(1))
    return value


def setup_from(environ):
    header = os.path.abspath(required(environ, "SIGNOFF_HEADER"))
    netlist_path = os.path.abspath(required(environ, "SIGNOFF_NETLIST"))
    folder = os.path.abspath(required(environ, "SIGNOFF_DIR"))
    for path in (header, netlist_path):
        if not os.path.isfile(path):
            raise UsageError(f"{path} does not exist")
    os.makedirs(folder, exist_ok=True)

    # the factorial points are the mismatch, so a random draw on top of them would spoil every figure
    if header_parameter(header, "MC_MM_SWITCH"):
        raise UsageError(f"{header} switches on random mismatch (MC_MM_SWITCH)")

    from_header = header_parameter(header, "vdd")
    text = environ.get("SIGNOFF_VDD", "").strip()
    if text:
        try:
            supply = float(text)
        except ValueError:
            raise UsageError(f"SIGNOFF_VDD={text} is not a number") from None
        if from_header is not None and abs(from_header - supply) > 1e-6:
            raise UsageError(f"SIGNOFF_VDD={supply} disagrees with vdd={from_header} in {header}")
    elif from_header is not None:
        supply = from_header
    else:
        raise UsageError(f"neither SIGNOFF_VDD nor {header} gives the supply")
    if not 0 < supply < 2.0:
        raise UsageError(f"supply {supply} V is outside the range of the devices")

    subcircuits = netlist.read_subcircuits(netlist_path)
    for name in (cell.CELL, benches.PRECHARGE, benches.SENSE, benches.ROW_DRIVER):
        if name not in subcircuits:
            raise netlist.NetlistError(f"{netlist_path} holds no subcircuit {name}")
    bitcell = cell.identify(subcircuits[cell.CELL])
    return Setup(header=header, netlist=netlist_path, folder=folder, supply=supply, bitcell=bitcell)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def factorial_command(environ):
    setup = setup_from(environ)
    context = ", ".join(f"{key} {environ.get('SIGNOFF_' + key.upper(), '?')}"
                        for key in ("corner", "process", "temp"))
    print(f"factorial sampler at {context}, supply {setup.supply:g} V", file=sys.stderr)
    figures, notes = sampler.factorial([mode(setup) for mode in MODES])
    for note in notes + setup.notes:
        print(note, file=sys.stderr)
    print_figures(figures)


def vmin_command(environ):
    base = setup_from(environ)
    radius = sampler.target_radius()
    print(f"vmin sampler at radius {radius:.3f} sigma, supplies {VMIN_SUPPLIES} V", file=sys.stderr)
    budgets, notes = timing.budgets(base.header, base.netlist, base.bitcell, base.folder, VMIN_SUPPLIES)
    for note in notes:
        print(note, file=sys.stderr)

    worst = {mode.name: [] for mode in MODES}
    bounds = {mode.name: [] for mode in MODES}
    for supply in VMIN_SUPPLIES:
        window = max(VMIN_READ_WINDOW, VMIN_WINDOW_PER_BUDGET * budgets[supply])
        setup = Setup(header=base.header, netlist=base.netlist, folder=base.folder, supply=supply,
                      bitcell=base.bitcell, read_window=window, read_budget=budgets[supply])
        for mode_class in MODES:
            mode = mode_class(setup)
            margins = sampler.factorial_margins(mode, radius, f"{mode.name}_vmin_{supply:g}")
            index, value = curves.worst(margins)
            worst[mode.name].append(value - mode.zero)
            bounds[mode.name].append(bool(mode.bounds[index]))
        for note in setup.notes:
            print(note, file=sys.stderr)

    for name, margins in worst.items():
        scale, unit = SHOWN[name]
        shown = ", ".join(f"{margin * scale:.4g}{' (bound)' if bound else ''}"
                          for margin, bound in zip(margins, bounds[name]))
        print(f"{name}: worst margins {shown} {unit} at {', '.join(f'{supply:g}' for supply in VMIN_SUPPLIES)} V",
              file=sys.stderr)
    figures, notes = sampler.vmin_figures(VMIN_SUPPLIES, worst, bounds)
    for note in notes + [sampler.vmin_caveat()]:
        print(note, file=sys.stderr)
    print_figures(figures)


COMMANDS = {"factorial": factorial_command, "vmin": vmin_command}


def main(arguments, environ):
    if len(arguments) != 1 or arguments[0] not in COMMANDS:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        COMMANDS[arguments[0]](environ)
    except (UsageError, netlist.NetlistError, spice.SimulationError, curves.CurveError,
            sampler.SearchError, OSError) as error:
        print(f"weyline_yield: error: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f} s, "
          f"of which ngspice {children.ru_utime + children.ru_stime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
