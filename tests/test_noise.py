# ==============================================================================
# test_noise.py  edge and cycle timing noise terms
# ==============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from rebec.model import curves, noise, transfer
from rebec.model import params as model_params
from rebec.model.__main__ import main as model_main
from rebec.model.noise import edge_terms, sample_spectrum
from rebec.model.params import ModelError

F0 = 2.5e9
PERIOD = 1 / F0
Q_MAX = 50e-15
WHITE = 1e-23
FREQUENCY = np.array([1e3, 1e6, 1e9, 1e10])


def sinusoidal_isf(points=41):
    times = np.linspace(0.0, PERIOD, points)
    gamma = np.cos(2 * np.pi * F0 * times)
    return times, gamma / (Q_MAX * 2 * np.pi * F0)


def test_white_isf_gives_the_textbook_phase_noise():
    # L = Gamma_rms^2 S_i / (2 q_max^2 dw^2) for a white source
    times, h = sinusoidal_isf()
    noise = np.full((1, times.size, FREQUENCY.size), WHITE)
    a, b = edge_terms(times, h[np.newaxis], noise, FREQUENCY)
    assert np.allclose(b, 0.0)
    offset = 1e6
    s_x = sample_spectrum(a, b, PERIOD) / (2 * np.pi * offset * PERIOD) ** 2
    model = (2 * np.pi * F0) ** 2 * s_x[0] / 2
    textbook = 0.5 * WHITE / (2 * Q_MAX ** 2 * (2 * np.pi * offset) ** 2)
    assert model == pytest.approx(textbook, rel=0.02)


def test_flicker_needs_the_isf_mean():
    # a pure cosine ISF has no mean, so flicker turns into no timing walk
    times, h = sinusoidal_isf()
    flicker = WHITE * (1e6 / FREQUENCY)
    noise = np.broadcast_to(WHITE + flicker, (1, times.size, FREQUENCY.size))
    _, b = edge_terms(times, h[np.newaxis], noise, FREQUENCY)
    assert np.all(b < 1e-6 * (np.sqrt(WHITE * 1e3) * np.max(h) * PERIOD) ** 2)
    _, b_offset = edge_terms(times, (h + np.max(h))[np.newaxis], noise, FREQUENCY)
    expected = (np.max(h) * PERIOD) ** 2 * (flicker - flicker[-1])
    assert b_offset == pytest.approx(expected, rel=1e-3)


def test_doubled_source_doubles_the_white_term():
    times, h = sinusoidal_isf()
    one = np.full((2, times.size, FREQUENCY.size), WHITE)
    two = one.copy()
    two[1] *= 2
    a_one, _ = edge_terms(times, np.vstack([h, h]), one, FREQUENCY)
    a_two, _ = edge_terms(times, np.vstack([h, h]), two, FREQUENCY)
    assert a_two / a_one == pytest.approx(1.5, rel=1e-9)


def test_repeats_add_white_in_power_and_flicker_in_amplitude():
    assert sample_spectrum(2.0, np.array([3.0]), 0.5, count=8) == pytest.approx([8 + 192])


@pytest.mark.parametrize("bad", ["times", "shape", "negative", "nan"])
def test_garbled_input_fails(bad):
    times, h = sinusoidal_isf()
    noise = np.full((1, times.size, FREQUENCY.size), WHITE)
    h = h[np.newaxis]
    if bad == "times":
        times = times[::-1]
    elif bad == "shape":
        noise = noise[:, :-1]
    elif bad == "negative":
        noise[0, 3, 1] = -1e-24
    else:
        h = h.copy()
        h[0, 2] = math.nan
    with pytest.raises(ModelError):
        edge_terms(times, h, noise, FREQUENCY)


# ------------------------------------------------------------------------------
# Loop shaping and jitter
# ------------------------------------------------------------------------------

PARAMS = Path(__file__).parent / "cases" / "logic" / "model_params_tt.json"
GRID = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10]


def tt_system(injection=True):
    params = model_params.load(PARAMS)
    band, vctrl = curves.operating_point(params, params.ratio * params.f_ref)
    kvco = curves.kvco(curves.tuning_fit(params, band), vctrl)
    _, beta = curves.correction(params)
    return params, transfer.cycle_system(params, kvco, beta, injection, injection), beta


def test_reference_passes_at_low_offsets_and_the_ring_is_high_passed():
    params, system, beta = tt_system()
    low, high = 1e4, 0.45 / params.period
    shaping = noise.loop_shaping(system, [low, high], params.period)
    assert shaping["reference"][0] == pytest.approx(1.0, rel=0.01)
    z = np.exp(2j * np.pi * low * params.period)
    free = 1 / abs(z - 1) ** 2
    assert shaping["ring"][0] < 1e-3 * free
    # far above the loops the ring sees injection alone, 1 / |z - (1 - beta)|^2
    z = np.exp(2j * np.pi * high * params.period)
    assert shaping["ring"][1] == pytest.approx(1 / abs(z - (1 - beta)) ** 2, rel=0.1)


def test_injection_off_leaves_the_ring_to_the_tracking_loop_alone():
    params, on, _ = tt_system(True)
    _, off, _ = tt_system(False)
    f = [1e6]
    assert noise.loop_shaping(off, f, params.period)["ring"][0] > \
        30 * noise.loop_shaping(on, f, params.period)["ring"][0]


def test_resistor_noise_is_4ktr_below_its_pole():
    value = noise.resistor_vctrl(1e3, 50e-12, 1e-15, 26.85, [1.0])
    assert value[0] == pytest.approx(4 * noise.BOLTZMANN * 300 * 1e3, rel=1e-3)


def test_reference_spectrum_from_phase_noise():
    # -150 dBc/Hz at 312.5 MHz: 2 L / (2 pi f)^2
    value = noise.reference_spectrum([(1e3, -150), (1e9, -150)], 312.5e6, [1e6])
    assert value[0] == pytest.approx(2e-15 / (2 * np.pi * 312.5e6) ** 2, rel=1e-9)


def noise_files(tmp_path, ring_white=1e-38, pump_white=1e-22):
    ring = {"window_s": 4e-10, "frequency_hz": GRID, "white_s2": ring_white,
            "flicker_s2_per_hz": [1e-40 * 1e3 / f for f in GRID]}
    edge = {"frequency_hz": GRID, "white_s2": 1e-40, "flicker_s2_per_hz": [0.0] * len(GRID)}
    state = {"frequency_hz": GRID, "current_a2_per_hz": [pump_white] * len(GRID)}
    blocks = {"pump": {"gain_low": state, "gain_high": state, "on_time_s": 40e-12},
              "reference_edge": edge, "output_edge": edge}
    (tmp_path / "ring.json").write_text(json.dumps(ring))
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    return ["jitter", str(PARAMS), "--ring", str(tmp_path / "ring.json"),
            "--blocks", str(tmp_path / "blocks.json"), "--temperature", "25"]


def jitter_figures(capsys, argv):
    assert model_main(argv) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines()}


def test_shares_add_in_power_to_the_total(tmp_path, capsys):
    figures = jitter_figures(capsys, noise_files(tmp_path))
    shares = [value for name, value in figures.items()
              if name.startswith("jitter_") and name not in ("jitter_ps", "jitter_inj_off_ps")]
    assert len(shares) == 6
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in shares)), rel=1e-5)
    assert figures["jitter_inj_off_ps"] > figures["jitter_ps"]


def test_doubled_ring_noise_moves_the_total_as_its_share(tmp_path, capsys):
    one = jitter_figures(capsys, noise_files(tmp_path))
    two = jitter_figures(capsys, noise_files(tmp_path, ring_white=2e-38))
    white_share = two["jitter_ring_ps"] ** 2 - one["jitter_ring_ps"] ** 2
    assert white_share > 0
    assert two["jitter_ps"] ** 2 == pytest.approx(one["jitter_ps"] ** 2 + white_share, rel=1e-4)
    # the white part alone doubles in power
    flicker_only = jitter_figures(capsys, noise_files(tmp_path, ring_white=0.0))
    assert (two["jitter_ring_ps"] ** 2 - flicker_only["jitter_ring_ps"] ** 2) == pytest.approx(
        2 * (one["jitter_ring_ps"] ** 2 - flicker_only["jitter_ring_ps"] ** 2), rel=1e-4)


def test_doubled_pump_noise_doubles_its_share(tmp_path, capsys):
    one = jitter_figures(capsys, noise_files(tmp_path))
    two = jitter_figures(capsys, noise_files(tmp_path, pump_white=2e-22))
    assert two["jitter_pump_ps"] == pytest.approx(math.sqrt(2) * one["jitter_pump_ps"], rel=1e-5)


def test_jitter_refuses_a_file_without_its_section(tmp_path, capsys):
    argv = noise_files(tmp_path)
    blocks = json.loads((tmp_path / "blocks.json").read_text())
    del blocks["output_edge"]
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    assert model_main(argv) == 1
    argv = noise_files(tmp_path)
    (tmp_path / "ring.json").write_text("{not json")
    assert model_main(argv) == 1
