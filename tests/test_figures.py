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
    if not (folder / "start.txt").exists():
        write_start(folder)
    return folder


# OTA2 off by 80 mV at the end of ph2 up to cycle 5, the bit toggling every cycle
START_US = 7 * 0.5 + 0.4


def start_rows(count=40):
    bits = (np.arange(count) + 1) % 2.0
    common_modes = np.zeros((count, 4))
    common_modes[:6, 3] = 0.08
    return bits, common_modes


def write_start(folder, bits=None, common_modes=None, name="start.txt"):
    if bits is None:
        bits, common_modes = start_rows()
    time = 400e-9 + 500e-9 * np.arange(len(bits))
    np.savetxt(folder / name, np.column_stack((time, bits, common_modes)), fmt="%.12e")
    return folder


def loop_samples(folder, table, start=0, length=256, extra=2):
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
    code, values = run_main(capsys, "tracking", folder, "--dc", 1.0, "--start", 100)
    assert code == 0
    assert values["i_corr"] == 0.375
    assert values["i_corr_err_pct_fs"] == pytest.approx(0.025 / 0.70 * 100, rel=1e-6)
    assert values["start_us"] == pytest.approx(START_US, rel=1e-9)

    code, values = run_main(capsys, "tracking", folder, "--dc", 0.5 + 0.375 / 0.70, "--start", 100)
    assert values["i_corr_err_pct_fs"] == pytest.approx(0.0, abs=1e-6)

    # the far end of the span reads the opposite sign
    code, values = run_main(capsys, "tracking", folder, "--dc", 0.0, "--start", 100)
    assert values["i_corr_err_pct_fs"] == pytest.approx(0.725 / 0.70 * 100, rel=1e-6)

    # the word starts at the given row, not at the first
    code, values = run_main(capsys, "tracking", folder, "--dc", 1.0)
    assert values["i_corr"] != 0.375


def test_tracking_corrects_the_word_ends(tmp_path, capsys):
    folder = loop_samples(tmp_path, [(0.3, -0.1)])
    code, values = run_main(capsys, "tracking", folder, "--dc", 0.5 + 0.3 / 0.70)
    assert code == 0
    assert values["i_corr"] == pytest.approx(0.3, abs=1e-12)
    assert values["i_corr_err_pct_fs"] == pytest.approx(0.0, abs=1e-9)

    code, values = run_main(capsys, "tracking", folder, "--dc", 0.5 - 0.3 / 0.70)
    assert values["i_corr_err_pct_fs"] == pytest.approx(0.6 / 0.70 * 100, rel=1e-9)

    # the raw word of the same bits misses 0.3 by its end terms
    samples = figures.words.load_samples(folder / "samples.txt")
    raw_i, _ = figures.words.raw_words(samples.bits, 0, 256)
    assert abs(raw_i / 128 - 0.3) > 1e-3

    # v2 read with the wrong sign moves the corrected word
    table = np.loadtxt(folder / "samples.txt")
    table[:, 2] *= -1
    np.savetxt(folder / "samples.txt", table, fmt="%.12e")
    code, values = run_main(capsys, "tracking", folder, "--dc", 0.5 + 0.3 / 0.70)
    assert abs(values["i_corr"] - 0.3) > 1e-3


def test_tracking_takes_dc_from_the_run(tmp_path, capsys, monkeypatch):
    folder = tracking_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_DC", "1.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code, values = run_main(capsys, "tracking", "--start", 100)
    assert code == 0
    assert values["i_corr_err_pct_fs"] == pytest.approx(0.025 / 0.70 * 100, rel=1e-6)

    code, values = run_main(capsys, "tracking", folder, "--dc", 0.0, "--start", 100)
    assert values["i_corr_err_pct_fs"] == pytest.approx(0.725 / 0.70 * 100, rel=1e-6)

    monkeypatch.setenv("SIGNOFF_DC", "half")
    assert figures.main(["tracking", "--start", "100"]) != 0


def test_tracking_takes_the_word_length_from_the_deck(tmp_path, capsys):
    # a 64-cycle word of i = 0.3 followed by a 192-cycle word of i = -0.2
    folder = loop_samples(tmp_path, [(0.3, 0.1), (-0.2, 0.0), (-0.2, 0.0), (-0.2, 0.0)], length=64)
    (folder / "word.txt").write_text("64\n")
    code, values = run_main(capsys, "tracking", folder, "--dc", 0.5 + 0.3 / 0.70, "--length-file", "word.txt")
    assert code == 0
    assert values["i_corr"] == pytest.approx(0.3, abs=1e-9)
    assert values["i_corr_err_pct_fs"] == pytest.approx(0.0, abs=1e-6)

    # 256 cycles read four different words: (0.3 - 0.6) / 4
    (folder / "word.txt").write_text("256\n")
    code, values = run_main(capsys, "tracking", folder, "--dc", 0.5 + 0.3 / 0.70, "--length-file", "word.txt")
    assert code == 0
    assert values["i_corr"] == pytest.approx(-0.075, abs=1e-9)

    for text in ("", "64 64", "sixty-four", "62", "nan"):
        (folder / "word.txt").write_text(text)
        assert figures.main(["tracking", str(folder), "--dc", "1", "--length-file", "word.txt"]) != 0
    (folder / "word.txt").unlink()
    assert figures.main(["tracking", str(folder), "--dc", "1", "--length-file", "word.txt"]) != 0
    with pytest.raises(SystemExit):
        figures.main(["tracking", str(folder), "--dc", "1", "--length", "64", "--length-file", "word.txt"])


def test_tracking_needs_its_arguments(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DC", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = tracking_file(tmp_path)
    for argv in (["tracking", str(folder)], ["tracking", "--dc", "0.5"],
                 ["tracking", str(folder), "--dc", "nan"],
                 ["tracking", str(folder), "--dc", "0.5", "--start", "-1"]):
        with pytest.raises(SystemExit) as stop:
            figures.main(argv)
        assert stop.value.code != 0
    assert figures.main(["tracking", str(tmp_path / "absent"), "--dc", "0.5"]) != 0

    # a word needs two rows past its end for the v2 terms
    assert figures.main(["tracking", str(folder), "--dc", "0.5", "--start", "119"]) != 0
    assert figures.main(["tracking", str(folder), "--dc", "0.5", "--start", "118"]) == 0


# ----------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------

def test_start_known_answer(tmp_path, capsys):
    folder = write_start(tmp_path)
    code, values = run_main(capsys, "start", folder)
    assert code == 0
    assert values == {"start_us": pytest.approx(START_US, rel=1e-9)}

    # within the limit is settled
    bits, common_modes = start_rows()
    common_modes[:6, 3] = 0.0499
    write_start(tmp_path, bits, common_modes)
    code, values = run_main(capsys, "start", folder)
    assert values["start_us"] == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("column, value", [(0, 0.06), (1, -0.06), (2, -0.06), (3, 0.06)])
def test_start_takes_the_worst_common_mode(tmp_path, capsys, column, value):
    bits, common_modes = start_rows()
    common_modes[14, column] = value
    common_modes[14, 3 - column] = 0.02
    write_start(tmp_path, bits, common_modes)
    code, values = run_main(capsys, "start", tmp_path)
    assert code == 0
    assert values["start_us"] == pytest.approx(16 * 0.5 + 0.4, rel=1e-9)


def test_start_needs_a_settled_toggling_loop(tmp_path, capsys):
    bits, common_modes = start_rows()
    common_modes[-1, 0] = 0.2
    write_start(tmp_path, bits, common_modes)
    assert figures.main(["start", str(tmp_path)]) != 0

    # steady bits after the common modes settle, 0.2 of vdd reads 0
    bits, common_modes = start_rows()
    common_modes[:20, 0] = -0.1
    bits[15:] = 0.0
    bits[25] = 0.2
    write_start(tmp_path, bits, common_modes)
    assert figures.main(["start", str(tmp_path)]) != 0
    bits[25] = 0.8
    write_start(tmp_path, bits, common_modes)
    code, values = run_main(capsys, "start", tmp_path)
    assert values["start_us"] == pytest.approx(25 * 0.5 + 0.4, rel=1e-9)

    # the toggle must come after the common modes settle
    bits, common_modes = start_rows()
    bits[:] = np.arange(len(bits)) % 2
    bits[6:] = 1.0
    bits[30] = 0.0
    write_start(tmp_path, bits, common_modes)
    code, values = run_main(capsys, "start", tmp_path)
    assert values["start_us"] == pytest.approx(30 * 0.5 + 0.4, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "4e-7 1 0 0 0\n9e-7 0 0 0 0\n",
    "4e-7 1 0 0 0 0\n9e-7 0 0 0 nan 0\n",
    "4e-7 1 0 0 0 0\n4e-7 0 0 0 0 0\n",
    "4e-7 1 0 0 0 0\n",
])
def test_start_garbled_files_fail(tmp_path, text):
    (tmp_path / "start.txt").write_text(text)
    assert figures.main(["start", str(tmp_path)]) != 0


def test_every_figure_needs_the_start_file(tmp_path):
    folder = tracking_file(tmp_path)
    (folder / "start.txt").unlink()
    assert figures.main(["tracking", str(folder), "--dc", "1", "--start", "100"]) != 0
    assert figures.main(["start", str(folder)]) != 0
    assert figures.main(["tracking", str(folder), "--dc", "1", "--start", "100",
                         "--start-file", "other.txt"]) != 0
    write_start(folder, name="other.txt")
    assert figures.main(["tracking", str(folder), "--dc", "1", "--start", "100",
                         "--start-file", "other.txt"]) == 0


# ----------------------------------------------------------------------
# Test mode
# ----------------------------------------------------------------------

def step_file(folder, step, length=256):
    return loop_samples(folder, [(-0.35, 0.0891), (-0.35 + step, 0.0891)], length=length, extra=10)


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


@pytest.mark.parametrize("step, error", [(0.175, 0.0), (0.0875, 50.0), (0.35, 100.0), (-0.175, 200.0)])
def test_testmode_64_cycle_words(tmp_path, capsys, step, error):
    folder = step_file(tmp_path, step, length=64)
    code, values = run_main(capsys, "testmode", folder, "--length", 64)
    assert code == 0
    assert values["i_test_off"] == pytest.approx(-0.35, abs=1e-9)
    assert values["step"] == pytest.approx(step, abs=1e-9)
    assert values["step_err_pct"] == pytest.approx(error, abs=1e-6)
    assert values["start_us"] == pytest.approx(START_US, rel=1e-9)

    # read as 32-cycle words, the second word is still the first position
    code, values = run_main(capsys, "testmode", folder, "--length", 32)
    assert values["step"] == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------
# Fixed sensor
# ----------------------------------------------------------------------

@pytest.mark.parametrize("dc, scale, expected", [
    (0.5, 1.0, 0.0),
    (1.0, 1.0, 0.35),
    (1.0, 0.9, 0.70 * 0.475 / 0.45),
    (0.0, 1.1, -0.70 * 0.475 / 0.55),
])
def test_fixed_design_equation(dc, scale, expected):
    assert figures.fixed_design_i(dc, scale) == pytest.approx(expected, rel=1e-12)


def fixed_file(folder, i, scale):
    loop_samples(folder, [(i, 0.02)], length=64)
    (folder / "scale.txt").write_text(f"{scale}\n")
    return folder


def test_fixed_known_answer(tmp_path, capsys):
    expected = figures.fixed_design_i(1.0, 0.9)
    folder = fixed_file(tmp_path, expected, 0.9)
    code, values = run_main(capsys, "fixed", folder, "--dc", 1.0, "--length", 64)
    assert code == 0
    assert values["i_fixed"] == pytest.approx(expected, abs=1e-8)
    assert values["i_err_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    v1 = np.loadtxt(folder / "samples.txt")[:66, 3]
    assert values["v1_peak"] == pytest.approx(np.max(np.abs(v1)), rel=1e-8)

    # the other MIM corner, or the tracking equation, misses by far
    (folder / "scale.txt").write_text("1.1\n")
    code, values = run_main(capsys, "fixed", folder, "--dc", 1.0, "--length", 64)
    error = abs(expected - figures.fixed_design_i(1.0, 1.1)) / 0.70 * 100
    assert values["i_err_pct_fs"] == pytest.approx(error, rel=1e-9)
    assert error > 50


def test_fixed_sign_of_dc(tmp_path, capsys):
    folder = fixed_file(tmp_path, figures.fixed_design_i(0.0, 1.1), 1.1)
    code, values = run_main(capsys, "fixed", folder, "--dc", 0.0, "--length", 64)
    assert values["i_err_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    code, values = run_main(capsys, "fixed", folder, "--dc", 1.0, "--length", 64)
    assert values["i_err_pct_fs"] > 50


@pytest.mark.parametrize("text", [None, "", "0.9 1.1\n", "x\n", "inf\n", "9\n"])
def test_fixed_needs_a_scale(tmp_path, text):
    folder = fixed_file(tmp_path, 0.35, 1.0)
    if text is None:
        (folder / "scale.txt").unlink()
    else:
        (folder / "scale.txt").write_text(text)
    assert figures.main(["fixed", str(folder), "--dc", "1", "--length", "64"]) != 0


def test_testmode_word_length_errors(tmp_path):
    folder = step_file(tmp_path, 0.175, length=64)
    assert figures.main(["testmode", str(folder)]) != 0
    for length in ("62", "0", "-64"):
        with pytest.raises(SystemExit) as stop:
            figures.main(["testmode", str(folder), "--length", length])
        assert stop.value.code != 0


def test_testmode_needs_two_cycles_past_the_words(tmp_path):
    lines = (step_file(tmp_path, 0.175) / "samples.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:513]) + "\n")
    assert figures.main(["testmode", str(tmp_path), "--file", "cut.txt"]) != 0
    (tmp_path / "cut.txt").write_text("\n".join(lines[:514]) + "\n")
    assert figures.main(["testmode", str(tmp_path), "--file", "cut.txt"]) == 0
    assert figures.main(["testmode", str(tmp_path), "--file", "cut.txt", "--start", "1"]) != 0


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
    code, values = run_main(capsys, "function", folder, "--start", 100, *expect_args(WORDS), "--ratio=0,1")
    assert code == 0
    assert values["err_max_pct_fs"] == 0.0
    assert values["ratio_re"] == pytest.approx(0.0, abs=1e-12)
    assert values["ratio_im"] == pytest.approx(1.0, abs=1e-12)
    assert values["ratio_err_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert values["v1_peak"] == 2.5

    # the worse of the real and imaginary errors, either way round
    code, values = run_main(capsys, "function", folder, "--start", 100, *expect_args(WORDS), "--ratio=0.01,1.02")
    assert values["ratio_err_pct_fs"] == pytest.approx(2.0, abs=1e-9)
    code, values = run_main(capsys, "function", folder, "--start", 100, *expect_args(WORDS), "--ratio=-0.03,1.02")
    assert values["ratio_err_pct_fs"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [((2, 0), (0, 1)), ((0, 1), (2, 0))])
def test_function_picks_the_worst_in_either_order(tmp_path, capsys, first, second):
    folder = function_file(tmp_path)
    table = [list(word) for word in WORDS]
    table[first[0]][first[1]] += 0.035
    table[second[0]][second[1]] -= 0.070
    code, values = run_main(capsys, "function", folder, "--start", 100, *expect_args(table))
    assert code == 0
    assert values["err_max_pct_fs"] == pytest.approx(10.0, abs=1e-9)


def test_function_table_file(tmp_path, capsys):
    folder = function_file(tmp_path)
    table = tmp_path / "expected.txt"
    table.write_text("# i q\n" + "".join(f"{i} {q}\n" for i, q in WORDS[:-1]) + "0.070 0\n")
    code, values = run_main(capsys, "function", folder, "--start", 100, "--table", table)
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
    command = [sys.executable, "-m", "meas.figures", "tracking", str(folder), "--dc", "1", "--start", "100"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "i_corr_err_pct_fs = 3.57142857" in done.stdout
    assert "start_us = 3.9" in done.stdout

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
    assert names == ["err_max_pct_fs", "v1_peak", "ratio_re", "ratio_im", "ratio_err_pct_fs", "start_us"]
