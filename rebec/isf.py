# ==============================================================================
# isf.py  impulse sensitivity from charge kicks, and the ring's noise
# ==============================================================================

import argparse
import json
import math
import sys

import numpy as np

from rebec import wave
from rebec.model.noise import edge_terms, sample_spectrum
from rebec.model.params import ModelError

FIGURE_OFFSETS = {"100khz": 1e5, "1mhz": 1e6}

# Held levels must read back within this of the bias table (V)
HOLD_TOLERANCE = 1e-6

# The crossing before a kick is the last one this share of a period or more
# ahead of the kick's centre, and the schedule places kicks twice as far
# after the crossing that read the kick before.
LEAD = 0.01


class IsfError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kick schedule
# ------------------------------------------------------------------------------

def schedule(start, period, count, settle, margin=0.15, readings=(0.0,), guard=2 * LEAD):
    """Kick centre times for `count` phases spread over the cycle.

    The phases are (k + 1/2) / count of the cycle, counted from `start`, a
    rising edge of the first edge node. `readings` are the phases at which
    the edge nodes cross, rising, in each cycle. A kick is read at the first
    crossing `settle` periods or more after it, and `margin` periods more
    for the drift of the estimated period. The next kick is the remaining
    phase that comes soonest, `guard` periods or more after that crossing.
    Returns the times and the number of cycles used, up to the last reading.
    """
    if count < 1 or period <= 0 or settle <= 0 or margin < 0:
        raise IsfError("kick schedule needs a count, a period and a settling time")
    readings = np.sort(np.mod(np.asarray(readings, dtype=float), 1.0))
    if readings.size == 0:
        raise IsfError("no reading edge in the cycle")
    left = list((np.arange(count) + 0.5) / count)
    ready = 0.0
    kicks = []
    while left:
        later = [math.ceil(ready + guard - phase) + phase for phase in left]
        best = int(np.argmin(later))
        kick = later[best]
        left.pop(best)
        kicks.append(kick)
        due = kick + settle + margin
        ready = min(math.ceil(due - reading) + reading for reading in readings)
    return start + period * np.array(kicks), ready


# ------------------------------------------------------------------------------
# Kick shifts
# ------------------------------------------------------------------------------

def read_kicks(path):
    """Kick table rows: copy, node, centre time (s), charge (C), settling
    time in periods. Returns {copy: (node, times, charges, settle)}."""
    copies = {}
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if header != ["copy", "node", "time", "charge", "settle"]:
                raise IsfError(f"{path}: header {header} is not a kick table's")
            for number, line in enumerate(handle, start=2):
                words = line.split()
                if not words:
                    continue
                if len(words) != 5:
                    raise IsfError(f"{path}:{number}: {len(words)} fields")
                copy, node = words[:2]
                time, charge, settle = (float(word) for word in words[2:])
                entry = copies.setdefault(copy, (node, [], [], settle))
                if entry[0] != node or entry[3] != settle:
                    raise IsfError(f"{path}:{number}: copy {copy} changes node or settling time")
                entry[1].append(time)
                entry[2].append(charge)
    except OSError as error:
        raise IsfError(f"{path}: {error}") from error
    except ValueError as error:
        if isinstance(error, IsfError):
            raise
        raise IsfError(f"{path}: {error}") from error
    if not copies:
        raise IsfError(f"{path}: no kicks")
    result = {}
    for copy, (node, times, charges, settle) in copies.items():
        times, charges = np.array(times), np.array(charges)
        if np.any(np.diff(times) <= 0) or np.any(charges == 0) or not np.all(np.isfinite(charges)):
            raise IsfError(f"{path}: copy {copy} has unordered times or a zero charge")
        result[copy] = (node, times, charges, settle)
    return result


def matched_edges(time, quiet, kicked, level):
    """Rising crossings of the quiet and the kicked copy, paired by count."""
    first = wave.crossings(time, quiet, level, +1)
    second = wave.crossings(time, kicked, level, +1)
    count = min(first.size, second.size)
    if count < 3 or abs(first.size - second.size) > 1:
        raise IsfError(f"the copies cross {first.size} and {second.size} times")
    first, second = first[:count], second[:count]
    period = float(np.median(np.diff(first)))
    if np.any(np.abs(second - first) > 0.25 * period):
        raise IsfError("a kicked edge lies more than a quarter period from its quiet edge")
    return first, second


def kick_shifts(time, quiet, kicked, kicks, level, settle):
    """Phase and timing shift of each kick.

    quiet and kicked hold the waveforms of the edge nodes, the first of
    which sets the phase. The shift of a kick is the change of (kicked -
    quiet) crossing time, over the rising crossings of every edge node, from
    the last crossing before it to the first one `settle` periods or more
    after it, which must come no later than the crossing before the next
    kick. The phase is the kick's place in its quiet cycle of the first
    edge node, 0 to 1. The drift is the change of the shift at the next
    crossing, where that crossing also comes before the next kick, and NaN
    elsewhere.
    """
    if len(quiet) != len(kicked) or not quiet:
        raise IsfError("the copies have different edge nodes")
    pairs = [matched_edges(time, one, other, level) for one, other in zip(quiet, kicked)]
    reference = pairs[0][0]
    period = float(np.median(np.diff(reference)))
    edges = np.concatenate([first for first, _ in pairs])
    delta = np.concatenate([second - first for first, second in pairs])
    order = np.argsort(edges)
    edges, delta = edges[order], delta[order]

    # a crossing just ahead of a kick's centre already sees its leading half
    kicks = np.asarray(kicks, dtype=float)
    before = np.searchsorted(edges, kicks - LEAD * period) - 1
    after = np.searchsorted(edges, kicks + settle * period)
    if np.any(before < 0):
        raise IsfError("a kick comes before the first rising edge")
    if np.any(after >= edges.size):
        raise IsfError("the run ends before the last kick has settled")
    if np.any(after[:-1] > before[1:]):
        late = int(np.argmax(after[:-1] > before[1:]))
        raise IsfError(f"kick at {kicks[late + 1]:.6g} s comes before kick at "
                       f"{kicks[late]:.6g} s has settled")
    if np.any(before[1:] == before[:-1]):
        raise IsfError("two kicks between one pair of edges")
    if abs(delta[before[0]]) > 1e-5 * period:
        raise IsfError("the copies differ before the first kick")

    start = np.searchsorted(reference, kicks) - 1
    if np.any(start < 0) or np.any(start + 1 >= reference.size):
        raise IsfError("a kick lies outside the first edge node's cycles")
    phase = (kicks - reference[start]) / (reference[start + 1] - reference[start])
    limit = np.append(before[1:], edges.size - 1)
    later = np.minimum(after + 1, edges.size - 1)
    drift = np.where(after + 1 <= limit, delta[later] - delta[after], np.nan)
    return phase, delta[after] - delta[before], drift


def isf(data, kicks, edges, level):
    """h(phase) of every kicked copy: {copy: (node, phase, h, drift)} with h
    and the drift of h at the crossing after its reading in s/C, ordered by
    phase. A positive h delays the edges. `edges` lists the edge nodes, the
    first of which sets the phase."""
    edges = [edges] if isinstance(edges, str) else list(edges)
    quiet = []
    for edge in edges:
        name = f"v(xquiet.{edge})"
        if name not in data:
            raise IsfError(f"the run has no {name}")
        quiet.append(data[name])
    result = {}
    for copy, (node, times, charges, settle) in kicks.items():
        kicked = []
        for edge in edges:
            name = f"v(x{copy}.{edge})"
            if name not in data:
                raise IsfError(f"the run has no {name}")
            kicked.append(data[name])
        phase, shift, drift = kick_shifts(data["time"], quiet, kicked, times, level, settle)
        order = np.argsort(phase)
        result[copy] = (node, phase[order], (shift / charges)[order], (drift / charges)[order])
    return result


def settling(h, drift):
    """Largest drift of h a cycle after its reading, over the largest |h|;
    NaN when no kick had a spare cycle."""
    known = drift[np.isfinite(drift)]
    if known.size == 0:
        return float("nan")
    return float(np.max(np.abs(known)) / np.max(np.abs(h)))


def linearity(sensitivity, reference):
    """Largest departure of each copy's h from the reference copy's at the
    same phases, over the reference's largest |h|."""
    if reference not in sensitivity:
        raise IsfError(f"no copy {reference}")
    _, phase, h, _ = sensitivity[reference]
    scale = float(np.max(np.abs(h)))
    result = {}
    for copy, (_, other_phase, other, _) in sensitivity.items():
        if copy == reference:
            continue
        if other.size != h.size or np.any(np.abs(other_phase - phase) > 1e-3):
            raise IsfError(f"copy {copy} was kicked at other phases than {reference}")
        result[copy] = float(np.max(np.abs(other - h)) / scale)
    return result


# ------------------------------------------------------------------------------
# Bias points
# ------------------------------------------------------------------------------

def bias_points(data, edge, level, count):
    """Held levels at `count` times spread over the last whole cycle of the
    quiet copy. Returns the times, the cycle's length, the node names and a
    (count, nodes) array."""
    name = f"v(xquiet.{edge})"
    if name not in data:
        raise IsfError(f"the node file has no {name}")
    edges = wave.crossings(data["time"], data[name], level, +1)
    if edges.size < 2:
        raise IsfError("the quiet copy has no whole cycle")
    start, stop = edges[-2], edges[-1]
    times = start + (stop - start) * np.arange(count) / count
    names = [key for key in data if key != "time"]
    nodes = []
    for key in names:
        if not (key.startswith("v(xquiet.") and key.endswith(")")):
            raise IsfError(f"node file column {key} is not a quiet copy's node")
        nodes.append(key[len("v(xquiet."):-1])
    values = np.column_stack([np.interp(times, data["time"], data[key]) for key in names])
    return times, stop - start, nodes, values


def bias_cycle(data, edge, level, start):
    """Length of the quiet cycle that starts at the first bias point."""
    edges = wave.crossings(data["time"], data[f"v(xquiet.{edge})"], level, +1)
    index = int(np.argmin(np.abs(edges - start)))
    if abs(edges[index] - start) > 1e-15 or index + 1 >= edges.size:
        raise IsfError(f"no quiet rising edge of the run starts the bias cycle at {start:.6g} s")
    return float(edges[index + 1] - edges[index])


def write_bias(path, times, nodes, values):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + nodes) + "\n")
        for time, row in zip(times, values):
            handle.write(" ".join([f"{time:.12e}"] + [f"{value:.9g}" for value in row]) + "\n")


def read_bias(path):
    data = wave.load(path)
    times = data.pop("time")
    if times.size < 2:
        raise IsfError(f"{path}: fewer than two bias points")
    return times, list(data), np.column_stack(list(data.values()))


# ------------------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------------------

def read_blocks(path):
    """Blocks of a file that wrdata appended to: each a header line of names,
    then rows of numbers. Returns a list of (names, array)."""
    blocks = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise IsfError(f"{path}: {error}") from error
    names, rows = None, []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if names is not None:
                blocks.append((names, rows))
            names, rows = words, []
            continue
        if names is None or len(values) != len(names):
            raise IsfError(f"{path}:{number}: {len(values)} values under "
                           f"{0 if names is None else len(names)} names")
        rows.append(values)
    if names is not None:
        blocks.append((names, rows))
    result = []
    for names, rows in blocks:
        array = np.array(rows, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise IsfError(f"{path}: an empty or non-finite block")
        result.append((names, array))
    if not result:
        raise IsfError(f"{path}: no data")
    return result


def read_noise(path, points):
    """Current noise (A^2/Hz) of one held node at each bias point, from the
    output noise of its 1-ohm sense source. Returns the frequencies and a
    (points, frequencies) array."""
    blocks = read_blocks(path)
    if len(blocks) != points:
        raise IsfError(f"{path}: {len(blocks)} noise analyses for {points} bias points")
    frequency = None
    spectra = []
    for names, array in blocks:
        if names != ["frequency", "onoise_spectrum"]:
            raise IsfError(f"{path}: columns {names} are not a noise spectrum's")
        if frequency is None:
            frequency = array[:, 0]
        elif array.shape[0] != frequency.size or np.any(np.abs(array[:, 0] / frequency - 1) > 1e-9):
            raise IsfError(f"{path}: the bias points were swept over other frequencies")
        if np.any(array[:, 1] < 0):
            raise IsfError(f"{path}: negative noise")
        spectra.append(array[:, 1] ** 2)
    return frequency, np.array(spectra)


def check_holds(levels_path, currents_path, nodes, values):
    """Every held node at its bias level at every point, and every held
    source's current finite."""
    levels = read_blocks(levels_path)
    currents = read_blocks(currents_path)
    if len(levels) != values.shape[0] or len(currents) != values.shape[0]:
        raise IsfError(f"{len(levels)} and {len(currents)} operating points for "
                       f"{values.shape[0]} bias points")
    for point, (names, array) in enumerate(levels):
        row = dict(zip(names, array[0]))
        for node, value in zip(nodes, values[point]):
            key = f"v(xquiet.{node})"
            if key not in row:
                raise IsfError(f"operating point {point} has no {key}")
            if abs(row[key] - value) > HOLD_TOLERANCE:
                raise IsfError(f"{node} sits at {row[key]:.6g} V at operating point {point}, "
                               f"not at the run's {value:.6g} V")
    for point, (names, array) in enumerate(currents):
        held = [name for name in names if name.lower().startswith("i(vhold")]
        if len(held) != len(nodes):
            raise IsfError(f"operating point {point} lists {len(held)} held currents "
                           f"for {len(nodes)} nodes")
    return True


# ------------------------------------------------------------------------------
# Timing noise of the ring
# ------------------------------------------------------------------------------

def periodic(phase, values, at):
    """Linear interpolation of a periodic function of phase (period 1)."""
    return np.interp(np.mod(at, 1.0), phase, values, period=1.0)


def at_frequency(frequency, values, wanted):
    """Linear interpolation in log frequency."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise IsfError(f"{wanted:.3g} Hz lies outside the noise sweep")
    return float(np.interp(np.log(wanted), np.log(frequency), values))


def ring_noise(sensitivity, bias_times, cycle, noise, frequency):
    """A and B(f) of one ring cycle, in total and by node.

    sensitivity  {node: (phase, h)} from the kicks
    bias_times   bias point times, the first at the start of the cycle
    cycle        the cycle's length (s)
    noise        {node: (points, frequencies) array of A^2/Hz}
    """
    times = np.append(bias_times, bias_times[0] + cycle)
    phase = (times - bias_times[0]) / cycle
    if np.any(np.diff(times) <= 0) or phase[-2] >= 1:
        raise IsfError("bias points do not lie within one cycle")
    nodes = {}
    h_all, s_all = [], []
    for node, (kick_phase, h) in sensitivity.items():
        if node not in noise:
            raise IsfError(f"no noise table for node {node}")
        spectrum = noise[node]
        if spectrum.shape != (bias_times.size, frequency.size):
            raise IsfError(f"noise of {node} has shape {spectrum.shape}")
        h_bias = periodic(kick_phase, h, phase)
        s_bias = np.vstack([spectrum, spectrum[:1]])
        try:
            a, b = edge_terms(times, h_bias[np.newaxis], s_bias[np.newaxis], frequency)
        except ModelError as error:
            raise IsfError(f"node {node}: {error}") from error
        nodes[node] = (a, b)
        h_all.append(h_bias)
        s_all.append(s_bias)
    a, b = edge_terms(times, np.array(h_all), np.array(s_all), frequency)
    return a, b, nodes


def phase_noise(a, b, frequency, cycle, offset):
    """Free-running phase noise (dBc/Hz) of the ring at `offset`, from the
    timing samples of its cycles accumulated into phase."""
    b_offset = at_frequency(frequency, b, offset)
    s_x = sample_spectrum(a, b_offset, cycle) / (2 * math.pi * offset * cycle) ** 2
    level = (2 * math.pi / cycle) ** 2 * float(s_x) / 2
    return 10 * math.log10(level)


# ------------------------------------------------------------------------------
# Device terms
# ------------------------------------------------------------------------------

def read_shares(path, points, devices):
    """Each device's noise current (A^2/Hz) at each bias point, from one
    sensed node's file of device shares. Returns the frequencies and
    {device: (points, frequencies) array}."""
    blocks = read_blocks(path)
    if len(blocks) != points:
        raise IsfError(f"{path}: {len(blocks)} noise analyses for {points} bias points")
    result = {device: [] for device in devices}
    frequency = blocks[0][1][:, 0]
    for names, array in blocks:
        if names[0] != "frequency" or array.shape[0] != frequency.size \
                or np.any(array[:, 0] != frequency):
            raise IsfError(f"{path}: the bias points were swept over other frequencies")
        for device in devices:
            column = [index for index, name in enumerate(names) if name.endswith("." + device)]
            if len(column) != 1:
                raise IsfError(f"{path}: {len(column)} columns for device {device}")
            result[device].append(array[:, column[0]] ** 2)
    return frequency, {device: np.array(rows) for device, rows in result.items()}


def device_terms(sensitivity, bias_times, cycle, frequency, spectrum, drain, source, counted):
    """A and B(f) of one device's channel noise, whose current leaves `source`
    for `drain`, with its exact weight h_drain - h_source and with the weight
    that a node sum over `counted` nodes gives it (h of the counted terminal,
    zero when it touches none). Terminals without an ISF must be supplies,
    given as None in `sensitivity`."""
    times = np.append(bias_times, bias_times[0] + cycle)
    phase = (times - bias_times[0]) / cycle

    def weight(node):
        if node not in sensitivity:
            raise IsfError(f"no ISF for terminal {node}")
        if sensitivity[node] is None:
            return np.zeros_like(phase)
        return periodic(*sensitivity[node], phase)

    exact = weight(drain) - weight(source)
    touched = [node for node in (drain, source) if node in counted]
    if len(touched) > 1:
        raise IsfError(f"device between counted nodes {drain} and {source}")
    summed = weight(touched[0]) if touched else np.zeros_like(phase)
    noise = np.vstack([spectrum, spectrum[:1]])[np.newaxis]
    return (edge_terms(times, exact[np.newaxis], noise, frequency),
            edge_terms(times, summed[np.newaxis], noise, frequency))


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def show(name, value):
    if not math.isfinite(value):
        raise IsfError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}")


def command_schedule(args):
    data = wave.load(args.probe)
    crossings = []
    for edge in args.edge:
        name = f"v(xquiet.{edge})"
        if name not in data:
            raise IsfError(f"{args.probe} has no {name}")
        crossings.append(wave.crossings(data["time"], data[name], args.level, +1))
    start = crossings[0][-1] if crossings[0].size >= 2 else None
    if start is None or any(edges.size == 0 for edges in crossings):
        raise IsfError(f"{args.probe}: the ring has not started")
    # each edge node's last rising crossing before the start, as a phase
    readings = []
    for edges in crossings:
        earlier = edges[edges <= start]
        if earlier.size == 0:
            raise IsfError(f"{args.probe}: an edge node has not crossed before the start")
        readings.append((earlier[-1] - start) / args.period)
    times, cycles = schedule(start, args.period, args.count, args.settle, args.margin, readings)
    show("start", start)
    for time in times:
        show("time", time)
    show("cycles", cycles)


def command_bias(args):
    times, cycle, nodes, values = bias_points(wave.load(args.nodes), args.edge, args.level,
                                              args.points)
    write_bias(args.out, times, nodes, values)
    show("cycle", cycle)
    show("nodes", len(nodes))


def command_linearity(args):
    kicks = read_kicks(args.kicks)
    sensitivity = isf(wave.load(args.wave), kicks, args.edge, args.level)
    for copy, deviation in linearity(sensitivity, args.reference).items():
        show(f"deviation_{copy}", deviation)
    for copy, (_, phase, h, _) in sensitivity.items():
        show(f"peak_{copy}", float(np.max(np.abs(h))))


def command_devices(args):
    kicks = read_kicks(args.kicks)
    data = wave.load(args.wave)
    # a node's ISF is its own copy's, the one named as the node's leaf, or
    # else the ring run's record of the same operating point
    sensitivity = {node: None for node in args.supplies}
    for copy, (node, phase, h, _) in isf(data, kicks, args.edge, args.level).items():
        if copy == node.split(".")[-1]:
            sensitivity[node] = (phase, h)
    if args.record:
        for node, entry in read_record(args.record)["nodes"].items():
            if node not in sensitivity:
                sensitivity[node] = (np.array(entry["kick_phase"]), np.array(entry["isf_s_per_c"]))
    bias_times, held, values = read_bias(args.bias)
    check_holds(args.op_levels, args.op_currents, held, values)
    cycle = bias_cycle(data, args.edge[0], args.level, bias_times[0])

    devices = {}
    for item in args.device:
        parts = item.split(":")
        if len(parts) != 3:
            raise IsfError(f"--device takes name:drain:source, not {item}")
        devices[parts[0]] = parts[1:]
    shares = {}
    for item in args.shares:
        node, _, path = item.partition("=")
        shares[node] = path
    frequency = None
    total = {"exact": 0.0, "summed": 0.0}
    if not devices:
        raise IsfError("no devices")
    for device, (drain, source) in devices.items():
        sensed = drain if drain in shares else source
        if sensed not in shares:
            raise IsfError(f"device {device}: neither terminal was sensed")
        this, spectra = read_shares(shares[sensed], bias_times.size, [device])
        if frequency is not None and np.any(this != frequency):
            raise IsfError(f"device {device}: another frequency sweep")
        frequency = this
        spectra = spectra[device]
        (a, b), (a_sum, b_sum) = device_terms(sensitivity, bias_times, cycle, frequency,
                                              spectra, drain, source, args.counted)
        for kind, a_term, b_term in (("exact", a, b), ("summed", a_sum, b_sum)):
            term = float(sample_spectrum(a_term, at_frequency(frequency, b_term, 1e6), cycle))
            total[kind] += term
            show(f"{kind}_{device.replace('.', '_')}_s2_per_hz", term)
    show("exact_s2_per_hz", total["exact"])
    show("summed_s2_per_hz", total["summed"])


def read_record(path):
    """A ring run's JSON record, with each node's kick phases and ISF."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise IsfError(f"{path}: {error}") from error
    try:
        for node, entry in record["nodes"].items():
            phase, h = np.array(entry["kick_phase"]), np.array(entry["isf_s_per_c"])
            if phase.size < 2 or phase.shape != h.shape or not np.all(np.isfinite(h)):
                raise IsfError(f"{path}: node {node} has no usable ISF")
    except (KeyError, TypeError, AttributeError) as error:
        raise IsfError(f"{path}: not a ring record ({error})") from error
    return record


def command_ring(args):
    kicks = read_kicks(args.kicks)
    data = wave.load(args.wave)
    by_copy = isf(data, kicks, args.edge, args.level)
    sensitivity = {}
    drift = {}
    for copy, (node, phase, h, late) in by_copy.items():
        if node in sensitivity:
            raise IsfError(f"node {node} is kicked in two copies")
        sensitivity[node] = (phase, h)
        drift[node] = settling(h, late)

    bias_times, held, values = read_bias(args.bias)
    check_holds(args.op_levels, args.op_currents, held, values)
    noise = {}
    frequency = None
    for item in args.noise:
        node, _, path = item.partition("=")
        if not path:
            raise IsfError(f"--noise takes node=path, not {item}")
        this, noise[node] = read_noise(path, bias_times.size)
        if frequency is not None and np.any(this != frequency):
            raise IsfError(f"{path}: another frequency sweep")
        frequency = this
    if frequency is None or set(noise) != set(sensitivity):
        raise IsfError(f"noise tables for {sorted(noise)}, kicks for {sorted(sensitivity)}")

    cycle = bias_cycle(data, args.edge[0], args.level, bias_times[0])
    a, b, nodes = ring_noise(sensitivity, bias_times, cycle, noise, frequency)

    total_1mhz = sample_spectrum(a, at_frequency(frequency, b, 1e6), cycle)
    record = {
        "window_s": cycle,
        "frequency_hz": frequency.tolist(),
        "white_s2": a,
        "flicker_s2_per_hz": b.tolist(),
        "nodes": {},
        "bias_points": int(bias_times.size),
        "kicks": int(sum(times.size for _, times, _, _ in kicks.values())),
        "charge_c": float(np.median(np.abs(np.concatenate([c for _, _, c, _ in kicks.values()])))),
    }
    for node, (a_node, b_node) in nodes.items():
        phase, h = sensitivity[node]
        share = sample_spectrum(a_node, at_frequency(frequency, b_node, 1e6), cycle) / total_1mhz
        record["nodes"][node] = {
            "white_s2": a_node,
            "flicker_s2_per_hz_at_100khz": at_frequency(frequency, b_node, 1e5),
            "flicker_s2_per_hz_at_1mhz": at_frequency(frequency, b_node, 1e6),
            "share_at_1mhz": float(share),
            "settling": drift[node] if math.isfinite(drift[node]) else None,
            "kick_phase": phase.tolist(),
            "isf_s_per_c": h.tolist(),
        }
    with open(args.out, "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")

    show("ring_frequency_hz", 1 / cycle)
    show("white_s2", a)
    for name, offset in FIGURE_OFFSETS.items():
        show(f"flicker_{name}_s2_per_hz", at_frequency(frequency, b, offset))
    show("pn_1mhz_dbc_hz", phase_noise(a, b, frequency, cycle, 1e6))
    for node in nodes:
        show(f"share_{node}", record["nodes"][node]["share_at_1mhz"])
    for node in nodes:
        if math.isfinite(drift[node]):
            show(f"settling_{node}", drift[node])
    show("kicks", record["kicks"])
    show("bias_points", record["bias_points"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.isf")
    commands = parser.add_subparsers(dest="command", required=True)

    plan = commands.add_parser("schedule")
    plan.add_argument("probe")
    plan.add_argument("--edge", nargs="+", required=True)
    plan.add_argument("--level", type=float, required=True)
    plan.add_argument("--period", type=float, required=True)
    plan.add_argument("--count", type=int, required=True)
    plan.add_argument("--settle", type=float, required=True)
    plan.add_argument("--margin", type=float, default=0.15)

    bias = commands.add_parser("bias")
    bias.add_argument("nodes")
    bias.add_argument("--edge", required=True)
    bias.add_argument("--level", type=float, required=True)
    bias.add_argument("--points", type=int, required=True)
    bias.add_argument("--out", required=True)

    check = commands.add_parser("linearity")
    check.add_argument("wave")
    check.add_argument("--kicks", required=True)
    check.add_argument("--edge", nargs="+", required=True)
    check.add_argument("--level", type=float, required=True)
    check.add_argument("--reference", required=True)

    parts = commands.add_parser("devices")
    parts.add_argument("wave")
    parts.add_argument("--kicks", required=True)
    parts.add_argument("--edge", nargs="+", required=True)
    parts.add_argument("--level", type=float, required=True)
    parts.add_argument("--bias", required=True)
    parts.add_argument("--op-levels", required=True)
    parts.add_argument("--op-currents", required=True)
    parts.add_argument("--shares", nargs="+", required=True, help="node=path")
    parts.add_argument("--device", nargs="+", required=True, help="name:drain:source")
    parts.add_argument("--counted", nargs="+", required=True)
    parts.add_argument("--supplies", nargs="+", default=["vdd", "vss"])
    parts.add_argument("--record", help="ring run record with the ISF of nodes not kicked here")

    ring = commands.add_parser("ring")
    ring.add_argument("wave")
    ring.add_argument("--kicks", required=True)
    ring.add_argument("--edge", nargs="+", required=True)
    ring.add_argument("--level", type=float, required=True)
    ring.add_argument("--bias", required=True)
    ring.add_argument("--op-levels", required=True)
    ring.add_argument("--op-currents", required=True)
    ring.add_argument("--noise", nargs="+", required=True, help="node=path")
    ring.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    handlers = {"schedule": command_schedule, "bias": command_bias,
                "linearity": command_linearity, "devices": command_devices,
                "ring": command_ring}
    try:
        handlers[args.command](args)
    except (IsfError, wave.WaveError, ModelError) as error:
        print(f"rebec.isf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
