import os
import shutil

import pytest

from weyline_model import icarus, stimulus, waves
from weyline_model.stimulus import Stimulus

NS = 1e-9
ACCESS1 = 1.35
ACCESS0 = 0.75
HOLD = 0.6


@pytest.fixture(autouse=True)
def simulator():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path")


def params(cases, case=""):
    return os.path.join(cases, case, "weyline_params.svh")


def pattern(cycles, edges, stored):
    """Cycles (en, we, address, word) or (en, we, address, word, wmask), each with its own (fall, rise)
    in ns; inputs change 0.3 ns after the rise before, and wmask is 0b11 unless given."""
    events = [(0.0, "clk", 1)]
    rise = 0.0
    for (enable, write, address, word, *mask), (fall, next_rise) in zip(cycles, edges):
        at = 0.0 if rise == 0 else (rise + 0.3) * NS
        mask = mask[0] if mask else 0b11
        levels = {"en": enable, "we": write, "wmask0": mask & 1, "wmask1": mask >> 1}
        levels.update({f"addr{bit}": (address >> bit) & 1 for bit in range(4)})
        levels.update({f"din{bit}": (word >> bit) & 1 for bit in range(16)})
        events += [(at, name, value) for name, value in levels.items()]
        events += [(fall * NS, "clk", 0), (next_rise * NS, "clk", 1)]
        rise = next_rise
    events.sort(key=lambda event: event[0])
    return Stimulus(period=10 * NS, cycles=len(cycles), events=events, stored=stored)


def value(trace, bit, at_ns):
    return icarus.value_at(trace.bit(bit), at_ns * NS)


def word(trace, at_ns):
    return "".join(value(trace, bit, at_ns) for bit in reversed(range(16)))


def test_read_times_follow_the_equations(cases, tmp_path):
    stored = {15: 0x00ff, 14: 0xff00}
    cycles = [(1, 0, 15, 0), (1, 0, 14, 0)]
    trace = icarus.run(params(cases), pattern(cycles, [(5, 10), (15, 20)], stored), tmp_path, stop=25 * NS)

    # second read: old word until the output hold time, unknown, then each value at its access
    assert word(trace, 15 + HOLD - 0.01) == "0000000011111111"
    assert word(trace, 15 + HOLD + 0.01) == "x" * 16
    assert value(trace, 0, 15 + ACCESS0 + 0.01) == "0"
    assert value(trace, 8, 15 + ACCESS0 + 0.01) == "x"
    assert value(trace, 8, 15 + ACCESS1 - 0.01) == "x"
    assert word(trace, 15 + ACCESS1 + 0.01) == "1111111100000000"
    zero = [time for time, level in trace.bit(0) if level == "0"]
    one = [time for time, level in trace.bit(8) if level == "1"]
    assert zero[-1] == pytest.approx((15 + ACCESS0) * NS, abs=1e-12)
    assert one[-1] == pytest.approx((15 + ACCESS1) * NS, abs=1e-12)


def test_read_access_stimulus_gives_both_access_times(cases, tmp_path):
    from weyline_model import netlists, transistor
    read_access = stimulus.read(netlists.project_file(*transistor.STIMULUS))
    trace = icarus.run(params(cases), read_access, tmp_path)
    delays, notes = icarus.access_times(trace, read_access)
    assert notes == []
    worst = waves.worst_by_level(delays)
    assert worst[1] == pytest.approx(ACCESS1 * NS, abs=1e-12)
    assert worst[0] == pytest.approx(ACCESS0 * NS, abs=1e-12)


def test_supply_enters_the_bitline_fall(cases, tmp_path):
    trace = icarus.run(params(cases), pattern([(1, 0, 1, 0)], [(5, 10)], {1: 0x0001}), tmp_path,
                       supply=1.79, stop=10 * NS)
    rise = [time for time, level in trace.bit(0) if level == "1"]
    assert rise[-1] == pytest.approx((5 + 0.3 + 0.2 + 0.1 + 30 * 0.89 / 54 + 0.25) * NS, abs=1.5e-12)


@pytest.mark.parametrize("supply", [1.7, 1.82])
def test_supply_away_from_the_characterised_one_stops(cases, tmp_path, supply):
    with pytest.raises(icarus.ModelError, match="vdd"):
        icarus.run(params(cases), pattern([(1, 0, 1, 0)], [(5, 10)], {}), tmp_path, supply=supply, stop=10 * NS)


@pytest.mark.parametrize("case, name", [("missing", "t_row"), ("negative", "i_keeper")])
def test_missing_or_negative_parameter_stops(cases, tmp_path, case, name):
    with pytest.raises(icarus.ModelError, match=name):
        icarus.run(params(cases, case), pattern([(1, 0, 1, 0)], [(5, 10)], {}), tmp_path, supply=1.8,
                   stop=10 * NS)


def test_garbled_parameter_file_does_not_compile(cases, tmp_path):
    with pytest.raises(icarus.ModelError, match="iverilog"):
        icarus.run(params(cases, "garbled"), pattern([(1, 0, 1, 0)], [(5, 10)], {}), tmp_path, supply=1.8)


def test_model_without_a_parameter_file_does_not_compile(tmp_path):
    with pytest.raises(icarus.ModelError, match="iverilog"):
        icarus.run(str(tmp_path / "weyline_params.svh"), pattern([(1, 0, 1, 0)], [(5, 10)], {}), tmp_path,
                   supply=1.8)


def test_short_low_phase_leaves_the_slow_bits_unknown(cases, tmp_path):
    trace = icarus.run(params(cases), pattern([(1, 0, 15, 0)], [(5, 6.0)], {15: 0x00ff}), tmp_path, stop=9 * NS)
    assert word(trace, 8) == "00000000" + "x" * 8


def test_short_high_phase_leaves_discharged_bits_unknown(cases, tmp_path):
    cycles = [(1, 0, 15, 0), (1, 0, 15, 0), (1, 0, 15, 0)]
    edges = [(5, 10), (11.0, 16), (21, 26)]
    trace = icarus.run(params(cases), pattern(cycles, edges, {15: 0x00ff}), tmp_path, stop=26 * NS)
    assert word(trace, 9) == "0000000011111111"
    assert word(trace, 15) == "00000000" + "x" * 8
    assert word(trace, 25) == "0000000011111111"


def test_write_needs_its_time(cases, tmp_path):
    cycles = [(1, 1, 3, 0x1234), (1, 0, 3, 0), (1, 1, 4, 0x4321), (1, 0, 4, 0)]
    edges = [(5, 10), (15, 20), (25, 25.8), (35, 40)]
    trace = icarus.run(params(cases), pattern(cycles, edges, {}), tmp_path, stop=40 * NS)
    assert word(trace, 19) == format(0x1234, "016b")
    assert word(trace, 39) == "x" * 16


def test_idle_cycle_holds_dout(cases, tmp_path):
    cycles = [(1, 0, 15, 0), (0, 0, 14, 0), (0, 1, 15, 0xffff), (1, 0, 15, 0)]
    edges = [(5, 10), (15, 20), (25, 30), (35, 40)]
    trace = icarus.run(params(cases), pattern(cycles, edges, {15: 0x00f0, 14: 0x0f00}), tmp_path, stop=40 * NS)
    changes = [time for time, _ in trace.changes]
    assert all(time < 10 * NS or time > 35 * NS for time in changes)
    assert word(trace, 39) == format(0x00f0, "016b")


def test_sweep_runner_passes_and_fails(cases, tmp_path):
    cycles = [(1, 1, 2, 0xbeef, None), (1, 0, 2, 0, 0xbeef)]
    slow = icarus.simulate(params(cases), 10 * NS, cycles, tmp_path / "slow")
    assert slow.passed and slow.failures == []
    ones = [delay for (cycle, bit), delay in slow.access.items() if (0xbeef >> bit) & 1]
    assert max(ones) == pytest.approx(ACCESS1 * NS, abs=1e-12)
    fast = icarus.simulate(params(cases), 2.2 * NS, cycles, tmp_path / "fast")
    assert not fast.passed
    assert len(fast.failures) == bin(0xbeef).count("1")


def test_write_to_an_unknown_row_spoils_every_word(cases, tmp_path):
    stored = {row: 0x0f0f for row in range(16)}
    events = pattern([(1, 1, 5, 0xffff), (1, 0, 9, 0)], [(5, 10), (15, 20)], stored).events
    events = [(time, name, "x" if name == "addr2" and time == 0 else value) for time, name, value in events]
    trace = icarus.run(params(cases), Stimulus(10 * NS, 2, events, stored), tmp_path, stop=20 * NS)
    assert word(trace, 19) == "x" * 16


INPUT_SETUP = 0.15
INPUT_HOLD = 0.1


def with_moves(stimulus, moves):
    """The stimulus with more input events, each (time in ns, name, value)."""
    events = stimulus.events + [(time * NS, name, value) for time, name, value in moves]
    events.sort(key=lambda event: event[0])
    return Stimulus(stimulus.period, stimulus.cycles, events, stimulus.stored)


def test_bitline_fall_on_the_wordline_ramp(cases, tmp_path):
    # a wordline ten times slower than the bitline charge: the bitline trips on the ramp, at
    # sqrt(2 * 1.25 * 8 * 0.5) = sqrt(10) ns after RWL passes half supply
    text = open(params(cases)).read().replace("t_rwl_rise = 0.16;", "t_rwl_rise = 8;")
    folder = tmp_path / "slow"
    folder.mkdir()
    (folder / "weyline_params.svh").write_text(text)
    trace = icarus.run(str(folder / "weyline_params.svh"), pattern([(1, 0, 1, 0)], [(5, 15)], {1: 0x0001}),
                       tmp_path, stop=15 * NS)
    rise = [time for time, level in trace.bit(0) if level == "1"]
    assert rise[-1] == pytest.approx((5 + 0.3 + 0.2 + 10 ** 0.5 + 0.25) * NS, abs=1.5e-12)


def written_word(cases, tmp_path, moves, address=3, word=0x1234):
    """The word read back after a write of word whose inputs also make the given moves."""
    cycles = [(1, 1, address, word), (1, 0, address, 0)]
    stimulus = with_moves(pattern(cycles, [(5, 10), (15, 20)], {address: 0xffff}), moves)
    trace = icarus.run(params(cases), stimulus, tmp_path, stop=20 * NS)
    return word_at(trace, 19.9)


def word_at(trace, at_ns):
    return "".join(value(trace, bit, at_ns) for bit in reversed(range(16)))


@pytest.mark.parametrize("at", [5 - INPUT_SETUP + 0.01, 5 - 0.01, 5 + INPUT_HOLD - 0.01])
def test_data_moving_inside_the_window_leaves_its_bit_unknown(cases, tmp_path, at):
    # din2 of 0x1234 is 1, and moves to 0 inside the window
    got = written_word(cases, tmp_path, [(at, "din2", 0)])
    expected = format(0x1234, "016b")
    assert got == expected[:13] + "x" + expected[14:]


@pytest.mark.parametrize("at, bit", [(5 - INPUT_SETUP - 0.01, "0"), (5 + INPUT_HOLD + 0.01, "1")])
def test_data_moving_outside_the_window_is_taken_at_the_edge(cases, tmp_path, at, bit):
    got = written_word(cases, tmp_path, [(at, "din2", 0)])
    expected = format(0x1234, "016b")
    assert got == expected[:13] + bit + expected[14:]


def test_address_moving_inside_the_window_of_a_write_spoils_every_word(cases, tmp_path):
    stored = {row: 0x0f0f for row in range(16)}
    cycles = [(1, 1, 3, 0xffff), (1, 0, 9, 0)]
    stimulus = with_moves(pattern(cycles, [(5, 10), (15, 20)], stored), [(5.05, "addr0", 0)])
    trace = icarus.run(params(cases), stimulus, tmp_path, stop=20 * NS)
    assert word_at(trace, 19.9) == "x" * 16


@pytest.mark.parametrize("name, moved", [("addr1", 1), ("en", 0), ("we", 1)])
def test_control_moving_inside_the_window_of_a_read_leaves_dout_unknown(cases, tmp_path, name, moved):
    cycles = [(1, 0, 1, 0), (1, 0, 1, 0)]
    stimulus = with_moves(pattern(cycles, [(5, 10), (15, 20)], {1: 0x00ff}), [(14.9, name, moved)])
    trace = icarus.run(params(cases), stimulus, tmp_path, stop=20 * NS)
    assert word_at(trace, 9.9) == format(0x00ff, "016b")
    assert word_at(trace, 19.9) == "x" * 16


def test_window_before_the_edge_reaches_up_to_the_edge(cases, tmp_path):
    # a latch that closes 0.1 ns before the edge: a move after that but before the edge is held
    # unknown, since the model takes its inputs at the edge
    text = open(params(cases)).read().replace("t_setup = 0.15;", "t_setup = 0.3;").replace(
        "t_hold = 0.1;", "t_hold = -0.1;")
    folder = tmp_path / "early"
    folder.mkdir()
    (folder / "weyline_params.svh").write_text(text)
    cycles = [(1, 1, 3, 0x1234), (1, 0, 3, 0)]
    expected = format(0x1234, "016b")
    for at, bit in [(4.95, "x"), (4.75, "x"), (4.65, "0"), (5.01, "1")]:
        stimulus = with_moves(pattern(cycles, [(5, 10), (15, 20)], {3: 0xffff}), [(at, "din2", 0)])
        trace = icarus.run(str(folder / "weyline_params.svh"), stimulus, tmp_path / f"run_{at}", stop=20 * NS)
        assert word_at(trace, 19.9) == expected[:13] + bit + expected[14:], at


def test_byte_write_stimulus_reads_back_its_bytes(cases, tmp_path):
    byte_writes = stimulus.read(os.path.join(cases, "byte_writes.sp"))
    trace = icarus.run(params(cases), byte_writes, tmp_path)
    assert word_at(trace, 39.9) == format(0xab34, "016b")


@pytest.mark.parametrize("mask, expected", [(0b00, 0xffff), (0b01, 0xff34), (0b10, 0x12ff), (0b11, 0x1234)])
def test_each_mask_writes_its_own_bytes(cases, tmp_path, mask, expected):
    cycles = [(1, 1, 3, 0x1234, mask), (1, 0, 3, 0)]
    trace = icarus.run(params(cases), pattern(cycles, [(5, 10), (15, 20)], {3: 0xffff}), tmp_path, stop=20 * NS)
    assert word_at(trace, 19.9) == format(expected, "016b")


@pytest.mark.parametrize("mask, name, expected", [
    (0b11, "wmask1", "x" * 8 + "00110100"),
    (0b01, "wmask1", "x" * 8 + "00110100"),
    (0b11, "wmask0", "00010010" + "x" * 8),
    (0b10, "wmask0", "00010010" + "x" * 8),
])
def test_byte_enable_moving_inside_the_window_leaves_its_byte_unknown(cases, tmp_path, mask, name, expected):
    moved = 1 - ((mask >> int(name[-1])) & 1)
    cycles = [(1, 1, 3, 0x1234, mask), (1, 0, 3, 0)]
    stimulus = with_moves(pattern(cycles, [(5, 10), (15, 20)], {3: 0xffff}), [(5 - 0.01, name, moved)])
    trace = icarus.run(params(cases), stimulus, tmp_path, stop=20 * NS)
    assert word_at(trace, 19.9) == expected


def test_byte_enables_are_ignored_in_a_read(cases, tmp_path):
    cycles = [(1, 0, 1, 0, 0b00), (1, 0, 1, 0, 0b10)]
    stimulus = with_moves(pattern(cycles, [(5, 10), (15, 20)], {1: 0x00ff}), [(14.95, "wmask0", 1)])
    trace = icarus.run(params(cases), stimulus, tmp_path, stop=20 * NS)
    assert word_at(trace, 9.9) == format(0x00ff, "016b")
    assert word_at(trace, 19.9) == format(0x00ff, "016b")


def test_write_with_both_enables_low_is_idle(cases, tmp_path):
    cycles = [(1, 0, 2, 0), (1, 1, 2, 0x0000, 0b00), (1, 0, 2, 0)]
    trace = icarus.run(params(cases), pattern(cycles, [(5, 10), (15, 20), (25, 30)], {2: 0xbeef}), tmp_path,
                       stop=30 * NS)
    assert word_at(trace, 9.9) == format(0xbeef, "016b")
    assert all(time < 10 * NS or time > 25 * NS for time, _ in trace.changes)
    assert word_at(trace, 29.9) == format(0xbeef, "016b")


def test_write_to_an_unknown_row_spoils_only_the_enabled_byte(cases, tmp_path):
    stored = {row: 0x0f0f for row in range(16)}
    events = pattern([(1, 1, 5, 0xffff, 0b10), (1, 0, 9, 0)], [(5, 10), (15, 20)], stored).events
    events = [(time, name, "x" if name == "addr2" and time == 0 else value) for time, name, value in events]
    trace = icarus.run(params(cases), Stimulus(10 * NS, 2, events, stored), tmp_path, stop=20 * NS)
    assert word(trace, 19) == "x" * 8 + "00001111"


def test_pattern_without_byte_enables_stops(cases, tmp_path):
    events = pattern([(1, 1, 5, 0xffff), (1, 0, 5, 0)], [(5, 10), (15, 20)], {}).events
    events = [event for event in events if not event[1].startswith("wmask")]
    with pytest.raises(icarus.ModelError, match="wmask0, wmask1"):
        icarus.run(params(cases), Stimulus(10 * NS, 2, events, {}), tmp_path, stop=20 * NS)
