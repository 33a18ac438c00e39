* swtg on-resistance across the signal range

* ----------------------------------------------------------------------
* swtg.sp  switch on-resistance at 0.5, 1.5 and 2.5 V
* ----------------------------------------------------------------------

* supplies and gate drive
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Ven  en   0 {vdd}
Venb enb  0 0

* signal through 50 ohm, 10 uA drawn through the switch
Vsig sig  0 1.5
Rsig sig  a 50
Isig b    0 10u

Xsw a b en enb vdd vss swtg

.control
set num_threads=1
alter vsig dc = 0.5
op
let ron_0v5 = (v(a) - v(b)) / 10u
if ron_0v5 > 0
  echo "ron_0v5_ohm = $&ron_0v5"
end

alter vsig dc = 1.5
op
let ron_1v5 = (v(a) - v(b)) / 10u
if ron_1v5 > 0
  echo "ron_1v5_ohm = $&ron_1v5"
end

alter vsig dc = 2.5
op
let ron_2v5 = (v(a) - v(b)) / 10u
if ron_2v5 > 0
  echo "ron_2v5_ohm = $&ron_2v5"
end

.endc
.end
