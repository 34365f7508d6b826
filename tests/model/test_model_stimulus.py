import os

import pytest

from weyline_model import netlists, stimulus, transistor
from weyline_model.stimulus import StimulusError

NS = 1e-9


def same(events, expected):
    """Events of one signal against (time, value) pairs, times to a femtosecond."""
    assert [value for _, value in events] == [value for _, value in expected]
    assert [time for time, _ in events] == pytest.approx([time for time, _ in expected], abs=1e-15)


def test_read_access_stimulus():
    read_access = stimulus.read(netlists.project_file(*transistor.STIMULUS))
    assert read_access.period == pytest.approx(20 * NS)
    assert read_access.cycles == 5
    assert read_access.stored == {row: 0 for row in range(15)} | {15: 0xffff}
    assert read_access.falling_edges() == pytest.approx([(k + 0.5) * 20 * NS + 0.1 * NS for k in range(5)])
    events = [(time, value) for time, name, value in read_access.events if name == "we"]
    same(events, [(0.0, 0), (60.6 * NS, 1), (80.6 * NS, 0)])
    assert read_access.initial("addr3") == 1
    assert read_access.initial("addr0") == 0


TEXT = """* a stimulus
.csparam period=10e-9
.csparam cycles=2
vclk clk_source 0 pwl(
+ 0 {vdd}
+ 5n {vdd}
+ 5.2n 0
+ )
rclk clk_source clk 500
"""


def full(text):
    lines = [text]
    for name in stimulus.INPUTS[1:]:
        lines.append(f"v{name} {name}_source 0 pwl(0 0)")
    return "\n".join(lines) + "\n"


def test_small_stimulus_parses():
    small = stimulus.parse(full(TEXT + ".ic v(xdut.xarray.xr3c5_q)={vdd} v(xdut.xarray.xr3c5_qb)=0 "
                                       "v(xdut.xarray.xr3c0_q)=0\n"))
    assert small.period == pytest.approx(10 * NS)
    assert small.stored == {3: 1 << 5}
    same([(time, value) for time, name, value in small.events if name == "clk"], [(0.0, 1), (5.1 * NS, 0)])


@pytest.mark.parametrize("text, message", [
    (full(TEXT.replace(".csparam cycles=2\n", "")), "cycles"),
    (TEXT, "no source"),
    (full(TEXT.replace("5.2n 0", "5.2n")), "odd"),
    (full(TEXT.replace("5.2n 0", "5.2x 0")), "suffix"),
    (full(TEXT.replace("5.2n 0", "5.2n 1.1")), "level"),
    (full(TEXT + ".ic v(xdut.wbl0)={vdd}\n"), "stored bit"),
    (full(TEXT + ".ic v(xdut.xarray.xr3c5_q)={vdd} v(xdut.xarray.xr3c5_qb)={vdd}\n"), "inverse"),
    (full(TEXT + ".ic v(xdut.xarray.xr3c5_qb)=0\n"), "inverse"),
])
def test_garbled_stimulus_fails(text, message):
    with pytest.raises(StimulusError, match=message):
        stimulus.parse(text)


def test_byte_enables_are_read(cases):
    byte_writes = stimulus.read(os.path.join(cases, "byte_writes.sp"))
    assert byte_writes.cycles == 4
    assert byte_writes.stored == {15: 0xffff}
    low = [(time, value) for time, name, value in byte_writes.events if name == "wmask0"]
    high = [(time, value) for time, name, value in byte_writes.events if name == "wmask1"]
    same(low, [(0.0, 1), (10.35 * NS, 0)])
    same(high, [(0.0, 0), (10.35 * NS, 1), (20.35 * NS, 0)])
    assert byte_writes.points["wmask1"][0] == (0.0, 0)
    assert byte_writes.level("wmask1", 15.1 * NS) == 1


def test_far_row_follows_the_enabled_bytes(cases):
    byte_writes = stimulus.read(os.path.join(cases, "byte_writes.sp"))
    assert transistor.far_row_words(byte_writes) == [0xffff, 0xff34, 0xab34, 0xab34, 0xab34]
    low, high = transistor.cases(byte_writes)["write"]
    assert set(low[1]) == {0, 1, 3, 6, 7} and set(high[1]) == {10, 12, 14}


def test_stimulus_without_a_byte_enable_fails(cases):
    with pytest.raises(StimulusError, match="no source for wmask1"):
        stimulus.read(os.path.join(cases, "no_wmask1.sp"))


def test_cycles_are_laid_out_like_the_bench_stimulus():
    laid_out = stimulus.from_cycles([(0, 0, 0, 0), (1, 0, 5, 0)], 20 * NS, 10.5 * NS, {5: 0x1234})
    clock = [(time, value) for time, name, value in laid_out.events if name == "clk"]
    same(clock, [(0.0, 1), (10.1 * NS, 0), (20.1 * NS, 1), (30.1 * NS, 0)])
    enable = [(time, value) for time, name, value in laid_out.events if name == "en"]
    same(enable, [(0.0, 0), (20.6 * NS, 1)])
    for name in stimulus.BYTE_ENABLES:
        assert {value for _, signal, value in laid_out.events if signal == name} == {1}
        assert laid_out.initial(name) == 1
    with pytest.raises(StimulusError):
        stimulus.from_cycles([(0, 0, 0, 0)], 10 * NS, 12 * NS)


def test_transistor_run_adds_a_write_of_ones_to_the_far_row():
    read_access = stimulus.read(netlists.project_file(*transistor.STIMULUS))
    extended = transistor.added_write(read_access)
    assert extended.cycles == 6
    same([(time, value) for time, name, value in extended.events if name == "clk"][-2:],
         [(100.1 * NS, 1), (110.1 * NS, 0)])
    same([(time, value) for time, name, value in extended.events if name == "we"],
         [(0.0, 0), (60.6 * NS, 1), (80.6 * NS, 0), (100.6 * NS, 1)])
    same([(time, value) for time, name, value in extended.events if name == "din7"], [(0.0, 0), (100.6 * NS, 1)])
    assert [event for event in extended.events if event[1] in ("en", "addr0") and event[0] > 90 * NS] == []
    assert transistor.far_row_words(extended) == [0xffff, 0xffff, 0xffff, 0xffff, 0, 0, 0xffff]

    lines = transistor.alter_lines(read_access, extended, 1.2)
    assert len(lines) == 18 and lines[0].startswith("alter @vclk[pwl] = [ 0.000000e+00 1.2 ")
    assert lines[0].endswith("1.000000e-07 0 1.002000e-07 1.2 1.100000e-07 1.2 1.102000e-07 0 ]")


def test_transistor_cases_follow_the_stimulus():
    extended = transistor.added_write(stimulus.read(netlists.project_file(*transistor.STIMULUS)))
    found = transistor.cases(extended)
    every = set(range(16))
    (window, bits), = found["read1"]
    assert window == pytest.approx((29.5 * NS, 40 * NS)) and set(bits) == every
    (window, bits), = found["read0"]
    assert window == pytest.approx((89.5 * NS, 100 * NS)) and set(bits) == every
    (window, bits), = found["precharge"]
    assert window == pytest.approx((39.5 * NS, 50 * NS))
    zeros, ones = found["write"]
    assert zeros[0] == pytest.approx((69.5 * NS, 80 * NS)) and set(zeros[1].values()) == {0}
    assert ones[0] == pytest.approx((109.5 * NS, 120 * NS)) and set(ones[1].values()) == {1}
    assert len(zeros[1]) == len(ones[1]) == 16


def test_a_stimulus_that_ends_high_cannot_take_the_added_write():
    read_access = stimulus.read(netlists.project_file(*transistor.STIMULUS))
    read_access.points["clk"] = read_access.points["clk"][:-1]
    with pytest.raises(StimulusError, match="falling clock edge"):
        transistor.added_write(read_access)
