# ----------------------------------------------------------------------
# test_sense_node.py  kappa from synthetic falls of phi2
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import sense_node

C_XIN = 5.6e-12
KAPPA = 2.5e-9                      # w kappa = 0.785 %


def falls(kappa=KAPPA, offset=1.2e-3, per_v1=1.4e-4, count=8):
    k = np.arange(count)
    current = 0.55e-6 * np.cos(np.pi / 2 * (k + 1) + np.pi / 4)
    v1 = 0.8 * np.sin(np.pi / 2 * k) + 0.3 * (-1.0) ** k
    vx = offset + kappa / C_XIN * current + per_v1 * v1
    return np.column_stack((500e-9 * k + 496e-9, vx, current, v1))


def write_run(folder, table, capacitance="5.6e-12"):
    np.savetxt(folder / "falls.txt", table, fmt="%.12e")
    (folder / "cxin.txt").write_text(f"{capacitance}\n")
    return folder


def run_main(capsys, folder):
    code = sense_node.main([str(folder)])
    lines = capsys.readouterr().out.splitlines()
    return code, {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_answer(tmp_path, capsys):
    code, values = run_main(capsys, write_run(tmp_path, falls()))
    assert code == 0
    assert values["kappa_ns"] == pytest.approx(2.5, rel=1e-6)
    assert values["w_kappa_pct"] == pytest.approx(2 * np.pi * 500e3 * 2.5e-9 * 100, rel=1e-6)
    assert values["vx_offset_mv"] == pytest.approx(1.2, rel=1e-6)
    assert values["vx_per_v1_uv"] == pytest.approx(140.0, rel=1e-6)


def test_gain_term_is_not_taken_for_kappa(tmp_path, capsys):
    # a larger v1 / A term leaves kappa where it was
    _, values = run_main(capsys, write_run(tmp_path, falls(per_v1=2e-3)))
    assert values["kappa_ns"] == pytest.approx(2.5, rel=1e-6)


def test_sign_and_scale(tmp_path, capsys):
    # a current read with the wrong sign gives a negative kappa
    table = falls()
    table[:, 2] *= -1
    _, values = run_main(capsys, write_run(tmp_path, table))
    assert values["kappa_ns"] == pytest.approx(-2.5, rel=1e-6)

    # kappa follows C_xin
    _, values = run_main(capsys, write_run(tmp_path, falls(), "2.8e-12"))
    assert values["kappa_ns"] == pytest.approx(1.25, rel=1e-6)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 2 3 x\n" * 8, "1 2 3 nan\n" * 8])
def test_garbled_falls_fail(tmp_path, text):
    (tmp_path / "falls.txt").write_text(text)
    (tmp_path / "cxin.txt").write_text("5.6e-12\n")
    assert sense_node.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["", "5.6e-12 1\n", "abc\n", "5.6\n"])
def test_garbled_capacitance_fails(tmp_path, text):
    np.savetxt(tmp_path / "falls.txt", falls(), fmt="%.12e")
    (tmp_path / "cxin.txt").write_text(text)
    assert sense_node.main([str(tmp_path)]) == 1


def test_missing_files_and_short_runs_fail(tmp_path):
    assert sense_node.main([str(tmp_path)]) == 1
    write_run(tmp_path, falls(count=5))
    assert sense_node.main([str(tmp_path)]) == 1
    write_run(tmp_path, falls())
    (tmp_path / "cxin.txt").unlink()
    assert sense_node.main([str(tmp_path)]) == 1


def test_constant_current_fails(tmp_path):
    table = falls()
    table[:, 2] = 1e-7
    assert sense_node.main([str(write_run(tmp_path, table))]) == 1
