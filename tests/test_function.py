"""Known-answer tests of the function bench's table, sequence and checks"""

import pytest

from gibrot import function, function_case, measure, table

LOADED = function_case.loaded()
ROW = table.Row(0b10110, 0b00011, 1, 0)


def rising_edges(schedule):
    """Inputs as the decoder samples them on each rising clock edge, read back from the stimulus text."""
    samples, previous = [], 0
    for line in schedule.text().splitlines():
        if line.startswith("*"):
            continue
        words = line.split()
        levels = {name: int(word[0]) for name, word in zip(function.COMMANDS, words[1:])}
        if levels["clk"] and not previous:
            samples.append((float(words[0]), levels))
        previous = levels["clk"]
    return samples


def test_committed_case_is_what_the_generator_writes():
    with open(function_case.PATH) as committed:
        assert committed.read() == function_case.text(LOADED)
    assert function_case.read() == LOADED


def test_loaded_table_differs_from_reset_in_every_row():
    reset = table.uncalibrated()
    assert LOADED.vi != LOADED.vq
    assert (LOADED.vi, LOADED.vq) != (reset.vi, reset.vq)
    assert all(loaded != held for loaded, held in zip(LOADED.rows, reset.rows))


def test_case_reader_refuses_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        function_case.read(tmp_path / "missing.mem")
    short = tmp_path / "short.mem"
    short.write_text(function_case.text(LOADED).rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError):
        function_case.read(short)
    garbled = tmp_path / "garbled.mem"
    garbled.write_text(function_case.text(LOADED).replace("0 1 1 1 1 1", "0 1 2 1 1 1", 1))
    with pytest.raises(ValueError):
        function_case.read(garbled)


def test_sequence_shifts_the_packed_stream_in_order():
    samples = rising_edges(function.sequence(LOADED))
    shifted = [levels["sdi"] for _, levels in samples if levels["load"] and levels["rst_n"]]
    assert shifted == table.pack(LOADED)
    assert table.unpack(shifted) == LOADED


def test_sequence_strobes_every_state_after_the_load():
    schedule = function.sequence(LOADED)
    strobes = [(time, sum(levels[f"phase{bit}"] << bit for bit in range(4)))
               for time, levels in rising_edges(schedule) if levels["strobe"] and not levels["load"]]
    assert [state for _, state in strobes] == [function.RESET_STATE] + list(range(table.STATES))
    checks = {check.name: check for check in schedule.checks}
    for state in range(table.STATES):
        check = checks[f"state{state}"]
        assert check.row == LOADED.rows[state]
        strobed = strobes[state + 1][0]
        # outputs register one period after the strobe, then settle for the dwell
        assert check.time - (strobed + function.PERIOD + function.OUTPUT_DELAY) > 50e-9
    assert checks["reset"].row == table.uncalibrated().rows[function.RESET_STATE]


def test_sequence_holds_reset_low_only_at_the_start():
    samples = rising_edges(function.sequence(LOADED))
    assert not samples[0][1]["rst_n"]
    assert all(levels["rst_n"] for _, levels in samples[1:])


def test_marks_fall_on_every_rising_edge_of_the_commands():
    schedule = function.sequence(LOADED)
    edges = [time for time, levels in rising_edges(schedule) if levels["rst_n"] and not levels["load"]]
    assert schedule.marks == pytest.approx(edges)
    assert len(edges) == 2 * (table.STATES + 1)
    corners = [float(word) for line in schedule.marks_text().splitlines() if line.startswith(("vmarks", "+"))
               for word in line.replace("vmarks marks 0 pwl(", "").lstrip("+ ").rstrip(")").split()[0::2]]
    assert all(later > earlier for earlier, later in zip(corners, corners[1:]))


def levels_of(row, vi, vq, vddd=1.2):
    return {port: vddd * bit for port, bit in table.logic_levels(row, vi, vq).items()}


def test_levels_match_their_row():
    assert function.level_mismatches(levels_of(ROW, 6, 1), 1.2, ROW, 6, 1) == []


def test_levels_catch_a_flipped_and_a_halfway_input():
    levels = levels_of(ROW, 6, 1)
    levels["ic0"] = 1.2
    levels["vq0"] = 0.6
    assert function.level_mismatches(levels, 1.2, ROW, 6, 1) == ["ic0", "vq0"]
    # exchanged varactor codes show on both banks
    assert set(function.level_mismatches(levels_of(ROW, 1, 6), 1.2, ROW, 6, 1)) == {"vi0", "vi1", "vi2", "vq0", "vq1", "vq2"}


def test_levels_refuse_a_missing_input():
    levels = levels_of(ROW, 6, 1)
    del levels["qneg"]
    with pytest.raises(measure.MeasureError):
        function.level_mismatches(levels, 1.2, ROW, 6, 1)


def bases_of(row, vdd=1.8, drop=0.35):
    bases = {}
    for port, bit in table.logic_levels(row, 0, 0).items():
        if port in function.BASES:
            on, off = function.BASES[port] if bit else function.BASES[port][::-1]
            bases |= {on: vdd - 0.01, off: vdd - drop}
    return bases


def test_bases_match_their_row():
    assert function.base_mismatches(bases_of(ROW), 1.8, ROW, 6, 1) == []


def test_bases_catch_a_swapped_quadrant_select():
    bases = bases_of(ROW)
    bases["sia"], bases["sib"] = bases["sib"], bases["sia"]
    assert sorted(function.base_mismatches(bases, 1.8, ROW, 6, 1)) == ["sia", "sib"]


def test_bases_catch_a_weak_and_a_strong_off_drop():
    assert len(function.base_mismatches(bases_of(ROW, drop=0.15), 1.8, ROW, 6, 1)) == 12
    assert len(function.base_mismatches(bases_of(ROW, drop=0.7), 1.8, ROW, 6, 1)) == 12


def test_bases_refuse_a_missing_node():
    bases = bases_of(ROW)
    del bases["dq4"]
    with pytest.raises(measure.MeasureError):
        function.base_mismatches(bases, 1.8, ROW, 6, 1)


def clean():
    return {name: ([], []) for name in ["reset", "load"] + [f"state{state}" for state in range(16)]}


def test_passed_states_follow_each_check():
    assert function.passed_states(clean()) == [True] * 16
    found = clean()
    found["state4"] = ([], ["sib"])
    assert function.passed_states(found) == [state != 4 for state in range(16)]


def test_a_failed_check_ahead_of_the_commands_fails_every_state():
    found = clean()
    found["load"] = (["ic2"], [])
    assert function.passed_states(found) == [False] * 16


def test_passed_states_refuse_a_missing_check():
    found = clean()
    del found["state15"]
    with pytest.raises(measure.MeasureError):
        function.passed_states(found)
