# ==============================================================================
# test_ports.py  tests of the logic port delays and load move
# ==============================================================================

import numpy as np
import pytest

from rebec import ports
from rebec.wave import WaveError

STEP = 1e-12
RING = 0.4e-9
REF = 3.2e-9
STOP = 11e-9
SKIP = 1.5e-9
VDD = 0.7
VVIRT = 0.55


def square(time, rises, width, high, ramp=10e-12):
    """Trapezoids whose 50 % crossings are at each rise and rise + width."""
    corners, levels = [0.0], [0.0]
    for edge in rises:
        corners += [edge - ramp / 2, edge + ramp / 2,
                    edge + width - ramp / 2, edge + width + ramp / 2]
        levels += [0.0, high, high, 0.0]
    corners.append(STOP)
    levels.append(0.0)
    return np.interp(time, corners, levels)


def bumps(time, rises, charge, width=20e-12):
    """Triangular current pulses of the given charge starting at each rise."""
    corners, levels = [0.0], [0.0]
    for edge in np.round(rises / STEP) * STEP:
        corners += [edge, edge + width / 2, edge + width]
        levels += [0.0, 2 * charge / width, 0.0]
    corners.append(STOP)
    levels.append(0.0)
    return np.interp(time, corners, levels)


def run(div_load=50e-12, div_bare=49e-12, ref_load=30e-12, ref_bare=30e-12,
        every=8, q_ref=2.0e-15, q_div=4.9e-15):
    time = np.arange(0, STOP, STEP)
    # p0 is high for the first half of each ring period, so it falls at (k + 1/2) RING
    p0_rises = np.arange(0, STOP, RING)
    falls = p0_rises + RING / 2
    picked = falls[3::every]
    ref_rises = 0.6e-9 + REF * np.arange(4)
    data = {"time": time, "v(p0)": square(time, p0_rises, RING / 2, VVIRT),
            "v(vvirt)": np.full_like(time, VVIRT)}
    for copy, div_delay, ref_delay in (("load", div_load, ref_load),
                                       ("bare", div_bare, ref_bare)):
        data[f"v(ref_in_{copy})"] = square(time, ref_rises, REF / 2, VDD)
        data[f"v(ref_pfd_{copy})"] = square(time, ref_rises + ref_delay, REF / 2, VDD)
        data[f"v(clk_ref_{copy})"] = square(time, ref_rises + 40e-12, REF / 2, VDD)
        data[f"v(div_{copy})"] = square(time, picked + div_delay, RING, VDD)
        data[f"v(clk_div_{copy})"] = square(time, picked + 60e-12, RING, VDD)
    data["i(vmref_load)"] = bumps(time, ref_rises + 30e-12, q_ref)
    data["i(vmdiv_load)"] = bumps(time, picked + 50e-12, q_div)
    return data


def test_known_move():
    result = ports.figures(run(div_load=50.4e-12, div_bare=50e-12,
                               ref_load=30.1e-12, ref_bare=30e-12), VDD, SKIP)
    assert result["div_delay_load_ps"] == pytest.approx(50.4, abs=0.02)
    assert result["ref_delay_bare_ps"] == pytest.approx(30.0, abs=0.02)
    assert result["pfd_zero_move_ps"] == pytest.approx(0.3, abs=0.02)


def test_move_sign_follows_the_loaded_copy():
    early = ports.figures(run(div_load=49e-12, div_bare=50e-12), VDD, SKIP)
    late_ref = ports.figures(run(div_load=50e-12, div_bare=50e-12,
                                 ref_load=32e-12, ref_bare=30e-12), VDD, SKIP)
    assert early["pfd_zero_move_ps"] == pytest.approx(-1.0, abs=0.02)
    assert late_ref["pfd_zero_move_ps"] == pytest.approx(-2.0, abs=0.02)


def test_port_delays():
    result = ports.figures(run(), VDD, SKIP)
    assert result["clk_ref_delay_ps"] == pytest.approx(40.0, abs=0.02)
    assert result["clk_div_delay_ps"] == pytest.approx(60.0, abs=0.02)
    assert result["ring_ghz"] == pytest.approx(2.5, rel=1e-4)


def test_divide_by_eight():
    result = ports.figures(run(), VDD, SKIP)
    assert result["div_falls_load"] == 8
    assert result["div_falls_bare"] == 8
    assert result["clk_div_falls"] == 8


def test_divide_by_four_is_seen():
    assert ports.figures(run(every=4), VDD, SKIP)["div_falls_load"] == 4


@pytest.mark.parametrize("found, worst", [([8, 9], 9), ([9, 8], 9), ([7, 8, 10], 10),
                                          ([10, 8, 7], 10), ([8, 6, 8], 6)])
def test_worst_count_in_either_order(found, worst):
    effects = np.concatenate([[0.0], np.cumsum(found)]) + 0.5
    causes = np.arange(0, effects[-1] + 1)
    assert ports.counts(causes, effects) == worst


def test_charge_and_equivalent():
    result = ports.figures(run(q_ref=2.0e-15, q_div=4.9e-15), VDD, SKIP)
    assert result["clk_ref_charge_fc"] == pytest.approx(2.0, rel=0.02)
    assert result["clk_div_charge_fc"] == pytest.approx(4.9, rel=0.02)
    flop = (4.9 / VDD - 2.0) / 7
    assert result["clk_div_equivalent_ff"] == pytest.approx(4.9 / VDD - flop, rel=0.02)
    assert result["clk_ref_equivalent_ff"] == pytest.approx(2.0 / VDD - flop, rel=0.02)


def test_div_far_from_p0_fall_fails():
    with pytest.raises(WaveError):
        ports.figures(run(div_load=0.3e-9), VDD, SKIP)


def test_stopped_ring_fails():
    data = run()
    data["v(p0)"] = np.zeros_like(data["v(p0)"])
    with pytest.raises(WaveError):
        ports.figures(data, VDD, SKIP)


def test_silent_divider_fails():
    data = run()
    data["v(div_bare)"] = np.zeros_like(data["v(div_bare)"])
    with pytest.raises(WaveError):
        ports.figures(data, VDD, SKIP)


def test_missing_trace_fails():
    data = run()
    del data["v(clk_div_load)"]
    with pytest.raises(WaveError):
        ports.figures(data, VDD, SKIP)


def test_load_without_charge_fails():
    with pytest.raises(WaveError):
        ports.figures(run(q_div=0.0), VDD, SKIP)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(p0)\n0 0.1\n1e-12 nonsense\n")
    assert ports.main([str(path), "--vdd", "0.7", "--skip", "1e-9"]) == 1
