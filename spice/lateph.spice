* ----------------------------------------------------------------------
* lateph.spice  late sample phases of integrator 2
* ----------------------------------------------------------------------
* When ph2e falls, the summing node of integrator 1 still carries the
* sense-node voltage and the kicks of the switches that open there, and
* v1n reaches the value that the charge of C_I1 sets some OTA time
* constants later. ph2le and ph2l are ph2e with its fall delayed into the
* non-overlap gap, so that integrator 2's positive half takes v1n there,
* after that relaxation and before ph1 rises. The RC is the clock
* generator's kit resistor on a smaller cap_cmim, so the sample tracks the
* gap over the corners.
.subckt lateph ph2e ph2l ph2lb ph2le ph2leb vdd vss

* delay of the fall of ph2e: an inverter into a kit RC, which ph2e empties
* at once when it rises, then a long-channel inverter, as in the clock
* generator, whose output d is ph2e with its fall delayed
XMNI0  ab     ph2e   vss vss sg13_hv_nmos w=1u   l=0.6u ng=1
XMPI0  ab     ph2e   vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XR     ab     rd     vss rppd w=0.5e-6 l=155u m=1 b=0  ; about 88 kohm, as in the clock generator
XC     rd     vss    cap_cmim w=11u l=11u                ; about 0.7 of the clock generator's 13 um cap
XMNR   rd     ph2e   vss vss sg13_hv_nmos w=2u   l=0.6u ng=1
XMND   d      rd     vss vss sg13_hv_nmos w=1u   l=1u   ng=1
XMPD   d      rd     vdd vdd sg13_hv_pmos w=2u   l=1u   ng=1

* a chain of four inverters: ph2le falls first, ph2l one pair of stages
* later, so the vcm switch of the positive half opens before its v1n
* switch; each output drives one swtg gate
XMN1   ph2leb d      vss vss sg13_hv_nmos w=3u   l=0.6u ng=1
XMP1   ph2leb d      vdd vdd sg13_hv_pmos w=7.5u l=0.5u ng=1
XMN2   ph2le  ph2leb vss vss sg13_hv_nmos w=3u   l=0.6u ng=1
XMP2   ph2le  ph2leb vdd vdd sg13_hv_pmos w=7.5u l=0.5u ng=1
XMN3   ph2lb  ph2le  vss vss sg13_hv_nmos w=1u   l=1u   ng=1  ; slow stage, so ph2l falls about 1 ns after ph2le
XMP3   ph2lb  ph2le  vdd vdd sg13_hv_pmos w=2u   l=1u   ng=1
XMN4   ph2l   ph2lb  vss vss sg13_hv_nmos w=3u   l=0.6u ng=1
XMP4   ph2l   ph2lb  vdd vdd sg13_hv_pmos w=7.5u l=0.5u ng=1

* wire load estimates
CWD    d      vss 2f
.ends
