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
voltage is reported with its peak, the level that it holds for at least
10 % of the 20 measured cycles, the time and clock phase of the peak and
its kind.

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
picoseconds, while the nodes charge from 0 V against full supplies (in
the bias cell, the input stage and the integrators), which a supply ramp
does not give.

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

No change is made here. The four below are local to one cell each, but
each moves the timing that the whole-circuit decks rely on, so each needs
its cell testbench and the tracking deck at ss_cold and ff_hot.

- The delay nodes of the clock generator (d1b, d2b) are driven by a
  deliberately weak inverter into about 0.1 pF of NOR inputs, and they dip
  to -0.93 V when the NOR cores switch, which also forward-biases the drain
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
  the full rail, but its drain-source voltage reaches 3.50 V at the reset
  edge (held at 2.39 V). A length of 0.6 um with the width scaled to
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

.. include:: soa_table.rst
