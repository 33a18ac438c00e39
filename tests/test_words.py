# ----------------------------------------------------------------------
# test_words.py  raw and state-corrected words, sample loading
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import loop, words

# 16-cycle pattern with I = -6 and Q = +2 per period
PATTERN = np.array([0, 0, 0, 0, 0, 0, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1])


def demodulated(x, start, length, quadrature=False):
    """-sum c[m] x[m+1] over the word."""
    c = words.carrier(length, quadrature)
    return -float(c @ x[start + 1:start + length + 1])


def test_raw_word_known_pattern():
    bits = np.tile(PATTERN, 20)
    assert words.raw_words(bits, 0, 256) == (-96.0, 32.0)

    # one cycle later every carrier slot moves, so the word is another
    assert words.raw_words(bits, 1, 256) != (-96.0, 32.0)
    assert words.raw_words(bits, 16, 256) == (-96.0, 32.0)
    assert words.normalized(-96.0, 256) == -0.75


def test_raw_word_extremes():
    bits = np.tile([1, 0, 0, 1], 64)
    assert words.raw_words(bits, 0, 256) == (128.0, -128.0)
    assert words.raw_words(1 - bits, 0, 256) == (-128.0, 128.0)
    assert words.word_length(0) == 256
    assert words.word_length(4) == 4096
    assert words.word_length(7) == 4096


@pytest.mark.parametrize("seed", range(6))
def test_word_identity_on_random_starts(seed):
    rng = np.random.default_rng(seed)
    count = 1200
    x = 0.7 * rng.uniform(-1.0, 1.0, count)
    y, _, v2 = loop.run(x, v1=rng.uniform(-2, 2), v2=rng.uniform(-1.5, 1.5), bit=rng.choice([-1.0, 1.0]))
    bits = (y > 0).astype(int)

    start = int(rng.integers(0, 300))
    length = 4 * int(rng.integers(2, 200))
    for quadrature in (False, True):
        raw = words.raw_words(bits, start, length)[quadrature]
        rebuilt = demodulated(x, start, length, quadrature) + words.end_terms(v2, start, length, quadrature)
        assert raw == pytest.approx(rebuilt, abs=1e-12)

    fixed = words.corrected_words(bits, v2, start, length)
    assert fixed[0] == pytest.approx(demodulated(x, start, length), abs=1e-12)
    assert fixed[1] == pytest.approx(demodulated(x, start, length, True), abs=1e-12)


def test_word_takes_the_input_one_cycle_later():
    rng = np.random.default_rng(11)
    x = 0.6 * rng.uniform(-1.0, 1.0, 400)
    y, _, v2 = loop.run(x)
    bits = (y > 0).astype(int)
    fixed_i, fixed_q = words.corrected_words(bits, v2, 40, 256)

    # against x[m] instead of x[m+1], or with the carrier one cycle late
    c_i = words.carrier(256)
    assert abs(fixed_i + float(c_i @ x[40:296])) > 1.0
    assert abs(fixed_i - demodulated(x, 41, 256)) > 1.0
    assert fixed_i == pytest.approx(demodulated(x, 40, 256), abs=1e-12)
    assert fixed_q == pytest.approx(demodulated(x, 40, 256, True), abs=1e-12)


def test_fs4_tone_convention():
    amplitude, phase, length = 0.5, 0.3, 256
    n = np.arange(length + 40)
    x = amplitude * np.cos(np.pi * n / 2 + phase)
    y, _, v2 = loop.run(x)
    bits = (y > 0).astype(int)

    fixed_i, fixed_q = words.corrected_words(bits, v2, 8, length)
    assert words.normalized(fixed_i, length) == pytest.approx(amplitude * np.sin(phase), abs=1e-12)
    assert words.normalized(fixed_q, length) == pytest.approx(amplitude * np.cos(phase), abs=1e-12)

    raw_i, raw_q = words.raw_words(bits, 8, length)
    assert abs(words.normalized(raw_i, length) - amplitude * np.sin(phase)) <= 4.0 / length * 2.0
    assert abs(words.normalized(raw_q, length) - amplitude * np.cos(phase)) <= 4.0 / length * 2.0


def test_word_windows():
    bits = np.zeros(300, dtype=int)
    with pytest.raises(words.SampleError):
        words.raw_words(bits, 100, 256)
    with pytest.raises(words.SampleError):
        words.raw_words(bits, 0, 250)
    with pytest.raises(words.SampleError):
        words.corrected_words(bits, np.zeros(300), 43, 256)
    with pytest.raises(words.SampleError):
        words.corrected_words(bits, np.zeros(299), 0, 256)
    assert words.corrected_words(bits, np.zeros(300), 42, 256) == (0.0, -0.0)


# ----------------------------------------------------------------------
# Sample files
# ----------------------------------------------------------------------

def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def test_load_plain_columns(tmp_path):
    time = np.arange(10) * 500e-9
    bits = np.array([0, 1] * 5)
    v2 = np.linspace(-1.0, 1.0, 10)
    samples = words.load_samples(write_rows(tmp_path / "s.txt", zip(time, bits, v2)), min_cycles=10)
    assert np.array_equal(samples.bits, bits)
    assert np.allclose(samples.v2, v2)
    assert samples.v1 is None
    assert np.isnan(samples.v1_estimate()[0])
    assert np.allclose(samples.v1_estimate()[1:], np.diff(v2))


def test_load_wrdata_pairs_with_voltage_bits(tmp_path):
    time = np.arange(8) * 500e-9 + 1e-6
    volts = np.array([0.0, 1.2, 0.75, 0.45, 0.0, 1.2, 0.0, 1.2])
    v2 = np.arange(8) * 0.1
    v1 = -np.arange(8) * 0.2
    path = write_rows(tmp_path / "s.txt", zip(time, volts, time, v2, time, v1))
    samples = words.load_samples(path)
    assert samples.bits.tolist() == [0, 1, 1, 0, 0, 1, 0, 1]
    assert np.allclose(samples.v2, v2)
    assert np.allclose(samples.v1_estimate(), v1)

    # an all-low voltage column is all zero bits
    path = write_rows(tmp_path / "low.txt", zip(time, np.full(8, 0.02), v2))
    assert words.load_samples(path).bits.tolist() == [0] * 8
    path = write_rows(tmp_path / "high.txt", zip(time, np.full(8, 1.08), v2))
    assert words.load_samples(path).bits.tolist() == [1] * 8


@pytest.mark.parametrize("text", [
    "0 1\n1 0\n",
    "0 1 0.5 0.2 0.1\n1 0 0.4 0.2 0.1\n",
    "0 1 0.5\n1 0\n",
    "0 1 0.5\n1 x 0.4\n",
    "0 1 0.5\n1 1 nan\n",
    "0 1 0.5\n1 1 inf\n",
    "0 1 0.5\n0 1 0.4\n",
    "0 1 0 0.5 0 0.1\n1 1 2 0.4 1 0.2\n",
    "",
])
def test_garbled_files_raise(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(words.SampleError):
        words.load_samples(path)


def test_missing_and_short_files_raise(tmp_path):
    with pytest.raises(words.SampleError):
        words.load_samples(tmp_path / "absent.txt")
    path = write_rows(tmp_path / "short.txt", [(k * 5e-7, 1, 0.0) for k in range(50)])
    assert len(words.load_samples(path, min_cycles=50)) == 50
    with pytest.raises(words.SampleError):
        words.load_samples(path, min_cycles=51)


def test_load_start_rows(tmp_path):
    time = 400e-9 + np.arange(6) * 500e-9
    bits = np.array([1.0, 1.4e-7, 0.49, 0.51, 1.0, 0.0])
    common_modes = np.array([[-0.2, 0.1, 0.3, -0.4]] * 6) * np.arange(1, 7)[:, None]
    path = write_rows(tmp_path / "start.txt", np.column_stack((time, bits, common_modes)))
    rows = words.load_start(path)
    assert len(rows) == 6
    assert rows.bits.tolist() == [1, 0, 0, 1, 1, 0]
    assert np.allclose(rows.time, time)
    assert np.allclose(rows.common_modes[1], [-0.4, 0.2, 0.6, -0.8])

    with pytest.raises(words.SampleError):
        words.load_start(path, min_cycles=7)
    with pytest.raises(words.SampleError):
        words.load_start(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "4e-7 1 0 0 0\n9e-7 0 0 0 0\n",
    "4e-7 1 0 0 0 0 0\n9e-7 0 0 0 0 0 0\n",
    "4e-7 1 0 0 0 0\n9e-7 0 0 x 0 0\n",
    "4e-7 1 0 0 0 0\n3e-7 0 0 0 0 0\n",
])
def test_garbled_start_files_raise(tmp_path, text):
    path = tmp_path / "start.txt"
    path.write_text(text)
    with pytest.raises(words.SampleError):
        words.load_start(path)
