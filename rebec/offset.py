# ==============================================================================
# offset.py  PFD zero against the injection lock point under mismatch
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import pump, wave


class OffsetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def need(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise OffsetError(f"the run has no {', '.join(missing)}")


def supply(data):
    return float(np.median(data["v(vdd)"]))


def falls(data, level):
    return wave.crossings(data["time"], data["v(p0)"], level, -1)


def rises(data, name, level):
    return wave.crossings(data["time"], data[name], level, +1)


def pulse_start(data, level):
    """The one rise of inj; pulser nodes start at zero under .ic, which can
    glitch inj in the first 100 ps of every run alike."""
    starts = rises(data, "v(inj)", level)
    starts = starts[starts > 100e-12]
    if starts.size != 1:
        raise OffsetError(f"expected one injection pulse, found {starts.size}")
    return float(starts[0])


def first_after(edges, time, within, what):
    later = edges[(edges > time) & (edges < time + within)]
    if later.size == 0:
        raise OffsetError(f"no {what} within {within * 1e12:.0f} ps after {time:.4g} s")
    return float(later[0])


def secant(x, y, target=0.0):
    """x at which the line through two points reaches target."""
    (x0, x1), (y0, y1) = x, y
    if x0 == x1 or y0 == y1:
        raise OffsetError("secant through two equal points")
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def within_reach(value, points, what):
    """Fail when a secant's answer lies more than the points' span outside them."""
    low, high = min(points), max(points)
    span = high - low
    if not low - span <= value <= high + span:
        raise OffsetError(f"{what} {value * 1e12:.2f} ps lies far outside the runs "
                          f"({low * 1e12:.2f} to {high * 1e12:.2f} ps)")


# ------------------------------------------------------------------------------
# Probe: nominal falls and pulse delay
# ------------------------------------------------------------------------------

def probe(data, vdd, edge, first, last, snap):
    """The first retimed fall of p0 from index first to last, the ring period,
    the pulse delay after the reference parameter's time `edge`, and a time a
    quarter period after fall snap, when p0 is low.

    Falls are counted from the run's first and read at p0's mid-level; every
    fall up to last and the snapshot must come before the reference edge.
    """
    p0, inj, div = (column(data, name) for name in ("p0", "inj", "div"))
    time = data["time"]
    edges = wave.crossings(time, p0, wave.midlevel(p0), -1)
    if edges.size <= max(last, snap) or edges[last] >= edge:
        raise OffsetError(f"fewer than {last + 1} falls of p0 before the reference edge")
    period = float(np.median(np.diff(edges[first - 1:last + 1])))
    snapshot = float(edges[snap] + 0.25 * period)
    if snapshot >= edge:
        raise OffsetError("the snapshot comes after the reference edge")
    starts = wave.crossings(time, inj, 0.5 * vdd, +1)
    starts = starts[starts > 100e-12]
    if starts.size != 1:
        raise OffsetError(f"expected one injection pulse, found {starts.size}")
    rises = wave.crossings(time, div, 0.5 * vdd, +1)
    for index in range(first, last + 1):
        fall = edges[index]
        if np.any((rises > fall) & (rises < fall + 0.5 * period)):
            return {"fall": float(fall), "index": index, "period": period,
                    "delay": float(starts[0]) - edge, "snapshot": snapshot}
    raise OffsetError(f"the divider retimes none of falls {first} to {last}")


# ------------------------------------------------------------------------------
# Ring deck: pulse start, lock point, divider lag
# ------------------------------------------------------------------------------

def window_mean(time, value, start, stop):
    use = (time >= start) & (time <= stop)
    if np.count_nonzero(use) < 10:
        raise OffsetError("too few samples in the averaging interval")
    return float(np.trapezoid(value[use], time[use]) / (time[use][-1] - time[use][0]))


def pulsed_point(data, vdd, settle):
    """Phase error, shift, free-running period, pulse start after the PFD pin
    and divider lag of one pulsed run.

    The run's own falls before the injected one, carried forward at the last
    period between them, stand in for a run without the pulse. The error is
    the carried fall at the pulse less the pulse start (positive when p0 is
    late); the shift is the fall settle periods after the injected one less
    its carried time (negative when the pulse advances p0). The run's first
    period is the start's and is never carried, so three falls must come
    before the injected one. The carried falls miss the reference path's and
    the pulser's draw on the rails; in runs without the pulse they lay within
    0.03 ps of the fall 4 periods on (seeds 0 to 20, tt).
    """
    need(data, ("v(p0)", "v(inj)", "v(div)", "v(ref_src)", "v(ref_pfd)"))
    start = pulse_start(data, 0.5 * vdd)
    moved = falls(data, wave.midlevel(data["v(p0)"]))
    index = int(np.argmin(np.abs(moved - start))) if moved.size else 0
    if index < 3:
        raise OffsetError(f"{index} falls of p0 before the injected one, three needed")
    if index + settle >= moved.size:
        raise OffsetError("the run ends before the fall that the shift is read at")
    period = float(moved[index - 1] - moved[index - 2])
    carried = float(moved[index - 1] + period)
    error = carried - start
    read = carried + settle * period
    shift = float(moved[np.argmin(np.abs(moved - read))] - read)
    if abs(shift) > 0.5 * period:
        raise OffsetError("phase shift beyond half a period")
    injected = float(moved[index])
    lag = first_after(rises(data, "v(div)", 0.5 * vdd), injected, 0.5 * period,
                      "div rise after the injected fall") - injected
    reference = rises(data, "v(ref_src)", 0.5 * vdd)
    if reference.size == 0:
        raise OffsetError("no reference edge in the run")
    pin = first_after(rises(data, "v(ref_pfd)", 0.5 * vdd), float(reference[0]), period,
                      "reference edge at the PFD pin")
    return {"error": error, "shift": shift, "period": period, "start": start - pin,
            "lag": lag, "reference": float(reference[0]), "falls": moved[:index]}


def ring_figures(pulsed, settle):
    """Lock point (error of zero shift), beta, and the pulse start and divider
    lag at the lock point, from two pulsed runs."""
    if len(pulsed) != 2:
        raise OffsetError("the lock point takes two pulsed runs")
    for data in pulsed:
        need(data, ("v(vdd)", "v(vrep)", "v(vvirt)"))
    vdd = supply(pulsed[0])
    points = [pulsed_point(data, vdd, settle) for data in pulsed]
    error = [point["error"] for point in points]
    shift = [point["shift"] for point in points]
    lock = secant(error, shift)
    within_reach(lock, error, "lock point")
    beta = -(shift[1] - shift[0]) / (error[1] - error[0])
    if beta <= 0:
        raise OffsetError(f"the correction does not restore (beta {beta:.3g})")
    share = (lock - error[0]) / (error[1] - error[0])

    # rails over the last whole period before the first run's reference edge
    first = points[0]
    before = first["falls"][first["falls"] <= first["reference"]]
    if before.size < 2:
        raise OffsetError("fewer than two falls of p0 before the reference edge")
    time = pulsed[0]["time"]
    result = {"lock": lock, "beta": beta,
              "period": float(np.mean([point["period"] for point in points])),
              "vrep": window_mean(time, pulsed[0]["v(vrep)"], before[-2], before[-1]),
              "vvirt": window_mean(time, pulsed[0]["v(vvirt)"], before[-2], before[-1])}
    for name in ("start", "lag"):
        low, high = points[0][name], points[1][name]
        result[name] = low + share * (high - low)
    for index, point in enumerate(points):
        result[f"error{index}"] = point["error"]
        result[f"shift{index}"] = point["shift"]
    return result


# ------------------------------------------------------------------------------
# PFD deck: copy delay and the zero
# ------------------------------------------------------------------------------

def pfd_figures(data, vdd, lead, span):
    """Delay of ref_r after the reference pin, and the skew of div against
    ref_r at zero net pump charge. Each ref_r edge is a cycle, whose charge is
    taken from lead before the edge to span after it. The delay is the last
    cycle's, because the first after the deck's operating point read 0.4 ps
    longer than every later one (tt); the zero, read on div against ref_r,
    moved by 0.03 ps."""
    need(data, ("v(ref)", "v(xpfd.ref_r)", "v(div)", "i(vctrl)"))
    time = data["time"]
    pin = rises(data, "v(ref)", 0.5 * vdd)
    copy = rises(data, "v(xpfd.ref_r)", 0.5 * vdd)
    div = rises(data, "v(div)", 0.5 * vdd)
    copies, skews, charges = [], [], []
    for edge in copy:
        earlier = pin[pin < edge]
        if earlier.size == 0 or edge - earlier[-1] > lead:
            raise OffsetError(f"no reference pin edge before ref_r at {edge:.4g} s")
        nearest = div[np.argmin(np.abs(div - edge))] if div.size else np.inf
        if abs(nearest - edge) > lead:
            raise OffsetError(f"no div edge near ref_r at {edge:.4g} s")
        copies.append(edge - earlier[-1])
        skews.append(nearest - edge)
        try:
            charges.append(pump.charge(time, data["i(vctrl)"], edge - lead, edge + span))
        except wave.WaveError as error:
            raise OffsetError(f"cycle at {edge:.4g} s: {error}") from error
    if len(skews) < 2:
        raise OffsetError(f"{len(skews)} cycles, two or more needed")
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope == 0:
        raise OffsetError("pump charge does not move with the skew")
    zero = -intercept / slope
    within_reach(zero, skews, "PFD zero")
    return {"copy": float(copies[-1]), "zero": float(zero), "slope": float(slope),
            "skew_mean": float(np.mean(skews)), "cycles": len(skews)}


def column(data, name):
    """A node's column, written as v(name) or, by `wrdata all`, bare."""
    for key in (f"v({name})", name):
        if key in data:
            return data[key]
    raise OffsetError(f"the run has no {name}")


def state(data, at, held=(), prefixes=(), keep=(), keep_prefixes=()):
    """Node voltages at time `at`. With keep or keep_prefixes, only the nodes
    named there or starting so; never the nodes in held, those starting with
    one of prefixes, the device-internal ones (named with #) or the time."""
    time = data["time"]
    if not time[0] <= at <= time[-1]:
        raise OffsetError(f"{at:.4g} s lies outside the run")
    chosen = bool(keep or keep_prefixes)
    levels = {}
    for name, values in data.items():
        bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if (name == "time" or "#" in name or name.startswith("i(") or bare in held
                or bare.startswith(tuple(prefixes))):
            continue
        if chosen and bare not in keep and not bare.startswith(tuple(keep_prefixes)):
            continue
        levels[bare] = float(np.interp(at, time, values))
    if not levels:
        raise OffsetError("no node voltages chosen from the run")
    return levels


def mean_skew(data, vdd, after, before):
    """Mean of div less ref_r over the ref_r edges from after to before."""
    copy = wave.crossings(data["time"], column(data, "xpfd.ref_r"), 0.5 * vdd, +1)
    div = wave.crossings(data["time"], column(data, "div"), 0.5 * vdd, +1)
    copy = copy[(copy > after) & (copy < before)]
    if copy.size == 0 or div.size == 0:
        raise OffsetError(f"no ref_r and div edges between {after:.4g} and {before:.4g} s")
    return float(np.mean([div[np.argmin(np.abs(div - edge))] - edge for edge in copy]))


def ic_text(levels, per_line=6):
    items = [f"v({name})={value:.9g}" for name, value in sorted(levels.items())]
    lines = [" ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]
    return "".join(f".ic {line}\n" for line in lines)


# ------------------------------------------------------------------------------
# Offset, worst seed and spur
# ------------------------------------------------------------------------------

def offset(start, lag, lock, copy, zero):
    """The divider edge at the lock point less the reference copy's edge,
    less the skew of zero pump charge; the sign of the model bench's."""
    return start + lag + lock - copy - zero


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def show(name, value):
    print(f"{name} = {value:.9g}")


def load(path):
    try:
        return wave.load(path)
    except wave.WaveError as error:
        raise OffsetError(str(error)) from error


def command_probe(args):
    result = probe(load(args.wave), args.vdd, args.edge, args.first, args.last, args.snap)
    for name, value in result.items():
        show(name, value)


def command_ring(args):
    result = ring_figures([load(path) for path in args.pulsed], args.settle)
    for name in ("start", "lag", "lock"):
        show(f"{name}_ps", 1e12 * result[name])
    show("beta", result["beta"])
    show("period_ps", 1e12 * result["period"])
    show("vrep_v", result["vrep"])
    show("vvirt_v", result["vvirt"])
    for index in range(2):
        show(f"error{index}_ps", 1e12 * result[f"error{index}"])
        show(f"shift{index}_ps", 1e12 * result[f"shift{index}"])


def command_pfd(args):
    result = pfd_figures(load(args.wave), args.vdd, args.lead, args.span)
    for name in ("copy", "zero", "skew_mean"):
        show(f"{name}_ps", 1e12 * result[name])
    show("slope_fc_per_ps", 1e15 * 1e-12 * result["slope"])
    show("cycles", result["cycles"])


def command_state(args):
    data = load(args.wave)
    levels = state(data, args.at, set(args.held), args.skip_prefix, set(args.keep),
                   args.keep_prefix)
    with open(args.out, "w") as handle:
        handle.write(ic_text(levels))
    show("nodes", len(levels))
    if args.after is not None:
        show("skew_ps", 1e12 * mean_skew(data, args.vdd, args.after, args.at))


def command_offset(args):
    show("offset_ps", offset(args.start, args.lag, args.lock, args.copy, args.zero))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.offset")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("probe")
    sub.add_argument("wave")
    sub.add_argument("--vdd", type=float, required=True)
    sub.add_argument("--edge", type=float, required=True)
    sub.add_argument("--first", type=int, required=True)
    sub.add_argument("--last", type=int, required=True)
    sub.add_argument("--snap", type=int, required=True)
    sub.set_defaults(handler=command_probe)

    sub = commands.add_parser("ring")
    sub.add_argument("--vdd", type=float, required=True)
    sub.add_argument("--settle", type=int, required=True)
    sub.add_argument("pulsed", nargs=2)
    sub.set_defaults(handler=command_ring)

    sub = commands.add_parser("pfd")
    sub.add_argument("wave")
    sub.add_argument("--vdd", type=float, required=True)
    sub.add_argument("--lead", type=float, required=True)
    sub.add_argument("--span", type=float, required=True)
    sub.set_defaults(handler=command_pfd)

    sub = commands.add_parser("state")
    sub.add_argument("wave")
    sub.add_argument("--vdd", type=float, required=True)
    sub.add_argument("--at", type=float, required=True)
    sub.add_argument("--after", type=float)
    sub.add_argument("--out", required=True)
    sub.add_argument("--held", nargs="+", default=[])
    sub.add_argument("--skip-prefix", nargs="+", default=[])
    sub.add_argument("--keep", nargs="+", default=[])
    sub.add_argument("--keep-prefix", nargs="+", default=[])
    sub.set_defaults(handler=command_state)

    sub = commands.add_parser("offset")
    for name in ("start", "lag", "lock", "copy", "zero"):
        sub.add_argument(f"--{name}", type=float, required=True)
    sub.set_defaults(handler=command_offset)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (OffsetError, wave.WaveError, OSError) as error:
        print(f"rebec.offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
