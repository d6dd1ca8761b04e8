# ==============================================================================
# pattern.py  output edges moved by one injected pulse
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import ring, wave

EDGES = 24
SETTLED = 3

# The two runs are one deck up to the pulse, so their rises agree within this
# before it, and the first rise after it that parts by more has moved.
SAME_RUN = 0.1e-12


class PatternError(ValueError):
    pass


def rises(data):
    vdd = float(np.median(data["v(vdd)"]))
    return wave.crossings(data["time"], data["v(clk_out)"], 0.5 * vdd, +1)


def injected_fall(pulsed, quiet):
    """Pulse start, and p0's fall that the pulse lands on in the pulsed run.

    The quiet run's pulser fires at the same time with its pulse kept off
    p0, so its falls are the free-running ones, and the fall nearest the
    pulse start is the injected one.
    """
    if abs(ring.reference_edge(pulsed) - ring.reference_edge(quiet)) > SAME_RUN:
        raise PatternError("the runs' reference edges differ")
    start = ring.pulse_start(pulsed)
    free, moved = ring.falls(quiet), ring.falls(pulsed)
    if free.size < 2 or moved.size < 2:
        raise PatternError("too few falls of p0")
    period = float(np.median(wave.periods(free)))
    index = int(np.argmin(np.abs(free - start)))
    if abs(free[index] - start) > period / 4:
        raise PatternError("the pulse lies a quarter period or more from every fall of p0")
    if index >= moved.size or abs(moved[index] - free[index]) > period / 4:
        raise PatternError("the pulsed run's falls of p0 do not pair with the quiet run's")
    return start, moved[index]


def displacement(pulsed, quiet, edges=EDGES, settled=SETTLED):
    """Shift of clk_out's rises from the injected edge on, less the settled step.

    Each rise of the pulsed run is taken less the quiet run's rise of the
    same index. Edge 0 is the first rise after the pulse start that moves,
    which is the one that the injected fall of p0 makes, and must follow
    that fall within two output periods. The mean of the last `settled` of
    the `edges` differences, the step that the pulse leaves, is taken off.
    Returns the shifts and the step, in seconds.
    """
    if not 0 < settled <= edges:
        raise PatternError(f"{settled} settled edges of {edges}")
    start, fall = injected_fall(pulsed, quiet)
    moved, free = rises(pulsed), rises(quiet)
    count = min(moved.size, free.size)
    shift = moved[:count] - free[:count]

    # both runs are one run up to the pulse
    before = np.count_nonzero(moved < start)
    if before < 2 or np.count_nonzero(free < start) != before:
        raise PatternError("the runs' rises before the pulse do not pair")
    if np.max(np.abs(shift[:before])) > SAME_RUN:
        raise PatternError("the pulsed and quiet runs part before the pulse")

    period = float(np.median(wave.periods(free[:before])))
    moving = np.nonzero(np.abs(shift[before:]) > SAME_RUN)[0]
    if moving.size == 0:
        raise PatternError("no rise of clk_out moves with the pulse")
    first = before + int(moving[0])
    if not 0 < moved[first] - fall < 2 * period:
        raise PatternError("the first rise that moves does not follow the injected fall")
    if count < first + edges:
        raise PatternError(f"{count - first} rises from the injected edge on, {edges} needed")
    shift = shift[first:first + edges]
    if np.max(np.abs(shift)) > period / 2:
        raise PatternError("the pulsed run's rises lost step with the quiet run's")
    step = float(np.mean(shift[-settled:]))
    return shift - step, step


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.pattern")
    parser.add_argument("--pulsed", required=True)
    parser.add_argument("--quiet", required=True)
    parser.add_argument("--edges", type=int, default=EDGES)
    parser.add_argument("--settled", type=int, default=SETTLED)
    args = parser.parse_args(argv)
    try:
        shift, step = displacement(wave.load(args.pulsed), wave.load(args.quiet),
                                   args.edges, args.settled)
    except (PatternError, ring.RingError, wave.WaveError, KeyError) as error:
        print(f"rebec.pattern: {error}", file=sys.stderr)
        return 1
    for value in shift:
        print(f"edge_shift_ps = {value * 1e12:.6g}")
    print(f"edge_step_ps = {step * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
