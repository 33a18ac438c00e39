v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cap_eq.sch  sense-node dummy capacitors
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=top}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=half}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=bot}
T {C_eq 4.5 pF, 18 units, positions 0 and 3} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0a lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l0b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 60 0 0 0 {name=C1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=l1a lab=top}
C {lab_pin.sym} 60 30 0 0 {name=l1b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l2a lab=top}
C {lab_pin.sym} 120 30 0 0 {name=l2b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=C3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l3a lab=top}
C {lab_pin.sym} 180 30 0 0 {name=l3b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l4a lab=top}
C {lab_pin.sym} 240 30 0 0 {name=l4b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C5 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5a lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l5b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C6 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l6a lab=top}
C {lab_pin.sym} 360 30 0 0 {name=l6b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C7 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7a lab=top}
C {lab_pin.sym} 420 30 0 0 {name=l7b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C8 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l8a lab=top}
C {lab_pin.sym} 480 30 0 0 {name=l8b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=C9 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9a lab=top}
C {lab_pin.sym} 540 30 0 0 {name=l9b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C10 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l10a lab=top}
C {lab_pin.sym} 600 30 0 0 {name=l10b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=C11 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l11a lab=top}
C {lab_pin.sym} 660 30 0 0 {name=l11b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C12 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l12a lab=top}
C {lab_pin.sym} 720 30 0 0 {name=l12b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C13 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l13a lab=top}
C {lab_pin.sym} 780 30 0 0 {name=l13b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C14 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l14a lab=top}
C {lab_pin.sym} 840 30 0 0 {name=l14b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C15 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l15a lab=top}
C {lab_pin.sym} 900 30 0 0 {name=l15b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C16 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l16a lab=top}
C {lab_pin.sym} 960 30 0 0 {name=l16b lab=bot}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=C17 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17a lab=top}
C {lab_pin.sym} 1020 30 0 0 {name=l17b lab=bot}
T {0.25 pF, position 2} 1080 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C18 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l18a lab=half}
C {lab_pin.sym} 1080 30 0 0 {name=l18b lab=bot}
T {C_N + C_off + dC full scale / 2, the mid-scale C_xin of position 1} 0 120 0 0 0.2 0.2 {}
T {dC full scale / 2 lifts position 2 to mid-scale} 0 150 0 0 0.2 0.2 {}
