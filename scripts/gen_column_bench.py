#!/usr/bin/env python3
# ==============================================================================
# gen_column_bench.py  Types out the critical column bench
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import colcheck as c  # noqa: E402
import gen_benches as g  # noqa: E402
import schedule as s  # noqa: E402

# Loads of the rest of the macro on the control, per output: the macro has
# sixteen columns, four in each column group, four sense amplifiers and four
# write drivers, against one column and three idle mux legs here.
EXTRA_PRECHARGE = 12
EXTRA_LEGS_PER_GROUP = 3
EXTRA_SLICES = 3

# Word line and data line wire beyond the drawn column
WL_WIRE_FF = 30.3   # 15 cells at 1.82 fF (extracted column) and 3 fF to the decoder
DL_WIRE_FF = 3.0    # data lines across the three idle mux legs

SAVED = ("v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(din0) v(din1) v(din2) "
         "v(din3) v(dout) v(sae) v(dl) v(dlb)")


def input_changes():
    """Input changes at the falling edge before each access edge."""
    changes = {pin: [] for pin in g.INPUT_PINS}
    for index, (kind, row, data) in enumerate(c.OPS):
        time = s.edge_ns(c.FIRST_ACCESS_EDGE + index - 1) + s.CYCLE_NS / 2
        word = s.GROUPS * row + c.GROUP
        changes["ce"].append((time, 1))
        changes["we"].append((time, 1 if kind == "W" else 0))
        for bit in range(6):
            changes[f"a{bit}"].append((time, (word >> bit) & 1))
        if kind == "W":
            changes["din0"].append((time, data))
    end = s.edge_ns(c.FIRST_ACCESS_EDGE + len(c.OPS) - 1) + s.CYCLE_NS / 2
    changes["ce"].append((end, 0))
    changes["we"].append((end, 0))
    return changes


def word_line_loads():
    """Fifteen more cells' access gates on every word line.

    The low side's channel is tied to VSS, so it is always inverted, which
    loads the word line at least as much as a cell that holds a 0."""
    lines = []
    for row in range(s.ROWS):
        lines.append(f"xwlhigh{row} vdda wl{row} vdda 0 sg13_lv_nmos w=0.15u l=0.16u ng=1 m=15")
        lines.append(f"xwllow{row} 0 wl{row} 0 0 sg13_lv_nmos w=0.15u l=0.16u ng=1 m=15")
        lines.append(f"xcwl{row} wl{row} 0 cparasitic C={WL_WIRE_FF:g}f")
    return "\n".join(lines)


def control_loads():
    lines = ["* idle mux legs of the slice on the data lines"]
    for group in range(1, s.GROUPS):
        lines.append(f"xidlepre{group} ibl{group} iblb{group} pre_n vdda sram_precharge")
        lines.append(f"xidlemux{group} ibl{group} iblb{group} dl dlb sel{group} sel_n{group} "
                     f"vddp 0 sram_colmux")
    lines.append(f"xcdl  dl  0 cparasitic C={DL_WIRE_FF:g}f")
    lines.append(f"xcdlb dlb 0 cparasitic C={DL_WIRE_FF:g}f")
    lines.append("")
    lines.append("* rest of the macro on the control's outputs")
    for index in range(EXTRA_PRECHARGE):
        lines.append(f"xloadpre{index} vdda vdda pre_n vdda sram_precharge")
    for group in range(s.GROUPS):
        for index in range(EXTRA_LEGS_PER_GROUP):
            lines.append(f"xloadmux{group}_{index} vdda vdda vdda vdda sel{group} sel_n{group} "
                         f"vddp 0 sram_colmux")
    for bit in range(1, EXTRA_SLICES + 1):
        lines.append(f"xloadsa{bit} vddp 0 sae sdout{bit} vddp 0 sram_sense_amp")
        lines.append(f"xloadwd{bit} d{bit} wen 0 0 vddp 0 sram_write_driver")
    return "\n".join(lines)


def cell_presets():
    lines = []
    for row in range(s.ROWS):
        node = f"xcol.xcell{row}"
        lines.append(f".ic v({node}.q)={g.LEVELS[c.PRESET]} v({node}.qb)={g.LEVELS[1 - c.PRESET]}")
    first = next(row for kind, row, _ in c.OPS if kind == "R")
    dout = 1 - next(data for kind, row, data in c.OPS if kind == "W" and row == first)
    lines.append(f".ic v(xcol.xsa.q)={g.LEVELS[dout]} v(xcol.xsa.qn)={g.LEVELS[1 - dout]}")
    return "\n".join(lines)


def column_deck():
    last_edge = c.FIRST_ACCESS_EDGE + len(c.OPS)
    edges = [s.edge_ns(k) for k in range(last_edge + 1)]
    changes = input_changes()
    out = [g.banner("column.sp", "column bench of the drawn critical column",
                    "scripts/gen_column_bench.py")]
    out.append("""* control, decoder and footer, as their schematics
.include build/drivers/sram_ctrl.spice
.include build/drivers/sram_decoder.spice
.include build/drivers/sram_footer.spice

* supplies, one branch each
vvdda   vdda   0 {vdd}
vvdd    vddp   0 {vdd}
vvddh   vddh   0 {vdd}

* control, decoder, drawn column, footer and output load
xctrl clk ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 sleep precharge ra0 ra1
+ ra2 ra3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wlen pre_n sae wen d0
+ d1 d2 d3 vddp 0 sram_ctrl
xdec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 vddp 0 sram_decoder
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 pre_n sel0 sel_n0 dl dlb sae wen d0 dout vdda vddp vgnd 0
+ sram_critical_column
xfoot vgnd release 0 sram_footer
xload nload dout vddh 0 sg13g2_inv_1
""")
    out.append("* word lines")
    out.append(word_line_loads())
    out.append("")
    out.append(control_loads())
    out.append("")
    out.append("* host: active mode, then the accesses")
    out.append(g.driver("sleep", g.pwl(0, [])))
    out.append(g.driver("precharge", g.pwl(0, [])))
    out.append(g.driver("release", g.pwl(1, [])))
    out.append(g.clock_driver(g.clock(edges)))
    for pin in g.INPUT_PINS:
        out.append(g.driver(pin, g.pwl(0, changes.get(pin, []))))
    out.append("")
    out.append("* every cell and DOUT start opposite to what is written and read first")
    out.append(cell_presets())
    out.append("")
    out.append("* The split at SAE reads 1.5% and the access 2.6% higher than at trtol=1")
    out.append("* at ss_cold, in two thirds of the time (doc/cost.rst).")
    out.append(".option trtol=3")
    out.append(g.tran(s.edge_ns(last_edge) + 2.0))
    out.append(".control")
    out.append("set num_threads=1")
    out.append("set wr_singlescale")
    out.append("set wr_vecnames")
    out.append(g.wrap(f"save {SAVED}"))
    out.append("run")
    out.append(g.wrap(f"wrdata column.txt {SAVED}"))
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else "benches")
    (folder / "column.sp").write_text(column_deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
