v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
swtg.sch  transmission gate with half-size dummies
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
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MDNA l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=a}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=enb}
T {half-size dummy, a side} 680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MDPA l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=a}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MDNB l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l17 lab=b}
C {lab_pin.sym} 320 230 0 1 {name=l18 lab=b}
C {lab_pin.sym} 320 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l20 lab=enb}
T {half-size dummy, b side} 380 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MDPB l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=b}
C {lab_pin.sym} 620 230 0 1 {name=l22 lab=b}
C {lab_pin.sym} 620 200 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l24 lab=en}
