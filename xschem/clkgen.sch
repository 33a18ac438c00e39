v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
clkgen.sch  two-phase clock from NOR gates and RC delays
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
C {opin.sym} -300 70 0 0 {name=p10 lab=strobe}
C {iopin.sym} -300 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 130 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNIN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {weak input stage; P 1.6u balances the falls} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPIN l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=clk}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNCK l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=ckb}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPCK l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=ckb}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=ck}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=r1}
T {ph1 rises one RC after clk rises} 1280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=r1}
C {lab_pin.sym} 1500 30 0 1 {name=l20 lab=vss}
T {non-overlap about 15 to 18 ns over corners: integrator 2 samples v1n in the gap} 1580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=0.5e-6 l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l21 lab=ckb}
C {lab_pin.sym} 0 230 0 1 {name=l22 lab=r2}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l23 lab=r2}
C {lab_pin.sym} 300 230 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MND1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=d1b}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=r1}
T {weak, so d1b ramps over about 1 ns} 680 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPD1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l30 lab=d1b}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=r1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MND2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l33 lab=d2b}
C {lab_pin.sym} 1220 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=r2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MPD2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l38 lab=d2b}
C {lab_pin.sym} 1520 200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l40 lab=r2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNNE1A l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=ne1}
C {lab_pin.sym} 20 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=ckb}
T {ph1e = NOR(ckb, d1b)} 80 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MNNE1B l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l45 lab=ne1}
C {lab_pin.sym} 320 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l48 lab=d1b}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPNE1A l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l50 lab=sne1}
C {lab_pin.sym} 620 400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l52 lab=ckb}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPNE1B l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l53 lab=sne1}
C {lab_pin.sym} 920 430 0 1 {name=l54 lab=ne1}
C {lab_pin.sym} 920 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l56 lab=d1b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNEB1 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l57 lab=ph1eb}
C {lab_pin.sym} 1220 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=ne1}
T {0.2 pF early lines} 1280 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MPEB1 l=0.5u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1520 430 0 1 {name=l62 lab=ph1eb}
C {lab_pin.sym} 1520 400 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l64 lab=ne1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNE1 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=ph1e}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=ph1eb}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MPE1 l=0.5u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l70 lab=ph1e}
C {lab_pin.sym} 320 600 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l72 lab=ph1eb}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNL1A l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l73 lab=l1}
C {lab_pin.sym} 620 630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l76 lab=ck}
T {l1 rises once ph1e has fallen} 680 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MNL1B l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l77 lab=l1}
C {lab_pin.sym} 920 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l80 lab=ph1e}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MPL1A l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l82 lab=sl1}
C {lab_pin.sym} 1220 600 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l84 lab=ck}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MPL1B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l85 lab=sl1}
C {lab_pin.sym} 1520 630 0 1 {name=l86 lab=l1}
C {lab_pin.sym} 1520 600 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l88 lab=ph1e}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNN1A l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l89 lab=n1}
C {lab_pin.sym} 20 830 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l92 lab=l1}
T {ph1 = NOR(l1, d1b)} 80 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MNN1B l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l93 lab=n1}
C {lab_pin.sym} 320 830 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l96 lab=d1b}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPN1A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l98 lab=sn1}
C {lab_pin.sym} 620 800 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l100 lab=l1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=MPN1B l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l101 lab=sn1}
C {lab_pin.sym} 920 830 0 1 {name=l102 lab=n1}
C {lab_pin.sym} 920 800 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l104 lab=d1b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MNB1 l=0.6u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l105 lab=ph1b}
C {lab_pin.sym} 1220 830 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l108 lab=n1}
T {0.8 pF in 0.5 to 0.8 ns over corners} 1280 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MPB1 l=0.5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1520 830 0 1 {name=l110 lab=ph1b}
C {lab_pin.sym} 1520 800 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l112 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNQ1 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l113 lab=q1}
C {lab_pin.sym} 20 1030 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l116 lab=n1}
T {ph1 trails ph1b by 0.2 ns} 80 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MPQ1 l=0.5u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l118 lab=q1}
C {lab_pin.sym} 320 1000 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l120 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNP1 l=0.6u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l121 lab=ph1}
C {lab_pin.sym} 620 1030 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l124 lab=q1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MPP1 l=0.5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 920 1030 0 1 {name=l126 lab=ph1}
C {lab_pin.sym} 920 1000 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l128 lab=q1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MNS l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l129 lab=strobe}
C {lab_pin.sym} 1220 1030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l132 lab=n1}
T {comparator strobe, switches with ph1b} 1280 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MPS l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1520 1030 0 1 {name=l134 lab=strobe}
C {lab_pin.sym} 1520 1000 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l136 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNNE2A l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l137 lab=ne2}
C {lab_pin.sym} 20 1230 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l139 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l140 lab=ck}
T {ph2e = NOR(ck, d2b)} 80 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MNNE2B l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l141 lab=ne2}
C {lab_pin.sym} 320 1230 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l144 lab=d2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MPNE2A l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l146 lab=sne2}
C {lab_pin.sym} 620 1200 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l148 lab=ck}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=MPNE2B l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l149 lab=sne2}
C {lab_pin.sym} 920 1230 0 1 {name=l150 lab=ne2}
C {lab_pin.sym} 920 1200 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l152 lab=d2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MNEB2 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l153 lab=ph2eb}
C {lab_pin.sym} 1220 1230 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l156 lab=ne2}
T {0.2 pF early lines} 1280 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MPEB2 l=0.5u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1520 1230 0 1 {name=l158 lab=ph2eb}
C {lab_pin.sym} 1520 1200 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l160 lab=ne2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MNE2 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l161 lab=ph2e}
C {lab_pin.sym} 20 1430 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l163 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l164 lab=ph2eb}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=MPE2 l=0.5u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 320 1430 0 1 {name=l166 lab=ph2e}
C {lab_pin.sym} 320 1400 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l168 lab=ph2eb}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNL2A l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l169 lab=l2}
C {lab_pin.sym} 620 1430 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l172 lab=ckb}
T {l2 rises once ph2e has fallen} 680 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=MNL2B l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l173 lab=l2}
C {lab_pin.sym} 920 1430 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 880 1400 0 0 {name=l176 lab=ph2e}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MPL2A l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1220 1430 0 1 {name=l178 lab=sl2}
C {lab_pin.sym} 1220 1400 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l180 lab=ckb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=MPL2B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l181 lab=sl2}
C {lab_pin.sym} 1520 1430 0 1 {name=l182 lab=l2}
C {lab_pin.sym} 1520 1400 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l184 lab=ph2e}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MNN2A l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l185 lab=n2}
C {lab_pin.sym} 20 1630 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l187 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l188 lab=l2}
T {ph2 = NOR(l2, d2b)} 80 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=MNN2B l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l189 lab=n2}
C {lab_pin.sym} 320 1630 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 320 1600 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l192 lab=d2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1600 0 0 {name=MPN2A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 620 1630 0 1 {name=l194 lab=sn2}
C {lab_pin.sym} 620 1600 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l196 lab=l2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1600 0 0 {name=MPN2B l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l197 lab=sn2}
C {lab_pin.sym} 920 1630 0 1 {name=l198 lab=n2}
C {lab_pin.sym} 920 1600 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l200 lab=d2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MNB2 l=0.6u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l201 lab=ph2b}
C {lab_pin.sym} 1220 1630 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l204 lab=n2}
T {0.8 pF in 0.5 to 0.8 ns over corners} 1280 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1600 0 0 {name=MPB2 l=0.5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1520 1630 0 1 {name=l206 lab=ph2b}
C {lab_pin.sym} 1520 1600 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1480 1600 0 0 {name=l208 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MNQ2 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l209 lab=q2}
C {lab_pin.sym} 20 1830 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l211 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l212 lab=n2}
T {ph2 trails ph2b by 0.2 ns} 80 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1800 0 0 {name=MPQ2 l=0.5u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 320 1830 0 1 {name=l214 lab=q2}
C {lab_pin.sym} 320 1800 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l216 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MNP2 l=0.6u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l217 lab=ph2}
C {lab_pin.sym} 620 1830 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l220 lab=q2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=MPP2 l=0.5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 920 1830 0 1 {name=l222 lab=ph2}
C {lab_pin.sym} 920 1800 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l224 lab=q2}
C {capa.sym} 0 2000 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 1970 0 1 {name=l225 lab=ckb}
C {lab_pin.sym} 0 2030 0 1 {name=l226 lab=vss}
C {capa.sym} 300 2000 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 300 1970 0 1 {name=l227 lab=ck}
C {lab_pin.sym} 300 2030 0 1 {name=l228 lab=vss}
C {capa.sym} 600 2000 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 600 1970 0 1 {name=l229 lab=d1b}
C {lab_pin.sym} 600 2030 0 1 {name=l230 lab=vss}
C {capa.sym} 900 2000 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 900 1970 0 1 {name=l231 lab=d2b}
C {lab_pin.sym} 900 2030 0 1 {name=l232 lab=vss}
C {capa.sym} 1200 2000 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1200 1970 0 1 {name=l233 lab=l1}
C {lab_pin.sym} 1200 2030 0 1 {name=l234 lab=vss}
C {capa.sym} 1500 2000 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1500 1970 0 1 {name=l235 lab=l2}
C {lab_pin.sym} 1500 2030 0 1 {name=l236 lab=vss}
C {capa.sym} 0 2200 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 2170 0 1 {name=l237 lab=n1}
C {lab_pin.sym} 0 2230 0 1 {name=l238 lab=vss}
C {capa.sym} 300 2200 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 300 2170 0 1 {name=l239 lab=n2}
C {lab_pin.sym} 300 2230 0 1 {name=l240 lab=vss}
T {The early and main phases of each pair rise together on d1b (d2b). A main phase
falls only after its early phase has fallen, through l1 (l2), so the lead follows
the early edge at every corner. ph2 mirrors ph1 with ck and ckb swapped.} 0 2600 0 0 0.2 0.2 {}
