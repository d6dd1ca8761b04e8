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


def window_ramp(trip_low=0.156, trip_high=0.471, slow=0.3e6, fast=5e6, bands=None):
    """vmon outputs on a ramp that is slow inside bands and fast between them."""
    if bands is None:
        bands = [(0.125, 0.18), (0.445, 0.50)]
    times, levels = [0.0, 10e-9], [0.1, 0.1]
    for start, stop in bands:
        times.append(times[-1] + (start - levels[-1]) / fast)
        levels.append(start)
        times.append(times[-1] + (stop - start) / slow)
        levels.append(stop)
    time = np.arange(0, times[-1], 10e-12)
    vctrl = np.interp(time, times, levels)
    return {"time": time, "v(vctrl)": vctrl, "v(vdd)": np.full(time.shape, 0.7),
            "v(vlow)": np.where(vctrl < trip_low, 0.7, 0.0),
            "v(vhigh)": np.where(vctrl > trip_high, 0.7, 0.0)}


def test_control_window_on_slow_bands():
    low, high = ring.control_window(window_ramp(), slow_rate=0.3e6, settle=30e-9)
    assert low == pytest.approx(0.166, abs=1e-5)
    assert high == pytest.approx(0.461, abs=1e-5)


def test_trip_on_fast_part_of_ramp_fails():
    # low trip 5 mV inside its band: under 30 ns of slow ramp before it
    with pytest.raises(ring.RingError, match="V/s"):
        ring.control_window(window_ramp(trip_low=0.130), slow_rate=0.3e6, settle=30e-9)
    # low trip 3 mV short of its band's end: the fast ramp follows within 10 ns
    with pytest.raises(ring.RingError, match="V/s"):
        ring.control_window(window_ramp(trip_low=0.177), slow_rate=0.3e6, settle=30e-9)
    # high trip beyond its band's end
    with pytest.raises(ring.RingError):
        ring.control_window(window_ramp(trip_high=0.495), slow_rate=0.3e6, settle=30e-9)
    # a ramp at twice the slow rate throughout
    data = window_ramp(slow=0.6e6)
    with pytest.raises(ring.RingError, match="V/s"):
        ring.control_window(data, slow_rate=0.3e6, settle=30e-9)


def test_window_command_reads_rate_check(capsys, tmp_path):
    data = window_ramp()
    path = tmp_path / "vmon.txt"
    names = ["time", "v(vctrl)", "v(vlow)", "v(vhigh)", "v(vdd)"]
    np.savetxt(path, np.column_stack([data[name] for name in names]),
               header=" ".join(names), comments="")
    assert ring.main(["window", "--slow-rate", "3e5", "--settle", "3e-8", str(path)]) == 0
    assert "window_low_v = 0.166" in capsys.readouterr().out
    assert ring.main(["window", "--slow-rate", "1e5", "--settle", "3e-8", str(path)]) == 1
    without = tmp_path / "no_time.txt"
    np.savetxt(without, np.column_stack([data[name] for name in names[1:]]),
               header=" ".join(names[1:]), comments="")
    assert ring.main(["window", "--slow-rate", "3e5", "--settle", "3e-8", str(without)]) == 1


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
    assert ring.main(["window", "--slow-rate", "3e5", "--settle", "3e-8",
                      str(tmp_path / "absent.txt")]) == 1


# ------------------------------------------------------------------------------
# Reference edge kicks and the replica rail
# ------------------------------------------------------------------------------

def ramp_square(fall_times, period, stop, step=1e-12, edge=20e-12, swing=0.55):
    """p0 with finite edges, so that crossings resolve sub-step shifts."""
    knots, levels = [0.0], [swing]
    for fall in fall_times:
        rise = fall + period / 2
        knots += [fall - edge / 2, fall + edge / 2, rise - edge / 2, rise + edge / 2]
        levels += [swing, 0.0, 0.0, swing]
    time = np.arange(0, stop, step)
    return {"time": time, "v(p0)": np.interp(time, knots, levels),
            "v(vdd)": np.full(time.shape, 0.7)}


def kick_runs(rise_kick, fall_kick, first=2e-9, high=1.6e-9, ref=3.2e-9,
              period=400e-12, stop=9e-9):
    """Free and quiet runs whose falls move by the given kick at each edge."""
    free = 100e-12 + period * np.arange(int(stop / period) - 1)
    moved = free.copy()
    for cycle in range(2):
        rise = first + cycle * ref
        moved[free > rise + 50e-12] += rise_kick
        moved[free > rise + high + 50e-12] += fall_kick
    return (ramp_square(free, period, stop), ramp_square(moved, period, stop))


def test_edge_kicks_known_size_and_sign():
    free, quiet = kick_runs(0.4e-12, -0.9e-12)
    times, lag = ring.phase_lag(free, quiet)
    edges = [2e-9, 3.6e-9, 5.2e-9, 6.8e-9]
    kicks = ring.edge_kicks(times, lag, edges, 8.4e-9)
    assert kicks * 1e12 == pytest.approx([0.4, -0.9, 0.4, -0.9], abs=0.02)


def test_kick_command_rise_and_fall_apart(capsys, tmp_path):
    free, quiet = kick_runs(0.25e-12, 0.6e-12, high=1.28e-9)
    paths = []
    for name, data in (("free", free), ("quiet", quiet)):
        path = tmp_path / f"{name}.txt"
        names = list(data)
        np.savetxt(path, np.column_stack([data[n] for n in names]),
                   header=" ".join(names), comments="")
        paths.append(str(path))
    assert ring.main(["kicks", "--free", paths[0], "--quiet", paths[1], "--first", "2e-9",
                      "--period", "3.2e-9", "--high", "1.28e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kick_rise_ps"]) == pytest.approx(0.25, abs=0.02)
    assert float(printed["kick_fall_ps"]) == pytest.approx(0.6, abs=0.02)


def test_edge_kicks_edge_without_falls_fails():
    free, quiet = kick_runs(0.4e-12, 0.0)
    times, lag = ring.phase_lag(free, quiet)
    with pytest.raises(ring.RingError):
        ring.edge_kicks(times, lag, [2e-9, 2.05e-9], 8e-9)
    with pytest.raises(ring.RingError):
        ring.edge_kicks(times, lag, [3.6e-9, 2e-9], 8e-9)


def test_lost_step_fails():
    free, _ = kick_runs(0.0, 0.0)
    shifted = kick_runs(150e-12, 0.0)[1]
    with pytest.raises(ring.RingError):
        ring.phase_lag(free, shifted)


def test_worst_keeps_sign_in_either_order():
    assert ring.worst([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert ring.worst([0.2, -0.3, 0.1][::-1]) == pytest.approx(-0.3)
    assert ring.worst([0.5, -0.3]) == pytest.approx(0.5)
    assert ring.worst([-0.3, 0.5]) == pytest.approx(0.5)
    with pytest.raises(ring.RingError):
        ring.worst([])


def rail_run(path, offset, ripple=4e-3):
    time = np.arange(0, 7.4e-9, 2e-12)
    vvirt = np.full(time.shape, 0.55)
    vrep = vvirt + offset + ripple * np.sin(2 * np.pi * time / 3.2e-9)
    np.savetxt(path, np.column_stack([time, vvirt, vrep]),
               header="time v(vvirt) v(vrep)", comments="")


def test_rail_offset_known_value_and_sign(capsys, tmp_path):
    for offset in (3e-3, -1.5e-3):
        path = tmp_path / "rail.txt"
        rail_run(path, offset)
        assert ring.main(["rail", "--start", "4.2e-9", "--stop", "7.4e-9", str(path)]) == 0
        value = float(capsys.readouterr().out.split("=")[1])
        assert value == pytest.approx(offset * 1e3, abs=0.05)


def test_rail_missing_column_and_interval_fail(tmp_path):
    path = tmp_path / "rail.txt"
    time = np.arange(0, 7.4e-9, 2e-12)
    np.savetxt(path, np.column_stack([time, time]), header="time v(vvirt)", comments="")
    assert ring.main(["rail", "--start", "4.2e-9", "--stop", "7.4e-9", str(path)]) == 1
    rail_run(path, 1e-3)
    assert ring.main(["rail", "--start", "8e-9", "--stop", "9e-9", str(path)]) == 1
    assert ring.main(["rail", "--start", "0", "--stop", "1e-9", str(tmp_path / "absent.txt")]) == 1


# ------------------------------------------------------------------------------
# Pulse width against half a ring period
# ------------------------------------------------------------------------------

def write_run(path, data):
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]),
               header=" ".join(names), comments="")
    return str(path)


def width_run(period, width, start=2.0e-9, stop=3.2e-9, step=0.5e-12):
    falls = 50e-12 + period * np.arange(int(stop / period) + 1)
    return pulse_run(falls, period, start=start, stop=stop, step=step, width=width)


def test_width_ratio_known_value():
    data = width_run(400e-12, 170e-12)
    assert ring.pulse_width(data) == pytest.approx(170e-12, abs=1e-12)
    assert ring.width_ratio(data) == pytest.approx(0.85, abs=0.005)
    fast = width_run(250e-12, 170e-12)
    assert ring.width_ratio(fast) == pytest.approx(1.36, abs=0.01)


def test_width_of_two_pulses_or_an_open_pulse_fails():
    data = width_run(400e-12, 170e-12)
    time = data["time"]
    second = (time >= 2.6e-9) & (time < 2.7e-9)
    doubled = dict(data, **{"v(inj)": np.where(second, 0.7, data["v(inj)"])})
    with pytest.raises(ring.RingError):
        ring.pulse_width(doubled)
    open_ended = width_run(400e-12, 170e-12, start=3.1e-9)
    with pytest.raises(ring.RingError):
        ring.pulse_width(open_ended)


def test_width_ratio_needs_periods():
    data = width_run(400e-12, 170e-12, stop=3.2e-9)
    short = {name: values[data["time"] < 0.9e-9] for name, values in data.items()}
    with pytest.raises(ring.RingError):
        ring.width_ratio(short)


def test_spread_either_order_and_too_few():
    assert ring.spread([0.84, 0.851, 0.846]) == pytest.approx(0.011)
    assert ring.spread([0.846, 0.851, 0.84][::-1]) == pytest.approx(0.011)
    with pytest.raises(ring.RingError):
        ring.spread([0.85])


def test_width_command_prints_each_band_and_spread(capsys, tmp_path):
    slow = write_run(tmp_path / "w15.txt", width_run(400e-12, 170e-12))
    fast = write_run(tmp_path / "w00.txt", width_run(250e-12, 110e-12))
    assert ring.main(["width", f"0:{fast}", f"15:{slow}"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pulse_width_ratio_band00"]) == pytest.approx(0.88, abs=0.005)
    assert float(printed["pulse_width_ratio_band15"]) == pytest.approx(0.85, abs=0.005)
    assert float(printed["pulse_width_spread"]) == pytest.approx(0.03, abs=0.005)


def test_width_command_garbled_or_missing_run_fails(tmp_path):
    run = write_run(tmp_path / "w.txt", width_run(400e-12, 170e-12))
    assert ring.main(["width", run]) == 1
    assert ring.main(["width", f"x:{run}"]) == 1
    assert ring.main(["width", f"0:{run}", f"1:{tmp_path / 'absent.txt'}"]) == 1
    assert ring.main(["width", f"0:{run}"]) == 1


# ------------------------------------------------------------------------------
# Replica rail at the reference edge
# ------------------------------------------------------------------------------

def start_run(offset, edge=2.0e-9, period=400e-12, ripple=10e-3, step=1e-12, stop=2.6e-9):
    """vvirt rippling at the ring rate, vrep offset from it, one reference edge."""
    time = np.arange(0, stop, step)
    falls = 30e-12 + period * np.arange(int(stop / period) + 1)
    p0 = square(time, falls, period)
    vvirt = 0.55 + ripple * np.sin(2 * np.pi * (time - 30e-12) / period)
    ref = np.interp(time, [0, edge - 10e-12, edge + 10e-12, stop], [0, 0, 0.7, 0.7])
    return {"time": time, "v(p0)": p0, "v(vvirt)": vvirt, "v(vrep)": np.full(time.shape, 0.55 + offset),
            "v(ref_src)": ref, "v(vdd)": np.full(time.shape, 0.7)}


def test_start_rail_known_offset_and_sign():
    assert ring.start_rail(start_run(0.6e-3)) == pytest.approx(0.6e-3, abs=0.05e-3)
    assert ring.start_rail(start_run(-1.5e-3)) == pytest.approx(-1.5e-3, abs=0.05e-3)


def test_start_rail_reads_before_the_edge():
    data = start_run(0.0)
    late = data["time"] > 2.05e-9
    data["v(vrep)"] = np.where(late, data["v(vrep)"] - 20e-3, data["v(vrep)"])
    assert ring.start_rail(data) == pytest.approx(0.0, abs=0.05e-3)


def test_start_rail_command_worst_magnitude_either_order(capsys, tmp_path):
    small = write_run(tmp_path / "small.txt", start_run(0.4e-3))
    large = write_run(tmp_path / "large.txt", start_run(-1.2e-3))
    for order in ([small, large], [large, small]):
        assert ring.main(["start-rail", *order]) == 0
        value = float(capsys.readouterr().out.split("=")[1])
        assert value == pytest.approx(1.2, abs=0.05)


def test_start_rail_without_edge_or_column_fails(tmp_path):
    data = start_run(0.4e-3)
    flat = dict(data, **{"v(ref_src)": np.zeros(data["time"].shape)})
    assert ring.main(["start-rail", write_run(tmp_path / "flat.txt", flat)]) == 1
    partial = {name: values for name, values in data.items() if name != "v(vrep)"}
    assert ring.main(["start-rail", write_run(tmp_path / "partial.txt", partial)]) == 1
    early = start_run(0.4e-3, edge=0.3e-9)
    assert ring.main(["start-rail", write_run(tmp_path / "early.txt", early)]) == 1
    assert ring.main(["start-rail", str(tmp_path / "absent.txt")]) == 1


def test_level_over_whole_periods(capsys, tmp_path):
    data = start_run(0.0, ripple=10e-3, stop=3.0e-9)
    path = write_run(tmp_path / "settle.txt", data)
    assert ring.main(["level", "--whole-periods", "--start", "0.35e-9", "--stop", "2.95e-9", path]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(0.55, abs=0.05e-3)
    assert ring.main(["level", "--whole-periods", "--start", "2.5e-9", "--stop", "2.95e-9", path]) == 1


def test_settled_levels_of_both_rails_and_rail_nodes(capsys, tmp_path):
    data = start_run(0.8e-3, ripple=10e-3, stop=3.0e-9)
    data["v(xrail.gate)"] = np.full(data["time"].shape, 0.21)
    path = write_run(tmp_path / "settle.txt", data)
    assert ring.main(["settled", "--start", "0.35e-9", "--stop", "2.95e-9", path]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["level_v"]) == pytest.approx(0.55, abs=0.05e-3)
    assert float(printed["vrep_v"]) == pytest.approx(0.5508, abs=0.05e-3)
    assert float(printed["rail_gate"]) == pytest.approx(0.21, abs=1e-6)
    partial = {name: values for name, values in data.items() if name != "v(vrep)"}
    assert ring.main(["settled", "--start", "0.35e-9", "--stop", "2.95e-9",
                      write_run(tmp_path / "partial.txt", partial)]) == 1


def test_tuning_command_prints_the_band_map(capsys, tmp_path):
    paths = []
    for band, f0 in enumerate([2.9e9, 2.5e9, 2.1e9] + [2.0e9 - 0.1e9 * n for n in range(1, 14)]):
        data = ramp_run(f0=f0)
        path = tmp_path / f"ring_sweep_{band:02d}.txt"
        names = ["time", "v(p0)", "v(vctrl)"]
        np.savetxt(path, np.column_stack([data[name] for name in names]),
                   header=" ".join(names), comments="")
        paths.append(str(path))
    assert ring.main(["tuning", "--low", "0.16", "--high", "0.46", *paths]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # f = f0 - 1.5 GHz/V (vctrl - 0.31): band 1 at 0.16, 0.31 and 0.46 V
    assert float(printed["ring_ghz_band01_low"]) == pytest.approx(2.725, rel=0.005)
    assert float(printed["ring_ghz_band01_mid"]) == pytest.approx(2.5, rel=0.005)
    assert float(printed["ring_ghz_band01_high"]) == pytest.approx(2.275, rel=0.005)
    assert float(printed["ring_ghz_band02_mid"]) == pytest.approx(2.1, rel=0.005)
