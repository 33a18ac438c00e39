v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
bias.sch  mirrors and cascode biases for both OTAs
----------------------------------------------------------------------} -40 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -370 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 -340 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 -310 0 0 {name=p4 lab=ncas}
C {opin.sym} -400 -280 0 0 {name=p5 lab=pcas}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
T {input diode} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=ibias}
T {input diode, 10 uA} 60 -20 0 0 0.2 0.2 {}
T {PMOS cascode bias} -40 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN4 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=pcas}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=ibias}
T {20 uA, so pcas recovers fast from output kicks} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MP4 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 230 0 1 {name=l10 lab=pcas}
C {lab_pin.sym} 380 200 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l12 lab=pcas}
T {long and narrow, pcas one Vdsat below the PMOS gates} 420 180 0 0 0.2 0.2 {}
T {PMOS mirror reference} -40 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN1 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 20 430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 400 0 0 {name=MP1 l=0.6u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 430 0 1 {name=l18 lab=p1}
C {lab_pin.sym} 380 400 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l20 lab=pbias}
T {PMOS unit 10u/0.6u at 10 uA} 420 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MPC1 l=0.6u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l21 lab=p1}
C {lab_pin.sym} 740 430 0 1 {name=l22 lab=pbias}
C {lab_pin.sym} 740 400 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l24 lab=pcas}
T {low-voltage cascode reference} 780 380 0 0 0.2 0.2 {}
T {NMOS cascode bias} -40 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP3 l=0.6u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 PMOS units, 20 uA for the ncas diode} 60 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=p3}
C {lab_pin.sym} 20 600 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 600 0 0 {name=MPC3 l=0.6u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l29 lab=p3}
C {lab_pin.sym} 380 630 0 1 {name=l30 lab=ncas}
C {lab_pin.sym} 380 600 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l32 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MN3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l33 lab=ncas}
C {lab_pin.sym} 740 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 700 600 0 0 {name=l36 lab=ncas}
T {20 uA diode, ncas one Vdsat above the NMOS gates} 780 580 0 0 0.2 0.2 {}
T {NMOS mirror reference} -40 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MP2 l=0.6u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l38 lab=p2}
C {lab_pin.sym} 20 800 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 800 0 0 {name=MPC2 l=0.6u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l41 lab=p2}
C {lab_pin.sym} 380 830 0 1 {name=l42 lab=nbias}
C {lab_pin.sym} 380 800 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 340 800 0 0 {name=l44 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MNC2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l45 lab=nbias}
C {lab_pin.sym} 740 830 0 1 {name=l46 lab=n2}
C {lab_pin.sym} 740 800 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 700 800 0 0 {name=l48 lab=ncas}
T {NMOS unit 5u/2u at 10 uA} 780 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 800 0 0 {name=MN2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 1100 830 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l52 lab=nbias}
T {NMOS unit} 1140 780 0 0 0.2 0.2 {}
