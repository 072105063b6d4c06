"""Known-answer tests of the state table and its serial stream"""

import numpy as np
import pytest

from gibrot import table


def test_uncalibrated_first_states():
    rows = table.uncalibrated().rows
    assert rows[0] == table.Row(30, 6, 0, 0)
    assert rows[4] == table.Row(6, 30, 1, 0)
    assert rows[12] == table.Row(6, 30, 0, 1)


def test_uncalibrated_phases_step_forward():
    phases = table.table_phases_deg(table.uncalibrated())
    steps = np.mod(np.diff(np.append(phases, phases[0])), 360)
    assert np.allclose(steps, 22.5, atol=2.0)
    reverse = table.table_phases_deg(table.uncalibrated(reverse=True))
    assert np.allclose(np.mod(np.diff(reverse), 360), 360 - 22.5, atol=2.0)


def test_stream_field_positions():
    rows = [table.Row(0, 0, 0, 0)] * 16
    rows[0] = table.Row(0b10000, 0b00001, 1, 0)
    stream = table.pack(table.Table(tuple(rows), 6, 1))
    assert len(stream) == 198
    # row 0: i_neg, q_neg, i_code msb first, q_code msb first
    assert stream[:12] == [1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    # varactors last, vi before vq, msb first
    assert stream[-6:] == [1, 1, 0, 0, 0, 1]


def test_stream_round_trip_asymmetric_varactors():
    rows = tuple(table.Row(state, 31 - state, state & 1, (state >> 1) & 1) for state in range(16))
    original = table.Table(rows, 6, 1)
    assert table.unpack(table.pack(original)) == original
    exchanged = table.pack(table.Table(rows, 1, 6))
    assert table.unpack(exchanged) != original


def test_stream_rejects_garbled_input():
    stream = table.pack(table.uncalibrated())
    with pytest.raises(ValueError):
        table.unpack(stream[:-1])
    with pytest.raises(ValueError):
        table.unpack(stream[:-1] + [2])
    with pytest.raises(ValueError):
        table.pack(table.Table(table.uncalibrated().rows, 8, 0))


def test_logic_levels_of_a_row():
    levels = table.logic_levels(table.Row(0b10110, 0b00011, 1, 0), 6, 1)
    assert [levels[f"ic{bit}"] for bit in range(5)] == [0, 1, 1, 0, 1]
    assert [levels[f"qc{bit}"] for bit in range(5)] == [1, 1, 0, 0, 0]
    assert (levels["ineg"], levels["qneg"]) == (1, 0)
    assert [levels[f"vi{bit}"] for bit in range(3)] == [0, 1, 1]
    assert [levels[f"vq{bit}"] for bit in range(3)] == [1, 0, 0]
    assert len(table.LOGIC_PORTS) == 18
