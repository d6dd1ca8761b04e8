# ==============================================================================
# spur.py  reference spur estimate from the steady drift and edge kicks
# ==============================================================================

import math

import numpy as np

from rebec.model.params import ModelError

OUTPUT_RATIO = 24
SAMPLES = 2000


def steady_drift(beta, offset):
    """Drift a cycle once the pump's net charge is zero with a static offset.

    The PFD holds x_post = -offset, the pulse removes beta x, so
    x = -offset / (1 - beta) and the drift is -beta / (1 - beta) offset.
    """
    if not 0 < beta < 1:
        raise ModelError(f"beta {beta:.3g} outside (0, 1)")
    return -beta / (1 - beta) * offset


def time_error(drift, rise, fall, samples=SAMPLES, duty=0.5):
    """One reference period of the output's time error, sampled mid-interval.

    The ring's own drift d_ring ramps over the cycle, the falling-edge kick
    steps it at duty x T, and the rising-edge kick lands with the pulse at
    t = 0. The pulse takes out the whole cycle's drift, so
    d_ring = drift - rise - fall.
    """
    share = (np.arange(samples) + 0.5) / samples
    ramp = drift - rise - fall
    return ramp * share + fall * (share >= duty)


def spur_dbc(error, f_ref, ratio=OUTPUT_RATIO):
    """Sideband at f_ref of one period of time error, in dBc.

    The Fourier term at f_ref, amplitude A seconds, is a phase modulation of
    2 pi A / T_out radians at the output, whose sidebands stand at
    20 log10(pi A / T_out); a sawtooth of peak-to-peak d gives
    20 log10(d / T_out).
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 8 or not np.all(np.isfinite(error)):
        raise ModelError("time error needs at least eight finite samples")
    share = (np.arange(error.size) + 0.5) / error.size
    term = 2 * np.mean(error * np.exp(-2j * np.pi * share))
    t_out = 1.0 / (ratio * f_ref)
    amplitude = abs(term)
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(math.pi * amplitude / t_out)


def estimate(beta, offset, rise, fall, f_ref):
    """Spur from the steady drift and the kicks at one reference frequency."""
    return spur_dbc(time_error(steady_drift(beta, offset), rise, fall), f_ref)
