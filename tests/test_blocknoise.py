# ==============================================================================
# test_blocknoise.py  pump noise tables, on-time and the result file
# ==============================================================================

import json
import math
import os
import pathlib
import subprocess

import numpy as np
import pytest

from rebec import blocknoise, isf
from rebec.wave import WaveError

VDD = 0.7
PERIOD = 3.2e-9
STEP = 0.1e-12
EDGE = 5e-12


# ------------------------------------------------------------------------------
# Synthetic detector waveforms
# ------------------------------------------------------------------------------

def pulses(time, starts, width):
    """Trapezoid pulses whose mid-supply crossings are start and start + width."""
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / EDGE + 0.5, 0.0, 1.0)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0.0, 1.0)
        value += rise - fall
    return VDD * value


def detector(up_width=32e-12, dn_width=30e-12, skew=0.3e-12, up_delay=40e-12):
    time = np.arange(0.0, 2.3 * PERIOD, STEP)
    refs = np.array([0.2e-9, 0.2e-9 + PERIOD])
    return {
        "time": time,
        "v(xpfd.ref_r)": pulses(time, refs, 0.5 * PERIOD),
        "v(div)": pulses(time, refs + skew, 0.5 * PERIOD),
        "v(up)": pulses(time, refs + up_delay, up_width),
        "v(dn)": pulses(time, refs + skew + 41e-12, dn_width),
    }


# ------------------------------------------------------------------------------
# On-time
# ------------------------------------------------------------------------------

def test_known_widths_and_their_mean():
    found = blocknoise.on_time(detector(), VDD, PERIOD, 0.1e-9)
    assert found["up_width"] == pytest.approx(32e-12, abs=0.05e-12)
    assert found["dn_width"] == pytest.approx(30e-12, abs=0.05e-12)
    assert found["on_time"] == pytest.approx(31e-12, abs=0.05e-12)
    assert found["skew"] == pytest.approx(0.3e-12, abs=0.05e-12)


def test_only_cycles_after_start_are_read():
    data = detector()
    late = data["time"] > 0.2e-9 + 0.5 * PERIOD
    data["v(up)"] = np.where(late, data["v(up)"], pulses(data["time"], [0.24e-9], 64e-12))
    found = blocknoise.on_time(data, VDD, PERIOD, 0.2e-9 + 0.5 * PERIOD)
    assert found["up_width"] == pytest.approx(32e-12, abs=0.05e-12)


def test_inverted_pulse_is_caught():
    data = detector()
    data["v(up)"] = VDD - data["v(up)"]
    with pytest.raises(WaveError):
        blocknoise.on_time(data, VDD, PERIOD, 0.1e-9)


def test_pulse_ahead_of_its_input_edges_is_caught():
    with pytest.raises(WaveError):
        blocknoise.on_time(detector(up_delay=-20e-12), VDD, PERIOD, 0.1e-9)


def test_misaligned_inputs_are_caught():
    with pytest.raises(WaveError):
        blocknoise.on_time(detector(skew=5e-12), VDD, PERIOD, 0.1e-9)


def test_no_cycle_after_start_fails():
    with pytest.raises(WaveError):
        blocknoise.on_time(detector(), VDD, PERIOD, 2.2 * PERIOD)


# ------------------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 10, 71)


def spectrum(white=2e-20, corner=3e4):
    return white * (1 + corner / FREQUENCY)


def write_table(path, frequency, density, header="frequency onoise_spectrum"):
    rows = "\n".join(f"{f:.12e} {np.sqrt(d):.12e}" for f, d in zip(frequency, density))
    path.write_text(f" {header}\n{rows}\n")
    return path


def test_noise_table_read_back(tmp_path):
    path = write_table(tmp_path / "noise.txt", FREQUENCY, spectrum())
    frequency, density = blocknoise.read_noise(path)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-9)
    assert density == pytest.approx(spectrum(), rel=1e-9)
    assert blocknoise.white_level(frequency, density) == pytest.approx(2e-20, rel=0.01)


@pytest.mark.parametrize("garble", ["header", "text", "descending", "columns", "missing"])
def test_garbled_noise_table_fails(tmp_path, garble):
    path = tmp_path / "noise.txt"
    if garble == "header":
        write_table(path, FREQUENCY, spectrum(), header="time v(out)")
    elif garble == "text":
        write_table(path, FREQUENCY, spectrum())
        path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    elif garble == "descending":
        write_table(path, FREQUENCY[::-1], spectrum()[::-1])
    elif garble == "columns":
        path.write_text(" frequency onoise_spectrum\n1e3 1e-10 5\n1e4 1e-10 5\n")
    with pytest.raises(WaveError):
        blocknoise.read_noise(path)


def test_white_level_needs_a_plateau():
    with pytest.raises(WaveError):
        blocknoise.white_level(FREQUENCY, spectrum(corner=1e8))
    with pytest.raises(WaveError):
        blocknoise.white_level(FREQUENCY[FREQUENCY < 3e7], spectrum()[FREQUENCY < 3e7])


# ------------------------------------------------------------------------------
# Result file
# ------------------------------------------------------------------------------

def pump_result():
    tables = {"low": (FREQUENCY, spectrum(1e-22)), "high": (FREQUENCY, spectrum(2e-20))}
    return blocknoise.pump_section(tables, {"on_time": 31e-12})


def test_result_file_read_back(tmp_path, capsys):
    path = tmp_path / "noise.json"
    blocknoise.save_result(path, {"pump": pump_result()})
    assert blocknoise.main(["summary", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pump_white_high_a2_per_hz"]) == pytest.approx(2e-20, rel=0.01)
    assert float(lines["pump_white_low_a2_per_hz"]) == pytest.approx(1e-22, rel=0.01)
    assert float(lines["on_time_ps"]) == pytest.approx(31.0)


@pytest.mark.parametrize("garble", ["json", "section", "table", "on_time"])
def test_garbled_result_file_fails(tmp_path, garble):
    path = tmp_path / "noise.json"
    result = {"pump": pump_result()}
    if garble == "json":
        path.write_text(json.dumps(result)[:-10])
    else:
        if garble == "section":
            result = {"pumps": result["pump"]}
        elif garble == "table":
            del result["pump"]["gain_high"]["current_a2_per_hz"][-1]
        else:
            result["pump"]["on_time_s"] = -1.0
        blocknoise.save_result(path, result)
    assert blocknoise.main(["summary", str(path)]) == 1


def test_missing_result_file_fails(tmp_path):
    assert blocknoise.main(["summary", str(tmp_path / "none.json")]) == 1


# ------------------------------------------------------------------------------
# Edge kicks
# ------------------------------------------------------------------------------

EDGE_LEVEL = 0.35
KICK = 2e-18


def ramp(time, centre, width=10e-12):
    """A 0 to 0.7 V rise whose mid-supply crossing is at centre."""
    return VDD * np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def kick_table(path, rows):
    lines = ["copy node time charge settle"]
    lines += [f"{copy} {node} {time:.12e} {charge:.6e} 0" for copy, node, time, charge in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def kick_run(tmp_path, index, offset, shifts, h_by_node, quiet_at=80e-12):
    """One run starting `shifts` into the edge, with a kicked copy a node at
    `offset` (on the edge's time) that moves the edge by h * KICK."""
    time = np.arange(0.0, 120e-12 - shifts, 0.1e-12)
    data = {"time": time, "v(xquiet.inj)": ramp(time, quiet_at - shifts)}
    rows = []
    for number, (node, h) in enumerate(h_by_node.items()):
        data[f"v(xk{number}.inj)"] = ramp(time, quiet_at - shifts + h * KICK)
        rows.append((f"k{number}", node, offset - shifts, KICK))
    table = isf.read_kicks(kick_table(tmp_path / f"kicks{index}.txt", rows))
    return data, table, shifts


def test_edge_isf_known_answer_and_sign(tmp_path):
    offsets = [10e-12, 30e-12, 50e-12]
    truth = {"lead": [4e4, -1e4, 0.0], "gate": [0.0, 2e3, -5e3]}
    runs = [kick_run(tmp_path, k, t, max(t - 3e-12, 0), {n: v[k] for n, v in truth.items()})
            for k, t in enumerate(offsets)]
    found, sensitivity, reference, spread = blocknoise.edge_isf(runs, "inj", EDGE_LEVEL)
    assert found == pytest.approx(offsets, abs=1e-18)
    assert reference == pytest.approx(80e-12, abs=1e-16)
    assert spread < 1e-16
    for node, values in truth.items():
        assert sensitivity[node] == pytest.approx(values, abs=20)
    assert sensitivity["lead"][0] > 0 > sensitivity["lead"][1]


def test_edge_isf_refuses_a_second_crossing(tmp_path):
    data, table, shift = kick_run(tmp_path, 0, 20e-12, 0.0, {"lead": 1e4})
    data["v(xk0.inj)"] = np.maximum(data["v(xk0.inj)"], ramp(data["time"], 30e-12)
                                    * (data["time"] < 40e-12))
    with pytest.raises(WaveError):
        blocknoise.edge_isf([(data, table, shift)], "inj", EDGE_LEVEL)


def test_edge_isf_refuses_offsets_that_differ_by_node(tmp_path):
    first = kick_run(tmp_path, 0, 20e-12, 0.0, {"lead": 1e4, "gate": 1e3})
    second = kick_run(tmp_path, 1, 40e-12, 0.0, {"lead": 1e4})
    with pytest.raises(WaveError):
        blocknoise.edge_isf([first, second], "inj", EDGE_LEVEL)


def test_edge_isf_refuses_a_quiet_edge_that_moved(tmp_path):
    first = kick_run(tmp_path, 0, 20e-12, 0.0, {"lead": 1e4})
    second = kick_run(tmp_path, 1, 40e-12, 10e-12, {"lead": 1e4}, quiet_at=81e-12)
    with pytest.raises(WaveError):
        blocknoise.edge_isf([first, second], "inj", EDGE_LEVEL)


# ------------------------------------------------------------------------------
# Edge noise terms and the result file
# ------------------------------------------------------------------------------

def flat_noise(points, white, corner=0.0):
    return np.broadcast_to(white * (1 + corner / FREQUENCY), (points, FREQUENCY.size)).copy()


def test_edge_noise_known_answer():
    offsets = np.linspace(0.0, 40e-12, 9)
    sensitivity = {"lead": np.full(9, 2e4), "gate": np.zeros(9)}
    noise = {"lead": flat_noise(9, 1e-24, 1e6), "gate": flat_noise(9, 4e-24)}
    a, b, by_node = blocknoise.edge_noise(offsets, sensitivity, noise, FREQUENCY)
    assert a == pytest.approx(4e8 * 1e-24 * 40e-12, rel=1e-9)
    assert by_node["gate"][0] == 0.0
    flicker = 1e-24 * 1e6 / FREQUENCY - 1e-24 * 1e6 / FREQUENCY[-1]
    assert b == pytest.approx((2e4 * 40e-12) ** 2 * flicker, rel=1e-6)


def test_edge_noise_needs_a_table_for_every_node():
    offsets = np.linspace(0.0, 40e-12, 9)
    with pytest.raises(WaveError):
        blocknoise.edge_noise(offsets, {"lead": np.ones(9)}, {"gate": flat_noise(9, 1e-24)},
                              FREQUENCY)


def edge_result():
    offsets = np.linspace(0.0, 40e-12, 9)
    sensitivity = {"lead": np.full(9, 2e4), "gate": np.full(9, 1e4)}
    noise = {"lead": flat_noise(9, 1e-24, 1e6), "gate": flat_noise(9, 1e-24)}
    return blocknoise.edge_section(offsets, sensitivity, noise, FREQUENCY, KICK, 80e-12)


def test_edge_jitter_is_the_root_of_half_the_white_term(tmp_path, capsys):
    path = tmp_path / "noise.json"
    section = edge_result()
    blocknoise.save_result(path, {"pump": pump_result(), "reference_edge": section})
    assert blocknoise.main(["summary", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    white = (4e8 + 1e8) * 1e-24 * 40e-12
    assert section["white_s2"] == pytest.approx(white, rel=1e-3)
    assert float(lines["reference_edge_jitter_fs"]) == pytest.approx(1e15 * math.sqrt(white / 2),
                                                                     rel=1e-3)
    assert float(lines["reference_edge_largest_white_share"]) == pytest.approx(0.8, rel=1e-3)
    assert "output_edge_jitter_fs" not in lines


@pytest.mark.parametrize("garble", ["white", "lists", "nodes"])
def test_garbled_edge_section_fails(tmp_path, garble):
    section = edge_result()
    if garble == "white":
        section["white_s2"] = "x"
    elif garble == "lists":
        section["flicker_s2_per_hz"] = section["flicker_s2_per_hz"][:-1]
    else:
        section["nodes"] = {}
    path = tmp_path / "noise.json"
    blocknoise.save_result(path, {"pump": pump_result(), "output_edge": section})
    assert blocknoise.main(["summary", str(path)]) == 1


# ------------------------------------------------------------------------------
# Bias points, restart levels and the output replay
# ------------------------------------------------------------------------------

def quiet_nodes():
    time = np.linspace(0.0, 100e-12, 101)
    return {"time": time, "v(xquiet.inj)": time * 7e9, "v(xquiet.p0)": 0.5 - time * 1e9}


def test_bias_levels_at_the_offsets():
    names, values = blocknoise.bias_levels(quiet_nodes(), np.array([10e-12, 55e-12]))
    assert names == ["inj", "p0"]
    assert values.ravel() == pytest.approx([0.07, 0.49, 0.385, 0.445])


def test_bias_levels_refuse_a_foreign_column_or_time():
    data = quiet_nodes()
    data["v(xk0.inj)"] = data["v(xquiet.inj)"]
    with pytest.raises(WaveError):
        blocknoise.bias_levels(data, np.array([10e-12]))
    with pytest.raises(WaveError):
        blocknoise.bias_levels(quiet_nodes(), np.array([150e-12]))


def test_restart_levels_skip_driven_nodes():
    text = blocknoise.restart_levels(quiet_nodes(), 20e-12, skip=["p0"])
    assert text == ".ic v(inj)=0.14"


def ring_run(period=400e-12, stop=3e-9):
    time = np.arange(0.0, stop, 0.5e-12)
    phase = 2 * np.pi * time / period
    vvirt = 0.56
    taps = {f"v(p{n})": 0.5 * vvirt * (1 - np.cos(phase - 2 * np.pi * n / 3)) for n in range(3)}
    data = {"time": time, "v(vvirt)": np.full_like(time, vvirt), **taps}
    # clk_out rises 40 ps after each p0 rise through vvirt / 2
    rises = period * (np.arange(stop / period) + 0.25)
    data["v(clk_out)"] = VDD * np.clip(sum(
        np.clip((time - r - 40e-12) / 10e-12 + 0.5, 0, 1) - np.clip((time - r - 240e-12) / 10e-12 + 0.5, 0, 1)
        for r in rises), 0, 1)
    data["v(comb)"] = 0.3 + 0.1 * np.sin(phase)
    return data


def test_output_window_takes_the_last_p0_rise_with_room():
    window = blocknoise.output_window(ring_run(), VDD, 20e-12, 60e-12)
    assert window["p0_rise"] == pytest.approx(2.9e-9, abs=0.05e-12)
    assert window["clk_out_rise"] - window["p0_rise"] == pytest.approx(40e-12, abs=0.05e-12)
    assert window["start"] == pytest.approx(window["p0_rise"] - 20e-12)


def test_output_window_refuses_a_late_output():
    with pytest.raises(WaveError):
        blocknoise.output_window(ring_run(), VDD, 20e-12, 30e-12)


def test_replay_grid_shift_and_start_levels():
    data = ring_run()
    waves, levels = blocknoise.replay(data, ["p0"], ["comb"], 1e-9, 1.08e-9, shift=12e-12)
    points = np.array(waves["p0"].split(), dtype=float).reshape(-1, 2)
    assert points[0, 0] == 0.0 and points[-1, 0] == pytest.approx(68e-12)
    assert np.diff(points[1:, 0]) == pytest.approx(np.full(points.shape[0] - 2, 5e-12))
    assert points[0, 1] == pytest.approx(np.interp(1.012e-9, data["time"], data["v(p0)"]), abs=1e-6)
    assert levels["comb"] == pytest.approx(np.interp(1e-9, data["time"], data["v(comb)"]))
    with pytest.raises(WaveError):
        blocknoise.replay(data, ["p0"], [], 1e-9, 1.08e-9, shift=90e-12)
    with pytest.raises(WaveError):
        blocknoise.replay(data, ["p9"], [], 1e-9, 1.08e-9)


# ------------------------------------------------------------------------------
# Reduced cells
# ------------------------------------------------------------------------------

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"


def tcl(script, folder):
    path = folder / "script.tcl"
    path.write_text(f"source {BENCH / 'blocknoise.tcl'}\n{script}\n")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    return result.returncode, result.stdout, result.stderr


def test_reduced_pulser_keeps_the_start_path_alone(tmp_path):
    code, out, err = tcl("puts [blocknoise::reduced pulser $::blocknoise::replica_nodes "
                         "{r3_sharp vrep}]", tmp_path)
    assert code == 0, err
    lines = [line.split() for line in out.splitlines() if line]
    names = {words[0] for words in lines}
    assert out.splitlines()[0].startswith(".subckt pulser_path ref_inj inj_en")
    assert {"Ngp1", "Nsp", "Nap", "Nlpa", "Nxp", "Nyp", "Nrp1a", "Crf1", "Nnp2", "Ndp"} <= names
    assert not names & {"Nrp2a", "Nrtp1", "Crb10", "Nqp", "Cw_r2"}
    assert "Nnp2 pulse vrep vdd vdd" in out
    assert not any("r3_sharp" in words[1:5] for words in lines[1:])
    assert "$" not in out


def test_local_nodes_of_the_output_buffer(tmp_path):
    code, out, err = tcl("puts [blocknoise::local_nodes outbuf]", tmp_path)
    assert code == 0, err
    assert out.split() == ["bin", "bout", "bmid"]


def test_reduced_refuses_a_missing_cell(tmp_path):
    code, _, err = tcl("blocknoise::reduced nocell {} {}", tmp_path)
    assert code != 0
