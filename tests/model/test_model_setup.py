import pytest

from weyline_model import characterise, environment, netlists, transistor
from weyline_model.environment import UsageError


def files(tmp_path, supply="1.8"):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.temp 25\n.param vdd={supply}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25"}


def test_setup_from_the_environment(tmp_path):
    setup = environment.setup_from(files(tmp_path))
    assert setup.supply == 1.8
    assert setup.label == "tt, 1.8 V, 25 C"
    assert (tmp_path / "run").is_dir()


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_HEADER": ""}, "SIGNOFF_HEADER"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "does not exist"),
    ({"SIGNOFF_VDD": "1.2"}, "disagrees"),
    ({"SIGNOFF_VDD": "high"}, "not a number"),
])
def test_setup_refuses_a_bad_environment(tmp_path, change, message):
    with pytest.raises(UsageError, match=message):
        environment.setup_from({**files(tmp_path), **change})


def test_supply_may_come_from_the_header_alone(tmp_path):
    environ = files(tmp_path, supply="1.2")
    environ["SIGNOFF_VDD"] = ""
    assert environment.setup_from(environ).supply == 1.2


def test_setup_needs_the_header_supply(tmp_path):
    environ = files(tmp_path)
    (tmp_path / "header.spice").write_text("* no supply\n")
    with pytest.raises(UsageError, match="vdd"):
        environment.setup_from(environ)


def test_periphery_is_the_macro_without_its_array():
    with open(netlists.project_file("netlist", "weyline.sp")) as handle:
        subckt, ports, array_nodes = netlists.periphery(handle.read())
    cards = netlists.cards(subckt)
    head = cards[0].split()
    assert head[:2] == [".subckt", netlists.PERIPHERY]
    assert head[2:2 + len(ports)] == ports
    assert "rbl15" in head and "wwl_lo0" in head and "wwl_hi15" in head and head.count("vdd") == 1
    assert not any(card.split()[-1] == "weyline_array" for card in cards)
    assert any(card.startswith("xcontrol ") for card in cards)
    assert array_nodes[-2:] == ["vdd", "vss"] and len(array_nodes) == 16 * 6 + 2


def test_periphery_needs_one_array():
    text = ".subckt weyline a b vdd vss\nx1 a vdd vss weyline_array\nx2 b vdd vss weyline_array\n.ends weyline\n"
    with pytest.raises(netlists.NetlistError, match="2 instances"):
        netlists.periphery(text)
    with pytest.raises(netlists.NetlistError, match="no single"):
        netlists.periphery("* nothing\n")


def test_transistor_deck_keeps_the_sign_off_settings(tmp_path):
    from weyline_model import stimulus
    setup = environment.setup_from(files(tmp_path))
    original = stimulus.read(netlists.project_file(*transistor.STIMULUS))
    deck = transistor.deck(setup, original, transistor.added_write(original))
    assert deck.splitlines()[0].startswith("weyline model")
    assert ".tran 10p 120n 0 150p" in deck and ".option klu bypass=1 trtol=1" in deck
    # the stimulus is included as it stands, and the added write alters its sources before the run
    control = deck[deck.index(".control"):]
    assert control.index("alter @vclk[pwl]") < control.index("\nrun\n")
    for name in ("weyline.sp", "weyline_decoder.sp", "weyline_column.sp", "weyline_wires.sp", "macro.inc",
                 "read_access.sp", "sky130_fd_sc_hd.spice", "header.spice", "cells.spice"):
        assert any(line.startswith(".include /") and line.endswith(name) for line in deck.splitlines()), name
    assert "$ROOT" not in deck


def test_block_deck_clamps_two_bitlines_and_stores_every_cell(tmp_path):
    setup = environment.setup_from(files(tmp_path))
    with open(netlists.project_file("netlist", "weyline.sp")) as handle:
        _, ports, array_nodes = netlists.periphery(handle.read())
    deck, sinks = characterise.block_deck(setup, 0.87, 5e-6, characterise.timeline(1.8), ["periphery.sp"],
                                          array_nodes, ports)
    cards = netlists.cards(deck)
    periphery = next(card for card in cards if card.startswith("xp "))
    array = next(card for card in cards if card.startswith("xarray "))
    for bit in characterise.CLAMPS:
        assert f"rbl{bit}_column" in periphery.split() and f"rbl{bit}" in array.split()
    assert "vclamp0 rbl0 0 0.87" in cards and "vclamp1 rbl1 0 {vdd}" in cards
    assert sinks[1] == pytest.approx(2 * sinks[0])
    initial = next(card for card in cards if card.startswith(".ic ")).split()[1:]
    assert len([item for item in initial if item.startswith("v(xarray.")]) == 256
    assert "v(xarray.xr15c0_q)={vdd}" in initial and "v(xarray.xr15c14_q)=0" in initial
    assert "v(xarray.xr3c0_q)=0" in initial and "v(wbl0)={vdd}" in initial and "v(wblb15)={vdd}" in initial


def test_simulator_log_must_end_cleanly():
    from weyline_model import spice
    spice.check_log(f"Circuit: x\n{spice.DONE}\n", "deck", 0)
    with pytest.raises(spice.SimulationError, match="last command"):
        spice.check_log("Circuit: x\n", "deck", 0)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.check_log(f"Error: unknown subckt: xarray\n{spice.DONE}\n", "deck", 0)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check_log(f"doAnalyses: TRAN:  Timestep too small\n{spice.DONE}\n", "deck", 0)
    with pytest.raises(spice.SimulationError, match="exited with 1"):
        spice.check_log(f"{spice.DONE}\n", "deck", 1)


def test_simulator_table_must_match_its_vectors(tmp_path):
    from weyline_model import spice
    path = tmp_path / "table.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n2e-9 1 2e-9 2\n")
    time, vectors = spice.read_table(str(path), ["a", "b"])
    assert list(time) == [0, 1e-9, 2e-9] and list(vectors["b"]) == [2, 2, 2]
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_table(str(path), ["a"])
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 2\n2e-9 1 2e-9 2\n")
    with pytest.raises(spice.SimulationError, match="finite"):
        spice.read_table(str(path), ["a", "b"])
    with pytest.raises(spice.SimulationError, match="can't be read"):
        spice.read_table(str(tmp_path / "none.txt"), ["a", "b"])
