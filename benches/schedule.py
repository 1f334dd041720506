# ==============================================================================
# schedule.py  Word order, data and timing of the macro benches
# ==============================================================================
"""Shared by scripts/gen_benches.py, which types out the decks, and by
benches/memcheck.py, which judges their waveforms."""

WORDS = 64
BITS = 4
ROWS = 16
GROUPS = 4

CYCLE_NS = 20.0
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.1

# startup: accesses begin at the edge after the one that raises ready
FIRST_ACCESS_EDGE = 6

# function: the sequencer starts in Active, so accesses begin at once
FUNCTION_FIRST_EDGE = 1

# retention: hold, then the clock restarts and pd_req falls after an edge
HOLD_NS = 10000.0
WAKE_CLOCK_NS = HOLD_NS + 2.0
REQUEST_EDGE = 2
REQUEST_AFTER_EDGE_NS = 0.1
FIRST_READ_EDGE = REQUEST_EDGE + 4

# startup: supply ramp with the clock running, reset released 30 ns after
# it, then power-down entry from VGND at VSS, which the sequencer reaches at
# the sixth edge after pd_req rises
RAMP_NS = 2000.0
STARTUP_RESET_EDGE = 102
STARTUP_WORDS = (0, 22, 41, 63)
ENTRY_CLOCK_EDGES = 8
SETTLE_NS = 20000.0


def edge_ns(k, origin=0.0):
    """Rising clock edge k; the clock is high for the first half cycle."""
    return origin + FIRST_EDGE_NS + CYCLE_NS * k


def word_row(word):
    return word // GROUPS


def word_group(word):
    return word % GROUPS


def cell_value(row, column, pattern):
    """Checkerboard over the physical array; pattern 1 is its inverse."""
    return ((row + column) % 2) ^ pattern


def word_data(word, pattern):
    """Bit b of a word sits in slice b, column 4b plus its group."""
    row, group = word_row(word), word_group(word)
    value = 0
    for bit in range(BITS):
        value |= cell_value(row, GROUPS * bit + group, pattern) << bit
    return value


def run_words(words):
    """All 64 words, or one word a row with group floor(r/2) mod 4 so that
    both data values occur and DOUT changes between reads."""
    if words == WORDS:
        return list(range(WORDS))
    if words == ROWS:
        return [GROUPS * row + (row // 2) % GROUPS for row in range(ROWS)]
    raise ValueError(f"words must be {WORDS} or {ROWS}, not {words}")


IDLE = ("I", None)


def function_ops(words):
    """Write, read and idle operations in cycle order, as (kind, word).

    Each read is of a word whose row-mates in the run are already written.
    The last read follows an idle cycle (ce low), because a read that starts
    the control from idle is the slowest one, and it changes DOUT."""
    order = run_words(words)
    ops = []
    if words == WORDS:
        lag = GROUPS
    else:
        lag = 1
    for index, word in enumerate(order):
        ops.append(("W", word))
        if index >= lag:
            ops.append(("R", order[index - lag]))
    for word in order[len(order) - lag:]:
        ops.append(("R", word))
    ops.insert(len(ops) - 1, IDLE)
    return ops


def retention_ops(words):
    return [("R", word) for word in run_words(words)]


def startup_ops():
    ops = [("W", word) for word in STARTUP_WORDS]
    ops += [("R", word) for word in STARTUP_WORDS]
    return ops
