"""Known-answer tests of the compression model"""

import os
import subprocess
import sys

import numpy as np
import pytest

from gibrot import linearity, model, table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = linearity.LEVELS_DBM
ORDER = 2.0


def limiter(amplitude, point_amplitude, order=ORDER):
    """Rapp limiter whose gain is exactly 1 dB down at point_amplitude."""
    saturation = point_amplitude / (10 ** (order / 10) - 1) ** (1 / (2 * order))
    return amplitude / (1 + (amplitude / saturation) ** (2 * order)) ** (1 / (2 * order))


class TwoPartChain:
    """A front part fixed at the input and a back part whose swing scales with a state gain."""

    def __init__(self, front_dbm, back_dbm, front_gain=0.3, back_gain=10.0, skew=0.97):
        self.front_dbm, self.back_dbm = front_dbm, back_dbm
        self.front_gain, self.back_gain, self.skew = front_gain, back_gain, skew

    def front(self, level_dbm, path_gain):
        emf = linearity.emf(level_dbm)
        return self.front_gain * path_gain * limiter(emf, linearity.emf(self.front_dbm))

    def output(self, level_dbm, state_scale=1.0):
        # back part's 1 dB point, as an output amplitude of a linear chain
        back_amplitude = np.sqrt(2 * linearity.SOURCE_OHM * 1e-3 * 10 ** (self.back_dbm / 10))
        drive = self.back_gain * state_scale * self.front(level_dbm, 1.0)
        return limiter(drive, back_amplitude)

    def state_gain_db(self, state_scale=1.0):
        return 20 * np.log10(self.front_gain * state_scale * self.back_gain / 0.5)


def test_limiter_point():
    print("linearity: the synthetic limiter is 1 dB down at its stated point")
    emf = linearity.emf(-7.0)
    assert 20 * np.log10(limiter(emf, emf) / emf) == pytest.approx(-1.0, abs=1e-9)


def test_step_amplitudes_from_a_waveform():
    print("linearity: read each step's tone from a stepped 80 GHz waveform")
    ends = linearity.step_ends()
    time = np.arange(0, ends[-1] + 1e-13, 0.25e-12)
    amplitudes = np.linspace(0.1, 1.3, len(ends))
    envelope = amplitudes[np.minimum(np.searchsorted(ends, time), len(ends) - 1)]
    wave = 0.9 + envelope * np.sin(2 * np.pi * linearity.TONE_HZ * time + 0.4)
    assert np.allclose(linearity.step_amplitudes(time, wave), amplitudes, rtol=2e-3)


@pytest.mark.parametrize("front_dbm, back_dbm", [(-2.0, 6.0), (3.0, 10.0), (-4.0, 8.0), (1.5, -2.0)])
def test_two_part_chain(front_dbm, back_dbm):
    print(f"linearity: recover P_front {front_dbm} dBm and P_back {back_dbm} dBm from a synthetic chain")
    chain = TwoPartChain(front_dbm, back_dbm)
    i_amplitudes = chain.front(LEVELS, 1.0)
    q_amplitudes = chain.front(LEVELS, chain.skew)
    front, _, _ = linearity.front_point(LEVELS, i_amplitudes, q_amplitudes)
    shape = linearity.front_shape(LEVELS, i_amplitudes, q_amplitudes)
    back = linearity.back_point(LEVELS, chain.output(LEVELS), shape)
    print(f"linearity: got {front[0]:.3f} and {back[0]:.3f} dBm")

    # parameters within 0.5 dB, the error of interpolating 3 dB steps
    assert front[1] and back[1]
    assert front[0] == pytest.approx(front_dbm, abs=0.5)
    assert back[0] == pytest.approx(back_dbm, abs=0.5)

    # cascade within 1 dB of the chain's own point, over states 20 dB apart
    for scale in (1.0, 0.3, 0.1):
        gain = chain.state_gain_db(scale)
        predicted = float(linearity.cascade_p1db_dbm(front[0], back[0], gain))
        fine = np.arange(-30.0, 10.0, 0.25)
        amplitudes = chain.output(fine, scale)
        truth, reached = linearity.compression_point(fine, amplitudes, "chain")
        print(f"linearity: state gain {gain:.1f} dB, cascade {predicted:.2f} dBm, chain {truth:.2f} dBm")
        assert reached
        assert -2.0 <= predicted - truth <= 0.3


def test_cascade_limits():
    print("linearity: the cascade tends to each part alone")
    assert linearity.cascade_p1db_dbm(-5.0, 200.0, 10.0) == pytest.approx(-5.0, abs=1e-6)
    assert linearity.cascade_p1db_dbm(200.0, 15.0, 10.0) == pytest.approx(5.0, abs=1e-6)
    assert linearity.cascade_p1db_dbm(0.0, 10.0, 10.0) == pytest.approx(-10 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("weaker", ["I", "Q"])
def test_front_picks_the_worse_path(weaker):
    print(f"linearity: the front end's point is the {weaker} path's, which compresses first")
    strong = TwoPartChain(0.0, 20.0).front(LEVELS, 1.0)
    weak = TwoPartChain(-6.0, 20.0).front(LEVELS, 1.0)
    i_amplitudes, q_amplitudes = (weak, strong) if weaker == "I" else (strong, weak)
    front, i_point, q_point = linearity.front_point(LEVELS, i_amplitudes, q_amplitudes)
    assert front[0] == pytest.approx(-6.0, abs=0.5)
    assert front == (i_point if weaker == "I" else q_point)


@pytest.mark.parametrize("gains", [[3.0, 14.2, 9.0, 14.1], [14.1, 3.0, 9.0, 14.2]])
def test_highest_gain_state(gains):
    print(f"linearity: pick the highest-gain state of {gains}")
    assert linearity.highest_gain(gains) == gains.index(14.2)


def test_unreached_point_is_a_bound():
    print("linearity: a part that never compresses gives the top level as a bound")
    amplitudes = 0.5 * linearity.emf(LEVELS)
    assert linearity.compression_point(LEVELS, amplitudes, "linear") == (LEVELS[-1], False)


@pytest.mark.parametrize("garble", ["nan", "short", "zero", "falling"])
def test_garbled_amplitudes_fail(garble):
    print(f"linearity: garbled amplitudes ({garble}) fail")
    levels = LEVELS.copy()
    amplitudes = TwoPartChain(0.0, 20.0).front(LEVELS, 1.0)
    if garble == "nan":
        amplitudes[3] = np.nan
    elif garble == "short":
        amplitudes = amplitudes[:-1]
    elif garble == "zero":
        amplitudes[0] = 0
    else:
        levels = levels[::-1]
    with pytest.raises(model.ModelError):
        linearity.compression_point(levels, amplitudes, "garbled")
    with pytest.raises(model.ModelError):
        linearity.back_point(levels, amplitudes, np.ones(len(LEVELS)))


def test_garbled_cascade_fails():
    print("linearity: a gain that is not finite fails the cascade")
    with pytest.raises(model.ModelError):
        linearity.cascade_p1db_dbm(-5.0, 10.0, [10.0, np.nan])
    with pytest.raises(model.ModelError):
        linearity.highest_gain([])


def model_record(states=table.STATES, value="-9.50"):
    lines = ["front -3.100 1 -3.100 -2.800 0.000", "back 8.200 1", "varactors 4 5", "bench 16.400 -9.800"]
    for number in range(states):
        lines.append(f"state {number} 31 {number} 0 1 {10 + number * 0.1:.3f} {value}")
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as target:
        target.write(text)
    return path


def test_record(tmp_path):
    print("linearity: write the record from a model run and a bench figure")
    model_path = write(tmp_path, "compression.txt", model_record())
    bench_path = write(tmp_path, "post.log", "compression figure: -30 dBm in, gain 16.16 dB\nip1db_dbm = -10.39\n")
    output = os.path.join(tmp_path, "record.md")
    assert linearity.write_record(model_path, bench_path, output, "Made by a test.") == []
    text = open(output).read()
    assert text.startswith("# Model input 1 dB compression\n\nMade by a test.")
    assert "| 15 | 31 | 15 | 0 | 1 | 11.50 | -9.50 |" in text
    assert "| model less transistors | +0.59 dB |" in text


@pytest.mark.parametrize("garble", ["missing", "states", "word", "nan", "no back"])
def test_garbled_model_record_fails(tmp_path, garble):
    print(f"linearity: a garbled model run ({garble}) fails and is recorded")
    text = {"missing": None, "states": model_record(states=15), "word": model_record(value="low"),
            "nan": model_record(value="nan"), "no back": model_record().replace("back 8.200 1\n", "")}[garble]
    model_path = os.path.join(tmp_path, "compression.txt")
    if text is not None:
        write(tmp_path, "compression.txt", text)
    bench_path = write(tmp_path, "post.log", "ip1db_dbm = -10.39\n")
    output = os.path.join(tmp_path, "record.md")
    failures = linearity.write_record(model_path, bench_path, output, "Made by a test.")
    assert len(failures) == 1
    assert "run failed" in open(output).read()


@pytest.mark.parametrize("text", [None, "", "ip1db_dbm = x\n", "ip1db_dbm = -10\nip1db_dbm = -11\n"])
def test_missing_bench_figure_fails(tmp_path, text):
    print(f"linearity: a missing or garbled transistor figure ({text!r}) fails and is recorded")
    model_path = write(tmp_path, "compression.txt", model_record())
    bench_path = os.path.join(tmp_path, "post.log")
    if text is not None:
        write(tmp_path, "post.log", text)
    output = os.path.join(tmp_path, "record.md")
    failures = linearity.write_record(model_path, bench_path, output, "Made by a test.")
    assert len(failures) == 1
    assert "the run failed" in open(output).read()


def test_record_command_fails_on_missing_input(tmp_path):
    print("linearity: the record command exits non-zero when its inputs are missing")
    done = subprocess.run([sys.executable, "-m", "gibrot.linearity", "record", "--model", str(tmp_path / "none.txt"),
                           "--bench", str(tmp_path / "none.log"), "--output", str(tmp_path / "record.md")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_bench_needs_signoff():
    print("linearity: the compression bench refuses to run outside signoff")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "gibrot.linearity", "bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "is not set" in done.stderr
    assert " = " not in done.stdout
