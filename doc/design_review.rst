..
   ============================================================================
   design_review.rst  Faults found in the plan and what covers them
   ============================================================================

==========================
Design review of the plan
==========================

1. Findings
===========

The plan was read against the specification by reviewers who had no part in
it, each working concrete cases through it by hand. The table below lists every
fault they could show, with its fix and the test or run that covers it. A run
marked *not run yet* belongs to a part that is still on the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wake at ss_cold with pd_req falling 0.1 ns after a rising edge took one
       edge too many. With a registered state behind two synchroniser stages,
       data came at 103 to 105 ns against 100 ns.
     - high
     - In Wake and Power-down, sleep, precharge and ready are decoded from the
       second synchroniser stage, so ready rises at the second edge. RELEASE
       alone sees pd_req directly.
     - retention.wake_ns with a host register stage (row wake at ss_cold),
       and the seq_bench bench, which sweeps pd_req from 0.1 to 19.9 ns in
       0.1 ns steps (doc/sequencer.rst Section 6): 0 failures.
   * - 2
     - At the final MPFP the linear margin is zero by construction, and an
       unsigned butterfly margin never goes below zero, so a cell that has
       failed reads as agreement.
     - high
     - Signed margins, negative when a lobe closes. ngspice is driven to 0.9,
       1.0 and 1.1 times the MPFP shifts and must give a positive, near-zero
       and negative margin.
     - tests/test_snm_margin.py (a removed lobe must read negative), and the
       model bench, whose ngspice margins at 0.9, 1.0 and 1.1 times the final
       MPFP are 20.10, -0.04 and -209.17 mV (finding 12).
   * - 3
     - The hand estimate treated the aging shift as Gaussian. The 1e-9 point
       of a pull-down's shift is 434 mV, not 348 mV.
     - high
     - The estimate uses the exact compound-Poisson tail.
     - tests/test_hand_mpfp.py (the tail of 26.1 defects of 5 mV), and
       tests/test_model.py (the model's tail against its closed form at the
       1e-9 point, 434 mV), which the model bench uses for retention_pfail.
   * - 4
     - Whole-macro runs overran the 30-minute run limit and the CI time. A
       256-cycle run cost 60 to 85 CPU-minutes, and default tolerances put a
       delay 10 to 36% off.
     - high
     - All 64 words at typical only, 16 words elsewhere, one pattern a run,
       reltol=1e-3 with trtol=1, and the first whole-macro run timed before
       any bench length or time limit was set.
     - The timed runs of doc/cost.rst and CI's wall time. ``make sweep`` and
       ``make sweep-mismatch`` write and read all 64 words at every corner
       and under mismatch (doc/records.rst Section 1).
   * - 5
     - rst_n released with pd_req high, or pd_req raised during Wake, left the
       sequencer in Wake with the footer released after the host stopped the
       clock.
     - medium
     - Wake goes to Sleep when req is high, and the request synchroniser
       resets to the request.
     - The startup bench enters power-down from a running macro. The
       seq_bench bench runs release with pd_req high, a pulse in Wake and a
       brown-out in Power-down (doc/sequencer.rst Section 6): 0 failures.
   * - 6
     - The inverse pass read each word the cycle after its write, so a cell
       flipped by a later half-selected write in its row was never read.
     - medium
     - Each run preloads the complement, then writes word w and reads a word
       whose row-mates are already written (w - 4 for 64 words), and reads
       the last words at the end.
     - The function bench. A copy with one pull-down source behind a
       resistive open, run at tt with all 64 words, reports the flip
       (finding 13 below).
   * - 7
     - The retention bench could pass with a lost read (DOUT already equal to
       the first word), with RELEASE left high by a missed sequencer node, or
       with a failed measure's old value.
     - medium
     - DOUT is preset to the complement of the first word read, wake_ns is
       taken at the last DOUT change after the read's edge, RELEASE and VGND
       are checked at both ends of the hold against a separate DC solution,
       and each pattern is its own run.
     - The retention bench's guards, tested in tests/test_memcheck.py on
       cases with RELEASE high and VGND drifting.
   * - 8
     - VGND is highest at 0 C, not 70 C, because gate tunnelling into VGND is
       flat in temperature while the clamp's current falls with it.
     - medium
     - The footer is sized at the lowest retention voltage over 0 to 70 C.
     - doc/mpfp_estimate.rst (VGND at 0 C and 70 C at ss) and the retention
       bench's VGND figure at every corner, and the model's cold figure
       (Pfail 2.95e-31 at the settled 138.9 mV at ss, 1.08 V, 0 C).
   * - 9
     - The stretch leakage figure scaled typical leakage by too little, so
       the plan's own budget gave about 1 uA against 500 nA at ff, 1.32 V,
       70 C.
     - medium
     - Leakage ratios of 50 to 80 (subthreshold) and 30 to 45 (cells), the
       smallest always-on flops, and split supply pins so each branch is
       measured.
     - retention.idd_pd_na and its branch currents at ff_hot (stretch row).

2. Cases from a second reading
==============================

A second reading of the plan and the specification found the case below. It
was checked against the benches as built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - In the 16-word runs, column group r mod 4 always has the parity of
       row r, so every word of a run held the same data (0000 or 1111).
       After the first read DOUT never changed, and a stale or wrong read
       passed at every corner but typical.
     - high
     - The 16-word runs use column group floor(r/2) mod 4, which keeps one
       word a row and all four groups and gives both data values. access_ns
       is taken only from reads that change DOUT.
     - tests/test_memcheck.py (the 16-word order must hold both values and
       change DOUT between reads) and the function and retention benches at
       every corner.

3. Review of the column and model plans
=======================================

A later reading of the column and model plans found the cases below. The
numbers are the review's own, and the review numbered them 10 to 14 on its
own count (its 10 is not the 10 of Section 2).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A bench rule "ready never high while req is high" fails on every
       power-down entry, because at the edge where req rises the state is
       still Active and ready stays high for that cycle, as the state table
       wants.
     - high
     - The bench requires ready low in Reset, Drain and Sleep, and in Wake
       and Power-down while req is high, and in Active it must fall at the
       first edge after req rises.
     - The seq_bench bench (doc/sequencer.rst Section 6): 0 failures on the
       sequencer as built, and 12,990 on the planted one-flop synchroniser.
   * - 11
     - Once a leaf is drawn, the benches simulate its extraction, so a
       planted fault in its schematic changes nothing simulated and is
       never caught.
     - high
     - Each circuit fault patches a block that stays schematic: the
       control's write enable for the column bench, and the footer's VGND
       pin for the model.
     - The control's fault in signoff/column.toml, shown to fail
       column_function before it was kept, and the footer's VGND pin fault
       in signoff/sram.toml, shown to fail retention_pfail (Pfail 1 at a
       settled VGND of 1,059.9 mV) before it was kept (doc/records.rst
       Section 4). No slip of one footer device moves a model row past its
       limit, because the other device holds VGND below about 270 mV,
       against the 549 mV 1e-9 bias; three clamp slips are recorded there.
   * - 12
     - At the settled VGND the first MPFP lies near beta 18, with the
       pull-up shifted by more than a volt, where no linearisation holds.
     - high
     - The model sweeps VGND to the bias where beta is 6, finds and
       re-linearises the MPFP there, and checks ngspice at 0.9, 1.0 and 1.1
       times its shifts. Pfail at the settled VGND is printed beside it.
     - The model bench (doc/model.rst) at ss, 1.08 V, 70 C on the
       extracted bitcell. At the first estimate's 1e-9 bias of 605.7 mV the
       final MPFP has beta 5.03, and ngspice gives 20.10, -0.04 and -209.17
       mV at 0.9, 1.0 and 1.1 times its shifts. At the settled 106.0 mV
       Pfail is 2.58e-34 (beta 12.16). The unit tests of tests/test_model.py
       check the Pfail code on a linear margin with a known beta.
   * - 13
     - A minimum-width pull-down still leaves a cell ratio of 1.23 against
       the 0.15/0.16 um access device, so a copy meant to show the function
       bench catching a flip reports 0 errors.
     - medium
     - The copy is weakened by a resistive open in one pull-down's source
       until the snm bench gives it a negative read margin, which is
       recorded before the function run.
     - A copy with one cell's pull-down source behind a 200 kohm open (read
       margin -64.4 mV at tt). The 64-word function run at tt reports the
       flip as 1 wrong bit, and the 16-word run misses it (doc/records.rst,
       design note 15).
   * - 14
     - With one cell on the word line and one mux leg on the data lines, the
       column bench's word line rises faster and DL and DLB carry less
       capacitance than in the macro, which overstates the split at SAE.
     - medium
     - The column bench loads every word line with fifteen more pairs of
       access gates and the wire of fifteen cells, DL and DLB with the three
       idle mux legs and their precharge, and the control's outputs with the
       rest of the macro's precharge, mux, sense amplifier and write driver
       inputs.
     - Rows column_function and column_mismatch of signoff/column.toml on
       the extracted column. The smallest split at SAE was 298 mV over five
       mismatch samples at ss_cold.

4. Repairs after the first cut
==============================

A reading of the first cut found the cases below, each repaired and covered
as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 36 30 34

   * - Case
     - Fix
     - Covered by
   * - The design notes said the cells hold VGND whatever the clamp, but
       the footer is the only DC path off VGND.
     - The notes and the MPFP estimate give the currents into and out of
       VGND, and VGND against clamp size.
     - Split runs at ss_cold, tt and ff_hot (design note 4, MPFP estimate
       Section 6). The clamp's channel carries 95.5% of the current at
       ss_cold.
   * - With pd_req 19.9 ns after an edge at ss_cold the retention host read
       word 4 first and never read word 0.
     - The host counts its own reads with kit flip-flops.
     - Retention runs at pd_req 0.1, 10 and 19.9 ns after an edge (design
       note 11), and the judge's word-order guard with its test cases.
   * - VGND went to -19.5 mV at ss_cold after power-down entry.
     - None needed. The sleep switch's gate-drain overlap couples RELEASE's
       fall into VGND.
     - Runs on copies of the startup deck (design note 12).
   * - CI took 46 to 55 minutes against an aim of 30, before the column was
       added.
     - The retention and startup benches run at the default truncation
       tolerance, checked against trtol=1 (doc/cost.rst Section 5), and the
       two configurations run side by side (``make -j2 -O signoff``).
     - The CI run on a clean clone recorded in doc/cost.rst Section 6.
   * - The README's test command signed off the macro alone.
     - It runs ``make -j2 -O signoff``, which signs off every configuration
       in signoff/.
     - .ci/run, which runs the README's test command.

5. Repairs to the drawn column, the slowest read and CI's cost
==============================================================

A review of the landed design found the cases below in the drawn column, the
function bench and CI's cost. Each is repaired and covered as the table
gives.

.. list-table::
   :header-rows: 1
   :widths: 36 30 34

   * - Case
     - Fix
     - Covered by
   * - A 4 by 2 tile of bitcells broke Gat.b, M1.b, M3.b, V1.b and V2.b, and
       a 4-column slice broke NW.b1 between the precharge n-wells.
     - Word-line contact stack centred on the side edge and shared, precharge
       and mux n-wells across the full width, cell 4.62 um wide (design note
       26).
     - ``make tiles`` (kit decks on both tiles, 0 markers), run by ``make
       all`` in CI, and Runs outside CI, Section 5.
   * - The extracted sense amplifier's offset was -49.7 mV at tt and -42.6 mV
       at ss_cold, from its wiring.
     - Mirrored halves, equal data-line runs, mirrored SAE risers and one
       shield for both lines (design note 25).
     - Row sa_offset (+2.1 and +2.6 mV), the planted fault
       ``layout_sae_riser.patch``, and the read-margin goals from the worst
       mismatch split, the offset's mean and five sigma of 16 samples.
   * - BL carried 12.9 fF and BLB 11.6 fF with the mux leg off.
     - Substrate tie and VSS line imaged on the BLB side (design note 26).
     - Rows bitline_balance_off and bitline_balance_on (within 2%, extracted
       column, every corner).
   * - A read after an idle cycle was 0.16 to 0.27 ns slower than any other,
       and read_access never saw it. WLEN also pulsed to 0.46 V when CE fell.
     - CE register clocked from CLK and reset by SLEEP (design note 23).
     - The function run's read after an idle cycle, the judge's guard that
       fails a run without one, and its test cases.
   * - A mismatch run stopped with "Timestep too small" at the control's
       clock buffer.
     - None in the buffer, which was idle at the stop; the named node is the
       first free node of the netlist (design note 24).
     - The rerun of that instance at the bench's own settings (Runs outside
       CI, Section 1).
   * - No bench measured the write margin.
     - Bench write_margin on the extracted bitcell: the highest BL level at
       which a 10 ns word-line pulse still flips the cell, BLB at the supply.
     - Row write_margin (at least 160 mV, the margin that 100 mV threshold
       shifts against the write take off) at sf_cold and ss_cold.
   * - The testbench page said the startup bench uses trapezoidal
       integration, and the sense amplifier's schematic called its output
       inverters' trip point low.
     - Both corrected. The inverters trip at 0.52 to 0.68 V, mid-supply, and
       keep their sizing, because the losing node dips only to about the
       trip, and a 0.15 um PMOS with a 0.6 um NMOS lowers the trip only to
       0.50 to 0.56 V.
     - The testbench page and the schematic's comments.
   * - CI took 2,822 to 2,884 s here, and 7,235 s on a slower machine with
       another simulation beside it.
     - Each macro run pays its operating point once and cheaply, the
       function bench starts in Active, the retention hold takes 50 ns
       steps, the column bench runs at trtol=3, the startup bench spends fewer
       idle cycles after its ramp, and each configuration runs with a fixed
       number of jobs (doc/cost.rst Section 8).
     - The CI runs on a clean clone recorded in doc/cost.rst Section 9,
       which did not meet the 35 minutes asked (about 48 minutes).
