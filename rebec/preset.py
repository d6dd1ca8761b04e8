# ==============================================================================
# preset.py  free-running ring figures for the loop's preset
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import wave


def figures(data, vdd, skip=2e-9):
    time = data["time"]
    late = time > skip
    vvirt = float(np.mean(data["v(vvirt)"][late]))
    falls = wave.crossings(time, data["v(p0)"], 0.5 * vvirt, -1)
    falls = falls[falls > skip]
    if falls.size < 5:
        raise wave.WaveError(f"{falls.size} p0 edges after {skip} s: the ring does not run")
    period = float(np.mean(np.diff(falls)))

    ref = wave.crossings(time, data["v(ref_src)"], 0.5 * vdd, +1)
    inj = wave.crossings(time, data["v(inj)"], 0.5 * vdd, +1)
    if ref.size == 0 or inj.size == 0:
        raise wave.WaveError("no reference edge or no injection pulse")
    delay = inj[0] - ref[0]
    if not 0 < delay < 0.5 * period:
        raise wave.WaveError(f"pulse delay {delay:.3g} s is out of range")
    return {"frequency": 1.0 / period, "vvirt": vvirt, "inj_delay": delay,
            "falls": falls}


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
