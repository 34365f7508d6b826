import os
import re

import numpy as np
import pytest

from weyline_yield import benches, cell, netlist, spice
from weyline_yield.modes import Read, Setup
from waves import crossing

# this file runs ngspice for about two seconds

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")
NETLIST = os.path.join(CASES, "read_path_cells.spice")
SUPPLY = 1.2


def bitcell():
    return cell.identify(netlist.find_subcircuit(NETLIST, cell.CELL))


def read_setup(header, folder):
    return Setup(header=header, netlist=NETLIST, folder=str(folder), supply=SUPPLY, bitcell=bitcell())


def instances_on_rbl(deck):
    return [line.split() for line in deck.splitlines()
            if line.startswith("x") and line.split()[-1] == cell.CELL and line.split()[5] == "rbl"]


def test_fifteen_leaking_cells_store_zero():
    deck, _ = benches.read_deck("read", "header.spice", NETLIST, bitcell(), SUPPLY, np.zeros((1, 2)))
    cells = instances_on_rbl(deck)
    assert len(cells) == 16
    # only the cell under test has its read wordline, the others sit on rwl = 0
    assert [fields[2] for fields in cells] == ["rwl"] + ["0"] * 15
    states = dict(re.findall(r"v\((x\w+)\.q\)=(\S+)", deck))
    assert states.pop("xcell") == f"{SUPPLY}"
    neighbours = {name: states.pop(name) for name in list(states) if name.startswith("xrow_cell")}
    assert sorted(states) == sorted(fields[0] for fields in cells[1:])
    assert set(states.values()) == {"0"}
    assert len(re.findall(r"v\(xleak\d+\.qb\)=1\.2\b", deck)) == 15
    # the rest of the row sits on rwl, storing 1, away from the read bitline
    assert len(neighbours) == 15 and set(neighbours.values()) == {f"{SUPPLY}"}
    row = [line.split() for line in deck.splitlines() if line.split()[0] in neighbours]
    assert all(fields[2] == "rwl" and fields[5] != "rbl" for fields in row)


def test_wordline_comes_from_the_row_driver():
    deck, _ = benches.read_deck("read", "header.spice", NETLIST, bitcell(), SUPPLY, np.zeros((1, 2)))
    cards = {line.split()[0]: line.split() for line in deck.splitlines() if line and line[0] in "xrvc"}
    assert cards["xrow"][-1] == benches.ROW_DRIVER and cards["xrow"][3] == "row_enable"
    assert cards["rread"][1:] == ["row_enable_source", "row_enable", str(benches.SOURCE_OHM)]
    assert not any(fields[0].startswith("v") and fields[1] == "rwl" for fields in cards.values())


def test_each_read_device_is_shifted_once():
    deck, _ = benches.read_deck("read", "header.spice", NETLIST, bitcell(), SUPPLY, np.array([[0.01, -0.02]]))
    alters = [line for line in deck.splitlines() if line.startswith("alter @m.xcell.")]
    assert alters == ["alter @m.xcell.xm7.msky130_fd_pr__nfet_01v8[delvto] = base_xcell_0 + 1.000000e-02",
                      "alter @m.xcell.xm8.msky130_fd_pr__nfet_01v8[delvto] = base_xcell_1 + -2.000000e-02"]
    assert [device.name for device in bitcell().read()] == ["xm7", "xm8"]


def test_read_margin_against_a_fall_found_by_hand(header, tmp_path):
    setup = read_setup(header, tmp_path)
    mode = Read(setup)
    # read buffer nominal, then 3 sigma weak
    rows = np.array([[0.0, 0.0], [3.0, 0.0]]) * mode.sigmas
    margins = mode.margins(rows, "read")
    trip = setup.trip
    # the sense stage is a 2.0/0.18 pfet over a 0.42/0.15 nfet, so it trips just under half the supply
    assert 0.56 < trip < 0.62

    deck, outputs = benches.read_deck("wave", header, NETLIST, setup.bitcell, SUPPLY, rows)
    spice.run(deck, "wave", str(tmp_path), outputs)
    falls = []
    for output in outputs:
        time, wordline, bitline = spice.read_table(os.path.join(tmp_path, output), 3).T
        falls.append(crossing(time, bitline, trip) - crossing(time, wordline, SUPPLY / 2))
    assert margins == pytest.approx([benches.RBL_BUDGET - fall for fall in falls], abs=2e-12)

    # rbl carries 28.0 fF (13.59 fF of wire, 3.6 fF of precharge, sense and the cell under test, and
    # 0.7 fF from each of the 15 leaking cells, measured with a 10 uA sink), and the nominal cell sinks
    # 45 uA at 1.2 V and 43 uA at the trip, so the 0.61 V fall takes 28.0 fF x 0.61 V / 44 uA = 0.39 ns
    # at full current; rwl, from the row driver through its wire, takes about 0.24 ns from half the
    # supply to 0.9 of it, over which the read select is partly on, which adds about half of that, and
    # the keeper adds about 0.04 ns
    assert falls[0] == pytest.approx(0.55e-9, rel=0.15)
    assert margins[0] == pytest.approx(0.95e-9, abs=0.08e-9)
    assert falls[1] > falls[0]


def test_read_path_inputs_come_through_a_source_resistance():
    deck, _ = benches.timing_deck("path", "header.spice", NETLIST, bitcell(), [1.2])
    cards = [line.split() for line in deck.splitlines() if line and line[0] in "vbr"]
    driven = {fields[1] for fields in cards if fields[0][0] in "vb"}
    assert not driven & {"rd_en", "sense_rbl", "rwl"}
    resistors = {(fields[1], fields[2]): fields[3] for fields in cards if fields[0][0] == "r"}
    assert resistors[("rd_en_source", "rd_en")] == str(benches.SOURCE_OHM)
    assert resistors[("sense_source", "sense_rbl")] == str(benches.SOURCE_OHM)
    # the read bitline keeps its wire and the column's sixteen cells
    assert f"cwire sense_rbl 0 {benches.RBL_WIRE_FF:.4f}f" in deck
    assert sum(line.split()[5:6] == ["sense_rbl"] for line in deck.splitlines() if line.startswith("xbit_cell")) == 16
