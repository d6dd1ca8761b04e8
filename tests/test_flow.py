# ==============================================================================
# test_flow.py  routed sequencer's report readers
# ==============================================================================

import json
from pathlib import Path

import pytest

from rebec import flow

CASES = Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_route_violations_add_antenna_nets():
    metrics = json.loads(read("route_metrics_three.json"))
    assert flow.route_violations(read("route_drc_three.rpt"), metrics) == 4


def test_clean_route_reads_zero():
    metrics = {"detailedroute__route__drc_errors": 0,
               "detailedroute__antenna__violating__nets": 0}
    assert flow.route_violations("", metrics) == 0


def test_report_and_metrics_must_agree():
    metrics = json.loads(read("route_metrics_three.json"))
    with pytest.raises(ValueError, match="lists 0"):
        flow.route_violations("", metrics)


def test_missing_route_metric_fails():
    with pytest.raises(ValueError, match="lack a count"):
        flow.route_violations(read("route_drc_three.rpt"), {"detailedroute__route__drc_errors": 3})


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_slack_in_ns_with_sign():
    slack = flow.corner_slack(read("timing_fast.log"))
    assert slack["setup"] == pytest.approx(0.622104)
    assert slack["hold"] == pytest.approx(-0.021926)


def test_slack_in_ns_unit():
    log = read("timing_slow.log").replace("time 1ps", "time 1ns")
    assert flow.corner_slack(log)["setup"] == pytest.approx(268.337)


def test_missing_unit_fails():
    with pytest.raises(ValueError, match="time unit"):
        flow.corner_slack(read("timing_slow.log").replace(" time 1ps\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="not a number"):
        flow.corner_slack(read("timing_slow.log").replace("max 268.337", "max 26x.337"))


def test_missing_hold_fails():
    with pytest.raises(ValueError, match="min slack, found 0"):
        flow.corner_slack(read("timing_slow.log").replace("worst slack min 47.883\n", ""))


def test_repeated_slack_fails():
    log = read("timing_slow.log") + "worst slack max 1.000\n"
    with pytest.raises(ValueError, match="found 2"):
        flow.corner_slack(log)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_in_both_orders(order):
    slacks = {"slow": {"setup": 0.268, "hold": 0.048},
              "fast": {"setup": 0.622, "hold": -0.022}}
    result = flow.worst({name: slacks[name] for name in order})
    assert result["setup"] == (0.268, "slow")
    assert result["hold"] == (-0.022, "fast")


def test_no_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        flow.worst({})


def test_unconstrained_endpoints():
    names = flow.unconstrained(read("timing_slow.log"))
    assert names == ["high_sync[0]$_DFF_PN0_/D", "low_sync[0]$_DFF_PN1_/D"]
    assert flow.unconstrained("worst slack max 1.0\n") == []


def test_unconstrained_list_cut_short_fails():
    log = "Warning: There are 3 unconstrained endpoints.\n  a/D\n  b/D\n"
    with pytest.raises(ValueError, match="cut short"):
        flow.unconstrained(log)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_figures(capsys):
    flow.main(["figures", str(CASES / "route_drc_three.rpt"), str(CASES / "route_metrics_three.json"),
               f"slow={CASES / 'timing_slow.log'}", f"fast={CASES / 'timing_fast.log'}"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["route_violations"] == "4"
    assert float(lines["setup_slack_ns"]) == pytest.approx(0.2683, abs=1e-4)
    assert float(lines["hold_slack_ns"]) == pytest.approx(-0.0219, abs=1e-4)
    assert float(lines["hold_slack_slow_ns"]) == pytest.approx(0.0479, abs=1e-4)
    assert lines["unconstrained_endpoints"] == "2"


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow.main(["figures", str(CASES / "route_drc_three.rpt"), str(CASES / "route_metrics_three.json"),
                   f"slow={tmp_path / 'none.log'}"])


def test_timing_without_corner_fails():
    with pytest.raises(ValueError, match="CORNER=LOG"):
        flow.main(["figures", str(CASES / "route_drc_three.rpt"), str(CASES / "route_metrics_three.json"),
                   str(CASES / "timing_slow.log")])


def test_picture_is_cut_down(tmp_path):
    from PIL import Image

    source = tmp_path / "routing.png"
    Image.new("RGBA", (1100, 1100), (20, 200, 40, 255)).save(source)
    target = tmp_path / "small.png"
    flow.main(["picture", str(source), str(target)])
    assert Image.open(target).size == (480, 480)
