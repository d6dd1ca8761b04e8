# ==============================================================================
# test_noise_tcl.py  deck pieces of the noise bench
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"

CIRCUIT = r"""
.subckt inv a y vdd vss
Nmp y a vdd vdd pmos_lvt nfin=2
Nmn y a vss vss nmos_lvt nfin=2
.ends inv
.param width=2
Vdd vdd 0 {vdd}
Vss vss 0 0
Xinv a y vdd vss inv
Cload y vss 1f
+ m=1
.ic v(a)=0 v(y)=0.7
.ic v(xinv.q)=0.1
"""


def tcl(script, folder):
    path = folder / "script.tcl"
    path.write_text(f"source {BENCH / 'sim.tcl'}\nsource {BENCH / 'noise.tcl'}\n"
                    f"set circuit {{{CIRCUIT}}}\n{script}\n")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_circuit_splits_into_library_body_and_start(tmp_path):
    code, out, err = tcl("set parts [noise::parts $circuit]\n"
                         "puts [dict get $parts start]\nputs ---\n"
                         "puts [dict get $parts library]\nputs ---\nputs [dict get $parts body]",
                         tmp_path)
    assert code == 0, err
    start, library, body = out.split("---\n")
    assert start.split() == ["a", "0", "y", "0.7", "xinv.q", "0.1"]
    assert ".subckt inv" in library and ".param width=2" in library and ".ends inv" in library
    assert "Xinv" in body and "+ m=1" in body and "Nmp" not in body and ".ic" not in body


def test_copies_take_their_own_start(tmp_path):
    code, out, err = tcl("puts [noise::copies [noise::parts $circuit] {quiet p0}]", tmp_path)
    assert code == 0, err
    assert "Xquiet noise_copy" in out and "Xp0 noise_copy" in out
    assert ".ic v(xquiet.a)=0 v(xquiet.y)=0.7 v(xquiet.xinv.q)=0.1" in out
    assert ".ic v(xp0.a)=0 v(xp0.y)=0.7 v(xp0.xinv.q)=0.1" in out


def test_analysis_in_the_circuit_is_refused(tmp_path):
    code, _, err = tcl('noise::parts "$circuit\n.tran 1p 1n"', tmp_path)
    assert code != 0
    assert ".tran" in err


def test_sources_to_ground_are_fixed_and_floating_ones_refused(tmp_path):
    code, out, err = tcl("puts [noise::fixed [dict get [noise::parts $circuit] body]]", tmp_path)
    assert code == 0, err
    assert out.split() == ["vdd", "vss"]
    code, _, err = tcl('noise::fixed "Vx a b 0"', tmp_path)
    assert code != 0
    assert "tie it to ground" in err


def test_kick_is_a_centred_triangle_of_the_charge(tmp_path):
    code, out, err = tcl("puts [noise::kick_source p0 p0 {1e-9 2e-9} 5e-15]", tmp_path)
    assert code == 0, err
    head, points = out.strip().split(" pwl(")
    assert head == "Ikick_p0 0 xp0.p0"
    values = [float(word) for word in points.rstrip(")").split()]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs[0] == (0, 0)
    first = pairs[1:4]
    assert [time for time, _ in first] == pytest.approx([0.999e-9, 1e-9, 1.001e-9])
    # area of the triangle: peak times half the base
    assert first[1][1] * 1e-12 == pytest.approx(5e-15)
    assert pairs[4][0] == pytest.approx(1.999e-9)


def test_bias_table_with_a_short_row_fails(tmp_path):
    table = tmp_path / "bias.txt"
    table.write_text("time p0 vvirt\n1e-9 0.1 0.55\n1.1e-9 0.2\n")
    code, _, err = tcl(f"noise::read_bias {table}", tmp_path)
    assert code != 0
    assert "row of 2 values" in err


def test_hold_run_holds_every_node_and_sweeps_the_device_shares(tmp_path):
    table = tmp_path / "bias.txt"
    table.write_text("time a y xinv.q\n1e-9 0.1 0.6 0.2\n1.1e-9 0.3 0.5 0.25\n")
    script = (f"set ::env(SIGNOFF_DIR) {tmp_path}\n"
              "proc noise::deck {name title text control} {puts $text; puts $control; return {}}\n"
              "proc noise::check_held {args} {}\n"
              f"noise::hold_run hold $circuit {table} {{y xinv.q}} {{xinv.nmn}}")
    code, out, err = tcl(script, tmp_path)
    assert code == 0, err
    assert "Vhold0 xquiet.a 0 dc 0.1" in out and "Vhold2 xquiet.xinv.q 0 dc 0.2" in out
    assert "Hsense0 sense0 0 Vhold1 1" in out and "Hsense1 sense1 0 Vhold2 1" in out
    assert out.count("alter Vhold1 dc = ") == 2 and "alter Vhold0 dc = 0.3" in out
    assert out.count("noise v(sense1) Vnoise_in dec 10 1e3 1e10 1\n") == 2
    assert "wrdata hold_xinv.q_devices.txt onoise_n.xquiet.xinv.nmn" in out
    assert ".ic" not in out
