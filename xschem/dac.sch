v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
dac.sch  one-bit reference switching of the DAC plate
----------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=qb}
C {ipin.sym} -300 -170 0 0 {name=p3 lab=ph1}
C {ipin.sym} -300 -140 0 0 {name=p11 lab=ph1b}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=ph2}
C {ipin.sym} -300 -80 0 0 {name=p12 lab=ph2b}
C {iopin.sym} -300 -50 0 0 {name=p5 lab=vrefp}
C {iopin.sym} -300 -20 0 0 {name=p6 lab=vrefn}
C {iopin.sym} -300 10 0 0 {name=p7 lab=vcm}
C {iopin.sym} -300 40 0 0 {name=p8 lab=top}
C {iopin.sym} -300 70 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p10 lab=vss}
T {The bit selects the reference and the phase connects it, in series, so no
gate stands between the phase lines and the plate. The bit changes in ph1,
while the phase devices are open.} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPQ l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vrefp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=np}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=qb}
T {vrefp = 2.5 V needs only a PMOS} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPPH l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=np}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=top}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=ph2b}
T {twice the width, as two in series} 380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNQ l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=nn}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=vrefn}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=qb}
T {vrefn = 0.5 V needs only an NMOS} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MNPH l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=top}
C {lab_pin.sym} 320 230 0 1 {name=l14 lab=nn}
C {lab_pin.sym} 320 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=ph2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNCM l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=top}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=vcm}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=ph1}
T {same arms as swtg} 680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPCM l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 920 30 0 1 {name=l22 lab=top}
C {lab_pin.sym} 920 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=ph1b}
C {capa.sym} 0 400 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 370 0 1 {name=lc0a lab=np}
C {lab_pin.sym} 0 430 0 1 {name=lc0b lab=vss}
C {capa.sym} 300 400 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 300 370 0 1 {name=lc1a lab=nn}
C {lab_pin.sym} 300 430 0 1 {name=lc1b lab=vss}
C {capa.sym} 600 400 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 370 0 1 {name=lc2a lab=top}
C {lab_pin.sym} 600 430 0 1 {name=lc2b lab=vss}
