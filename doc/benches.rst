..
   ============================================================================
   benches.rst  Testbenches of the macro
   ============================================================================

===========
Testbenches
===========

1. Set-up
=========

Every macro bench instantiates sram16x16 with the sequencer's kit-cell
netlist beside it, on its own supply branch (VDDARRAY, VDD and the
sequencer's VDD, each a separate source, so each current is measured). Every
input is driven from a PWL source with 100 ps edges through 1 kohm and a kit
buffer (sg13g2_buf_1, the clock sg13g2_buf_4), and every DOUT bit is loaded by
an sg13g2_inv_1. The clock runs at 50 MHz with its first rising edge at
10 ns, and the host changes its inputs at the falling edge before the access.

The decks are typed out by ``scripts/gen_benches.py`` from the word order and
timing in ``benches/schedule.py``. ``benches/memcheck.py`` samples the pins 1
ns before each rising edge, keeps its own copy of the memory and prints the
figures. It takes the access time as the last DOUT crossing of half the
supply after the read's edge, and only from correct reads that change DOUT.
A read that follows an idle cycle is the slowest kind when the CE register
limits the word-line timing, so the function run ends with one (word 63
after word 62 or 59, which differ in every bit), and its judge fails unless
a correct read after an idle cycle changed DOUT. The run starts one edge
earlier than the startup bench's accesses, so the idle cycle adds no cycle
(ready rises just after the fifth edge). The active current is the mean
over the access cycles and leaves the idle cycle out.

2. Benches
==========

The benches and the figures they print are listed below.

==========  ==================================================================  =========================
Bench       Run                                                                 Figures
==========  ==================================================================  =========================
function    Starts in Active (sequencer flops and the control's input           errors, access_ns,
            registers held, rst_n high), cells preloaded with the complement    idd_active_ua
            of the pattern, first access at the second edge. Writes word w and
            reads an earlier word whose row-mates in the run are all written
            (64 words: w - 4, then 60 to 63; 16 words: one a row in column
            group floor(r/2) mod 4, the previous word). The last read follows
            one idle cycle with ce low.
retention   Starts in Power-down with the data held, DOUT set to the            errors, idd_pd_na,
            complement of the first word read and the clock stopped. Holds 10   wake_ns, and the guard
            us, restarts the clock and lowers pd_req 0.1 ns after the second    figures below
            edge. The host raises ce on the edge after it sees ready and
            reads the run's 16 words in order from there.
startup     VDDARRAY, VDD and the drivers ramp from zero in 2 us with rst_n     errors, vgnd_settled_mv
            low and the clock running through the ramp, one node of every
            cell leaning 200 mV to a fixed pseudo-random side at zero
            supply. The reset is released at 2.03 us, four
            words are written and read from the edge after ready rises,
            pd_req rises, eight more edges enter Power-down from VGND at VSS,
            the clock stops for 20 us, then the macro wakes and reads the
            words again.
snm         Read butterfly of one cell with WL, BL and BLB at the supply, each  read_snm_mv
            storage node forced in turn. The signed margin is the smaller
            lobe, negative when a lobe closes.
column      The extracted critical column (signoff/column.toml), driven by      errors, split_mv,
            sram_ctrl and sram_decoder from the same host as above. Every cell  access_ns
            starts at 1. Row 0, beside the precharge, is written 0 and read
            with the other fifteen at 1, the fifteen are written 0, and row 0
            is written 1 and read with them at 0, then row 8 is read.
sa_offset   The extracted sense amplifier behind a selected mux leg, with the   offset_mv
            bit lines split through 2 kohm and SAE from a kit buffer. The
            split of DL minus DLB at which DOUT flips, found by bisection.
bitline_    AC loads of BL and BLB of the extracted column at 100 MHz, with     bl_off_ff, blb_off_ff,
load        the mux leg off and on (scripts/bitline_load.py)                    imbalance_off_pct, and
                                                                                the same with on
write_      The extracted bitcell holding 1, BLB at the supply and BL driven    write_margin_mv
margin      through 1 kohm to a level, under a 10 ns word-line pulse. The
            highest BL level that still flips the cell, found by bisection.
==========  ==================================================================  =========================

The column bench loads each word line with fifteen more pairs of access
gates and fifteen cells' wire (30.3 fF, from the extracted column), DL and
DLB with the three idle mux legs of the slice and their precharge, DOUT with
an sg13g2_inv_1, and the control's outputs with the rest of the macro's
precharge, mux, sense amplifier and write driver inputs. The control, decoder
and footer are included as plain subcircuits from build/drivers, because
there they only drive the drawn column. ``benches/colcheck.py`` prints the
wrong bits, the smallest data-line split toward the right value at the
moment SAE crosses half supply (negative when it points the wrong way), and
the access time.

Both bisection benches run their search inside one ngspice run, with
``alterparam`` and ``reset`` between the steps, so a mismatch sample keeps
its draw through the search. In sa_offset the bit lines (12.9 fF each, the
extracted column's BL with the mux off) start at the supply, as after
precharge, and the line that a cell would discharge moves to its level
through 2 kohm, about a cell's access device. DL and DLB carry the selected
mux leg, 3 fF of wire and the slice's write driver, SAE
rises 1.5 ns after the split is set, and DOUT drives an sg13g2_inv_1. Nine
steps over +-150 mV resolve the offset to 0.6 mV. A step that leaves SN and
SP both above a quarter of the supply sits on the offset, and the search
stops there. An offset outside the range prints no figure.

In write_margin the word line rises from an sg13g2_buf_4 into 28.2 fF, stays
high for 10 ns, the high phase of the 50 MHz clock, and the cell is read
2.4 ns after it falls. BL is read on the line itself halfway through the
pulse, so the figure does not include the drop across the 1 kohm. The search
fails unless BL at 0 writes the cell and BL at the supply does not.

The rows of these benches in signoff/column.toml are given below. The
goals read_margin_dl_high_mv and read_margin_dl_low_mv hold the column
bench's smallest split at SAE over its five mismatch samples at ss_cold
above the offset's mean plus five sigma of its 16 samples, for reads of a 1
(split minus mean) and of a 0 (split plus mean).

======================  ============================  ================  ========================
Row                     Figure                        Corners           Limit
======================  ============================  ================  ========================
sa_offset               sa_offset.offset_mv           tt, ss_cold       -5 to 5 mV
sa_offset_mean          mean of 16 samples            ss_cold           stretch, feeds the goals
sa_offset_sigma         sigma of 16 samples           ss_cold           stretch, feeds the goals
column_split            column.split_mv               ss_cold           at least 100 mV
column_split_mismatch   worst of 5 samples            ss_cold           at least 100 mV
write_margin            write_margin.write_margin_mv  sf_cold, ss_cold  at least 160 mV
bitline_balance_off     imbalance_off_pct             all five          at most 2%
bitline_balance_on      imbalance_on_pct              all five          at most 2%
======================  ============================  ================  ========================

The write margin's limit is what threshold shifts of 100 mV against the
write, on the pull-up that holds the cell and on the access device, took off
the figure: 271 to 111 mV at sf_cold and 307 to 150 mV at ss_cold, in runs
of this bench with gate offsets of 100 mV on the two devices of the
extracted cell standing for the shifts.

The retention host is built from kit cells on the drivers' supply and is held
in reset through the hold. An sg13g2_dfrbpq_1 registers ready and drives ce.
A binary counter of sg13g2_dfrbpq_1 flip-flops, with sg13g2_xor2_1 and
sg13g2_and2_1 cells, steps at every edge at which ce is high, and its bits
drive the address pins through sg13g2_buf_1 cells. The address bits are
taken from the counter bits as given in the following table, so that count k
presents the k-th word of the run.

==========  ========================  ========================
Address     16 words (one a row)      64 words
==========  ========================  ========================
A[1:0]      counter bits 2 and 1      counter bits 1 and 0
A[5:2]      counter bits 3 to 0       counter bits 5 to 2
==========  ========================  ========================

The deck parameter ``request_after_ns`` (0.1 by default) sets how long after
its edge pd_req falls. The run lasts one edge longer than the reads need, so a
request that misses its edge still reads every word, and the host keeps
reading from word 0 again after the last one.

The retention bench also prints V(RELEASE) at the start and end of the hold,
VGND at its DC value and at the end of the hold, and the current of each
supply branch. It fails unless RELEASE is below a tenth of the supply, VGND
at the end of the hold is within 5 mV of its DC value and the reads follow
the run's word order from the first one. The DC value is the first point of
the run, its operating point, solved with only the stored nodes held (the
high node of every cell, the sequencer's flops and the control's input
registers), because a plain operating point loses every ``.nodeset`` in gmin
stepping and leaves the cells metastable. Every macro bench uses gear
integration, which the sign-off configuration sets, since trapezoidal
integration stopped the startup bench during its supply ramp (design note
17).

3. Tests
========

The judges are tested in tests/ on cases in tests/cases/ (memcheck, snm,
colcheck, the layout-rule script's small layouts in rules, and in
bisection behavioural stand-ins of the cells with a known offset or write
trip, on which the sa_offset and write_margin decks must find it).
Each case has a known answer. A wrong bit, a missing read, a slow read in
either order or after the idle cycle, a run without a read after an idle
cycle, a garbled or missing waveform, RELEASE left high, VGND off its DC
value or missing from the waveform, and a host whose reads leave the run's
word order must each be caught. Current drawn in the idle cycle must stay out
of the active current, and a wake whose ready comes one edge late must read
every word.
tests/test_generated.py checks that the committed decks and array netlists
equal their generators' output.
