* ----------------------------------------------------------------------
* sensor_fixed.spice  bench sensor of plain capacitors
* ----------------------------------------------------------------------
* A separate sensor chip does not follow the kit's MIM corner, so its
* capacitors are ideal elements of the nominal values. Each branch has 10 ohm
* of lead and electrode; ideal capacitors straight on the pin stop the run on
* its first step at ff_hot.

* ======================================================================
* sensing branch, excp to sns
* ======================================================================
RLX    sns  snsx  10
CNX    snsx excp  {2.0p + 0.5p * dc}
RGX    sns  excp  {1 / gx}

* ======================================================================
* reference branch, excp to ref
* ======================================================================
RLN    ref  refx  10
CNN    refx excp  2.0p
RGN    ref  excp  {1 / gn}

* ======================================================================
* resistor branch, excp to res
* ======================================================================
RRES   res  excp  636.6k

* pad and board estimates
CPSNS  sns  vss   0.2p
CPREF  ref  vss   0.2p
CPRES  res  vss   0.2p
