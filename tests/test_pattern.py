# ==============================================================================
# test_pattern.py  tests of the injected edge's displacement
# ==============================================================================

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rebec import pattern, wave
from rebec.model.params import load
from rebec.wave import WaveError

CASES = Path(__file__).parent / "cases" / "pattern"
STEP = 0.5e-12
PERIOD = 400e-12
T_OUT = PERIOD / 3
VDD = 0.7
SWING = 0.55
FIRST_FALL = 150e-12
INJECTED = 5
REF_EDGE = 1.9e-9
PULSE_AFTER_FALL = 1e-12
STOP = 5.8e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def levels(time, rises, falls, high, ramp=10e-12):
    """Square wave with straight edges of `ramp` centred on each crossing."""
    points = [(t - ramp / 2, 0.0) for t in rises] + [(t + ramp / 2, high) for t in rises]
    points += [(t - ramp / 2, high) for t in falls] + [(t + ramp / 2, 0.0) for t in falls]
    points.sort()
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def run(lag=110e-12, shifts=(), step=0.0, pulse=True, ref_edge=REF_EDGE, early=0.0):
    """Loaded ring run: p0 falling every PERIOD, clk_out rising `lag` after
    every tap fall, and one pulse on the INJECTED-th fall of p0. The rise
    that the injected fall makes and the ones after it move by `shifts`
    (one a rise) plus `step`, and every rise before the pulse by `early`."""
    time = np.arange(0, STOP, STEP)
    falls = FIRST_FALL + PERIOD * np.arange(15)
    injected = falls[INJECTED]
    tap_falls = FIRST_FALL + T_OUT * np.arange(45) - 2 * T_OUT
    out_rises = tap_falls + lag
    made = int(np.argmin(np.abs(tap_falls - injected)))
    start = injected + PULSE_AFTER_FALL
    if pulse:
        falls = np.where(falls > injected - 1e-12, falls + step, falls)
        moved = np.zeros(out_rises.size)
        moved[made:] = step
        moved[made:made + len(shifts)] += shifts
        out_rises = out_rises + moved
    out_rises = np.where(out_rises < start, out_rises + early, out_rises)
    out_falls = out_rises + T_OUT / 2
    inj = np.where((time >= start) & (time < start + 150e-12), VDD, 0.0)
    return {"time": time,
            "v(p0)": levels(time, falls + PERIOD / 2 - PERIOD, falls, SWING),
            "v(inj)": inj,
            "v(vdd)": np.full(time.shape, VDD),
            "v(ref_src)": levels(time, [ref_edge], [], VDD),
            "v(clk_out)": levels(time, out_rises, out_falls, VDD)}


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")
    return path


EDGE = (-3.5e-12, -0.5e-12)


# ------------------------------------------------------------------------------
# Displacement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [0.4e-12, -1.2e-12])
def test_injected_edge_and_its_neighbour_less_the_step(step):
    shift, settled = pattern.displacement(run(shifts=EDGE, step=step), run(pulse=False))
    expected = np.zeros(24)
    expected[:2] = EDGE
    assert shift == pytest.approx(expected, abs=0.01e-12)
    assert settled == pytest.approx(step, abs=0.01e-12)


def test_late_edges_keep_their_sign_and_order():
    moved = (2e-12, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.7e-12)
    shift, _ = pattern.displacement(run(shifts=moved, step=0.3e-12), run(pulse=False))
    assert shift[0] == pytest.approx(2e-12, abs=0.01e-12)
    assert shift[10] == pytest.approx(0.7e-12, abs=0.01e-12)
    assert np.count_nonzero(np.abs(shift) > 0.05e-12) == 2


def test_output_lag_beyond_an_output_period():
    # the injected fall's rise comes after another fall's rise has passed it
    lag = 1.3 * T_OUT
    shift, settled = pattern.displacement(run(lag, shifts=EDGE, step=0.4e-12),
                                          run(lag, pulse=False))
    assert shift[:3] == pytest.approx([*EDGE, 0.0], abs=0.01e-12)
    assert settled == pytest.approx(0.4e-12, abs=0.01e-12)


def test_runs_that_part_before_the_pulse_fail():
    with pytest.raises(pattern.PatternError):
        pattern.displacement(run(shifts=EDGE, early=0.5e-12), run(pulse=False))


def test_twin_with_another_reference_edge_fails():
    with pytest.raises(pattern.PatternError):
        pattern.displacement(run(shifts=EDGE), run(pulse=False, ref_edge=REF_EDGE + 5e-12))


def test_pulse_that_moves_nothing_fails():
    with pytest.raises(pattern.PatternError):
        pattern.displacement(run(), run(pulse=False))


def test_run_too_short_for_a_reference_period_fails():
    # the injected edge lies near 2.3 ns, so 4.5 ns holds 17 of its 24 rises
    pulsed, quiet = run(shifts=EDGE), run(pulse=False)
    cut = pulsed["time"] < 4.5e-9
    with pytest.raises(pattern.PatternError):
        pattern.displacement({name: values[cut] for name, values in pulsed.items()},
                             {name: values[cut] for name, values in quiet.items()})


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_every_edge_and_the_step(tmp_path, capsys):
    pulsed = write(tmp_path / "pulsed.txt", run(shifts=EDGE, step=0.4e-12))
    quiet = write(tmp_path / "quiet.txt", run(pulse=False))
    assert pattern.main(["--pulsed", str(pulsed), "--quiet", str(quiet)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    shifts = [float(value) for name, value in lines if name == "edge_shift_ps"]
    steps = [float(value) for name, value in lines if name == "edge_step_ps"]
    assert len(lines) == 25
    assert shifts[:3] == pytest.approx([-3.5, -0.5, 0.0], abs=0.01)
    assert steps == pytest.approx([0.4], abs=0.01)


@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt", "no_clk_out.txt"])
def test_bad_file_fails(tmp_path, name, capsys):
    quiet = write(tmp_path / "quiet.txt", run(pulse=False))
    assert pattern.main(["--pulsed", str(CASES / name), "--quiet", str(quiet)]) == 1
    assert pattern.main(["--pulsed", str(quiet), "--quiet", str(CASES / name)]) == 1


def test_garbled_file_is_a_wave_error():
    with pytest.raises(WaveError):
        wave.load(CASES / "garbled.txt")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

BENCH = Path(__file__).resolve().parent.parent / "bench"


def params_file(folder, extra):
    script = folder / "params.tcl"
    path = folder / "params.json"
    script.write_text(f"""source {BENCH / 'sim.tcl'}
source {BENCH / 'blocks.tcl'}
blocks::write_params {path} [dict create {extra} \\
    bands [dict create 5 {{{{0.2 0.3 0.4}} {{2.6e9 2.5e9 2.4e9}}}}] window {{0.15 0.47}} \\
    currents [dict create icp_up_low_ua 27 icp_dn_low_ua 27 icp_up_high_ua 640 \\
        icp_dn_high_ua 630] park [dict create park_level_v 0.3 park_ns 45] \\
    filter [dict create r1 2000 c1 50e-12 c2 2e-12 r_bypass 100] \\
    zero_low_ps 1 zero_high_ps 1 offset_ps 2 kick_rise_ps 0 kick_fall_ps 0]
""")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    return load(path)


def test_parameter_file_carries_the_displacements_given(tmp_path):
    shifts = " ".join(["-4.1 -0.66"] + ["0.01"] * 22)
    params = params_file(tmp_path, f"edge_displacement_ps {{{shifts}}} "
                                   f"edge_displacement_low_ps {{{shifts}}}")
    assert sorted(params.displacement) == ["low", "nominal"]
    assert params.displacement["nominal"][:2] == pytest.approx([-4.1e-12, -0.66e-12],
                                                               abs=1e-18)


def test_parameter_file_without_displacement_has_none(tmp_path):
    assert params_file(tmp_path, "").displacement == {}
