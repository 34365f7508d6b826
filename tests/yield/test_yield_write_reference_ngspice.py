import os

import numpy as np
import pytest

from weyline_yield import benches, cell, curves, netlist, points, spice
from weyline_yield.modes import Setup, Write

# this file runs ngspice for a few seconds

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")
NETLIST = os.path.join(CASES, "bitcell_signoff_form.spice")
SUPPLY = 1.2
REFERENCE_STEP = 1e-4
REFERENCE_LOWEST = 0.3


def reference_flip(bitcell, header, folder, shifts, side):
    """Flip of one cell from a .dc sweep of its falling bitline in ngspice's own mode, which keeps its state."""
    name = f"reference_{side}"
    lines = benches.deck_start("weyline write reference", header, NETLIST)
    lines += [cell.probe_cell(bitcell, benches.PROBE_CELL), f"vsupply vdd 0 {SUPPLY}", f"vbitline bitline 0 {SUPPLY}"]
    if side == "xone":
        lines.append(f"xcell vdd 0 bitline vdd vdd vdd 0 high low {benches.PROBE_CELL}")
    else:
        lines.append(f"xcell vdd 0 vdd bitline vdd vdd 0 low high {benches.PROBE_CELL}")
    lines += [f".nodeset v(high)={SUPPLY} v(low)=0"]
    # more points than the sampler's own limit
    lines += [".control", "set wr_singlescale"] + benches.read_bases(["xcell"], bitcell.core())
    lines += benches.alter_lines(["xcell"], bitcell.core(), shifts)
    lines += [f"dc vbitline {SUPPLY} {REFERENCE_LOWEST} {-REFERENCE_STEP}", f"wrdata {name}.dat v(high) v(low)"]
    lines += benches.control_end()
    spice.run("\n".join(lines) + "\n", name, folder, [f"{name}.dat"])
    sweep = spice.read_table(os.path.join(folder, f"{name}.dat"), 3)
    found = curves.write_flip(sweep[:, 0], sweep[:, 1] - sweep[:, 2])
    assert found is not None
    return found[0]


def test_write_margin_matches_a_fine_dc_sweep(header, tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    bitcell = cell.identify(netlist.find_subcircuit(NETLIST, cell.CELL))
    mode = Write(Setup(header=header, netlist=NETLIST, folder=str(tmp_path), supply=SUPPLY, bitcell=bitcell))
    # every device at -2.04 sigma, and pass_qb alone at 5 sigma, the worst single device
    rows = points.scale_to_radius([[-1, -1, -1, -1, -1, -1], [0, 0, 0, 0, 0, 1]], 5.0) * mode.sigmas
    values = mode.margins(rows, "write")
    for shifts, value in zip(rows, values):
        reference = min(reference_flip(bitcell, header, str(tmp_path), shifts, side) for side in ("xone", "xzero"))
        assert value == pytest.approx(reference, abs=5e-4)
