# ==============================================================================
# test_isf.py  kick shifts, ISF and the ring's timing noise
# ==============================================================================

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rebec import isf
from rebec.wave import WaveError

PERIOD = 400e-12
STEP = 0.25e-12
LEVEL = 0.28
CHARGE = 5e-15
OFFSET = 0.1 * PERIOD


def ring_wave(time, delay):
    """A 0 to 0.56 V tap whose edges come `delay` late, delay a function of time."""
    return LEVEL * (1 + np.sin(2 * np.pi * (time - OFFSET - delay) / PERIOD))


def kicked_pair(kicks, shifts, settle=0.3, stop=None):
    """Quiet and kicked tap: each kick moves the kicked copy's edges by its
    shift, reached smoothly over `settle` periods after the kick."""
    stop = stop or kicks[-1] + 4 * PERIOD
    time = np.arange(0, stop, STEP)
    delay = np.zeros_like(time)
    for when, shift in zip(kicks, shifts):
        share = np.clip((time - when) / (settle * PERIOD), 0, 1)
        delay += shift * share
    return time, ring_wave(time, 0.0), ring_wave(time, delay)


# sin rises through its middle at whole periods after OFFSET
def rising_edge(index):
    return OFFSET + index * PERIOD


# ------------------------------------------------------------------------------
# Kick shifts
# ------------------------------------------------------------------------------

def test_known_shift_and_sign_of_each_kick():
    phases = np.array([0.1, 0.35, 0.6, 0.85])
    kicks = np.array([rising_edge(2 + 2 * n) + phase * PERIOD for n, phase in enumerate(phases)])
    shifts = np.array([0.4e-12, -0.25e-12, 0.1e-12, -0.6e-12])
    time, quiet, kicked = kicked_pair(kicks, shifts)
    phase, measured, _ = isf.kick_shifts(time, [quiet], [kicked], kicks, LEVEL, 0.6)
    assert phase == pytest.approx(phases, abs=1e-6)
    assert measured == pytest.approx(shifts, abs=2e-16)


def test_isf_is_shift_over_charge_and_later_edges_are_positive():
    kicks = np.array([rising_edge(2) + 0.3 * PERIOD, rising_edge(4) + 0.7 * PERIOD])
    time, quiet, kicked = kicked_pair(kicks, [0.5e-12, -0.2e-12])
    data = {"time": time, "v(xquiet.p0)": quiet, "v(xp0.p0)": kicked}
    table = {"p0": ("p0", kicks, np.array([CHARGE, CHARGE]), 0.6)}
    node, phase, h, _ = isf.isf(data, table, "p0", LEVEL)["p0"]
    assert node == "p0"
    assert h == pytest.approx([0.5e-12 / CHARGE, -0.2e-12 / CHARGE], rel=1e-3)
    assert h[0] > 0 > h[1]


def test_a_kick_read_before_it_settles_fails():
    kicks = np.array([rising_edge(2) + 0.8 * PERIOD, rising_edge(3) + 0.1 * PERIOD])
    time, quiet, kicked = kicked_pair(kicks, [0.3e-12, 0.3e-12])
    with pytest.raises(isf.IsfError, match="settled"):
        isf.kick_shifts(time, [quiet], [kicked], kicks, LEVEL, 0.6)


def test_schedule_leaves_every_kick_its_settling_time():
    times, cycles = isf.schedule(rising_edge(2), PERIOD, 20, 0.6)
    assert times.size == 20 and cycles == 35
    phase = (times - rising_edge(2)) / PERIOD % 1
    assert phase == pytest.approx((np.arange(20) + 0.5) / 20)
    time, quiet, kicked = kicked_pair(times, np.full(20, 0.2e-12), settle=0.5)
    _, measured, _ = isf.kick_shifts(time, [quiet], [kicked], times, LEVEL, 0.6)
    assert measured == pytest.approx(np.full(20, 0.2e-12), abs=2e-16)


def three_taps(kicks, shifts, settle=0.3):
    """p0, p2 and p1 of a ring rise a third of a period apart, and a kick
    moves all three alike."""
    time, quiet, kicked = kicked_pair(kicks, shifts, settle)
    delay = np.zeros_like(time)
    for when, shift in zip(kicks, shifts):
        delay += shift * np.clip((time - when) / (settle * PERIOD), 0, 1)
    quiet_taps = [ring_wave(time + lag * PERIOD, 0.0) for lag in (0, -2 / 3, -1 / 3)]
    kicked_taps = [ring_wave(time + lag * PERIOD, delay) for lag in (0, -2 / 3, -1 / 3)]
    return time, quiet_taps, kicked_taps


def test_every_tap_reads_the_shift_and_the_first_sets_the_phase():
    times, cycles = isf.schedule(rising_edge(2), PERIOD, 12, 0.6, 0.05, (0, 2 / 3, 1 / 3))
    assert cycles < 12 * 1.5
    shifts = 1e-13 * np.arange(1, 13) * (-1) ** np.arange(12)
    time, quiet, kicked = three_taps(times, shifts)
    phase, measured, _ = isf.kick_shifts(time, quiet, kicked, times, LEVEL, 0.6)
    assert np.sort(phase) == pytest.approx((np.arange(12) + 0.5) / 12, abs=1e-6)
    assert measured == pytest.approx(shifts, abs=2e-16)


def test_drift_after_the_reading_is_seen():
    # a kick that is still moving a cycle after its reading shows a drift
    kicks = np.array([rising_edge(2) + 0.1 * PERIOD, rising_edge(6) + 0.1 * PERIOD])
    time, quiet, kicked = kicked_pair(kicks, [0.3e-12, 0.3e-12], settle=1.5)
    _, _, drift = isf.kick_shifts(time, [quiet], [kicked], kicks, LEVEL, 0.6)
    assert drift[0] > 0.1e-12


def test_copies_that_differ_before_the_first_kick_fail():
    kicks = np.array([rising_edge(3) + 0.2 * PERIOD])
    time, quiet, _ = kicked_pair(kicks, [0.0])
    with pytest.raises(isf.IsfError, match="before the first kick"):
        isf.kick_shifts(time, [quiet], [ring_wave(time, 1e-12)], kicks, LEVEL, 0.6)


def test_linearity_compares_copies_at_the_same_phases():
    phase = np.array([0.1, 0.5, 0.9])
    h = np.array([50.0, -100.0, 20.0])
    table = {"one": ("p0", phase, h, h), "double": ("p0", phase, h + [0, 3, 0], h)}
    assert isf.linearity(table, "one") == {"double": pytest.approx(0.03)}


# ------------------------------------------------------------------------------
# Timing noise
# ------------------------------------------------------------------------------

FREQUENCY = np.array([1e3, 1e5, 1e6, 1e9, 1e10])
WHITE = 4e-24
FLICKER = WHITE * 1e6 / FREQUENCY


def flat_case(h0=60.0, points=10):
    times = 1e-9 + PERIOD * np.arange(points) / points
    spectrum = np.broadcast_to(WHITE + FLICKER - FLICKER[-1], (points, FREQUENCY.size)).copy()
    sensitivity = {"vvirt": (np.linspace(0.05, 0.95, 7), np.full(7, h0))}
    return times, sensitivity, {"vvirt": spectrum}


def test_flat_isf_gives_known_white_and_flicker_terms():
    h0 = 60.0
    times, sensitivity, noise = flat_case(h0)
    a, b, nodes = isf.ring_noise(sensitivity, times, PERIOD, noise, FREQUENCY)
    assert a == pytest.approx(h0 ** 2 * WHITE * PERIOD, rel=1e-9)
    assert b == pytest.approx((h0 * PERIOD) ** 2 * (FLICKER - FLICKER[-1]), rel=1e-9)
    assert nodes["vvirt"][0] == pytest.approx(a)


def test_phase_noise_of_a_flat_isf():
    h0 = 60.0
    times, sensitivity, noise = flat_case(h0)
    a, b, _ = isf.ring_noise(sensitivity, times, PERIOD, noise, FREQUENCY)
    offset = 1e6
    s_x = (PERIOD * a + b[2]) / (2 * np.pi * offset * PERIOD) ** 2
    expected = 10 * math.log10((2 * np.pi / PERIOD) ** 2 * s_x / 2)
    assert isf.phase_noise(a, b, FREQUENCY, PERIOD, offset) == pytest.approx(expected, abs=1e-9)


def test_nodes_add_and_a_node_without_noise_fails():
    times, sensitivity, noise = flat_case()
    sensitivity["p0"] = sensitivity["vvirt"]
    with pytest.raises(isf.IsfError, match="no noise table"):
        isf.ring_noise(sensitivity, times, PERIOD, noise, FREQUENCY)
    noise["p0"] = 2 * noise["vvirt"]
    a, _, nodes = isf.ring_noise(sensitivity, times, PERIOD, noise, FREQUENCY)
    assert nodes["p0"][0] == pytest.approx(2 * nodes["vvirt"][0])
    assert a == pytest.approx(3 * nodes["vvirt"][0])


def test_bias_points_span_the_last_cycle():
    time = np.arange(0, 5 * PERIOD, STEP)
    data = {"time": time, "v(xquiet.p0)": ring_wave(time, 0.0),
            "v(xquiet.vvirt)": 0.5 + time / PERIOD}
    times, cycle, nodes, values = isf.bias_points(data, "p0", LEVEL, 8)
    assert cycle == pytest.approx(PERIOD, rel=1e-6)
    assert times[0] == pytest.approx(rising_edge(3), abs=1e-15)
    assert nodes == ["p0", "vvirt"]
    assert values[:, 1] == pytest.approx(0.5 + times / PERIOD)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_noise(path, points, values=None):
    lines = []
    for point in range(points):
        lines.append(" frequency           onoise_spectrum")
        for frequency in FREQUENCY:
            value = values if values is not None else math.sqrt(WHITE)
            lines.append(f" {frequency:.12e} {value}")
    path.write_text("\n".join(lines) + "\n")


def test_noise_table_reads_each_bias_point(tmp_path):
    path = tmp_path / "noise_p0.txt"
    write_noise(path, 3)
    frequency, spectrum = isf.read_noise(path, 3)
    assert frequency == pytest.approx(FREQUENCY)
    assert spectrum == pytest.approx(np.full((3, FREQUENCY.size), WHITE))


def test_missing_files_fail(tmp_path):
    with pytest.raises(isf.IsfError):
        isf.read_noise(tmp_path / "none.txt", 3)
    with pytest.raises(isf.IsfError):
        isf.read_kicks(tmp_path / "none.txt")
    with pytest.raises(WaveError):
        isf.read_bias(tmp_path / "none.txt")


@pytest.mark.parametrize("garble", ["word", "columns", "count", "nan"])
def test_garbled_noise_table_fails(tmp_path, garble):
    path = tmp_path / "noise_p0.txt"
    write_noise(path, 3)
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[3] = " 1.0e5 abc"
    elif garble == "columns":
        lines[3] = " 1.0e5 1e-12 2e-12"
    elif garble == "count":
        lines = lines[:-len(FREQUENCY) - 1]
    else:
        lines[3] = " 1.0e5 nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(isf.IsfError):
        isf.read_noise(path, 3)


@pytest.mark.parametrize("text", ["copy node time charge\nq p0 1e-9 5e-15\n",
                                  "copy node time charge settle\nq p0 1e-9 zero 0.6\n",
                                  "copy node time charge settle\nq p0 2e-9 5e-15 0.6\nq p0 1e-9 5e-15 0.6\n"])
def test_garbled_kick_table_fails(tmp_path, text):
    path = tmp_path / "kicks.txt"
    path.write_text(text)
    with pytest.raises(isf.IsfError):
        isf.read_kicks(path)


def test_hold_away_from_its_level_fails(tmp_path):
    levels = tmp_path / "op_v.txt"
    currents = tmp_path / "op_i.txt"
    levels.write_text(" vdd v(xquiet.p0) v(xquiet.vvirt)\n 0.7 0.1 0.55\n"
                      " vdd v(xquiet.p0) v(xquiet.vvirt)\n 0.7 0.2 0.56\n")
    currents.write_text(" vdd i(Vhold0) i(Vhold1)\n 0.7 1e-4 -2e-3\n"
                        " vdd i(Vhold0) i(Vhold1)\n 0.7 3e-4 -2e-3\n")
    values = np.array([[0.1, 0.55], [0.2, 0.56]])
    assert isf.check_holds(levels, currents, ["p0", "vvirt"], values)
    values[1, 1] = 0.57
    with pytest.raises(isf.IsfError, match="vvirt"):
        isf.check_holds(levels, currents, ["p0", "vvirt"], values)
    currents.write_text(" vdd i(Vhold0) i(Vhold1)\n 0.7 1e-4 nan\n"
                        " vdd i(Vhold0) i(Vhold1)\n 0.7 3e-4 -2e-3\n")
    with pytest.raises(isf.IsfError):
        isf.check_holds(levels, currents, ["p0", "vvirt"], np.array([[0.1, 0.55], [0.2, 0.56]]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.12e")


def test_ring_command_writes_its_record(tmp_path, capsys):
    # one kicked node with a flat ISF and flat white noise
    times, _ = isf.schedule(rising_edge(2), PERIOD, 6, 0.6)
    shift = 60.0 * CHARGE
    time, quiet, kicked = kicked_pair(times, np.full(6, shift))
    write_wave(tmp_path / "wave.txt", {"time": time, "v(xquiet.p0)": quiet, "v(xvvirt.p0)": kicked})
    (tmp_path / "kicks.txt").write_text("copy node time charge settle\n" + "".join(
        f"vvirt vvirt {when:.12e} {CHARGE} 0.6\n" for when in times))

    points = 8
    last = isf.wave.crossings(time, quiet, LEVEL, +1)[-2]
    bias = last + PERIOD * np.arange(points) / points
    isf.write_bias(tmp_path / "bias.txt", bias, ["vvirt"], np.full((points, 1), 0.55))
    (tmp_path / "op_v.txt").write_text(" vdd v(xquiet.vvirt)\n 0.7 0.55\n" * points)
    (tmp_path / "op_i.txt").write_text(" vdd i(Vhold0)\n 0.7 1e-3\n" * points)
    write_noise(tmp_path / "noise.txt", points)

    out = tmp_path / "ring.json"
    code = isf.main(["ring", str(tmp_path / "wave.txt"), "--kicks", str(tmp_path / "kicks.txt"),
                     "--edge", "p0", "--level", str(LEVEL), "--bias", str(tmp_path / "bias.txt"),
                     "--op-levels", str(tmp_path / "op_v.txt"),
                     "--op-currents", str(tmp_path / "op_i.txt"),
                     "--noise", f"vvirt={tmp_path / 'noise.txt'}", "--out", str(out)])
    assert code == 0
    record = json.loads(out.read_text())
    assert record["window_s"] == pytest.approx(PERIOD, rel=1e-6)
    assert record["white_s2"] == pytest.approx(60.0 ** 2 * WHITE * PERIOD, rel=1e-3)
    assert record["bias_points"] == points and record["kicks"] == 6
    assert record["charge_c"] == pytest.approx(CHARGE)
    assert record["nodes"]["vvirt"]["share_at_1mhz"] == pytest.approx(1.0)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["white_s2"]) == pytest.approx(record["white_s2"], rel=1e-5)
    assert float(printed["pn_1mhz_dbc_hz"]) < -80


def test_ring_command_fails_on_a_missing_table(tmp_path):
    code = subprocess.run(
        ["python3", "-m", "rebec.isf", "ring", str(tmp_path / "wave.txt"), "--kicks", "k",
         "--edge", "p0", "--level", "0.3", "--bias", "b", "--op-levels", "v", "--op-currents", "i",
         "--noise", "p0=n", "--out", str(tmp_path / "out.json")],
        cwd=Path(__file__).resolve().parent.parent, capture_output=True, text=True).returncode
    assert code != 0
    assert not (tmp_path / "out.json").exists()


# ------------------------------------------------------------------------------
# Device terms
# ------------------------------------------------------------------------------

def test_stacked_device_takes_the_difference_of_its_terminals():
    h0 = 80.0
    times, _, noise = flat_case(h0)
    spectrum = noise["vvirt"]
    flat = np.linspace(0.05, 0.95, 7)
    sensitivity = {"p0": (flat, np.full(7, h0)), "mid": (flat, np.full(7, 0.5 * h0)), "vss": None}
    (a, _), (a_sum, _) = isf.device_terms(sensitivity, times, PERIOD, FREQUENCY, spectrum,
                                          "p0", "mid", ["p0"])
    assert a == pytest.approx((0.5 * h0) ** 2 * WHITE * PERIOD, rel=1e-9)
    assert a_sum == pytest.approx(4 * a, rel=1e-9)
    (a, b), (a_sum, b_sum) = isf.device_terms(sensitivity, times, PERIOD, FREQUENCY, spectrum,
                                              "mid", "vss", ["p0"])
    assert a == pytest.approx((0.5 * h0) ** 2 * WHITE * PERIOD, rel=1e-9)
    assert a_sum == 0 and np.all(b_sum == 0) and b[0] > 0


def test_device_terms_refuse_unknown_or_doubly_counted_terminals():
    times, _, noise = flat_case()
    flat = np.linspace(0.05, 0.95, 7)
    sensitivity = {"p0": (flat, np.ones(7)), "vvirt": (flat, np.ones(7))}
    with pytest.raises(isf.IsfError, match="no ISF"):
        isf.device_terms(sensitivity, times, PERIOD, FREQUENCY, noise["vvirt"], "p0", "vdd", [])
    with pytest.raises(isf.IsfError, match="counted"):
        isf.device_terms(sensitivity, times, PERIOD, FREQUENCY, noise["vvirt"], "p0", "vvirt",
                         ["p0", "vvirt"])


def test_ring_record_gives_its_isf_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "ring.json"
    path.write_text(json.dumps({"nodes": {"vvirt": {"kick_phase": [0.1, 0.6],
                                                    "isf_s_per_c": [-60.0, -65.0]}}}))
    assert isf.read_record(path)["nodes"]["vvirt"]["isf_s_per_c"] == [-60.0, -65.0]
    path.write_text(json.dumps({"nodes": {"vvirt": {"kick_phase": [0.1]}}}))
    with pytest.raises(isf.IsfError):
        isf.read_record(path)
    path.write_text("{not json")
    with pytest.raises(isf.IsfError):
        isf.read_record(path)
    with pytest.raises(isf.IsfError):
        isf.read_record(tmp_path / "none.json")
