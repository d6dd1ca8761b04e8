# ==============================================================================
# preset.py  free-running ring figures for the loop's preset
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import wave


def frequency(data, skip=1.2e-9):
    """Free-running frequency of p0 from its falls after skip."""
    time = data["time"]
    late = time > skip
    vvirt = float(np.mean(data["v(vvirt)"][late]))
    edges = wave.crossings(time, data["v(p0)"], 0.5 * vvirt, -1)
    settled = edges[edges > skip]
    if settled.size < 3:
        raise wave.WaveError(f"{settled.size} p0 edges after {skip} s: the ring does not run")
    return {"frequency": 1.0 / float(np.mean(np.diff(settled))), "vvirt": vvirt}


def figures(data, vdd, skip=2e-9, start=0.5e-9):
    time = data["time"]
    late = time > skip
    vvirt = float(np.mean(data["v(vvirt)"][late]))
    if "v(vrep)" not in data:
        raise wave.WaveError("the preset run has no v(vrep)")
    vrep = float(np.mean(data["v(vrep)"][late]))
    edges = wave.crossings(time, data["v(p0)"], 0.5 * vvirt, -1)
    falls = edges[edges > start]
    settled = edges[edges > skip]
    if settled.size < 5:
        raise wave.WaveError(f"{settled.size} p0 edges after {skip} s: the ring does not run")
    period = float(np.mean(np.diff(settled)))

    # Edges are read from `start` on, because the pulser can fire once while
    # the supply ramps in from uic (ff, 125 C, 0.665 V).
    after = lambda edges: edges[edges > start]
    ref = after(wave.crossings(time, data["v(ref_src)"], 0.5 * vdd, +1))
    inj = after(wave.crossings(time, data["v(inj)"], 0.5 * vdd, +1))
    if ref.size == 0 or inj.size == 0:
        raise wave.WaveError("no reference edge or no injection pulse")
    delay = inj[0] - ref[0]
    pfd = after(wave.crossings(time, data["v(ref_pfd)"], 0.5 * vdd, +1))
    if pfd.size == 0:
        raise wave.WaveError("no reference edge at the PFD input")
    if not 0 < delay < 0.5 * period:
        raise wave.WaveError(f"pulse delay {delay:.3g} s is out of range")

    # p0 falls that the divider's output follows within half a period
    div = wave.crossings(time, data["v(div)"], 0.5 * vdd, +1)
    retimed = [fall for fall in falls
               if np.any((div > fall) & (div < fall + 0.5 * period))]
    if len(retimed) < 1:
        raise wave.WaveError("the divider gives no edge after a p0 fall")
    lag = [div[div > fall][0] - fall for fall in retimed]
    return {"frequency": 1.0 / period, "vvirt": vvirt, "vrep": vrep, "inj_delay": delay,
            "div_delay": float(np.median(lag)),
            "ref_delay": float(pfd[0] - ref[0]), "div_falls": np.array(retimed)}


def retimed(data, vdd, after, first=0):
    """First p0 fall after `after` that div rises on, from the fall index
    `first` on, and div's lag behind it.

    Falls are read at p0's mid-level and counted as the ring bench's pulse
    targets count them, and div at half supply. A fall counts as retimed when
    div rises within half a period of it.
    """
    missing = [name for name in ("v(p0)", "v(div)") if name not in data]
    if missing:
        raise wave.WaveError(f"the run has no {', '.join(missing)}")
    time = data["time"]
    edges = wave.crossings(time, data["v(p0)"], wave.midlevel(data["v(p0)"]), -1)
    edges = edges[edges > after]
    if edges.size < 2:
        raise wave.WaveError(f"{edges.size} p0 falls after {after:.4g} s")
    period = float(np.median(np.diff(edges)))
    div = wave.crossings(time, data["v(div)"], 0.5 * vdd, +1)
    for index in range(first, edges.size):
        fall = edges[index]
        later = div[(div > fall) & (div < fall + 0.5 * period)]
        if later.size:
            return {"index": index, "fall": float(fall), "lag": float(later[0] - fall)}
    raise wave.WaveError(f"div rises on no p0 fall after {after:.4g} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring preset figures")
    parser.add_argument("wave")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--frequency-only", action="store_true")
    parser.add_argument("--retimed-after", type=float,
                        help="the divider's lag behind its first p0 fall after this time")
    parser.add_argument("--first", type=int, default=0)
    args = parser.parse_args(argv)
    try:
        data = wave.load(args.wave)
        if args.retimed_after is not None:
            result = retimed(data, args.vdd, args.retimed_after, args.first)
        elif args.frequency_only:
            result = frequency(data)
        else:
            result = figures(data, args.vdd)
    except wave.WaveError as error:
        print(f"preset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        for item in np.atleast_1d(value):
            print(f"{name} = {item:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
