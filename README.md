# Retention SRAM 16 x 16 on IHP SG13G2

A 256-bit 6T SRAM hard macro (16 rows by 16 columns, 4:1 column mux, 64
words of 4 bits) that keeps its contents through power-down. It holds the
sequencing and trim table of a power-management IC in the always-on domain,
on one supply of 1.08 to 1.32 V over 0 to 70 C, with a 50 MHz clock, on
sg13_lv devices only. In power-down the sources of the cell pull-downs sit on
a virtual ground (VGND) that a diode-connected NMOS clamp holds off VSS, which
cuts the array leakage while every cell keeps its data. A power-mode sequencer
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
specification's limits. Each names the run that made it. All come from the
schematic (leaf xschem netlists, the SPICE levels above them and the
synthesised sequencer as kit cells), with estimated wire loads.

| Row | Figure | Limit | Corner | Run |
|---|---|---|---|---|
| function_tt | see doc/results.rst | 0 wrong bits | tt | `make typical` |

Rows that are not met yet, and parts not built yet, are listed in
signoff/pending, which CI prints.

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
source, runs the unit tests and signs off every configuration in signoff/.

    $ make setup typical
    $ make setup all && python3 -m pytest -q tests && signoff run signoff/sram.toml

CI (.ci/run) installs the packages, creates the xschem folder under HOME and
runs the test command.
