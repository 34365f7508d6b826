import pytest


def printed(case, name):
    with open(case(name)) as handle:
        return handle.read()


def test_known_value_is_read_exactly(plots, case):
    entries = plots.read_printed(printed(case, "read_access_printed.log"), "read_access")
    assert len(entries) == 5
    assert plots.printed_figure(entries, "tt", "access_ns", vdd=1.35) == 2.2347


def test_series_follows_the_supplies(plots, case):
    series = plots.access_series("tt", printed(case, "read_access_printed.log"), {"tt": 25.0})
    assert series["temp"] == 25.0
    assert series["supplies"] == list(plots.ACCESS_SUPPLIES)
    assert series["access_ns"] == [3.2694, 2.2347, 1.7407, 1.3983, 1.1811]


def test_missing_supply_fails(plots, case):
    with pytest.raises(plots.PlotError, match="no run printed at tt vdd=1.5"):
        plots.access_series("tt", printed(case, "read_access_missing.log"), {"tt": 25.0})


def test_garbled_value_fails(plots, case):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.access_series("tt", printed(case, "read_access_garbled_value.log"), {"tt": 25.0})


def test_garbled_line_fails(plots, case):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_printed(printed(case, "read_access_garbled_line.log"), "read_access")


def test_other_corner_and_figure_fail(plots, case):
    entries = plots.read_printed(printed(case, "read_access_printed.log"), "read_access")
    with pytest.raises(plots.PlotError, match="no run printed"):
        plots.printed_figure(entries, "ss", "access_ns", vdd=1.2)
    with pytest.raises(plots.PlotError, match="printed no supply_ma"):
        plots.printed_figure(entries, "tt", "supply_ma", vdd=1.2)


def test_value_that_is_not_finite_fails(plots):
    entries = plots.read_printed("read_access tt vdd=1.2: access_ns=nan\n", "read_access")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.printed_figure(entries, "tt", "access_ns", vdd=1.2)


def test_factorial_figures_by_corner_and_temperature(plots, case):
    entries = plots.read_printed(printed(case, "factorial_printed.log"), "factorial")
    assert plots.printed_figure(entries, "sf", "hold_snm_mv", vdd=1.2, temp=0) == 337.87
    assert plots.printed_figure(entries, "fs", "write_margin_mv", vdd=1.2, temp=0) == 310.16
    with pytest.raises(plots.PlotError, match="no run printed"):
        plots.printed_figure(entries, "fs", "hold_snm_mv", vdd=1.2, temp=70)


def test_unknown_plot_is_refused(plots):
    with pytest.raises(SystemExit) as stopped:
        plots.main(["read_access", "eye"])
    assert stopped.value.code == 2
