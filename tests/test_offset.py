# ==============================================================================
# test_offset.py  tests of the PFD input skew measurement
# ==============================================================================

import numpy as np
import pytest

from rebec import offset
from rebec.wave import WaveError

PERIOD = 3.2e-9
FIRST = 3e-9


def pulses(edges, stop, width=0.4e-9, ramp=10e-12, step=1e-12, vdd=0.7):
    """Trapezoid pulses whose rising 50 % crossing is at each edge."""
    corners, levels = [0.0], [0.0]
    for edge in edges:
        corners += [edge - ramp / 2, edge + ramp / 2, edge + width, edge + width + ramp]
        levels += [0.0, vdd, vdd, 0.0]
    corners.append(stop)
    levels.append(0.0)
    time = np.arange(0, stop, step)
    return time, np.interp(time, corners, levels)


def run(ref_delay, div_delay, cycles=20, div_every=1):
    stop = FIRST + cycles * PERIOD
    sources = FIRST + PERIOD * np.arange(cycles)
    time, ref = pulses(sources + ref_delay, stop)
    _, div = pulses(sources[::div_every] + div_delay, stop)
    return {"time": time, "v(xpfd.ref_r)": ref, "v(div)": div}


def test_div_late_gives_positive_skew():
    result = offset.figures(run(80e-12, 83e-12), 0.7, FIRST, PERIOD, 8)
    assert result["skew"] == pytest.approx(3e-12, abs=0.05e-12)


def test_div_early_gives_negative_skew():
    result = offset.figures(run(80e-12, 75e-12), 0.7, FIRST, PERIOD, 8)
    assert result["skew"] == pytest.approx(-5e-12, abs=0.05e-12)


def test_one_edge_a_cycle_on_each_input():
    result = offset.figures(run(80e-12, 83e-12), 0.7, FIRST, PERIOD, 8)
    assert result["ref_edges"] == 1.0
    assert result["div_edges"] == 1.0


def test_half_rate_divider_fails():
    with pytest.raises(WaveError):
        offset.figures(run(80e-12, 83e-12, div_every=2), 0.7, FIRST, PERIOD, 8)


def test_short_run_fails():
    with pytest.raises(WaveError):
        offset.figures(run(80e-12, 83e-12, cycles=5), 0.7, FIRST, PERIOD, 8)


def test_silent_input_fails():
    data = run(80e-12, 83e-12)
    data["v(div)"] = np.zeros_like(data["v(div)"])
    with pytest.raises(WaveError):
        offset.figures(data, 0.7, FIRST, PERIOD, 8)
