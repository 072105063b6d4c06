"""Known-answer tests of the state noise record"""

import os
import subprocess
import sys

import numpy as np
import pytest

from gibrot import state_noise, table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ASCENDING = 11.0 + 0.05 * np.arange(table.STATES)


def bench_log(noise, strongest=0, row=None, worst=None, extra=""):
    worst = int(np.argmax(noise)) if worst is None else worst
    lines = ["rppd noise against 4kTR: 1.000", "varactors vi=3 vq=4, quadrature skew 0.17 deg"]
    lines += [f"nf_state{state}_db = {value:.6g}" for state, value in enumerate(noise)]
    lines += [f"nf_worst_db = {noise[worst]:.6g}", f"nf_worst_state = {worst}",
              f"nf_strongest_db = {noise[strongest]:.6g}", f"nf_strongest_state = {strongest}",
              f"nf_row_db = {noise[strongest] if row is None else row:.6g}", "analyses = 230"]
    return "\n".join(lines) + "\n" + extra


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as target:
        target.write(text)
    return path


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_worst_state_in_either_order(tmp_path, order):
    print(f"state noise: find the worst state with the figures {order}")
    noise = ASCENDING if order == "ascending" else ASCENDING[::-1]
    expected = table.STATES - 1 if order == "ascending" else 0
    run = state_noise.read_run(write(tmp_path, "command.log", bench_log(noise, strongest=5)))
    assert run["worst"] == expected
    assert run["strongest"] == 5
    assert run["noise"][expected] == pytest.approx(11.75)


def test_record_marks_worst_and_strongest(tmp_path):
    print("state noise: write a record of two corners with the worst and the strongest marked")
    noise = ASCENDING.copy()
    noise[3] = 15.25
    hot = write(tmp_path, "hot.log", bench_log(noise, strongest=0, row=11.001))
    typical = write(tmp_path, "typical.log", bench_log(ASCENDING[::-1], strongest=0))
    output = os.path.join(tmp_path, "record.md")
    assert state_noise.write_record({"tt": typical, "slow_hot": hot}, set(), output, "Made by a test.") == []
    text = open(output).read()
    assert text.startswith("# Noise figure of every state\n\nMade by a test.\n")
    assert "| state | tt | slow_hot |" in text
    assert "| 0 | 11.75 (worst, highest gain) | 11.00 (highest gain) |" in text
    assert "| 3 | 11.60 | 15.25 (worst) |" in text
    assert "| worst state | 0 | 3 |" in text
    assert "| worst noise figure | 11.75 | 15.25 |" in text
    assert "| the row's figure, from the shifter bench's 76 to 84 GHz sweep | 11.75 | 11.00 |" in text
    assert "failed" not in text


@pytest.mark.parametrize("garble", ["missing", "empty", "word", "nan", "short", "twice", "wrong worst", "strongest"])
def test_garbled_run_fails_and_is_recorded(tmp_path, garble):
    print(f"state noise: a missing or garbled run ({garble}) fails and gets a plain line")
    good = bench_log(ASCENDING)
    text = {"missing": None,
            "empty": "",
            "word": good.replace("nf_state7_db = 11.35", "nf_state7_db = high"),
            "nan": good.replace("nf_state7_db = 11.35", "nf_state7_db = nan"),
            "short": good.replace("nf_state15_db = 11.75\n", ""),
            "twice": good + "nf_state2_db = 11.1\n",
            "wrong worst": bench_log(ASCENDING, worst=4),
            "strongest": bench_log(ASCENDING).replace("nf_strongest_state = 0", "nf_strongest_state = 16")}[garble]
    path = os.path.join(tmp_path, "command.log")
    if text is not None:
        write(tmp_path, "command.log", text)
    with pytest.raises(state_noise.RecordError):
        state_noise.read_run(path)

    typical = write(tmp_path, "typical.log", bench_log(ASCENDING))
    output = os.path.join(tmp_path, "record.md")
    failures = state_noise.write_record({"tt": typical, "slow_cold": path}, set(), output, "Made by a test.")
    assert len(failures) == 1 and failures[0].startswith("slow_cold:")
    record = open(output).read()
    assert "The run at slow_cold failed, so that corner has no figures" in record
    assert "| state | tt |" in record


def test_failed_run_is_a_plain_line(tmp_path):
    print("state noise: a run that exited non-zero gets a plain line even when its log holds figures")
    path = write(tmp_path, "command.log", bench_log(ASCENDING))
    output = os.path.join(tmp_path, "record.md")
    failures = state_noise.write_record({"fast_cold": path}, {"fast_cold"}, output, "Made by a test.")
    assert len(failures) == 1
    record = open(output).read()
    assert "The run at fast_cold failed, so that corner has no figures: signoff sim exited non-zero" in record
    assert "| state |" not in record


def test_command_fails_on_a_missing_run(tmp_path):
    print("state noise: the record command exits non-zero when a run's log is missing")
    typical = write(tmp_path, "typical.log", bench_log(ASCENDING))
    output = os.path.join(tmp_path, "record.md")
    result = subprocess.run([sys.executable, "-m", "gibrot.state_noise", "--output", output, "--note", "Made by a test.",
                             f"tt={typical}", f"slow_hot={tmp_path}/absent.log"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "slow_hot" in result.stderr
    assert "The run at slow_hot failed" in open(output).read()

    print("state noise: the record command exits zero when every run is read")
    result = subprocess.run([sys.executable, "-m", "gibrot.state_noise", "--output", output, f"tt={typical}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
