# ----------------------------------------------------------------------
# figures.py  bench figures from a saved sample file
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from meas import words

FULL_SCALE = 0.714
TEST_STEP = 0.179
STARTUP = 100
LENGTH = 256


def tracking(samples, dc, start=STARTUP, length=LENGTH):
    """One raw word against 0.714 dc."""
    word_i, word_q = words.raw_words(samples.bits, start, length)
    i = words.normalized(word_i, length)
    q = words.normalized(word_q, length)
    return {
        "i": i,
        "q": q,
        "i_err_pct_fs": abs(i - FULL_SCALE * dc) / FULL_SCALE * 100.0,
    }


def testmode(samples, start=STARTUP, length=LENGTH):
    """Two state-corrected words, test off then on, against the design step."""
    first, _ = words.corrected_words(samples.bits, samples.v2, start, length)
    second, _ = words.corrected_words(samples.bits, samples.v2, start + length, length)
    step = words.normalized(second - first, length)
    return {
        "step": step,
        "step_err_pct": abs(step - TEST_STEP) / TEST_STEP * 100.0,
    }


def function(samples, expected, ratio=None, ratio_words=(2, 1, 0), start=STARTUP, length=LENGTH):
    """Raw words of consecutive positions against their expected (i, q).

    ratio is the expected (u1 - u2)/u3 as a complex number, formed from the
    state-corrected words listed in ratio_words (u1, u2, u3) with u = q + j i.
    Full scale of the ratio is 1, because R w dC_FS = 1.
    """
    if not expected:
        raise ValueError("no expected values")
    errors = []
    corrected = []
    for index, (expect_i, expect_q) in enumerate(expected):
        first = start + index * length
        word_i, word_q = words.raw_words(samples.bits, first, length)
        errors.append(abs(words.normalized(word_i, length) - expect_i))
        errors.append(abs(words.normalized(word_q, length) - expect_q))
        if ratio is not None:
            fixed_i, fixed_q = words.corrected_words(samples.bits, samples.v2, first, length)
            corrected.append(complex(fixed_q, fixed_i))

    last = start + len(expected) * length
    result = {
        "err_max_pct_fs": max(errors) / FULL_SCALE * 100.0,
        "v1_peak": float(np.abs(samples.v1_estimate()[start:last]).max()),
    }
    if ratio is not None:
        u1, u2, u3 = (corrected[index] for index in ratio_words)
        measured = (u1 - u2) / u3
        result["ratio_re"] = measured.real
        result["ratio_im"] = measured.imag
        result["ratio_err_pct_fs"] = max(abs(measured.real - ratio.real),
                                         abs(measured.imag - ratio.imag)) * 100.0
    return result


def _pairs(text):
    return [_pair(item) for item in text.replace(";", " ").split()]


def _pair(text):
    try:
        first, second = (float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not two numbers as A,B") from None
    return first, second


def _expected_table(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            if len(fields) != 2:
                raise ValueError(f"{path}: '{line}' is not 'i q'")
            rows.append((float(fields[0]), float(fields[1])))
    return rows


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m meas.figures")
    parser.add_argument("figure", choices=("function", "tracking", "testmode"))
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--file", default="samples.txt", help="sample file in RUNDIR")
    parser.add_argument("--start", type=int, default=STARTUP, help="cycle of the first word")
    parser.add_argument("--nsel", type=int, default=0, help="word length code, N = 8 + nsel")
    parser.add_argument("--swing", type=float, help="bit column swing, default its largest value")
    parser.add_argument("--dc", type=float, help="tracking: fraction of dC full scale")
    parser.add_argument("--expect", type=_pairs, metavar="'I,Q I,Q ...'",
                        help="function: expected i,q of each word in order, as one argument")
    parser.add_argument("--table", type=Path, help="function: file of expected 'i q' per word")
    parser.add_argument("--ratio", type=_pair, metavar="RE,IM",
                        help="function: expected (u1 - u2)/u3")
    parser.add_argument("--ratio-words", type=int, nargs=3, default=[2, 1, 0], metavar="W",
                        help="function: words of u1, u2 and u3")
    return parser


def main(argv=None):
    parser = _parser()
    args = parser.parse_args(argv)
    length = words.word_length(args.nsel)
    try:
        if args.figure == "tracking":
            if args.dc is None:
                parser.error("tracking needs --dc")
            count = args.start + length
        elif args.figure == "testmode":
            count = args.start + 2 * length + 2
        else:
            if (args.expect is None) == (args.table is None):
                parser.error("function needs one of --expect and --table")
            expected = args.expect or _expected_table(args.table)
            count = args.start + len(expected) * length + 2

        samples = words.load_samples(args.rundir / args.file, min_cycles=count, swing=args.swing)
        if args.figure == "tracking":
            result = tracking(samples, args.dc, args.start, length)
        elif args.figure == "testmode":
            result = testmode(samples, args.start, length)
        else:
            ratio = None if args.ratio is None else complex(*args.ratio)
            result = function(samples, expected, ratio, tuple(args.ratio_words), args.start, length)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
