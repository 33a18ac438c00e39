v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
swtg.sch  CMOS transmission gate
----------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=en}
T {R_on 762 ohm at 1.5 V, ss_cold} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=a}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=enb}
T {PMOS sets mid-rail R_on with NMOS} 380 -20 0 0 0.2 0.2 {}
T {No dummies. Every switch of the integrators opens either after an early
phase has floated the plate it would inject into, or at a node held near
vcm, so its charge is a fixed offset that the fs/4 words reject. The
integrator bench gives the same settled levels without them.} 0 80 0 0 0.2 0.2 {}
