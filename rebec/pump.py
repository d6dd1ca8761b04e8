# ==============================================================================
# pump.py  pump currents, zero, reset overlap, park time and filter
# ==============================================================================

import argparse
import sys

import numpy as np
from scipy.optimize import least_squares

from rebec import wave

GAINS = ("low", "high")
LEVELS = ("bottom", "middle", "top")


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

def currents(rows):
    """Up and down currents and their mismatch at each level and gain.

    rows holds (level, vctrl, gain, up, dn) with level and gain as names,
    vctrl in V and the currents in A, both as magnitudes. The worst mismatch
    of a gain state is the one of largest magnitude, sign kept.
    """
    table = {}
    for level, _, gain, up, dn in levels(rows):
        if (level, gain) in table:
            raise wave.WaveError(f"row {level} {gain} given twice")
        table[level, gain] = (up, dn)
    missing = [f"{level} {gain}" for level in LEVELS for gain in GAINS
               if (level, gain) not in table]
    if missing:
        raise wave.WaveError(f"missing rows: {', '.join(missing)}")

    result = {}
    for gain in GAINS:
        worst = 0.0
        for level in LEVELS:
            up, dn = table[level, gain]
            mismatch = 100 * (up - dn) / (0.5 * (up + dn))
            result[f"icp_up_{gain}_{level}_ua"] = 1e6 * up
            result[f"icp_dn_{gain}_{level}_ua"] = 1e6 * dn
            result[f"icp_mismatch_{gain}_{level}_pct"] = mismatch
            if abs(mismatch) > abs(worst):
                worst = mismatch
        result[f"icp_up_{gain}_ua"] = result[f"icp_up_{gain}_middle_ua"]
        result[f"icp_dn_{gain}_ua"] = result[f"icp_dn_{gain}_middle_ua"]
        result[f"icp_mismatch_{gain}_pct"] = worst
    return result


def levels(rows):
    """The rows with vctrl and both currents as numbers, checked."""
    checked = []
    for row in rows:
        if len(row) != 5:
            raise wave.WaveError(f"row {row}: expected level vctrl gain up dn")
        level, vctrl, gain, up, dn = row
        if level not in LEVELS or gain not in GAINS:
            raise wave.WaveError(f"unknown row {level} {gain}")
        try:
            vctrl, up, dn = float(vctrl), float(up), float(dn)
        except ValueError:
            raise wave.WaveError(f"row {level} {gain}: not a number") from None
        if not np.isfinite(vctrl) or not (np.isfinite(up) and np.isfinite(dn)) \
                or up <= 0 or dn <= 0:
            raise wave.WaveError(f"row {level} {gain}: vctrl {vctrl}, currents {up} {dn}")
        checked.append((level, vctrl, gain, up, dn))
    return checked


def read_rows(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise wave.WaveError(str(error)) from error
    if any(len(row) != 5 for row in rows):
        raise wave.WaveError(f"{path}: rows must be level vctrl gain up dn")
    return rows


# ------------------------------------------------------------------------------
# Charge a cycle and the zero
# ------------------------------------------------------------------------------

def charge(time, current, start, stop):
    """Integral of current from start to stop, trapezoids on the samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise wave.WaveError(f"window {start:.4g} to {stop:.4g} s outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def cycles(data, vdd, period, start):
    """Skew (div minus ref) and net charge into vctrl of each cycle.

    A cycle runs half a period either side of its ref edge, so that the pump
    pulses of one phase comparison fall inside it whatever their sign.
    """
    time = data["time"]
    ref = wave.crossings(time, data["v(xpfd.ref_r)"], 0.5 * vdd, +1)
    div = wave.crossings(time, data["v(div)"], 0.5 * vdd, +1)
    skews, charges = [], []
    for edge in ref[ref >= start]:
        if edge + 0.5 * period > time[-1]:
            break
        nearest = div[np.argmin(np.abs(div - edge))] if div.size else np.inf
        if abs(nearest - edge) > 0.25 * period:
            raise wave.WaveError(f"no div edge near the ref edge at {edge:.4g} s")
        skews.append(nearest - edge)
        charges.append(charge(time, data["i(vctrl)"], edge - 0.5 * period,
                              edge + 0.5 * period))
    if len(skews) < 3:
        raise wave.WaveError(f"{len(skews)} whole cycles, 3 or more needed")
    return np.array(skews), np.array(charges)


def zero(skews, charges):
    """Skew of zero net charge, and the slope of charge against skew.

    The zero is interpolated between the two cycles either side of it. The
    slope is a straight-line fit over every cycle. More than one sign change
    means the sweep is not monotonic, which fails.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size != charges.size or skews.size < 3:
        raise wave.WaveError("zero needs three or more cycles")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise wave.WaveError("non-finite skew or charge")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    signs = np.sign(charges)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    exact = np.nonzero(signs == 0)[0]
    if changes.size + exact.size == 0:
        raise wave.WaveError("net charge does not change sign over the sweep")
    if changes.size > 1:
        raise wave.WaveError("net charge changes sign more than once")
    if changes.size:
        index = changes[0]
        low, high = charges[index], charges[index + 1]
        crossing = skews[index] + low / (low - high) * (skews[index + 1] - skews[index])
    else:
        crossing = skews[exact[0]]
    slope = np.polyfit(skews, charges, 1)[0]
    return float(crossing), float(slope)


# ------------------------------------------------------------------------------
# Reset overlap
# ------------------------------------------------------------------------------

def overlap(data, vdd, start=0.0):
    """Median time that up and dn are both high, over whole pulse pairs."""
    time = data["time"]
    level = 0.5 * vdd
    spans = []
    for name in ("v(up)", "v(dn)"):
        rises = wave.crossings(time, data[name], level, +1)
        falls = wave.crossings(time, data[name], level, -1)
        pulses = []
        for rise in rises:
            later = falls[falls > rise]
            if later.size:
                pulses.append((rise, later[0]))
        spans.append([pulse for pulse in pulses if pulse[0] >= start])
    both = []
    for up_rise, up_fall in spans[0]:
        for dn_rise, dn_fall in spans[1]:
            width = min(up_fall, dn_fall) - max(up_rise, dn_rise)
            if width > 0:
                both.append(width)
    if len(both) < 3:
        raise wave.WaveError(f"{len(both)} overlapping up and dn pulses, 3 or more needed")
    return float(np.median(both))


def later_peak(data, period, start):
    """Lowest peak of the shorter of up and dn over the cycles after start.

    A reset too short for the later switch to turn on leaves a runt pulse,
    which opens a dead zone around the zero.
    """
    time = data["time"]
    ref = wave.crossings(time, data["v(xpfd.ref_r)"], 0.5 * np.max(data["v(xpfd.ref_r)"]), +1)
    peaks = []
    for edge in ref[ref >= start]:
        if edge + 0.5 * period > time[-1]:
            break
        inside = (time >= edge - 0.5 * period) & (time < edge + 0.5 * period)
        peaks.append(min(np.max(data["v(up)"][inside]), np.max(data["v(dn)"][inside])))
    if not peaks:
        raise wave.WaveError("no whole cycle for the pulse peaks")
    return float(min(peaks))


# ------------------------------------------------------------------------------
# Park
# ------------------------------------------------------------------------------

def park(time, value, start=0.0, tolerance=5e-3, settled=1e-3):
    """Final level, time to within tolerance of it, and a fitted time constant.

    The final level is the mean of the last tenth of the run, which must move
    by less than settled. The time constant is fitted to the error between
    60 % and 5 % of its starting size.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 20:
        raise wave.WaveError("park needs equal arrays of 20 or more samples")
    if not np.all(np.isfinite(value)):
        raise wave.WaveError("non-finite samples")
    keep = time >= start
    time, value = time[keep], value[keep]
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    if np.ptp(value[tail]) > settled:
        raise wave.WaveError(f"not settled: the last tenth moves {np.ptp(value[tail]):.3g} V")
    final = float(np.mean(value[tail]))
    error = final - value
    if abs(error[0]) <= tolerance:
        raise wave.WaveError("the run starts within tolerance of its final level")

    outside = np.nonzero(np.abs(error) > tolerance)[0]
    last = outside[-1]
    before, after = abs(error[last]) - tolerance, abs(error[last + 1]) - tolerance
    share = before / (before - after)
    settle = time[last] + share * (time[last + 1] - time[last]) - time[0]

    size = np.abs(error) / abs(error[0])
    fit = (size < 0.6) & (size > 0.05) & (np.sign(error) == np.sign(error[0]))
    if np.count_nonzero(fit) < 3:
        raise wave.WaveError("too few samples to fit the time constant")
    slope = np.polyfit(time[fit], np.log(size[fit]), 1)[0]
    if slope >= 0:
        raise wave.WaveError("the error does not decay")
    return {"level": final, "time": float(settle), "tau": float(-1 / slope)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

# Largest misfit of the filter's admittance against its three elements
FILTER_MISFIT = 0.05


def filter_elements(frequency, impedance):
    """R, C1 and C2 of the filter from its impedance at vctrl, with

        Y = 1 / Z = j w C2 + j w C1 / (1 + j w R C1)

    fitted on the relative error of Y. Returns (R, C1, C2, misfit).
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1.0 / np.asarray(impedance, dtype=complex)
    if frequency.size < 6 or np.any(np.diff(frequency) <= 0):
        raise wave.WaveError("filter sweep needs six or more ascending frequencies")
    if not np.all(np.isfinite(admittance)):
        raise wave.WaveError("filter impedance is zero or not finite")
    w = 2 * np.pi * frequency
    total = admittance[0].imag / w[0]
    c2 = admittance[-1].imag / w[-1]
    if not (total > c2 > 0 and admittance[-1].real > 0):
        raise wave.WaveError("filter sweep does not span its zero and pole")

    def model(log_values):
        r, c1, c2 = np.exp(log_values)
        return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)

    def misfit(log_values):
        error = (model(log_values) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([1.0 / admittance[-1].real, total - c2, c2])
    fit = least_squares(misfit, start, method="lm")
    worst = float(np.max(np.abs(model(fit.x) - admittance) / np.abs(admittance)))
    if worst > FILTER_MISFIT:
        raise wave.WaveError(f"filter misfit {100 * worst:.1f} % of its admittance")
    r, c1, c2 = np.exp(fit.x)
    return float(r), float(c1), float(c2), worst


def filter_from_files(open_file, bypassed_file):
    """R1, C1, C2 with the bypass open and the bypass resistance from the
    same sweep with it closed, where R1 and the switch are in parallel."""
    elements = []
    for path in (open_file, bypassed_file):
        data = wave.load(path, scale="frequency")
        for name in ("frequency", "zr", "zi"):
            if name not in data:
                raise wave.WaveError(f"{path}: no {name}")
        elements.append(filter_elements(data["frequency"], data["zr"] + 1j * data["zi"]))
    (r1, c1, c2, misfit), (r_on, _, _, misfit_on) = elements
    if not r_on < r1:
        raise wave.WaveError("closing the bypass does not lower the series resistance")
    return {"r1": r1, "c1": c1, "c2": c2, "r_bypass": 1.0 / (1.0 / r_on - 1.0 / r1),
            "misfit_pct": 100 * max(misfit, misfit_on)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="charge pump measurements")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("currents")
    table.add_argument("rows")
    sweep = commands.add_parser("zero")
    sweep.add_argument("wave")
    sweep.add_argument("--vdd", type=float, required=True)
    sweep.add_argument("--period", type=float, required=True)
    sweep.add_argument("--start", type=float, required=True,
                       help="cycles whose ref edge is earlier are settling, s")
    parked = commands.add_parser("park")
    parked.add_argument("wave")
    parked.add_argument("--node", default="v(vctrl)")
    filtered = commands.add_parser("filter")
    filtered.add_argument("open", help="impedance sweep with the bypass open")
    filtered.add_argument("bypassed", help="the same with the bypass closed")
    args = parser.parse_args(argv)

    try:
        if args.command == "currents":
            result = currents(read_rows(args.rows))
        elif args.command == "zero":
            data = wave.load(args.wave)
            skews, charges = cycles(data, args.vdd, args.period, args.start)
            crossing, slope = zero(skews, charges)
            result = {"zero": crossing, "slope": slope,
                      "overlap": overlap(data, args.vdd, args.start),
                      "later_peak": later_peak(data, args.period, args.start)}
            for index, (skew, net) in enumerate(zip(skews, charges)):
                result[f"cycle{index}_skew"] = skew
                result[f"cycle{index}_charge"] = net
        elif args.command == "filter":
            result = filter_from_files(args.open, args.bypassed)
        else:
            data = wave.load(args.wave)
            if args.node not in data:
                raise wave.WaveError(f"no {args.node} in {args.wave}")
            result = park(data["time"], data[args.node])
    except wave.WaveError as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
