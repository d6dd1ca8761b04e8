# ==============================================================================
# test_residual.py  tests of the tracking residual and step measurements
# ==============================================================================

import numpy as np
import pytest

from rebec import loop
from rebec.wave import WaveError

STEP = 0.1e-12
T_REF = 3.2e-9
LOCK = 3e-12


def record(drift, cycles=10, period=None, lead=60e-12):
    """Ring whose every pulse sets p0's phase, then drifts `drift` a cycle.

    Before pulse k the free-running fall lands at start + LOCK + error with
    error = drift / beta for beta = 0.25, so the pre-pulse error is known.
    """
    beta = 0.25
    error = drift / beta
    period = period or T_REF / 8 + drift / 8
    time = np.arange(0, (cycles + 0.5) * T_REF, STEP)
    p0 = np.zeros_like(time)
    inj = np.zeros_like(time)
    for k in range(cycles + 1):
        start = lead + k * T_REF
        inj[(time >= start) & (time < start + 150e-12)] = 0.7
        # falls after pulse k, corrected by beta, then free-running
        first = start + LOCK + (1 - beta) * error
        for n in range(8):
            fall = first + n * period
            low = (time >= fall) & (time < fall + period / 2)
            p0[low] = -1
    p0 = np.where(p0 < 0, 0.0, 0.55)
    return time, p0, inj


@pytest.mark.parametrize("drift", [1.0e-12, -1.0e-12, 0.0])
def test_prepulse_error_has_size_and_sign(drift):
    time, p0, inj = record(drift)
    errors = loop.prepulse_errors(time, p0, inj, LOCK)
    assert errors[-1] == pytest.approx(drift / 0.25, abs=0.3e-12)


def test_residual_of_late_ring_is_positive_and_not_halved():
    time, p0, inj = record(2e-12)
    assert loop.residual(time, p0, inj, LOCK) == pytest.approx(8e-12, abs=0.4e-12)


def test_lock_point_is_taken_off():
    time, p0, inj = record(0.0)
    assert loop.residual(time, p0, inj, LOCK + 5e-12) == pytest.approx(-5e-12, abs=0.3e-12)


def test_no_pulses_fail():
    time, p0, inj = record(1e-12)
    with pytest.raises(WaveError):
        loop.prepulse_errors(time, p0, np.zeros_like(inj), LOCK)


def test_too_few_cycles_fail():
    time, p0, inj = record(1e-12, cycles=4)
    with pytest.raises(WaveError):
        loop.residual(time, p0, inj, LOCK)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

T_OUT = T_REF / 24


def shifted_edges(cycles, shift_of_cycle):
    out = []
    for k in range(cycles):
        out.extend(k * T_REF + 10e-12 + shift_of_cycle(k) + T_OUT * np.arange(24))
    return np.arange(cycles + 1) * T_REF, np.array(out)


def test_step_response_against_twin():
    grid, stepped = shifted_edges(20, lambda k: 5e-12 + (20e-12 * (1 - 0.7 ** (k - 9)) if k >= 10 else 0))
    _, twin = shifted_edges(20, lambda k: 5e-12)
    response = loop.step_response(grid, stepped, twin, step_index=10)
    expected = 20e-12 * (1 - 0.7 ** np.arange(1, 11))
    assert response == pytest.approx(expected, abs=0.05e-12)


def test_step_response_without_twin_uses_baseline():
    grid, stepped = shifted_edges(20, lambda k: 3e-12 + (10e-12 if k >= 10 else 0))
    response = loop.step_response(grid, stepped, step_index=10)
    assert response == pytest.approx(np.full(10, 10e-12), abs=0.05e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_step_error_takes_the_worst_cycle(order):
    measured = np.array([4e-12, 10e-12, 15e-12][::order])
    predicted = np.array([4e-12, 12e-12, 15e-12][::order])
    assert loop.step_error_pct(measured, predicted, 20e-12) == pytest.approx(10.0)


def test_step_error_needs_the_prediction():
    with pytest.raises(WaveError):
        loop.step_error_pct(np.ones(5), np.ones(3), 20e-12)


def test_charge_per_cycle_sign_and_size():
    time = np.linspace(0, 4e-9, 401)
    vctrl = 0.3 + 1e-3 * time / 1e-9
    zero = 0.3 + 2e-3 * time / 1e-9
    charge = loop.charge_per_cycle([0, 1e-9, 2e-9], time, vctrl, zero, 50e-12, 2e-12)
    assert charge == pytest.approx([102e-15, 102e-15], rel=1e-6)
