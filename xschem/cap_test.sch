v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cap_test.sch  test-mode capacitor with dummy
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=top}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=bot}
T {C_test 0.125 pF} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0a lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l0b lab=bot}
T {dummy} 180 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=C1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l1a lab=bot}
C {lab_pin.sym} 180 30 0 0 {name=l1b lab=bot}
T {0.125 pF is 25 % of dC full scale} 0 120 0 0 0.2 0.2 {}
