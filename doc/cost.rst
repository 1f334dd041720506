..
   ============================================================================
   cost.rst  CPU cost of the whole-macro simulations
   ============================================================================

==========================
CPU cost of the macro runs
==========================

1. Measurement
==============

The cost of a whole-macro transient was measured before the bench lengths and
time limits were set. The run is ten cycles at 50 MHz (212 ns): four writes
and five reads of words 0, 5 and 63, with every input driven through a 1 kohm
source and a kit buffer and every DOUT loaded by sg13g2_inv_1. It uses the
macro as built (sram16x16 with all leaves, about 2,480 devices, plus 70 in the
drivers and loads). SLEEP, PRECHARGE and RELEASE are held by buffered static
sources in place of the sequencer, which the benches add (about 350 devices,
8 of them flip-flops), so a bench costs about 12% more a cycle than measured
here. Each variant ran alone in its own folder with ``set num_threads=1``,
with up to six other ngspice runs on the machine's eight cores, and was
timed by ngspice's ``rusage all``:

.. code-block:: sh

   ngspice -b smoke.sp    # .option and .tran as in the table, rusage all

The access time is that of the first read (word 0 after two writes, DOUT to
half supply), checked against a reference run with reltol=1e-5, trtol=1 and
a TMAX of 20 ps over the first 95 ns. The reference gives 1.4915 ns at tt.

The results are given in the following table.

=============  =================================  ==========  ===========  ==========  ===========
Corner         Options (.tran TMAX)               CPU (s)     Iterations   Accepted    Access (ns)
                                                                           points
=============  =================================  ==========  ===========  ==========  ===========
tt             gear, reltol=1e-3, trtol=1 (1 ns)  250         10,773       2,945       1.5031
tt             gear, reltol=1e-3, trtol=1 (5 ns)  293         10,527       2,851       1.5031
tt             gear, reltol=1e-3, trtol=7 (1 ns)  163         5,879        1,375       1.5225
tt             gear, reltol=1e-4, trtol=7 (1 ns)  280         12,669       3,333       1.5008
tt             trap, reltol=1e-3, trtol=1 (1 ns)  215         7,941        2,096       1.5023
ss_cold        gear, reltol=1e-3, trtol=1 (1 ns)  286         11,409       3,061       2.4600
=============  =================================  ==========  ===========  ==========  ===========

A last variant adds KLU to the chosen setting (gear, reltol=1e-3, trtol=1,
1 ns). It takes the same 10,773 iterations and gives the same access time to
0.1 ps, in 211 s of CPU, of which 6.8 s is factorisation against 23.9 s with
the default sparse solver.

The chosen setting (gear, reltol=1e-3, trtol=1) is within 0.8% of the
reference. The default trtol of 7 halves the cost but puts the access time
2.1% off. The 5 ns TMAX costs the same iterations as 1 ns on the active
cycles, and its CPU time is higher only because the machine was busier
during that run. At ss_cold the run costs 6% more iterations than at tt.
The cost is 1,080 to 1,140 Newton iterations a cycle at about 23 ms each, or
about 8 us per device and iteration.

2. Solver
=========

At sf_cold the default sparse solver pivots badly on the macro's matrix. A
12-cycle copy of the 16-word function run (pattern 0) took 8,981 iterations,
718 a cycle, but 463 s of transient CPU, of which 229 s was factorisation,
and 272 s more for the initial operating point. With KLU the same run took
172 s of transient CPU and 36 s for the operating point. Every simulation
therefore uses KLU.

3. Benches
==========

The benches use gear with reltol=1e-3, trtol=1 and KLU, and a TMAX of 5 ns so
that the clock-stopped holds of the retention and startup benches cost a
fifth of the time points. The table below gives the wall time of each run
made while the design was built, from its run folder's file times. Six to
ten ngspice runs shared the eight cores, so each run had about one core. The
runs marked "no" used the default sparse solver, before KLU was adopted.

=========  ========  ========  ======  ===========================================
Bench      Corner    Words     KLU     Wall time a run (min)
=========  ========  ========  ======  ===========================================
function   tt        64        no      53 (137 cycles, 23 s a cycle)
function   tt        16        no      15 (41 cycles)
function   ss_cold   16        no      17 to 18
function   sf_cold   16        no      past the 30-minute limit, not finished
function   sf_cold   16        yes     13
function   ff_hot    16        yes     11 to 12
function   fs_hot    16        yes     11
retention  tt        16        no      12
retention  ss_cold   16        no      21 to 23
retention  sf_cold   16        no      11 to 12
retention  ff_hot    16        no      9 to 10
retention  fs_hot    16        no      24
=========  ========  ========  ======  ===========================================

From these, a whole ``signoff run`` was estimated at about 470 CPU-minutes,
or about an hour on eight cores.

4. Continuous integration
=========================

The one CI run on a clean clone (``.ci/run`` with an empty HOME, eight
cores, all with KLU) took 46 minutes from start to verdict, of which the spec
check took 2,671 s. With eight runs at a time, a 64-word function run took 36
minutes, a 16-word function run 10 to 11, a retention run 6 to 7 and a
startup run 7 to 8. That is inside CI's 120 minutes but above the 30-minute
aim, which needs fewer devices or iterations in the 64-word runs. The time
limits in signoff/sram.toml are 90 minutes for the function bench, 40 for
retention and 45 for startup.

5. Bench tolerances
===================

The retention bench needs no edge timing finer than a few percent: its wake
time stands against 100 ns and its currents are averaged over the hold. Its
deck therefore sets ``.option trtol=7`` after signoff's ``trtol=1``. The
column bench, whose split at SAE is a timing figure, keeps ``trtol=1``. The
function bench also runs at ``trtol=7``. Its access time then reads 2.7%
longer at ss_cold (2.692 against 2.622 ns), on the safe side and within
the 3 ns stretch row, and its run takes 55% of the time, which makes room
in CI for the model, the sequencer's flow and the faults. The startup bench,
whose only gated figure is the
wrong bits, also runs at ``trtol=7``. It passed at ss_cold below, but in CI it
stopped at sf_cold during its 200 ns supply ramp. Its ramp now takes 2 us
with the clock running, and it passes at every corner (design note 17).
Each loosened bench was run at ss_cold
beside a copy at ``trtol=1``, on the drawn leaves, with the runs started
together on a fully loaded machine (about twelve ngspice runs on eight
cores). The results are given in the following table.

==========  ========  ===================  =============================  ==========
Bench       trtol     Wall time (min)      Figures                        Wrong bits
==========  ========  ===================  =============================  ==========
retention   1         15.7                 wake 82.689 ns, 1.5002 nA      0
retention   7         10.9                 wake 82.749 ns, 1.5002 nA      0
function    1         11.6                 access 2.6219 ns, 67.104 uA    0
function    7         6.4                  access 2.6915 ns, 66.478 uA    0
startup     1         15.9                 VGND after entry -11.95 mV     0
startup     7         12.9                 VGND after entry -11.46 mV     0
==========  ========  ===================  =============================  ==========

The startup rows are of the earlier deck with its 200 ns ramp.

The retention and startup runs were made with the commands below (pattern
0, 16 words), the reference in a copy of the project without the option. The
function runs (pattern 1, 16 words) were started together on a machine with
a few other runs and used the third command, the loosened one in a copy of
the project with the option added.

.. code-block:: sh

   signoff sim signoff/sram.toml retention --corner ss_cold --at words=16 \
       --at pattern=0 --samples 0 --out build/tol7/retention
   signoff sim signoff/sram.toml startup --corner ss_cold --samples 0 \
       --out build/tol7/startup
   signoff sim signoff/sram.toml function --corner ss_cold --at words=16 \
       --at pattern=1 --samples 0

6. Continuous integration on the drawn leaves
=============================================

``.ci/run`` was run on a clean clone of commit bf3241f with an empty HOME and
a copy of shared/ beside it, on the eight cores with nothing else running.
It took 2,916 s (48.6 minutes) from start to verdict. The column
configuration (DRC, LVS, extraction, the column bench at five corners and
five mismatch samples, the rule bench and the layout fault) ran beside the
macro's and ended SIGNOFF PASS after about 9 minutes. The macro's spec check
took 2,882 s, and its last runs were the startup bench's. That run failed at
sf_cold (design note 17), and the startup row is now on the pending list.

The same test on a clean clone of commit 0c23517, which differs from bf3241f
in that pending row, documents, tests, comments of the startup deck and a
rearranged array generator whose output is unchanged, took 2,810 s (46.8
minutes), under the 50 minutes asked of it. The column configuration ended
SIGNOFF PASS and the macro's SIGNOFF OPEN, with only the rows of
signoff/pending open, and every figure equal to the earlier run's.

7. Continuous integration with the model, sequencer and faults
==============================================================

``.ci/run`` was run on a clean clone of commit 10a471a with an empty HOME and
a read-only copy of shared/ beside it, on the eight cores with nothing else
running. It took 2,466 s (41.1 minutes) from start to verdict, against 2,810
s for commit 0c23517 before the model, the sequencer's bench and flow, the
control and sequencer faults and the slower startup ramp were added. The
function bench at ``trtol=7`` (Section 5) more than paid for them: all its
sixteen runs had ended 29 minutes into the run. The column configuration,
with its two faults, had ended SIGNOFF PASS within the first 20 minutes, and the
macro's ended SIGNOFF PASS. The 218 unit tests passed. The run's figures are
those of the README's run A.

The same test on a clean clone of commit 083ed6b, which differs from 10a471a
in documents, signoff/pending and recorded fault patches under tests/cases,
took 2,531 s (42.2 minutes). Both configurations ended SIGNOFF PASS, and
every figure of both was equal to the earlier run's.

The same test on a clean clone of commit fbdd36c, which adds the footer's
fault (one more model run in the macro's fault check, 170 s for its two
faults) and the model's handling of an array that lost a value, took 2,884 s
(48.1 minutes), with nothing else running. Both configurations ended
SIGNOFF PASS, each with its two faults caught, the 222 unit tests passed,
and every figure of both configurations was equal to the earlier runs'. These
are the figures of the README's run A.

A last run of the same test on a clean clone of commit 2b0dac7, which differs
from fbdd36c in two rearrangements of the model bench's main routine and in
documents, took 2,822 s (47.0 minutes). Both configurations ended SIGNOFF
PASS with their two faults caught each, and both tables of figures were
equal to those of fbdd36c.

8. Where the CPU goes
=====================

A macro run costs its devices times its Newton iterations. The macro and its
sequencer are about 2,830 devices, and each iteration costs 20 to 30 ms on
this machine, depending on how many other runs share it. A 20 ns cycle with
accesses takes about 95 accepted points and 4.3 iterations a point, most of
them in the nanosecond after each clock edge, so a function cycle costs 11
to 14 s. The runs that one CI makes are given in the following table, with
the wall time of each run in CI run D of Section 9 (eight macro runs and two
column runs at a time on the eight cores).

===========  ====  ==========================================  ===============
Bench        Runs  Run                                         Wall time a run
                                                               in CI (min)
===========  ====  ==========================================  ===============
function     2     64 words at tt, 131 cycles                  27.6
function     14    16 words, 35 cycles (five corners, two      7.3 to 9.8
                   patterns, two mismatch samples at tt)
retention    10    10 us hold, wake and 16 reads               5.0 to 5.7
startup      5     2 us ramp with the clock running, 4 writes  8.2 to 13.4
                   and reads, 20 us in power-down, 4 reads
column       15    22 cycles of the extracted column (five     2.1 to 3.3
                   corners, five samples, five in the control
                   fault's check)
model        2     (one in the footer fault's check)           about 4
snm, offset  91    one cell or one amplifier                   under 0.1
===========  ====  ==========================================  ===============

The sequencer's bench and flow take about a minute each. The CPU that was
spent twice or for nothing, and what was done about it, is given in the
following table. The savings are from runs at tt on this machine with seven
to ten other ngspice runs beside them.

==============================================  ======================================  ==================================
Cost                                            Change                                  Saving
==============================================  ======================================  ==================================
The operating point, about 90 s of a 16-word    One held node a cell and gmin stepping  The operating point takes about
function run, because ngspice enforces every    at once (design note 22)                25 s
held node by a search over all the nodes in
every iteration, and the plain Newton solve
failed after 100 such iterations
The retention bench solved its operating point  VGND's DC value from the first point    One operating point a run
twice, once for its DC reference                of the run
Eight cycles of reset and wake in every         The bench starts in Active, with the    Six cycles a run (41 to 35 for 16
function run, which the startup and retention   sequencer's flops and the input         words, 137 to 131 for 64)
benches cover                                   registers held
10 us of retention hold at 5 ns steps, about    50 ns steps in the hold, figures        About 1,800 of 4,100 points
2,000 points with the clock stopped             equal at tt to the last digit
The column bench at trtol=1                     trtol=3, split at SAE 1.5% and access   205 to 138 s at ss_cold
                                                2.6% above trtol=1 at ss_cold
200 ns of idle clock after the startup ramp,    Reset 30 ns after the ramp, accesses    About 7% of the startup run
two spare edges before the first access and     from the edge after ready, eight entry
two after Power-down is reached                 edges
==============================================  ======================================  ==================================

A 16-word function run at tt took 545 s before and 399 s after, with the
read after an idle cycle added, on the same machine with about eight other
runs. Several settings that cut the points were tried on ten cycles of the
function run at tt and not taken, because they moved the access time or
changed nothing. They are given in the following table, against 11,386
iterations and 2,671 accepted points at the bench's own setting.

==============================  ==========  ========  ===================================
Setting                         Iterations  Points    Result
==============================  ==========  ========  ===================================
method=trap                     8,820       1,900     DOUT crossing 0.10 ns (6%) later
chgtol=1e-13                    7,652       1,145     DOUT crossing 0.51 ns (28%) earlier
itl4=40, abstol=1e-10, TSTEP    11,327 to   2,667 to  no change
of 1 ns, maxord=4               11,386      2,671
0.5 ns input edges (16 words)   \-          3,049     5% fewer points against 3,207, and
                                                      access 40 ps later
==============================  ==========  ========  ===================================

A shorter startup ramp and 50 ns steps in the startup bench stopped ngspice
(design note 27), so the startup runs keep their cost. Their ramp is about
half of it.

9. Continuous integration on the redrawn column
===============================================

The configurations run side by side with a fixed number of jobs each (the
macro one a core, the column two), so that the macro's two 64-word runs,
which signoff starts first, keep about a core each. signoff starts the runs
in the order of the rows of the limits file, so the startup runs start after
every function and retention run, and they are the last runs of the macro.

Run C, ``.ci/run`` on a clean clone of commit e55212d with an empty HOME and a
read-only copy of shared/ beside it, on the eight cores with nothing else
running, took 2,890 s (48.2 minutes) from start to verdict and 18,508 s of
user CPU (308 CPU-minutes). The column configuration ended SIGNOFF PASS, and
the macro's failed, because its startup run at ss_cold stopped in the ramp
(design note 28). Counted from the start of the macro's sign-off, its
function runs ended at 30.0 minutes (the two 64-word runs took 30.0 minutes
each), its retention runs ran from 16.9 to 30.7 minutes, and its startup
runs from 28.3 to 44.4 minutes, 13.6 to 17.2 minutes each. The faults'
checks took the last 2.7 minutes.

Run D, the same test on a clean clone of commit fa10ec5, which gives every
cell and output latch a power-up lean in the startup bench (design note 28),
took the same course. The column configuration ended SIGNOFF PASS with its
three faults caught after 26 minutes. The macro's function runs ended at
27.6 minutes (the two 64-word runs took 27.6 minutes each), its retention
runs ran from 15.4 to 27.9 minutes and its startup runs from 26.0 to 40.4
minutes. The startup run at ff_hot stopped with "Timestep too small" 2.21 us
into the run, during the third write after reset, so the macro's sign-off
failed. The run was stopped during the faults' checks, about 42 minutes after
its start, so it has no total time; with the faults' 2.7 minutes and the
1.5 minutes of set-up and unit tests, it would have taken about 45 minutes.
The run at e55212d had taken 18,508 s of user CPU (308 CPU-minutes) for
48.2 minutes. The startup deck now leans the cells alone (design note 28),
and its runs at the five corners were made by hand (README run E); no CI
run has been made of that commit yet.

The 35 minutes asked of CI are not met. The macro's sign-off cannot end
before its two 64-word runs, about 30 minutes with ten runs on the eight
cores, and its startup runs, which signoff starts last, add about 15 minutes
after the retention runs. A faster CI needs a startup ramp that ngspice can
take in fewer steps, or fewer iterations a function cycle.
