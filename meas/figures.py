# ----------------------------------------------------------------------
# figures.py  bench figures from a saved sample file
# ----------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import output, words

# ======================================================================
# Bench sensor and design scale
# ======================================================================
SPAN         = 0.70                  # i over dC full scale
OMEGA        = 2.0 * math.pi * 500e3
C_NOMINAL    = 2.0e-12
DC_FULL      = 0.5e-12
C_OFFSET     = C_NOMINAL + DC_FULL / 2.0
C_TEST       = 0.125e-12
G_SENSE      = 0.5e-6
G_REFERENCE  = 0.2e-6
RESISTOR     = 636.6e3
FUNCTION_DC  = 0.75

TEST_STEP    = SPAN * C_TEST / DC_FULL
LENGTH       = 256
CM_LIMIT     = 0.05                  # V, output common mode against vcm


# ======================================================================
# Expected words
# ======================================================================

def design_i(dc):
    # i = 0.70 (dc - 0.5)
    return SPAN * (dc - 0.5)


def fixed_design_i(dc, scale):
    """i of the fixed sensor when the chip's MIM is scale times nominal."""
    # i = 0.70 (C_N + dc dC_FS - s C_off) / (s dC_FS), C_off and C_dac both scaled
    return SPAN * (C_NOMINAL + dc * DC_FULL - scale * C_OFFSET) / (scale * DC_FULL)


def branch_word(capacitance, conductance, sign=1):
    """(i, q) of a branch net of C_off, capacitance in I and conductance in Q."""
    # i = 0.70 C / dC_FS,  q = 0.70 s G / (w dC_FS)
    return (SPAN * capacitance / DC_FULL,
            sign * SPAN * conductance / (OMEGA * DC_FULL))


def function_words(dc=FUNCTION_DC, sign=1):
    """(i, q) of the function bench words: positions 3, 2, 1, 2 with C_test, 0."""
    sensing = C_NOMINAL + dc * DC_FULL - C_OFFSET
    reference = C_NOMINAL - C_OFFSET
    return [
        branch_word(0.0, 1.0 / RESISTOR, sign),
        branch_word(reference, G_REFERENCE, sign),
        branch_word(sensing, G_SENSE, sign),
        branch_word(reference + C_TEST, G_REFERENCE, sign),
        (0.0, 0.0),
    ]


def function_ratio(dc=FUNCTION_DC, sign=1):
    """(u1 - u2)/u3 of the function bench sensor, u = q + j i."""
    # (u1 - u2)/u3 = R (G_X - G_N) + j s w R dC
    return complex(RESISTOR * (G_SENSE - G_REFERENCE),
                   sign * OMEGA * RESISTOR * dc * DC_FULL)


# ======================================================================
# Figures
# ======================================================================

def start_time(rows, limit=CM_LIMIT):
    """First bit toggle after the last cycle with a common mode off vcm by more than limit."""
    bad = np.flatnonzero(np.any(np.abs(rows.common_modes) > limit, axis=1))
    first = bad[-1] + 1 if len(bad) else 0
    toggles = np.flatnonzero(np.diff(rows.bits[first:]) != 0)
    if not len(toggles):
        if first >= len(rows):
            raise ValueError(f"a common mode is more than {limit * 1e3:g} mV off vcm in the last cycle")
        raise ValueError(f"the bit does not toggle after cycle {first}, where the common modes settled")
    return rows.time[first + toggles[0] + 1]


def tracking(samples, dc, start=0, length=LENGTH):
    """The state-corrected word of the sensing position against the design i at dc."""
    word_i, _ = words.corrected_words(samples.bits, samples.v2, start, length)
    i = words.normalized(word_i, length)
    return {
        "i_corr": i,
        "i_corr_err_pct_fs": abs(i - design_i(dc)) / SPAN * 100.0,
    }


def fixed_sensor(samples, dc, scale, start=0, length=LENGTH):
    """The state-corrected word of the fixed sensor against its design i, and the peak of v1."""
    if not 0.5 <= scale <= 1.5:
        raise ValueError(f"MIM scale {scale:g} is not near 1")
    word_i, _ = words.corrected_words(samples.bits, samples.v2, start, length)
    i = words.normalized(word_i, length)
    expected = fixed_design_i(dc, scale)
    v1 = samples.v1_estimate()[start:start + length + 2]
    return {
        "i_fixed": i,
        "i_design": expected,
        "i_err_pct_fs": abs(i - expected) / SPAN * 100.0,
        "v1_peak": float(np.nanmax(np.abs(v1))),
    }


def testmode(samples, start=0, length=LENGTH):
    """Two state-corrected words, test off then on, against the design step."""
    first, _ = words.corrected_words(samples.bits, samples.v2, start, length)
    second, _ = words.corrected_words(samples.bits, samples.v2, start + length, length)
    step = words.normalized(second - first, length)
    return {
        "i_test_off": words.normalized(first, length),
        "i_test_on": words.normalized(second, length),
        "step": step,
        "step_err_pct": abs(step - TEST_STEP) / TEST_STEP * 100.0,
    }


def function(samples, expected, ratio, ratio_words=(2, 1, 0), start=0, length=LENGTH):
    """Raw words of consecutive positions against their expected (i, q).

    The ratio (u1 - u2)/u3 is formed from the state-corrected words listed
    in ratio_words, with u = q + j i. Its full scale is 1, as R w dC_FS = 1.
    """
    if not expected:
        raise ValueError("no expected words")
    if max(ratio_words) >= len(expected) or min(ratio_words) < 0:
        raise ValueError(f"ratio words {list(ratio_words)} are not all among the {len(expected)} words")

    errors = []
    corrected = []
    for index, (expect_i, expect_q) in enumerate(expected):
        first = start + index * length
        word_i, word_q = words.raw_words(samples.bits, first, length)
        errors.append(abs(words.normalized(word_i, length) - expect_i))
        errors.append(abs(words.normalized(word_q, length) - expect_q))
        fixed_i, fixed_q = words.corrected_words(samples.bits, samples.v2, first, length)
        corrected.append(complex(fixed_q, fixed_i))

    u1, u2, u3 = (corrected[index] for index in ratio_words)
    if u3 == 0:
        raise ValueError(f"word {ratio_words[2]} (u3) is zero")
    measured = (u1 - u2) / u3

    last = start + len(expected) * length
    return {
        "err_max_pct_fs": max(errors) / SPAN * 100.0,
        "v1_peak": float(np.nanmax(np.abs(samples.v1_estimate()[start:last]))),
        "ratio_re": measured.real,
        "ratio_im": measured.imag,
        "ratio_err_pct_fs": max(abs(measured.real - ratio.real),
                                abs(measured.imag - ratio.imag)) * 100.0,
    }


# ======================================================================
# Command line
# ======================================================================

def _finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def _sign(text):
    value = _finite(text)
    if value not in (1.0, -1.0):
        raise argparse.ArgumentTypeError(f"'{text}' is neither +1 nor -1")
    return int(value)


def _pairs(text):
    return [_pair(item) for item in text.replace(";", " ").split()]


def _pair(text):
    parts = text.split(",")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not two numbers as A,B")
    return tuple(_finite(part) for part in parts)


def _expected_table(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}: '{line}' is not 'i q'")
        try:
            rows.append((_finite(fields[0]), _finite(fields[1])))
        except argparse.ArgumentTypeError as error:
            raise ValueError(f"{path}: {error}") from None
    return rows


def _scale(path):
    text = path.read_text().split()
    if len(text) != 1:
        raise ValueError(f"{path}: expected one number, found {len(text)} fields")
    try:
        return _finite(text[0])
    except argparse.ArgumentTypeError as error:
        raise ValueError(f"{path}: {error}") from None


def word_cycles(path):
    """The word length that the deck wrote, a whole number of carrier periods."""
    value = _scale(path)
    if value != int(value) or value < 4 or value % 4:
        raise ValueError(f"{path}: a word of {value:g} cycles is not a whole number of carrier periods")
    return int(value)


def _environment_dc():
    # signoff passes an at= parameter as SIGNOFF_<NAME> to a post script
    for name in ("SIGNOFF_DC", "SIGNOFF_dc"):
        if os.environ.get(name):
            try:
                return _finite(os.environ[name])
            except argparse.ArgumentTypeError as error:
                raise ValueError(f"${name}: {error}") from None
    return None


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m meas.figures")
    parser.add_argument("figure", choices=("function", "tracking", "fixed", "testmode", "start"))
    parser.add_argument("rundir", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--file", default="samples.txt", help="sample file in RUNDIR")
    parser.add_argument("--scale-file", default="scale.txt",
                        help="fixed: file in RUNDIR holding the corner's MIM scale")
    parser.add_argument("--start-file", default="start.txt",
                        help="file of common modes and bits from cycle 0 in RUNDIR")
    parser.add_argument("--start", type=int, default=0, help="row of the first word in the sample file")
    parser.add_argument("--nsel", type=int, default=0, help="word length code, N = 8 + nsel")
    parser.add_argument("--length", type=int,
                        help="word length in cycles, a multiple of 4, in place of --nsel")
    parser.add_argument("--length-file", metavar="FILE",
                        help="file in RUNDIR holding the word length that the deck ran, in place of --nsel")
    parser.add_argument("--swing", type=_finite, help="bit column swing, default its largest value")
    parser.add_argument("--dc", type=_finite,
                        help="fraction of dC full scale; tracking needs it (or $SIGNOFF_DC), "
                             f"function defaults to {FUNCTION_DC}")
    parser.add_argument("--sign", type=_sign, default=1,
                        help="function: sign of q against i, +1 or -1")
    parser.add_argument("--expect", type=_pairs, metavar="'I,Q I,Q ...'",
                        help="function: expected i,q of each word in order, in place of the design")
    parser.add_argument("--table", type=Path,
                        help="function: file of expected 'i q' per word, in place of the design")
    parser.add_argument("--ratio", type=_pair, metavar="RE,IM",
                        help="function: expected (u1 - u2)/u3 in place of the design")
    parser.add_argument("--ratio-words", type=int, nargs=3, default=[2, 1, 0], metavar="W",
                        help="function: words of u1, u2 and u3")
    return parser


def main(argv=None):
    parser = _parser()
    args = parser.parse_args(argv)
    if args.rundir is None:
        parser.error("no RUNDIR and no $SIGNOFF_DIR")
    if args.nsel < 0:
        parser.error("nsel is 0 to 7")
    if args.length is not None and (args.length < 4 or args.length % 4):
        parser.error(f"a word of {args.length} cycles is not a whole number of carrier periods")
    if args.start < 0:
        parser.error("start is a row of the sample file, 0 or more")
    if args.expect is not None and args.table is not None:
        parser.error("function takes --expect or --table, not both")
    if args.length is not None and args.length_file is not None:
        parser.error("give --length or --length-file, not both")
    length = words.word_length(args.nsel) if args.length is None else args.length

    try:
        dc = args.dc if args.dc is not None else _environment_dc()
        if args.length_file is not None:
            length = word_cycles(args.rundir / args.length_file)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.figure in ("tracking", "fixed") and dc is None:
        parser.error(f"{args.figure} needs --dc or $SIGNOFF_DC")

    def compute():
        result = {}
        if args.figure != "start":
            result = _word_figures(args, dc, length)
        result["start_us"] = start_time(words.load_start(args.rundir / args.start_file)) * 1e6
        return result

    return output.report(compute)


def _word_figures(args, dc, length):
    if args.figure == "tracking":
        samples = words.load_samples(args.rundir / args.file, min_cycles=args.start + length + 2,
                                     swing=args.swing)
        return tracking(samples, dc, args.start, length)

    if args.figure == "fixed":
        samples = words.load_samples(args.rundir / args.file, min_cycles=args.start + length + 2,
                                     swing=args.swing)
        return fixed_sensor(samples, dc, _scale(args.rundir / args.scale_file), args.start, length)

    if args.figure == "testmode":
        samples = words.load_samples(args.rundir / args.file, min_cycles=args.start + 2 * length + 2,
                                     swing=args.swing)
        return testmode(samples, args.start, length)

    dc = FUNCTION_DC if dc is None else dc
    if args.expect is not None:
        expected = args.expect
    elif args.table is not None:
        expected = _expected_table(args.table)
    else:
        expected = function_words(dc, args.sign)
    ratio = function_ratio(dc, args.sign) if args.ratio is None else complex(*args.ratio)
    samples = words.load_samples(args.rundir / args.file,
                                 min_cycles=args.start + len(expected) * length + 2, swing=args.swing)
    return function(samples, expected, ratio, tuple(args.ratio_words), args.start, length)


if __name__ == "__main__":
    sys.exit(main())
