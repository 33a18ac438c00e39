* ----------------------------------------------------------------------
* sensor.spice  bench supplies, clock, excitation and pads
* ----------------------------------------------------------------------
.param gx        = 0.5u
.param gn        = 0.2u
.param theta_deg = 25


* ======================================================================
* supplies and references
* ======================================================================
* Supply and references ramp together over 10.1 us from the fraction
* supply_start of their final value, which the bench sets: 0 for the startup
* bench, 1 for the others. A ramp from zero stops the whole-circuit run with
* "timestep too small" near 1 V of supply, so only the startup bench takes it.
Vvss   vss       0  0
Vvdd   vdd_src   0  pwl(0 {supply_start * vdd} 10.1u {vdd})
Rvdd   vdd_src   vdd   1
Vvddd  vddd_src  0  pwl(0 {supply_start * vddd} 10.1u {vddd})
Rvddd  vddd_src  vddd  1

Vvrefp vrefp_src 0  pwl(0 {supply_start * 2.5} 10.1u 2.5)
Rvrefp vrefp_src vrefp 50
Vvrefn vrefn_src 0  pwl(0 {supply_start * 0.5} 10.1u 0.5)
Rvrefn vrefn_src vrefn 50
Vvcm   vcm_src   0  pwl(0 {supply_start * 1.5} 10.1u 1.5)
Rvcm   vcm_src   vcm   50
Vvcms  vcms_src  0  pwl(0 {supply_start * 1.5} 10.1u 1.5)
Rvcms  vcms_src  vcms  50

* The decoupled nodes start where their sources start. From zero, the
* excitation would lift the sense pins above an uncharged vdd at t = 0,
* which stops ff_hot on its first step.
.ic v(vdd)={supply_start * vdd} v(vddd)={supply_start * vddd}
+   v(vrefp)={supply_start * 2.5} v(vrefn)={supply_start * 0.5}
+   v(vcm)={supply_start * 1.5} v(vcms)={supply_start * 1.5}

* board decoupling
Cvdd   vdd   vss   10n
Cvddd  vddd  vss   10n
Cvrefp vrefp vss   10n
Cvrefn vrefn vss   10n
Cvcm   vcm   vss   10n
Cvcms  vcms  vss   10n

* bias current into the pin
Iibias vdd ibias 10u
Ribias vdd ibias 10meg

* ======================================================================
* clock and excitation
* ======================================================================

* clk rises at t = 0, excitation at fs/4 locked to it
Vclk   clk_src   0  pulse(0 {vdd} 0 2n 2n 248n 500n)
Rclk   clk_src   clk   50

* Step marks on every clock edge, 0.5 ns apart on the 2 ns clock ramp and
* 2 ns apart from 10 ns to 24 ns after it, where the delay ramps of the
* clock generator and of integrator 2's late sample phases cross their gate
* thresholds. Each corner of these unconnected pulses is a breakpoint, so
* the step cannot grow across the start of a logic transition into a Newton
* failure, which stopped the decks at ss_cold.
Vmark0 mark0 0 pulse(0 1m 0.5n 0.5n 0.5n 0.5n 250n)
Rmark0 mark0 0 1meg
Vmark1 mark1 0 pulse(0 1m 10n 2n 2n 2n 250n)
Rmark1 mark1 0 1meg
Vmark2 mark2 0 pulse(0 1m 18n 2n 2n 2n 250n)
Rmark2 mark2 0 1meg

* Step marks 2 ns apart over the first 3 us, while the OTAs leave the state
* that uic gives them. An 8 ns step across an OTA output reaching its rail
* stopped a mismatch sample at tt 0.13 us into the run.
Vmarks marks 0 pulse(0 1m 0 2n 2n 2n 6n 500)
Rmarks marks 0 1meg

* The excitation ramps with the supplies, as its driver would, because a
* sine applied to an unpowered chip forward-biases the pin switches through
* the sensor capacitors. ngspice pastes a braced expression into a B-source
* as text, so each one sits in parentheses.
Bexcp  excp_src  0  V = (({supply_start}) + ({1 - supply_start}) * min(time / 10.1e-6, 1))
+                     * (1.5 + sin(3.14159265e6 * time + ({theta_deg * pi / 180})))
Rexcp  excp_src  excp  50
Bexcn  excn_src  0  V = (({supply_start}) + ({1 - supply_start}) * min(time / 10.1e-6, 1))
+                     * (1.5 - sin(3.14159265e6 * time + ({theta_deg * pi / 180})))
Rexcn  excn_src  excn  50
