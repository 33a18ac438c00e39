v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
lshift.sch  3.3 V to 1.2 V level shifter
----------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vddd}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNI l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPI l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNU l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=out}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=in}
T {NMOS pull-up, gate 1.9 V above vddd, passes full vddd} 680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MND l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=inb}
T {hv gate, swings to the full vdd} 980 -20 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 170 0 1 {name=l17 lab=inb}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=vss}
