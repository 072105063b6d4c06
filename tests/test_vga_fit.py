"""Known-answer tests of the VGA code fit"""

import os
import subprocess
import sys

import numpy as np
import pytest

from gibrot import vga_fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = np.arange(32)
ON = 0.18 * np.exp(1j * np.radians(136.0))
LEAK = 0.0018 * np.exp(1j * np.radians(-49.0))
TANK = 0.0048


def synthetic(a=ON, b=LEAK, k=TANK):
    return vga_fit.model(CODES, a, b, k)


def write_codes(folder, response):
    """Write the response as ngspice's wrdata does: code, real part, imaginary part."""
    with open(os.path.join(folder, vga_fit.DATA), "w") as data:
        for code, value in zip(CODES, response):
            data.write(f" {code:.10e}  {value.real:.10e}  {value.imag:.10e} \n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "gibrot.vga_fit"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_full_form_recovers_its_vectors():
    print("vga fit: recover a, b and k from exact vectors")
    a, b, k = vga_fit.fit_full(vga_fit.FITTED, synthetic()[vga_fit.FITTED])
    assert abs(a / ON - 1) < 1e-9
    assert abs(b / LEAK - 1) < 1e-9
    assert k == pytest.approx(TANK, rel=1e-9)


def test_full_form_under_seeded_ripple():
    print("vga fit: recover a, b and k under 0.1% seeded ripple")
    generator = np.random.default_rng(3)
    ripple = 1 + 1e-3 * (generator.standard_normal(32) + 1j * generator.standard_normal(32))
    found = vga_fit.figures(synthetic() * ripple)
    assert found["fit_leak_ratio"] == pytest.approx(abs(LEAK) / abs(ON), rel=0.05)
    assert found["fit_tank_k"] == pytest.approx(TANK, rel=0.02)
    assert found["fit_residual_deg"] < 0.3


def test_tank_factor_removes_what_the_plain_form_leaves():
    print("vga fit: plain form against tank-detuned vectors")
    found = vga_fit.figures(synthetic())
    assert found["fit_residual_plain_deg"] > 1.0
    assert found["fit_residual_deg"] < 1e-6


def test_plain_form_fits_vectors_without_tank():
    print("vga fit: plain form on vectors with no detuning")
    found = vga_fit.figures(synthetic(k=0.0))
    assert found["fit_residual_plain_deg"] < 1e-6
    assert abs(found["fit_tank_k"]) < 1e-8


def test_script_prints_figures(tmp_path):
    print("vga fit: script on a good file")
    write_codes(tmp_path, synthetic())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"fit_residual_deg", "fit_leak_ratio", "fit_tank_k", "fit_residual_plain_deg"}
    assert float(printed["fit_tank_k"]) == pytest.approx(TANK, rel=1e-4)


def test_script_fails_without_its_file(tmp_path):
    print("vga fit: script with no data file")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "vga fit" in result.stderr


@pytest.mark.parametrize("garble", ["text", "short", "columns", "nan", "order"])
def test_script_fails_on_garbled_file(tmp_path, garble):
    print(f"vga fit: script on a garbled file ({garble})")
    write_codes(tmp_path, synthetic())
    path = os.path.join(tmp_path, vga_fit.DATA)
    lines = open(path).read().splitlines()
    if garble == "text":
        lines[5] = "Error: no such vector response"
    elif garble == "short":
        lines = lines[:20]
    elif garble == "columns":
        lines = [" ".join(line.split()[:2]) for line in lines]
    elif garble == "nan":
        lines[7] = " 7.0 nan 0.0"
    else:
        lines[3], lines[4] = lines[4], lines[3]
    with open(path, "w") as data:
        data.write("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "vga fit" in result.stderr
