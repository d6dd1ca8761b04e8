# ==============================================================================
# noise.py  timing noise of edges and of the ring's cycle
# ==============================================================================

import numpy as np

from rebec.model.params import ModelError


# ------------------------------------------------------------------------------
# One edge, or one ring cycle, from its ISF and its bias-point noise
# ------------------------------------------------------------------------------

def edge_terms(times, sensitivity, noise, frequency):
    """Timing terms of one window (an edge, or one ring cycle).

    times        bias points in the window (s), ascending, K of them
    sensitivity  h(t) of each node at those points (s/C), shape (nodes, K)
    noise        one-sided current noise into each node, held at the bias
                 point (A^2/Hz), shape (nodes, K, F)
    frequency    the F frequencies of `noise` (Hz), ascending; the last one
                 must lie above every flicker corner

    The white part of a node's noise is its value at the top frequency and
    the flicker part the excess below it. Nodes are taken as uncorrelated.

        A    = sum_n int h_n^2 S_n,white dt                   (s^2)
        B(f) = sum_n (int h_n sqrt(S_n(f) - S_n,white) dt)^2  (s^2/Hz)

    A window that repeats once every T_s gives timing samples x_k with the
    one-sided spectrum S_x(f) = T_s A + B(f), f < 1 / (2 T_s).
    """
    times = np.asarray(times, dtype=float)
    sensitivity = np.atleast_2d(np.asarray(sensitivity, dtype=float))
    noise = np.asarray(noise, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if noise.ndim == 2:
        noise = noise[np.newaxis]
    nodes, points = sensitivity.shape
    if times.shape != (points,) or points < 2 or np.any(np.diff(times) <= 0):
        raise ModelError("bias points must be at least two ascending times, one per ISF sample")
    if noise.shape != (nodes, points, frequency.size) or frequency.size < 2:
        raise ModelError(f"noise shape {noise.shape} does not match "
                         f"({nodes}, {points}, frequencies)")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("noise frequencies must ascend")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(noise))):
        raise ModelError("ISF or noise is not finite")
    if np.any(noise < 0):
        raise ModelError("negative noise density")

    white = noise[:, :, -1]
    flicker = np.clip(noise - white[:, :, np.newaxis], 0.0, None)
    a = np.trapezoid(sensitivity ** 2 * white, times, axis=1)
    b = np.trapezoid(sensitivity[:, :, np.newaxis] * np.sqrt(flicker), times, axis=1) ** 2
    return float(a.sum()), b.sum(axis=0)


def sample_spectrum(a, b, interval, count=1):
    """One-sided spectrum (s^2/Hz) of the sum of `count` repeats of a window
    within each sample interval, for instance the eight ring cycles between
    two injection pulses:

        S(f) = count T_s A + count^2 B(f)

    The white parts of the repeats add in power and the flicker parts in
    amplitude, because the slow noise is the same in each.
    """
    if interval <= 0 or count < 1:
        raise ModelError("sample interval and count must be positive")
    return count * interval * a + count ** 2 * np.asarray(b, dtype=float)

