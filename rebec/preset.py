# ==============================================================================
# preset.py  free-running ring figures for the loop's preset
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import wave


def figures(data, vdd, skip=2e-9, start=0.5e-9):
    time = data["time"]
    late = time > skip
    vvirt = float(np.mean(data["v(vvirt)"][late]))
    edges = wave.crossings(time, data["v(p0)"], 0.5 * vvirt, -1)
    falls = edges[edges > start]
    settled = edges[edges > skip]
    if settled.size < 5:
        raise wave.WaveError(f"{settled.size} p0 edges after {skip} s: the ring does not run")
    period = float(np.mean(np.diff(settled)))

    ref = wave.crossings(time, data["v(ref_src)"], 0.5 * vdd, +1)
    inj = wave.crossings(time, data["v(inj)"], 0.5 * vdd, +1)
    if ref.size == 0 or inj.size == 0:
        raise wave.WaveError("no reference edge or no injection pulse")
    delay = inj[0] - ref[0]
    if not 0 < delay < 0.5 * period:
        raise wave.WaveError(f"pulse delay {delay:.3g} s is out of range")

    # p0 falls that the divider's output follows within half a period
    div = wave.crossings(time, data["v(div)"], 0.5 * vdd, +1)
    retimed = [fall for fall in falls
               if np.any((div > fall) & (div < fall + 0.5 * period))]
    if len(retimed) < 1:
        raise wave.WaveError("the divider gives no edge after a p0 fall")
    return {"frequency": 1.0 / period, "vvirt": vvirt, "inj_delay": delay,
            "div_falls": np.array(retimed)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring preset figures")
    parser.add_argument("wave")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        result = figures(wave.load(args.wave), args.vdd)
    except wave.WaveError as error:
        print(f"preset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        for item in np.atleast_1d(value):
            print(f"{name} = {item:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
