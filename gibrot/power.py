"""Gibrot power figure check"""

import os
import re
import sys

TOLERANCE = 0.10
REFERENCE_KELVIN = 300.15
# steepness of the bias law, as set by the slope resistor of the bias block
LAW_STEEPNESS = 1.75
# Design current of each stage at 27 C in mA: the part that follows the bias
# law, and the part that does not (the reference, the twelve 100 uA bit sinks
# and the bias block's flat feeds).
STAGES_DESIGN = {"buf_i": (4.5, 0.0), "buf_q": (4.5, 0.0), "vga": (9.0, 0.0), "interp": (8.0, 0.0),
                 "bias_bits": (3.6, 1.45)}


def law(temp, steepness=LAW_STEEPNESS):
    """Stage current at a temperature over its 27 C value."""
    return steepness * (temp + 273.15) / REFERENCE_KELVIN - (steepness - 1)


def design_ma(stage, temp):
    """Design current of a stage at a temperature, its law part scaled from 27 C."""
    scaled, fixed = STAGES_DESIGN[stage]
    return scaled * law(temp) + fixed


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
