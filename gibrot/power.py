"""Gibrot power figure check"""

import os
import re
import sys

TOLERANCE = 0.10
REFERENCE_KELVIN = 300.15
# Design current of each stage at 27 C in mA: the part that is PTAT, and the
# part that is not (the 100 uA reference and the twelve 100 uA bit sinks).
STAGES_DESIGN = {"buf_i": (4.5, 0.0), "buf_q": (4.5, 0.0), "vga": (9.0, 0.0), "interp": (8.0, 0.0),
                 "bias_bits": (2.2, 1.3)}


def design_ma(stage, temp):
    """Design current of a stage at a temperature, its PTAT part scaled from 27 C."""
    ptat, fixed = STAGES_DESIGN[stage]
    return ptat * (temp + 273.15) / REFERENCE_KELVIN + fixed


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        raise SystemExit("power check: SIGNOFF_DIR or SIGNOFF_TEMP is not set; run it through signoff")
    with open(os.path.join(folder, "run.log")) as log:
        printed = dict(re.findall(r"(?m)^stage_(\w+)_ma = (\S+)\s*$", log.read()))
    failed = []
    for stage in STAGES_DESIGN:
        if stage not in printed:
            raise SystemExit(f"power check: the run printed no current for stage {stage}")
        measured, design = float(printed[stage]), design_ma(stage, float(temp))
        error = measured / design - 1
        print(f"power check: {stage} {measured:.3f} mA against {design:.3f} mA ({100 * error:+.1f}%)", file=sys.stderr)
        if abs(error) > TOLERANCE:
            failed.append(f"{stage} {100 * error:+.1f}%")
    if failed:
        raise SystemExit("power check: stage currents outside 10% of design: " + ", ".join(failed))
    print(f"stages_checked = {len(STAGES_DESIGN)}")


if __name__ == "__main__":
    main()
