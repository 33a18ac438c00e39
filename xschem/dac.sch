v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
dac.sch  one-bit reference switching of the DAC plate
----------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=q}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=qb}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=ph1}
C {ipin.sym} -300 -125 0 0 {name=p11 lab=ph1b}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=ph2}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vrefp}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vrefn}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vcm}
C {iopin.sym} -300 10 0 0 {name=p8 lab=top}
C {iopin.sym} -300 40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 70 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNAP l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=gp}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=sp}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=ph2}
T {low while ph2 and q} 680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNBP l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=sp}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=q}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPAP l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=gp}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=ph2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPBP l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l22 lab=gp}
C {lab_pin.sym} 320 200 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNAN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=gnb}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=sn}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=ph2}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNBN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=sn}
C {lab_pin.sym} 920 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=qb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPAN l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=gnb}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=ph2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPBN l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l38 lab=gnb}
C {lab_pin.sym} 320 400 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l41 lab=gn}
C {lab_pin.sym} 620 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=gnb}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPN l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 920 430 0 1 {name=l46 lab=gn}
C {lab_pin.sym} 920 400 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l48 lab=gnb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPREF l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vrefp}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=top}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l52 lab=gp}
T {vrefp = 2.5 V needs only a PMOS} 80 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MNREF l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=top}
C {lab_pin.sym} 320 630 0 1 {name=l54 lab=vrefn}
C {lab_pin.sym} 320 600 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l56 lab=gn}
T {vrefn = 0.5 V needs only an NMOS} 380 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNCM l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l57 lab=top}
C {lab_pin.sym} 620 630 0 1 {name=l58 lab=vcm}
C {lab_pin.sym} 620 600 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l60 lab=ph1}
T {same arms as swtg} 680 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MPCM l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l61 lab=vcm}
C {lab_pin.sym} 920 630 0 1 {name=l62 lab=top}
C {lab_pin.sym} 920 600 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l64 lab=ph1b}
C {capa.sym} 0 800 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 770 0 1 {name=l65 lab=gp}
C {lab_pin.sym} 0 830 0 1 {name=l66 lab=vss}
C {capa.sym} 300 800 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 300 770 0 1 {name=l67 lab=gn}
C {lab_pin.sym} 300 830 0 1 {name=l68 lab=vss}
C {capa.sym} 600 800 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 770 0 1 {name=l69 lab=top}
C {lab_pin.sym} 600 830 0 1 {name=l70 lab=vss}
