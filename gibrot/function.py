"""Gibrot function figure"""

import os
import re
import sys

from gibrot import measure, table


def read_phases(text, states=table.STATES):
    """Phase of each state as the function deck printed it."""
    found = {int(state): float(value) for state, value in
             re.findall(r"(?m)^phase_state(\d+) = (\S+)\s*$", text)}
    missing = [state for state in range(states) if state not in found]
    if missing:
        raise measure.MeasureError(f"the run printed no phase for states {missing}")
    return [found[state] for state in range(states)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("function figure: SIGNOFF_DIR is not set; run it through signoff")
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    try:
        phases = read_phases(text)
        count = measure.states_in_order(phases, table.table_phases_deg(table.uncalibrated()))
    except measure.MeasureError as error:
        raise SystemExit(f"function figure: {error}")
    print(f"function figure: phases {' '.join(f'{phase:.1f}' for phase in phases)}", file=sys.stderr)
    print(f"states_in_order = {count}")


if __name__ == "__main__":
    main()
