..
   ============================================================================
   design_notes.rst  Design failures met on the way, with cause and fix
   ============================================================================

============
Design notes
============

Each note below records a failure met while the first cut was built, what
caused it and how it was fixed. Figures name the run that made them and come
from the schematic.

1. Synthesis script could not run
=================================

The sequencer's Yosys script was written as a ``.ys`` file with
``$::env(LIB)`` in it. A ``.ys`` script expands no Tcl, so Yosys stopped with
"File `$::env(LIB)' not found". Once the paths were filled in, ``check
-assert`` still failed, because without the Liberty read as a cell library
Yosys does not know which kit pins are outputs, and it reported every output
port as undriven.

Fix: the script is now Tcl (``scripts/seq_synth.tcl``, run with ``yosys -c``)
and reads the typical Liberty with ``read_liberty -lib`` before
``hierarchy``.

2. A plain operating point left the array metastable
====================================================

The retention bench first took its DC reference of VGND from an ``op``
analysis, with ``.ic`` and ``.nodeset`` on every stored node. ngspice applies
``.ic`` only to a transient, and the operating point of the whole macro needs
gmin stepping, which drops every ``.nodeset``. Every cell came out at its
metastable point (Q = QB = 0.585 V at tt), RELEASE came out high and VGND at
18 mV, so the bench's VGND guard could never hold.

Fix: the DC reference is the operating point of a separate, zero-length
transient analysis, which ngspice solves with the ``.ic`` nodes held. With it
the cells hold their data, RELEASE is low and VGND is 121 mV at tt (scratch
run of the retention deck's operating point, schematic).

3. Holding the low node at 0 V drained VGND
===========================================

In power-down the low node of a cell sits at VGND, not at VSS. An ``.ic`` of
0 V on it would hold it below VGND while the operating point is solved, and
the on pull-down would then drain VGND towards the held node.

Fix: the retention bench holds only the high node of every cell at VDDARRAY
and lets the low node settle. The control's input registers are held too
(net5 and net2 of each sg13g2_dfrbp_1), because free ones came out
metastable, which would draw crossbar current through the whole hold with the
clock stopped.

4. VGND stayed near 0.15 V at ss with every small clamp
=======================================================

The plan sized the clamp so that the fresh hold margin at ss, 1.08 V, 0 C
falls to about 240 mV. At that corner every 0.15 um wide clamp tried left
VGND between 142.5 and 151.0 mV, the 0.15/4 um clamp gave a lower VGND than the 0.15/1 um
one, and narrowing the sleep switch to 0.15 um moved VGND by 1 mV. This was
first taken to mean that the cells' own paths to VSS hold VGND whatever the
clamp.

A split of the currents at VGND showed that reading to be wrong. The cells
have no DC path from VGND to VSS apart from their source junctions, which
carry 3 fA. At ss, 0 C the cells send 95.1 pA into VGND, the clamp's channel
carries 90.9 pA of it back to VSS and the sleep switch 4.3 pA, while the
clamp's gate and junction carry less than 1 fA. The clamp therefore sets
VGND. The 0.15/4 clamp conducts more than the 0.15/1 one at the same bias
because the threshold of the kit's lv NMOS falls with channel length (270 mV
at 4 um against 318 mV at 1 um, ss, 0 C). At 0 C the lower threshold more
than makes up for the longer channel (90.8 against 63.2 pA at 142.5 mV), so
the longer clamp holds VGND lower. The split at ss, tt and ff and VGND
against clamp size are given in Section 6 of the Hand MPFP estimate of the
retention hold margin (scratch copies of the retention deck's operating
point with zero-volt sources at VGND, schematic).

Fix: the clamp stays at 0.15/4 um. At ss, 0 C it holds VGND at 142.5 mV,
which leaves 422 mV of hold margin against at most 155 mV needed, and at ff,
1.32 V, 70 C it gives the highest VGND of the sizes tried (209.3 mV), so the
least leakage there. No diode-connected clamp can trade the spare margin for
leakage at ss, because the margin falls to the needed one only near
VGND = 0.7 V, where each size tried conducts more than 1 uA against the
array's 0.1 nA. The full model must still confirm the failure probability.

5. The first whole-macro runs cost 25 s of CPU a cycle
======================================================

A 10-cycle run of the macro at tt took 250 s of CPU with reltol=1e-3 and
trtol=1 (doc/cost.rst), so an all-64-word run takes about an hour. The
TMAX of 1 ns also set at least 10,000 time points across the 10 us hold of
the retention bench with the clock stopped.

Fix: the benches use a TMAX of 5 ns, which left the access time unchanged
within 0.3 ps on the 10-cycle run and cut the idle points by five. Only the
typical corner writes all 64 words.

7. The function bench at sf_cold ran past its time limit
========================================================

The 16-word function runs at sf_cold did not finish within 30 minutes,
while those at ss_cold did. A 12-cycle copy of the run showed fewer Newton
iterations a cycle than at tt (718 against 1,080) but 52 ms an iteration,
half of it in the factorisation of ngspice's default sparse solver, which
pivoted badly on this matrix.

Fix: every simulation uses KLU (``klu`` in the [spice] options of
signoff/sram.toml). The same 12 cycles took 172 s in place of 463 s, and the
10-cycle tt run gave the same iterations and access time to 0.1 ps.

8. The startup bench stopped during the supply ramp
===================================================

The first startup run stopped at 131 ns with "timestep too small" on a node
of the control's clock buffer. The bench's input drivers sat on a steady
supply while the macro's supplies ramped from zero, so every input was driven
far above the supply of the gate it fed.

Fix: the drivers' supply ramps with the macro's, as a host on the same
brown-out would. That cleared tt and ff_hot, but ss_cold, sf_cold and fs_hot
still stopped the same way between 120 and 190 ns, on the control's clock
buffer or the clock pin, while the clock toggled at a supply of 0.6 to 1 V.
The clock now starts one cycle after the ramp, still eight cycles ahead of
the reset release. With the clock held low, tt, ss_cold and fs_hot still
stopped, at 124 to 252 ns, on the same buffer. Neither reltol=1e-4, nor a
gmin of 1e-15, nor the default sparse solver in place of KLU changed that on
the first 450 ns at tt, while trapezoidal integration passed that span at tt,
ss_cold, sf_cold and fs_hot (scratch copies of the signoff run decks).

Fix: the startup deck sets ``.option method=trap``, and its clock starts after
the ramp. With trapezoidal integration and the clock running through the ramp
ss_cold still stopped at 181 ns, so that case was not simulated then. The
slower ramp of design note 17 runs the clock through the ramp.

9. The retention run ended before its last read was sampled
===========================================================

The host keeps ce high after the wake, so the macro registers a read at
every edge to the end of the run. The run stopped 2 ns after the last edge,
and the judge, which samples DOUT 1 ns before the next edge, stopped with an
error.

Fix: the retention run lasts a full cycle past its last edge.

6. signoff did not see the word count
=====================================

The function and retention decks chose their access list with
``.if (words == 64)``, and signoff refused the bench because the deck never
used ``{words}``.

Fix: the decks set ``.param run_words = {words}`` and test that.

10. The startup deck named a parameter it never set
===================================================

The first startup run stopped at once with "Undefined parameter [pattern]".
The deck writes the checkerboard through the same data levels as the other
benches, which use ``{pattern}``, but the startup row sets no pattern.

Fix: the startup deck sets ``.param pattern = 0`` itself.

11. A late wake request cut the retention bench's reads
=======================================================

With pd_req falling 19.9 ns after an edge at ss_cold, the request missed the
next edge and ready rose one edge later than with the usual 0.1 ns. The
host's addresses followed a fixed schedule in the deck, so its first read
landed on word 4, word 0 was never read and the run reported 4 wrong bits,
although no data was lost.

Fix: the host counts its own reads. A counter of sg13g2_dfrbpq_1 flip-flops
on the bench clock is stepped by the host's ce register and selects the
address, so the request's phase moves the read sequence as a whole. The run
has one edge to spare for a late ready. The judge fails a run whose reads
leave the run's word order, and the deck parameter ``request_after_ns``
(0.1 ns unless set) places pd_req's fall after its edge. The retention runs
at ss_cold with pd_req at three phases are given in the following table
(pattern 0, 16 words, schematic).

=========  ======  =======  ================  ==================
pd_req     Wrong   Wake     Ready rises       First read at the
after its  bits    (ns)     after the clock   edge after the
edge (ns)                   restart (ns)      clock restart
=========  ======  =======  ================  ==================
0.1        0       82.45    90.7              6
10         0       72.55    90.7              6
19.9       0       82.65    110.7             7
=========  ======  =======  ================  ==================

The runs were made with the command below, at 0.1 ns without the last
setting. The run at 10 ns was made with ``--schematic`` added, because by
then the drawn leaves had layout keys, and a copy of the 19.9 ns run deck
set to 10 ns gave the same figures.

.. code-block:: sh

   signoff sim signoff/sram.toml retention --corner ss_cold --samples 0 \
       --at pattern=0 --at words=16 --at request_after_ns=19.9

In every run the host read all 16 words in the run's order. One run took
about 9 minutes of one core.

12. VGND went below VSS at power-down entry
===========================================

The startup bench showed VGND at -19.5 mV at ss_cold 20 us after power-down
entry from VSS (-20.6 mV in the run below). In the startup run's waveform
VGND leaves VSS only while RELEASE falls. It stays at VSS while SLEEP rises
20 ns earlier, is at -2.2 mV with RELEASE at 0.68 V, and reaches -30.2 mV as
RELEASE reaches VSS 1.5 ns later. From there it rises by 0.5 mV per us.

The cause is the gate-drain overlap of the 60 um sleep switch, 24.1 fF at
ss, 0 C. While RELEASE is high the switch's channel holds VGND at VSS. Once
RELEASE has fallen below about 0.6 V the switch has turned off, and the
overlap couples the rest of the swing into VGND, whose capacitance is only
527 fF. The runs below confirm it (ss_cold, schematic).

* VGND's capacitance was weighed with a 10 fC pulse into VGND 70 ns after
  the entry, which raised VGND by 18.97 mV, in a copy of the startup run
  deck stopped at 1.1 us. The dip therefore holds 15.9 fC, against about
  14.5 fC from the overlap with a 0.6 V swing.
* The footer alone, driven with the same RELEASE waveform and loaded with
  527 fF, dips by 28.8 mV, against 30.2 mV in the macro.
* With RELEASE slowed through 1 Mohm from 20 ns before the entry (141 ns
  from 90 % to 10 %) in a copy of the startup run deck, the dip falls to
  18.6 mV. The switch then holds VGND down to a gate voltage of about
  0.45 V, but the swing below its threshold still couples.

The startup run was made with
``signoff sim signoff/sram.toml startup --corner ss_cold --samples 0`` while
every leaf was still simulated from its schematic, and the copies named
above were made from its run deck.

The dip is not a problem. It raises the voltage across the cells to 1.11 V,
and it forward-biases the pull-down source junctions by only 30 mV, far below
conduction. At wake the switch returns VGND to VSS, and the startup bench
reads every word back. Its one effect is that at ss_cold VGND starts its
rise to the retention bias from -30 mV, with a net charging current of
0.26 nA, so it needs well over 0.3 ms to approach 142.5 mV. The bench's
vgnd_settled_mv at ss_cold is therefore a point on that rise, not a settled
value.

13. The column rows were judged on the schematic
================================================

The first full run of signoff/column.toml failed both column rows with
"sram_ctrl, sram_decoder, sram_footer ... has no layout yet", although the
column itself was extracted. The column bench's drivers were listed as cells
of the configuration, and a row of an analog configuration holds on the
extraction only when every listed cell that its bench reaches is drawn.

Fix: the control, decoder and footer are the bench's stimulus, not part of
the drawn column, so the bench includes them as plain subcircuits
(``build/drivers``, netlisted by xschem with ``top_is_subckt``), as the macro
benches include the levels above the leaves. The configuration lists only the
column and its five drawn leaves, which the bench also uses as loads.

14. The rule bench measured no circuit
======================================

The rule bench first named its cell and read only the GDS, and signoff
refused its figures because the command never read ``$SIGNOFF_NETLIST``.

Fix: ``scripts/rule_check.py`` takes the cell to measure from the first
subcircuit of the netlist that signoff extracted from the same layout
(``--netlist $SIGNOFF_NETLIST``), and fails when the layout has no such cell.

15. The weak cell flipped during its only read
==============================================

A copy of the macro with one cell weakened by a 200 kohm open in a pull-down
source (read margin -64 mV in the snm bench at tt) read back correctly in
the 16-word function run at tt. A probe of that cell showed why: it flipped
during its read, about 0.2 ns after the word line rose, but SAE fired while
BL was still 27 mV below BLB from the cell's old state, so DOUT was right.
In a 16-word run each word is read once and its row is not accessed between
its write and its read, so no later read sees the flipped cell.

Fix: none to the bench. The 64-word run accesses the cell's row three times
between its write and its read (it writes word 23 and reads words 20 and
21), so those half-selects flip it and the read finds it (doc/records.rst).

16. Options inside a deck's branch are not applied
==================================================

A per-branch ``.option trtol=7`` inside the function deck's ``.if (run_words
== 64)`` block was not applied: a scratch deck with trtol=7 in the ``.if``
branch and trtol=1 in the ``.else`` branch ran with trtol=1 whichever branch
its condition chose. Deck options therefore hold
for the whole bench, so a looser tolerance can only be given to a bench whose
every figure allows it (doc/cost.rst).

17. The startup bench stopped during the supply ramp
====================================================

With the drawn leaves extracted, the startup bench stopped with "timestep too
small" during its 200 ns supply ramp, between 97 and 125 ns (about half the
corner's supply), on the control's clock buffer (xdut.xctrl.xckbuf.net1 or
xdut.xctrl.ckb) or the clock pin, the nodes where the first cut's runs had
stopped (design note 8). Which corners stopped depended on the integration
settings, and no setting passed all five. The clock was held low through the
ramp. The attempts are given in the following table (trapezoidal
integration, extracted leaves, each run with
``signoff sim signoff/sram.toml startup --samples 0`` on a copy of the deck
with the setting shown).

=============================  ===========================================
Setting                        Corners that stop in the ramp
=============================  ===========================================
trtol=1 (signoff's)            tt
trtol=3                        tt, ss_cold, sf_cold
trtol=7                        sf_cold (CI run of doc/cost.rst Section 6)
trtol=1, rshunt=1e12           tt, sf_cold, fs_hot
trtol=1, reltol=1e-4           fs_hot (the other runs were stopped unread)
=============================  ===========================================

A run of the sf_cold deck with a 1 ohm source resistance and 1 nF on each
supply stopped at the same moment (123.6 ns), on VDDARRAY, so the stop
follows the supply level and not the source. With the time step held below
50 ps the same deck passed the ramp, which points at the step control of a
fast ramp rather than at the circuit. A 200 ns ramp from zero to 1.08 V is
also far faster than a power-management IC's supply comes up after a
brown-out.

Fix: the supplies ramp in 2 us, and the host's clock runs through the whole
ramp, as a free-running oscillator on the same supply would, with rst_n
released 200 ns after the ramp. The runs of the new deck are given in the
following table (the first 2.3 us of the deck, scratch copies, except the
last row).

==================================  =========================================
Setting                             Result
==================================  =========================================
trapezoidal, trtol=7                stops at ss_cold at 1.428 us on
                                    xdut.xctrl.ckb, passes at the other four
                                    (full runs)
trapezoidal, trtol=1                stops at ss_cold at 1.426 us
trapezoidal, trtol=7, xmu=0.4       stops at tt at 0.888 us on the clock
                                    buffer (full run at tt, the other four
                                    stopped unread)
gear, trtol=7                       passes the ramp at all five corners
gear, trtol=7, full runs            0 wrong bits at all five corners
==================================  =========================================

The deck now runs with signoff's gear integration and ``trtol=7``. The full
runs were made with
``signoff sim signoff/sram.toml startup --corner CORNER --samples 0`` at
each corner and took 12 to 13 minutes each with five runs and other work on
the machine. This also closes the case of a clock running through the ramp,
which the first cut could not simulate (design note 8).

18. The model's hold butterflies depended on the sweep order
=============================================================

In hold at 0 C with a weakened cell, the storage nodes carry femtoamps. The
default gmin (1e-12 S) and a 1 Tohm release resistor, as in
``benches/hold_margin.sp``, each load a node by about 1 pA, and the model's
butterflies then depended on the order of the sweeps, with jumps of up to
177 mV in the margin.

Fix: the model forces Q and QB with sources on two copies of the cell and
runs at ``gmin=1e-18 reltol=1e-4``, and refuses any sweep point that ngspice
solves only by its transient fallback, retrying at finer steps. The margins
then agree in either sweep order within 0.01 mV. The snm and hold_margin
decks keep their release resistors, which do no harm on a fresh cell.

A second finding concerned the procedure itself. The signed margin is smooth
while the lobe is open but falls by hundreds of millivolts within 20 mV once
it closes, and at the settled VGND the first MPFP lies far inside the closed
region (ngspice margin -661 mV there). The model therefore moves the first
MPFP along its own ray to the point where ngspice just closes the lobe,
re-linearises once there, with one-sided differences where a step closes
the lobe, and starts the search from the first MPFP and from each stressed
device alone, keeping the nearest result (Retention failure model, Section
4). The hand estimate's first MPFP at the settled VGND (beta 17.7) is
therefore optimistic against the model's 12.16, though both are far below
1e-9.


19. The sequencer's stock flow stopped in its power grid
=========================================================

The first runs of the sequencer through the stock OpenROAD flow stopped with
PDN-0185, because the platform's TopMetal stripes did not fit a core sized
for about 40 cells. A first timing run also showed -4.15 ns on the pd_req to
release path, because OpenSTA subtracts the 6 ns output delay from a
``set_max_delay`` that ends at an output.

Fix: the core is 60.48 by 62.16 um, on the cell and track grid, and the
2 ns bound inside the block is written as 8 ns (Power-mode sequencer,
Section 7). The routed block then has 1.502 ns of setup slack and 0.132 ns
of hold slack with the 5% derate.


20. A footer cut from VGND stopped the model with no figure
============================================================

With the footer's VGND pin mislabelled, so that neither the sleep switch
nor the clamp reaches the array, the array's leakage lifts VGND to 1,059.9
mV at ss, 70 C and every stored value is lost. The model then stopped at its
array step ("a cell holds only -0.0 mV of 20.1 mV") and printed nothing, and
the sign-off counts a stopped bench as no catch. At 0 C the same array held
at 896.5 mV, above the 1e-9 bias, where the stressed shifts close both lobes
and the search stopped on a butterfly with one lobe.

Fix: an array that does not hold gives Pfail 1, since it has lost a value
with no mismatch and no aging; a settled VGND above the 1e-9 bias gives the
first estimate of the grid, which is above 1e-9 there; and each case is
flagged (``pfail_final_mpfp`` 0) and said on the error stream (Retention
failure model, Section 4). The run on the cut footer then prints Pfail 1 at
70 C and 0.80 at 0 C, with the same 1e-9 biases and SNM error as the footer
as built, and retention_pfail fails.


21. One 64-word run under mismatch stopped in its last cycle
=============================================================

``make sweep-mismatch`` ran all 64 words at the typical corner under the two
mismatch samples of CI. Five runs read every word back; pattern 0 under
sample 2 stopped at 2,711.29 ns with "Timestep too small" at the internal
node of the control's clock buffer, 1.3 ns after a clock edge, the same
time and node when run again. The same deck at ``trtol=5`` and at
``trtol=1`` ran to its end with 0 wrong bits (Runs outside CI, Section 1),
so the cause is the function bench's loose truncation tolerance on that one
mismatch instance, not the circuit.

Fix: none in the bench. CI's function runs at ``trtol=7`` have not stopped,
and in the hand runs ``trtol=5`` took 24 minutes against 20 to the stop and
``trtol=1`` 40 minutes, which CI's function bench would pay at every run. The
record gives the stopped run and both reruns; a stop of this kind in CI
fails the row, since a run with no figure counts as not measured.


22. Every macro run paid for its operating point several times over
===================================================================

A function run at tt (16 words, pattern 0) spent about 90 s of its 545 s in
the operating point, and a retention run solved the same operating point
twice, once for its DC reference and once to start its transient. The plain
Newton solve never converged on the macro, even with 1,000 iterations, and
each of its iterations cost about ten times a transient iteration. ngspice
enforces every ``.ic`` node in every iteration of the operating point by
clearing that node's matrix row, and finds each entry of the row by a search
over all the circuit's nodes (``ZeroNoncurRow`` in its ``CKTload``), so the
cost grows with the held nodes times the circuit's size. The function bench
held both storage nodes of all 256 cells.

Fix: every macro deck holds only the high node of each cell, goes to gmin
stepping at once (``.option noopiter``), and the retention bench takes VGND's
DC value from the first point of its own run. The operating point of the
function run fell from about 90 s to about 25 s, with every figure unchanged
(doc/cost.rst).


23. A read after an idle cycle waited for the CE register
=========================================================

The word-line NAND took the delayed clock CKD and the AND of the CE
register's output with SLEEP_N. After a cycle with CE low, CE_Q rose after
CKD (0.340 against 0.262 ns at tt, 0.553 against 0.423 ns at ss_cold), so
WLEN rose 0.16 ns (tt) and 0.27 ns (ss_cold) later than in any other read,
and the same race pulsed WLEN to 0.46 V on the edge at which CE fell. The
function bench had no read after an idle cycle. With one, its 16-word run at
ss_cold (pattern 1) read 2.935 ns there against 2.688 ns elsewhere.

Fix: the CE register is clocked from CLK ahead of the clock buffer and reset
by SLEEP, which replaces the AND. CE_Q now leads CKD by 41 ps (ff_hot) to 78
ps (ss_cold), WLEN rises at the same time after every edge and no longer
pulses (at most 1 mV). The function run ends with a read after an idle
cycle, and its judge fails a run without one. The timing of a short copy of
the function deck (extracted leaves, trtol=1, times from the CLK pin) is
given in the following table.

=====================  =======  ======================  =======================
Corner                 Control  Read after a read:      Read after idle:
                                WLEN / DOUT (ns)        WLEN / DOUT (ns)
=====================  =======  ======================  =======================
tt, pattern 0          before   0.431 / 1.633           0.594 / 1.693
tt, pattern 0          after    0.430 / 1.634           0.431 / 1.532
ss_cold, pattern 1     before   0.684 / 2.450           0.952 / 2.883
ss_cold, pattern 1     after    0.682 / 2.448           0.685 / 2.621
=====================  =======  ======================  =======================


24. The node named by a timestep stop is the netlist's first free node
======================================================================

The stop of note 21 named ``xdut.xctrl.xckbuf.net1``, as did the startup
stops of notes 8 and 17. ngspice names the first node, in netlist order, that
fails its convergence test, and that node is the first free node of every
macro deck, straight after the supplies. With the clock high it sits at 0 V,
where its tolerance is 1 uV, so it is named whenever Newton fails anywhere.
A rerun of the stopped deck with every node saved from 2,700 ns stopped at
the same 2,711.29 ns with the buffer idle (net1 at 0 V, CKB at 1.2 V), while
SAE rose from 0.25 to 0.76 V in one 59 ps step and all four sense amplifiers
began to resolve. No fault was found in the buffer.

Fix: none in the buffer. With the control of note 23 the same instance runs
to its end at the bench's own settings (Runs outside CI, Section 1). A stop
of this kind can come back on another instance, where it will again name
net1, and a stop in CI fails its row.


25. The sense amplifier's offset came from its wiring
=====================================================

With no mismatch, the extracted amplifier flipped at a DL minus DLB split of
-49.7 mV at tt and -42.6 mV at ss_cold (bench sa_offset), against -0.4 mV on
the schematic. DL and DLB arrived on Metal1 runs of different length, an SAE
riser ran beside DL alone, DL's shield was VSS and DLB's VDD, and a bridge of
one internal node crossed the other. On that extraction, 0.1 fF more on SN
alone moved the offset 16 mV, and 0.1 fF from SN to SAE moved it 59 mV, so no
patch of the old wiring could reach 5 mV.

Fix: the latch, its reset devices and the SN and SP inverters are drawn as
two mirrored halves, DL and DLB run on equal Metal1 below the core, SAE rises
on two mirrored risers, and one VSS strap midway between DL and DLB shields
both. The extracted offset is +2.1 mV at tt and +2.6 mV at ss_cold, and 2.1
to 2.6 mV at all five corners. The cell grew from 13.10 to 13.85 um. Row
sa_offset holds it within 5 mV, and the planted fault
``tests/faults/layout_sae_riser.patch`` (one riser left out, which DRC and
LVS accept) must fail that row.


26. Neighbouring bitcells broke the spacing rules
=================================================

The word-line contact stack stopped 0.03 to 0.04 um inside the bitcell's side
edges, so neighbouring columns put two stacks 0.08 um apart. A 4 by 2 tile
then broke Gat.b, M1.b, M3.b, V1.b and V2.b, and the precharge n-wells of
neighbouring columns broke NW.b1. The substrate tie and the VSS line sat on
the BL side only, so BL carried 12.9 fF and BLB 11.6 fF with the mux leg off.

Fix: the stack is centred on the side edge and shared, its poly pad spans
both access-gate heights so that mirrored and repeated columns meet on the
same shapes, and the precharge and mux n-wells span the full width. The
substrate tie and VSS line have their images on the BLB side. The cell
narrowed from 5.00 to 4.62 um. BL and BLB agree within 1.1% with the mux leg
off and 1.5% with it on (rows bitline_balance_off and bitline_balance_on),
and ``make tiles`` keeps both tiles clean in the kit's decks.


27. A shorter supply ramp or longer steps stopped the startup bench
===================================================================

The startup bench's 2 us ramp with the clock running is about half of its
CPU. With the control of note 23, a 1 us ramp stopped with "Timestep too
small" at ss_cold (0.755 us) and sf_cold (0.584 us), and a 500 ns ramp
(earlier control) at sf_cold (0.307 us), while tt, ff_hot and fs_hot ran
through. The 2 us ramp with steps of up to 50 ns, which the retention bench
takes in its hold, stopped at ss_cold 1.446 us into the ramp. Each stop named
a node of the control's clock buffer, the netlist's first free nodes (note
24).

Fix: the ramp stays at 2 us and the startup bench keeps steps of up to 5 ns.
Its cost is cut after the ramp instead: reset is released 30 ns after the
ramp, the accesses begin at the edge after the one that raises ready, and the
clock stops eight edges after pd_req rises, two after the sequencer reaches
Power-down.


28. The symmetric cell stopped the startup bench during its ramp
================================================================

Once the bitcell and the sense amplifier were drawn symmetric (notes 25 and
26), the startup bench stopped with "Timestep too small" at ss_cold 1.446 us
into its 2 us supply ramp, with 5 ns and with 50 ns steps alike (CI run on a
clean clone at e55212d). Without mismatch, every cell and latch powers up on
its metastable point, and all of them resolve at once when the supply gives
them enough gain. Copies of the deck at ss_cold stopped at the same point,
1.303 us, with reltol=1e-4, with trtol=1, with 1 ns steps, with rshunt=1e12
(1.286 us) and with gmin=1e-11, so the stop is the circuit's event and not
the step control's. A lean of 20 mV on one node of each cell at zero supply
moved the stop to 1.303 us, and a lean of 200 mV ran through the ramp.

Fix: the startup deck gives one storage node of every cell 200 mV at zero
supply, to a fixed pseudo-random side, as mismatch would in silicon. The
written words are overwritten after reset, so the lean sets only the
power-up contents of the other words. A first version also leaned each sense
amplifier's output latch, and its run at ff_hot stopped 2.21 us into the run,
during the third write after reset (CI run at fa10ec5), as did the same deck
with a lean of 100 mV. With the cells alone leaning, or with another pattern,
copies of that deck ran past that point at ff_hot and through the ramp at
ss_cold.
