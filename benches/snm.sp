Read butterfly of one bitcell
* ==============================================================================
* snm.sp  Read butterfly of one bitcell
* ==============================================================================

* ------------------------------------------------------------------------------
* Cell in read condition
* ------------------------------------------------------------------------------

xcell    BL BLB WL VDDARRAY VGND VSS   sram_bitcell

vsupply  VDDARRAY 0   {vdd}
vwl      WL       0   {vdd}
vbl      BL       0   {vdd}
vblb     BLB      0   {vdd}
vgnd     VGND     0   0
vss      VSS      0   0

* ------------------------------------------------------------------------------
* Storage node forcing
* ------------------------------------------------------------------------------
* The sources reach the instance's own storage nodes by their flattened names,
* so the butterfly is taken on the one real cell. ngspice cannot remove a
* source between sweeps, so each one sits behind a resistor that is set to
* 1 mohm to force its node and to 1 Tohm to let it go.

vforceq   force_q   0        0
rforceq   force_q   xcell.q  1e12
vforceqb  force_qb  0        0
rforceqb  force_qb  xcell.qb 1e12

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

.control
set num_threads=1
let supply = @vsupply[dc]

* Q forced, QB read
alter rforceq  = 1e-3
alter rforceqb = 1e12
dc vforceq 0 $&supply 1m
wrdata snm_q_sweep.dat v(xcell.qb)

* QB forced, Q read
alter rforceq  = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $&supply 1m
wrdata snm_qb_sweep.dat v(xcell.q)

quit
.endc
