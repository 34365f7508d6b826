import os
from dataclasses import dataclass

import numpy as np

from . import benches, curves, spice


@dataclass
class PathDelay:
    supply: float
    trip: float
    row: float
    sense: float

    @property
    def total(self):
        return self.row + self.sense


def rising(time, signal, level, what):
    found = curves.first_crossing(time, level - np.asarray(signal, dtype=float))
    if found is None:
        raise curves.CurveError(f"{what} never rises through {level:.3f} V")
    if signal[0] >= level:
        raise curves.CurveError(f"{what} starts at or above {level:.3f} V")
    return found


def falling(time, signal, level, what):
    found = curves.first_crossing(time, np.asarray(signal, dtype=float) - level)
    if found is None:
        raise curves.CurveError(f"{what} never falls through {level:.3f} V")
    if signal[0] <= level:
        raise curves.CurveError(f"{what} starts at or below {level:.3f} V")
    return found


def path_delay(supply, trip, wave):
    """Delays of one transient, whose columns are time, rd_en, rwl, the sense input and dout.

    The row delay runs from rd_en to the far end of rwl, both at half the supply, and the sense
    delay from the sense input at the trip point to dout at half the supply.
    """
    time, enable, wordline, bitline, output = np.asarray(wave, dtype=float).T
    half = supply / 2
    row = rising(time, wordline, half, "rwl") - rising(time, enable, half, "rd_en")
    sense = rising(time, output, half, "dout") - falling(time, bitline, trip, "sense input")
    if row <= 0 or sense <= 0:
        raise curves.CurveError(f"read path delays at {supply:g} V are not positive "
                                f"(row {row:.3g} s, sense {sense:.3g} s)")
    return PathDelay(supply=supply, trip=trip, row=row, sense=sense)


def scaled_budget(delay, reference, budget=benches.RBL_BUDGET):
    """The rbl fall budget at the reference supply, scaled by the read path's delay."""
    if delay.total <= 0 or reference.total <= 0:
        raise ValueError("read path delays must be positive")
    return budget * delay.total / reference.total


def measure(header, netlist, bitcell, folder, supplies, run_name):
    """Read path delay at each supply, all in one ngspice run."""
    deck, outputs = benches.timing_deck(run_name, header, netlist, bitcell, supplies)
    spice.run(deck, run_name, folder, outputs)
    delays = []
    for index, supply in enumerate(supplies):
        trip_path, wave_path = (os.path.join(folder, output) for output in outputs[2 * index:2 * index + 2])
        sweep = spice.read_table(trip_path, 2)
        (wave,) = spice.read_sweeps(wave_path, 5, 1, benches.timing_stop())
        try:
            trip = curves.trip_point(sweep[:, 0], sweep[:, 1], supply)
            if trip is None or not 0 < trip < supply:
                raise curves.CurveError(f"{benches.SENSE} output never crosses half the supply")
            delays.append(path_delay(supply, trip, wave))
        except curves.CurveError as error:
            raise spice.SimulationError(f"{run_name} at {supply:g} V: {error}") from None
    return delays


def budgets(header, netlist, bitcell, folder, supplies, run_name="read_path"):
    """Rbl fall budget at each supply, and a line for the log about each."""
    reference = benches.REFERENCE_SUPPLY
    order = [reference] + [supply for supply in supplies if supply != reference]
    delays = measure(header, netlist, bitcell, folder, order, run_name)
    base = delays[0]
    found, notes = {}, []
    for delay in delays:
        if delay.supply not in supplies:
            continue
        found[delay.supply] = scaled_budget(delay, base)
        notes.append(f"read budget at {delay.supply:g} V is {found[delay.supply] * 1e9:.3f} ns "
                     f"(row driver {delay.row * 1e12:.0f} ps, sense {delay.sense * 1e12:.0f} ps, trip "
                     f"{delay.trip:.3f} V; at {reference:g} V {base.row * 1e12:.0f} and {base.sense * 1e12:.0f} ps)")
    return found, notes
