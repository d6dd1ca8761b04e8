# ==============================================================================
# ring.py  ring tuning curves, band coverage and injection strength
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import wave


class RingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Control window from the vmon sweeps
# ------------------------------------------------------------------------------

def trip_point(vctrl, output, vdd, direction):
    """vctrl at which output crosses vdd/2 in the given direction."""
    crossings = wave.crossings(vctrl, output, vdd / 2, direction)
    if crossings.size != 1:
        raise RingError(f"expected one trip, found {crossings.size}")
    return float(crossings[0])


def load_sweep(path):
    """Read a DC sweep written by wrdata; the first column is the swept source."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RingError(f"{path}: {error}") from error
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise RingError(f"{path}: columns do not match the names")
    if not np.all(np.isfinite(data)):
        raise RingError(f"{path}: non-finite samples")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_slow(data, output, vdd, direction, rate, settle):
    """Fail unless vctrl rises no faster than rate for settle either side of a trip."""
    time, vctrl = data["time"], data["v(vctrl)"]
    when = wave.crossings(time, output, vdd / 2, direction)
    if when.size != 1:
        raise RingError(f"expected one trip in time, found {when.size}")
    start, stop = when[0] - settle, when[0] + settle
    if start < time[0] or stop > time[-1]:
        raise RingError(f"trip at {when[0]:.4g} s lies within {settle:.3g} s of the run's ends")
    use = (time >= start) & (time <= stop)
    if np.count_nonzero(use) < 3:
        raise RingError("too few samples about the trip")
    fastest = float(np.max(np.abs(np.diff(vctrl[use]) / np.diff(time[use]))))
    if fastest > 1.05 * rate:
        raise RingError(f"vctrl moves at {fastest:.3g} V/s about the trip at "
                        f"{when[0]:.4g} s, above the slow ramp's {rate:.3g} V/s")


def control_window(data, margin=0.010, slow_rate=None, settle=None):
    """Window inside the vmon trips of a rising sweep, shrunk by margin.

    On a rising sweep vlow is read where it releases, which lies inside its
    assertion point by the hysteresis, so the window errs narrow. With
    slow_rate, each trip must lie where vctrl rises no faster than that for
    settle seconds either side, so that the comparator lag is the slow ramp's.
    """
    vdd = float(np.median(data["v(vdd)"]))
    low = trip_point(data["v(vctrl)"], data["v(vlow)"], vdd, -1)
    high = trip_point(data["v(vctrl)"], data["v(vhigh)"], vdd, +1)
    if slow_rate is not None:
        check_slow(data, data["v(vlow)"], vdd, -1, slow_rate, settle)
        check_slow(data, data["v(vhigh)"], vdd, +1, slow_rate, settle)
    if not low + 2 * margin < high - 2 * margin:
        raise RingError(f"no window between trips {low:.3f} and {high:.3f} V")
    return low + margin, high - margin


# ------------------------------------------------------------------------------
# Tuning curve of one band
# ------------------------------------------------------------------------------

def tuning_curve(data, grid):
    """Ring frequency against vctrl on grid, from a ramp up and back down.

    Each period of p0 is placed at the vctrl of its middle. The two ramp
    directions are averaged, so that the lag of vvirt behind vctrl cancels;
    periods in a hold at the top of the ramp belong to both.
    """
    time, p0, vctrl = data["time"], data["v(p0)"], data["v(vctrl)"]
    rises = wave.crossings(time, p0, wave.midlevel(p0), +1)
    frequency = 1.0 / wave.periods(rises)
    middle = 0.5 * (rises[1:] + rises[:-1])
    at = np.interp(middle, time, vctrl)
    top = time[vctrl >= vctrl.max() - 1e-6]
    curves = []
    for part in (middle <= top[-1], middle >= top[0]):
        order = np.argsort(at[part])
        v, f = at[part][order], frequency[part][order]
        if v.size < 4 or v[0] > grid[0] + 0.02 or v[-1] < grid[-1] - 0.02:
            raise RingError("ramp does not span the control window")
        curves.append(np.interp(grid, v, f))
    return 0.5 * (curves[0] + curves[1])


def slope(grid, frequency, centre, half_width=0.04):
    """df/dvctrl from a straight-line fit over centre +- half_width."""
    near = np.abs(grid - centre) <= half_width + 1e-12
    if np.count_nonzero(near) < 3:
        raise RingError("too few points for a slope")
    return float(np.polyfit(grid[near], frequency[near], 1)[0])


# ------------------------------------------------------------------------------
# Band coverage
# ------------------------------------------------------------------------------

def band_span(grid, frequency, window):
    low, high = np.interp(window, grid, frequency)
    return min(low, high), max(low, high)


def overlap(first, second):
    """Overlap of two (low, high) ranges as a share of the narrower span."""
    shared = min(first[1], second[1]) - max(first[0], second[0])
    narrower = min(first[1] - first[0], second[1] - second[0])
    if narrower <= 0:
        raise RingError("a band does not tune")
    return shared / narrower


def coverage(grid, curves, window):
    """Output range over all bands and the least neighbour overlap."""
    spans = [band_span(grid, frequency, window) for frequency in curves]
    overlaps = [overlap(a, b) for a, b in zip(spans, spans[1:])]
    low = min(span[0] for span in spans)
    high = max(span[1] for span in spans)
    return 3 * low, 3 * high, 100 * min(overlaps)


def operating_point(grid, curves, window, target):
    """Band and vctrl that give target, nearest the window centre."""
    centre = 0.5 * (window[0] + window[1])
    inside = (grid >= window[0]) & (grid <= window[1])
    best = None
    for band, frequency in enumerate(curves):
        f, v = frequency[inside], grid[inside]
        if not f.min() <= target <= f.max():
            continue
        order = np.argsort(f)
        vctrl = float(np.interp(target, f[order], v[order]))
        if best is None or abs(vctrl - centre) < abs(best[1] - centre):
            best = (band, vctrl)
    if best is None:
        raise RingError(f"no band reaches {target / 1e9:.3f} GHz in the window")
    return best


# ------------------------------------------------------------------------------
# Injection correction curve
# ------------------------------------------------------------------------------

def falls(data):
    p0 = data["v(p0)"]
    return wave.crossings(data["time"], p0, wave.midlevel(p0), -1)


def pulse_start(data):
    inj, vdd = data["v(inj)"], float(np.median(data["v(vdd)"]))
    starts = wave.crossings(data["time"], inj, vdd / 2, +1)
    # Every run starts from .ic with the pulser nodes at zero, which can glitch
    # inj in the first picoseconds; that is the same in every run.
    starts = starts[starts > 100e-12]
    if starts.size != 1:
        raise RingError(f"expected one injection pulse, found {starts.size}")
    return float(starts[0])


def correction_point(free, pulsed, settle_cycles=4):
    """Phase error and phase shift of one pulse, in seconds.

    The error is the free-running fall of p0 nearest the pulse, less the
    pulse start (positive when p0 is late). The shift is the change of p0's
    fall settle_cycles after the pulse against the run without a pulse
    (negative when the pulse advances p0).
    """
    edges = falls(free)
    period = float(np.median(wave.periods(edges)))
    if "v(inj)" in free and np.ptp(free["v(inj)"]) > 0.5 * np.median(free["v(vdd)"]):
        edges = edges[edges < pulse_start(free) - period]
    start = pulse_start(pulsed)
    error = float(edges[np.argmin(np.abs(edges - start))] - start)
    later = edges[edges > start + settle_cycles * period]
    if later.size == 0:
        raise RingError("run ends before the phase has settled")
    moved = falls(pulsed)
    shift = float(moved[np.argmin(np.abs(moved - later[0]))] - later[0])
    if abs(shift) > period / 2:
        raise RingError("phase shift beyond half a period")
    return error, shift, period


def lock_point(error, shift):
    """Error at which the shift crosses zero going down (stable lock)."""
    order = np.argsort(error)
    x, y = np.asarray(error)[order], np.asarray(shift)[order]
    hits = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    if hits.size == 0:
        raise RingError("correction curve has no stable zero")
    i = hits[np.argmin(np.abs(x[hits]))]
    return float(x[i] + y[i] * (x[i + 1] - x[i]) / (y[i] - y[i + 1]))


def fitted_slope(error, shift, low, high):
    error, shift = np.asarray(error), np.asarray(shift)
    use = (error >= low - 1e-15) & (error <= high + 1e-15)
    if np.count_nonzero(use) < 2 or np.ptp(error[use]) <= 0:
        raise RingError("too few points for a slope")
    return float(np.polyfit(error[use], shift[use], 1)[0])


def correction_figures(error, shift, near=10e-12, side=20e-12):
    """Lock point, beta (minus the slope there) and the slope either side."""
    lock = lock_point(error, shift)
    beta = -fitted_slope(error, shift, lock - near, lock + near)
    early = fitted_slope(error, shift, lock - side, lock)
    late = fitted_slope(error, shift, lock, lock + side)
    return lock, beta, early, late


# ------------------------------------------------------------------------------
# Reference edge kicks and the replica rail
# ------------------------------------------------------------------------------

def phase_lag(free, quiet):
    """Fall times of p0 in the quiet run and their lag behind the free run.

    Both runs start from the same state, so the k-th falls belong together;
    a lag beyond a quarter period means the runs lost step.
    """
    free_falls, quiet_falls = falls(free), falls(quiet)
    count = min(free_falls.size, quiet_falls.size)
    if count < 4:
        raise RingError("too few ring periods in the kick runs")
    period = float(np.median(wave.periods(free_falls)))
    lag = quiet_falls[:count] - free_falls[:count]
    if np.any(np.abs(lag) > period / 4):
        raise RingError("quiet run lost step with the free-running run")
    return quiet_falls[:count], lag


def edge_kicks(times, lag, edges, end):
    """Phase shift that each reference edge adds, in seconds.

    Each edge owns the span up to the next edge (the last one up to end), so
    the kicks add up to the whole shift over the run. The shift is read at
    the last fall of p0 before either end of the span.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) <= 0) or end <= edges[-1]:
        raise RingError("reference edges must rise in time and end before the run")
    kicks = []
    for start, stop in zip(edges, [*edges[1:], end]):
        before, after = times < start, times < stop
        if not np.any(before) or np.count_nonzero(after) == np.count_nonzero(before):
            raise RingError("a reference edge has no ring fall either side")
        kicks.append(lag[after][-1] - lag[before][-1])
    return np.array(kicks)


def worst(values):
    """The value of the largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RingError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def time_average(time, value, start, stop):
    use = (time >= start) & (time <= stop)
    if np.count_nonzero(use) < 10:
        raise RingError("too few samples in the averaging interval")
    return float(np.trapezoid(value[use], time[use]) / (time[use][-1] - time[use][0]))


# ------------------------------------------------------------------------------
# Pulse width against half a ring period
# ------------------------------------------------------------------------------

def pulse_width(data):
    """Width of the one injection pulse at vdd/2, in seconds."""
    inj, vdd = data["v(inj)"], float(np.median(data["v(vdd)"]))
    start = pulse_start(data)
    ends = wave.crossings(data["time"], inj, vdd / 2, -1)
    ends = ends[ends > start]
    if ends.size != 1:
        raise RingError(f"expected one end of the injection pulse, found {ends.size}")
    return float(ends[0] - start)


def width_ratio(data, skip=300e-12):
    """Pulse width over half the free-running period of p0, read after skip.

    The pulse must be kept off p0, so that p0's falls give the period that
    the width is meant to copy.
    """
    edges = falls(data)
    edges = edges[edges > skip]
    if edges.size < 3:
        raise RingError(f"{edges.size} falls of p0 after {skip:.3g} s, too few for a period")
    period = float(np.median(wave.periods(edges)))
    return pulse_width(data) / (period / 2)


def spread(values):
    """Greatest less least of two or more values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise RingError("a spread needs two values or more")
    return float(values.max() - values.min())


# ------------------------------------------------------------------------------
# Replica rail at the reference edge
# ------------------------------------------------------------------------------

def reference_edge(data):
    """First rise of the reference source through vdd/2."""
    vdd = float(np.median(data["v(vdd)"]))
    edges = wave.crossings(data["time"], data["v(ref_src)"], vdd / 2, +1)
    if edges.size == 0:
        raise RingError("no reference edge in the run")
    return float(edges[0])


def start_rail(data):
    """vrep - vvirt over the last whole period of p0 before the reference edge.

    The mean over one period leaves out vvirt's ripple at the ring rate.
    """
    edge = reference_edge(data)
    before = falls(data)
    before = before[before <= edge]
    if before.size < 2:
        raise RingError("fewer than two falls of p0 before the reference edge")
    offset = data["v(vrep)"] - data["v(vvirt)"]
    return time_average(data["time"], offset, before[-2], before[-1])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def show(name, value):
    print(f"{name} = {value:.6g}")


def command_window(args):
    low, high = control_window(load_sweep(args.run), slow_rate=args.slow_rate,
                               settle=args.settle)
    show("window_low_v", low)
    show("window_high_v", high)


def command_tuning(args):
    window = (args.low, args.high)
    grid = np.round(np.arange(0.12, 0.5 + 1e-9, 0.005), 6)
    grid = grid[(grid >= 0.13) & (grid <= 0.49)]
    curves = [tuning_curve(wave.load(path), grid) for path in args.sweeps]
    fout_min, fout_max, least = coverage(grid, curves, window)
    show("fout_min_ghz", fout_min / 1e9)
    show("fout_max_ghz", fout_max / 1e9)
    show("band_overlap_pct", least)
    centre = 0.5 * (window[0] + window[1])
    for band, frequency in enumerate(curves):
        show(f"kvco_ghz_per_v_band{band:02d}", slope(grid, frequency, centre) / 1e9)

    # band map for the sequencer's bench: the ring at the window ends and centre
    for band, frequency in enumerate(curves):
        for name, vctrl in zip(("low", "mid", "high"), (window[0], centre, window[1])):
            show(f"ring_ghz_band{band:02d}_{name}", float(np.interp(vctrl, grid, frequency)) / 1e9)
    for name, target in (("nominal", 2.5e9), ("low", 2.0e9), ("high", 8e9 / 3)):
        band, vctrl = operating_point(grid, curves, window, target)
        show(f"{name}_band", band)
        show(f"{name}_vctrl_v", vctrl)
        if name == "nominal":
            show("kvco_nominal_ghz_per_v",
                 slope(grid, curves[band], vctrl, 0.02) / 1e9)
    if args.plot:
        plot(grid, curves, window, args.plot)


def command_period(args):
    edges = falls(wave.load(args.run))
    if edges.size < 3:
        raise RingError("too few periods")
    show("period", float(wave.periods(edges)[-1]))


def command_targets(args):
    """Reference edge times that put the pulse at the wanted phase errors."""
    probe = wave.load(args.probe)
    edges = falls(probe)
    start = pulse_start(probe)
    edges = edges[edges < start - 1e-10]
    if edges.size < args.first + 2:
        raise RingError("probe run has too few free-running edges")
    period = float(np.median(wave.periods(edges)))
    delay = start - args.probe_edge
    fall = edges[args.first]
    for offset in args.offsets:
        show("tref", fall - offset * period - delay)
    show("period", period)


def command_correction(args):
    """Correction curve; the quiet run (pulser running, pulse kept off p0)
    gives the drift from the replica's supply draw, which is taken off."""
    free = wave.load(args.free)
    drift = correction_point(free, wave.load(args.quiet))[1]
    points = [correction_point(free, wave.load(path)) for path in args.pulsed]
    error = np.array([p[0] for p in points])
    shift = np.array([p[1] for p in points]) - drift
    prefix = args.prefix
    show(f"{prefix}drift_ps", drift * 1e12)
    if args.lock_only:
        show(f"{prefix}lock_ps", lock_point(error, shift) * 1e12)
        return
    lock, beta, early, late = correction_figures(error, shift)
    show(f"{prefix}lock_ps", lock * 1e12)
    show(f"{prefix}beta", beta)
    show(f"{prefix}slope_early", early)
    show(f"{prefix}slope_late", late)
    if args.table:
        period = points[0][2]
        with open(args.table, "w") as handle:
            handle.write("error_ps shift_ps error_share shift_share\n")
            for x, y in sorted(zip(error, shift)):
                handle.write(f"{x * 1e12:.3f} {y * 1e12:.3f} "
                             f"{x / period:.5f} {y / period:.5f}\n")


def command_power(args):
    data = wave.load(args.run)
    time = data["time"]
    use = (time >= args.start) & (time <= args.stop)
    if np.count_nonzero(use) < 10:
        raise RingError("no samples in the power interval")
    supply = np.trapezoid(-data["i(vring)"][use] * data["v(vdd)"][use], time[use])
    show("ring_power_mw", supply / (time[use][-1] - time[use][0]) * 1e3)


def whole_periods(data, start, stop):
    """First and last fall of p0 inside start to stop, two periods apart or more."""
    edges = falls(data)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise RingError(f"{edges.size} falls of p0 between {start:.3g} and {stop:.3g} s, "
                        "too few for two whole periods")
    return float(edges[0]), float(edges[-1])


def command_level(args):
    data = wave.load(args.run)
    start, stop = args.start, args.stop
    if args.whole_periods:
        start, stop = whole_periods(data, start, stop)
    show("level_v", time_average(data["time"], data["v(vvirt)"], start, stop))


def command_settled(args):
    """vvirt, vrep and the rail's own nodes over whole periods of p0."""
    data = wave.load(args.run)
    start, stop = whole_periods(data, args.start, args.stop)
    time = data["time"]
    show("level_v", time_average(time, data["v(vvirt)"], start, stop))
    show("vrep_v", time_average(time, data["v(vrep)"], start, stop))
    for name in data:
        if name.startswith("v(xrail.") and name.endswith(")"):
            show("rail_" + name[len("v(xrail."):-1], time_average(time, data[name], start, stop))


def command_rail(args):
    data = wave.load(args.run)
    offset = data["v(vrep)"] - data["v(vvirt)"]
    show("rail_offset_mv", 1e3 * time_average(data["time"], offset, args.start, args.stop))


def command_kicks(args):
    """Kicks of the rising and falling reference edges over whole periods."""
    times, lag = phase_lag(wave.load(args.free), wave.load(args.quiet))
    if not 0 < args.high < args.period:
        raise RingError("high time must lie inside the reference period")
    rises = args.first + args.period * np.arange(args.cycles)
    edges = np.sort(np.concatenate([rises, rises + args.high]))
    kicks = edge_kicks(times, lag, edges, args.first + args.cycles * args.period)
    rising = np.isin(edges, rises)
    show("kick_rise_ps", worst(kicks[rising]) * 1e12)
    show("kick_fall_ps", worst(kicks[~rising]) * 1e12)


def command_width(args):
    """W/(T/2) of each band's run, given as CODE:PATH, and their spread."""
    ratios = []
    for item in args.runs:
        code, sep, path = item.partition(":")
        if not sep or not code.isdigit():
            raise RingError(f"run '{item}' is not CODE:PATH")
        ratio = width_ratio(wave.load(path))
        show(f"pulse_width_ratio_band{int(code):02d}", ratio)
        ratios.append(ratio)
    show("pulse_width_spread", spread(ratios))


def command_start_rail(args):
    """Largest magnitude of vrep - vvirt at the reference edge over the runs."""
    offsets = [start_rail(wave.load(path)) for path in args.runs]
    show("start_rail_mv", 1e3 * abs(worst(offsets)))


def plot(grid, curves, window, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    for band, frequency in enumerate(curves):
        axes.plot(grid, 3 * frequency / 1e9, lw=1, label=f"{band}")
    for edge in window:
        axes.axvline(edge, color="grey", ls="--", lw=0.8)
    axes.axhspan(6.0, 8.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("output frequency (GHz)")
    axes.legend(ncol=4, fontsize=6, title="band", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.ring")
    commands = parser.add_subparsers(dest="command", required=True)

    window = commands.add_parser("window")
    window.add_argument("--slow-rate", type=float, required=True)
    window.add_argument("--settle", type=float, required=True)
    window.add_argument("run")
    window.set_defaults(handler=command_window)

    tuning = commands.add_parser("tuning")
    tuning.add_argument("--low", type=float, required=True)
    tuning.add_argument("--high", type=float, required=True)
    tuning.add_argument("--plot")
    tuning.add_argument("sweeps", nargs=16)
    tuning.set_defaults(handler=command_tuning)

    period = commands.add_parser("period")
    period.add_argument("run")
    period.set_defaults(handler=command_period)

    targets = commands.add_parser("targets")
    targets.add_argument("--probe", required=True)
    targets.add_argument("--probe-edge", type=float, required=True)
    targets.add_argument("--first", type=int, default=3)
    targets.add_argument("offsets", type=float, nargs="+")
    targets.set_defaults(handler=command_targets)

    correction = commands.add_parser("correction")
    correction.add_argument("--free", required=True)
    correction.add_argument("--quiet", required=True)
    correction.add_argument("--prefix", default="")
    correction.add_argument("--table")
    correction.add_argument("--lock-only", action="store_true")
    correction.add_argument("pulsed", nargs="+")
    correction.set_defaults(handler=command_correction)

    power = commands.add_parser("power")
    power.add_argument("--start", type=float, required=True)
    power.add_argument("--stop", type=float, required=True)
    power.add_argument("run")
    power.set_defaults(handler=command_power)

    level = commands.add_parser("level")
    level.add_argument("--start", type=float, required=True)
    level.add_argument("--stop", type=float, required=True)
    level.add_argument("--whole-periods", action="store_true")
    level.add_argument("run")
    level.set_defaults(handler=command_level)

    settled = commands.add_parser("settled")
    settled.add_argument("--start", type=float, required=True)
    settled.add_argument("--stop", type=float, required=True)
    settled.add_argument("run")
    settled.set_defaults(handler=command_settled)

    rail = commands.add_parser("rail")
    rail.add_argument("--start", type=float, required=True)
    rail.add_argument("--stop", type=float, required=True)
    rail.add_argument("run")
    rail.set_defaults(handler=command_rail)

    kicks = commands.add_parser("kicks")
    kicks.add_argument("--free", required=True)
    kicks.add_argument("--quiet", required=True)
    kicks.add_argument("--first", type=float, required=True)
    kicks.add_argument("--period", type=float, required=True)
    kicks.add_argument("--high", type=float, required=True)
    kicks.add_argument("--cycles", type=int, default=2)
    kicks.set_defaults(handler=command_kicks)

    width = commands.add_parser("width")
    width.add_argument("runs", nargs="+")
    width.set_defaults(handler=command_width)

    start = commands.add_parser("start-rail")
    start.add_argument("runs", nargs="+")
    start.set_defaults(handler=command_start_rail)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (RingError, wave.WaveError, KeyError) as error:
        print(f"rebec.ring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
