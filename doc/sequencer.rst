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

4. Power-down initial conditions
--------------------------------

``build/seq/sram_seq_powerdown.ic`` is generated by
``scripts/seq_powerdown_ic.py`` from the mapped Verilog. Its ``.ic`` lines
place the sequencer in POWER_DOWN with ``rst_n`` and ``pd_req`` high, with the
register values given in the table below.

========================== =======
Register                   Value
========================== =======
rst_meta, rst_sync         1
pd_meta, req               1
state                      1001
========================== =======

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
