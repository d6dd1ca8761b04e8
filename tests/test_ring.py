# ==============================================================================
# test_ring.py  tests of the ring bench measurements
# ==============================================================================

import numpy as np
import pytest

from rebec import ring


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def ramp_run(f0=2.5e9, kvco=-1.5e9, ramp=40e-9, step=2e-12, swing=0.55):
    """p0 of a ring whose frequency is f0 + kvco (vctrl - 0.31), vctrl 0.12 to 0.5 and back."""
    time = np.arange(0, 2 * ramp + 2e-9, step)
    vctrl = np.interp(time, [0, 1e-9, 1e-9 + ramp, 1e-9 + 2 * ramp, 2 * ramp + 2e-9],
                      [0.12, 0.12, 0.5, 0.12, 0.12])
    frequency = f0 + kvco * (vctrl - 0.31)
    phase = np.cumsum(frequency) * step
    p0 = np.where((phase % 1.0) < 0.5, swing, 0.0)
    return {"time": time, "v(p0)": p0, "v(vctrl)": vctrl}


def square(time, fall_times, period, swing=0.55):
    """Square wave low for half a period after each fall."""
    value = np.full(time.shape, swing)
    for fall in fall_times:
        value[(time >= fall) & (time < fall + period / 2)] = 0.0
    return value


def pulse_run(falls, period, start, stop, step=0.5e-12, vdd=0.7, width=200e-12):
    time = np.arange(0, stop, step)
    inj = np.where((time >= start) & (time < start + width), vdd, 0.0)
    return {"time": time, "v(p0)": square(time, falls, period), "v(inj)": inj,
            "v(vdd)": np.full(time.shape, vdd)}


# ------------------------------------------------------------------------------
# Tuning curve and coverage
# ------------------------------------------------------------------------------

def test_tuning_curve_known_kvco_and_sign():
    grid = np.linspace(0.15, 0.47, 33)
    curve = ring.tuning_curve(ramp_run(), grid)
    assert curve == pytest.approx(2.5e9 - 1.5e9 * (grid - 0.31), rel=0.01)
    assert ring.slope(grid, curve, 0.31) == pytest.approx(-1.5e9, rel=0.05)


def test_tuning_curve_short_ramp_fails():
    data = ramp_run()
    short = {name: values[: values.size // 3] for name, values in data.items()}
    with pytest.raises(ring.RingError):
        ring.tuning_curve(short, np.linspace(0.15, 0.47, 33))


def test_overlap_of_known_ranges_either_order():
    wide, narrow = (2.0, 3.0), (2.8, 3.2)
    assert ring.overlap(wide, narrow) == pytest.approx(0.5)
    assert ring.overlap(narrow, wide) == pytest.approx(0.5)


def test_coverage_takes_least_overlap_in_either_order():
    grid = np.linspace(0.1, 0.5, 41)
    window = (0.15, 0.45)

    def band(fast):
        return fast * (1 - 0.6 * (grid - 0.15))

    bands = [band(3.0e9), band(2.7e9), band(2.6e9)]
    low, high, least = ring.coverage(grid, bands, window)
    spans = [ring.band_span(grid, f, window) for f in bands]
    first = ring.overlap(spans[0], spans[1])
    second = ring.overlap(spans[1], spans[2])
    assert first < second
    assert least == pytest.approx(100 * first)
    assert low == pytest.approx(3 * 2.6e9 * (1 - 0.6 * 0.3))
    assert high == pytest.approx(3 * 3.0e9)
    _, _, reverse = ring.coverage(grid, bands[::-1], window)
    assert reverse == pytest.approx(least)


def test_operating_point_nearest_window_centre():
    grid = np.linspace(0.1, 0.5, 81)
    window = (0.15, 0.45)
    bands = [2.7e9 - 1.5e9 * (grid - 0.3), 2.55e9 - 1.5e9 * (grid - 0.3)]
    band, vctrl = ring.operating_point(grid, bands, window, 2.5e9)
    assert band == 1
    assert vctrl == pytest.approx(0.3 + 0.05 / 1.5, abs=1e-3)
    band, _ = ring.operating_point(grid, bands[::-1], window, 2.5e9)
    assert band == 0


def test_operating_point_out_of_reach_fails():
    grid = np.linspace(0.1, 0.5, 81)
    with pytest.raises(ring.RingError):
        ring.operating_point(grid, [3e9 - 1e9 * grid], (0.15, 0.45), 2.0e9)


# ------------------------------------------------------------------------------
# Control window
# ------------------------------------------------------------------------------

def test_control_window_from_trips():
    vctrl = np.linspace(0, 0.7, 701)
    data = {"v-sweep": vctrl, "v(vctrl)": vctrl, "v(vdd)": np.full(701, 0.7),
            "v(vlow)": np.where(vctrl < 0.152, 0.7, 0.0),
            "v(vhigh)": np.where(vctrl > 0.468, 0.7, 0.0)}
    low, high = ring.control_window(data)
    assert low == pytest.approx(0.162, abs=1.5e-3)
    assert high == pytest.approx(0.458, abs=1.5e-3)


def test_control_window_without_trip_fails():
    vctrl = np.linspace(0, 0.7, 71)
    data = {"v(vctrl)": vctrl, "v(vdd)": np.full(71, 0.7),
            "v(vlow)": np.zeros(71), "v(vhigh)": np.zeros(71)}
    with pytest.raises(ring.RingError):
        ring.control_window(data)


def test_missing_and_garbled_sweep_fail(tmp_path):
    with pytest.raises(ring.RingError):
        ring.load_sweep(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(" v-sweep v(vlow)\n 0 1 2\n")
    with pytest.raises(ring.RingError):
        ring.load_sweep(path)


# ------------------------------------------------------------------------------
# Correction curve
# ------------------------------------------------------------------------------

def test_correction_point_sign_and_size():
    period = 400e-12
    falls = 100e-12 + period * np.arange(12)
    free = pulse_run(falls, period, start=4.5e-9, stop=4.8e-9)
    start = falls[3] - 30e-12
    moved = np.where(falls > start, falls - 8e-12, falls)
    pulsed = pulse_run(moved, period, start=start, stop=4.4e-9)
    error, shift, measured = ring.correction_point(free, pulsed)
    assert error == pytest.approx(30e-12, abs=0.5e-12)
    assert shift == pytest.approx(-8e-12, abs=0.5e-12)
    assert measured == pytest.approx(period, rel=1e-3)


def test_correction_figures_known_slopes():
    error = np.linspace(-200e-12, 200e-12, 81)
    lock = 3e-12
    shift = np.where(error < lock, -0.3 * (error - lock), -0.2 * (error - lock))
    found, beta, early, late = ring.correction_figures(error, shift)
    assert found == pytest.approx(lock, abs=0.5e-12)
    assert beta == pytest.approx(0.25, abs=0.03)
    assert early == pytest.approx(-0.3, abs=0.01)
    assert late == pytest.approx(-0.2, abs=0.01)


def test_lock_point_skips_unstable_zero():
    error = np.linspace(-200e-12, 199e-12, 400)
    shift = -20e-12 * np.sin(2 * np.pi * (error - 10e-12) / 400e-12)
    assert ring.lock_point(error, shift) == pytest.approx(10e-12, abs=0.5e-12)
    assert ring.lock_point(error[::-1], shift[::-1]) == pytest.approx(10e-12, abs=0.5e-12)


def test_lock_point_missing_fails():
    error = np.linspace(-100e-12, 100e-12, 21)
    with pytest.raises(ring.RingError):
        ring.lock_point(error, 0.2 * error + 50e-12)


def test_command_fails_on_missing_file(tmp_path):
    assert ring.main(["window", str(tmp_path / "absent.txt")]) == 1
