# ==============================================================================
# curves.py  tuning curve fit and injection correction curve
# ==============================================================================

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import brentq

from rebec import ring
from rebec.model.params import ModelError

GRID_POINTS = 401


# ------------------------------------------------------------------------------
# Ring tuning curve
# ------------------------------------------------------------------------------

def tuning_fit(params, band, degree=3):
    """Ring frequency f(v) of one band, a least-squares cubic in vctrl."""
    if band not in params.bands:
        raise ModelError(f"band {band} was not measured")
    vctrl, freq = params.bands[band]
    return Polynomial.fit(vctrl, freq, min(degree, vctrl.size - 1))


def kvco(fit, vctrl):
    """Kvco = df/dvctrl of the fitted curve, in Hz/V (negative in this ring)."""
    return float(fit.deriv()(vctrl))


def solve_vctrl(fit, target, low, high):
    """vctrl in [low, high] at which f(v) = target, or None."""
    grid = np.linspace(low, high, GRID_POINTS)
    rest = fit(grid) - target
    hits = np.nonzero(np.sign(rest[:-1]) != np.sign(rest[1:]))[0]
    if rest[-1] == 0:
        return float(grid[-1])
    if hits.size == 0:
        return None
    i = hits[0]
    return float(brentq(lambda v: fit(v) - target, grid[i], grid[i + 1], xtol=1e-9))


def operating_point(params, target, band=None):
    """Band and vctrl that give the ring frequency target inside the window.

    Without a band given, the band whose vctrl lies nearest the window
    centre is taken.
    """
    low, high = params.window
    centre = 0.5 * (low + high)
    best = None
    for number in sorted(params.bands) if band is None else [band]:
        vctrl = solve_vctrl(tuning_fit(params, number), target, low, high)
        if vctrl is not None and (best is None or abs(vctrl - centre) < abs(best[1] - centre)):
            best = (number, vctrl)
    if best is None:
        where = "any band" if band is None else f"band {band}"
        raise ModelError(f"{where} does not reach {target / 1e9:.4f} GHz in the window")
    return best


# ------------------------------------------------------------------------------
# Injection correction curve
# ------------------------------------------------------------------------------

def correction(params, name="nominal"):
    """Lock point L and beta of one correction curve.

    L is the error (p0's free-running fall less the pulse start) at which
    the shift crosses zero going down; beta = -dS/dx there.
    """
    if name not in params.injection:
        raise ModelError(f"no injection.{name} curve")
    error, shift = params.injection[name]
    try:
        lock, beta, _, _ = ring.correction_figures(error, shift)
    except ring.RingError as failure:
        raise ModelError(f"injection.{name}: {failure}") from None
    if not 0 < beta < 1:
        raise ModelError(f"injection.{name}: beta {beta:.3g} outside (0, 1)")
    return lock, beta


def correction_function(params, name="nominal"):
    """S(x): the shift of one pulse against the error x from the lock point.

    S(x) = shift(L + x), interpolated on the measured curve and held at its
    ends; near lock S(x) = -beta x.
    """
    lock, _ = correction(params, name)
    error, shift = params.injection[name]
    return lambda x: np.interp(lock + x, error, shift)
