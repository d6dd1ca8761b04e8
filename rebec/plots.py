# ==============================================================================
# plots.py  lock transient plot of the loop run
# ==============================================================================

import argparse
import pathlib
import sys

import numpy as np

from rebec import loop, wave


def lock_transient(run, path, first, period, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = wave.load(pathlib.Path(run) / "loop.txt")
    time = data["time"]
    rises = wave.crossings(time, data["v(clk_out)"], 0.5 * vdd, +1)
    count = int(np.floor((time[-1] - first) / period)) + 1
    ref = first + period * np.arange(count)
    phase = loop.cycle_phase(ref, rises)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(time * 1e9, data["v(xdut.vctrl)"] * 1e3, lw=0.8)
    upper.set_ylabel("vctrl (mV)")
    lower.plot(ref[:-1] * 1e9, (phase - phase[-1]) * 1e12, ".-", ms=3, lw=0.8)
    lower.set_ylabel("output phase (ps)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.plots")
    parser.add_argument("run", help="loop bench run folder")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.run)
    try:
        values = dict(line.split("=") for line in
                      (folder / "timing.txt").read_text().split())
        lock_transient(folder, args.png, float(values["first"]),
                       float(values["period"]), float(values["vdd"]))
    except (OSError, KeyError, ValueError, wave.WaveError) as error:
        print(f"rebec.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
