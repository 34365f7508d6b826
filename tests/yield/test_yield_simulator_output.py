import os

import numpy as np
import pytest

from weyline_yield import benches, cell, netlist, spice

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")


def case(name):
    return os.path.join(CASES, name)


def test_table_reads_numbers(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" 0.0 1.2 1.1\n 0.1 1.0 0.2\n\n")
    assert np.array_equal(spice.read_table(str(path), 3), [[0.0, 1.2, 1.1], [0.1, 1.0, 0.2]])


@pytest.mark.parametrize("name, message", [("wrdata_garbled.dat", "not a number"),
                                           ("wrdata_short_row.dat", "expected 3 columns"),
                                           ("wrdata_not_finite.dat", "not finite"),
                                           ("no_such_output.dat", "missing")])
def test_bad_output_fails(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_table(case(name), 3)


def sweep_rows(times):
    return "".join(f"{time:.10e} {time * 2:.10e} 1.0\n" for time in times)


def test_sweeps_split_at_time_zero(tmp_path):
    path = tmp_path / "sweeps.dat"
    path.write_text(sweep_rows([0, 0.5, 1.0]) + sweep_rows([0, 0.2, 0.7, 1.0]))
    sweeps = spice.read_sweeps(str(path), 3, 2, 1.0)
    assert [sweep.shape for sweep in sweeps] == [(3, 3), (4, 3)]
    with pytest.raises(spice.SimulationError, match="expected 3 runs"):
        spice.read_sweeps(str(path), 3, 3, 1.0)


def test_sweep_cut_short_fails(tmp_path):
    path = tmp_path / "sweeps.dat"
    path.write_text(sweep_rows([0, 0.5, 1.0]) + sweep_rows([0, 0.2, 0.7]))
    with pytest.raises(spice.SimulationError, match="stops at 0.7 s"):
        spice.read_sweeps(str(path), 3, 2, 1.0)


def test_sweep_keeps_the_last_row_of_a_repeated_time(tmp_path):
    path = tmp_path / "sweeps.dat"
    path.write_text(sweep_rows([0, 0.5]) + "5.0000000000e-01 7.0 2.0\n" + sweep_rows([1.0]))
    (sweep,) = spice.read_sweeps(str(path), 3, 1, 1.0)
    assert sweep[:, 1].tolist() == [0.0, 7.0, 2.0]
    path.write_text(sweep_rows([0, 0.5, 0.4, 1.0]))
    with pytest.raises(spice.SimulationError, match="time goes back"):
        spice.read_sweeps(str(path), 3, 1, 1.0)


def test_log_with_error_fails():
    with pytest.raises(spice.SimulationError, match="no such device"):
        spice.check_log(open(case("ngspice_error.log")).read(), "hold")


def test_log_cut_short_fails():
    with pytest.raises(spice.SimulationError, match="stopped before"):
        spice.check_log(open(case("ngspice_cut_short.log")).read(), "write")


def test_stepping_warnings_pass():
    spice.check_log(open(case("ngspice_stepping.log")).read(), "write")


def test_shift_signs_in_alter_lines():
    bitcell = cell.identify(netlist.find_subcircuit(case("bitcell_renamed.spice"), cell.CELL))
    devices = [bitcell.roles["down_q"], bitcell.roles["up_q"]]
    lines = benches.alter_lines(["xcell"], devices, [0.01, 0.02])
    assert lines[0] == ("alter @m.xcell.xleftdown.msky130_fd_pr__nfet_01v8[delvto] = "
                        "base_xcell_0 + 1.000000e-02")
    assert lines[1] == ("alter @m.xcell.xleftup.msky130_fd_pr__pfet_01v8[delvto] = "
                        "base_xcell_1 + -2.000000e-02")
