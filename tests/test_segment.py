# ==============================================================================
# test_segment.py  tests of the split run's segment readings
# ==============================================================================

import numpy as np
import pytest

from rebec import loop, loopbench
from rebec.wave import WaveError

STEP = 0.25e-12
T_REF = 3.2e-9
T_RING = T_REF / 8
LOCK = 2e-12
CAPS = (50e-12, 2e-12)
RATIO = 0.75


def square(time, edges, width, high, rise=2e-12):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - width) / rise, 0, 1)
    return high * value


def segment(error_final=4e-12, error_step=6e-12, charge_final=1e-15,
            charge_step=-3e-15, cycles=9, kick=0.0):
    """Segment whose pre-pulse error and pump charge settle at RATIO.

    Pulse k starts 80 ps after reference edge k; p0's seven free-running
    falls ahead of it end at the lock point plus e_k. `kick` adds charge to
    the cycle after the hand-over, as the pump's first pulse after the
    release does.
    """
    grid = 1e-9 + T_REF * np.arange(cycles + 1)
    time = np.arange(0, grid[-1] + 0.5 * T_REF, STEP)
    pulses = grid + 80e-12
    k = np.arange(cycles + 1)
    errors = error_final + error_step * RATIO ** k
    charges = charge_final + charge_step * RATIO ** k
    charges[1] += kick
    falls = []
    for start, error in zip(pulses, errors):
        falls.extend(start + LOCK + error - T_RING * np.arange(7, 0, -1))
    falls.append(pulses[-1] + LOCK + errors[-1])
    level = 0.3 + np.concatenate([[0.0], np.cumsum(charges[:-1])]) / sum(CAPS)
    vctrl = np.interp(time, grid, level)
    return {"time": time,
            "v(xdut.p0)": 0.55 - square(time, np.array(falls), T_RING / 2, 0.55),
            "v(xdut.inj)": square(time, pulses, 150e-12, 0.7),
            "v(xdut.vvirt)": np.full_like(time, 0.55),
            "v(xdut.vrep)": np.full_like(time, 0.54),
            "v(xdut.xcp.dummy)": np.full_like(time, 0.31),
            "v(xdut.vctrl)": vctrl,
            "v(xdut.xlpf.zero)": vctrl}, grid, errors


def test_steady_value_of_a_known_sequence():
    values = 2.0 - 3.0 * 0.7 ** np.arange(6)
    final, amplitude = loop.steady_value(values, 0.7)
    assert final == pytest.approx(2.0, abs=1e-9)
    assert amplitude == pytest.approx(-3.0, abs=1e-9)


@pytest.mark.parametrize("ratio", [0.0, 1.0, 1.3])
def test_steady_value_needs_a_decaying_ratio(ratio):
    with pytest.raises(WaveError):
        loop.steady_value([1.0, 0.5, 0.25], ratio)


@pytest.mark.parametrize("values", [[1.0, 0.5], [1.0, np.nan, 0.2, 0.1]])
def test_steady_value_refuses_short_or_garbled_input(values):
    with pytest.raises(WaveError):
        loop.steady_value(values, 0.5)


@pytest.mark.parametrize("final, step", [(4e-12, 6e-12), (-5e-12, 2e-12), (3e-12, -8e-12)])
def test_segment_reads_the_steady_state(final, step):
    data, grid, errors = segment(error_final=final, error_step=step,
                                 charge_final=-0.8e-15, charge_step=2.5e-15)
    result = loopbench.segment_figures(data, grid, LOCK, CAPS, RATIO)
    assert result["seg_error_ps"] == pytest.approx(1e12 * final, abs=0.05)
    assert result["seg_first_ps"] == pytest.approx(1e12 * errors[0], abs=0.3)
    assert result["seg_charge_fc"] == pytest.approx(-0.8, abs=0.01)
    # the plain mean of the last cycles has not got there yet
    assert abs(result["seg_charge_mean_fc"] + 0.8) > 0.1
    assert result["seg_dummy_v"] == pytest.approx(0.31)
    assert result["seg_vrep_v"] == pytest.approx(0.54)


@pytest.mark.parametrize("final, step", [(4e-12, 6e-12), (-0.5e-12, -3e-12)])
def test_segment_reads_the_hand_over_drift(final, step):
    # settling from the first pulse on, the hand-over drifts beta of the steady error
    data, grid, errors = segment(error_final=final, error_step=step)
    result = loopbench.segment_figures(data, grid, LOCK, CAPS, RATIO)
    assert result["seg_handover_ps"] == pytest.approx(1e12 * final * (1 - RATIO), abs=0.3)


@pytest.mark.parametrize("cycles", [5, 9])
def test_segment_charge_leaves_out_the_first_pump_pulse(cycles):
    data, grid, _ = segment(charge_final=0.6e-15, charge_step=-2e-15, cycles=cycles,
                            kick=-3e-15)
    result = loopbench.segment_figures(data, grid, LOCK, CAPS, RATIO)
    assert result["seg_charge_fc"] == pytest.approx(0.6, abs=0.01)


def test_segment_without_the_dummy_node_fails():
    data, grid, _ = segment()
    del data["v(xdut.xcp.dummy)"]
    with pytest.raises(KeyError):
        loopbench.segment_figures(data, grid, LOCK, CAPS, RATIO)


def test_state_at_the_step_edge():
    data, grid, errors = segment(error_step=0.0, error_final=5e-12, charge_step=0.0,
                                 charge_final=2e-15)
    result = loopbench.state_figures(data, grid, LOCK, 4)
    assert result["x0_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["v0_v"] == pytest.approx(0.3 + 4 * 2e-15 / sum(CAPS), abs=1e-6)


def test_state_index_outside_the_run_fails():
    data, grid, _ = segment()
    with pytest.raises(WaveError):
        loopbench.state_figures(data, grid, LOCK, 12)


def test_segment_command_fails_on_a_missing_file(tmp_path, capsys):
    code = loopbench.main(["segment", str(tmp_path / "none.txt"), "--grid", "1e-9",
                           "--period", "3.2e-9", "--lock=2e-12", "--filter", "50e-12,2e-12",
                           "--ratio", "0.75"])
    assert code != 0


def probe(follow=5, lag=60e-12, stop=5e-9):
    """Start-up run: p0 falls every ring period from 120 ps, the divider
    rising `lag` after every eighth fall from fall number `follow`."""
    time = np.arange(0, stop, STEP)
    falls = 120e-12 + T_RING * np.arange(int(stop / T_RING))
    followed = falls[follow::8]
    return {"time": time,
            "v(xdut.p0)": 0.55 - square(time, falls, T_RING / 2, 0.55),
            "v(xdut.vvirt)": np.full_like(time, 0.55),
            "v(xdut.div)": square(time, followed + lag, T_REF / 2, 0.7),
            "v(xdut.vctrl)": 0.3 + 1e6 * time,
            "v(xdut.xlpf.zero)": np.full_like(time, 0.25)}, falls


@pytest.mark.parametrize("follow", [2, 5])
def test_probe_finds_the_fall_that_the_divider_follows(follow):
    data, falls = probe(follow)
    result = loopbench.probe_figures(data, 0.7, 1e-9)
    expected = falls[follow::8][falls[follow::8] > 1e-9][0]
    assert result["probe_fall"][0] == pytest.approx(expected + 1e-12, abs=0.1e-12)
    assert np.diff(result["probe_fall"]) == pytest.approx(T_REF, rel=1e-3)
    assert result["probe_period"] == pytest.approx(T_RING, rel=1e-3)


def test_probe_ignores_a_divider_edge_ahead_of_the_fall():
    data, falls = probe(5, lag=-60e-12)
    with pytest.raises(WaveError):
        loopbench.probe_figures(data, 0.7, 1e-9)


def test_probe_without_the_divider_fails():
    data, _ = probe()
    del data["v(xdut.div)"]
    with pytest.raises(KeyError):
        loopbench.probe_figures(data, 0.7, 1e-9)


def test_probe_weights_vctrl_and_the_zero_node_by_their_capacitors():
    data, _ = probe()
    result = loopbench.probe_figures(data, 0.7, 1e-9, at=2e-9, filter_caps=CAPS)
    assert result["probe_vctrl"] == pytest.approx((50 * 0.25 + 2 * 0.302) / 52, abs=1e-6)
    swapped = loopbench.probe_figures(data, 0.7, 1e-9, at=2e-9, filter_caps=CAPS[::-1])
    assert swapped["probe_vctrl"] == pytest.approx((2 * 0.25 + 50 * 0.302) / 52, abs=1e-6)


@pytest.mark.parametrize("at, caps", [(9e-9, CAPS), (2e-9, None)])
def test_probe_reading_outside_the_run_or_without_caps_fails(at, caps):
    data, _ = probe()
    with pytest.raises(WaveError):
        loopbench.probe_figures(data, 0.7, 1e-9, at=at, filter_caps=caps)


# ------------------------------------------------------------------------------
# Placement of a start from its probe
# ------------------------------------------------------------------------------

def start_up(period=T_RING, offset=0.0, follow=5, stop=5e-9):
    """Probe whose ring runs at `period` from 120 ps, with vctrl and the
    zero node `offset` above those of probe()."""
    time = np.arange(0, stop, STEP)
    falls = 120e-12 + period * np.arange(int(stop / period))
    return {"time": time,
            "v(xdut.p0)": 0.55 - square(time, falls, period / 2, 0.55),
            "v(xdut.vvirt)": np.full_like(time, 0.55),
            "v(xdut.div)": square(time, falls[follow::8] + 60e-12, 4 * period, 0.7),
            "v(xdut.vctrl)": 0.3 + offset + 1e6 * time,
            "v(xdut.xlpf.zero)": np.full_like(time, 0.25 + offset)}, falls


@pytest.mark.parametrize("lead", [100e-12, -100e-12])
def test_placement_takes_the_followed_fall_less_the_lead(lead):
    data, falls = start_up()
    result = loopbench.placement(data, 0.7, 1e-9, 4.25e-9, lead, 150e-12, CAPS)
    fall = falls[5] + 1e-12
    assert result["probe_edge"] == pytest.approx(fall - lead, abs=0.1e-12)
    assert result["probe_release"] == pytest.approx(fall - lead + 150e-12, abs=0.1e-12)
    vctrl = 0.3 + 1e6 * result["probe_release"]
    assert result["probe_vctrl"] == pytest.approx((50 * 0.25 + 2 * vctrl) / 52, abs=1e-6)


def test_placement_skips_an_edge_ahead_of_the_earliest():
    data, falls = start_up(follow=2)
    result = loopbench.placement(data, 0.7, 1e-9, 4.25e-9, 0.0, 150e-12, CAPS)
    assert result["probe_edge"] == pytest.approx(falls[10] + 1e-12, abs=0.1e-12)


def test_placement_in_a_probe_cut_short_fails_as_no_edge():
    data, _ = start_up(stop=2.0e-9)
    with pytest.raises(WaveError, match="no divider edge"):
        loopbench.placement(data, 0.7, 1e-9, 4.25e-9, 0.0, 150e-12, CAPS)


@pytest.mark.parametrize("shift", [2e-3, -3e-3])
def test_shifted_placement_follows_the_start(shift):
    kvco, frequency = -1.3e9, 2.5e9
    probe_run, _ = start_up()
    faster = T_RING / (1 + kvco * shift / frequency)
    direct_run, _ = start_up(faster, shift)
    shifted = loopbench.shifted_placement(probe_run, shift, kvco, frequency, 1.0, 0.7, 1e-9,
                                          4.25e-9, 50e-12, 150e-12, CAPS)
    direct = loopbench.placement(direct_run, 0.7, 1e-9, 4.25e-9, 50e-12, 150e-12, CAPS)
    assert shifted["probe_edge"] == pytest.approx(direct["probe_edge"], abs=0.05e-12)
    assert shifted["probe_vctrl"] == pytest.approx(direct["probe_vctrl"], abs=2e-6)
    # the shift moves the edge by about 2 ps a mV here
    assert abs(shifted["probe_edge"] - loopbench.placement(
        probe_run, 0.7, 1e-9, 4.25e-9, 50e-12, 150e-12, CAPS)["probe_edge"]) > 1e-12 * abs(shift) / 1e-3


def test_shifted_level_takes_the_park_decay():
    data, _ = start_up()
    plain = loopbench.placement(data, 0.7, 1e-9, 4.25e-9, 0.0, 150e-12, CAPS)
    shifted = loopbench.shifted_placement(data, 2e-3, 0.0, 2.5e9, 20e-9, 0.7, 1e-9, 4.25e-9,
                                          0.0, 150e-12, CAPS)
    decay = np.exp(-plain["probe_release"] / 20e-9)
    assert shifted["probe_vctrl"] - plain["probe_vctrl"] == pytest.approx(2e-3 * decay, abs=1e-7)


@pytest.mark.parametrize("frequency, tau", [(2.5e9, 0.0), (0.0, 20e-9)])
def test_shifted_placement_refuses_a_bad_ring_or_park(frequency, tau):
    data, _ = start_up()
    with pytest.raises(WaveError):
        loopbench.shifted_placement(data, 1e-3, -1.3e9, frequency, tau, 0.7, 1e-9, 4.25e-9,
                                    0.0, 150e-12, CAPS)


def test_probe_command_needs_every_shift_setting(tmp_path):
    data, _ = start_up()
    path = tmp_path / "probe.txt"
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names])[::4],
               header=" ".join(names), comments="")
    common = [str(path), "--vdd", "0.7", "--earliest", "1e-9", "--latest", "4.25e-9",
              "--lead", "0", "--hold", "150e-12", "--filter", "50e-12,2e-12"]
    assert loopbench.main(["probe", *common]) == 0
    assert loopbench.main(["probe", *common, "--shift", "1e-3", "--kvco=-1.3e9",
                           "--frequency", "2.5e9", "--park-tau", "50e-9"]) == 0
    assert loopbench.main(["probe", *common, "--shift", "1e-3"]) != 0
