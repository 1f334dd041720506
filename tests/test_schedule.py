# ==============================================================================
# test_schedule.py  Word order of the macro benches
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import schedule as s  # noqa: E402


def test_sixteen_words_one_a_row_in_every_group():
    words = s.run_words(16)
    assert sorted(s.word_row(word) for word in words) == list(range(16))
    assert {s.word_group(word) for word in words} == {0, 1, 2, 3}


@pytest.mark.parametrize("pattern", [0, 1])
def test_sixteen_words_hold_both_values(pattern):
    values = [s.word_data(word, pattern) for word in s.run_words(16)]
    assert set(values) == {0b0000, 0b1111}


@pytest.mark.parametrize("pattern", [0, 1])
def test_sixteen_word_reads_change_dout(pattern):
    reads = [word for kind, word in s.function_ops(16) if kind == "R"]
    values = [s.word_data(word, pattern) for word in reads]
    changes = sum(1 for before, after in zip(values, values[1:]) if before != after)
    assert changes >= 7


def test_reads_follow_their_row_mates():
    for words in (16, 64):
        written = set()
        run = set(s.run_words(words))
        for kind, word in s.function_ops(words):
            if kind == "W":
                written.add(word)
            if kind != "R":
                continue
            mates = {other for other in run if s.word_row(other) == s.word_row(word)}
            assert mates <= written


def test_every_word_written_and_read_once():
    for words in (16, 64):
        ops = s.function_ops(words)
        assert sorted(word for kind, word in ops if kind == "W") == sorted(s.run_words(words))
        assert sorted(word for kind, word in ops if kind == "R") == sorted(s.run_words(words))


@pytest.mark.parametrize("words", [16, 64])
@pytest.mark.parametrize("pattern", [0, 1])
def test_one_idle_cycle_before_a_read_that_changes_dout(words, pattern):
    ops = s.function_ops(words)
    idle = [index for index, op in enumerate(ops) if op == s.IDLE]
    assert len(idle) == 1
    before = [op for op in ops[:idle[0]] if op[0] == "R"][-1]
    after = ops[idle[0] + 1]
    assert after[0] == "R"
    assert s.word_data(before[1], pattern) ^ s.word_data(after[1], pattern) == 0b1111


def test_checkerboard_inverse_differs_in_every_bit():
    for word in range(s.WORDS):
        assert s.word_data(word, 0) ^ s.word_data(word, 1) == 0b1111


def test_other_word_counts_fail():
    with pytest.raises(ValueError):
        s.run_words(32)


CELL_LOGIC = {
    "sg13g2_xor2_1": lambda a, b: a ^ b,
    "sg13g2_and2_1": lambda a, b: a & b,
    "sg13g2_buf_1": lambda a: a,
}


def clock_counter(netlist, edges):
    """Addresses on a0..a5 after each of edges rising edges with host_ce high."""
    flops, gates = {}, []
    for line in netlist.splitlines():
        name, *nodes, cell = line.split()
        if cell == "sg13g2_dfrbpq_1":
            q, clk, d, reset, _, _ = nodes
            flops[q] = d
        else:
            output, *inputs = nodes[:-2]
            gates.append((output, inputs, CELL_LOGIC[cell]))
    state = {q: 0 for q in flops}
    addresses = []
    for _ in range(edges):
        values = dict(state, host_ce=1)
        for _ in gates:
            for output, inputs, logic in gates:
                if all(node in values for node in inputs):
                    values[output] = logic(*(values[node] for node in inputs))
        addresses.append(sum(values[f"a{bit}"] << bit for bit in range(6)))
        state = {q: values[d] for q, d in flops.items()}
    return addresses


@pytest.mark.parametrize("words", [16, 64])
def test_host_counter_reads_the_run_in_order(words):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
    import gen_benches
    order = s.run_words(words)
    assert clock_counter(gen_benches.host_counter(order), len(order)) == order
