import os

import numpy as np
import pytest

from weyline_yield import benches, cell, netlist, points
from weyline_yield.modes import Hold, Setup, Write

# this file runs ngspice with and without the sign-off tool's HSPICE compatibility mode, under a
# second a test

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")
NETLIST = os.path.join(CASES, "bitcell_signoff_form.spice")
SUPPLY = 1.2
SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
BEHAVIOUR = {"plain": [], "hsa": ["set ngbehavior=hsa"]}


def setup_in(folder, header):
    os.makedirs(folder, exist_ok=True)
    bitcell = cell.identify(netlist.find_subcircuit(NETLIST, cell.CELL))
    return Setup(header=header, netlist=NETLIST, folder=str(folder), supply=SUPPLY, bitcell=bitcell)


def margins_with(behaviour, mode_class, rows, header, tmp_path, monkeypatch):
    """Margins of a mode with the .spiceinit that the sign-off tool writes, and the run's log."""
    init = tmp_path / f"init_{behaviour}"
    init.mkdir()
    (init / ".spiceinit").write_text("\n".join(SETTINGS + BEHAVIOUR[behaviour]) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    mode = mode_class(setup_in(tmp_path / behaviour, header))
    values = mode.margins(rows * mode.sigmas, mode.name)
    with open(mode.path(f"{mode.name}.log")) as handle:
        return values, handle.read()


def five_sigma_rows(indices):
    return points.scale_to_radius(points.factorial_levels(6)[indices], 5.0)


# the write flip is resolved to one step of the fine window
@pytest.mark.parametrize("mode_class, tolerance", [(Hold, 2e-6), (Write, benches.WRITE_FINE_STEP)])
def test_compatibility_mode_gives_the_same_margins(mode_class, tolerance, header, tmp_path, monkeypatch):
    # point 0 has every device at -2.04 sigma, where the write sweep used to start flipped
    rows = five_sigma_rows([0, 364, 727])
    plain, plain_log = margins_with("plain", mode_class, rows, header, tmp_path, monkeypatch)
    hsa, hsa_log = margins_with("hsa", mode_class, rows, header, tmp_path, monkeypatch)
    assert "Compatibility modes selected: hs a" in hsa_log
    assert "No compatibility mode selected" in plain_log
    assert np.allclose(hsa, plain, rtol=0, atol=tolerance)
    assert np.all((0.2 < plain) & (plain < 0.6))


def test_write_mirror_points_agree(header, tmp_path, monkeypatch):
    # swapping the two halves of the cell swaps the data directions, so the worse one is the same
    rows = np.zeros((2, 6))
    rows[0] = [0.4, -0.6, 1.0, 0.0, 2.0, -1.2]
    rows[1] = [-0.6, 0.4, 0.0, 1.0, -1.2, 2.0]
    values, _ = margins_with("hsa", Write, rows, header, tmp_path, monkeypatch)
    assert values[0] == pytest.approx(values[1], abs=benches.WRITE_FINE_STEP)


def test_cell_that_writes_with_both_bitlines_high_takes_the_supply(header, tmp_path, monkeypatch):
    # a weak down_qb against a strong pass_qb lets wblb pull qb up until q falls, so xone writes with no
    # bitline drive; the second row does the same on both sides
    rows = np.zeros((3, 6))
    rows[0, 0], rows[0, 5] = 40.0, -20.0
    rows[1, [0, 1]], rows[1, [4, 5]] = 40.0, -20.0
    mode = Write(setup_in(tmp_path / "easy", header))
    values = mode.margins(rows * mode.sigmas, "easy")
    assert values[1] == SUPPLY
    assert 0.2 < values[2] < 0.6
    assert 0.2 < values[0] < SUPPLY
    assert mode.setup.notes == ["easy: 2 points write with both bitlines at 1.2 V, so that side's margin is the supply"]
    assert not mode.bounds.any()
