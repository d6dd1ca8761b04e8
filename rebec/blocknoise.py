# ==============================================================================
# blocknoise.py  pump noise, on-time and edge timing noise
# ==============================================================================

import argparse
import json
import math
import re
import sys

import numpy as np

from rebec import wave

GAINS = ("low", "high")

# The pump's white level is read on this span, above the flicker corner and
# below the roll-off of its bias nodes (Hz).
PLATEAU = (1e6, 1e8)
PLATEAU_FLATNESS = 0.2

# Up and down must start within this of each other (s) for their widths to
# be the zero-error widths: 20 ps of skew moves the later pulse by 3 ps.
ALIGNED = 2e-12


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
# Filter resistor
# ------------------------------------------------------------------------------

SUFFIX = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3}


def filter_resistor(path, res_scale):
    """R1 of the filter netlist at the corner's resistor scale (ohm)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise wave.WaveError(str(error)) from error
    found = re.findall(r"^R1\s+\S+\s+\S+\s+\{([0-9.]+(?:e[-+]?\d+)?)(meg|k|m)?\*res_scale\}",
                       text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise wave.WaveError(f"{path}: {len(found)} R1 lines of the form R1 a b {{value*res_scale}}")
    if not (math.isfinite(res_scale) and res_scale > 0):
        raise wave.WaveError(f"resistor scale {res_scale} is not positive")
    value, suffix = found[0]
    return float(value) * SUFFIX[suffix.lower()] * res_scale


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


def pump_section(tables, on, r1):
    """The pump's part of the result: tables maps gain to (frequency, density)."""
    section = {}
    for gain in GAINS:
        frequency, density = tables[gain]
        section[f"gain_{gain}"] = {"frequency_hz": [float(value) for value in frequency],
                                   "current_a2_per_hz": [float(value) for value in density]}
    section["on_time_s"] = on["on_time"]
    section["r1_ohm"] = r1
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
    for name in ("on_time_s", "r1_ohm"):
        value = section.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise wave.WaveError(f"pump {name} is {value!r}")
    figures["on_time_ps"] = 1e12 * section["on_time_s"]
    figures["r1_ohm"] = section["r1_ohm"]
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
    r1 = filter_resistor(args.lpf, args.res_scale)
    section = pump_section(tables, on, r1)
    save_result(args.json, {"pump": section})
    figures = pump_figures(section)
    figures["up_width_ps"] = 1e12 * on["up_width"]
    figures["dn_width_ps"] = 1e12 * on["dn_width"]
    figures["on_time_skew_ps"] = 1e12 * on["skew"]
    return figures


def command_summary(args):
    result = load_result(args.json)
    if "pump" not in result:
        raise wave.WaveError(f"{args.json}: no pump section")
    return pump_figures(result["pump"])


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
    pump.add_argument("--lpf", required=True, help="filter netlist")
    pump.add_argument("--res-scale", type=float, required=True)
    pump.add_argument("--json", required=True)
    summary = commands.add_parser("summary")
    summary.add_argument("json")
    args = parser.parse_args(argv)

    try:
        if args.command == "pump":
            result = command_pump(args)
        else:
            result = command_summary(args)
    except wave.WaveError as error:
        print(f"blocknoise: {error}", file=sys.stderr)
        return 1
    show(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
