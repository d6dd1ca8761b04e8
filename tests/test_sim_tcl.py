# ==============================================================================
# test_sim_tcl.py  tests of the run helpers and deck pieces
# ==============================================================================

import json
import math
import subprocess
from pathlib import Path

import pytest

from rebec.model import curves
from rebec.model.params import load

SIM = Path(__file__).resolve().parent.parent / "bench" / "sim.tcl"


def tcl(script, folder):
    path = folder / "script.tcl"
    path.write_text(f"source {SIM}\n{script}\n")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_every_transient_step_is_made_finer(tmp_path):
    code, out, _ = tcl('puts [sim::finer ".tran 1.5p 4.5n uic\\n'
                       '* .tran 2p in a comment\\ntran 2.5p 7.4e-9 0 2.5p uic\\n'
                       '.tran 1p 320n 0 4p"]', tmp_path)
    assert code == 0
    assert out.splitlines() == [".tran 1.35p 4.5n uic", "* .tran 2p in a comment",
                                "tran 2.25p 7.4e-9 0 2.25p uic", ".tran 0.9p 320n 0 3.6p"]


@pytest.mark.parametrize("step", ["abc", "p1", ""])
def test_a_step_that_is_no_number_fails(step, tmp_path):
    code, _, err = tcl(f'sim::shorter "{step}"', tmp_path)
    assert code != 0
    assert "not a number" in err


PRESET = SIM.parent / "preset.tcl"


def test_hold_is_released_at_the_given_time(tmp_path):
    code, out, _ = tcl(f"source {PRESET}\nputs [preset::bits 5 1 0 1 2.815e-9]\n"
                       "puts [preset::bits 5 1 0 1]", tmp_path)
    assert code == 0
    lines = [line for line in out.splitlines() if line.startswith("Vhold")]
    assert lines == ["Vhold hold_src 0 pwl(0 0 100p {vdd} 2.815000e-09 {vdd} 2.835000e-09 0)",
                     "Vhold hold_src 0 pwl(0 0 100p 0)"]


def test_replica_rail_starts_where_it_is_told(tmp_path):
    code, out, _ = tcl(f"source {PRESET}\nputs [preset::start xdut. 0.2 0.534]\n"
                       "puts [preset::start xdut. 0.2]", tmp_path)
    assert code == 0
    rails = [word for word in out.split() if word.startswith("v(xdut.vrep)")]
    assert rails == ["v(xdut.vrep)=0.534", "v(xdut.vrep)=0.55"]


def test_supply_and_taps_start_at_the_settled_level(tmp_path):
    code, out, _ = tcl(f"source {PRESET}\nputs [preset::start xdut. 0.2 {{}} 0.534]", tmp_path)
    assert code == 0
    words = out.split()
    assert "v(xdut.vvirt)=0.534" in words
    assert "v(xdut.vrep)=0.534" in words
    assert "v(xdut.p1)=0.534" in words
    assert "v(xdut.xring.b13)=0.534" in words


BLOCKS = SIM.parent / "blocks.tcl"


def rail_file(path, offset):
    lines = ["time v(p0) v(vvirt) v(vrep) v(ref_src) v(vdd)"]
    for index in range(4000):
        time = index * 1e-12
        p0 = 0.267 * (1 + math.sin(2 * math.pi * 2.5e9 * time))
        ref = 0.7 if time > 3e-9 else 0.0
        lines.append(f"{time:.6e} {p0:.6e} 0.534 {0.534 + offset:.6e} {ref} 0.7")
    path.write_text("\n".join(lines) + "\n")


def test_start_rail_keeps_the_worst_magnitude(tmp_path):
    for first, second in ((2e-3, -5e-3), (-5e-3, 2e-3)):
        rail_file(tmp_path / "a.txt", first)
        rail_file(tmp_path / "b.txt", second)
        code, out, err = tcl(f"source {BLOCKS}\nset ::sim::ROOT {SIM.parent.parent}\n"
                             f"blocks::start_rail {tmp_path / 'a.txt'}\n"
                             f"blocks::start_rail {tmp_path / 'b.txt'}\n"
                             "puts worst=$::blocks::start_rail_mv", tmp_path)
        assert code == 0, err
        worst = float(out.split("worst=")[1])
        assert worst == pytest.approx(5.0, abs=1e-3)


def test_start_rail_without_the_rail_columns_fails(tmp_path):
    (tmp_path / "a.txt").write_text("time v(p0)\n0 0\n1e-9 0\n")
    code, _, err = tcl(f"source {BLOCKS}\nset ::sim::ROOT {SIM.parent.parent}\n"
                       f"blocks::start_rail {tmp_path / 'a.txt'}", tmp_path)
    assert code != 0


def test_rail_nodes_are_read_from_the_operating_point(tmp_path):
    log = ("n.xreprail.ntail_b#t = 3.576117e-02\\nvrep = 5.659100e-01\\n"
           "xreprail.diode = 4.665376e-01\\nxreprail.gate = 4.710098e-01\\n"
           "xpulser.r1 = 5.659087e-01\\n")
    code, out, err = tcl(f'source {PRESET}\nputs [preset::rail_nodes "{log}"]', tmp_path)
    assert code == 0, err
    assert out.split() == ["xreprail.diode", "4.665376e-01", "xreprail.gate", "4.710098e-01",
                           "xpulser.r1", "5.659087e-01"]


@pytest.mark.parametrize("log", ["vrep = 5.659100e-01", "xreprail.gate = nan(ind)"])
def test_rail_operating_point_without_readable_nodes_fails(log, tmp_path):
    code, _, err = tcl(f'source {PRESET}\npreset::rail_nodes "{log}"', tmp_path)
    assert code != 0
    assert "replica rail operating point" in err


def test_band_levels_follow_the_code(tmp_path):
    code, out, _ = tcl(f"source {PRESET}\nputs [preset::levels 5]", tmp_path)
    assert code == 0
    assert out.splitlines() == ["Vband0 band0 0 {vdd}", "Vband1 band1 0 0",
                                "Vband2 band2 0 {vdd}", "Vband3 band3 0 0"]


def test_open_replica_plates_start_at_their_stage_node(tmp_path):
    nodes = ("xpulser.r1 0.566 xpulser.r2 0.0 xpulser.rb10 0.0 xpulser.rb11 0.0 "
             "xpulser.rb21 0.0 xreprail.gate 0.471")
    code, out, err = tcl(f"source {PRESET}\ndict set ::preset::rails 0.566000_5 {{{nodes}}}\n"
                         "puts [preset::rail_start xdut. 0.566 5]", tmp_path)
    assert code == 0, err
    words = out.split()
    # band 5 closes bits 0 and 2, so bit 1's plates are open
    assert "v(xdut.xpulser.rb10)=0.0" in words
    assert "v(xdut.xpulser.rb11)=0.566" in words
    assert "v(xdut.xpulser.rb21)=0.0" in words
    assert "v(xdut.xreprail.gate)=0.471" in words


PUMP = SIM.parent / "pump.tcl"


def test_pump_edges_are_held_high_for_half_the_given_period(tmp_path):
    code, out, err = tcl(f"source {PUMP}\nputs [pump::edges 1e-9 0.7 4e-9]\n"
                         "puts [pump::edges 1e-9 0.7]", tmp_path)
    assert code == 0, err
    assert out.splitlines() == [
        "pwl(0 0 9.875000e-10 0 1.012500e-09 0.7 2.987500e-09 0.7 3.012500e-09 0)",
        "pwl(0 0 9.875000e-10 0 1.012500e-09 0.7 2.587500e-09 0.7 2.612500e-09 0)"]


# ------------------------------------------------------------------------------
# Model parameter file
# ------------------------------------------------------------------------------

def correction_table(path, lock_ps, beta):
    rows = [f"{x:.3f} {-beta * (x - lock_ps):.3f} 0 0" for x in (-15.0, -5.0, 5.0, 15.0)]
    path.write_text("error_ps shift_ps error_share shift_share\n" + "\n".join(rows) + "\n")
    return path


def write_params(tmp_path, extra):
    tables = {name: correction_table(tmp_path / f"{name}.txt", lock, beta)
              for name, lock, beta in (("nominal", 0.5, 0.28), ("low", 1.5, 0.25),
                                       ("high", -1.0, 0.31))}
    injection = " ".join(f"{name} {path}" for name, path in tables.items()
                         if name == "nominal" or "tables" in extra)
    fields = ("bands {5 {{0.2 0.3 0.4} {2.7e9 2.5e9 2.3e9}}} window {0.15 0.47} "
              f"injection {{{injection}}} "
              "currents {icp_up_low_ua 20 icp_dn_low_ua 21 icp_up_high_ua 480 icp_dn_high_ua 470} "
              "park {park_level_v 0.3 park_ns 45} "
              "filter {r1 2000 c1 5e-11 c2 2e-12 r_bypass 300} "
              "zero_low_ps 1.0 zero_high_ps 2.0 offset_ps 0.75 kick_rise_ps 0.1 kick_fall_ps 0 "
              + extra.get("offsets", ""))
    path = tmp_path / "params.json"
    code, _, err = tcl(f"source {BLOCKS}\nblocks::write_params {path} [dict create {fields}]",
                       tmp_path)
    return code, err, path


@pytest.mark.parametrize("offsets", [(2.25, -1.5), (-1.5, 2.25)])
def test_params_carry_each_range_end_curve_and_offset(tmp_path, offsets):
    code, err, path = write_params(tmp_path, {"tables": True, "offsets":
                                              "offset_low_ps %g offset_high_ps %g" % offsets})
    assert code == 0, err
    params = load(path)
    assert (params.offset_low, params.offset_high) == pytest.approx(
        (offsets[0] * 1e-12, offsets[1] * 1e-12), rel=1e-9, abs=0)
    assert params.offset == pytest.approx(0.75e-12, rel=1e-9, abs=0)
    for name, lock, beta in (("nominal", 0.5, 0.28), ("low", 1.5, 0.25), ("high", -1.0, 0.31)):
        assert curves.correction(params, name) == pytest.approx((lock * 1e-12, beta), rel=1e-3)


def test_params_without_range_ends_take_the_nominal_ones(tmp_path):
    code, err, path = write_params(tmp_path, {})
    assert code == 0, err
    params = load(path)
    assert params.offset_low == params.offset_high == params.offset
    for name in ("low", "high"):
        assert curves.correction(params, name) == pytest.approx((0.5e-12, 0.28), rel=1e-3)


def test_params_with_a_garbled_range_end_fail(tmp_path):
    code, err, path = write_params(tmp_path, {"tables": True, "offsets": "offset_low_ps none"})
    assert code != 0
    assert not path.exists()


@pytest.mark.parametrize("frequency, fall", [(2.0e9, 5), (2.5e9, 5), (2.6667e9, 6), (5.0e9, 10)])
def test_pulses_fall_no_earlier_than_the_sixth_fall_at_2_5_ghz(tmp_path, frequency, fall):
    code, out, err = tcl(f"source {BLOCKS}\nputs [blocks::pulsed_fall {frequency}]", tmp_path)
    assert code == 0, err
    assert int(out) == fall


def params_script(path, extra=""):
    fields = ("bands {4 {{0.25 0.37} {2.4e9 2.6e9}}} window {0.15 0.47} "
              "currents {icp_up_low_ua 10 icp_dn_low_ua 10 icp_up_high_ua 40 icp_dn_high_ua 40} "
              "park {park_level_v 0.3 park_ns 20} "
              "filter {r1 4700 c1 50e-12 c2 2e-12 r_bypass 10} "
              f"zero_low_ps 1 zero_high_ps 1 offset_ps 0.5 kick_rise_ps 0.1 kick_fall_ps 0 {extra}")
    return f"source {BLOCKS}\nblocks::write_params {path} [dict create {fields}]"


@pytest.mark.parametrize("extra, rate", [("", 312.5e6), ("f_ref 250e6", 250e6),
                                         ("f_ref 333.33e6", 333.33e6)])
def test_model_parameters_carry_the_reference_rate(extra, rate, tmp_path):
    path = tmp_path / "params.json"
    code, _, err = tcl(params_script(path, extra), tmp_path)
    assert code == 0, err
    assert json.loads(path.read_text())["f_ref"] == pytest.approx(rate, rel=1e-9)


def test_model_parameters_without_a_field_fail(tmp_path):
    script = params_script(tmp_path / "params.json").replace("offset_ps 0.5 ", "")
    code, _, err = tcl(script, tmp_path)
    assert code != 0
    assert "offset_ps" in err
