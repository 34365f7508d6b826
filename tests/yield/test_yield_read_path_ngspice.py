import os

import numpy as np
import pytest

from weyline_yield import benches, cell, netlist, spice, timing
from weyline_yield.modes import Read, Setup
from waves import crossing

# this file runs ngspice for about ten seconds

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")
NETLIST = os.path.join(CASES, "read_path_cells.spice")


def test_budget_follows_the_read_path_delay(header, tmp_path):
    bitcell = cell.identify(netlist.find_subcircuit(NETLIST, cell.CELL))
    budgets, notes = timing.budgets(header, NETLIST, bitcell, str(tmp_path), [1.0, 1.8])
    assert sorted(budgets) == [1.0, 1.8] and len(notes) == 2

    # the deck runs the reference supply first, then the others in the order given
    totals = []
    for index, supply in enumerate((1.2, 1.0, 1.8)):
        sweep = spice.read_table(os.path.join(tmp_path, f"read_path_trip_{index}.dat"), 2)
        trip = crossing(sweep[:, 0], supply / 2 - sweep[:, 1], 0.0)
        time, enable, wordline, bitline, output = spice.read_table(
            os.path.join(tmp_path, f"read_path_{index}.dat"), 5).T
        row = crossing(time, wordline, supply / 2) - crossing(time, enable, supply / 2)
        sense = crossing(time, output, supply / 2) - crossing(time, bitline, trip)
        totals.append(row + sense)
        if supply == 1.2:
            # delays of this frozen case at tt and 25 C
            assert row == pytest.approx(0.38e-9, rel=0.1)
            assert sense == pytest.approx(0.88e-9, rel=0.1)
            assert 0.55 < trip < 0.63
    assert budgets[1.0] == pytest.approx(benches.RBL_BUDGET * totals[1] / totals[0], rel=1e-3)
    assert budgets[1.8] == pytest.approx(benches.RBL_BUDGET * totals[2] / totals[0], rel=1e-3)
    assert budgets[1.8] < benches.RBL_BUDGET < budgets[1.0]
    assert budgets[1.0] == pytest.approx(3.26e-9, rel=0.05)


def test_reference_supply_keeps_the_plan_budget_without_a_run(tmp_path):
    bitcell = cell.identify(netlist.find_subcircuit(NETLIST, cell.CELL))
    setup = Setup(header="no_header.spice", netlist=NETLIST, folder=str(tmp_path / "absent"), supply=1.2,
                  bitcell=bitcell)
    assert Read(setup).budget == benches.RBL_BUDGET
    assert setup.notes == []
