# ==============================================================================
# test_spurs.py  tests of the output spur measurement
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from rebec import spurs

CASES = Path(__file__).parent / "cases" / "spurs"

T_REF  = 3.2e-9
T_RING = T_REF / 8
LEAD   = 0.2e-9
STOP   = LEAD + 2 * T_REF


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def trapezoid(time, edges, directions, rise, swing):
    """Linear edges of `rise` centred on each time, starting low before a rise."""
    value = np.full(time.shape, 0.0 if directions[0] > 0 else swing)
    for edge, direction in zip(edges, directions):
        value += direction * swing * np.clip((time - edge + rise / 2) / rise, 0, 1)
    return value


def tap_edges(tap, offsets, stretch=0.0):
    """Rises and falls of one tap from before 0 to past STOP."""
    ideal = dict(spurs.TAPS)[tap]
    edges, directions = [], []
    for cycle in range(-2, int(STOP / T_RING) + 3):
        for name, share, direction in (("rise", 0.0, 1), ("fall", 0.5, -1)):
            at = (cycle + ideal + share) * T_RING + offsets.get((tap, name), 0.0)
            edges.append(at * (1 + stretch))
            directions.append(direction)
    order = np.argsort(edges)
    return np.array(edges)[order], np.array(directions)[order]


def run(offsets=None, stretch=0.0, step=0.5e-12, delay=30e-12):
    """Taps with the given edge offsets, and clk_out falling on each tap rise
    and rising on each tap fall, `delay` later."""
    offsets = offsets or {}
    time = np.arange(0.0, STOP + step / 2, step)
    data = {"time": time}
    out_edges, out_directions = [], []
    for tap, _ in spurs.TAPS:
        edges, directions = tap_edges(tap, offsets, stretch)
        data[f"v({tap})"] = trapezoid(time, edges, directions, 50e-12, 0.55)
        out_edges.extend(edges + delay)
        out_directions.extend(-directions)
    order = np.argsort(out_edges)
    out_edges = np.array(out_edges)[order]
    out_directions = np.array(out_directions)[order]
    data["v(clk_out)"] = trapezoid(time, out_edges, out_directions, 20e-12, 0.7)
    return data, out_edges, out_directions


def analytic_dbc(edges, directions, frequency, carrier, rise=20e-12):
    """Line against carrier from the edge sum of a trapezoid wave over one
    ring period: each edge's ramp gives sinc(f rise) / f."""
    inside = (edges >= LEAD) & (edges < LEAD + T_RING)
    edges, directions = edges[inside], directions[inside]

    def line(f):
        total = np.sum(directions * np.exp(-2j * np.pi * f * edges))
        return abs(total) * abs(np.sinc(f * rise)) / f

    return 20 * np.log10(line(frequency) / line(carrier))


def write(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")
    return path


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [1e-12, -2e-12, 4e-12])
def test_one_edge_in_three_gives_analytic_spur(shift):
    data, edges, directions = run({("p2", "rise"): shift})
    low, high = spurs.spurs_dbc(data["time"], data["v(clk_out)"], STOP, T_REF)
    carrier = 3 / T_RING
    assert low == pytest.approx(analytic_dbc(edges, directions, carrier / 3, carrier), abs=0.5)
    assert high == pytest.approx(analytic_dbc(edges, directions, 2 * carrier / 3, carrier), abs=0.5)


def test_spur_rule_of_thumb_and_doubling():
    data, _, _ = run({("p0", "fall"): 1e-12})
    low_one, _ = spurs.spurs_dbc(data["time"], data["v(clk_out)"], STOP, T_REF)
    data, _, _ = run({("p0", "fall"): 2e-12})
    low_two, _ = spurs.spurs_dbc(data["time"], data["v(clk_out)"], STOP, T_REF)

    # one output edge in three moved by dt: pi dt / T_ring of the carrier
    assert low_one == pytest.approx(20 * np.log10(np.pi * 1e-12 / T_RING), abs=0.5)
    assert low_two - low_one == pytest.approx(6.02, abs=0.2)


def test_no_skew_has_no_spur():
    data, _, _ = run()
    low, high = spurs.spurs_dbc(data["time"], data["v(clk_out)"], STOP, T_REF)
    assert low < -80
    assert high < -80


def test_wrong_carrier_fails():
    data, _, _ = run(stretch=0.2)
    with pytest.raises(spurs.SpurError):
        spurs.spurs_dbc(data["time"], data["v(clk_out)"], STOP, T_REF)


def test_window_outside_run_fails():
    data, _, _ = run()
    with pytest.raises(spurs.SpurError):
        spurs.spurs_dbc(data["time"], data["v(clk_out)"], STOP + T_REF, T_REF)


# ------------------------------------------------------------------------------
# Tap offsets
# ------------------------------------------------------------------------------

def test_known_offsets_by_tap_and_edge():
    data, _, _ = run({("p2", "fall"): 3e-12, ("p1", "rise"): -2e-12})
    offsets, _ = spurs.tap_offsets(data, STOP - T_REF, STOP, T_RING)
    mean = (3 - 2) / 6
    expected = {("p2", "fall"): 3 - mean, ("p1", "rise"): -2 - mean}
    for key, value in offsets.items():
        assert value * 1e12 == pytest.approx(expected.get(key, -mean), abs=0.05), key


def test_measure_reports_every_figure():
    data, _, _ = run({("p0", "rise"): 1.5e-12})
    result = spurs.measure(data, T_REF)
    assert result["offset_p0_rise_ps"] == pytest.approx(1.5 - 1.5 / 6, abs=0.05)
    assert result["offset_p0_fall_ps"] == pytest.approx(-1.5 / 6, abs=0.05)
    assert result["spur_third_dbc"] == max(result["spur_third_low_dbc"],
                                           result["spur_third_high_dbc"])
    assert abs(result["settle_spur_db"]) < 0.05
    assert result["settle_offset_ps"] < 0.05
    assert abs(result["settle_drift_ps"]) < 0.05


@pytest.mark.parametrize("stretch", [1.5e-12 / T_REF, -1.0e-12 / T_REF])
def test_drift_of_a_slow_or_fast_ring(stretch):
    data, _, _ = run(stretch=stretch)
    result = spurs.measure(data, T_REF)
    assert result["settle_drift_ps"] == pytest.approx(stretch * T_REF * 1e12, abs=0.05)


@pytest.mark.parametrize("stretch", [0.0, 2e-3, -1e-3])
def test_free_period_known(stretch):
    data, _, _ = run(stretch=stretch)
    period = spurs.ring_period(data, LEAD)
    assert period == pytest.approx(T_RING * (1 + stretch), abs=0.01e-12)


def test_free_period_too_short_fails():
    data, _, _ = run()
    with pytest.raises(spurs.SpurError):
        spurs.ring_period(data, STOP - 1.5 * T_RING)


def test_period_command(tmp_path, capsys):
    data, _, _ = run(stretch=1e-3)
    path = write(tmp_path / "run.txt", {"time": data["time"], "v(p0)": data["v(p0)"]})
    assert spurs.main(["period", "--start", str(LEAD), str(path)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("ring_period_ps = ")
    assert float(printed.split(" = ")[1]) == pytest.approx(400.4, abs=0.01)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_measure_command(tmp_path, capsys):
    data, _, _ = run({("p1", "fall"): 2e-12})
    path = write(tmp_path / "run.txt", data)
    assert spurs.main(["measure", "--reference-period", str(T_REF), str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_p1_fall_ps"]) == pytest.approx(2 - 2 / 6, abs=0.05)
    assert float(printed["spur_third_dbc"]) == pytest.approx(
        20 * np.log10(np.pi * 2e-12 / T_RING), abs=0.5)


def test_one_period_leaves_out_settling(tmp_path, capsys):
    data, _, _ = run({("p1", "fall"): 2e-12})
    path = write(tmp_path / "run.txt", data)
    assert spurs.main(["measure", "--periods", "1", "--reference-period", str(T_REF),
                       str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spur_third_dbc"]) == pytest.approx(
        20 * np.log10(np.pi * 2e-12 / T_RING), abs=0.5)
    assert "settle_spur_db" not in printed
    assert spurs.main(["measure", "--periods", "3", "--reference-period", str(T_REF),
                       str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert spurs.main(["measure", "--reference-period", str(T_REF),
                       str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails():
    assert spurs.main(["measure", "--reference-period", str(T_REF),
                       str(CASES / "garbled.txt")]) == 1


def test_missing_tap_fails(tmp_path):
    data, _, _ = run()
    del data["v(p1)"]
    path = write(tmp_path / "run.txt", data)
    assert spurs.main(["measure", "--reference-period", str(T_REF), str(path)]) == 1


def test_short_run_fails(tmp_path):
    data, _, _ = run()
    short = {name: values[values.size // 2:] for name, values in data.items()}
    path = write(tmp_path / "run.txt", short)
    assert spurs.main(["measure", "--reference-period", str(T_REF), str(path)]) == 1
