# ==============================================================================
# test_plant.py  known answers of the cycle-by-cycle loop plant
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from rebec.model import params as model_params
from rebec.model import plant
from rebec.model.params import ModelError
from rebec.model.__main__ import main as model_main

CASES = Path(__file__).parent / "cases" / "logic"
F_REF = 312.5e6


def tt_plant(vctrl=0.0):
    band_map = plant.load_bands(CASES / "band_map_tt.toml")
    params = model_params.load(CASES / "model_params_tt.json")
    return plant.Plant(params, band_map, F_REF, vctrl=vctrl)


def run(unit, cycles, band, hold=False, gain=False, inj_en=False):
    edges = 0
    for _ in range(cycles):
        times, _, _ = unit.cycle(band, hold, gain, inj_en)
        edges += len(times)
    return edges


# ------------------------------------------------------------------------------
# Band map
# ------------------------------------------------------------------------------

def test_band_map_passes_through_its_figures():
    band_map = plant.load_bands(CASES / "band_map_tt.toml")
    assert band_map.window == (0.16633, 0.461179)
    fit = plant.curves.tuning_fit(band_map, 5)
    assert fit(0.16633) == pytest.approx(2.63565e9)
    assert fit(0.5 * (0.16633 + 0.461179)) == pytest.approx(2.40037e9)
    assert band_map.reach(5) == pytest.approx((2.04821e9, 2.63565e9))
    assert band_map.park_frequency(5) == pytest.approx(2.409e9, rel=1e-3)


def test_cut_map_reaches_three_percent():
    band_map = plant.load_bands(CASES / "band_map_tt.toml").cut(0.03)
    park = band_map.park_frequency(5)
    low, high = band_map.reach(5)
    assert max(park - low, high - park) == pytest.approx(0.03 * park, rel=1e-6)
    assert low < park < high


@pytest.mark.parametrize("text, message", [
    ("window_low_v = 0.2\n", "window_high_v"),
    ("window_low_v = 0.2\nwindow_high_v = 0.4\npark_level_v = 0.3\npark_tau_ns = 40\n",
     "ring_ghz_band00_low"),
    ("window_low_v = [\n", "not a band map"),
])
def test_incomplete_or_garbled_band_map_fails(tmp_path, text, message):
    path = tmp_path / "map.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        plant.load_bands(path)


def test_band_that_speeds_up_with_vctrl_fails(tmp_path):
    text = (CASES / "band_map_tt.toml").read_text()
    text = text.replace("ring_ghz_band03_low = 3.26545", "ring_ghz_band03_low = 2.0")
    path = tmp_path / "map.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match="band 3"):
        plant.load_bands(path)


def test_missing_band_map_fails(tmp_path):
    with pytest.raises(ModelError):
        plant.load_bands(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def test_hold_parks_with_the_time_constant():
    unit = tt_plant(vctrl=0.0)
    level, tau = unit.map.park_level, unit.map.park_tau
    cycles = round(tau * F_REF)
    run(unit, cycles, 5, hold=True)
    elapsed = cycles / F_REF
    assert unit.vctrl == pytest.approx(level * (1 - math.exp(-elapsed / tau)), rel=1e-6)


def test_parked_ring_gives_its_count():
    unit = tt_plant(vctrl=0.0)
    run(unit, 200, 5, hold=True)
    edges = run(unit, 640, 5, hold=True)
    expected = 640 * unit.map.park_frequency(5) / (8 * F_REF)
    assert edges == pytest.approx(expected, abs=1.0)


def test_tracking_loop_pulls_a_slow_ring_onto_frequency():
    # band 5 parks at 2.41 GHz, slow for 2.5 GHz: vctrl must fall
    unit = tt_plant(vctrl=0.0)
    run(unit, 200, 5, hold=True)
    level = unit.vctrl
    run(unit, 700, 5)
    assert unit.vctrl < level - 0.02
    assert unit.frequency == pytest.approx(2.5e9, rel=2e-4)
    assert run(unit, 64, 5) == 64


def test_injection_keeps_the_count_exact():
    unit = tt_plant(vctrl=0.0)
    run(unit, 200, 5, hold=True)
    run(unit, 700, 5)
    run(unit, 16, 5, inj_en=True)
    assert [run(unit, 64, 5, gain=True, inj_en=True) for _ in range(4)] == [64] * 4


def test_fast_band_rails_vctrl_high():
    # band 2 reaches 2.89 GHz at the window's top, too fast for 2.5 GHz
    unit = tt_plant(vctrl=0.0)
    run(unit, 200, 2, hold=True)
    for _ in range(800):
        _, low, high = unit.cycle(2, False, False, False)
    assert high and not low
    assert unit.vctrl == pytest.approx(plant.COMPLIANCE[1])
    assert run(unit, 64, 2) > 64


# ------------------------------------------------------------------------------
# Band map from four measured bands
# ------------------------------------------------------------------------------

def cubic_map():
    """Periods cubic in the code, so that four bands give every band exactly."""
    def frequencies(band):
        period = 200e-12 * (1 + 0.12 * band + 0.004 * band ** 2 - 0.0001 * band ** 3)
        return [1 / (0.8 * period), 1 / period, 1 / (1.3 * period)]
    return frequencies


def measured(frequencies, codes, shaped):
    return {code: frequencies(code) if code == shaped else frequencies(code)[1] for code in codes}


def test_four_bands_give_a_cubic_map_exactly():
    frequencies = cubic_map()
    bands = plant.interpolate_bands(measured(frequencies, (0, 5, 10, 15), 5))
    for band in range(16):
        assert bands[band] == pytest.approx(frequencies(band), rel=1e-9)


def test_band_map_is_written_and_read_back(tmp_path):
    frequencies = cubic_map()
    path = tmp_path / "band_map.toml"
    status = model_main(["bandmap", "--out", str(path), "--corner", "tt",
                         "--window", "0.17", "0.46", "--park-level", "0.31",
                         "--park-tau-ns", "47"]
                        + [f"{code}:" + ",".join(f"{f:.9g}" for f in frequencies(code))
                           for code in (7,)]
                        + [f"{code}:{frequencies(code)[1]:.9g}" for code in (15, 0, 3)])
    assert status == 0
    band_map = plant.load_bands(path)
    assert band_map.park_tau == pytest.approx(47e-9)
    assert band_map.bands[9][1][1] == pytest.approx(frequencies(9)[1], rel=1e-5)


@pytest.mark.parametrize("codes, shaped", [((0, 5, 15), 5), ((1, 5, 10, 15), 5),
                                           ((0, 5, 10, 14), 5), ((0, 3, 5, 10, 15), 5),
                                           ((0, 5, 10, 15), None)])
def test_band_map_needs_four_bands_with_both_ends_and_one_shape(codes, shaped):
    frequencies = cubic_map()
    with pytest.raises(ModelError):
        plant.interpolate_bands(measured(frequencies, codes, shaped))


def test_band_map_needs_only_one_shape():
    frequencies = cubic_map()
    table = measured(frequencies, (0, 5, 10, 15), 5)
    table[10] = frequencies(10)
    with pytest.raises(ModelError):
        plant.interpolate_bands(table)


def test_band_map_refuses_a_garbled_point(tmp_path):
    status = model_main(["bandmap", "--out", str(tmp_path / "m.toml"), "--corner", "tt",
                         "--window", "0.17", "0.46", "--park-level", "0.31",
                         "--park-tau-ns", "47", "0:1e9,2e9", "5:x", "10:1,2,3", "15:1,2,3"])
    assert status == 1
