import numpy as np

from analysis import clock


def pulses(rises, falls):
    """(start, width) of each pulse, from its rising edges and falling edges (s)."""
    rises = clock._series("rises", rises, 0)
    falls = clock._series("falls", falls, 0)
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise ValueError(f"the pulse that rises at {rise:.6g} s does not fall")
        found.append((float(rise), float(after[0] - rise)))
    return found


def cycle_rows(ref_q, fb_q, ref, mux_out, up, dn, vctrl, n):
    """Each comparison of a locked loop read edge by edge (s and V).

    ref_q and fb_q are the detector's input edges, ref the reference edges at the ring's
    input and mux_out the ring's rising edges after the mux. up and dn are (start, width)
    pulses and vctrl holds the control voltage just before each ref_q edge. The injected
    edge is the first mux_out rise within half a ring period of its reference edge; period
    is the injected period (from the ring's last own edge), after the one that follows it,
    and free the mean of the periods in the middle of the count. The last row has no
    vctrl_step, and a comparison whose injected edge or count is not complete has no
    periods.
    """
    ref_q = clock._edges("ref_q", ref_q, 2)
    fb_q = clock._edges("fb_q", fb_q, 1)
    ref = clock._edges("ref", ref, 1)
    mux_out = clock._edges("mux_out", mux_out, 2 * n)
    vctrl = clock._series("vctrl", vctrl, ref_q.size)
    if vctrl.size != ref_q.size:
        raise ValueError(f"vctrl holds {vctrl.size} values for {ref_q.size} ref_q edges")
    if n < 8:
        raise ValueError(f"a count of {n} leaves no middle periods")
    errors = clock.detector_errors(ref_q, fb_q)
    reference_period = float(np.median(np.diff(ref_q)))
    ring_period = reference_period / n
    rows = []
    for index, edge in enumerate(ref_q):
        span = (edge - 0.5 * reference_period, edge + 0.5 * reference_period)
        row = {"error": float(errors[index]),
               "up": sum(width for start, width in up if span[0] <= start < span[1]),
               "dn": sum(width for start, width in dn if span[0] <= start < span[1]),
               "vctrl": float(vctrl[index]),
               "vctrl_step": float(vctrl[index + 1] - vctrl[index]) if index + 1 < vctrl.size else None,
               "period": None, "after": None, "free": None}
        inputs = ref[(ref > span[0]) & (ref <= edge)]
        if inputs.size:
            position = int(np.searchsorted(mux_out, inputs[-1]))
            if (0 < position and position + n < mux_out.size
                    and mux_out[position] - inputs[-1] < 0.5 * ring_period):
                periods = np.diff(mux_out[position - 1:position + n + 1])
                free = float(np.mean(periods[3:n - 2]))
                row |= {"period": float(periods[0]), "after": float(periods[1]), "free": free}
        rows.append(row)
    return rows


def roots(response):
    """Roots of e(k+1) = a e(k) + b e(k-1) + c, least squares over a step response."""
    values = np.asarray(response, dtype=float)
    if values.size < 6:
        raise ValueError("the response is too short for its roots")
    columns = np.column_stack([values[1:-1], values[:-2], np.ones(values.size - 2)])
    (a, b, _), *_ = np.linalg.lstsq(columns, values[2:], rcond=None)
    found = np.roots([1.0, -a, -b])
    return sorted(found, key=lambda root: -root.real)
