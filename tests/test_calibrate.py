"""Known-answer tests of the calibration"""

import numpy as np
import pytest

from gibrot import calibrate, measure, table


class SyntheticShifter:
    """Two paths with a quadrature skew that the varactor banks can trim.

    Each bank step moves its own path by trim_deg. Codes carry a small
    phase and gain ripple, so no binary weighting holds exactly.
    """

    def __init__(self, skew_deg=6.0, trim_deg=1.2, ripple=1.0, seed=7):
        generator = np.random.default_rng(seed)
        self.skew, self.trim = skew_deg, trim_deg
        self.ripple_i = 1 + ripple * 0.02 * generator.standard_normal(32) + ripple * 0.03j * generator.standard_normal(32)
        self.ripple_q = 1 + ripple * 0.02 * generator.standard_normal(32) + ripple * 0.03j * generator.standard_normal(32)
        self.runs = 0

    def path(self, code, negative, ripple, phase_deg, gain):
        sign = -1 if negative else 1
        return sign * gain * code / 31 * ripple[code] * np.exp(1j * np.radians(phase_deg))

    def __call__(self, row, vi, vq):
        self.runs += 1
        i_phase = 30 + self.trim * (vi - table.VARACTOR_MID)
        q_phase = 30 + 90 + self.skew - self.trim * (vq - table.VARACTOR_MID)
        leak = 0.004 * np.exp(1j * 0.3)
        return (self.path(row.i_code, row.i_neg, self.ripple_i, i_phase, 1.0)
                + self.path(row.q_code, row.q_neg, self.ripple_q, q_phase, 0.9) + leak)


def test_varactor_choice_removes_skew():
    shifter = SyntheticShifter(skew_deg=6.0, trim_deg=1.2, ripple=0.0)
    i_phase = [np.angle(shifter(table.Row(31, 0, 0, 0), code, 4), deg=True) for code in range(8)]
    q_phase = [np.angle(shifter(table.Row(0, 31, 0, 0), 4, code), deg=True) for code in range(8)]
    vi, vq, skew = calibrate.choose_varactors(i_phase, q_phase)
    assert abs(skew) < 0.7
    # the skew of +6 degrees needs the I bank up or the Q bank up by 5 steps in all
    assert (vi - 4) + (vq - 4) == 5


def test_calibration_meets_half_degree_with_skew():
    shifter = SyntheticShifter(skew_deg=6.0, trim_deg=1.2)
    calibrated, outputs = calibrate.calibrate(shifter, log=lambda text: None)
    final = np.array([shifter(row, calibrated.vi, calibrated.vq) for row in calibrated.rows])
    assert measure.phase_rms_deg(final, calibrate.TARGETS_DEG) < 0.5
    assert measure.gain_rms_db(final) < 0.2
    assert np.allclose(final, outputs)
    assert shifter.runs <= 16 + 1 + 128 + 144 + 16


def test_calibration_trims_varactors_first():
    shifter = SyntheticShifter(skew_deg=6.0, trim_deg=1.2)
    calibrated, _ = calibrate.calibrate(shifter, log=lambda text: None)
    assert (calibrated.vi, calibrated.vq) != (table.VARACTOR_MID, table.VARACTOR_MID)


def test_choose_varactors_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        calibrate.choose_varactors([0.0] * 7, [90.0] * 8)
    with pytest.raises(measure.MeasureError):
        calibrate.choose_varactors([np.nan] * 8, [90.0] * 8)


def test_calibration_fails_on_dead_path():
    def dead(row, vi, vq):
        return complex(np.nan, np.nan) if row.q_code else 1.0 + 0j
    with pytest.raises(measure.MeasureError):
        calibrate.calibrate(dead, log=lambda text: None)


def test_neighbours_stay_in_range():
    assert len(calibrate.neighbours(table.Row(0, 31, 0, 1))) == 3
    assert len(calibrate.neighbours(table.Row(10, 10, 0, 0))) == 8


def test_varactor_choice_prefers_mid_code_among_equals():
    # both banks move their own path by the same step, so equal codes cancel
    step = 1.4
    i_phase = [30 - step * (code - 4) for code in range(8)]
    q_phase = [120 - step * (code - 4) for code in range(8)]
    vi, vq, skew = calibrate.choose_varactors(i_phase, q_phase)
    assert (vi, vq) == (4, 4) and abs(skew) < 1e-9
    # a skew of two steps is taken by splitting it between the banks
    q_phase = [120 + 2 * step - step * (code - 4) for code in range(8)]
    vi, vq, skew = calibrate.choose_varactors(i_phase, q_phase)
    assert abs(skew) < 1e-9 and vq - vi == 2 and abs(vi - 4) + abs(vq - 4) == 2
    # and in the other order
    q_phase = [120 - 2 * step - step * (code - 4) for code in range(8)]
    vi, vq, skew = calibrate.choose_varactors(i_phase, q_phase)
    assert abs(skew) < 1e-9 and vi - vq == 2 and abs(vi - 4) + abs(vq - 4) == 2


def test_step_that_cannot_help_is_skipped():
    target = 1.0 + 0j
    # an error of 0.01 cannot be beaten by a step of 0.032 in any direction
    assert calibrate.step_cannot_help(1.01 + 0j, -0.032 + 0j, target)
    assert calibrate.step_cannot_help(1.0 + 0.01j, 0.032j, target)
    # a large error can be, so the step is tried
    assert not calibrate.step_cannot_help(1.03 + 0j, -0.032 + 0j, target)
    # and a step smaller than twice the error, in either order of size
    assert not calibrate.step_cannot_help(1.02 + 0j, 0.03 + 0j, target)
    assert calibrate.step_cannot_help(1.005 + 0j, 0.03 + 0j, target)


def test_predicted_step_follows_the_code_vectors():
    i_vectors = np.zeros((2, 32), complex)
    q_vectors = np.zeros((2, 32), complex)
    i_vectors[0, :] = np.arange(32)
    q_vectors[1, :] = -1j * np.arange(32)
    step = calibrate.predicted_step(table.Row(10, 5, 0, 1), table.Row(11, 4, 0, 1), i_vectors, q_vectors)
    assert step == pytest.approx(1 + 1j)
    step = calibrate.predicted_step(table.Row(11, 4, 0, 1), table.Row(10, 5, 0, 1), i_vectors, q_vectors)
    assert step == pytest.approx(-1 - 1j)


def test_touch_up_still_improves_and_costs_fewer_runs():
    shifter = SyntheticShifter(skew_deg=6.0, trim_deg=1.2, ripple=3.0)
    calibrated, outputs = calibrate.calibrate(shifter, log=lambda text: None)
    final = np.array([shifter(row, calibrated.vi, calibrated.vq) for row in calibrated.rows])
    assert np.allclose(final, outputs)
    assert measure.phase_rms_deg(final, calibrate.TARGETS_DEG) < 0.6
    # the varactors, code sweeps and confirmation take 161 runs, and most steps are skipped
    assert shifter.runs - 16 <= 161 + 64
