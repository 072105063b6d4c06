"""Band record reader"""

import numpy as np
import pytest

from gibrot import measure, plots, table


def write(path, states=table.STATES, freqs=(79e9, 80e9, 81e9), columns=7):
    with open(path, "w") as record:
        record.write("# header\n")
        for state in range(states):
            for freq in freqs:
                values = [state, freq, state + 1, -(state + 1), 0.5, 0.01 * state, 12.0 + freq / 1e11][:columns]
                record.write(" ".join(str(value) for value in values) + "\n")


def test_record_round_trip(tmp_path):
    print("plots: reading a synthetic record")
    write(tmp_path / "band.txt")
    freqs, outputs, ports, noise = plots.read_record(tmp_path / "band.txt")
    assert np.allclose(freqs, [79e9, 80e9, 81e9])
    assert outputs[3, 1] == pytest.approx(4 - 4j)
    assert ports[15, 2] == pytest.approx(0.5 + 0.15j)
    assert noise == pytest.approx([12.79, 12.8, 12.81])


def test_record_missing_state_fails(tmp_path):
    print("plots: a record without every state must fail")
    write(tmp_path / "band.txt", states=table.STATES - 1)
    with pytest.raises(measure.MeasureError):
        plots.read_record(tmp_path / "band.txt")


def test_record_garbled_fails(tmp_path):
    print("plots: a record with missing columns must fail")
    write(tmp_path / "band.txt", columns=5)
    with pytest.raises(measure.MeasureError):
        plots.read_record(tmp_path / "band.txt")


def test_phase_errors_of_ideal_states_are_zero():
    print("plots: ideal states have no phase error at any frequency")
    outputs = np.exp(1j * np.radians(22.5 * np.arange(table.STATES) + 40))[:, None] * np.ones((1, 3))
    assert np.allclose(plots.phase_errors_deg(outputs), 0, atol=1e-9)
