* ----------------------------------------------------------------------
* sensor_tracking.spice  bench sensor built from the kit's MIM
* ----------------------------------------------------------------------
* dC_X side for 0.5 pF x dc, from 1.5 fF/um^2 and 0.04 fF/um of edge
.param cdx_ff    = {max(500 * dc, 2.2)}
.param sdx_um    = {(-0.16 + sqrt(0.0256 + 6 * cdx_ff)) / 3}

* ======================================================================
* sensing branch, excp to sns
* ======================================================================

* C_N, eight units of the cap_off geometry, top plates on the pin
XCNX0  sns  excp  cap_cmim w=12.86u l=12.86u
XCNX1  sns  excp  cap_cmim w=12.86u l=12.86u
XCNX2  sns  excp  cap_cmim w=12.86u l=12.86u
XCNX3  sns  excp  cap_cmim w=12.86u l=12.86u
XCNX4  sns  excp  cap_cmim w=12.86u l=12.86u
XCNX5  sns  excp  cap_cmim w=12.86u l=12.86u
XCNX6  sns  excp  cap_cmim w=12.86u l=12.86u
XCNX7  sns  excp  cap_cmim w=12.86u l=12.86u

* dC_X
* Below 2.2 fF the square would fall under the 1.14 um minimum plate, so the
* cap stays at that size and at dc = 0 is cut from the pin by 1 Tohm.
XCDX   dcx  excp  cap_cmim w={sdx_um * 1u} l={sdx_um * 1u}
RDX    dcx  sns   {dc > 0 ? 1 : 1e12}

RGX    sns  excp  {1 / gx}

* ======================================================================
* reference branch, excp to ref
* ======================================================================
XCNN0  ref  excp  cap_cmim w=12.86u l=12.86u
XCNN1  ref  excp  cap_cmim w=12.86u l=12.86u
XCNN2  ref  excp  cap_cmim w=12.86u l=12.86u
XCNN3  ref  excp  cap_cmim w=12.86u l=12.86u
XCNN4  ref  excp  cap_cmim w=12.86u l=12.86u
XCNN5  ref  excp  cap_cmim w=12.86u l=12.86u
XCNN6  ref  excp  cap_cmim w=12.86u l=12.86u
XCNN7  ref  excp  cap_cmim w=12.86u l=12.86u

RGN    ref  excp  {1 / gn}

* ======================================================================
* resistor branch, excp to res
* ======================================================================
RRES   res  excp  636.6k

* pad and board estimates
CPSNS  sns  vss   0.2p
CPREF  ref  vss   0.2p
CPRES  res  vss   0.2p
