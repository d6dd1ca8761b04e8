# ==============================================================================
# cycles.py  cycle-by-cycle loop simulation at the reference rate
# ==============================================================================

import math

import numpy as np
from scipy.optimize import brentq

from rebec.model import curves, lpf
from rebec.model.params import ModelError

SPUR_BUDGET_DBC = -36.0
F_OUT_MAX = 8e9
BETA_MAX = 0.3
RESIDUAL_CYCLES = 8


def residual_limit(budget_dbc=SPUR_BUDGET_DBC, f_out=F_OUT_MAX, beta=BETA_MAX):
    """Largest pre-pulse error the reference spur budget allows.

    A drift d a cycle gives a sideband of 20 log10(d / T_out), so the
    -36 dBc budget at 8 GHz allows d = 125 ps x 10^(-36/20) = 1.98 ps a
    cycle. Each pulse removes beta of the pre-pulse error, and the drift it
    balances is d = beta x, so x may be at most d / beta, 1.98 / 0.3 = 6.6 ps
    at the largest allowed beta.
    """
    return 10 ** (budget_dbc / 20) / f_out / beta


def loop_setting(params, injection, gain):
    """Pump currents, series resistance and PFD offset of a mode.

    The 24-unit branch and the R1 bypass are enabled by gain AND inj_en.
    With the gain branch off the PFD zero moves to the low-gain pump zero.
    """
    if injection and gain:
        return (params.i_up_high, params.i_dn_high,
                lpf.parallel(params.r1, params.r_bypass), params.offset)
    return (params.i_up_low, params.i_dn_low, params.r1,
            params.offset + params.zero_low - params.zero_high)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(params, x0, v0, vc0, cycles, injection=True, gain=True, step=0.0,
             band=None, curve="nominal"):
    """Run the loop for a number of reference cycles.

    x is p0's free-running fall against the lock point just before the
    pulse (positive: the ring is late). A reference step D moves every
    reference edge from edge 0 on, so the pre-step state x0 becomes x0 - D.
    Each cycle k:

        x_post = x_k + S(x_k)               (injection on; x_k when off)
        e_k    = x_post + offset
        Q_k    = -I_up e_k (e_k > 0), -I_dn e_k (e_k < 0), a pulse of |e_k|
        s, v_mean from the exact filter update over the cycle
        x_k+1  = x_post + N / f(v_mean) - T_ref
        phase  = x_post + (x_k+1 - x_post) / 2 + D

    where phase is the cycle's mean ring timing against the un-stepped
    reference grid. Returns a dict of per-cycle arrays.
    """
    if cycles < 1:
        raise ModelError("at least one cycle needed")
    period, ratio = params.period, params.ratio
    if band is None:
        band, _ = curves.operating_point(params, ratio * params.f_ref)
    fit = curves.tuning_fit(params, band)
    shift = curves.correction_function(params, curve) if injection else (lambda x: 0.0)
    i_up, i_dn, r, offset = loop_setting(params, injection, gain)
    a, b = lpf.network(r, params.c1, params.c2)

    names = ("x", "x_post", "error", "vctrl", "drift", "phase")
    out = {name: np.zeros(cycles) for name in names}
    x, state = x0 - step, np.array([v0, vc0], dtype=float)
    for k in range(cycles):
        x_post = x + float(shift(x))
        error = x_post + offset

        # pump pulse, limited to one cycle
        width = min(abs(error), period)
        charge = -math.copysign(width, error) * (i_up if error > 0 else i_dn)
        state, v_mean = lpf.cycle(a, b, state, charge, width, period)

        frequency = float(fit(v_mean))
        if frequency <= 0:
            raise ModelError(f"ring stops at vctrl {v_mean:.3f} V in cycle {k}")
        drift = ratio / frequency - period
        for name, value in zip(names, (x, x_post, error, v_mean, drift,
                                       x_post + drift / 2 + step)):
            out[name][k] = value
        x = x_post + drift
    out.update(state=state, band=band, start_vctrl=v0, injection=injection, gain=gain)
    return out


def step_response(params, x0, v0, vc0, step, cycles, **mode):
    """Output phase with a reference step D less that of its twin without it."""
    stepped = simulate(params, x0, v0, vc0, cycles, step=step, **mode)
    twin = simulate(params, x0, v0, vc0, cycles, **mode)
    return stepped["phase"] - twin["phase"]


# ------------------------------------------------------------------------------
# Steady state and settling
# ------------------------------------------------------------------------------

def steady_state(params, injection=True, gain=True, curve="nominal"):
    """Pre-pulse error x and drift a cycle once the pump's charge is zero.

    e = 0 gives x_post = -offset, x + S(x) = -offset, and the drift
    x - x_post = -S(x); with S = -beta x this is -beta/(1-beta) offset.
    Without injection x = -offset and the ring runs on frequency.
    """
    offset = loop_setting(params, injection, gain)[3]
    if not injection:
        return -offset, 0.0
    error, _ = params.injection[curve]
    lock, _ = curves.correction(params, curve)
    shift = curves.correction_function(params, curve)
    rest = lambda x: x + float(shift(x)) + offset
    low, high = error[0] - lock, error[-1] - lock
    if rest(low) * rest(high) > 0:
        raise ModelError("no steady state inside the correction curve")
    x = brentq(rest, low, high, xtol=1e-16)
    return x, -float(shift(x))


def residual(run, cycles=RESIDUAL_CYCLES):
    """Mean |x_k| over the last cycles: the error each pulse still corrects."""
    if run["x"].size < cycles:
        raise ModelError(f"{run['x'].size} cycles, {cycles} needed for the residual")
    return float(np.mean(np.abs(run["x"][-cycles:])))


def start_state(params, error=-0.003, phase=50e-12, band=None):
    """Band, x0, vctrl and v_C1 of a start with a frequency and phase error.

    The ring runs slow, f = N f_ref (1 + error), and late by the phase, and
    C1 is charged to vctrl.
    """
    target = params.ratio * params.f_ref
    band, _ = curves.operating_point(params, target, band)
    fit = curves.tuning_fit(params, band)
    vctrl, _ = params.bands[band]
    v0 = curves.solve_vctrl(fit, target * (1 + error), vctrl[0], vctrl[-1])
    if v0 is None:
        raise ModelError(f"band {band} does not reach a {100 * error:+.2f} % start")
    return band, phase, v0, v0


def settling_time(params, run):
    """Time for the ring's frequency error to fall to 1/e of its start.

    The error is the drift a cycle less its steady value; it is placed at
    the middle of each cycle, the free-running start at t = 0, and it must
    stay below 1/e from the returned time to the end of the run.
    """
    _, settled = steady_state(params, run["injection"], run["gain"])
    period = params.period
    fit = curves.tuning_fit(params, run["band"])
    first = params.ratio / float(fit(run["start_vctrl"])) - period
    error = np.abs(np.concatenate(([first], run["drift"])) - settled)
    times = np.concatenate(([0.0], (np.arange(run["drift"].size) + 0.5) * period))
    limit = error[0] / math.e
    above = np.nonzero(error > limit)[0]
    if limit == 0 or above[-1] == error.size - 1:
        raise ModelError("run does not settle to 1/e of its start error")
    i = above[-1]
    return float(times[i] + (times[i + 1] - times[i])
                 * (error[i] - limit) / (error[i] - error[i + 1]))
