..
   ============================================================================
   datasheet.rst  Datasheet of the retention SRAM macro
   ============================================================================

=======================================
Retention SRAM 16 x 16, IHP SG13G2
=======================================

1. Description
==============

The macro is a 256-bit 6T SRAM organised as 64 words of 4 bits (16 rows by
16 columns with a 4:1 column mux) on sg13_lv devices. It runs from one
always-on supply of 1.08 to 1.32 V over 0 to 70 C with a 50 MHz clock and
keeps its contents through power-down. In power-down the sources of the cell
pull-downs sit on a virtual ground (VGND) that a diode-connected NMOS clamp
sets, which cuts the array's leakage while every cell keeps its data. A
power-mode sequencer (``sram_seq``) drives the macro's sleep, clamp release
and precharge inputs and tells the host when the macro is ready.

Every figure below names its run (Section 8) and its source: *extracted
leaves* (the five drawn leaves from their extraction, the control, decoder,
footer and sequencer from their schematics), *extracted column*, *extracted
bitcell*, *model* (the retention model on the extracted bitcell), *RTL* or
*routed* (the sequencer through the stock flow).

2. Pins
=======

The pins of the macro (``sram16x16``) and of the sequencer are given in the
following table.

============  =========  ===========================================================
Pin           Direction  Function
============  =========  ===========================================================
CLK           input      Clock, inputs registered on the rising edge
CE            input      Chip enable, an access in the cycle when high
WE            input      Write enable, a write when high and a read when low
A[5:0]        input      Word address (row A[5:2], column group A[1:0])
DIN[3:0]      input      Write data
DOUT[3:0]     output     Read data, held until the next read
SLEEP         input      From the sequencer, holds word lines, SAE and writes off
RELEASE       input      From the sequencer, low opens the sleep switch
PRECHARGE     input      From the sequencer, holds the bitline precharge on
VDDARRAY      supply     Cells and precharge
VDD           supply     Periphery
VSS           supply     Ground
clk           input      Sequencer clock, the same clock as CLK
rst_n         input      Sequencer reset, asserted low asynchronously
pd_req        input      Power-down request, asynchronous to clk
ready         output     High while the macro accepts accesses
============  =========  ===========================================================

3. Modes
========

The sequencer's state sets the mode of the macro as given below. The
states and their transitions are in the sequencer's description (Power-mode
sequencer, Section 2).

============  ===========  =======  =========  =====  =================================
Mode          sleep        release  precharge  ready  Array
============  ===========  =======  =========  =====  =================================
Reset         1            1        1          0      full supply, footer closed
Active        0            1        0          1      accesses
Drain         0            1        0          0      last access completes
Sleep         1            1        1          0      word lines held low
Power-down    1            0        1          0      VGND set by the clamp, data kept
============  ===========  =======  =========  =====  =================================

A power-down request is served in four cycles after it passes the two-stage
synchroniser. When pd_req falls, release rises at once, so VGND returns to
VSS long before ready rises at the second edge after. The host keeps clk
running for at least eight cycles after it raises pd_req or releases rst_n,
and restarts clk before it lowers pd_req.

4. Timing
=========

The timing figures are given in the following table. The host changes its
inputs at the falling edge before the access, and the read data are valid
at the access time after the rising edge that registers the read.

==========================  ==========  ===========  ==========  ================  ===
Figure                      Limit       Value        Corner      Source            Run
==========================  ==========  ===========  ==========  ================  ===
Clock                       50 MHz      50 MHz       all         extracted leaves  A
Read access, edge to DOUT   5 ns        2.697 ns     ss_cold     extracted leaves  A
Read access at typical      \-          1.669 ns     tt          extracted leaves  A
Wake, pd_req to first read  100 ns      82.65 ns     ss_cold     extracted leaves  A
Sequencer setup slack       0 ns min    1.502 ns     slow        routed            A
Sequencer hold slack        0 ns min    0.132 ns     fast        routed            A
==========================  ==========  ===========  ==========  ================  ===

The wake time is counted from pd_req falling 0.1 ns after a rising edge, the
worst phase, to the last DOUT bit of the first read, with a host that
registers ready and presents its read on the following edge.

5. Supply current
=================

The supply current of macro and sequencer in each mode is given below, at
typical (tt, 1.20 V, 27 C) unless stated.

==================================  ======  ===============  ================  ===
Mode                                Limit   Current          Source            Run
==================================  ======  ===============  ================  ===
Active, alternating read and write  100 uA  76.12 uA         extracted leaves  A
Power-down, clock stopped           40 nA   23.58 nA         extracted leaves  A
Power-down at ff_hot (stretch)      500 nA  854 nA, not met  extracted leaves  A
Reset, clock stopped                \-      27.83 nA         extracted leaves  R
==================================  ======  ===============  ================  ===

The power-down current divides into 2.59 nA on VDDARRAY, 15.52 nA on VDD
and 5.46 nA for the sequencer, and the reset current into 5.20, 15.63 and
7.01 nA. In reset the footer is closed, so the cells see the full supply and the
array draws twice its power-down current. Most of the power-down current is
the periphery's on VDD, which is not gated.

6. Results
==========

Every row of the specification is given in the following table with its
figure.

=======================  ======  ==========================================  =============  =================  ===
Row                      Limit   Figure                                      Corner         Source             Run
=======================  ======  ==========================================  =============  =================  ===
function_tt              0 bits  0, both patterns, all 64 words              tt             extracted leaves   A
function                 0 bits  0, both patterns, 16 words                  all five       extracted leaves   A
function_mismatch        0 bits  0 in two samples                            tt             extracted leaves   A
read_access              5 ns    2.697 ns                                    ss_cold        extracted leaves   A
read_access_stretch      3 ns    2.697 ns                                    ss_cold        extracted leaves   A
active_current           100 uA  76.12 uA                                    tt             extracted leaves   A
retention                0 bits  0, both patterns, 16 words                  all five       extracted leaves   A
standby_current          40 nA   23.58 nA                                    tt             extracted leaves   A
standby_current_stretch  500 nA  854 nA, not met                             ff_hot         extracted leaves   A
wake                     100 ns  82.65 ns                                    ss_cold        extracted leaves   A
startup                  0 bits  0                                           all five       extracted leaves   E
read_snm_mean            30 mV   212.2 mV (50 samples)                       ss_cold, 70 C  extracted bitcell  A
read_snm_5sigma (goal)   30 mV   147.1 mV (sigma 13.0 mV)                    ss_cold, 70 C  extracted bitcell  A
retention_pfail          1e-9    2.58e-34 at VGND 106.0 mV (beta 12.16)      ss_cold, 70 C  model              A
model_agreement          15 mV   0.04 mV (at the final MPFP, VGND 605.7 mV)  ss_cold, 70 C  model              A
seq_bench, seq_reset     0       0 failures, 0 unknown outputs               \-             RTL                A
seq_route                0       0 violations                                \-             routed             A
column_function          0 bits  0 (smallest split at SAE 349 mV)            all five       extracted column   B
column_mismatch          0 bits  0 in five samples (split 308 to 380 mV)     ss_cold        extracted column   B
=======================  ======  ==========================================  =============  =================  ===

7. Curves
=========

7.1 Read butterfly
------------------

The read butterfly of the extracted bitcell at ss, 1.08 V, 70 C without
mismatch (run S) is shown below. Its signed read margin is 224.5 mV.

.. image:: datasheet_butterfly.png

7.2 Power-down and wake
-----------------------

VGND and the supply current of macro and sequencer through a power-down
entry from VGND at VSS, 20 us of power-down with the clock stopped, and the
wake (run P, tt) are shown below. The current is averaged over each clock
period. VGND dips below VSS at the entry, because the sleep switch's
gate-drain overlap couples the fall of RELEASE into it, and then rises
towards its settled value.

.. image:: datasheet_powerdown.png

7.3 Retention failure probability
---------------------------------

The model's bit failure probability after ten years against the retention
bias (VGND forced on the extracted bitcell, ss, 1.08 V, 70 C and 0 C) and
against age is shown below (run M). The dashed curves are the first,
linear estimate. The points are the final MPFPs after one re-linearisation,
which lie higher because the on pull-down's sensitivity grows as the lobe
closes.

.. image:: model_pfail_vgnd.png

.. image:: model_pfail_years.png

The retention figures of the model are given in the following table.

================================================  ============  ============
Figure                                            70 C          0 C
================================================  ============  ============
Settled VGND in power-down                        106.0 mV      138.9 mV
Bit Pfail after ten years at the settled VGND     2.58e-34      2.95e-31
Highest VGND for 1e-9, final MPFP                 549.4 mV      not computed
Highest VGND for 1e-9, first estimate             605.7 mV      620.3 mV
Pfail with all six devices aged, settled VGND     1.60e-37      not computed
================================================  ============  ============

At 0 C the final MPFP was computed at the settled VGND and at the first
estimate's 1e-9 bias, where it gives beta 4.86, so the highest VGND that
holds 1e-9 at 0 C lies below 620.3 mV and was not searched. The figure is
per bit and per stored value, for a mismatch-free array operating point, and
the defect densities of a 90 nm study stand in for aging data of this kit
(Retention failure model, Sections 2 and 8).

7.4 Layout
----------

The drawn critical column (layout/sram_column.tcl) is shown below. The
bitcell's pitch is 4.62 by 1.20 um and the column's bounding box 530.8 um2.

.. image:: sram_critical_column.png

8. Runs
=======

The runs that made the figures are listed below. ``make datasheet`` repeats
runs R, S, P and M and redraws the plots of Section 7. The plots and the
figures of runs R, S, P and M were made before the redraw of the column
(design notes 23 to 28) and have not been made again.

===  ========================================================================
Run  Command
===  ========================================================================
A    CI's ``signoff run signoff/sram.toml`` on a clean clone at commit
     fa10ec5 (CPU cost record, Section 9); its startup run at ff_hot
     stopped, and its fault checks were not reached
B    CI's ``signoff run signoff/column.toml`` in the same run
E    the startup decks of run A with the sense amplifiers' power-up lean
     taken out, as committed, run by hand with ngspice at the five corners
R    ``signoff sim benches/datasheet/sram.toml reset --corner tt --samples 0``
S    ``signoff sim signoff/sram.toml snm --corner ss_cold --at temp=70
     --samples 0``
P    ``signoff sim signoff/sram.toml startup --corner tt --samples 0``
M    ``signoff sim signoff/sram.toml model --corner ss_cold --samples 0``
===  ========================================================================
