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



# ------------------------------------------------------------------------------
# Shaping by the loop
# ------------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23


def loop_shaping(system, frequency, period):
    """|transfer|^2 to the ring's timing from each noise input, a reference
    cycle at a time, at the given offsets (below 1 / (2 T_ref)).

    With D(z) = (z - a)(1 + L(z)) and K(z) = I G H(z), from the cycle
    equations of transfer.cycle_system:

        y_k+1 = a y_k + beta r_k - K (a y_k + beta r_k - r_k) + G v_k + w_k

        ring       w (s a cycle)       Y/W = 1 / D
        reference  r (s)               Y/R = (beta + a K) / D
        charge     q (C a cycle)       Y/Q = G H / D
        vctrl      v (V, cycle mean)   Y/V = G / D
    """
    from rebec.model import transfer

    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
    a, g, current = system["a"], system["g"], system["current"]
    loop = transfer.open_loop(system, z)
    h = loop * (z - a) / (current * a * g)
    d = (z - a) * (1 + loop)
    k = current * g * h
    return {
        "ring": np.abs(1 / d) ** 2,
        "reference": np.abs((1 - a + a * k) / d) ** 2,
        "charge": np.abs(g * h / d) ** 2,
        "vctrl": np.abs(g / d) ** 2,
    }


def resistor_vctrl(r, c1, c2, temperature, frequency):
    """One-sided vctrl noise (V^2/Hz) of the filter's series resistance:
    4kTR through C1 / (C1 + C2 + j w R C1 C2)."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    gain = c1 / np.abs(c1 + c2 + 1j * w * r * c1 * c2)
    return 4 * BOLTZMANN * (temperature + 273.15) * r * gain ** 2


def reference_spectrum(points, f_ref, frequency):
    """Timing spectrum (s^2/Hz) of the reference source from its phase
    noise L(f) in dBc/Hz at the given offsets, interpolated in log f:
    S_x = 2 L / (2 pi f_ref)^2."""
    offsets, levels = np.array(points, dtype=float).T
    level = np.interp(np.log10(frequency), np.log10(offsets), levels)
    return 2 * 10 ** (level / 10) / (2 * np.pi * f_ref) ** 2


def on_grid(source_frequency, values, frequency):
    """A measured spectrum moved onto the model's offsets, log-log."""
    source_frequency = np.asarray(source_frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if source_frequency.size != values.size or source_frequency.size < 2:
        raise ModelError("spectrum and its frequencies differ in length")
    floor = np.maximum(values, 1e-300)
    return 10 ** np.interp(np.log10(frequency), np.log10(source_frequency), np.log10(floor))


def integrate(frequency, spectrum, low, high):
    """rms of a one-sided spectrum between two offsets, log-spaced trapezoid."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ModelError("too few offsets in the integration band")
    return float(np.sqrt(np.trapezoid(np.asarray(spectrum)[inside], frequency[inside])))


# ------------------------------------------------------------------------------
# Jitter at the output
# ------------------------------------------------------------------------------

# The reference source is not part of the IP. Its phase noise at 312.5 MHz
# is an assumption of a clean crystal oscillator, offset (Hz) and dBc/Hz.
REFERENCE_DBC = ((1e3, -120.0), (1e4, -135.0), (1e5, -145.0), (1e6, -150.0), (1e9, -150.0))

BAND = (100e3, 156e6)
F_OUT = 7.5e9


def offsets(period, low=BAND[0], points_per_decade=40):
    """Model offsets from `low` to half the reference rate."""
    high = 0.5 / period
    count = int(np.ceil(np.log10(high / low) * points_per_decade)) + 1
    return np.geomspace(low, high, count)


def window_spectrum(terms, frequency, interval, count=1):
    """Spectrum of a measured window (white_s2, flicker_s2_per_hz on its
    own frequency_hz) repeated `count` times an interval, on `frequency`."""
    flicker = on_grid(terms["frequency_hz"], terms["flicker_s2_per_hz"], frequency)
    return sample_spectrum(terms["white_s2"], flicker, interval, count)


def pump_charge(pump, frequency, period):
    """Charge noise a reference cycle (C^2/Hz) of a pump that conducts for
    its on-time each cycle, from its current noise in that state."""
    on_time = pump["on_time_s"]
    spectrum = np.asarray(pump["current_a2_per_hz"], dtype=float)
    a, b = edge_terms([0.0, on_time], [[1.0, 1.0]],
                      np.stack([spectrum, spectrum])[np.newaxis], pump["frequency_hz"])
    return sample_spectrum(a, on_grid(pump["frequency_hz"], b, frequency), period)


def output_parts(system, period, ratio, frequency, ring, reference_edge, output_edge,
                 pump, r, c1, c2, temperature, f_ref):
    """One-sided timing spectrum at the output (s^2/Hz) of each source."""
    shaping = loop_shaping(system, frequency, period)
    return {
        "ring": shaping["ring"] * window_spectrum(ring, frequency, period, ratio),
        "reference_source": shaping["reference"] * reference_spectrum(REFERENCE_DBC, f_ref, frequency),
        "refbuf_pulser": shaping["reference"] * window_spectrum(reference_edge, frequency, period),
        "pump": shaping["charge"] * pump_charge(pump, frequency, period),
        "filter": shaping["vctrl"] * resistor_vctrl(r, c1, c2, temperature, frequency),
        "combiner_outbuf": window_spectrum(output_edge, frequency, 1 / F_OUT),
    }


def phase_noise_dbc(spectrum, f_carrier=F_OUT):
    """L(f) = (2 pi f_c)^2 S_x / 2 in dBc/Hz."""
    return 10 * np.log10((2 * np.pi * f_carrier) ** 2 * np.asarray(spectrum) / 2)
