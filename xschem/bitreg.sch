v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
bitreg.sch  master-slave register for the DAC bit
----------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=ph1}
C {ipin.sym} -300 -155 0 0 {name=p8 lab=ph1b}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=ph2}
C {ipin.sym} -300 -125 0 0 {name=p9 lab=ph2b}
C {opin.sym} -300 -110 0 0 {name=p4 lab=q}
C {opin.sym} -300 -80 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNTM l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=d}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=m}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=ph2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPTM l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=m}
C {lab_pin.sym} 320 230 0 1 {name=l22 lab=d}
C {lab_pin.sym} 320 200 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=ph2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNM l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=mb}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=m}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPM l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l30 lab=mb}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=m}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPMF1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=fm}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=mb}
T {clocked keeper, off while ph2 is high} 80 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPMF2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l37 lab=fm}
C {lab_pin.sym} 320 430 0 1 {name=l38 lab=m}
C {lab_pin.sym} 320 400 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=ph2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNMF2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l41 lab=m}
C {lab_pin.sym} 620 430 0 1 {name=l42 lab=gm}
C {lab_pin.sym} 620 400 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=ph2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MNMF1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l45 lab=gm}
C {lab_pin.sym} 920 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l48 lab=mb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNTS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=mb}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=s}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l52 lab=ph1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MPTS l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=s}
C {lab_pin.sym} 320 630 0 1 {name=l54 lab=mb}
C {lab_pin.sym} 320 600 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l56 lab=ph1b}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNS l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l57 lab=q}
C {lab_pin.sym} 620 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l60 lab=s}
T {drives the DAC gating and level shifter} 680 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MPS l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l62 lab=q}
C {lab_pin.sym} 920 600 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l64 lab=s}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPSF1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l66 lab=fs}
C {lab_pin.sym} 20 800 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=q}
T {clocked keeper, off while ph1 is high} 80 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MPSF2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l69 lab=fs}
C {lab_pin.sym} 320 830 0 1 {name=l70 lab=s}
C {lab_pin.sym} 320 800 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l72 lab=ph1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MNSF2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l73 lab=s}
C {lab_pin.sym} 620 830 0 1 {name=l74 lab=gs}
C {lab_pin.sym} 620 800 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l76 lab=ph1b}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MNSF1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l77 lab=gs}
C {lab_pin.sym} 920 830 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l80 lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNQB l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 20 1030 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l84 lab=q}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MPQB l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l86 lab=qb}
C {lab_pin.sym} 320 1000 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l88 lab=q}
C {capa.sym} 600 1000 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 970 0 1 {name=l89 lab=m}
C {lab_pin.sym} 600 1030 0 1 {name=l90 lab=vss}
C {capa.sym} 900 1000 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 900 970 0 1 {name=l91 lab=s}
C {lab_pin.sym} 900 1030 0 1 {name=l92 lab=vss}
C {capa.sym} 0 1200 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 1170 0 1 {name=l93 lab=q}
C {lab_pin.sym} 0 1230 0 1 {name=l94 lab=vss}
C {capa.sym} 300 1200 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 300 1170 0 1 {name=l95 lab=qb}
C {lab_pin.sym} 300 1230 0 1 {name=l96 lab=vss}
