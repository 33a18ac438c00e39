* plate capacitances of the capacitor arrays and C_off

* ----------------------------------------------------------------------
* caps.sp  plate capacitances of caps_int1, caps_int2 and cap_off
* ----------------------------------------------------------------------
* Each capacitor is read as the charge its bottom plate moves into its top
* plates, with every top plate of the array on one 0 V source as in the
* transfer phase, so the coupling of the other plates counts as in the loop.

* ======================================================================
* Drive
* ======================================================================
Vdrv   drv     0 0 ac 1
Vdrvn  drvn    0 0 ac 1 180

* ======================================================================
* caps_int1, one copy for each bottom plate
* ======================================================================
Xci    tci  drv  tci  0    tci  0    0 caps_int1
Vtci   tci     0 0
Xfb    tfb  0    tfb  drv  tfb  0    0 caps_int1
Vtfb   tfb     0 0
Xdac   tdac 0    tdac 0    tdac drv  0 caps_int1
Vtdac  tdac    0 0

* ======================================================================
* caps_int2, both sides driven in opposite directions
* ======================================================================
* Plates a of C_s2 share each amplifier input with C_I2, as in phi1.
Xs2    ts2p drv  ts2n drvn ts2p 0    ts2n 0    0 caps_int2
Vts2p  ts2p    0 0
Vts2n  ts2n    0 0
Xi2    ti2p 0    ti2n 0    ti2p drv  ti2n drvn 0 caps_int2
Vti2p  ti2p    0 0
Vti2n  ti2n    0 0

* ======================================================================
* C_off
* ======================================================================
Xoff   toff drv cap_off
Vtoff  toff    0 0

.control
set num_threads=1
ac lin 1 500k 500k
let omega = 2 * pi * 500k
let c_i1  = imag(i(vtci)) / omega
let c_fb  = imag(i(vtfb)) / omega
let c_dac = imag(i(vtdac)) / omega
let c_s2  = (imag(i(vts2p)) - imag(i(vts2n))) / (2 * omega)
let c_i2  = (imag(i(vti2p)) - imag(i(vti2n))) / (2 * omega)
let c_off = imag(i(vtoff)) / omega
rusage all

* ======================================================================
* Figures
* ======================================================================
echo "c_i1_f = $&c_i1"
echo "c_fb_f = $&c_fb"
echo "c_dac_f = $&c_dac"
echo "c_s2_f = $&c_s2"
echo "c_i2_f = $&c_i2"
echo "c_off_f = $&c_off"
.endc
.end
