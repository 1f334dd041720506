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

4. The clamp does not set VGND
==============================

The plan sized the clamp so that the fresh hold margin at ss, 1.08 V, 0 C
falls to about 240 mV. The array's own leakage paths hold VGND near 0.15 V at
that corner whatever the clamp (143 mV with the smallest clamp, 144 mV with
the sleep switch narrowed to 0.15 um), and the hold margin there is 422 mV.
The margin needed for 1e-9 comes out at 139 mV at ss, 1.08 V, 70 C from the
hand estimate (doc/mpfp_estimate.rst).

Fix: the clamp is kept small (0.15/4 um), which gives the lowest array
current at tt (2.57 nA) and lets VGND rise to 209 mV at ff, 1.32 V, 70 C.
The full model must still confirm the failure probability.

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
ss_cold still stopped at 181 ns, so that case is not simulated and stays on
the pending list.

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
