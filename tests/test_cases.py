"""Known-answer tests of the decoder's test cases"""

import pytest

from gibrot import cases, table


def bits_of(text):
    return [int(word) for line in text.splitlines() if not line.startswith("//") for word in line.split()]


def test_levels_word_fields_in_order():
    row = table.Row(0b10110, 0b00011, 1, 0)
    assert cases.levels_word(row, 6, 1) == "1_0_10110_00011_110_001"
    assert cases.levels_word(row, 1, 6) == "1_0_10110_00011_001_110"


def test_case_c1_varactors_and_rows():
    files = cases.cases()
    c1 = table.unpack(bits_of(files["c1_table.mem"]))
    assert (c1.vi, c1.vq) == (6, 1)
    assert len(set(c1.rows)) == table.STATES
    levels = [line for line in files["c1_levels.mem"].splitlines() if not line.startswith("//")]
    assert levels == [cases.levels_word(row, 6, 1) for row in c1.rows]


def test_every_file_says_it_is_generated():
    for name, text in cases.cases().items():
        assert text.splitlines()[0] == cases.GENERATED, name


def test_stream_lengths():
    files = cases.cases()
    assert len(bits_of(files["reset_table.mem"])) == 198
    assert len(bits_of(files["chain_stream.mem"])) == 396
    assert 0 < len(bits_of(files["short_stream.mem"])) < 198


def test_chain_sends_the_far_table_first():
    files = cases.cases()
    stream = bits_of(files["chain_stream.mem"])
    far = [line for line in files["chain_far_levels.mem"].splitlines() if not line.startswith("//")]
    near = [line for line in files["chain_near_levels.mem"].splitlines() if not line.startswith("//")]
    far_table = table.unpack(stream[:198])
    near_table = table.unpack(stream[198:])
    assert far == [cases.levels_word(row, far_table.vi, far_table.vq) for row in far_table.rows]
    assert near == [cases.levels_word(row, near_table.vi, near_table.vq) for row in near_table.rows]


def test_short_load_keeps_the_tail_of_the_old_table():
    old = table.uncalibrated()
    new = cases.short_load(old, [1] * 12)
    assert new.rows[:15] == old.rows[1:]
    # the old varactor bits 100 100 move into the last row
    assert new.rows[15] == table.Row(0b01001, 0b11111, 1, 0)
    assert (new.vi, new.vq) == (7, 7)


def test_short_load_refuses_a_whole_or_empty_stream():
    with pytest.raises(ValueError):
        cases.short_load(table.uncalibrated(), [0] * 198)
    with pytest.raises(ValueError):
        cases.short_load(table.uncalibrated(), [])


def test_garbled_stream_or_table_fails():
    with pytest.raises(ValueError):
        cases.stream_text([("bad", [0, 1, 2])])
    with pytest.raises(ValueError):
        cases.levels_text(table.Table(table.uncalibrated().rows, 8, 0), "bad")
