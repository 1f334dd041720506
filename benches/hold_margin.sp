Hold butterfly of one bitcell with a Vth shift on every gate
* ==============================================================================
* hold_margin.sp  Hold butterfly with gate shift sources
* ==============================================================================
* hold_setup.inc in the run folder loads the model section and sets .temp and
* the parameters vdd and vgnd.

.include hold_setup.inc

* ------------------------------------------------------------------------------
* Cell copy with gate sources
* ------------------------------------------------------------------------------
* A copy of sram_bitcell (same devices, sizes and nodes, without the storage
* node caps that a DC sweep does not see) with a DC source in series with each
* gate. Keep it in step with xschem/sram_bitcell.sch by hand, because the
* product cell has no place for the sources. Each source weakens
* its device when positive: it lowers an NMOS gate and raises a PMOS gate.

.subckt hold_cell BL BLB WL VDDARRAY VGND VSS
vpul gpul QB     0
vpdl QB   gpdl   0
vpur gpur Q      0
vpdr Q    gpdr   0
vpgl WL   gpgl   0
vpgr WL   gpgr   0
XMPUL Q  gpul VDDARRAY VDDARRAY sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPDL Q  gpdl VGND     VSS      sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPUR QB gpur VDDARRAY VDDARRAY sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPDR QB gpdr VGND     VSS      sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPGL BL gpgl Q        VSS      sg13_lv_nmos w=0.15u l=0.16u ng=1 m=1
XMPGR BLB gpgr QB      VSS      sg13_lv_nmos w=0.15u l=0.16u ng=1 m=1
.ends hold_cell

* ------------------------------------------------------------------------------
* Cell at the retention bias
* ------------------------------------------------------------------------------

xcell    VDDARRAY VDDARRAY VSS VDDARRAY VGND VSS   hold_cell

vsupply  VDDARRAY 0   {vdd}
vgnd     VGND     0   {vgnd}
vss      VSS      0   0

* ------------------------------------------------------------------------------
* Storage node forcing
* ------------------------------------------------------------------------------
* Each forcing source sits behind a resistor that is set to 1 mohm to force
* its node and to 1 Tohm to let it go, as in snm.sp.

vforceq   force_q   0        0
rforceq   force_q   xcell.q  1e12
vforceqb  force_qb  0        0
rforceqb  force_qb  xcell.qb 1e12

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
* One butterfly unshifted (hold_none_*), then one for each device shifted by
* +20 mV (hold_<device>_p_*) and by -20 mV (hold_<device>_m_*).

.control
set num_threads=1
set wr_singlescale
let supply = @vsupply[dc]
let step   = 0.02

* unshifted
alter rforceq  = 1e-3
alter rforceqb = 1e12
dc vforceq 0 $&supply 1m
wrdata hold_none_q.dat v(xcell.qb)
alter rforceq  = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $&supply 1m
wrdata hold_none_qb.dat v(xcell.q)

* one device at a time
foreach device pul pdl pur pdr pgl pgr
  alter @v.xcell.v$device[dc] = step
  alter rforceq  = 1e-3
  alter rforceqb = 1e12
  dc vforceq 0 $&supply 1m
  wrdata hold_{$device}_p_q.dat v(xcell.qb)
  alter rforceq  = 1e12
  alter rforceqb = 1e-3
  dc vforceqb 0 $&supply 1m
  wrdata hold_{$device}_p_qb.dat v(xcell.q)

  alter @v.xcell.v$device[dc] = -step
  alter rforceq  = 1e-3
  alter rforceqb = 1e12
  dc vforceq 0 $&supply 1m
  wrdata hold_{$device}_m_q.dat v(xcell.qb)
  alter rforceq  = 1e12
  alter rforceqb = 1e-3
  dc vforceqb 0 $&supply 1m
  wrdata hold_{$device}_m_qb.dat v(xcell.q)

  alter @v.xcell.v$device[dc] = 0
end

quit
.endc
