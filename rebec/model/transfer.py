# ==============================================================================
# transfer.py  linearised loop gain, crossover, margin and poles
# ==============================================================================

import math

import numpy as np
from scipy.optimize import brentq

from rebec.model import lpf
from rebec.model.cycles import loop_setting
from rebec.model.params import ModelError

GRID_POINTS = 4000
LOWEST_HZ = 1e3


def cycle_system(params, kvco, beta, injection, gain):
    """Linear cycle equations at the operating point (e = 0).

    With a = 1 - beta (injection on) or 1 (off), I the mean of the up and
    down currents, and G = d(N/f)/dv = -N Kvco / f_ring^2 = -T_ref^2 Kvco / N:

        x_post = a x_k,  q_k = -I a x_k
        s_k+1  = Phi (s_k + b q_k),  v_mean,k = psi (s_k + b q_k)
        x_k+1  = a x_k + G v_mean,k
    """
    i_up, i_dn, r, _ = loop_setting(params, injection, gain)
    a_filter, b = lpf.network(r, params.c1, params.c2)
    phi, psi = lpf.cycle_matrices(a_filter, b, params.period)
    current = 0.5 * (i_up + i_dn)
    a = 1.0 - beta if injection else 1.0
    g = -params.period ** 2 * kvco / params.ratio
    return dict(phi=phi, psi=psi, b=b, current=current, a=a, g=g, r=r)


def open_loop(system, z):
    """Loop gain broken at vctrl, L(z), with the closed loop 1 / (1 + L).

        L(z) = I a G H(z) / (z - a),  H(z) = psi (zI - Phi)^-1 z b

    H is the cycle-mean vctrl per unit charge; G > 0 because Kvco < 0.
    """
    phi, psi, b = system["phi"], system["psi"], system["b"]
    z = np.atleast_1d(np.asarray(z, dtype=complex))
    h = np.array([psi @ np.linalg.solve(point * np.eye(2) - phi, point * b)
                  for point in z])
    return system["current"] * system["a"] * system["g"] * h / (z - system["a"])


def crossover(gain_at, highest):
    """Highest frequency below `highest` where |L| falls through 1, and the
    phase margin there, 180 deg + arg L with arg L taken in (-360, 0]."""
    grid = np.geomspace(LOWEST_HZ, highest, GRID_POINTS)
    magnitude = np.log(np.abs(gain_at(grid)))
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        raise ModelError("loop gain does not cross unity")
    i = falls[-1]
    f_c = brentq(lambda f: math.log(abs(gain_at(f)[0])), grid[i], grid[i + 1],
                 xtol=1e-9 * grid[i])
    angle = math.degrees(np.angle(gain_at(f_c)[0]))
    if angle > 0:
        angle -= 360.0
    return f_c, 180.0 + angle


def margin(params, kvco, beta, injection=True, gain=True):
    """Unity-gain frequency (Hz) and phase margin (deg) of L(z) on z = e^(j w T)."""
    system = cycle_system(params, kvco, beta, injection, gain)
    period = params.period
    gain_at = lambda f: open_loop(system, np.exp(2j * np.pi * np.atleast_1d(f) * period))
    return crossover(gain_at, 0.5 / period * (1 - 1e-6))


def poles(params, kvco, beta, injection=True, gain=True):
    """Closed-loop poles: eigenvalues of M on the state (x, s) = (x, v, v_C1).

        M = [[a - G I a psi b,  G psi],
             [-Phi b I a,       Phi  ]]

    With R = 0 the C1 state only repeats vctrl, and its neutral pole at
    z = 1 is left out.
    """
    system = cycle_system(params, kvco, beta, injection, gain)
    phi, psi, b = system["phi"], system["psi"], system["b"]
    a, g, current = system["a"], system["g"], system["current"]
    m = np.zeros((3, 3))
    m[0, 0] = a - g * current * a * (psi @ b)
    m[0, 1:] = g * psi
    m[1:, 0] = -phi @ b * current * a
    m[1:, 1:] = phi
    if system["r"] == 0:
        m = m[:2, :2]
    return np.linalg.eigvals(m)


def time_constant(params, kvco, beta, injection=True, gain=True):
    """tau = -T_ref / ln|z| of the slowest closed-loop pole."""
    slowest = np.max(np.abs(poles(params, kvco, beta, injection, gain)))
    if slowest >= 1:
        raise ModelError(f"closed loop unstable (pole at |z| = {slowest:.4f})")
    return -params.period / math.log(slowest)


def worst(values):
    """The least of a set of margins, whatever their order."""
    values = list(values)
    if not values:
        raise ModelError("no value to pick the worst of")
    return min(values)


# ------------------------------------------------------------------------------
# Continuous-time approximations
# ------------------------------------------------------------------------------

def injection_crossover(params, kvco, beta):
    """Integrator loop with injection on (rad/s):

        w_c = (1 - beta) / beta x I |Kvco| / (f_ring C),  C = C1 + C2
    """
    i_up, i_dn, _, _ = loop_setting(params, True, True)
    f_ring = params.ratio * params.f_ref
    return ((1 - beta) / beta * 0.5 * (i_up + i_dn) * abs(kvco)
            / (f_ring * (params.c1 + params.c2)))


def type2_margin(params, kvco):
    """Classical type-II charge-pump loop with injection off (rad/s, deg):

        L(s) = I |Kvco| (1 + s tau_z) / (N C s^2 (1 + s tau_p)),
        tau_z = R1 C1,  tau_p = R1 C1 C2 / C,  C = C1 + C2,
        margin = atan(w_c tau_z) - atan(w_c tau_p)
    """
    i_up, i_dn, r, _ = loop_setting(params, False, False)
    total = params.c1 + params.c2
    tau_z = r * params.c1
    tau_p = r * params.c1 * params.c2 / total
    gain = 0.5 * (i_up + i_dn) * abs(kvco) / (params.ratio * total)
    size = lambda w: math.log(gain / w ** 2 * math.hypot(1, w * tau_z)
                              / math.hypot(1, w * tau_p))
    w_c = brentq(size, 1e-3 / tau_z, 1e3 / tau_p, xtol=1e-12)
    return w_c, math.degrees(math.atan(w_c * tau_z) - math.atan(w_c * tau_p))
