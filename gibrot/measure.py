"""Gibrot measurements"""

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


def _finite(name, values, length=None):
    array = np.asarray(values)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if length is not None and array.shape[-1] != length:
        raise MeasureError(f"{name} has {array.shape[-1]} entries, {length} expected")
    return array


def wrap_deg(angle):
    """Wrap an angle in degrees into (-180, 180]."""
    wrapped = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def phase_errors_deg(response, target_deg):
    """Phase error of each state, with the common phase of all states removed.

    response is the complex output of each state, target_deg its intended phase.
    The common phase is the circular mean of the raw errors.
    """
    response = _finite("response", response)
    target = _finite("target", target_deg, response.shape[-1])
    if np.any(np.abs(response) == 0):
        raise MeasureError("a state has zero output, so its phase is undefined")
    raw = np.angle(response, deg=True) - target
    common = np.angle(np.sum(np.exp(1j * np.radians(raw)), axis=-1, keepdims=True), deg=True)
    return wrap_deg(raw - common)


def phase_rms_deg(response, target_deg):
    """RMS phase error over the states, common phase removed."""
    return float(np.sqrt(np.mean(phase_errors_deg(response, target_deg) ** 2)))


def gain_db(response, emf=1.0):
    """Gain in dB of each output against half the source EMF."""
    response = _finite("response", response)
    if emf <= 0:
        raise MeasureError("the source EMF must be positive")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("a state has zero output")
    return 20 * np.log10(magnitude / (emf / 2))


def gain_rms_db(response, emf=1.0):
    """RMS gain error over the states, mean gain removed."""
    gains = gain_db(response, emf)
    return float(np.sqrt(np.mean((gains - gains.mean()) ** 2)))


def s11_db(port_voltage, emf=1.0):
    """Return loss at a port driven by an EMF through the reference resistance.

    The port voltage is E * Zin / (Zin + R), so S11 = 2 V / E - 1.
    """
    port_voltage = _finite("port voltage", port_voltage)
    reflection = 2 * port_voltage / emf - 1
    magnitude = np.abs(reflection)
    if np.any(magnitude == 0):
        return np.where(magnitude == 0, -np.inf, 20 * np.log10(np.maximum(magnitude, 1e-300)))
    return 20 * np.log10(magnitude)


def noise_figure_db(output_noise_v2_hz, transfer, source_ohm=50.0):
    """Noise figure referred to a 290 K source.

    output_noise_v2_hz is the output noise density with the source resistor
    noiseless; transfer is the output over the source EMF.
    """
    noise = float(_finite("output noise", output_noise_v2_hz))
    transfer = complex(_finite("transfer", transfer))
    if noise < 0:
        raise MeasureError("output noise density is negative")
    if abs(transfer) == 0 or source_ohm <= 0:
        raise MeasureError("no transfer from the source, so noise figure is undefined")
    source_noise = 4 * BOLTZMANN * T_REFERENCE * source_ohm * abs(transfer) ** 2
    return float(10 * np.log10(1 + noise / source_noise))


def _uniform(time, wave, step):
    time = _finite("time", time)
    wave = _finite("waveform", wave, time.size)
    if time.size < 16:
        raise MeasureError("the waveform has too few points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, wave)


def envelope(time, wave, band_hz, step=0.25e-12):
    """Band-limited magnitude of a transient waveform.

    band_hz is (low, high); high may be None for a plain high-pass. The wave is
    resampled on a uniform grid and filtered forward and backward. The peak of
    this magnitude over a window of a few periods is the envelope there; a
    Hilbert envelope was not used because it wraps the early kick onto the end
    of the record.
    """
    grid, uniform = _uniform(time, wave, step)
    nyquist = 0.5 / step
    low, high = band_hz
    if high is None:
        sections = signal.butter(4, low / nyquist, btype="highpass", output="sos")
    else:
        sections = signal.butter(4, [low / nyquist, high / nyquist], btype="bandpass", output="sos")
    filtered = signal.sosfiltfilt(sections, uniform - uniform[0])
    return grid, np.abs(filtered)


def window_levels(time, wave, kick, early, late, band_hz, step=0.25e-12):
    """Peak band-limited magnitude in the early and the late window after a kick."""
    grid, magnitude = envelope(time, wave, band_hz, step)
    levels = []
    for start, stop in (early, late):
        chosen = (grid >= kick + start) & (grid <= kick + stop)
        if not np.any(chosen):
            raise MeasureError(f"no samples between {start:g} s and {stop:g} s after the kick")
        levels.append(float(magnitude[chosen].max()))
    return levels


def ring_db(time, wave, kick, early=(0.1e-9, 0.3e-9), late=(1.8e-9, 2.0e-9),
            band_hz=(10e9, None), floor=1e-3, step=0.25e-12):
    """Ring-down of an output after a kick, late envelope against early envelope.

    Raises MeasureError when the early envelope is under floor: a dead chain
    gives no figure. The floor is judged after the kick's own first 0.1 ns,
    because a kick passes straight through a dead chain as a short pulse of a
    few mV.
    """
    early_level, late_level = window_levels(time, wave, kick, early, late, band_hz, step)
    if early_level < floor:
        raise MeasureError(f"early envelope {early_level:.3g} V is under the {floor:g} V floor: the chain is dead")
    return float(20 * np.log10(max(late_level, 1e-30) / early_level))


def ring_db_against(time, wave, kick, reference, early=(0.1e-9, 0.3e-9), late=(1.8e-9, 2.0e-9),
                    band_hz=(10e9, None), step=0.25e-12):
    """Late envelope of a side node against the larger of its early envelope and a reference level."""
    if reference <= 0:
        raise MeasureError("the reference level must be positive")
    early_level, late_level = window_levels(time, wave, kick, early, late, band_hz, step)
    return float(20 * np.log10(max(late_level, 1e-30) / max(early_level, reference)))


def states_in_order(measured_deg, table_deg, passed=None):
    """Steps between consecutive commands that move the way the loaded table does.

    A step counts when the measured phase moves by between 0 and 45 degrees in
    the direction of the table's own step between the same two commands. The
    step from the last command back to the first is included. With passed, a
    step counts only when both of its states passed their own checks.
    """
    measured = _finite("measured phases", measured_deg)
    table = _finite("table phases", table_deg, measured.size)
    if measured.ndim != 1 or measured.size < 2:
        raise MeasureError("phases must be a list of at least two states")
    if passed is None:
        passed = [True] * measured.size
    if len(passed) != measured.size or not all(isinstance(flag, (bool, np.bool_)) for flag in passed):
        raise MeasureError(f"passed must hold one true or false for each of the {measured.size} states")
    count = 0
    for index in range(measured.size):
        following = (index + 1) % measured.size
        intended = wrap_deg(table[following] - table[index])
        if intended == 0 or abs(intended) >= 180:
            raise MeasureError(f"the table gives no direction between states {index} and {following}")
        moved = wrap_deg(measured[following] - measured[index]) * np.sign(intended)
        if 0 < moved < 45 and passed[index] and passed[following]:
            count += 1
    return count


def tone(time, wave, freq, start, stop):
    """Complex amplitude of one tone over a window of whole periods."""
    time = _finite("time", time)
    wave = _finite("waveform", wave, time.size)
    periods = np.floor((stop - start) * freq)
    if periods < 2:
        raise MeasureError("the window holds fewer than two periods")
    stop = start + periods / freq
    grid = np.linspace(start, stop, int(periods * 64), endpoint=False)
    if grid[0] < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the record")
    samples = np.interp(grid, time, wave)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def input_p1db_dbm(input_dbm, gains_db):
    """Input power at which gain has fallen 1 dB below its small-signal value.

    The small-signal gain is that of the weakest input. Returns None when the
    gain never falls by 1 dB over the steps given.
    """
    power = _finite("input powers", input_dbm)
    gains = _finite("gains", gains_db, power.size)
    if power.size < 3 or np.any(np.diff(power) <= 0):
        raise MeasureError("input powers must rise over at least three steps")
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        return None
    index = beyond[0]
    if index == 0:
        raise MeasureError("the weakest step is already compressed")
    share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(power[index - 1] + share * (power[index] - power[index - 1]))


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time, then one wave per name.

    A header line, as wr_vecnames writes it, must name the same vectors in the
    same order.
    """
    try:
        with open(path) as source:
            lines = source.read().splitlines()
        first = lines[0].split() if lines else []
        header = bool(first) and not first[0][0].isdigit() and first[0][0] not in "+-."
        if len(lines) < 1 + header:
            raise ValueError("it holds no data")
        data = np.loadtxt(lines[1:] if header else lines, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if header:
        written = [word[2:-1] if word.lower().startswith("v(") else word for word in first[1::2]]
        if [word.lower() for word in written] != [name.lower() for name in names]:
            raise MeasureError(f"{path} holds {' '.join(written)}, not {' '.join(names)}")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, {2 * len(names)} expected")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return _finite("time", data[:, 0]), waves


def phase_rms_band_worst_deg(responses, target_deg):
    """Worst over frequency of the rms phase error over states.

    responses[state, frequency]; the common phase is removed at each frequency.
    """
    responses = _finite("responses", responses)
    if responses.ndim != 2:
        raise MeasureError("responses must be states by frequencies")
    return max(phase_rms_deg(responses[:, index], target_deg) for index in range(responses.shape[1]))


def s11_worst_db(port_voltages, emf=1.0):
    """Worst return loss over every state and frequency."""
    return float(np.max(s11_db(port_voltages, emf)))


def peak_db(freqs, response):
    """Frequency and level in dB of a response's peak, and whether it lies on an edge.

    The peak is a parabola on dB through the largest point and its two
    neighbours. When the largest point is the first or the last, that point is
    returned as it is and flagged, because the true peak lies outside the sweep.
    """
    freqs = _finite("frequencies", freqs)
    response = _finite("response", response, freqs.size)
    if freqs.ndim != 1 or freqs.size < 3:
        raise MeasureError("a peak needs at least three frequencies")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("frequencies do not increase")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("the response is zero at some frequency")
    level = 20 * np.log10(magnitude)
    top = int(np.argmax(level))
    if top in (0, freqs.size - 1):
        return float(freqs[top]), float(level[top]), True

    # fit around the largest point
    near = slice(top - 1, top + 2)
    scale = freqs[top + 1] - freqs[top - 1]
    offset = (freqs[near] - freqs[top]) / scale
    curve, slope, value = np.polyfit(offset, level[near], 2)
    if curve >= 0:
        return float(freqs[top]), float(level[top]), False
    vertex = -slope / (2 * curve)
    return float(freqs[top] + vertex * scale), float(value - slope ** 2 / (4 * curve)), False


def two_input_transfers(inputs, outputs, least_independence=0.05):
    """Transfers of a linear stage with two inputs, from two runs.

    inputs[run] is the pair (first input, second input) over frequency and
    outputs[run] the output. At each frequency out = first * a + second * b is
    solved for a and b. The runs must differ in the ratio of their inputs, so a
    determinant under least_independence of its largest possible size fails.
    """
    try:
        inputs = _finite("inputs", np.array(inputs, dtype=complex))
        outputs = _finite("outputs", np.array(outputs, dtype=complex))
    except ValueError as error:
        raise MeasureError(f"inputs and outputs must be runs over the same frequencies: {error}")
    if inputs.ndim != 3 or inputs.shape[:2] != (2, 2):
        raise MeasureError("inputs must be two runs of two inputs over frequency")
    if outputs.shape != (2, inputs.shape[2]):
        raise MeasureError("outputs must be two runs over the inputs' frequencies")
    (first_a, second_a), (first_b, second_b) = inputs
    determinant = first_a * second_b - first_b * second_a
    largest = np.abs(first_a * second_b) + np.abs(first_b * second_a)
    if np.any(np.abs(determinant) < least_independence * largest):
        raise MeasureError("the two runs do not tell the inputs apart")
    first = (outputs[0] * second_b - outputs[1] * second_a) / determinant
    second = (first_a * outputs[1] - first_b * outputs[0]) / determinant
    return first, second


def gain_change_db(response, emf=1.0):
    """Largest minus smallest gain over the points of a response."""
    gains = gain_db(response, emf)
    return float(gains.max() - gains.min())
