# Retention SRAM 16 x 16 on IHP SG13G2

A 256-bit 6T SRAM hard macro (16 rows by 16 columns, 4:1 column mux, 64
words of 4 bits) that keeps its contents through power-down. It holds the
sequencing and trim table of a power-management IC in the always-on domain,
on one supply of 1.08 to 1.32 V over 0 to 70 C, with a 50 MHz clock, on
sg13_lv devices only. In power-down the sources of the cell pull-downs sit on
a virtual ground (VGND). With the sleep switch open, VGND rises until the
array's leakage into it equals what the diode-connected NMOS clamp and the
switch carry away, which cuts the array leakage while every cell keeps its
data. A power-mode sequencer
in SystemVerilog, synthesised to sg13g2 standard cells, drives sleep, clamp
release, precharge and ready.

The critical column (sixteen cells, precharge, mux leg, sense amplifier and
write driver) is drawn in Magic and is clean in DRC and LVS. The macro
benches simulate these five drawn leaves from their extraction, with the
levels above them in SPICE and the control, decoder, footer and sequencer
from their schematics.

## 1. Block diagram

```
                 VDD (periphery)                            VDDARRAY (cells, precharge)
CLK CE WE     +-----------+ RA[3:0], WLEN +--------------+ WL[15:0] +---------------------------+
A[5:0] ------>| sram_ctrl |-------------->| sram_decoder |--------->| 4 x sram_slice            |
DIN[3:0] ---->|           |                +--------------+          |   4 x sram_column         |
SLEEP ------->|           |---- PRE_N, SEL[3:0], SEL_N[3:0] ------->|   (16 cells, precharge,   |
PRECHARGE --->|           |---- SAE, WEN, D[3:0] ----------------->|    one mux leg)           |---> DOUT[3:0]
              +-----------+                                          |   sense amplifier,        |
                    ^                                                |   write driver            |
                    | SLEEP, PRECHARGE                               +---------------------------+
              +-----------+                                                        | VGND
clk rst_n --->| sram_seq  |---- release ------------------------------------> +-------------+
pd_req ------>|           |---> ready                               RELEASE   | sram_footer |
              +-----------+                                                     +-------------+
                                                                                       | VSS
```

The blocks, their ports and the reasons for their sizes are in the xschem
schematics (xschem/), the SPICE levels above them (spice/) and the sequencer
(rtl/sram_seq.sv, doc/sequencer.rst).

## 2. Results

The table below gives the figures measured so far against the
specification's limits, at the corners of signoff/sram.limits.toml and
signoff/column.limits.toml. The source column says what was simulated. With
"extracted leaves", the macro's five drawn leaves come from their extraction
and the control, decoder, footer and sequencer from their schematics. With
"extracted column", the whole drawn column comes from its extraction, driven
by the control and decoder from their schematics. Each figure names the run
that made it.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 wrong bits, both patterns, all 64 words | tt | extracted leaves | A |
| function | 0 bits | 0 wrong bits, both patterns, 16 words | all five | extracted leaves | A |
| function_mismatch | 0 bits | 0 wrong bits in both samples, both patterns, 16 words (access 1.610 to 1.688 ns) | tt | extracted leaves | A |
| read_access | 5 ns | 2.697 ns, the slowest read including the one after an idle cycle | ss_cold | extracted leaves | A |
| read_access_stretch | 3 ns (stretch) | 2.697 ns, met | ss_cold | extracted leaves | A |
| active_current | 100 uA | 76.12 uA | tt | extracted leaves | A |
| retention | 0 bits | 0 wrong bits, both patterns, 16 words | all five | extracted leaves | A |
| standby_current | 40 nA | 23.58 nA (VDDARRAY 2.59, VDD 15.52, sequencer 5.46) | tt | extracted leaves | A |
| standby_current_stretch | 500 nA (stretch) | 854 nA, not met | ff_hot | extracted leaves | A |
| wake | 100 ns | 82.65 ns | ss_cold | extracted leaves | A |
| startup | 0 bits | 0 wrong bits, the clock running through a 2 us supply ramp, every cell leaning 200 mV at zero supply | all five | extracted leaves | E |
| read_snm_mean | 30 mV | 212.2 mV (mean of 50 samples) | ss_cold, 70 C | extracted bitcell | A |
| read_snm_5sigma_mv (goal) | 30 mV | 147.1 mV (sigma 13.0 mV) | ss_cold, 70 C | extracted bitcell | A |
| column_function | 0 bits | 0 wrong bits (smallest split at SAE 349 mV, at ss_cold) | all five | extracted column | B |
| column_mismatch | 0 bits | 0 wrong bits in five samples (split 308 to 380 mV) | ss_cold | extracted column | B |
| sa_offset (own row) | 5 mV | +2.05 mV | tt, ss_cold | extracted amplifier | B |
| read margin goals (own) | 0 mV | 187.0 and 163.0 mV (worst split less offset mean and five sigma, sigma 26.6 mV) | ss_cold | extracted column | B |
| write_margin (own row) | 160 mV | 270.9 mV (307.1 mV at ss_cold) | sf_cold | extracted bitcell | B |
| bitline balance (own rows) | 2% | 1.14% mux leg off, 1.49% on | all five | extracted column | B |
| lu_b, wide_metal_space (own rows) | 0 | 0 and 0 | layout | column GDS | B |
| retention_pfail | 1e-9 | 2.58e-34 at the settled VGND of 106.0 mV (beta 12.16); 1e-9 is reached at 549 mV | ss_cold, 70 C | model on the extracted bitcell | A |
| model_agreement | 15 mV | 0.04 mV at the final MPFP (VGND 605.7 mV); ngspice gives 20.10, -0.04 and -209.17 mV at 0.9, 1.0 and 1.1 times its shifts | ss_cold, 70 C | model and extracted bitcell | A |
| seq_bench, seq_reset | 0 | 0 failed checks of 105,351, 0 unknown outputs after reset | none | RTL | A |
| seq_setup_slack, seq_hold_slack | 0 ns | 1.502 ns (slow), 0.132 ns (fast), 5% derate | flow's own | routed | A |
| seq_route | 0 | 0 violations (cell area 680.4 um2, reported only) | none | routed | A |

The runs are:

- A: CI's `signoff run signoff/sram.toml` on a clean clone at commit fa10ec5
  (doc/cost.rst Section 9). Every run of it ended except its fault checks,
  which were not reached: its startup run at ff_hot stopped with "Timestep
  too small" 2.21 us into the run, so that run has no figure and the macro
  is not signed off at this commit (signoff/pending)
- E: the startup decks of run A at the five corners with the sense
  amplifiers' power-up lean taken out, as the committed deck now has it,
  run with ngspice and judged by `benches/memcheck.py startup` (design note
  28); no CI run has made them yet
- B: CI's `signoff run signoff/column.toml` in the same run, which also found
  zero DRC errors and an LVS match for the column and each of its five
  leaves, caught the planted layout, sense-amplifier and control faults and
  ended SIGNOFF PASS

Every figure of A and B comes from ngspice, except the model's (Python on
ngspice runs of the extracted bitcell) and the sequencer's (Icarus,
SymbiYosys and the stock OpenROAD flow). Runs outside CI (all 64 words at
every corner and under mismatch, the crossings of the ranges and one weakened cell) are
recorded with their commands in doc/records.rst.

The function figures at each corner (run A, extracted leaves, pattern 1) are
given in the following table.

| Corner | Access (ns) | Active current (uA) |
|---|---|---|
| tt (64 words) | 1.669 | 76.12 |
| tt | 1.628 | 75.74 |
| ss_cold | 2.697 | 66.64 |
| sf_cold | 2.126 | 67.88 |
| ff_hot | 1.179 | 89.04 |
| fs_hot | 2.104 | 67.95 |

The function bench runs at the default truncation tolerance, which reads the
access time 2.7% longer than trtol=1 at ss_cold (doc/cost.rst Section 5). Each
run ends with a read after an idle cycle, the slowest read (design note 23).

In power-down the array's virtual ground settles as given below (run A,
extracted leaves, pattern 1; pattern 0 is within 0.3%). The currents are the
power-down totals of macro and sequencer. The clamp's channel carries most
of the current that leaves VGND (design note 4).

| Corner | VGND (mV) | Power-down current (nA) | Wake (ns) |
|---|---|---|---|
| tt | 119.3 | 23.55 | 81.56 |
| ss_cold | 138.9 | 1.48 | 82.65 |
| sf_cold | 162.0 | 14.03 | 82.00 |
| ff_hot | 208.8 | 853.95 | 81.12 |
| fs_hot | 110.5 | 85.46 | 82.02 |

The startup bench reads back correctly at every corner (run E). Its
supplies ramp in 2 us with the host's clock running, because shorter ramps
stopped ngspice at one corner or more (design notes 17 and 27), and every
cell leans 200 mV to a fixed side at zero supply, because the symmetric cell
otherwise powers up on its metastable point (design note 28). Twenty
microseconds after power-down entry from VGND at VSS, VGND has reached
48.5 mV at tt, 208.6 mV at ff_hot, 110.1 mV at fs_hot and 5.8 mV at sf_cold,
but -10.9 mV at ss_cold (run E, extracted leaves). VGND goes below VSS at the
entry because the sleep switch's gate-drain overlap couples the fall of
RELEASE into it, and at ss_cold the array's leakage recharges it far more
slowly than the bench's hold (design note 12).

Rows that are not met yet, and parts not built yet, are listed in
signoff/pending, which CI prints. The CPU cost of the runs is in
doc/cost.rst, and the failures met on the way in doc/design_notes.rst.

The datasheet (doc/datasheet.rst) gives the pins, modes, timing, supply
current in each mode and the main curves, and the retention model is
described in doc/model.rst.

## 3. Layout

The critical column is drawn by layout/sram_column.tcl (doc/layout.rst).
The bitcell's pitch is 4.62 by 1.20 um (5.54 um2), and the column's bounding
box is 530.8 um2 (about 11.89 by 44.64 um), as signoff reports it for the
extracted layout. These sizes are reported and gated by no row. A 4 by 2
tile of bitcells and a 4-column slice with precharge and mux legs are clean
in the kit's DRC decks (`make tiles`, run by `make all`).

![critical column](doc/sram_critical_column.png)

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice 45, xschem, Yosys with read_slang, Magic, Netgen,
Icarus Verilog, SymbiYosys, OpenROAD with the stock OpenROAD-flow-scripts
under FLOW_HOME (default /opt/orfs/flow), Python 3.11 with the klayout
module, and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). The Python
packages (numpy, scipy, matplotlib, pytest) are in requirements.txt. Only a `signoff run` whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

## 5. Use

On a fresh machine, the first command below simulates the whole macro at the
typical corner (the function bench, both patterns, all 64 words) and prints
its figures. The second is the test command, which builds everything from
source, runs the unit tests and signs off every configuration in signoff/
(sram.toml and column.toml, side by side, by `make -j2 -O signoff`, the
macro with a job for every core and the column with two).

    $ make setup typical
    $ make setup all && python3 -m pytest -q tests && make -j2 -O signoff

CI (.ci/run) installs the packages, creates the xschem folder under HOME and
runs the test command.
