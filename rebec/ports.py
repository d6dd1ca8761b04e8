# ==============================================================================
# ports.py  logic port delays and the PFD zero's load move
# ==============================================================================

import argparse
import sys

import numpy as np

from rebec import wave

DIVIDE = 8
DIV_FLOPS = 7
WIRE = 2e-15


# ------------------------------------------------------------------------------
# Edge pairs
# ------------------------------------------------------------------------------

def delays(causes, effects, limit):
    """Delay of each effect edge after the latest cause edge before it."""
    causes = np.asarray(causes, dtype=float)
    result = []
    for edge in effects:
        earlier = causes[causes < edge]
        if earlier.size == 0:
            continue
        delay = edge - earlier[-1]
        if delay > limit:
            raise wave.WaveError(f"edge at {edge:.4g} s follows no cause within {limit:.3g} s")
        result.append(delay)
    if not result:
        raise wave.WaveError("no edge follows a cause")
    return np.array(result)


def counts(causes, effects):
    """Cause edges between successive effect edges, the one farthest from DIVIDE."""
    if len(effects) < 2:
        raise wave.WaveError(f"{len(effects)} divider edges, two or more needed")
    causes = np.asarray(causes, dtype=float)
    found = [int(np.count_nonzero((causes > start) & (causes <= stop)))
             for start, stop in zip(effects[:-1], effects[1:])]
    return max(found, key=lambda count: abs(count - DIVIDE))


def charge(time, current, rises, falls, period):
    """Mean charge into a port over each rise.

    The window opens period/8 before the rise and closes half-way to the next
    fall, because clk_div is high for half a ring period only.
    """
    charges = []
    for edge in rises:
        later = falls[falls > edge]
        if later.size == 0 or edge - period / 8 < time[0]:
            continue
        stop = 0.5 * (edge + later[0])
        window = (time >= edge - period / 8) & (time <= stop)
        charges.append(np.trapezoid(current[window], time[window]))
    if not charges:
        raise wave.WaveError("no whole rising edge for the charge")
    return float(np.mean(charges))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

NAMES = ["v(p0)", "v(vvirt)", "i(vmref_load)", "i(vmdiv_load)"] + [
    f"v({net}_{copy})" for copy in ("load", "bare")
    for net in ("ref_in", "ref_pfd", "div", "clk_ref", "clk_div")]


def figures(data, vdd, skip):
    missing = [name for name in NAMES if name not in data]
    if missing:
        raise wave.WaveError(f"no {', '.join(missing)} in the run")
    time = data["time"]
    late = time > skip
    if np.count_nonzero(late) < 2:
        raise wave.WaveError(f"run ends before {skip} s")
    vvirt = float(np.mean(data["v(vvirt)"][late]))
    falls = wave.crossings(time, data["v(p0)"], 0.5 * vvirt, -1)
    falls = falls[falls > skip]
    if falls.size < DIVIDE + 1:
        raise wave.WaveError(f"{falls.size} p0 falls after {skip} s: the ring does not run")
    ring = float(np.mean(np.diff(falls)))

    def rises(name, direction=+1):
        edges = wave.crossings(time, data[f"v({name})"], 0.5 * vdd, direction)
        return edges[edges > skip]

    result = {"ring_ghz": 1e-9 / ring}
    ref_limit = 0.25 * 1 / 312.5e6
    for copy in ("load", "bare"):
        ref_in = rises(f"ref_in_{copy}")
        result[f"ref_delay_{copy}_ps"] = 1e12 * float(np.mean(
            delays(ref_in, rises(f"ref_pfd_{copy}"), ref_limit)))
        div = rises(f"div_{copy}")
        result[f"div_delay_{copy}_ps"] = 1e12 * float(np.mean(
            delays(falls, div, 0.5 * ring)))
        result[f"div_falls_{copy}"] = counts(falls, div)

    result["pfd_zero_move_ps"] = (
        (result["div_delay_load_ps"] - result["ref_delay_load_ps"])
        - (result["div_delay_bare_ps"] - result["ref_delay_bare_ps"]))

    ref_in = rises("ref_in_load")
    clk_ref = rises("clk_ref_load")
    clk_div = rises("clk_div_load")
    result["clk_ref_delay_ps"] = 1e12 * float(np.mean(delays(ref_in, clk_ref, ref_limit)))
    result["clk_div_delay_ps"] = 1e12 * float(np.mean(delays(falls, clk_div, 0.5 * ring)))
    result["clk_div_falls"] = counts(falls, clk_div)

    # charge a rising edge, and the capacitance beside one flop that takes as much
    q_ref = charge(time, data["i(vmref_load)"], clk_ref,
                   rises("clk_ref_load", -1), DIVIDE * ring)
    q_div = charge(time, data["i(vmdiv_load)"], clk_div,
                   rises("clk_div_load", -1), DIVIDE * ring)
    flop = (q_div / vdd - WIRE) / DIV_FLOPS
    if flop <= 0 or q_ref <= 0:
        raise wave.WaveError("the logic load takes no charge on a rising edge")
    result["clk_ref_charge_fc"] = 1e15 * q_ref
    result["clk_div_charge_fc"] = 1e15 * q_div
    result["clk_ref_equivalent_ff"] = 1e15 * (q_ref / vdd - flop)
    result["clk_div_equivalent_ff"] = 1e15 * (q_div / vdd - flop)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic port delays and load move")
    parser.add_argument("wave")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--skip", type=float, required=True, help="settling time, s")
    args = parser.parse_args(argv)
    try:
        result = figures(wave.load(args.wave), args.vdd, args.skip)
    except wave.WaveError as error:
        print(f"ports: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
