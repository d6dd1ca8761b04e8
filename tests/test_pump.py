# ==============================================================================
# test_pump.py  tests of the pump, zero, overlap and park measurements
# ==============================================================================

import numpy as np
import pytest

from rebec import pump
from rebec.wave import WaveError

PERIOD = 3.2e-9
VDD = 0.7


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

LEVEL_VOLTS = (0.166, 0.31, 0.461)


def rows(bottom=(20e-6, 20e-6), middle=(20e-6, 20e-6), top=(20e-6, 20e-6)):
    table = []
    for gain, scale in (("low", 1), ("high", 24)):
        for level, volts, (up, dn) in zip(pump.LEVELS, LEVEL_VOLTS, (bottom, middle, top)):
            table.append((level, volts, gain, scale * up, scale * dn))
    return table


def test_mismatch_known_answer():
    result = pump.currents(rows(middle=(21e-6, 19e-6)))
    assert result["icp_mismatch_low_middle_pct"] == pytest.approx(10.0)
    assert result["icp_up_high_ua"] == pytest.approx(504.0)
    assert result["icp_dn_high_ua"] == pytest.approx(456.0)


def test_mismatch_sign_follows_up_minus_dn():
    result = pump.currents(rows(middle=(19e-6, 21e-6)))
    assert result["icp_mismatch_high_middle_pct"] == pytest.approx(-10.0)


@pytest.mark.parametrize("bottom, top, worst", [
    ((19e-6, 21e-6), (20.7e-6, 19.3e-6), -10.0),
    ((20.7e-6, 19.3e-6), (19e-6, 21e-6), -10.0),
    ((21e-6, 19e-6), (19.3e-6, 20.7e-6), 10.0),
    ((19.3e-6, 20.7e-6), (21e-6, 19e-6), 10.0),
])
def test_worst_mismatch_in_both_orders(bottom, top, worst):
    result = pump.currents(rows(bottom=bottom, top=top))
    assert result["icp_mismatch_low_pct"] == pytest.approx(worst)
    assert result["icp_mismatch_high_pct"] == pytest.approx(worst)


def test_missing_row_fails():
    with pytest.raises(WaveError):
        pump.currents(rows()[:-1])


def test_repeated_row_fails():
    table = rows()
    with pytest.raises(WaveError):
        pump.currents(table + table[:1])


@pytest.mark.parametrize("bad", [-20e-6, 0.0, float("nan")])
def test_garbled_current_fails(bad):
    table = rows()
    table[0] = (*table[0][:3], bad, 20e-6)
    with pytest.raises(WaveError):
        pump.currents(table)


@pytest.mark.parametrize("bad", ["0.3x", "nan"])
def test_garbled_level_voltage_fails(bad):
    table = rows()
    table[2] = (table[2][0], bad, *table[2][2:])
    with pytest.raises(WaveError):
        pump.currents(table)


def test_row_file_is_read_with_its_voltages(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("".join(f"{level} {volts} {gain} {up} {dn}\n"
                            for level, volts, gain, up, dn in rows(top=(10e-6, 10e-6))))
    checked = pump.levels(pump.read_rows(path))
    assert checked[2] == ("top", 0.461, "low", 10e-6, 10e-6)
    assert pump.currents(pump.read_rows(path))["icp_up_high_top_ua"] == pytest.approx(240.0)


@pytest.mark.parametrize("text", ["middle high 1e-4\n", "middle low 2e-5 2e-5\n"])
def test_garbled_row_file_fails(tmp_path, text):
    path = tmp_path / "rows.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        pump.read_rows(path)
    assert pump.main(["currents", str(path)]) == 1
    assert pump.main(["currents", str(tmp_path / "absent.txt")]) == 1


# ------------------------------------------------------------------------------
# Charge and zero
# ------------------------------------------------------------------------------

def test_charge_of_a_constant_current():
    time = np.linspace(0, 2e-9, 2001)
    current = np.full_like(time, 1e-3)
    assert pump.charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1e-12)


def test_charge_window_outside_the_run_fails():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(WaveError):
        pump.charge(time, np.zeros_like(time), 1.5e-9, 2.5e-9)


def square(time, rises, falls, ramp=5e-12):
    """Pulses whose half-supply crossings are at rises and falls."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value = np.maximum(value, np.interp(
            time, [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2],
            [0, VDD, VDD, 0], left=0, right=0))
    return value


def sweep(skews, icp=480e-6, offset=2e-12, reset=30e-12, step=0.5e-12):
    """PFD and pump with a known zero: UP sinks, DN sources, an extra DN
    charge equal to offset times icp each cycle."""
    first = 2e-9
    stop = first + (len(skews) + 0.5) * PERIOD
    time = np.arange(0, stop, step)
    # edges on the sample grid, so that the current's steps are exact
    refs = np.round((first + PERIOD * np.arange(len(skews))) / step) * step
    divs = np.round((refs + np.asarray(skews)) / step) * step
    current = np.zeros_like(time)
    resets = []
    for ref, div in zip(refs, divs):
        resets.append(max(ref, div) + reset)
        up = (time >= ref) & (time < resets[-1])
        dn = (time >= div) & (time < resets[-1] + offset)
        current += icp * (dn.astype(float) - up.astype(float))
    return {"time": time,
            "v(xpfd.ref_r)": square(time, refs, refs + PERIOD / 2),
            "v(div)": square(time, divs, divs + PERIOD / 2),
            "v(up)": square(time, refs, resets), "v(dn)": square(time, divs, resets),
            "i(vctrl)": current}, first


SKEWS = [-12e-12, -8e-12, -4e-12, 0.0, 4e-12, 8e-12, 12e-12]


def test_zero_known_answer():
    data, first = sweep(SKEWS)
    skews, charges = pump.cycles(data, VDD, PERIOD, first - 0.1e-9)
    crossing, slope = pump.zero(skews, charges)
    assert crossing == pytest.approx(2e-12, abs=0.1e-12)
    assert slope == pytest.approx(-480e-6, rel=0.02)


def test_zero_sign_follows_the_offset():
    data, first = sweep(SKEWS, offset=-3e-12)
    crossing, _ = pump.zero(*pump.cycles(data, VDD, PERIOD, first - 0.1e-9))
    assert crossing == pytest.approx(-3e-12, abs=0.1e-12)


def test_zero_does_not_depend_on_the_order():
    data, first = sweep(SKEWS[::-1])
    crossing, slope = pump.zero(*pump.cycles(data, VDD, PERIOD, first - 0.1e-9))
    assert crossing == pytest.approx(2e-12, abs=0.1e-12)
    assert slope < 0


def test_settling_cycles_are_left_out():
    data, first = sweep([40e-12, 40e-12] + SKEWS)
    skews, _ = pump.cycles(data, VDD, PERIOD, first + 1.75 * PERIOD)
    assert skews.size == len(SKEWS)


def test_sweep_without_a_zero_fails():
    data, first = sweep([4e-12, 8e-12, 12e-12, 16e-12])
    with pytest.raises(WaveError):
        pump.zero(*pump.cycles(data, VDD, PERIOD, first - 0.1e-9))


def test_two_sign_changes_fail():
    with pytest.raises(WaveError):
        pump.zero([-2e-12, 0, 2e-12, 4e-12], [1e-15, -1e-15, 1e-15, -1e-15])


def test_missing_div_edge_fails():
    data, first = sweep(SKEWS)
    data["v(div)"] = np.zeros_like(data["time"])
    with pytest.raises(WaveError):
        pump.cycles(data, VDD, PERIOD, first - 0.1e-9)


def test_non_finite_charge_fails():
    with pytest.raises(WaveError):
        pump.zero([-2e-12, 0, 2e-12], [1e-15, float("nan"), -1e-15])


# ------------------------------------------------------------------------------
# Reset overlap
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("skew", [6e-12, -6e-12])
def test_overlap_known_answer_either_input_first(skew):
    data, first = sweep([skew] * 5, reset=30e-12)
    assert pump.overlap(data, VDD, first) == pytest.approx(30e-12, abs=0.2e-12)


def test_overlap_without_pulses_fails():
    data, first = sweep(SKEWS)
    data["v(up)"] = np.zeros_like(data["time"])
    with pytest.raises(WaveError):
        pump.overlap(data, VDD, first)


def test_later_peak_finds_the_runt():
    data, first = sweep(SKEWS)
    assert pump.later_peak(data, PERIOD, first - 0.1e-9) == pytest.approx(VDD, rel=1e-3)
    runt = data["time"] > first + 3.5 * PERIOD
    data["v(dn)"] = np.where(runt, np.minimum(data["v(dn)"], 0.3), data["v(dn)"])
    assert pump.later_peak(data, PERIOD, first - 0.1e-9) == pytest.approx(0.3)


# ------------------------------------------------------------------------------
# Park
# ------------------------------------------------------------------------------

def exponential(final, tau, start=0.0, stop=1e-6):
    time = np.linspace(0, stop, 4001)
    return time, final + (start - final) * np.exp(-time / tau)


def test_park_known_answer():
    time, value = exponential(0.31, 40e-9)
    result = pump.park(time, value)
    assert result["level"] == pytest.approx(0.31, abs=1e-4)
    assert result["tau"] == pytest.approx(40e-9, rel=0.01)
    assert result["time"] == pytest.approx(40e-9 * np.log(0.31 / 5e-3), rel=0.01)


def test_park_from_above():
    time, value = exponential(0.31, 80e-9, start=0.6)
    result = pump.park(time, value)
    assert result["tau"] == pytest.approx(80e-9, rel=0.01)
    assert result["time"] == pytest.approx(80e-9 * np.log(0.29 / 5e-3), rel=0.01)


def test_park_not_settled_fails():
    time, value = exponential(0.31, 600e-9)
    with pytest.raises(WaveError):
        pump.park(time, value)


def test_park_garbled_fails():
    time, value = exponential(0.31, 40e-9)
    value[100] = np.nan
    with pytest.raises(WaveError):
        pump.park(time, value)
    with pytest.raises(WaveError):
        pump.park(time[:10], value[:10])


# ------------------------------------------------------------------------------
# Loop filter elements
# ------------------------------------------------------------------------------

def filter_sweep(path, r, c1, c2):
    frequency = np.geomspace(1e3, 1e11, 81)
    w = 2 * np.pi * frequency
    z = 1 / (1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1))
    rows = "".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}\n" for f, v in zip(frequency, z))
    path.write_text(" frequency zr zi\n" + rows)
    return path


def test_filter_elements_and_bypass_from_two_sweeps(tmp_path):
    closed = 4.7e3 * 150 / (4.7e3 + 150)
    result = pump.filter_from_files(filter_sweep(tmp_path / "open.txt", 4.7e3, 50e-12, 2e-12),
                                    filter_sweep(tmp_path / "closed.txt", closed, 50e-12, 2e-12))
    assert result["r1"] == pytest.approx(4.7e3, rel=1e-4)
    assert result["c1"] == pytest.approx(50e-12, rel=1e-4)
    assert result["c2"] == pytest.approx(2e-12, rel=1e-4)
    assert result["r_bypass"] == pytest.approx(150, rel=1e-3)
    assert result["misfit_pct"] < 0.01


def test_filter_sweeps_given_the_wrong_way_round_fail(tmp_path):
    closed = 4.7e3 * 150 / (4.7e3 + 150)
    with pytest.raises(WaveError):
        pump.filter_from_files(filter_sweep(tmp_path / "closed.txt", closed, 50e-12, 2e-12),
                               filter_sweep(tmp_path / "open.txt", 4.7e3, 50e-12, 2e-12))


def test_filter_that_is_not_rc_fails(tmp_path):
    path = filter_sweep(tmp_path / "open.txt", 4.7e3, 50e-12, 2e-12)
    lines = path.read_text().splitlines()
    # a resonance halfway up the sweep
    frequency, real, imag = map(float, lines[40].split())
    lines[40] = f"{frequency:.12e} {real * 30:.12e} {-imag:.12e}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        pump.filter_from_files(path, path)


def test_filter_sweep_without_its_columns_fails(tmp_path):
    path = tmp_path / "open.txt"
    path.write_text(" time zr zi\n0 1 2\n")
    with pytest.raises(WaveError):
        pump.filter_from_files(path, path)
