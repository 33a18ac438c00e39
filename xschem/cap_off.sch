v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cap_off.sch  carrier cancellation capacitor
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=top}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=bot}
T {C_off 2.25 pF, 9 units} 0 -120 0 0 0.25 0.25 {}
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
T {unit 12.86 um square, 0.250 pF, the geometry of the bench C_N} 0 120 0 0 0.2 0.2 {}
T {C_N + dC full scale / 2, so dC spans i = -0.35 to +0.35} 0 150 0 0 0.2 0.2 {}
