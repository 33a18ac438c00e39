.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their covering runs
.. ----------------------------------------------------------------------------

Design review
=============

1. Faults of the plan
---------------------

The table lists every fault found in the plan before design, with the
failing case, its severity, the fix and the test or run that covers it. A
covering run marked *pending* is listed in ``signoff/pending`` until it has
been made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - case
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - C_fb and the comparator took v2 in the same phase and the new bit
       drove C_dac at once, which gives NTF (1 + z^-2)/(1 - z^-1 + z^-2),
       states near 100 Q_FS and about 30 dB
     - serious
     - bitreg holds the bit one cycle before the DAC
     - ``tests/test_loop.py`` steps the loop in the order of the phase plan
       and shows NTF 1 + z^-2; function bench at tt prints the peak of v1
       (pending)
   * - R2
     - the sense-node charge C_xin v_x is lost at each reset, and C_xin
       differed between positions by 4.5 pF
     - serious
     - C_eq on xin in positions 0 and 3
     - function bench ratio at tt (pending); inmux bench prints C_xin of
       every position
   * - R3
     - one raw N = 8 word is coarser than the 2 % agreement row
     - serious
     - agreement uses state-corrected words
     - ``tests/test_words.py``: the corrected word of an ideal loop equals
       the demodulated input
   * - R4
     - the test-mode run at N = 10 was too long for CI
     - serious
     - state-corrected words, since R9 revised two of 64 cycles (79.2 us)
     - testmode bench; CPU table of the README
   * - R5
     - loop-coefficient tolerance was off by two
     - moderate
     - coefficient within 0.1 %, OTA gain floor 70 dB
     - ota_ac at every corner; the model bench's ratio with OTA1 at its
       70 dB floor and the loop coefficient 3 sigma off
   * - R6
     - the settling bench used a 1 Q_FS step
     - moderate
     - the largest loop step with position 1 on xin
     - integrator bench
   * - R7
     - quantisation budget was in the wrong unit
     - moderate
     - 2.2 % of design full scale per raw 256-cycle word
     - ``tests/test_figures.py``
   * - R8
     - the 3.6 V rail exceeds the 3.0 V rating of the sg13_hv cards
     - moderate
     - full-rail gates at least 0.6 um (NMOS) and 0.5 um (PMOS)
     - ``make soa`` at ff_hot, every device against the cards in the
       document "Device rating"; the excess that design can remove is
       listed as open
   * - R9
     - words started before the start-up allowance had passed; revised,
       100 cycles of wait added 50 us to every whole-circuit run while the
       decks start in 3 us to 8 us
     - moderate
     - words start after twice the slowest start that the same deck shows
       at any corner (tracking and function 32 cycles, testmode 28, power
       24); the test-mode step uses state-corrected 64-cycle words
     - every whole-circuit deck prints its start (start_us) at every
       corner in CI; startup bench
   * - R10
     - a separate sensor overloads the loop at the MIM corner
     - serious
     - C_off centred at 2.25 pF, C_dac 0.546 pF for a span of 0.70
     - fixed-sensor bench at ss_cold and ff_hot, dc = 0 and 1 (own row
       fixed_sensor, at most 5 % of full scale)
   * - R11
     - the sense-node loss is mostly gain and larger than budgeted
     - serious
     - C_eq at the mid-scale C_xin of position 1, w kappa at most 1.5 %
     - inmux bench for C_xin (own row c_xin_spread); kappa bench (own row
       sense_node_loss, still open at 2.38 % at tt after three recorded
       attempts); the model bench with each position's C_xin
   * - R12
     - ripple on vcms reached u3 through the xin reset and C_eq
     - serious
     - xin is reset to vcm, C_eq and the position 2 dummy return to vcm
     - inmux bench, u3 change with the unselected sensing branch from dC 0
       to full scale (own row u3_isolation, at most 0.05 % of full scale);
       the model's vcm path, the same in every position
   * - R13
     - the stability bench saw one switch state
     - serious
     - ota_loop holds the phi1 and the phi2 state for each integrator
     - ota_loop bench, eight loops at every corner; ota_pm and cmfb_pm
       take the lowest
   * - R14
     - the agreement run sat on the carrier null
     - serious
     - agreement at dc = 1 on the tracking sensor
     - agreement bench at every corner, tracking sensor at dc = 1
   * - R15
     - phase margin of integrator 1 in phi1
     - serious
     - C_s2-sized load in phi1, second pole above 2.1 times the crossover
     - ota_loop in both states; the load is the OTA cell's 0.50 pF per
       output, which stays in phi2 too (see the sense-node row below)
   * - R16
     - sense-node spread larger than budgeted
     - moderate
     - 0.25 pF dummy on xin in position 2, and in position 0 (row below)
     - inmux bench, own row c_xin_spread at tt
   * - R17
     - CI time did not close; revised, the ceiling was set in seconds and
       nine times too low (2,940 Newton iterations per us on the first cut)
     - serious
     - the cost is counted: at most 546,000 device evaluations per
       simulated us at tt over 16 us after the wait, fewer transitions per
       clock edge, every run as short as its row allows
     - ``make cpu`` (817,000 at tt, above the goal after three attempts,
       so the function run is left to ``make long``); CI wall time and
       counts in the README
   * - R18
     - dead band at the mid-scale null
     - moderate
     - ratio points around each corner's null, and OTA1 at its 70 dB floor
     - model bench; at ss_hot and ss_cold the worst ratio point is the
       null at dc = 0.94 with OTA1 at 70 dB
   * - R19
     - four mismatch samples of a raw N = 8 word print the same figures,
       and the sampled row is refused
     - serious
     - the tracking deck also prints the state-corrected i of its word
       (i_corr), an analog figure
     - i_tracking_mismatch in CI
   * - R20
     - a fault on the model reran the agreement runs, 20 to 40 minutes of
       CI
     - serious
     - model_agreement reads a command bench of its own (agreement)
     - agreement bench; the model fault reruns only the model bench (both
       faults took 49 s in the CI run of 259e7aa)
   * - R21
     - a timed allowance passes on one host and times out on another
     - serious
     - each bench's minutes are its iteration count x 3.8 ms x 1.25; the
       function run stays in CI only at 1,500 iterations per us or fewer
     - the allowances in ``signoff/elebpsd.toml`` against the counts in
       the README
   * - R22
     - the counted goal missed what CI pays for
     - moderate
     - device evaluations (iterations x PSP instances) over 16 us after
       the wait, as the difference of two runs, ss_cold and ff_hot within
       5 % of tt
     - ``make cpu``
   * - R23
     - testmode_step reads met on the schematic while its row says
       extracted
     - note
     - the resonator (OTA and arrays) is drawn and simulated extracted;
       signoff still labels the figure schematic while the input stage,
       clock generator and other cells of the deck are on their
       schematics, and the README gives the view of each part
     - the report's view column
   * - R24
     - every sample of i_tracking_mismatch read 0.45 %, the quantisation
       of the raw N = 8 word, whatever the mismatch
     - serious
     - the row reads the state-corrected i of a 64-cycle word at
       dc = 0.75 (tracking.i_corr_err_pct_fs) in 8 samples, held to 2.8 %
     - i_tracking_mismatch in the CI run of 259e7aa: eight different
       figures, 0.059 % to 0.323 %
   * - R25
     - the agreement compared two whole N = 8 words, a 146 us transistor
       run at each corner
     - moderate
     - the agreement compares state-corrected 64-cycle words, a 49.7 us
       transistor run of the tracking deck at dc = 1
     - agreement bench at every corner (0.03 % to 1.05 % in the CI run of
       259e7aa); ``tests/test_model.py`` fails a model copy whose gain is
       6 % off
   * - R26
     - the clock generator's delay nodes go 0.60 V to 0.93 V below
       ground, and comparator and bit-register nodes overshoot the rail
     - serious
     - not made yet (delay-node PMOS to the supply side of each NOR
       stack, comparator pair at 0.6 um, balanced gates); listed as
       soa_shorten
     - cell benches' lowest and highest node (pending)
   * - R27
     - the sense-node loss differs between positions with a separate
       sensor at a MIM corner, so it becomes a square law in the reading
     - serious
     - the model carries the loss per position, C_xin of that position
       with the fixed sensor's plain capacitors and the chip's part at the
       corner's MIM scale; halving OTA1's summing-node impedance is not
       made yet (sense_node_loss pending)
     - model.ratio_err_pct_fs (0.11 % to 0.37 %, worst at ff_hot, where
       the square-law part is 0.33 %) and model.square_law_pct_fs at every
       corner in the CI run of 259e7aa; ``tests/test_model.py`` gives the
       square-law term a known answer
   * - R28
     - every whole-circuit deck starts at full supply with ``uic``
     - serious
     - not made yet; listed with the OTA extraction (ota_in_modulator)
     - every whole-circuit row with the resonator extracted (pending)
   * - R29
     - the resistor position's I word carries the common phase
     - note
     - none in the circuit; the datasheet gives the phase that the raw
       words assume
     - function_long by ``make long``
   * - R30
     - a fault in a cell that runs extracted changes nothing that runs
     - serious
     - the model's circuit fault is in the bias cell, which stays on its
       schematic (the ncas diode drawn 20 um wide); the OTA schematic
       fault stays until the OTA gets its layout key
     - the faults check in the CI run of 259e7aa: the bias fault gives
       57.8 dB to 60.9 dB of SNDR
   * - R31
     - the single 657 us function run does not fit CI
     - serious
     - the locked row runs five steps of 146 us (sequence_step); the
       function deck is rebuilt for it with the resonator extracted, and
       until then the row stays pending with the figure of the single run
     - function_tt (pending)
   * - R32
     - CI had no host budget, and the model fault reran long benches
     - serious
     - ``.ci/run`` prints the core count and stops on fewer than 8; the
       model and agreement benches take their parameters from AC runs,
       .op and .noise and the shortest transients; the model fault aims
       at a bench without a whole-circuit run
     - the CI run of 259e7aa, 2656 s on 8 cores, and the cost table of
       the README (9.95 million iterations, about 79 minutes at 3.8 ms)
   * - R33
     - the tracking deck voided its run at 64 cycles, because the
       decimator dumps first after 256
     - moderate
     - the deck measures the raw word only for a word of 256 cycles or
       more and writes its word length for the post script, which prints
       tracking.i_corr_err_pct_fs
     - i_tracking and i_tracking_mismatch in CI;
       ``tests/test_figures.py``
   * - R34
     - a state-corrected mismatch row at 5 % would pass 2.2 % more analog
       error than the raw-word row
     - moderate
     - the row is held to 2.8 %
     - i_tracking_mismatch in CI
   * - R35
     - the agreement cannot see the square-law loss, because the tracking
       sensor follows the MIM corner
     - moderate
     - the model's fixed-sensor i at dc = 0 and 1 is compared with the
       fixed_sensor bench of the same CI run at ss_cold and ff_hot
     - the README's comparison table; ``tests/test_model.py``
   * - R36
     - the single function run and the five-step row shared a bench name
     - moderate
     - the single run is its own deck and bench, function_long
     - ``make long``
   * - R37
     - a fault aimed at a row that already fails catches nothing
     - moderate
     - the model fault aims at spec:sndr
     - the faults check in CI
   * - R38
     - the project cannot give a locked row out_of_reach
     - moderate
     - such a row stays in ``signoff/pending`` with its best figure and
       its attempts in ``doc/notes/``
     - ``signoff run --release`` at the last step
   * - R39
     - the SNDR row is at -3 dBFS of the modulator, not at the sensor's
       full scale
     - moderate
     - the model bench also prints model.sndr_dcfs_db (|i| = 0.35) and
       model.noise_ff, the in-band noise referred to dC full scale
     - model bench at every corner (68.1 dB at tt, 0.070 fF)
   * - R40
     - 20 mV of vdd ripple at fs/4 moves the word by 2.5 % of full scale
     - serious
     - not made yet; a supply-rejection target and the repair come with
       the circuit repairs
     - supply-rejection target at tt and ss_hot (pending)
   * - R41
     - the clock duty moves the sampling edge and the raw words
     - moderate
     - not made yet; the datasheet gives the duty range and ``make
       robust`` adds duty runs
     - ``make robust`` (pending)
   * - R42
     - the benches' 25 degrees leak G into i
     - moderate
     - the model derives the phase from the clock generator's block run
       and the bench's phase and prints model.g_to_i_pct; the benches
       keep 25 degrees until the whole-circuit decks are rebuilt
     - model.g_to_i_pct at every corner (+1.99 % to +2.58 %); transistor
       G steps at tt give 24.04 degrees against the model's 22.75
       (document "Model", section 4), listed as model_phase
   * - R43
     - a capacitance on a sense pin turns and shrinks the reading
     - moderate
     - not made yet; the pin-load target comes with the circuit repairs
     - tracking deck with 5 pF and 20 pF on sns (pending)

2. Faults found while building
------------------------------

The table lists what the circuit showed to be wrong in the plan or in the
first netlists, with the fix that was made.

.. list-table::
   :header-rows: 1
   :widths: 30 10 40 20

   * - failing case
     - severity
     - fix
     - covering run
   * - the whole modulator has no operating point, because switched
       capacitor nodes and latches have no DC path
     - serious
     - every whole-circuit bench starts from zero with ``uic`` and ramps the
       supply and the references over 10 us, as the startup bench does
     - every whole-circuit bench
   * - the whole-circuit run stops with "timestep too small" at a clock
       edge with either integration method
     - serious
     - no ``.option interp``, a 10 ns step ceiling, the supply ramp ending
       off the clock grid, ``method=gear``
     - tracking deck at tt, first 16 us
   * - the phase lines carry about 0.8 pF of switch gates each, and the
       first clock generator drove them in about 2 ns; with edges that
       slow, a failed Newton step at a switch or at the comparator strobe
       stopped the whole-circuit run, because ngspice restarts from the
       failed iterate and the PSP models have no limiting
     - serious
     - 16 um / 40 um output inverters behind 2 um / 5 um drivers, ph1b and
       ph2b from their own inverter, and a two-inverter strobe buffer inside
       the comparator; the non-overlap stays within 5.1 ns to 8.2 ns at the
       four corners; that clock generator was later replaced (see the RC
       clock row below), and the new one has 20 um / 50 um output inverters
     - clock cell bench at four corners, test-mode deck at tt
   * - the bench excitation at phase 0 puts the capacitive charge 25
       degrees away from I, because the sampling window from the fall of
       ph1 to the fall of ph2 turns it
     - serious
     - the bench sensor leads the excitation by 25 degrees
     - tracking deck at tt
   * - the startup deck judged the integrator common modes at every time
       point, where they jump with each charge transfer, so it found no
       settling time
     - moderate
     - the common modes are sampled at the ends of ph1 and ph2
     - startup deck at tt and ss_cold
   * - the bench excitation ran at full amplitude while the startup supply
       was still at zero, forward-biasing the pin switches through the
       sensor capacitors
     - moderate
     - the excitation ramps with the supplies, and the decoupled supply
       nodes start at their sources' first value
     - startup deck at ff_hot
   * - the clock generator with feedback from the other phase made each
       clock edge a chain of about a dozen sequential transitions through
       long-channel delay stages; it cost about 40 % of the whole-circuit
       iterations, and the tracking deck at ff_hot stopped in its input
       stage at 0.75 us
     - serious
     - one kit RC per phase (rppd of about 88 kohm into an 8 um x 8 um
       cap_cmim) and NOR gates, 50 transistors; non-overlap 5.84 ns to
       9.09 ns, falls 250.10 ns to 250.16 ns apart and early-fall leads of
       1.16 ns to 2.16 ns at the four corners; 21 % fewer iterations, and
       the ff_hot and ss_cold tracking decks run past 16 us
     - clock cell bench at four corners, 16 us tracking decks at tt,
       ff_hot and ss_cold
   * - the bit register and the DAC made ph1b and ph2b with their own
       inverters, and the input stage used seven swtg copies in parallel,
       which added transitions and transistors to every iteration
     - minor
     - the clock generator's ph1b and ph2b go to both cells, and the
       parallel copies are two wide transmission gates with the same
       widths; 400 to 364 transistors in the modulator
     - bit register and DAC cell benches at tt, 16 us tracking deck at tt
   * - below about 1 V of supply the startup deck takes 5 ns steps, and the
       bit register's latch regenerating inside one stopped the run at tt
       at 2.45 us
     - moderate
     - a 2 ns step ceiling in the startup deck (13.0 us at tt); at ss_cold
       the deck still stops after the ramp
     - startup deck at tt and ss_cold
   * - the whole modulator takes about 13 s of CPU per simulated
       microsecond at tt, against the 1.3 s of the plan
     - serious
     - the RC clock generator and the shared complements (rows above) cut
       it to about 11 s; the rest of the circuit
       alone, with ideal clock sources, needs about 6 s, so the tracking,
       test-mode and function runs still do not fit CI and run outside it
       at tt (three attempts recorded in the note "CPU time of the
       whole modulator")
     - CPU table of the README
   * - the delay ramps of the clock generator and the 2 ns clock ramp let
       the step grow to 0.7 ns to 1.6 ns before a gate began to switch, and
       the Newton attempt across the start of the transition failed at
       ss_cold (tracking deck at 2.26 us and 19.26 us, test-mode deck at
       1.01 us, startup deck at 23.26 us)
     - serious
     - a clock generator whose phase cores share one delay node and whose
       main phases follow their early phase (58 transistors), and step
       marks of the bench: breakpoints 0.5 ns apart on every clock ramp and
       2 ns apart from 4 ns to 18 ns after it, which cost 6.3 % of the
       iterations
     - ``make robust`` (every whole-circuit deck at ss_cold from three
       excitation phases), ``make cpu`` at ss_cold, every corner in CI
   * - the dummies of the swtg cells cancel charge that bottom-plate
       sampling already makes a fixed offset, while they are 56 of the 338
       transistors evaluated at every iteration
     - minor
     - swtg is a plain transmission gate; the xin switches of the input
       stage keep their dummies
     - integrator bench (settled levels -1.0198 V and +0.7858 V against
       -1.0198 V and +0.7871 V with the dummies)
   * - the DAC gated each reference device with a NAND of the phase and
       the bit, one more transition after every phase edge
     - minor
     - bit device and phase device in series for each reference
     - DAC cell bench at tt and ss_cold
   * - in position 0 no pin is selected, so xin lacked the pad and pin
       switch capacitance (0.33 pF at tt) that C_eq does not hold, and the
       C_xin spread was 0.40 pF
     - moderate
     - the half-scale dummy joins xin whenever sel0 is low, in positions 0
       and 2; spread 0.079 pF at tt
     - inmux bench, own row c_xin_spread
   * - the sense-node loss is 2.39 % (w kappa) at tt and 3.17 % at ss_hot
       (CI run of 09b9b50) with the first cut's OTA1 (g_m 2.15 mS per input device) and its
       output load, against the 1.5 % of the budget
     - serious
     - still open; three attempts (OTA1 at 0.58 mA, its load capacitors
       out of phi2, C_s2 halved) reach 1.47 % at tt and 1.80 % at ss_hot,
       so the input pair or the sense-node capacitance has to change
       (note "Sense-node loss")
     - kappa bench at every corner, own row sense_node_loss (pending)
   * - the drawn OTA extracts as one device per finger, 190 transistors
       against 32, which would double the PSP instances of every
       whole-circuit run
     - moderate
     - ``make extracted`` merges each set of parallel fingers back into
       one device and keeps every wiring capacitor, for the whole-circuit
       runs (row above); the wiring estimates of int1 and int2 stay,
       because they stand for the wiring between the cells, which is not
       drawn yet
     - ``tests/test_fingers.py``
   * - with the drawn OTA's extraction (fingers merged) in the models
       configuration, the whole-circuit decks stop on their first step
       (5 ps, "timestep too small" at the ground source) in every run at
       ff_hot and in most at ss_hot; with the OTA on its schematic and the
       arrays extracted, 40 of 40 short runs at the four corners start
     - serious
     - still open and listed; the OTA is signed off extracted in its own
       configuration (gain row and a planted layout fault, the schematic's
       cascode slip drawn in the layout), and the models configuration
       keeps its schematic; dropping the coupling capacitors under 0.1 fF
       made the start worse; with 1 fF on every node, 21 of 27 short
       starts go through and six at tt stop, and a 0.2 us supply ramp
       starts those, which needs every deck's wait measured again
     - 3 us copies of the tracking, test-mode, power and fixed-sensor
       decks at the four corners
   * - at slow MOS and 125 C the switches miss their resistance budget,
       which the plan sets at ss_cold (swtg 1155 ohm at 1.5 V, the xin
       transfer switch 230.8 ohm, at ss_hot and ss_bcs)
     - minor
     - still open and listed; no row fails, and wider switches (7.5/20 um,
       36/96 um) give 932 and 192 ohm at ss_hot on a trial copy
     - ``make crossings`` (document "Crossing corners")
   * - the first Newton steps of the whole-circuit runs from the ``uic``
       state sit on an edge; with the arrays extracted the test-mode run at
       ss_hot stopped at 5 ps in CI, and starting the phase lines in the
       phi2 state still lost 4 of 48 short runs
     - serious
     - 1 fF from every node to ground (``cshunt=1e-15``), which gives the
       PSP internal gate nodes a capacitance; 48 of 48 short runs start
     - 3 us copies of the whole-circuit decks at the four corners; every
       corner in CI
   * - v1p carried OTA1's output common mode into v1 (model SNDR 67.6 dB)
     - serious
     - v1 = 2 (vcm - v1n), the positive half sampled in a 15 ns non-overlap
       gap after integrator 1's summing switches open
     - model, ``signoff/int1.toml``, fixed_sensor
