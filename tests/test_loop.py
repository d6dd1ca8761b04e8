# ==============================================================================
# test_loop.py  tests of the closed-loop figures
# ==============================================================================

import numpy as np
import pytest

from rebec import loop
from rebec.wave import WaveError

T_REF = 3.2e-9
T_OUT = T_REF / 24


def edges(cycles, error=lambda t: 0.0 * t, offset=20e-12):
    ref = np.arange(cycles + 1) * T_REF
    out = np.arange(cycles * 24) * T_OUT + offset
    return ref, out + error(out)


# ------------------------------------------------------------------------------
# Phase drift
# ------------------------------------------------------------------------------

def test_locked_edges_have_no_drift():
    ref, out = edges(20)
    assert loop.lock_drift(ref, out) == pytest.approx(0, abs=1e-15)


def test_linear_drift_is_measured_with_its_size():
    # 0.5 ps a reference cycle over eight cycles spreads the means by 3.5 ps
    ref, out = edges(20, lambda t: 0.5e-12 * t / T_REF)
    assert loop.lock_drift(ref, out) == pytest.approx(3.5e-12, rel=0.02, abs=0)


def test_drift_sign_shows_in_cycle_phase():
    ref, late = edges(12, lambda t: 0.5e-12 * t / T_REF)
    ref, early = edges(12, lambda t: -0.5e-12 * t / T_REF)
    assert np.diff(loop.cycle_phase(ref, late)).mean() > 0
    assert np.diff(loop.cycle_phase(ref, early)).mean() < 0


def test_offset_near_period_edge_does_not_wrap():
    ref, out = edges(12, offset=T_OUT - 0.2e-12)
    assert loop.lock_drift(ref, out) == pytest.approx(0, abs=1e-15)


def test_missing_output_edges_fail():
    ref, out = edges(12)
    with pytest.raises(WaveError):
        loop.lock_drift(ref, out[::2])


def test_too_few_cycles_fail():
    ref, out = edges(4)
    with pytest.raises(WaveError):
        loop.lock_drift(ref, out)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def test_sine_modulation_gives_known_spur():
    # 1 ps of time modulation at f_ref: 20 log10(pi * 1 ps / T_out)
    ref, out = edges(16, lambda t: 1e-12 * np.sin(2 * np.pi * t / T_REF + 0.3))
    expected = 20 * np.log10(np.pi * 1e-12 / T_OUT)
    assert loop.ref_spur_dbc(ref, out) == pytest.approx(expected, abs=0.1)


def test_sawtooth_drift_rule():
    # a sawtooth of d a reference cycle gives about 20 log10(d / T_out)
    drift = 2e-12
    ref, out = edges(16, lambda t: drift * ((t / T_REF) % 1.0))
    expected = 20 * np.log10(drift / T_OUT)
    assert loop.ref_spur_dbc(ref, out) == pytest.approx(expected, abs=0.3)


def test_spur_at_third_of_output_is_not_reference_spur():
    # the same 1 ps at f_out/3 would read -32.6 dBc if it leaked into f_ref
    ref, out = edges(16, lambda t: 1e-12 * np.sin(2 * np.pi * t / (3 * T_OUT)))
    assert loop.ref_spur_dbc(ref, out) < -70


def test_frequency_offset_alone_is_no_spur():
    ref, out = edges(16)
    assert loop.ref_spur_dbc(ref, out * (1 + 1e-4)) < -100


# ------------------------------------------------------------------------------
# Duty cycle and power
# ------------------------------------------------------------------------------

def clock(duties, period=T_OUT, step=0.2e-12):
    time, value = [0.0], [0.0]
    start = 10e-12
    for duty in duties:
        for instant, level in ((start, 0.0), (start + 2e-12, 0.7),
                               (start + duty * period, 0.7),
                               (start + duty * period + 2e-12, 0.0)):
            time.append(instant)
            value.append(level)
        start += period
    time.append(start + period)
    value.append(0.0)
    grid = np.arange(0, time[-1], step)
    return grid, np.interp(grid, time, value)


@pytest.mark.parametrize("duties", [[0.45, 0.55] * 6, [0.55, 0.45] * 6])
def test_duty_least_and_greatest_in_either_order(duties):
    time, value = clock(duties)
    least, greatest = loop.duty_range(time, value, 0, time[-1])
    assert least == pytest.approx(45, abs=0.3)
    assert greatest == pytest.approx(55, abs=0.3)


def test_inverted_clock_gives_complement_duty():
    time, value = clock([0.40] * 10)
    least, _ = loop.duty_range(time, value, 0, time[-1])
    _, greatest = loop.duty_range(time, 0.7 - value, 0, time[-1])
    assert least == pytest.approx(40, abs=0.3)
    assert greatest == pytest.approx(60, abs=0.3)


def test_flat_output_fails_duty():
    with pytest.raises(WaveError):
        loop.duty_range(np.arange(100) * 1e-12, np.zeros(100), 0, 1e-10)


def test_power_is_time_weighted():
    # 1 mA for the first 1 ns on few samples, 3 mA for the next 1 ns on many
    time = np.concatenate([[0.0, 0.999e-9], np.linspace(1e-9, 2e-9, 1000)])
    current = np.concatenate([[-1e-3, -1e-3], np.full(1000, -3e-3)])
    assert loop.mean_power(time, current, 0.7, 0, 2e-9) == pytest.approx(1.4e-3, rel=0.01)


def test_power_sign_follows_ngspice_source_current():
    time = np.linspace(0, 1e-9, 100)
    assert loop.mean_power(time, np.full(100, -2e-3), 0.7, 0, 1e-9) > 0


def test_empty_power_window_fails():
    with pytest.raises(WaveError):
        loop.mean_power(np.linspace(0, 1e-9, 10), np.zeros(10), 0.7, 2e-9, 3e-9)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [20e-9, 53e-9, 150e-9])
def test_time_constant_of_exponential(tau):
    time = np.linspace(0, 400e-9, 2000)
    value = 0.31 + 0.02 * np.exp(-time / tau)
    assert loop.time_constant(time, value, 0) == pytest.approx(tau, rel=0.02)


def test_time_constant_beyond_the_window_fails():
    time = np.linspace(0, 100e-9, 2000)
    value = 0.31 + 0.02 * np.exp(-time / 3e-6)
    with pytest.raises(WaveError):
        loop.time_constant(time, value, 0)


def test_time_constant_fails_on_too_few_samples():
    with pytest.raises(WaveError):
        loop.time_constant(np.arange(5.0), np.arange(5.0), 0)
