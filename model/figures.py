# ----------------------------------------------------------------------
# figures.py  model figures of one corner
# ----------------------------------------------------------------------
import argparse
import dataclasses
import math
import sys

import numpy as np

from meas import loop as ideal_loop
from meas import output, words
from meas.figures import (C_NOMINAL, C_OFFSET, DC_FULL, G_REFERENCE, G_SENSE, OMEGA, RESISTOR, SPAN,
                          fixed_design_i)
from model import equations, params as parameters

ALL_EFFECTS     = equations.EFFECTS
NOMINAL_EFFECTS = equations.EFFECTS - {"noise", "mismatch"}   # as a transistor run of the corner

THETA_DEG       = 25.0               # bench excitation phase
PAD_F           = 0.2e-12            # pad and board on a sense pin
SAMPLES         = 2 ** 16
TONE_OFFSET_HZ  = 305.0
MODULATOR_DBFS  = -3.0
DC_FULL_I       = SPAN / 2.0         # |i| at dC full scale, -9.1 dBFS
RATIO_WORD      = 4096               # N = 12
RATIO_WORDS     = 4
RATIO_DC        = (0.0, 0.5, 1.0)
RATIO_NULL_I    = (-0.004, -0.001, 0.001, 0.004)
RATIO_G_X       = (0.2e-6, 0.5e-6)
GAIN_FLOOR_DB   = 70.0
WORD_CYCLES     = 64
WAIT_CYCLES     = 32
G_STEP          = (0.5e-6, 1.5e-6)


# ======================================================================
# Sensors
# ======================================================================

@dataclasses.dataclass(frozen=True)
class Branch:
    capacitance: float               # excp to the pin
    conductance: float
    offset:      float               # C_off on xin, driven by excn
    pad:         float

    @property
    def net_capacitance(self):
        return self.capacitance - self.offset


def sensor_branch(params, position, dc=0.5, g_x=G_SENSE, tracking=False):
    """The branch that a position selects.

    The tracking sensor is built from the kit's MIM and follows the corner's
    MIM scale; the fixed sensor is a separate chip of plain capacitors. C_off
    is on the chip, so it follows the scale in both.
    """
    scale = params.mim_scale if tracking else 1.0
    c_off = C_OFFSET * params.mim_scale
    if position == 1:
        return Branch((C_NOMINAL + dc * DC_FULL) * scale, g_x, c_off, PAD_F)
    if position == 2:
        return Branch(C_NOMINAL * scale, G_REFERENCE, c_off, PAD_F)
    if position == 3:
        return Branch(0.0, 1.0 / RESISTOR, 0.0, PAD_F)
    if position == 0:
        return Branch(0.0, 0.0, 0.0, 0.0)
    raise ValueError(f"position {position} is not 0 to 3")


def c_xin(params, position, branch):
    # C_xin = chip part of the position + branch + pad
    return params.c_xin_chip_f[position] + branch.capacitance + branch.pad


# ======================================================================
# Conversions
# ======================================================================

def _effect_terms(params, current, capacitance, start, end, effects):
    loss = equations.sense_node_loss(current, capacitance, params.z_sum, end) if "loss" in effects else 0.0
    vcm = equations.vcm_charge(current, capacitance, params.z_vcm, start) if "vcm" in effects else 0.0
    return loss, vcm


def branch_input(params, position, branch, theta_deg, cycles, effects=ALL_EFFECTS):
    """x per cycle of a sensor branch, in units of Q_FS, before noise."""
    effects = equations.checked_effects(effects)
    capacitance = c_xin(params, position, branch)
    start, end = equations.cycle_times(params, cycles)
    theta = math.radians(theta_deg)

    window = equations.window_charge(branch.net_capacitance, branch.conductance, theta, start, end)
    current = equations.branch_current(branch.net_capacitance, branch.conductance, theta)
    loss, vcm = _effect_terms(params, current, capacitance, start, end, effects)
    return equations.input_units(params, window, loss, vcm, "mismatch" in effects)


def tone_input(params, amplitude, samples=SAMPLES, offset_hz=TONE_OFFSET_HZ, effects=ALL_EFFECTS):
    """x of a coherent tone of amplitude Q_FS units through position 1, and the tone frequency."""
    effects = equations.checked_effects(effects)
    x, tone_hz = ideal_loop.tone(amplitude, samples, offset_hz, equations.FS_HZ)
    bin_index = int(round(tone_hz * samples / equations.FS_HZ))
    capacitance = c_xin(params, 1, sensor_branch(params, 1))
    start, end = equations.cycle_times(params, samples)

    current = equations.tone_current(amplitude * equations.full_scale_charge(params), bin_index, samples, params)
    loss, vcm = _effect_terms(params, current, capacitance, start, end, effects)
    ratio = equations.input_ratio(params, "mismatch" in effects)
    return x * ratio + equations.input_units(params, 0.0, loss, vcm, "mismatch" in effects), tone_hz


def step(params, x, capacitance, effects=ALL_EFFECTS, seed=0):
    """Run the loop on x with noise drawn from a fixed seed; y, v1 and v2 per cycle."""
    effects = equations.checked_effects(effects)
    loop = equations.loop_constants(params, capacitance, effects)
    noise2 = None
    if "noise" in effects:
        generator = np.random.default_rng(seed)
        x = x + generator.normal(0.0, equations.integrator1_noise(params, capacitance), len(x))
        sigma2 = math.hypot(equations.integrator2_noise(params),
                            equations.sampled_v1_noise(params, loop.transfer2))
        noise2 = generator.normal(0.0, sigma2, len(x))
    return equations.run(x, loop, noise2)


def conversion(params, position, branch, theta_deg, cycles, effects=ALL_EFFECTS, seed=0, scale=1.0):
    """One conversion of a position from reset; scale multiplies its branch charge."""
    x = branch_input(params, position, branch, theta_deg, cycles, effects) * scale
    return step(params, x, c_xin(params, position, branch), effects, seed)


def corrected_iq(y, v2, start, length):
    """State-corrected (i, q) of one word."""
    bits = (np.asarray(y) > 0.0).astype(int)
    word_i, word_q = words.corrected_words(bits, v2, start, length)
    return words.normalized(word_i, length), words.normalized(word_q, length)


def raw_u(y, start, length, count):
    """u = q + j i, the mean of count consecutive raw words from cycle start."""
    bits = (np.asarray(y) > 0.0).astype(int)
    total = 0.0
    for index in range(count):
        word_i, word_q = words.raw_words(bits, start + index * length, length)
        total += complex(words.normalized(word_q, length), words.normalized(word_i, length))
    return total / count


# ======================================================================
# SNDR
# ======================================================================

def _tone_sndr(params, amplitude, effects, seed, samples, offset_hz):
    x, tone_hz = tone_input(params, amplitude, samples, offset_hz, effects)
    capacitance = c_xin(params, 1, sensor_branch(params, 1))
    y, _, _ = step(params, x, capacitance, effects, seed)
    return ideal_loop.sndr_db(y, tone_hz, equations.FS_HZ)


def sndr_db(params, effects=ALL_EFFECTS, seed=1, samples=SAMPLES, offset_hz=TONE_OFFSET_HZ):
    """SNDR of the modulator at -3 dBFS.

    A tone of 10^(-3/20) Q_FS on the bin nearest fs/4 + 305 Hz, 2^16 cycles,
    through position 1 with the fixed sensor at mid-scale on xin, every
    effect on; SNDR in fs/4 +/- 1 kHz with a periodic Hann window.
    """
    return _tone_sndr(params, 10.0 ** (MODULATOR_DBFS / 20.0), effects, seed, samples, offset_hz)


def sndr_dcfs_db(params, effects=ALL_EFFECTS, seed=1, samples=SAMPLES, offset_hz=TONE_OFFSET_HZ):
    """SNDR as sndr_db, with the tone at dC full scale (|i| = 0.35, -9.1 dBFS)."""
    return _tone_sndr(params, DC_FULL_I, effects, seed, samples, offset_hz)


def noise_ff(params, sndr=None, **options):
    """In-band noise referred to the sensor, in fF rms.

    Everything in fs/4 +/- 1 kHz but the tone lobe at dC full scale, as the
    rms of i (the tone's rms is 0.35 / sqrt 2), at i = 0.70 per 500 fF.
    sndr is the dC full-scale SNDR in dB, run here when not given.
    """
    if sndr is None:
        sndr = sndr_dcfs_db(params, **options)
    noise_i = DC_FULL_I / math.sqrt(2.0) * 10.0 ** (-sndr / 20.0)
    return noise_i * DC_FULL / SPAN * 1e15


# ======================================================================
# Ratiometric error
# ======================================================================

def position_u(params, position, branch, theta_deg=THETA_DEG, effects=ALL_EFFECTS, seed=0, scale=1.0,
               length=RATIO_WORD, count=RATIO_WORDS):
    """u = q + j i of one conversion: one word discarded, then the mean of count raw words."""
    y, _, _ = conversion(params, position, branch, theta_deg, (count + 1) * length, effects, seed, scale)
    return raw_u(y, length, length, count)


def ratio(u1, u2, u3):
    # (u1 - u2) / u3
    if u3 == 0:
        raise ValueError("u3 is zero")
    return (u1 - u2) / u3


def expected_ratio(dc, g_x):
    # R (G_X - G_N + j w dC)
    return RESISTOR * complex(g_x - G_REFERENCE, OMEGA * dc * DC_FULL)


def ratio_error_pct(measured, expected):
    # max(|Re|, |Im|) of the difference, in % of dC full scale (R w dC_FS = 1)
    difference = measured - expected
    return max(abs(difference.real), abs(difference.imag)) * 100.0


def null_dc(params, i):
    """dc at which the fixed sensor's design i is i at the corner's MIM scale."""
    # i = 0.70 (C_N + dc dC_FS - s C_off) / (s dC_FS)
    scale = params.mim_scale
    return (i * scale * DC_FULL / SPAN - C_NOMINAL + scale * C_OFFSET) / DC_FULL


def ratio_points(params):
    return list(RATIO_DC) + [null_dc(params, i) for i in RATIO_NULL_I]


def ratio_err_pct_fs(params, theta_deg=THETA_DEG, effects=ALL_EFFECTS, seed=0):
    """Worst ratiometric error of the fixed sensor, in % of dC full scale.

    Positions 1, 2 and 3 each run as their own conversion from reset: one
    N = 12 word discarded, then four raw N = 12 words averaged, u = q + j i.
    The error is max(|Re|, |Im|) of (u1 - u2)/u3 - R (G_X - G_N + j w dC),
    at dc = 0, 0.5 and 1 and where the corner's design i is +/- 0.001 and
    +/- 0.004, for G_X of 0.2 uS and 0.5 uS, with OTA1 at the corner's gain
    and at its 70 dB floor. Returns the worst and the point that gave it.
    """
    worst = None
    for gain_db in (params.ota1_gain_db, GAIN_FLOOR_DB):
        corner = dataclasses.replace(params, ota1_gain_db=gain_db)
        u2 = position_u(corner, 2, sensor_branch(corner, 2), theta_deg, effects, [seed, 2])
        u3 = position_u(corner, 3, sensor_branch(corner, 3), theta_deg, effects, [seed, 3])

        for index, dc in enumerate(ratio_points(corner)):
            for g_x in RATIO_G_X:
                branch = sensor_branch(corner, 1, dc, g_x)
                u1 = position_u(corner, 1, branch, theta_deg, effects, [seed, 1, index, round(g_x * 1e9)])
                error = ratio_error_pct(ratio(u1, u2, u3), expected_ratio(dc, g_x))
                if worst is None or error > worst["ratio_err_pct_fs"]:
                    worst = {"ratio_err_pct_fs": error, "dc": dc, "g_x_s": g_x, "ota1_gain_db": gain_db}
    return worst


def sense_node_ratio(params, dc, g_x=G_SENSE, theta_deg=THETA_DEG, effects=("loss", "vcm")):
    """(u1 - u2)/u3 of the fixed sensor from the input stage alone, without the loop.

    The charge of a position is x[k] = Re{u j^k} with u = q + j i, and the
    sense-node loss and the vcm path scale u by
    1 - C_xin (Z_sum e^(j w (t2 - t1)) - z_vcm) / K with each position's
    own C_xin. The C_xin of the fixed sensor differ by dC and by the MIM
    scale of the chip's part, so the error is a square law in the reading.
    """
    u = {}
    for position in (1, 2, 3):
        branch = sensor_branch(params, position, dc, g_x)
        x = branch_input(params, position, branch, theta_deg, 4, effects)
        # u = x[0] + j x[3]
        u[position] = complex(x[0], x[3])
    return ratio(u[1], u[2], u[3])


def square_law_term(params, dc, g_x=G_SENSE, theta_deg=THETA_DEG):
    """Ratio error from the sense-node loss, with the fixed sensor's C_xin per position."""
    lossy = sense_node_ratio(params, dc, g_x, theta_deg, effects=("loss",))
    return lossy - sense_node_ratio(params, dc, g_x, theta_deg, effects=())


# ======================================================================
# Words against the transistor runs
# ======================================================================

def tracking_i(params, dc, theta_deg=THETA_DEG, cycles=WORD_CYCLES, wait=WAIT_CYCLES, g_x=G_SENSE,
               effects=NOMINAL_EFFECTS, seed=0, tracking=True):
    """State-corrected i of the tracking sensor in position 1.

    C_N = 2.0 pF and dC = dc x 0.5 pF, both times the MIM scale, G_X of
    0.5 uS; the loop starts from reset, and the word of cycles cycles starts
    after wait cycles, on a multiple of 4 (meas.words.corrected_words).
    """
    branch = sensor_branch(params, 1, dc, g_x, tracking)
    y, _, v2 = conversion(params, 1, branch, theta_deg, wait + cycles + 2, effects, seed)
    return corrected_iq(y, v2, wait, cycles)[0]


def fixed_i(params, dc, theta_deg=THETA_DEG, **options):
    """State-corrected 64-cycle i of the fixed sensor in position 1, as the fixed_sensor bench reads it."""
    return tracking_i(params, dc, theta_deg, tracking=False, **options)


def agree_pct_fs(i_model, i_transistor):
    # |i_model - i_transistor| / 0.70 x 100
    return abs(i_model - i_transistor) / SPAN * 100.0


def g_to_i_pct(params, theta_deg=THETA_DEG, dc=1.0, **options):
    """Move of the tracking i for G_X from 0.5 uS to 1.5 uS, in % of full scale, signed."""
    low, high = (tracking_i(params, dc, theta_deg, g_x=g_x, **options) for g_x in G_STEP)
    return (high - low) / SPAN * 100.0


def g_only_theta_deg(params, first=22.5, second=25.0, tolerance=1e-4, **options):
    """Excitation phase at which the G step moves i by nothing (secant search)."""
    moves = [g_to_i_pct(params, first, **options), g_to_i_pct(params, second, **options)]
    phases = [first, second]
    for _ in range(20):
        if moves[1] == moves[0]:
            raise ValueError("the G step moves i by the same at two phases")
        phase = phases[1] - moves[1] * (phases[1] - phases[0]) / (moves[1] - moves[0])
        phases, moves = [phases[1], phase], [moves[1], g_to_i_pct(params, phase, **options)]
        if abs(phases[1] - phases[0]) < tolerance:
            return phase
    raise ValueError("no phase found at which G goes to q alone")


# ======================================================================
# Command line
# ======================================================================

def all_figures(params, theta_deg=THETA_DEG):
    """Every figure of one corner, by name."""
    figures = {"sndr_db": sndr_db(params)}
    figures["sndr_dcfs_db"] = sndr_dcfs_db(params)
    figures["noise_ff"] = noise_ff(params, figures["sndr_dcfs_db"])

    worst = ratio_err_pct_fs(params, theta_deg)
    figures["ratio_err_pct_fs"] = worst["ratio_err_pct_fs"]
    figures["ratio_worst_dc"] = worst["dc"]
    figures["ratio_worst_g_x_us"] = worst["g_x_s"] * 1e6
    figures["ratio_worst_ota1_gain_db"] = worst["ota1_gain_db"]
    figures["square_law_pct_fs"] = ratio_error_pct(square_law_term(params, 1.0, theta_deg=theta_deg), 0.0)

    for dc in (0.25, 0.75, 1.0):
        figures[f"tracking_i_dc{round(dc * 100):03d}"] = tracking_i(params, dc, theta_deg)
    for dc in (0.0, 1.0):
        figures[f"fixed_i_dc{round(dc * 100):03d}"] = fixed_i(params, dc, theta_deg)
    figures["g_to_i_pct"] = g_to_i_pct(params, theta_deg)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.figures")
    parser.add_argument("params", help="parameter file of the corner (JSON)")
    parser.add_argument("--theta", type=float, default=THETA_DEG, help="excitation phase in degrees")
    args = parser.parse_args(argv)
    return output.report(lambda: all_figures(parameters.load(args.params), args.theta))


if __name__ == "__main__":
    sys.exit(main())
