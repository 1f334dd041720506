Bitcell write margin by bisection of the bit-line level
* ==============================================================================
* write_margin.sp  Bitcell write margin by bisection of the bit-line level
* ==============================================================================

.param level = 0

* ------------------------------------------------------------------------------
* Cell and supplies
* ------------------------------------------------------------------------------

vvdda    vdda     0   {vdd}
vvdd     vdd      0   {vdd}
xcell    bl blb wl vdda 0 0                  sram_bitcell

* Q holds 1 and the write drives BL toward 0. BLB stays at the supply and BL
* goes to the searched level through 1 kohm, about the write driver's stack
* and the mux in series, each line with the column's bit-line capacitance.
vbl      bl_src   0   pwl(0 {vdd} 0.5n {vdd} 0.6n {level})
rbl      bl_src   bl  1k
xcbl     bl       0   cparasitic C=12.9f
vblb     blb_src  0   {vdd}
rblb     blb_src  blb 1k
xcblb    blb      0   cparasitic C=12.9f

* Word line from a kit buffer into fifteen more cells' load, high for 10 ns
* as in a 50 MHz cycle
vwl      wl_src   0   pwl(0 0 2.0n 0 2.1n {vdd} 12.0n {vdd} 12.1n 0)
rwl      wl_src   wl_in 1k
xbwl     wl wl_in vdd 0                      sg13g2_buf_4
xcwl     wl       0   cparasitic C=28.2f

.ic v(xcell.q)={vdd} v(xcell.qb)=0

.tran 50p 15n

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* The margin is the highest BL level, read on BL itself halfway through the
* pulse, from which the cell still flips. BL at 0 must flip the cell and BL at
* the supply must not, or no figure is printed.

.control
set num_threads=1

* Vectors made before the first run live in the constant plot and so last
* through every rerun.
let bad    = 0
let margin = 0
let low    = 0
let high   = 0
let level  = 0
let step   = 0
let trial  = 0
let rail   = 0

* ends of the range
alterparam level = 0
reset
tran 50p 15n
meas tran supply find v(vdd) at=1n
meas tran stored find v(xcell.q) at=14.5n
meas tran line   find v(bl) at=7n
let rail = supply
if stored > rail / 2
    let bad = 1
end
let margin = line
let high   = rail

alterparam level = $&high
reset
tran 50p 15n
meas tran stored find v(xcell.q) at=14.5n
if stored < rail / 2
    let bad = 1
end

* bisection to about 1 mV
while step < 10
    let trial = (low + high) / 2
    alterparam level = $&trial
    reset
    tran 50p 15n
    meas tran stored find v(xcell.q) at=14.5n
    meas tran line   find v(bl) at=7n
    if stored < rail / 2
        let low    = trial
        let margin = line
    else
        let high = trial
    end
    let step = step + 1
end

if bad = 0
    let write_margin_mv = 1000 * margin
    echo "write_margin_mv = $&write_margin_mv"
else
    echo "write_margin: BL at 0 does not write the cell, or BL at the supply does"
end
quit
.endc
.end
