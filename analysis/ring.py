import math

REFERENCE_HZ = 250e6


def _checked(table):
    if not table:
        raise ValueError("ring table is empty")
    checked = {}
    for band, points in table.items():
        if points is None or len(points) < 2:
            raise ValueError(f"band {band} has fewer than two points")
        rows = []
        for point in points:
            if point is None or len(point) != 2:
                raise ValueError(f"band {band} has a point without both values: {point!r}")
            vctrl, frequency = point
            if vctrl is None or frequency is None:
                raise ValueError(f"band {band} has a missing value")
            vctrl, frequency = float(vctrl), float(frequency)
            if not (math.isfinite(vctrl) and math.isfinite(frequency)) or frequency <= 0:
                raise ValueError(f"band {band} has a bad point ({vctrl}, {frequency})")
            rows.append((vctrl, frequency))
        rows.sort()
        if len({vctrl for vctrl, _ in rows}) != len(rows):
            raise ValueError(f"band {band} repeats a control voltage")
        checked[int(band)] = rows
    return checked


def f_low(table):
    """Lowest frequency anywhere in the table (slowest band at the window bottom)."""
    return min(f for rows in _checked(table).values() for _, f in rows)


def f_high(table):
    """Highest frequency anywhere in the table (fastest band at the window top)."""
    return max(f for rows in _checked(table).values() for _, f in rows)


def overlap_pct(table):
    """Smallest overlap of adjacent band codes, in % of the narrower band's range."""
    rows = _checked(table)
    bands = sorted(rows)
    if len(bands) < 2:
        raise ValueError("overlap needs at least two bands")
    worst = math.inf
    for lower, upper in zip(bands, bands[1:]):
        spans = []
        for band in (lower, upper):
            values = [f for _, f in rows[band]]
            spans.append((min(values), max(values)))
        slow, fast = sorted(spans, key=lambda span: span[0] + span[1])
        narrower = min(slow[1] - slow[0], fast[1] - fast[0])
        if narrower <= 0:
            raise ValueError(f"bands {lower} and {upper}: a band has no tuning range")
        worst = min(worst, 100.0 * (slow[1] - fast[0]) / narrower)
    return worst


def overlap_frequency_pct(table):
    """Smallest overlap of adjacent bands, in % of the frequency at the middle of the overlap.

    A band search that confirms at the window top (count 66 of 64) and bottom (62 of 64)
    needs one band that spans 6.25 % around the target, so this must stay above that.
    """
    rows = _checked(table)
    spans = sorted((min(f for _, f in points), max(f for _, f in points)) for points in rows.values())
    if len(spans) < 2:
        raise ValueError("overlap needs at least two bands")
    worst = math.inf
    for slow, fast in zip(spans, spans[1:]):
        middle = 0.5 * (slow[1] + fast[0])
        worst = min(worst, 100.0 * (slow[1] - fast[0]) / middle)
    return worst


def k_per_volt(table, band):
    """(1/f) df/dvctrl at the band's middle control voltage, by central difference."""
    rows = _checked(table)
    if band not in rows:
        raise ValueError(f"band {band} is not in the table")
    points = rows[band]
    if len(points) < 3:
        raise ValueError(f"band {band} needs three points for a central difference")
    middle = 0.5 * (points[0][0] + points[-1][0])
    index = min(range(1, len(points) - 1), key=lambda i: abs(points[i][0] - middle))
    (v_before, f_before), (_, f_middle), (v_after, f_after) = points[index - 1:index + 2]
    return (f_after - f_before) / (v_after - v_before) / f_middle


def pick(table, target_hz, fast_ps):
    """Band and vctrl that put the ring at target_hz, running fast by fast_ps.

    fast_ps is the lead of the ring's Nth edge over the reference edge after one
    reference period, with N = target_hz / 250 MHz. The band is the one whose
    frequency at the middle of the window is nearest, and vctrl is interpolated
    linearly between the measured points of that band.
    """
    rows = _checked(table)
    for value in (target_hz, fast_ps):
        if value is None or not math.isfinite(float(value)):
            raise ValueError("target and lead must be finite numbers")
    if target_hz <= 0:
        raise ValueError("target frequency must be positive")
    count = target_hz / REFERENCE_HZ
    wanted = count / (1.0 / REFERENCE_HZ - fast_ps * 1e-12)

    def at_middle(band):
        points = rows[band]
        middle = 0.5 * (points[0][0] + points[-1][0])
        return _interpolate([(v, f) for v, f in points], middle)

    band = min(sorted(rows), key=lambda b: abs(at_middle(b) - wanted))
    points = rows[band]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= wanted <= max(f0, f1):
            if f1 == f0:
                return band, v0
            return band, v0 + (v1 - v0) * (wanted - f0) / (f1 - f0)
    raise ValueError(f"{wanted / 1e9:.3f} GHz is outside band {band}")


def _interpolate(points, x):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} is outside the measured control range")
