.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossing corners
.. ----------------------------------------------------------------------------

Crossing corners
================

1. Corners
----------

The four sign-off corners move every device group together. The crossing
corners separate them: slow transistors at the cold end, fast transistors
at the low supply and the hot end, and the passive corners (rppd and
cap_cmim) set against the transistor corner in both directions. Each block
and cell testbench is run once at each crossing corner, outside CI, on the
schematic netlists.

The table lists the crossing corners. vddd follows the low supply (1.08 V)
at every one of them.

.. list-table::
   :header-rows: 1

   * - name
     - MOS
     - vdd (V)
     - temp (C)
     - res, cap
     - case
   * - ss_cold
     - ss
     - 3.0
     - -40
     - wcs
     - slow and cold; this is the sign-off corner of the same name
   * - ff_hot_low
     - ff
     - 3.0
     - 125
     - bcs
     - fast and hot at the low supply
   * - ss_bcs
     - ss
     - 3.0
     - 125
     - bcs
     - slow transistors with small capacitors and low resistance
   * - ff_wcs
     - ff
     - 3.0
     - 125
     - wcs
     - fast transistors with large capacitors and high resistance

The design has no HBT, so the hbt corner follows the MOS corner and has no
effect.

The temperature and supply of ss_bcs and ff_wcs were chosen from a sweep
of each over -40 C and 125 C and 3.0 V and 3.6 V (vddd held at 1.08 V).
The table gives the figures that moved most.

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - vdd (V)
     - gain_db
     - pm_deg
     - cm_pm_deg
     - settle_ns
     - swtg ron_1v5_ohm
     - ron_xin_ohm
     - gap_ph2_ph1_ns
   * - ss_bcs
     - -40
     - 3.0
     - 78.42
     - 72.82
     - 72.70
     - 129.8
     - 762
     - 153.7
     - 5.67
   * - ss_bcs
     - -40
     - 3.6
     - 78.95
     - 72.37
     - 73.27
     - 130.0
     - 442
     - 88.7
     - 5.41
   * - ss_bcs
     - 125
     - 3.0
     - 76.92
     - 74.76
     - 72.95
     - 148.8
     - 1155
     - 230.8
     - 6.59
   * - ss_bcs
     - 125
     - 3.6
     - 77.69
     - 74.45
     - 73.44
     - 149.3
     - 808
     - 161.4
     - 6.33
   * - ff_wcs
     - -40
     - 3.0
     - 78.48
     - 73.73
     - 73.64
     - 137.2
     - 499
     - 100.2
     - 7.92
   * - ff_wcs
     - -40
     - 3.6
     - 78.98
     - 73.47
     - 73.94
     - 137.1
     - 335
     - 67.1
     - 7.59
   * - ff_wcs
     - 125
     - 3.0
     - 76.94
     - 75.42
     - 73.96
     - 157.3
     - 802
     - 160.2
     - 9.22
   * - ff_wcs
     - 125
     - 3.6
     - 77.67
     - 75.20
     - 74.28
     - 156.4
     - 606
     - 121.1
     - 8.88

125 C at 3.0 V is the harder case for both. It gives the lowest OTA gain,
the highest switch resistance and, within 0.9 ns, the longest settling,
and the switch resistance is the only figure that leaves its budget. The
phase margins are lowest at -40 C, but by less than 3 degrees and 17
degrees above their rows. The shortest non-overlap of the sweep is also
cold (5.41 ns at ss_bcs, -40 C, 3.6 V), inside the 5 ns to 10 ns budget.

2. Running
----------

The crossing configuration includes the sign-off configuration and adds
the crossing corners and the five cell testbenches as benches. It holds no
row of its own, and ``signoff validate`` accepts the added corners, so the
rows of the sign-off configuration are judged at the crossing corners as
well. It is not under ``signoff/`` and is not run by CI.

::

    make crossings

runs

::

    signoff sim benches/crossings.toml swtg inmux ota_ac ota_loop integrator \
      clkgen comparator bitreg lshift dac --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs \
      --samples 0 -j 2 --out build/crossings/run
    python3 -m meas.crossings build/crossings/run --out build/crossings/table.rst

The second command reads the figures that each testbench prints, fails on
a missing or garbled one, writes the table of section 3 and exits with 1
while any figure misses its bound. The comparator's sign figure counts the
ten decisions whose bit differs from the sign of the input.

3. Results
----------

The table gives each figure at each crossing corner against the project's
rows (ota_gain, ota_pm, cmfb_pm, integrator_settling) and the budgets of
the architecture, section 6, that the cell testbenches check. It was made
by ``make crossings`` on the schematic netlists. A figure that misses its
bound is marked (miss).

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - figure
     - limit
     - from
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - swtg
     - swtg
     - ron_0v5_ohm
     - max 1000
     - switch budget
     - 324.1
     - 543.3
     - 636.7
     - 543.3
   * - swtg
     - swtg
     - ron_1v5_ohm
     - max 1000
     - switch budget
     - 761.9
     - 801.8
     - 1155 (miss)
     - 801.8
   * - swtg
     - swtg
     - ron_2v5_ohm
     - max 1000
     - switch budget
     - 531.7
     - 536.5
     - 722.5
     - 536.5
   * - inmux
     - inmux
     - ron_xin_ohm
     - max 200
     - switch budget
     - 153.7
     - 160.2
     - 230.8 (miss)
     - 160.2
   * - inmux
     - inmux
     - c_xin_spread_pf
     - 
     - 
     - 0.3949
     - 0.4075
     - 0.3921
     - 0.4081
   * - ota
     - ota_ac
     - gain_db
     - min 60
     - ota_gain
     - 78.42
     - 76.94
     - 76.92
     - 76.94
   * - ota
     - ota_ac
     - gbw_mhz
     - 
     - 
     - 127.7
     - 113.7
     - 108.7
     - 94.77
   * - int1, int2
     - ota_loop
     - pm_deg
     - min 55
     - ota_pm
     - 74.67
     - 73.65
     - 74.76
     - 75.42
   * - int1, int2
     - ota_loop
     - cm_pm_deg
     - min 55
     - cmfb_pm
     - 73.5
     - 73.18
     - 72.95
     - 73.96
   * - int1
     - integrator
     - settle_ns
     - max 200
     - integrator_settling
     - 137.6
     - 149.7
     - 148.8
     - 157.3
   * - clkgen
     - clkgen
     - gap_ph1_ph2_ns
     - 5 to 10
     - non-overlap budget
     - 7.975
     - 6.486
     - 6.517
     - 9.142
   * - clkgen
     - clkgen
     - gap_ph2_ph1_ns
     - 5 to 10
     - non-overlap budget
     - 8.014
     - 6.576
     - 6.585
     - 9.218
   * - clkgen
     - clkgen
     - fall_spacing_ns
     - 249.5 to 250.5
     - non-overlap budget
     - 250
     - 250.1
     - 250.2
     - 250.1
   * - comparator
     - comparator
     - decision_worst_1mv_ns
     - max 15
     - comparator budget
     - 0.949
     - 1.368
     - 1.705
     - 1.368
   * - comparator
     - comparator
     - sign_errors
     - max 0
     - bench
     - 0
     - 0
     - 0
     - 0
   * - bitreg
     - bitreg
     - hold_errors
     - max 0
     - bench
     - 0
     - 0
     - 0
     - 0
   * - bitreg
     - bitreg
     - ph1_to_q_ns
     - 
     - 
     - 0.61
     - 0.624
     - 0.77
     - 0.624
   * - lshift
     - lshift
     - delay_worst_ns
     - 
     - 
     - 0.2867
     - 0.2805
     - 0.3293
     - 0.2805
   * - lshift
     - lshift
     - out_high_below_vddd_mv
     - 
     - 
     - 0
     - 0
     - 0
     - 0
   * - dac
     - dac
     - settle_worst_ns
     - 
     - 
     - 14.74
     - 12.93
     - 16.97
     - 15.22

4. Findings
-----------

Every row of the sign-off configuration holds at every crossing corner.
The worst figures are an OTA gain of 76.92 dB (ss_bcs), phase margins of
73.65 and 72.95 degrees (ff_hot_low, ss_bcs) and a settling time of
157.3 ns (ff_wcs, where the capacitors are 10 % large). No block stops
working. The non-overlap stays between 6.49 ns and 9.22 ns, the falls of
ph1 and ph2 stay within 0.2 ns of 250 ns, the comparator decides within
1.7 ns at 1 mV and the bit register holds every bit.

The table above shows the former clock generator. Its two RC caps have
since grown from 8 um to 13 um squares, which doubles the non-overlap, so
that integrator 2's positive half can take v1n in the gap (note "Output
common mode of OTA1 in v1"). ``meas.crossings`` now bounds the gaps at
12 ns to 22 ns in place of the plan's 5 ns to 10 ns, and ``make
crossings`` has not been run on the new design.

The settled levels of the integrator testbench follow the capacitor
corner (v1_high_v is 0.75 V at ss_cold and ff_wcs, and 0.99 V and 1.02 V at
ff_hot_low and ss_bcs). The testbench sensor is a plain 2.5 pF capacitor,
while C_off (2.25 pF) follows the MIM corner, so the net branch capacitance
of position 1 is 0.025 pF at wcs and 0.475 pF at bcs against 0.25 pF. At
about 0.43 V of v1 per Q_FS that moves the branch term of 0.35 Q_FS by
about 0.14 V each way, which matches the 0.25 V between the levels. The
settling time is measured to each run's own final value, and the bcs
corners carry the larger step.

Two switch resistances leave their budgets at ss_bcs. The swtg cell
reaches 1155 ohm at 1.5 V against 1 kohm, and the transfer switch of xin
reaches 230.8 ohm against 200 ohm. This is not an effect of the passive
corner. An on-resistance taken from an operating point depends on the
transistors, the temperature and the supply only, and the ss_hot sign-off
corner (ss, 125 C, 3.0 V) gives the same values (section 5). The budget is
stated at ss_cold, but at the same supply the swtg resistance rises from
762 ohm at -40 C to 1155 ohm at 125 C (section 1), so 125 C is the worst
case of these switches.

The resistance costs no settling. On xin it sets a time constant of about
1.2 ns (230.8 ohm into the 5.2 pF of C_xin at that corner) against a phase
of 240 ns, and integrator_settling, which includes every switch of
integrator 1 and its branch, holds at 148.8 ns at the same corner. The smallest design change that
meets both budgets is to widen the switches by a quarter: swtg from
6 um / 16 um to 7.5 um / 20 um, and the xin transfer switch from
30 um / 80 um to 36 um / 96 um. A trial run of the two testbenches at
ss_hot on a copy of the schematic netlists with these widths gave
932 ohm and 192 ohm (section 5). The wider transfer switch adds 0.066 pF
to C_xin in every position and leaves the spread between positions at
0.393 pF. The
change also adds gate load to the phase lines and channel charge to the
switched nodes, so the clock generator testbench, the input-stage
testbench (C_xin and kappa) and the tracking deck must be run again with
it. It is not made here, because swtg and the input stage are shared by
every integrator and position.

5. Switch resistance at ss_hot
------------------------------

The table compares the switch resistances at ss_bcs with those of the
ss_hot sign-off corner (``signoff sim signoff/elebpsd.toml swtg inmux
--corner ss_hot --samples 0``, schematic) and with the trial widths of
section 4 at ss_hot (same command on a copy of the project).

.. list-table::
   :header-rows: 1

   * - figure
     - budget
     - ss_bcs
     - ss_hot
     - ss_hot, wider switches
   * - swtg ron_0v5_ohm
     - max 1000
     - 636.7
     - 636.7
     - 506.6
   * - swtg ron_1v5_ohm
     - max 1000
     - 1154.7
     - 1154.7
     - 932.4
   * - swtg ron_2v5_ohm
     - max 1000
     - 722.5
     - 722.5
     - 581.5
   * - inmux ron_xin_ohm
     - max 200
     - 230.8
     - 230.8
     - 192.3
   * - inmux c_xin_pos1_pf
     -
     - 5.177
     - 6.070
     - 6.136
