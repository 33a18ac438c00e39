# ----------------------------------------------------------------------
# convert.py  bitstream, words and spectrum of one run
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from meas import words

STARTUP         = 0
BITSTREAM       = "bitstream.txt"
WORDS           = "iq_words.txt"
SPECTRUM        = "spectrum.png"
DECIMATOR_WORDS = "words.txt"


# ======================================================================
# Words and spectrum
# ======================================================================

def word_table(samples, start, length):
    """Raw and state-corrected words of every whole word from start on."""
    count = (len(samples) - start - 2) // length
    rows = []
    for index in range(max(count, 0)):
        first = start + index * length
        raw_i, raw_q = words.raw_words(samples.bits, first, length)
        fixed_i, fixed_q = words.corrected_words(samples.bits, samples.v2, first, length)
        rows.append((index, first, raw_i, raw_q, fixed_i, fixed_q,
                     words.normalized(raw_i, length), words.normalized(raw_q, length)))
    return np.array(rows).reshape(-1, 8)


def spectrum(bits, fs):
    """Frequencies and power of y = +/-1 in dBFS, periodic Hann window."""
    y = words.levels(bits)
    count = len(y)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)

    # a sine of amplitude 1 reads 0 dBFS at its bin
    magnitude = np.abs(np.fft.rfft(y * window)) / (window.sum() / 2.0)
    frequency = np.fft.rfftfreq(count, 1.0 / fs)
    return frequency, 20.0 * np.log10(np.maximum(magnitude, 1e-12))


def plot_spectrum(path, frequency, power, fs, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (whole, notch) = pyplot.subplots(2, 1, figsize=(8.0, 7.0))
    whole.plot(frequency / 1e3, power, linewidth=0.6)
    whole.set_xlabel("frequency (kHz)")
    whole.set_ylabel("power (dBFS)")
    whole.set_xlim(0.0, fs / 2e3)
    whole.grid(True, alpha=0.3)
    whole.set_title(title)

    centre = fs / 4.0
    near = np.abs(frequency - centre) <= 50e3
    notch.plot((frequency[near] - centre) / 1e3, power[near], marker=".", linewidth=0.6)
    notch.set_xlabel("offset from fs/4 (kHz)")
    notch.set_ylabel("power (dBFS)")
    notch.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def decimator_mismatches(path, table):
    """Words of the decimator (words.txt, 'I Q' a line) that differ from the raw words."""
    decimator = np.loadtxt(path, ndmin=2)
    if decimator.size == 0 or decimator.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns 'I Q'")
    shared = min(len(decimator), len(table))
    return int(np.count_nonzero(np.any(decimator[:shared] != table[:shared, 2:4], axis=1)))


# ======================================================================
# Command line
# ======================================================================

def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m meas.convert")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--file", default="samples.txt", help="sample file in RUNDIR")
    parser.add_argument("--out", type=Path, help="folder for the outputs, default RUNDIR")
    parser.add_argument("--start", type=int, default=STARTUP, help="row of the first word in the sample file")
    parser.add_argument("--nsel", type=int, default=0, help="word length code, N = 8 + nsel")
    parser.add_argument("--swing", type=float, help="bit column swing, default its largest value")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    length = words.word_length(args.nsel)
    out = args.out or args.rundir

    try:
        samples = words.load_samples(args.rundir / args.file, min_cycles=args.start + length + 2,
                                     swing=args.swing)
        if args.start < 0:
            raise ValueError(f"start {args.start} is before the first cycle")
        steps = np.diff(samples.time)
        fs = 1.0 / np.median(steps)
        table = word_table(samples, args.start, length)

        out.mkdir(parents=True, exist_ok=True)
        np.savetxt(out / BITSTREAM, samples.bits, fmt="%d")
        np.savetxt(out / WORDS, table, fmt=["%d", "%d"] + ["%.9g"] * 6,
                   header="word start raw_i raw_q corrected_i corrected_q i q")
        frequency, power = spectrum(samples.bits, fs)
        plot_spectrum(out / SPECTRUM, frequency, power, fs,
                      f"{args.rundir.name}: {len(samples)} cycles at {fs / 1e6:.3g} MHz")

        mismatches = None
        if (args.rundir / DECIMATOR_WORDS).exists():
            mismatches = decimator_mismatches(args.rundir / DECIMATOR_WORDS, table)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"cycles = {len(samples)}")
    print(f"words = {len(table)}")
    print(f"fs_hz = {fs:.9g}")
    if mismatches is not None:
        print(f"decimator_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
