# ==============================================================================
# spur.py  reference spur from the output edges' time error
# ==============================================================================

import math
from collections import namedtuple

import numpy as np

from rebec.model.params import ModelError

OUTPUT_RATIO = 24
CYCLES = 8

Spur = namedtuple("Spur", "total drift edge")


def steady_drift(beta, offset):
    """Drift a cycle once the pump's net charge is zero with a static offset.

    The PFD holds x_post = -offset, the pulse removes beta x, so
    x = -offset / (1 - beta) and the drift is -beta / (1 - beta) offset.
    """
    if not 0 < beta < 1:
        raise ModelError(f"beta {beta:.3g} outside (0, 1)")
    return -beta / (1 - beta) * offset


def time_error(drift, rise, fall, edges=OUTPUT_RATIO, duty=0.5):
    """Time error of each output edge of one reference cycle, positive late.

    Edge 0 is the one that the injected p0 fall makes. The pulse and the
    rising-edge kick land just ahead of it and the falling-edge kick at
    duty x T, so between them the ring's own drift d_ring = drift - rise -
    fall ramps over the cycle:

        e[k] = d_ring k / N + fall [k / N >= duty]
    """
    share = np.arange(edges) / edges
    ramp = drift - rise - fall
    return ramp * share + fall * (share >= duty)


def spur_dbc(error, f_ref, ratio=OUTPUT_RATIO, cycles=CYCLES):
    """Sideband at f_ref of a repeating edge time error, in dBc.

    As the loop bench reads its output, `cycles` reference cycles of edges
    are fitted to a straight grid and the residual's Fourier term at f_ref,
    amplitude A seconds, is a phase modulation of 2 pi A / T_out radians,
    whose sidebands stand at 20 log10(pi A / T_out).
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size != ratio or not np.all(np.isfinite(error)):
        raise ModelError(f"time error needs {ratio} finite edges a reference cycle")
    t_out = 1.0 / (ratio * f_ref)
    index = np.arange(cycles * ratio)
    times = index * t_out + np.tile(error, cycles)
    slope, intercept = np.polyfit(index, times, 1)
    residual = times - (intercept + slope * index)
    term = 2 * np.mean(residual * np.exp(-2j * np.pi * index / ratio))
    amplitude = abs(term)
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(math.pi * amplitude / t_out)


def estimate(beta, offset, rise, fall, f_ref):
    """Spur of the steady drift and the kicks alone, without the injected edge."""
    return spur_dbc(time_error(steady_drift(beta, offset), rise, fall), f_ref)


def pattern(beta, offset, rise, fall, f_ref, displacement):
    """Spur of the drift ramp plus each edge's displacement by the pulse,
    and of either term alone.

    The displacement is the injected edge's block run, edge 0 first, less
    the step that the pulse leaves, so the ramp carries that step.
    """
    shift = np.asarray(displacement, dtype=float)
    if shift.shape != (OUTPUT_RATIO,) or not np.all(np.isfinite(shift)):
        raise ModelError(f"edge displacement needs {OUTPUT_RATIO} finite values")
    ramp = time_error(steady_drift(beta, offset), rise, fall)
    return Spur(total=spur_dbc(ramp + shift, f_ref), drift=spur_dbc(ramp, f_ref),
                edge=spur_dbc(shift, f_ref))
