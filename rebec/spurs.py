# ==============================================================================
# spurs.py  output spurs at a third and two thirds
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import wave
from rebec.wave import WaveError

RATIO  = 8
POINTS = 16384

# Rising taps in ring order: p0 at 0, p2 at a third and p1 at two thirds of
# the ring period; each falls half a period after its rise.
TAPS = (("p0", 0.0), ("p2", 1.0 / 3.0), ("p1", 2.0 / 3.0))


class SpurError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def resample(time, value, start, stop, points):
    """value on `points` even steps from start, stop excluded."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise SpurError(f"window {start:.4e} to {stop:.4e} s lies outside the run "
                        f"({time[0]:.4e} to {time[-1]:.4e} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def spurs_dbc(time, value, stop, reference_period, ratio=RATIO):
    """Lines at a third and two thirds of the carrier against it, in dBc.

    The window is the reference period ending at `stop`, so that the carrier
    (3 ratio f_ref) and both spurs fall on exact bins.
    """
    samples = resample(time, value, stop - reference_period, stop, POINTS)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    carrier = 3 * ratio
    strongest = np.argmax(spectrum[1:]) + 1
    if strongest != carrier:
        raise SpurError(f"strongest line at {strongest / reference_period:.4e} Hz, not at "
                        f"the carrier {carrier / reference_period:.4e} Hz")
    floor = spectrum[carrier] * 1e-15
    low = 20 * np.log10(max(spectrum[ratio], floor) / spectrum[carrier])
    high = 20 * np.log10(max(spectrum[2 * ratio], floor) / spectrum[carrier])
    return float(low), float(high)


# ------------------------------------------------------------------------------
# Tap offsets
# ------------------------------------------------------------------------------

def tap_edges(data, start, stop):
    """Crossings of each tap at its own mid-level, by tap and direction."""
    edges = {}
    for tap, _ in TAPS:
        key = f"v({tap})"
        if key not in data:
            raise SpurError(f"no {key} in the run")
        inside = (data["time"] >= start) & (data["time"] <= stop)
        level = wave.midlevel(data[key][inside])
        for direction, name in ((1, "rise"), (-1, "fall")):
            times = wave.crossings(data["time"], data[key], level, direction)
            edges[(tap, name)] = times[(times >= start) & (times < stop)]
    return edges


def tap_offsets(data, start, stop, ring_period):
    """Each tap edge's mean time against its ideal place, in seconds.

    The ideal grid puts the rises at 0, 1/3 and 2/3 of the ring period and
    each fall half a period after its rise; its origin is the circular mean
    of the six edges, so the offsets add up to zero. Returns the offsets and
    the grid origin.
    """
    cycles = int(round((stop - start) / ring_period))
    angles = {}
    for (tap, name), times in tap_edges(data, start, stop).items():
        if times.size < cycles - 1:
            raise SpurError(f"{times.size} {name} edges of {tap} in {cycles} ring periods")
        ideal = dict(TAPS)[tap] + (0.5 if name == "fall" else 0.0)
        phase = 2 * np.pi * (times / ring_period - ideal)
        angles[(tap, name)] = np.angle(np.mean(np.exp(1j * phase)))
    origin = np.angle(np.mean(np.exp(1j * np.array(list(angles.values())))))
    scale = ring_period / (2 * np.pi)
    offsets = {key: float(np.angle(np.exp(1j * (angle - origin))) * scale)
               for key, angle in angles.items()}
    return offsets, float(origin * scale)


def ring_period(data, start):
    """Mean period of p0's rises from `start` on."""
    if "v(p0)" not in data:
        raise SpurError("no v(p0) in the run")
    inside = data["time"] >= start
    level = wave.midlevel(data["v(p0)"][inside])
    rises = wave.crossings(data["time"], data["v(p0)"], level, 1)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise SpurError(f"{rises.size} rises of p0 after {start:.4e} s, 3 needed")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def measure(data, reference_period, ratio=RATIO, stop=None, periods=2):
    """Spurs and tap offsets over the last reference period and, with two
    periods, how far they moved from the period before it."""
    if periods not in (1, 2):
        raise SpurError(f"periods must be 1 or 2, not {periods}")
    for key in ("time", "v(clk_out)"):
        if key not in data:
            raise SpurError(f"no {key} in the run")
    stop = data["time"][-1] if stop is None else stop
    ring_period = reference_period / ratio
    result = {}

    low, high = spurs_dbc(data["time"], data["v(clk_out)"], stop, reference_period, ratio)
    result["spur_third_dbc"] = max(low, high)
    result["spur_third_low_dbc"] = low
    result["spur_third_high_dbc"] = high

    offsets, origin = tap_offsets(data, stop - reference_period, stop, ring_period)
    for tap in ("p0", "p1", "p2"):
        for name in ("rise", "fall"):
            result[f"offset_{tap}_{name}_ps"] = 1e12 * offsets[(tap, name)]

    if periods == 1:
        return result

    before = stop - reference_period
    low, high = spurs_dbc(data["time"], data["v(clk_out)"], before, reference_period, ratio)
    result["spur_third_before_dbc"] = max(low, high)
    result["settle_spur_db"] = result["spur_third_dbc"] - result["spur_third_before_dbc"]
    earlier, earlier_origin = tap_offsets(data, before - reference_period, before, ring_period)
    moves = [abs(offsets[key] - earlier[key]) for key in offsets]
    result["settle_offset_ps"] = 1e12 * max(moves)
    drift = np.angle(np.exp(2j * np.pi * (origin - earlier_origin) / ring_period))
    result["settle_drift_ps"] = 1e12 * float(drift) * ring_period / (2 * np.pi)
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def show(name, value):
    print(f"{name} = {value:.9g}")


def command_measure(args):
    result = measure(wave.load(args.run), args.reference_period, args.ratio, args.stop,
                     args.periods)
    for name, value in result.items():
        show(name, value)


def command_period(args):
    show("ring_period_ps", 1e12 * ring_period(wave.load(args.run), args.start))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.spurs")
    commands = parser.add_subparsers(dest="command", required=True)

    measure_ = commands.add_parser("measure")
    measure_.add_argument("--reference-period", type=float, required=True)
    measure_.add_argument("--ratio", type=int, default=RATIO)
    measure_.add_argument("--stop", type=float)
    measure_.add_argument("--periods", type=int, default=2, help="1 leaves out the settling figures")
    measure_.add_argument("run")
    measure_.set_defaults(handler=command_measure)

    period = commands.add_parser("period")
    period.add_argument("--start", type=float, required=True)
    period.add_argument("run")
    period.set_defaults(handler=command_period)


    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (SpurError, WaveError, ValueError) as error:
        print(f"rebec.spurs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
