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
    assert read_access.stored == {15: 0xffff, 14: 0}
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
    small = stimulus.parse(full(TEXT + ".ic v(xdut.xarray.xr3c5_q)={vdd} v(xdut.xarray.xr3c0_q)=0\n"))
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
])
def test_garbled_stimulus_fails(text, message):
    with pytest.raises(StimulusError, match=message):
        stimulus.parse(text)


def test_cycles_are_laid_out_like_the_bench_stimulus():
    laid_out = stimulus.from_cycles([(0, 0, 0, 0), (1, 0, 5, 0)], 20 * NS, 10.5 * NS, {5: 0x1234})
    clock = [(time, value) for time, name, value in laid_out.events if name == "clk"]
    same(clock, [(0.0, 1), (10.1 * NS, 0), (20.1 * NS, 1), (30.1 * NS, 0)])
    enable = [(time, value) for time, name, value in laid_out.events if name == "en"]
    same(enable, [(0.0, 0), (20.6 * NS, 1)])
    with pytest.raises(StimulusError):
        stimulus.from_cycles([(0, 0, 0, 0)], 10 * NS, 12 * NS)
