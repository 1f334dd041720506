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
                continue
            mates = {other for other in run if s.word_row(other) == s.word_row(word)}
            assert mates <= written


def test_every_word_written_and_read_once():
    for words in (16, 64):
        ops = s.function_ops(words)
        assert sorted(word for kind, word in ops if kind == "W") == sorted(s.run_words(words))
        assert sorted(word for kind, word in ops if kind == "R") == sorted(s.run_words(words))


def test_checkerboard_inverse_differs_in_every_bit():
    for word in range(s.WORDS):
        assert s.word_data(word, 0) ^ s.word_data(word, 1) == 0b1111


def test_other_word_counts_fail():
    with pytest.raises(ValueError):
        s.run_words(32)


@pytest.mark.parametrize("words", [16, 64])
def test_host_counter_reads_the_run_in_order(words):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
    import gen_benches
    order = s.run_words(words)
    width, taps = gen_benches.counter_taps(order)
    for count, word in enumerate(order):
        address = sum(((count >> tap) & 1) << bit for bit, tap in enumerate(taps))
        assert address == word
    assert 2 ** width == len(order)
