import os

import pytest

from weyline_yield import cell, kit, netlist

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "yield")


def case(name):
    return os.path.join(CASES, name)


def renamed():
    return cell.identify(netlist.find_subcircuit(case("bitcell_renamed.spice"), cell.CELL))


def test_devices_found_by_connection():
    bitcell = renamed()
    assert (bitcell.q, bitcell.qb, bitcell.middle) == ("left", "right", "mid")
    names = {role: device.name for role, device in bitcell.roles.items()}
    assert names == {"down_qb": "xrightdown", "down_q": "xleftdown", "up_qb": "xrightup",
                     "up_q": "xleftup", "pass_q": "xgatea", "pass_qb": "xgateb",
                     "read_buffer": "xbuffer", "read_select": "xread"}
    assert [device.name for device in bitcell.core()] == \
        ["xrightdown", "xleftdown", "xrightup", "xleftup", "xgatea", "xgateb"]


def test_sizes_and_sigma_from_netlist():
    bitcell = renamed()
    select = bitcell.roles["read_select"]
    assert (select.width, select.length) == (1.0, 0.3)
    assert select.sigma == pytest.approx(10.6e-3, rel=0.01)
    assert bitcell.roles["up_q"].sigma == pytest.approx(kit.threshold_sigma(kit.PFET, 0.42, 0.5))


def test_open_loop_moves_only_the_inverter_gates():
    text = cell.open_loop(renamed(), "opened")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert text.splitlines()[0] == ".subckt opened wwl rwl wbl wblb rbl vdd vss open_qb open_q"
    assert lines["xrightdown"][2] == "open_qb" and lines["xrightup"][2] == "open_qb"
    assert lines["xleftdown"][2] == "open_q" and lines["xleftup"][2] == "open_q"
    assert lines["xbuffer"][2] == "left"
    assert lines["xgatea"][1:4] == ["left", "wwl", "wbl"]
    assert "pd=2.58" in lines["xread"]
    assert text.rstrip().endswith(".ends")


def test_missing_pullup_is_named():
    subcircuit = netlist.find_subcircuit(case("bitcell_missing_pullup.spice"), cell.CELL)
    with pytest.raises(netlist.NetlistError, match="pull-up pfet from left"):
        cell.identify(subcircuit)


def test_missing_width_fails_clearly():
    bitcell = cell.identify(netlist.find_subcircuit(case("bitcell_no_width.spice"), cell.CELL))
    with pytest.raises(netlist.NetlistError, match="xgatea has no W"):
        bitcell.roles["pass_q"].sigma


def test_unterminated_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read_subcircuits(case("bitcell_unterminated.spice"))


def test_missing_file_and_missing_cell():
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read_subcircuits(case("no_such_netlist.spice"))
    with pytest.raises(netlist.NetlistError, match="no subcircuit weyline_sense"):
        netlist.find_subcircuit(case("bitcell_renamed.spice"), "weyline_sense")


def test_multiplier_is_refused(tmp_path):
    text = open(case("bitcell_renamed.spice")).read().replace("mult=1 m=1", "mult=1 m=2")
    path = tmp_path / "multiplied.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="multiplier"):
        netlist.read_subcircuits(str(path))


def test_wrong_port_count_is_refused(tmp_path):
    text = open(case("bitcell_renamed.spice")).read().replace(" RBL VDD VSS", " RBL VDD")
    path = tmp_path / "ports.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="expected ports"):
        cell.identify(netlist.find_subcircuit(str(path), cell.CELL))


def test_signoff_form_with_lower_case_sizes():
    bitcell = cell.identify(netlist.find_subcircuit(case("bitcell_signoff_form.spice"), cell.CELL))
    assert (bitcell.q, bitcell.qb, bitcell.middle) == ("q", "qb", "rbl_mid")
    assert [device.name for device in bitcell.core()] == ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6"]
    sizes = [(device.width, device.length) for device in bitcell.core()]
    assert sizes == [(0.7, 0.3), (0.7, 0.3), (0.42, 0.5), (0.42, 0.5), (0.55, 0.3), (0.55, 0.3)]
    assert "ad='int((nf+1)/2)" in bitcell.roles["pass_q"].line()


def test_probe_cell_puts_storage_nodes_on_ports():
    text = cell.probe_cell(renamed(), "probed")
    lines = text.splitlines()
    assert lines[0] == ".subckt probed wwl rwl wbl wblb rbl vdd vss left right"
    assert len([line for line in lines if line.startswith("x")]) == 8
    assert lines[-1] == ".ends"
