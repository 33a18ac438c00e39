# ----------------------------------------------------------------------
# test_figures.py  bench figures from synthetic sample files
# ----------------------------------------------------------------------
import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import figures, loop

ROOT = Path(__file__).resolve().parents[1]

# every 16-cycle bit pattern with its I and Q per period
ALL_PATTERNS = np.array(list(itertools.product([0, 1], repeat=16)))
LEVELS = 2 * ALL_PATTERNS - 1
PERIOD_I = LEVELS @ np.resize([1, 0, -1, 0], 16)
PERIOD_Q = LEVELS @ np.resize([0, 1, 0, -1], 16)


def pattern_for(i, q):
    """Bits of one 256-cycle word with raw i and q, in steps of 1/8."""
    match = np.flatnonzero((PERIOD_I == round(8 * i)) & (PERIOD_Q == round(8 * q)))
    return np.tile(ALL_PATTERNS[match[0]], 16)


def write_samples(folder, bits, v2, v1=None, name="samples.txt"):
    time = 1e-6 + 500e-9 * np.arange(len(bits))
    columns = [time, 1.2 * np.asarray(bits), v2] + ([] if v1 is None else [v1])
    np.savetxt(folder / name, np.column_stack(columns), fmt="%.12e")
    return folder


def run_main(capsys, *argv):
    code = figures.main([str(value) for value in argv])
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    return code, {name: float(value) for name, value in values.items()}


# ----------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------

def tracking_file(folder):
    rng = np.random.default_rng(5)
    bits = np.concatenate((rng.integers(0, 2, 100), 1 - np.tile(
        [0, 0, 0, 0, 0, 0, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1], 16), rng.integers(0, 2, 20)))
    return write_samples(folder, bits, np.zeros(len(bits)))


def test_tracking_known_answer(tmp_path, capsys):
    folder = tracking_file(tmp_path)
    code, values = run_main(capsys, "tracking", folder, "--dc", 1.0)
    assert code == 0
    assert values["i"] == 0.75
    assert values["q"] == -0.25
    assert values["i_err_pct_fs"] == pytest.approx(0.036 / 0.714 * 100, rel=1e-6)

    code, values = run_main(capsys, "tracking", folder, "--dc", 0.75 / 0.714)
    assert values["i_err_pct_fs"] == pytest.approx(0.0, abs=1e-6)

    # the word starts at cycle 100, not at the first row
    code, values = run_main(capsys, "tracking", folder, "--dc", 1.0, "--start", 0)
    assert values["i"] != 0.75


def test_tracking_needs_its_arguments(tmp_path, capsys):
    folder = tracking_file(tmp_path)
    with pytest.raises(SystemExit) as stop:
        figures.main(["tracking", str(folder)])
    assert stop.value.code != 0
    assert figures.main(["tracking", str(tmp_path / "absent"), "--dc", "0.5"]) != 0
    assert figures.main(["tracking", str(folder), "--dc", "0.5", "--start", "200"]) != 0


# ----------------------------------------------------------------------
# Test mode
# ----------------------------------------------------------------------

def step_file(folder, step):
    count = 100 + 512 + 10
    n = np.arange(count)
    amplitude = np.where(n <= 356, 0.3, 0.3 + step)
    x = amplitude * np.cos(np.pi * n / 2 + np.pi / 2)
    y, _, v2 = loop.run(x)
    return write_samples(folder, (y > 0).astype(int), v2)


@pytest.mark.parametrize("step, error", [(0.179, 0.0), (0.2, 0.021 / 0.179 * 100), (0.158, 0.021 / 0.179 * 100)])
def test_testmode_known_answer(tmp_path, capsys, step, error):
    code, values = run_main(capsys, "testmode", step_file(tmp_path, step))
    assert code == 0
    assert values["step"] == pytest.approx(step, abs=1e-9)
    assert values["step_err_pct"] == pytest.approx(error, abs=1e-6)


def test_testmode_needs_two_cycles_past_the_words(tmp_path, capsys):
    lines = (step_file(tmp_path, 0.179) / "samples.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:613]) + "\n")
    assert figures.main(["testmode", str(tmp_path), "--file", "cut.txt"]) != 0
    (tmp_path / "cut.txt").write_text("\n".join(lines[:614]) + "\n")
    assert figures.main(["testmode", str(tmp_path), "--file", "cut.txt"]) == 0


# ----------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------

# positions in the order of the bench: resistor, reference, sensing, reference with test, idle
WORDS = [(0.25, 0.75), (-0.25, 0.5), (0.5, 0.25), (0.0, 0.5), (0.0, 0.0)]


def function_file(folder):
    bits = np.concatenate([np.zeros(100, dtype=int)] + [pattern_for(i, q) for i, q in WORDS] + [np.zeros(4, dtype=int)])
    v1 = np.zeros(len(bits))
    v1[40] = 9.0
    v1[300] = -2.5
    v1[1000] = 1.5
    return write_samples(folder, bits, np.zeros(len(bits)), v1)


def expect_args(table):
    return ["--expect=" + " ".join(f"{i},{q}" for i, q in table)]


def test_function_words_and_ratio(tmp_path, capsys):
    folder = function_file(tmp_path)
    code, values = run_main(capsys, "function", folder, *expect_args(WORDS), "--ratio=0,1")
    assert code == 0
    assert values["err_max_pct_fs"] == 0.0
    assert values["ratio_re"] == pytest.approx(0.0, abs=1e-12)
    assert values["ratio_im"] == pytest.approx(1.0, abs=1e-12)
    assert values["ratio_err_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert values["v1_peak"] == 2.5

    code, values = run_main(capsys, "function", folder, *expect_args(WORDS), "--ratio=0.01,1.02")
    assert values["ratio_err_pct_fs"] == pytest.approx(2.0, abs=1e-9)
    code, values = run_main(capsys, "function", folder, *expect_args(WORDS), "--ratio=-0.03,1.02")
    assert values["ratio_err_pct_fs"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [((2, 0), (0, 1)), ((0, 1), (2, 0))])
def test_function_picks_the_worst_in_either_order(tmp_path, capsys, first, second):
    folder = function_file(tmp_path)
    table = [list(word) for word in WORDS]
    table[first[0]][first[1]] += 0.0357
    table[second[0]][second[1]] -= 0.0714
    code, values = run_main(capsys, "function", folder, *expect_args(table))
    assert code == 0
    assert values["err_max_pct_fs"] == pytest.approx(10.0, abs=1e-9)
    assert "ratio_err_pct_fs" not in values


def test_function_table_file(tmp_path, capsys):
    folder = function_file(tmp_path)
    table = tmp_path / "expected.txt"
    table.write_text("# i q\n" + "".join(f"{i} {q}\n" for i, q in WORDS[:-1]) + f"{0.0714} 0\n")
    code, values = run_main(capsys, "function", folder, "--table", table)
    assert code == 0
    assert values["err_max_pct_fs"] == pytest.approx(10.0, abs=1e-9)


def test_function_errors(tmp_path, capsys):
    folder = function_file(tmp_path)
    with pytest.raises(SystemExit):
        figures.main(["function", str(folder)])
    with pytest.raises(SystemExit):
        figures.main(["function", str(folder), "--expect=0.1"])
    assert figures.main(["function", str(folder)] + expect_args(WORDS + [(0, 0)])) != 0
    (folder / "samples.txt").write_text((folder / "samples.txt").read_text().replace("e+00", "e+0x", 1))
    assert figures.main(["function", str(folder)] + expect_args(WORDS)) != 0


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line_exit_codes(tmp_path):
    folder = tracking_file(tmp_path)
    command = [sys.executable, "-m", "meas.figures", "tracking", str(folder), "--dc", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "i_err_pct_fs = 5.042016" in done.stdout

    (folder / "samples.txt").write_text("0 1 nan\n")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "NaN" in done.stderr
