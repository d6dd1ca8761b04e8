# ==============================================================================
# test_offset.py  tests of the mismatch offset measurement
# ==============================================================================

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rebec import offset

CASES = Path(__file__).resolve().parent / "cases" / "offset"
VDD = 0.7
SWING = 0.56
PERIOD = 400e-12
EDGE = 10e-12
PS = 1e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def trace(time, rises, falls, high, low=0.0):
    """Piecewise-linear logic wave whose mid-level crossings sit exactly on
    the given rise and fall times; it starts low."""
    points = [(0.0, low)]
    for when, up in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        before, after = (low, high) if up else (high, low)
        points += [(when - EDGE / 2, before), (when + EDGE / 2, after)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def ring_run(falls, inj=None, div=(), ref=None, pin=None, stop=3.6e-9, step=0.25e-12):
    time = np.arange(0, stop, step)
    rises = [fall + PERIOD / 2 for fall in falls]
    data = {"time": time,
            "v(p0)": trace(time, [0.0, *rises], falls, SWING),
            "v(inj)": trace(time, [inj] if inj else [], [inj + 80 * PS] if inj else [], VDD),
            "v(vdd)": np.full(time.shape, VDD),
            "v(vvirt)": np.full(time.shape, 0.566),
            "v(vrep)": np.full(time.shape, 0.567),
            "v(div)": trace(time, list(div), [d + 100 * PS for d in div], VDD),
            "v(ref_src)": trace(time, [ref], [], VDD),
            "v(ref_pfd)": trace(time, [pin], [], VDD)}
    return data


FIRST = 0.15e-9
FALLS = [FIRST + k * PERIOD for k in range(9)]
INJECTED = 4


def pulsed(error, shift, start_after_pin, lag, free=FALLS, injected=INJECTED):
    """A run whose pulse starts `error` before free-running fall `injected`,
    which moves that fall and every later one by `shift`."""
    start = free[injected] - error
    falls = list(free[:injected]) + [fall + shift for fall in free[injected:]]
    pin = start - start_after_pin
    return ring_run(falls, inj=start, div=[falls[injected] + lag], ref=pin - 18 * PS, pin=pin)


def pair():
    return (pulsed(-10 * PS, 3.0 * PS, 67 * PS, 22 * PS),
            pulsed(10 * PS, -2.6 * PS, 69 * PS, 24 * PS))


# ------------------------------------------------------------------------------
# Ring deck
# ------------------------------------------------------------------------------

def test_lock_point_beta_and_parts_at_the_lock_point():
    result = offset.ring_figures(pair(), 2)
    lock = -10 + 3.0 * 20 / 5.6
    share = (lock + 10) / 20
    assert result["lock"] / PS == pytest.approx(lock, abs=0.01)
    assert result["beta"] == pytest.approx(5.6 / 20, abs=1e-3)
    assert result["start"] / PS == pytest.approx(67 + 2 * share, abs=0.01)
    assert result["lag"] / PS == pytest.approx(22 + 2 * share, abs=0.01)
    assert result["error0"] / PS == pytest.approx(-10, abs=0.01)
    assert result["shift1"] / PS == pytest.approx(-2.6, abs=0.01)
    assert result["period"] / PS == pytest.approx(400, abs=0.01)


def test_run_order_does_not_move_the_lock_point():
    early, late = pair()
    one = offset.ring_figures([early, late], 2)
    other = offset.ring_figures([late, early], 2)
    for name in ("lock", "beta", "start", "lag"):
        assert one[name] == pytest.approx(other[name], rel=1e-9)


def test_lock_point_on_the_late_side():
    early = pulsed(-6 * PS, 4.0 * PS, 68 * PS, 23 * PS)
    late = pulsed(14 * PS, -1.0 * PS, 68 * PS, 23 * PS)
    result = offset.ring_figures([early, late], 2)
    assert result["lock"] / PS == pytest.approx(10.0, abs=0.01)
    assert result["beta"] == pytest.approx(0.25, abs=1e-3)


def test_falls_are_carried_at_the_last_free_period_and_not_the_start_period():
    # a 419 ps first period, as at a run's start, then 398 ps
    free = [FIRST - 21 * PS] + [FIRST + k * 398 * PS for k in range(1, 9)]
    early = pulsed(-10 * PS, 3.0 * PS, 67 * PS, 22 * PS, free)
    late = pulsed(10 * PS, -2.6 * PS, 67 * PS, 22 * PS, free)
    result = offset.ring_figures([early, late], 3)
    assert result["lock"] / PS == pytest.approx(-10 + 3.0 * 20 / 5.6, abs=0.01)
    assert result["period"] / PS == pytest.approx(398, abs=0.01)
    assert result["shift0"] / PS == pytest.approx(3.0, abs=0.01)


def test_a_correction_that_pushes_away_fails():
    early = pulsed(-10 * PS, -3.0 * PS, 67 * PS, 22 * PS)
    late = pulsed(10 * PS, 2.6 * PS, 67 * PS, 22 * PS)
    with pytest.raises(offset.OffsetError, match="restore"):
        offset.ring_figures([early, late], 2)


def test_a_lock_point_far_outside_the_runs_fails():
    early = pulsed(-10 * PS, 3.0 * PS, 67 * PS, 22 * PS)
    late = pulsed(10 * PS, 2.9 * PS, 67 * PS, 22 * PS)
    with pytest.raises(offset.OffsetError, match="far outside"):
        offset.ring_figures([early, late], 2)


def test_a_pulse_off_the_retimed_fall_fails():
    early, late = pair()
    early["v(div)"] = np.zeros(early["time"].shape)
    with pytest.raises(offset.OffsetError, match="div rise"):
        offset.ring_figures([early, late], 2)


def test_a_run_that_ends_before_the_read_fall_fails():
    with pytest.raises(offset.OffsetError, match="ends before"):
        offset.ring_figures(pair(), 5)


def test_a_pulse_with_too_few_falls_ahead_fails():
    early = pulsed(-10 * PS, 3.0 * PS, 67 * PS, 22 * PS, injected=2)
    late = pulsed(10 * PS, -2.6 * PS, 67 * PS, 22 * PS, injected=2)
    with pytest.raises(offset.OffsetError, match="three needed"):
        offset.ring_figures([early, late], 2)


def test_one_run_alone_fails():
    with pytest.raises(offset.OffsetError, match="two pulsed runs"):
        offset.ring_figures(pair()[:1], 2)


def test_rails_are_read_before_the_reference_edge():
    early, late = pair()
    early["v(vrep)"] = np.where(early["time"] < FALLS[3], 0.567, 0.6)
    early["v(vvirt)"] = np.where(early["time"] < FALLS[3], 0.566, 0.6)
    result = offset.ring_figures([early, late], 2)
    assert result["vrep"] == pytest.approx(0.567)
    assert result["vvirt"] == pytest.approx(0.566)


# ------------------------------------------------------------------------------
# Probe
# ------------------------------------------------------------------------------

def test_probe_finds_the_first_retimed_fall_and_the_delay():
    edge = FALLS[7] + 50 * PS
    run = ring_run(FALLS, inj=edge + 96 * PS, div=[FALLS[1] + 22 * PS, FALLS[5] + 22 * PS],
                   ref=edge, pin=edge + 18 * PS)
    result = offset.probe(run, VDD, edge, 4, 6, 6)
    assert result["index"] == 5
    assert result["fall"] == pytest.approx(FALLS[5], abs=0.01 * PS)
    assert result["delay"] / PS == pytest.approx(96, abs=0.01)
    assert result["period"] / PS == pytest.approx(400, abs=0.01)
    assert result["snapshot"] / PS == pytest.approx(FALLS[6] / PS + 100, abs=0.01)


def test_probe_reads_bare_column_names():
    edge = FALLS[7] + 50 * PS
    run = ring_run(FALLS, inj=edge + 96 * PS, div=[FALLS[4] + 22 * PS], ref=edge,
                   pin=edge + 18 * PS)
    bare = {name[2:-1] if name.startswith("v(") else name: value for name, value in run.items()}
    assert offset.probe(bare, VDD, edge, 4, 6, 6)["index"] == 4


def test_probe_with_its_snapshot_after_the_edge_fails():
    edge = FALLS[7] + 50 * PS
    run = ring_run(FALLS, inj=edge + 96 * PS, div=[FALLS[4] + 22 * PS], ref=edge,
                   pin=edge + 18 * PS)
    with pytest.raises(offset.OffsetError, match="snapshot"):
        offset.probe(run, VDD, edge, 4, 6, 7)


def test_probe_without_a_retimed_fall_fails():
    edge = FALLS[7] + 50 * PS
    run = ring_run(FALLS, inj=edge + 96 * PS, div=[FALLS[1] + 22 * PS], ref=edge,
                   pin=edge + 18 * PS)
    with pytest.raises(offset.OffsetError, match="retimes none"):
        offset.probe(run, VDD, edge, 4, 6, 6)


def test_probe_with_its_edge_among_the_falls_fails():
    edge = FALLS[6] - 50 * PS
    run = ring_run(FALLS, inj=edge + 96 * PS, div=[FALLS[5] + 22 * PS], ref=edge,
                   pin=edge + 18 * PS)
    with pytest.raises(offset.OffsetError, match="before the reference edge"):
        offset.probe(run, VDD, edge, 4, 6, 6)


# ------------------------------------------------------------------------------
# PFD deck
# ------------------------------------------------------------------------------

SLOPE = -1.08e-3
PINS = (0.3e-9, 3.5e-9)


def pfd_run(copies, skews, zero, background=0.0, stop=5.8e-9, step=0.25e-12):
    """Two cycles whose pump charge is SLOPE (skew - zero), put in a 100 ps
    pulse after ref_r, and a background current while the reference is high."""
    time = np.arange(0, stop, step)
    refs = [pin + copy for pin, copy in zip(PINS, copies)]
    divs = [ref + skew for ref, skew in zip(refs, skews)]
    current = np.zeros(time.shape)
    for ref, skew in zip(refs, skews):
        pulse = (time >= ref + 50 * PS) & (time < ref + 150 * PS)
        current[pulse] += SLOPE * (skew - zero) / (100 * PS)
        current[(time >= ref) & (time < ref + 1.5e-9)] += background
    return {"time": time,
            "v(ref)": trace(time, PINS, [p + 1.6e-9 for p in PINS], VDD),
            "v(xpfd.ref_r)": trace(time, refs, [r + 1.6e-9 for r in refs], VDD),
            "v(div)": trace(time, divs, [d + 1.6e-9 for d in divs], VDD),
            "i(vctrl)": current}


def test_pfd_zero_and_copy_delay():
    result = offset.pfd_figures(pfd_run((93.5 * PS, 93.1 * PS), (-8 * PS, 8 * PS), -3.7 * PS),
                                VDD, 0.3e-9, 1.9e-9)
    assert result["zero"] / PS == pytest.approx(-3.7, abs=0.01)
    assert result["copy"] / PS == pytest.approx(93.1, abs=0.01)
    assert result["slope"] == pytest.approx(SLOPE, rel=1e-3)
    assert result["cycles"] == 2


def test_pfd_zero_on_the_late_side_in_either_order():
    for skews in ((-4 * PS, 12 * PS), (12 * PS, -4 * PS)):
        result = offset.pfd_figures(pfd_run((93 * PS, 93 * PS), skews, 6.5 * PS),
                                    VDD, 0.3e-9, 1.9e-9)
        assert result["zero"] / PS == pytest.approx(6.5, abs=0.01)


def test_pfd_window_takes_the_current_while_the_reference_is_high():
    background = 0.2e-6
    result = offset.pfd_figures(pfd_run((93 * PS, 93 * PS), (-8 * PS, 8 * PS), -3.7 * PS,
                                        background), VDD, 0.3e-9, 1.9e-9)
    moved = -background * 1.5e-9 / SLOPE
    assert result["zero"] / PS == pytest.approx(-3.7 + moved / PS, abs=0.01)


def test_pfd_without_div_edges_fails():
    run = pfd_run((93 * PS, 93 * PS), (-8 * PS, 8 * PS), -3.7 * PS)
    run["v(div)"] = np.zeros(run["time"].shape)
    with pytest.raises(offset.OffsetError, match="no div edge"):
        offset.pfd_figures(run, VDD, 0.3e-9, 1.9e-9)


def test_pfd_with_a_window_past_the_run_fails():
    run = pfd_run((93 * PS, 93 * PS), (-8 * PS, 8 * PS), -3.7 * PS, stop=4.5e-9)
    with pytest.raises(offset.OffsetError, match="outside the run"):
        offset.pfd_figures(run, VDD, 0.3e-9, 1.9e-9)


# ------------------------------------------------------------------------------
# Start states
# ------------------------------------------------------------------------------

def snapshot():
    time = np.array([0.0, 1e-9, 2e-9])
    return {"time": time, "v(vdd)": np.full(3, VDD), "xpfd.ref_q": np.array([0.0, 0.7, 0.35]),
            "xdiv8.q1": np.array([0.7, 0.0, 0.7]), "n.xcp.nsw#di": np.zeros(3),
            "draw7": np.zeros(3), "i(vctrl)": np.ones(3)}


def test_state_reads_each_node_at_the_time_asked():
    levels = offset.state(snapshot(), 1.5e-9, held={"vdd"}, prefixes=("draw",))
    assert levels == pytest.approx({"xpfd.ref_q": 0.525, "xdiv8.q1": 0.35})


def test_state_keeps_only_the_nodes_asked_for():
    levels = offset.state(snapshot(), 0.5e-9, keep_prefixes=("xdiv8.",))
    assert levels == pytest.approx({"xdiv8.q1": 0.35})
    assert offset.ic_text(levels) == ".ic v(xdiv8.q1)=0.35\n"


def test_state_outside_the_run_fails():
    with pytest.raises(offset.OffsetError, match="outside"):
        offset.state(snapshot(), 3e-9)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_offset_adds_the_divider_side_and_takes_off_the_reference_side():
    assert offset.offset(67.0, 22.5, 1.25, 93.0, -3.5) == pytest.approx(1.25)
    assert offset.offset(67.0, 22.5, 1.25, 93.0, 3.5) == pytest.approx(-5.75)
    assert offset.offset(67.0, 22.5, -1.25, 91.0, -3.5) == pytest.approx(0.75)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")
    return str(path)


def test_command_line_ring_prints_the_lock_point(tmp_path, capsys):
    files = [write(tmp_path / f"run{k}.txt", data) for k, data in enumerate(pair())]
    assert offset.main(["ring", "--vdd", "0.7", "--settle", "2", *files]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["lock_ps"]) == pytest.approx(-10 + 3.0 * 20 / 5.6, abs=0.01)


def test_command_line_offset_takes_negative_parts(capsys):
    assert offset.main(["offset", "--start=67", "--lag=22.5", "--lock=-1.25",
                        "--copy=91", "--zero=-3.5e-00"]) == 0
    assert capsys.readouterr().out.strip() == "offset_ps = 0.75"


@pytest.mark.parametrize("case", ["garbled.txt", "no_div.txt", "missing.txt"])
def test_a_missing_or_garbled_run_fails(case, capsys):
    path = str(CASES / case)
    assert offset.main(["ring", "--vdd", "0.7", "--settle", "2", path, path]) == 1
    assert "rebec.offset" in capsys.readouterr().err
    assert offset.main(["pfd", path, "--vdd", "0.7", "--lead", "3e-10",
                        "--span", "1.9e-9"]) == 1


# ------------------------------------------------------------------------------
# Deck pieces of the bench
# ------------------------------------------------------------------------------

BENCH = Path(__file__).resolve().parent.parent / "bench" / "spurs_offset.tcl"


def tcl(script, folder, netlist=None):
    path = folder / "script.tcl"
    path.write_text(f"source {BENCH}\n{script}\n")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    if netlist:
        env["SIGNOFF_NETLIST"] = str(netlist)
        env["SIGNOFF_HEADER"] = str(folder / "header.spice")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, env=env)
    return result.returncode, result.stdout, result.stderr


def netlist(folder):
    inner = folder / "inner.sp"
    inner.write_text(".subckt two a b\n* agauss( in a comment\n"
                     "N1 a b 0 0 nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}\n"
                     "N2 b a 0 0 nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}\n"
                     ".ends two\n")
    top = folder / "cells.spice"
    top.write_text(f".subckt one a\nR1 a 0 1k\n"
                   "N1 a a 0 0 nmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt,1)}\n"
                   f".ends one\n.include \"{inner}\"\n")
    return top


def test_draws_count_the_agauss_calls_of_each_cell(tmp_path):
    code, out, err = tcl("puts [spurs::offset::draws {one two}]\n"
                         "puts [spurs::offset::draws two]", tmp_path, netlist(tmp_path))
    assert code == 0, err
    assert out.split() == ["3", "2"]


def test_draws_of_a_cell_not_in_the_netlist_fail(tmp_path):
    code, _, err = tcl("spurs::offset::draws {one three}", tmp_path, netlist(tmp_path))
    assert code != 0
    assert "three is not in the netlist" in err


def test_skips_take_one_draw_each(tmp_path):
    code, out, _ = tcl("puts [spurs::offset::skips 3]", tmp_path)
    assert code == 0
    lines = out.splitlines()
    assert len(lines) == 3
    assert all(line.count("agauss(") == 1 for line in lines)


def test_the_seed_goes_ahead_of_the_header_and_mismatch_after_it(tmp_path):
    code, out, _ = tcl('puts [spurs::offset::head "t" 7]\nputs [spurs::offset::head "t" 0]',
                       tmp_path, netlist(tmp_path))
    assert code == 0
    lines = [line for line in out.splitlines() if line.startswith(".")]
    assert lines[0] == ".option seed=7"
    assert lines[1].startswith(".include") and lines[1].endswith("header.spice")
    assert lines[3] == ".param mism=1"
    assert lines[4] == ".option seed=1"
    assert lines[7] == ".param mism=0"
