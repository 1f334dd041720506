#!/usr/bin/env python3
# ==============================================================================
# gen_benches.py  Types out the function, retention and startup decks
# ==============================================================================

import pathlib
import random
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import schedule as s  # noqa: E402

TMAX_NS = 5.0
# The retention bench's hold, with the clock stopped, takes steps of up to
# this; its figures at tt were the same as with 5 ns (doc/cost.rst). The
# startup bench keeps 5 ns, because with 50 ns it stopped during its supply
# ramp at ss_cold (design note 27).
HOLD_TMAX_NS = 50.0
INPUT_PINS = ["ce", "we"] + [f"a{i}" for i in range(6)] + [f"din{i}" for i in range(s.BITS)]

LEVELS = {0: "0", 1: "{vdd}", "P": "{vdd*pattern}", "NP": "{vdd*(1-pattern)}"}
COMPLEMENT = {"P": "NP", "NP": "P"}


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def wrap(text, width=78):
    lines, line = [], ""
    for token in text.split(" "):
        if line and len(line) + 1 + len(token) > width:
            lines.append(line)
            line = "+ " + token
        else:
            line = f"{line} {token}" if line else token
    lines.append(line)
    return "\n".join(lines)


def pwl(initial, changes):
    """Digital waveform with 100 ps edges; each change is centred on its time."""
    points = [(0.0, initial)]
    current = initial
    for time, level in sorted(changes, key=lambda item: item[0]):
        if level == current:
            continue
        points.append((time - s.EDGE_NS / 2, current))
        points.append((time + s.EDGE_NS / 2, level))
        current = level
    if len(points) == 1:
        return f"dc {LEVELS[initial]}"
    return "pwl(" + " ".join(f"{t:.3f}n {LEVELS[v]}" for t, v in points) + ")"


def clock(edges):
    changes = []
    for edge in edges:
        changes.append((edge, 1))
        changes.append((edge + s.CYCLE_NS / 2, 0))
    return pwl(0, changes)


def bit_symbol(parity, invert=False):
    """Data bit parity ^ pattern, as a level the deck evaluates."""
    return "NP" if parity ^ invert else "P"


def word_symbols(word, invert=False):
    row, group = s.word_row(word), s.word_group(word)
    return [bit_symbol((row + s.GROUPS * bit + group) % 2, invert) for bit in range(s.BITS)]


def access_changes(ops, first_edge, origin=0.0):
    """Input changes at the falling edge before each access edge."""
    changes = {pin: [] for pin in INPUT_PINS}
    for index, (kind, word) in enumerate(ops):
        time = s.edge_ns(first_edge + index - 1, origin) + s.CYCLE_NS / 2
        if kind == "I":
            changes["ce"].append((time, 0))
            changes["we"].append((time, 0))
            continue
        changes["ce"].append((time, 1))
        changes["we"].append((time, 1 if kind == "W" else 0))
        for bit in range(6):
            changes[f"a{bit}"].append((time, (word >> bit) & 1))
        if kind == "W":
            for bit, symbol in enumerate(word_symbols(word)):
                changes[f"din{bit}"].append((time, symbol))
    end = s.edge_ns(first_edge + len(ops) - 1, origin) + s.CYCLE_NS / 2
    changes["ce"].append((end, 0))
    changes["we"].append((end, 0))
    return changes


def driver(pin, wave):
    return "\n".join([
        wrap(f"v{pin} {pin}_src 0 {wave}"),
        f"r{pin} {pin}_src {pin}_in 1k",
        f"xb{pin} {pin} {pin}_in vddh 0 sg13g2_buf_1",
    ])


def clock_driver(wave):
    return "\n".join([
        wrap(f"vclk clk_src 0 {wave}"),
        "rclk clk_src clk_in 1k",
        "xbclk clk clk_in vddh 0 sg13g2_buf_4",
    ])


def cells():
    """Every cell as (row, column, flattened instance name)."""
    for bit in range(s.BITS):
        for group in range(s.GROUPS):
            for row in range(s.ROWS):
                yield row, s.GROUPS * bit + group, f"xdut.xslice{bit}.xcol{group}.xcell{row}"


def cell_high_ic(value_of):
    """Hold only each cell's high node, so that the low node settles at VGND.

    Holding the low node at 0 V would drain VGND through the on pull-down
    while the operating point is solved. ngspice also pays for every held
    node in every iteration of the operating point, so holding one node of
    each cell halves that cost."""
    lines = [".param held_pattern = {pattern}"]
    for pattern in (0, 1):
        lines.append(".if (held_pattern == 0)" if pattern == 0 else ".else")
        for row, column, node in cells():
            q_high = (value_of(row, column) == "P") == (pattern == 1)
            lines.append(f".ic v({node}.{'q' if q_high else 'qb'})={{vdd}}")
    lines.append(".endif")
    return "\n".join(lines)


def register_ic(word):
    """Input registers of the control as if they had taken the idle inputs.

    A kit dfrbp_1 keeps its state on net5 (equal to Q) and net2 while the
    clock is low. Left free, the operating point finds them metastable."""
    held = {"xregce": 0, "xregwe": 0}
    for bit in range(6):
        held[f"xrega{bit}"] = (word >> bit) & 1
    for bit in range(s.BITS):
        held[f"xregd{bit}"] = 0
    lines = []
    for name, value in held.items():
        node = f"xdut.xctrl.{name}"
        lines.append(f".ic v({node}.net5)={LEVELS[value]} v({node}.net2)={LEVELS[1 - value]}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def banner(name, title, generator="scripts/gen_benches.py"):
    rule = "* " + "=" * 78
    return f"{title}\n{rule}\n* {name}  {title}\n{rule}\n* Generated by {generator}; edit the script, not this file.\n"


COMMON = """
.include spice/sram_column.spice
.include spice/sram_slice.spice
.include spice/sram16x16.spice
.include build/seq/sram_seq.spice

* supplies, one branch each
{supplies}

* macro, sequencer and loads
xdut clk ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 dout0 dout1 dout2 dout3
+ sleep release precharge vdda vddp 0 sram16x16
xseq clk rst_n pd_req sleep release precharge ready vddseq 0 sram_seq
xload0 nload0 dout0 vddh 0 sg13g2_inv_1
xload1 nload1 dout1 vddh 0 sg13g2_inv_1
xload2 nload2 dout2 vddh 0 sg13g2_inv_1
xload3 nload3 dout3 vddh 0 sg13g2_inv_1
"""

STEADY = """vvdda   vdda   0 {vdd}
vvdd    vddp   0 {vdd}
vvddseq vddseq 0 {vdd}
vvddh   vddh   0 {vdd}"""

SAVED = ("v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(din0) v(din1) v(din2) "
         "v(din3) v(dout0) v(dout1) v(dout2) v(dout3) v(ready) v(sleep) v(release) v(pd_req) "
         "v(xdut.vgnd) vvdda#branch vvdd#branch vvddseq#branch")


def control(name):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines.append(wrap(f"save {SAVED}"))
    lines.append("run")
    lines.append(wrap(f"wrdata {name}.txt {SAVED}"))
    lines.append(".endc")
    return "\n".join(lines)


# The plain Newton solve of the operating point failed on the macro at tt
# after its 100 iterations, which cost several times a transient iteration
# each because every held node is enforced row by row, and gmin stepping then
# solved it. The decks go to gmin stepping at once (doc/cost.rst).
OPERATING_POINT = ".option noopiter"


def tran(stop_ns, tmax_ns=TMAX_NS):
    return f".tran 0.1n {stop_ns:.1f}n 0 {tmax_ns:g}n"


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------

def function_block(words):
    ops = s.function_ops(words)
    first = s.FUNCTION_FIRST_EDGE
    last_edge = first + len(ops)
    edges = [s.edge_ns(k) for k in range(last_edge + 1)]
    changes = access_changes(ops, first)
    accesses = sum(1 for kind, _ in ops if kind != "I")
    parts = [f"* {words} words, {accesses} accesses and an idle cycle before the last read",
             clock_driver(clock(edges))]
    for pin in INPUT_PINS:
        parts.append(driver(pin, pwl(0, changes[pin])))
    parts.append(tran(s.edge_ns(last_edge) + 2.0))
    return "\n".join(parts)


def function_deck():
    out = [banner("function.sp", "function bench of the retention SRAM macro")]
    out.append(COMMON.format(supplies=STEADY))
    out.append("* sequencer inputs, which keep it in Active")
    out.append(driver("rst_n", pwl(1, [])))
    out.append(driver("pd_req", pwl(0, [])))
    out.append("")
    out.append("* host accesses")
    out.append(".param run_words = {words}")
    out.append(".if (run_words == 64)")
    out.append(function_block(64))
    out.append(".else")
    out.append(function_block(16))
    out.append(".endif")
    out.append("")
    out.append("* Active from the start, since reset and the wake are the startup and")
    out.append("* retention benches' cases; cells preloaded with the complement of the")
    out.append("* pattern, and the input registers with the idle inputs")
    out.append(".include build/seq/sram_seq_active.ic")
    out.append(cell_high_ic(lambda row, column: bit_symbol((row + column) % 2, invert=True)))
    out.append(register_ic(0))
    out.append("")
    out.append("* The default truncation tolerance reads the access time at ss_cold")
    out.append("* 2.7% longer than trtol=1 in 55% of the time (doc/cost.rst).")
    out.append(".option trtol=7")
    out.append(OPERATING_POINT)
    out.append(control("function"))
    out.append(".end")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Retention
# ------------------------------------------------------------------------------

def counter_taps(order):
    """Counter bit that drives each address bit, so that count k selects order[k]."""
    width = (len(order) - 1).bit_length()
    taps = []
    for address_bit in range(6):
        for count_bit in range(width):
            if all((word >> address_bit) & 1 == (index >> count_bit) & 1
                   for index, word in enumerate(order)):
                taps.append(count_bit)
                break
        else:
            raise ValueError(f"address bit {address_bit} follows no counter bit")
    return width, taps


def host_counter(order):
    """Read counter of kit flip-flops, stepped at every edge that ce is high."""
    width, taps = counter_taps(order)
    lines = []
    carry = "host_ce"
    for bit in range(width):
        lines.append(f"xcount{bit} host_q{bit} clk host_d{bit} host_rst vddh 0 sg13g2_dfrbpq_1")
        lines.append(f"xsum{bit} host_d{bit} host_q{bit} {carry} vddh 0 sg13g2_xor2_1")
        if bit < width - 1:
            lines.append(f"xcarry{bit} host_t{bit} host_q{bit} {carry} vddh 0 sg13g2_and2_1")
            carry = f"host_t{bit}"
    for bit, tap in enumerate(taps):
        lines.append(f"xba{bit} a{bit} host_q{tap} vddh 0 sg13g2_buf_1")
    return "\n".join(lines)


def request_wave(origin):
    """pd_req falls request_after_ns after the request edge."""
    edge = s.edge_ns(s.REQUEST_EDGE, origin)
    half = s.EDGE_NS / 2
    return (f"pwl(0 {{vdd}} {{({edge - half:.3f}+request_after_ns)*1e-9}} {{vdd}} "
            f"{{({edge + half:.3f}+request_after_ns)*1e-9}} 0)")


def retention_block(words):
    order = s.run_words(words)
    origin = s.WAKE_CLOCK_NS
    last_edge = s.FIRST_READ_EDGE + len(order)
    edges = [s.edge_ns(k, origin) for k in range(last_edge + 1)]
    parts = [f"* {words} words read after the wake", clock_driver(clock(edges)),
             driver("pd_req", request_wave(origin)), host_counter(order)]
    for bit, symbol in enumerate(word_symbols(order[0], invert=True)):
        other = COMPLEMENT[symbol]
        node = f"xdut.xslice{bit}.xsa"
        parts.append(f".ic v({node}.q)={LEVELS[symbol]} v({node}.qn)={LEVELS[other]}")
        parts.append(f".nodeset v({node}.q)={LEVELS[symbol]} v({node}.qn)={LEVELS[other]}")
    # The host keeps reading until the end. The run covers one edge more than
    # the reads need, so a request that misses its edge still reads every word.
    parts.append(tran(s.edge_ns(last_edge, origin) + s.CYCLE_NS, HOLD_TMAX_NS))
    return "\n".join(parts)


def retention_deck():
    out = [banner("retention.sp", "retention bench of the retention SRAM macro")]
    out.append(COMMON.format(supplies=STEADY))
    out.append("* host: a register stage that starts reading on the edge after it sees ready")
    out.append(driver("host_rst", pwl(0, [(s.HOLD_NS, 1)])))
    out.append("xhost host_ce clk ready host_rst vddh 0 sg13g2_dfrbpq_1")
    out.append("xbce ce host_ce vddh 0 sg13g2_buf_1")
    out.append(driver("rst_n", pwl(1, [])))
    out.append(driver("we", pwl(0, [])))
    for bit in range(s.BITS):
        out.append(driver(f"din{bit}", pwl(0, [])))
    out.append("")
    out.append(f".param request_after_ns = {s.REQUEST_AFTER_EDGE_NS:g}")
    out.append(".param run_words = {words}")
    out.append(".if (run_words == 64)")
    out.append(retention_block(64))
    out.append(".else")
    out.append(retention_block(16))
    out.append(".endif")
    out.append("")
    out.append("* held data, input registers and the sequencer in power-down")
    out.append(".include build/seq/sram_seq_powerdown.ic")
    out.append(cell_high_ic(lambda row, column: bit_symbol((row + column) % 2)))
    out.append(register_ic(s.retention_ops(16)[0][1]))
    out.append("")
    out.append("* The figures need no edge timing to better than a few percent (wake")
    out.append("* against 100 ns, currents over the hold), so this bench runs at the")
    out.append("* default truncation tolerance, checked against trtol=1 (doc/cost.rst).")
    out.append(".option trtol=7")
    out.append(OPERATING_POINT)
    out.append(control("retention"))
    out.append(".end")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Startup
# ------------------------------------------------------------------------------

POWER_UP_LEAN = "200m"


def power_up_lean():
    """A lean on one storage node of every cell at zero supply, to a fixed
    pseudo-random side.

    The drawn cell is symmetric, so a ramp from zero without mismatch holds
    every cell on its metastable point until they all resolve at once and
    ngspice's step control fails (design note 28). A lean of 20 mV decays
    before the cells have gain, 200 mV does not. Mismatch gives a real array
    its lean."""
    draw = random.Random(1)
    lines = ["* power-up lean of every cell"]
    for _, _, node in cells():
        lines.append(f".ic v({node}.{draw.choice(('q', 'qb'))})={POWER_UP_LEAN}")
    return "\n".join(lines)


def startup_deck():
    ops = s.startup_ops()
    reads = [op for op in ops if op[0] == "R"]
    first = s.STARTUP_RESET_EDGE + s.FIRST_ACCESS_EDGE
    entry = first + len(ops)
    stop_edge = entry + s.ENTRY_CLOCK_EDGES
    origin = s.edge_ns(stop_edge) + s.CYCLE_NS + s.SETTLE_NS
    wake_last = s.FIRST_READ_EDGE + len(reads)
    # The host's clock runs through the whole ramp, as a free-running
    # oscillator on the same supply would.
    edges = [s.edge_ns(k) for k in range(stop_edge + 1)]
    edges += [s.edge_ns(k, origin) for k in range(wake_last + 1)]

    changes = access_changes(ops, first)
    later = access_changes(reads, s.FIRST_READ_EDGE, origin)
    for pin in INPUT_PINS:
        changes[pin] += later[pin]

    ramp = f"pwl(0 0 {s.RAMP_NS:g}n {{vdd}})"
    # The host's drivers share the brown-out, so no input rises above the
    # macro's supply during the ramp.
    supplies = "\n".join([f"vvdda   vdda   0 {ramp}", f"vvdd    vddp   0 {ramp}",
                          f"vvddseq vddseq 0 {ramp}", f"vvddh   vddh   0 {ramp}"])
    out = [banner("startup.sp", "startup bench of the retention SRAM macro")]
    out.append(COMMON.format(supplies=supplies))
    out.append("* the checkerboard is written after the start")
    out.append(".param pattern = 0")
    out.append("")
    out.append("* brown-out start in reset, then power-down entry from VGND at VSS")
    out.append(clock_driver(clock(edges)))
    out.append(driver("rst_n", pwl(0, [(s.edge_ns(s.STARTUP_RESET_EDGE) - s.CYCLE_NS / 2, 1)])))
    request_up = s.edge_ns(entry) - s.CYCLE_NS / 2
    request_down = s.edge_ns(s.REQUEST_EDGE, origin) + s.REQUEST_AFTER_EDGE_NS
    out.append(driver("pd_req", pwl(0, [(request_up, 1), (request_down, 0)])))
    for pin in INPUT_PINS:
        out.append(driver(pin, pwl(0, changes[pin])))
    out.append("")
    out.append(power_up_lean())
    out.append("")
    out.append("* Its only gated figure is the wrong bits, so it runs at the default")
    out.append("* truncation tolerance (doc/cost.rst). Trapezoidal integration, with")
    out.append("* or without damping, stopped with \"timestep too small\" in the")
    out.append("* control's clock buffer during the ramp (design note 17).")
    out.append(".option trtol=7")
    out.append(tran(s.edge_ns(wake_last, origin) + 2.0))
    out.append("")
    out.append(control("startup"))
    out.append(".end")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Reset current
# ------------------------------------------------------------------------------

# The last microsecond is averaged, after the supplies and cells have settled.
RESET_STOP_NS = 2000.0
RESET_FROM_NS = 1000.0


def reset_deck():
    out = [banner("reset.sp", "reset current of the retention SRAM macro")]
    out.append(COMMON.format(supplies=STEADY))
    out.append("* reset held with the clock stopped, so the footer is closed")
    out.append(".param pattern = 0")
    out.append(clock_driver(pwl(0, [])))
    out.append(driver("rst_n", pwl(0, [])))
    out.append(driver("pd_req", pwl(0, [])))
    for pin in INPUT_PINS:
        out.append(driver(pin, pwl(0, [])))
    out.append("")
    out.append(cell_high_ic(lambda row, column: bit_symbol((row + column) % 2)))
    out.append("")
    out.append(tran(RESET_STOP_NS))
    out.append("")
    out.append(".control")
    out.append("set num_threads=1")
    out.append("run")
    window = f"from={RESET_FROM_NS:g}n to={RESET_STOP_NS:g}n"
    for name, branch in (("array", "vvdda"), ("periphery", "vvdd"), ("sequencer", "vvddseq")):
        out.append(f"meas tran {name}_avg avg {branch}#branch {window}")
    out.append("let idd_reset_array_na = -1e9 * array_avg")
    out.append("let idd_reset_periphery_na = -1e9 * periphery_avg")
    out.append("let idd_reset_seq_na = -1e9 * sequencer_avg")
    out.append("let idd_reset_na = idd_reset_array_na + idd_reset_periphery_na + idd_reset_seq_na")
    out.append("let vgnd_reset_mv = 1e3 * v(xdut.vgnd)[length(v(xdut.vgnd)) - 1]")
    out.append("print idd_reset_na idd_reset_array_na idd_reset_periphery_na idd_reset_seq_na")
    out.append("print vgnd_reset_mv")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else "benches")
    (folder / "function.sp").write_text(function_deck())
    (folder / "retention.sp").write_text(retention_deck())
    (folder / "startup.sp").write_text(startup_deck())
    (folder / "reset.sp").write_text(reset_deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
