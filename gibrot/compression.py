"""Gibrot compression figure"""

import os
import sys

import numpy as np

from gibrot import measure

# Input steps of benches/compression.sp: -30 dBm up by 3 dB every 0.2 ns
COMPRESSION_DBM = np.arange(-30, -2, 3.0)
STEP_TIME = 0.2e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("compression figure: SIGNOFF_DIR is not set; run it through signoff")
    try:
        time, waves = measure.read_wrdata(os.path.join(folder, "compression.txt"), ["outp", "outn"])
        output = waves["outp"] - waves["outn"]
        gains = []
        for index, power in enumerate(COMPRESSION_DBM):
            start = (index + 0.5) * STEP_TIME
            amplitude = abs(measure.tone(time, output, 80e9, start, (index + 1) * STEP_TIME))
            emf = (8 * 50 * 1e-3 * 10 ** (power / 10)) ** 0.5
            gains.append(float(measure.gain_db([amplitude], emf)[0]))
            print(f"compression figure: {power:.0f} dBm in, gain {gains[-1]:.2f} dB", file=sys.stderr)
        point = measure.input_p1db_dbm(COMPRESSION_DBM, gains)
    except measure.MeasureError as error:
        raise SystemExit(f"compression figure: {error}")
    if point is None:
        top = COMPRESSION_DBM[-1]
        print(f"compression figure: gain fell less than 1 dB up to {top:.0f} dBm, "
              "so the figure is that input, a lower bound", file=sys.stderr)
        point = float(top)
    print(f"ip1db_dbm = {point:.2f}")


if __name__ == "__main__":
    main()
