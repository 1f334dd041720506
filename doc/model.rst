..
   ============================================================================
   model.rst  Retention failure model of the bitcell
   ============================================================================

==========================================
Retention failure model of the bitcell
==========================================

1. Design
=========

In power-down every cell keeps its bit on the retention voltage VDDARRAY -
VGND, with the word lines at VSS and the bitlines precharged to VDDARRAY. A
bit fails when the lobe of its stored value closes in the hold butterfly
after ten years of bias temperature instability (BTI). The model computes
the probability of that failure per bit from ngspice runs of the extracted
bitcell at the row's corner (ss, 1.08 V, 70 C) and at 0 C, by
most-probable-failure-point (MPFP) analysis with defect-centric aging, as in
Sections 4.1 and 4.2 of *Thesis excerpt: time-dependent variability in SRAM
failure probability*.

The model is the command bench ``model`` (``model/bench.py``). It reads the
extracted ``sram_bitcell`` and ``sram_precharge`` and the schematic of
``sram_footer`` from ``$SIGNOFF_NETLIST``, and the corner from
``$SIGNOFF_HEADER``. Every figure in Section 7 therefore comes from the model
on the extracted bitcell, with the footer from its schematic.

The six devices of the cell are found in the extracted subcircuit by type and
terminals, as in the following table. The run fails unless each is found
exactly once, with m, ng and nf of 1.

======  ======  ==================  ====  =========  ==========
Device  Type    Channel             Gate  W/L (um)   Stored Q high
======  ======  ==================  ====  =========  ==========
MPUL    pmos    VDDARRAY to q       qb    0.15/0.13  on, NBTI
MPDL    nmos    q to VGND           qb    0.30/0.13  off
MPUR    pmos    VDDARRAY to qb      q     0.15/0.13  off
MPDR    nmos    qb to VGND          q     0.30/0.13  on, PBTI
MPGL    nmos    BL to q             WL    0.15/0.16  off
MPGR    nmos    BLB to qb           WL    0.15/0.16  off
======  ======  ==================  ====  =========  ==========

The model's own copy of the cell (``model_cell``) keeps every line of the
extraction and puts a DC source in series with each gate. A positive source
value weakens its device, so it lowers an NMOS gate and raises a PMOS gate,
and it stands for a Vth shift of the same size. The stored value is Q high.
The Q low case is its mirror image.

2. Statistics
=============

The Vth shift of device *i*, in the weakening direction, is

.. math::

   x_i = g_i + \sum_{k=1}^{N_i} e_{ik} ,\qquad
   g_i \sim \mathcal{N}(0, \sigma_i^2),\quad
   \sigma_i = \frac{A_\mathrm{VT}}{\sqrt{W L}},\quad
   N_i \sim \mathrm{Pois}(\lambda_i),\quad
   e_{ik} \sim \mathrm{Exp}(\eta = 5\ \mathrm{mV}) .

The mismatch coefficient is 3.9 mV um (NMOS) and 2.2 mV um (PMOS), and W and
L are the drawn sizes read from the netlist. The ten-year defect count is the
density times the gate area, with 6.7e10 per cm2 (NMOS) and 1e11 per cm2
(PMOS) from Table 3.1 of the thesis excerpt. Those densities were measured on
a 90 nm process and stand in as an assumed stress.

Only MPUL and MPDR are stressed, because the data are static in power-down.
MPDL and MPUR are off with no gate bias, and their sensitivities are
negative, so an aged off device would only strengthen the stored lobe. The
access gates sit at VSS, below both of their channel nodes. The four
unstressed devices carry time-zero mismatch alone. The run also prints
``pfail_all_aged``, with all six devices aged, and it comes out below
``pfail`` (Section 7).

The following table gives the parameters of each device.

======  ==========  ==========  ===============
Device  Area (um2)  Sigma (mV)  Defects (10 y)
======  ==========  ==========  ===============
MPUL    0.0195      15.75       19.50
MPDR    0.0390      19.75       26.13
MPDL    0.0390      19.75       0
MPUR    0.0195      15.75       0
MPGL    0.0240      25.17       0
MPGR    0.0240      25.17       0
======  ==========  ==========  ===============

Each shift is mapped to a standard normal variable through its exact
distribution, :math:`u_i = \Phi^{-1}(F_i(x_i))`. For a stressed device F is
the Poisson mixture of Erlang distributions,

.. math::

   P\left(\sum e > x\right) = \sum_{n \ge 1}
   \frac{e^{-\lambda}\lambda^n}{n!}\, Q(n, x/\eta) ,

convolved numerically with the Gaussian. The sum runs until the Poisson mass
left out is below 1e-300, so the tail stays exact far below 1e-9. The 1e-9
point of 26.13 defects alone is 434 mV, against 347 mV for a Gaussian of the
same mean and sigma.

The capture times of the defects are log-uniform over 1e-12 to 1e12 s, so the
share of defects charged after a stress time t is

.. math::

   F(t) = \frac{\log_{10}(t / 1\ \mathrm{s}) + 12}{24} ,

clipped to 0 and 1, and the defect count after t years is
:math:`\lambda(t) = \lambda_{10} F(t) / F(10\ \mathrm{y})`. F(10 years) is
0.854 and F(1 s) is 0.5, so most defects are already charged within the
first second.

3. Margins and sensitivities
============================

The hold butterfly is taken on two copies of ``model_cell`` with WL at VSS,
BL and BLB at VDDARRAY and VGND forced to the bias under study. One copy has
q forced and the other qb, both by the same DC sweep from 0 V to VDDARRAY in
2 mV steps. The margin is the signed size of the Q high lobe from
``benches/snm_margin.py``, negative by the distance the curves miss once the
lobe closes. The read butterfly has WL and the bitlines at VDDARRAY and VGND
at VSS.

A sensitivity is the central difference of the margin over +20 and -20 mV on
one device,

.. math::

   s_i = -\frac{M(x + 20\,\mathrm{mV}\,\hat e_i) - M(x - 20\,\mathrm{mV}\,\hat e_i)}{40\ \mathrm{mV}} ,

so a positive value means that weakening the device shrinks the lobe. The
model margin is linear about the point x0 where it was taken,

.. math::

   M(x) = M(x_0) - \sum_i s_i (x_i - x_{0,i}) .

The sensitivities at the settled VGND (hold) and at VGND = VSS (read), zero
shift, ss, 1.08 V, 70 C, are given in the following table in mV/mV. The read
figures are those of the Q high lobe and are printed for the datasheet only.

======  ==============  ==============
Device  Hold, 106 mV    Read
======  ==============  ==============
MPUL    0.2486          0.1770
MPDL    -0.3765         -0.3732
MPUR    -0.2105         -0.0001
MPDR    0.1649          0.4497
MPGL    0.0000          0.0000
MPGR    -0.0000         -0.3744
======  ==============  ==============

4. Procedure
============

The model runs the following steps at the row's temperature and again at
0 C (``.temp 0`` after the header's lines, which ngspice takes because its
log reports the analysis temperature, and the run checks it).

1. Settled VGND. A DC operating point of the array in power-down: 256
   extracted bitcells in a checkerboard, held by ``.nodeset`` on q and qb,
   word lines at VSS, 16 ``sram_precharge`` with PRE_N at VSS, one
   ``sram_footer`` with RELEASE at VSS, VDDARRAY from ``{vdd}``. The array
   holds where every cell keeps at least 90% of the retention voltage
   between its nodes with the stored sign. An array that does not hold has
   lost a value with no mismatch and no aging, so its Pfail is 1 and steps
   4 to 7 are not run at its settled VGND, which also leaves the grid
   (``array_held`` is 0; a footer cut from VGND does this).
2. Bias grid. The fresh margin M0 and the six sensitivities at zero shift,
   on VGND from 100 to 850 mV in 50 mV steps and at the settled VGND. At
   each bias the first MPFP is the point of the linear margin's zero nearest
   the origin in u space, and its distance is the first beta.
3. 1e-9 bias. ``vgnd_1e9_mv`` is the VGND where the first beta falls through
   6 (Pfail 1e-9), by linear interpolation on the grid. The run fails unless
   the first beta falls strictly between the settled and the 1e-9 bias.
4. Surface point. The first MPFP is moved along its own ray to the point
   where ngspice closes the lobe (steps of 0.1 times the MPFP from the
   origin outwards, then bisection to 0.002).
5. Re-linearisation. The margin and the +-20 mV sensitivities are taken
   once, at the surface point. Where a step closes the lobe on one side, the
   sensitivity is the one-sided difference from the other side.
6. Final MPFP. The MPFP of the re-linearised margin, with beta, Pfail =
   Phi(-beta) and each device's shift.
7. Check. ngspice is driven to 0.9, 1.0 and 1.1 times the final shifts. The
   run fails unless the margin is positive at 0.9 and negative at 1.1, at
   every bias where the procedure runs. ``snm_error_mv`` is the difference
   between the model margin at the final MPFP (zero, since the final MPFP
   lies on the re-linearised surface) and the ngspice margin there.

Steps 4 to 7 are run from three starts: the first MPFP, MPUL alone and MPDR
alone (1 V each, scanned outwards from 0.1 V). The nearest final MPFP is
kept. ``pfail`` and ``beta`` are the result at the settled VGND at the row's
temperature, and ``pfail_0c`` at the settled VGND at 0 C. Where the settled
VGND lies above the 1e-9 bias, Pfail there exceeds 1e-9 whatever the search
gives, and the stressed shifts close both lobes so the search has no
surface to find; ``pfail`` is then the first estimate of step 2 at the
settled VGND. ``pfail_final_mpfp`` (and ``pfail_0c_final_mpfp``) is 1 where
the figure comes from the final MPFP and 0 otherwise, and the bench says on
its error stream which case it took. Only a broken footer reaches either
case: as built, the settled VGND lies 440 mV or more below the 1e-9 bias.

Steps 4 to 7 are also run at 200, 300 and 400 mV, and twice more near the
bias where the final beta is 6, which gives ``vgnd_1e9_final_mv`` (the
search starts from the full procedure's points below the 1e-9 bias: the
settled VGND, or the three curve biases where steps 4 to 7 did not run
there). The run fails unless the final beta falls strictly from the settled
to the 1e-9 bias, where it ran at the settled VGND. The Pfail over lifetime and ``pfail_all_aged`` come from the
re-linearised margins with other defect counts, without more ngspice runs.

Steps 4, 5 and the extra starts differ from a plain re-linearisation at the
first MPFP for the following reasons:

* The signed margin is smooth while the lobe is open, but it drops by
  hundreds of millivolts within 20 mV once the lobe closes, because the
  stored state's stable point vanishes. At the settled VGND the first MPFP
  lies far beyond the surface (ngspice gives -661 mV there at ss, 1.08 V,
  70 C), so differences taken there describe the closed cell and not the
  surface. On the surface itself a central difference straddles the cliff.
* The surface has a separate failure point for each stressed device. At the
  settled VGND, MPDR alone closes the lobe at 971 mV, nearer in u space than
  the failure point reached from the first MPFP (beta 12.16 against 12.76).

5. Numerical settings
=====================

The model's decks add ``.option reltol=1e-4 vntol=1e-8 gmin=1e-18 itl1=500
itl2=500`` after the header, and the run sets one thread. The settings have
the following reasons:

* In hold at 0 C, with a weakened device, the storage nodes carry
  femtoamperes. The kit's default gmin of 1e-12 S, and a 1 Tohm release
  resistor of the kind ``benches/hold_margin.sp`` uses, each load the node by
  about 1 pA, so the butterfly then depends on the order of the sweeps. Both
  copies are therefore forced by ideal sources and gmin is 1e-18 S. With
  these, the same cases in either order agree within 0.01 mV.
* The header's reltol of 1e-3 leaves spikes of 2.5 mV in the transfer
  curves where the low node meets VGND. A reltol of 1e-5 stalls at some
  points of the 0 C sweeps, while 1e-4 converges and agrees with 1e-5 within
  0.06 mV.
* A sweep point that ngspice solves only by its transient operating point is
  refused, because with femtoampere currents the pseudo-transient stops short
  of the DC solution. Such a deck is run again with a 1 mV and then a 0.5 mV
  step, and the run fails if the last one stalls too.
* The gate source stands for a Vth shift only while the gate stays near the
  rails. At 0 C and VGND = 620 mV, MPDR alone closes the lobe near 400 mV,
  but with 1 V to 3 V on MPDR, which puts its gate far below VGND, ngspice
  shows the lobe open again (20 mV at 1 V, 320 mV at 3 V). The scans
  therefore step outwards from the origin and stop at the first closing.

6. Running
==========

The bench is run by the sign-off tool at ss_cold with temp 70, for example

.. code-block:: sh

   signoff sim signoff/sram.toml model --corner ss_cold --samples 0 --out /tmp/model_run
   python3 scripts/plot_model.py /tmp/model_run/spec/model/ss_cold_temp_70

It writes the following files in ``$SIGNOFF_DIR``, beside every deck and
ngspice log:

=========================  ================================================
File                       Contents
=========================  ================================================
model_pfail_vgnd.csv       M0, first beta and Pfail on the bias grid, 70 C and 0 C
model_pfail_points.csv     every full procedure: first and final shifts, mode, beta, check margins
model_pfail_years.csv      Pfail from 0.01 to 10 years at two biases
model_butterflies.csv      every butterfly: VGND, six shifts, both lobes
=========================  ================================================

``scripts/plot_model.py`` turns a run folder into ``doc/model_pfail_vgnd.png``
and ``doc/model_pfail_years.png``. The unit tests are in
``tests/test_model.py``.

7. Results
==========

The figures below come from the model on the extracted bitcell (footer from
its schematic), from the run

.. code-block:: sh

   signoff sim signoff/sram.toml model --corner ss_cold --samples 0 --out /tmp/model_run

at ss, 1.08 V, with 205 s of CPU (ngspice included) on one thread. The main
figures are given in the following table.

===========================  ==============  ==============
Figure                       70 C            0 C
===========================  ==============  ==============
Settled VGND                 105.96 mV       138.89 mV
Array current                0.867 nA        0.141 nA
Fresh hold margin            423.53 mV       423.69 mV
First beta, settled          17.708          15.856
Final beta, settled          12.159          11.569
Bit Pfail, 10 years          2.58e-34        2.95e-31
Bit Pfail, all six aged      1.60e-37        not run
VGND for 1e-9, first beta    605.65 mV       620.27 mV
VGND for 1e-9, final beta    549.44 mV       not run
Read SNM, fresh              224.45 mV       not run
===========================  ==============  ==============

The final MPFPs and their ngspice check are given in the following table
(shifts in mV, margins in mV at 0.9, 1.0 and 1.1 times the shifts).

=================  ======  ======  =====  ======  ======  =====  ======  ======  ======  =======
Point              Mode    Beta    MPUL   MPDL    MPUR    MPDR   MPGR    0.9     1.0     1.1
=================  ======  ======  =====  ======  ======  =====  ======  ======  ======  =======
Settled, 70 C      MPDR    12.159  98.4   -3.3    -24.1   950.7  0.0     48.26   -0.79   -533.00
1e-9 bias, 70 C    first   5.032   102.2  -2.2    -16.6   381.4  -0.1    20.10   -0.04   -209.17
Settled, 0 C       MPDR    11.569  95.9   -4.1    -5.7    902.9  -0.9    57.49   -0.96   -176.55
1e-9 bias, 0 C     MPDR    4.864   109.2  -7.9    -19.6   364.8  -11.3   23.68   4.08    -42.34
=================  ======  ======  =====  ======  ======  =====  ======  ======  ======  =======

``snm_error_mv`` at the 1e-9 bias at 70 C is 0.04 mV, against the
specification's 15 mV. Note that the final MPFP lies near its surface point
(26 mV away at the 1e-9 bias and 103 mV at the settled bias, 70 C), so the
check covers the re-linearised model near the surface and not the first
estimate, whose beta is 1 to 5.5 higher than the final one. At the 1e-9 bias of the first estimate the final
beta is 5.03 (Pfail 2.4e-7), and the final beta reaches 6 at 549 mV.

The bit Pfail after ten years against VGND is plotted below. The dashed
lines are the first estimate on the grid, the dots the full procedure.

.. image:: model_pfail_vgnd.png

The bit Pfail against age at the settled VGND and at the procedure's point
nearest the final 1e-9 bias is plotted below.

.. image:: model_pfail_years.png

8. Limits of the model
======================

The figures rest on the following assumptions, which no run here checks:

* The defect densities of a 90 nm study stand in for SG13G2 aging data.
* The six shifts are independent, and each stressed device's defects sit at
  the ten-year count of a static 70 C stress.
* The array operating point has no mismatch and no aging, so the settled
  VGND is that of a nominal array.
* Each failure point is found by one re-linearisation from each of three
  starts. That the nearest of them is the global MPFP of the surface is not
  proven. The MPDR failure point at the settled VGND has MPDR's gate 951 mV
  below q, which is still within the rails.
* Pfail is that of one bit and one stored value. The Q low case is the
  mirror image, and the array figure is not formed.
* ngspice converges at ss (70 C and 0 C) and tt (27 C and 0 C) for the
  footer as drawn. Runs on copies with the clamp's gate on VSS (VGND 259 mV
  at 70 C and 491 mV at 0 C) and with the clamp drawn as a PMOS (269 and
  494 mV) stopped at 0 C, the first where a sweep with MPUL shifted by
  550 mV stalled at every step tried, the second where source stepping
  failed. The search is therefore not shown to converge at 0 C above a VGND
  of about 490 mV.
