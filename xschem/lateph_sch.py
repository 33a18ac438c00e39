# ----------------------------------------------------------------------
# lateph_sch.py  writes xschem/lateph.sch
# ----------------------------------------------------------------------
# The late sample phases of integrator 2 in the clock generator's style:
# each device with a labelled pin on every terminal. Run from the project
# root: python3 xschem/lateph_sch.py
devs = [
 # name, kind, d/plus, g, s/minus, b, params, comment
 ("MNI0","n","ab","ph2e","vss","vss","l=0.6u w=1u","input inverter into the RC"),
 ("MPI0","p","ab","ph2e","vdd","vdd","l=0.5u w=2.5u",None),
 ("R","r","ab","rd",None,None,"w=0.5e-6 l=155u","about 88 kohm, as the clock generator's"),
 ("C","c","rd","vss",None,None,"w=11u l=11u","about 0.7 of the clock generator's 13 um cap"),
 ("MNR","n","rd","ph2e","vss","vss","l=0.6u w=2u","ph2e empties rd at once when it rises"),
 ("MND","n","d","rd","vss","vss","l=1u w=1u","long channels, as the clock generator's delay inverters"),
 ("MPD","p","d","rd","vdd","vdd","l=1u w=2u",None),
 ("MN1","n","ph2leb","d","vss","vss","l=0.6u w=3u","each output drives one swtg gate"),
 ("MP1","p","ph2leb","d","vdd","vdd","l=0.5u w=7.5u",None),
 ("MN2","n","ph2le","ph2leb","vss","vss","l=0.6u w=3u",None),
 ("MP2","p","ph2le","ph2leb","vdd","vdd","l=0.5u w=7.5u",None),
 ("MN3","n","ph2lb","ph2le","vss","vss","l=1u w=1u","slow stage, so ph2l falls about 1.5 ns after ph2le"),
 ("MP3","p","ph2lb","ph2le","vdd","vdd","l=1u w=2u",None),
 ("MN4","n","ph2l","ph2lb","vss","vss","l=0.6u w=3u",None),
 ("MP4","p","ph2l","ph2lb","vdd","vdd","l=0.5u w=7.5u",None),
]
out = []
out.append("v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}")
out.append("T {----------------------------------------------------------------------\n"
           "lateph.sch  late sample phases of integrator 2\n"
           "written by xschem/lateph_sch.py; edit that script, not this file\n"
           "----------------------------------------------------------------------} -40 -290 0 0 0.4 0.4 {}")
pins = [("ipin","ph2e"),("opin","ph2l"),("opin","ph2lb"),("opin","ph2le"),("opin","ph2leb"),("iopin","vdd"),("iopin","vss")]
y = -200
for k,(sym,lab) in enumerate(pins):
    out.append("C {%s.sym} -300 %d 0 0 {name=p%d lab=%s}" % (sym, y, k+1, lab)); y += 30
l = [0]
def lab(x, y, flip, name):
    l[0] += 1
    return "C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, l[0], name)
for i,(name,kind,a,b,c,bd,par,com) in enumerate(devs):
    x = (i % 4) * 300
    yy = (i // 4) * 200
    if kind in "np":
        model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
        ps = dict(p.split("=") for p in par.split())
        out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=1 m=1 model=%s spiceprefix=X}" % (model, x, yy, name, ps["l"], ps["w"], model))
        top, bottom = (a, c) if kind == "n" else (c, a)   # the PMOS symbol has its source on top
        out.append(lab(x+20, yy-30, 1, top)); out.append(lab(x+20, yy+30, 1, bottom)); out.append(lab(x+20, yy, 1, bd)); out.append(lab(x-20, yy, 0, b))
    elif kind == "r":
        ps = dict(p.split("=") for p in par.split())
        out.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=vss spiceprefix=X b=0 m=1}" % (x, yy, name, ps["w"], ps["l"]))
        out.append(lab(x, yy-30, 1, a)); out.append(lab(x, yy+30, 1, b))
    elif kind == "c":
        ps = dict(p.split("=") for p in par.split())
        out.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}" % (x, yy, name, ps["w"], ps["l"]))
        out.append(lab(x, yy-30, 1, a)); out.append(lab(x, yy+30, 1, b))
    if com:
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (com, x+80, yy-20))
yy = (len(devs)//4 + 1) * 200
out.append("C {capa.sym} 0 %d 0 0 {name=CWD m=1 value=2f footprint=1206 device=\"wire-load estimate\"}" % yy)
out.append(lab(0, yy-30, 1, "d")); out.append(lab(0, yy+30, 1, "vss"))
out.append("T {When ph2e falls, integrator 1's summing node still carries the sense-node\n"
           "voltage and the kicks of the switches that open there. ph2le and ph2l are\n"
           "ph2e with its fall delayed into the non-overlap gap, where integrator 2's\n"
           "positive half takes v1n; the RC tracks the clock generator's over corners.} 0 %d 0 0 0.2 0.2 {}" % (yy + 150))
open("xschem/lateph.sch","w").write("\n".join(out) + "\n")
