"""Gibrot phase, gain and noise model"""

import argparse
import os
import resource
import sys
from dataclasses import dataclass

import numpy as np

from gibrot import calibrate, measure, shifter, table, vga_fit
from gibrot.session import Session, SpiceError

FREQS = np.linspace(76e9, 84e9, 9)
CAL_FREQ = 80e9
SOURCE_OHM = 50.0
EMF = 1.0
MID = table.VARACTOR_MID
VARACTOR_CODES = tuple(range(2 ** table.VARACTOR_BITS))
CODES = table.FULL_CODE + 1
TRIM_ENDS = (0, 2 ** table.VARACTOR_BITS - 1)


class ModelError(ValueError):
    """Block data that the model cannot be built from."""


def _vector(name, values, length):
    array = np.asarray(values, dtype=complex)
    if array.shape != (length,):
        raise ModelError(f"{name} has shape {array.shape}, {length} values expected")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    if np.any(array == 0):
        raise ModelError(f"{name} holds a zero transfer")
    return array


def cross_pairs(codes=VARACTOR_CODES):
    """Varactor pairs that the calibration sweeps: each bank over codes, the other at mid code."""
    pairs = [(MID, MID)]
    pairs += [(code, MID) for code in codes if code != MID]
    pairs += [(MID, code) for code in codes if code != MID]
    return pairs


@dataclass
class FrontEnd:
    """Hybrid, trim banks and buffers: buffer output over source EMF, by varactor pair."""

    freqs: np.ndarray
    i_path: dict
    q_path: dict

    def check(self):
        if (MID, MID) not in self.i_path or set(self.i_path) != set(self.q_path):
            raise ModelError("the front end needs both paths at the mid pair and at the same pairs")
        for pair in self.i_path:
            _vector(f"I front end at {pair}", self.i_path[pair], len(self.freqs))
            _vector(f"Q front end at {pair}", self.q_path[pair], len(self.freqs))

    def pair(self, vi, vq):
        """I and Q transfers at any pair.

        Each bank loads its own hybrid port, so a pair off the swept cross is
        composed from the two sweeps: H(vi, vq) = H(vi, mid) H(mid, vq) / H(mid, mid).
        """
        if (vi, vq) in self.i_path:
            return self.i_path[vi, vq], self.q_path[vi, vq]
        if (vi, MID) not in self.i_path or (MID, vq) not in self.i_path:
            raise ModelError(f"the front end was not run at ({vi}, {MID}) and ({MID}, {vq})")
        composed = []
        for path in (self.i_path, self.q_path):
            composed.append(path[vi, MID] * path[MID, vq] / path[MID, MID])
        return tuple(composed)

    def skew_deg(self, vi, vq, index):
        """I minus Q phase less 90 degrees at the buffer outputs."""
        i_path, q_path = self.pair(vi, vq)
        return float(measure.wrap_deg(np.angle(i_path[index] / q_path[index], deg=True) - 90.0))


def trim_reach_deg(front, index):
    """How far the banks move the I to Q phase above and below the mid pair.

    Each bank turns its own path, so the extremes are the largest move of the
    I bank plus the largest move of the Q bank, in either direction.
    """
    front.check()
    i_codes = sorted(vi for vi, vq in front.i_path if vq == MID)
    q_codes = sorted(vq for vi, vq in front.i_path if vi == MID)
    if len(i_codes) < 2 or len(q_codes) < 2:
        raise ModelError("the trim needs each bank run at two codes or more")
    mid = front.skew_deg(MID, MID, index)
    i_moves = [measure.wrap_deg(front.skew_deg(code, MID, index) - mid) for code in i_codes]
    q_moves = [measure.wrap_deg(front.skew_deg(MID, code, index) - mid) for code in q_codes]
    up = float(max(i_moves) + max(q_moves))
    down = float(-(min(i_moves) + min(q_moves)))
    return up, down


def vga_transfers(full_input, outputs):
    """VGA vector of each code: its transformer secondary per volt at its input at full code.

    The VGA's input loads its buffer a little differently at each code, so the
    vector is referred to the buffer output at full code, the load that the
    front-end runs see.
    """
    full_input = np.asarray(full_input, dtype=complex)
    outputs = np.asarray(outputs, dtype=complex)
    if outputs.ndim != 2 or outputs.shape[0] != CODES or full_input.shape != outputs.shape[1:]:
        raise ModelError(f"VGA runs must be {CODES} codes by frequency, with one full-code input")
    if not (np.all(np.isfinite(full_input)) and np.all(np.isfinite(outputs))):
        raise ModelError("a VGA run holds a value that is not finite")
    if np.any(full_input == 0):
        raise ModelError("a VGA run has no drive at its input")
    return outputs / full_input[None, :]


def feedback(idle, i_step, q_step):
    """Share of each path's VGA output that shows at the other path's interpolator input.

    idle has both VGAs at code 0, i_step the I VGA alone at full code and
    q_step the Q VGA alone. Each holds the I and Q port voltages over
    frequency (input_i, input_q). A step of one path moves the other port by
    the feedback times the step.
    """
    for name, run in (("idle", idle), ("I step", i_step), ("Q step", q_step)):
        for port in ("input_i", "input_q"):
            if port not in run or not np.all(np.isfinite(run[port])):
                raise ModelError(f"the {name} run has no finite {port}")
    i_move = i_step["input_i"] - idle["input_i"]
    q_move = q_step["input_q"] - idle["input_q"]
    if np.any(i_move == 0) or np.any(q_move == 0):
        raise ModelError("a full-code step does not move its own port")
    into_i = (q_step["input_i"] - idle["input_i"]) / q_move
    into_q = (i_step["input_q"] - idle["input_q"]) / i_move
    if np.any(np.abs(into_i * into_q) >= 0.5):
        raise ModelError("the interpolator feedback is too strong to take out")
    return into_i, into_q


def separate(run, coupling):
    """Each path's own VGA output, with the other path's feedback taken out of its port."""
    into_i, into_q = coupling
    determinant = 1 - into_i * into_q
    own_i = (run["input_i"] - into_i * run["input_q"]) / determinant
    own_q = (run["input_q"] - into_q * run["input_i"]) / determinant
    return own_i, own_q


def interp_transfers(runs):
    """Output per volt of predicted VGA output, for each path and sign pair.

    runs holds (i_neg, q_neg, i_input, q_input, output), each a vector over
    frequency, where an input is the VGA output that the code vector predicts.
    The halves share the output and each feeds back into the other's input, so
    the transfer of a half depends on both signs. Each run gives one equation,
    output = T_I i_input + T_Q q_input, and each sign pair needs two runs that
    separate the halves.
    """
    if not runs:
        raise ModelError("no interpolator runs")
    width = np.asarray(runs[0][4]).shape
    if len(width) != 1:
        raise ModelError("interpolator runs must be vectors over frequency")
    groups = {}
    for i_neg, q_neg, i_input, q_input, output in runs:
        if i_neg not in (0, 1) or q_neg not in (0, 1):
            raise ModelError("a quadrant sign must be 0 or 1")
        columns = np.array([i_input, q_input], dtype=complex)
        output = np.asarray(output, dtype=complex)
        if columns.shape != (2,) + width or output.shape != width:
            raise ModelError("interpolator runs are garbled")
        if not (np.all(np.isfinite(columns)) and np.all(np.isfinite(output))):
            raise ModelError("an interpolator run holds a value that is not finite")
        groups.setdefault((i_neg, q_neg), []).append((columns, output))
    transfers = np.zeros((2, 2, 2) + width, complex)
    for i_neg in (0, 1):
        for q_neg in (0, 1):
            found = groups.get((i_neg, q_neg), [])
            if len(found) < 2:
                raise ModelError(f"signs ({i_neg}, {q_neg}) need two runs, {len(found)} given")
            for index in range(width[0]):
                system = np.array([columns[:, index] for columns, _ in found])
                right = np.array([output[index] for _, output in found])
                singular = np.linalg.svd(system, compute_uv=False)
                if singular[-1] < 1e-6 * singular[0]:
                    raise ModelError(f"the runs at signs ({i_neg}, {q_neg}) do not separate the two halves")
                transfers[:, i_neg, q_neg, index] = np.linalg.lstsq(system, right, rcond=None)[0]
    return transfers


@dataclass
class Model:
    """State output composed of the block transfers, over the frequency grid.

    output = EMF (H_I G_I[i_code] T_I[i_neg, q_neg] + H_Q G_Q[q_code] T_Q[i_neg, q_neg]),
    where H is the front end at the varactor pair, G a VGA's code vector and
    T an interpolator half.
    """

    front: FrontEnd
    vga_i: np.ndarray
    vga_q: np.ndarray
    interp: np.ndarray

    def check(self):
        self.front.check()
        width = len(self.front.freqs)
        for name, value, shape in (("I VGA", self.vga_i, (CODES, width)), ("Q VGA", self.vga_q, (CODES, width)),
                                   ("interpolator", self.interp, (2, 2, 2, width))):
            value = np.asarray(value)
            if value.shape != shape or not np.all(np.isfinite(value)):
                raise ModelError(f"the {name} transfers are garbled")
        return self

    def index(self, freq=CAL_FREQ):
        found = np.nonzero(np.isclose(self.front.freqs, freq, rtol=0, atol=1e3))[0]
        if found.size != 1:
            raise ModelError(f"{freq / 1e9:g} GHz is not on the model's grid")
        return int(found[0])

    def paths(self, row, vi, vq):
        """I and Q contributions at the output, over frequency."""
        row.check()
        front_i, front_q = self.front.pair(vi, vq)
        i_part = EMF * front_i * self.vga_i[row.i_code] * self.interp[0, row.i_neg, row.q_neg]
        q_part = EMF * front_q * self.vga_q[row.q_code] * self.interp[1, row.i_neg, row.q_neg]
        return i_part, q_part

    def response(self, row, vi, vq):
        i_part, q_part = self.paths(row, vi, vq)
        return i_part + q_part

    def output(self, row, vi, vq):
        return complex(self.response(row, vi, vq)[self.index()])


def fitted_vga(model):
    """The model with each VGA replaced by its fit of on units, off-unit leak and tank."""
    index = model.index()
    replaced = []
    for vectors in (model.vga_i, model.vga_q):
        codes = vga_fit.FITTED
        a, b, k = vga_fit.fit_full(codes, vectors[codes, index])
        column = vga_fit.model(np.arange(CODES), a, b, k)
        fitted = np.array(vectors, copy=True)
        fitted[:, index] = column
        replaced.append(fitted)
    return Model(model.front, replaced[0], replaced[1], model.interp).check()


@dataclass
class Noise:
    """Own noise of each block in V^2/Hz at its output port, source noiseless."""

    front_i: float
    front_q: float
    vga_i: float
    vga_q: float
    interp: float

    def check(self):
        for name, value in vars(self).items():
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"{name} noise {value} is not a density")
        return self


def own_noise(total, carried, floor):
    """A block's own noise at its output: what its input does not carry, less the idle floor."""
    return max(float(total) - float(carried) - float(floor), 0.0)


def block_noise(model, row, front_noise, input_noise, idle_input, idle_output):
    """Own noise of each block from densities at the block ports.

    front_noise holds the I and Q buffer outputs from the front-end runs,
    input_noise the I and Q interpolator inputs in the state row, idle_input
    and idle_output the same ports and the output with both VGAs at code 0.
    A VGA's own noise is what its input does not carry less the idle floor,
    and the interpolator's own noise is the idle output.
    """
    index = model.index()
    vga = []
    for path, vectors, code in ((0, model.vga_i, row.i_code), (1, model.vga_q, row.q_code)):
        carried = front_noise[path] * abs(vectors[code, index]) ** 2
        vga.append(own_noise(input_noise[path], carried, idle_input[path]))
    return Noise(front_noise[0], front_noise[1], vga[0], vga[1], idle_output).check()


def cascade_nf_db(model, noise, row, vi, vq):
    """Noise figure of one state by cascading each block's gain and own noise.

    Each block's noise reaches the output through the gain after it, and the
    sum is set against the source noise through the whole chain. I and Q path
    noise are taken as uncorrelated.
    """
    noise.check()
    index = model.index()
    front_i, front_q = (path[index] for path in model.front.pair(vi, vq))
    interp_i = model.interp[0, row.i_neg, row.q_neg, index]
    interp_q = model.interp[1, row.i_neg, row.q_neg, index]
    after_i = model.vga_i[row.i_code, index] * interp_i
    after_q = model.vga_q[row.q_code, index] * interp_q
    signal = front_i * after_i + front_q * after_q
    carried = (noise.front_i * abs(after_i) ** 2 + noise.front_q * abs(after_q) ** 2
               + noise.vga_i * abs(interp_i) ** 2 + noise.vga_q * abs(interp_q) ** 2 + noise.interp)
    return measure.noise_figure_db(carried, signal * EMF, SOURCE_OHM)


def phase_differences_deg(model_outputs, shifter_outputs):
    """State phase of the model less that of the transistors, each with its common phase removed."""
    targets = calibrate.TARGETS_DEG
    model_errors = measure.phase_errors_deg(model_outputs, targets)
    shifter_errors = measure.phase_errors_deg(shifter_outputs, targets)
    return measure.wrap_deg(model_errors - shifter_errors)


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def agreement(model_outputs, shifter_outputs):
    """RMS and worst state phase difference in degrees, and each state's difference."""
    differences = phase_differences_deg(model_outputs, shifter_outputs)
    return rms(differences), float(np.max(np.abs(differences))), differences


def characterise_front(front_run, pairs, freqs, log):
    """Front-end transfers at each varactor pair, from front_run(vi, vq) -> (I path, Q path)."""
    i_path, q_path = {}, {}
    center = len(freqs) // 2
    for vi, vq in pairs:
        i_path[vi, vq], q_path[vi, vq] = (np.asarray(path, dtype=complex) / EMF for path in front_run(vi, vq))
        skew = measure.wrap_deg(np.angle(i_path[vi, vq][center] / q_path[vi, vq][center], deg=True) - 90)
        log(f"front end at vi={vi} vq={vq}: skew {skew:+.2f} deg")
    front = FrontEnd(np.asarray(freqs), i_path, q_path)
    front.check()
    return front


def characterise_vga(state, log):
    """Both VGAs at each code, from state(row) at the mid varactor pair.

    Both paths run at once, so each port also carries the other path's
    feedback. One path alone at full code, then the other, gives that
    feedback, and it is taken out of every run.
    """
    full = table.FULL_CODE
    single = {codes: state(table.Row(*codes, 0, 0)) for codes in ((0, 0), (full, 0), (0, full))}
    coupling = feedback(single[0, 0], single[full, 0], single[0, full])

    outputs_i, outputs_q = [], []
    for code in range(CODES):
        if code in (0, full):
            found = single[code, 0], single[0, code]
        else:
            both = state(table.Row(code, code, 0, 0))
            found = both, both
        outputs_i.append(separate(found[0], coupling)[0])
        outputs_q.append(separate(found[1], coupling)[1])
    vga_i = vga_transfers(single[full, 0]["buffer_i"], outputs_i)
    vga_q = vga_transfers(single[0, full]["buffer_q"], outputs_q)

    center = vga_i.shape[1] // 2
    log(f"interpolator feedback into I {20 * np.log10(abs(coupling[0][center])):.1f} dB, "
        f"into Q {20 * np.log10(abs(coupling[1][center])):.1f} dB")
    for name, vectors in (("I", vga_i), ("Q", vga_q)):
        phases = np.angle(vectors[1:, center] / vectors[-1, center], deg=True)
        log(f"{name} VGA: full code {20 * np.log10(abs(vectors[-1, center])):.2f} dB, "
            f"code 0 {20 * np.log10(abs(vectors[0, center] / vectors[-1, center])):.1f} dB under it, "
            f"phase over codes 1 to 31 spans {np.ptp(phases):.1f} deg")
    return vga_i, vga_q, {"i_step": single[full, 0], "q_step": single[0, full]}


def characterise_interp(state, vga_i, vga_q, steps, log):
    """Interpolator transfers from one path at full code and the other at code 0, at every sign pair.

    steps holds the two runs at signs (0, 0) that the VGA characterisation
    made. Each path's drive is its buffer output at full code there, to which
    the VGA vectors are referred, because the signs do not reach the buffers.
    """
    full = table.FULL_CODE
    drive_i, drive_q = steps["i_step"]["buffer_i"], steps["q_step"]["buffer_q"]
    runs = []
    for i_neg in (0, 1):
        for q_neg in (0, 1):
            for name, (i_code, q_code) in (("i_step", (full, 0)), ("q_step", (0, full))):
                if (i_neg, q_neg) == (0, 0):
                    found = steps[name]
                else:
                    found = state(table.Row(i_code, q_code, i_neg, q_neg))
                runs.append((i_neg, q_neg, drive_i * vga_i[i_code], drive_q * vga_q[q_code], found["output"]))
    transfers = interp_transfers(runs)

    center = transfers.shape[-1] // 2
    for path, name in enumerate("IQ"):
        ratio = transfers[path, 1, 1, center] / transfers[path, 0, 0, center]
        log(f"{name} interpolator half: {20 * np.log10(abs(transfers[path, 0, 0, center])):.2f} dB, "
            f"both signs toggled {np.angle(ratio, deg=True):.2f} deg, {20 * np.log10(abs(ratio)):+.2f} dB")
    return transfers


# Simulation

FRONT_PORTS = tuple(port for port in table.LOGIC_PORTS if port not in ("ineg", "qneg"))
VGA_PORTS = " ".join(f"{side}{path}{bit}" for side in "sd" for path in "iq" for bit in range(table.CODE_BITS))
I_PORTS = ("xdut.int_ip", "xdut.int_in")
Q_PORTS = ("xdut.int_qp", "xdut.int_qn")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model bench: {name} is not set; run it through signoff")
    return value


def front_netlist(header, cells):
    """Hybrid, trim banks, bias and buffers into the VGA pair, connected as in the shifter."""
    lines = ["* Gibrot front-end bench",
             f".include {header}",
             f".include {cells}",
             ".options sparse noopiter",
             "vsupply vdd 0 {vdd}",
             "vlogic vddd 0 {vddd}",
             "ireference vdd iref dc 100u",
             "vsource source 0 dc 0 ac 1",
             f"rsource source rfin {SOURCE_OHM} noisy=0",
             "xhybrid rfin hyb_i hyb_q 0 hybrid",
             "xtrim_i hyb_i vi0 vi1 vi2 0 varbank",
             "xtrim_q hyb_q vq0 vq1 vq2 0 varbank",
             "xbias iref vdd 0 vb_buf vb_vga vb_int ntail bias",
             "xbuf_i hyb_i buf_i vdd vb_buf 0 buffer",
             "xbuf_q hyb_q buf_q vdd vb_buf 0 buffer",
             f"xvga buf_i buf_q vga_i vga_q dump_i dump_q {VGA_PORTS} vb_vga vdd 0 vga_pair",
             "xwire_outi vga_i vdd coil l=12p",
             "xwire_outq vga_q vdd coil l=12p",
             "xwire_dmpi dump_i vdd coil l=34p",
             "xwire_dmpq dump_q vdd coil l=34p"]
    for path in "iq":
        for bit in range(table.CODE_BITS):
            lines.append(f"xbit_{path}{bit} {path}c{bit} vddd ntail s{path}{bit} d{path}{bit} 0 bitdrv")
    # static logic through a driver's output resistance, as in the shifter bench
    for port in FRONT_PORTS:
        lines += [f"vl_{port} l_{port} 0 dc 0", f"rl_{port} l_{port} {port} {shifter.DRIVER_OHM}"]
    lines += ["vprobe probe_source 0 dc 0 ac 1",
              "rprobe probe_source probe 1k noisy=0",
              "xprobe probe 0 0 rppd w=1u l=5u",
              ".end"]
    return "\n".join(lines) + "\n"


class Runner:
    """One ngspice session that runs the block benches and counts the analyses."""

    def __init__(self, folder, log):
        self.folder, self.log = folder, log
        self.session = Session(os.path.join(folder, "ngspice.log"))
        self.vddd = float(environment("SIGNOFF_VDDD"))
        self.analyses = 0
        self.loaded = False

    def load(self, name, text, condition=None):
        """Load a deck, at the corner's supplies and temperature unless condition gives others."""
        path = os.path.join(self.folder, f"{name}.cir")
        with open(path, "w") as deck:
            deck.write(text)
        if self.loaded:
            self.session.command("destroy all")
            self.session.command("remcirc")
        self.session.load(path)
        self.loaded = True
        self.vddd = float(environment("SIGNOFF_VDDD"))
        if condition:
            vdd, self.vddd, temp = condition
            self.session.command(f"alterparam vdd={vdd}")
            self.session.command(f"alterparam vddd={self.vddd}")
            self.session.command("reset")
            self.session.command(f"option temp={temp}")

    def mark(self, text):
        self.log(f"{text}: {self.analyses} analyses, {cpu_seconds():.1f} s of CPU so far")

    def levels(self, levels):
        for port, level in levels.items():
            self.session.command(f"alter vl_{port} dc={level * self.vddd}")

    def ac(self, freqs):
        self.session.command("destroy all")
        self.session.command(f"ac lin {len(freqs)} {freqs[0]} {freqs[-1]}")
        self.analyses += 1

    def voltage(self, node, other=None):
        value = self.session.vector(node)
        return value - self.session.vector(other) if other else value

    def noise(self, node, other=None, source="vsource"):
        """Output noise density in V^2/Hz at 80 GHz."""
        output = f"v({node},{other})" if other else f"v({node})"
        self.session.command("destroy all")
        self.session.command(f"noise {output} {source} lin 1 {CAL_FREQ} {CAL_FREQ}")
        self.analyses += 1
        return float(self.session.vector("onoise_spectrum")[0] ** 2)

    def resistor_noise_ratio(self):
        """Noise of the lone rppd probe against 4kTR, which must be near 1."""
        self.session.command("destroy all")
        self.session.command("ac lin 1 1e9 1e9")
        divider = self.session.vector("probe")[0]
        density = self.noise("probe", source="vprobe")
        resistance = (divider * 1e3 / (1 - divider)).real
        kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
        return density / (4 * measure.BOLTZMANN * kelvin * resistance * abs(1 - divider) ** 2)

    def front_levels(self, vi, vq):
        levels = table.logic_levels(table.Row(table.FULL_CODE, table.FULL_CODE, 0, 0), vi, vq)
        self.levels({port: levels[port] for port in FRONT_PORTS})

    def front(self, vi, vq, freqs):
        """Buffer outputs of the front-end bench, both VGAs at full code."""
        self.front_levels(vi, vq)
        self.ac(freqs)
        return self.voltage("buf_i"), self.voltage("buf_q")

    def state(self, row, vi, vq, freqs):
        """Buffer outputs, interpolator inputs and output of the whole shifter in one state."""
        self.levels(table.logic_levels(row, vi, vq))
        self.ac(freqs)
        return {"buffer_i": self.voltage("xdut.buf_i"), "buffer_q": self.voltage("xdut.buf_q"),
                "input_i": self.voltage(*I_PORTS), "input_q": self.voltage(*Q_PORTS),
                "output": self.voltage("outp", "outn")}

    def check_resistor_noise(self):
        ratio = self.resistor_noise_ratio()
        self.log(f"rppd noise against 4kTR: {ratio:.3f}")
        if not 0.9 < ratio < 1.1:
            raise ModelError(f"rppd noise is {ratio:.3f} of 4kTR, so noise figures would be wrong")


def build_model(runner, header, cells, freqs, condition=None, noise=True):
    """The model from block runs, and the front end's own noise at the mid pair when asked."""
    center = len(freqs) // 2

    # characterise the front end over the calibration's varactor sweep
    runner.load("front", front_netlist(header, cells), condition)
    if noise:
        runner.check_resistor_noise()
    front = characterise_front(lambda vi, vq: runner.front(vi, vq, freqs), cross_pairs(), freqs, runner.log)
    up, down = trim_reach_deg(front, center)
    runner.log(f"trim {up:.2f} deg up and {down:.2f} deg down from mid code")

    # measure front-end noise at the mid pair
    front_noise = None
    if noise:
        runner.front_levels(MID, MID)
        front_noise = (runner.noise("buf_i"), runner.noise("buf_q"))
    runner.mark("front end done")

    # characterise the VGAs and the interpolator in the whole shifter
    runner.load("shifter", shifter.netlist(header, cells), condition)

    def state(row):
        return runner.state(row, MID, MID, freqs)

    vga_i, vga_q, steps = characterise_vga(state, runner.log)
    interp = characterise_interp(state, vga_i, vga_q, steps, runner.log)
    runner.mark("blocks done")
    return Model(front, vga_i, vga_q, interp).check(), front_noise


def model_figures(runner, folder, header, cells):
    freqs = FREQS
    center = len(freqs) // 2
    model, front_noise = build_model(runner, header, cells, freqs)
    up, down = trim_reach_deg(model.front, center)

    # calibrate on the model
    calibrated, _ = calibrate.calibrate(model.output, runner.log)
    vi, vq = calibrated.vi, calibrated.vq
    with open(os.path.join(folder, "table.txt"), "w") as record:
        record.write(f"vi {vi} vq {vq}\n")
        for number, row in enumerate(calibrated.rows):
            record.write(f"{number} {row.i_code} {row.q_code} {row.i_neg} {row.q_neg}\n")

    # run the calibrated states through the whole shifter
    model_band = np.array([model.response(row, vi, vq) for row in calibrated.rows])
    shifter_band = np.array([runner.state(row, vi, vq, freqs)["output"] for row in calibrated.rows])
    difference_rms, difference_max, differences = agreement(model_band[:, center], shifter_band[:, center])
    model_gains = measure.gain_db(model_band[:, center], EMF)
    shifter_gains = measure.gain_db(shifter_band[:, center], EMF)
    for number, row in enumerate(calibrated.rows):
        runner.log(f"state {number} ({row.i_code}, {row.q_code}, {row.i_neg}, {row.q_neg}): "
                   f"model less transistors {differences[number]:+.2f} deg, "
                   f"{model_gains[number] - shifter_gains[number]:+.2f} dB")
    runner.mark("states done")

    # measure noise at the highest-gain state and with both VGAs idle
    strongest = int(np.argmax(shifter_gains))
    row = calibrated.rows[strongest]
    runner.levels(table.logic_levels(row, vi, vq))
    output_noise = runner.noise("outp", "outn")
    input_noise = (runner.noise(*I_PORTS), runner.noise(*Q_PORTS))
    runner.levels(table.logic_levels(table.Row(0, 0, row.i_neg, row.q_neg), vi, vq))
    idle_output = runner.noise("outp", "outn")
    idle_input = (runner.noise(*I_PORTS), runner.noise(*Q_PORTS))
    noise = block_noise(model, row, front_noise, input_noise, idle_input, idle_output)
    runner.log(f"own noise at the block ports (V^2/Hz): front end {noise.front_i:.3g} and {noise.front_q:.3g}, "
               f"VGAs {noise.vga_i:.3g} and {noise.vga_q:.3g}, interpolator {noise.interp:.3g}")

    # report
    targets = calibrate.TARGETS_DEG
    fitted = fitted_vga(model)
    fitted_outputs = np.array([fitted.output(row, vi, vq) for row in calibrated.rows])
    figures = {
        "phase_diff_rms_deg": difference_rms,
        "phase_diff_max_deg": difference_max,
        "model_phase_rms_deg": measure.phase_rms_deg(model_band[:, center], targets),
        "shifter_phase_rms_deg": measure.phase_rms_deg(shifter_band[:, center], targets),
        "model_phase_rms_band_deg": measure.phase_rms_band_worst_deg(model_band, targets),
        "shifter_phase_rms_band_deg": measure.phase_rms_band_worst_deg(shifter_band, targets),
        "model_gain_mean_db": float(model_gains.mean()),
        "shifter_gain_mean_db": float(shifter_gains.mean()),
        "gain_diff_rms_db": rms(model_gains - shifter_gains),
        "model_nf_db": cascade_nf_db(model, noise, row, vi, vq),
        "noise_nf_db": measure.noise_figure_db(output_noise, shifter_band[strongest, center], SOURCE_OHM),
        "trim_span_deg": up + down,
        "vi": vi,
        "vq": vq,
        "fit_state_diff_rms_deg": rms(phase_differences_deg(fitted_outputs, model_band[:, center])),
    }
    model_errors = measure.phase_errors_deg(model_band[:, center], targets)
    shifter_errors = measure.phase_errors_deg(shifter_band[:, center], targets)
    for number in range(table.STATES):
        figures[f"model_phase_state{number}_deg"] = float(targets[number] + model_errors[number])
        figures[f"shifter_phase_state{number}_deg"] = float(targets[number] + shifter_errors[number])
    return figures


def trim_figures(runner, folder, header, cells):
    runner.load("front", front_netlist(header, cells))
    pairs = [(MID, MID)] + [(code, MID) for code in TRIM_ENDS] + [(MID, code) for code in TRIM_ENDS]
    freqs = np.array([CAL_FREQ])
    front = characterise_front(lambda vi, vq: runner.front(vi, vq, freqs), pairs, freqs, runner.log)
    up, down = trim_reach_deg(front, 0)
    return {"trim_span_deg": up + down, "trim_up_deg": up, "trim_down_deg": down,
            "skew_mid_deg": front.skew_deg(MID, MID, 0)}


FINE_FREQS = np.linspace(76e9, 84e9, 33)
PARTS = 1000
PARTS_SEED = 20


def conditions():
    corner = tuple(float(environment(name)) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP"))
    return corner, (shifter.CAL_VDD, shifter.CAL_VDDD, shifter.CAL_TEMP)


def band_figures(runner, folder, header, cells):
    """Calibrate the model at 27 C and 1.8 V, then sweep the sixteen states over the band at the corner."""
    freqs = FINE_FREQS
    corner, calibration = conditions()

    # calibrate on the model at the calibration conditions
    calibration_model, _ = build_model(runner, header, cells, freqs, calibration, noise=False)
    calibrated, _ = calibrate.calibrate(calibration_model.output, runner.log)

    # sweep the states at the corner
    model = calibration_model
    if not np.allclose(corner, calibration):
        model, _ = build_model(runner, header, cells, freqs, noise=False)
    responses = np.array([model.response(row, calibrated.vi, calibrated.vq) for row in calibrated.rows])
    targets = calibrate.TARGETS_DEG
    lines = [f"Corner {environment('SIGNOFF_CORNER')} ({environment('SIGNOFF_PROCESS')}, {corner[0]:g} V, "
             f"{corner[2]:g} C), calibrated at {calibration[0]:g} V and {calibration[2]:g} C with "
             f"vi={calibrated.vi} and vq={calibrated.vq}.", "",
             "| frequency (GHz) | phase rms (deg) | gain rms (dB) | mean gain (dB) |", "|---|---|---|---|"]
    phase, gain, mean = [], [], []
    for index, freq in enumerate(freqs):
        phase.append(measure.phase_rms_deg(responses[:, index], targets))
        gain.append(measure.gain_rms_db(responses[:, index], EMF))
        mean.append(float(measure.gain_db(responses[:, index], EMF).mean()))
        lines.append(f"| {freq / 1e9:.2f} | {phase[-1]:.2f} | {gain[-1]:.3f} | {mean[-1]:.2f} |")
    with open(os.path.join(folder, "band.txt"), "w") as record:
        record.write("\n".join(lines) + "\n")
    return {"phase_rms_band_deg": max(phase), "gain_rms_band_db": max(gain), "gain_mean_low_db": min(mean),
            "vi": calibrated.vi, "vq": calibrated.vq}


PARAMETERS = "model_parameters.npz"


def save_parameters(model, path):
    """The model's block transfers at 80 GHz, in a form that parts can be drawn from."""
    index = model.index()
    pairs = sorted(model.front.i_path)
    np.savez(path, pairs=np.array(pairs),
             front_i=np.array([model.front.i_path[pair][index] for pair in pairs]),
             front_q=np.array([model.front.q_path[pair][index] for pair in pairs]),
             vga_i=model.vga_i[:, index], vga_q=model.vga_q[:, index], interp=model.interp[..., index])


def load_parameters(path):
    try:
        with np.load(path) as data:
            found = {name: data[name] for name in ("pairs", "front_i", "front_q", "vga_i", "vga_q", "interp")}
    except (OSError, KeyError, ValueError) as error:
        raise ModelError(f"cannot read model parameters from {path}: {error}")
    return found


def part_model(parameters):
    pairs = [tuple(int(code) for code in pair) for pair in parameters["pairs"]]
    front = FrontEnd(np.array([CAL_FREQ]), {pair: parameters["front_i"][k:k + 1] for k, pair in enumerate(pairs)},
                     {pair: parameters["front_q"][k:k + 1] for k, pair in enumerate(pairs)})
    return Model(front, parameters["vga_i"][:, None], parameters["vga_q"][:, None],
                 parameters["interp"][..., None]).check()


def draw_parts(samples, count, seed):
    """Parts drawn from the spread of the samples' parameters.

    Each part is the samples' mean plus a normal combination of their
    deviations, scaled so that the draws keep the samples' covariance.
    """
    if len(samples) < 3:
        raise ModelError("a spread needs three samples or more")
    names = ("front_i", "front_q", "vga_i", "vga_q", "interp")
    for sample in samples[1:]:
        if not np.array_equal(sample["pairs"], samples[0]["pairs"]) or any(
                sample[name].shape != samples[0][name].shape for name in names):
            raise ModelError("the samples do not hold the same parameters")
    generator = np.random.default_rng(seed)
    mean = {name: np.mean([sample[name] for sample in samples], axis=0) for name in names}
    deviations = {name: np.array([sample[name] - mean[name] for sample in samples]) for name in names}
    for _ in range(count):
        weights = generator.standard_normal(len(samples)) / np.sqrt(len(samples) - 1)
        part = {"pairs": samples[0]["pairs"]}
        for name in names:
            part[name] = mean[name] + np.tensordot(weights, deviations[name], axes=1)
        yield part


def parts_figures(runner, folder, header, cells):
    """The model at 80 GHz for one mismatch sample, saved for the mismatch estimate."""
    freqs = np.array([CAL_FREQ])
    model, _ = build_model(runner, header, cells, freqs, noise=False)
    save_parameters(model, os.path.join(folder, PARAMETERS))
    calibrated, outputs = calibrate.calibrate(model.output, runner.log)
    return {"skew_mid_deg": model.front.skew_deg(MID, MID, 0), "vi": calibrated.vi, "vq": calibrated.vq,
            "phase_rms_deg": measure.phase_rms_deg(outputs, calibrate.TARGETS_DEG)}


def mismatch_estimate(paths, count=PARTS, seed=PARTS_SEED, log=print):
    """Calibrated phase and gain error of parts drawn from the model's spread over samples."""
    samples = [load_parameters(path) for path in paths]
    results = []
    for number, part in enumerate(draw_parts(samples, count, seed)):
        model = part_model(part)
        calibrated, outputs = calibrate.calibrate(model.output, log=lambda text: None)
        skew = calibrate.choose_varactors(
            [np.angle(model.output(table.Row(table.FULL_CODE, 0, 0, 0), code, MID), deg=True)
             for code in VARACTOR_CODES],
            [np.angle(model.output(table.Row(0, table.FULL_CODE, 0, 0), MID, code), deg=True)
             for code in VARACTOR_CODES])[2]
        results.append((measure.phase_rms_deg(outputs, calibrate.TARGETS_DEG), measure.gain_rms_db(outputs, EMF),
                        calibrated.vq - calibrated.vi, skew))
        if (number + 1) % 100 == 0:
            log(f"mismatch estimate: {number + 1} of {count} parts calibrated")
    return np.array(results)


def mismatch_report(paths, output, note, expected):
    results = mismatch_estimate(paths)
    phase, gain, steps, skew = results.T
    missing = ""
    if len(paths) < expected:
        missing = (f" The other {expected - len(paths)} of the {expected} samples failed to run, and the"
                   f" estimate stands on the samples that ran.")
    lines = ["# Model mismatch estimate", "", note, "",
             f"{len(results)} parts drawn from the spread of {len(paths)} fixed-seed mismatch samples of the model "
             f"at tt, each calibrated on its own model at 80 GHz.{missing}", "",
             "| figure | median | 99th percentile | worst |", "|---|---|---|---|"]
    for name, values in (("phase rms after calibration (deg)", phase), ("gain rms after calibration (dB)", gain),
                         ("skew left by the varactor pair (deg)", np.abs(skew))):
        lines.append(f"| {name} | {np.median(values):.3f} | {np.percentile(values, 99):.3f} | {values.max():.3f} |")
    lines += ["", f"Parts over the specification's 2 degrees: {int(np.sum(phase > 2))}. "
                  f"Over the 1 degree stretch: {int(np.sum(phase > 1))}.", "",
              "| Q less I varactor code | parts |", "|---|---|"]
    for difference in range(-7, 8):
        found = int(np.sum(steps == difference))
        if found:
            lines.append(f"| {difference:+d} | {found} |")
    with open(output, "w") as record:
        record.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gibrot.model")
    parser.add_argument("part", nargs="?", choices=("model", "trim", "band", "parts", "mismatch"), default="model")
    parser.add_argument("--output", help="mismatch: the record to write")
    parser.add_argument("--note", default="", help="mismatch: the record's first line")
    parser.add_argument("--expected", type=int, default=0, help="mismatch: how many samples were run")
    parser.add_argument("samples", nargs="*", help=f"mismatch: each sample's {PARAMETERS}")
    arguments = parser.parse_intermixed_args()
    part = arguments.part

    if part == "mismatch":
        if not arguments.output or not arguments.samples:
            raise SystemExit("mismatch estimate: give --output and the samples' parameter files")
        try:
            mismatch_report(arguments.samples, arguments.output, arguments.note, arguments.expected)
        except (ModelError, measure.MeasureError, calibrate.CalibrationError) as error:
            raise SystemExit(f"mismatch estimate: {error}")
        return

    folder = environment("SIGNOFF_DIR")
    header, cells = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

    def log(text):
        print(text, file=sys.stderr, flush=True)

    benches = {"model": model_figures, "trim": trim_figures, "band": band_figures, "parts": parts_figures}
    try:
        runner = Runner(folder, log)
        figures = benches[part](runner, folder, header, cells)
    except (SpiceError, ModelError, measure.MeasureError, calibrate.CalibrationError, vga_fit.FitError) as error:
        raise SystemExit(f"{part} bench: {error}")
    figures["analyses"] = runner.analyses
    figures["cpu_s"] = cpu_seconds()
    log(f"{runner.analyses} analyses, {figures['cpu_s']:.1f} s of CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
