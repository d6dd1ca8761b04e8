# ==============================================================================
# __main__.py  command line of the loop model
# ==============================================================================

import argparse
import dataclasses
import json
import math
import sys

import numpy as np

from rebec import pump, wave
from rebec.model import curves, cycles, noise, plant, spur, transfer
from rebec.model.params import ModelError, at_vctrl, load, with_levels

START_CYCLES = 100
F_REF_LOW = 250e6
F_REF_HIGH = 1e9 / 3
VALUE_OPTIONS = ("--x0", "--v0", "--vc0", "--step")


def show(name, value):
    print(f"{name} = {value:.6g}")


def join_values(argv):
    """Glue each value option to its number, so that argparse reads a
    negative exponent form such as -2.8e-12 as a value, not an option."""
    joined, tokens = [], iter(argv)
    for token in tokens:
        if token in VALUE_OPTIONS:
            token = f"{token}={next(tokens, '')}"
        joined.append(token)
    return joined


def mode(args):
    return dict(injection=not getattr(args, "inj_off", False), gain=not args.gain_off)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def load_params(args):
    """Parameter file, with the pump bench's currents against vctrl if given."""
    params = load(args.params)
    if args.pump:
        try:
            params = with_levels(params, pump.levels(pump.read_rows(args.pump)))
        except wave.WaveError as error:
            raise ModelError(f"{args.pump}: {error}") from None
    return params


def command_figures(args):
    params = load_params(args)
    target = params.ratio * params.f_ref
    band, vctrl = curves.operating_point(params, target, args.band)
    fit = curves.tuning_fit(params, band)
    k_op = curves.kvco(fit, vctrl)
    k_ends = [curves.kvco(fit, end) for end in params.window]
    ends = [at_vctrl(params, end) for end in params.window]
    lock, beta = curves.correction(params)
    show("band", band)
    show("vctrl_v", vctrl)
    show("kvco_ghz_per_v", k_op / 1e9)
    show("kvco_low_ghz_per_v", k_ends[0] / 1e9)
    show("kvco_high_ghz_per_v", k_ends[1] / 1e9)
    show("beta", beta)
    show("lock_ps", lock * 1e12)

    # pump currents at the operating point and at each window end
    params = at_vctrl(params, vctrl)
    for suffix, at in (("", params), ("_at_low_end", ends[0]), ("_at_high_end", ends[1])):
        show(f"icp_low{suffix}_ua", 0.5 * (at.i_up_low + at.i_dn_low) * 1e6)
        show(f"icp_high{suffix}_ua", 0.5 * (at.i_up_high + at.i_dn_high) * 1e6)

    # loop gain in both modes at both window ends, each with its own current
    on = [transfer.margin(at, k, beta, True, True) for at, k in zip(ends, k_ends)]
    off = [transfer.margin(at, k, beta, False, False) for at, k in zip(ends, k_ends)]
    show("pm_on_deg", transfer.worst(pm for _, pm in on))
    show("pm_off_deg", transfer.worst(pm for _, pm in off))
    show("bw_on_mhz_min", min(f for f, _ in on) / 1e6)
    show("bw_on_mhz_max", max(f for f, _ in on) / 1e6)
    show("bw_off_mhz", transfer.margin(params, k_op, beta, False, False)[0] / 1e6)
    show("bw_on_ct_mhz", transfer.injection_crossover(params, k_op, beta) / (2e6 * math.pi))
    w_off, pm_off = transfer.type2_margin(params, k_op)
    show("bw_off_ct_mhz", w_off / (2e6 * math.pi))
    show("pm_off_ct_deg", pm_off)
    show("tau_on_ns", transfer.time_constant(params, k_op, beta) * 1e9)
    show("park_ns", params.park_time * 1e9)

    show_spur(params)

    # start from a frequency and phase error
    band, x0, v0, vc0 = cycles.start_state(params, band=band)
    run = cycles.simulate(params, x0, v0, vc0, START_CYCLES, band=band)
    show("residual_ps", cycles.residual(run) * 1e12)
    show("steady_error_ps", cycles.steady_state(params)[0] * 1e12)

    # the same at each range end that has its own correction curve
    for suffix, curve, offset in (("_low", "low", params.offset_low),
                                  ("_high", "high", params.offset_high)):
        if curve in params.injection:
            at_end = dataclasses.replace(params, offset=offset)
            show(f"steady_error{suffix}_ps", cycles.steady_state(at_end, curve=curve)[0] * 1e12)
    show("settle_ns", cycles.settling_time(params, run) * 1e9)


def show_spur(params):
    """Reference spur at the nominal rate and both range ends, each where the
    parameter file holds its edge displacement, and its two terms."""
    for suffix, f_ref, curve, offset in (("", params.f_ref, "nominal", params.offset),
                                         ("_low", F_REF_LOW, "low", params.offset_low),
                                         ("_high", F_REF_HIGH, "high", params.offset_high)):
        if curve not in params.displacement:
            continue
        _, beta_at = curves.correction(params, curve)
        terms = spur.pattern(beta_at, offset, params.kick_rise, params.kick_fall, f_ref,
                             params.displacement[curve])
        show(f"ref_spur_est{suffix}_dbc", terms.total)
        show(f"ref_spur_drift{suffix}_dbc", terms.drift)
        show(f"ref_spur_edge{suffix}_dbc", terms.edge)


def command_spur(args):
    params = load(args.params)
    if not params.displacement:
        raise ModelError(f"{args.params}: no edge displacement, so no spur estimate")
    show_spur(params)


def command_step(args):
    params = at_vctrl(load_params(args), args.v0)
    response = cycles.step_response(params, args.x0, args.v0, args.vc0, args.step,
                                    args.cycles, band=args.band, **mode(args))
    for value in response:
        show("step_phase_ps", value * 1e12)


def command_simulate(args):
    params = at_vctrl(load_params(args), args.v0)
    run = cycles.simulate(params, args.x0, args.v0, args.vc0, args.cycles,
                          band=args.band, **mode(args))
    for x, vctrl, phase in zip(run["x"], run["vctrl"], run["phase"]):
        show("x_ps", x * 1e12)
        show("vctrl_v", vctrl)
        show("phase_ps", phase * 1e12)


def command_behavioural(args):
    """Tangent of the fitted curve at the operating point, for ring_bm:
    f(v) = ftop + kvco (v - vcenter) with bandstep = 0."""
    params = load_params(args)
    band, vctrl = curves.operating_point(params, params.ratio * params.f_ref, args.band)
    fit = curves.tuning_fit(params, band)
    at = at_vctrl(params, vctrl)
    show("ftop", float(fit(vctrl)))
    show("bandstep", 0.0)
    show("kvco", curves.kvco(fit, vctrl))
    show("vcenter", vctrl)
    show("beta", curves.correction(params)[1])
    show("icp_low", 0.5 * (at.i_up_low + at.i_dn_low))
    show("icp_high", 0.5 * (at.i_up_high + at.i_dn_high))



def command_bandmap(args):
    """Band map for the lock-time run, from four measured bands given as
    BAND:F_CENTRE, one of them as BAND:F_LOW,F_CENTRE,F_HIGH (Hz, at the
    window's low end, centre and high end)."""
    measured = {}
    for item in args.points:
        try:
            band, freqs = item.split(":")
            measured[int(band)] = [float(value) for value in freqs.split(",")]
        except ValueError:
            raise ModelError(f"'{item}': not BAND:F_CENTRE or BAND:F_LOW,F_CENTRE,F_HIGH") from None
    bands = plant.interpolate_bands(measured)
    plant.write_bands(args.out, args.corner, args.window, args.park_level,
                      args.park_tau_ns * 1e-9, bands)
    band_map = plant.load_bands(args.out)
    for band in range(plant.BANDS):
        show(f"park_ghz_band{band:02d}", band_map.park_frequency(band) / 1e9)



def read_json(path, *keys):
    try:
        with open(path) as handle:
            table = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    for key in keys:
        if not isinstance(table, dict) or key not in table:
            raise ModelError(f"{path}: no '{key}'")
        table = table[key]
    return table


def command_acquisition(args):
    """The tracking loop with injection off and the low pump current, as
    the sequencer runs it to lock before injection: Kvco and the pump's
    current at each window end, and the worse phase margin."""
    params = load_params(args)
    band, vctrl = curves.operating_point(params, params.ratio * params.f_ref, args.band)
    fit = curves.tuning_fit(params, band)
    show("band", band)
    show("vctrl_v", vctrl)
    show("kvco_ghz_per_v", curves.kvco(fit, vctrl) / 1e9)
    margins = []
    for name, end in zip(("low", "high"), params.window):
        at = at_vctrl(params, end)
        kvco = curves.kvco(fit, end)
        bandwidth, margin = transfer.margin(at, kvco, 0.0, False, False)
        margins.append(margin)
        show(f"kvco_{name}_ghz_per_v", kvco / 1e9)
        show(f"icp_low_at_{name}_end_ua", 0.5 * (at.i_up_low + at.i_dn_low) * 1e6)
        show(f"bw_off_{name}_mhz", bandwidth / 1e6)
        show(f"pm_off_{name}_deg", margin)
    show("pm_off_deg", transfer.worst(margins))
    at = at_vctrl(params, vctrl)
    show("bw_off_mhz", transfer.margin(at, curves.kvco(fit, vctrl), 0.0, False, False)[0] / 1e6)


def command_jitter(args):
    """Random jitter at the output from the measured noise of each block,
    injection on (gain high) and, for comparison, off (gain low)."""
    params = load_params(args)
    band, vctrl = curves.operating_point(params, params.ratio * params.f_ref, args.band)
    k_op = curves.kvco(curves.tuning_fit(params, band), vctrl)
    _, beta = curves.correction(params)
    params = at_vctrl(params, vctrl)
    ring = read_json(args.ring)
    blocks = read_json(args.blocks)
    frequency = noise.offsets(params.period)
    results = {}
    for name, injection in (("on", True), ("off", False)):
        system = transfer.cycle_system(params, k_op, beta, injection, injection)
        _, _, r, _ = cycles.loop_setting(params, injection, injection)
        pump = dict(blocks["pump"]["gain_high" if injection else "gain_low"],
                    on_time_s=blocks["pump"]["on_time_s"])
        try:
            parts = noise.output_parts(system, params.period, params.ratio, frequency, ring,
                                       blocks["reference_edge"], blocks["output_edge"], pump,
                                       r, params.c1, params.c2, args.temperature, params.f_ref)
        except KeyError as error:
            raise ModelError(f"noise files: no {error}") from None
        results[name] = parts
    total = sum(results["on"].values())
    show("jitter_ps", noise.integrate(frequency, total, *noise.BAND) * 1e12)
    for source, spectrum in results["on"].items():
        show(f"jitter_{source}_ps", noise.integrate(frequency, spectrum, *noise.BAND) * 1e12)
    show("jitter_inj_off_ps",
         noise.integrate(frequency, sum(results["off"].values()), *noise.BAND) * 1e12)
    for offset in (1e5, 1e6, 1e7, 1e8):
        level = np.interp(np.log10(offset), np.log10(frequency), noise.phase_noise_dbc(total))
        show(f"out_pn_{offset / 1e6:g}mhz_dbc".replace(".", "p"), float(level))
    if args.plot:
        from rebec import plots
        plots.phase_noise(frequency, results["on"], args.plot, args.title or "")


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.model")
    commands = parser.add_subparsers(dest="command", required=True)

    figures = commands.add_parser("figures")
    figures.set_defaults(handler=command_figures)

    step = commands.add_parser("step")
    step.add_argument("--step", type=float, required=True)
    step.set_defaults(handler=command_step)

    simulate = commands.add_parser("simulate")
    simulate.add_argument("--inj-off", action="store_true")
    simulate.set_defaults(handler=command_simulate)

    behavioural = commands.add_parser("behavioural")
    behavioural.set_defaults(handler=command_behavioural)

    acquisition = commands.add_parser("acquisition")
    acquisition.set_defaults(handler=command_acquisition)

    jitter = commands.add_parser("jitter")
    jitter.add_argument("--ring", required=True, help="ring noise terms (rebec.isf)")
    jitter.add_argument("--blocks", required=True, help="pump and edge noise (rebec.blocknoise)")
    jitter.add_argument("--temperature", type=float, required=True, help="C")
    jitter.add_argument("--plot", help="phase noise by source, PNG")
    jitter.add_argument("--title")
    jitter.set_defaults(handler=command_jitter)

    reference = commands.add_parser("spur")
    reference.add_argument("params")
    reference.set_defaults(handler=command_spur)

    bandmap = commands.add_parser("bandmap")
    bandmap.add_argument("points", nargs="+")
    bandmap.add_argument("--out", required=True)
    bandmap.add_argument("--corner", required=True)
    bandmap.add_argument("--window", type=float, nargs=2, required=True)
    bandmap.add_argument("--park-level", type=float, required=True)
    bandmap.add_argument("--park-tau-ns", type=float, required=True)
    bandmap.set_defaults(handler=command_bandmap)

    for command in (figures, step, simulate, behavioural, acquisition, jitter):
        command.add_argument("params")
        command.add_argument("--band", type=int)
        command.add_argument("--pump", help="pump bench table of currents against vctrl")
    for command in (step, simulate):
        command.add_argument("--x0", type=float, required=True)
        command.add_argument("--v0", type=float, required=True)
        command.add_argument("--vc0", type=float, required=True)
        command.add_argument("--cycles", type=int, required=True)
        command.add_argument("--gain-off", action="store_true")

    args = parser.parse_args(join_values(sys.argv[1:] if argv is None else argv))
    try:
        args.handler(args)
    except ModelError as error:
        print(f"rebec.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
