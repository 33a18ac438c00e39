v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
clkgen.sch  non-overlapping phases with early-falling copies
----------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -170 0 0 {name=p2 lab=ph1}
C {opin.sym} -300 -140 0 0 {name=p3 lab=ph1b}
C {opin.sym} -300 -110 0 0 {name=p4 lab=ph2}
C {opin.sym} -300 -80 0 0 {name=p5 lab=ph2b}
C {opin.sym} -300 -50 0 0 {name=p6 lab=ph1e}
C {opin.sym} -300 -20 0 0 {name=p7 lab=ph1eb}
C {opin.sym} -300 10 0 0 {name=p8 lab=ph2e}
C {opin.sym} -300 40 0 0 {name=p9 lab=ph2eb}
C {iopin.sym} -300 70 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNIN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkx}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPIN l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=clkx}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=clk}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNCT l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ct}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=clkx}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPCT l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=ct}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=clkx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNTG l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=clkx}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=cb}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=vdd}
T {always-on gate matches the ct inverter delay} 1280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPTG l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=cb}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=clkx}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=vss}
T {keeps the falls of ph1 and ph2 250 ns apart} 1580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNF1 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=f2}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=ph2}
T {waits for the other phase to fall, sets the gap} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPF1 l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=f2}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=ph2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNAN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=sn1}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=ct}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNBN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=sn1}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l40 lab=f2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPAN1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=n1}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=ct}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MPBN1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=n1}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l48 lab=f2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNE1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=e1}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPE1 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=e1}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNDA1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=da1}
C {lab_pin.sym} 620 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l60 lab=e1}
T {long channel sets the early-fall lead} 680 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPDA1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 920 430 0 1 {name=l62 lab=da1}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l64 lab=e1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNDB1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=ed1}
C {lab_pin.sym} 1220 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=da1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MPDB1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 430 0 1 {name=l70 lab=ed1}
C {lab_pin.sym} 1520 400 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l72 lab=da1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MND1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=d1}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=ed1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MPD1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l78 lab=d1}
C {lab_pin.sym} 320 600 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=ed1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNPH1 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=ph1}
C {lab_pin.sym} 620 630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l84 lab=d1}
T {about 0.8 pF of switch gates, 0.5 to 0.7 ns edges at tt} 680 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MPPH1 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l86 lab=ph1}
C {lab_pin.sym} 920 600 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l88 lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MNPHB1 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l89 lab=ph1b}
C {lab_pin.sym} 1220 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l92 lab=x1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MPPHB1 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l94 lab=ph1b}
C {lab_pin.sym} 1520 600 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l96 lab=x1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNAK1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=k1}
C {lab_pin.sym} 20 830 0 1 {name=l98 lab=sk1}
C {lab_pin.sym} 20 800 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=e1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MNBK1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l101 lab=sk1}
C {lab_pin.sym} 320 830 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l104 lab=ed1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPAK1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l106 lab=k1}
C {lab_pin.sym} 620 800 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l108 lab=e1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=MPBK1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 920 830 0 1 {name=l110 lab=k1}
C {lab_pin.sym} 920 800 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l112 lab=ed1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MNKB1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l113 lab=kb1}
C {lab_pin.sym} 1220 830 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l116 lab=k1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MPKB1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1520 830 0 1 {name=l118 lab=kb1}
C {lab_pin.sym} 1520 800 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l120 lab=k1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNPHE1 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=ph1e}
C {lab_pin.sym} 20 1030 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l124 lab=k1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MPPHE1 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l126 lab=ph1e}
C {lab_pin.sym} 320 1000 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=k1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNPHEB1 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l129 lab=ph1eb}
C {lab_pin.sym} 620 1030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l132 lab=kb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MPPHEB1 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 920 1030 0 1 {name=l134 lab=ph1eb}
C {lab_pin.sym} 920 1000 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l136 lab=kb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MNF2 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l137 lab=f1}
C {lab_pin.sym} 1220 1030 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 lab=ph1}
T {waits for the other phase to fall, sets the gap} 1280 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MPF2 l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1520 1030 0 1 {name=l142 lab=f1}
C {lab_pin.sym} 1520 1000 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l144 lab=ph1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNAN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=n2}
C {lab_pin.sym} 20 1230 0 1 {name=l146 lab=sn2}
C {lab_pin.sym} 20 1200 0 1 {name=l147 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l148 lab=cb}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MNBN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l149 lab=sn2}
C {lab_pin.sym} 320 1230 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l152 lab=f1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MPAN2 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l154 lab=n2}
C {lab_pin.sym} 620 1200 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l156 lab=cb}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=MPBN2 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 920 1230 0 1 {name=l158 lab=n2}
C {lab_pin.sym} 920 1200 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l160 lab=f1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MNE2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l161 lab=e2}
C {lab_pin.sym} 1220 1230 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l164 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MPE2 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1520 1230 0 1 {name=l166 lab=e2}
C {lab_pin.sym} 1520 1200 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l168 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MNDA2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=da2}
C {lab_pin.sym} 20 1430 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l171 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l172 lab=e2}
T {long channel sets the early-fall lead} 80 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=MPDA2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 320 1430 0 1 {name=l174 lab=da2}
C {lab_pin.sym} 320 1400 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l176 lab=e2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNDB2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l177 lab=ed2}
C {lab_pin.sym} 620 1430 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l180 lab=da2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1400 0 0 {name=MPDB2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 920 1430 0 1 {name=l182 lab=ed2}
C {lab_pin.sym} 920 1400 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 880 1400 0 0 {name=l184 lab=da2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MND2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l185 lab=d2}
C {lab_pin.sym} 1220 1430 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l188 lab=ed2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=MPD2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1520 1430 0 1 {name=l190 lab=d2}
C {lab_pin.sym} 1520 1400 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l192 lab=ed2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MNPH2 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=ph2}
C {lab_pin.sym} 20 1630 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l195 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l196 lab=d2}
T {about 0.8 pF of switch gates, 0.5 to 0.7 ns edges at tt} 80 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1600 0 0 {name=MPPH2 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 320 1630 0 1 {name=l198 lab=ph2}
C {lab_pin.sym} 320 1600 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l200 lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MNPHB2 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l201 lab=ph2b}
C {lab_pin.sym} 620 1630 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 620 1600 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=l204 lab=x2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1600 0 0 {name=MPPHB2 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 920 1630 0 1 {name=l206 lab=ph2b}
C {lab_pin.sym} 920 1600 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l208 lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MNAK2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l209 lab=k2}
C {lab_pin.sym} 1220 1630 0 1 {name=l210 lab=sk2}
C {lab_pin.sym} 1220 1600 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l212 lab=e2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1600 0 0 {name=MNBK2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l213 lab=sk2}
C {lab_pin.sym} 1520 1630 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1520 1600 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1480 1600 0 0 {name=l216 lab=ed2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPAK2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l218 lab=k2}
C {lab_pin.sym} 20 1800 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l220 lab=e2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1800 0 0 {name=MPBK2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 320 1830 0 1 {name=l222 lab=k2}
C {lab_pin.sym} 320 1800 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l224 lab=ed2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MNKB2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l225 lab=kb2}
C {lab_pin.sym} 620 1830 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l228 lab=k2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=MPKB2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 920 1830 0 1 {name=l230 lab=kb2}
C {lab_pin.sym} 920 1800 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l232 lab=k2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MNPHE2 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l233 lab=ph2e}
C {lab_pin.sym} 1220 1830 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l236 lab=k2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1800 0 0 {name=MPPHE2 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1520 1830 0 1 {name=l238 lab=ph2e}
C {lab_pin.sym} 1520 1800 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1480 1800 0 0 {name=l240 lab=k2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MNPHEB2 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l241 lab=ph2eb}
C {lab_pin.sym} 20 2030 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l243 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l244 lab=kb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2000 0 0 {name=MPPHEB2 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 320 2030 0 1 {name=l246 lab=ph2eb}
C {lab_pin.sym} 320 2000 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l248 lab=kb2}
C {capa.sym} 600 2000 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 1970 0 1 {name=l249 lab=ct}
C {lab_pin.sym} 600 2030 0 1 {name=l250 lab=vss}
C {capa.sym} 900 2000 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 900 1970 0 1 {name=l251 lab=cb}
C {lab_pin.sym} 900 2030 0 1 {name=l252 lab=vss}
C {capa.sym} 1200 2000 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1200 1970 0 1 {name=l253 lab=n1}
C {lab_pin.sym} 1200 2030 0 1 {name=l254 lab=vss}
C {capa.sym} 1500 2000 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1500 1970 0 1 {name=l255 lab=n2}
C {lab_pin.sym} 1500 2030 0 1 {name=l256 lab=vss}
C {capa.sym} 0 2200 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 2170 0 1 {name=l257 lab=ed1}
C {lab_pin.sym} 0 2230 0 1 {name=l258 lab=vss}
C {capa.sym} 300 2200 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 300 2170 0 1 {name=l259 lab=ed2}
C {lab_pin.sym} 300 2230 0 1 {name=l260 lab=vss}
C {capa.sym} 600 2200 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 2170 0 1 {name=l261 lab=k1}
C {lab_pin.sym} 600 2230 0 1 {name=l262 lab=vss}
C {capa.sym} 900 2200 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 900 2170 0 1 {name=l263 lab=k2}
C {lab_pin.sym} 900 2230 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MNX1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l265 lab=x1}
C {lab_pin.sym} 20 2430 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l267 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l268 lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2400 0 0 {name=MPX1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 320 2430 0 1 {name=l270 lab=x1}
C {lab_pin.sym} 320 2400 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 280 2400 0 0 {name=l272 lab=d1}
T {ph1b from d1, so ed1 carries one small gate} 80 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2400 0 0 {name=MNX2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l273 lab=x2}
C {lab_pin.sym} 620 2430 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 580 2400 0 0 {name=l276 lab=d2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2400 0 0 {name=MPX2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 920 2430 0 1 {name=l278 lab=x2}
C {lab_pin.sym} 920 2400 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 880 2400 0 0 {name=l280 lab=d2}
