# ==============================================================================
# rail.py  replica rail settling and p0 phase after a step
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import wave


class RailError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def ring_falls(data):
    """p0's falls through half of the instantaneous vvirt."""
    return wave.crossings(data["time"], data["v(p0)"] - 0.5 * data["v(vvirt)"], 0.0, -1)


def pulse_starts(data):
    """inj's rises through half of the instantaneous vdd."""
    starts = wave.crossings(data["time"], data["v(inj)"] - 0.5 * data["v(vdd)"], 0.0, +1)
    # pulser nodes start at zero under .ic, which can glitch inj at once
    return starts[starts > 100e-12]


def ring_period(data, after):
    falls = ring_falls(data)
    falls = falls[falls > after]
    if falls.size < 3:
        raise RailError(f"{falls.size} p0 falls after {after:.4g} s: the ring does not run")
    return float(np.median(np.diff(falls)))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def window_mean(time, value, width, step):
    """value on a uniform grid, averaged over a centred window of width."""
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, value)
    count = max(int(round(width / step)), 1)
    total = np.cumsum(np.concatenate([[0.0], samples]))
    mean = (total[count:] - total[:-count]) / count
    centre = grid[: mean.size] + 0.5 * (count - 1) * step
    return centre, mean


def settled(data, ref_period, period, steady=0.3e-3):
    """Settled pattern of vrep - vvirt over the run's last reference cycle.

    The error is averaged over one ring period, which takes out vvirt's ripple
    at the ring's edges. Returns the centres and the averaged error over the
    whole run, and the last cycle's phases, shape (less its mean) and mean.
    The last two cycles must agree within steady, or the run ended before the
    rail settled.
    """
    error = data["v(vrep)"] - data["v(vvirt)"]
    centre, mean = window_mean(data["time"], error, period, period / 100)
    end = centre[-1]
    if end - 2 * ref_period - period < data["time"][0]:
        raise RailError("the run is shorter than two reference cycles")
    last = centre >= end - ref_period
    before = (centre >= end - 2 * ref_period) & (centre < end - ref_period)
    phase = centre[last] - (end - ref_period)
    earlier = np.interp(centre[before] - (end - 2 * ref_period), phase, mean[last])
    drift = float(np.max(np.abs(mean[before] - earlier)))
    if drift > steady:
        raise RailError(f"vrep - vvirt still moves by {1e3 * drift:.3g} mV between the last "
                        f"two reference cycles, so the run ended before the rail settled")
    offset = float(np.mean(mean[last]))
    return centre, mean, phase, mean[last] - offset, offset


def settle_time(data, step_time, ref_period, period, limit=1e-3):
    """Seconds from step_time until vrep - vvirt stays within limit, and whether it does.

    The replicas draw on vrep at both reference edges, so the settled shape
    of the averaged error is taken off at the same reference phase before
    the run's last cycle. Its mean stays in, so the settled offset counts.
    An error still outside the limit at the run's end never settles, and
    reads the run's length after the step.
    """
    centre, mean, phase, shape, offset = settled(data, ref_period, period)
    end = centre[-1]
    if end - 2 * ref_period < step_time or step_time - period < data["time"][0]:
        raise RailError("the run needs two whole reference cycles after the step")

    after = centre >= step_time
    when = centre[after]
    pattern = np.interp((when - (end - ref_period)) % ref_period, phase, shape,
                        period=ref_period)
    outside = np.nonzero(np.abs(mean[after] - pattern) > limit)[0]
    if abs(offset) > limit or (outside.size and outside[-1] == when.size - 1):
        return float(data["time"][-1] - step_time), False
    if outside.size == 0:
        return 0.0, True
    return float(when[outside[-1]] - step_time), True


# ------------------------------------------------------------------------------
# p0 phase against the pulse start
# ------------------------------------------------------------------------------

def phases(data):
    """Pulse start times and p0's nearest fall less each, in seconds.

    Positive when p0 falls after the pulse has started. A ring that has
    slipped by half a period reads near plus or minus half a period.
    """
    falls = ring_falls(data)
    starts = pulse_starts(data)
    if falls.size < 3 or starts.size == 0:
        raise RailError("no injection pulse or too few p0 falls")
    result = []
    for start in starts:
        early, late = falls[falls <= start], falls[falls > start]
        if early.size == 0 or late.size == 0:
            raise RailError(f"the pulse at {start:.4g} s has no p0 fall either side")
        if late[0] - early[-1] > 2 * float(np.median(np.diff(falls))):
            raise RailError(f"p0 stops about the pulse at {start:.4g} s")
        nearest = early[-1] if start - early[-1] < late[0] - start else late[0]
        result.append(nearest - start)
    return starts, np.array(result)


def step_phases(data, step_time, cycles):
    """p0's phase at the last pulse before the step and the cycles after it."""
    starts, values = phases(data)
    before = np.nonzero(starts < step_time)[0]
    after = np.nonzero(starts >= step_time)[0]
    if before.size == 0:
        raise RailError("no pulse before the step")
    if after.size < cycles:
        raise RailError(f"{after.size} pulses after the step, {cycles} wanted")
    return float(values[before[-1]]), values[after[:cycles]]


def worst(values):
    """The value of the largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RailError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def show(name, value):
    print(f"{name} = {value:.6g}")


def step_figures(name, quiet, injected, step_time, ref_period, cycles):
    """Settling from the run with the pulse kept off p0, phase from the injected run.

    Prints every figure it can and returns the settling time and whether the
    rail came within the limit, or None with the reason when the run cannot
    be read.
    """
    runs = {}
    for path in (quiet, injected):
        data = wave.load(path)
        for column in ("v(vvirt)", "v(vrep)", "v(p0)", "v(inj)", "v(vdd)"):
            if column not in data:
                raise RailError(f"{path}: no column {column}")
        runs[path] = data

    # the supply step slows the free-running ring by up to a tenth, so the
    # window is the ring period of the settled cycles
    pre, after = step_phases(runs[injected], step_time, cycles)
    show(f"{name}_phase_pre_ps", 1e12 * pre)
    for index, value in enumerate(after, start=1):
        show(f"{name}_phase_ps_{index}", 1e12 * value)
    show(f"{name}_phase_move_ps", 1e12 * worst(after - pre))

    data = runs[quiet]
    period = ring_period(data, data["time"][-1] - 2 * ref_period)
    try:
        show(f"{name}_offset_mv", 1e3 * settled(data, ref_period, period)[4])
        settle, within = settle_time(data, step_time, ref_period, period)
    except RailError as error:
        return None, f"{name}: {error}"
    show(f"{name}_settle_ns", 1e9 * settle)
    show(f"{name}_settle_within", int(within))
    return (settle, within), None


def command_frequency(args):
    data = wave.load(args.run)
    falls = ring_falls(data)
    falls = falls[falls > args.skip]
    if falls.size < 3:
        raise RailError(f"{falls.size} p0 falls after {args.skip:.4g} s: the ring does not run")
    time = data["time"]
    use = time > args.level_after
    if np.count_nonzero(use) < 10:
        raise RailError("too few samples for the settled vvirt")
    show("frequency", 1.0 / float(np.median(np.diff(falls))))
    show("vvirt", float(np.trapezoid(data["v(vvirt)"][use], time[use]) / np.ptp(time[use])))


def command_delay(args):
    """Delay from the reference source's first rise to the pulse start."""
    data = wave.load(args.run)
    time, vdd = data["time"], data["v(vdd)"]
    edges = wave.crossings(time, data["v(ref_src)"] - 0.5 * vdd, 0.0, +1)
    starts = pulse_starts(data)
    if edges.size == 0 or starts.size == 0:
        raise RailError("no reference edge or no injection pulse")
    delay = float(starts[0] - edges[0])
    if not 0 < delay < 1e-9:
        raise RailError(f"pulse delay {delay:.3g} s is out of range")
    show("delay", delay)


def command_fall(args):
    data = wave.load(args.run)
    falls = ring_falls(data)
    later = falls[falls > args.after]
    if later.size == 0:
        raise RailError(f"no p0 fall after {args.after:.4g} s")
    show("fall", later[0])


def command_steps(args):
    settles, reasons = [], []
    for name, quiet, injected, time in args.step:
        settle, reason = step_figures(name, quiet, injected, float(time), args.ref_period,
                                      args.cycles)
        settles.append(settle)
        if reason:
            reasons.append(reason)
    if reasons:
        raise RailError("no settling time, " + "; ".join(reasons))
    show("settle_ns", 1e9 * max(settle for settle, _ in settles))
    show("settle_within", int(all(within for _, within in settles)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.rail")
    commands = parser.add_subparsers(dest="command", required=True)

    frequency = commands.add_parser("frequency")
    frequency.add_argument("--skip", type=float, required=True)
    frequency.add_argument("--level-after", type=float, required=True)
    frequency.add_argument("run")
    frequency.set_defaults(handler=command_frequency)

    delay = commands.add_parser("delay")
    delay.add_argument("run")
    delay.set_defaults(handler=command_delay)

    fall = commands.add_parser("fall")
    fall.add_argument("--after", type=float, required=True)
    fall.add_argument("run")
    fall.set_defaults(handler=command_fall)

    steps = commands.add_parser("steps")
    steps.add_argument("--ref-period", type=float, required=True)
    steps.add_argument("--cycles", type=int, default=2)
    steps.add_argument("--step", nargs=4, action="append", required=True,
                       metavar=("NAME", "QUIET", "INJECTED", "TIME"),
                       help="figure prefix, runs with the pulse off p0 and on it, "
                            "and the step time in seconds")
    steps.set_defaults(handler=command_steps)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (RailError, wave.WaveError, ValueError) as error:
        print(f"rebec.rail: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
