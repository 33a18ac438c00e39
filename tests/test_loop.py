# ----------------------------------------------------------------------
# test_loop.py  phase order, NTF and SNDR of the ideal loop
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import loop


def difference_equations(x, y_before=1.0):
    """v1[n] = v1[n-1] + u[n-1] - 2 v2[n-1], v2[n] = v2[n-1] + v1[n], u[n] = x[n] + y[n-1]."""
    count = len(x)
    v1 = np.zeros(count)
    v2 = np.zeros(count)
    y = np.zeros(count)
    y[0] = 1.0
    for n in range(1, count):
        u = x[n - 1] + (y[n - 2] if n >= 2 else y_before)
        v1[n] = v1[n - 1] + u - 2.0 * v2[n - 1]
        v2[n] = v2[n - 1] + v1[n]
        y[n] = 1.0 if v2[n] >= 0.0 else -1.0
    return y, v1, v2


def test_phase_order_matches_difference_equations():
    rng = np.random.default_rng(3)
    x = 0.6 * rng.uniform(-1.0, 1.0, 500)

    y, v1, v2 = loop.run(x)
    y_ref, v1_ref, v2_ref = difference_equations(x)

    assert np.array_equal(y, y_ref)
    assert np.allclose(v2, v2_ref, atol=1e-12)
    assert np.allclose(v1, v1_ref, atol=1e-12)
    assert np.abs(v2).max() > 0.5


def test_ntf_is_one_plus_z2():
    h = loop.ntf_impulse(32)
    expected = np.zeros(32)
    expected[[0, 2]] = 1.0
    assert np.array_equal(h, expected)

    b, a = loop.ntf()
    assert np.allclose(b, [1.0, 0.0, 1.0], atol=1e-9)
    assert np.allclose(a, [1.0, 0.0, 0.0], atol=1e-9)


def test_bit_in_the_same_phase_gives_unit_circle_poles():
    h = loop.ntf_impulse(48, same_phase_bit=True)

    # (1 + z^-2) / (1 - z^-1 + z^-2) by its recursion
    expected = np.zeros(48)
    for n in range(48):
        drive = 1.0 if n in (0, 2) else 0.0
        expected[n] = drive + (expected[n - 1] if n >= 1 else 0.0) - (expected[n - 2] if n >= 2 else 0.0)
    assert np.array_equal(h, expected)
    assert np.abs(h[-12:]).max() == 1.0

    b, a = loop.ntf(same_phase_bit=True)
    assert np.allclose(b, [1.0, 0.0, 1.0], atol=1e-9)
    assert np.allclose(a, [1.0, -1.0, 1.0], atol=1e-9)


def test_sndr_known_tones():
    samples = 2 ** 14
    fs = loop.FS_HZ
    n = np.arange(samples)
    main = samples // 4 + 3
    spur = samples // 4 - 4
    y = np.cos(2 * np.pi * main * n / samples) + 0.01 * np.cos(2 * np.pi * spur * n / samples)
    assert loop.sndr_db(y, main * fs / samples) == pytest.approx(40.0, abs=0.01)

    # the spur counts only inside the band
    far = samples // 4 + 200
    y = np.cos(2 * np.pi * main * n / samples) + 0.01 * np.cos(2 * np.pi * far * n / samples) \
        + 1e-4 * np.cos(2 * np.pi * spur * n / samples)
    assert loop.sndr_db(y, main * fs / samples) == pytest.approx(80.0, abs=0.01)


def test_tone_is_coherent_near_fs4():
    x, tone_hz = loop.tone(0.5)
    assert tone_hz == pytest.approx(500e3 + 305.18, abs=0.01)
    assert x.max() == pytest.approx(0.5, abs=1e-6)


def test_behavioural_sndr():
    sndr_6, v1_peak, v2_peak = loop.behavioural_sndr(-6.0)
    sndr_3, v1_peak_3, v2_peak_3 = loop.behavioural_sndr(-3.0)

    # this run of the equations, nearest bin 305 Hz above fs/4
    assert sndr_6 == pytest.approx(72.9, abs=0.3)
    assert sndr_3 == pytest.approx(80.6, abs=0.3)
    assert v1_peak_3 == pytest.approx(2.94, abs=0.05)
    assert v2_peak_3 == pytest.approx(1.71, abs=0.05)
    assert v2_peak < v2_peak_3


def test_bit_in_the_same_phase_ruins_the_loop():
    x, tone_hz = loop.tone(10 ** (-6 / 20), samples=2 ** 14)
    y, v1, v2 = loop.run(x, same_phase_bit=True)
    good, _, _ = loop.run(x)
    assert loop.sndr_db(y, tone_hz) < loop.sndr_db(good, tone_hz) - 20.0
