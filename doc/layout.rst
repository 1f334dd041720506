..
   ============================================================================
   layout.rst  Drawn critical column
   ============================================================================

=======================
Drawn critical column
=======================

1. Floorplan
============

The critical column is one column of the array with its precharge above, its
mux leg below, and the slice's sense amplifier and write driver under the mux.
It is drawn by ``layout/sram_column.tcl`` in Magic under the kit's ordinary
logic rules, and ``make layout`` writes one GDS for each leaf and one for the
column into build/layout. Every leaf passes the kit's DRC deck and LVS on its
own, and so does the column (``signoff run signoff/column.toml``). The sense
amplifier is placed so that its DL and DLB columns stand symmetric about the
bit lines, and the mux leg's data lines jog out to them by equal lengths.

The picture below is drawn from the column's GDS by ``make layout-png``.

.. image:: sram_critical_column.png
   :width: 160px

The cell sizes are given below (signoff's bounding-box figures, from the
extracted layout).

====================  ==========  ========================================
Cell                  Area (um2)  Note
====================  ==========  ========================================
sram_bitcell          10.6        4.62 x 1.20 um pitch (5.54 um2); the box
                                  includes N-well and edge contacts that
                                  overlap the neighbours
sram_precharge        14.4
sram_colmux           20.8
sram_sense_amp        138.8       10.00 x 13.85 um, serves four columns
sram_write_driver     48.1        10.00 x 4.78 um
sram_critical_column  530.8       11.89 x 44.64 um
====================  ==========  ========================================

2. Bitcell
==========

The cell is 4.62 um wide by 1.20 um high. Every shape but the N-well tie has
its image through the cell centre, so BL and BLB meet the same devices and
wires: each has VGND beside it towards the centre and a VSS line 0.43 um away
towards the side edge. Contacts on the top and bottom edges are centred on the
edge, so each pair of rows is mirrored about the edge it shares and the two
rows use the same contacts. The word-line contact stack (poly pad, contact,
Metal1, Via1, Metal2 and Via2) is centred on each side edge and shared with
the neighbouring column. Its poly pad spans the heights of both access gates,
so the neighbours meet on the same shapes whether the next column is mirrored
or not. BL, BLB, VDDARRAY, VGND and the two VSS lines run vertically on
Metal2, and the word line runs across the cell on Metal3. VGND is strapped on
Metal3 at each edge. Each cell carries two substrate ties on VSS, at opposite
corners, and an N-well tie on VDDARRAY, each shared with the mirrored
neighbour, so every cell stands alone in DRC (LU.b) and LVS. The storage nodes
are labelled Q and QB on Metal1, so that benches can preset and probe them in
the extraction.

The pull-down sources are on VGND, which taps nothing. Only VSS ties the
substrate, so VGND and VSS stay two nets in the extraction. In the mux leg the
second VSS line continues beside BLB as far as BLB runs, and a Metal1 strap
joins it to the first.

The precharge and mux n-wells span the full cell width, so the wells of
neighbouring columns merge. The precharge well starts 0.49 um above the array
edge to keep 0.24 um from the bitcell's substrate tie there (NW.f).

The loads on the bit lines of the extracted column are given below. They are
measured by ``make bitline-load`` (``scripts/bitline_load.py``), a 100 MHz AC
analysis of the extracted column at tt, 1.2 V and 27 C with both lines at VDD,
the word lines, precharge, sense amplifier and write driver off, and the mux
leg off or on. The target fails if BL and BLB differ by more than 2% of the
smaller load.

==========  =========  ==========  ==========
Mux leg     BL (fF)    BLB (fF)    Imbalance
==========  =========  ==========  ==========
off         12.97      13.11       1.1%
on          22.50      22.83       1.5%
==========  =========  ==========  ==========

With the mux leg off, BLB carries 0.14 fF more than BL: 0.09 fF of junction,
because a column of sixteen rows has nine BLB drain contacts against eight on
BL and the two at its ends are not shared, and 0.05 fF of wire. With the mux
leg on, the rest comes from the data lines, whose wires differ by 0.23 fF in
the extraction (DL 6.68 fF, DLB 6.91 fF).

3. Sense amplifier and write driver
===================================

The StrongARM latch, its reset devices and the SN and SP inverters are drawn
as two mirrored halves about x = 4.72 um, with DL's side on the left, so that
every internal node (X1 and X2, SN and SP) sees the same wiring as its
partner. From the bottom the rows are the input pair (X1, DL, TAIL, DLB, X2
in one strip of 1.0/0.26 um gates, with poly dummies at both ends), the tail
(two fingers of 0.5/0.13 um on SAE, TAIL on the axis), the cross-coupled
NMOS, the PMOS row (X reset, cross-coupled PMOS, SN and SP reset), and the
output row, whose SN and SP inverters sit on the axis between the NOR
latch's QN side with the output buffer on the left and its Q side on the
right.

DL and DLB leave their Metal2 lines on Metal1 runs of equal length below the
whole core and reach the input gates by poly. SAE runs on Metal1 below the
cross-coupled NMOS and rises on two mirrored Metal2 risers to a poly bar over
the reset gates. A VDD line on Metal2 screens DL from the right riser. SN and
SP rise on mirrored Metal2 straps from the cross-coupled drains to the
inverter gates. The cross-coupled gates take SN and SP on two Metal1 tracks,
both over the substrate between the NMOS row and the N-well, and each strap
crosses the other node's track once. A VSS strap on Metal2 midway between DL
and DLB ties the inner VSS rail to the edge rail, and VDD crosses on Metal3
above it, so both data lines see the same shield.

The extracted offset without mismatch (bench sa_offset, the split of DL
minus DLB at which DOUT flips) is given in the following table, against the
previous drawing of the cell.

==========  ==================  ==================
Corner      Previous drawing    Mirrored halves
==========  ==================  ==================
tt          -49.7 mV            +2.1 mV
ss_cold     -42.6 mV            +2.6 mV
==========  ==================  ==================

The remaining 2 to 3 mV comes mostly from the two cross-coupled gate tracks:
the lower one couples about 0.02 fF more to SAE. The cell grew from 13.10 to
13.85 um in height for the mirrored rows, and the column's tiling follows
from the cell's height. The output latch's nodes Q and QN are labelled on
Metal1, and SN and SP on Metal2.

DL and DLB run on Metal2 through the full height of the sense amplifier and
the write driver, which share their VSS rail and substrate tie by abutment.

4. Checks
=========

``signoff run signoff/column.toml`` runs the kit's KLayout DRC deck and
Magic's extraction with netgen on the column and each leaf. The project's own
script (``scripts/rule_check.py``) also measures LU.b and the wide-metal
spaces on the column's GDS (rows lu_b and wide_metal_space). The planted
layout fault (``tests/faults/layout_bitline_contact.patch``) leaves out the
bitcell's BLB via and must fail LVS. A second one
(``tests/faults/layout_sae_riser.patch``) leaves out the sense amplifier's
right SAE riser, which DRC and LVS accept, and must fail row sa_offset. A
copy so patched read +41.3 mV at tt and +33.1 mV at ss_cold in bench
sa_offset. Antenna and density rules are not run, because signoff runs
neither on these cells.

A leaf that is clean alone can still break spacing rules at its neighbour's
edge, so ``make tiles`` draws two tiles with the same script and runs the
kit's main and maximal KLayout decks on each, on one thread: a 4 by 2 tile of
bitcells (sram_tile_bitcell) and a 4-column slice of two rows with precharge
and mux legs (sram_tile_slice). Odd columns are mirrored about their left edge
and odd rows about their bottom edge, as in the array. Any marker fails the
target (``scripts/drc_count.py``). Both tiles are clean, and stay clean with
the columns repeated without mirroring.
