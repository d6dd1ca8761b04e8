# ==============================================================================
# test_noise.py  edge and cycle timing noise terms
# ==============================================================================

import math

import numpy as np
import pytest

from rebec.model.noise import edge_terms, sample_spectrum
from rebec.model.params import ModelError

F0 = 2.5e9
PERIOD = 1 / F0
Q_MAX = 50e-15
WHITE = 1e-23
FREQUENCY = np.array([1e3, 1e6, 1e9, 1e10])


def sinusoidal_isf(points=41):
    times = np.linspace(0.0, PERIOD, points)
    gamma = np.cos(2 * np.pi * F0 * times)
    return times, gamma / (Q_MAX * 2 * np.pi * F0)


def test_white_isf_gives_the_textbook_phase_noise():
    # L = Gamma_rms^2 S_i / (2 q_max^2 dw^2) for a white source
    times, h = sinusoidal_isf()
    noise = np.full((1, times.size, FREQUENCY.size), WHITE)
    a, b = edge_terms(times, h[np.newaxis], noise, FREQUENCY)
    assert np.allclose(b, 0.0)
    offset = 1e6
    s_x = sample_spectrum(a, b, PERIOD) / (2 * np.pi * offset * PERIOD) ** 2
    model = (2 * np.pi * F0) ** 2 * s_x[0] / 2
    textbook = 0.5 * WHITE / (2 * Q_MAX ** 2 * (2 * np.pi * offset) ** 2)
    assert model == pytest.approx(textbook, rel=0.02)


def test_flicker_needs_the_isf_mean():
    # a pure cosine ISF has no mean, so flicker turns into no timing walk
    times, h = sinusoidal_isf()
    flicker = WHITE * (1e6 / FREQUENCY)
    noise = np.broadcast_to(WHITE + flicker, (1, times.size, FREQUENCY.size))
    _, b = edge_terms(times, h[np.newaxis], noise, FREQUENCY)
    assert np.all(b < 1e-6 * (np.sqrt(WHITE * 1e3) * np.max(h) * PERIOD) ** 2)
    _, b_offset = edge_terms(times, (h + np.max(h))[np.newaxis], noise, FREQUENCY)
    expected = (np.max(h) * PERIOD) ** 2 * (flicker - flicker[-1])
    assert b_offset == pytest.approx(expected, rel=1e-3)


def test_doubled_source_doubles_the_white_term():
    times, h = sinusoidal_isf()
    one = np.full((2, times.size, FREQUENCY.size), WHITE)
    two = one.copy()
    two[1] *= 2
    a_one, _ = edge_terms(times, np.vstack([h, h]), one, FREQUENCY)
    a_two, _ = edge_terms(times, np.vstack([h, h]), two, FREQUENCY)
    assert a_two / a_one == pytest.approx(1.5, rel=1e-9)


def test_repeats_add_white_in_power_and_flicker_in_amplitude():
    assert sample_spectrum(2.0, np.array([3.0]), 0.5, count=8) == pytest.approx([8 + 192])


@pytest.mark.parametrize("bad", ["times", "shape", "negative", "nan"])
def test_garbled_input_fails(bad):
    times, h = sinusoidal_isf()
    noise = np.full((1, times.size, FREQUENCY.size), WHITE)
    h = h[np.newaxis]
    if bad == "times":
        times = times[::-1]
    elif bad == "shape":
        noise = noise[:, :-1]
    elif bad == "negative":
        noise[0, 3, 1] = -1e-24
    else:
        h = h.copy()
        h[0, 2] = math.nan
    with pytest.raises(ModelError):
        edge_terms(times, h, noise, FREQUENCY)
