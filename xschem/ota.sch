v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
ota.sch  folded-cascode OTA with switched-capacitor CMFB
----------------------------------------------------------------------} -40 -460 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -250 0 0 {name=p6 lab=cmo}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=cmi}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=nbias}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=pbias}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=ncas}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=pcas}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=ph1}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=ph1b}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=ph2}
C {ipin.sym} -400 20 0 0 {name=p15 lab=ph2b}
C {iopin.sym} -400 50 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p17 lab=vss}
T {input pair and tail} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=2u w=110u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tailc}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=nbias}
T {22 NMOS units, 220 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MTC l=2u w=110u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=tailc}
C {lab_pin.sym} 380 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=ncas}
T {same Vds as the bias reference} 420 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M1 l=0.6u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=foldn}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=inp}
T {110 uA each near weak inversion, about 2 mS for the sense node} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M2 l=0.6u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=foldp}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 1100 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=inn}
T {folding sources and PMOS cascodes} -40 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP1 l=0.6u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=foldn}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=pbias}
T {18 PMOS units, 180 uA} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MP2 l=0.6u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 230 0 1 {name=l22 lab=foldp}
C {lab_pin.sym} 380 200 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l24 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MPC1 l=0.6u w=70u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l25 lab=foldn}
C {lab_pin.sym} 740 230 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 740 200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l28 lab=pcas}
T {L 0.6u keeps the folding pole high} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 200 0 0 {name=MPC2 l=0.6u w=70u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l29 lab=foldp}
C {lab_pin.sym} 1100 230 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 1100 200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l32 lab=pcas}
T {NMOS cascodes and common-mode sinks} -40 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNC1 l=2u w=35u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=botn}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=ncas}
T {L 2u for output resistance} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 400 0 0 {name=MNC2 l=2u w=35u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 380 430 0 1 {name=l38 lab=botp}
C {lab_pin.sym} 380 400 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 340 400 0 0 {name=l40 lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MNB1 l=2u w=35u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l41 lab=botn}
C {lab_pin.sym} 740 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 700 400 0 0 {name=l44 lab=cmi}
T {7 units, so cmi equals nbias at balance, and 70 uA sets the slew rate} 780 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 400 0 0 {name=MNB2 l=2u w=35u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l45 lab=botp}
C {lab_pin.sym} 1100 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l48 lab=cmi}
T {common-mode sense and refresh capacitors} -40 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CC1 model=cap_cmim w=13.31u l=13.31u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=cmo}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=outp}
T {C_c, senses the output common mode} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 600 0 0 {name=CC2 model=cap_cmim w=13.31u l=13.31u m=1 spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l51 lab=cmo}
C {lab_pin.sym} 360 630 0 0 {name=l52 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=CS1 model=cap_cmim w=9.35u l=9.35u m=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l53 lab=sp_t}
C {lab_pin.sym} 720 630 0 0 {name=l54 lab=sp_b}
T {C_s, refreshed in phi2} 760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 600 0 0 {name=CS2 model=cap_cmim w=9.35u l=9.35u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 570 0 0 {name=l55 lab=sn_t}
C {lab_pin.sym} 1080 630 0 0 {name=l56 lab=sn_b}
T {output load capacitors} -40 680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CL1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 0 830 0 0 {name=l58 lab=vss}
T {sets phase margin in the hold phases} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=CL2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 360 830 0 0 {name=l60 lab=vss}
T {CMFB switches} -40 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MS1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 lab=sp_b}
C {lab_pin.sym} 20 1030 0 1 {name=l62 lab=outp}
C {lab_pin.sym} 20 1000 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l64 lab=ph1}
T {joins C_s to C_c in phi1} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1000 0 0 {name=MS1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 380 1030 0 1 {name=l66 lab=sp_b}
C {lab_pin.sym} 380 1000 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 340 1000 0 0 {name=l68 lab=ph1b}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MS3N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l69 lab=sp_b}
C {lab_pin.sym} 740 1030 0 1 {name=l70 lab=vcm}
C {lab_pin.sym} 740 1000 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 700 1000 0 0 {name=l72 lab=ph2}
T {refresh in phi2 keeps the transfer of integrator 1 free of CMFB steps} 780 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1000 0 0 {name=MS3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l73 lab=vcm}
C {lab_pin.sym} 1100 1030 0 1 {name=l74 lab=sp_b}
C {lab_pin.sym} 1100 1000 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 1000 0 0 {name=l76 lab=ph2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1000 0 0 {name=MS5N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l77 lab=sn_b}
C {lab_pin.sym} 1460 1030 0 1 {name=l78 lab=outn}
C {lab_pin.sym} 1460 1000 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=l80 lab=ph1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1000 0 0 {name=MS5P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 1820 1030 0 1 {name=l82 lab=sn_b}
C {lab_pin.sym} 1820 1000 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l84 lab=ph1b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MS7N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l85 lab=sn_b}
C {lab_pin.sym} 20 1230 0 1 {name=l86 lab=vcm}
C {lab_pin.sym} 20 1200 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=ph2}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1200 0 0 {name=MS7P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} 380 1230 0 1 {name=l90 lab=sn_b}
C {lab_pin.sym} 380 1200 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 340 1200 0 0 {name=l92 lab=ph2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MS2N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l93 lab=sp_t}
C {lab_pin.sym} 20 1430 0 1 {name=l94 lab=cmo}
C {lab_pin.sym} 20 1400 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l96 lab=ph1}
T {NMOS only, the plate sits near nbias} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1400 0 0 {name=MD2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l97 lab=cmo}
C {lab_pin.sym} 380 1430 0 1 {name=l98 lab=cmo}
C {lab_pin.sym} 380 1400 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 340 1400 0 0 {name=l100 lab=ph1b}
T {half-size dummy cancels the charge of MS2N on cmo} 420 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=MS6N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l101 lab=sn_t}
C {lab_pin.sym} 740 1430 0 1 {name=l102 lab=cmo}
C {lab_pin.sym} 740 1400 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 700 1400 0 0 {name=l104 lab=ph1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1400 0 0 {name=MD6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 1 {name=l105 lab=cmo}
C {lab_pin.sym} 1100 1430 0 1 {name=l106 lab=cmo}
C {lab_pin.sym} 1100 1400 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 1400 0 0 {name=l108 lab=ph1b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1400 0 0 {name=MS4N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l109 lab=sp_t}
C {lab_pin.sym} 1460 1430 0 1 {name=l110 lab=nbias}
C {lab_pin.sym} 1460 1400 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1420 1400 0 0 {name=l112 lab=ph2}
T {refresh to nbias} 1500 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=MS8N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l113 lab=sn_t}
C {lab_pin.sym} 1820 1430 0 1 {name=l114 lab=nbias}
C {lab_pin.sym} 1820 1400 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1780 1400 0 0 {name=l116 lab=ph2}
