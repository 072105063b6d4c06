"""Known-answer tests of the phase, gain and noise model"""

import os
import subprocess
import sys

import numpy as np
import pytest

from gibrot import calibrate, measure, model, table, vga_fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQS = model.FREQS
CENTER = len(FREQS) // 2
MID = table.VARACTOR_MID
WEIGHTS = (1, 2, 4)
ON = 0.14 * np.exp(1j * np.radians(30.0))
LEAK = 0.0016 * np.exp(1j * np.radians(-120.0))
TANK = 0.004


def bank_steps(code, weights=WEIGHTS):
    return sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def turn(degrees):
    return np.exp(1j * np.radians(degrees))


class SyntheticChain:
    """Block transfers with known values, run the way the model bench runs the circuit.

    The front end leaves a quadrature skew of skew_deg at mid code, and each
    varactor step of weight 1 delays its own path by step_i_deg or step_q_deg.
    The VGAs follow the fit form with an off-unit leak, their input loads the
    buffer a little differently at each code, and the interpolator halves feed
    back into each other's inputs by into_i and into_q.
    """

    def __init__(self, skew_deg=3.0, step_i_deg=1.1, step_q_deg=0.9, weights=WEIGHTS, cross=(0.002, -0.003),
                 into_i=0.03 * turn(40), into_q=0.02 * turn(-70)):
        self.skew, self.step_i, self.step_q, self.weights = skew_deg, step_i_deg, step_q_deg, weights
        self.cross = cross
        self.into_i, self.into_q = into_i, into_q
        self.delay = np.exp(-2j * np.pi * FREQS * 12e-12)
        self.vga_i = np.array([vga_fit.model(code, ON, LEAK, TANK) for code in range(32)])[:, None] * self.delay
        self.vga_q = 0.97 * turn(-2.0) * self.vga_i
        codes = np.arange(32)
        self.load_i = (1 + 0.01j * (31 - codes) / 31)[:, None] * np.ones(len(FREQS))
        self.load_q = (1 - 0.008j * (31 - codes) / 31)[:, None] * np.ones(len(FREQS))
        self.interp = np.zeros((2, 2, 2, len(FREQS)), complex)
        for i_neg in (0, 1):
            for q_neg in (0, 1):
                shade = 1 + 0.02 * i_neg * turn(10) + 0.015 * q_neg * turn(-25)
                self.interp[0, i_neg, q_neg] = (-1) ** i_neg * 1.2 * turn(20) * shade * self.delay
                self.interp[1, i_neg, q_neg] = (-1) ** q_neg * 1.1 * turn(200) * shade * self.delay
        self.runs = 0

    def front(self, vi, vq):
        i_phase = 75 + self.skew / 2 - self.step_i * (bank_steps(vi, self.weights) - bank_steps(MID, self.weights))
        q_phase = -15 - self.skew / 2 - self.step_q * (bank_steps(vq, self.weights) - bank_steps(MID, self.weights))
        cross_i = 1 + 1j * self.cross[0] * (vq - MID)
        cross_q = 1 + 1j * self.cross[1] * (vi - MID)
        return 0.56 * turn(i_phase) * cross_i * self.delay, 0.57 * turn(q_phase) * cross_q * self.delay

    def forward(self, row, vi, vq):
        front_i, front_q = self.front(vi, vq)
        return front_i * self.vga_i[row.i_code], front_q * self.vga_q[row.q_code]

    def truth(self, row, vi, vq):
        own_i, own_q = self.forward(row, vi, vq)
        return self.interp[0, row.i_neg, row.q_neg] * own_i + self.interp[1, row.i_neg, row.q_neg] * own_q

    def state(self, row, vi=MID, vq=MID):
        self.runs += 1
        front_i, front_q = self.front(vi, vq)
        own_i, own_q = self.forward(row, vi, vq)
        into_i = self.into_i * (1 + 0.3 * row.i_neg + 0.2 * row.q_neg)
        into_q = self.into_q * (1 - 0.2 * row.i_neg + 0.4 * row.q_neg)
        return {"buffer_i": front_i * self.load_i[row.i_code], "buffer_q": front_q * self.load_q[row.q_code],
                "input_i": own_i + into_i * own_q, "input_q": own_q + into_q * own_i,
                "output": self.truth(row, vi, vq)}


def build(chain, pairs=None):
    front = model.characterise_front(chain.front, pairs or model.cross_pairs(), FREQS, lambda text: None)
    vga_i, vga_q, steps = model.characterise_vga(chain.state, lambda text: None)
    interp = model.characterise_interp(chain.state, vga_i, vga_q, steps, lambda text: None)
    return model.Model(front, vga_i, vga_q, interp).check()


def test_model_recovers_chain():
    print("model: compose a synthetic chain and compare every kind of state with its truth")
    chain = SyntheticChain()
    built = build(chain)
    for row in (table.Row(31, 0, 0, 0), table.Row(0, 31, 1, 1), table.Row(17, 9, 1, 0), table.Row(3, 28, 0, 1)):
        for vi, vq in ((MID, MID), (2, MID), (MID, 6), (1, 7)):
            assert np.allclose(built.response(row, vi, vq), chain.truth(row, vi, vq), rtol=1e-9, atol=0)


def test_model_recovers_skew_and_leak():
    print("model: recover the front-end skew and the VGA leak")
    built = build(SyntheticChain(skew_deg=3.0))
    assert built.front.skew_deg(MID, MID, CENTER) == pytest.approx(3.0, abs=1e-9)
    found = vga_fit.figures(built.vga_i[:, CENTER])
    assert found["fit_leak_ratio"] == pytest.approx(abs(LEAK) / abs(ON), rel=1e-6)
    assert found["fit_tank_k"] == pytest.approx(TANK, rel=1e-6)


def test_vga_runs_count():
    print("model: both VGAs at one code share a run")
    chain = SyntheticChain()
    model.characterise_vga(chain.state, lambda text: None)
    assert chain.runs == 33


def test_feedback_left_in_would_move_the_vectors():
    print("model: the vectors differ from the raw port ratios by the interpolator feedback")
    chain = SyntheticChain(into_i=0.05 * turn(60), into_q=0.05 * turn(-60))
    built = build(chain)
    raw = chain.state(table.Row(20, 20, 0, 0))["input_i"] / chain.state(table.Row(31, 0, 0, 0))["buffer_i"]
    assert abs(np.angle(raw[CENTER] / built.vga_i[20, CENTER], deg=True)) > 1.0
    assert np.allclose(built.vga_i, chain.vga_i, rtol=1e-9)


def test_calibration_on_model_removes_skew():
    print("model: calibrate on the model of a chain with 6 degrees of skew")
    chain = SyntheticChain(skew_deg=6.0)
    built = build(chain)
    calibrated, _ = calibrate.calibrate(built.output, log=lambda text: None)
    assert (calibrated.vi, calibrated.vq) != (MID, MID)
    truth = np.array([chain.truth(row, calibrated.vi, calibrated.vq)[CENTER] for row in calibrated.rows])
    predicted = np.array([built.output(row, calibrated.vi, calibrated.vq) for row in calibrated.rows])
    assert measure.phase_rms_deg(truth, calibrate.TARGETS_DEG) < 0.5
    assert model.agreement(predicted, truth)[0] < 1e-6


def test_trim_reach_in_both_orders():
    print("model: trim reach with the larger step on either bank, and banks turning either way")
    front = build(SyntheticChain(step_i_deg=1.1, step_q_deg=0.9, cross=(0, 0))).front
    assert model.trim_reach_deg(front, CENTER) == pytest.approx((4 * 1.1 + 3 * 0.9, 3 * 1.1 + 4 * 0.9), abs=1e-9)
    front = build(SyntheticChain(step_i_deg=0.9, step_q_deg=1.1, cross=(0, 0))).front
    assert model.trim_reach_deg(front, CENTER) == pytest.approx((4 * 0.9 + 3 * 1.1, 3 * 0.9 + 4 * 1.1), abs=1e-9)
    front = build(SyntheticChain(step_i_deg=-1.1, step_q_deg=-0.9, cross=(0, 0))).front
    assert model.trim_reach_deg(front, CENTER) == pytest.approx((3 * 1.1 + 4 * 0.9, 4 * 1.1 + 3 * 0.9), abs=1e-9)


def test_trim_span_from_the_ends_alone():
    print("model: the trim bench's five pairs give the span of the whole sweep")
    chain = SyntheticChain(cross=(0, 0))
    pairs = [(MID, MID), (0, MID), (7, MID), (MID, 0), (MID, 7)]
    front = model.characterise_front(chain.front, pairs, FREQS, lambda text: None)
    assert sum(model.trim_reach_deg(front, CENTER)) == pytest.approx(7 * (1.1 + 0.9), abs=1e-9)


def test_trim_span_with_bit2_at_bit1_weight():
    print("model: a bank weighted 1, 2, 2 spans 5 steps instead of 7")
    good = sum(model.trim_reach_deg(build(SyntheticChain(cross=(0, 0))).front, CENTER))
    slip = sum(model.trim_reach_deg(build(SyntheticChain(weights=(1, 2, 2), cross=(0, 0))).front, CENTER))
    assert good == pytest.approx(14.0, abs=1e-9)
    assert slip == pytest.approx(10.0, abs=1e-9)


def test_feedback_and_separation():
    print("model: recover the interpolator feedback and each path's own output")
    own_i = np.array([1.0 + 0.5j, 0.02 - 0.01j, 0.3j])
    own_q = np.array([0.01 + 0.02j, 0.9 - 0.2j, 0.4])
    into_i, into_q = 0.04 * turn(30), 0.06 * turn(-100)

    def run(first, second):
        return {"input_i": first + into_i * second, "input_q": second + into_q * first}

    coupling = model.feedback(run(own_i[0], own_q[0]), run(own_i[1], own_q[0]), run(own_i[0], own_q[1]))
    assert coupling[0] == pytest.approx(into_i, abs=1e-12)
    assert coupling[1] == pytest.approx(into_q, abs=1e-12)
    found = model.separate(run(own_i[2], own_q[2]), coupling)
    assert found[0] == pytest.approx(own_i[2], abs=1e-12)
    assert found[1] == pytest.approx(own_q[2], abs=1e-12)


def test_interp_transfers_need_two_separating_runs():
    print("model: the interpolator solve refuses runs that cannot separate the halves")
    runs = [(i_neg, q_neg, np.ones(2), np.full(2, 0.01), np.ones(2)) for i_neg in (0, 1) for q_neg in (0, 1)]
    with pytest.raises(model.ModelError, match="two runs"):
        model.interp_transfers(runs)
    runs += [(i_neg, q_neg, np.full(2, 2.0), np.full(2, 0.02), np.ones(2)) for i_neg in (0, 1) for q_neg in (0, 1)]
    with pytest.raises(model.ModelError, match="separate"):
        model.interp_transfers(runs)
    runs[-1] = (1, 1, np.full(2, np.nan), np.full(2, 0.02), np.ones(2))
    with pytest.raises(model.ModelError):
        model.interp_transfers(runs)


def test_cascade_noise_figure_known_answers():
    print("model: noise figure from one block's own noise at a time, against 4kTR through the chain")
    built = build(SyntheticChain())
    row = table.Row(31, 5, 0, 0)
    signal = built.output(row, MID, MID)
    source = 4 * measure.BOLTZMANN * measure.T_REFERENCE * model.SOURCE_OHM * abs(signal) ** 2
    after_i = abs(built.vga_i[row.i_code, CENTER] * built.interp[0, 0, 0, CENTER]) ** 2
    after_q = abs(built.interp[1, 0, 0, CENTER]) ** 2
    cases = [(model.Noise(0, 0, 0, 0, source), 2.0), (model.Noise(0, 0, 0, 0, 3 * source), 4.0),
             (model.Noise(source / after_i, 0, 0, 0, 0), 2.0),
             (model.Noise(0, 0, 0, 3 * source / after_q, 0), 4.0),
             (model.Noise(source / after_i, 0, 0, 0, 2 * source), 4.0)]
    for noise, factor in cases:
        assert model.cascade_nf_db(built, noise, row, MID, MID) == pytest.approx(10 * np.log10(factor), abs=1e-9)


def test_own_noise_subtracts_what_the_input_carries():
    print("model: a block's own noise is the port noise less the carried and idle parts")
    built = build(SyntheticChain())
    row = table.Row(31, 5, 0, 0)
    gain = abs(built.vga_i[31, CENTER]) ** 2
    found = model.block_noise(built, row, (1e-18, 2e-18), (5e-18 + 1e-18 * gain, 3e-18), (1e-18, 4e-18), 7e-18)
    assert found.vga_i == pytest.approx(4e-18, rel=1e-9)
    assert found.vga_q == 0.0
    assert (found.front_i, found.front_q, found.interp) == (1e-18, 2e-18, 7e-18)
    with pytest.raises(model.ModelError):
        model.Noise(1e-18, -1e-18, 0, 0, 0).check()


def test_agreement_removes_common_phase_and_finds_the_worst():
    print("model: state phase difference with the common phase removed, worst either way")
    base = 2.0 * turn(calibrate.TARGETS_DEG + 11.0)
    offsets = np.zeros(16)
    offsets[3], offsets[9] = 1.2, -0.8
    offsets -= offsets.mean()
    difference_rms, worst, each = model.agreement(base * turn(37.0 + offsets), base)
    assert each == pytest.approx(offsets, abs=1e-4)
    assert difference_rms == pytest.approx(np.sqrt(np.mean(offsets ** 2)), abs=1e-4)
    assert worst == pytest.approx(abs(offsets[3]), abs=1e-4)
    assert model.agreement(base * turn(-offsets), base)[1] == pytest.approx(abs(offsets[3]), abs=1e-4)
    offsets[3], offsets[9] = 0.8, -1.2
    assert model.agreement(base * turn(offsets), base)[1] == pytest.approx(1.2 + offsets.mean(), abs=1e-4)


def test_missing_or_garbled_block_data_fails():
    print("model: missing pairs, wrong shapes and values that are not finite are refused")
    chain = SyntheticChain()
    with pytest.raises(model.ModelError, match="mid pair"):
        model.characterise_front(chain.front, [(0, MID), (7, MID)], FREQS, lambda text: None)
    front = model.characterise_front(chain.front, [(MID, MID), (0, MID), (MID, 0)], FREQS, lambda text: None)
    with pytest.raises(model.ModelError, match="was not run"):
        front.pair(5, 5)
    with pytest.raises(model.ModelError, match="two codes"):
        model.trim_reach_deg(model.FrontEnd(FREQS, {(MID, MID): front.i_path[MID, MID]},
                                            {(MID, MID): front.q_path[MID, MID]}), CENTER)
    with pytest.raises(model.ModelError):
        model.vga_transfers(np.ones(len(FREQS)), np.ones((31, len(FREQS))))
    with pytest.raises(model.ModelError, match="no drive"):
        model.vga_transfers(np.zeros(len(FREQS)), np.ones((32, len(FREQS))))
    built = build(chain)
    with pytest.raises(model.ModelError, match="garbled"):
        model.Model(built.front, built.vga_i[:, :4], built.vga_q, built.interp).check()
    broken = built.vga_q.copy()
    broken[7, 2] = np.nan
    with pytest.raises(model.ModelError, match="garbled"):
        model.Model(built.front, built.vga_i, broken, built.interp).check()
    with pytest.raises(model.ModelError, match="no finite"):
        model.feedback({"input_i": np.ones(2), "input_q": np.ones(2)},
                       {"input_i": np.full(2, 2.0), "input_q": np.ones(2)}, {"input_i": np.ones(2)})


@pytest.mark.parametrize("part", ["model", "trim"])
def test_bench_outside_signoff_fails(part):
    print(f"model: the {part} bench refuses to run without signoff's environment")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "gibrot.model", part], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "is not set" in done.stderr
    assert " = " not in done.stdout


def test_parts_keep_the_sample_spread(tmp_path):
    print("model: parts drawn from saved samples keep their mean and spread")
    chain = SyntheticChain()
    base = build(chain)
    generator = np.random.default_rng(5)
    paths = []
    for number in range(6):
        shifted = model.Model(base.front, base.vga_i * (1 + 0.02 * generator.standard_normal()), base.vga_q,
                              base.interp)
        paths.append(str(tmp_path / f"sample{number}.npz"))
        model.save_parameters(shifted, paths[-1])
    samples = [model.load_parameters(path) for path in paths]
    scales = np.array([sample["vga_i"][31] / samples[0]["vga_i"][31] for sample in samples]).real
    drawn = np.array([part["vga_i"][31] / samples[0]["vga_i"][31] for part in
                      model.draw_parts(samples, 4000, seed=1)]).real
    assert drawn.mean() == pytest.approx(scales.mean(), abs=3 * scales.std(ddof=1) / np.sqrt(4000) + 1e-12)
    assert drawn.std() == pytest.approx(scales.std(ddof=1), rel=0.05)
    part = model.part_model(next(model.draw_parts(samples, 1, seed=1)))
    assert abs(part.output(table.Row(20, 11, 0, 1), MID, MID)) > 0


def test_parts_refuse_missing_or_mixed_samples(tmp_path):
    print("model: a garbled sample file or too few samples stop the estimate")
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"not a parameter file")
    with pytest.raises(model.ModelError):
        model.load_parameters(str(garbled))
    with pytest.raises(model.ModelError):
        model.load_parameters(str(tmp_path / "missing.npz"))
    base = build(SyntheticChain())
    model.save_parameters(base, str(tmp_path / "one.npz"))
    sample = model.load_parameters(str(tmp_path / "one.npz"))
    with pytest.raises(model.ModelError, match="three samples"):
        list(model.draw_parts([sample, sample], 1, seed=1))
    short = dict(sample, vga_q=sample["vga_q"][:31])
    with pytest.raises(model.ModelError, match="same parameters"):
        list(model.draw_parts([sample, sample, short], 1, seed=1))
