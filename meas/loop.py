# ----------------------------------------------------------------------
# loop.py  ideal bandpass loop stepped by phase
# ----------------------------------------------------------------------
import numpy as np

FS_HZ = 2.0e6


def sgn(value):
    return 1.0 if value >= 0.0 else -1.0


def run(x, v1=0.0, v2=0.0, bit=1.0, quantizer=None, same_phase_bit=False):
    """Step the loop in the order of the phase plan, one cycle per input sample.

    Returns y, v1 and v2 per cycle, where v2[n] is the value strobed after phi1
    of cycle n and y[n] the bit decided from it. v1[n] is the value that
    integrator 2 took in that phi1. The arguments v1 and v2 are the states
    before cycle 0, and bit is the registered bit that cycle 0 applies.
    """
    x = np.asarray(x, dtype=float)
    count = len(x)
    quantize = quantizer or (lambda value, n: sgn(value))
    y_out = np.empty(count)
    v1_out = np.empty(count)
    v2_out = np.empty(count)
    registered = bit

    for n in range(count):
        # phi1: C_s2 charge into C_I2, C_fb samples v2
        v2 = v2 + v1
        feedback = v2
        v1_out[n] = v1
        v2_out[n] = v2

        # gap after phi1: comparator strobe
        decision = quantize(v2, n)
        y_out[n] = decision

        # phi2: input, DAC and C_fb into integrator 1, then bitreg takes the bit
        dac = decision if same_phase_bit else registered
        v1 = v1 + x[n] + dac - 2.0 * feedback
        registered = decision

    return y_out, v1_out, v2_out


def ntf_impulse(length=64, same_phase_bit=False):
    """Impulse response of the NTF, with the comparator as an additive error."""
    error = np.zeros(length)
    error[0] = 1.0
    y, _, _ = run(np.zeros(length), bit=0.0, quantizer=lambda value, n: value + error[n],
                  same_phase_bit=same_phase_bit)
    return y


def ntf(same_phase_bit=False, order=2, length=64):
    """NTF as numerator and denominator in z^-1, fitted to the impulse response (Prony)."""
    h = ntf_impulse(length, same_phase_bit)

    # denominator from the tail, numerator from the head
    rows = np.array([[h[n - k] for k in range(1, order + 1)] for n in range(order + 1, length)])
    tail = h[order + 1:length]
    a_tail, *_ = np.linalg.lstsq(rows, -tail, rcond=None)
    a = np.concatenate(([1.0], a_tail))
    b = np.convolve(a, h)[:order + 1]
    return np.round(b, 12), np.round(a, 12)


def tone(amplitude, samples=2 ** 16, offset_hz=311.0, fs=FS_HZ):
    """Coherent tone on the bin nearest fs/4 + offset_hz, amplitude in units of Q_FS."""
    step = fs / samples
    bin_index = samples // 4 + int(round(offset_hz / step))
    n = np.arange(samples)
    return amplitude * np.cos(2.0 * np.pi * bin_index * n / samples), bin_index * step


def sndr_db(y, tone_hz, fs=FS_HZ, band_hz=1000.0, centre_hz=None, lobe_bins=3):
    """SNDR in centre +/- band_hz, periodic Hann window, the tone taken as +/- lobe_bins bins."""
    y = np.asarray(y, dtype=float)
    samples = len(y)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(samples) / samples)
    spectrum = np.abs(np.fft.rfft(y * window)) ** 2
    step = fs / samples
    centre = fs / 4.0 if centre_hz is None else centre_hz

    bins = np.arange(len(spectrum))
    in_band = np.abs(bins * step - centre) <= band_hz
    tone_bin = int(round(tone_hz / step))
    is_tone = np.abs(bins - tone_bin) <= lobe_bins
    signal = spectrum[in_band & is_tone].sum()
    noise = spectrum[in_band & ~is_tone].sum()
    return 10.0 * np.log10(signal / noise)


def behavioural_sndr(dbfs, samples=2 ** 16, offset_hz=311.0, band_hz=1000.0):
    """SNDR of the ideal loop for a tone at dbfs below the DAC level, with peak states."""
    x, tone_hz = tone(10.0 ** (dbfs / 20.0), samples, offset_hz)
    y, v1, v2 = run(x)
    return sndr_db(y, tone_hz, band_hz=band_hz), np.abs(v1).max(), np.abs(v2).max()
