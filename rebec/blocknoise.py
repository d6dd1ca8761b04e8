# ==============================================================================
# blocknoise.py  pump noise, on-time and edge timing noise
# ==============================================================================

import argparse
import json
import math
import sys

import numpy as np

from rebec import isf, wave
from rebec.model.noise import edge_terms
from rebec.model.params import ModelError

GAINS = ("low", "high")
EDGES = ("reference_edge", "output_edge")

# The pump's white level is read on this span, above the flicker corner and
# below the roll-off of its bias nodes (Hz).
PLATEAU = (1e6, 1e8)
PLATEAU_FLATNESS = 0.2

# Up and down must start within this of each other (s) for their widths to
# be the zero-error widths: 20 ps of skew moves the later pulse by 3 ps.
ALIGNED = 2e-12

# Sample spacing of the replayed taps (s)
REPLAY_SPACING = 5e-12

# The kick runs of an edge start from a quiet run's levels, read between its
# time steps, at their kicks, so their quiet copies may cross this far
# apart (s); 0.11 ps was seen at tt.
QUIET_SPREAD = 0.5e-12


# ------------------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------------------

def read_noise(path):
    """Frequency (Hz) and one-sided density of a noise run's wrdata table.

    The deck reads the pump's current through a 1 V/A transresistance, so the
    squared output spectrum is the current density in A^2/Hz.
    """
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise wave.WaveError(f"{path}: {error}") from error
    if names != ["frequency", "onoise_spectrum"]:
        raise wave.WaveError(f"{path}: header {names} is not frequency onoise_spectrum")
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise wave.WaveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    frequency, amplitude = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(amplitude >= 0)):
        raise wave.WaveError(f"{path}: non-finite or negative values")
    if np.any(np.diff(frequency) <= 0):
        raise wave.WaveError(f"{path}: frequencies do not ascend")
    return frequency, amplitude ** 2


def white_level(frequency, density, span=PLATEAU, flatness=PLATEAU_FLATNESS):
    """Median density over span, which must be covered and flat within flatness."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= span[0] * (1 - 1e-9)) & (frequency <= span[1] * (1 + 1e-9))
    if frequency[0] > span[0] * (1 + 1e-9) or frequency[-1] < span[1] * (1 - 1e-9) \
            or np.count_nonzero(inside) < 3:
        raise wave.WaveError(f"the table does not cover {span[0]:.3g} to {span[1]:.3g} Hz")
    level = float(np.median(density[inside]))
    if level <= 0 or np.ptp(density[inside]) > flatness * level:
        raise wave.WaveError(f"no white plateau from {span[0]:.3g} to {span[1]:.3g} Hz")
    return level


# ------------------------------------------------------------------------------
# Pump on-time
# ------------------------------------------------------------------------------

def pulse(time, value, level, after, longest):
    """Rise and width of the first high pulse that rises after `after`."""
    rises = wave.crossings(time, value, level, +1)
    rises = rises[rises > after]
    if rises.size == 0:
        raise wave.WaveError(f"no rising edge after {after:.4g} s")
    falls = wave.crossings(time, value, level, -1)
    falls = falls[falls > rises[0]]
    if falls.size == 0 or falls[0] - rises[0] > longest:
        raise wave.WaveError(f"the edge at {rises[0]:.4g} s does not start a pulse "
                             f"shorter than {longest:.3g} s")
    return float(rises[0]), float(falls[0] - rises[0])


def on_time(data, vdd, period, start, aligned=ALIGNED):
    """Up and down widths at mid-supply with the detector's inputs aligned.

    Each cycle whose ref_r edge lies after start must have its div edge
    within `aligned` of it, and each of up and dn a high pulse that starts
    after both inputs have risen and ends within a quarter period. Returns
    the median widths and their mean, the pump's on-time.
    """
    time = data["time"]
    level = 0.5 * vdd
    ref = wave.crossings(time, data["v(xpfd.ref_r)"], level, +1)
    div = wave.crossings(time, data["v(div)"], level, +1)
    ref = ref[(ref >= start) & (ref + 0.25 * period < time[-1])]
    if ref.size == 0:
        raise wave.WaveError(f"no whole cycle after {start:.4g} s")
    widths = {"up": [], "dn": []}
    skews = []
    for edge in ref:
        nearest = div[np.argmin(np.abs(div - edge))] if div.size else math.inf
        skew = nearest - edge
        if abs(skew) > aligned:
            raise wave.WaveError(f"div is {skew:.3g} s from ref_r at {edge:.4g} s, "
                                 f"more than {aligned:.3g} s")
        skews.append(skew)
        first = min(edge, nearest)
        for name in widths:
            rise, width = pulse(time, data[f"v({name})"], level, first - 0.25 * period,
                                0.25 * period)
            if not first < rise < first + 0.25 * period:
                raise wave.WaveError(f"{name} rises at {rise:.4g} s, not after the "
                                     f"input edges at {first:.4g} s")
            widths[name].append(width)
    up = float(np.median(widths["up"]))
    dn = float(np.median(widths["dn"]))
    return {"up_width": up, "dn_width": dn, "on_time": 0.5 * (up + dn),
            "skew": float(max(skews, key=abs))}


# ------------------------------------------------------------------------------
# Output edge replay
# ------------------------------------------------------------------------------

def output_window(data, vdd, before, after, skip=1.2e-9):
    """The last p0 rise whose clk_out rise follows it, with room around it.

    p0 is read at half the mean of vvirt, on which it swings, and clk_out at
    mid-supply. Returns the window's start and stop and the two edges.
    """
    time = data["time"]
    vvirt = float(np.mean(data["v(vvirt)"][time > skip]))
    rises = wave.crossings(time, data["v(p0)"], 0.5 * vvirt, +1)
    outputs = wave.crossings(time, data["v(clk_out)"], 0.5 * vdd, +1)
    falls = wave.crossings(time, data["v(p0)"], 0.5 * vvirt, -1)
    if falls.size < 3:
        raise wave.WaveError("the ring does not run")
    quarter = 0.25 * float(np.mean(np.diff(falls)))
    for rise in rises[::-1]:
        if rise - before < skip or rise + after > time[-1]:
            continue
        follow = outputs[(outputs > rise) & (outputs < rise + quarter)]
        if follow.size:
            if follow[0] > rise + after:
                raise wave.WaveError(f"clk_out rises {follow[0] - rise:.3g} s after p0, "
                                     f"past the window's end")
            return {"start": float(rise - before), "stop": float(rise + after),
                    "p0_rise": float(rise), "clk_out_rise": float(follow[0]), "vvirt": vvirt}
    raise wave.WaveError("no p0 rise with a clk_out rise after it inside the run")


def replay(data, sources, nodes, start, stop, shift=0.0, spacing=REPLAY_SPACING):
    """PWL text of each source from `shift` into the window start to stop,
    on the window's time less shift, and the level of each node at the
    window's start.

    Every PWL corner restarts ngspice's step control, so the ring run's own
    samples (1.5 ps apart) are thinned to a grid of `spacing` from start;
    the taps bend over tens of ps, and 5 ps leaves them within about 1 mV.
    """
    time = data["time"]
    if start < time[0] or stop > time[-1] or stop <= start or spacing <= 0:
        raise wave.WaveError(f"window {start:.4g} to {stop:.4g} s outside the run")
    if not 0 <= shift < stop - start:
        raise wave.WaveError(f"shift {shift:.3g} s lies outside the window")
    grid = start + spacing * np.arange(int(math.ceil((stop - start) / spacing)) + 1)
    points = np.concatenate(([start + shift], grid[grid > start + shift + 1e-15]))
    points[-1] = min(points[-1], stop)
    waves = {}
    for name in sources:
        if f"v({name})" not in data:
            raise wave.WaveError(f"no v({name}) in the run")
        values = np.interp(points, time, data[f"v({name})"])
        waves[name] = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(points - points[0], values))
    levels = {}
    for name in nodes:
        if f"v({name})" not in data:
            raise wave.WaveError(f"no v({name}) in the run")
        levels[name] = float(np.interp(start, time, data[f"v({name})"]))
    return waves, levels


# ------------------------------------------------------------------------------
# Edge kicks and bias points
# ------------------------------------------------------------------------------

def single_kicks(kicks):
    """Node, time and charge of each copy of a kick table, one kick a copy."""
    result = {}
    for copy, (node, times, charges, _) in kicks.items():
        if times.size != 1:
            raise wave.WaveError(f"copy {copy} holds {times.size} kicks, not one")
        result[copy] = (node, float(times[0]), float(charges[0]))
    return result


def kick_times(runs):
    """The offsets of the kicks of every run on the edge's time, which every
    node must share. runs pairs each kick table with the time into the edge
    at which its run starts."""
    by_node = {}
    for kicks, shift in runs:
        for node, time, _ in single_kicks(kicks).values():
            by_node.setdefault(node, []).append(time + shift)
    if not by_node:
        raise wave.WaveError("no kicks")
    offsets = None
    for node, times in by_node.items():
        times = np.sort(times)
        if np.any(np.diff(times) <= 0):
            raise wave.WaveError(f"node {node} is kicked twice at one offset")
        if offsets is None:
            offsets = times
        elif times.size != offsets.size or np.any(np.abs(times - offsets) > 1e-18):
            raise wave.WaveError(f"node {node} is kicked at other offsets than the rest")
    return offsets


def bias_levels(data, times):
    """Every quiet node's level at the given times: names and a (times, nodes) array."""
    names, columns = [], []
    for key, values in data.items():
        if key == "time":
            continue
        if not (key.startswith("v(xquiet.") and key.endswith(")")):
            raise wave.WaveError(f"node column {key} is not a quiet copy's node")
        names.append(key[len("v(xquiet."):-1])
        columns.append(np.interp(times, data["time"], values))
    if not names:
        raise wave.WaveError("no quiet node in the run")
    if times[0] < data["time"][0] or times[-1] > data["time"][-1]:
        raise wave.WaveError("kick offsets lie outside the run")
    return names, np.column_stack(columns)


def edge_time(time, value, level):
    """The one rising crossing of an edge run."""
    crossings = wave.crossings(time, value, level, +1)
    if crossings.size != 1:
        raise wave.WaveError(f"{crossings.size} rising crossings of {level:.3g} V, not one")
    return float(crossings[0])


def edge_isf(runs, edge, level):
    """h of every kicked node at the shared offsets, in s/C.

    runs holds each kick run's waveforms, its kick table and the time into
    the edge at which it starts. A kicked copy is read against its own run's
    quiet copy, with which it shares every time step: h is the kicked copy's
    crossing less the quiet copy's, over the kick's charge, so a positive h
    delays the edge. Returns the offsets, {node: h}, the quiet edge's time
    and the spread of the runs' quiet edges.
    """
    offsets = kick_times([(kicks, shift) for _, kicks, shift in runs])
    quiet = f"v(xquiet.{edge})"
    sensitivity = {}
    references = []
    for data, kicks, shift in runs:
        if quiet not in data:
            raise wave.WaveError(f"a run has no {quiet}")
        reference = edge_time(data["time"], data[quiet], level)
        references.append(reference + shift)
        for copy, (node, time, charge) in single_kicks(kicks).items():
            name = f"v(x{copy}.{edge})"
            if name not in data:
                raise wave.WaveError(f"a run has no {name}")
            moved = edge_time(data["time"], data[name], level) - reference
            row = sensitivity.setdefault(node, np.full(offsets.size, np.nan))
            row[int(np.argmin(np.abs(offsets - time - shift)))] = moved / charge
    for node, row in sensitivity.items():
        if not np.all(np.isfinite(row)):
            raise wave.WaveError(f"node {node} lacks a kick at some offset")
    if np.ptp(references) > QUIET_SPREAD:
        raise wave.WaveError(f"the quiet copies of the runs cross {np.ptp(references):.3g} s apart")
    return offsets, sensitivity, float(np.mean(references)), float(np.ptp(references))


def restart_levels(data, time, skip=()):
    """.ic text of every quiet node's level at `time`, less the nodes in skip."""
    names, values = bias_levels(data, np.array([time]))
    levels = [f"v({name})={value:.9g}" for name, value in zip(names, values[0])
              if name not in skip]
    return ".ic " + " ".join(levels)


def edge_noise(offsets, sensitivity, noise, frequency):
    """A and B(f) of the edge, in total and by node, through edge_terms."""
    nodes = sorted(sensitivity)
    if set(noise) != set(nodes):
        raise wave.WaveError(f"noise tables for {sorted(noise)}, kicks for {nodes}")
    h = np.array([sensitivity[node] for node in nodes])
    spectra = np.array([noise[node] for node in nodes])
    try:
        a, b = edge_terms(offsets, h, spectra, frequency)
        by_node = {node: edge_terms(offsets, h[index], spectra[index], frequency)
                   for index, node in enumerate(nodes)}
    except ModelError as error:
        raise wave.WaveError(str(error)) from error
    return a, b, by_node


def edge_section(offsets, sensitivity, noise, frequency, charge, reference):
    a, b, by_node = edge_noise(offsets, sensitivity, noise, frequency)
    section = {"white_s2": a, "flicker_s2_per_hz": [float(value) for value in b],
               "frequency_hz": [float(value) for value in frequency],
               "edge_time_s": reference, "kicks": int(offsets.size * len(sensitivity)),
               "bias_points": int(offsets.size), "charge_c": charge, "nodes": {}}
    for node, (a_node, b_node) in by_node.items():
        section["nodes"][node] = {
            "white_s2": a_node,
            "flicker_s2_per_hz_at_1mhz": isf.at_frequency(frequency, b_node, 1e6),
            "kick_offset_s": [float(value) for value in offsets],
            "isf_s_per_c": [float(value) for value in sensitivity[node]]}
    return section


def edge_figures(name, section):
    """Printed figures of an edge section, read back from it."""
    if not isinstance(section, dict):
        raise wave.WaveError(f"{name} is not a section")
    a = section.get("white_s2")
    if not isinstance(a, (int, float)) or not math.isfinite(a) or a <= 0:
        raise wave.WaveError(f"{name} white_s2 is {a!r}")
    frequency = np.asarray(section.get("frequency_hz", []), dtype=float)
    b = np.asarray(section.get("flicker_s2_per_hz", []), dtype=float)
    if frequency.size < 2 or frequency.shape != b.shape or not np.all(np.isfinite(b)):
        raise wave.WaveError(f"{name}: frequency and flicker lists do not match")
    try:
        flicker = isf.at_frequency(frequency, b, 1e6)
    except isf.IsfError as error:
        raise wave.WaveError(f"{name}: {error}") from error
    nodes = section.get("nodes")
    if not isinstance(nodes, dict) or not nodes:
        raise wave.WaveError(f"{name} has no nodes")
    worst = max(nodes, key=lambda node: nodes[node]["white_s2"])
    return {f"{name}_jitter_fs": 1e15 * math.sqrt(a / 2),
            f"{name}_flicker_1mhz_s2_per_hz": flicker,
            f"{name}_largest_white_share": nodes[worst]["white_s2"] / a}


# ------------------------------------------------------------------------------
# Result file
# ------------------------------------------------------------------------------

def load_result(path):
    try:
        with open(path) as handle:
            result = json.load(handle)
    except (OSError, ValueError) as error:
        raise wave.WaveError(f"{path}: {error}") from error
    if not isinstance(result, dict):
        raise wave.WaveError(f"{path}: not a JSON object")
    return result


def save_result(path, result):
    with open(path, "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")


def pump_section(tables, on):
    """The pump's part of the result: tables maps gain to (frequency, density)."""
    section = {}
    for gain in GAINS:
        frequency, density = tables[gain]
        section[f"gain_{gain}"] = {"frequency_hz": [float(value) for value in frequency],
                                   "current_a2_per_hz": [float(value) for value in density]}
    section["on_time_s"] = on["on_time"]
    return section


def pump_figures(section):
    """Printed figures of a pump section, read back from its tables."""
    figures = {}
    for gain in GAINS:
        table = section.get(f"gain_{gain}")
        if not isinstance(table, dict):
            raise wave.WaveError(f"no gain_{gain} table in the pump section")
        frequency = np.asarray(table.get("frequency_hz", []), dtype=float)
        density = np.asarray(table.get("current_a2_per_hz", []), dtype=float)
        if frequency.size < 2 or frequency.shape != density.shape:
            raise wave.WaveError(f"gain_{gain}: frequency and density lists do not match")
        figures[f"pump_white_{gain}_a2_per_hz"] = white_level(frequency, density)
    value = section.get("on_time_s")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise wave.WaveError(f"pump on_time_s is {value!r}")
    figures["on_time_ps"] = 1e12 * section["on_time_s"]
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def show(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def command_pump(args):
    tables = {"low": read_noise(args.low), "high": read_noise(args.high)}
    on = on_time(wave.load(args.on_time), args.vdd, args.period, args.start)
    section = pump_section(tables, on)
    save_result(args.json, {"pump": section})
    figures = pump_figures(section)
    figures["up_width_ps"] = 1e12 * on["up_width"]
    figures["dn_width_ps"] = 1e12 * on["dn_width"]
    figures["on_time_skew_ps"] = 1e12 * on["skew"]
    return figures


def kick_runs(kicks, shifts):
    if len(kicks) != len(shifts):
        raise wave.WaveError(f"{len(kicks)} kick tables for {len(shifts)} start times")
    return [(isf.read_kicks(path), shift) for path, shift in zip(kicks, shifts)]


def command_bias(args):
    offsets = kick_times(kick_runs(args.kicks, args.shifts))
    names, values = bias_levels(wave.load(args.nodes), offsets)
    isf.write_bias(args.out, offsets, names, values)
    return {"points": offsets.size, "nodes": len(names)}


def command_edge(args):
    result = load_result(args.json)
    if len(args.wave) != len(args.kicks):
        raise wave.WaveError(f"{len(args.wave)} kick runs for {len(args.kicks)} kick tables")
    tables = kick_runs(args.kicks, args.shifts)
    runs = [(wave.load(path), kicks, shift) for path, (kicks, shift) in zip(args.wave, tables)]
    offsets, sensitivity, reference, spread = edge_isf(runs, args.edge, args.level)
    times, held, values = isf.read_bias(args.bias)
    if times.size != offsets.size or np.any(np.abs(times - offsets) > 1e-15):
        raise wave.WaveError("the bias points are not the kick offsets")
    isf.check_holds(args.op_levels, args.op_currents, held, values)
    noise = {}
    frequency = None
    for item in args.noise:
        node, _, path = item.partition("=")
        if not path:
            raise wave.WaveError(f"--noise takes node=path, not {item}")
        this, noise[node] = isf.read_noise(path, offsets.size)
        if frequency is not None and (this.shape != frequency.shape or np.any(this != frequency)):
            raise wave.WaveError(f"{path}: another frequency sweep")
        frequency = this
    charge = float(np.median([abs(c) for kicks, _ in tables
                              for _, _, c in single_kicks(kicks).values()]))
    section = edge_section(offsets, sensitivity, noise, frequency, charge, reference)
    result[args.name] = section
    save_result(args.json, result)
    figures = edge_figures(args.name, section)
    figures[f"{args.name}_white_s2"] = section["white_s2"]
    figures[f"{args.name}_quiet_spread_ps"] = 1e12 * spread
    return figures


def command_crossing(args):
    data = wave.load(args.wave)
    if args.node not in data:
        raise wave.WaveError(f"{args.wave} has no {args.node}")
    return {"time": edge_time(data["time"], data[args.node], args.level)}


def command_restart(args):
    text = restart_levels(wave.load(args.nodes), args.time, args.skip)
    with open(args.out, "w") as handle:
        handle.write(text + "\n")
    return {"time": args.time}


def command_replay(args):
    data = wave.load(args.wave)
    window = output_window(data, args.vdd, args.before, args.after)
    waves, levels = replay(data, ("p0", "p1", "p2", "vvirt"), args.nodes,
                           window["start"], window["stop"], args.shift)
    with open(args.out, "w") as handle:
        for name, text in waves.items():
            handle.write(f"V{name} {name} 0 pwl({text})\n")
        handle.write(".ic " + " ".join(f"v({node})={value:.9g}"
                                       for node, value in levels.items()) + "\n")
    return {"p0_rise": window["p0_rise"] - window["start"],
            "clk_out_rise": window["clk_out_rise"] - window["start"],
            "vvirt": window["vvirt"]}


def command_summary(args):
    result = load_result(args.json)
    if "pump" not in result:
        raise wave.WaveError(f"{args.json}: no pump section")
    figures = pump_figures(result["pump"])
    for name in EDGES:
        if name in result:
            figures.update(edge_figures(name, result[name]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="block noise measurements")
    commands = parser.add_subparsers(dest="command", required=True)
    pump = commands.add_parser("pump")
    pump.add_argument("--low", required=True, help="noise table, gain low")
    pump.add_argument("--high", required=True, help="noise table, gain high")
    pump.add_argument("--on-time", required=True, help="detector and pump waveform")
    pump.add_argument("--vdd", type=float, required=True)
    pump.add_argument("--period", type=float, required=True)
    pump.add_argument("--start", type=float, required=True,
                      help="cycles whose ref_r edge is earlier are settling, s")
    pump.add_argument("--json", required=True)
    bias = commands.add_parser("bias")
    bias.add_argument("nodes", help="quiet copy's node levels from the kick run")
    bias.add_argument("--out", required=True)
    bias.add_argument("--kicks", nargs="+", required=True)
    bias.add_argument("--shifts", nargs="+", type=float, required=True,
                      help="start of each kick run on the edge's time, s")
    edge = commands.add_parser("edge")
    edge.add_argument("--name", required=True, choices=EDGES)
    edge.add_argument("--wave", nargs="+", required=True, help="kick runs")
    edge.add_argument("--kicks", nargs="+", required=True, help="their kick tables, in order")
    edge.add_argument("--shifts", nargs="+", type=float, required=True,
                      help="start of each kick run on the edge's time, s")
    edge.add_argument("--edge", required=True, help="node whose rising edge is timed")
    edge.add_argument("--level", type=float, required=True)
    edge.add_argument("--bias", required=True)
    edge.add_argument("--op-levels", required=True)
    edge.add_argument("--op-currents", required=True)
    edge.add_argument("--json", required=True)
    edge.add_argument("--noise", nargs="+", required=True, help="node=path")
    crossing = commands.add_parser("crossing")
    crossing.add_argument("wave")
    crossing.add_argument("--node", required=True)
    crossing.add_argument("--level", type=float, required=True)
    again = commands.add_parser("replay")
    again.add_argument("wave", help="ring run with the taps, vvirt and the nodes")
    again.add_argument("--vdd", type=float, required=True)
    again.add_argument("--before", type=float, required=True, help="window before p0's rise, s")
    again.add_argument("--after", type=float, required=True, help="window after p0's rise, s")
    again.add_argument("--shift", type=float, default=0.0,
                       help="the sources start this far into the window, s")
    again.add_argument("--out", required=True)
    again.add_argument("--nodes", nargs="+", required=True, help="nodes to start at their level")
    restart = commands.add_parser("restart")
    restart.add_argument("nodes", help="quiet run's node levels")
    restart.add_argument("--time", type=float, required=True)
    restart.add_argument("--out", required=True)
    restart.add_argument("--skip", nargs="*", default=[], help="nodes that a source drives")
    summary = commands.add_parser("summary")
    summary.add_argument("json")
    args = parser.parse_args(argv)

    handlers = {"pump": command_pump, "bias": command_bias, "edge": command_edge,
                "crossing": command_crossing, "replay": command_replay,
                "restart": command_restart,
                "summary": command_summary}
    try:
        result = handlers[args.command](args)
    except (wave.WaveError, isf.IsfError) as error:
        print(f"blocknoise: {error}", file=sys.stderr)
        return 1
    show(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
