# ----------------------------------------------------------------------
# test_bench.py  inputs of the model and agreement benches
# ----------------------------------------------------------------------
import pytest

from model import bench


def test_theta_from_the_sensor_file(tmp_path):
    assert bench.bench_theta_deg() == 25.0

    sensor = tmp_path / "sensor.spice"
    sensor.write_text(".param gx = 0.5u\n.param theta_deg = 23.72\n")
    assert bench.bench_theta_deg(sensor) == 23.72

    for text in ("", ".param theta_deg = 25\n.param theta_deg = 26\n", ".param theta_deg = {phase}\n"):
        sensor.write_text(text)
        with pytest.raises(ValueError):
            bench.bench_theta_deg(sensor)
    with pytest.raises(OSError):
        bench.bench_theta_deg(tmp_path / "absent.spice")


def test_runs_only_under_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_DIR"):
        bench.signoff_files()
    assert bench.main(["model"]) != 0
    assert bench.main(["agreement"]) != 0
    assert "not run by signoff" in capsys.readouterr().err


def test_failed_block_runs_fail(tmp_path, monkeypatch):
    class Failed:
        returncode = 3

    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Failed())
    with pytest.raises(ValueError, match="exit status 3"):
        bench.block_parameters(tmp_path)
