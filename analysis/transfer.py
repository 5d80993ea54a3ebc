import math

import numpy as np

from analysis import clock

LOW_HZ = 10e3
POINTS = 2000
FIT_CYCLES = 40
TAIL_CYCLES = 20
TAIL_LIMIT = 2e-3
LOW_LIMIT = 0.05
FLOOR = 1e-6
EDGE = 0.9995


def impulse_response(errors, step_index, step, baseline):
    """Impulse response of the ring phase to the reference phase, one value a reference cycle.

    errors holds the detector error (fb minus ref) of each comparison, and the reference
    edges from comparison step_index on arrive step later (step in the unit of errors). The
    ring phase is the running sum of the ring's own N-period intervals, each the detector
    error plus the reference period that it was compared against, so its first difference
    is that interval. baseline is the settled offset, either one number or the errors of a
    run from the same state without the step, which must match errors before the step.
    Returns h[j] = (errors[step_index + j] - baseline[step_index + j]) / step, plus 1 at
    j = 0 for the reference period that holds the step.
    """
    errors = clock._series("errors", errors, 1)
    step = clock._number("step", step)
    if step == 0:
        raise ValueError("step must not be zero")
    if not 0 <= step_index < errors.size:
        raise ValueError(f"the step at comparison {step_index} is outside the {errors.size} errors")
    if np.ndim(baseline) == 0:
        offset = np.full(errors.size, clock._number("baseline", baseline))
    else:
        offset = clock._series("baseline", baseline, errors.size)[:errors.size]
        before = np.abs(errors[:step_index] - offset[:step_index])
        if before.size and before.max() > FLOOR * abs(step):
            raise ValueError(f"the runs with and without the step differ by {before.max():.3g} before the step")
    response = (errors[step_index:] - offset[step_index:]) / step
    response[0] += 1.0
    return response


def frequency_grid(fref, low=LOW_HZ, points=POINTS):
    """Frequencies from low to fref / 2: log-spaced, merged with as many spaced evenly."""
    fref = clock._number("fref", fref, positive=True)
    if not 0 < low < fref / 2:
        raise ValueError(f"the lowest frequency {low} must lie between 0 and fref / 2")
    grid = np.concatenate([np.geomspace(low, fref / 2, points), np.linspace(low, fref / 2, points)])
    return np.unique(grid)


def transfer(response, frequencies, fref):
    """H(f) = sum of h[j] exp(-i 2 pi f j / fref), the response sampled once a reference cycle."""
    response = clock._series("response", response, 1)
    frequencies = np.asarray(frequencies, dtype=float)
    cycles = np.arange(response.size)
    return np.exp(-2j * np.pi * np.outer(frequencies / fref, cycles)) @ response


def corner_frequency(response, fref, low=LOW_HZ, points=POINTS):
    """The first frequency above low where |H| falls 3.01 dB below |H(low)|, by bisection."""
    frequencies = frequency_grid(fref, low, points)
    magnitude = np.abs(transfer(response, frequencies, fref))
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise ValueError(f"|H| stays within 3 dB of its value at {low:.3g} Hz up to fref / 2")
    upper = frequencies[below[0]]
    lower = frequencies[below[0] - 1]
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        if abs(transfer(response, [middle], fref)[0]) < target:
            upper = middle
        else:
            lower = middle
    return float(0.5 * (lower + upper))


def peaking_db(response, fref, low=LOW_HZ, points=POINTS):
    """Largest |H(f)| from low to fref / 2 over |H(low)|, in dB; 0 when |H| never rises."""
    magnitude = np.abs(transfer(response, frequency_grid(fref, low, points), fref))
    return float(20 * math.log10(magnitude.max() / magnitude[0]))


def _modes(values, first, second):
    # least squares of values against first ** j and second ** j for every pair of roots
    cycles = np.arange(values.size)
    a = first[..., None] ** cycles
    b = second[..., None] ** cycles
    aa, bb, ab = (a * a).sum(-1), (b * b).sum(-1), (a * b).sum(-1)
    ay, by = (a * values).sum(-1), (b * values).sum(-1)
    determinant = aa * bb - ab * ab
    with np.errstate(divide="ignore", invalid="ignore"):
        scale_a = (bb * ay - ab * by) / determinant
        scale_b = (aa * by - ab * ay) / determinant
        residual = ((scale_a[..., None] * a + scale_b[..., None] * b - values) ** 2).sum(-1)
    return np.where(np.isfinite(residual) & (first > second), residual, np.inf)


def _one_mode(values):
    cycles = np.arange(values.size)
    centre, width = 0.0, EDGE
    for _ in range(12):
        roots = np.clip(np.linspace(centre - width, centre + width, 81), -EDGE, EDGE)
        basis = roots[:, None] ** cycles
        scale = (basis @ values) / (basis * basis).sum(-1)
        residual = ((scale[:, None] * basis - values) ** 2).sum(-1)
        centre, width = roots[int(np.argmin(residual))], width / 20
    return float(centre), math.sqrt(float(residual.min()) / values.size)


def roots(response, floor=FLOOR, cycles=FIT_CYCLES):
    """The loop's two roots from a second-order fit of the impulse response.

    h[j] for j from 1 to cycles is fitted as A r1^(j - 1) + B r2^(j - 1), least squares over
    r1, r2, A and B (A and B are linear at each pair of roots, and the pair is searched on a
    grid from -0.9995 to 0.9995 refined five times). Cycle 0 holds the step itself and is
    left out, so that the ring's memory of the stretched period, which is far from linear
    for a step of several ps, enters only A and B. When one root alone leaves an rms residual
    within floor (the resolution of the response), the response holds one mode and the
    other root is 0. Returns the root nearer 1 (slow), the other (alternating) and the rms
    residual, in units of the response.
    """
    response = clock._series("response", response, cycles + 1)
    values = response[1:cycles + 1]
    if not np.any(values):
        raise ValueError("the response is zero after the step")
    slow, residual = _one_mode(values)
    if residual <= floor:
        return slow, 0.0, residual

    centre_first, centre_second, width, count = 0.0, 0.0, EDGE, 401
    for _ in range(6):
        first = np.clip(np.linspace(centre_first - width, centre_first + width, count), -EDGE, EDGE)
        second = np.clip(np.linspace(centre_second - width, centre_second + width, count), -EDGE, EDGE)
        grid_first, grid_second = np.meshgrid(first, second, indexing="ij")
        residual = _modes(values, grid_first, grid_second)
        index = np.unravel_index(int(np.argmin(residual)), residual.shape)
        centre_first, centre_second = float(grid_first[index]), float(grid_second[index])
        width = 2 * width / (count - 1) * 4
        count = 41
    if max(abs(centre_first), abs(centre_second)) >= EDGE:
        raise ValueError(f"a root of the fit ends on the edge of its grid ({centre_first:.4g}, {centre_second:.4g})")
    return centre_first, centre_second, math.sqrt(float(residual[index]) / values.size)


def analyse(errors, step_index, step, baseline, fref, floor=FLOOR):
    """Transfer from reference phase to ring phase around a reference phase step.

    The impulse response (impulse_response) must have died out within the run: over its
    last TAIL_CYCLES cycles |h| stays within TAIL_LIMIT. H(f) is its sum against
    exp(-i 2 pi f j / fref) from 10 kHz to fref / 2. |H(10 kHz)| must lie within LOW_LIMIT
    of 1, since the ring phase follows the reference; the -3 dB frequency and the peaking
    are taken against it, because a pump whose UP and DN currents differ leaves it off 1 by
    about their difference when the step reverses the detector error. Returns bw_hz,
    peaking_db, transfer_low (|H(10 kHz)|), half_rate_db (|H(fref / 2)| against it),
    root_slow, root_alt, root_fit_rms and the response.
    """
    response = impulse_response(errors, step_index, step, baseline)
    if response.size < max(TAIL_CYCLES, FIT_CYCLES + 1):
        raise ValueError(f"{response.size} cycles follow the step, {max(TAIL_CYCLES, FIT_CYCLES + 1)} are needed")
    tail = float(np.abs(response[-TAIL_CYCLES:]).max())
    if tail > TAIL_LIMIT:
        raise ValueError(f"the response has not died out in the run: |h| reaches {tail:.3g} in its last {TAIL_CYCLES} cycles")
    low = float(abs(transfer(response, [LOW_HZ], fref)[0]))
    if abs(low - 1) > LOW_LIMIT:
        raise ValueError(f"|H({LOW_HZ:.0f} Hz)| is {low:.4g}, not within {LOW_LIMIT} of 1")
    half = float(abs(transfer(response, [fref / 2], fref)[0]))
    slow, alternating, residual = roots(response, floor)
    return {"bw_hz": corner_frequency(response, fref), "peaking_db": peaking_db(response, fref), "transfer_low": low,
            "half_rate_db": 20 * math.log10(max(half, 1e-12) / low), "root_slow": slow, "root_alt": alternating,
            "root_fit_rms": residual, "response": response}
