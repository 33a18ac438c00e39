* cap_test capacitance from a charge step into a held top plate

* ----------------------------------------------------------------------
* cap_test.sp  C_test from the charge of a 1 V bottom-plate step
* ----------------------------------------------------------------------
* The top plate is held at 0 V by an ideal charge amplifier, as on the
* summing node, so only the plate-to-plate capacitance counts.

* charge amplifier, 1 pF and a gain of 1e9, with a DC path of 1 Tohm
* (1 s) for the operating point
Eamp  out 0 0 top 1e9
Cint  out top 1p
Rdc   out top 1t

Vbot  bot 0 pwl(0 0 10n 0 12n 1)

Xdut top bot cap_test

.control
set num_threads=1
tran 20p 30n
meas tran v_start find v(out) at=5n
meas tran v_end   find v(out) at=25n
let c_test = v_start - v_end
if c_test > 0
  echo "c_test_pf = $&c_test"
end
.endc
.end
