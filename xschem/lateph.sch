v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
lateph.sch  late sample phases of integrator 2
written by xschem/lateph_sch.py; edit that script, not this file
----------------------------------------------------------------------} -40 -290 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ph2e}
C {opin.sym} -300 -170 0 0 {name=p2 lab=ph2l}
C {opin.sym} -300 -140 0 0 {name=p3 lab=ph2lb}
C {opin.sym} -300 -110 0 0 {name=p4 lab=ph2le}
C {opin.sym} -300 -80 0 0 {name=p5 lab=ph2leb}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNI0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ab}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=ph2e}
T {input inverter into the RC} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPI0 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=ab}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=ph2e}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R w=0.5e-6 l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=ab}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=rd}
T {about 88 kohm, as the clock generator's} 680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=rd}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=vss}
T {about 0.7 of the clock generator's 13 um cap} 980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNR l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=rd}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=ph2e}
T {ph2e empties rd at once when it rises} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MND l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l17 lab=d}
C {lab_pin.sym} 320 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l20 lab=rd}
T {long channels, as the clock generator's delay inverters} 380 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l22 lab=d}
C {lab_pin.sym} 620 200 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l24 lab=rd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MN1 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l25 lab=ph2leb}
C {lab_pin.sym} 920 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l28 lab=d}
T {each output drives one swtg gate} 980 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP1 l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l30 lab=ph2leb}
C {lab_pin.sym} 20 400 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=d}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MN2 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l33 lab=ph2le}
C {lab_pin.sym} 320 430 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l36 lab=ph2leb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MP2 l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l38 lab=ph2le}
C {lab_pin.sym} 620 400 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l40 lab=ph2leb}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MN3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l41 lab=ph2lb}
C {lab_pin.sym} 920 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l44 lab=ph2le}
T {slow stage, so ph2l falls about 1.5 ns after ph2le} 980 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l46 lab=ph2lb}
C {lab_pin.sym} 20 600 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=ph2le}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MN4 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l49 lab=ph2l}
C {lab_pin.sym} 320 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l52 lab=ph2lb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MP4 l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l54 lab=ph2l}
C {lab_pin.sym} 620 600 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l56 lab=ph2lb}
C {capa.sym} 0 800 0 0 {name=CWD m=1 value=2f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 770 0 1 {name=l57 lab=d}
C {lab_pin.sym} 0 830 0 1 {name=l58 lab=vss}
T {When ph2e falls, integrator 1's summing node still carries the sense-node
voltage and the kicks of the switches that open there. ph2le and ph2l are
ph2e with its fall delayed into the non-overlap gap, where integrator 2's
positive half takes v1n; the RC tracks the clock generator's over corners.} 0 950 0 0 0.2 0.2 {}
