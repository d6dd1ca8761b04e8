# ==============================================================================
# test_loopbench.py  tests of the loop run's start error
# ==============================================================================

import numpy as np
import pytest

from rebec import loopbench
from rebec.wave import WaveError

STEP = 1e-12
PERIOD = 400e-12


def record(pulse_after_fall, stop=6e-9):
    """Free-running p0 (falls at 200 ps + k T) and one pulse at ~4 ns."""
    time = np.arange(0, stop, STEP)
    phase = ((time - 200e-12) / PERIOD) % 1.0
    p0 = np.where(phase < 0.5, 0.0, 0.55)
    fall = 200e-12 + 10 * PERIOD
    inj = np.where((time >= fall + pulse_after_fall) &
                   (time < fall + pulse_after_fall + 150e-12), 0.7, 0.0)
    return {"time": time, "v(xdut.p0)": p0, "v(xdut.inj)": inj,
            "v(xdut.vvirt)": np.full_like(time, 0.55)}


@pytest.mark.parametrize("late", [50e-12, -50e-12, 10e-12])
def test_start_error_sign_and_size(late):
    assert loopbench.start_error(record(late)) == pytest.approx(late, abs=1.5e-12)


def test_no_pulse_fails():
    data = record(50e-12)
    data["v(xdut.inj)"] = np.zeros_like(data["time"])
    with pytest.raises(WaveError):
        loopbench.start_error(data)
