import math

import numpy as np


def _series(name, values, minimum):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat list of numbers, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _edges(name, values, minimum):
    edges = _series(name, values, minimum)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must increase from edge to edge")
    return edges


def _number(name, value, positive=False):
    if value is None or isinstance(value, (bool, str)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, not {number}")
    return number


def crossings(time, values, level, edge):
    """Times (s) where values cross level, linearly interpolated; edge is "rise" or "fall"."""
    time = _series("time", time, 2)
    values = _series("values", values, 2)
    if values.size != time.size:
        raise ValueError(f"time has {time.size} samples and values {values.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase at every sample")
    level = _number("level", level)

    high = values >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f'edge must be "rise" or "fall", not {edge!r}')

    start, stop = time[index], time[index + 1]
    before, after = values[index], values[index + 1]
    return start + (level - before) * (stop - start) / (after - before)


def frequency(edges):
    """Mean frequency (Hz) over a run of edges of one kind."""
    edges = _edges("edges", edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_pct(rises, falls):
    """High time over period in percent, over the whole periods from the first rise to the last."""
    rises = _edges("rises", rises, 2)
    falls = _edges("falls", falls, 1)

    # exactly one fall in every period
    after_start = np.searchsorted(falls, rises[:-1], side="right")
    before_end = np.searchsorted(falls, rises[1:], side="left")
    counts = before_end - after_start
    if np.any(counts != 1):
        period = int(np.flatnonzero(counts != 1)[0])
        raise ValueError(f"the period from the rise at {rises[period]:.6g} s holds "
                         f"{counts[period]} falls, not one")

    high = falls[after_start] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def tie(edges, period):
    """Time-interval error (s) of every edge against an ideal clock of period (s), mean removed."""
    edges = _edges("edges", edges, 2)
    period = _number("period", period, positive=True)

    # an interval far from the period means a missed edge or the wrong clock
    intervals = np.diff(edges)
    if np.any(intervals < 0.5 * period) or np.any(intervals > 1.5 * period):
        raise ValueError(f"edges range from {intervals.min():.6g} to {intervals.max():.6g} s apart, "
                         f"which is no clock of period {period:.6g} s")

    error = edges - (edges[0] + period * np.arange(edges.size))
    return error - error.mean()


def tie_pp(edges, period):
    """Peak-to-peak time-interval error (s)."""
    error = tie(edges, period)
    return float(error.max() - error.min())


def spur_dbc(edges, period, fref):
    """Reference spur (dBc) of a clock of period (s) from its time-interval error at fref (Hz)."""
    error = tie(edges, period)
    fref = _number("fref", fref, positive=True)
    fout = 1.0 / period
    per_reference = fout / fref
    if per_reference <= 2:
        raise ValueError(f"fref {fref:.6g} Hz must be below half the clock rate {fout:.6g} Hz")

    # latest stretch of whole reference periods
    count = 0
    for periods in range(int(error.size / per_reference + 1e-9), 0, -1):
        samples = periods * per_reference
        if abs(samples - round(samples)) < 1e-6:
            count = round(samples)
            break
    if count == 0:
        raise ValueError(f"{error.size} edges cover no whole number of reference periods "
                         f"at {per_reference:.6g} edges a period")
    error = error[-count:]

    phase = 2 * np.pi * fref * period * np.arange(count)
    amplitude = 2 * abs(np.sum(error * np.exp(-1j * phase))) / count
    if amplitude == 0:
        raise ValueError("the time-interval error holds nothing at fref")
    return 20 * math.log10(math.pi * fout * amplitude)


def detector_errors(ref_edges, fb_edges):
    """fb minus ref (s) for every reference rising edge, negative when fb leads."""
    ref = _edges("ref_edges", ref_edges, 2)
    fb = _edges("fb_edges", fb_edges, 1)
    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), after, before)
    errors = fb[nearest] - ref

    unpaired = np.flatnonzero(np.abs(errors) >= half)
    if unpaired.size:
        raise ValueError(f"the reference edge at {ref[unpaired[0]]:.6g} s has no fb edge "
                         f"within half a reference period")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("one fb edge pairs with two reference edges")
    return errors


def lock_wander(errors, cycles=16):
    """Peak-to-peak (s) of the last cycles detector errors."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise ValueError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    errors = _series("errors", errors, cycles)
    window = errors[-cycles:]
    return float(window.max() - window.min())


def start_error(errors):
    """Magnitude (s) of the first detector error."""
    return float(abs(_series("errors", errors, 1)[0]))


def inject_error(edges, injections, count, delay=0.0):
    """Injected period less the mean of the other count - 1 (s), one value an injection.

    The injected period ends at the first ring edge later than the injection time plus delay.
    Rising edges at mux_out take no delay; at fb, one ring period after the mux, half a ring
    period picks the edge that the injected one launched. Each value uses the count periods
    that end at the injected edge and the count - 1 before it.
    """
    edges = _edges("edges", edges, 3)
    injections = _edges("injections", injections, 1)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise ValueError(f"count must be a whole number of at least 2, not {count!r}")
    delay = _number("delay", delay)

    errors = []
    for injection in injections:
        end = int(np.searchsorted(edges, injection + delay, side="right"))
        if end >= edges.size:
            raise ValueError(f"no ring edge follows the injection at {injection:.6g} s")
        if end < count:
            raise ValueError(f"the injection at {injection:.6g} s has fewer than {count} ring periods before it")
        periods = np.diff(edges[end - count:end + 1])
        errors.append(periods[-1] - periods[:-1].mean())
    return np.asarray(errors)


def sampler_offset(ref_edges, fb_edges):
    """Raw fb minus raw ref (s) at the sampler's inputs, for the fb edge nearest each ref edge."""
    return detector_errors(ref_edges, fb_edges)


def period_by_count(edges, marks, count):
    """Mean period (s) at each position of the count, from the ring edges and one mark a count cycle.

    A mark is an edge of a signal that the counter makes once a cycle (sel or ring_div). Position
    0 is the period that holds the mark; only whole count cycles between two marks are used.
    """
    edges = _edges("edges", edges, 3)
    marks = _edges("marks", marks, 2)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise ValueError(f"count must be a whole number of at least 2, not {count!r}")

    rows = []
    for first, last in zip(marks[:-1], marks[1:]):
        start = int(np.searchsorted(edges, first, side="right")) - 1
        stop = int(np.searchsorted(edges, last, side="right")) - 1
        if start < 0 or stop >= edges.size - 1:
            continue
        if stop - start != count:
            raise ValueError(f"the count cycle from {first:.6g} s holds {stop - start} ring periods, not {count}")
        rows.append(np.diff(edges[start:stop + 1]))
    if not rows:
        raise ValueError("no whole count cycle lies between two marks inside the edges")
    return np.mean(rows, axis=0)


def pattern_pp(edges, marks, count):
    """Peak-to-peak (s) of the mean period over the positions of the count."""
    pattern = period_by_count(edges, marks, count)
    return float(pattern.max() - pattern.min())
