# ==============================================================================
# test_model_loop.py  known answers of the loop model
# ==============================================================================

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from rebec.model import curves, cycles, lpf, spur, transfer
from rebec.model.params import ModelError, load

EXAMPLE = Path(__file__).parent / "cases" / "model_tt.json"
KVCO = -1.76e9


def linear_params(beta=0.25, lock=3e-12, **changes):
    """Example parameters with a straight correction curve S = -beta x."""
    params = load(EXAMPLE)
    error = np.linspace(-200e-12, 200e-12, 81)
    line = (error, -beta * (error - lock))
    injection = {name: line for name in ("nominal", "low", "high")}
    return dataclasses.replace(params, injection=injection, **changes)


# ------------------------------------------------------------------------------
# Curves and filter
# ------------------------------------------------------------------------------

def test_operating_point_and_kvco_of_the_example():
    params = load(EXAMPLE)
    band, vctrl = curves.operating_point(params, 2.5e9)
    assert (band, vctrl) == (7, pytest.approx(0.30, abs=1e-4))
    fit = curves.tuning_fit(params, band)
    assert curves.kvco(fit, vctrl) == pytest.approx(KVCO, rel=1e-3)
    assert curves.operating_point(params, 2.5e9, band=6)[1] > vctrl


def test_lock_and_beta_of_a_straight_curve():
    lock, beta = curves.correction(linear_params(beta=0.22, lock=-4e-12))
    assert lock == pytest.approx(-4e-12, abs=1e-16)
    assert beta == pytest.approx(0.22)


@pytest.mark.parametrize("r", [4700.0, 150.0, 0.0])
def test_pulse_charge_lands_on_the_capacitors(r):
    a, b = lpf.network(r, 50e-12, 2e-12)
    state, _ = lpf.cycle(a, b, np.zeros(2), 10e-15, 40e-12, 3.2e-9)
    assert 2e-12 * state[0] + 50e-12 * state[1] == pytest.approx(10e-15, rel=1e-9, abs=0)

    # shared out over R C1 C2 / C, 9 ns with R1 and 0.3 ns with the bypass
    settled = 10e-15 / 52e-12
    assert (abs(state[0] - settled) > 0.1 * settled) == (r > 1000)


def test_cycle_mean_of_one_capacitor_counts_the_pulse_ramp():
    # vctrl ramps to Q/C over the pulse w, so the mean is Q/C (1 - w / 2T)
    a, b = lpf.network(0.0, 50e-12, 2e-12)
    _, mean = lpf.cycle(a, b, np.zeros(2), 52e-15, 0.4e-9, 3.2e-9)
    assert mean == pytest.approx(1e-3 * (1 - 0.4 / 6.4), rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_injection_integrator_loop_matches_its_closed_form():
    # With one capacitor, L(z) = k a z / ((z - 1)(z - a)), k = I G / C; pick
    # the crossover angle and set I from |L| = 1 there.
    beta, theta = 0.29, 2 * math.pi * 3e6 / 312.5e6
    a = 1 - beta
    k = 2 * math.sin(theta / 2) * math.sqrt(1 - 2 * a * math.cos(theta) + a * a) / a
    g = 3.2e-9 ** 2 * abs(KVCO) / 8
    current = k * 52e-12 / g
    params = linear_params(beta, r_bypass=0.0, i_up_high=current, i_dn_high=current)
    f_c, pm = transfer.margin(params, KVCO, beta)
    assert f_c == pytest.approx(3e6, rel=1e-6)
    expected = 90 + math.degrees(theta / 2 - math.atan2(math.sin(theta), math.cos(theta) - a))
    assert pm == pytest.approx(expected, abs=1e-6)

    # continuous-time check: w_c = (1 - beta) / beta I |Kvco| / (f_ring C)
    w_c = transfer.injection_crossover(params, KVCO, beta)
    assert w_c == pytest.approx(a / beta * current * 1.76e9 / (2.5e9 * 52e-12), abs=0)
    assert w_c / (2 * math.pi) == pytest.approx(f_c, rel=0.05)


def test_type2_loop_matches_the_textbook_optimum():
    # At w = 1 / sqrt(tau_z tau_p) the margin is atan(sqrt b) - atan(1/sqrt b),
    # b = 1 + C1/C2, and |L| = I |Kvco| sqrt(b) / (N C w^2).
    params = linear_params()
    tau_z, tau_p = 4700 * 50e-12, 4700 * 50e-12 * 2e-12 / 52e-12
    w_opt = 1 / math.sqrt(tau_z * tau_p)
    ratio = math.sqrt(1 + 50 / 2)
    current = w_opt ** 2 * 8 * 52e-12 / (1.76e9 * ratio)
    params = dataclasses.replace(params, i_up_low=current, i_dn_low=current)
    w_c, pm = transfer.type2_margin(params, KVCO)
    assert w_c == pytest.approx(w_opt, rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(ratio) - math.atan(1 / ratio)), abs=1e-6)
    assert pm == pytest.approx(67.8, abs=0.05)

    # the cycle model stays close at a hundredth of the reference rate
    f_c, pm_z = transfer.margin(params, KVCO, 0.25, injection=False, gain=False)
    assert f_c == pytest.approx(w_opt / (2 * math.pi), rel=0.03)
    assert pm_z == pytest.approx(pm, abs=1.5)


@pytest.mark.parametrize("order, expected", [(1, 90.0), (2, 0.0), (3, -90.0)])
def test_margin_of_pure_integrators(order, expected):
    f_c, pm = transfer.crossover(lambda f: (1e6 / (1j * np.atleast_1d(f))) ** order, 1e9)
    assert f_c == pytest.approx(1e6, rel=1e-6)
    assert pm == pytest.approx(expected, abs=1e-6)


def test_poles_are_the_zeros_of_one_plus_loop_gain():
    params = load(EXAMPLE)
    for injection, gain in ((True, True), (False, False), (True, False)):
        system = transfer.cycle_system(params, KVCO, 0.29, injection, gain)
        for pole in transfer.poles(params, KVCO, 0.29, injection, gain):
            if abs(pole) > 1e-3:
                assert abs(1 + transfer.open_loop(system, pole)[0]) < 1e-6


def test_wrong_kvco_sign_is_unstable():
    params = load(EXAMPLE)
    assert transfer.time_constant(params, KVCO, 0.29) > 0
    with pytest.raises(ModelError, match="unstable"):
        transfer.time_constant(params, -KVCO, 0.29)


def test_worst_margin_is_picked_in_both_orders():
    params = load(EXAMPLE)
    first = transfer.margin(params, -2.4e9, 0.29, False, False)[1]
    second = transfer.margin(params, -0.9e9, 0.29, False, False)[1]
    assert abs(first - second) > 1
    assert transfer.worst([first, second]) == transfer.worst([second, first]) == min(first, second)
    with pytest.raises(ModelError):
        transfer.worst([])


# ------------------------------------------------------------------------------
# Cycle simulation
# ------------------------------------------------------------------------------

def test_step_with_loop_gain_off_decays_by_one_minus_beta():
    beta, step = 0.25, 20e-12
    params = linear_params(beta, i_up_high=0.0, i_dn_high=0.0)
    response = cycles.step_response(params, 0.0, 0.30, 0.30, step, 12)
    k = np.arange(1, 13)
    assert step - response == pytest.approx(step * (1 - beta) ** k, abs=1e-16)


def test_step_with_injection_off_and_no_pump_is_followed_at_once():
    params = linear_params(i_up_low=0.0, i_dn_low=0.0)
    response = cycles.step_response(params, 0.0, 0.30, 0.30, 20e-12, 5, injection=False)
    assert response == pytest.approx(np.zeros(5), abs=1e-18)


@pytest.mark.parametrize("offset", [4e-12, -3e-12])
def test_steady_drift_is_beta_over_one_minus_beta_times_offset(offset):
    beta = 0.25
    params = linear_params(beta, offset=offset)
    expected = -beta / (1 - beta) * offset
    assert spur.steady_drift(beta, offset) == pytest.approx(expected, abs=0)
    x, drift = cycles.steady_state(params)
    assert drift == pytest.approx(expected, rel=1e-9, abs=0)
    assert x == pytest.approx(-offset / (1 - beta), rel=1e-9, abs=0)
    band, x0, v0, vc0 = cycles.start_state(params)
    run = cycles.simulate(params, x0, v0, vc0, 400)
    assert run["drift"][-1] == pytest.approx(expected, rel=0.01, abs=0)
    assert run["x"][-1] == pytest.approx(x, rel=0.01, abs=0)


def test_residual_limit_follows_the_spur_budget():
    assert cycles.residual_limit() == pytest.approx(6.6e-12, rel=0.005, abs=0)


def test_gain_branch_off_leaves_a_residual_above_the_limit():
    # DR-27: injection on, unit current and R1 in, from a 0.3 % frequency error
    params = load(EXAMPLE)
    band, x0, v0, vc0 = cycles.start_state(params)
    normal = cycles.simulate(params, x0, v0, vc0, 100)
    slow = cycles.simulate(params, x0, v0, vc0, 100, gain=False)
    assert cycles.residual(normal) < cycles.residual_limit()
    assert cycles.residual(slow) > cycles.residual_limit()


def test_settling_time_of_the_example():
    params = load(EXAMPLE)
    band, x0, v0, vc0 = cycles.start_state(params)
    run = cycles.simulate(params, x0, v0, vc0, 100)
    tau = transfer.time_constant(params, KVCO, curves.correction(params)[1])
    assert 0.5 * tau < cycles.settling_time(params, run) < 1.5 * tau
    slow = cycles.simulate(params, x0, v0, vc0, 100, gain=False)
    with pytest.raises(ModelError):
        cycles.settling_time(params, slow)


@pytest.mark.parametrize("x0, current", [(100e-12, 20e-6), (-100e-12, 40e-6)])
def test_late_ring_pumps_up_and_early_ring_pumps_down(x0, current):
    # UP sinks charge from vctrl and DN sources it, each at its own current
    params = linear_params(i_up_low=20e-6, i_dn_low=40e-6, zero_low=0.0, zero_high=0.0,
                           offset=1e-12)
    run = cycles.simulate(params, x0, 0.30, 0.30, 1, injection=False)
    v, vc = run["state"]
    charge = 2e-12 * (v - 0.30) + 50e-12 * (vc - 0.30)
    assert charge == pytest.approx(-current * (x0 + 1e-12), rel=1e-9, abs=0)


def test_output_phase_is_the_cycle_mean_timing():
    # free-running ring, no pump: x moves by d a cycle, phase_k = x0 + (k + 1/2) d
    params = linear_params(i_up_low=0.0, i_dn_low=0.0)
    band, x0, v0, vc0 = cycles.start_state(params, error=-0.003, phase=10e-12)
    run = cycles.simulate(params, x0, v0, vc0, 6, injection=False)
    drift = 8 / (2.5e9 * 0.997) - 3.2e-9
    assert run["drift"] == pytest.approx(np.full(6, drift), rel=1e-6, abs=0)
    expected = 10e-12 + (np.arange(6) + 0.5) * drift
    assert run["phase"] == pytest.approx(expected, rel=1e-6, abs=0)


def test_residual_needs_eight_cycles():
    params = load(EXAMPLE)
    run = cycles.simulate(params, 0.0, 0.30, 0.30, 5)
    with pytest.raises(ModelError):
        cycles.residual(run)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

F_REF = 312.5e6
T_OUT = 1 / (24 * F_REF)


def first_harmonic_dbc(error):
    """20 log10(pi A / T_out) of one cycle's edges, with no grid fitted."""
    share = np.arange(24) / 24
    amplitude = abs(2 * np.mean(np.asarray(error) * np.exp(-2j * np.pi * share)))
    return 20 * math.log10(math.pi * amplitude / T_OUT)


def single_edge(index, value):
    error = np.zeros(24)
    error[index] = value
    return error


@pytest.mark.parametrize("drift", [1.7e-12, -4e-12])
def test_sawtooth_spur_is_twenty_log_d_over_t_out(drift):
    # the 8-cycle grid fit takes 0.11 dB off the rule
    error = spur.time_error(drift, 0.0, 0.0)
    assert error[0] == 0 and error[-1] == pytest.approx(drift * 23 / 24)
    assert spur.spur_dbc(error, F_REF) == pytest.approx(
        20 * math.log10(abs(drift) / T_OUT) - 0.11, abs=0.03)


def test_drift_and_early_edge_of_the_typical_loop():
    # 0.5 ps a cycle alone, and the injected edge 3.5 ps early alone
    assert spur.spur_dbc(spur.time_error(0.5e-12, 0.0, 0.0), F_REF) == pytest.approx(
        -48.6, abs=0.1)
    assert spur.spur_dbc(single_edge(0, -3.5e-12), F_REF) == pytest.approx(-43.3, abs=0.1)


def test_same_term_as_the_loop_bench():
    # the loop bench's reading of eight cycles of the same edges, which
    # takes the phase at each edge's own time
    from rebec import loop
    error = spur.time_error(0.4e-12, -0.1e-12, 0.2e-12) + single_edge(0, -4e-12) \
        + single_edge(1, -0.6e-12)
    index = np.arange(8 * 24)
    out = (index + 0.5) * T_OUT + np.tile(error, 8)
    ref = np.arange(9) / F_REF
    assert spur.spur_dbc(error, F_REF) == pytest.approx(loop.ref_spur_dbc(ref, out), abs=0.05)


@pytest.mark.parametrize("late", [0.5e-12, -0.5e-12])
def test_displacement_adds_to_the_drift_with_its_sign(late):
    # a quarter cycle in, a late edge stands against a rising ramp's
    # fundamental and an early one with it: -51.1 and -46.5 dBc by hand
    ramp = spur.time_error(0.5e-12, 0.0, 0.0)
    terms = spur.pattern(0.2, -2e-12, 0.0, 0.0, F_REF, single_edge(6, late))
    assert spur.steady_drift(0.2, -2e-12) == pytest.approx(0.5e-12)
    assert terms.drift == pytest.approx(spur.spur_dbc(ramp, F_REF))
    assert terms.edge == pytest.approx(20 * math.log10(math.pi * 2 * 0.5e-12 / 24 / T_OUT),
                                       abs=0.1)
    expected = first_harmonic_dbc(ramp + single_edge(6, late))
    assert expected == pytest.approx(-51.1 if late > 0 else -46.5, abs=0.05)
    assert terms.total == pytest.approx(expected, abs=0.2)


def test_mid_cycle_kick_alone_is_a_square_wave():
    # a step h at T/2 has a first harmonic of 2h/pi, so 20 log10(2 h / T_out)
    t_out = 1 / (24 * 250e6)
    error = spur.time_error(0.25e-12, 0.0, 0.25e-12)
    assert error[11] == 0 and error[12] == pytest.approx(0.25e-12)
    assert spur.spur_dbc(error, 250e6) == pytest.approx(
        20 * math.log10(2 * 0.25e-12 / t_out), abs=0.1)


def test_spur_at_the_offset_budget():
    # 4 ps at beta 0.3: drift 1.71 ps, -37.4 dBc at 8 GHz
    assert spur.estimate(0.3, 4e-12, 0.0, 0.0, 1e9 / 3) == pytest.approx(-37.37, abs=0.02)


def test_mid_cycle_kick_against_the_drift_halves_the_period():
    # a 2 ps ramp with a -1 ps step at T/2 repeats twice a cycle: no f_ref term
    error = spur.time_error(1e-12, 0.0, -1e-12)
    assert spur.spur_dbc(error, F_REF) < -80
    error = spur.time_error(1e-12, 0.0, 1e-12)
    assert spur.spur_dbc(error, F_REF) == pytest.approx(
        20 * math.log10(2e-12 / T_OUT), abs=0.1)


def test_garbled_time_error_fails():
    with pytest.raises(ModelError):
        spur.spur_dbc([1e-12, math.nan] * 12, F_REF)
    with pytest.raises(ModelError):
        spur.spur_dbc([1e-12] * 3, F_REF)


@pytest.mark.parametrize("shift", [[0.0] * 23, [0.0] * 23 + [math.inf], "early"])
def test_garbled_displacement_fails(shift):
    with pytest.raises((ModelError, ValueError)):
        spur.pattern(0.3, 1e-12, 0.0, 0.0, F_REF, shift)
