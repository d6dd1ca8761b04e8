# ==============================================================================
# test_wave.py  tests of waveform reading and edge extraction
# ==============================================================================

import numpy as np
import pytest

from rebec import wave


def square(frequency, duty, stop, step=1e-13, low=0.0, high=0.6):
    time = np.arange(0, stop, step)
    phase = (time * frequency) % 1.0
    return time, np.where(phase < duty, high, low)


def test_rising_and_falling_edges_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert wave.crossings(time, value, 0.5, +1) == pytest.approx([0.5])
    assert wave.crossings(time, value, 0.5, -1) == pytest.approx([2.5])


def test_period_of_square_wave():
    time, value = square(2.5e9, 0.5, 4e-9)
    edges = wave.crossings(time, value, wave.midlevel(value), +1)
    assert np.mean(wave.periods(edges)) == pytest.approx(400e-12, rel=1e-3, abs=0)


def test_bad_direction_fails():
    with pytest.raises(wave.WaveError):
        wave.crossings([0, 1], [0, 1], 0.5, 0)


def test_flat_signal_has_no_midlevel():
    with pytest.raises(wave.WaveError):
        wave.midlevel(np.zeros(10))


def test_load_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) \n 0 0.1\n 1e-12 0.2\n")
    data = wave.load(path)
    assert data["v(a)"] == pytest.approx([0.1, 0.2])


@pytest.mark.parametrize("text", ["", "0 1\n2 3\n", " time v(a)\n 0 1 2\n",
                                  " time v(a)\n 0 nan\n", " time v(a)\n 1 0\n 0 0\n"])
def test_load_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(wave.WaveError):
        wave.load(path)


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.load(tmp_path / "absent.txt")
