"""Gibrot compression model"""

import argparse
import os
import sys

import numpy as np

from gibrot import calibrate, measure, model, shifter, table, vga_fit
from gibrot.session import SpiceError

TONE_HZ = 80e9
SOURCE_OHM = 50.0
LEVELS_DBM = np.arange(-30.0, 7.0, 3.0)
STEP_S = 0.2e-9
FIRST_STEP_S = 0.4e-9
RECORD = "compression.txt"
SOURCE_LINE = "vsource source 0 dc 0 ac 1"


def emf(level_dbm):
    """EMF of a source that gives level_dbm into a matched load."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (np.asarray(level_dbm, dtype=float) / 10))


def output_level_dbm(amplitude):
    """Power that a differential amplitude would deliver into 50 ohm.

    A state of 0 dB gain gives exactly the input level, so an input-referred
    point is this level less the state's gain.
    """
    return 10 * np.log10(np.square(np.abs(amplitude)) / (2 * SOURCE_OHM) / 1e-3)


def step_ends(count=len(LEVELS_DBM)):
    # Hold the first level twice as long, because the tanks settle more slowly
    # from rest than after a 3 dB step, and the first step is the small-signal reference.
    return FIRST_STEP_S + STEP_S * np.arange(count)


def stepped_source(levels=LEVELS_DBM):
    """The 80 GHz source that replaces the AC source of a model deck."""
    points = ["0, 0"]
    start = 0.0
    for level, end in zip(levels, step_ends(len(levels))):
        points.append(f"{start + 1e-12:.4e}, {emf(level):.6g}, {end:.4e}, {emf(level):.6g}")
        start = end
    body = ",\n+ ".join(points)
    return f"bsource source 0 v = pwl(time,\n+ {body}\n+ ) * sin(2 * pi * {TONE_HZ:g} * time)"


def with_stepped_source(deck):
    if deck.count(SOURCE_LINE) != 1:
        raise model.ModelError("the deck has no single AC source to replace with the stepped tone")
    return deck.replace(SOURCE_LINE, stepped_source())


def step_amplitudes(time, wave, count=len(LEVELS_DBM)):
    """Tone amplitude over the last half of each step, after it has settled."""
    ends = step_ends(count)
    return np.array([abs(measure.tone(time, wave, TONE_HZ, end - STEP_S / 2, end)) for end in ends])


def _levels_and_amplitudes(levels_dbm, amplitudes, name):
    levels = np.asarray(levels_dbm, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if levels.ndim != 1 or amplitudes.shape != levels.shape:
        raise model.ModelError(f"{name}: {amplitudes.shape} amplitudes for {levels.shape} levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(amplitudes))) or np.any(amplitudes <= 0):
        raise model.ModelError(f"{name}: the amplitudes must be finite and positive")
    return levels, amplitudes


def compression_point(levels_dbm, amplitudes, name):
    """Input level at 1 dB compression and whether the steps reached it.

    When the gain never falls by 1 dB, the highest level is returned as a
    lower bound.
    """
    levels, amplitudes = _levels_and_amplitudes(levels_dbm, amplitudes, name)
    gains = 20 * np.log10(amplitudes / emf(levels))
    try:
        point = measure.input_p1db_dbm(levels, gains)
    except measure.MeasureError as error:
        raise model.ModelError(f"{name}: {error}")
    if point is None:
        return float(levels[-1]), False
    return point, True


def front_point(levels_dbm, i_amplitudes, q_amplitudes):
    """Front end and VGA input devices: the worse of the two paths."""
    i_point = compression_point(levels_dbm, i_amplitudes, "I front end")
    q_point = compression_point(levels_dbm, q_amplitudes, "Q front end")
    return min(i_point, q_point, key=lambda point: point[0]), i_point, q_point


def front_shape(levels_dbm, i_amplitudes, q_amplitudes):
    """Each step's front-end output relative to its small-signal gain, averaged over the paths."""
    shapes = []
    for amplitudes in (i_amplitudes, q_amplitudes):
        levels, amplitudes = _levels_and_amplitudes(levels_dbm, amplitudes, "front end")
        gains = amplitudes / emf(levels)
        shapes.append(gains / gains[0])
    return (shapes[0] + shapes[1]) / 2


def back_point(levels_dbm, output_amplitudes, shape):
    """Back part's 1 dB point, referred to the output of a linear chain.

    Its drive at each step is what the front end delivers, the small-signal
    output scaled by the input and by the front end's own compression, so the
    front end's share is divided out. The point is that drive's output level.
    """
    levels, output = _levels_and_amplitudes(levels_dbm, output_amplitudes, "back part")
    shape = np.asarray(shape, dtype=float)
    if shape.shape != levels.shape or not np.all(np.isfinite(shape)) or np.any(shape <= 0):
        raise model.ModelError("back part: the front end's compression shape is garbled")
    drive = output[0] * emf(levels) / emf(levels[0]) * shape
    drive_dbm = output_level_dbm(drive)
    gains = 20 * np.log10(output / drive)
    try:
        point = measure.input_p1db_dbm(drive_dbm, gains)
    except measure.MeasureError as error:
        raise model.ModelError(f"back part: {error}")
    if point is None:
        return float(drive_dbm[-1]), False
    return point, True


def cascade_p1db_dbm(front_dbm, back_dbm, gain_db):
    """Input 1 dB compression of a state: 1/P = 1/P_front + G(state)/P_back, in linear power.

    P_front is referred to the input and P_back to the output, and G is the
    state's linear gain.
    """
    p_front, p_back, gain = (10 ** (np.asarray(value, dtype=float) / 10) for value in (front_dbm, back_dbm, gain_db))
    if not (np.all(np.isfinite(p_front)) and np.all(np.isfinite(p_back)) and np.all(np.isfinite(gain))):
        raise model.ModelError("a compression parameter or gain is not finite")
    return 10 * np.log10(1 / (1 / p_front + gain / p_back))


def highest_gain(gains_db):
    gains = np.asarray(gains_db, dtype=float)
    if gains.ndim != 1 or gains.size == 0 or not np.all(np.isfinite(gains)):
        raise model.ModelError("the state gains are garbled")
    return int(np.argmax(gains))


# Simulation

def tran(runner, nodes):
    """One stepped-tone transient, keeping only the nodes asked for."""
    runner.session.command("save " + " ".join(nodes))
    runner.session.command("destroy all")
    stop = step_ends()[-1]
    runner.session.command(f"tran 0.5p {stop:.4e} 0 0.5p")
    runner.analyses += 1
    time = runner.session.vector("time")
    return time, {node: runner.session.vector(node) for node in nodes}


def model_compression(runner, folder, header, cells):
    full, mid = table.FULL_CODE, table.VARACTOR_MID

    # build and calibrate the linear model at 80 GHz
    linear, _ = model.build_model(runner, header, cells, np.array([model.CAL_FREQ]), noise=False)
    calibrated, outputs = calibrate.calibrate(linear.output, runner.log)
    gains = measure.gain_db(outputs, model.EMF)
    bench_row = table.Row(full, full, 0, 0)
    bench_gain = float(measure.gain_db([linear.output(bench_row, mid, mid)], model.EMF)[0])
    runner.mark("linear model done")

    # The front end and the VGA input devices see the buffer swing at every code,
    # and the VGA collectors, interpolator and output swing with the state's gain.
    runner.load("front_tone", with_stepped_source(model.front_netlist(header, cells)))
    runner.front_levels(mid, mid)
    time, waves = tran(runner, ["vga_i", "vga_q"])
    i_amplitudes, q_amplitudes = (step_amplitudes(time, waves[node]) for node in ("vga_i", "vga_q"))
    front, i_point, q_point = front_point(LEVELS_DBM, i_amplitudes, q_amplitudes)
    expansion = 20 * np.log10(front_shape(LEVELS_DBM, i_amplitudes, q_amplitudes).max())
    runner.mark("front end tone done")

    # drive the back part from the whole shifter in the compression bench's state
    runner.load("shifter_tone", with_stepped_source(shifter.netlist(header, cells)))
    runner.levels(table.logic_levels(bench_row, mid, mid))
    time, waves = tran(runner, ["outp", "outn"])
    output = step_amplitudes(time, waves["outp"] - waves["outn"])
    back = back_point(LEVELS_DBM, output, front_shape(LEVELS_DBM, i_amplitudes, q_amplitudes))
    runner.mark("shifter tone done")

    for level, i_value, q_value, out_value in zip(LEVELS_DBM, i_amplitudes, q_amplitudes, output):
        runner.log(f"{level:+.0f} dBm: VGA wires {20 * np.log10(i_value / emf(level)):.2f} and "
                   f"{20 * np.log10(q_value / emf(level)):.2f} dB, output {20 * np.log10(out_value / emf(level)):.2f} dB")

    # cascade every state
    points = cascade_p1db_dbm(front[0], back[0], gains)
    strongest = highest_gain(gains)
    bench_point = float(cascade_p1db_dbm(front[0], back[0], bench_gain))
    lines = [f"front {front[0]:.3f} {int(front[1])} {i_point[0]:.3f} {q_point[0]:.3f} {expansion:.3f}",
             f"back {back[0]:.3f} {int(back[1])}",
             f"varactors {calibrated.vi} {calibrated.vq}",
             f"bench {bench_gain:.3f} {bench_point:.3f}"]
    for number, (row, gain, point) in enumerate(zip(calibrated.rows, gains, points)):
        lines.append(f"state {number} {row.i_code} {row.q_code} {row.i_neg} {row.q_neg} {gain:.3f} {point:.3f}")
    with open(os.path.join(folder, RECORD), "w") as record:
        record.write("\n".join(lines) + "\n")
    return {"front_p1db_dbm": front[0], "back_p1db_dbm": back[0], "strongest_p1db_dbm": float(points[strongest]),
            "worst_p1db_dbm": float(points.min()), "bench_state_p1db_dbm": bench_point}


# Record

def read_model_record(path):
    """Parameters and state rows written by the model's compression bench."""
    try:
        with open(path) as source:
            lines = [line.split() for line in source if line.strip()]
        found = {"states": []}
        for words in lines:
            if words[0] == "state":
                number, i_code, q_code, i_neg, q_neg = (int(word) for word in words[1:6])
                found["states"].append((number, table.Row(i_code, q_code, i_neg, q_neg),
                                        float(words[6]), float(words[7])))
            elif words[0] in ("front", "back", "varactors", "bench"):
                found[words[0]] = [float(word) for word in words[1:]]
            else:
                raise ValueError(f"unknown line '{' '.join(words)}'")
        shapes = {"front": 5, "back": 2, "varactors": 2, "bench": 2}
        for name, length in shapes.items():
            if len(found.get(name, ())) != length:
                raise ValueError(f"no complete {name} line")
    except (OSError, ValueError, IndexError) as error:
        raise model.ModelError(f"cannot read {path}: {error}")
    numbers = [state[0] for state in found["states"]]
    if numbers != list(range(table.STATES)):
        raise model.ModelError(f"{path} holds states {numbers}, not 0 to {table.STATES - 1}")
    values = [value for state in found["states"] for value in state[2:]]
    values += [value for name in shapes for value in found[name]]
    if not np.all(np.isfinite(values)):
        raise model.ModelError(f"{path} holds a value that is not finite")
    return found


def read_bench_figure(path):
    """ip1db_dbm as the transistor compression bench printed it."""
    try:
        with open(path) as source:
            found = [line.split("=")[1] for line in source if line.strip().startswith("ip1db_dbm =")]
        if len(found) != 1:
            raise ValueError(f"{len(found)} ip1db_dbm lines")
        figure = float(found[0])
    except (OSError, ValueError) as error:
        raise model.ModelError(f"cannot read the transistor figure from {path}: {error}")
    if not np.isfinite(figure):
        raise model.ModelError(f"{path} gives a figure that is not finite")
    return figure


def record_lines(found, bench_figure, note):
    front, front_reached, i_point, q_point, expansion = found["front"]
    back, back_reached = found["back"]
    bench_gain, bench_point = found["bench"]
    gains = [state[2] for state in found["states"]]
    strongest = found["states"][highest_gain(gains)]
    bound = {True: "", False: " (not reached over the steps, so a lower bound)"}
    lines = ["# Model input 1 dB compression", "", note, "",
             "The model puts the chain's compression in two parts. The front end and the VGA input devices see the "
             "buffer swing whatever the code, so their point is fixed at the input. The VGA collectors, the "
             "interpolator and the output transformer into the mixer transconductor swing with the state's gain, so "
             "their point is fixed at the output. Each state's point follows from the cascade", "",
             "1/P = 1/P_front + G/P_back", "",
             "in linear power, where G is the state's linear gain at 80 GHz from the model. Both parameters come from "
             "80 GHz tones stepped by 3 dB at tt: the front end with its bias cell, bit drivers and VGA pair, and the "
             "whole shifter into the mixer transconductor in the compression bench's state (both VGAs at code 31, "
             "signs 0, varactors at mid code), with the front end's own compression divided out. vga_pair and interp "
             "are simulated from their extracted layouts.", "",
             "| parameter | value (dBm) |", "|---|---|",
             f"| P_front, input-referred, worse path{bound[bool(front_reached)]} | {front:.2f} |",
             f"| P_front of the I and Q paths | {i_point:.2f} and {q_point:.2f} |",
             f"| P_back, output level into 50 ohm{bound[bool(back_reached)]} | {back:.2f} |", "",
             f"The states below are those of the table calibrated on the model at 80 GHz "
             f"(vi={int(found['varactors'][0])}, vq={int(found['varactors'][1])}).", "",
             "| state | I code | Q code | I sign | Q sign | gain (dB) | input P1dB (dBm) |",
             "|---|---|---|---|---|---|---|"]
    for number, row, gain, point in found["states"]:
        lines.append(f"| {number} | {row.i_code} | {row.q_code} | {row.i_neg} | {row.q_neg} | {gain:.2f} | {point:.2f} |")
    points = [state[3] for state in found["states"]]
    lines += ["", f"The highest-gain state (state {strongest[0]}, {strongest[2]:.2f} dB) compresses at "
                  f"{strongest[3]:.2f} dBm, and the lowest point over the states is {min(points):.2f} dBm, against "
                  f"the specification's -15 dBm at typical.", "",
              "| input P1dB in the compression bench's state | dBm |", "|---|---|",
              f"| model ({bench_gain:.2f} dB gain) | {bench_point:.2f} |"]
    if bench_figure is None:
        lines += ["| transistor compression bench | the run failed, so no comparison is made |"]
    else:
        lines += [f"| transistor compression bench | {bench_figure:.2f} |",
                  f"| model less transistors | {bench_point - bench_figure:+.2f} dB |", "",
                  "Note that P_back is taken from the whole shifter in this very state, so the comparison checks the "
                  "split and the cascade form, and is no independent prediction of the transistor figure."]
    if expansion > 0.1:
        lines += ["", f"Note that the front end's gain rises by up to {expansion:.2f} dB with drive before it falls, "
                      "because the VGA input devices run from a fixed base voltage and their mean current grows with "
                      "the swing. That expansion offsets part of the back part's compression in the whole chain, and "
                      "a cascade of compression points cannot hold it, so every figure above is conservative."]
    return lines


def write_record(model_path, bench_path, output, note):
    """Write the record, failures included, and return the failures."""
    failures = []
    try:
        bench_figure = read_bench_figure(bench_path)
    except model.ModelError as error:
        failures.append(str(error))
        bench_figure = None
    try:
        lines = record_lines(read_model_record(model_path), bench_figure, note)
    except model.ModelError as error:
        failures.append(str(error))
        lines = ["# Model input 1 dB compression", "", note, "",
                 f"The model's compression run failed, so no state has a figure: {error}."]
    with open(output, "w") as record:
        record.write("\n".join(lines) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gibrot.linearity")
    parser.add_argument("part", choices=("bench", "record"))
    parser.add_argument("--model", help="record: the model bench's compression.txt")
    parser.add_argument("--bench", help="record: the transistor compression bench's post.log")
    parser.add_argument("--output", help="record: the record to write")
    parser.add_argument("--note", default="", help="record: the record's first line")
    arguments = parser.parse_args()

    if arguments.part == "record":
        if not (arguments.model and arguments.bench and arguments.output):
            raise SystemExit("compression record: give --model, --bench and --output")
        failures = write_record(arguments.model, arguments.bench, arguments.output, arguments.note)
        print(f"compression record: wrote {arguments.output}")
        if failures:
            raise SystemExit("compression record: " + "; ".join(failures))
        return

    folder = model.environment("SIGNOFF_DIR")
    header, cells = model.environment("SIGNOFF_HEADER"), model.environment("SIGNOFF_NETLIST")

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        runner = model.Runner(folder, log)
        figures = model_compression(runner, folder, header, cells)
    except (SpiceError, model.ModelError, measure.MeasureError, calibrate.CalibrationError,
            vga_fit.FitError) as error:
        raise SystemExit(f"compression bench: {error}")
    figures["analyses"] = runner.analyses
    figures["cpu_s"] = model.cpu_seconds()
    log(f"{runner.analyses} analyses, {figures['cpu_s']:.1f} s of CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
