"""Gibrot state noise record"""

import argparse
import re

import numpy as np

from gibrot import table

TITLE = "# Noise figure of every state"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
STATE_NAMES = [f"nf_state{state}_db" for state in range(table.STATES)]
NAMES = STATE_NAMES + ["nf_worst_db", "nf_worst_state", "nf_strongest_db", "nf_strongest_state", "nf_row_db"]
PRINTED_DIGITS = 1e-4


class RecordError(ValueError):
    """A run's figures that cannot be read."""


def state_number(value, name):
    if not float(value).is_integer() or not 0 <= value < table.STATES:
        raise RecordError(f"{name} is {value:g}, not a state")
    return int(value)


def agrees(first, second):
    return abs(first - second) <= PRINTED_DIGITS * max(abs(first), abs(second), 1.0)


def read_run(path):
    """Noise figures of one corner's run, as the state noise bench printed them."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")

    # collect the printed figures
    printed = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in printed:
            raise RecordError(f"{path} prints {name} twice")
        try:
            printed[name] = float(text)
        except ValueError:
            raise RecordError(f"{path} gives {name} as {text}")
    missing = [name for name in NAMES if name not in printed]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    if not all(np.isfinite(printed[name]) for name in NAMES):
        raise RecordError(f"{path} gives a figure that is not finite")

    # check the worst and the strongest against the states
    noise = np.array([printed[name] for name in STATE_NAMES])
    worst = int(np.argmax(noise))
    strongest = state_number(printed["nf_strongest_state"], "nf_strongest_state")
    if state_number(printed["nf_worst_state"], "nf_worst_state") != worst or \
            not agrees(printed["nf_worst_db"], noise[worst]):
        raise RecordError(f"{path} names another worst state than its state figures give")
    if not agrees(printed["nf_strongest_db"], noise[strongest]):
        raise RecordError(f"{path} gives the strongest state another figure than its own")
    return {"noise": noise, "worst": worst, "strongest": strongest, "row": printed["nf_row_db"]}


def mark(state, run):
    labels = [label for label, number in (("worst", run["worst"]), ("highest gain", run["strongest"]))
              if number == state]
    figure = f"{run['noise'][state]:.2f}"
    return f"{figure} ({', '.join(labels)})" if labels else figure


def record_lines(runs, failed, note):
    """The record's lines from the corners' runs and the reasons of those that failed."""
    lines = [TITLE, "", note, "",
             "Each corner's part is calibrated as the shifter bench does, at 27 C and 1.8 V on the corner's process, "
             "and each of its sixteen states is then taken through .noise at 80 GHz at the corner's own supply and "
             "temperature. The highest-gain state is the one whose figure the specification's noise row judges. "
             "Figures are in dB.", ""]
    corners = list(runs)
    if corners:
        lines += ["| state | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
        for state in range(table.STATES):
            lines.append(f"| {state} | " + " | ".join(mark(state, runs[corner]) for corner in corners) + " |")
        lines += ["", "| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|",
                  "| worst state | " + " | ".join(str(runs[corner]["worst"]) for corner in corners) + " |",
                  "| worst noise figure | "
                  + " | ".join(f"{runs[corner]['noise'][runs[corner]['worst']]:.2f}" for corner in corners) + " |",
                  "| highest-gain state | " + " | ".join(str(runs[corner]["strongest"]) for corner in corners) + " |",
                  "| its noise figure | "
                  + " | ".join(f"{runs[corner]['noise'][runs[corner]['strongest']]:.2f}" for corner in corners) + " |",
                  "| the row's figure, from the shifter bench's 76 to 84 GHz sweep | "
                  + " | ".join(f"{runs[corner]['row']:.2f}" for corner in corners) + " |"]
    for corner, reason in failed.items():
        lines += ["", f"The run at {corner} failed, so that corner has no figures: {reason}."]
    return lines


def write_record(corners, failed_runs, output, note):
    """Write the record, failed corners included, and return the failures.

    corners maps each corner to its run's command log, in the record's order,
    and failed_runs names the corners whose sign-off run exited non-zero.
    """
    runs, failed = {}, {}
    for corner, path in corners.items():
        if corner in failed_runs:
            failed[corner] = f"signoff sim exited non-zero, and its log is {path}"
            continue
        try:
            runs[corner] = read_run(path)
        except RecordError as error:
            failed[corner] = str(error)
    with open(output, "w") as record:
        record.write("\n".join(record_lines(runs, failed, note)) + "\n")
    return [f"{corner}: {reason}" for corner, reason in failed.items()]


def corner_and_path(text):
    corner, separator, path = text.partition("=")
    if not (corner and separator and path):
        raise argparse.ArgumentTypeError(f"{text} is not CORNER=PATH")
    return corner, path


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gibrot.state_noise")
    parser.add_argument("--output", required=True, help="the record to write")
    parser.add_argument("--note", default="", help="the record's first line")
    parser.add_argument("--failed", action="append", default=[], help="a corner whose run exited non-zero")
    parser.add_argument("runs", nargs="+", type=corner_and_path, help="CORNER=PATH of each run's command log")
    arguments = parser.parse_args()

    corners = dict(arguments.runs)
    unknown = set(arguments.failed) - set(corners)
    if unknown:
        raise SystemExit(f"state noise record: --failed names corners with no run: {', '.join(sorted(unknown))}")
    failures = write_record(corners, set(arguments.failed), arguments.output, arguments.note)
    print(f"state noise record: wrote {arguments.output} from {len(corners) - len(failures)} of {len(corners)} corners")
    if failures:
        raise SystemExit("state noise record: " + "; ".join(failures))


if __name__ == "__main__":
    main()
