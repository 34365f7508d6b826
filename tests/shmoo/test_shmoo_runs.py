import sys

import pytest

RUN = "spec/model/tt_temp_25.0_vdd_1.2"


def test_complete_run_is_read(shmoo, case):
    runs = shmoo.collect(case("complete"), "tt", 25.0, (1.2,))
    assert len(runs) == 1
    run = runs[0]
    assert (run.corner, run.temperature, run.supply) == ("tt", 25.0, 1.2)
    assert run.parameter_file.endswith(f"{RUN}/weyline_params.svh")
    assert run.figures["access_ns"] == 1.25
    assert run.figures["error_pct"] == 2.5
    assert run.figures["transistor_access0_ns"] == 0.74
    assert run.figures["t_precharge_ns"] == 1.5


def test_missing_parameter_file_fails(shmoo, case):
    with pytest.raises(shmoo.ShmooError, match="wrote no weyline_params.svh"):
        shmoo.collect(case("no_parameters"), "tt", 25.0, (1.2,))


def test_missing_figure_fails(shmoo, case):
    with pytest.raises(shmoo.ShmooError, match="prints no error_pct"):
        shmoo.collect(case("no_figure"), "tt", 25.0, (1.2,))


def test_failed_run_gives_its_error(shmoo, case):
    with pytest.raises(shmoo.ShmooError, match="prints no access_ns.*no line for dout3"):
        shmoo.collect(case("failed"), "tt", 25.0, (1.2,))


def test_missing_supply_fails(shmoo, case):
    with pytest.raises(shmoo.ShmooError, match="no model bench run at tt, 25 C, 1.4 V"):
        shmoo.collect(case("complete"), "tt", 25.0, (1.2, 1.4))


def test_other_temperature_is_not_taken(shmoo, case):
    with pytest.raises(shmoo.ShmooError, match="no model bench run at tt, 70 C"):
        shmoo.collect(case("complete"), "tt", 70.0, (1.2,))


def test_supply_disagreeing_with_parameters_fails(shmoo, case, tmp_path):
    folder = tmp_path / RUN
    folder.mkdir(parents=True)
    for name in ("header.spice", "command.log"):
        (folder / name).write_text(open(case(f"complete/{RUN}/{name}")).read())
    text = open(case(f"complete/{RUN}/weyline_params.svh")).read()
    (folder / "weyline_params.svh").write_text(text.replace("vdd_characterised = 1.2;", "vdd_characterised = 1.4;"))
    with pytest.raises(shmoo.ShmooError, match="characterised at 1.4 V, its run at 1.2 V"):
        shmoo.collect(str(tmp_path), "tt", 25.0, (1.2,))


def test_failed_bench_stops_the_target(shmoo, monkeypatch, tmp_path):
    failing = [sys.executable, "-c", "print('row model_access, failed'); raise SystemExit(3)"]
    monkeypatch.setattr(shmoo, "bench_command", lambda *arguments: failing)
    log = tmp_path / "tt.log"
    with pytest.raises(shmoo.ShmooError, match="exited with 3(.|\n)*row model_access, failed"):
        shmoo.run_bench("tt", 25.0, (1.2,), str(tmp_path / "tt"), str(log))


def test_corner_temperatures_come_from_the_limits(shmoo):
    assert shmoo.corner_temperatures(shmoo.os.path.join(shmoo.ROOT, shmoo.LIMITS), ("tt", "ss", "ff")) == {
        "tt": 25.0, "ss": 0.0, "ff": 70.0}
