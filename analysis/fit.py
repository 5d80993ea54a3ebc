import math
from pathlib import Path

REFERENCE_MHZ = 250.0
RANGES = range(4)
BANDS = range(8)
PRESET_SETTLE_PS = 5000.0
WINDOW_MARGIN_V = 0.15

PUMP_RANGED = ["icp_up_r{r}_ua", "icp_dn_r{r}_ua", "trim_step_r{r}_ps"]

# leads (ps) of the PFD's width gain, where the pump bench gives it
PFD_GAIN_LEADS_PS = (1, 2, 3, 5, 8, 12, 20)


def _figure(figures, name, bench):
    if figures is None or name not in figures:
        raise ValueError(f"the {bench} bench gives no {name}")
    value = figures[name]
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{bench} figure {name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{bench} figure {name} is not finite")
    return value


def _positive(value, name):
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def ring_points(table):
    """The ring table as (control voltages, {band: GHz list}), every band on the same points."""
    from analysis import ring

    rows = ring._checked(table)
    missing = [band for band in BANDS if band not in rows]
    if missing:
        raise ValueError(f"the ring table has no band {missing[0]}")
    voltages = [vctrl for vctrl, _ in rows[0]]
    if len(voltages) < 3:
        raise ValueError("the ring table needs three control points a band")
    frequencies = {}
    for band in BANDS:
        if [vctrl for vctrl, _ in rows[band]] != voltages:
            raise ValueError(f"band {band} is not measured on the control points of band 0")
        frequencies[band] = [hz / 1e9 for _, hz in rows[band]]
    return voltages, frequencies


def pump_params(pump, vdd, repaired=True):
    """The parameters of the pump, trim, PFD and filter. A missing figure raises."""
    vdd = _positive(float(vdd), "vdd")
    params = {}
    for r in RANGES:
        for pattern in PUMP_RANGED:
            name = pattern.format(r=r)
            params[name] = _positive(_figure(pump, name, "pump"), name)
    params["pfd_reset_ps"] = _positive(_figure(pump, "pfd_reset_ps", "pump"), "pfd_reset_ps")
    # repaired=False stands for the detector before the per-cycle clear, and only then may
    # the figure be absent
    if repaired:
        params["pfd_clear_ps"] = _positive(_figure(pump, "pfd_clear_ps", "pump"), "pfd_clear_ps")
    # the offset at code 32 of each range where the bench gives it, else its one figure for every range
    ranged = all(f"pump_offset_r{r}_ps" in pump for r in RANGES)
    for r in RANGES:
        name = f"pump_offset_r{r}_ps" if ranged else "pump_offset_ps"
        params[f"pump_offset_r{r}_ps"] = _figure(pump, name, "pump")
    params["cf_pf"] = _positive(_figure(pump, "cf_pf", "pump"), "cf_pf")
    params |= pfd_gain_params(pump)

    # The pump bench gives the leakage as a lock-point offset at its own Icp. On the whole idle
    # vctrl node it is signed, positive charging vctrl; the filter alone gives only its size,
    # which is then taken as charging vctrl, as the preset switches leak at ss.
    icp_ua = 0.5 * (_positive(_figure(pump, "icp_up_ua", "pump"), "icp_up_ua")
                    + _positive(_figure(pump, "icp_dn_ua", "pump"), "icp_dn_ua"))
    if "idle_leak_offset_ps" in pump:
        leak_ps = _figure(pump, "idle_leak_offset_ps", "pump")
    else:
        leak_ps = abs(_figure(pump, "filter_leak_offset_ps", "pump"))
    params["filter_leak_na"] = leak_ps * icp_ua / (1e6 / REFERENCE_MHZ) * 1e3

    remaining = _figure(pump, "preset_error_pct", "pump") / 100
    if not 0 <= remaining < 1:
        raise ValueError(f"preset_error_pct must be 0 to 100, not {remaining * 100}")
    params["preset_tau_ps"] = PRESET_SETTLE_PS / math.log(1 / max(remaining, 1e-9))
    # preset taps as the pump bench settles them where it prints them, else the targets that it checks them against
    for name, target in (("top", vdd - WINDOW_MARGIN_V), ("mid", vdd / 2), ("bottom", WINDOW_MARGIN_V)):
        figure = f"preset_{name}_v"
        params[f"window_{name}_v"] = _positive(_figure(pump, figure, "pump"), figure) if figure in pump else target
    return params


def pfd_gain_params(pump):
    """The PFD's net width over the input lead at each of PFD_GAIN_LEADS_PS, for each side.

    The pump bench gives pfd_gain_up_Lps and pfd_gain_dn_Lps as the charge at a lead of L ps
    less the charge at lead 0, over the side's Icp times L. Without any of them the model's
    width follows the lead exactly (pfd_gain_points = 0); with only some of them the fit raises.
    """
    names = [f"pfd_gain_{side}_{lead}ps" for lead in PFD_GAIN_LEADS_PS for side in ("up", "dn")]
    given = [name for name in names if name in pump]
    if not given:
        return {"pfd_gain_points": 0}
    if len(given) != len(names):
        missing = next(name for name in names if name not in pump)
        raise ValueError(f"the pump bench gives part of the PFD's width gain but no {missing}")
    params = {"pfd_gain_points": len(PFD_GAIN_LEADS_PS)}
    for index, lead in enumerate(PFD_GAIN_LEADS_PS):
        params[f"pfd_gain_lead{index}_ps"] = float(lead)
        for side in ("up", "dn"):
            name = f"pfd_gain_{side}_{lead}ps"
            params[f"pfd_gain_{side}{index}"] = _positive(_figure(pump, name, "pump"), name)
    return params


def memory_slope(params, d_ps):
    """Slope of the ring's memory (ps of the next period a ps of injected period) at d_ps, as the
    model's edge mux takes it: straight on for one time constant beyond the measured span, then flat."""
    low, high, tau = params["inject_memory_d_low_ps"], params["inject_memory_d_high_ps"], params["inject_memory_tau_ps"]
    if d_ps < low - tau or d_ps > high + tau:
        return 0.0
    d_ps = min(max(d_ps, low), high)
    return params["inject_memory_a_ps"] / tau * math.exp(-d_ps / tau)


def loop_roots(g, m):
    """Roots of e(k+1) = (1 - g - m) e(k) + m e(k-1), the slow one first."""
    b = 1 - g - m
    root = math.sqrt(b * b + 4 * m) if b * b + 4 * m >= 0 else None
    if root is None:
        raise ValueError(f"g = {g} and m = {m} give complex roots")
    return (b + root) / 2, (b - root) / 2


def inject_memory(pairs):
    """The ring's memory of an injected period: m = c + a (1 - exp(-d / tau)), least squares.

    pairs holds (d, m) in seconds: d the injected period less the free-running one, m the
    period after the injected edge less the same. tau is searched on a grid from 2 to 60 ps,
    c and a are linear at each tau; a best tau at either end of the grid leaves the fit
    undecided and raises. Returns c, a, tau, the rms residual and the span of d, in seconds.
    """
    import numpy as np

    points = np.asarray(pairs, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 4:
        raise ValueError("the ring's memory needs four (d, m) pairs or more")
    if not np.all(np.isfinite(points)):
        raise ValueError("a (d, m) pair of the ring's memory is not finite")
    d, m = points[:, 0], points[:, 1]
    if np.ptp(d) < 5e-12:
        raise ValueError("the injected periods span under 5 ps, too little to fit the ring's memory")
    best = None
    grid = np.geomspace(2e-12, 60e-12, 300)
    for tau in grid:
        columns = np.column_stack([np.ones_like(d), 1.0 - np.exp(-d / tau)])
        (c, a), *_ = np.linalg.lstsq(columns, m, rcond=None)
        residual = float(np.sqrt(np.mean((columns @ np.array([c, a]) - m) ** 2)))
        if best is None or residual < best["residual"]:
            best = {"c": float(c), "a": float(a), "tau": float(tau), "residual": residual}
    if best["tau"] in (grid[0], grid[-1]):
        raise ValueError(f"the ring's memory fit ends on the edge of its tau grid ({best['tau'] * 1e12:.3g} ps)")
    return best | {"d_low": float(d.min()), "d_high": float(d.max())}


DETECTOR = ["window_high_v", "window_low_v", "phase_check_late_ps", "phase_check_early_ps", "ref_timer_trip_ns",
            "ref_timer_clear_ns"]


def detector_params(detector):
    """The lock detector's leaves: the window comparators' thresholds, the phase check's bounds and the
    reference timer's trip and clear times."""
    params = {name: _positive(_figure(detector, name, "lock detector"), name) for name in DETECTOR}
    if params["window_low_v"] >= params["window_high_v"]:
        raise ValueError("window_low_v must be below window_high_v")
    return params


def fit(table, pump, counter, sampler, vdd, detector=None, repaired=True):
    """Model parameters at one corner from the block benches' figures. A missing figure raises.

    detector holds the lock detector's figures for a model built with its leaves
    (MDLL_LOCK_DETECT); every one of them must be given then. repaired=False fits the
    detector from before the PFD's per-cycle clear and the qualifier window, without those
    two figures, to reproduce the slip that they repair.
    """
    vdd = _positive(float(vdd), "vdd")
    voltages, frequencies = ring_points(table)
    params = {"vdd": vdd, "fref_mhz": REFERENCE_MHZ, "ring_points": len(voltages)}
    for index, vctrl in enumerate(voltages):
        params[f"ring_vctrl{index}"] = vctrl
    for band in BANDS:
        for index, ghz in enumerate(frequencies[band]):
            params[f"ring_band{band}_f{index}_ghz"] = ghz

    params |= pump_params(pump, vdd, repaired)

    params["sel_delay_ps"] = _positive(_figure(counter, "sel_delay_ps", "counter"), "sel_delay_ps")
    params["qualifier_skew_ps"] = _figure(counter, "qualifier_skew_ps", "counter")
    # likewise the qualifier window: without it the model closes fb's gate with sel
    if repaired:
        params["qualifier_window_frac"] = _positive(_figure(counter, "qualifier_window_frac", "counter"), "qualifier_window_frac")
    for name in ("inject_memory_c_ps", "inject_memory_a_ps", "inject_memory_d_low_ps", "inject_memory_d_high_ps"):
        params[name] = _figure(counter, name, "counter")
    if params["inject_memory_d_low_ps"] >= params["inject_memory_d_high_ps"]:
        raise ValueError("the ring's memory was measured over no span of injected periods")
    params["inject_memory_tau_ps"] = _positive(_figure(counter, "inject_memory_tau_ps", "counter"), "inject_memory_tau_ps")
    params["sampler_offset_ps"] = _figure(sampler, "sampler_offset_ps", "sampler")
    params["early_delay_ps"] = _positive(_figure(sampler, "early_delay_ps", "sampler"), "early_delay_ps")
    params["ref_delay_ps"] = _positive(_figure(sampler, "ref_delay_ps", "sampler"), "ref_delay_ps")
    if params["early_delay_ps"] <= params["sampler_offset_ps"]:
        raise ValueError("early_delay_ps must exceed sampler_offset_ps")
    if detector is not None:
        params |= detector_params(detector)
    return params


def write_params(params, path):
    path = Path(path)
    lines = ["# loop model parameters, generated by analysis/fit.py from the block benches"]
    lines += [f"{name} = {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_params(path):
    """A params or case file as {key: value}. A line that is not key = number raises."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, sign, value = (text.split(None, 2) + ["", ""])[:3]
        try:
            params[key] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number} is not a line of key = number") from None
        if sign != "=" or not math.isfinite(params[key]):
            raise ValueError(f"{path}:{number} is not a line of key = number")
    return params


def _slopes(voltages, values):
    # monotone cubic (Fritsch and Carlson), as the model interpolates
    last = len(voltages) - 1
    secant = [(values[i + 1] - values[i]) / (voltages[i + 1] - voltages[i]) for i in range(last)]
    slope = [secant[0]] + [0.0 if secant[i - 1] * secant[i] <= 0 else 0.5 * (secant[i - 1] + secant[i])
                           for i in range(1, last)] + [secant[-1]]
    for i in range(last):
        if secant[i] == 0:
            slope[i] = slope[i + 1] = 0.0
            continue
        a, b = slope[i] / secant[i], slope[i + 1] / secant[i]
        h = a * a + b * b
        if h > 9:
            slope[i], slope[i + 1] = 3 * a / math.sqrt(h) * secant[i], 3 * b / math.sqrt(h) * secant[i]
    return slope


def ring_ghz(params, band, vctrl):
    count = int(params["ring_points"])
    voltages = [params[f"ring_vctrl{i}"] for i in range(count)]
    values = [params[f"ring_band{band}_f{i}_ghz"] for i in range(count)]
    slope = _slopes(voltages, values)
    if vctrl <= voltages[0]:
        return values[0] + slope[0] * (vctrl - voltages[0])
    if vctrl >= voltages[-1]:
        return values[-1] + slope[-1] * (vctrl - voltages[-1])
    i = max(index for index in range(count - 1) if voltages[index] <= vctrl)
    h = voltages[i + 1] - voltages[i]
    t = (vctrl - voltages[i]) / h
    return ((2 * t**3 - 3 * t**2 + 1) * values[i] + (t**3 - 2 * t**2 + t) * h * slope[i]
            + (-2 * t**3 + 3 * t**2) * values[i + 1] + (t**3 - t**2) * h * slope[i + 1])


def k_per_volt(params, band, vctrl):
    step = 1e-4
    return (ring_ghz(params, band, vctrl + step) - ring_ghz(params, band, vctrl - step)) / (2 * step) / ring_ghz(params, band, vctrl)


def fitted_g(params, band, vctrl, icp_range, error_ps):
    """K Icp / (Cf fref) at the lock point, with the pump current that the error's side sees."""
    side = "up" if error_ps >= 0 else "dn"
    icp_ua = params[f"icp_{side}_r{icp_range}_ua"]
    return k_per_volt(params, band, vctrl) * icp_ua * 1e-6 / (params["cf_pf"] * 1e-12 * params["fref_mhz"] * 1e6)


def bandwidth_mhz(g, fref_mhz=REFERENCE_MHZ):
    if not 0 < g < 1:
        raise ValueError(f"loop gain {g} is outside 0 to 1")
    return -math.log(1 - g) * fref_mhz / (2 * math.pi)


def gain_from_step(errors, step_index, settled_ps, cycles=8, skip=0):
    """Loop gain g from the detector errors (ps a cycle) around a reference phase step.

    The cycle at step_index holds the step. Its pump pulse moves the ring by g of the step,
    so the cycles after it start g of the step away from settled_ps on the other side and
    decay by (1 - g) a cycle. g comes from a least-squares line through the log of their
    distance from settled_ps, over cycles after the first skip. The ring's memory of the
    injected period adds a mode that alternates in sign (about -0.3 a cycle at tt, nearer -0.9
    at ff), so the distances are averaged over each pair of neighbouring cycles, which keeps
    the ratio of the slow mode that sets the bandwidth and cancels most of the other.
    """
    tail = errors[step_index + 1 + skip:step_index + 2 + skip + cycles]
    if step_index < 0 or len(tail) < cycles + 1 or any(value is None or not math.isfinite(value) for value in tail):
        raise ValueError(f"the step needs {cycles + 1} finite errors after cycle {step_index + skip}")
    distances = [0.5 * (a + b) - settled_ps for a, b in zip(tail, tail[1:])]
    if any(distance * distances[0] <= 0 for distance in distances):
        raise ValueError("the error after the step does not decay from one side")
    logs = [math.log(abs(distance)) for distance in distances]
    middle = (len(logs) - 1) / 2
    mean = sum(logs) / len(logs)
    slope = sum((k - middle) * (value - mean) for k, value in enumerate(logs)) / sum((k - middle) ** 2 for k in range(len(logs)))
    return 1 - math.exp(slope)
