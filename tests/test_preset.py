# ==============================================================================
# test_preset.py  tests of the free-running ring figures
# ==============================================================================

import numpy as np
import pytest

from rebec import preset
from rebec.wave import WaveError

STEP = 1e-12


def ring(frequency, stop=10e-9, vvirt=0.55):
    time = np.arange(0, stop, STEP)
    return time, 0.5 * vvirt * (1 + np.sin(2 * np.pi * frequency * time))


def data(frequency=2.5e9, ref_edge=3e-9, delay=45e-12, vdd=0.7):
    time, p0 = ring(frequency)
    ramp = lambda edge: np.clip((time - edge) / 20e-12 + 0.5, 0, 1) * vdd
    # p0 = 0.275 (1 + sin) falls through its middle at (k + 1/2) / f
    div_edge = (8 + 0.5) / frequency + 23e-12
    return {"time": time, "v(p0)": p0, "v(vvirt)": np.full_like(time, 0.55),
            "v(vrep)": np.where(time > 2e-9, 0.5512, 0.58),
            "v(ref_src)": ramp(ref_edge), "v(inj)": ramp(ref_edge + delay),
            "v(div)": ramp(div_edge) - ramp(div_edge + 1.6e-9),
            "v(ref_pfd)": ramp(ref_edge + 31e-12)}


@pytest.mark.parametrize("frequency", [2.0e9, 2.5e9, 2.8e9])
def test_frequency_of_known_ring(frequency):
    result = preset.figures(data(frequency), 0.7)
    assert result["frequency"] == pytest.approx(frequency, rel=1e-4)


def test_pulse_delay_is_positive_and_known():
    assert preset.figures(data(delay=45e-12), 0.7)["inj_delay"] == pytest.approx(45e-12, abs=0.2e-12)


def test_pulse_during_the_supply_ramp_is_not_the_pulse():
    record = data(delay=45e-12)
    time = record["time"]
    record["v(inj)"] = record["v(inj)"] + np.where((time > 0.06e-9) & (time < 0.1e-9), 0.6, 0.0)
    assert preset.figures(record, 0.7)["inj_delay"] == pytest.approx(45e-12, abs=0.2e-12)


def test_pulse_before_reference_fails():
    with pytest.raises(WaveError):
        preset.figures(data(delay=-30e-12), 0.7)


def test_stopped_ring_fails():
    record = data()
    record["v(p0)"] = np.zeros_like(record["v(p0)"])
    with pytest.raises(WaveError):
        preset.figures(record, 0.7)


def test_divider_edge_picks_its_p0_fall():
    result = preset.figures(data(2.5e9), 0.7)
    assert result["div_falls"][0] == pytest.approx(8.5 / 2.5e9, abs=0.5e-12)


def test_silent_divider_fails():
    record = data()
    record["v(div)"] = np.zeros_like(record["v(div)"])
    with pytest.raises(WaveError):
        preset.figures(record, 0.7)


def test_divider_delay_after_its_fall():
    result = preset.figures(data(2.5e9), 0.7)
    assert result["div_delay"] == pytest.approx(23e-12, abs=0.5e-12)


def test_reference_delay_to_the_pfd():
    assert preset.figures(data(), 0.7)["ref_delay"] == pytest.approx(31e-12, abs=0.2e-12)


def test_settled_rail_level_after_the_start():
    assert preset.figures(data(), 0.7)["vrep"] == pytest.approx(0.5512, abs=1e-6)


def test_run_without_the_rail_fails():
    record = data()
    del record["v(vrep)"]
    with pytest.raises(WaveError):
        preset.figures(record, 0.7)


@pytest.mark.parametrize("frequency", [2.0e9, 2.7e9])
def test_frequency_only_run(frequency):
    time, p0 = ring(frequency, stop=4.5e-9)
    record = {"time": time, "v(p0)": p0, "v(vvirt)": np.full_like(time, 0.55)}
    assert preset.frequency(record)["frequency"] == pytest.approx(frequency, rel=1e-4)


def test_frequency_only_of_stopped_ring_fails():
    time, p0 = ring(2.5e9, stop=4.5e-9)
    record = {"time": time, "v(p0)": np.zeros_like(p0), "v(vvirt)": np.full_like(time, 0.55)}
    with pytest.raises(WaveError):
        preset.frequency(record)


# ------------------------------------------------------------------------------
# Divider lag behind a chosen fall
# ------------------------------------------------------------------------------

def test_retimed_fall_and_lag_are_known():
    result = preset.retimed(data(2.5e9), 0.7, 1.1e-9)
    assert result["fall"] == pytest.approx(8.5 / 2.5e9, abs=0.5e-12)
    assert result["lag"] == pytest.approx(23e-12, abs=0.5e-12)
    # falls after 1.1 ns are at 1.4, 1.8, ... ns, so 3.4 ns is index 5
    assert result["index"] == 5


def test_retimed_lag_skips_falls_before_first():
    record = data(2.5e9)
    # a second div edge eight periods after the first
    time = record["time"]
    ramp = lambda edge: np.clip((time - edge) / 20e-12 + 0.5, 0, 1) * 0.7
    late = 16.5 / 2.5e9 + 31e-12
    record["v(div)"] = record["v(div)"] + ramp(late) - ramp(late + 0.2e-9)
    assert preset.retimed(record, 0.7, 1.1e-9)["lag"] == pytest.approx(23e-12, abs=0.5e-12)
    later = preset.retimed(record, 0.7, 1.1e-9, first=6)
    assert later["lag"] == pytest.approx(31e-12, abs=0.5e-12)
    assert later["index"] == 13


def test_retimed_without_div_edge_fails():
    record = data()
    record["v(div)"] = np.zeros_like(record["v(div)"])
    with pytest.raises(WaveError):
        preset.retimed(record, 0.7, 1e-9)


def test_retimed_command_prints_the_lag(tmp_path, capsys):
    record = data(2.5e9)
    names = list(record)
    path = tmp_path / "run.txt"
    np.savetxt(path, np.column_stack([record[name] for name in names]),
               header=" ".join(names), comments="")
    assert preset.main([str(path), "--vdd", "0.7", "--retimed-after", "1e-9"]) == 0
    out = capsys.readouterr().out
    assert "lag = 2.3" in out
    path.write_text("time v(p0)\n0 0\n")
    assert preset.main([str(path), "--vdd", "0.7", "--retimed-after", "1e-9"]) == 1
