# ==============================================================================
# __main__.py  command line of the loop model
# ==============================================================================

import argparse
import math
import sys

from rebec import pump, wave
from rebec.model import curves, cycles, spur, transfer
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

    # reference spur at the nominal rate and both range ends
    for suffix, f_ref, curve, offset in (("", params.f_ref, "nominal", params.offset),
                                         ("_low", F_REF_LOW, "low", params.offset_low),
                                         ("_high", F_REF_HIGH, "high", params.offset_high)):
        _, beta_at = curves.correction(params, curve)
        show(f"ref_spur_est{suffix}_dbc",
             spur.estimate(beta_at, offset, params.kick_rise, params.kick_fall, f_ref))

    # start from a frequency and phase error
    band, x0, v0, vc0 = cycles.start_state(params, band=band)
    run = cycles.simulate(params, x0, v0, vc0, START_CYCLES, band=band)
    show("residual_ps", cycles.residual(run) * 1e12)
    show("steady_error_ps", cycles.steady_state(params)[0] * 1e12)
    show("settle_ns", cycles.settling_time(params, run) * 1e9)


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

    for command in (figures, step, simulate, behavioural):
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
