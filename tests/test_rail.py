# ==============================================================================
# test_rail.py  tests of the replica rail step measurements
# ==============================================================================

import numpy as np
import pytest

from rebec import rail

STEP = 2e-12
REF = 3.2e-9
RING = 0.4e-9
STEP_AT = 5.5e-9
# the dip's mean over a reference cycle, part of the rail's static offset
DIP_MEAN = -2e-3 * 0.3e-9 / REF * (1 - np.exp(-REF / 0.3e-9))
GAIN = np.sinh(0.4) / 0.4
BUMP_AT = 8e-9
BUMP_WIDTH = 0.6e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def run(excess=20e-3, tau=0.5e-9, offset=0.0, stop=16e-9, lock=0.0, moved=0.0, creep=0.0,
        bump=0.0):
    """A run whose vrep lags vvirt by excess * exp(-t / tau) after the step.

    vvirt falls 30 mV at STEP_AT and carries a ring-rate ripple. vrep dips at
    each reference edge, the same in every cycle. p0 falls lock seconds after
    each pulse start, and moved seconds more from the first pulse after the
    step on. vrep creeps by creep volts a second over the last 5 ns, and
    steps up by bump volts from BUMP_AT for BUMP_WIDTH.
    """
    time = np.arange(0, stop, STEP)
    after = np.clip((time - STEP_AT) / 100e-12, 0, 1)
    vvirt = 0.534 - 0.030 * after + 3e-3 * np.sin(2 * np.pi * 3 * time / RING)
    since = (time - 1.2e-9) % REF
    dip = -2e-3 * np.exp(-since / 0.3e-9) * (time > 1.2e-9)
    lag = np.where(time > STEP_AT, excess * np.exp(-(time - STEP_AT) / tau), 0.0)
    vrep = 0.534 - 0.030 * after + dip + offset + lag
    vrep += creep * np.clip(time - (stop - 5e-9), 0, None)
    vrep += bump * ((time >= BUMP_AT) & (time < BUMP_AT + BUMP_WIDTH))

    starts = 1.2e-9 + REF * np.arange(int(stop / REF) + 1)
    starts = starts[starts < stop - 0.3e-9]
    inj = np.zeros_like(time)
    for start in starts:
        inj += np.clip((time - start) / 10e-12 + 0.5, 0, 1) - \
            np.clip((time - start - 150e-12) / 10e-12 + 0.5, 0, 1)
    inj *= 0.7
    shift = lock + moved * (time > starts[starts > STEP_AT][0] - RING / 2)
    # p0 falls through vvirt / 2 where the sine falls through zero
    p0 = vvirt * (0.5 + 0.5 * np.tanh(4 * np.sin(
        2 * np.pi * (time - 1.2e-9 - shift + RING / 2) / RING)))
    return {"time": time, "v(vvirt)": vvirt, "v(vrep)": vrep, "v(p0)": p0,
            "v(inj)": inj, "v(vdd)": np.full_like(time, 0.7)}


def settle(data, **options):
    return rail.settle_time(data, STEP_AT, REF, RING, **options)


def write(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")
    return str(path)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settled_in(data):
    seconds, within = settle(data)
    assert within
    return seconds


def test_settle_of_known_exponential():
    # a ring-period window lifts the exponential by sinh(x)/x, x = 0.2/0.5
    expected = 0.5e-9 * np.log(20 * GAIN / (1 - DIP_MEAN * 1e3))
    assert settled_in(run()) == pytest.approx(expected, abs=0.03e-9)


def test_settle_scales_with_the_time_constant():
    slow = settled_in(run(tau=1e-9, stop=20e-9))
    assert slow == pytest.approx(2 * settled_in(run(tau=0.5e-9)), rel=0.03)


def test_reference_rate_dip_alone_does_not_count():
    assert settle(run(excess=0.0)) == (0.0, True)


def test_static_offset_counts_with_its_sign():
    static = 0.6 + DIP_MEAN * 1e3
    same = settled_in(run(offset=0.6e-3))
    opposite = settled_in(run(excess=-20e-3, offset=0.6e-3))
    assert same == pytest.approx(0.5e-9 * np.log(20 * GAIN / (1 - static)), abs=0.03e-9)
    assert opposite == pytest.approx(0.5e-9 * np.log(20 * GAIN / (1 + static)), abs=0.03e-9)


@pytest.mark.parametrize("offset", [1.5e-3, -0.9e-3])
def test_offset_beyond_the_limit_reads_the_run_length(offset):
    # -0.9 mV with the dip's mean settles 1.09 mV low
    data = run(offset=offset)
    assert settle(data) == (pytest.approx(data["time"][-1] - STEP_AT, abs=1e-15), False)
    assert data["time"][-1] - STEP_AT == pytest.approx(10.5e-9, abs=1e-15)


def test_error_that_passes_through_the_limit_and_leaves_never_settles():
    data = run(excess=-20e-3, offset=1.5e-3)
    assert settle(data) == (pytest.approx(data["time"][-1] - STEP_AT, abs=1e-15), False)


def test_error_that_leaves_and_comes_back_reads_to_its_last_entry():
    # the averaged bump falls through the limit 0.4 ns * 1.19 / 5 before its tail ends
    first = settled_in(run())
    last = settled_in(run(bump=5e-3))
    entry = BUMP_AT + BUMP_WIDTH + 0.2e-9 - 0.4e-9 * (1 - DIP_MEAN * 1e3) / 5
    assert first < 2e-9
    assert last == pytest.approx(entry - STEP_AT, abs=0.03e-9)


def test_run_that_ends_before_settling_fails():
    with pytest.raises(rail.RailError):
        settle(run(tau=3e-9))


def test_rail_still_moving_at_the_end_fails():
    assert settled_in(run(creep=0.02e6)) > 0
    with pytest.raises(rail.RailError):
        settle(run(creep=0.2e6))


def test_step_without_two_cycles_after_it_fails():
    with pytest.raises(rail.RailError):
        rail.settle_time(run(), 12e-9, REF, RING)


# ------------------------------------------------------------------------------
# Phase against the pulse start
# ------------------------------------------------------------------------------

def test_phase_of_known_late_fall():
    starts, values = rail.phases(run(lock=7e-12))
    assert starts[0] == pytest.approx(1.2e-9, abs=0.5e-12)
    assert values == pytest.approx(np.full(values.size, 7e-12), abs=0.5e-12)


def test_phase_of_early_fall_is_negative():
    _, values = rail.phases(run(lock=-12e-12))
    assert values == pytest.approx(np.full(values.size, -12e-12), abs=0.5e-12)


def test_step_phases_before_and_after():
    pre, after = rail.step_phases(run(lock=3e-12, moved=20e-12), STEP_AT, 2)
    assert pre == pytest.approx(3e-12, abs=0.5e-12)
    assert after == pytest.approx([23e-12, 23e-12], abs=0.5e-12)


def test_too_few_pulses_after_the_step_fail():
    with pytest.raises(rail.RailError):
        rail.step_phases(run(), STEP_AT, 5)


def test_worst_keeps_sign_in_either_order():
    assert rail.worst([2.0, -3.0]) == -3.0
    assert rail.worst([-3.0, 2.0]) == -3.0
    with pytest.raises(rail.RailError):
        rail.worst([])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in text.strip().splitlines()}


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_steps_report_the_worse_settle(tmp_path, capsys, order):
    runs = {"fast": run(tau=0.3e-9), "slow": run(tau=0.6e-9)}
    args = ["steps", "--ref-period", str(REF), "--cycles", "2"]
    injected = write(tmp_path / "injected.txt", run(lock=4e-12, moved=-9e-12))
    for name in order:
        args += ["--step", name, write(tmp_path / f"{name}.txt", runs[name]), injected,
                 str(STEP_AT)]
    assert rail.main(args) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_ns"] == pytest.approx(printed["slow_settle_ns"])
    assert printed["slow_settle_ns"] > 1.5 * printed["fast_settle_ns"]
    assert printed["fast_phase_pre_ps"] == pytest.approx(4.0, abs=0.5)
    assert printed["fast_phase_ps_2"] == pytest.approx(-5.0, abs=0.5)
    assert printed["fast_phase_move_ps"] == pytest.approx(-9.0, abs=0.5)
    assert printed["slow_offset_mv"] == pytest.approx(1e3 * DIP_MEAN, abs=0.01)


def test_missing_column_fails(tmp_path):
    data = run()
    del data["v(vrep)"]
    path = write(tmp_path / "run.txt", data)
    good = write(tmp_path / "good.txt", run())
    assert rail.main(["steps", "--ref-period", str(REF), "--step", "supply", path, good,
                      str(STEP_AT)]) == 1
    assert rail.main(["steps", "--ref-period", str(REF), "--step", "supply", good, path,
                      str(STEP_AT)]) == 1


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(p0)\n0 0.1\n1e-12 oops\n")
    assert rail.main(["steps", "--ref-period", str(REF), "--step", "supply", str(path),
                      str(path), str(STEP_AT)]) == 1
    assert rail.main(["fall", "--after", "1e-9", str(tmp_path / "absent.txt")]) == 1
    good = write(tmp_path / "good.txt", run())
    assert rail.main(["steps", "--ref-period", str(REF), "--step", "supply",
                      str(tmp_path / "absent.txt"), good, str(STEP_AT)]) == 1


def test_first_fall_after_a_time(tmp_path, capsys):
    path = write(tmp_path / "probe.txt", run(lock=0.0))
    assert rail.main(["fall", "--after", "2.1e-9", path]) == 0
    fall = figures(capsys.readouterr().out)["fall"]
    assert fall == pytest.approx(1.2e-9 + 3 * RING, abs=0.5e-12)


def test_free_running_frequency_and_level(tmp_path, capsys):
    data = run(excess=0.0)
    data["v(vvirt)"] = np.full_like(data["time"], 0.541)
    path = write(tmp_path / "free.txt", data)
    assert rail.main(["frequency", "--skip", "0.8e-9", "--level-after", "1.5e-9", path]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["frequency"] == pytest.approx(1 / RING, rel=1e-3)
    assert printed["vvirt"] == pytest.approx(0.541, abs=1e-6)


def test_pulse_delay_of_known_edges(tmp_path, capsys):
    time = np.arange(0, 3e-9, STEP)
    ramp = lambda edge: 0.7 * np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
    data = {"time": time, "v(ref_src)": ramp(1.5e-9), "v(inj)": ramp(1.545e-9),
            "v(vdd)": np.full_like(time, 0.7)}
    assert rail.main(["delay", write(tmp_path / "delay.txt", data)]) == 0
    assert figures(capsys.readouterr().out)["delay"] == pytest.approx(45e-12, abs=0.5e-12)
    data["v(inj)"] = ramp(1.4e-9)
    assert rail.main(["delay", write(tmp_path / "early.txt", data)]) == 1


def test_half_period_slip_reads_near_half_a_period():
    _, values = rail.phases(run(lock=0.21e-9))
    assert values == pytest.approx(np.full(values.size, -0.19e-9), abs=0.5e-12)


def test_stopped_ring_fails():
    data = run()
    data["v(p0)"] = np.where(data["time"] > 6e-9, 0.0, data["v(p0)"])
    with pytest.raises(rail.RailError):
        rail.phases(data)


@pytest.mark.parametrize("order", [("high", "good"), ("good", "high")])
def test_offset_beyond_the_limit_prints_the_run_length(tmp_path, capsys, order):
    injected = write(tmp_path / "injected.txt", run())
    runs = {"high": run(offset=1.3e-3), "good": run()}
    args = ["steps", "--ref-period", str(REF)]
    for name in order:
        args += ["--step", name, write(tmp_path / f"{name}.txt", runs[name]), injected,
                 str(STEP_AT)]
    assert rail.main(args) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["high_offset_mv"] == pytest.approx(1.3 + 1e3 * DIP_MEAN, abs=0.01)
    assert printed["high_settle_ns"] == pytest.approx(10.5, abs=1e-4)
    assert printed["high_settle_within"] == 0
    assert printed["good_settle_ns"] < 2
    assert printed["good_settle_within"] == 1
    assert printed["settle_ns"] == pytest.approx(10.5, abs=1e-4)
    assert printed["settle_within"] == 0


def test_settled_steps_print_the_flag(tmp_path, capsys):
    injected = write(tmp_path / "injected.txt", run())
    good = write(tmp_path / "good.txt", run())
    assert rail.main(["steps", "--ref-period", str(REF), "--step", "supply", good, injected,
                      str(STEP_AT), "--step", "control", good, injected, str(STEP_AT)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_within"] == 1
    assert printed["settle_ns"] == pytest.approx(printed["supply_settle_ns"])


def test_rail_still_moving_prints_the_rest_and_fails(tmp_path, capsys):
    injected = write(tmp_path / "injected.txt", run())
    moving = write(tmp_path / "moving.txt", run(creep=0.2e6))
    good = write(tmp_path / "good.txt", run())
    assert rail.main(["steps", "--ref-period", str(REF), "--step", "supply", moving, injected,
                      str(STEP_AT), "--step", "control", good, injected, str(STEP_AT)]) == 1
    printed = figures(capsys.readouterr().out)
    assert "supply_settle_ns" not in printed and "settle_ns" not in printed
    assert "settle_within" not in printed
    assert "control_settle_ns" in printed
