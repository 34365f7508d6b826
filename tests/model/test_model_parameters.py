import os

import pytest

from weyline_model import parameters
from weyline_model.parameters import ParameterError

VALUES = {"vdd_characterised": 1.8, "t_clk_wl": 0.3, "t_row": 0.2, "t_rwl_rise": 0.16, "c_rbl": 30, "v_trip": 0.9,
          "i_read": 60, "i_keeper": 6, "t_sense": 0.25, "t_clk_rd": 0.4, "t_latch": 0.35, "t_out_hold": 0.6,
          "t_write": 1.0, "t_precharge": 1.5, "t_setup": 0.15, "t_hold": 0.1}


def test_written_file_reads_back(tmp_path):
    path = parameters.write(str(tmp_path), VALUES, "tt, 1.8 V, 25 C")
    assert os.path.basename(path) == "weyline_params.svh"
    text = open(path).read()
    assert text.startswith("// tt, 1.8 V, 25 C\n")
    assert "i_keeper = 6;" in text
    assert parameters.read(path) == pytest.approx(VALUES)


def test_hand_made_case_reads(cases):
    values = parameters.read(os.path.join(cases, "weyline_params.svh"))
    assert values == pytest.approx(VALUES)


@pytest.mark.parametrize("change, message", [
    ({"t_row": 0.0}, "t_row"),
    ({"i_keeper": -1.0}, "i_keeper"),
    ({"c_rbl": float("nan")}, "c_rbl"),
    ({"t_extra": 1.0}, "unknown"),
    ({"t_setup": 0.1, "t_hold": -0.1}, "not open"),
    ({"t_setup": -0.2, "t_hold": 0.1}, "not open"),
    ({"t_hold": float("inf")}, "t_hold"),
])
def test_writer_refuses_bad_values(tmp_path, change, message):
    with pytest.raises(ParameterError, match=message):
        parameters.write(str(tmp_path), {**VALUES, **change}, "bad")
    assert not (tmp_path / "weyline_params.svh").exists()


def test_writer_refuses_a_missing_value(tmp_path):
    values = dict(VALUES)
    del values["t_sense"]
    with pytest.raises(ParameterError, match="t_sense"):
        parameters.write(str(tmp_path), values, "bad")


@pytest.mark.parametrize("case, message", [("missing", "t_row"), ("negative", "i_keeper"),
                                           ("garbled", "not a parameter line")])
def test_reader_refuses_bad_files(cases, case, message):
    with pytest.raises(ParameterError, match=message):
        parameters.read(os.path.join(cases, case, "weyline_params.svh"))


def test_reader_refuses_a_repeated_name(tmp_path):
    path = tmp_path / "weyline_params.svh"
    path.write_text(parameters.text(VALUES, "twice") + "t_row = 0.3;\n")
    with pytest.raises(ParameterError, match="twice"):
        parameters.read(str(path))


@pytest.mark.parametrize("setup, hold", [(0.3, -0.1), (-0.05, 0.2)])
def test_window_may_lie_on_one_side_of_the_edge(tmp_path, setup, hold):
    path = parameters.write(str(tmp_path), {**VALUES, "t_setup": setup, "t_hold": hold}, "one side")
    assert parameters.read(path)["t_hold"] == pytest.approx(hold)
