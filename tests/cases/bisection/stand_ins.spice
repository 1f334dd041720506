* ==============================================================================
* stand_ins.spice  Behavioural stand-ins for the bisection benches' cells
* ==============================================================================
* Test stand-ins only: each cell of the two bisection decks with a known
* answer, so the decks' searches can be checked without the kit's models.

.subckt cparasitic 1 2 C=1f
c1 1 2 {C}
.ends

.subckt sram_precharge BL BLB PRE_N VDDARRAY
rbl  BL  VDDARRAY 1e12
rblb BLB VDDARRAY 1e12
.ends

.subckt sram_colmux BL BLB DL DLB SEL SEL_N VDD VSS
rbl  BL  DL  1k
rblb BLB DLB 1k
.ends

.subckt sram_write_driver DIN WEN DL DLB VDD VSS
rdl  DL  VSS 1e12
rdlb DLB VSS 1e12
.ends

* Comparator with its flip at DL - DLB = offset. SN falls when DL wins and SP
* when DLB wins, and both stay high within 1 uV of the flip.
.subckt sram_sense_amp DL DLB SAE DOUT VDD VSS offset=0
bdout DOUT VSS v = v(SAE) > 0.5 * v(VDD) ? v(VDD) * (v(DL, DLB) > {offset}) : 0
bsn   sn   VSS v = v(SAE) > 0.5 * v(VDD) && v(DL, DLB) > {offset} + 1u ? 0 : v(VDD)
bsp   sp   VSS v = v(SAE) > 0.5 * v(VDD) && v(DL, DLB) < {offset} - 1u ? 0 : v(VDD)
rq    q    VSS 1meg
rqn   qn   VSS 1meg
.ends

* Cell holding 1 that flips while WL is high and BL is below trip
.subckt sram_bitcell BL BLB WL VDDARRAY VGND VSS trip=0.3
cq   q  VSS 10f
bq   VSS q i = v(WL) > 0.5 * v(VDDARRAY) && v(BL) < {trip} ? -1e-3 * v(q) : 0
rqb  qb VSS 1meg
rbl  BL VSS 1e12
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
by Y VSS v = v(A) > 0.5 * v(VDD) ? 0 : v(VDD)
.ends

.subckt sg13g2_buf_2 X A VDD VSS
bx X VSS v = v(A) > 0.5 * v(VDD) ? v(VDD) : 0
.ends

.subckt sg13g2_buf_4 X A VDD VSS
bx X VSS v = v(A) > 0.5 * v(VDD) ? v(VDD) : 0
.ends
