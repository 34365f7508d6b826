import os
from dataclasses import dataclass, field

import numpy as np

from . import benches, cell, curves, spice, timing
from .points import factorial_levels


@dataclass
class Setup:
    header: str
    netlist: str
    folder: str
    supply: float
    bitcell: cell.Bitcell
    read_window: float = benches.READ_WINDOW
    read_budget: float = None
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

    def margins(self, shift_rows, run_name, groups=None, keep=None):
        """Margin of each row. A mode may settle for a rougher value where the row cannot be among the
        keep lowest of its group (by default one group of all rows)."""
        raise NotImplementedError

    def path(self, output):
        return os.path.join(self.setup.folder, output)

    def describe(self, shifts):
        sigmas = np.asarray(shifts, dtype=float) / self.sigmas
        return " ".join(f"{device.name}{sigma:+.2f}" for device, sigma in zip(self.devices, sigmas)) + " sigma"

    def simulate(self, deck, run_name, outputs, shift_rows):
        """Run a deck, and name the shifts of the point at which it failed."""
        try:
            return spice.run(deck, run_name, self.setup.folder, outputs)
        except spice.SimulationError as error:
            if error.point is None or not 0 <= error.point < len(shift_rows):
                raise
            raise spice.SimulationError(f"{error} ({self.describe(shift_rows[error.point])})",
                                        error.point) from None

    def finish(self, run_name, shift_rows, values, outputs, bounds=None, coarse=None):
        """Keep each point's shifts and margin, and drop the raw sweeps, which run to tens of megabytes."""
        values = np.array(values, dtype=float)
        self.bounds = np.zeros(len(values), dtype=bool) if bounds is None else np.array(bounds, dtype=bool)
        shifts = np.asarray(shift_rows, dtype=float) / self.sigmas
        names = ",".join(f"{device.name}_sigma" for device in self.devices) + f",margin_{self.unit}"
        columns = [shifts, values]
        if coarse is not None:
            names += ",coarse"
            columns.append(np.asarray(coarse, dtype=float))
        np.savetxt(self.path(f"{run_name}_margins.csv"), np.column_stack(columns), delimiter=",",
                   fmt="%.6g", header=names, comments="")
        for output in outputs:
            os.remove(self.path(output))
        return values


# columns after time of the falling bitline and the high and low node of xone, then of xzero
COLUMNS = ((1, 2, 3), (4, 5, 6))
SIDES = ("xone", "xzero")


class Hold(Mode):
    name = "hold"
    # a lobe below 1 mV counts as gone, because the corner of the butterfly leaves a square of nanovolts
    zero = 1e-3
    batches = (np.arange(0.0, 40.1, 2.0), np.arange(44.0, 100.1, 4.0), np.arange(108.0, 200.1, 8.0))

    @property
    def devices(self):
        return self.setup.bitcell.core()

    def margins(self, shift_rows, run_name, groups=None, keep=None):
        setup = self.setup
        open_text = cell.open_loop(setup.bitcell, benches.OPEN_CELL)
        deck, outputs = benches.hold_deck(run_name, setup.header, setup.netlist, setup.bitcell, open_text,
                                          setup.supply, shift_rows)
        self.simulate(deck, run_name, outputs, shift_rows)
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

    def flip_curves(self, shift_rows, run_name, tops=None):
        """Falling bitline and node difference of each side of each row, over the measured ramp, and the
        node difference of each side at the start state."""
        setup = self.setup
        deck, outputs = benches.write_deck(run_name, setup.header, setup.netlist, setup.bitcell,
                                           setup.supply, shift_rows, tops)
        self.simulate(deck, run_name, outputs, shift_rows)
        _, start, stop = benches.write_sweep(setup.supply, tops is not None)
        sweeps = spice.read_sweeps(self.path(outputs[0]), 7, len(shift_rows), stop)
        os.remove(self.path(outputs[0]))
        rows, starts = [], []
        for sweep in sweeps:
            ramp = sweep[sweep[:, 0] >= start * (1 - 1e-9)]
            rows.append([(ramp[:, bitline], ramp[:, high] - ramp[:, low]) for bitline, high, low in COLUMNS])
            starts.append([sweep[0, high] - sweep[0, low] for _, high, low in COLUMNS])
        return rows, starts

    def margins(self, shift_rows, run_name, groups=None, keep=None):
        """Flip point of each row from a coarse sweep, refined in fine windows.

        Only rows whose flip can be among the keep lowest of their group are refined. The others keep
        their coarse flip, which can lie up to a coarse step off, and are marked in the margins file.
        """
        setup = self.setup
        shift_rows = np.asarray(shift_rows, dtype=float)
        count = len(shift_rows)
        groups = np.zeros(count, dtype=int) if groups is None else np.asarray(groups)
        floor = -benches.WRITE_UNDERSHOOT

        def failure(index, side, message):
            return spice.SimulationError(f"{run_name}: point {index}, {SIDES[side]}: {message} "
                                         f"({self.describe(shift_rows[index])})", index)

        def flip(index, side, bitline, difference):
            try:
                return curves.write_flip(bitline, difference)
            except curves.CurveError as error:
                raise failure(index, side, error) from None

        # coarse sweep down to the floor
        flips = np.full((count, len(SIDES)), -np.inf)
        held = np.full((count, len(SIDES)), -np.inf)
        easy = np.zeros((count, len(SIDES)), dtype=bool)
        rows, starts = self.flip_curves(shift_rows, run_name)
        for index, (row, start) in enumerate(zip(rows, starts)):
            for side, (bitline, difference) in enumerate(row):
                if start[side] <= 0:
                    raise failure(index, side, "the cell did not start in the state set at the operating point")
                # a cell that writes with both bitlines at the supply needs no bitline drive at all
                if difference[0] <= 0:
                    easy[index, side] = True
                    flips[index, side], held[index, side] = setup.supply, np.inf
                    continue
                found = flip(index, side, bitline, difference)
                if found is not None:
                    flips[index, side], held[index, side], _ = found

        # rows and sides that can hold one of the lowest flips, judged from the last coarse point that held
        reach = benches.WRITE_STEP + benches.WRITE_WINDOW
        highest = held.min(axis=1)
        refined = np.ones(count, dtype=bool)
        for group in np.unique(groups):
            members = np.nonzero(groups == group)[0]
            if keep is not None and keep < members.size:
                limit = np.sort(highest[members])[keep - 1]
                refined[members] = highest[members] - reach <= limit
        tops = {(index, side): min(held[index, side] + benches.WRITE_ABOVE, setup.supply)
                for index in np.nonzero(refined & np.isfinite(highest))[0] for side in range(len(SIDES))
                if not easy[index, side] and held[index, side] - reach <= highest[index]}

        # fine windows, moved until each one holds its flip
        for attempt in range(benches.WRITE_PASSES):
            if not tops:
                break
            indices = sorted({index for index, _ in tops})
            row_tops = [[tops.get((index, side)) for side in range(len(SIDES))] for index in indices]
            rows, starts = self.flip_curves(shift_rows[indices], f"{run_name}_window{attempt}", row_tops)
            for index, row, start in zip(indices, rows, starts):
                for side, (bitline, difference) in enumerate(row):
                    top = tops.get((index, side))
                    if top is None:
                        continue
                    if start[side] <= 0:
                        raise failure(index, side, "the cell did not start in the state set at the operating point")
                    # with its window at the supply, the bitline never left the supply, so the cell wrote
                    # with both bitlines high
                    if difference[0] <= 0 and top >= setup.supply:
                        easy[index, side] = True
                        flips[index, side] = setup.supply
                        del tops[index, side]
                        continue
                    # Newton can land on the flipped state up to several millivolts before a fold, so a
                    # cell that flipped on the way to its window is tried again with the window a
                    # little higher, where the steps fall differently
                    if difference[0] <= 0:
                        tops[index, side] = min(top + benches.WRITE_ABOVE, setup.supply)
                        continue
                    found = flip(index, side, bitline, difference)
                    if found is not None:
                        flips[index, side] = found[0]
                        del tops[index, side]
                    elif top - benches.WRITE_WINDOW <= floor:
                        flips[index, side] = -np.inf
                        del tops[index, side]
                    else:
                        tops[index, side] = top - benches.WRITE_WINDOW + benches.WRITE_ABOVE
        if tops:
            (index, side), top = next(iter(tops.items()))
            raise failure(index, side, f"no flip in {benches.WRITE_PASSES} fine windows, the last "
                                       f"starting at {top:.4f} V")

        lowest = flips.min(axis=1)
        bounds = lowest < floor
        if np.any(easy):
            setup.notes.append(f"{run_name}: {np.sum(easy.any(axis=1))} points write with both bitlines at "
                               f"{setup.supply:g} V, so that side's margin is the supply")
        if np.any(bounds):
            setup.notes.append(f"{run_name}: {np.sum(bounds)} points never flipped, so their margin is only "
                               f"a bound at {floor * 1e3:.0f} mV")
        return self.finish(run_name, shift_rows, np.maximum(lowest, floor), [], bounds, ~refined)


class Read(Mode):
    name = "read"
    unit = "s"
    # in the factorial runs at 1.2 V every corner's read zero lies between 25.8 and 34.6 sigma, so
    # steps of 4 sigma out to 40 bracket it in one batch of transients, and the fine grid steps
    # 0.4 sigma inside that bracket; the later batches reach further if a zero lies beyond 40
    batches = (np.arange(0.0, 40.1, 4.0), np.arange(44.0, 80.1, 4.0), np.arange(88.0, 160.1, 8.0))

    @property
    def devices(self):
        return self.setup.bitcell.read()

    @property
    def budget(self):
        """Rbl fall budget at the setup's supply, simulated once for the setup."""
        setup = self.setup
        if setup.read_budget is None:
            if abs(setup.supply - benches.REFERENCE_SUPPLY) < 1e-9:
                setup.read_budget = benches.RBL_BUDGET
            else:
                found, notes = timing.budgets(setup.header, setup.netlist, setup.bitcell, setup.folder,
                                              [setup.supply])
                setup.read_budget = found[setup.supply]
                setup.notes.extend(notes)
        return setup.read_budget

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
            setup.notes.append(f"sense trip point {trip:.3f} V at {setup.supply:g} V")
            setup.trip = trip
        return setup.trip

    def margins(self, shift_rows, run_name, groups=None, keep=None):
        setup = self.setup
        trip = self.trip(f"{run_name}_trip")
        budget = self.budget
        if setup.read_window <= budget:
            raise spice.SimulationError(f"{run_name}: the {setup.read_window * 1e9:.2f} ns read window does not "
                                        f"reach past the {budget * 1e9:.2f} ns budget")
        deck, outputs = benches.read_deck(run_name, setup.header, setup.netlist, setup.bitcell,
                                          setup.supply, shift_rows, setup.read_window)
        self.simulate(deck, run_name, outputs, shift_rows)
        values, bounds = [], []
        for output in outputs:
            wave = spice.read_table(self.path(output), 3)
            try:
                fall = curves.fall_time(wave[:, 0], wave[:, 1], wave[:, 2], trip, setup.supply)
            except curves.CurveError as error:
                raise spice.SimulationError(f"{output}: {error}") from None
            bounds.append(fall is None)
            if fall is None:
                fall = wave[-1, 0] - curves.first_crossing(wave[:, 0], setup.supply / 2 - wave[:, 1])
            values.append(budget - fall)
        if any(bounds):
            setup.notes.append(f"{run_name}: rbl stayed above the trip point in {sum(bounds)} runs, so their "
                               f"margin is only a bound at the end of the {setup.read_window * 1e9:.1f} ns window")
        return self.finish(run_name, shift_rows, values, outputs, bounds)


MODES = (Hold, Write, Read)
