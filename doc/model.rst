.. ----------------------------------------------------------------------------
.. model.rst  behavioural model of the modulator and its block runs
.. ----------------------------------------------------------------------------

Model
=====

1. Design
---------

The model (``model/``) steps the loop of the modulator once per clock
cycle, in the order of the phase plan: in phi1 integrator 2 takes the
charge of C_s2 and C_fb samples v2, in the gap the comparator strobes v2,
and in phi2 integrator 1 takes the branch charge, the DAC charge of the
registered bit of the previous cycle and -2 v2 through C_fb. In units of
the DAC charge Q_FS = C_dac x 1.0 V the states are v1 = C_I1 v1_diff /
(2 Q_FS) and v2 = C_fb v2_diff / (2 Q_FS), where v1_diff = 2 (vcm - v1n)
is the voltage that integrator 2 takes, and with every effect switched
off the model gives the bits of the ideal loop exactly.

The branch charge of cycle k is computed in the time domain. The
excitation is excp = 1.5 V + sin(w t + theta) with theta the benches'
phase (read from ``benches/sensor.spice``), the clock rises at k x 500 ns,
and the charge is collected from the fall of ph1e to the fall of ph2e of
that cycle, at the instants that the clock generator's block run gives:

    Q = (C - C_off)(v(t2) - v(t1)) + G (integral of v from t1 to t2)

C_off enters with the opposite sign because it is driven by excn. The
phase at which the conductance goes to q alone, the I offset of a leaky
sensor and the gain of the state-corrected words follow from these
instants, the sense-node loss and the bench's phase, with no fitted
offset.

The table lists the effects, the equation that carries each and the block
run that gives its parameters.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - effect
     - equation
     - block run (``benches/model``)
   * - finite OTA gain
     - v[n] = p v[n-1] + g q, g = 1/(1 + 1/(A beta)),
       p = (1 + 1/A)/(1 + 1/(A beta)); integrator 1 closes its loop
       through one output, so it sees A/2
     - ``ota_gain.sp``: each OTA at its integrator's operating point
   * - settling and slewing
     - the output slews at SR while the error exceeds SR tau, then decays
       with tau for the rest of the transfer phase
     - ``int1_settle.sp`` (the largest loop step in phi2),
       ``int2_settle.sp`` (C_s2 into C_I2 in phi1)
   * - sense-node loss
     - Q_loss = C_xin Re{Z_sum I e^(j w t2)}, with C_xin of the selected
       position: the chip's part plus the sensor branch and its 0.2 pF
       pad
     - ``z_sum.sp`` (v(xin) - v(vcm) over the transfer-switch current,
       phi2 state, 500 kHz), ``c_xin.sp`` (each position with the pins
       open)
   * - vcm path
     - Q_vcm = C_xin Re{z_vcm I e^(j w t1)}, the same in every position
     - the bench's 50 ohm and 10 nF on vcm
   * - kT/C and OTA noise (estimates)
     - q^2 = 2 kT C_node + v_n^2 C_node^2 into integrator 1, with C_node =
       C_xin + C_dac + C_fb; 2 x 2 kT C_s2 into integrator 2, and the
       noise of v1 that integrator 2 takes with each sample, sigma_v2 =
       transfer2 sigma_v1diff C_I1 / (2 Q_FS)
     - ``ota_noise.sp``: open-loop .noise of OTA1 in phi2, integrated to
       1/(2 pi tau); ``v1_noise.sp``: closed-loop .noise of vcm - v1n with
       integrator 1 and 2, the input stage and a noisy bias cell held in
       phi2 and then in phi1, each integrated from 100 kHz to 1 GHz, the
       two variances added
   * - capacitor mismatch
     - C_fb/C_I1 raised by 3 sigma, the branch charge against C_dac
       raised by 3 sigma, sigma = 1 % / sqrt(area) per unit group
     - ``caps.sp`` and the unit areas of the extracted caps_int1
   * - comparator offset
     - y = sgn(v2 + V_os C_fb / (2 Q_FS))
     - ``comparator.sp``: mean of the two thresholds of a binary search
   * - clock timing
     - t1, t2 of every window
     - ``clkgen.sp``: ph1 and ph2 falls with the phase loads of the
       modulator

Each deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the
drawn arrays are simulated extracted and the other cells on their
schematics, at the corner of the run. The block runs of one corner take
46,564 to 49,371 Newton iterations. The noise terms are estimates from .noise
and kT/C, because ngspice has no periodic noise analysis and its devices
are silent in transient.

2. Figures
----------

The model bench (``python3 -m model.bench model``) prints the figures of
the table at each corner. The agreement bench (``python3 -m model.bench
agreement``) runs its own block decks, then the tracking deck on
transistors at dc = 1 with a 64-cycle word, and compares the
state-corrected i of both.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - figure
     - definition
   * - model.sndr_db
     - -3 dBFS tone on the bin 305 Hz above fs/4, 2^16 samples, periodic
       Hann window, SNDR in fs/4 +/- 1 kHz, every effect on
   * - model.sndr_dcfs_db
     - the same with the tone at |i| = 0.35, dC full scale (-9.1 dBFS)
   * - model.noise_ff
     - in-band noise of that run referred to dC full scale, in fF
       (i = 0.70 per 500 fF), an estimate
   * - model.ratio_err_pct_fs
     - the fixed sensor (plain C_N and dC, the chip's capacitors at the
       corner's MIM scale) at dc = 0, 0.5 and 1 and where the corner's i is
       +/- 0.001 and +/- 0.004, G_X 0.2 and 0.5 uS; positions 1, 2 and 3
       each one discarded N = 12 word and the mean of four raw N = 12
       words; the largest of |Re| and |Im| of (u1 - u2)/u3 less
       R (G_X - G_N + j w dC), in % of dC full scale; also with OTA1 at
       its 70 dB floor; the worst
   * - model.square_law_pct_fs
     - the part of the ratio error that the per-position loss gives at
       dc = 1
   * - model.g_to_i_pct
     - move of i for G_X from 0.5 uS to 1.5 uS, tracking sensor at dc = 1,
       at the benches' phase
   * - model.fixed_i_dc000, model.fixed_i_dc100
     - the fixed sensor's state-corrected 64-cycle i, as the fixed_sensor
       bench reads it
   * - agreement.agree_pct_fs
     - |i_model - i_transistor| / 0.70 x 100, tracking sensor at dc = 1,
       state-corrected 64-cycle words after the deck's 32-cycle wait

3. Parameters
-------------

The table gives the parameters that the model bench fitted at each corner
in the CI run (``.ci/run``) on a clean clone of 3b77f29, with the arrays
extracted and the other cells on their schematics. The agreement bench
ran the same decks and fitted the same values.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - MIM scale (C_off / 2.25 pF)
     - 1.0005
     - 1.1001
     - 1.0995
     - 0.9016
   * - C_dac, C_I1 (pF)
     - 0.549, 2.745
     - 0.604, 3.018
     - 0.603, 3.016
     - 0.495, 2.475
   * - OTA gain, OTA1 and OTA2 (dB)
     - 78.21
     - 76.92
     - 78.42
     - 77.67
   * - integrator 1 tau (ns), slew (V/us)
     - 15.7, 71.5
     - 13.7, 56.4
     - 12.3, 65.2
     - 19.5, 75.4
   * - integrator 2 tau (ns), slew (V/us)
     - 12.3, 90.3
     - 13.8, 74.0
     - 12.6, 84.3
     - 11.4, 92.9
   * - Z_sum at 500 kHz (ohm)
     - 1179 - j27
     - 1567 - j33
     - 1100 - j24
     - 1396 - j31
   * - C_xin of the chip, positions 0 to 3 (pF)
     - 5.65, 3.19, 3.51, 5.45
     - 6.11, 3.41, 3.76, 5.90
     - 6.11, 3.41, 3.76, 5.90
     - 5.18, 2.98, 3.28, 5.02
   * - ph1 and ph2 falls after the clk rise (ns)
     - 253.44, 503.39
     - 254.53, 504.55
     - 253.52, 503.42
     - 253.57, 503.58
   * - comparator offset (uV)
     - 0
     - 0
     - 0
     - 0
   * - OTA1 noise to 1/(2 pi tau), estimate (uV rms)
     - 21.5
     - 31.9
     - 20.5
     - 24.4
   * - v1 noise as integrator 2 takes it, estimate (mV rms)
     - 0.266
     - 0.295
     - 0.221
     - 0.329

The comparator cell is symmetric, so its offset at each corner is zero;
its thresholds move with the bit the latch holds (about +/- 170 uV at tt),
and the bench takes their mean. The mismatch sigmas are 0.041 % for
C_fb/C_I1 and 0.058 % for C_dac/C_I1, from the unit areas of the
extracted caps_int1. z_vcm is 14.4 - j22.7 ohm, the bench's 50 ohm with
10 nF on vcm.

4. Against the transistors
--------------------------

The agreement row and the fixed-sensor comparison are given in the README,
section 2. Both hold within 1.24 % of full scale at every corner (CI run
of 0a3ee48). The model gives both halves of integrator 2 one v1, while on
transistors the positive half takes v1n in the non-overlap gap and the
negative half in phi1, whose switches still move v1n by a few mV; that
difference is not a model term yet (note "Output common mode of OTA1 in
v1").

The conductance is the part that the model does not yet follow. Tracking
runs on transistors at tt (dc = 1, state-corrected 64-cycle words) were
made with G_X at 0.5 uS and 1.5 uS and the excitation at 22.5 and 25
degrees: three by ``signoff sim`` on 2f13652, and the fourth (0.5 uS at
25 degrees) is the agreement bench's own run in the CI run. The table
compares them with the model on the block-run parameters of tt from the
same CI run.

.. list-table::
   :header-rows: 1

   * - theta (deg)
     - source
     - i at 0.5 uS
     - i at 1.5 uS
     - G step
   * - 22.5
     - transistors
     - 0.33667
     - 0.32318
     - -0.01349
   * - 22.5
     - model
     - 0.33648
     - 0.33465
     - -0.00183
   * - 25
     - transistors
     - 0.34457
     - 0.35295
     - +0.00838
   * - 25
     - model
     - 0.34566
     - 0.36225
     - +0.01659

The transistors put G in q alone at 24.04 degrees and the model at 22.75
degrees. Four terms of the input stage account for 0.6 degrees of the
difference (note "Excitation phase at which G goes to q alone") and are
not in the model yet, so the model's G leak into i at 25 degrees is about
twice the transistors'.
