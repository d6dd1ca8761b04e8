# ==============================================================================
# test_step_window.py  tests of the pulses read around a reference step
# ==============================================================================

import numpy as np
import pytest

from rebec import loopbench
from rebec.wave import WaveError

STEP = 0.25e-12
T_REF = 3.2e-9
T_RING = T_REF / 8
T_OUT = T_REF / 24
VDD = 0.7
LOCK = 2e-12
DELAY = 80e-12
CAPS = (50e-12, 2e-12)


def square(time, edges, width, high=VDD, rise=2e-12):
    edges = np.sort(np.asarray(edges))
    corners = np.column_stack([edges, edges + rise, edges + width, edges + width + rise])
    levels = np.tile([0.0, 1.0, 1.0, 0.0], edges.size)
    return high * np.interp(time, corners.ravel(), levels, left=0.0, right=0.0)


def stepped_run(errors, step=0.0, index=None, cycles=14):
    """Loop whose pulse k follows reference edge k by DELAY, the edges
    moving by `step` from edge `index` on.

    The free-running falls ahead of pulse k end at the lock point plus
    errors[k] after the pulse's start without the step, because the ring
    cannot know of a step before its pulse, so a stepped pulse reads
    errors[k] - step. Later pulses follow the stepped grid.
    """
    grid = np.arange(cycles + 1) * T_REF
    moved = grid + np.where(np.arange(grid.size) >= (index if index is not None else grid.size),
                            step, 0.0)
    pulses = moved + DELAY
    plain = grid + DELAY
    time = np.arange(0, (cycles + 0.6) * T_REF, STEP)
    falls = []
    for k in range(1, grid.size):
        unstepped_since = index is None or k - 1 >= index
        end = (pulses[k] if unstepped_since else plain[k]) + LOCK + errors[k]
        falls.extend(end - T_RING * np.arange(8, 0, -1))
    out = np.concatenate([m + 15e-12 + T_OUT * np.arange(24) for m in moved[:-1]])
    vctrl = 0.3 + 1e-3 * time / T_REF
    return {"time": time,
            "v(clk_out)": square(time, out, T_OUT / 2),
            "i(vdd)": np.full_like(time, -5e-3),
            "v(xdut.p0)": 0.55 - square(time, np.array(falls), T_RING / 2, 0.55),
            "v(xdut.inj)": square(time, pulses, 150e-12),
            "v(xdut.vvirt)": np.full_like(time, 0.55),
            "v(xdut.vctrl)": vctrl,
            "v(xdut.xlpf.zero)": vctrl - 1e-3,
            "v(xdut.xpfd.ref_r)": square(time, moved + 40e-12, T_REF / 2),
            "v(xdut.div)": square(time, pulses + 60e-12, T_REF / 2)}, grid


# ------------------------------------------------------------------------------
# Settled window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_residual_leaves_out_the_stepped_pulse(step):
    # The first stepped pulse reads 3 - 20 or 3 + 20 ps; taking it in would
    # move the mean of eight by 2.5 ps.
    data, grid = stepped_run(np.full(15, 3e-12), step, index=10)
    result = loopbench.figures(data, grid, VDD, 10, LOCK, CAPS)
    assert result["residual_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["x0"] == pytest.approx(3e-12, abs=0.05e-12)


def test_residual_reads_the_eight_pulses_ahead_of_the_step():
    errors = 0.5e-12 * np.arange(15)
    data, grid = stepped_run(errors, 20e-12, index=10)
    result = loopbench.figures(data, grid, VDD, 10, LOCK, CAPS)
    assert result["residual_ps"] == pytest.approx(1e12 * np.mean(errors[2:10]), abs=0.05)
    assert result["x0"] == pytest.approx(np.mean(errors[6:10]), abs=0.05e-12)


def test_run_without_a_step_reads_the_window_edges_own_pulses():
    errors = 0.5e-12 * np.arange(15)
    data, grid = stepped_run(errors)
    result = loopbench.figures(data, grid, VDD, 10, LOCK, CAPS, stepped=False)
    assert result["residual_ps"] == pytest.approx(1e12 * np.mean(errors[3:11]), abs=0.05)


def test_run_without_a_step_fails_when_the_last_pulse_is_cut_off():
    data, grid = stepped_run(np.full(15, 3e-12))
    keep = data["time"] < grid[10] + 20e-12
    cut = {name: values[keep] for name, values in data.items()}
    with pytest.raises(WaveError):
        loopbench.figures(cut, grid[:11], VDD, 10, LOCK, CAPS, stepped=False)


# ------------------------------------------------------------------------------
# State at the step
# ------------------------------------------------------------------------------

def test_state_of_a_stepped_run_alone_reads_the_pulses_ahead_of_the_step():
    errors = 1e-12 * np.arange(15)
    data, grid = stepped_run(errors, 20e-12, index=4)
    result = loopbench.state_figures(data, grid, LOCK, 4)
    assert result["x0_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["v0_v"] == pytest.approx(0.3 + 4e-3, abs=1e-6)
    assert result["vc0_v"] == pytest.approx(0.3 + 3e-3, abs=1e-6)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_state_from_the_twin_is_the_step_pulse_without_the_step(step):
    errors = 1e-12 * np.array([0, 9, 7, 6, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5])
    twin, grid = stepped_run(errors)
    data, _ = stepped_run(errors, step, index=1)
    result = loopbench.state_figures(data, grid, LOCK, 1, twin)
    assert result["x0_ps"] == pytest.approx(9.0, abs=0.05)
    assert result["v0_v"] == pytest.approx(0.3 + 1e-3, abs=1e-6)


def test_stepped_run_alone_has_no_state_at_the_second_edge():
    data, grid = stepped_run(np.full(15, 3e-12), 20e-12, index=1)
    with pytest.raises(WaveError):
        loopbench.state_figures(data, grid, LOCK, 1)


def test_state_fails_when_the_runs_part_before_the_step():
    errors = np.full(15, 4e-12)
    twin, grid = stepped_run(errors)
    moved = errors.copy()
    moved[1] += 1e-12
    data, _ = stepped_run(moved, 20e-12, index=3)
    with pytest.raises(WaveError):
        loopbench.state_figures(data, grid, LOCK, 3, twin)


def test_state_command_fails_on_a_missing_twin(tmp_path):
    data, grid = stepped_run(np.full(15, 3e-12), 20e-12, index=3)
    path = tmp_path / "stepped.txt"
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names])[::8],
               header=" ".join(names), comments="")
    code = loopbench.main(["state", str(path), "--grid", "0", "--period", str(T_REF),
                           f"--lock={LOCK}", "--index", "3", "--twin", str(tmp_path / "none.txt")])
    assert code != 0
