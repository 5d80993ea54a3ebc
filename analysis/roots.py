import math

import numpy as np

# three unknowns, and at least two more equations than that to judge the fit
MIN_POINTS = 6


def second_order(errors):
    """Roots of e(k+1) = p e(k) + q e(k-1) + r fitted by least squares to a sequence of
    detector errors, sorted as {"slow": the larger real root, "alt": the other, "imag": 0}
    or, for a complex pair, both real parts with the imaginary part's size.

    The constant r takes the settled offset, so the errors need not be taken from it first.
    Fewer than MIN_POINTS errors, a value that is not finite or a sequence that does not move
    raise ValueError.
    """
    try:
        values = np.asarray([float(value) for value in errors], dtype=float)
    except (TypeError, ValueError):
        raise ValueError("an error of the root fit is not a number") from None
    if len(values) < MIN_POINTS:
        raise ValueError(f"the root fit needs {MIN_POINTS} errors or more, not {len(values)}")
    if not np.all(np.isfinite(values)):
        raise ValueError("an error of the root fit is not finite")
    scale = float(np.max(np.abs(values - values.mean())))
    if scale == 0:
        raise ValueError("the errors do not move, so they hold no roots")
    values = values / scale
    columns = np.column_stack([values[1:-1], values[:-2], np.ones(len(values) - 2)])
    (p, q, _), _, rank, _ = np.linalg.lstsq(columns, values[2:], rcond=None)
    if rank < 3:
        raise ValueError("the errors are too regular to fix two roots and an offset")

    # z^2 - p z - q = 0
    discriminant = p * p + 4 * q
    if discriminant >= 0:
        first, second = (p + math.sqrt(discriminant)) / 2, (p - math.sqrt(discriminant)) / 2
        slow, alt = max(first, second), min(first, second)
        return {"slow": slow, "alt": alt, "imag": 0.0}
    return {"slow": p / 2, "alt": p / 2, "imag": math.sqrt(-discriminant) / 2}


def residual(errors, roots):
    """Rms of the fit's prediction error, in the errors' unit, for roots from second_order."""
    values = np.asarray(errors, dtype=float)
    p = roots["slow"] + roots["alt"]
    q = -(roots["slow"] * roots["alt"] + roots["imag"] ** 2)
    predicted = p * values[1:-1] + q * values[:-2]
    offset = float(np.mean(values[2:] - predicted))
    return float(np.sqrt(np.mean((values[2:] - predicted - offset) ** 2)))
