"""Gibrot shifter bench"""

import os
import sys
import time

import numpy as np

from gibrot import breakdown, calibrate, measure, table
from gibrot.session import Session, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CAL_FREQ = 80e9
BAND = np.arange(76e9, 84.5e9, 1e9)
WIDE = np.arange(60e9, 100.25e9, 0.5e9)
BAND_GAIN_POINTS = (76e9, 80e9, 84e9)
CAL_VDD, CAL_VDDD, CAL_TEMP = 1.8, 1.2, 27.0
SOURCE_OHM = 50.0
DRIVER_OHM = 1e3

# operating point ladders
# Fixed gmin stepping in ten decades can need fewer iterations than the dynamic
# stepping, but it does not converge at every corner. Both are tried on the
# first analysis of a run, and the fixed one is kept only where it converges to
# the same output in fewer iterations.
FIXED_LADDER = "optran 0 10 0 0 1n 0"
DYNAMIC_LADDER = "optran 0 1 1 100n 10u 0"
SAME_OUTPUT = 1e-5


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"shifter bench: {name} is not set; run it through signoff")
    return value


def netlist(header, cells, blocking=False):
    """The whole shifter between a 50 ohm port and the mixer transconductor."""
    lines = ["* Gibrot shifter bench",
             f".include {header}",
             f".include {cells}",
             f".include {os.path.join(ROOT, 'cells', 'shifter.sp')}",
             # Newton from the zero start never converges on this circuit, so go
             # straight to gmin stepping; the solution is the same, in a third of the time.
             ".options sparse noopiter",
             "vsupply vdd 0 {vdd}",
             "vlogic vddd 0 {vddd}",
             "vload vcc 0 {vdd}",
             "ireference vdd iref dc 100u",
             "vsource source 0 dc 0 ac 1",
             f"rsource source port {SOURCE_OHM} noisy=0"]
    if blocking:
        lines += ["cblock port rfin 10p"]
    else:
        lines += ["rport port rfin 1m noisy=0"]
    ports = " ".join(table.LOGIC_PORTS)
    lines += [f"xdut rfin outp outn outct vdd vddd iref 0 {ports} shifter",
              "xload outp outn outct vcc 0 mixer_gm"]
    # Drive each logic input through a driver's output resistance. The inputs
    # are static in every AC analysis and the bit drivers' gates draw no DC
    # current, so a kit buffer here would set the same levels, but its four
    # PSP devices per input took 60% of each operating point's time.
    for port in table.LOGIC_PORTS:
        lines += [f"vl_{port} l_{port} 0 dc 0", f"rl_{port} l_{port} {port} {DRIVER_OHM}"]
    # resistor noise probe
    lines += ["vprobe probe_source 0 dc 0 ac 1",
              "rprobe probe_source probe 1k noisy=0",
              "xprobe probe 0 0 rppd w=1u l=5u",
              ".end"]
    return "\n".join(lines) + "\n"


class Bench:
    """The shifter loaded in one ngspice session, set up state by state."""

    def __init__(self, folder, blocking=False):
        path = os.path.join(folder, "shifter_bench.cir")
        with open(path, "w") as deck:
            deck.write(netlist(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), blocking))
        self.session = Session(os.path.join(folder, "ngspice.log"))
        self.session.load(path)
        self.vddd = float(environment("SIGNOFF_VDDD"))
        self.runs = 0
        self.ladder = None
        self.fallbacks = 0

    def condition(self, vdd, vddd, temp):
        """Supplies and temperature; reset keeps the sample's mismatch draw."""
        self.vddd = vddd
        self.session.command(f"alterparam vdd={vdd}")
        self.session.command(f"alterparam vddd={vddd}")
        self.session.command("reset")
        self.session.command(f"option temp={temp}")

    def state(self, row, vi, vq):
        for port, level in table.logic_levels(row, vi, vq).items():
            self.session.command(f"alter vl_{port} dc={level * self.vddd}")

    def analyse(self, command):
        """One analysis, on the cheaper operating point ladder where it holds."""
        if self.ladder is None:
            self.ladder = self.choose_ladder(command)
        self.session.command(self.ladder)
        try:
            self.session.command(command)
        except SpiceError:
            if self.ladder == DYNAMIC_LADDER:
                raise

            # fall back for the rest of the run
            self.fallbacks += 1
            self.ladder = DYNAMIC_LADDER
            self.session.command(self.ladder)
            self.session.command(command)

    def choose_ladder(self, command):
        """The fixed ladder where it agrees with the dynamic one and is cheaper."""
        self.session.command(DYNAMIC_LADDER)
        start = self.iterations()
        self.session.command(command)
        dynamic_cost = self.iterations() - start
        reference = self.session.vector("outp") - self.session.vector("outn")

        self.session.command(FIXED_LADDER)
        start = self.iterations()
        try:
            self.session.command(command)
        except SpiceError:
            return DYNAMIC_LADDER
        fixed_cost = self.iterations() - start
        output = self.session.vector("outp") - self.session.vector("outn")
        if np.max(np.abs(output - reference)) > SAME_OUTPUT * np.max(np.abs(reference)):
            return DYNAMIC_LADDER
        return FIXED_LADDER if fixed_cost < dynamic_cost else DYNAMIC_LADDER

    def iterations(self):
        """Newton iterations of this session so far."""
        self.session.command("rusage totiter")
        for line in reversed(self.session.lines):
            if line.strip().startswith("Total iterations"):
                return int(line.split("=")[1])
        raise SpiceError("ngspice printed no iteration count")

    def ac(self, row, vi, vq, freqs):
        self.state(row, vi, vq)
        self.session.command("destroy all")
        if len(freqs) == 1:
            self.analyse(f"ac lin 1 {freqs[0]} {freqs[0]}")
        else:
            self.analyse(f"ac lin {len(freqs)} {freqs[0]} {freqs[-1]}")
        self.runs += 1
        output = self.session.vector("outp") - self.session.vector("outn")
        return output, self.session.vector("port")

    def wide(self, row, vi, vq, nodes):
        """Voltages of the named nodes over the wide sweep."""
        self.state(row, vi, vq)
        self.session.command("destroy all")
        self.analyse(f"ac lin {len(WIDE)} {WIDE[0]} {WIDE[-1]}")
        self.runs += 1
        if not np.allclose(self.session.vector("frequency").real, WIDE, rtol=1e-9):
            raise SpiceError("the wide sweep ran on other frequencies than asked")
        voltages = {node: self.session.vector(node) for node in nodes}
        for node, values in voltages.items():
            if values.size != len(WIDE):
                raise SpiceError(f"{node} has {values.size} points for {len(WIDE)} frequencies")
        return voltages

    def output(self, row, vi, vq):
        return self.ac(row, vi, vq, [CAL_FREQ])[0][0]

    def noise_figures(self, row, vi, vq, freqs=BAND):
        """Noise figure of one state at each frequency of the band."""
        output, _ = self.ac(row, vi, vq, freqs)
        self.analyse(f"noise v(outp,outn) vsource lin {len(freqs)} {freqs[0]} {freqs[-1]}")
        # Step back from the integrated noise to the spectrum. A single frequency
        # gets no integrated noise plot, so the spectrum is then the current one.
        if len(freqs) > 1:
            self.session.command("setplot previous")
        density = self.session.vector("onoise_spectrum") ** 2
        if len(density) != len(freqs):
            raise SpiceError(f"noise gave {len(density)} points for {len(freqs)} frequencies")
        return np.array([measure.noise_figure_db(density[k], output[k], SOURCE_OHM) for k in range(len(freqs))])

    def noise_figure(self, row, vi, vq):
        return float(self.noise_figures(row, vi, vq, [CAL_FREQ])[0])

    def noise_shares(self, row, vi, vq, freq, connections):
        """Each block's share of the output noise of one state at one frequency."""
        self.state(row, vi, vq)
        self.session.command("destroy all")
        # One point per summary keeps each device's output noise in the plot.
        self.analyse(f"noise v(outp,outn) vsource lin 1 {freq} {freq} 1")
        self.runs += 1
        return breakdown.measure(self.session, connections)

    def resistor_noise_ratio(self):
        """Noise of a lone 1 kohm-class rppd against 4kTR, which must be near 1."""
        self.session.command("destroy all")
        self.session.command("ac lin 1 1e9 1e9")
        divider = self.session.vector("probe")[0]
        self.session.command("noise v(probe) vprobe lin 1 1e9 1e9")
        density = self.session.vector("onoise_spectrum")[0] ** 2
        resistance = (divider * 1e3 / (1 - divider)).real
        kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
        expected = 4 * measure.BOLTZMANN * kelvin * resistance * abs(1 - divider) ** 2
        return density / expected


def write_record(path, responses, ports, noise):
    """Band responses of every state, for the datasheet's plots."""
    with open(path, "w") as record:
        record.write("# state freq_hz output_re output_im port_re port_im nf_db_of_strongest_state\n")
        for state in range(responses.shape[0]):
            for index, freq in enumerate(BAND):
                output, port = responses[state, index], ports[state, index]
                record.write(f"{state} {freq:.6g} {output.real:.8g} {output.imag:.8g} "
                             f"{port.real:.8g} {port.imag:.8g} {noise[index]:.5g}\n")


def evaluate(bench, calibrated, log, record=None):
    """Figures of a calibrated table at the bench's present conditions."""
    responses, ports = [], []
    for row in calibrated.rows:
        output, port = bench.ac(row, calibrated.vi, calibrated.vq, BAND)
        responses.append(output)
        ports.append(port)
    responses, ports = np.array(responses), np.array(ports)
    center = int(np.argmin(np.abs(BAND - CAL_FREQ)))
    targets = calibrate.TARGETS_DEG
    for index, freq in enumerate(BAND):
        log(f"  {freq / 1e9:.0f} GHz: phase rms {measure.phase_rms_deg(responses[:, index], targets):.2f} deg")
    gains = measure.gain_db(responses[:, center])
    strongest = calibrated.rows[int(np.argmax(gains))]
    noise = bench.noise_figures(strongest, calibrated.vi, calibrated.vq)
    if record:
        write_record(record, responses, ports, noise)
    figures = {
        "phase_rms_deg": measure.phase_rms_deg(responses[:, center], targets),
        "phase_rms_band_deg": measure.phase_rms_band_worst_deg(responses, targets),
        "gain_rms_db": measure.gain_rms_db(responses[:, center]),
        "gain_mean_db": float(gains.mean()),
        "s11_worst_db": measure.s11_worst_db(ports),
        "nf_db": float(noise[center]),
    }
    errors = measure.phase_errors_deg(responses[:, center], targets)
    for state in range(table.STATES):
        figures[f"phase_error_state{state}_deg"] = float(errors[state])
        figures[f"gain_state{state}_db"] = float(gains[state])
    return figures, responses[:, center], strongest, responses[int(np.argmax(gains))]


STAGE_NODES = ["xdut.hyb_i", "xdut.hyb_q", "xdut.buf_i", "xdut.buf_q", "xdut.vga_i", "xdut.vga_q",
               "xdut.int_ip", "xdut.int_in", "xdut.int_qp", "xdut.int_qn", "xdut.int_op", "xdut.int_on",
               "outp", "outn"]


def stage_transfers(first, second):
    """Transfer of each stage over the wide sweep, from two runs of one state.

    The second run differs from the first in one VGA code only. The
    interpolator's output holds both halves, so its ratio over one input is not
    that half's own. Each half's transfer is solved from the two runs instead.
    """
    def differential(run, positive, negative):
        return run[positive] - run[negative]

    interp_i, interp_q = measure.two_input_transfers(
        [[differential(run, "xdut.int_ip", "xdut.int_in"), differential(run, "xdut.int_qp", "xdut.int_qn")]
         for run in (first, second)],
        [differential(run, "xdut.int_op", "xdut.int_on") for run in (first, second)])
    output = differential(first, "outp", "outn")
    return {
        "buffer_i": first["xdut.buf_i"] / first["xdut.hyb_i"],
        "buffer_q": first["xdut.buf_q"] / first["xdut.hyb_q"],
        "vga_node_i": first["xdut.vga_i"] / first["xdut.buf_i"],
        "vga_node_q": first["xdut.vga_q"] / first["xdut.buf_q"],
        "vga_xfmr_i": differential(first, "xdut.int_ip", "xdut.int_in") / first["xdut.vga_i"],
        "vga_xfmr_q": differential(first, "xdut.int_qp", "xdut.int_qn") / first["xdut.vga_q"],
        "interp_i": interp_i,
        "interp_q": interp_q,
        "output_xfmr": output / differential(first, "xdut.int_op", "xdut.int_on"),
        # incident wave of the port, half the source EMF
        "chain": output / 0.5,
    }


def one_vga_at_zero(row):
    """The same state with one VGA at code 0, for the second run of the separation."""
    if row.q_code > 0:
        return table.Row(row.i_code, 0, row.i_neg, row.q_neg)
    return table.Row(0, row.q_code, row.i_neg, row.q_neg)


def tuning(bench, calibrated, strongest, band_response, folder, log):
    """Stage peaks, band gains and the noise breakdown of the strongest state."""
    figures = {}
    vi, vq = calibrated.vi, calibrated.vq

    # read the band gains
    for freq in BAND_GAIN_POINTS:
        index = int(np.argmin(np.abs(BAND - freq)))
        if abs(BAND[index] - freq) > 1e6:
            raise measure.MeasureError(f"the band holds no point at {freq / 1e9:g} GHz")
        figures[f"gain_strongest_{freq / 1e9:.0f}g_db"] = float(measure.gain_db(band_response[index:index + 1])[0])
    figures["gain_band_change_db"] = measure.gain_change_db(band_response)

    # find each stage's peak
    start = time.process_time()
    first = bench.wide(strongest, vi, vq, STAGE_NODES)
    second = bench.wide(one_vga_at_zero(strongest), vi, vq, STAGE_NODES)
    log(f"wide sweeps: {time.process_time() - start:.1f} s of CPU")
    for stage, transfer in stage_transfers(first, second).items():
        freq, level, edge = measure.peak_db(WIDE, transfer)
        figures[f"peak_{stage}_ghz"] = freq / 1e9
        figures[f"peak_{stage}_at_edge"] = int(edge)
        where = "largest at the sweep's edge," if edge else "peak at"
        log(f"  {stage}: {where} {freq / 1e9:.2f} GHz, {level:.1f} dB")

    # share out the output noise
    start = time.process_time()
    with open(environment("SIGNOFF_NETLIST")) as source:
        connections = breakdown.instances(source.read())
    ranked, total = bench.noise_shares(strongest, vi, vq, CAL_FREQ, connections)
    log(f"noise breakdown: {time.process_time() - start:.1f} s of CPU")
    heading = (f"share of the output noise power at {CAL_FREQ / 1e9:g} GHz, strongest state "
               f"(I code {strongest.i_code}, Q code {strongest.q_code}, ineg {strongest.i_neg}, "
               f"qneg {strongest.q_neg}), {total:.4g} V/sqrt(Hz) in all")
    with open(os.path.join(folder, "breakdown.txt"), "w") as record:
        record.write(breakdown.table(ranked, heading))
    for group, share in ranked[:6]:
        log(f"  {group}: {share:.1f}%")
    return figures


def calibrated_bench(folder, corner, log):
    """The bench with its rppd noise checked and its table calibrated at 27 C and 1.8 V."""
    bench = Bench(folder)
    ratio = bench.resistor_noise_ratio()
    log(f"rppd noise against 4kTR: {ratio:.3f}")
    if not 0.9 < ratio < 1.1:
        raise SystemExit(f"shifter bench: rppd noise is {ratio:.3f} of 4kTR, so noise figures would be wrong")

    # calibrate at 27 C and 1.8 V
    log(f"calibrating at corner {corner} process, {CAL_TEMP:g} C, {CAL_VDD} V")
    bench.condition(CAL_VDD, CAL_VDDD, CAL_TEMP)
    calibrated, _ = calibrate.calibrate(bench.output, log)
    with open(os.path.join(folder, "table.txt"), "w") as record:
        record.write(f"vi {calibrated.vi} vq {calibrated.vq}\n")
        for state, row in enumerate(calibrated.rows):
            record.write(f"{state} {row.i_code} {row.q_code} {row.i_neg} {row.q_neg}\n")
    return bench, calibrated


def state_noise(bench, calibrated, log):
    """Noise figure at 80 GHz of every calibrated state, and the row's own figure."""
    figures, _, _, _ = evaluate(bench, calibrated, log)

    # pick the highest-gain state as the row does
    gains = [figures[f"gain_state{state}_db"] for state in range(table.STATES)]
    strongest = int(np.argmax(gains))

    # take each state's noise figure
    noise = []
    for state, row in enumerate(calibrated.rows):
        noise.append(bench.noise_figure(row, calibrated.vi, calibrated.vq))
        log(f"  state {state}: noise figure {noise[-1]:.3f} dB, gain {gains[state]:.2f} dB")
    worst = int(np.argmax(noise))

    found = {f"nf_state{state}_db": value for state, value in enumerate(noise)}
    found.update({
        "nf_worst_db": noise[worst],
        "nf_worst_state": worst,
        "nf_strongest_db": noise[strongest],
        "nf_strongest_state": strongest,
        "nf_row_db": figures["nf_db"],
    })
    return found


def main():
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    vddd = float(environment("SIGNOFF_VDDD"))
    every_state = sys.argv[1:] == ["state-noise"]
    if sys.argv[1:] and not every_state:
        raise SystemExit(f"shifter bench: unknown arguments {' '.join(sys.argv[1:])}; give none or state-noise")

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        bench, calibrated = calibrated_bench(folder, corner, log)

        # take every state's noise figure at the corner
        if every_state:
            log(f"taking every state's noise figure at {vdd} V, {temp:g} C")
            bench.condition(vdd, vddd, temp)
            figures = state_noise(bench, calibrated, log)
            figures["analyses"] = bench.runs
            figures["cpu_s"] = time.process_time()
            log(f"{bench.runs} analyses, {figures['cpu_s']:.1f} s of CPU")
        else:
            # evaluate at the corner
            log(f"evaluating at {vdd} V, {temp:g} C")
            bench.condition(vdd, vddd, temp)
            figures, _, strongest, band_response = evaluate(bench, calibrated, log, os.path.join(folder, "band.txt"))

            # place the tanks and share out the noise
            log("sweeping the strongest state from 60 to 100 GHz")
            figures.update(tuning(bench, calibrated, strongest, band_response, folder, log))
            ladder = "fixed" if bench.ladder == FIXED_LADDER else "dynamic"
            log(f"{bench.runs} analyses, {ladder} gmin stepping, {bench.fallbacks} fallbacks")
            figures["analyses"] = bench.runs
    except (SpiceError, measure.MeasureError, calibrate.CalibrationError, breakdown.BreakdownError) as error:
        raise SystemExit(f"shifter bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
