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
(2 Q_FS) and v2 = C_fb v2_diff / (2 Q_FS), and with every effect switched
off the model gives the bits of the ideal loop exactly.

The branch charge of cycle k is computed in the time domain. The
excitation is excp = 1.5 V + sin(w t + theta) with theta the benches'
phase (read from ``benches/sensor.spice``), the clock rises at k x 500 ns,
and the charge is collected from the fall of ph1 to the fall of ph2 of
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
       C_xin + C_dac + C_fb; 2 x 2 kT C_s2 into integrator 2
     - ``ota_noise.sp``: open-loop .noise of OTA1 in phi2, integrated to
       1/(2 pi tau)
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
about 46,000 Newton iterations. The noise terms are estimates from .noise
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
