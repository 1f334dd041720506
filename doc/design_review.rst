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
     - retention.wake_ns with a host register stage (row wake at ss_cold).
       The sequencer bench sweeping pd_req across the clock period is not run
       yet.
   * - 2
     - At the final MPFP the linear margin is zero by construction, and an
       unsigned butterfly margin never goes below zero, so a cell that has
       failed reads as agreement.
     - high
     - Signed margins, negative when a lobe closes. ngspice is driven to 0.9,
       1.0 and 1.1 times the MPFP shifts and must give a positive, near-zero
       and negative margin.
     - tests/test_snm_margin.py (a removed lobe must read negative). The
       model bench is not built yet.
   * - 3
     - The hand estimate treated the aging shift as Gaussian. The 1e-9 point
       of a pull-down's shift is 434 mV, not 348 mV.
     - high
     - The estimate uses the exact compound-Poisson tail.
     - tests/test_hand_mpfp.py (the tail of 26.1 defects of 5 mV). The
       locked row retention_pfail needs the model, which is not built yet.
   * - 4
     - Whole-macro runs overran the 30-minute run limit and the CI time. A
       256-cycle run cost 60 to 85 CPU-minutes, and default tolerances put a
       delay 10 to 36% off.
     - high
     - All 64 words at typical only, 16 words elsewhere, one pattern a run,
       reltol=1e-3 with trtol=1, and the first whole-macro run timed before
       any bench length or time limit was set.
     - The timed runs of doc/cost.rst and CI's wall time.
   * - 5
     - rst_n released with pd_req high, or pd_req raised during Wake, left the
       sequencer in Wake with the footer released after the host stopped the
       clock.
     - medium
     - Wake goes to Sleep when req is high, and the request synchroniser
       resets to the request.
     - The startup bench enters power-down from a running macro. The
       sequencer bench cases (release with pd_req high, a pulse in Wake, a
       brown-out in Power-down) are not run yet.
   * - 6
     - The inverse pass read each word the cycle after its write, so a cell
       flipped by a later half-selected write in its row was never read.
     - medium
     - Each run preloads the complement, then writes word w and reads a word
       whose row-mates are already written (w - 4 for 64 words), and reads
       the last words at the end.
     - The function bench. The run on a copy with one weakened pull-down is
       not run yet.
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
       bench's VGND figure at every corner. The model's cold Pfail figure is
       not built yet.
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
