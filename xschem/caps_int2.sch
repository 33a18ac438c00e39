v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
caps_int2.sch  integrator 2 capacitor array
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=s2p_top}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=s2p_bot}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=s2n_top}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=s2n_bot}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=i2p_top}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=i2p_bot}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=i2n_top}
C {iopin.sym} -400 -90 0 0 {name=p7 lab=i2n_bot}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
T {C_s2p 1.09 pF, 4 units} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0a lab=s2p_top}
C {lab_pin.sym} 0 30 0 0 {name=l0b lab=s2p_bot}
C {sg13g2_pr/cap_cmim.sym} 60 0 0 0 {name=C1 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=l1a lab=s2p_top}
C {lab_pin.sym} 60 30 0 0 {name=l1b lab=s2p_bot}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l2a lab=s2p_top}
C {lab_pin.sym} 120 30 0 0 {name=l2b lab=s2p_bot}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=C3 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l3a lab=s2p_top}
C {lab_pin.sym} 180 30 0 0 {name=l3b lab=s2p_bot}
T {C_s2n 1.09 pF, 4 units} 360 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C4 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l4a lab=s2n_top}
C {lab_pin.sym} 360 30 0 0 {name=l4b lab=s2n_bot}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C5 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5a lab=s2n_top}
C {lab_pin.sym} 420 30 0 0 {name=l5b lab=s2n_bot}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C6 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l6a lab=s2n_top}
C {lab_pin.sym} 480 30 0 0 {name=l6b lab=s2n_bot}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=C7 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l7a lab=s2n_top}
C {lab_pin.sym} 540 30 0 0 {name=l7b lab=s2n_bot}
T {C_I2p 0.546 pF, 2 units} 720 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C8 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l8a lab=i2p_top}
C {lab_pin.sym} 720 30 0 0 {name=l8b lab=i2p_bot}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C9 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9a lab=i2p_top}
C {lab_pin.sym} 780 30 0 0 {name=l9b lab=i2p_bot}
T {C_I2n 0.546 pF, 2 units} 960 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C10 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l10a lab=i2n_top}
C {lab_pin.sym} 960 30 0 0 {name=l10b lab=i2n_bot}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=C11 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l11a lab=i2n_top}
C {lab_pin.sym} 1020 30 0 0 {name=l11b lab=i2n_bot}
T {ring dummies, 18 units} 1200 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C12 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l12a lab=vss}
C {lab_pin.sym} 1200 30 0 0 {name=l12b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C13 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l13a lab=vss}
C {lab_pin.sym} 1260 30 0 0 {name=l13b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C14 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l14a lab=vss}
C {lab_pin.sym} 1320 30 0 0 {name=l14b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=C15 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l15a lab=vss}
C {lab_pin.sym} 1380 30 0 0 {name=l15b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C16 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l16a lab=vss}
C {lab_pin.sym} 1440 30 0 0 {name=l16b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C17 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17a lab=vss}
C {lab_pin.sym} 1500 30 0 0 {name=l17b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C18 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l18a lab=vss}
C {lab_pin.sym} 1560 30 0 0 {name=l18b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=C19 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19a lab=vss}
C {lab_pin.sym} 1620 30 0 0 {name=l19b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 180 0 0 {name=C20 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 150 0 0 {name=l20a lab=vss}
C {lab_pin.sym} 1200 210 0 0 {name=l20b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 180 0 0 {name=C21 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 150 0 0 {name=l21a lab=vss}
C {lab_pin.sym} 1260 210 0 0 {name=l21b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 180 0 0 {name=C22 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 150 0 0 {name=l22a lab=vss}
C {lab_pin.sym} 1320 210 0 0 {name=l22b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 180 0 0 {name=C23 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=l23a lab=vss}
C {lab_pin.sym} 1380 210 0 0 {name=l23b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 180 0 0 {name=C24 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 150 0 0 {name=l24a lab=vss}
C {lab_pin.sym} 1440 210 0 0 {name=l24b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 180 0 0 {name=C25 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 150 0 0 {name=l25a lab=vss}
C {lab_pin.sym} 1500 210 0 0 {name=l25b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 180 0 0 {name=C26 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 150 0 0 {name=l26a lab=vss}
C {lab_pin.sym} 1560 210 0 0 {name=l26b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 180 0 0 {name=C27 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 150 0 0 {name=l27a lab=vss}
C {lab_pin.sym} 1620 210 0 0 {name=l27b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 360 0 0 {name=C28 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 330 0 0 {name=l28a lab=vss}
C {lab_pin.sym} 1200 390 0 0 {name=l28b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 360 0 0 {name=C29 model=cap_cmim w=13.44u l=13.44u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 330 0 0 {name=l29a lab=vss}
C {lab_pin.sym} 1260 390 0 0 {name=l29b lab=vss}
T {same 0.273 pF unit as caps_int1} 0 120 0 0 0.2 0.2 {}
T {C_s2/C_I2 = 2 sets the loop coefficient} 0 150 0 0 0.2 0.2 {}
