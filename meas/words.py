# ----------------------------------------------------------------------
# words.py  I and Q words from bits and v2 samples
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

CARRIER_I = np.array([1.0, 0.0, -1.0, 0.0])
CARRIER_Q = np.array([0.0, 1.0, 0.0, -1.0])


class SampleError(ValueError):
    pass


def carrier(length, quadrature=False):
    """c_I or c_Q over length cycles, starting at c_I = +1."""
    pattern = CARRIER_Q if quadrature else CARRIER_I
    return np.resize(pattern, length)


def levels(bits):
    """Bits 0/1 as y = -1/+1."""
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


def _window(count, start, length, after=0):
    if start < 0 or length < 4 or length % 4:
        raise SampleError(f"a word of {length} cycles from cycle {start} is not a whole number of carrier periods")
    if start + length + after > count:
        raise SampleError(f"a word from cycle {start} to {start + length - 1} needs {start + length + after} cycles, "
                          f"only {count} were saved")


def raw_words(bits, start, length):
    """Integrate and dump over cycles start to start + length - 1, as the decimator does."""
    bits = np.asarray(bits)
    _window(len(bits), start, length)
    y = levels(bits[start:start + length])
    return float(carrier(length) @ y), float(carrier(length, True) @ y)


def end_terms(v2, start, length, quadrature=False):
    """c[a] v2[a] + c[a+1] v2[a+1] - c[b+1] v2[b+1] - c[b+2] v2[b+2] of one word."""
    c = carrier(length + 2, quadrature)
    a, b = start, start + length - 1
    return (c[0] * v2[a] + c[1] * v2[a + 1]
            - c[length] * v2[b + 1] - c[length + 1] * v2[b + 2])


def corrected_words(bits, v2, start, length):
    """Raw words less their v2 end terms, the demodulated input of the word."""
    v2 = np.asarray(v2, dtype=float)
    if len(v2) != len(bits):
        raise SampleError(f"{len(bits)} bits but {len(v2)} v2 samples")
    _window(len(bits), start, length, after=2)
    word_i, word_q = raw_words(bits, start, length)
    return (word_i - end_terms(v2, start, length),
            word_q - end_terms(v2, start, length, True))


def normalized(word, length):
    """i = I_word / 2^(N-1) for a word of length = 2^N cycles."""
    return word / (length / 2.0)


def word_length(nsel):
    return 2 ** (8 + min(int(nsel), 4))


class Samples:
    """One row per clock cycle: time, bit (0/1) and v2 in units of Q_FS, v1 where saved."""

    def __init__(self, time, bits, v2, v1=None):
        self.time = np.asarray(time, dtype=float)
        self.bits = np.asarray(bits, dtype=int)
        self.v2 = np.asarray(v2, dtype=float)
        self.v1 = None if v1 is None else np.asarray(v1, dtype=float)

    def __len__(self):
        return len(self.bits)

    def v1_estimate(self):
        """v1 from its column, or v1[n] = v2[n] - v2[n-1] where it was not saved."""
        if self.v1 is not None:
            return self.v1

        # cycle 0 has no v2 before it, so its v1 is NaN
        return np.concatenate(([np.nan], np.diff(self.v2)))


def _numbers(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SampleError(f"{path}: no such sample file") from None
    except OSError as error:
        raise SampleError(f"{path}: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SampleError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SampleError(f"{path}:{number}: NaN or infinite value in '{line.strip()}'")
        if rows and len(values) != len(rows[0]):
            raise SampleError(f"{path}:{number}: {len(values)} columns, the first row has {len(rows[0])}")
        rows.append(values)
    if not rows:
        raise SampleError(f"{path}: no samples")
    return np.array(rows)


def _rising_time(path, table, min_cycles):
    time = table[:, 0]
    if len(time) > 1 and np.any(np.diff(time) <= 0.0):
        raise SampleError(f"{path}: time does not increase from row to row")
    if len(time) < min_cycles:
        raise SampleError(f"{path}: {len(time)} cycles, at least {min_cycles} needed")
    return time


def load_samples(path, min_cycles=1, swing=None):
    """Read a sample file as written by wrdata.

    Columns are time, bit, v2 and optionally v1, or the same vectors each with
    its own time column (time bit time v2 ...), as wrdata writes them. A bit
    above half the swing is 1, where the swing defaults to the largest bit
    value but at least 1, so 0/1 and 0 V/vddd columns both read correctly.
    """
    table = _numbers(path)
    columns = table.shape[1]
    if columns in (6, 8):
        times = table[:, 0::2]
        if not np.allclose(times, times[:, :1], rtol=1e-9, atol=1e-15):
            raise SampleError(f"{path}: the time columns of the vectors differ")
        table = np.column_stack((times[:, 0], table[:, 1::2]))
    elif columns not in (3, 4):
        raise SampleError(f"{path}: {columns} columns, expected time bit v2 [v1] or their wrdata pairs")

    time = _rising_time(path, table, min_cycles)

    raw = table[:, 1]
    limit = max(1.0, raw.max()) if swing is None else swing
    bits = (raw > limit / 2.0).astype(int)
    v1 = table[:, 3] if table.shape[1] == 4 else None
    return Samples(time, bits, table[:, 2], v1)


class StartRows:
    """One row per clock cycle: time, bit (0/1), and each OTA's output common mode
    less vcm at the ends of ph1 and ph2."""

    def __init__(self, time, bits, common_modes):
        self.time = np.asarray(time, dtype=float)
        self.bits = np.asarray(bits, dtype=int)
        self.common_modes = np.asarray(common_modes, dtype=float)

    def __len__(self):
        return len(self.bits)


def load_start(path, min_cycles=2):
    """Read the start file of a whole-circuit deck.

    Columns are time, bit (a fraction of vdd), then the common mode of OTA1 and
    of OTA2 less vcm at the end of ph1, and the same at the end of ph2.
    """
    table = _numbers(path)
    if table.shape[1] != 6:
        raise SampleError(f"{path}: {table.shape[1]} columns, expected time bit cm1_ph1 cm2_ph1 cm1_ph2 cm2_ph2")

    time = _rising_time(path, table, min_cycles)

    bits = (table[:, 1] > 0.5).astype(int)
    return StartRows(time, bits, table[:, 2:])
