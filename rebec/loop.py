# ==============================================================================
# loop.py  closed-loop figures from the loop run's waveforms
# ==============================================================================

import numpy as np
from scipy.optimize import curve_fit

from rebec.wave import WaveError, crossings

RATIO = 24


def _window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


# ------------------------------------------------------------------------------
# Phase against the reference
# ------------------------------------------------------------------------------

def cycle_phase(ref_edges, out_edges, ratio=RATIO):
    """Mean output edge time against each reference edge, one value a cycle.

    Each output edge in a reference cycle is taken modulo the output period
    Tref/ratio; the circular mean keeps the result free of wrap at the period.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if ref_edges.size < 2:
        raise WaveError("fewer than two reference edges")
    offsets = []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        period = (stop - start) / ratio
        inside = out_edges[(out_edges >= start) & (out_edges < stop)]
        if inside.size < ratio - 1:
            raise WaveError(f"{inside.size} output edges in the reference "
                            f"cycle at {start:.4g} s, {ratio} expected")
        angle = np.angle(np.mean(np.exp(2j * np.pi * (inside - start) / period)))
        offsets.append((angle, period))
    angles = np.unwrap([angle for angle, _ in offsets])
    periods_out = np.array([period for _, period in offsets])
    return angles / (2 * np.pi) * periods_out


def lock_drift(ref_edges, out_edges, cycles=8, ratio=RATIO):
    """Spread of the per-cycle output phase over the last cycles, in seconds."""
    phase = cycle_phase(ref_edges, out_edges, ratio)
    if phase.size < cycles:
        raise WaveError(f"{phase.size} reference cycles, {cycles} needed")
    last = phase[-cycles:]
    return float(np.max(last) - np.min(last))


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def ref_spur_dbc(ref_edges, out_edges, cycles=8, ratio=RATIO):
    """Sideband at the reference offset, from the output edges' time error.

    The edges of the last whole reference cycles are fitted to a straight
    grid; the time error's Fourier term at f_ref is a phase modulation of
    amplitude a rad, whose two sidebands each stand at (a/2)^2 of the carrier.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise WaveError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]
    edges = _window(out_edges, start, stop - 1e-15)
    if edges.size < cycles * ratio - 1:
        raise WaveError(f"{edges.size} output edges in {cycles} reference cycles")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    error = edges - (intercept + slope * index)
    f_ref = cycles / (stop - start)
    phase = 2 * np.pi * error / slope
    term = 2 / edges.size * np.sum(phase * np.exp(-2j * np.pi * f_ref * edges))
    return float(20 * np.log10(max(abs(term) / 2, 1e-12)))


# ------------------------------------------------------------------------------
# Duty cycle and power
# ------------------------------------------------------------------------------

def duty_range(time, value, start, stop, level=None):
    """Least and greatest duty cycle, in percent, of the whole cycles in a window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = (time >= start) & (time <= stop)
    time, value = time[keep], value[keep]
    if level is None:
        low, high = np.percentile(value, [2, 98])
        if high - low <= 0:
            raise WaveError("output does not swing")
        level = 0.5 * (low + high)
    rises = crossings(time, value, level, +1)
    falls = crossings(time, value, level, -1)
    if rises.size < 3:
        raise WaveError(f"{rises.size} rising edges in the window")
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise WaveError(f"{fall.size} falling edges in the cycle at {first:.4g} s")
        duties.append((fall[0] - first) / (second - first))
    duties = 100 * np.array(duties)
    return float(duties.min()), float(duties.max())


def mean_power(time, current, volts, start, stop):
    """Time-weighted mean power drawn from a source, for ngspice's sign of i(V)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise WaveError("no samples in the power window")
    drawn = -current[keep] * volts
    return float(np.trapezoid(drawn, time[keep]) / (time[keep][-1] - time[keep][0]))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def time_constant(time, value, start):
    """Time constant of an exponential settling from start on."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 10:
        raise WaveError("too few samples to fit a settling")
    t, v = time[keep] - start, value[keep]
    guess = (v[-1], v[0] - v[-1], max(t[-1] / 5, 1e-12))

    def settling(t, final, step, tau):
        return final + step * np.exp(-t / tau)

    try:
        (final, step, tau), _ = curve_fit(settling, t, v, p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise WaveError(f"settling fit failed: {error}") from error
    if not np.isfinite(tau) or tau <= 0:
        raise WaveError("settling fit gave no decaying exponential")
    if tau > 3 * t[-1]:
        raise WaveError(f"settling time constant {tau:.3g} s is beyond the "
                        f"{t[-1]:.3g} s window")
    return float(tau)


# ------------------------------------------------------------------------------
# Tracking residual
# ------------------------------------------------------------------------------

def prepulse_errors(time, p0, inj, lock, skip=2):
    """p0's free-running fall against the lock point just before each pulse.

    The falls between two pulses, less the first `skip` after a pulse (still
    moving with the pulse's own kick), are fitted to a straight line of edge
    index, and the line is carried on to the fall nearest the next pulse's
    start. The error is that predicted fall, less the pulse start, less the
    lock point: positive when the ring is late. One value for each pulse that
    has at least three free-running falls before it.
    """
    return prepulse_table(time, p0, inj, lock, skip)[1]


def prepulse_table(time, p0, inj, lock, skip=2):
    """Start times of the pulses from the second on, and their pre-pulse
    errors as prepulse_errors gives them."""
    time = np.asarray(time, dtype=float)
    p0 = np.asarray(p0, dtype=float)
    inj = np.asarray(inj, dtype=float)
    pulses = crossings(time, inj, 0.5 * np.max(inj), +1)
    if pulses.size < 2:
        raise WaveError(f"{pulses.size} injection pulses, two or more needed")
    level = 0.5 * (np.percentile(p0, 98) + np.percentile(p0, 2))
    falls = crossings(time, p0, level, -1)
    errors = []
    for before, start in zip(pulses[:-1], pulses[1:]):
        inside = falls[(falls > before) & (falls < start)]
        if inside.size < skip + 3:
            raise WaveError(f"{inside.size} p0 falls between the pulses at "
                            f"{before:.4g} and {start:.4g} s")
        free = inside[skip:]
        period = np.median(np.diff(free))
        if free[-1] > start - 0.5 * period:
            free = free[:-1]
        index = np.arange(free.size)
        slope, intercept = np.polyfit(index, free, 1)
        ahead = np.round((start + lock - intercept) / slope)
        errors.append(intercept + slope * ahead - start - lock)
    return pulses[1:], np.array(errors)


def residual(time, p0, inj, lock, cycles=8):
    """Mean pre-pulse error over the last cycles, in seconds."""
    errors = prepulse_errors(time, p0, inj, lock)
    if errors.size < cycles:
        raise WaveError(f"{errors.size} pre-pulse errors, {cycles} needed")
    return float(np.mean(errors[-cycles:]))


def steady_value(values, ratio):
    """Final value of a sequence settling geometrically at a known ratio.

    Fits values[n] = final + a ratio**n by least squares and returns
    (final, a). Injection removes the share beta of the phase error at each
    pulse, so a segment started off its steady state settles at 1 - beta.
    """
    values = np.asarray(values, dtype=float)
    if not 0.0 < ratio < 1.0:
        raise WaveError(f"settling ratio {ratio} outside (0, 1)")
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise WaveError(f"{values.size} usable values, three or more needed")
    basis = np.column_stack([np.ones(values.size), ratio ** np.arange(values.size)])
    (final, amplitude), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(final), float(amplitude)


# ------------------------------------------------------------------------------
# Phase-step response and pump charge
# ------------------------------------------------------------------------------

def step_response(ref_grid, out_edges, twin_edges=None, step_index=0, ratio=RATIO):
    """Per-cycle output phase from the step on, against the un-stepped grid.

    With a twin run (no step) the twin's phase is subtracted cycle by cycle,
    so that any drift left from the start cancels. Without one, the mean of
    the four cycles before the step is the baseline.
    """
    phase = cycle_phase(ref_grid, out_edges, ratio)
    if twin_edges is not None:
        twin = cycle_phase(ref_grid, twin_edges, ratio)
        response = phase - twin
    else:
        if step_index < 4:
            raise WaveError("fewer than four cycles before the step")
        response = phase - np.mean(phase[step_index - 4:step_index])
    return response[step_index:]


def step_error_pct(measured, predicted, step):
    """Largest difference of two per-cycle responses, in percent of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.size == 0 or predicted.size < measured.size:
        raise WaveError(f"{predicted.size} predicted cycles for {measured.size} measured")
    if step == 0:
        raise WaveError("zero step")
    return float(100 * np.max(np.abs(measured - predicted[:measured.size])) / abs(step))


def charge_per_cycle(sample_times, time, vctrl, vzero, c1, c2):
    """Net charge put on the filter in each interval between sample times.

    The filter holds C2 at vctrl and C1 at its zero node, so the charge is
    C2 dv(vctrl) + C1 dv(zero); positive is charge added (DN wins).
    """
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size < 2:
        raise WaveError("fewer than two sample times")
    time = np.asarray(time, dtype=float)
    if sample_times[0] < time[0] or sample_times[-1] > time[-1]:
        raise WaveError("sample times outside the run")
    v = np.interp(sample_times, time, vctrl)
    z = np.interp(sample_times, time, vzero)
    return c2 * np.diff(v) + c1 * np.diff(z)
