"""Datasheet plots from recorded shifter runs"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gibrot import calibrate, measure, table  # noqa: E402

CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold")


def read_record(path):
    """Outputs, port voltages and noise figures of a band record, by state and frequency."""
    rows = np.loadtxt(path, comments="#", ndmin=2)
    if rows.shape[1] != 7:
        raise measure.MeasureError(f"{path}: a record line has 7 columns, not {rows.shape[1]}")
    states = sorted(set(rows[:, 0].astype(int)))
    freqs = np.unique(rows[:, 1])
    if states != list(range(table.STATES)) or len(rows) != table.STATES * len(freqs):
        raise measure.MeasureError(f"{path}: the record does not hold every state at every frequency")
    rows = rows[np.lexsort((rows[:, 1], rows[:, 0]))].reshape(table.STATES, len(freqs), 7)
    outputs = rows[:, :, 2] + 1j * rows[:, :, 3]
    ports = rows[:, :, 4] + 1j * rows[:, :, 5]
    return freqs, outputs, ports, rows[0, :, 6]


def phase_errors_deg(outputs):
    """Phase error of each state at each frequency, common phase removed there."""
    return np.array([measure.phase_errors_deg(outputs[:, index], calibrate.TARGETS_DEG)
                     for index in range(outputs.shape[1])]).T


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m gibrot.plots RUNS_FOLDER DOC_FOLDER")
    runs, doc = sys.argv[1:]
    records = {}
    for corner in CORNERS:
        path = os.path.join(runs, "spec", "shifter", corner, "band.txt")
        if not os.path.isfile(path):
            raise SystemExit(f"plots: {path} is missing; run make plots")
        records[corner] = read_record(path)
        print(f"plots: read {path}")

    # state phase and gain over the band
    figure, axes = plt.subplots(2, len(CORNERS), figsize=(13, 6), sharex=True)
    for column, corner in enumerate(CORNERS):
        freqs, outputs, _, _ = records[corner]
        ghz = freqs / 1e9
        axes[0, column].plot(ghz, phase_errors_deg(outputs).T, linewidth=1)
        axes[0, column].set_title(corner)
        axes[1, column].plot(ghz, measure.gain_db(outputs.reshape(-1)).reshape(outputs.shape).T, linewidth=1)
        axes[1, column].set_xlabel("frequency (GHz)")
    axes[0, 0].set_ylabel("state phase error (deg)")
    axes[1, 0].set_ylabel("gain into the mixer transconductor (dB)")
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "state_phase_gain.png"), dpi=70)
    print("plots: wrote state_phase_gain.png")

    # worst input match and noise figure
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.6))
    for corner in CORNERS:
        freqs, _, ports, noise = records[corner]
        ghz = freqs / 1e9
        s11 = measure.s11_db(ports.reshape(-1)).reshape(ports.shape)
        axes[0].plot(ghz, s11.max(axis=0), label=corner)
        axes[1].plot(ghz, noise, label=corner)
    axes[0].set_ylabel("worst S11 over the 16 states (dB)")
    axes[1].set_ylabel("noise figure, highest-gain state (dB)")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "s11_noise.png"), dpi=70)
    print("plots: wrote s11_noise.png")


if __name__ == "__main__":
    main()
