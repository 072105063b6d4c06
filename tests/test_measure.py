"""Known-answer tests of the measurements"""

import numpy as np
import pytest

from gibrot import measure

TARGETS = 22.5 * np.arange(16)


def vectors(phases_deg, gains_db=None):
    gains = np.zeros(len(phases_deg)) if gains_db is None else np.asarray(gains_db)
    return 0.5 * 10 ** (gains / 20) * np.exp(1j * np.radians(phases_deg))


def test_phase_rms_removes_common_phase():
    errors = np.array([2.0, -2.0] * 8)
    assert measure.phase_rms_deg(vectors(TARGETS + 37 + errors), TARGETS) == pytest.approx(2.0, abs=1e-9)


def test_phase_rms_scale_and_sign():
    errors = np.array([4.0, -4.0] * 8)
    assert measure.phase_rms_deg(vectors(TARGETS + errors), TARGETS) == pytest.approx(4.0, abs=1e-9)
    assert measure.phase_rms_deg(vectors(-(TARGETS + errors)), -TARGETS) == pytest.approx(4.0, abs=1e-9)


def test_phase_rms_across_wrap():
    assert measure.phase_rms_deg(vectors(TARGETS + 179.0), TARGETS) == pytest.approx(0.0, abs=1e-9)


def test_phase_rms_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.phase_rms_deg(vectors(TARGETS)[:15], TARGETS)
    with pytest.raises(measure.MeasureError):
        measure.phase_rms_deg(np.array([np.nan] * 16), TARGETS)
    with pytest.raises(measure.MeasureError):
        measure.phase_rms_deg([], [])


def test_gain_against_half_emf():
    assert measure.gain_db([1.0])[0] == pytest.approx(6.0206, abs=1e-3)
    assert measure.gain_db([0.25])[0] == pytest.approx(-6.0206, abs=1e-3)


def test_gain_rms_removes_mean():
    gains = np.array([1.0, -1.0] * 8) + 9.0
    assert measure.gain_rms_db(vectors(TARGETS, gains)) == pytest.approx(1.0, abs=1e-9)
    gains = np.array([0.5, -0.5] * 8)
    assert measure.gain_rms_db(vectors(TARGETS, gains)) == pytest.approx(0.5, abs=1e-9)


def test_s11_from_port_voltage():
    # a matched port sits at half the EMF, an open one at the EMF
    assert measure.s11_db([0.5 + 1e-6])[0] < -100
    assert measure.s11_db([1.0])[0] == pytest.approx(0.0, abs=1e-9)
    # 100 ohm on 50 ohm: V = 2/3, |S11| = 1/3
    assert measure.s11_db([2 / 3])[0] == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    # 25 ohm gives the same |S11| with the other sign
    assert measure.s11_db([1 / 3])[0] == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)


def test_s11_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.s11_db([np.inf])


def test_noise_figure_known_answers():
    transfer = 3.0
    source = 4 * measure.BOLTZMANN * 290 * 50 * transfer ** 2
    assert measure.noise_figure_db(0.0, transfer) == pytest.approx(0.0, abs=1e-12)
    assert measure.noise_figure_db(source, transfer) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert measure.noise_figure_db(9 * source, transfer) == pytest.approx(10.0, abs=1e-9)
    # the transfer enters squared: half the transfer is four times the relative noise
    assert measure.noise_figure_db(source, transfer / 2) == pytest.approx(10 * np.log10(5), abs=1e-9)


def test_noise_figure_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(-1e-18, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(1e-18, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(np.nan, 1.0)


def ringing(rate, amplitude=0.1, freq=30e9, stop=2.2e-9, kick=0.0):
    time = np.arange(0, stop, 0.2e-12)
    after = np.clip(time - kick, 0, None)
    wave = amplitude * np.exp(rate * after) * np.sin(2 * np.pi * freq * after) * (time >= kick)
    return time, wave


def test_ring_decaying():
    # a 1/ns decay gives about -15.6 dB between 0.2 and 2.0 ns
    time, wave = ringing(-1e9)
    value = measure.ring_db(time, wave, 0.0)
    assert value == pytest.approx(20 * np.log10(np.exp(-1.8 * 1.0)) + 20 * np.log10(np.exp(0.1)), abs=1.5)


def test_ring_growing_fails_limit():
    time, wave = ringing(+1e9, amplitude=0.01)
    assert measure.ring_db(time, wave, 0.0) > 10


def test_ring_dead_chain_raises():
    time, wave = ringing(-1e9, amplitude=1e-5)
    with pytest.raises(measure.MeasureError):
        measure.ring_db(time, wave, 0.0)


def test_ring_rejects_garbled_input():
    time, wave = ringing(-1e9)
    with pytest.raises(measure.MeasureError):
        measure.ring_db(time[::-1], wave, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.ring_db(time, wave[:-5], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.ring_db(time[:1000], wave[:1000], 0.0)


def test_ring_ignores_slow_settling_above_cutoff():
    time = np.arange(0, 2.2e-9, 0.2e-12)
    wave = 0.1 * (1 - np.exp(-time / 0.5e-9)) + 0.01 * np.exp(-time / 100e-12) * np.sin(2 * np.pi * 80e9 * time)
    assert measure.ring_db(time, wave, 0.0) < -40


def test_ring_against_reference_floor():
    time, wave = ringing(-0.2e9, amplitude=1e-5)
    # a dead side node is judged against the main output's early level
    assert measure.ring_db_against(time, wave, 0.0, reference=1e-3) < -40
    time, wave = ringing(+1e9, amplitude=1e-3)
    assert measure.ring_db_against(time, wave, 0.0, reference=1e-3) > 0


ORDERED = 11.25 + 22.5 * np.arange(16)


def test_states_in_order_forward_table():
    assert measure.states_in_order(ORDERED + 5, ORDERED) == 16


def test_states_in_order_reversed_table():
    reversed_table = ORDERED[::-1]
    # a circuit that follows the reversed table steps by -22.5 degrees
    assert measure.states_in_order(reversed_table + 40, reversed_table) == 16
    # a circuit that ignores the table and steps forward scores 0
    assert measure.states_in_order(ORDERED, reversed_table) == 0


def test_states_in_order_swapped_sign():
    assert measure.states_in_order(-ORDERED, ORDERED) == 0


def test_states_in_order_counts_each_bad_step():
    measured = ORDERED.copy()
    measured[5], measured[6] = measured[6], measured[5]
    # three steps break: 4 to 5, 5 to 6 and 6 to 7
    assert measure.states_in_order(measured, ORDERED) == 13
    stuck = np.full(16, 30.0)
    assert measure.states_in_order(stuck, ORDERED) == 0


def test_states_in_order_drops_steps_of_failed_states():
    passed = [True] * 16
    passed[3] = False
    # state 3 ends two steps, 2 to 3 and 3 to 4
    assert measure.states_in_order(ORDERED + 5, ORDERED, passed) == 14
    passed[0] = False
    # state 0 ends the step from 15 back to 0 and the step 0 to 1
    assert measure.states_in_order(ORDERED + 5, ORDERED, passed) == 12
    assert measure.states_in_order(ORDERED + 5, ORDERED, [False] * 16) == 0


def test_states_in_order_rejects_garbled_checks():
    with pytest.raises(measure.MeasureError):
        measure.states_in_order(ORDERED, ORDERED, [True] * 15)
    with pytest.raises(measure.MeasureError):
        measure.states_in_order(ORDERED, ORDERED, [1] * 16)


def test_states_in_order_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.states_in_order(ORDERED[:15], ORDERED)
    with pytest.raises(measure.MeasureError):
        measure.states_in_order(ORDERED, np.zeros(16))


def test_tone_amplitude_and_phase():
    time = np.arange(0, 1e-9, 0.1e-12)
    wave = 0.3 * np.cos(2 * np.pi * 80e9 * time - 0.5) + 0.1 * np.cos(2 * np.pi * 160e9 * time)
    value = measure.tone(time, wave, 80e9, 0.2e-9, 0.8e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.5, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, wave, 80e9, 0.9e-9, 1.2e-9)


def test_input_p1db_interpolates():
    power = np.array([-30.0, -20.0, -10.0, 0.0])
    gains = np.array([10.0, 9.9, 9.5, 8.5])
    assert measure.input_p1db_dbm(power, gains) == pytest.approx(-5.0, abs=1e-9)
    # more compression moves the point down, never up
    assert measure.input_p1db_dbm(power, np.array([10.0, 9.5, 8.5, 7.0])) == pytest.approx(-15.0, abs=1e-9)
    assert measure.input_p1db_dbm(power, np.array([10.0, 10.0, 9.8, 9.5])) is None


def test_input_p1db_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.input_p1db_dbm([-30.0, -40.0, -20.0], [10.0, 10.0, 9.0])
    with pytest.raises(measure.MeasureError):
        measure.input_p1db_dbm([-30.0, -20.0], [10.0, 9.0])
    with pytest.raises(measure.MeasureError):
        measure.input_p1db_dbm([-30.0, -20.0, -10.0], [10.0, np.nan, 9.0])


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    time, waves = measure.read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1e-12] and list(waves["b"]) == [2, 4]
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
    path.write_text("0 1 0 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_checks_its_header(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) time v(x1.b)\n 0 1 0 2\n 1e-12 3 1e-12 -4\n")
    time, waves = measure.read_wrdata(path, ["a", "x1.b"])
    assert list(waves["x1.b"]) == [2, -4]
    # the same columns in the other order are refused, not swapped
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["x1.b", "a"])
    path.write_text(" time v(a) time v(x1.b)\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "x1.b"])


def test_band_worst_picks_the_worst_frequency_in_both_orders():
    good = vectors(TARGETS)
    bad = vectors(TARGETS + np.array([3.0, -3.0] * 8))
    assert measure.phase_rms_band_worst_deg(np.stack([good, bad], axis=1), TARGETS) == pytest.approx(3.0, abs=1e-9)
    assert measure.phase_rms_band_worst_deg(np.stack([bad, good], axis=1), TARGETS) == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_rms_band_worst_deg(good, TARGETS)


def test_s11_worst_picks_the_worst_in_both_orders():
    matched, poor = 0.5 + 0.01, 2 / 3
    assert measure.s11_worst_db([[matched, poor]]) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    assert measure.s11_worst_db([[poor], [matched]]) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)


def kicked(tail, peak=0.12, freq=80e9, stop=2.2e-9):
    """A strongly damped kick response: a fast pulse, then a slow tail of the given size."""
    time = np.arange(0, stop, 0.2e-12)
    pulse = peak * np.exp(-time / 12e-12) * np.sin(2 * np.pi * freq * time)
    slow = tail * np.exp(-time / 0.3e-9) * np.sin(2 * np.pi * 30e9 * time)
    return time, pulse + slow


def test_ring_kick_through_dead_chain_raises():
    # a dead chain passes the kick straight through as a pulse of a few mV,
    # with nothing left in the early window
    time, wave = kicked(tail=0.0, peak=4e-3)
    early, _ = measure.window_levels(time, wave, 0.0, (0.1e-9, 0.3e-9), (1.8e-9, 2.0e-9), (10e9, None))
    assert early < 1e-4
    with pytest.raises(measure.MeasureError):
        measure.ring_db(time, wave, 0.0)


def test_ring_live_chain_with_early_tail_in_either_size_order():
    # a live chain keeps ringing into the early window and gives a figure
    time, wave = kicked(tail=5e-3, peak=0.1)
    early, late = measure.window_levels(time, wave, 0.0, (0.1e-9, 0.3e-9), (1.8e-9, 2.0e-9), (10e9, None))
    assert early > 1e-3
    assert late == pytest.approx(5e-3 * np.exp(-1.8 / 0.3), rel=0.1)
    assert measure.ring_db(time, wave, 0.0) == pytest.approx(20 * np.log10(late / early), abs=1e-9)
    time, wave = kicked(tail=0.1, peak=5e-3)
    assert measure.ring_db(time, wave, 0.0) < -40


def resonance(freqs, centre, quality=5.0):
    """Parallel tank's impedance, normalised to 1 at its centre."""
    detune = freqs / centre - centre / freqs
    return 1 / (1 + 1j * quality * detune)


def test_peak_of_a_resonance_between_grid_points():
    freqs = np.arange(60e9, 100.5e9, 1e9)
    for centre in (77.3e9, 82.7e9):
        freq, level, edge = measure.peak_db(freqs, 4 * resonance(freqs, centre))
        assert not edge
        assert freq == pytest.approx(centre, abs=0.05e9)
        assert level == pytest.approx(20 * np.log10(4), abs=0.01)


def test_peak_of_a_sampled_parabola_is_exact():
    freqs = np.arange(70e9, 90.5e9, 1e9)
    level = 10 - 0.02 * ((freqs - 81.4e9) / 1e9) ** 2
    freq, peak, edge = measure.peak_db(freqs, 10 ** (level / 20))
    assert freq == pytest.approx(81.4e9, abs=1e3)
    assert peak == pytest.approx(10.0, abs=1e-9)
    assert not edge


def test_peak_at_either_edge_is_flagged():
    freqs = np.arange(60e9, 100.5e9, 1e9)
    freq, level, edge = measure.peak_db(freqs, resonance(freqs, 55e9))
    assert edge and freq == 60e9
    assert level == pytest.approx(20 * np.log10(abs(resonance(np.array([60e9]), 55e9)[0])), abs=1e-9)
    freq, _, edge = measure.peak_db(freqs, resonance(freqs, 105e9))
    assert edge and freq == 100e9


def test_peak_rejects_garbled_input():
    freqs = np.arange(60e9, 100.5e9, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.peak_db(freqs, resonance(freqs, 80e9)[:-1])
    with pytest.raises(measure.MeasureError):
        measure.peak_db(freqs[::-1], resonance(freqs, 80e9))
    with pytest.raises(measure.MeasureError):
        measure.peak_db(freqs[:2], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.peak_db(freqs, np.where(freqs == 70e9, np.nan, 1.0))


def test_two_input_transfers_known_answer():
    freqs = np.arange(60e9, 100.5e9, 5e9)
    first_gain, second_gain = 3 * resonance(freqs, 78e9), -2j * resonance(freqs, 84e9)
    inputs = [[0.8 * np.exp(0.3j) * np.ones(freqs.size), 0.5j * np.ones(freqs.size)],
              [0.8 * np.exp(0.3j) * np.ones(freqs.size), 0.02 * np.ones(freqs.size)]]
    outputs = [first * first_gain + second * second_gain for first, second in inputs]
    first, second = measure.two_input_transfers(inputs, outputs)
    assert np.allclose(first, first_gain) and np.allclose(second, second_gain)

    # the runs in the other order give the same transfers
    first, second = measure.two_input_transfers(inputs[::-1], outputs[::-1])
    assert np.allclose(first, first_gain) and np.allclose(second, second_gain)


def test_two_input_transfers_need_runs_that_differ():
    ones = np.ones(4)
    inputs = [[ones, 0.5 * ones], [2 * ones, ones]]
    with pytest.raises(measure.MeasureError):
        measure.two_input_transfers(inputs, [ones, 2 * ones])
    with pytest.raises(measure.MeasureError):
        measure.two_input_transfers([[ones, ones]], [ones])
    with pytest.raises(measure.MeasureError):
        measure.two_input_transfers([[ones, ones], [ones, -ones]], [ones, ones[:3]])


def test_gain_change_either_order():
    rising = 0.5 * 10 ** (np.array([10.0, 12.0, 13.5]) / 20)
    assert measure.gain_change_db(rising) == pytest.approx(3.5, abs=1e-9)
    assert measure.gain_change_db(rising[::-1]) == pytest.approx(3.5, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.gain_change_db([])
