import os
from dataclasses import dataclass, field

import numpy as np

from . import benches, cell, curves, spice
from .points import factorial_levels


@dataclass
class Setup:
    header: str
    netlist: str
    folder: str
    supply: float
    bitcell: cell.Bitcell
    read_window: float = benches.READ_WINDOW
    trip: float = None
    notes: list = field(default_factory=list)


class Mode:
    """One failure mode: its devices, how to simulate a set of points, and its margin."""

    name = ""
    unit = "v"
    zero = 0.0
    batches = ()

    def __init__(self, setup):
        self.setup = setup
        self.bounds = np.zeros(0, dtype=bool)

    @property
    def devices(self):
        raise NotImplementedError

    @property
    def levels(self):
        return factorial_levels(len(self.devices))

    @property
    def sigmas(self):
        return np.array([device.sigma for device in self.devices])

    def margins(self, shift_rows, run_name):
        raise NotImplementedError

    def path(self, output):
        return os.path.join(self.setup.folder, output)

    def finish(self, run_name, shift_rows, values, outputs, bounds=None):
        """Keep each point's shifts and margin, and drop the raw sweeps, which run to tens of megabytes."""
        values = np.array(values, dtype=float)
        self.bounds = np.zeros(len(values), dtype=bool) if bounds is None else np.array(bounds, dtype=bool)
        shifts = np.asarray(shift_rows, dtype=float) / self.sigmas
        names = ",".join(f"{device.name}_sigma" for device in self.devices)
        np.savetxt(self.path(f"{run_name}_margins.csv"), np.column_stack([shifts, values]), delimiter=",",
                   fmt="%.6g", header=f"{names},margin_{self.unit}", comments="")
        for output in outputs:
            os.remove(self.path(output))
        return values


class Hold(Mode):
    name = "hold"
    # a lobe below 1 mV counts as gone, because the corner of the butterfly leaves a square of nanovolts
    zero = 1e-3
    batches = (np.arange(0.0, 40.1, 2.0), np.arange(44.0, 100.1, 4.0), np.arange(108.0, 200.1, 8.0))

    @property
    def devices(self):
        return self.setup.bitcell.core()

    def margins(self, shift_rows, run_name):
        setup = self.setup
        open_text = cell.open_loop(setup.bitcell, benches.OPEN_CELL)
        deck, outputs = benches.hold_deck(run_name, setup.header, setup.netlist, setup.bitcell, open_text,
                                          setup.supply, shift_rows)
        spice.run(deck, run_name, setup.folder, outputs)
        _, stop = benches.hold_sweep(setup.supply)
        sweeps = spice.read_sweeps(self.path(outputs[0]), 3, len(shift_rows), stop)
        values = []
        for sweep in sweeps:
            try:
                values.append(curves.hold_margin(benches.hold_input(sweep[:, 0]), sweep[:, 1], sweep[:, 2]))
            except curves.CurveError as error:
                raise spice.SimulationError(f"{run_name}: {error}") from None
        return self.finish(run_name, shift_rows, values, outputs)


class Write(Mode):
    name = "write"
    batches = (np.arange(0.0, 40.1, 2.0), np.arange(44.0, 100.1, 4.0), np.arange(108.0, 200.1, 8.0))

    @property
    def devices(self):
        return self.setup.bitcell.core()

    def margins(self, shift_rows, run_name):
        setup = self.setup
        deck, outputs = benches.write_deck(run_name, setup.header, setup.netlist, setup.bitcell,
                                           setup.supply, shift_rows)
        spice.run(deck, run_name, setup.folder, outputs)
        _, stop = benches.write_sweep(setup.supply)
        sweeps = spice.read_sweeps(self.path(outputs[0]), 7, len(shift_rows), stop)
        floor = -benches.WRITE_UNDERSHOOT
        # a bitline within a microvolt of the clamp counts as held there
        lowest = benches.write_clamp(setup.supply)[0] + 1e-6
        values, bounds = [], []
        for index, sweep in enumerate(sweeps):
            drive = benches.write_drive(setup.supply, sweep[:, 0])
            flips = []
            # after time: high node, low node and bitline of xone, then of xzero
            for side, (high, low, bitline) in (("xone", (1, 2, 3)), ("xzero", (4, 5, 6))):
                try:
                    flips.append(curves.write_flip(drive, sweep[:, bitline], sweep[:, high] - sweep[:, low],
                                                   setup.supply, lowest))
                except curves.CurveError as error:
                    raise spice.SimulationError(f"{run_name}: point {index}, {side}: {error}") from None
            values.append(max(min(flips), floor))
            bounds.append(min(flips) < floor)
        if any(bounds):
            setup.notes.append(f"{run_name}: {sum(bounds)} points never flipped, so their margin is only "
                               f"a bound at {floor * 1e3:.0f} mV")
        return self.finish(run_name, shift_rows, values, outputs, bounds)


class Read(Mode):
    name = "read"
    unit = "s"
    budget = 1.5e-9
    batches = (np.arange(0.0, 20.1, 1.0), np.arange(22.0, 40.1, 2.0), np.arange(44.0, 80.1, 4.0),
               np.arange(88.0, 160.1, 8.0))

    @property
    def devices(self):
        return self.setup.bitcell.read()

    def trip(self, run_name):
        """Sense trip point, simulated once for the setup."""
        setup = self.setup
        if setup.trip is None:
            deck, outputs = benches.trip_deck(run_name, setup.header, setup.netlist, setup.supply)
            spice.run(deck, run_name, setup.folder, outputs)
            sweep = spice.read_table(self.path(outputs[0]), 2)
            os.remove(self.path(outputs[0]))
            trip = curves.trip_point(sweep[:, 0], sweep[:, 1], setup.supply)
            if trip is None or not 0 < trip < setup.supply:
                raise spice.SimulationError(f"{run_name}: {benches.SENSE} output never crosses half the supply")
            setup.notes.append(f"sense trip point {trip:.3f} V")
            setup.trip = trip
        return setup.trip

    def margins(self, shift_rows, run_name):
        setup = self.setup
        trip = self.trip(f"{run_name}_trip")
        deck, outputs = benches.read_deck(run_name, setup.header, setup.netlist, setup.bitcell,
                                          setup.supply, shift_rows, setup.read_window)
        spice.run(deck, run_name, setup.folder, outputs)
        values, bounds = [], []
        for output in outputs:
            wave = spice.read_table(self.path(output), 3)
            try:
                fall = curves.fall_time(wave[:, 0], wave[:, 1], wave[:, 2], trip, setup.supply)
            except curves.CurveError as error:
                raise spice.SimulationError(f"{output}: {error}") from None
            bounds.append(fall is None)
            if fall is None:
                fall = wave[-1, 0] - (benches.READ_START + benches.READ_EDGE / 2)
            values.append(self.budget - fall)
        if any(bounds):
            setup.notes.append(f"{run_name}: rbl stayed above the trip point in {sum(bounds)} runs, so their "
                               f"margin is only a bound at the end of the {setup.read_window * 1e9:.1f} ns window")
        return self.finish(run_name, shift_rows, values, outputs, bounds)


MODES = (Hold, Write, Read)
