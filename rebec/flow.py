# ==============================================================================
# flow.py  routed sequencer's violations, slack and picture
# ==============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route_violations(report, metrics):
    """Violations left by the detailed router, antenna nets included.

    The DRC report and the flow's metrics must give the same count, so that
    an empty or missing report never reads as a clean route.
    """
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    try:
        counted = int(metrics["detailedroute__route__drc_errors"])
        antennas = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"route metrics lack a count: {error}") from None
    if listed != counted:
        raise ValueError(f"DRC report lists {listed} violations, metrics count {counted}")
    return counted + antennas


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def corner_slack(log):
    """Worst setup and hold slack in ns from one corner's OpenSTA log."""
    unit = re.search(r"^\s*time 1(fs|ps|ns)\s*$", log, re.MULTILINE)
    if unit is None:
        raise ValueError("no time unit in the timing log")
    scale = TIME_UNITS[unit.group(1)]
    slack = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"worst {kind} slack is not a number: {found[0]}") from None
        if value != value or abs(value) == float("inf"):
            raise ValueError(f"worst {kind} slack is not finite: {found[0]}")
        slack[check] = value * scale
    return slack


def unconstrained(log):
    """Endpoints that OpenSTA lists as unconstrained."""
    match = re.search(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", log, re.MULTILINE)
    if match is None:
        return []
    count = int(match.group(1))
    lines = log[match.end():].splitlines()[1:count + 1]
    names = [line.strip() for line in lines]
    if len(names) != count or not all(names):
        raise ValueError("unconstrained endpoint list is cut short")
    return names


def worst(corners):
    """Each check's worst slack over the corners, and the corner it is at."""
    if not corners:
        raise ValueError("no corner timed")
    result = {}
    for check in ("setup", "hold"):
        name = min(corners, key=lambda corner: corners[corner][check])
        result[check] = (corners[name][check], name)
    return result


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def picture(source, target, width=480):
    """The flow's own routing image, cut down to a small PNG."""
    from PIL import Image

    image = Image.open(source).convert("RGB")
    height = round(image.height * width / image.width)
    image = image.resize((width, height), Image.LANCZOS)
    image.quantize(colors=64).save(target, optimize=True)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.flow")
    commands = parser.add_subparsers(dest="command", required=True)

    figures = commands.add_parser("figures", help="violations and slack of a routed run")
    figures.add_argument("drc_report", type=Path)
    figures.add_argument("route_metrics", type=Path)
    figures.add_argument("timing", nargs="+", help="CORNER=LOG for each library corner")

    plot = commands.add_parser("picture", help="small PNG of the routed layout")
    plot.add_argument("source", type=Path)
    plot.add_argument("target", type=Path)

    args = parser.parse_args(argv)

    if args.command == "picture":
        picture(args.source, args.target)
        return 0

    metrics = json.loads(args.route_metrics.read_text())
    violations = route_violations(args.drc_report.read_text(), metrics)
    corners = {}
    loose = set()
    for item in args.timing:
        corner, _, path = item.partition("=")
        if not corner or not path:
            raise ValueError(f"timing log not given as CORNER=LOG: {item}")
        log = Path(path).read_text()
        corners[corner] = corner_slack(log)
        loose.update(unconstrained(log))
    slack = worst(corners)

    print(f"route_violations = {violations}")
    for corner, values in corners.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"setup_slack_ns = {slack['setup'][0]:.4f}")
    print(f"hold_slack_ns = {slack['hold'][0]:.4f}")
    print(f"unconstrained_endpoints = {len(loose)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
