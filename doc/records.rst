..
   ============================================================================
   records.rst  Runs outside CI and their results
   ============================================================================

=====================
Runs outside CI
=====================

The runs below are too long for CI or are made once. Each is a make target
(mk/records.mk) whose results are recorded here, failures included. Every
figure comes from ngspice on the macro with its drawn leaves extracted
(sram_bitcell, sram_precharge, sram_colmux, sram_sense_amp and
sram_write_driver) and the levels above them in SPICE, unless a section says
otherwise.

1. Whole array at every corner
==============================

CI writes and reads all 64 words, both patterns, at the typical corner
alone (row function_tt), and 16 words, one in every row, at the other
corners and under mismatch. ``make sweep`` writes and reads all 64 words with
both patterns at the four other corners, and ``make sweep-mismatch`` does the
same at the typical corner under the two mismatch samples of row
function_mismatch, because a 64-word run costs about 20 to 40 minutes of CPU.
The results of ``make sweep`` are given in the following table.

=========  =======  =====  ============  ===============
Corner     Pattern  Wrong  Access (ns)   Active current
                    bits                 (uA)
=========  =======  =====  ============  ===============
ss_cold    0        0      2.620         67.29
ss_cold    1        0      2.620         67.35
ff_hot     0        0      1.190         87.78
ff_hot     1        0      1.190         87.86
sf_cold    0        0      2.080         68.18
sf_cold    1        0      2.080         68.24
fs_hot     0        0      2.094         68.11
fs_hot     1        0      2.096         68.18
=========  =======  =====  ============  ===============

Every word reads back at every corner. The eight runs took 59 minutes on
the eight cores and 341 minutes of CPU in all, sharing the machine with
about five other ngspice runs. The command was:

.. code-block:: sh

   make sweep

The results of ``make sweep-mismatch`` (typical corner, 1.2 V, 27 C, seeds 1
and 2 as in CI) are given in the following table. Sample 0 is the nominal
run that the command makes beside the two samples.

=========  =======  ======  =====  ============  ===============
Corner     Pattern  Sample  Wrong  Access (ns)   Active current
                            bits                 (uA)
=========  =======  ======  =====  ============  ===============
tt         0        0       0      1.683         75.80
tt         0        1       0      1.704         75.91
tt         0        2       --     --            --
tt         1        0       0      1.685         75.87
tt         1        1       0      1.705         75.91
tt         1        2       0      1.685         76.12
=========  =======  ======  =====  ============  ===============

Pattern 0 under sample 2 stopped 2,711.29 ns into its 2,732 ns run, in its
last cycle, with "Timestep too small" at the control's clock buffer
(``xdut.xctrl.xckbuf.net1``), 1.3 ns after a rising clock edge, so the
command ended with an error and that run has no figures. A second run of
the same deck stopped at the same time and node. The deck was then run by
hand with the bench's ``.option trtol=7`` changed to 5 and to 1 (the
reference of doc/cost.rst Section 5), and judged by
``benches/memcheck.py function`` on its output: 0 wrong bits at both, access
1.658 ns and 1.622 ns, 75.78 and 75.91 uA. The stop is therefore one of the
integrator and not of the circuit (design note 21). The six runs of the
command took about 31 minutes on eight cores; the three hand runs took 20,
24 and 40 minutes of one core each. The command was:

.. code-block:: sh

   make sweep-mismatch

Pattern 0 was run again under the same samples once the CE register was
clocked from CLK (design note 23) and the function bench started in Active
(doc/cost.rst Section 8), at the bench's own settings (``trtol=7``). The
results are given in the following table. The three runs took 25.5 to 26.1
minutes each, side by side with five other ngspice runs.

=========  =======  ======  =====  ============  ===============
Corner     Pattern  Sample  Wrong  Access (ns)   Active current
                            bits                 (uA)
=========  =======  ======  =====  ============  ===============
tt         0        0       0      1.669         76.09
tt         0        1       0      1.677         76.45
tt         0        2       0      1.638         76.22
=========  =======  ======  =====  ============  ===============

The instance that stopped, pattern 0 under sample 2, now runs to its end
with every word read back. Pattern 1 was not run again. The command was:

.. code-block:: sh

   signoff sim signoff/sram.toml function --corner tt --at words=64 \
       --at pattern=0 --samples 2 -j 3

2. Crossings of the ranges
==========================

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, beyond CI's five corners. The corners are
defined in benches/crossings/, which include the configurations of signoff/
and add the corners below. The column bench covers the drawn column with the
control and decoder, the snm bench the bitcell, and the retention bench the
footer, the sequencer and power-down.

==============  =======  ======  ======  =========  ================================
Crossing        Process  Supply  Temp    Res, cap   Why
                         (V)     (C)
==============  =======  ======  ======  =========  ================================
ss_cold_high    ss       1.32    0       wcs        slow and cold at the high supply
ss_hot          ss       1.08    70      wcs        slow and hot
ff_cold         ff       1.32    0       bcs        fast and cold
ff_hot_low      ff       1.08    70      bcs        fast and hot at the low supply
ss_cold_bcs     ss       1.08    0       bcs        slow transistors, fast passives
ff_hot_wcs      ff       1.32    70      wcs        fast transistors, slow passives
==============  =======  ======  ======  =========  ================================

The results are given in the following table (column bench: errors over
both values written and read, the smallest data-line split at SAE and the
access time; snm: the nominal read margin; retention: pattern 0, 16 words).

==============  ======  ==========  ==========  ========  ======  =========  ========  ===========
Crossing        Column  Split at    Column      Read SNM  Wrong   VGND in    Wake      Power-down
                wrong   SAE (mV)    access      (mV)      bits    power-     (ns)      current
                bits                (ns)                  after   down (mV)            (nA)
                                                          hold
==============  ======  ==========  ==========  ========  ======  =========  ========  ===========
ss_cold_high    0       428.3       1.564       290.6     0       172.3      81.61     4.20
ss_hot          0       348.1       2.627       224.5     0       106.0      82.78     9.69
ff_cold         0       601.6       1.087       240.4     0       128.5      81.11     96.2
ff_hot_low      0       504.1       1.646       185.9     0       192.3      81.73     681.7
ss_cold_bcs     0       323.8       2.586       235.0     0       138.9      82.76     1.50
ff_hot_wcs      0       625.7       1.170       218.8     0       208.9      81.20     855.0
==============  ======  ==========  ==========  ========  ======  =========  ========  ===========

Every block works at every crossing, and no row that holds at those corners
is missed there: the wake stays below 100 ns and the read margin above
30 mV. The power-down currents at the fast corners stand against no row of
the specification, since its limit of 40 nA holds at typical and the stretch
row of 500 nA at fast, 1.32 V, 70 C, which CI's ff_hot gives. The res and cap
corners move little here: the design has no kit resistor or MIM capacitor,
and the retention run at ss_cold_bcs gave the same power-down current as
the ss_cold run of doc/cost.rst Section 5 (1.5002 nA) and a wake 0.02%
apart. The runs were:

.. code-block:: sh

   make crossings

3. One weak cell
================

A copy of the macro has one cell (slice 0, column group 2, row 5, so bit 0 of
word 22) weakened by a resistive open in the source of its left pull-down,
the defect that a march test is meant to find. The patch that makes the copy
is tests/cases/weak_cell/weak_cell.patch, and ``make weak-cell`` applies it
in build/weak and runs the benches below. The open was raised until the snm
bench, pointed at a lone copy of the weak cell, gave a negative read margin.
The read margins at tt are given in the following table.

==============  ================
Open (kohm)     Read SNM (mV)
==============  ================
20              80.2
100             -25.7
200             -64.4
500             -108.1
==============  ================

With 200 kohm, the function bench was run at tt with pattern 1, which
writes a 0 into the weak cell, so that its weak pull-down holds the low
node. The results are given in the following table.

=========  ======  =====================================================
Words      Wrong   Note
           bits
=========  ======  =====================================================
16         0       The cell flips during its one read, about 0.2 ns after
                   the word line rises, but SAE fires while BL is still
                   27 mV below BLB from the old state, so DOUT is right
                   and the flip is never read (design note 15).
64         1       The run accesses the cell's row three times between its
                   write and its read (word 23 written, words 20 and 21
                   read), so it has flipped before its read, which returns
                   1 for bit 0 of word 22.
=========  ======  =====================================================

The 64-word function bench therefore reports the flip. These runs were
made on a copy of the project taken before the leaves were drawn, so every
leaf there was simulated from its schematic with the estimated wire loads of
that time, and the weak cell's copy is a schematic with the open added. The
commands were those of ``make weak-cell`` (the 16-word run with
``--at words=16`` in place of 64, and the open set in the copy's
``.param ropen``). The 64-word run took 42 minutes of CPU.

4. Planted faults
=================

Each circuit and logic fault was run on a patched copy of the project before
its [[fault]] entry was kept. The runs are given in the following table
(nominal runs without mismatch unless stated).

==============================  ==================================  =========================================
Patch                           Run                                 Result
==============================  ==================================  =========================================
ctrl_write_enable_polarity      column bench at tt and ss_cold      1 wrong bit at each, so column_function
                                                                    fails (kept as a fault)
ctrl_sae_stage (in              column bench at all five corners    0 wrong bits, split at SAE 44.1 mV at
tests/cases/ctrl_sae_stage)                                         ss_cold (318 mV without the fault), 48.8
                                                                    to 85.1 mV elsewhere
ctrl_sae_stage                  column bench, five mismatch         1 wrong bit in sample 2, split 24.9 to
                                samples at ss_cold                  58.4 mV, so column_mismatch fails
seq_one_flop_request            seq_bench                           12,990 failed checks, and the Wake
                                                                    proof fails (kept as a fault)
footer_clamp_gate (in           model bench at ss_cold, 70 C and    VGND settles at 258.6 mV (70 C) and
tests/cases/footer_clamp_gate)  0 C                                 491.5 mV (0 C) against 106.0 and 138.9
                                                                    mV. Pfail at 70 C near 1e-25 (from the
                                                                    final beta of 11.0 at 200 mV and 9.7 at
                                                                    300 mV), so retention_pfail still
                                                                    holds, and the bench stopped in its
                                                                    0 C search at 491.5 mV
footer_clamp_length (same       model bench at ss_cold, 70 C and    VGND settles at 128.6 mV (70 C) and
folder)                         0 C                                 148.4 mV (0 C). Pfail at 70 C 6.8e-33
                                                                    against 2.6e-34 as built, so
                                                                    retention_pfail still holds
footer_clamp_pmos (same         model bench at ss_cold, 70 C and    VGND settles at 269.2 mV (70 C) and
folder)                         0 C                                 494.3 mV (0 C), and the bench stopped
                                                                    in its 0 C search ("source stepping
                                                                    failed") with no figure
footer_vgnd_pin                 model bench at ss_cold, 70 C and    VGND settles at 1,059.9 mV (70 C),
                                0 C                                 where no cell holds, so Pfail is 1 and
                                                                    retention_pfail fails; 896.5 mV at 0 C,
                                                                    Pfail 0.80 from the first estimate;
                                                                    snm_error 0.04 mV as built (kept as a
                                                                    fault)
==============================  ==================================  =========================================

None of the three slips of the clamp moves a model row past its limit.
With the clamp off, the sleep switch's own leakage holds VGND at 258.6 mV at
ss, 70 C, well below the 549 mV where the model's Pfail reaches 1e-9, so no
slip of the clamp alone can reach the limit. The footer has two devices and
three pins (VGND, RELEASE, VSS), and RELEASE is at VSS in power-down, so no
slip of one device can pull VGND up either: the other device holds it below
about 270 mV. Only a slip that cuts both devices from VGND or from VSS
lifts VGND past the 1e-9 bias. The footer's VGND pin labelled VGDN is such
a slip, and it is the fault kept in signoff/sram.toml. Its first run
stopped the model at the array step with no figure, which the sign-off
counts as no catch; the model now gives Pfail 1 for an array that has lost
a value (design note 20), and the run in the table is with that model. Two
of the clamp runs stopped in the model's 0 C search near a VGND of 490 mV,
which shows that the model's search does not converge there (Retention
failure model, Section 8). The model runs were made in a copy of the
project with the patch applied and ``make netlists``, with
``signoff sim signoff/sram.toml model --corner ss_cold --samples 0``; the
footer_vgnd_pin run took 174 s of CPU.

The SAE fault is a slip that the column bench only just catches, through
one mismatch sample, because the sense amplifier still resolves a 44 mV
split without offset. It is kept as a recorded case, and the control's
fault in CI is the write-enable polarity, which failed at both corners run.
A third control slip, SAE taken from the replica's inverted stage, holds
SAE low in every read, so the column bench's judge stops with "SAE never
rises"; the sign-off counts a crash as no catch, so it was not kept.

The column runs were made in a copy of the project with the patch applied
and ``make netlists``, with
``signoff sim signoff/column.toml column --corner CORNERS --samples 0`` and,
for the mismatch run, ``--corner ss_cold --samples 5``. Each column run took
about 6 minutes of CPU.

5. Tiles of the drawn leaves
============================

``make tiles`` draws a 4 by 2 tile of bitcells (sram_tile_bitcell) and a
4-column slice of two rows with precharge and mux legs (sram_tile_slice) in
the same Magic script as the column, with odd columns mirrored about their
left edge and odd rows about their bottom edge, and runs the kit's main and
maximal KLayout decks on each (deck defaults, one thread). The marker counts
before and after the bitcell's redraw (design note 26) are given in the
following table.

==================================  ===================================  =====
Tile                                Before                               After
==================================  ===================================  =====
bitcell 4 by 2, columns mirrored    Gat.b 10, M1.b 6, M3.b 6, V1.b 6,    0
                                    V2.b 6 (34)
bitcell 4 by 2, columns repeated    Gat.b 24, M1.b 6, M3.b 6, V1.b 6,    0
                                    V2.b 6 (48)
slice, columns mirrored             the bitcell's 34 and NW.b1 3 (37)    0
slice, columns repeated             51                                   0
==================================  ===================================  =====

The rows with repeated columns were one-off runs of the same decks on tiles
drawn without the mirroring, and are not part of the target. ``make all``
runs ``make tiles`` and fails on any marker, so every CI run repeats the
mirrored rows. The command was:

.. code-block:: sh

   make tiles
