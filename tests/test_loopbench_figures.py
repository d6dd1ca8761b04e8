# ==============================================================================
# test_loopbench_figures.py  tests of the loop bench's settled figures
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
CYCLES = 16


def square(time, edges, width, high=VDD):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = high
    return value


def record(prepulse=3e-12, charge_slope=0.0, delay=0.0):
    """Locked loop whose pre-pulse error is `prepulse` in every cycle.

    The reference grid starts at 0; each pulse starts 80 ps after its edge,
    p0's falls follow it at the lock point plus the error, and the output
    rises 24 times a cycle, `delay` late from cycle 10 on.
    """
    time = np.arange(0, (CYCLES + 0.6) * T_REF, STEP)
    grid = np.arange(CYCLES + 1) * T_REF
    pulses = grid + 80e-12
    falls = []
    for start in pulses:
        first = start + LOCK + 0.75 * prepulse
        falls.extend(first + T_RING * np.arange(8) + prepulse / 32 * np.arange(8))
    out = [g + 15e-12 + T_OUT * np.arange(24) + (delay if k >= 10 else 0.0)
           for k, g in enumerate(grid[:-1])]
    out = np.concatenate(out)
    vctrl = 0.3 + charge_slope * time / T_REF
    return {"time": time,
            "v(clk_out)": square(time, out, T_OUT / 2),
            "i(vdd)": np.full_like(time, -5e-3),
            "v(xdut.p0)": 0.55 - square(time, np.array(falls), T_RING / 2, 0.55),
            "v(xdut.inj)": square(time, pulses, 150e-12),
            "v(xdut.vvirt)": np.full_like(time, 0.55),
            "v(xdut.vctrl)": vctrl,
            "v(xdut.xlpf.zero)": vctrl,
            "v(xdut.xpfd.ref_r)": square(time, grid + 40e-12, T_REF / 2),
            "v(xdut.div)": square(time, pulses + 60e-12, T_REF / 2)}, grid


def test_settled_figures_have_known_values():
    data, grid = record()
    result = loopbench.figures(data, grid, VDD, 10, LOCK, (50e-12, 2e-12))
    assert result["edges_min"] == 24 and result["edges_max"] == 24
    assert result["pfd_ref_edges"] == 1 and result["pfd_div_edges"] == 1
    assert result["power_mw"] == pytest.approx(3.5, rel=1e-3)
    assert result["lock_drift_ps"] == pytest.approx(0, abs=0.1)
    assert result["duty_pct"][0] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("error", [3e-12, -3e-12])
def test_residual_keeps_its_sign(error):
    data, grid = record(prepulse=error)
    result = loopbench.figures(data, grid, VDD, 10, LOCK, (50e-12, 2e-12))
    assert result["residual_ps"] == pytest.approx(1e12 * error, abs=0.3)


def test_charge_sign_and_size():
    data, grid = record(charge_slope=1e-3)
    charge = loopbench.figures(data, grid, VDD, 10, LOCK, (50e-12, 2e-12))["charge_fc"]
    assert charge == pytest.approx(52.0, rel=1e-3)


def test_figures_read_ahead_of_the_step():
    data, grid = record(delay=20e-12)
    before = loopbench.figures(data, grid, VDD, 10, LOCK, (50e-12, 2e-12))
    after = loopbench.figures(data, grid, VDD, 14, LOCK, (50e-12, 2e-12))
    assert before["lock_drift_ps"] == pytest.approx(0, abs=0.1)
    assert after["lock_drift_ps"] == pytest.approx(20, abs=0.2)


def test_missing_node_fails():
    data, grid = record()
    del data["v(xdut.div)"]
    with pytest.raises(KeyError):
        loopbench.figures(data, grid, VDD, 10, LOCK, (50e-12, 2e-12))


def test_step_index_outside_the_run_fails():
    data, grid = record()
    with pytest.raises(WaveError):
        loopbench.figures(data, grid, VDD, 40, LOCK, (50e-12, 2e-12))


def clock(lead=0.0, drift=0.0, wander=0.0, extra=None, missing=None):
    """24 output edges a cycle over CYCLES cycles, the first of cycle k
    `lead` + k `drift` after its reference edge, each moved by +-`wander` in
    turn. `extra` adds an edge halfway through that cycle and `missing` drops
    that cycle's fifth."""
    rises = []
    for k in range(CYCLES):
        first = k * T_REF + lead + k * drift
        edges = list(first + T_OUT * np.arange(24) + wander * (-1) ** np.arange(24))
        if k == extra:
            edges.append(k * T_REF + lead + 12.5 * T_OUT)
        if k == missing:
            del edges[4]
        rises.extend(edges)
    return np.sort(rises), np.arange(CYCLES + 1) * T_REF


@pytest.mark.parametrize("lead", [0.0, 0.1e-12, -0.1e-12, 40e-12, T_OUT - 0.05e-12])
def test_edges_on_the_reference_edge_count_once(lead):
    rises, bounds = clock(lead=lead, wander=0.2e-12)
    assert loopbench.cycle_counts(rises, bounds[2:11]) == [24] * 8


@pytest.mark.parametrize("drift", [-0.1e-12, 0.1e-12])
def test_edges_drifting_across_the_reference_edge_count_once(drift):
    rises, bounds = clock(lead=-4.45 * drift, drift=drift)
    assert loopbench.cycle_counts(rises, bounds[2:11]) == [24] * 8


@pytest.mark.parametrize("cycle", [3, 8])
def test_an_extra_edge_is_counted_in_its_cycle(cycle):
    rises, bounds = clock(extra=cycle)
    counts = loopbench.cycle_counts(rises, bounds[2:11])
    assert counts[cycle - 2] == 25
    assert min(counts) == 24 and max(counts) == 25


@pytest.mark.parametrize("cycle", [3, 8])
def test_a_missing_edge_is_counted_in_its_cycle(cycle):
    rises, bounds = clock(lead=0.05e-12, missing=cycle)
    counts = loopbench.cycle_counts(rises, bounds[2:11])
    assert counts[cycle - 2] == 23
    assert min(counts) == 23 and max(counts) == 24


def test_settled_counts_with_the_output_on_the_reference_edge():
    data, grid = record()
    rises, _ = clock(lead=0.45e-12, drift=-0.1e-12)
    data["v(clk_out)"] = square(data["time"], rises, T_OUT / 2)
    result = loopbench.figures(data, grid, VDD, 10, LOCK, (50e-12, 2e-12))
    assert result["edges_min"] == 24 and result["edges_max"] == 24


@pytest.mark.parametrize("rises", [[], [1e-9], [np.nan, np.nan]])
def test_too_few_output_edges_fail(rises):
    with pytest.raises(WaveError):
        loopbench.cycle_counts(np.array(rises), np.arange(9) * T_REF)


def test_bounds_out_of_order_fail():
    rises, bounds = clock()
    with pytest.raises(WaveError):
        loopbench.cycle_counts(rises, bounds[::-1])
