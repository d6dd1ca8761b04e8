# ==============================================================================
# test_blocknoise.py  pump noise tables, on-time and the result file
# ==============================================================================

import json
import pathlib

import numpy as np
import pytest

from rebec import blocknoise
from rebec.wave import WaveError

VDD = 0.7
PERIOD = 3.2e-9
STEP = 0.1e-12
EDGE = 5e-12
LPF = pathlib.Path(__file__).resolve().parent.parent / "spice" / "lpf.sp"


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
# Filter resistor and the result file
# ------------------------------------------------------------------------------

def test_filter_resistor_at_the_corner_scale():
    assert blocknoise.filter_resistor(LPF, 1.2) == pytest.approx(5640.0)
    assert blocknoise.filter_resistor(LPF, 0.8) == pytest.approx(3760.0)


def test_filter_resistor_garbled_or_missing(tmp_path):
    garbled = tmp_path / "lpf.sp"
    garbled.write_text("R1 vctrl zero 4.7k\n")
    with pytest.raises(WaveError):
        blocknoise.filter_resistor(garbled, 1.0)
    with pytest.raises(WaveError):
        blocknoise.filter_resistor(tmp_path / "none.sp", 1.0)


def pump_result():
    tables = {"low": (FREQUENCY, spectrum(1e-22)), "high": (FREQUENCY, spectrum(2e-20))}
    return blocknoise.pump_section(tables, {"on_time": 31e-12}, 4700.0)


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
