.. ----------------------------------------------------------------------------
.. soa.rst  device voltages against the sg13_hv model cards
.. ----------------------------------------------------------------------------

Device rating
=============

1. Rating
---------

Every transistor of the readout is an sg13_hv device. Its model cards give
the limits below, and the supply of the specification reaches 3.6 V, so
every gate that swings from rail to rail is 0.6 V beyond its card. Such
gates use at least 0.6 um (NMOS) and 0.5 um (PMOS) by design. The table
gives the limits as the cards hold them.

.. list-table::
   :header-rows: 1

   * - card parameter
     - limit (V)
     - voltage
   * - VGS_MAX, VGD_MAX, VGB_MAX
     - 3.0
     - gate to source, drain and bulk
   * - VDS_MAX
     - 3.0
     - drain to source
   * - VDB_MAX, VSB_MAX
     - 1.6
     - drain and source to bulk

The junction limits of 1.6 V are those of the sg13_lv cards, while the hv
cards themselves give a maximum drain-source voltage of 3.3 V in their
header and junction breakdown parameters of 10 V. Any NMOS whose drain is
high, and any PMOS whose drain is low, is beyond them at every supply of
the specification, 3.0 V included, so these two limits cannot be met by
design. They are listed here as the cards hold them, and their meaning for
the hv device must be confirmed with the kit.

2. Check
--------

The cards check their limits only when the parameter SWSOA is 1. The model
then prints one line for each violating device at every Newton iteration,
for example ``OSDI(debug) n.xdut.xclk.xmnin.nsg13_hv_nmos: PSP103VA:
Vds=3.6 has exceeded Vds_max=3``. The lines carry no time, and part of
them come from iterates that the solver rejects.

The list below is therefore measured from the waveforms. The deck is the
power window (the shortest whole-circuit deck, position 1 at mid-scale,
24 cycles of wait and 20 cycles, 22 us in all), run at ff_hot (3.6 V,
125 C) from full supplies with every node at 0 V. For each device the
measurement takes the drain, gate, source and bulk nets from the netlist
hierarchy and, at every accepted time point, the six voltages of the
table above, against the limits read from the kit's hv card. A device
voltage is reported with its peak over the whole run, the level that it
holds for at least 10 % of the 20 measured cycles, the time and clock
phase of the peak and its kind.

.. list-table::
   :header-rows: 1

   * - kind
     - meaning
   * - static
     - beyond the card for at least 90 % of the measured cycles
   * - each cycle
     - beyond it for 1 % to 90 % of the measured cycles
   * - edges
     - beyond it for less than 1 %, at clock edges
   * - start-up
     - beyond it only before the measured cycles

The run is made by

::

    make soa

which runs ``signoff sim benches/soa.toml soa --corner ff_hot --samples 0``
(schematic netlists, 77,336 Newton iterations, 5.5 minutes on one core)
and writes ``build/soa/soa.csv`` and the table of section 4. To compare
with the kit's own lines, the deck's parameter kit_check sets SWSOA
(``--at kit_check=1``). That run wrote a 3.4 GB log, and the kit's lines
named the same 262 devices. Every device voltage of the list is among
them. The kit printed 110 more device voltages whose values no accepted
time point holds, up to 3,327 V, which are rejected iterates.

3. Results
----------

Of the 274 devices, 262 are beyond a card limit in the power window at
ff_hot (make soa, schematic). 14 of them are beyond it only in the first
0.8 us, while the nodes charge from 0 V against full supplies (in the bias
cell, the input stage and the OTAs), which a supply ramp does not give.

The table groups the rest by cause.

.. list-table::
   :header-rows: 1

   * - cause
     - devices
     - beyond the card
     - can it be shortened
   * - full-rail gates
     - 217
     - vgs, vgd or vgb 3.6 V, 0.6 V over, held
     - only with a lower logic supply; every one meets the 0.6 um and
       0.5 um gate lengths
   * - junctions
     - 211
     - vdb or vsb above 1.6 V
     - no (section 1)
   * - drain to source
     - 99
     - vds of 3.6 V in switching stages, more where a node leaves the
       rails
     - no, except at the comparator input pair (below)
   * - nodes beyond the rails
     - 84
     - a device voltage above 3.65 V, in the clock generator, comparator,
       bit register, level shifters and integrator switches
     - yes, listed below

The nodes that leave the rails are the ones where a device can be made to
see less voltage. The table lists the largest.

.. list-table::
   :header-rows: 1

   * - node
     - range (V)
     - when
     - devices beyond by it
   * - clkgen delay nodes d1b, d2b
     - -0.93 to 3.70
     - 3.3 ns after each clock edge, below -0.3 V for about 0.7 ns
     - delay inverters (vds and vdb 4.53 V) and the NOR inputs on them
       (vgb 4.53 V)
   * - bitreg storage nodes m, s and clocked-inverter nodes fm, fs
     - -0.20 to 3.98
     - at the phase edges (m at 3.4 ns, s at 253.4 ns)
     - latch inverters (vgs and vgd 3.91 V), transmission gates (vsb 3.91 V)
   * - comparator outputs op, on and latch nodes sq, sqb
     - -0.07 to 3.87
     - 10.3 ns into the cycle (start of reset) and at 254 ns (strobe)
     - StrongARM output and SR-latch devices (vgs, vgb, vdb 3.86 V)
   * - phase lines ph1, ph2
     - -0.03 to 3.64
     - rising edges
     - every switch gate on them, 0.04 V more than the rail

4. Proposals
------------

No change is made here. The first three proposals below are local to one
cell each, but each moves the timing that the whole-circuit decks rely
on, so each needs its cell testbench and the tracking deck at ss_cold and
ff_hot. The fourth item is still open.

- The delay nodes of the clock generator (d1b, d2b) are driven by a
  deliberately weak inverter into about 0.1 pF of NOR inputs, and they dip
  to -0.93 V while the NOR cores switch (the coupling path has not been
  isolated), which also forward-biases the drain
  junction of the delay inverter's NMOS. The candidates are a small kit
  capacitor on each delay node and the delay-node PMOS placed at the
  supply side of each NOR stack, so that its drain is not the core
  output. The kick, the RC delay and the Newton behaviour of the note
  "Clock generator transitions" must be measured with each.
- The storage nodes of the bit register carry 2 fF each and are pushed
  0.31 V above the rail through the transmission gates and clocked
  inverters at the phase edges. Larger storage capacitors reduce the
  overshoot with the ratio of coupling to storage capacitance, at some
  cost in clock-to-q.
- The comparator input pair (xcmp.xm1, xm2) is 2 um / 0.45 um, the only
  device shorter than the gate lengths of section 1. Its gate does not see
  the full rail, but its drain-source voltage reaches 3.50 V at the strobe
  edge, 253 ns into the cycle (held at 2.39 V). A length of 0.6 um with the width scaled to
  2.7 um keeps its W/L; the comparator testbench and its decision budget
  must be run again.
- The comparator's output nodes rise 0.25 V above the rail at the start of
  reset. The coupling path has not been isolated yet.

5. Device list
--------------

The table lists every device beyond a card limit, with each voltage's peak
and held excess over its card in volts, the time and phase of the worst
one and its kind. It was made by ``make soa`` (``python3 -m meas.soa
build/soa/run/spec/soa/ff_hot --summary build/soa/table.rst``) from the
schematic run at ff_hot.

.. csv-table::
   :header: "device", "type", "W/L (um)", "peak over the card, held over (V)", "worst at", "kind"
   :widths: 22, 6, 8, 40, 16, 8

   "xdut.xbias.xmn1", "nmos", "5/2", "vdb +1.34/1.33", "0.782 us, phi2", "static"
   "xdut.xbias.xmn3", "nmos", "4/4", "vdb +0.74/0.00", "0.086 us, phi1", "start-up"
   "xdut.xbias.xmn4", "nmos", "10/2", "vdb +1.42/0.80 vds +0.02/0.00", "0.004 us, gap", "static"
   "xdut.xbias.xmp1", "pmos", "10/0.6", "vgs +0.28/0.00 vgb +0.28/0.00", "0.000 us, gap", "start-up"
   "xdut.xbias.xmp2", "pmos", "10/0.6", "vgs +0.28/0.00 vgb +0.28/0.00", "0.000 us, gap", "start-up"
   "xdut.xbias.xmp3", "pmos", "20/0.6", "vgs +0.28/0.00 vgb +0.28/0.00", "0.000 us, gap", "start-up"
   "xdut.xbias.xmp4", "pmos", "8/2", "vdb +0.25/0.00", "0.000 us, gap", "start-up"
   "xdut.xbias.xmpc1", "pmos", "10/0.6", "vdb +1.68/0.00", "0.000 us, gap", "start-up"
   "xdut.xbias.xmpc2", "pmos", "10/0.6", "vdb +1.90/1.19 vds +0.49/0.00", "0.000 us, gap", "static"
   "xdut.xbias.xmpc3", "pmos", "20/0.6", "vdb +1.94/0.77 vds +0.53/0.00", "0.000 us, gap", "static"
   "xdut.xclk.xmnb1", "nmos", "20/0.6", "vdb +2.01/2.00 vgs +0.64/0.60 vgb +0.64/0.60 vgd +0.64/0.60 vds +0.61/0.60", "0.009 us, gap", "each cycle"
   "xdut.xclk.xmnb2", "nmos", "20/0.6", "vdb +2.01/2.00 vgs +0.65/0.60 vgb +0.65/0.60 vgd +0.64/0.60 vds +0.61/0.60", "0.001 us, gap", "each cycle"
   "xdut.xclk.xmnck", "nmos", "1/0.6", "vdb +2.01/2.00 vds +0.61/0.60 vgs +0.61/0.60 vgd +0.61/0.60 vgb +0.61/0.60", "1.251 us, phi1", "each cycle"
   "xdut.xclk.xmnd1", "nmos", "1/1", "vdb +2.08/2.00 vgd +1.03/0.60 vds +0.68/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "19.000 us, phi2", "each cycle"
   "xdut.xclk.xmnd2", "nmos", "1/1", "vdb +2.10/2.00 vgd +0.80/0.60 vds +0.70/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "1.252 us, phi1", "each cycle"
   "xdut.xclk.xmne1", "nmos", "5/0.6", "vdb +2.06/2.00 vgd +0.66/0.60 vds +0.66/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "4.752 us, phi1", "each cycle"
   "xdut.xclk.xmne2", "nmos", "5/0.6", "vdb +2.05/2.00 vds +0.65/0.60 vgd +0.65/0.60 vgs +0.62/0.60 vgb +0.62/0.60", "7.002 us, phi2", "each cycle"
   "xdut.xclk.xmneb1", "nmos", "5/0.6", "vdb +2.01/2.00 vgd +0.61/0.60 vgs +0.61/0.60 vgb +0.61/0.60 vds +0.61/0.60", "0.760 us, phi2", "each cycle"
   "xdut.xclk.xmneb2", "nmos", "5/0.6", "vdb +2.02/2.00 vds +0.62/0.60 vgd +0.62/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "0.010 us, phi1", "each cycle"
   "xdut.xclk.xmnin", "nmos", "1/0.6", "vdb +2.01/2.00 vds +0.61/0.60 vgs +0.60/0.60 vgd +0.60/0.60 vgb +0.60/0.60", "18.000 us, phi2", "each cycle"
   "xdut.xclk.xmnl1a", "nmos", "2/0.6", "vdb +2.02/2.00 vds +0.61/0.60 vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.61/0.60", "0.002 us, gap", "each cycle"
   "xdut.xclk.xmnl1b", "nmos", "2/0.6", "vdb +2.02/2.00 vgd +0.67/0.60 vgs +0.66/0.60 vgb +0.66/0.60 vds +0.61/0.60", "0.002 us, gap", "each cycle"
   "xdut.xclk.xmnl2a", "nmos", "2/0.6", "vdb +2.01/2.00 vds +0.61/0.60 vgs +0.61/0.60 vgd +0.61/0.60 vgb +0.61/0.60", "1.251 us, phi1", "each cycle"
   "xdut.xclk.xmnl2b", "nmos", "2/0.6", "vdb +2.01/2.00 vgs +0.65/0.60 vgb +0.65/0.60 vgd +0.65/0.60 vds +0.61/0.60", "1.251 us, phi1", "each cycle"
   "xdut.xclk.xmnn1a", "nmos", "5/0.6", "vdb +2.04/2.00 vgd +0.68/0.60 vds +0.64/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "1.253 us, phi1", "each cycle"
   "xdut.xclk.xmnn1b", "nmos", "5/0.6", "vdb +2.04/2.00 vgd +0.78/0.60 vgs +0.68/0.60 vgb +0.68/0.60 vds +0.64/0.60", "1.253 us, phi1", "each cycle"
   "xdut.xclk.xmnn2a", "nmos", "5/0.6", "vdb +2.05/2.00 vgd +0.67/0.60 vds +0.65/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "17.500 us, phi2", "each cycle"
   "xdut.xclk.xmnn2b", "nmos", "5/0.6", "vdb +2.05/2.00 vgd +0.80/0.60 vgs +0.70/0.60 vgb +0.70/0.60 vds +0.65/0.60", "17.500 us, phi2", "each cycle"
   "xdut.xclk.xmnne1a", "nmos", "1.2/0.6", "vdb +2.01/2.00 vgs +0.61/0.60 vgd +0.61/0.60 vds +0.61/0.60 vgb +0.61/0.60", "0.251 us, phi1", "each cycle"
   "xdut.xclk.xmnne1b", "nmos", "1.2/0.6", "vdb +2.01/2.00 vgs +0.68/0.60 vgb +0.68/0.60 vgd +0.68/0.60 vds +0.61/0.60", "0.251 us, phi1", "each cycle"
   "xdut.xclk.xmnne2a", "nmos", "1.2/0.6", "vdb +2.01/2.00 vds +0.61/0.60 vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.61/0.60", "10.000 us, phi2", "each cycle"
   "xdut.xclk.xmnne2b", "nmos", "1.2/0.6", "vdb +2.01/2.00 vgd +0.71/0.60 vgs +0.70/0.60 vgb +0.70/0.60 vds +0.61/0.60", "10.000 us, phi2", "each cycle"
   "xdut.xclk.xmnp1", "nmos", "20/0.6", "vdb +2.04/2.00 vds +0.64/0.60 vgd +0.62/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "1.753 us, phi1", "each cycle"
   "xdut.xclk.xmnp2", "nmos", "20/0.6", "vdb +2.04/2.00 vds +0.64/0.60 vgd +0.62/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "19.500 us, phi2", "each cycle"
   "xdut.xclk.xmnq1", "nmos", "5/0.6", "vdb +2.01/2.00 vgs +0.64/0.60 vgb +0.64/0.60 vgd +0.64/0.60 vds +0.61/0.60", "0.009 us, gap", "each cycle"
   "xdut.xclk.xmnq2", "nmos", "5/0.6", "vdb +2.01/2.00 vgs +0.65/0.60 vgb +0.65/0.60 vgd +0.64/0.60 vds +0.61/0.60", "18.260 us, gap", "each cycle"
   "xdut.xclk.xmns", "nmos", "2/0.6", "vdb +2.01/2.00 vgs +0.64/0.60 vgb +0.64/0.60 vgd +0.64/0.60 vds +0.61/0.60", "0.009 us, gap", "each cycle"
   "xdut.xclk.xmpb1", "pmos", "50/0.5", "vdb +2.03/2.00 vgd +0.64/0.60 vds +0.63/0.60 vgs +0.62/0.60 vgb +0.62/0.60", "0.253 us, phi1", "each cycle"
   "xdut.xclk.xmpb2", "pmos", "50/0.5", "vdb +2.03/2.00 vgd +0.64/0.60 vds +0.63/0.60 vgs +0.62/0.60 vgb +0.62/0.60", "0.503 us, phi2", "each cycle"
   "xdut.xclk.xmpck", "pmos", "2.5/0.5", "vdb +2.01/2.00 vgd +0.61/0.60 vgs +0.61/0.60 vgb +0.61/0.60 vds +0.61/0.60", "18.000 us, phi2", "each cycle"
   "xdut.xclk.xmpd1", "pmos", "2/1", "vdb +2.88/2.00 vds +1.48/0.60 vgd +1.03/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "1.753 us, phi1", "each cycle"
   "xdut.xclk.xmpd2", "pmos", "2/1", "vdb +2.93/2.00 vds +1.53/0.60 vgd +0.80/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "21.500 us, phi2", "each cycle"
   "xdut.xclk.xmpe1", "pmos", "12.5/0.5", "vdb +2.06/2.00 vds +0.66/0.60 vgd +0.66/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "0.002 us, gap", "each cycle"
   "xdut.xclk.xmpe2", "pmos", "12.5/0.5", "vdb +2.05/2.00 vds +0.65/0.60 vgd +0.65/0.60 vgs +0.62/0.60 vgb +0.62/0.60", "0.252 us, phi1", "each cycle"
   "xdut.xclk.xmpeb1", "pmos", "12.5/0.5", "vdb +2.01/2.00 vds +0.61/0.60 vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.61/0.60", "1.252 us, phi1", "each cycle"
   "xdut.xclk.xmpeb2", "pmos", "12.5/0.5", "vdb +2.02/2.00 vgd +0.62/0.60 vds +0.62/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "11.000 us, phi2", "each cycle"
   "xdut.xclk.xmpin", "pmos", "1.6/0.5", "vdb +2.01/2.00 vds +0.61/0.60 vgd +0.60/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "0.250 us, phi1", "each cycle"
   "xdut.xclk.xmpl1a", "pmos", "8/0.5", "vdb +0.89/0.06 vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.61/0.60", "0.009 us, gap", "each cycle"
   "xdut.xclk.xmpl1b", "pmos", "8/0.5", "vdb +2.08/2.00 vsb +0.89/0.06 vgd +0.67/0.60 vgb +0.66/0.60 vgs +0.62/0.60 vds +0.59/0.00", "0.253 us, phi1", "each cycle"
   "xdut.xclk.xmpl2a", "pmos", "8/0.5", "vdb +0.89/0.05 vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.61/0.60", "11.260 us, gap", "each cycle"
   "xdut.xclk.xmpl2b", "pmos", "8/0.5", "vdb +2.07/2.00 vsb +0.89/0.05 vgd +0.65/0.60 vgb +0.65/0.60 vgs +0.61/0.60 vds +0.61/0.00", "2.503 us, phi2", "each cycle"
   "xdut.xclk.xmpn1a", "pmos", "20/0.5", "vdb +1.05/0.07 vgs +0.68/0.60 vgb +0.68/0.60 vgd +0.68/0.60", "15.750 us, phi1", "each cycle"
   "xdut.xclk.xmpn1b", "pmos", "20/0.5", "vdb +2.02/2.00 vgb +1.48/0.60 vsb +1.05/0.07 vds +0.80/0.00 vgs +0.78/0.60 vgd +0.78/0.60", "19.000 us, phi2", "each cycle"
   "xdut.xclk.xmpn2a", "pmos", "20/0.5", "vdb +1.09/0.08 vgs +0.67/0.60 vgb +0.67/0.60 vgd +0.67/0.60", "1.503 us, phi2", "each cycle"
   "xdut.xclk.xmpn2b", "pmos", "20/0.5", "vdb +2.02/2.00 vgb +1.53/0.60 vsb +1.09/0.08 vds +0.83/0.00 vgs +0.80/0.60 vgd +0.80/0.60", "1.252 us, phi1", "each cycle"
   "xdut.xclk.xmpne1a", "pmos", "5/0.5", "vdb +1.37/0.27 vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.61/0.60", "1.753 us, phi1", "each cycle"
   "xdut.xclk.xmpne1b", "pmos", "5/0.5", "vdb +2.01/2.00 vgb +1.48/0.60 vsb +1.37/0.27 vgd +0.68/0.60 vds +0.62/0.00 vgs +0.61/0.60", "11.000 us, phi2", "each cycle"
   "xdut.xclk.xmpne2a", "pmos", "5/0.5", "vdb +1.41/0.30 vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.61/0.60 vds +0.01/0.00", "19.500 us, phi2", "each cycle"
   "xdut.xclk.xmpne2b", "pmos", "5/0.5", "vdb +2.01/2.00 vgb +1.53/0.60 vsb +1.41/0.30 vds +0.79/0.00 vgd +0.71/0.60 vgs +0.62/0.60", "4.752 us, phi1", "each cycle"
   "xdut.xclk.xmpp1", "pmos", "50/0.5", "vdb +2.02/2.00 vgs +0.62/0.60 vgb +0.62/0.60 vgd +0.62/0.60 vds +0.62/0.60", "2.010 us, gap", "each cycle"
   "xdut.xclk.xmpp2", "pmos", "50/0.5", "vdb +2.03/2.00 vds +0.63/0.60 vgs +0.62/0.60 vgb +0.62/0.60 vgd +0.62/0.60", "5.260 us, gap", "each cycle"
   "xdut.xclk.xmpq1", "pmos", "12.5/0.5", "vdb +2.02/2.00 vgd +0.64/0.60 vds +0.62/0.60 vgs +0.62/0.60 vgb +0.62/0.60", "1.253 us, phi1", "each cycle"
   "xdut.xclk.xmpq2", "pmos", "12.5/0.5", "vdb +2.02/2.00 vgd +0.64/0.60 vds +0.62/0.60 vgs +0.62/0.60 vgb +0.62/0.60", "5.503 us, phi2", "each cycle"
   "xdut.xclk.xmps", "pmos", "5/0.5", "vdb +2.03/2.00 vgd +0.64/0.60 vds +0.63/0.60 vgs +0.62/0.60 vgb +0.62/0.60", "1.253 us, phi1", "each cycle"
   "xdut.xcmp.xm0", "nmos", "4/0.6", "vdb +1.28/0.00 vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.61/0.60", "0.040 us, phi1", "edges"
   "xdut.xcmp.xm1", "nmos", "2/0.45", "vdb +2.17/2.00 vsb +1.28/0.00 vds +0.50/0.00 vgb +0.33/0.00 vgd +0.25/0.00", "0.753 us, phi1", "each cycle"
   "xdut.xcmp.xm10", "pmos", "1/0.5", "vdb +2.02/2.00 vgs +0.63/0.60 vgb +0.63/0.60 vgd +0.63/0.60 vds +0.62/0.60", "0.255 us, gap", "each cycle"
   "xdut.xcmp.xm2", "nmos", "2/0.45", "vdb +2.14/2.00 vsb +1.28/0.00 vgb +0.54/0.00 vds +0.43/0.00", "1.753 us, phi1", "each cycle"
   "xdut.xcmp.xm3", "nmos", "2/0.6", "vdb +2.25/2.00 vsb +2.17/2.00 vgb +0.85/0.60 vgd +0.63/0.60 vds +0.62/0.60 vgs +0.61/0.60", "12.510 us, gap", "each cycle"
   "xdut.xcmp.xm4", "nmos", "2/0.6", "vdb +2.25/2.00 vsb +2.14/2.00 vgb +0.86/0.60 vgd +0.63/0.60 vgs +0.63/0.60 vds +0.61/0.60", "11.010 us, gap", "each cycle"
   "xdut.xcmp.xm5", "pmos", "2/0.5", "vdb +2.02/2.00 vgd +0.63/0.60 vgs +0.63/0.60 vgb +0.63/0.60 vds +0.61/0.60", "13.010 us, gap", "each cycle"
   "xdut.xcmp.xm6", "pmos", "2/0.5", "vdb +2.03/2.00 vgd +0.63/0.60 vds +0.63/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "0.255 us, gap", "each cycle"
   "xdut.xcmp.xm7", "pmos", "1/0.5", "vdb +2.02/2.00 vgd +0.80/0.60 vgs +0.63/0.60 vgb +0.63/0.60 vds +0.61/0.60", "13.010 us, gap", "each cycle"
   "xdut.xcmp.xm8", "pmos", "1/0.5", "vdb +2.03/2.00 vgd +0.80/0.60 vgs +0.63/0.60 vgb +0.63/0.60 vds +0.63/0.60", "0.255 us, gap", "each cycle"
   "xdut.xcmp.xm9", "pmos", "1/0.5", "vdb +2.02/2.00 vgs +0.63/0.60 vgb +0.63/0.60 vgd +0.63/0.60 vds +0.62/0.60", "16.510 us, gap", "each cycle"
   "xdut.xcmp.xmnaq", "nmos", "1/0.6", "vdb +2.17/2.00 vds +0.77/0.60 vgd +0.77/0.60 vgs +0.67/0.60 vgb +0.67/0.60", "5.003 us, phi2", "each cycle"
   "xdut.xcmp.xmnaqb", "nmos", "1/0.6", "vdb +2.18/2.00 vds +0.78/0.60 vgs +0.66/0.60 vgb +0.66/0.60 vgd +0.66/0.60", "1.754 us, gap", "each cycle"
   "xdut.xcmp.xmnbn", "nmos", "1/0.6", "vdb +2.07/2.00 vgs +0.85/0.60 vgb +0.85/0.60 vgd +0.85/0.60 vds +0.67/0.60", "2.510 us, gap", "each cycle"
   "xdut.xcmp.xmnbp", "nmos", "1/0.6", "vdb +2.06/2.00 vgs +0.86/0.60 vgb +0.86/0.60 vgd +0.85/0.60 vds +0.66/0.60", "20.010 us, gap", "each cycle"
   "xdut.xcmp.xmnbq", "nmos", "1/0.6", "vdb +2.17/2.00 vgs +0.78/0.60 vgb +0.78/0.60 vds +0.77/0.60 vgd +0.77/0.60", "5.003 us, phi2", "each cycle"
   "xdut.xcmp.xmnbqb", "nmos", "1/0.6", "vdb +2.18/2.00 vds +0.78/0.60 vgs +0.77/0.60 vgb +0.77/0.60 vgd +0.77/0.60", "1.754 us, gap", "each cycle"
   "xdut.xcmp.xmpaq", "pmos", "3/0.5", "vdb +2.11/2.00 vsb +1.30/1.01 vds +0.86/0.62 vgd +0.77/0.60 vgs +0.68/0.60 vgb +0.67/0.60", "12.750 us, gap", "each cycle"
   "xdut.xcmp.xmpaqb", "pmos", "3/0.5", "vdb +2.10/2.00 vsb +1.26/0.96 vds +0.79/0.61 vgb +0.66/0.60 vgd +0.66/0.60 vgs +0.66/0.60", "11.250 us, gap", "each cycle"
   "xdut.xcmp.xmpbn", "pmos", "2/0.5", "vdb +2.07/2.00 vgd +0.85/0.60 vds +0.67/0.60 vgs +0.63/0.60 vgb +0.63/0.60", "0.753 us, phi1", "each cycle"
   "xdut.xcmp.xmpbp", "pmos", "2/0.5", "vdb +2.06/2.00 vgd +0.85/0.60 vds +0.66/0.60 vgs +0.61/0.60 vgb +0.61/0.60", "1.753 us, phi1", "each cycle"
   "xdut.xcmp.xmpbq", "pmos", "3/0.5", "vdb +1.30/1.01 vgd +0.72/0.60 vgs +0.70/0.60 vgb +0.70/0.60", "1.754 us, gap", "each cycle"
   "xdut.xcmp.xmpbqb", "pmos", "3/0.5", "vdb +1.26/0.96 vgd +0.73/0.60 vgs +0.71/0.60 vgb +0.71/0.60", "3.254 us, gap", "each cycle"
   "xdut.xi1.xdac.xmncm", "nmos", "6/0.6", "vdb +1.13/0.90 vgb +0.64/0.60", "5.503 us, phi2", "each cycle"
   "xdut.xi1.xdac.xmnph", "nmos", "4/0.6", "vdb +1.13/0.90 vsb +0.96/0.90 vgb +0.64/0.60 vgs +0.11/0.10 vgd +0.10/0.10", "5.503 us, phi2", "each cycle"
   "xdut.xi1.xdac.xmnq", "nmos", "4/0.6", "vdb +0.96/0.90 vgb +0.65/0.60 vgd +0.22/0.10 vgs +0.15/0.10", "21.500 us, phi2", "each cycle"
   "xdut.xi1.xdac.xmpcm", "pmos", "16/0.5", "vdb +2.09/1.50 vgb +0.63/0.60 vgd +0.51/0.10 vsb +0.50/0.50", "8.010 us, gap", "each cycle"
   "xdut.xi1.xdac.xmpph", "pmos", "8/0.5", "vdb +2.09/1.50 vsb +1.06/1.04 vgd +0.68/0.00 vgb +0.63/0.60", "8.010 us, gap", "each cycle"
   "xdut.xi1.xdac.xmpq", "pmos", "8/0.5", "vdb +1.06/1.04 vgb +0.64/0.60", "19.000 us, phi2", "each cycle"
   "xdut.xi1.xota.xm1", "nmos", "200/0.6", "vdb +2.00/1.63 vsb +0.73/0.00 vgb +0.27/0.00", "0.000 us, phi1", "static"
   "xdut.xi1.xota.xm2", "nmos", "200/0.6", "vdb +2.00/1.63 vsb +0.73/0.00", "0.025 us, phi1", "static"
   "xdut.xi1.xota.xmd2", "nmos", "1/0.6", "vgb +0.61/0.60 vsb +0.41/0.00 vdb +0.41/0.00 vgs +0.15/0.00 vgd +0.15/0.00", "0.009 us, gap", "each cycle"
   "xdut.xi1.xota.xmd6", "nmos", "1/0.6", "vgb +0.61/0.60 vsb +0.41/0.00 vdb +0.41/0.00 vgs +0.15/0.00 vgd +0.15/0.00", "0.009 us, gap", "each cycle"
   "xdut.xi1.xota.xmnc1", "nmos", "35/2", "vdb +1.94/0.18 vds +0.51/0.00", "0.029 us, phi1", "each cycle"
   "xdut.xi1.xota.xmnc2", "nmos", "35/2", "vdb +1.98/0.10 vds +0.56/0.00", "0.025 us, phi1", "each cycle"
   "xdut.xi1.xota.xmp1", "pmos", "180/0.6", "vgs +0.28/0.00 vgb +0.28/0.00", "0.000 us, gap", "start-up"
   "xdut.xi1.xota.xmp2", "pmos", "180/0.6", "vgs +0.28/0.00 vgb +0.28/0.00", "0.000 us, gap", "start-up"
   "xdut.xi1.xota.xmpc1", "pmos", "70/0.6", "vdb +1.60/0.67", "0.000 us, gap", "static"
   "xdut.xi1.xota.xmpc2", "pmos", "70/0.6", "vdb +1.98/0.78 vds +0.23/0.00", "0.153 us, phi1", "static"
   "xdut.xi1.xota.xms1n", "nmos", "1/0.6", "vdb +1.99/0.04 vsb +1.98/0.10 vgb +0.64/0.60 vgs +0.58/0.00 vgd +0.58/0.00", "0.025 us, phi1", "each cycle"
   "xdut.xi1.xota.xms1p", "pmos", "2/0.5", "vdb +2.17/0.67 vsb +1.98/0.78 vgd +0.76/0.00 vgb +0.63/0.60 vgs +0.58/0.00", "0.009 us, gap", "static"
   "xdut.xi1.xota.xms2n", "nmos", "2/0.6", "vgb +0.64/0.60 vdb +0.56/0.00 vsb +0.41/0.00 vgd +0.06/0.00 vgs +0.06/0.00", "1.753 us, phi1", "each cycle"
   "xdut.xi1.xota.xms3n", "nmos", "1/0.6", "vdb +1.99/0.04 vgb +0.64/0.60 vgd +0.58/0.00", "0.025 us, phi1", "each cycle"
   "xdut.xi1.xota.xms3p", "pmos", "2/0.5", "vdb +2.17/0.67 vgd +0.78/0.00 vgb +0.63/0.60 vsb +0.50/0.50", "0.009 us, gap", "static"
   "xdut.xi1.xota.xms4n", "nmos", "2/0.6", "vgb +0.64/0.60 vdb +0.56/0.00", "19.500 us, phi2", "each cycle"
   "xdut.xi1.xota.xms5n", "nmos", "1/0.6", "vsb +1.94/0.18 vdb +1.93/0.07 vgb +0.64/0.60", "0.029 us, phi1", "each cycle"
   "xdut.xi1.xota.xms5p", "pmos", "2/0.5", "vdb +2.09/0.64 vsb +1.60/0.67 vgd +0.68/0.00 vgb +0.63/0.60 vgs +0.54/0.00", "0.009 us, gap", "static"
   "xdut.xi1.xota.xms6n", "nmos", "2/0.6", "vgb +0.64/0.60 vdb +0.57/0.00 vsb +0.41/0.00 vgs +0.06/0.00 vgd +0.06/0.00", "1.753 us, phi1", "each cycle"
   "xdut.xi1.xota.xms7n", "nmos", "1/0.6", "vdb +1.93/0.07 vgb +0.64/0.60 vgd +0.53/0.00", "0.030 us, phi1", "each cycle"
   "xdut.xi1.xota.xms7p", "pmos", "2/0.5", "vdb +2.09/0.64 vgd +0.70/0.00 vgb +0.63/0.60 vsb +0.50/0.50", "0.009 us, gap", "static"
   "xdut.xi1.xota.xms8n", "nmos", "2/0.6", "vgb +0.64/0.60 vdb +0.57/0.00", "19.500 us, phi2", "each cycle"
   "xdut.xi1.xota.xmtc", "nmos", "110/2", "vdb +0.73/0.00", "0.028 us, phi1", "start-up"
   "xdut.xi1.xsda1.xmn", "nmos", "6/0.6", "vgb +0.66/0.60 vdb +0.64/0.00", "4.752 us, phi1", "each cycle"
   "xdut.xi1.xsda1.xmp", "pmos", "16/0.5", "vdb +1.76/0.50 vgb +0.61/0.60 vsb +0.50/0.50 vgd +0.19/0.00", "0.009 us, gap", "static"
   "xdut.xi1.xsda2.xmn", "nmos", "6/0.6", "vsb +1.67/0.00 vgb +0.64/0.60 vdb +0.64/0.00 vgs +0.27/0.00", "0.029 us, phi1", "edges"
   "xdut.xi1.xsda2.xmp", "pmos", "16/0.5", "vdb +1.76/0.50 vsb +1.53/0.50 vgb +0.63/0.60 vgd +0.36/0.00", "0.009 us, gap", "static"
   "xdut.xi1.xsfa1.xmn", "nmos", "6/0.6", "vgb +0.66/0.60 vdb +0.60/0.00", "4.752 us, phi1", "each cycle"
   "xdut.xi1.xsfa1.xmp", "pmos", "16/0.5", "vdb +1.84/0.50 vgb +0.61/0.60 vsb +0.50/0.50 vgd +0.33/0.00", "0.009 us, gap", "static"
   "xdut.xi1.xsfa2.xmn", "nmos", "6/0.6", "vsb +1.67/0.00 vgb +0.64/0.60 vdb +0.60/0.00 vgs +0.27/0.00", "0.029 us, phi1", "edges"
   "xdut.xi1.xsfa2.xmp", "pmos", "16/0.5", "vdb +1.84/0.50 vsb +1.53/0.50 vgb +0.63/0.60 vgd +0.44/0.00", "0.009 us, gap", "static"
   "xdut.xi1.xsfb1.xmn", "nmos", "6/0.6", "vsb +1.73/0.11 vdb +1.72/0.27 vgb +0.64/0.60 vgd +0.15/0.00 vgs +0.13/0.00", "0.042 us, phi1", "each cycle"
   "xdut.xi1.xsfb1.xmp", "pmos", "16/0.5", "vdb +2.04/0.89 vsb +1.79/0.90 vgd +0.64/0.00 vgb +0.63/0.60 vgs +0.39/0.00", "0.760 us, gap", "static"
   "xdut.xi1.xsfb2.xmn", "nmos", "6/0.6", "vsb +1.94/0.31 vdb +1.72/0.27 vgb +0.64/0.60 vgs +0.54/0.00 vgd +0.32/0.00", "0.030 us, phi1", "each cycle"
   "xdut.xi1.xsfb2.xmp", "pmos", "16/0.5", "vdb +2.04/0.89 vsb +1.74/0.69 vgb +0.63/0.60 vgd +0.52/0.00 vgs +0.12/0.00", "0.760 us, gap", "static"
   "xdut.xi2.xota.xm1", "nmos", "200/0.6", "vdb +2.00/1.63 vds +0.27/0.00", "0.004 us, gap", "static"
   "xdut.xi2.xota.xm2", "nmos", "200/0.6", "vdb +2.00/1.63 vds +0.27/0.00", "0.004 us, gap", "static"
   "xdut.xi2.xota.xmd2", "nmos", "1/0.6", "vgb +0.61/0.60 vsb +0.35/0.00 vdb +0.35/0.00 vgs +0.23/0.00 vgd +0.23/0.00", "0.009 us, gap", "each cycle"
   "xdut.xi2.xota.xmd6", "nmos", "1/0.6", "vgb +0.61/0.60 vsb +0.35/0.00 vdb +0.35/0.00 vgs +0.23/0.00 vgd +0.23/0.00", "0.009 us, gap", "each cycle"
   "xdut.xi2.xota.xmnc1", "nmos", "35/2", "vdb +1.94/0.31 vds +0.50/0.00", "0.030 us, phi1", "each cycle"
   "xdut.xi2.xota.xmnc2", "nmos", "35/2", "vdb +1.73/0.11 vds +0.19/0.00", "0.042 us, phi1", "each cycle"
   "xdut.xi2.xota.xmp1", "pmos", "180/0.6", "vgs +0.28/0.00 vgb +0.28/0.00", "0.000 us, gap", "start-up"
   "xdut.xi2.xota.xmp2", "pmos", "180/0.6", "vgs +0.28/0.00 vgb +0.28/0.00 vdb +0.12/0.00", "0.000 us, gap", "start-up"
   "xdut.xi2.xota.xmpc1", "pmos", "70/0.6", "vdb +1.74/0.69 vds +0.13/0.00", "0.000 us, gap", "static"
   "xdut.xi2.xota.xmpc2", "pmos", "70/0.6", "vdb +1.79/0.90 vds +0.14/0.00 vsb +0.12/0.00", "0.772 us, phi2", "static"
   "xdut.xi2.xota.xms1n", "nmos", "1/0.6", "vsb +1.73/0.11 vdb +1.73/0.00 vgb +0.64/0.60 vgs +0.13/0.00 vgd +0.13/0.00", "0.042 us, phi1", "each cycle"
   "xdut.xi2.xota.xms1p", "pmos", "2/0.5", "vdb +2.34/0.89 vsb +1.79/0.90 vgd +0.94/0.00 vgb +0.63/0.60 vgs +0.39/0.00", "0.760 us, gap", "static"
   "xdut.xi2.xota.xms2n", "nmos", "2/0.6", "vgb +0.64/0.60 vdb +0.56/0.00 vsb +0.35/0.00", "1.753 us, phi1", "each cycle"
   "xdut.xi2.xota.xms3n", "nmos", "1/0.6", "vdb +1.73/0.00 vgb +0.64/0.60 vgd +0.33/0.00", "0.042 us, phi1", "each cycle"
   "xdut.xi2.xota.xms3p", "pmos", "2/0.5", "vdb +2.34/0.89 vgd +0.81/0.00 vgb +0.63/0.60 vsb +0.50/0.50", "0.760 us, gap", "static"
   "xdut.xi2.xota.xms4n", "nmos", "2/0.6", "vgb +0.64/0.60 vdb +0.56/0.00", "19.500 us, phi2", "each cycle"
   "xdut.xi2.xota.xms5n", "nmos", "1/0.6", "vdb +1.94/0.29 vsb +1.94/0.31 vgb +0.64/0.60", "0.030 us, phi1", "each cycle"
   "xdut.xi2.xota.xms5p", "pmos", "2/0.5", "vdb +2.14/0.58 vsb +1.74/0.69 vgd +0.73/0.00 vgb +0.63/0.60 vgs +0.54/0.00", "0.009 us, gap", "static"
   "xdut.xi2.xota.xms6n", "nmos", "2/0.6", "vgb +0.64/0.60 vdb +0.56/0.00 vsb +0.35/0.00", "1.753 us, phi1", "each cycle"
   "xdut.xi2.xota.xms7n", "nmos", "1/0.6", "vdb +1.94/0.29 vgb +0.64/0.60 vgd +0.54/0.00", "0.030 us, phi1", "each cycle"
   "xdut.xi2.xota.xms7p", "pmos", "2/0.5", "vdb +2.14/0.58 vgd +0.75/0.00 vgb +0.63/0.60 vsb +0.50/0.50", "0.009 us, gap", "static"
   "xdut.xi2.xota.xms8n", "nmos", "2/0.6", "vgb +0.64/0.60 vdb +0.56/0.00", "19.500 us, phi2", "each cycle"
   "xdut.xi2.xsna1.xmn", "nmos", "6/0.6", "vgb +0.65/0.60 vdb +0.35/0.00", "7.002 us, phi2", "each cycle"
   "xdut.xi2.xsna1.xmp", "pmos", "16/0.5", "vdb +2.19/0.52 vgd +0.78/0.00 vgb +0.62/0.60 vsb +0.50/0.50", "0.010 us, gap", "static"
   "xdut.xi2.xsna2.xmn", "nmos", "6/0.6", "vgb +0.64/0.60 vdb +0.35/0.00 vsb +0.35/0.00", "1.753 us, phi1", "each cycle"
   "xdut.xi2.xsna2.xmp", "pmos", "16/0.5", "vdb +2.19/0.52 vsb +1.60/0.52 vgb +0.63/0.60 vgd +0.42/0.00", "0.010 us, gap", "static"
   "xdut.xi2.xsnb1.xmn", "nmos", "6/0.6", "vsb +1.98/0.10 vgb +0.64/0.60 vgs +0.58/0.00 vdb +0.35/0.06 vgd +0.23/0.00", "0.025 us, phi1", "each cycle"
   "xdut.xi2.xsnb1.xmp", "pmos", "16/0.5", "vdb +2.19/0.71 vsb +1.98/0.78 vgd +0.79/0.00 vgb +0.63/0.60 vgs +0.58/0.00", "0.010 us, gap", "static"
   "xdut.xi2.xsnb2.xmn", "nmos", "6/0.6", "vgb +0.64/0.60 vdb +0.35/0.06", "1.753 us, phi1", "each cycle"
   "xdut.xi2.xsnb2.xmp", "pmos", "16/0.5", "vdb +2.19/0.71 vgb +0.63/0.60 vsb +0.50/0.50 vgd +0.43/0.00", "0.010 us, gap", "static"
   "xdut.xi2.xspa1.xmn", "nmos", "6/0.6", "vgb +0.65/0.60 vdb +0.41/0.00", "7.002 us, phi2", "each cycle"
   "xdut.xi2.xspa1.xmp", "pmos", "16/0.5", "vdb +1.98/0.52 vgb +0.62/0.60 vgd +0.58/0.00 vsb +0.50/0.50", "0.010 us, gap", "static"
   "xdut.xi2.xspa2.xmn", "nmos", "6/0.6", "vgb +0.64/0.60 vsb +0.42/0.00 vdb +0.41/0.00", "1.753 us, phi1", "each cycle"
   "xdut.xi2.xspa2.xmp", "pmos", "16/0.5", "vdb +1.98/0.52 vsb +1.60/0.52 vgb +0.63/0.60 vgd +0.20/0.00", "0.010 us, gap", "static"
   "xdut.xi2.xspb1.xmn", "nmos", "6/0.6", "vsb +1.94/0.18 vgb +0.64/0.60 vgs +0.54/0.00 vdb +0.43/0.06", "0.029 us, phi1", "each cycle"
   "xdut.xi2.xspb1.xmp", "pmos", "16/0.5", "vdb +1.94/0.65 vsb +1.60/0.67 vgb +0.63/0.60 vgd +0.55/0.00", "0.010 us, gap", "static"
   "xdut.xi2.xspb2.xmn", "nmos", "6/0.6", "vgb +0.64/0.60 vdb +0.43/0.06", "1.753 us, phi1", "each cycle"
   "xdut.xi2.xspb2.xmp", "pmos", "16/0.5", "vdb +1.94/0.65 vgb +0.63/0.60 vsb +0.50/0.50 vgd +0.17/0.00", "0.010 us, gap", "static"
   "xdut.xin.xmdnra", "nmos", "6/0.6", "vgb +0.61/0.60 vsb +0.37/0.00 vdb +0.37/0.00 vgs +0.00/0.00 vgd +0.00/0.00", "0.009 us, gap", "each cycle"
   "xdut.xin.xmdnrb", "nmos", "6/0.6", "vgb +0.61/0.60", "0.009 us, gap", "each cycle"
   "xdut.xin.xmdnta", "nmos", "15/0.6", "vgb +0.61/0.60 vsb +0.37/0.00 vdb +0.37/0.00", "0.001 us, gap", "each cycle"
   "xdut.xin.xmdntb", "nmos", "15/0.6", "vsb +1.67/0.00 vdb +1.67/0.00 vgb +0.61/0.60", "0.029 us, phi1", "edges"
   "xdut.xin.xmdpra", "pmos", "16/0.5", "vsb +1.42/0.50 vdb +1.42/0.50 vgb +0.62/0.60", "0.000 us, gap", "static"
   "xdut.xin.xmdprb", "pmos", "16/0.5", "vgb +0.62/0.60 vsb +0.50/0.50 vdb +0.50/0.50", "2.010 us, gap", "each cycle"
   "xdut.xin.xmdpta", "pmos", "40/0.5", "vsb +1.42/0.50 vdb +1.42/0.50 vgb +0.63/0.60", "0.000 us, gap", "static"
   "xdut.xin.xmdptb", "pmos", "40/0.5", "vsb +1.53/0.50 vdb +1.53/0.50 vgb +0.63/0.60 vgs +0.27/0.00 vgd +0.27/0.00", "0.000 us, gap", "static"
   "xdut.xin.xmna1", "nmos", "2/0.6", "vdb +0.93/0.00 vgd +0.63/0.60 vgs +0.61/0.60 vgb +0.61/0.60 vsb +0.43/0.00", "0.000 us, phi1", "start-up"
   "xdut.xin.xmna2", "nmos", "2/0.6", "vdb +2.02/2.00 vgd +0.61/0.60 vds +0.57/0.56", "0.001 us, gap", "static"
   "xdut.xin.xmna3", "nmos", "2/0.6", "vdb +2.02/2.00 vsb +1.34/1.34 vgb +0.61/0.60", "0.001 us, gap", "static"
   "xdut.xin.xmnb1", "nmos", "2/0.6", "vgd +0.61/0.60 vgs +0.60/0.60 vgb +0.60/0.60 vdb +0.43/0.00", "19.000 us, gap", "static"
   "xdut.xin.xmnb3", "nmos", "2/0.6", "vdb +1.34/1.34", "21.500 us, gap", "static"
   "xdut.xin.xmnc1", "nmos", "6/0.6", "vdb +0.43/0.00 vsb +0.37/0.00", "0.000 us, phi1", "start-up"
   "xdut.xin.xmnc2", "nmos", "6/0.6", "vgb +0.61/0.60 vdb +0.43/0.00", "0.001 us, gap", "static"
   "xdut.xin.xmne1", "nmos", "12/0.6", "vsb +0.37/0.00", "0.000 us, phi1", "edges"
   "xdut.xin.xmne2", "nmos", "6/0.6", "vgb +0.61/0.60 vgd +0.04/0.00", "5.503 us, phi2", "static"
   "xdut.xin.xmnf1", "nmos", "12/0.6", "vgb +0.61/0.60 vsb +0.37/0.00", "5.503 us, phi2", "static"
   "xdut.xin.xmnh1", "nmos", "6/0.6", "vsb +0.37/0.00", "0.000 us, phi1", "edges"
   "xdut.xin.xmnh2", "nmos", "6/0.6", "vgb +0.61/0.60", "0.001 us, gap", "static"
   "xdut.xin.xmni1", "nmos", "1/0.6", "vdb +2.02/2.00 vds +0.62/0.60 vgd +0.61/0.60", "5.503 us, phi2", "static"
   "xdut.xin.xmni2", "nmos", "1/0.6", "vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.60/0.60", "0.001 us, gap", "static"
   "xdut.xin.xmni3", "nmos", "1/0.6", "vgs +0.62/0.60 vgb +0.62/0.60 vgd +0.60/0.60", "0.001 us, gap", "static"
   "xdut.xin.xmno1", "nmos", "1/0.6", "vgs +0.62/0.60 vgb +0.62/0.60 vgd +0.60/0.60 vdb +0.18/0.00", "5.503 us, phi2", "static"
   "xdut.xin.xmno2", "nmos", "1/0.6", "vdb +0.18/0.00", "0.000 us, gap", "start-up"
   "xdut.xin.xmnoi", "nmos", "1/0.6", "vdb +2.02/2.00 vds +0.61/0.60 vgd +0.60/0.60", "5.503 us, phi2", "static"
   "xdut.xin.xmnp1", "nmos", "12/0.6", "vgb +0.62/0.60 vsb +0.37/0.00 vdb +0.15/0.00", "5.503 us, phi2", "static"
   "xdut.xin.xmnp2", "nmos", "12/0.6", "vsb +0.37/0.00 vdb +0.13/0.00", "0.000 us, phi1", "edges"
   "xdut.xin.xmnp3", "nmos", "12/0.6", "vsb +0.37/0.00", "0.000 us, phi1", "edges"
   "xdut.xin.xmnq1", "nmos", "6/0.6", "vdb +0.15/0.00", "0.000 us, phi1", "start-up"
   "xdut.xin.xmnq2", "nmos", "6/0.6", "vgb +0.61/0.60 vdb +0.13/0.00", "0.001 us, gap", "static"
   "xdut.xin.xmnq3", "nmos", "6/0.6", "vgb +0.62/0.60", "0.001 us, gap", "static"
   "xdut.xin.xmnr", "nmos", "12/0.6", "vgb +0.64/0.60 vdb +0.37/0.00", "1.753 us, phi1", "each cycle"
   "xdut.xin.xmns0", "nmos", "1/0.6", "vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.60/0.60", "0.000 us, phi1", "static"
   "xdut.xin.xmns1", "nmos", "1/0.6", "vdb +2.00/2.00 vgd +0.60/0.60 vds +0.60/0.60", "14.500 us, phi2", "static"
   "xdut.xin.xmnt", "nmos", "30/0.6", "vsb +1.67/0.00 vgb +0.64/0.60 vdb +0.37/0.00 vgs +0.27/0.00", "0.029 us, phi1", "edges"
   "xdut.xin.xmnt0", "nmos", "1/0.6", "vdb +2.01/2.00 vgd +0.61/0.60 vds +0.61/0.60", "0.001 us, gap", "static"
   "xdut.xin.xmnt1", "nmos", "1/0.6", "vgs +0.61/0.60 vgb +0.61/0.60 vgd +0.60/0.60", "0.001 us, gap", "static"
   "xdut.xin.xmpa1", "pmos", "2.5/0.5", "vdb +2.03/2.00 vgd +0.63/0.60 vds +0.63/0.60", "20.500 us, gap", "static"
   "xdut.xin.xmpa2", "pmos", "2.5/0.5", "vdb +0.93/0.00 vgd +0.61/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "0.000 us, gap", "start-up"
   "xdut.xin.xmpa3", "pmos", "2.5/0.5", "vdb +0.84/0.00", "0.000 us, gap", "start-up"
   "xdut.xin.xmpb1", "pmos", "2.5/0.5", "vdb +2.03/2.00 vds +0.63/0.60 vgd +0.63/0.60", "20.500 us, gap", "static"
   "xdut.xin.xmpb2", "pmos", "2.5/0.5", "vdb +0.93/0.00 vgd +0.61/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "0.000 us, gap", "start-up"
   "xdut.xin.xmpb3", "pmos", "2.5/0.5", "vdb +0.84/0.00 vgd +0.62/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "0.000 us, gap", "start-up"
   "xdut.xin.xmpc1", "pmos", "16/0.5", "vsb +1.42/0.50 vdb +1.31/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmpc2", "pmos", "16/0.5", "vdb +1.31/0.50 vgb +0.60/0.60 vsb +0.50/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmpe1", "pmos", "32/0.5", "vdb +1.99/0.50 vsb +1.42/0.50 vgd +0.04/0.00", "0.000 us, gap", "static"
   "xdut.xin.xmpe2", "pmos", "16/0.5", "vdb +1.99/0.50 vgb +0.62/0.60 vsb +0.50/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmpf1", "pmos", "32/0.5", "vsb +1.42/0.50 vdb +0.93/0.50 vgb +0.62/0.60", "0.000 us, gap", "static"
   "xdut.xin.xmpf2", "pmos", "16/0.5", "vdb +0.93/0.50 vsb +0.50/0.50", "0.001 us, gap", "static"
   "xdut.xin.xmph1", "pmos", "16/0.5", "vdb +1.89/0.50 vsb +1.42/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmph2", "pmos", "16/0.5", "vdb +1.89/0.50 vgb +0.60/0.60 vsb +0.50/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmpi1", "pmos", "2.5/0.5", "vdb +1.30/0.00 vgs +0.63/0.60 vgb +0.63/0.60 vgd +0.61/0.60", "0.000 us, gap", "start-up"
   "xdut.xin.xmpi2", "pmos", "2.5/0.5", "vdb +2.00/2.00 vds +0.60/0.60 vgd +0.60/0.60", "4.504 us, gap", "static"
   "xdut.xin.xmpi3", "pmos", "2.5/0.5", "vdb +2.00/2.00 vds +0.60/0.60 vgd +0.60/0.60", "4.504 us, phi2", "static"
   "xdut.xin.xmpo1", "pmos", "5/0.5", "vdb +2.02/2.00 vds +0.62/0.60 vgd +0.60/0.60", "12.000 us, gap", "static"
   "xdut.xin.xmpo2", "pmos", "5/0.5", "vgs +0.60/0.60 vgd +0.60/0.60 vgb +0.60/0.60", "4.504 us, gap", "static"
   "xdut.xin.xmpoi", "pmos", "2.5/0.5", "vdb +1.32/0.00 vgs +0.62/0.60 vgb +0.62/0.60 vgd +0.60/0.60", "0.000 us, gap", "start-up"
   "xdut.xin.xmpp1", "pmos", "32/0.5", "vdb +1.48/0.50 vsb +1.42/0.50 vgb +0.63/0.60", "0.000 us, gap", "static"
   "xdut.xin.xmpp2", "pmos", "32/0.5", "vdb +1.49/0.50 vsb +1.42/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmpp3", "pmos", "32/0.5", "vdb +1.83/0.50 vsb +1.42/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmpq1", "pmos", "16/0.5", "vdb +1.48/0.50 vsb +0.50/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmpq2", "pmos", "16/0.5", "vdb +1.49/0.50 vgb +0.60/0.60 vsb +0.50/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmpq3", "pmos", "16/0.5", "vdb +1.83/0.50 vgb +0.60/0.60 vsb +0.50/0.50", "0.000 us, gap", "static"
   "xdut.xin.xmpr", "pmos", "32/0.5", "vdb +1.42/0.50 vgb +0.63/0.60 vsb +0.50/0.50 vgd +0.00/0.00", "0.000 us, gap", "static"
   "xdut.xin.xmps0", "pmos", "2.5/0.5", "vdb +2.00/2.00 vgd +0.60/0.60 vds +0.60/0.60", "0.001 us, gap", "static"
   "xdut.xin.xmps1", "pmos", "2.5/0.5", "vdb +1.28/0.00 vgd +0.60/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "0.000 us, gap", "start-up"
   "xdut.xin.xmpt", "pmos", "80/0.5", "vsb +1.53/0.50 vdb +1.42/0.50 vgb +0.63/0.60", "0.000 us, gap", "static"
   "xdut.xin.xmpt0", "pmos", "2.5/0.5", "vdb +0.96/0.00 vgd +0.61/0.60 vgs +0.60/0.60 vgb +0.60/0.60", "0.000 us, gap", "start-up"
   "xdut.xin.xmpt1", "pmos", "2.5/0.5", "vdb +2.00/2.00 vds +0.60/0.60 vgd +0.60/0.60", "19.500 us, phi2", "static"
   "xdut.xlsb.xmnd", "nmos", "1/0.6", "vgs +0.66/0.60 vgb +0.66/0.60 vgd +0.62/0.60", "4.011 us, phi1", "each cycle"
   "xdut.xlsb.xmni", "nmos", "1/0.6", "vdb +2.06/2.00 vds +0.66/0.60 vgs +0.65/0.60 vgb +0.65/0.60 vgd +0.65/0.60", "4.011 us, phi1", "each cycle"
   "xdut.xlsb.xmnu", "nmos", "2/0.6", "vgb +0.65/0.60", "11.510 us, gap", "each cycle"
   "xdut.xlsb.xmpi", "pmos", "2.5/0.5", "vdb +2.05/2.00 vds +0.65/0.60 vgd +0.65/0.60 vgs +0.63/0.60 vgb +0.63/0.60", "0.010 us, phi1", "each cycle"
   "xdut.xlsc.xmnd", "nmos", "1/0.6", "vgs +0.70/0.60 vgb +0.70/0.60 vgd +0.63/0.60", "3.260 us, gap", "each cycle"
   "xdut.xlsc.xmni", "nmos", "1/0.6", "vdb +2.10/2.00 vds +0.70/0.60 vgs +0.64/0.60 vgb +0.64/0.60 vgd +0.64/0.60", "3.260 us, gap", "each cycle"
   "xdut.xlsc.xmnu", "nmos", "2/0.6", "vgb +0.64/0.60", "19.500 us, phi2", "each cycle"
   "xdut.xlsc.xmpi", "pmos", "2.5/0.5", "vdb +2.06/2.00 vds +0.66/0.60 vgd +0.64/0.60 vgs +0.63/0.60 vgb +0.63/0.60", "11.500 us, phi2", "each cycle"
   "xdut.xreg.xmnm", "nmos", "1/0.6", "vdb +2.15/2.00 vgs +0.91/0.60 vgb +0.91/0.60 vgd +0.91/0.60 vds +0.75/0.60", "1.753 us, phi1", "each cycle"
   "xdut.xreg.xmnmf1", "nmos", "0.5/0.6", "vdb +1.31/1.25 vgs +0.75/0.60 vgb +0.75/0.60 vgd +0.74/0.60", "3.253 us, phi1", "each cycle"
   "xdut.xreg.xmnmf2", "nmos", "0.5/0.6", "vdb +2.31/2.00 vsb +1.31/1.25 vds +0.85/0.00 vgd +0.70/0.60 vgs +0.65/0.60 vgb +0.61/0.60", "11.000 us, phi2", "each cycle"
   "xdut.xreg.xmnqb", "nmos", "2/0.6", "vdb +2.05/2.00 vgs +0.65/0.60 vgb +0.65/0.60 vgd +0.65/0.60 vds +0.65/0.60", "4.011 us, phi1", "each cycle"
   "xdut.xreg.xmns", "nmos", "2/0.6", "vdb +2.05/2.00 vgs +0.91/0.60 vgb +0.91/0.60 vgd +0.91/0.60 vds +0.65/0.60", "11.510 us, gap", "each cycle"
   "xdut.xreg.xmnsf1", "nmos", "0.5/0.6", "vdb +1.33/1.32 vgd +0.66/0.60 vgs +0.65/0.60 vgb +0.65/0.60", "11.010 us, gap", "each cycle"
   "xdut.xreg.xmnsf2", "nmos", "0.5/0.6", "vdb +2.31/2.00 vsb +1.33/1.32 vds +0.85/0.65 vgd +0.70/0.60 vgs +0.64/0.60 vgb +0.61/0.60", "1.753 us, phi1", "each cycle"
   "xdut.xreg.xmntm", "nmos", "1/0.6", "vsb +2.31/2.00 vdb +2.17/2.00 vgd +0.75/0.60 vgs +0.65/0.60 vgb +0.64/0.60 vds +0.62/0.00", "11.000 us, phi2", "each cycle"
   "xdut.xreg.xmnts", "nmos", "1/0.6", "vsb +2.31/2.00 vdb +2.15/2.00 vgd +0.69/0.60 vgb +0.64/0.60 vds +0.62/0.60 vgs +0.61/0.60", "1.753 us, phi1", "each cycle"
   "xdut.xreg.xmpm", "pmos", "2.5/0.5", "vdb +2.10/2.00 vgd +0.91/0.60 vgs +0.79/0.60 vgb +0.79/0.60 vds +0.70/0.60", "13.250 us, gap", "each cycle"
   "xdut.xreg.xmpmf1", "pmos", "1/0.5", "vdb +1.11/1.01 vgs +0.70/0.60 vgb +0.70/0.60 vgd +0.69/0.60", "18.760 us, gap", "each cycle"
   "xdut.xreg.xmpmf2", "pmos", "1/0.5", "vdb +2.19/2.00 vsb +1.11/1.01 vds +0.89/0.61 vgd +0.65/0.60 vgs +0.63/0.60 vgb +0.63/0.60", "8.260 us, gap", "each cycle"
   "xdut.xreg.xmpqb", "pmos", "5/0.5", "vdb +2.04/2.00 vgd +0.65/0.60 vds +0.64/0.60 vgs +0.63/0.60 vgb +0.63/0.60", "11.510 us, phi1", "each cycle"
   "xdut.xreg.xmps", "pmos", "5/0.5", "vdb +2.03/2.00 vgd +0.91/0.60 vgs +0.73/0.60 vgb +0.73/0.60 vds +0.63/0.60", "11.010 us, gap", "each cycle"
   "xdut.xreg.xmpsf1", "pmos", "1/0.5", "vdb +1.01/0.97 vgd +0.70/0.60 vgs +0.63/0.60 vgb +0.63/0.60", "3.510 us, gap", "each cycle"
   "xdut.xreg.xmpsf2", "pmos", "1/0.5", "vdb +2.13/2.00 vsb +1.01/0.97 vds +0.83/0.61 vgb +0.62/0.60 vgd +0.61/0.60 vgs +0.61/0.60", "13.250 us, gap", "each cycle"
   "xdut.xreg.xmptm", "pmos", "2.5/0.5", "vsb +2.19/2.00 vdb +2.11/2.00 vgd +0.71/0.60 vgs +0.70/0.60 vgb +0.63/0.60 vds +0.62/0.00", "8.260 us, gap", "each cycle"
   "xdut.xreg.xmpts", "pmos", "2.5/0.5", "vsb +2.13/2.00 vdb +2.10/2.00 vgs +0.70/0.60 vgd +0.67/0.60 vgb +0.63/0.60 vds +0.62/0.60", "13.250 us, gap", "each cycle"
