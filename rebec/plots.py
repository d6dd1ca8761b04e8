# ==============================================================================
# plots.py  lock transient and start-up sequence plots
# ==============================================================================

import argparse
import json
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


def lock_sequence(trace_file, path):
    """Band, vctrl, count error and lock of one start from reset, a point a
    reference cycle, from the logic harness's trace."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(trace_file) as handle:
        record = json.load(handle)
    trace = record["trace"]
    if not trace:
        raise ValueError(f"{trace_file}: empty trace")
    time = np.arange(len(trace)) / record["f_ref"] * 1e6
    series = {name: np.array([float(state[name]) for state in trace])
              for name in ("band", "vctrl", "count_error", "locked", "inj_en")}

    figure, axes = plt.subplots(4, 1, figsize=(6, 5.5), sharex=True)
    axes[0].step(time, series["band"], where="post", lw=0.9)
    axes[0].set_ylabel("band")
    axes[1].plot(time, series["vctrl"] * 1e3, lw=0.9)
    axes[1].set_ylabel("vctrl (mV)")
    axes[2].step(time, series["count_error"], where="post", lw=0.9)
    axes[2].set_ylabel("count error")
    axes[3].step(time, series["locked"], where="post", lw=0.9, label="locked")
    axes[3].step(time, 0.5 * series["inj_en"], where="post", lw=0.9, label="inj_en (0.5)")
    axes[3].set_ylabel("lock")
    axes[3].legend(loc="upper left", fontsize=7)
    axes[3].set_xlabel("time from reset (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def phase_noise(frequency, parts, path, title=""):
    """Phase noise at the output by source, with their sum."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from rebec.model import noise

    figure, axis = plt.subplots(figsize=(6, 4))
    for name, spectrum in parts.items():
        axis.semilogx(frequency, noise.phase_noise_dbc(spectrum), lw=0.9,
                      label=name.replace("_", " "))
    axis.semilogx(frequency, noise.phase_noise_dbc(sum(parts.values())), "k", lw=1.4,
                  label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 7.5 GHz (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    transient = commands.add_parser("transient")
    transient.add_argument("run", help="loop bench run folder")
    transient.add_argument("png")
    sequence = commands.add_parser("sequence")
    sequence.add_argument("trace", help="lock case trace of the model bench")
    sequence.add_argument("png")
    args = parser.parse_args(argv)
    try:
        if args.command == "sequence":
            lock_sequence(args.trace, args.png)
            return 0
        folder = pathlib.Path(args.run)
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
