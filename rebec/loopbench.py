# ==============================================================================
# loopbench.py  figures of the closed-loop transistor run
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import loop, wave


def reference_edges(first, period, stop):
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


def figures(data, first_edge, period, vdd, cycles=8, settle_from=None):
    time = data["time"]
    stop = time[-1]
    ref = reference_edges(first_edge, period, stop)
    if ref.size < cycles + 2:
        raise wave.WaveError(f"run holds {ref.size} reference edges")

    out = data["v(clk_out)"]
    rises = wave.crossings(time, out, 0.5 * vdd, +1)
    window = (ref[-cycles - 1], ref[-1])

    result = {}
    result["lock_drift_ps"] = 1e12 * loop.lock_drift(ref, rises, cycles)
    result["ref_spur_dbc"] = loop.ref_spur_dbc(ref, rises, cycles)
    least, greatest = loop.duty_range(time, out, *window, level=0.5 * vdd)
    result["duty_pct"] = (least, greatest)
    result["power_mw"] = 1e3 * loop.mean_power(time, data["i(vdd)"], vdd, *window)

    result["start_error_ps"] = 1e12 * start_error(data)
    if settle_from is not None:
        result["track_tau_ns"] = 1e9 * loop.time_constant(
            time, data["v(xdut.vctrl)"], settle_from)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop figures")
    parser.add_argument("wave")
    parser.add_argument("--first", type=float, required=True, help="first reference edge, s")
    parser.add_argument("--period", type=float, required=True, help="reference period, s")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--settle-from", type=float, help="start of the vctrl fit, s")
    args = parser.parse_args(argv)

    try:
        result = figures(wave.load(args.wave), args.first, args.period, args.vdd,
                         settle_from=args.settle_from)
    except wave.WaveError as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        for item in np.atleast_1d(value):
            print(f"{name} = {item:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
