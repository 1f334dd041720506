..
   ==============================================================================
   mpfp_estimate.rst  Hand MPFP estimate and retention clamp size
   ==============================================================================

=====================================================
Hand MPFP estimate of the retention hold margin
=====================================================

1 Design
========

In power-down, a bit is kept by the hold butterfly of its cell at the
retention voltage VDDARRAY - VGND. The bit fails when the lobe of its stored
value closes after ten years of aging. The estimate takes the signed margin of
the stored lobe as linear in the Vth shifts of the six cell devices,

.. math::

   M = M_0 - \sum_i s_i x_i ,

where :math:`M_0` is the fresh margin, :math:`x_i` the Vth shift of device
*i* in the weakening direction and :math:`s_i` its sensitivity in mV/mV. Each
shift is mapped to a standard normal variable :math:`u_i = \Phi^{-1}(F_i(x_i))`
through its exact distribution. The most probable failure point (MPFP) is the
point of :math:`M = 0` nearest the origin in *u* space, so that
:math:`\beta = |u^*|` and :math:`P_\mathrm{fail} = \Phi(-\beta)` per bit. The
method follows Sections 4.1 and 4.2 of *Thesis excerpt: time-dependent
variability in SRAM failure probability*.

The footer sets VGND. The sleep switch MNSW is off in power-down and the
diode-connected clamp MNCLAMP carries the current that the array sends into
VGND. The clamp is sized in Section 6 from the fresh margin that Section 5
finds is needed.

Every figure below comes from schematic simulation in ngspice with the IHP
SG13G2 sg13_lv models, or from ``scripts/hand_mpfp.py`` applied to those
simulations. Section 8 gives the decks and commands.

2 Assumptions
=============

The estimate rests on the following assumptions:

* The Vth shift of a device is its time-zero Gaussian mismatch plus a compound
  Poisson sum of defects. The number of defects is Poisson with mean equal to
  the defect density times the gate area, and each defect adds an exponential
  shift of mean 5 mV.
* The defect densities are 6.7e10 per cm2 (NMOS) and 1e11 per cm2 (PMOS),
  taken from Table 3.1 of the thesis excerpt as an assumed stress for ten years
  at 70 C. They were measured on a 90 nm process, not on SG13G2.
* The time-zero sigma is 3.9 mV um (NMOS) and 2.2 mV um (PMOS) divided by
  the square root of the gate area.
* Data are static in retention. With Q high, only MPUL and MPDR are on and
  stressed, and both weaken the lobe that holds Q high. The Q-low case is the
  mirror image.
* The six shifts are independent.
* The margin is linear in the shifts over the whole range up to the MPFP,
  with sensitivities from a finite difference of +-20 mV.
* The array operating point has no mismatch and no aging.

3 Tail of one device
====================

For a device with :math:`\lambda` defects of mean shift :math:`\eta = 5` mV,
the exceedance probability is

.. math::

   P(X > x) = \sum_{n \ge 1} \frac{e^{-\lambda}\lambda^n}{n!}\,
              Q(n, x/\eta) ,

where :math:`Q(n, \cdot)` is the regularized upper incomplete gamma function
(the Erlang survival) and the atom :math:`e^{-\lambda}` sits at zero shift.
Where a device also has time-zero mismatch, this sum is convolved with the
Gaussian numerically. The sum is carried until the Poisson mass left out is
below 1e-300, so that tails far beyond 1e-9 stay exact.

The table below compares the exact 1e-9 point with that of a Gaussian of the
same mean and sigma. The first two figures are for the defects alone, the
last two include the time-zero mismatch.

============  ==========  =======  ========  ========  =========  =========  ===========  ===========
Device        Area (um2)  Defects  Mean      Sigma     1e-9,      1e-9,      1e-9 with    1e-9 with
                                   (mV)      (mV)      exact      Gaussian   mismatch,    mismatch,
                                                       (mV)       (mV)       exact (mV)   Gaussian
============  ==========  =======  ========  ========  =========  =========  ===========  ===========
MPDL, MPDR    0.039       26.13    130.7     36.1      434.0      347.4      451.8        377.7
MPUL, MPUR    0.0195      19.50    97.5      31.2      371.3      284.8      383.5        307.3
============  ==========  =======  ========  ========  =========  =========  ===========  ===========

The Gaussian stand-in misses the 1e-9 point by 74 to 87 mV, because the
defect sum has an exponential tail.

4 Sensitivities
===============

The sensitivities of the stored lobe (Q high) were found from hold butterflies
of one cell at the VGND of each corner (Section 7), with each gate shifted by
+20 mV and -20 mV in turn. A positive sensitivity means that weakening the
device shrinks the stored lobe. The table below lists them in mV/mV.

======  ==========  ==========  ==========  ==========  ==========  ==========
Device  ss 1.08 V   ss 1.08 V   tt 1.20 V   ff 1.32 V   sf 1.08 V   fs 1.08 V
        70 C        0 C         27 C        70 C        0 C         70 C
======  ==========  ==========  ==========  ==========  ==========  ==========
MPUL    0.248       0.299       0.168       0.128       0.052       0.288
MPDL    -0.376      -0.337      -0.387      -0.405      -0.126      -0.469
MPUR    -0.211      -0.189      -0.268      -0.270      -0.423      -0.157
MPDR    0.165       0.174       0.177       0.196       0.400       0.086
MPGL    0.000       0.000       0.000       0.000       0.000       0.000
MPGR    0.000       0.000       0.000       0.000       0.000       0.000
======  ==========  ==========  ==========  ==========  ==========  ==========

The access devices have no measurable effect (below 0.001 mV/mV) because
their gates sit at VSS, far below their sources. The off-side pull-down and
pull-up carry only time-zero mismatch, and their negative sensitivities let
that mismatch act in the direction that shrinks the lobe.

5 Fresh margin needed
=====================

The fresh margin needed for :math:`P_\mathrm{fail} = 10^{-9}` per bit
(:math:`\beta = 6.0`) is the largest value of :math:`\sum_i s_i x_i` on the
sphere :math:`|u| = \beta`. At ss, 1.08 V, 70 C it is 139.1 mV. The MPFP of
that case is given in the table below.

======  ==========  ===========  ==========
Device  Defects     Sigma (mV)   Shift at
                                 MPFP (mV)
======  ==========  ===========  ==========
MPUL    19.50       15.75        296.0
MPDL    0           19.75        -48.5
MPUR    0           15.75        -17.3
MPDR    26.13       19.75        265.5
MPGL    0           25.17        0.0
MPGR    0           25.17        0.0
======  ==========  ===========  ==========

The needed margin at the other corners is listed in Section 7. It is largest
at sf, 1.08 V, 0 C (191.6 mV), where MPDR dominates. All of these are well
below the earlier estimate of about 240 mV, because the simulated
sensitivities of the two stressed devices stay below 0.3 mV/mV at ss.

The linear model was checked at this MPFP. With the four shifts of the table
applied to the gate sources of ``benches/hold_margin.sp`` at ss, 1.08 V, 70 C
and VGND = 107.3 mV, ngspice gives a stored lobe of 270.2 mV, against
423.1 - 139.1 = 284.0 mV from the linear model. The linear model is therefore
optimistic by about 14 mV at the MPFP.

6 Clamp size
============

MNCLAMP is sg13_lv_nmos with W = 0.15 um, L = 4 um, ng = 1.

The clamp was meant to set VGND so that the fresh hold margin at ss, 1.08 V,
0 C (the lowest retention voltage at ss) falls to the needed margin, with
VGND as high as possible to save leakage.

In power-down the footer holds the only DC paths from VGND to VSS. The table
below gives the currents into and out of VGND with the 0.15/4 clamp, from
the retention deck's operating point with zero-volt sources at VGND
(Section 8.3). The on pull-downs pass on the leakage that reaches the low
node of each cell, and their gates tunnel from the high node into VGND. The
source junctions of the pull-downs take current out of VGND and are entered
as negative.

=================================  ===========  ===========  ===========
Current                            ss 1.08 V    tt 1.20 V    ff 1.32 V
                                   0 C (pA)     27 C (nA)    70 C (nA)
=================================  ===========  ===========  ===========
VGND (mV)                          142.5        121.0        209.3
Into VGND
On pull-down channels (256)        64.9         1.084        90.6
Off pull-down channels (256)       3.0          0.736        30.1
On pull-down gate tunnelling       27.0         0.325        1.88
Pull-down source junctions (512)   -0.003       -0.00003     -0.0014
Total at the slice connections     95.1         2.146        122.6
Out of VGND
Clamp channel                      90.9         1.652        98.6
Clamp gate                         0.0008       0.00001      0.0010
Clamp junction                     < 0.0001     < 0.00001    < 0.00001
Sleep switch channel               4.25         0.496        23.9
Sleep switch gate                  0.028        0.0001       0.0027
Sleep switch junction              0.0008       0.00001      0.0003
Total at the footer's terminals    95.1         2.146        122.6
Clamp share of the total           95.5 %       76.9 %       80.5 %
=================================  ===========  ===========  ===========

The clamp's channel therefore sets VGND, and the sleep switch's channel
carries nearly all the rest. Gate tunnelling of the on pull-downs is 28 % of the
current into VGND at ss, 0 C, 15 % at tt and 1.5 % at ff. The table below
gives VGND against the clamp size from the same operating point, with the
clamp's W and L changed in the copy of the footer netlist. The array current
is that of the array operating point of Section 8.2.

==============  ===========  ===========  ===========  ===========
MNCLAMP W/L     VGND ss 0 C  VGND tt 27   VGND ff 70   Array
(um)            (mV)         C (mV)       C (mV)       current tt
                                                       27 C (nA)
==============  ===========  ===========  ===========  ===========
10 / 0.5        29.7         26.5         50.7         4.12
2 / 0.5         87.1         78.1         115.6        3.06
1 / 1           95.0         90.1         136.1        not run
0.5 / 0.5       132.0        116.2        156.2        2.62
0.3 / 4         123.6        117.9        198.9        not run
0.15 / 1        151.0        118.3        158.2        2.60
0.15 / 2        144.2        116.9        177.4        2.61
0.15 / 4        142.5        121.0        209.3        2.57
==============  ===========  ===========  ===========  ===========

Among the 0.15 um clamps, VGND at ss, 0 C falls as the clamp gets longer.
The threshold of the lv NMOS falls with channel length, and at 0 C the lower
threshold outweighs the longer channel. The following table gives the
model's threshold and the channel current of one diode-connected device at
VGS = VDS = 142.5 mV, ss, 0 C.

==============  ==============  ==============
MNCLAMP W/L     Threshold       Channel
(um)            (mV)            current (pA)
==============  ==============  ==============
0.15 / 0.5      356.6           30.9
0.15 / 1        317.9           63.2
0.15 / 2        291.1           84.5
0.15 / 4        270.2           90.8
==============  ==============  ==============

At ff, 1.32 V, 70 C the longer channel wins (98.7 nA at 0.15/4 against
255.7 nA at 0.15/1, one device at 209.3 mV), so there the 0.15/4 clamp gives
the highest VGND of the sizes tried.

The stored lobe at ss, 0 C with the 0.15/4 clamp is 422 mV. It would fall to
the needed margin only near VGND = 0.7 V (154.4 mV of margin against
143.9 mV needed at ss, 0 C). No diode-connected clamp of the sizes tried can
hold VGND there, because at 0.7 V each of them conducts more than 1.1 uA
(one device, ss, 0 C) against the array's 0.1 nA.

The clamp is therefore kept small. At 0.15/4 it gives the lowest array
current at tt, 27 C (2.57 nA, within the array's 8 nA share of the standby
budget) and the highest VGND at ff, 1.32 V, 70 C (209.3 mV), where the
leakage is largest. The array currents of the small sizes at tt differ by
less than 2 %.

7 Retention bias at each corner
===============================

The table below gives the retention bias with MNCLAMP at 0.15/4. VGND and
the current from VDDARRAY come from the array operating point, the hold
margin of the stored lobe from ``benches/hold_margin.sp`` at that VGND, and
the needed margin from ``scripts/hand_mpfp.py`` with the sensitivities of that
corner. All are from schematic simulation.

===========  ========  ========  ==========  ===========  ===========  ===========
Corner       VDDARRAY  VGND      Retention   Hold margin  Needed for   Array
             (V)       (mV)      voltage     (mV)         1e-9 (mV)    current
                                 (V)                                   (nA)
===========  ========  ========  ==========  ===========  ===========  ===========
tt 27 C      1.20      121.0     1.079       451.7        123.5        2.57
ss 0 C       1.08      142.6     0.937       422.1        155.2        0.164
ss 70 C      1.08      107.3     0.973       423.1        139.1        0.910
ff 70 C      1.32      209.3     1.111       423.7        123.0        125.3
sf 0 C       1.08      164.4     0.916       385.9        191.6        1.13
fs 70 C      1.08      110.9     0.969       390.8        138.6        19.1
===========  ========  ========  ==========  ===========  ===========  ===========

VGND is higher at 0 C than at 70 C at ss, as expected. Every cell of the
checkerboard holds its value at every corner, with the smallest separation
of Q and QB equal to the retention voltage within 1 mV. The hold margin
exceeds the needed margin by at least 194 mV at every corner.

8 Decks and commands
====================

8.1 Hold butterflies and sensitivities
--------------------------------------

``benches/hold_margin.sp`` holds a copy of the bitcell with a DC source in
series with each gate. It sweeps the butterfly in hold (WL at VSS, BL and BLB
at VDDARRAY) unshifted and then with each device shifted by +-20 mV, and
writes ``hold_<case>_q.dat`` and ``hold_<case>_qb.dat``. A run folder needs
the kit's ``.spiceinit`` (for the OSDI models) and a ``hold_setup.inc`` that
names the corner, for example at ss, 1.08 V, 70 C:

.. code-block:: text

   .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
   .temp 70
   .param vdd=1.08 vgnd=0.1073

The deck is run and evaluated from the run folder, with REPO the top folder
of the repository:

.. code-block:: sh

   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   ngspice -b $REPO/benches/hold_margin.sp
   python3 $REPO/scripts/hand_mpfp.py --sweeps .

The script prints the fresh margin of the stored lobe, the sensitivities,
the MPFP and the margin needed for 1e-9, and the failure probability at the
fresh margin. ``--sens MPUL=.. MPDL=.. MPUR=.. MPDR=.. MPGL=.. MPGR=..``
takes the sensitivities directly, ``--margin`` sets M0 in mV and ``--pfail``
the target probability. Its tests are in ``tests/test_hand_mpfp.py``.

8.2 Array operating point
-------------------------

The array operating point was taken with a scratch deck that is not kept in
the repository. It is built from the leaf netlists of ``make netlists``
(``sram_bitcell``, ``sram_precharge`` and ``sram_footer``, with their
commented ``.subckt`` and ``.ends`` lines restored) as follows:

* two row subcircuits of 16 ``sram_bitcell`` instances each, one for each
  phase of the checkerboard, with ``.nodeset`` on ``q`` and ``qb`` of every
  cell (VDDARRAY on the high node, 0.2 V on the low node),
* 16 instances of the rows, alternating, with all word lines at VSS,
* 16 ``sram_precharge`` instances with PRE_N at VSS, one on each bitline pair,
* one ``sram_footer`` with RELEASE at VSS, and VDDARRAY from a DC source.

After ``op`` the deck prints V(VGND), the current from the VDDARRAY source
and the smallest stored-value separation over the 256 cells. The corners are
the model sections mos_tt, mos_ss, mos_ff, mos_sf and mos_fs with the
temperatures and supplies of Section 7.

8.3 Currents at VGND
--------------------

The split of Section 6 uses scratch copies of the retention bench's run deck,
as written by

.. code-block:: sh

   signoff sim signoff/sram.toml retention --corner ss_cold --samples 0 \
       --at pattern=0 --at words=16

with the corner's model sections, temperature and supply set in the header
for tt and ff_hot. Each copy is changed as follows:

* a zero-volt source between VGND and the VGND pin of each slice in
  ``sram16x16``,
* a zero-volt source on each of the four terminals of MNSW and MNCLAMP in
  ``sram_footer``, with the clamp's W and L set for the run,
* a control section that runs only the zero-length transient of the DC
  reference and writes the source currents and the device outputs ``ids``,
  ``igs``, ``igd``, ``igb``, ``isb`` and ``idb`` of MNSW, MNCLAMP and all 512
  pull-downs.

The first row of the transient is the operating point. Into VGND, a
pull-down gives ``ids + igs - isb``. Out of VGND, the clamp gives ``ids``
(channel), ``igs + igb`` (gate) and ``idb`` (junction), and the sleep switch
``ids``, ``-igd`` and ``idb``. The device outputs add up to the slice
currents within 0.24 pA at ss, 0 C, inside the solver's current tolerance of
1 pA, and the slice and footer currents balance exactly. One run takes about
35 s of CPU.

9 Open items
============

The aged failure probability now comes from the full model on the extracted
bitcell (Retention failure model, Section 7), which gives Pfail 2.58e-34 at
the settled VGND at ss, 1.08 V, 70 C, and reaches 1e-9 at a VGND of
549 mV. The following figures are still not confirmed:

* Mismatch in the array operating point. VGND and the array current are for
  a mismatch-free array.
* The defect densities of a 90 nm study stand in for SG13G2 aging data.
