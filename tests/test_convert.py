# ----------------------------------------------------------------------
# test_convert.py  bitstream, words and spectrum files of a run
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import convert, figures, words
from test_figures import loop_samples

ROOT = Path(__file__).resolve().parents[1]


def test_outputs_of_a_function_run(tmp_path, capsys):
    design = figures.function_words(0.75, -1)
    folder = loop_samples(tmp_path, design)
    assert convert.main([str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["cycles"] == "1282"
    assert printed["words"] == "5"
    assert float(printed["fs_hz"]) == pytest.approx(2e6, rel=1e-9)
    assert "decimator_mismatches" not in printed

    samples = words.load_samples(folder / "samples.txt")
    bits = np.loadtxt(folder / convert.BITSTREAM, dtype=int)
    assert np.array_equal(bits, samples.bits)

    table = np.loadtxt(folder / convert.WORDS, ndmin=2)
    assert table.shape == (5, 8)
    assert np.array_equal(table[:, 1], 256 * np.arange(5))
    for row, (i, q) in zip(table, design):
        start = int(row[1])
        assert tuple(row[2:4]) == words.raw_words(samples.bits, start, 256)
        assert row[4] / 128 == pytest.approx(i, abs=1e-7)
        assert row[5] / 128 == pytest.approx(q, abs=1e-7)
        assert abs(row[6] - i) <= 2.0 / 128 and abs(row[7] - q) <= 2.0 / 128

    assert (folder / convert.SPECTRUM).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_spectrum_scale():
    n = np.arange(4096)
    bits = (np.cos(np.pi * n / 2 + 0.3) > 0).astype(int)
    frequency, power = convert.spectrum(bits, 2e6)
    peak = np.argmax(power)
    assert frequency[peak] == pytest.approx(500e3)

    # 1 -1 -1 1 is a sine of amplitude sqrt(2)
    assert power[peak] == pytest.approx(20 * np.log10(np.sqrt(2)), abs=1e-9)
    assert np.delete(power, [peak - 1, peak, peak + 1]).max() < -200


def test_decimator_words_compared(tmp_path, capsys):
    folder = loop_samples(tmp_path, figures.function_words(0.75))
    out = tmp_path / "out"
    assert convert.main([str(folder), "--out", str(out)]) == 0
    table = np.loadtxt(out / convert.WORDS, ndmin=2)
    capsys.readouterr()

    np.savetxt(folder / convert.DECIMATOR_WORDS, table[:, 2:4], fmt="%d")
    assert convert.main([str(folder), "--out", str(out)]) == 0
    assert "decimator_mismatches = 0" in capsys.readouterr().out

    shifted = table[:, 2:4].copy()
    shifted[3, 1] += 2
    np.savetxt(folder / convert.DECIMATOR_WORDS, shifted, fmt="%d")
    assert convert.main([str(folder), "--out", str(out)]) == 0
    assert "decimator_mismatches = 1" in capsys.readouterr().out

    (folder / convert.DECIMATOR_WORDS).write_text("12\n")
    assert convert.main([str(folder), "--out", str(out)]) != 0


def test_missing_and_garbled_runs_fail(tmp_path):
    command = [sys.executable, "-m", "meas.convert", str(tmp_path)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such sample file" in done.stderr

    folder = loop_samples(tmp_path, figures.function_words(0.75))
    text = (folder / "samples.txt").read_text()
    (folder / "samples.txt").write_text(text.replace("e-0", "e-o", 1))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a number" in done.stderr

    # one word needs 256 + 2 cycles
    (folder / "samples.txt").write_text("".join(text.splitlines(True)[:257]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert not (folder / convert.SPECTRUM).exists()
