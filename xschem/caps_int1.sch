v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
caps_int1.sch  integrator 1 capacitor array
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=ci_top}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=ci_bot}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=fb_top}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=fb_bot}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=dac_top}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=dac_bot}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=vss}
T {C_I1 2.73 pF, 10 units} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0a lab=ci_top}
C {lab_pin.sym} 0 30 0 0 {name=l0b lab=ci_bot}
C {sg13g2_pr/cap_cmim.sym} 60 0 0 0 {name=C1 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=l1a lab=ci_top}
C {lab_pin.sym} 60 30 0 0 {name=l1b lab=ci_bot}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l2a lab=ci_top}
C {lab_pin.sym} 120 30 0 0 {name=l2b lab=ci_bot}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=C3 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l3a lab=ci_top}
C {lab_pin.sym} 180 30 0 0 {name=l3b lab=ci_bot}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C4 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l4a lab=ci_top}
C {lab_pin.sym} 240 30 0 0 {name=l4b lab=ci_bot}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C5 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5a lab=ci_top}
C {lab_pin.sym} 300 30 0 0 {name=l5b lab=ci_bot}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C6 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l6a lab=ci_top}
C {lab_pin.sym} 360 30 0 0 {name=l6b lab=ci_bot}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C7 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7a lab=ci_top}
C {lab_pin.sym} 420 30 0 0 {name=l7b lab=ci_bot}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C8 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l8a lab=ci_top}
C {lab_pin.sym} 480 30 0 0 {name=l8b lab=ci_bot}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=C9 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9a lab=ci_top}
C {lab_pin.sym} 540 30 0 0 {name=l9b lab=ci_bot}
T {C_fb 1.37 pF, 5 units} 720 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C10 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l10a lab=fb_top}
C {lab_pin.sym} 720 30 0 0 {name=l10b lab=fb_bot}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C11 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l11a lab=fb_top}
C {lab_pin.sym} 780 30 0 0 {name=l11b lab=fb_bot}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C12 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l12a lab=fb_top}
C {lab_pin.sym} 840 30 0 0 {name=l12b lab=fb_bot}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C13 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l13a lab=fb_top}
C {lab_pin.sym} 900 30 0 0 {name=l13b lab=fb_bot}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C14 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l14a lab=fb_top}
C {lab_pin.sym} 960 30 0 0 {name=l14b lab=fb_bot}
T {C_dac 0.546 pF, 2 units} 1140 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=C15 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l15a lab=dac_top}
C {lab_pin.sym} 1140 30 0 0 {name=l15b lab=dac_bot}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C16 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l16a lab=dac_top}
C {lab_pin.sym} 1200 30 0 0 {name=l16b lab=dac_bot}
T {ring and core-corner dummies, 28 units} 1380 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=C17 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l17a lab=vss}
C {lab_pin.sym} 1380 30 0 0 {name=l17b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C18 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l18a lab=vss}
C {lab_pin.sym} 1440 30 0 0 {name=l18b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C19 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l19a lab=vss}
C {lab_pin.sym} 1500 30 0 0 {name=l19b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C20 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l20a lab=vss}
C {lab_pin.sym} 1560 30 0 0 {name=l20b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=C21 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21a lab=vss}
C {lab_pin.sym} 1620 30 0 0 {name=l21b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C22 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l22a lab=vss}
C {lab_pin.sym} 1680 30 0 0 {name=l22b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1740 0 0 0 {name=C23 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 0 {name=l23a lab=vss}
C {lab_pin.sym} 1740 30 0 0 {name=l23b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C24 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l24a lab=vss}
C {lab_pin.sym} 1800 30 0 0 {name=l24b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 180 0 0 {name=C25 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=l25a lab=vss}
C {lab_pin.sym} 1380 210 0 0 {name=l25b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 180 0 0 {name=C26 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 150 0 0 {name=l26a lab=vss}
C {lab_pin.sym} 1440 210 0 0 {name=l26b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 180 0 0 {name=C27 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 150 0 0 {name=l27a lab=vss}
C {lab_pin.sym} 1500 210 0 0 {name=l27b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 180 0 0 {name=C28 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 150 0 0 {name=l28a lab=vss}
C {lab_pin.sym} 1560 210 0 0 {name=l28b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 180 0 0 {name=C29 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 150 0 0 {name=l29a lab=vss}
C {lab_pin.sym} 1620 210 0 0 {name=l29b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 180 0 0 {name=C30 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 150 0 0 {name=l30a lab=vss}
C {lab_pin.sym} 1680 210 0 0 {name=l30b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1740 180 0 0 {name=C31 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 150 0 0 {name=l31a lab=vss}
C {lab_pin.sym} 1740 210 0 0 {name=l31b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 180 0 0 {name=C32 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 150 0 0 {name=l32a lab=vss}
C {lab_pin.sym} 1800 210 0 0 {name=l32b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 360 0 0 {name=C33 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 330 0 0 {name=l33a lab=vss}
C {lab_pin.sym} 1380 390 0 0 {name=l33b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 360 0 0 {name=C34 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 330 0 0 {name=l34a lab=vss}
C {lab_pin.sym} 1440 390 0 0 {name=l34b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 360 0 0 {name=C35 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 330 0 0 {name=l35a lab=vss}
C {lab_pin.sym} 1500 390 0 0 {name=l35b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 360 0 0 {name=C36 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 330 0 0 {name=l36a lab=vss}
C {lab_pin.sym} 1560 390 0 0 {name=l36b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 360 0 0 {name=C37 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l37a lab=vss}
C {lab_pin.sym} 1620 390 0 0 {name=l37b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 360 0 0 {name=C38 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 330 0 0 {name=l38a lab=vss}
C {lab_pin.sym} 1680 390 0 0 {name=l38b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1740 360 0 0 {name=C39 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 330 0 0 {name=l39a lab=vss}
C {lab_pin.sym} 1740 390 0 0 {name=l39b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 360 0 0 {name=C40 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 330 0 0 {name=l40a lab=vss}
C {lab_pin.sym} 1800 390 0 0 {name=l40b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 540 0 0 {name=C41 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 510 0 0 {name=l41a lab=vss}
C {lab_pin.sym} 1380 570 0 0 {name=l41b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 540 0 0 {name=C42 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 510 0 0 {name=l42a lab=vss}
C {lab_pin.sym} 1440 570 0 0 {name=l42b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 540 0 0 {name=C43 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 510 0 0 {name=l43a lab=vss}
C {lab_pin.sym} 1500 570 0 0 {name=l43b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 540 0 0 {name=C44 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 510 0 0 {name=l44a lab=vss}
C {lab_pin.sym} 1560 570 0 0 {name=l44b lab=vss}
T {unit 13.44 um square, 0.273 pF: C_dac gives a span of 0.70 Q_FS over dC full scale} 0 120 0 0 0.2 0.2 {}
T {C_fb/C_I1 = 1/2 and C_s2/C_I2 = 2 set the loop coefficient} 0 150 0 0 0.2 0.2 {}
T {top plates (c0) face the summing node} 0 180 0 0 0.2 0.2 {}
