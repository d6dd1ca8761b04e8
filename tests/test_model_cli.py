# ==============================================================================
# test_model_cli.py  tests of the model's command line
# ==============================================================================

import json
import math
from pathlib import Path

import pytest

from rebec.model import __main__ as cli
from rebec.model import spur, transfer
from rebec.model.params import load

EXAMPLE = Path(__file__).parent / "cases" / "model_tt.json"

FIGURES = ["band", "vctrl_v", "kvco_ghz_per_v", "kvco_low_ghz_per_v", "kvco_high_ghz_per_v",
           "beta", "lock_ps", "icp_low_ua", "icp_high_ua", "icp_low_at_low_end_ua",
           "icp_high_at_low_end_ua", "icp_low_at_high_end_ua", "icp_high_at_high_end_ua",
           "pm_on_deg", "pm_off_deg",
           "bw_on_mhz_min", "bw_on_mhz_max", "bw_off_mhz", "bw_on_ct_mhz", "bw_off_ct_mhz",
           "pm_off_ct_deg", "tau_on_ns", "park_ns", "residual_ps", "steady_error_ps",
           "steady_error_low_ps", "steady_error_high_ps", "settle_ns"]
SPUR = ["ref_spur_est_dbc", "ref_spur_drift_dbc", "ref_spur_edge_dbc"]
EARLY_EDGE = [-4.0, -0.6] + [0.0] * 22


def run(capsys, *argv):
    assert cli.main([str(arg) for arg in argv]) == 0
    lines = []
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        lines.append((name, float(value)))
    return lines


def figures(capsys, path, *options):
    lines = run(capsys, "figures", path, *options)
    assert [name for name, _ in lines] == FIGURES
    return dict(lines)


def mirrored(tmp_path):
    """The example with the band's curvature turned over, so that the larger
    |Kvco| sits at the other end of the window."""
    data = json.loads(EXAMPLE.read_text())
    for band, scale in (("6", 1.045), ("7", 1.0), ("8", 1 / 1.045)):
        table = data["tuning"]["bands"][band]
        tangent = [scale * (2.5e9 - 1.76e9 * (v - 0.30)) for v in table["vctrl"]]
        table["freq"] = [2 * line - f for line, f in zip(tangent, table["freq"])]
    path = tmp_path / "mirrored.json"
    path.write_text(json.dumps(data))
    return path


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_figures_of_the_example(capsys):
    value = figures(capsys, EXAMPLE)
    assert value["band"] == 7
    assert value["kvco_ghz_per_v"] == pytest.approx(-1.76, abs=0.01)
    assert value["kvco_low_ghz_per_v"] < value["kvco_high_ghz_per_v"] < 0
    assert value["beta"] == pytest.approx(0.29, abs=0.005)
    assert value["icp_high_ua"] == pytest.approx(478)
    assert value["bw_on_mhz_min"] < value["bw_on_mhz_max"]
    assert value["bw_off_mhz"] == pytest.approx(value["bw_off_ct_mhz"], rel=0.05)
    assert value["pm_off_deg"] > 55 and value["pm_on_deg"] > 55
    assert value["residual_ps"] < 6.6
    assert value["park_ns"] == pytest.approx(45)


def with_edges(tmp_path, *ends):
    data = json.loads(EXAMPLE.read_text())
    data["edge_displacement_ps"] = EARLY_EDGE
    for end in ends:
        data[f"edge_displacement_{end}_ps"] = [-value for value in EARLY_EDGE]
    path = tmp_path / "edges.json"
    path.write_text(json.dumps(data))
    return path


def test_spur_needs_the_edge_displacement(capsys, tmp_path):
    names = [name for name, _ in run(capsys, "figures", with_edges(tmp_path))]
    at = FIGURES.index("park_ns") + 1
    assert names == FIGURES[:at] + SPUR + FIGURES[at:]
    names = [name for name, _ in run(capsys, "figures", with_edges(tmp_path, "high"))]
    assert names == FIGURES[:at] + SPUR + [name.replace("_dbc", "_high_dbc") for name in SPUR] \
        + FIGURES[at:]


def test_spur_of_the_example_and_its_terms(capsys, tmp_path):
    params = load(EXAMPLE)
    beta = figures(capsys, EXAMPLE)["beta"]
    value = dict(run(capsys, "spur", with_edges(tmp_path, "low", "high")))
    assert sorted(value) == sorted(SPUR + [name.replace("_dbc", f"_{end}_dbc")
                                           for name in SPUR for end in ("low", "high")])
    assert value["ref_spur_drift_dbc"] == pytest.approx(
        spur.estimate(beta, params.offset, params.kick_rise, params.kick_fall, 312.5e6),
        abs=0.05)
    assert value["ref_spur_edge_dbc"] == pytest.approx(
        spur.spur_dbc([1e-12 * shift for shift in EARLY_EDGE], 312.5e6))
    assert value["ref_spur_edge_low_dbc"] == pytest.approx(
        value["ref_spur_edge_dbc"] - 20 * math.log10(312.5 / 250), abs=0.01)
    assert max(value["ref_spur_drift_dbc"], value["ref_spur_edge_dbc"]) \
        < value["ref_spur_est_dbc"] < -30


def test_spur_without_any_displacement_fails(capsys):
    assert cli.main(["spur", str(EXAMPLE)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("offset", [-5.0, 5.0])
def test_steady_error_takes_the_offset_with_the_opposite_sign(capsys, tmp_path, offset):
    # zero charge needs x (1 - beta) = -offset
    data = json.loads(EXAMPLE.read_text())
    data["offset_ps"] = offset
    path = tmp_path / "offset.json"
    path.write_text(json.dumps(data))
    value = figures(capsys, path)
    assert value["steady_error_ps"] == pytest.approx(-offset / (1 - value["beta"]), rel=0.1)
    assert value["residual_ps"] == pytest.approx(abs(value["steady_error_ps"]), rel=0.05)


def test_worst_window_end_is_picked_whichever_end_it_is(capsys, tmp_path):
    plain = figures(capsys, EXAMPLE)
    turned = figures(capsys, mirrored(tmp_path))
    assert turned["kvco_low_ghz_per_v"] == pytest.approx(plain["kvco_high_ghz_per_v"], abs=0.01)
    assert turned["kvco_high_ghz_per_v"] == pytest.approx(plain["kvco_low_ghz_per_v"], abs=0.01)
    params = load(EXAMPLE)
    margins = [transfer.margin(params, k * 1e9, plain["beta"], False, False)[1]
               for k in (plain["kvco_low_ghz_per_v"], plain["kvco_high_ghz_per_v"])]
    assert abs(margins[0] - margins[1]) > 1
    for value in (plain, turned):
        assert value["pm_off_deg"] == pytest.approx(min(margins), abs=0.05)


# Pump currents against vctrl, as the pump bench writes them: the example's
# currents times a scale at each level.
def pump_table(tmp_path, scales, volts=(0.14, 0.30, 0.46), order=1):
    data = json.loads(EXAMPLE.read_text())["pump"]
    lines = []
    for level, volt, scale in zip(("bottom", "middle", "top"), volts, scales):
        for gain in ("low", "high"):
            lines.append(f"{level} {volt} {gain} {scale * data[f'i_up_{gain}']:.6e} "
                         f"{scale * data[f'i_dn_{gain}']:.6e}")
    path = tmp_path / "pump_currents.txt"
    path.write_text("\n".join(lines[::order]) + "\n")
    return path


def test_constant_pump_table_changes_nothing(capsys, tmp_path):
    plain = figures(capsys, EXAMPLE)
    table = figures(capsys, EXAMPLE, "--pump", pump_table(tmp_path, (1, 1, 1)))
    for name in ("pm_on_deg", "pm_off_deg", "bw_on_mhz_min", "bw_on_mhz_max", "icp_high_ua"):
        assert table[name] == pytest.approx(plain[name], rel=1e-6)


def test_each_window_end_takes_its_own_current(capsys, tmp_path):
    plain = figures(capsys, EXAMPLE)
    ratio = plain["kvco_high_ghz_per_v"] / plain["kvco_low_ghz_per_v"]
    assert abs(ratio - 1) > 0.2
    value = figures(capsys, EXAMPLE, "--pump", pump_table(tmp_path, (ratio, 1, 1)))
    assert value["icp_high_at_low_end_ua"] == pytest.approx(ratio * 478, rel=1e-4)
    assert value["icp_high_at_high_end_ua"] == pytest.approx(478, rel=1e-4)
    assert value["bw_on_mhz_min"] == pytest.approx(value["bw_on_mhz_max"], rel=0.03)
    assert plain["bw_on_mhz_max"] / plain["bw_on_mhz_min"] > 1.2


@pytest.mark.parametrize("order", [1, -1])
def test_half_the_current_halves_the_bandwidth(capsys, tmp_path, order):
    plain = figures(capsys, EXAMPLE)
    value = figures(capsys, EXAMPLE, "--pump", pump_table(tmp_path, (0.5, 0.5, 0.5), order=order))
    assert value["icp_low_ua"] == pytest.approx(0.5 * plain["icp_low_ua"], rel=1e-4)
    for name in ("bw_on_mhz_min", "bw_on_mhz_max"):
        assert value[name] == pytest.approx(0.5 * plain[name], rel=0.1)


def test_current_between_levels_is_interpolated(capsys, tmp_path):
    value = figures(capsys, EXAMPLE, "--pump",
                    pump_table(tmp_path, (3, 1, 1), volts=(0.12, 0.16, 0.46)))
    assert value["icp_high_at_low_end_ua"] == pytest.approx(2 * 478, rel=1e-4)


@pytest.mark.parametrize("volts", [(0.20, 0.30, 0.46), (0.14, 0.30, 0.40)])
def test_window_end_far_outside_the_levels_fails(capsys, tmp_path, volts):
    path = pump_table(tmp_path, (1, 1, 1), volts=volts)
    assert cli.main(["figures", str(EXAMPLE), "--pump", str(path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", ["", "bottom 0.14 low 2e-5\n",
                                  "bottom 0.14 low 2e-5 2e-5\nmiddle 0.3 low 2e-5 2e-5\n",
                                  "bottom 0.14 low 2e-5 2e-5\nbottom 0.14 high 4e-4 -4e-4\n",
                                  "bottom 0.14 low 2e-5 2e-5\nbottom 0.14 high 4e-4 4e-4\n"
                                  "middle 0.3 low 2e-5 2e-5\nmiddle 0.3 high 4e-4 4e-4\n"
                                  "middle 0.3 low 3e-5 3e-5\n"])
def test_garbled_pump_table_fails(capsys, tmp_path, text):
    path = tmp_path / "pump_currents.txt"
    path.write_text(text)
    assert cli.main(["figures", str(EXAMPLE), "--pump", str(path)]) == 1
    assert capsys.readouterr().out == ""
    assert cli.main(["figures", str(EXAMPLE), "--pump", str(tmp_path / "absent.txt")]) == 1


def line_curve(beta, lock_ps):
    error = [5.0 * step for step in range(-6, 7)]
    return {"error_ps": error, "shift_ps": [-beta * (x - lock_ps) for x in error]}


# Each range end with its own straight curve and offset, no kicks and no
# edge displacement: the spur is a sawtooth of beta / (1 - beta) times the
# offset, 20 log10(d / T_out) less 0.11 dB for the fitted grid, and the
# steady error is -offset / (1 - beta).
@pytest.mark.parametrize("ends", [((0.2, 3.0), (0.35, -2.0)), ((0.35, -2.0), (0.2, 3.0))])
def test_range_end_spurs_take_their_own_curve_and_offset(capsys, tmp_path, ends):
    data = json.loads(EXAMPLE.read_text())
    data["kicks"] = {"rise_ps": 0.0, "fall_ps": 0.0}
    for name, (beta, offset) in zip(("low", "high"), ends):
        data["injection"][name] = line_curve(beta, 1.5)
        data[f"offset_{name}_ps"] = offset
        data[f"edge_displacement_{name}_ps"] = [0.0] * 24
    path = tmp_path / "ends.json"
    path.write_text(json.dumps(data))
    value = dict(run(capsys, "figures", path))
    for name, (beta, offset), f_out in zip(("low", "high"), ends, (6e9, 8e9)):
        drift = beta / (1 - beta) * abs(offset) * 1e-12
        assert value[f"ref_spur_est_{name}_dbc"] == pytest.approx(
            20 * math.log10(drift * f_out) - 0.11, abs=0.1)
        assert value[f"steady_error_{name}_ps"] == pytest.approx(-offset / (1 - beta), rel=0.02)


def test_band_can_be_chosen(capsys):
    lines = dict(run(capsys, "figures", EXAMPLE, "--band", 6))
    assert lines["band"] == 6
    assert lines["vctrl_v"] > 0.33


# ------------------------------------------------------------------------------
# step, simulate, behavioural
# ------------------------------------------------------------------------------

def test_step_prints_one_line_a_cycle(capsys):
    lines = run(capsys, "step", EXAMPLE, "--x0", -2.8e-12, "--v0", 0.3, "--vc0", 0.3,
                "--step", 20e-12, "--cycles", 30)
    assert [name for name, _ in lines] == ["step_phase_ps"] * 30
    values = [value for _, value in lines]
    assert 0 < values[0] < 20
    assert values[-1] == pytest.approx(20, abs=1)


def test_gain_off_step_is_slower(capsys):
    common = ["--x0", -2.8e-12, "--v0", 0.3, "--vc0", 0.3, "--step", 20e-12, "--cycles", 10]
    fast = [value for _, value in run(capsys, "step", EXAMPLE, *common)]
    slow = [value for _, value in run(capsys, "step", EXAMPLE, *common, "--gain-off")]
    assert fast != slow


def test_simulate_prints_three_lines_a_cycle(capsys):
    lines = run(capsys, "simulate", EXAMPLE, "--x0", 50e-12, "--v0", 0.3, "--vc0", 0.3,
                "--cycles", 4, "--inj-off")
    assert [name for name, _ in lines] == ["x_ps", "vctrl_v", "phase_ps"] * 4
    assert lines[0][1] == pytest.approx(50)


def test_behavioural_ring_is_the_tangent(capsys):
    value = dict(run(capsys, "behavioural", EXAMPLE))
    assert value["ftop"] == pytest.approx(2.5e9, rel=1e-4)
    assert value["bandstep"] == 0
    assert value["kvco"] == pytest.approx(-1.76e9, rel=1e-3)
    assert value["vcenter"] == pytest.approx(0.30, abs=1e-4)
    assert value["beta"] == pytest.approx(0.29, abs=0.005)


def test_unknown_band_fails(capsys):
    assert cli.main(["figures", str(EXAMPLE), "--band", "12"]) == 1
    assert capsys.readouterr().out == ""


def test_step_takes_the_pump_current_at_its_start(capsys, tmp_path):
    common = ["--x0", -2.8e-12, "--vc0", 0.3, "--step", 20e-12, "--cycles", 6]
    plain = [value for _, value in run(capsys, "step", EXAMPLE, "--v0", 0.3, *common)]
    same = [value for _, value in run(capsys, "step", EXAMPLE, "--v0", 0.3, *common,
                                      "--pump", pump_table(tmp_path, (1, 1, 1)))]
    table = pump_table(tmp_path, (1, 1, 3), volts=(0.14, 0.30, 0.46))
    upper = [value for _, value in run(capsys, "step", EXAMPLE, "--v0", 0.3, *common,
                                       "--pump", table)]
    assert same == pytest.approx(plain)
    assert upper == pytest.approx(plain)

    # twice the current halfway up to the tripled level
    middle = ["--x0", -2.8e-12, "--v0", 0.38, "--vc0", 0.38, "--step", 20e-12, "--cycles", 6]
    alone = [value for _, value in run(capsys, "step", EXAMPLE, *middle)]
    doubled = [value for _, value in run(capsys, "step", EXAMPLE, *middle, "--pump", table)]
    assert doubled != pytest.approx(alone, abs=0.05)


def test_behavioural_prints_the_current_at_the_operating_point(capsys, tmp_path):
    value = dict(run(capsys, "behavioural", EXAMPLE, "--pump",
                     pump_table(tmp_path, (2, 2, 2))))
    plain = dict(run(capsys, "behavioural", EXAMPLE))
    assert value["icp_high"] == pytest.approx(2 * plain["icp_high"], rel=1e-6)
    assert value["icp_low"] == pytest.approx(2 * plain["icp_low"], rel=1e-6)
