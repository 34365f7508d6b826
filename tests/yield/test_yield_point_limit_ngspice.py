import pytest

from weyline_yield import benches, spice

# this file runs ngspice for about a second


def test_transient_that_cannot_finish_stops_the_run(tmp_path):
    # point 1 asks for a billion time points, and point 2 must never start
    lines = ["* point limit", "vin in 0 pwl(0 0 1n 1)", "rload in out 1k", "cload out 0 1p"]
    lines += benches.control_start()
    for index, arguments in enumerate(["10p 2n", "1n 1 0 1n", "10p 2n"]):
        lines += benches.point_start(index) + benches.bounded_tran(arguments)
        lines += [f"wrdata out_{index}.dat v(out)", "destroy all"]
    lines += benches.control_end()
    with pytest.raises(spice.SimulationError) as caught:
        spice.run("\n".join(lines) + "\n", "limit", str(tmp_path))
    assert str(caught.value) == (f"ngspice run limit, point 1: the simulation did not finish within "
                                 f"{benches.POINT_LIMIT} points")
    assert caught.value.point == 1
    log = (tmp_path / "limit.log").read_text()
    assert "weyline point 1" in log and "weyline point 2" not in log
    assert not (tmp_path / "out_1.dat").exists()
