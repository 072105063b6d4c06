"""Gibrot shifter bench"""

import os
import sys

import numpy as np

from gibrot import calibrate, measure, table
from gibrot.session import Session, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CAL_FREQ = 80e9
BAND = np.arange(76e9, 84.5e9, 1e9)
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

    def output(self, row, vi, vq):
        return self.ac(row, vi, vq, [CAL_FREQ])[0][0]

    def noise_figures(self, row, vi, vq, freqs=BAND):
        """Noise figure of one state at each frequency of the band."""
        output, _ = self.ac(row, vi, vq, freqs)
        self.analyse(f"noise v(outp,outn) vsource lin {len(freqs)} {freqs[0]} {freqs[-1]}")
        # step back from the integrated noise to the spectrum
        self.session.command("setplot previous")
        density = self.session.vector("onoise_spectrum") ** 2
        if len(density) != len(freqs):
            raise SpiceError(f"noise gave {len(density)} points for {len(freqs)} frequencies")
        return np.array([measure.noise_figure_db(density[k], output[k], SOURCE_OHM) for k in range(len(freqs))])

    def noise_figure(self, row, vi, vq):
        return float(self.noise_figures(row, vi, vq, [CAL_FREQ])[0])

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
    return figures, responses[:, center]


def main():
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    vddd = float(environment("SIGNOFF_VDDD"))

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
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

        # evaluate at the corner
        log(f"evaluating at {vdd} V, {temp:g} C")
        bench.condition(vdd, vddd, temp)
        figures, _ = evaluate(bench, calibrated, log, os.path.join(folder, "band.txt"))
        ladder = "fixed" if bench.ladder == FIXED_LADDER else "dynamic"
        log(f"{bench.runs} analyses, {ladder} gmin stepping, {bench.fallbacks} fallbacks")
        figures["analyses"] = bench.runs
    except (SpiceError, measure.MeasureError, calibrate.CalibrationError) as error:
        raise SystemExit(f"shifter bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
