"""Gibrot calibration"""

import itertools

import numpy as np
from scipy import optimize

from gibrot import measure, table

STEP_DEG = 22.5
TARGETS_DEG = STEP_DEG * np.arange(table.STATES)


class CalibrationError(RuntimeError):
    """Calibration could not place the states."""


def choose_varactors(i_phase_deg, q_phase_deg, quadrature_deg=90.0, tolerance_deg=0.25):
    """Varactor pair that brings Q closest to quadrature with I.

    i_phase_deg[v] is the I path's phase with the I bank at code v, and
    q_phase_deg[v] the Q path's with the Q bank at code v. Many pairs with the
    same code difference give nearly the same skew, so among those within
    tolerance_deg of the best, the pair nearest mid code is taken. That keeps
    trim in hand for temperature and ageing on both banks.
    """
    i_phase = measure._finite("I phases", i_phase_deg, 2 ** table.VARACTOR_BITS)
    q_phase = measure._finite("Q phases", q_phase_deg, 2 ** table.VARACTOR_BITS)
    skew = measure.wrap_deg(q_phase[None, :] - i_phase[:, None] - quadrature_deg)
    codes = np.arange(2 ** table.VARACTOR_BITS)
    spread = np.abs(codes[:, None] - table.VARACTOR_MID) + np.abs(codes[None, :] - table.VARACTOR_MID)
    near = np.abs(skew) <= np.abs(skew).min() + tolerance_deg
    vi, vq = np.unravel_index(np.argmin(np.where(near, spread, np.iinfo(int).max)), skew.shape)
    return int(vi), int(vq), float(skew[vi, vq])


def candidates(i_vectors, q_vectors, leak):
    """Every sum of one I vector and one Q vector, less the leak counted twice.

    i_vectors[p, c] is the output with the I path alone at polarity p and code c;
    q_vectors likewise. leak is the output with both codes at zero.
    """
    i_vectors = measure._finite("I vectors", i_vectors)
    q_vectors = measure._finite("Q vectors", q_vectors)
    if i_vectors.shape != (2, table.FULL_CODE + 1) or q_vectors.shape != i_vectors.shape:
        raise CalibrationError("code vectors must be 2 polarities by 32 codes")
    rows = [table.Row(ci, cq, pi, pq) for pi, ci, pq, cq in
            itertools.product(range(2), range(table.FULL_CODE + 1), range(2), range(table.FULL_CODE + 1))]
    sums = (i_vectors.reshape(-1, 1) + q_vectors.reshape(1, -1) - leak).reshape(-1)
    return rows, sums


def _select(sums, theta_deg, radius):
    targets = radius * np.exp(1j * np.radians(theta_deg + TARGETS_DEG))
    errors = np.abs(sums[None, :] / targets[:, None] - 1) ** 2
    chosen = np.argmin(errors, axis=1)
    return chosen, errors[np.arange(table.STATES), chosen]


def place_states(rows, sums):
    """Rows for the sixteen states on a common circle, with its phase and radius.

    The common phase and radius are searched: a coarse grid, then Nelder-Mead.
    The cost is the mean relative vector error, which weighs one degree like
    0.15 dB, with a slight pull towards the larger radius.
    """
    sums = np.asarray(sums)
    magnitudes = np.abs(sums)
    directions = np.angle(sums, deg=True)
    reach = []
    for state in range(table.STATES):
        near = np.abs(measure.wrap_deg(directions - TARGETS_DEG[state])) < 5
        if not np.any(near):
            raise CalibrationError(f"no code combination points near {TARGETS_DEG[state]:g} degrees")
        reach.append(magnitudes[near].max())
    largest = min(reach)

    def cost(point):
        theta, scale = point
        _, errors = _select(sums, theta, largest * scale)
        return errors.mean() - 1e-4 * scale

    starts = [(theta, scale) for theta in np.arange(0, STEP_DEG, 1.5) for scale in (0.7, 0.8, 0.9, 0.97)]
    best = min(starts, key=cost)
    result = optimize.minimize(cost, best, method="Nelder-Mead",
                               options={"xatol": 0.01, "fatol": 1e-9, "maxiter": 400})
    theta, scale = result.x if cost(result.x) <= cost(best) else best
    chosen, _ = _select(sums, theta, largest * scale)
    return [rows[index] for index in chosen], float(theta), float(largest * scale)


def neighbours(row):
    """Rows one code step away in I, Q or both, inside the code range."""
    found = []
    for di, dq in itertools.product((-1, 0, 1), repeat=2):
        if (di, dq) == (0, 0):
            continue
        ci, cq = row.i_code + di, row.q_code + dq
        if 0 <= ci <= table.FULL_CODE and 0 <= cq <= table.FULL_CODE:
            found.append(table.Row(ci, cq, row.i_neg, row.q_neg))
    return found


def step_cannot_help(output, predicted_step, target, margin=1.25):
    """True where a code step provably cannot bring output nearer its target.

    With the present error e = |output - target|, a step that moves the output
    by d lands at least |d| - e from the target, so it cannot beat e when
    |d| >= 2e. The step is predicted from the code sweeps by superposition,
    and margin covers the part of the measured step that superposition misses.
    """
    error = abs(output - target)
    return abs(predicted_step) >= 2 * margin * error


def predicted_step(row, trial, i_vectors, q_vectors):
    """Change of the output from row to trial, from the measured code vectors."""
    return (i_vectors[trial.i_neg, trial.i_code] - i_vectors[row.i_neg, row.i_code]
            + q_vectors[trial.q_neg, trial.q_code] - q_vectors[row.q_neg, row.q_code])


def fit_circle(outputs):
    """Common phase and radius of measured states."""
    outputs = measure._finite("outputs", outputs, table.STATES)
    offsets = np.angle(outputs, deg=True) - TARGETS_DEG
    theta = np.angle(np.sum(np.exp(1j * np.radians(offsets))), deg=True)
    return float(theta), float(np.exp(np.mean(np.log(np.abs(outputs)))))


def calibrate(shifter, log=print):
    """Table for one part, from runs of the whole shifter at 80 GHz.

    shifter(row, vi, vq) returns the complex output for one set of logic inputs.
    The order follows the plan's review: varactors first, code sweeps at that
    pair, selection, then confirmation with a one-step touch-up.
    """
    full, mid = table.FULL_CODE, table.VARACTOR_MID
    runs = 0

    # sweep varactor banks
    i_phase, q_phase = [], []
    for code in range(2 ** table.VARACTOR_BITS):
        i_phase.append(np.angle(shifter(table.Row(full, 0, 0, 0), code, mid), deg=True))
        q_phase.append(np.angle(shifter(table.Row(0, full, 0, 0), mid, code), deg=True))
        runs += 2
    vi, vq, skew = choose_varactors(i_phase, q_phase)
    log(f"varactors vi={vi} vq={vq}, quadrature skew {skew:.2f} deg")

    # sweep codes at that pair
    leak = shifter(table.Row(0, 0, 0, 0), vi, vq)
    i_vectors = np.zeros((2, full + 1), complex)
    q_vectors = np.zeros((2, full + 1), complex)
    for polarity, code in itertools.product(range(2), range(full + 1)):
        i_vectors[polarity, code] = shifter(table.Row(code, 0, polarity, 0), vi, vq)
        q_vectors[polarity, code] = shifter(table.Row(0, code, 0, polarity), vi, vq)
        runs += 2
    log(f"code sweeps done, {runs + 1} runs so far")

    # place states on a common circle
    rows, sums = candidates(i_vectors, q_vectors, leak)
    chosen, theta, radius = place_states(rows, sums)
    log(f"circle at {theta:.2f} deg, radius {radius:.4g}")

    # confirm and touch up
    outputs = np.array([shifter(row, vi, vq) for row in chosen])
    runs += table.STATES
    theta, radius = fit_circle(outputs)
    skipped = 0
    for state, row in enumerate(chosen):
        target = radius * np.exp(1j * np.radians(theta + TARGETS_DEG[state]))
        best_error = abs(outputs[state] / target - 1)
        for trial in neighbours(row):

            # skip steps too large to lower a state already near its target
            step = predicted_step(chosen[state], trial, i_vectors, q_vectors)
            if step_cannot_help(outputs[state], step, target):
                skipped += 1
                continue

            output = shifter(trial, vi, vq)
            runs += 1
            error = abs(output / target - 1)
            if error < best_error:
                chosen[state], outputs[state], best_error = trial, output, error
    log(f"touch-up done, {skipped} steps skipped, {runs + 1} runs in all")
    return table.Table(tuple(chosen), vi, vq), outputs
