import os

import numpy as np
import pytest

from weyline_yield import benches, cell, curves, netlist, spice

# this file runs ngspice: each test takes about a second

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")
SUPPLY = 1.2


def lobes_for(header, folder, shift_rows):
    path = os.path.join(CASES, "bitcell_renamed.spice")
    bitcell = cell.identify(netlist.find_subcircuit(path, cell.CELL))
    open_text = cell.open_loop(bitcell, benches.OPEN_CELL)
    deck, outputs = benches.hold_deck("hold", header, path, bitcell, open_text, SUPPLY, shift_rows)
    spice.run(deck, "hold", folder, outputs)
    _, stop = benches.hold_sweep(SUPPLY)
    sweeps = spice.read_sweeps(os.path.join(folder, outputs[0]), 3, len(shift_rows), stop)
    return bitcell, np.array([curves.butterfly_lobes(benches.hold_input(sweep[:, 0]), sweep[:, 1], sweep[:, 2])
                              for sweep in sweeps])


def test_threshold_shifts_move_the_lobes_the_right_way(header, tmp_path):
    # core order: down_qb, down_q, up_qb, up_q, pass_q, pass_qb
    shift = 0.12
    rows = np.zeros((5, 6))
    rows[1, 2], rows[2, 2] = shift, -shift
    rows[3, 0], rows[4, 0] = shift, -shift
    _, lobes = lobes_for(header, str(tmp_path), rows)
    upper = lobes[:, 0]
    assert 0.3 < lobes[0].min() < 0.5
    # a weaker pull-up lowers the trip point of the inverter that drives qb, a weaker pull-down raises it
    assert upper[1] < upper[0] - 0.03 < upper[2] - 0.06
    assert upper[4] < upper[0] - 0.03 < upper[3] - 0.06


def test_mirror_points_give_mirror_lobes(header, tmp_path):
    rows = np.zeros((2, 6))
    rows[0, [0, 2]] = [-0.05, 0.05]
    rows[1, [1, 3]] = [-0.05, 0.05]
    _, lobes = lobes_for(header, str(tmp_path), rows)
    assert lobes[0] == pytest.approx(lobes[1][::-1], abs=0.003)
