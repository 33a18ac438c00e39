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
CASES = ROOT / "tests" / "cases"

# every 16-cycle bit pattern with its I and Q per period
ALL_PATTERNS = np.array(list(itertools.product([0, 1], repeat=16)))
LEVELS = 2 * ALL_PATTERNS - 1
PERIOD_I = LEVELS @ np.resize([1, 0, -1, 0], 16)
PERIOD_Q = LEVELS @ np.resize([0, 1, 0, -1], 16)


def pattern_for(i, q):
    """Bits of one 256-cycle word with raw i and q, in steps of 1/8."""
    halves = []
    total_i, total_q = round(16 * i), round(16 * q)
    first_i, first_q = 2 * (total_i // 4), 2 * (total_q // 4)
    for period_i, period_q in ((first_i, first_q), (total_i - first_i, total_q - first_q)):
        match = np.flatnonzero((PERIOD_I == period_i) & (PERIOD_Q == period_q))
        halves.append(np.tile(ALL_PATTERNS[match[0]], 8))
    return np.concatenate(halves)


def write_samples(folder, bits, v2, v1=None, name="samples.txt"):
    time = 1e-6 + 500e-9 * np.arange(len(bits))
    columns = [time, np.asarray(bits, dtype=float), v2] + ([] if v1 is None else [v1])
    np.savetxt(folder / name, np.column_stack(columns), fmt="%.12e")
    return folder


def loop_samples(folder, table, start=100, length=256, extra=2):
    """Ideal loop run whose word k demodulates to table[k], x[m+1] for bit m."""
    n = np.arange(start + len(table) * length + extra)
    k = np.clip((n - start - 1) // length, 0, len(table) - 1)
    iq = np.asarray(table, dtype=float)
    x = iq[k, 1] * np.cos(np.pi * n / 2) - iq[k, 0] * np.sin(np.pi * n / 2)
    y, v1, v2 = loop.run(x)
    return write_samples(folder, (y > 0).astype(int), v2, v1)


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
    bits = np.concatenate((rng.integers(0, 2, 100), pattern_for(0.375, -0.25), rng.integers(0, 2, 20)))
    return write_samples(folder, bits, np.zeros(len(bits)))


def test_tracking_known_answer(tmp_path, capsys):
    folder = tracking_file(tmp_path)
    code, values = run_main(capsys, "tracking", folder, "--dc", 1.0)
    assert code == 0
    assert values["i"] == 0.375
    assert values["q"] == -0.25
    assert values["i_err_pct_fs"] == pytest.approx(0.025 / 0.70 * 100, rel=1e-6)

    code, values = run_main(capsys, "tracking", folder, "--dc", 0.5 + 0.375 / 0.70)
    assert values["i_err_pct_fs"] == pytest.approx(0.0, abs=1e-6)

    # the far end of the span reads the opposite sign
    code, values = run_main(capsys, "tracking", folder, "--dc", 0.0)
    assert values["i_err_pct_fs"] == pytest.approx(0.725 / 0.70 * 100, rel=1e-6)

    # the word starts at cycle 100, not at the first row
    code, values = run_main(capsys, "tracking", folder, "--dc", 1.0, "--start", 0)
    assert values["i"] != 0.375


def test_tracking_takes_dc_from_the_run(tmp_path, capsys, monkeypatch):
    folder = tracking_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_DC", "1.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code, values = run_main(capsys, "tracking")
    assert code == 0
    assert values["i_err_pct_fs"] == pytest.approx(0.025 / 0.70 * 100, rel=1e-6)

    code, values = run_main(capsys, "tracking", folder, "--dc", 0.0)
    assert values["i_err_pct_fs"] == pytest.approx(0.725 / 0.70 * 100, rel=1e-6)

    monkeypatch.setenv("SIGNOFF_DC", "half")
    assert figures.main(["tracking"]) != 0


def test_tracking_needs_its_arguments(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DC", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = tracking_file(tmp_path)
    with pytest.raises(SystemExit) as stop:
        figures.main(["tracking", str(folder)])
    assert stop.value.code != 0
    with pytest.raises(SystemExit) as stop:
        figures.main(["tracking", "--dc", "0.5"])
    assert stop.value.code != 0
    with pytest.raises(SystemExit) as stop:
        figures.main(["tracking", str(folder), "--dc", "nan"])
    assert stop.value.code != 0
    assert figures.main(["tracking", str(tmp_path / "absent"), "--dc", "0.5"]) != 0
    assert figures.main(["tracking", str(folder), "--dc", "0.5", "--start", "200"]) != 0


# ----------------------------------------------------------------------
# Test mode
# ----------------------------------------------------------------------

def step_file(folder, step):
    return loop_samples(folder, [(-0.35, 0.0891), (-0.35 + step, 0.0891)], extra=10)


@pytest.mark.parametrize("step, error", [
    (0.175, 0.0),
    (0.2, 0.025 / 0.175 * 100),
    (0.15, 0.025 / 0.175 * 100),
    (0.35, 100.0),
    (-0.175, 200.0),
])
def test_testmode_known_answer(tmp_path, capsys, step, error):
    code, values = run_main(capsys, "testmode", step_file(tmp_path, step))
    assert code == 0
    assert values["i_test_off"] == pytest.approx(-0.35, abs=1e-9)
    assert values["i_test_on"] == pytest.approx(-0.35 + step, abs=1e-9)
    assert values["step"] == pytest.approx(step, abs=1e-9)
    assert values["step_err_pct"] == pytest.approx(error, abs=1e-6)


def test_testmode_needs_two_cycles_past_the_words(tmp_path):
    lines = (step_file(tmp_path, 0.175) / "samples.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:613]) + "\n")
    assert figures.main(["testmode", str(tmp_path), "--file", "cut.txt"]) != 0
    (tmp_path / "cut.txt").write_text("\n".join(lines[:614]) + "\n")
    assert figures.main(["testmode", str(tmp_path), "--file", "cut.txt"]) == 0


# ----------------------------------------------------------------------
# Function, design words
# ----------------------------------------------------------------------

def test_design_words_match_the_case_table():
    table = figures._expected_table(CASES / "function_words.txt")
    for sign in (1, -1):
        design = figures.function_words(0.75, sign)
        assert len(design) == len(table) == 5
        for (i, q), (table_i, table_q) in zip(design, table):
            assert i == pytest.approx(table_i, abs=5e-4)
            assert q == pytest.approx(sign * table_q, abs=5e-4)
    assert figures.TEST_STEP == pytest.approx(0.175, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_design_ratio_follows_from_the_words(sign):
    design = figures.function_words(0.75, sign)
    u3, u2, u1 = (complex(q, i) for i, q in design[:3])
    assert figures.function_ratio(0.75, sign) == pytest.approx((u1 - u2) / u3, abs=1e-12)
    assert figures.function_ratio(0.75, sign).real == pytest.approx(0.6 / np.pi, abs=1e-4)
    assert figures.function_ratio(0.75, sign).imag == pytest.approx(0.75 * sign, abs=1e-4)

    # C_off cancels in u1 - u2, so the imaginary part scales with dc alone
    assert figures.function_ratio(0.4, sign).imag == pytest.approx(0.4 * sign, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_function_ideal_loop(tmp_path, capsys, sign):
    folder = loop_samples(tmp_path, figures.function_words(0.75, sign))
    code, values = run_main(capsys, "function", folder, "--sign", sign)
    assert code == 0
    assert values["ratio_re"] == pytest.approx(0.6 / np.pi, abs=1e-4)
    assert values["ratio_im"] == pytest.approx(0.75 * sign, abs=1e-4)
    assert values["ratio_err_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert 0.0 < values["err_max_pct_fs"] <= 2.0 / 128 / 0.70 * 100
    assert 1.0 < values["v1_peak"] < 4.0

    # the other sign of q swaps the imaginary part and every Q word
    code, values = run_main(capsys, "function", folder, "--sign", -sign)
    assert code == 0
    assert values["ratio_err_pct_fs"] == pytest.approx(150.0, abs=0.01)
    assert values["err_max_pct_fs"] > 190.0


def test_function_dc_moves_position_one(tmp_path, capsys):
    folder = loop_samples(tmp_path, figures.function_words(0.75))
    code, values = run_main(capsys, "function", folder, "--dc", 0.5)
    assert values["ratio_err_pct_fs"] == pytest.approx(25.0, abs=0.01)
    assert values["err_max_pct_fs"] > 0.175 / 0.70 * 100 - 2.3


# ----------------------------------------------------------------------
# Function, given words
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

    # the worse of the real and imaginary errors, either way round
    code, values = run_main(capsys, "function", folder, *expect_args(WORDS), "--ratio=0.01,1.02")
    assert values["ratio_err_pct_fs"] == pytest.approx(2.0, abs=1e-9)
    code, values = run_main(capsys, "function", folder, *expect_args(WORDS), "--ratio=-0.03,1.02")
    assert values["ratio_err_pct_fs"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [((2, 0), (0, 1)), ((0, 1), (2, 0))])
def test_function_picks_the_worst_in_either_order(tmp_path, capsys, first, second):
    folder = function_file(tmp_path)
    table = [list(word) for word in WORDS]
    table[first[0]][first[1]] += 0.035
    table[second[0]][second[1]] -= 0.070
    code, values = run_main(capsys, "function", folder, *expect_args(table))
    assert code == 0
    assert values["err_max_pct_fs"] == pytest.approx(10.0, abs=1e-9)


def test_function_table_file(tmp_path, capsys):
    folder = function_file(tmp_path)
    table = tmp_path / "expected.txt"
    table.write_text("# i q\n" + "".join(f"{i} {q}\n" for i, q in WORDS[:-1]) + "0.070 0\n")
    code, values = run_main(capsys, "function", folder, "--table", table)
    assert code == 0
    assert values["err_max_pct_fs"] == pytest.approx(10.0, abs=1e-9)


def test_function_errors(tmp_path, capsys):
    folder = function_file(tmp_path)
    for argv in (["--expect=0.1"], ["--expect=0.1,x"], ["--sign", "2"], ["--sign", "+"],
                 expect_args(WORDS) + ["--table", str(CASES / "function_words.txt")]):
        with pytest.raises(SystemExit) as stop:
            figures.main(["function", str(folder)] + argv)
        assert stop.value.code != 0

    assert figures.main(["function", str(folder)] + expect_args(WORDS + [(0, 0)])) != 0
    assert figures.main(["function", str(folder)] + expect_args(WORDS[:2])) != 0
    assert figures.main(["function", str(folder), "--table", str(tmp_path / "absent.txt")]) != 0

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.1 0.2\n0.3 zero\n")
    assert figures.main(["function", str(folder), "--table", str(garbled)]) != 0

    (folder / "samples.txt").write_text((folder / "samples.txt").read_text().replace("e+00", "e+0x", 1))
    assert figures.main(["function", str(folder)] + expect_args(WORDS)) != 0
    assert figures.main(["function", str(folder)]) != 0


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line_exit_codes(tmp_path):
    folder = tracking_file(tmp_path)
    command = [sys.executable, "-m", "meas.figures", "tracking", str(folder), "--dc", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "i_err_pct_fs = 3.57142857" in done.stdout

    (folder / "samples.txt").write_text("0 1 nan\n")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "NaN" in done.stderr

    command = [sys.executable, "-m", "meas.figures", "function", str(tmp_path / "absent"), "--sign", "-1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such sample file" in done.stderr


def test_command_line_function(tmp_path):
    folder = loop_samples(tmp_path, figures.function_words(0.75, -1))
    command = [sys.executable, "-m", "meas.figures", "function", str(folder), "--sign", "-1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["err_max_pct_fs", "v1_peak", "ratio_re", "ratio_im", "ratio_err_pct_fs"]
