"""Gibrot function bench"""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from gibrot import function_case, measure, table
from gibrot.session import Session, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DECODER = ["benches/decoder_cosim.sv", "rtl/decoder.sv"]
FREQ = 80e9

# The decoder's clock, 50 MHz as in its timing constraints. The clock stops
# during each dwell, so a dwell costs no clock edges.
PERIOD = 20e-9
# Dwell after the last clock edge of a command, about 70 ns after the outputs
# change. The largest steering base settles to 1% in about 40 ns at tt.
DWELL = 60e-9
RESET_STATE = 5

# Decoder clock-to-output delay, the longest analog step, and the edge of the
# breakpoint source
OUTPUT_DELAY = 0.3e-9
LONGEST_STEP = 20e-9
MARK_EDGE = 0.1e-9
COMMANDS = ("clk", "rst_n", "phase3", "phase2", "phase1", "phase0", "strobe", "load", "sdi")

# Base that sits at vdd when a logic input is high, and the one that sits at
# vdd when it is low, as cells/shifter.sp wires the bit drivers.
BASES = {f"ic{bit}": (f"si{bit}", f"di{bit}") for bit in range(table.CODE_BITS)}
BASES |= {f"qc{bit}": (f"sq{bit}", f"dq{bit}") for bit in range(table.CODE_BITS)}
BASES |= {"ineg": ("sib", "sia"), "qneg": ("sqb", "sqa")}

# Level and base windows
LOGIC_HIGH, LOGIC_LOW = 0.9, 0.1
ON_DROP_MAX = 0.2
OFF_DROP = (0.25, 0.45)


@dataclass
class Check:
    name: str
    time: float
    row: table.Row
    vi: int
    vq: int


class Schedule:
    """Command sequence for the decoder's inputs, with the times to check."""

    def __init__(self):
        self.time = 0.0
        self.levels = dict.fromkeys(COMMANDS, 0)
        self.events = {0.0: dict(self.levels)}
        self.checks = []
        self.marks = []

    def set(self, **changes):
        self.levels |= changes
        self.events[round(self.time, 15)] = dict(self.levels)

    def cycle(self, phase=None, **changes):
        """One clock period: inputs change with clk low, clk rises half a period later."""
        if phase is not None:
            changes |= {f"phase{bit}": (phase >> bit) & 1 for bit in range(4)}
        self.set(clk=0, **changes)
        self.time += PERIOD / 2
        self.set(clk=1)
        self.time += PERIOD / 2
        self.set(clk=0)

    def command(self, state, **changes):
        """Strobe a phase command; the outputs follow on the second rising edge."""
        for cycle_changes in (dict(phase=state, strobe=1, **changes), dict(strobe=0)):
            self.marks.append(self.time + PERIOD / 2)
            self.cycle(**cycle_changes)

    def check(self, name, row, vi, vq):
        self.checks.append(Check(name, self.time, row, vi, vq))

    def marks_text(self):
        """A source that steps at each rising clock edge of the commands, for its breakpoints alone."""
        points, level = ["0 0"], 0
        for time in self.marks:
            points.append(f"{time:.6e} {level} {time + MARK_EDGE:.6e} {1 - level}")
            level = 1 - level
        lines = ["vmarks marks 0 pwl(" + points[0]] + [f"+ {point}" for point in points[1:]] + ["+ )"]
        return "\n".join(lines) + "\nrmarks marks 0 1k\n"

    def text(self):
        lines = ["* " + " ".join(COMMANDS)]
        for time in sorted(self.events):
            lines.append(f"{time:.6e} " + " ".join(f"{self.events[time][name]}s" for name in COMMANDS))
        return "\n".join(lines) + "\n"


def sequence(loaded, reset=None):
    """Reset, one command on the reset table, the serial load, then the sixteen commands."""
    reset = reset or table.uncalibrated()
    schedule = Schedule()

    # reset, then a command on the reset table
    schedule.cycle(rst_n=0)
    schedule.command(RESET_STATE, rst_n=1)
    schedule.time += DWELL
    schedule.check("reset", reset.rows[RESET_STATE], reset.vi, reset.vq)

    # load the table; the outputs must hold the reset row until load falls
    for bit in table.pack(loaded):
        schedule.cycle(load=1, sdi=bit)
    schedule.check("load", reset.rows[RESET_STATE], reset.vi, reset.vq)

    # step the commands
    for state in range(table.STATES):
        schedule.command(state, load=0, sdi=0)
        schedule.time += DWELL
        schedule.check(f"state{state}", loaded.rows[state], loaded.vi, loaded.vq)
    return schedule


def level_mismatches(levels, vddd, row, vi, vq):
    """Logic inputs that are not at the rail that the row asks for."""
    wrong = []
    for port, bit in table.logic_levels(row, vi, vq).items():
        if port not in levels:
            raise measure.MeasureError(f"no level for logic input {port}")
        share = levels[port] / vddd
        if not (share > LOGIC_HIGH if bit else share < LOGIC_LOW):
            wrong.append(port)
    return wrong


def base_mismatches(bases, vdd, row, vi, vq):
    """Steering and quadrant bases that do not sit where the row puts them."""
    wrong = []
    wanted = table.logic_levels(row, vi, vq)
    for port, (high_when_set, high_when_clear) in BASES.items():
        on, off = (high_when_set, high_when_clear) if wanted[port] else (high_when_clear, high_when_set)
        for node in (on, off):
            if node not in bases:
                raise measure.MeasureError(f"no voltage for base {node}")
        if not vdd - bases[on] < ON_DROP_MAX:
            wrong.append(on)
        if not OFF_DROP[0] < vdd - bases[off] < OFF_DROP[1]:
            wrong.append(off)
    return wrong


def passed_states(found):
    """A state passes when its own check and every check ahead of the first command found nothing."""
    for state in range(table.STATES):
        if f"state{state}" not in found:
            raise measure.MeasureError(f"state {state} was never checked")
    ahead = all(not levels and not bases for name, (levels, bases) in found.items() if not name.startswith("state"))
    return [ahead and not any(found[f"state{state}"]) for state in range(table.STATES)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"function bench: {name} is not set; run it through signoff")
    return value


def log(text):
    print(f"function bench: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def compile_decoder(folder):
    for path in DECODER:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise SystemExit(f"function bench: {path} is missing")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", os.path.join(folder, "decoder.vvp"),
               "-s", "decoder_cosim"] + [os.path.join(ROOT, path) for path in DECODER]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SystemExit(f"function bench: cannot run iverilog: {error}")
    if result.returncode != 0 or result.stderr.strip():
        raise SystemExit(f"function bench: iverilog failed:\n{result.stderr}")


def top(folder, name, title, body, params=""):
    """A deck in the run folder: the corner, the cells, the harness and one bench body."""
    path = os.path.join(folder, f"{name}.cir")
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                os.path.join(os.environ["PDK_ROOT"], STDCELLS),
                os.path.join(ROOT, "cells", "shifter.sp"), os.path.join(ROOT, "benches", "harness.sp"),
                os.path.join(ROOT, "benches", body)]
    with open(path, "w") as deck:
        deck.write(f"* {title}\n{params}" + "".join(f".include {include}\n" for include in includes) + ".end\n")
    return path


def at(session, name, times):
    return np.interp(times, session.vector("time"), session.vector(name))


def transient(session, schedule):
    """Run the sequence; logic levels, buffer inputs and bases at each check."""
    ports = table.LOGIC_PORTS
    bases = sorted({node for pair in BASES.values() for node in pair})
    probes = ["vdd", "vddd"] + [f"xbench.{port}" for port in ports] + [f"l_{port}" for port in ports]
    probes += [f"xbench.xdut.{node}" for node in bases]
    session.command("save " + " ".join(f"v({probe})" for probe in probes))
    stop = schedule.checks[-1].time + PERIOD / 4
    session.command(f"tran 0.1n {stop:.6e} 0 {LONGEST_STEP:g}")
    times = np.array([check.time for check in schedule.checks])
    record = {
        "vdd": at(session, "vdd", times),
        "vddd": at(session, "vddd", times),
        "levels": {port: at(session, f"xbench.{port}", times) for port in ports},
        "inputs": {port: at(session, f"l_{port}", times) for port in ports},
        "bases": {node: at(session, f"xbench.xdut.{node}", times) for node in bases},
        "points": len(session.vector("time")),
    }
    session.command("destroy all")
    return record


def judge(schedule, record):
    """Mismatches of every check, by check name."""
    found = {}
    for index, check in enumerate(schedule.checks):
        levels = {port: values[index] for port, values in record["levels"].items()}
        bases = {node: values[index] for node, values in record["bases"].items()}
        found[check.name] = (level_mismatches(levels, record["vddd"][index], check.row, check.vi, check.vq),
                             base_mismatches(bases, record["vdd"][index], check.row, check.vi, check.vq))
    return found


def phases(session, schedule, record):
    """Phase and gain of each state at the buffer-input levels that its dwell left."""
    responses = []
    for state in range(table.STATES):
        index = [check.name for check in schedule.checks].index(f"state{state}")
        for port, values in record["inputs"].items():
            session.command(f"alter v.xlogic.vl_{port} dc={values[index]:.6g}")
        session.command(f"ac lin 1 {FREQ:g} {FREQ:g}")
        responses.append((session.vector("outp") - session.vector("outn"))[0])
        session.command("destroy all")
    return np.array(responses)


def main():
    folder = environment("SIGNOFF_DIR")
    try:
        loaded = function_case.read()
    except ValueError as error:
        raise SystemExit(f"function bench: {error}")
    log(f"loading a table with vi = {loaded.vi} and vq = {loaded.vq}, rows in reverse order")

    # write the sequence and compile the decoder
    schedule = sequence(loaded)
    with open(os.path.join(folder, "stimulus.txt"), "w") as stimulus:
        stimulus.write(schedule.text())
    with open(os.path.join(folder, "marks.sp"), "w") as marks:
        marks.write(schedule.marks_text())
    compile_decoder(folder)

    # The decoder and its stimulus are named relative to the run folder.
    os.chdir(folder)
    transient_deck = top(folder, "function_tran", "Gibrot function bench, transient", "function_tran.sp",
                         f".param output_delay={OUTPUT_DELAY:g}\n.include {os.path.join(folder, 'marks.sp')}\n")
    ac_deck = top(folder, "function_ac", "Gibrot function bench, AC", "function_ac.sp")

    # run the transient, then the AC of each state
    try:
        session = Session(os.path.join(folder, "ngspice.log"))
        session.load(transient_deck)
        log(f"transient over {schedule.checks[-1].time * 1e9:.0f} ns")
        record = transient(session, schedule)
        log(f"transient took {record['points']} points, {cpu_seconds():.1f} s of CPU so far")
        session.load(ac_deck)
        responses = phases(session, schedule, record)
        log(f"AC of {table.STATES} states done, {cpu_seconds():.1f} s of CPU so far")
    except SpiceError as error:
        raise SystemExit(f"function bench: {error}")

    # check each dwell, then count the states in order
    measured = np.angle(responses, deg=True)
    try:
        found = judge(schedule, record)
        count = measure.states_in_order(measured, table.table_phases_deg(loaded), passed_states(found))
        gains = measure.gain_db(responses)
    except measure.MeasureError as error:
        raise SystemExit(f"function bench: {error}")
    levels_wrong = sum(len(levels) for levels, _ in found.values())
    bases_wrong = sum(len(bases) for _, bases in found.values())
    for name, (levels, bases) in found.items():
        if levels or bases:
            log(f"{name}: logic inputs {' '.join(levels) or 'right'}, bases {' '.join(bases) or 'right'}")

    for state in range(table.STATES):
        print(f"phase_state{state} = {measured[state]:.3f}")
        print(f"gain_state{state} = {gains[state]:.3f}")
    print(f"level_mismatches = {levels_wrong}")
    print(f"base_mismatches = {bases_wrong}")
    print(f"states_in_order = {count}")
    log(f"{cpu_seconds():.1f} s of CPU in all")


if __name__ == "__main__":
    main()
