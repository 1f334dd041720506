.. ============================================================================
.. sequencer.rst  Power-mode sequencer of the retention SRAM
.. ============================================================================

Power-mode sequencer
====================

The power-mode sequencer (``sram_seq``) is the always-on control block of the
256-bit retention SRAM macro. It synchronises the reset and the power-down
request to the clock and drives the sleep, precharge and footer-release
controls of the array together with the ready flag for the host. It is written
in SystemVerilog and synthesised to IHP SG13G2 standard cells, and every
testbench simulates the resulting kit-cell netlist at transistor level.

1. Ports
--------

The ports of the subcircuit are listed below in their netlist order.

=========== ========= =======================================================
Port        Direction Function
=========== ========= =======================================================
clk         input     Clock, sampled on the rising edge
rst_n       input     Asynchronous reset, active low, released synchronously
pd_req      input     Power-down request, asynchronous to clk
sleep       output    Array in sleep
release     output    Footer release, low holds the array on its retention
                      supply
precharge   output    Bitline precharge held
ready       output    Macro ready for an access
VDD         supply    Always-on supply
VSS         supply    Ground
=========== ========= =======================================================

The Verilog name of ``release`` is the escaped identifier ``\release``,
because ``release`` is a Verilog keyword.

2. Operation
------------

Two flops (``rst_meta``, ``rst_sync``) release the internal reset at the second
rising edge after ``rst_n`` rises. A second pair (``pd_meta``, ``req``)
synchronises ``pd_req``. Both stages of that pair are reset to a request, so
leaving reset never pulses ``ready``.

The state register follows the table below. The outputs are decoded from the
state and ``req`` as ``sleep = precharge = ~state[1] & (req | ~state[0])`` and
``ready = state[0] & (state[1] | ~req)``. ``release`` is the only output with a
path from an input, ``release = ~(state[3] & pd_req)``, so it rises as soon as
``pd_req`` falls.

========== ====== ============================== ===== ========= ===== =========
State      Code   Next state                     sleep precharge ready release
========== ====== ============================== ===== ========= ===== =========
RESET      0000   WAKE                           1     1         0     1
WAKE       0001   SLEEP if req, else ACTIVE      req   req       ~req  1
ACTIVE     0011   DRAIN_1 if req, else ACTIVE    0     0         1     1
DRAIN_1    0010   DRAIN_2                        0     0         0     1
DRAIN_2    0110   SLEEP                          0     0         0     1
SLEEP      0100   POWER_DOWN                     1     1         0     1
POWER_DOWN 1001   POWER_DOWN if req, else ACTIVE req   req       ~req  ~pd_req
other      \-     RESET                          \-    \-        \-    \-
========== ====== ============================== ===== ========= ===== =========

Note that ``req`` still holds its reset value when the state leaves RESET, so
the sequencer always passes WAKE, SLEEP and POWER_DOWN once after a reset. With
``pd_req`` low, ``sleep`` and ``precharge`` fall and ``ready`` rises on entry
to POWER_DOWN, at the fifth rising edge after ``rst_n`` rises, and the state
moves on to ACTIVE one cycle later. The WAKE to ACTIVE arc is not reached.

A power-down request is served in four cycles after ``req`` rises. ``ready``
falls on entry to DRAIN_1, ``sleep`` and ``precharge`` rise on entry to SLEEP,
and ``release`` falls on entry to POWER_DOWN. When ``pd_req`` falls,
``release`` rises at once, ``ready`` rises and ``sleep`` and ``precharge``
fall at the second rising edge after, when ``req`` falls, and the state moves
to ACTIVE one cycle later.

3. Synthesised netlist
----------------------

The netlist is built by ``make seq``, which runs Yosys on ``rtl/sram_seq.sv``
with the Tcl script ``scripts/seq_synth.tcl`` against the typical Liberty
(``sg13g2_stdcell_typ_1p20V_25C.lib``). Every flop is the reset-low
``sg13g2_dfrbpq_1``. The two flops that reset high (``pd_meta``, ``req``) are
mapped to reset-low flops that store the inverted value, so their Yosys names
are lost.

The cell count is taken from ``build/seq/sram_seq_stat.txt``, which Yosys
generates at every build. It is given in the following table.

================ ===== ===========
Cell             Count Area (µm²)
================ ===== ===========
sg13g2_dfrbpq_1  8     391.910
sg13g2_nor2_1    6     43.546
sg13g2_o21ai_1   3     27.216
sg13g2_nand3_1   2     18.144
sg13g2_buf_1     2     14.515
sg13g2_inv_1     2     10.886
sg13g2_nand3b_1  1     12.701
sg13g2_nand4_1   1     10.886
sg13g2_nor4_1    1     10.886
sg13g2_a22oi_1   1     10.849
sg13g2_and2_1    1     9.072
sg13g2_nor2b_1   1     9.072
sg13g2_or2_1     1     9.072
sg13g2_nand2_1   1     7.258
sg13g2_tiehi     1     7.258
Total            32    593.271
================ ===== ===========

The SPICE subcircuit ``build/seq/sram_seq.spice`` is written from the mapped
Verilog by ``scripts/verilog_to_spice.py``. Each instance is connected by pin
name against the kit's ``.subckt`` lines in ``sg13g2_stdcell.spice``, and VDD
and VSS of every cell go to the subcircuit supplies. Yosys's ``write_spice`` is
not used, because it takes the pin order from the Liberty and leaves out VDD
and VSS. Its netlist is therefore mis-wired, and a mis-wired instance
simulates without an error.

The converter joins nets that an ``assign`` aliases. A port driven by another
port is driven through ``sg13g2_buf_1``, and a constant through
``sg13g2_tiehi`` or ``sg13g2_tielo``, so two ports are never shorted. Bus bits
become legal node names (``state[3]`` becomes ``state_3_``). The converter
stops with an error on an unknown cell, an unknown or unconnected pin, a
missing file and a line it cannot parse.

4. Initial conditions of a held state
-------------------------------------

``build/seq/sram_seq_powerdown.ic`` and ``build/seq/sram_seq_active.ic`` are
generated by ``scripts/seq_state_ic.py`` from the mapped Verilog. Their
``.ic`` lines place the sequencer in POWER_DOWN, with ``rst_n`` and
``pd_req`` high, for the retention bench, and in ACTIVE, with ``rst_n`` high
and ``pd_req`` low, for the function bench. The register values are given in
the table below.

========================== ============ =======
Register                   POWER_DOWN   ACTIVE
========================== ============ =======
rst_meta, rst_sync         1            1
pd_meta, req               1            0
state                      1001         0011
========================== ============ =======

Each flop is matched to its register by the name of its Q net. A flop without
a register name is matched by its D input, traced through buffers and
inverters to the register or port it copies. The generator stops with an error
if any flop or register stays unmatched. For every ``sg13g2_dfrbpq_1`` it sets
Q, the master latch nodes ``net4`` and ``net6``, the slave latch nodes ``net5``
and ``net2`` and the output driver node ``net1``. The nodes take the
hierarchical names that ngspice gives them, for example
``v(xseq.x_47_.net5)``, with ``{vdd}`` for a high level and 0 for a low one.

Note that ngspice applies ``.ic`` to the initial solution of a transient run
only. A standalone ``op`` ignores it, and a ``.nodeset`` of the same nodes is
lost in gmin stepping, so the sequencer then settles in RESET.

5. Simulation results
---------------------

The results below come from transient simulations of the synthesised kit-cell
netlist at the tt corner, 1.2 V and 27 °C. Each input is driven from a 1 kΩ
source through ``sg13g2_buf_1``, with 100 ps source edges and a 50 MHz clock,
and each output drives an ``sg13g2_inv_1``. All times are 50 % crossings.

In the wake run, ``rst_n`` rises at 25 ns with ``pd_req`` low. ``pd_req``
rises at 425 ns and falls 0.1 ns after the clock edge at 630.13 ns. The
results are given in the following table.

========================== ================ ==================================
Event                      Time (ns)        Clock edge (ns)
========================== ================ ==================================
precharge, sleep fall      110.55, 110.62   110.13, fifth after rst_n rises
ready rises                110.50           110.13
state reaches ACTIVE       130.38           130.13
ready falls (DRAIN_1)      470.45           470.13, third after pd_req rises
precharge, sleep rise      510.47, 510.56   510.13, SLEEP
release falls              530.45           530.13, POWER_DOWN
release rises              630.27           none, 0.04 ns after pd_req falls
ready rises                670.47           670.13, second after pd_req falls
precharge, sleep fall      670.54, 670.61   670.13
state reaches ACTIVE       690.38           690.13
========================== ================ ==================================

The mean sequencer supply current with the clock running is 6.5 µA in ACTIVE
and 6.2 µA in POWER_DOWN.

The power-down start run is the deck
``tests/cases/verilog_to_spice/seq_powerdown_start.sp``. Its transient starts
from the operating point set by ``build/seq/sram_seq_powerdown.ic``, with
``rst_n`` and ``pd_req`` high and the clock running. The results are given in
the following table.

================================================= =======================
Check                                             Result
================================================= =======================
sleep, precharge over the first 10 cycles         1.200 V, no excursion
ready, release over the first 10 cycles           0.000 V, no excursion
pd_req falls                                      210.23 ns
release rises                                     210.27 ns
ready rises (second edge after pd_req)            250.47 ns
precharge, sleep fall                             250.54 ns, 250.61 ns
state reaches ACTIVE                              270.38 ns
================================================= =======================

6. RTL verification
-------------------

The RTL is verified by a self-checking testbench, a reset test and a formal
proof. All three are run by ``python3 scripts/seq_bench.py`` from the
repository root, which is the ``seq_bench`` bench of ``signoff/sram.toml``.
Both simulations use Icarus Verilog 13 (``iverilog -g2012``), and the proof
uses SymbiYosys with the ``read_slang`` frontend of Yosys. The script works in
``$SIGNOFF_DIR``, or in ``build/seq_bench`` when that is not set. It exits
non-zero when a tool is missing, a source does not compile, a simulation ends
with an error, a log line does not match its format, a summary is missing or
a proof ends neither passed nor failed. A failed proof or an unreached cover
is added to ``failures``.

6.1 Testbench
~~~~~~~~~~~~~

``benches/seq/seq_tb.sv`` simulates ``sram_seq`` next to a cycle reference
model (``benches/seq/seq_ref.sv``). The model is written from the state table
of the architecture, with its own two-flop synchronisers for ``rst_n`` and
``pd_req`` and named modes in place of state codes. The clock period is 20 ns.
Every input change lies on a 0.1 ns grid that never meets a rising edge, so
no sample depends on the simulator's event order. The reference steers the
stimulus, so a faulty design cannot stall it. The cases are given in the
following table.

==================== =========================================================
Case                 Stimulus
==================== =========================================================
Power-up             ``rst_n`` released 7.3 ns after an edge, ``pd_req`` low
Phase sweep          ``pd_req`` rises in ACTIVE and falls in POWER_DOWN at the
                     same phase, for every phase from 0.1 ns to 19.9 ns in
                     0.1 ns steps
Reset in every state ``rst_n`` falls in each of the seven states at 0.1, 4.9,
                     10.0, 15.1 and 19.9 ns after an edge and is released two
                     cycles later, with ``pd_req`` unchanged
Brown-out            ``rst_n`` low for three cycles in POWER_DOWN, released
                     with ``pd_req`` high, at five phases
Pulse in WAKE        six ``pd_req`` pulses of 0.2 ns to 24 ns that start in
                     WAKE
Random               3000 cycles of ``pd_req`` toggles and ``rst_n`` pulses of
                     0.1 ns to 60 ns at random phases, seed 0x5e0cb3a1
==================== =========================================================

The design is sampled 0.05 ns before and after every rising edge and 0.02 ns
after every change of ``pd_req`` or ``rst_n``, so ``release`` is also checked
between edges. At each sample ``sleep``, ``release``, ``precharge``,
``ready``, ``req`` and the state must equal the reference exactly, where an
x or z never matches. The properties in the following table are checked on
the design alone.

=========================== ==================================================
Check                       Rule
=========================== ==================================================
ready_low, ready_low_req    ``ready`` low in RESET, DRAIN_1, DRAIN_2 and SLEEP,
                            and in WAKE and POWER_DOWN while ``req`` is high
ready_active, ready_edge    in ACTIVE, ``ready`` high before every edge, and
                            low after the first edge at which ``req`` was high
release_low, release_fall   ``release`` low only in POWER_DOWN, also checked
                            0.01 ns after every fall of ``release``
arc                         every state change at a clock edge is an arc of
                            the state table
=========================== ==================================================

Every arc of the table and the asynchronous reset from each state are
counted, and the script prints each arc that no case took.

6.2 Reset test
~~~~~~~~~~~~~~

``benches/seq/seq_reset_tb.sv`` holds two copies of ``sram_seq``, one with
``pd_req`` low and one with it high. ``clk`` and ``rst_n`` are low from time
0, the clock starts at 10 ns (first rising edge at 20 ns) and ``rst_n`` is
released at 70.3 ns. At 1 ns, before any clock edge, and 0.05 ns either side
of each of the first 20 rising edges, the four outputs, the state and the
registers ``rst_meta``, ``rst_sync``, ``pd_meta`` and ``req`` of both copies
are checked. Each x or z bit found is counted in ``reset_unknowns``.

Note that the inputs are driven by assignments at time 0. A declaration
initialiser makes no x-to-0 event on ``rst_n``, so the asynchronous resets
would not act and every flop would stay unknown until the first clock edge.

6.3 Reachability of WAKE to ACTIVE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/seq/seq_props.sv`` is bound into ``sram_seq`` and asserts that,
once ``rst_n`` has been low, the state is never WAKE with ``req`` low.
``benches/seq/seq_reach.sby`` runs with ``multiclock on``, so ``clk``,
``rst_n`` and ``pd_req`` are free inputs with any relative timing and every
flop starts from any value. PDR (``abc pdr``) proves the assertion. A cover
run with ``smtbmc`` reaches WAKE, POWER_DOWN with ``req`` low, and ACTIVE
after a reset, so the proof is not vacuous.

The reason is that ``req`` and ``pd_meta`` are held at 1 while ``rst_sync`` is
low. At the edge at which the state leaves RESET, ``req`` loads ``pd_meta``,
which still holds its reset value, so WAKE always sees ``req`` high and moves
to SLEEP. The WAKE to ACTIVE arc can therefore never be taken, and the
testbench reports it as its only arc without a hit. The arc is kept in the
RTL.

6.4 Results
~~~~~~~~~~~

The figures below come from ``signoff sim signoff/sram.toml seq_bench
--samples 0`` on the current RTL, which took 1.7 s. They are given in the
following table.

==================== ==========================================
Figure               Value
==================== ==========================================
failures             0
reset_unknowns       0
checks               105351
reset_checks         738
arcs_missed          1 (WAKE to ACTIVE)
cycles simulated     6407
proof, cover         PASS, PASS (covers reached in 6 to 12 steps)
==================== ==========================================

The hits of each arc in the same run are given in the following table. A hit
of an arc to RESET by ``rst_n`` is a fall of ``rst_n`` in that state.

========== ================================ =====
From       To                               Hits
========== ================================ =====
RESET      WAKE                             93
WAKE       ACTIVE                           0
WAKE       SLEEP                            86
ACTIVE     ACTIVE                           1732
ACTIVE     DRAIN_1                          422
DRAIN_1    DRAIN_2                          415
DRAIN_2    SLEEP                            406
SLEEP      POWER_DOWN                       484
POWER_DOWN POWER_DOWN                       1883
POWER_DOWN ACTIVE                           460
RESET      RESET, by ``rst_n``              5
WAKE       RESET, by ``rst_n``              7
ACTIVE     RESET, by ``rst_n``              37
DRAIN_1    RESET, by ``rst_n``              7
DRAIN_2    RESET, by ``rst_n``              9
SLEEP      RESET, by ``rst_n``              8
POWER_DOWN RESET, by ``rst_n``              24
========== ================================ =====

7. Place and route
------------------

The sequencer is also taken through the kit's stock OpenROAD flow (ORFS,
platform ``ihp-sg13g2``) by ``scripts/seq_flow.py``, which ``make seq-flow``
and the sign-off bench ``seq_flow`` run. The flow synthesises
``rtl/sram_seq.sv`` itself, so its netlist is not the one of Section 3. Its
configuration is ``flow/sram_seq/config.mk`` with the constraints in
``flow/sram_seq/constraint.sdc``, and every output is written under
``build/seq_flow/``.

The constraints are given in the following table.

================= ===========================================================
Item              Constraint
================= ===========================================================
clk               20 ns, uncertainty 0.20 ns (setup) and 0.05 ns (hold)
Outputs           output delay 6 ns maximum and 0 ns minimum, 10 fF load
Inputs            driven by sg13g2_buf_1 with 100 ps edges
pd_req, rst_n     2 ns maximum delay into the block, no hold check
pd_req to release 2 ns maximum delay inside the block
Derate            0.95 early and 1.05 late, on cells and nets
================= ===========================================================

pd_req and rst_n carry a zero input delay from clk only so that every path
from them counts as constrained. Their maximum delay replaces the cycle. A
maximum delay to an output port also counts the output delay, so the pd_req
to release bound is written as 8 ns.

The flow repairs timing at the slow and the fast corner together, with a
margin of 0.1 ns. The core is 60.48 by 62.16 µm, on the cell and track grid,
because the platform's TopMetal stripes need a core of at least 54 µm. The
routing tracks on Metal1 to Metal5 are 0.48 µm apart in x and 0.42 µm in y.
Fillers, without decap cells, are placed before detailed routing, so the
router's DRC report covers the finished layout.

The routed layout is timed in two OpenROAD sessions, each with one Liberty and
its own extraction from the kit's OpenRCX rules. The number of route
violations is read from the router's DRC report and must match the last
iteration in its log. The corners and the results of the run
``signoff sim signoff/sram.toml seq_flow --samples 0`` are given in the
following table.

===================== ================================ =========================== =========
Figure                Liberty                          Extraction rules            Result
===================== ================================ =========================== =========
Worst setup slack     sg13g2_stdcell_slow_1p08V_125C   ihp-sg13g2.max.magic.rules  1.502 ns
Worst hold slack      sg13g2_stdcell_fast_1p32V_m40C   ihp-sg13g2.min.magic.rules  0.132 ns
Route violations      \-                               \-                          0
Cell area             \-                               \-                          680.4 µm²
===================== ================================ =========================== =========

The worst setup slack is on the pd_req to release bound. The worst path timed
against the clock (state[1] to ready) has 12.45 ns. The worst hold slack is
on state[2] to state[1]. The layout holds 40 cells (8 sg13g2_dfrbpq_1,
3 clock buffers, 6 port buffers, 2 hold buffers and 21 gates, one of them a
tie cell) and 767 fillers. The whole run takes under a minute on two cores.
The slow and fast RC rules are the kit's OpenRCX rules for its open flow,
which the kit itself marks as generated by open-source tools, so the
parasitics are less certain than the Liberty corners.
