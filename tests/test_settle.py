# ----------------------------------------------------------------------
# test_settle.py  integrator settling from synthetic stretched phases
# ----------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import settle

ROOT = Path(__file__).resolve().parents[1]

VDD   = 3.3
CYCLE = 500e-9
LOW   = -0.97
HIGH  = 0.98
DRIFT = 3.5e3                        # V/s, leakage at 125 C
KICK  = 0.01                         # V, after each fall of ph2e

# phi2 of cycles 0 to 3 and of the stretched cycles 4 (down) and 5 (up)
RISES = [CYCLE * k + 260e-9 for k in range(4)] + [2.26e-6, 5.01e-6]
FALLS = [CYCLE * (k + 1) + 2.6e-9 for k in range(4)] + [4.7526e-6, 7.5026e-6]
TARGETS = [LOW, HIGH, LOW, HIGH, LOW, HIGH]
END = 7.52e-6


def phase(time, rise, fall):
    # 1 ns edges, halfway at rise and fall
    return VDD * np.clip((time - rise) / 1e-9 + 0.5, 0, 1) * np.clip((fall - time) / 1e-9 + 0.5, 0, 1)


def waveform(tau_down=20e-9, tau_up=20e-9, drift=DRIFT, targets=TARGETS, end=END):
    """time, output, ph2 and ph2e; each phi2 settles to its target on a drifting line."""
    count = int(end / 0.4e-9)
    time = 0.4e-9 * np.arange(count) + 0.1e-9 * np.sin(1.7 * np.arange(count))
    time[0] = 0.0
    ph2e = phase(time, -1.0, 2.6e-9) + sum(phase(time, rise, fall) for rise, fall in zip(RISES, FALLS))
    # ph2 falls 4 ns after ph2e, more than the read-ahead, so a file that gives
    # ph2 in place of ph2e is read after the kick
    ph2 = phase(time, -1.0, 6.6e-9) + sum(phase(time, rise, fall + 4e-9) for rise, fall in zip(RISES, FALLS))

    wave = np.zeros_like(time)
    taus = [10e-9] * 4 + [tau_down, tau_up]
    for k, (rise, fall, target, tau) in enumerate(zip(RISES, FALLS, targets, taus)):
        before = np.interp(rise, time, wave)
        later = time >= rise
        line = target + drift * (time[later] - rise)
        wave[later] = line + (before - target) * np.exp(-(time[later] - rise) / tau)
        wave[time > fall + 0.5e-9] += KICK
    return time, wave, ph2, ph2e


def expected_ns(tau, target, before):
    return tau * math.log(abs(before - target) / (settle.BAND * abs(target))) * 1e9


def before_step(k, drift=DRIFT):
    # value of the previous step's line at this rise, with its kick
    return TARGETS[k - 1] + drift * (RISES[k] - RISES[k - 1]) + KICK


def write(folder, time, wave, ph2, ph2e, name="settle.txt"):
    columns = np.column_stack((time, wave, time, ph2, time, ph2e))
    np.savetxt(folder / name, columns, fmt="%.12e")
    return folder


def run_main(capsys, folder, *argv):
    code = settle.main([str(folder), *argv])
    lines = capsys.readouterr().out.splitlines()
    return code, {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("drift", [0.0, DRIFT, -DRIFT])
def test_known_answer(tmp_path, capsys, drift):
    code, values = run_main(capsys, write(tmp_path, *waveform(drift=drift)))
    assert code == 0
    down = expected_ns(20e-9, LOW, before_step(4, drift))
    up = expected_ns(20e-9, HIGH, before_step(5, drift))
    assert 150 < down < 160 and 150 < up < 160
    assert values["settle_down_ns"] == pytest.approx(down, abs=0.02)
    assert values["settle_up_ns"] == pytest.approx(up, abs=0.02)
    assert values["settle_ns"] == pytest.approx(max(down, up), abs=0.02)
    assert values["v1_low_v"] == pytest.approx(LOW, abs=1e-9)
    assert values["v1_high_v"] == pytest.approx(HIGH, abs=1e-9)
    assert list(values) == ["settle_down_ns", "v1_low_v", "settle_up_ns", "v1_high_v", "settle_ns"]


def test_band_scales_with_the_final_value(tmp_path, capsys):
    # the band follows the final value, not the step
    targets = list(TARGETS)
    targets[4] = LOW / 2
    _, values = run_main(capsys, write(tmp_path, *waveform(targets=targets)))
    assert values["settle_down_ns"] == pytest.approx(expected_ns(20e-9, targets[4], before_step(4)), abs=0.02)


@pytest.mark.parametrize("tau_down, tau_up", [(20e-9, 30e-9), (30e-9, 20e-9)])
def test_the_worse_step_is_taken(tmp_path, capsys, tau_down, tau_up):
    _, values = run_main(capsys, write(tmp_path, *waveform(tau_down, tau_up)))
    down = expected_ns(tau_down, LOW, before_step(4))
    up = expected_ns(tau_up, HIGH, before_step(5))
    assert abs(down - up) > 50
    assert values["settle_down_ns"] == pytest.approx(down, abs=0.02)
    assert values["settle_up_ns"] == pytest.approx(up, abs=0.02)
    assert values["settle_ns"] == pytest.approx(max(down, up), abs=0.02)


# ----------------------------------------------------------------------
# Runs that give no figure
# ----------------------------------------------------------------------

def assert_fails(capsys, folder, *argv):
    assert settle.main([str(folder), *argv]) != 0
    assert " = " not in capsys.readouterr().out


def test_output_of_the_wrong_sign_fails(tmp_path, capsys):
    time, wave, ph2, ph2e = waveform()
    assert_fails(capsys, write(tmp_path, time, -wave, ph2, ph2e))


def test_unsettled_tail_fails(tmp_path, capsys):
    assert_fails(capsys, write(tmp_path, *waveform(tau_up=300e-9)))


def test_no_step_fails(tmp_path, capsys):
    targets = list(TARGETS)
    targets[5] = before_step(5)
    assert_fails(capsys, write(tmp_path, *waveform(targets=targets)))


def test_short_or_missing_phases_fail(tmp_path, capsys):
    time, wave, ph2, ph2e = waveform()
    cut = time < 6.5e-6
    assert_fails(capsys, write(tmp_path, time[cut], wave[cut], ph2[cut], ph2e[cut]))
    assert_fails(capsys, write(tmp_path, time, wave, ph2, np.zeros_like(ph2e)))
    assert_fails(capsys, write(tmp_path, time, wave, ph2, ph2))


def test_missing_file_fails(tmp_path, capsys):
    assert_fails(capsys, tmp_path)
    write(tmp_path, *waveform(), name="other.txt")
    assert_fails(capsys, tmp_path)
    code, values = run_main(capsys, tmp_path, "--file", "other.txt")
    assert code == 0 and len(values) == 5


@pytest.mark.parametrize("garble", ["empty", "columns", "nan", "word", "time", "pairs"])
def test_garbled_file_fails(tmp_path, capsys, garble):
    write(tmp_path, *waveform())
    path = tmp_path / "settle.txt"
    lines = path.read_text().splitlines()
    if garble == "empty":
        lines = []
    elif garble == "columns":
        lines = [" ".join(line.split()[:4]) for line in lines]
    elif garble == "nan":
        lines[9000] = lines[9000].replace(lines[9000].split()[1], "nan")
    elif garble == "word":
        lines[9000] = lines[9000].replace(lines[9000].split()[1], "x")
    elif garble == "time":
        lines[9000], lines[9001] = lines[9001], lines[9000]
    elif garble == "pairs":
        fields = lines[9000].split()
        lines[9000] = " ".join(fields[:2] + ["1e-6"] + fields[3:])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(capsys, tmp_path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line_reads_the_run_folder(tmp_path):
    write(tmp_path, *waveform())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "meas.settle"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["settle_down_ns", "v1_low_v", "settle_up_ns", "v1_high_v", "settle_ns"]

    (tmp_path / "settle.txt").unlink()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "settle.txt" in done.stderr
