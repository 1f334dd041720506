Sense amplifier offset by bisection of the data-line split
* ==============================================================================
* sa_offset.sp  Sense amplifier offset by bisection of the data-line split
* ==============================================================================

.param split = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd     vdd      0   {vdd}
vvdda    vdda     0   {vdd}

* ------------------------------------------------------------------------------
* Bit lines and the selected mux leg
* ------------------------------------------------------------------------------
* Both bit lines start at the supply, as after precharge. The line that a
* cell would discharge moves to its level through 2 kohm, about a cell's
* access device, and DL and DLB see the bit lines behind the selected mux leg
* as in a read.

vbl      bl_src   0   pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd - max(0, -split)})
rbl      bl_src   bl  2k
xcbl     bl       0   cparasitic C=12.9f
vblb     blb_src  0   pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd - max(0, split)})
rblb     blb_src  blb 2k
xcblb    blb      0   cparasitic C=12.9f

xpre     bl blb vdd vdda                     sram_precharge
xmux     bl blb dl dlb vdd 0 vdd 0           sram_colmux
xcdl     dl       0   cparasitic C=3f
xcdlb    dlb      0   cparasitic C=3f

* ------------------------------------------------------------------------------
* Sense amplifier, its write driver and DOUT's next stage
* ------------------------------------------------------------------------------

xsa      dl dlb sae dout vdd 0               sram_sense_amp
xwd      0 0 dl dlb vdd 0                    sram_write_driver
xload    nload dout vdd 0                    sg13g2_inv_1

* SAE from a kit buffer, 1.5 ns after the split is set
vsae     sae_src  0   pwl(0 0 2.0n 0 2.1n {vdd})
rsae     sae_src  sae_in 1k
xbsae    sae sae_in vdd 0                    sg13g2_buf_2

* output latch starts at 0, so DOUT rises only when the latch takes DL high
.ic v(xsa.q)=0 v(xsa.qn)={vdd}

.tran 20p 6n

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Each step reruns the same sample with a new split. DOUT at 1 means the
* latch took DL as the higher line. A step that leaves SN and SP both high
* sits on the offset itself, so the search stops there. An offset outside
* the range leaves one end of it unmoved, and no figure is printed.

.control
set num_threads=1
let range = 0.15
let low   = -range
let high  = range
let step  = 0

while step < 9
    let trial = (low + high) / 2
    alterparam split = $&trial
    reset
    tran 20p 6n
    meas tran supply find v(vdd) at=1n
    meas tran out    find v(dout) at=5.9n
    meas tran sn     find v(xsa.sn) at=5.9n
    meas tran sp     find v(xsa.sp) at=5.9n
    let step = step + 1
    if out > supply / 2
        let high = trial
    else
        let low = trial
    end
    if sn > supply / 4
        if sp > supply / 4
            let low  = trial
            let high = trial
            let step = 9
        end
    end
end

if abs(low + range) < 1e-6 | abs(high - range) < 1e-6
    echo "sa_offset: the offset lies outside +-$&range V"
else
    let offset_mv = 500 * (low + high)
    echo "offset_mv = $&offset_mv"
end
quit
.endc
.end
