# ==============================================================================
# lpf.py  exact cycle update of the loop filter
# ==============================================================================

import numpy as np
from scipy.linalg import expm


def parallel(first, second):
    if first == 0 or second == 0:
        return 0.0
    return first * second / (first + second)


def network(r, c1, c2):
    """State matrices (A, b) of the filter, state s = (vctrl, v_C1), input i.

    R in series with C1, both to ground, C2 from vctrl to ground:

        C2 dv/dt  = i - (v - v_C1) / R
        C1 dv_C1/dt = (v - v_C1) / R

    With R = 0 the network is one capacitor C1 + C2, and both states move
    together.
    """
    if r > 0:
        a = np.array([[-1 / (r * c2), 1 / (r * c2)],
                      [1 / (r * c1), -1 / (r * c1)]])
        b = np.array([1 / c2, 0.0])
    else:
        a = np.zeros((2, 2))
        b = np.full(2, 1 / (c1 + c2))
    return a, b


def propagate(a, b, state, current, duration):
    """State and integral of vctrl after a constant current for a duration.

    The augmented system z = (s, 1, w), with w the integral of vctrl,

        dz/dt = [[A, b i, 0], [0, 0, 0], [e1', 0, 0]] z,

    is solved exactly by one matrix exponential.
    """
    m = np.zeros((4, 4))
    m[:2, :2] = a
    m[:2, 2] = b * current
    m[3, 0] = 1.0
    z = expm(m * duration) @ np.array([state[0], state[1], 1.0, 0.0])
    return z[:2], z[3]


def cycle(a, b, state, charge, width, period):
    """One reference cycle: charge Q as a pulse of the width, then no current.

    Returns the state at the end of the cycle and the cycle mean of vctrl,
    (w_pulse + w_rest) / T_ref.
    """
    integral = 0.0
    if width > 0:
        state, integral = propagate(a, b, state, charge / width, width)
    state, rest = propagate(a, b, state, 0.0, period - width)
    return state, (integral + rest) / period


def cycle_matrices(a, b, period):
    """Linear cycle update for a charge impulse at the cycle start.

    s_k+1 = Phi (s_k + b q_k) and v_mean,k = psi (s_k + b q_k), where
    Phi = exp(A T) and psi = (1/T) e1' integral of exp(A t) over the cycle.
    """
    phi = np.zeros((2, 2))
    psi = np.zeros(2)
    for column in range(2):
        start = np.zeros(2)
        start[column] = 1.0
        phi[:, column], integral = propagate(a, b, start, 0.0, period)
        psi[column] = integral / period
    return phi, psi
