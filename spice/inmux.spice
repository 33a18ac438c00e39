* ----------------------------------------------------------------------
* inmux.spice  branch select and sense-node sampling
* ----------------------------------------------------------------------
.subckt inmux sns ref res excp excn xin sum sel0 sel1 test ph1e ph1eb ph2e ph2eb
+ vcms vcm vdd vss

* ======================================================================
* position decode
* ======================================================================

* input inverters
XMNS0  sel0b sel0  vss vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPS0  sel0b sel0  vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMNS1  sel1b sel1  vss vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPS1  sel1b sel1  vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMNT0  testb test  vss vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPT0  testb test  vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMNT1  testi testb vss vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPT1  testi testb vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1

* sensing, sel = 1
XMNA1  pos1b sel0  na1   vss sg13_hv_nmos w=2u   l=0.6u ng=1
XMNB1  na1   sel1b vss   vss sg13_hv_nmos w=2u   l=0.6u ng=1
XMPA1  pos1b sel0  vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMPB1  pos1b sel1b vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMNI1  pos1  pos1b vss   vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPI1  pos1  pos1b vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1

* reference, sel = 2
XMNA2  pos2b sel0b na2   vss sg13_hv_nmos w=2u   l=0.6u ng=1
XMNB2  na2   sel1  vss   vss sg13_hv_nmos w=2u   l=0.6u ng=1
XMPA2  pos2b sel0b vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMPB2  pos2b sel1  vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMNI2  pos2  pos2b vss   vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPI2  pos2  pos2b vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1

* resistor, sel = 3
XMNA3  pos3b sel0  na3   vss sg13_hv_nmos w=2u   l=0.6u ng=1
XMNB3  na3   sel1  vss   vss sg13_hv_nmos w=2u   l=0.6u ng=1
XMPA3  pos3b sel0  vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMPB3  pos3b sel1  vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMNI3  pos3  pos3b vss   vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPI3  pos3  pos3b vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1

* carrier cancellation in positions 1 and 2, dummy in 0 and 3
XMNO1  offb  pos1  vss   vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMNO2  offb  pos2  vss   vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPO1  offb  pos1  po    vdd sg13_hv_pmos w=5u   l=0.5u ng=1
XMPO2  po    pos2  vdd   vdd sg13_hv_pmos w=5u   l=0.5u ng=1
XMNOI  off   offb  vss   vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPOI  off   offb  vdd   vdd sg13_hv_pmos w=2.5u l=0.5u ng=1

* ======================================================================
* sense pins
* ======================================================================

* selected pin to xin
XMNP1  sns   pos1  xin   vss sg13_hv_nmos w=12u  l=0.6u ng=4  ; twice swtg, 300 ohm at tt
XMPP1  sns   pos1b xin   vdd sg13_hv_pmos w=32u  l=0.5u ng=8
XMNP2  ref   pos2  xin   vss sg13_hv_nmos w=12u  l=0.6u ng=4
XMPP2  ref   pos2b xin   vdd sg13_hv_pmos w=32u  l=0.5u ng=8
XMNP3  res   pos3  xin   vss sg13_hv_nmos w=12u  l=0.6u ng=4
XMPP3  res   pos3b xin   vdd sg13_hv_pmos w=32u  l=0.5u ng=8

* unselected pins to vcms
XMNQ1  sns   pos1b vcms  vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMPQ1  sns   pos1  vcms  vdd sg13_hv_pmos w=16u  l=0.5u ng=4
XMNQ2  ref   pos2b vcms  vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMPQ2  ref   pos2  vcms  vdd sg13_hv_pmos w=16u  l=0.5u ng=4
XMNQ3  res   pos3b vcms  vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMPQ3  res   pos3  vcms  vdd sg13_hv_pmos w=16u  l=0.5u ng=4

* ======================================================================
* switched capacitors on xin
* ======================================================================

* C_off, top on xoff, bottom on excn
XCOFF  xoff  excn  cap_off
XMNF1  xoff  off   xin   vss sg13_hv_nmos w=12u  l=0.6u ng=4  ; as the pin switch, so the carrier cancels in phase
XMPF1  xoff  offb  xin   vdd sg13_hv_pmos w=32u  l=0.5u ng=8
XMNF2  xoff  offb  vcms  vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMPF2  xoff  off   vcms  vdd sg13_hv_pmos w=16u  l=0.5u ng=4

* C_eq and the half-scale dummy, bottoms on vcm
* Both return to vcm, as the xin reset does, so the ripple that the
* unselected branches leave on vcms reaches no capacitor switched onto xin.
* The dummy joins xin whenever sel0 is low, in position 2 for the missing
* half of dC and in position 0, where it stands in for the pad and pin
* switches that no branch brings (0.33 pF at tt).
XCEQ   xeq   xhalf vcm   cap_eq
XMNE1  xeq   offb  xin   vss sg13_hv_nmos w=12u  l=0.6u ng=4  ; as XMNF1, so C_xin does not step with position
XMPE1  xeq   off   xin   vdd sg13_hv_pmos w=32u  l=0.5u ng=8
XMNE2  xeq   off   vcm   vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMPE2  xeq   offb  vcm   vdd sg13_hv_pmos w=16u  l=0.5u ng=4
XMNH1  xhalf sel0b xin   vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMPH1  xhalf sel0  xin   vdd sg13_hv_pmos w=16u  l=0.5u ng=4
XMNH2  xhalf sel0  vcm   vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMPH2  xhalf sel0b vcm   vdd sg13_hv_pmos w=16u  l=0.5u ng=4

* C_test, top on xtst, bottom on excp
XCTST  xtst  excp  cap_test
XMNC1  xtst  testi xin   vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMPC1  xtst  testb xin   vdd sg13_hv_pmos w=16u  l=0.5u ng=4
XMNC2  xtst  testb vcms  vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMPC2  xtst  testi vcms  vdd sg13_hv_pmos w=16u  l=0.5u ng=4

* ======================================================================
* xin sampling
* ======================================================================

* reset to vcm in ph1e: twice a swtg in one gate, with its half-size
* dummies. Reset and transfer both end on an early phase, so the window
* from the one fall to the other stays a quarter of the excitation period.
XMNR   xin   ph1e  vcm   vss sg13_hv_nmos w=12u  l=0.6u ng=4
XMPR   xin   ph1eb vcm   vdd sg13_hv_pmos w=32u  l=0.5u ng=8
XMDNRA xin   ph1eb xin   vss sg13_hv_nmos w=6u   l=0.6u ng=2  ; dummies take the channel charge
XMDPRA xin   ph1e  xin   vdd sg13_hv_pmos w=16u  l=0.5u ng=4
XMDNRB vcm   ph1eb vcm   vss sg13_hv_nmos w=6u   l=0.6u ng=2
XMDPRB vcm   ph1e  vcm   vdd sg13_hv_pmos w=16u  l=0.5u ng=4

* transfer to the summing node in ph2e: five swtg in one gate, 150 ohm at
* ss_cold; one wide device rather than five copies, so each iteration of a
* whole-circuit run evaluates six transistors instead of thirty. It opens at
* the fall of ph2e, with the other summing-node switches of integrator 1, so
* integrator 1's charge is fixed before integrator 2's v1n switch opens.
XMNT   xin   ph2e  sum   vss sg13_hv_nmos w=30u  l=0.6u ng=10
XMPT   xin   ph2eb sum   vdd sg13_hv_pmos w=80u  l=0.5u ng=20
XMDNTA xin   ph2eb xin   vss sg13_hv_nmos w=15u  l=0.6u ng=5
XMDPTA xin   ph2e  xin   vdd sg13_hv_pmos w=40u  l=0.5u ng=10
XMDNTB sum   ph2eb sum   vss sg13_hv_nmos w=15u  l=0.6u ng=5
XMDPTB sum   ph2e  sum   vdd sg13_hv_pmos w=40u  l=0.5u ng=10

* wire load estimates
CWX    xin   vss   50f
CWS    sum   vss   30f
.ends
