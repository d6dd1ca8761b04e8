# ==============================================================================
# offset.py  skew between the PFD's two inputs in an injection-locked run
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import wave


def figures(data, vdd, first, period, cycles):
    """Mean skew of div after ref_r, and edges a cycle on each input.

    The window holds whole reference cycles, cut half a period after the
    source's edges so that no PFD edge can sit on a boundary.
    """
    time = data["time"]
    last = np.floor((time[-1] - first - 0.5 * period) / period)
    if last < cycles:
        raise wave.WaveError(f"run holds {last:.0f} whole reference cycles")
    stop = first + (last + 0.5) * period
    start = stop - cycles * period
    ref = wave.crossings(time, data["v(xpfd.ref_r)"], 0.5 * vdd, +1)
    div = wave.crossings(time, data["v(div)"], 0.5 * vdd, +1)
    ref = ref[(ref >= start) & (ref < stop)]
    div = div[(div >= start) & (div < stop)]
    if ref.size == 0 or div.size == 0:
        raise wave.WaveError("no PFD input edge in the window")
    skews = []
    for edge in ref:
        nearest = div[np.argmin(np.abs(div - edge))]
        if abs(nearest - edge) < 0.5 * period:
            skews.append(nearest - edge)
    if len(skews) < cycles - 1:
        raise wave.WaveError(f"{len(skews)} paired edges in {cycles} cycles")
    return {"skew": float(np.mean(skews)),
            "ref_edges": ref.size / cycles,
            "div_edges": div.size / cycles}


def main(argv=None):
    parser = argparse.ArgumentParser(description="PFD input skew")
    parser.add_argument("wave")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first", type=float, required=True, help="first source edge, s")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        result = figures(wave.load(args.wave), args.vdd, args.first, args.period,
                         args.cycles)
    except wave.WaveError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
