# ----------------------------------------------------------------------
# equations.py  loop blocks as difference equations
# ----------------------------------------------------------------------
import dataclasses
import math

import numpy as np

FS_HZ        = 2.0e6
PERIOD_S     = 1.0 / FS_HZ
OMEGA        = 2.0 * math.pi * FS_HZ / 4.0
EXCITATION_V = 1.0                   # peak of excp and excn about 1.5 V
REFERENCE_V  = 1.0                   # Q_FS = C_dac x 1.0 V
BOLTZMANN    = 1.380649e-23
KELVIN       = 273.15
SIGMAS       = 3.0                   # mismatch corner

EFFECTS = frozenset({"gain", "settling", "loss", "vcm", "noise", "mismatch", "offset"})


def checked_effects(effects):
    effects = frozenset(effects)
    unknown = effects - EFFECTS
    if unknown:
        raise ValueError(f"unknown effect {', '.join(sorted(unknown))}; known: {', '.join(sorted(EFFECTS))}")
    return effects


# ======================================================================
# Units
# ======================================================================
# v1, v2 and the input x are in units of Q_FS. Only v1n of OTA1 drives
# C_I1, and integrator 2 takes v1_diff = 2 (vcm - v1n), which moves by
# twice the charge over C_I1, so v1 is read with the same convention as v2:
#   v1 = C_I1 v1_diff / (2 Q_FS),   v2 = C_fb v2_diff / (2 Q_FS)
# A transfer into integrator 1 then moves v1 by x + y - C_fb v2_diff / Q_FS,
# which is x + y - 2 v2, and one into integrator 2 moves v2_diff by
# (C_s2/C_I2) v1_diff, which is v2 += (C_fb/C_I1)(C_s2/C_I2) v1. The loop
# coefficient is 2 (C_fb/C_I1)(C_s2/C_I2), 2 at the design ratios 1/2 and 2.

def full_scale_charge(params):
    # Q_FS = C_dac x 1.0 V
    return params.c_dac_f * REFERENCE_V


def v1_volts(params):
    # v1_diff per unit of v1 = 2 Q_FS / C_I1
    return 2.0 * full_scale_charge(params) / params.c_i1_f


def v2_volts(params):
    # v2_diff per unit of v2 = 2 Q_FS / C_fb
    return 2.0 * full_scale_charge(params) / params.c_fb_f


def resonator_coefficient(params, mismatch=False):
    """(C_fb/C_I1)(C_s2/C_I2), half the loop coefficient.

    The mismatch corner raises C_fb/C_I1 by three sigma. The sign is a
    choice, because either sign moves the notch off fs/4 by e fs/(2 pi).
    """
    ratio = params.c_fb_f / params.c_i1_f
    if mismatch:
        ratio *= 1.0 + SIGMAS * params.c_fb_sigma_rel
    return ratio * (params.c_s2_f / params.c_i2_f)


def input_ratio(params, mismatch=False):
    """Gain of the branch charge against the DAC charge.

    The mismatch corner raises it by three sigma of C_dac/C_I1, which is
    C_dac three sigma low, so |i| reads high.
    """
    return 1.0 + SIGMAS * params.c_dac_sigma_rel if mismatch else 1.0


# ======================================================================
# Finite OTA gain
# ======================================================================
# Charge conservation on the summing node, held at -v/A, gives for a
# transfer of charge q with C_sum on the node besides C_I, and nothing but
# C_I on it while the integrator holds:
#   v[n] = p v[n-1] + g q / C_I
#   g = 1 / (1 + 1/(A beta)),   beta = C_I / (C_I + C_sum)
#   p = (1 + 1/A) / (1 + 1/(A beta))
# The charge C_sum v[n] / A left on the input capacitors is lost when they
# are reset, which is the pole error 1 - p = (1/beta - 1) / A to first order.

def open_loop_gain(gain_db, single_ended=False):
    """DC gain of the OTA in its integrator.

    Integrator 1 closes its loop through one output, whose swing is half the
    differential output, so it sees half the differential gain.
    """
    gain = 10.0 ** (gain_db / 20.0)
    return gain / 2.0 if single_ended else gain


def integrator1_beta(params, c_xin):
    # beta1 = C_I1 / (C_I1 + C_dac + C_fb + C_xin)
    return params.c_i1_f / (params.c_i1_f + params.c_dac_f + params.c_fb_f + c_xin)


def integrator2_beta(params):
    # beta2 = C_I2 / (C_I2 + C_s2)
    return params.c_i2_f / (params.c_i2_f + params.c_s2_f)


def charge_gain(gain, beta):
    # g = 1 / (1 + 1/(A beta))
    return 1.0 / (1.0 + 1.0 / (gain * beta))


def pole(gain, beta):
    # p = (1 + 1/A) / (1 + 1/(A beta))
    return (1.0 + 1.0 / gain) / (1.0 + 1.0 / (gain * beta))


# ======================================================================
# Settling
# ======================================================================

def settling_error(step, tau, slew_rate, window):
    """Part of an output step (volts) still missing at the end of the window.

    The output slews while the remaining error exceeds SR tau and then
    settles exponentially for the rest of the window.
    """
    size = abs(step)
    knee = slew_rate * tau
    if size <= knee:
        # e = dv exp(-T / tau)
        return step * math.exp(-window / tau)

    # slewing time t_s = |dv| / SR - tau
    slewing = size / slew_rate - tau
    if slewing >= window:
        # e = |dv| - SR T
        error = size - slew_rate * window
    else:
        # e = SR tau exp(-(T - t_s) / tau)
        error = knee * math.exp(-(window - slewing) / tau)
    return math.copysign(error, step)


# ======================================================================
# Input stage
# ======================================================================
# Cycle k starts with the clk rise at k T. The branch charge of cycle k
# is collected from the fall of ph1 (t1) to the fall of ph2 (t2) of that
# cycle. A current into xin from the pin is positive and enters integrator
# 1 as x = +Q / Q_FS.

def cycle_times(params, count, first=0):
    cycles = np.arange(first, first + count, dtype=float)
    return cycles * PERIOD_S + params.t_phi1_fall_s, cycles * PERIOD_S + params.t_phi2_fall_s


def excitation(time, theta):
    # v = A sin(w t + theta), excp less 1.5 V
    return EXCITATION_V * np.sin(OMEGA * time + theta)


def excitation_integral(start, end, theta):
    # int v dt = A (cos(w t1 + theta) - cos(w t2 + theta)) / w
    return EXCITATION_V * (np.cos(OMEGA * start + theta) - np.cos(OMEGA * end + theta)) / OMEGA


def window_charge(net_capacitance, conductance, theta, start, end):
    """Charge of the branch into xin over each window, time domain.

    net_capacitance is the branch capacitance less C_off, because C_off is
    driven by excn, the inverted excitation.
    """
    # Q = (C - C_off)(v(t2) - v(t1)) + G int v dt
    return (net_capacitance * (excitation(end, theta) - excitation(start, theta))
            + conductance * excitation_integral(start, end, theta))


def branch_current(net_capacitance, conductance, theta):
    # I = A e^(j theta) (w C - j G),  i(t) = Re{I e^(j w t)}
    return EXCITATION_V * np.exp(1j * theta) * (OMEGA * net_capacitance - 1j * conductance)


def tone_current(charge, bin_index, samples, params):
    """Per-cycle current phasor whose window charge is charge cos(2 pi bin k / samples).

    The tone is a carrier whose phasor turns slowly, so the sense-node and
    vcm terms act on it as on a sensor branch.
    """
    # K = (e^(j w (t2 - t1)) - 1) / (j w),  Q_k = Re{I_k K e^(j w t1_k)}
    window = params.t_phi2_fall_s - params.t_phi1_fall_s
    kernel = (np.exp(1j * OMEGA * window) - 1.0) / (1j * OMEGA)
    cycles = np.arange(samples)
    turn = np.exp(2j * np.pi * (bin_index - samples / 4.0) * cycles / samples)
    return charge * turn / (kernel * np.exp(1j * OMEGA * params.t_phi1_fall_s))


def sense_node_loss(current, c_xin, z_sum, end):
    """Charge left on xin at the fall of ph2 and lost at the next reset."""
    # Q_loss = C_xin v_x(t2),  v_x = Re{Z_sum I e^(j w t)}
    return c_xin * np.real(z_sum * current * np.exp(1j * OMEGA * end))


def vcm_charge(current, c_xin, z_vcm, start):
    """Charge that xin brings from the reset, where vcm carried the branch current.

    At the fall of ph1 xin sits at vcm + z_vcm i(t1). It reaches the summing
    node at vcm, so C_xin gives up C_xin z_vcm i(t1) to integrator 1 on top
    of the window charge (conservation of the charge on the xin node).
    """
    # Q_vcm = C_xin Re{z_vcm I e^(j w t1)}
    return c_xin * np.real(z_vcm * current * np.exp(1j * OMEGA * start))


def input_units(params, window, loss=0.0, vcm=0.0, mismatch=False):
    # x = (Q - Q_loss + Q_vcm) / Q_FS
    return (window - loss + vcm) / full_scale_charge(params) * input_ratio(params, mismatch)


# ======================================================================
# Noise estimates
# ======================================================================
# Estimates, not simulated noise: kT of each sampling capacitor for each
# of the two switch openings of a cycle, the OTA1 noise that a transfer
# samples, times the capacitance that leaves the summing node with it, and
# the noise of v1n that integrator 2 samples with v1 in both phases.

def thermal_energy(params):
    return BOLTZMANN * (params.temp_c + KELVIN)


def integrator1_noise(params, c_xin):
    """Sigma of the noise charge per transfer into integrator 1, in units of Q_FS."""
    node = c_xin + params.c_dac_f + params.c_fb_f
    # q^2 = 2 kT (C_xin + C_dac + C_fb) + v_n^2 (C_xin + C_dac + C_fb)^2
    variance = 2.0 * thermal_energy(params) * node + params.ota1_noise_v2 * node ** 2
    return math.sqrt(variance) / full_scale_charge(params)


def integrator2_noise(params):
    """Sigma of the noise per transfer into integrator 2, in units of v2."""
    # v2_diff^2 = 2 (2 kT C_s2) / C_I2^2, both halves
    variance = 2.0 * 2.0 * thermal_energy(params) * params.c_s2_f / params.c_i2_f ** 2
    return math.sqrt(variance) / v2_volts(params)


def sampled_v1_noise(params, transfer2):
    """Sigma of the v1 noise that each transfer into integrator 2 takes, in units of v2."""
    # sigma_v2 = transfer2 sqrt(v1_noise_v2) C_I1 / (2 Q_FS)
    return transfer2 * math.sqrt(params.v1_noise_v2) / v1_volts(params)


# ======================================================================
# Comparator
# ======================================================================

def comparator_offset(params):
    # v2 offset = V_os C_fb / (2 Q_FS)
    return params.comparator_offset_v / v2_volts(params)


# ======================================================================
# Loop
# ======================================================================

@dataclasses.dataclass(frozen=True)
class Loop:
    """Per-cycle constants of one conversion, units of Q_FS."""
    leak1:     float
    gain1:     float
    leak2:     float
    transfer2: float
    offset:    float
    volts1:    float
    volts2:    float
    tau1:      float
    slew1:     float
    window1:   float
    tau2:      float
    slew2:     float
    window2:   float
    settling:  bool


def loop_constants(params, c_xin, effects=EFFECTS):
    """The constants of the loop with the given effects switched on."""
    effects = checked_effects(effects)
    if "gain" in effects:
        gain1 = open_loop_gain(params.ota1_gain_db, single_ended=True)
        gain2 = open_loop_gain(params.ota2_gain_db)
        beta1 = integrator1_beta(params, c_xin)
        beta2 = integrator2_beta(params)
        leak1, charge1 = pole(gain1, beta1), charge_gain(gain1, beta1)
        leak2, charge2 = pole(gain2, beta2), charge_gain(gain2, beta2)
    else:
        leak1 = charge1 = leak2 = charge2 = 1.0

    return Loop(
        leak1=leak1,
        gain1=charge1,
        leak2=leak2,
        transfer2=charge2 * resonator_coefficient(params, "mismatch" in effects),
        offset=comparator_offset(params) if "offset" in effects else 0.0,
        volts1=v1_volts(params),
        volts2=v2_volts(params),
        tau1=params.int1_tau_s,
        slew1=params.int1_slew_v_per_s,
        window1=params.int1_window_s,
        tau2=params.int2_tau_s,
        slew2=params.int2_slew_v_per_s,
        window2=params.int2_window_s,
        settling="settling" in effects,
    )


def run(x, loop, noise2=None, v1=0.0, v2=0.0, bit=1.0):
    """Step the loop in the order of the phase plan, one cycle per input sample.

    Returns y, v1 and v2 per cycle as meas.loop.run does: v2[n] is the value
    strobed after phi1 of cycle n, y[n] the bit decided from it, and v1[n]
    the value that integrator 2 took in that phi1. x holds the whole charge
    into integrator 1 in phi2 (branch and noise), noise2 the noise into
    integrator 2 in phi1, both in units of Q_FS.
    """
    x = np.asarray(x, dtype=float)
    count = len(x)
    noise2 = np.zeros(count) if noise2 is None else np.asarray(noise2, dtype=float)
    if len(noise2) != count:
        raise ValueError(f"{count} input samples but {len(noise2)} noise samples")
    y_out = np.empty(count)
    v1_out = np.empty(count)
    v2_out = np.empty(count)
    registered = bit

    leak1, gain1, twice1 = loop.leak1, loop.gain1, 2.0 * loop.gain1
    leak2, transfer2 = loop.leak2, loop.transfer2
    offset, settling = loop.offset, loop.settling

    for n in range(count):
        # phi1: C_s2 charge into C_I2, C_fb samples v2
        # v2 = p2 v2 + g2 (C_fb/C_I1)(C_s2/C_I2) v1
        target = leak2 * v2 + transfer2 * v1 + noise2[n]
        if settling:
            target -= settling_error((target - v2) * loop.volts2, loop.tau2, loop.slew2,
                                     loop.window2) / loop.volts2
        v2 = target
        feedback = v2
        v1_out[n] = v1
        v2_out[n] = v2

        # gap after phi1: comparator strobe
        # y = sgn(v2 + offset)
        decision = 1.0 if v2 + offset >= 0.0 else -1.0
        y_out[n] = decision

        # phi2: branch, DAC of the registered bit and C_fb into integrator 1
        # v1 = p1 v1 + g1 (x + y[n-1] - 2 v2)
        target = leak1 * v1 + gain1 * x[n] + gain1 * registered - twice1 * feedback
        if settling:
            target -= settling_error((target - v1) * loop.volts1, loop.tau1, loop.slew1,
                                     loop.window1) / loop.volts1
        v1 = target

        # bitreg takes the new bit
        registered = decision

    return y_out, v1_out, v2_out
