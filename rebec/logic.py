# ==============================================================================
# logic.py  expected band search outcome and logic bench summary
# ==============================================================================

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

WINDOW = 64
BANDS = 16

# Count errors closer than this are a tie that the count's own rounding
# can settle either way.
TIE_COUNTS = 1.5

# Targets within this share of a band's reach end may trip vmon either way.
REACH_MARGIN = 0.01


class LogicError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Expected outcome
# ------------------------------------------------------------------------------

def parked_errors(band_map, target):
    """Count error a window of every band at its park level, for a ring target."""
    return np.array([WINDOW * (band_map.park_frequency(band) / target - 1)
                     for band in range(BANDS)])


def search_picks(band_map, target):
    """Bands that the binary search may keep for a ring target.

    The search keeps a bit when the band counts fast or exact, which leaves
    code, the slowest band that is not slow, and code + 1; of the two the one
    with the smaller count error is taken. Band 0 stands when every band is
    slow, band 15 when every band is fast.
    """
    errors = parked_errors(band_map, target)
    fast = np.nonzero(errors >= 0)[0]
    if fast.size == 0:
        return {0}
    code = int(fast[-1])
    if code == BANDS - 1:
        return {code}
    near, far = abs(errors[code]), abs(errors[code + 1])
    if abs(near - far) < TIE_COUNTS:
        return {code, code + 1}
    return {code} if near <= far else {code + 1}


def reaches(band_map, band, target, margin=0.0):
    low, high = band_map.reach(band)
    return low * (1 + margin) <= target <= high * (1 - margin)


def outcomes(band_map, target):
    """Final bands that may lock, and whether a calibration failure may stand.

    A picked band that does not reach the target steps once towards it; a
    target within REACH_MARGIN of a reach end may go either way.
    """
    bands, failure = set(), False
    for pick in search_picks(band_map, target):
        if reaches(band_map, pick, target, -REACH_MARGIN):
            bands.add(pick)
            if reaches(band_map, pick, target, REACH_MARGIN):
                continue
        low, _ = band_map.reach(pick)
        step = pick + 1 if target < low else pick - 1
        if 0 <= step < BANDS and reaches(band_map, step, target, -REACH_MARGIN):
            bands.add(step)
            if not reaches(band_map, step, target, REACH_MARGIN):
                failure = True
        else:
            failure = True
    return bands, failure


# ------------------------------------------------------------------------------
# Summary of the bench's case records
# ------------------------------------------------------------------------------

def read_records(path):
    """Case records of one bench run, in order; the run must have finished.

    Each line is one JSON object. The first is {"plan": [names]}, each case
    writes {"case": name, "checks": {check: bool}, ...}, and the last is
    {"finished": true}.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise LogicError(f"{path}: {error.strerror}") from None
    try:
        records = [json.loads(line) for line in lines]
    except json.JSONDecodeError as error:
        raise LogicError(f"{path}: unreadable record ({error})") from None
    if not records or not isinstance(records[0], dict) or "plan" not in records[0]:
        raise LogicError(f"{path}: no plan")
    if records[-1] != {"finished": True}:
        raise LogicError(f"{path}: the bench did not finish")
    plan, cases = records[0]["plan"], records[1:-1]
    names = []
    for record in cases:
        if not isinstance(record, dict):
            raise LogicError(f"{path}: a case is not an object")
        checks = record.get("checks")
        if not isinstance(record.get("case"), str) or not isinstance(checks, dict) or not checks:
            raise LogicError(f"{path}: case without checks")
        if not all(isinstance(value, bool) for value in checks.values()):
            raise LogicError(f"{path}: case {record['case']}: a check is not true or false")
        names.append(record["case"])
    if names != plan:
        missing = sorted(set(plan) - set(names))
        raise LogicError(f"{path}: cases differ from the plan (missing: {', '.join(missing) or 'none'})")
    return cases


def summary(cases):
    """Figures of the bench: failed cases, out-of-band flag, lock times.

    A case fails when any of its checks fails; every failed check is listed.

    The lock times are those of the lock cases (every corner's band map at
    the reference range's ends and centre) and of the aperture sweep; the
    railed spur is the one that the band-reach case's drift at its loss of
    lock would have left. The reference-loss figures are the worst of the
    cases that stop the reference: divider edges and time from the last
    reference edge to ref_lost, and time from the return to lock.
    """
    failures = [(record["case"], check) for record in cases
                for check, passed in record["checks"].items() if not passed]
    flagged = [record.get("cal_fail") is True and record["checks"].get("injection_off") is True
               for record in cases if record.get("kind") == "out_of_band"]
    if not flagged:
        raise LogicError("no out-of-band case")
    sweep = [record["lock_us"] for record in cases if record.get("kind") == "aperture"]
    if not sweep or any(not isinstance(value, (int, float)) or not math.isfinite(value)
                        for value in sweep):
        raise LogicError("aperture sweep without lock times")
    railed = [record["railed_spur_dbc"] for record in cases
              if record.get("kind") == "disturbed"
              and isinstance(record.get("railed_spur_dbc"), (int, float))]
    if len(railed) != 1:
        raise LogicError(f"{len(railed)} railed spur estimates, one expected")
    locks = [record["lock_us"] for record in cases
             if record.get("kind") == "lock" and isinstance(record.get("lock_us"), (int, float))]
    if not locks:
        raise LogicError("no lock case locked")
    losses = [record for record in cases if record.get("kind") == "reference_loss"]
    loss = {name: [record.get(name) for record in losses if name in record]
            for name in ("lost_edges", "lost_ns", "relock_us")}
    for name, values in loss.items():
        if not values or any(isinstance(value, bool) or not isinstance(value, (int, float))
                             or not math.isfinite(value) for value in values):
            raise LogicError(f"reference-loss cases without {name}")
    return {
        "failures": len({case for case, _ in failures}),
        "failed": failures,
        "out_of_band_flagged": int(all(flagged)),
        "aperture_lock_us_min": min(sweep),
        "aperture_lock_us_median": float(np.median(sweep)),
        "aperture_lock_us_max": max(sweep),
        "lock_us_min": min(locks),
        "lock_us_max": max(locks),
        "railed_spur_dbc": railed[0],
        "ref_lost_edges_max": max(loss["lost_edges"]),
        "ref_lost_ns_max": max(loss["lost_ns"]),
        "ref_relock_us_max": max(loss["relock_us"]),
    }


# ------------------------------------------------------------------------------
# Bench run
# ------------------------------------------------------------------------------

def run_bench(build, records, only=None, cases=None, extra=None):
    """Builds the sequencer in Icarus and runs the cocotb cases."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    root = Path(__file__).resolve().parents[1]
    build = Path(build).resolve()
    runner = get_runner("icarus")
    sources = sorted((root / "rtl").glob("*.sv")) + [root / "bench" / "logic" / "rebec_ctrl_tb.sv"]
    runner.build(sources=sources, hdl_toplevel="rebec_ctrl_tb",
                 build_dir=build, timescale=("1ps", "1ps"), always=True,
                 log_file=build / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    for folder in (root, root / "bench" / "logic"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    env = {
        "OMP_NUM_THREADS": "1",
        "OPENBLAS_NUM_THREADS": "1",
        "MKL_NUM_THREADS": "1",
        "REBEC_LOGIC_CASES": str(Path(cases).resolve() if cases else root / "tests" / "cases" / "logic"),
        "REBEC_LOGIC_RECORDS": str(Path(records).resolve()),
        **(extra or {}),
    }
    if only:
        env["REBEC_LOGIC_ONLY"] = only
    results = runner.test(test_module="test_rebec_ctrl", hdl_toplevel="rebec_ctrl_tb",
                          build_dir=build, test_dir=build, extra_env=env, seed=1,
                          log_file=build / "sim.log")
    try:
        tests, failed = get_results(results)
    except RuntimeError as error:
        raise LogicError(str(error)) from None
    if tests < 1 or failed:
        raise LogicError(f"cocotb ran {tests} tests, {failed} failed; see {build / 'sim.log'}")


LOCK_POINTS = (("lock_time_us", 312.5), ("lock_time_us_250", 250.0), ("lock_time_us_333", 333.0))


def lock_times(entries, corner):
    """Lock times from reset of one corner's lock cases; a case that missed
    a check or did not lock fails the lot."""
    cases = {entry["case"]: entry for entry in entries if "case" in entry}
    figures = {}
    for name, f_ref in LOCK_POINTS:
        case = f"lock_{corner}_{f_ref:g}"
        entry = cases.get(case)
        if entry is None:
            raise LogicError(f"no record of {case}")
        checks = entry.get("checks")
        if not isinstance(checks, dict) or not checks:
            raise LogicError(f"{case}: no checks")
        missed = sorted(check for check, passed in checks.items() if passed is not True)
        if missed:
            raise LogicError(f"{case}: missed {', '.join(missed)}")
        lock_us = entry.get("lock_us")
        if isinstance(lock_us, bool) or not isinstance(lock_us, (int, float)) or not math.isfinite(lock_us):
            raise LogicError(f"{case}: did not lock")
        figures[name] = float(lock_us)
        band = entry.get("band")
        if isinstance(band, bool) or not isinstance(band, int):
            raise LogicError(f"{case}: no band")
        figures[name.replace("lock_time_us", "lock_band")] = band
    return figures


def command_lock(args):
    """The model bench's lock from reset around its own corner's model."""
    extra = {"REBEC_LOGIC_PLAN": "lock", "REBEC_LOGIC_CORNERS": args.corner}
    if args.traces:
        extra["REBEC_LOGIC_TRACES"] = str(Path(args.traces).resolve())
    run_bench(args.build, args.records, cases=args.cases, extra=extra)
    for name, value in lock_times(read_records(args.records), args.corner).items():
        print(f"{name} = {value:.6g}")
    return 0


def command_run(args):
    run_bench(args.build, args.records, args.only)
    return 0


def command_summary(args):
    figures = summary(read_records(args.records))
    with open(args.misses, "w") as handle:
        for case, check in figures.pop("failed"):
            handle.write(f"{case} {check}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.logic")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("build")
    run.add_argument("records")
    run.add_argument("--only")
    run.set_defaults(handler=command_run)
    lock = commands.add_parser("lock")
    lock.add_argument("build")
    lock.add_argument("records")
    lock.add_argument("--cases", required=True, help="folder of band_map_CORNER.toml and model_params_CORNER.json")
    lock.add_argument("--corner", required=True)
    lock.add_argument("--traces", help="folder for each case's cycle trace")
    lock.set_defaults(handler=command_lock)
    summarised = commands.add_parser("summary")
    summarised.add_argument("records")
    summarised.add_argument("--misses", required=True, help="file for the failed checks")
    summarised.set_defaults(handler=command_summary)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except LogicError as error:
        print(f"rebec.logic: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
