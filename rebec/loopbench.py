# ==============================================================================
# loopbench.py  figures of the closed-loop transistor runs
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import loop, wave


def reference_grid(first, period, stop):
    count = int(np.floor((stop - first) / period)) + 1
    return first + period * np.arange(count)


def start_error(data):
    """Lateness of the first injection pulse against p0's free-running fall.

    Positive means the pulse starts after p0 would have fallen, so the ring
    leads its lock point.
    """
    time = data["time"]
    inj = wave.crossings(time, data["v(xdut.inj)"], 0.5 * np.max(data["v(xdut.inj)"]), +1)
    if inj.size == 0:
        raise wave.WaveError("no injection pulse")
    half = 0.5 * np.median(data["v(xdut.vvirt)"][time < inj[0]])
    falls = wave.crossings(time, data["v(xdut.p0)"], half, -1)
    before = falls[falls < inj[0] - 20e-12][-3:]
    if before.size < 2:
        raise wave.WaveError("fewer than two free-running p0 edges before injection")
    period = np.mean(np.diff(before))
    ahead = before[-1] + period * np.arange(0, 3)
    nearest = ahead[np.argmin(np.abs(ahead - inj[0]))]
    return inj[0] - nearest


# ------------------------------------------------------------------------------
# Settled figures
# ------------------------------------------------------------------------------

def pulses_between(data, lock, start, stop):
    """Pre-pulse errors of the pulses that start in [start, stop).

    A pulse follows its reference edge by the pulser's delay, tens of ps, so
    a pulse that starts before a grid edge belongs to an earlier edge.
    """
    time = data["time"]
    starts, errors = loop.prepulse_table(time, data["v(xdut.p0)"], data["v(xdut.inj)"], lock)
    return errors[(starts >= start) & (starts < stop)]


def figures(data, grid, vdd, before, lock, filter_caps, cycles=8, settle_from=None,
            stepped=True):
    """Figures of the `cycles` reference cycles that end at grid[before].

    grid holds the un-stepped reference edges. In a stepped run the step
    starts at grid[before], and that edge's own pulse already carries it, so
    the pre-pulse errors are those of the pulses of the edges ahead of it.
    A run without a step (the split run's twin) reads the pulses of the
    window's later edges, grid[before] included, which measure the drift of
    the window's own cycles and leave out the hand-over's.
    """
    time = data["time"]
    if before < cycles or before >= grid.size:
        raise wave.WaveError(f"step index {before} outside {cycles}..{grid.size - 1}")
    ref = grid[:before + 1]
    period = grid[1] - grid[0]
    window = (ref[-cycles - 1], ref[-1])
    out = data["v(clk_out)"]
    rises = wave.crossings(time, out, 0.5 * vdd, +1)

    result = {}
    result["lock_drift_ps"] = 1e12 * loop.lock_drift(ref, rises, cycles)
    result["ref_spur_dbc"] = loop.ref_spur_dbc(ref, rises, cycles)
    least, greatest = loop.duty_range(time, out, *window, level=0.5 * vdd)
    result["duty_pct"] = (least, greatest)
    result["power_mw"] = 1e3 * loop.mean_power(time, data["i(vdd)"], vdd, *window)
    edges = cycle_counts(rises, ref[-cycles - 1:])
    result["edges_min"] = min(edges)
    result["edges_max"] = max(edges)
    for name, node in (("pfd_ref_edges", "v(xdut.xpfd.ref_r)"), ("pfd_div_edges", "v(xdut.div)")):
        pfd = wave.crossings(time, data[node], 0.5 * vdd, +1)
        result[name] = np.count_nonzero((pfd >= window[0]) & (pfd < window[1])) / cycles

    # pre-pulse errors of the window's pulses
    if stepped:
        errors = pulses_between(data, lock, window[0], window[1])
    else:
        errors = pulses_between(data, lock, window[0] + period, window[1] + period)
    if errors.size != cycles:
        raise wave.WaveError(f"{errors.size} pre-pulse errors in the {cycles}-cycle window")
    result["residual_ps"] = 1e12 * float(np.mean(errors))

    c1, c2 = filter_caps
    charge = loop.charge_per_cycle(ref[-5:], time, data["v(xdut.vctrl)"],
                                   data["v(xdut.xlpf.zero)"], c1, c2)
    result["charge_fc"] = 1e15 * float(np.mean(charge))

    # state at the step for the model
    result["x0"] = float(np.mean(errors[-4:]))
    result["v0"] = float(np.interp(ref[-1], time, data["v(xdut.vctrl)"]))
    result["vc0"] = float(np.interp(ref[-1], time, data["v(xdut.xlpf.zero)"]))

    if settle_from is not None:
        result["start_error_ps"] = 1e12 * start_error(data)
    return result


def cycle_counts(rises, bounds):
    """Output rising edges in each reference cycle between `bounds`.

    An output edge can lock within a fraction of a ps of a reference edge,
    where sub-ps wander moves it from one cycle's count to the next. Every
    bound is therefore moved earlier by less than one output period, to the
    middle between output edges, found from the circular mean of the edges'
    phase in their cycles.
    """
    rises = np.asarray(rises, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise wave.WaveError("reference bounds must rise in time")
    inside = rises[(rises >= bounds[0]) & (rises < bounds[-1])]
    if inside.size < 2:
        raise wave.WaveError(f"{inside.size} output edges in {bounds.size - 1} reference cycles")
    period = float(np.median(np.diff(inside)))
    cycle = np.searchsorted(bounds, inside, side="right") - 1
    angle = np.angle(np.mean(np.exp(2j * np.pi * (inside - bounds[cycle]) / period)))
    middle = (angle / (2 * np.pi) + 0.5) * period % period
    moved = bounds - (-middle % period)
    return [int(np.count_nonzero((rises >= a) & (rises < b))) for a, b in zip(moved[:-1], moved[1:])]


# ------------------------------------------------------------------------------
# Settling run and transistor segments
# ------------------------------------------------------------------------------

def settle_figures(data, grid, lock, cycles=8, settle_from=None, ratio=8):
    """Figures of a settling run read on p0, whose falls stand in for the
    output edges (eight a reference cycle)."""
    time = data["time"]
    ref = grid[grid <= time[-1] - 1e-12]
    p0 = data["v(xdut.p0)"]
    level = 0.5 * (np.percentile(p0, 98) + np.percentile(p0, 2))
    falls = wave.crossings(time, p0, level, -1)
    errors = loop.prepulse_errors(time, p0, data["v(xdut.inj)"], lock)
    if errors.size < cycles:
        raise wave.WaveError(f"{errors.size} pre-pulse errors in the settling run")
    result = {"settle_lock_drift_ps": 1e12 * loop.lock_drift(ref, falls, cycles, ratio),
              "settle_residual_ps": 1e12 * float(np.mean(errors[-cycles:])),
              "settle_x_ps": 1e12 * float(np.mean(errors[-4:])),
              "settle_vctrl_v": float(np.interp(ref[-1], time, data["v(xdut.vctrl)"])),
              "settle_vc_v": float(np.interp(ref[-1], time, data["v(xdut.xlpf.zero)"]))}
    if settle_from is not None:
        result["settle_tau_ns"] = 1e9 * loop.time_constant(
            time, data["v(xdut.vctrl)"], settle_from)
    return result


def segment_figures(data, grid, lock, filter_caps, ratio):
    """Steady state that a transistor segment is settling to.

    The first cycle is the hand-over and is left out. The pump charge and
    the pre-pulse error of the later cycles are extrapolated along the
    injection's own settling ratio, so that a short segment started a few ps
    off its steady state still reads that state. The hand-over's drift is
    the second pulse's error less 1 - beta of the first's.
    """
    time = data["time"]
    ref = grid[grid <= time[-1] - 1e-12]
    if ref.size < 6:
        raise wave.WaveError(f"{ref.size} reference edges, six or more needed")
    c1, c2 = filter_caps
    charge = loop.charge_per_cycle(ref, time, data["v(xdut.vctrl)"],
                                   data["v(xdut.xlpf.zero)"], c1, c2)[1:]
    errors = loop.prepulse_errors(time, data["v(xdut.p0)"], data["v(xdut.inj)"], lock)
    first = -start_error(data) - lock

    # The pump's first pulse after the release meets the dummy node still
    # recovering from the hold, tens of mV low, and puts a few fC more on
    # the filter than the loop does, so the steady charge is fitted from
    # the cycle after it on.
    charge_final, _ = loop.steady_value(charge[1:], ratio)
    error_final, _ = loop.steady_value(errors, ratio)
    last = (time >= ref[-2]) & (time <= ref[-1])
    return {"seg_charge_fc": 1e15 * charge_final,
            "seg_charge_mean_fc": 1e15 * float(np.mean(charge[-4:])),
            "seg_error_ps": 1e12 * error_final,
            "seg_first_ps": 1e12 * first,
            "seg_handover_ps": 1e12 * (errors[0] - ratio * first),
            "seg_dummy_v": float(np.mean(data["v(xdut.xcp.dummy)"][last])),
            "seg_vrep_v": float(np.mean(data["v(xdut.vrep)"][last]))}


def probe_figures(data, vdd, after, at=None, filter_caps=None):
    """p0 falls after `after` that the divider's output follows within half
    a period, from a start-up run of the IP with no reference edge, and at
    time `at` the level that vctrl and the filter's zero node share once
    they are tied, C1 and C2 weighted."""
    time = data["time"]
    late = time > after
    if np.count_nonzero(late) < 10:
        raise wave.WaveError(f"the probe ends before {after:.3g} s")
    level = 0.5 * float(np.mean(data["v(xdut.vvirt)"][late]))
    falls = wave.crossings(time, data["v(xdut.p0)"], level, -1)
    falls = falls[falls > after]
    if falls.size < 3:
        raise wave.WaveError(f"{falls.size} p0 falls after {after:.3g} s")
    period = float(np.median(np.diff(falls)))
    div = wave.crossings(time, data["v(xdut.div)"], 0.5 * vdd, +1)
    followed = [fall for fall in falls if np.any((div > fall) & (div < fall + 0.5 * period))]
    if not followed:
        raise wave.WaveError("the divider follows no p0 fall in the probe")
    result = {"probe_fall": np.array(followed), "probe_period": period}
    if at is not None:
        result["probe_vctrl"] = shared_level(data, at, filter_caps)
    return result


def shared_level(data, at, filter_caps):
    """Level that vctrl and the zero node share at `at` once tied."""
    time = data["time"]
    if filter_caps is None:
        raise wave.WaveError("the probe's vctrl needs the filter's C1,C2")
    if not time[0] <= at <= time[-1]:
        raise wave.WaveError(f"{at:.3g} s lies outside the run")
    c1, c2 = filter_caps
    vctrl = np.interp(at, time, data["v(xdut.vctrl)"])
    zero = np.interp(at, time, data["v(xdut.xlpf.zero)"])
    return float((c1 * zero + c2 * vctrl) / (c1 + c2))


def placement(data, vdd, earliest, latest, lead, hold, filter_caps):
    """First reference edge of a run from the probe's start: the earliest
    followed fall less `lead` that lies in [earliest, latest], the pump's
    release `hold` after it, and the shared level of vctrl there."""
    try:
        falls = probe_figures(data, vdd, earliest)["probe_fall"]
        for fall in falls:
            edge = fall - lead
            if earliest <= edge <= latest:
                release = edge + hold
                return {"probe_fall": fall, "probe_edge": edge, "probe_release": release,
                        "probe_vctrl": shared_level(data, release, filter_caps)}
    except wave.WaveError as error:
        raise wave.WaveError(f"no divider edge to start from in the probe ({error})") from error
    raise wave.WaveError("no divider edge to start from in the probe")


def shifted_placement(data, shift, kvco, frequency, park_tau, vdd, earliest, latest, lead,
                      hold, filter_caps):
    """Placement for a start `shift` volts above the probe's own.

    The ring runs Kvco shift faster from its start on, so each fall moves by
    -(fall - t0) Kvco shift / f, with t0 the phase origin of the probe's
    falls, and the hold's park leaves exp(-t / park_tau) of the shift in
    vctrl at time t. Over the few mV between a probe and the segments of one
    split run this is within 0.25 ps and 0.01 mV of a probe from that start.
    """
    if park_tau <= 0 or frequency <= 0:
        raise wave.WaveError("the shift needs a positive frequency and park time constant")
    try:
        probe = probe_figures(data, vdd, earliest)
        time = data["time"]
        level = 0.5 * float(np.mean(data["v(xdut.vvirt)"][time > earliest]))
        falls = wave.crossings(time, data["v(xdut.p0)"], level, -1)
        for fall in probe["probe_fall"]:
            origin = fall - np.count_nonzero(falls < fall - 0.25 * probe["probe_period"]) \
                * probe["probe_period"]
            moved = fall - (fall - origin) * kvco * shift / frequency
            edge = moved - lead
            if earliest <= edge <= latest:
                release = edge + hold
                return {"probe_fall": moved, "probe_edge": edge, "probe_release": release,
                        "probe_vctrl": shared_level(data, release, filter_caps)
                        + shift * float(np.exp(-release / park_tau))}
    except wave.WaveError as error:
        raise wave.WaveError(f"no divider edge to start from in the probe ({error})") from error
    raise wave.WaveError("no divider edge to start from in the probe")


def state_figures(data, grid, lock, index, twin=None):
    """Loop state at reference edge `index`, where the step starts.

    Alone, the stepped run gives the mean pre-pulse error of up to four
    pulses ahead of that edge, and vctrl and the zero node at it. With its
    twin, which is the same run up to the step, the twin gives the error of
    the step edge's own pulse without the step, which is exactly the state
    that the model starts from; the two runs must then agree up to the step.
    """
    time = data["time"]
    if index < 1 or index >= grid.size:
        raise wave.WaveError(f"state index {index} outside 1..{grid.size - 1}")
    at = grid[index]
    period = grid[1] - grid[0]
    if twin is None:
        errors = pulses_between(data, lock, grid[0], at)[-4:]
        source = data
    else:
        same_run(data, twin, at - 20e-12)
        errors = pulses_between(twin, lock, at, at + period)
        source = twin
    if errors.size == 0:
        raise wave.WaveError(f"no pre-pulse error for the state at edge {index}")
    return {"x0_ps": 1e12 * float(np.mean(errors)),
            "v0_v": float(np.interp(at, source["time"], source["v(xdut.vctrl)"])),
            "vc0_v": float(np.interp(at, source["time"], source["v(xdut.xlpf.zero)"]))}


def same_run(first, second, until, fall_tolerance=0.05e-12, level_tolerance=0.05e-3):
    """Two runs of one deck up to `until`: the same p0 falls and vctrl."""
    early = first["v(xdut.p0)"][first["time"] < until]
    if early.size < 10:
        raise wave.WaveError(f"the runs hold nothing before {until:.4g} s")
    level = 0.5 * (np.percentile(early, 98) + np.percentile(early, 2))
    falls = []
    for data in (first, second):
        time = data["time"]
        if time[-1] < until:
            raise wave.WaveError(f"a run ends before {until:.4g} s")
        crossing = wave.crossings(time, data["v(xdut.p0)"], level, -1)
        falls.append(crossing[crossing < until])
    if falls[0].size != falls[1].size or falls[0].size == 0:
        raise wave.WaveError(f"{falls[0].size} and {falls[1].size} p0 falls before the step")
    if np.max(np.abs(falls[0] - falls[1])) > fall_tolerance:
        raise wave.WaveError("the stepped run and its twin part before the step")
    levels = [np.interp(until, data["time"], data["v(xdut.vctrl)"]) for data in (first, second)]
    if abs(levels[0] - levels[1]) > level_tolerance:
        raise wave.WaveError("the stepped run's vctrl leaves its twin's before the step")


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def step_figures(data, grid, vdd, index, step, predicted, twin=None):
    """Measured step response, its worst difference from the model, and the
    sign of the first correction (+1 when the output moves towards the step)."""
    time = data["time"]
    ref = grid[grid <= time[-1] - 1e-12]
    rises = wave.crossings(time, data["v(clk_out)"], 0.5 * vdd, +1)
    twin_rises = None
    if twin is not None:
        twin_rises = wave.crossings(twin["time"], twin["v(clk_out)"], 0.5 * vdd, +1)
    response = loop.step_response(ref, rises, twin_rises, index)
    predicted = np.asarray(predicted, dtype=float)
    count = min(response.size, predicted.size)
    if count < 4:
        raise wave.WaveError(f"{count} cycles of step response")
    return {"step_phase_ps": 1e12 * response[:count],
            "step_error_pct": loop.step_error_pct(response[:count], predicted[:count], step),
            "correction_sign": float(np.sign(response[0] * step))}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def show(result):
    for name, value in result.items():
        for item in np.atleast_1d(value):
            print(f"{name} = {item:.6g}")


def on_grid(commands, name):
    """A command on one run's waveform with its reference grid."""
    command = commands.add_parser(name)
    command.add_argument("wave")
    command.add_argument("--grid", type=float, required=True, help="first reference edge, s")
    command.add_argument("--period", type=float, required=True)
    return command


def filter_caps(text):
    caps = [float(value) for value in text.split(",")]
    if len(caps) != 2:
        raise wave.WaveError("--filter takes C1,C2")
    return caps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.loopbench")
    commands = parser.add_subparsers(dest="command", required=True)

    settled = on_grid(commands, "figures")
    settled.add_argument("--vdd", type=float, required=True)
    settled.add_argument("--before", type=int, required=True, help="index of the step edge")
    settled.add_argument("--lock", type=float, required=True, help="lock point, s")
    settled.add_argument("--filter", required=True, help="C1,C2 in F")
    settled.add_argument("--settle-from", type=float)
    settled.add_argument("--no-step", action="store_true",
                         help="the run has no step at --before")

    stepped = on_grid(commands, "step")
    stepped.add_argument("--vdd", type=float, required=True)
    stepped.add_argument("--index", type=int, required=True)
    stepped.add_argument("--step", type=float, required=True)
    stepped.add_argument("--predicted", required=True, help="model response, ps, comma list")
    stepped.add_argument("--twin")

    settle = on_grid(commands, "settle")
    settle.add_argument("--lock", type=float, required=True)
    settle.add_argument("--settle-from", type=float)

    segment = on_grid(commands, "segment")
    segment.add_argument("--lock", type=float, required=True)
    segment.add_argument("--filter", required=True)
    segment.add_argument("--ratio", type=float, required=True, help="1 - beta")

    state = on_grid(commands, "state")
    state.add_argument("--lock", type=float, required=True)
    state.add_argument("--index", type=int, required=True)
    state.add_argument("--twin")

    probe = commands.add_parser("probe")
    probe.add_argument("wave")
    probe.add_argument("--vdd", type=float, required=True)
    probe.add_argument("--earliest", type=float, required=True, help="s")
    probe.add_argument("--latest", type=float, required=True, help="s")
    probe.add_argument("--lead", type=float, required=True,
                       help="followed fall less the edge, s")
    probe.add_argument("--hold", type=float, required=True, help="release after the edge, s")
    probe.add_argument("--filter", required=True, help="C1,C2 in F")
    probe.add_argument("--shift", type=float, help="start above the probe's, V")
    probe.add_argument("--kvco", type=float, help="ring's Kvco, Hz/V")
    probe.add_argument("--frequency", type=float, help="ring frequency, Hz")
    probe.add_argument("--park-tau", type=float, help="park time constant, s")

    level = commands.add_parser("level")
    level.add_argument("wave")
    level.add_argument("--at", type=float, required=True, help="s")
    level.add_argument("--filter", required=True, help="C1,C2 in F")

    args = parser.parse_args(argv)
    try:
        data = wave.load(args.wave)
        caps = filter_caps(args.filter) if getattr(args, "filter", None) else None
        if args.command == "probe":
            show(probe_command(data, args, caps))
            return 0
        if args.command == "level":
            show({"level_v": shared_level(data, args.at, caps)})
            return 0
        grid = reference_grid(args.grid, args.period, data["time"][-1])
        if args.command == "settle":
            result = settle_figures(data, grid, args.lock, settle_from=args.settle_from)
        elif args.command == "segment":
            result = segment_figures(data, grid, args.lock, caps, args.ratio)
        elif args.command == "state":
            twin = wave.load(args.twin) if args.twin else None
            result = state_figures(data, grid, args.lock, args.index, twin)
        elif args.command == "figures":
            result = figures(data, grid, args.vdd, args.before, args.lock, caps,
                             settle_from=args.settle_from, stepped=not args.no_step)
            result["x0_ps"] = 1e12 * result.pop("x0")
            result["v0_v"] = result.pop("v0")
            result["vc0_v"] = result.pop("vc0")
        else:
            predicted = 1e-12 * np.array([float(value) for value in args.predicted.split(",")])
            twin = wave.load(args.twin) if args.twin else None
            result = step_figures(data, grid, args.vdd, args.index, args.step,
                                  predicted, twin)
    except (wave.WaveError, KeyError, ValueError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    show(result)
    return 0


def probe_command(data, args, caps):
    """One probe, read for its own start or for one `shift` volts above."""
    timing = (args.vdd, args.earliest, args.latest, args.lead, args.hold, caps)
    given = [value is not None for value in (args.shift, args.kvco, args.frequency, args.park_tau)]
    if not any(given):
        return placement(data, *timing)
    if not all(given):
        raise wave.WaveError("--shift, --kvco, --frequency and --park-tau go together")
    return shifted_placement(data, args.shift, args.kvco, args.frequency, args.park_tau,
                             *timing)


if __name__ == "__main__":
    sys.exit(main())
