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

The design is a first cut on schematics. No block is drawn yet, and every
figure below comes from schematic simulation.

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
specification's limits. All come from the schematic (the leaf xschem
netlists, the SPICE levels above them and the synthesised sequencer as kit
cells, with estimated wire loads), at the corners of signoff/sram.limits.toml.
Each was made by the run named in the last column, and CI's `signoff run`
repeats them all.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| function_tt | 0 bits | 0 wrong bits, both patterns, all 64 words | tt | A |
| function | 0 bits | 0 wrong bits, both patterns, 16 words | tt, ss_cold, sf_cold, ff_hot, fs_hot | B |
| function_mismatch | 0 bits | 0 wrong bits in both samples, both patterns, 16 words (access 1.494 to 1.517 ns) | tt | G |
| read_access | 5 ns | 2.370 ns | ss_cold | B |
| read_access_stretch | 3 ns (stretch) | 2.370 ns, met | ss_cold | B |
| active_current | 100 uA | 66.65 uA | tt | A |
| retention | 0 bits | 0 wrong bits, both patterns, 16 words | all five | C |
| standby_current | 40 nA | 23.96 nA (VDDARRAY 2.79, VDD 15.71, sequencer 5.46) | tt | C |
| standby_current_stretch | 500 nA (stretch) | 860 nA, not met | ff_hot | C |
| wake | 100 ns | 82.58 ns | ss_cold | C |
| startup | 0 bits | 0 wrong bits | all five | D |
| read_snm_mean | 30 mV | 213.4 mV (mean of 50 samples) | ss_cold, 70 C | E |
| read_snm_5sigma_mv (goal) | 30 mV | 158.2 mV (sigma 11.0 mV) | ss_cold, 70 C | E |
| retention_pfail | 1e-9 | not built (the model); the hand estimate needs 139 mV of fresh hold margin against 423 mV | ss_cold, 70 C | F |
| model_agreement, seq_* | | not built | | |

The runs are:

- A: `signoff sim signoff/sram.toml function --corner tt --at words=64 --samples 0` (`make typical`)
- B: `signoff sim signoff/sram.toml function --corner CORNER --at words=16 --samples 0`
- C: `signoff sim signoff/sram.toml retention --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0`
- D: `signoff sim signoff/sram.toml startup --samples 0`
- E: `signoff sim signoff/sram.toml snm`
- F: `scripts/hand_mpfp.py` on `benches/hold_margin.sp` (doc/mpfp_estimate.rst)
- G: CI's `signoff run signoff/sram.toml`, which also repeated every figure of A to E unchanged

The function figures at each corner, from the schematic (runs A and B), are
given in the following table.

| Corner | Access (ns) | Active current (uA) |
|---|---|---|
| tt (64 words) | 1.513 | 66.65 |
| tt | 1.512 | 66.44 |
| ss_cold | 2.370 | 59.15 |
| sf_cold | 1.904 | 59.52 |
| ff_hot | 1.113 | 77.22 |
| fs_hot | 1.934 | 59.68 |

In power-down the array's virtual ground settles as given below (run C,
schematic, both patterns alike). The currents are the power-down totals of macro
and sequencer.

| Corner | VGND (mV) | Power-down current (nA) | Wake (ns) |
|---|---|---|---|
| tt | 121.0 | 23.96 | 81.60 |
| ss_cold | 142.5 | 1.54 | 82.58 |
| sf_cold | 164.2 | 14.27 | 82.04 |
| ff_hot | 209.3 | 859.98 | 81.15 |
| fs_hot | 110.8 | 86.68 | 82.08 |

The startup bench reads back correctly at every corner. Twenty microseconds
after power-down entry from VGND at VSS, VGND has reached 84.4 mV at tt,
208.7 mV at ff_hot and 110.3 mV at fs_hot, but only 18.0 mV at sf_cold and
-19.5 mV at ss_cold (run D, schematic). At ss_cold VGND is still below VSS
at that point, and with 0.18 nA of array leakage it rises far more slowly
than the bench's hold. Why it first goes below VSS has not been traced.

Rows that are not met yet, and parts not built yet, are listed in
signoff/pending, which CI prints. The CPU cost of the runs is in
doc/cost.rst, and the failures met on the way in doc/design_notes.rst.

## 3. Tools

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice 45, xschem, Yosys with read_slang, Python 3.11 and the
IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). Only a `signoff run` whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

## 4. Use

On a fresh machine, the first command below simulates the whole macro at the
typical corner (the function bench, both patterns, all 64 words) and prints
its figures. The second is the test command, which builds everything from
source, runs the unit tests and signs off every configuration in signoff/
(sram.toml and column.toml, side by side, by `make -j2 -O signoff`).

    $ make setup typical
    $ make setup all && python3 -m pytest -q tests && make -j2 -O signoff

CI (.ci/run) installs the packages, creates the xschem folder under HOME and
runs the test command.
