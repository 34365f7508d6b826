import pytest


def test_known_file(plots, case):
    rows = plots.read_shmoo(case("shmoo.csv"))
    assert len(rows) == 27
    assert rows[0] == ("tt", 1.2, 5.0, False)
    assert rows[1] == ("tt", 1.2, 10.0, True)
    assert {row[0] for row in rows} == {"tt", "ss", "ff"}


def test_summary_gives_the_shortest_pass(plots, case):
    summary = plots.shmoo_summary(plots.read_shmoo(case("shmoo.csv")))
    assert ("ss", 1.2, 3, 1, 20.0) in summary
    assert ("ff", 1.8, 3, 3, 5.0) in summary


def test_missing_column_fails(plots, case):
    with pytest.raises(plots.PlotError, match="no column period_ns"):
        plots.read_shmoo(case("shmoo_no_period.csv"))


def test_unknown_result_fails(plots, case):
    with pytest.raises(plots.PlotError, match="unknown result 'marginal'"):
        plots.read_shmoo(case("shmoo_unknown_result.csv"))


def test_missing_comment_line_fails(plots, tmp_path):
    path = tmp_path / "shmoo.csv"
    path.write_text("corner,vdd,period_ns,result\ntt,1.2,10,pass\n")
    with pytest.raises(plots.PlotError, match="not a comment"):
        plots.read_shmoo(str(path))


def test_missing_file_fails(plots, tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_shmoo(str(tmp_path / "shmoo.csv"))
