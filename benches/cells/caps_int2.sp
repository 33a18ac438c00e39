* caps_int2 plate ratios by charge transfer into held amplifier inputs

* ----------------------------------------------------------------------
* caps_int2.sp  C_s2/C_I2 of both sides from differential charge steps
* ----------------------------------------------------------------------
* On each side the C_s2 and C_I2 top plates share the amplifier input, as
* in ph1, held at 0 V by an ideal charge amplifier, so only the capacitance
* from the stepped bottom plates to that input counts. The bottom plates
* of the two sides step in opposite directions, as the signal does, so the
* coupling from one side's bottom plates to the other side's input counts
* with its own sign. The charge is read from the amplifier outputs after
* each step has settled.

* charge amplifiers, 10 pF and a gain of 1e9, with DC paths of 1 Tohm
* (10 s) for the operating point
Eampp  outp 0 0 ip 1e9
Cintp  outp ip 10p
Rdcp   outp ip 1t
Eampn  outn 0 0 in 1e9
Cintn  outn in 10p
Rdcn   outn in 1t

* C_s2 bottom plates stepped by +1 V and -1 V, then those of C_I2
Vs2p  s2p 0 pwl(0 0 10n 0 12n  1)
Vs2n  s2n 0 pwl(0 0 10n 0 12n -1)
Vi2p  i2p 0 pwl(0 0 30n 0 32n  1)
Vi2n  i2n 0 pwl(0 0 30n 0 32n -1)

Xdut ip s2p in s2n ip i2p in i2n 0 caps_int2

.control
set num_threads=1
tran 20p 50n
meas tran p_start find v(outp) at=5n
meas tran p_s2    find v(outp) at=25n
meas tran p_i2    find v(outp) at=45n
meas tran n_start find v(outn) at=5n
meas tran n_s2    find v(outn) at=25n
meas tran n_i2    find v(outn) at=45n
let q_s2p = p_start - p_s2
let q_i2p = p_s2 - p_i2
let q_s2n = n_s2 - n_start
let q_i2n = n_i2 - n_s2
if q_i2p > 0 & q_i2n > 0
  let ratio_p = q_s2p / q_i2p
  let ratio_n = q_s2n / q_i2n
  let err_p   = 100 * (ratio_p / 2 - 1)
  let err_n   = 100 * (ratio_n / 2 - 1)
  let c_i2p   = q_i2p * 10
  let c_i2n   = q_i2n * 10
  echo "c_i2p_pf = $&c_i2p"
  echo "c_i2n_pf = $&c_i2n"
  echo "ratio_p = $&ratio_p"
  echo "ratio_n = $&ratio_n"
  echo "s2_err_pct = $&err_p"
  echo "s2_err_pct = $&err_n"
end
.endc
.end
