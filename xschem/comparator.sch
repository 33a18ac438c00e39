v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
comparator.sch  StrongARM latch with buffered set-reset latch
----------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -110 0 0 {name=p4 lab=q}
C {opin.sym} -300 -80 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {tail, on while ph1 is low} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=inp}
T {modest pair limits kickback, 2u} 380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=inn}
T {L 0.45u, gate stays below 1.9 V} 680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=op}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=xp}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=on}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=on}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=xn}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=op}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l22 lab=op}
C {lab_pin.sym} 320 200 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=on}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=on}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=op}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l30 lab=op}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=clk}
T {precharge outputs and drains} 980 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=on}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=clk}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l38 lab=xp}
C {lab_pin.sym} 320 400 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=clk}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l42 lab=xn}
C {lab_pin.sym} 620 400 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=clk}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MNBP l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l45 lab=opb}
C {lab_pin.sym} 920 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l48 lab=op}
T {equal, state-free load on op and on} 980 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=opb}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l52 lab=op}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MNBN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=onb}
C {lab_pin.sym} 320 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l56 lab=on}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MPBN l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l58 lab=onb}
C {lab_pin.sym} 620 600 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l60 lab=on}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MNAQ l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l61 lab=q}
C {lab_pin.sym} 920 630 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l64 lab=onb}
T {holds q through the next reset} 980 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNBQ l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=q}
C {lab_pin.sym} 20 830 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=qb}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MPAQ l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l69 lab=sq}
C {lab_pin.sym} 320 830 0 1 {name=l70 lab=q}
C {lab_pin.sym} 320 800 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l72 lab=onb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPBQ l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l74 lab=sq}
C {lab_pin.sym} 620 800 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l76 lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MNAQB l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 920 830 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l80 lab=opb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNBQB l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 20 1030 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l84 lab=q}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MPAQB l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l85 lab=sqb}
C {lab_pin.sym} 320 1030 0 1 {name=l86 lab=qb}
C {lab_pin.sym} 320 1000 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l88 lab=opb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MPBQB l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l90 lab=sqb}
C {lab_pin.sym} 620 1000 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l92 lab=q}
C {capa.sym} 900 1000 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 900 970 0 1 {name=l93 lab=op}
C {lab_pin.sym} 900 1030 0 1 {name=l94 lab=vss}
C {capa.sym} 0 1200 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 1170 0 1 {name=l95 lab=on}
C {lab_pin.sym} 0 1230 0 1 {name=l96 lab=vss}
C {capa.sym} 300 1200 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 300 1170 0 1 {name=l97 lab=q}
C {lab_pin.sym} 300 1230 0 1 {name=l98 lab=vss}
C {capa.sym} 600 1200 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 1170 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 600 1230 0 1 {name=l100 lab=vss}
