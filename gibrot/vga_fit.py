"""Gibrot VGA code fit"""

import os
import sys

import numpy as np
from scipy import optimize

DATA = "vga_codes.txt"
FULL = 31
FITTED = np.arange(1, FULL + 1)


class FitError(ValueError):
    """Code vectors that cannot be read or fitted."""


def read_codes(path):
    """Complex 80 GHz response of codes 0 to 31 from the bench's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}")
    if data.shape != (FULL + 1, 3):
        raise FitError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                       f"{FULL + 1} rows of code, real and imaginary part expected")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    if not np.array_equal(data[:, 0], np.arange(FULL + 1)):
        raise FitError(f"{path} does not list the codes 0 to {FULL} in order")
    response = data[:, 1] + 1j * data[:, 2]
    if np.any(np.abs(response[FITTED]) == 0):
        raise FitError(f"{path} has a code with zero output")
    return response


def model(codes, a, b, k=0.0):
    """On units weighted by a, off units leaking b, and the output tank detuned by k per code."""
    return (codes * a + (FULL - codes) * b) / (1 + 1j * k * codes)


def phase_residual_deg(codes, response, a, b, k=0.0):
    return np.degrees(np.angle(response / model(codes, a, b, k)))


def fit_plain(codes, response):
    """a and b without the tank factor, each code weighted by its own output."""
    basis = np.stack([codes, FULL - codes], axis=1) / response[:, None]
    (a, b), *_ = np.linalg.lstsq(basis, np.ones(len(codes), dtype=complex), rcond=None)
    return a, b


def fit_full(codes, response):
    """a, b and k of the full form, each code weighted by its own output.

    Multiplied out, the form is linear in the real and imaginary parts of a
    and b and in k, which gives the start. The fit then minimises the
    relative error of the form itself.
    """
    columns = [codes / response, 1j * codes / response, (FULL - codes) / response,
               1j * (FULL - codes) / response, -1j * codes]
    matrix = np.stack(columns, axis=1)
    start, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                np.concatenate([np.ones(len(codes)), np.zeros(len(codes))]), rcond=None)

    def relative_error(values):
        error = model(codes, values[0] + 1j * values[1], values[2] + 1j * values[3], values[4]) / response - 1
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(relative_error, start, x_scale="jac", xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise FitError(f"the fit did not converge: {result.message}")
    values = result.x
    return values[0] + 1j * values[1], values[2] + 1j * values[3], float(values[4])


def figures(response):
    """Fit figures over codes 1 to 31."""
    measured = response[FITTED]
    a, b, k = fit_full(FITTED, measured)
    plain_a, plain_b = fit_plain(FITTED, measured)
    return {"fit_residual_deg": float(np.max(np.abs(phase_residual_deg(FITTED, measured, a, b, k)))),
            "fit_leak_ratio": float(abs(b) / abs(a)),
            "fit_tank_k": k,
            "fit_residual_plain_deg": float(np.max(np.abs(phase_residual_deg(FITTED, measured, plain_a, plain_b)))),
            "a": a, "b": b}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("vga fit: SIGNOFF_DIR is not set; run it through signoff")
    path = os.path.join(folder, DATA)
    try:
        found = figures(read_codes(path))
    except FitError as error:
        raise SystemExit(f"vga fit: {error}")

    # report the fitted vectors, then the figures
    a, b = found.pop("a"), found.pop("b")
    print(f"vga fit: a {abs(a):.4g} at {np.degrees(np.angle(a)):.2f} deg, "
          f"b {abs(b):.4g} at {np.degrees(np.angle(b)):.2f} deg", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
