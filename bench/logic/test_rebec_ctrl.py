# ==============================================================================
# test_rebec_ctrl.py  sequencer cases around the loop model
# ==============================================================================

import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from rebec import logic
from rebec.model import lpf
from rebec.model import params as model_params
from rebec.model import plant as model_plant
from rebec.model import spur

CASES = Path(os.environ.get("REBEC_LOGIC_CASES", "tests/cases/logic"))
RECORDS = Path(os.environ.get("REBEC_LOGIC_RECORDS", "logic_cases.jsonl"))
CORNERS = tuple(os.environ.get("REBEC_LOGIC_CORNERS", "tt ss_hot ff_cold").split())
TRACES = os.environ.get("REBEC_LOGIC_TRACES")
RATIO = 24 // 3

# Sequencer timing, in reference cycles
PARK_CYCLES = 128
WINDOW = 64
GAP = 8
WINDOW_CYCLES = GAP + WINDOW
SEARCH_CYCLES = 4 * WINDOW_CYCLES
GAIN_DELAY = 16

# ref_lost rises on the QUIET-th divider edge without a move of the
# synchronised reference count, which itself lags by two or three edges
QUIET = 8
LOST_EDGES = (QUIET + 2, QUIET + 4)
RETURN_CYCLES = 16

PARK_TOLERANCE = 5e-3
LOCK_LIMIT_US = 10.0

SLOTS = 4
NONE = 0xffff

# The reference edge sits this far into each cycle (ps), so that a divider
# edge up to this much ahead of it stays in the same cycle.
LEAD = 200

STATE = {"PARK": 0, "SEARCH": 1, "ACQUIRE": 2, "INJECT": 3, "LOCKED": 4,
         "DOWN": 5, "FAIL": 6, "PICK": 7}


class Plant(model_plant.Plant):
    """The loop model with a reference that can stop.

    A cycle of a stopped reference has no reference edge, so no pulse
    injects and the tri-state PFD sees divider edges alone, which leave DN
    on. inj_en and gain still set the pump's mode.
    """

    running = True

    def cycle(self, band, hold, gain, inj_en):
        if self.running:
            return super().cycle(band, hold, gain, inj_en)

        # a zero correction leaves the ring's phase where it was
        shift, self.shift = self.shift, lambda error: 0.0
        try:
            return super().cycle(band, hold, gain, inj_en)
        finally:
            self.shift = shift

    def _pump(self, edges, period, i_up, i_dn, r):
        if self.running:
            return super()._pump(edges, period, i_up, i_dn, r)
        a, b = lpf.network(r, self.params.c1, self.params.c2)
        integral, now = 0.0, 0.0
        for time in edges + [period]:
            current = -i_up if self.pfd > 0 else (i_dn if self.pfd < 0 else 0.0)
            if time > now:
                self.state, part = lpf.propagate(a, b, self.state, current, time - now)
                integral += part
                now = time
            if time < period:
                self.pfd = max(-1, self.pfd - 1)
        return integral / period


def corner_plant(corner, f_ref, band_map=None):
    band_map = band_map or model_plant.load_bands(CASES / f"band_map_{corner}.toml")
    params = model_params.load(CASES / f"model_params_{corner}.json")
    return Plant(params, band_map, f_ref)


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------

class Harness:
    """Drives the sequencer from the plant one reference cycle at a time.

    The testbench places the reference and divider edges from the times
    written at each cycle's start (ps). A divider edge within a random
    aperture of a reference edge (either edge) resolves to one side of it at
    random, as a flip-flop's metastable sample would.
    """

    FIELDS = (("cal_fail", 0, 1), ("locked", 1, 1), ("inj_en", 2, 1), ("gain", 3, 1),
              ("hold", 4, 1), ("band", 5, 4), ("state", 9, 3), ("done", 12, 1),
              ("count_error", 13, 11), ("ref_lost", 24, 1))

    def __init__(self, dut, plant, skew=0.0, aperture=0.0, seed=1):
        self.dut, self.plant = dut, plant
        self.skew, self.aperture = skew, aperture
        self.random = random.Random(seed)
        self.cycle = 0
        self.vmon = (1, 0)
        self.outside = 0
        self.trace = []
        self.violations = {}
        self.check_lock_count = True
        self.write = None

    def flag(self, name):
        self.violations[name] = self.violations.get(name, 0) + 1

    def observe(self):
        value = self.dut.observe.value
        if not value.is_resolvable:
            bits = str(value)[::-1]
            for name, low, width in self.FIELDS:
                if any(bit not in "01" for bit in bits[low:low + width]):
                    self.flag(f"{name}_unknown")
            value = int(str(value).replace("x", "0").replace("z", "0")
                        .replace("X", "0").replace("Z", "0"), 2)
        else:
            value = int(value)
        state = {name: (value >> low) & ((1 << width) - 1) for name, low, width in self.FIELDS}
        if state["count_error"] >= 1 << 10:
            state["count_error"] -= 1 << 11
        return state

    async def reset(self):
        self.dut.rst_n.value = 1
        await Timer(1, unit="ps")
        self.dut.rst_n.value = 0
        await Timer(1000, unit="ps")
        self.dut.high_phase_changes.value = 0
        self.dut.rst_n.value = 1
        self.toggle = int(self.dut.cycle.value)

    def resolve(self, time, period):
        """Divider edge time from the cycle's start after the skew and the aperture (ps)."""
        time += LEAD + self.skew
        if self.aperture > 0:
            half = 0.5 * self.random.uniform(0.0, self.aperture)
            for edge in (LEAD, LEAD + 0.5 * period, LEAD + period):
                if abs(time - edge) < half:
                    time = edge + self.random.choice((-1.0, 1.0))
        return time

    async def step(self, write=None):
        """One reference cycle; write = (address, data) strobes a register."""
        dut, plant = self.dut, self.plant
        period = round(1e12 / plant.f_ref)
        state = self.observe()
        dut.vlow.value, dut.vhigh.value = self.vmon

        # DR-22 and DR-10 on every cycle
        if state["gain"] and not state["inj_en"]:
            self.flag("gain_without_injection")
        outside = plant.vctrl < plant.map.window[0] or plant.vctrl > plant.map.window[1]
        self.outside = self.outside + 1 if outside else 0
        if state["locked"] and self.outside > 2 * WINDOW_CYCLES + 4:
            self.flag("locked_outside_window")
        if (self.check_lock_count and state["locked"] and state["state"] == STATE["LOCKED"]
                and state["done"] and state["count_error"] != 0):
            self.flag("count_error_in_lock")

        # DR-19: the first count starts with vctrl parked
        if (self.trace and state["state"] == STATE["SEARCH"]
                and self.trace[-1]["state"] == STATE["PARK"]
                and abs(plant.vctrl - plant.map.park_level) > PARK_TOLERANCE):
            self.flag("park_short")
        self.trace.append(state)
        state["vctrl"] = plant.vctrl

        edges, low, high = plant.cycle(state["band"], state["hold"], state["gain"],
                                       state["inj_en"])
        self.vmon = (int(low), int(high))
        rises = [round(self.resolve(1e12 * edge, period)) for edge in edges]
        if len(rises) > SLOTS:
            raise RuntimeError(f"{len(rises)} divider edges in one reference cycle")
        rises += [NONE] * (SLOTS - len(rises))
        dut.period.value = period
        dut.lead.value = LEAD
        dut.div_high.value = round(0.5e12 * RATIO / plant.frequency)
        dut.div_rise.value = sum(rise << (16 * slot) for slot, rise in enumerate(rises))
        if write:
            dut.reg_addr.value, dut.reg_wdata.value = write
            dut.reg_we.value = 1
        elif self.write:
            dut.reg_we.value = 0
        self.write = write
        dut.ref_on.value = int(plant.running)
        self.toggle ^= 1
        dut.cycle.value = self.toggle
        await Timer(period, unit="ps")
        self.cycle += 1
        return state

    async def run_until(self, condition, limit):
        """Cycles until condition(state) holds, or None after limit cycles."""
        for _ in range(limit):
            state = await self.step()
            if condition(state):
                return self.cycle
        return None

    def lock_us(self):
        return 1e6 * self.cycle / self.plant.f_ref

    def finish(self):
        if int(self.dut.high_phase_changes.value):
            self.flag("injection_change_in_high_phase")


# ------------------------------------------------------------------------------
# Sequence checks
# ------------------------------------------------------------------------------

def sequence_checks(trace):
    """Order of the sequence from reset or a restart to lock, read from the trace."""
    first = lambda test: next((i for i, state in enumerate(trace) if test(state)), None)
    release = first(lambda state: not state["hold"] and state["state"] == STATE["ACQUIRE"])
    search = first(lambda state: state["state"] == STATE["SEARCH"])
    injection = first(lambda state: state["inj_en"])
    gain = first(lambda state: state["gain"])
    checks = {
        "park_before_search": search is not None and search >= PARK_CYCLES,
        "search_before_release": release is not None and release >= PARK_CYCLES + SEARCH_CYCLES,
        "lock_before_injection": injection is not None and release is not None
                                 and injection >= release + GAP + 3 * WINDOW,
        "gain_after_injection": gain is not None and injection is not None
                                and gain - injection >= GAIN_DELAY,
    }
    return checks


def record(case, kind, checks, harness, **figures):
    harness.finish()
    checks = dict(checks)
    for name in ("gain_without_injection", "locked_outside_window", "count_error_in_lock",
                 "injection_change_in_high_phase", "park_short"):
        checks[f"no_{name}"] = name not in harness.violations
    for name in harness.violations:
        if name.endswith("_unknown"):
            checks[f"no_{name}"] = False
    entry = {"case": case, "kind": kind, "checks": checks, **figures}
    with open(RECORDS, "a") as handle:
        handle.write(json.dumps(entry) + "\n")
    return entry


async def start(dut, plant, **options):
    harness = Harness(dut, plant, **options)
    await harness.reset()
    return harness


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

async def lock_case(dut, name, kind, corner, f_ref, band_map=None, **options):
    """From reset to lock or failure; checks the band and the sequence."""
    plant = corner_plant(corner, f_ref, band_map)
    target = RATIO * f_ref
    bands, failure = logic.outcomes(plant.map, target)
    harness = await start(dut, plant, **options)
    limit = round(LOCK_LIMIT_US * 1e-6 * f_ref) + 4 * WINDOW_CYCLES
    ended = await harness.run_until(lambda state: state["locked"] or state["cal_fail"], limit)
    locked = ended is not None and harness.trace[-1]["locked"]
    failed = ended is not None and harness.trace[-1]["cal_fail"]
    lock_us = harness.lock_us() if locked else None
    checks = {"ended": ended is not None}
    if bands:
        checks["outcome"] = bool((locked and harness.trace[-1]["band"] in bands)
                                 or (failure and failed))
    else:
        checks["outcome"] = bool(failed)
    if locked:
        checks.update(sequence_checks(harness.trace))
        if kind in ("lock", "dr9", "aperture"):
            checks["lock_time"] = lock_us <= LOCK_LIMIT_US
        for _ in range(4 * WINDOW_CYCLES):
            state = await harness.step()
        checks["holds_lock"] = bool(state["locked"])
    if failed:
        checks["injection_off"] = not any(state["inj_en"] for state in harness.trace)
    if TRACES:
        with open(Path(TRACES) / f"trace_{name}.json", "w") as handle:
            json.dump({"f_ref": f_ref, "trace": harness.trace}, handle)
    return record(name, kind, checks, harness, corner=corner, f_ref_mhz=f_ref / 1e6,
                  band=harness.trace[-1]["band"], expected=sorted(bands),
                  lock_us=lock_us, cal_fail=bool(failed))


async def disturbed_case(dut, name, corner, f_ref, disturb, band_map=None, railed_spur=False):
    """Lock, disturb the plant, and require loss of lock and a new start."""
    plant = corner_plant(corner, f_ref, band_map)
    harness = await start(dut, plant)
    harness.check_lock_count = False
    limit = round(LOCK_LIMIT_US * 1e-6 * f_ref)
    locked = await harness.run_until(lambda state: state["locked"], limit)
    checks = {"locks_first": locked is not None}
    if locked is not None:
        at = harness.cycle
        await disturb(harness)
        lost = await harness.run_until(lambda state: not state["locked"], 40 * WINDOW_CYCLES)
        checks["loss_of_lock"] = lost is not None

        # the reference spur that the railed ring's drift would leave (DR-10)
        railed = None
        if railed_spur:
            plant = harness.plant
            drift = RATIO / plant.frequency - 1 / plant.f_ref
            railed = spur.spur_dbc(spur.time_error(drift, 0.0, 0.0), plant.f_ref)
        restart = await harness.run_until(lambda state: state["hold"], 4 * WINDOW_CYCLES)
        checks["restart"] = restart is not None
        ended = await harness.run_until(lambda state: state["locked"] or state["cal_fail"],
                                        limit)
        checks["ends"] = ended is not None
        lost_after = (lost - at) if lost is not None else None
    else:
        lost_after = railed = None
    return record(name, "disturbed", checks, harness, corner=corner,
                  loss_after_cycles=lost_after, railed_spur_dbc=railed,
                  band=harness.trace[-1]["band"],
                  cal_fail=bool(harness.trace[-1]["cal_fail"]))


def safe(state):
    return not (state["locked"] or state["gain"] or state["inj_en"]) and state["hold"]


def output_edges(dut):
    return [int(dut.output_edges[index].value) for index in range(4)]


async def read_status(dut):
    dut.reg_addr.value = 1
    await Timer(1, unit="ps")
    return int(dut.reg_rdata.value)


async def stop_reference(harness, cycles):
    """The reference stopped in its low phase for a number of cycles.

    Returns the checks and figures of the loss: ref_lost within LOST_EDGES
    divider edges of the last reference edge, every output safe and each
    moved once from then on, and STATUS showing it. A loss that is never
    seen gives the stop's length and its divider edges as its figures.
    """
    dut = harness.dut
    before = output_edges(dut)
    start = len(harness.trace)
    harness.plant.running = False
    for _ in range(cycles):
        await harness.step()
    status = await read_status(dut)
    stopped = harness.trace[start:]
    lost = next((i for i, state in enumerate(stopped) if state["ref_lost"]), None)
    last_rise, lost_rise = int(dut.last_ref_rise.value), int(dut.lost_rise.value)
    edges = int(dut.lost_div_edges.value)
    detected = lost is not None and lost_rise > last_rise
    checks = {
        "detected": detected,
        "detection_edges": detected and LOST_EDGES[0] <= edges <= LOST_EDGES[1],
        "safe_while_lost": lost is not None and all(state["ref_lost"] and safe(state)
                                                    for state in stopped[lost:]),
        "one_edge_each": [after - first for first, after in zip(before, output_edges(dut))]
                         == [1, 1, 1, 1],
        "status_shows_loss": status >> 8 == 1 and status & 0xe1 == 0x80,
    }
    if not detected:
        edges = int(dut.div_since_ref.value)
        lost_rise = last_rise + round(1e12 * cycles / harness.plant.f_ref)
    figures = {"lost_edges": edges, "lost_ns": (lost_rise - last_rise) / 1e3}
    return checks, figures


async def reference_loss_case(dut, name, corner, f_ref, stop_us, returns):
    """Lock, stop the reference, and if it returns, require a new start."""
    plant = corner_plant(corner, f_ref)
    harness = await start(dut, plant)
    limit = round(LOCK_LIMIT_US * 1e-6 * f_ref)
    locked = await harness.run_until(lambda state: state["locked"] and state["gain"], limit)
    checks, figures = {"locks_first": locked is not None}, {}
    if locked is not None:
        for _ in range(WINDOW_CYCLES):
            await harness.step()
        stop_checks, figures = await stop_reference(harness, round(stop_us * 1e-6 * f_ref))
        checks.update(stop_checks)
        if returns:
            plant.running = True
            start_index = len(harness.trace)
            before = output_edges(dut)
            cleared = await harness.run_until(lambda state: not state["ref_lost"],
                                              RETURN_CYCLES)
            checks["lost_clears"] = cleared is not None
            searching = await harness.run_until(lambda state: state["state"] == STATE["SEARCH"],
                                                2 * PARK_CYCLES)
            checks["outputs_still_to_search"] = (searching is not None
                                                 and output_edges(dut) == before)
            ended = await harness.run_until(lambda state: state["locked"] or state["cal_fail"],
                                            limit)
            bands, failure = logic.outcomes(plant.map, RATIO * f_ref)
            final = harness.trace[-1]
            checks["outcome"] = bool(ended is not None and (
                (final["locked"] and final["band"] in bands) or (failure and final["cal_fail"])))
            figures["relock_us"] = 1e6 * (len(harness.trace) - start_index) / f_ref
            if ended is not None and final["locked"]:
                checks.update(sequence_checks(harness.trace[start_index:]))
                for _ in range(4 * WINDOW_CYCLES):
                    state = await harness.step()
                checks["holds_lock"] = bool(state["locked"])
        else:
            parked = abs(plant.vctrl - plant.map.park_level) <= PARK_TOLERANCE
            checks["vctrl_parked"] = bool(parked)
        figures["band"] = harness.trace[-1]["band"]
    return record(name, "reference_loss", checks, harness, corner=corner,
                  f_ref_mhz=f_ref / 1e6, stop_us=stop_us, returns=returns, **figures)


async def reference_jump_case(dut, name, corner, f_ref, jump):
    """Lock, move the reference by a share, and follow the loss-of-lock rules.

    A band that still reaches the new target holds lock through the jump,
    after one window of pull-in; one that cannot loses lock and starts again.
    """
    plant = corner_plant(corner, f_ref)
    harness = await start(dut, plant)
    limit = round(LOCK_LIMIT_US * 1e-6 * f_ref)
    locked = await harness.run_until(lambda state: state["locked"] and state["gain"], limit)
    checks, figures = {"locks_first": locked is not None}, {}
    if locked is not None:
        band = harness.trace[-1]["band"]
        plant.f_ref *= 1 + jump
        target = RATIO * plant.f_ref
        reaches = logic.reaches(plant.map, band, target, logic.REACH_MARGIN)
        checks["clear_of_reach_end"] = (
            reaches or not logic.reaches(plant.map, band, target, -logic.REACH_MARGIN))
        harness.check_lock_count = False
        at = harness.cycle
        if reaches:
            lost = await harness.run_until(lambda state: not state["locked"], 2 * WINDOW_CYCLES)
            harness.check_lock_count = True
            if lost is None:
                lost = await harness.run_until(lambda state: not state["locked"],
                                               8 * WINDOW_CYCLES)
            checks["holds_lock"] = lost is None
            checks["same_band"] = harness.trace[-1]["band"] == band
        else:
            lost = await harness.run_until(lambda state: not state["locked"], 40 * WINDOW_CYCLES)
            checks["loss_of_lock"] = lost is not None
            harness.check_lock_count = True
            restart = await harness.run_until(lambda state: state["hold"], 4 * WINDOW_CYCLES)
            checks["restart"] = restart is not None
            start_index = len(harness.trace)
            ended = await harness.run_until(lambda state: state["locked"] or state["cal_fail"],
                                            limit)
            bands, failure = logic.outcomes(plant.map, target)
            final = harness.trace[-1]
            checks["outcome"] = bool(ended is not None and (
                (final["locked"] and final["band"] in bands) or (failure and final["cal_fail"])))
            if ended is not None and final["locked"]:
                figures["relock_us"] = 1e6 * (len(harness.trace) - start_index) / plant.f_ref
                for _ in range(4 * WINDOW_CYCLES):
                    state = await harness.step()
                checks["holds_lock"] = bool(state["locked"])
            figures["expected"] = sorted(bands)
        figures.update(tracked=reaches, loss_after_cycles=(lost - at) if lost is not None else None,
                       band=harness.trace[-1]["band"],
                       cal_fail=bool(harness.trace[-1]["cal_fail"]))
    checks["no_ref_lost"] = not any(state["ref_lost"] for state in harness.trace)
    return record(name, "reference_jump", checks, harness, corner=corner,
                  f_ref_mhz=f_ref / 1e6, jump=jump, **figures)


def ctrl_word(override=False, code=0, injection_off=False):
    return int(injection_off) << 5 | code << 1 | int(override)


async def register_cases(dut):
    entries = []

    # band override
    plant = corner_plant("tt", 312.5e6)
    harness = await start(dut, plant)
    for _ in range(4):
        await harness.step()
    await harness.step(write=(0, ctrl_word(override=True, code=4)))
    ended = await harness.run_until(lambda state: state["locked"] or state["cal_fail"], 4000)
    dut.reg_addr.value = 2
    await Timer(1, unit="ps")
    band_read = int(dut.reg_rdata.value)
    dut.reg_addr.value = 0
    await Timer(1, unit="ps")
    ctrl_read = int(dut.reg_rdata.value)
    searched = any(state["state"] == STATE["SEARCH"] for state in harness.trace[3:])
    entries.append(record("register_band_override", "register", {
        "ended": ended is not None,
        "band_is_override": harness.trace[-1]["band"] == 4,
        "band_register": band_read == 4,
        "ctrl_read_back": ctrl_read == ctrl_word(override=True, code=4),
        "no_search": not searched,
    }, harness))

    # injection force-off: locks on the tracking loop alone
    plant = corner_plant("tt", 312.5e6)
    harness = await start(dut, plant)
    for _ in range(4):
        await harness.step()
    await harness.step(write=(0, ctrl_word(injection_off=True)))
    ended = await harness.run_until(lambda state: state["locked"] or state["cal_fail"], 4000)
    dut.reg_addr.value = 1
    await Timer(1, unit="ps")
    status = int(dut.reg_rdata.value)
    entries.append(record("register_injection_off", "register", {
        "locked": ended is not None and bool(harness.trace[-1]["locked"]),
        "no_injection": not any(state["inj_en"] or state["gain"] for state in harness.trace),
        "status_locked": status & 1 == 1 and (status >> 2) & 7 == STATE["LOCKED"],
    }, harness))

    # force-off while locked: gain falls before injection (DR-22)
    plant = corner_plant("tt", 312.5e6)
    harness = await start(dut, plant)
    locked = await harness.run_until(lambda state: state["locked"] and state["gain"], 4000)
    checks = {"locks_first": locked is not None}
    if locked is not None:
        await harness.step(write=(0, ctrl_word(injection_off=True)))
        for _ in range(8):
            await harness.step()
        tail = harness.trace[-10:]
        gain_off = next((i for i, state in enumerate(tail) if not state["gain"]), None)
        inj_off = next((i for i, state in enumerate(tail) if not state["inj_en"]), None)
        checks["gain_falls_first"] = (gain_off is not None and inj_off is not None
                                      and gain_off < inj_off)
        relocked = await harness.run_until(lambda state: state["locked"], 4000)
        checks["relocks_without_injection"] = (
            relocked is not None and not harness.trace[-1]["inj_en"])
    entries.append(record("register_force_off_in_lock", "register", checks, harness))
    return entries


def lock_plan():
    """Lock from reset at the reference range's ends and centre."""
    cases = []
    for corner in CORNERS:
        for f_ref in (250e6, 312.5e6, 333e6):
            cases.append((f"lock_{corner}_{f_ref / 1e6:g}",
                          lambda dut, c=corner, f=f_ref:
                              lock_case(dut, f"lock_{c}_{f / 1e6:g}", "lock", c, f)))
    return cases


def plan():
    """Case names and their coroutines, in order."""
    cases = lock_plan()
    for corner in CORNERS:
        band_map = model_plant.load_bands(CASES / f"band_map_{corner}.toml")
        park = band_map.park_frequency(0)
        for beyond in (6, 9):
            name = f"band0_{corner}_plus{beyond}"
            f_ref = park * (1 + beyond / 100) / RATIO
            cases.append((name, lambda dut, c=corner, f=f_ref, n=name:
                          lock_case(dut, n, "dr9", c, f)))
        low, _ = band_map.reach(15)
        _, high = band_map.reach(0)
        for side, f_ring in (("above", 1.05 * high), ("below", 0.95 * low)):
            name = f"out_of_band_{corner}_{side}"
            cases.append((name, lambda dut, c=corner, f=f_ring / RATIO, n=name:
                          lock_case(dut, n, "out_of_band", c, f)))
        for band in range(15):
            upper, lower = band_map.park_frequency(band), band_map.park_frequency(band + 1)
            for share in (0.4, 0.6):
                f_ring = upper * (lower / upper) ** share
                name = f"boundary_{corner}_{band:02d}_{round(100 * share)}"
                cases.append((name, lambda dut, c=corner, f=f_ring / RATIO, n=name:
                              lock_case(dut, n, "boundary", c, f)))

    # DR-10: reach cut to 3 % and the reference 4 % out; a 10 % ramp after lock
    band_map = model_plant.load_bands(CASES / "band_map_tt.toml").cut(0.03)
    f_ref = band_map.park_frequency(5) / RATIO

    async def reference_out(harness):
        harness.plant.f_ref *= 1.04

    async def ramp(harness):
        for step in range(1, 313):
            harness.plant.detune = 0.10 * step / 312
            await harness.step()

    cases.append(("reach_cut_reference_out", lambda dut:
                  disturbed_case(dut, "reach_cut_reference_out", "tt", f_ref,
                                 reference_out, band_map, railed_spur=True)))
    cases.append(("free_running_ramp", lambda dut:
                  disturbed_case(dut, "free_running_ramp", "tt", f_ref, ramp, band_map)))

    # DR-11: clk_div swept 100 ps either side of clk_ref
    for index, skew in enumerate(range(-100, 101, 20)):
        name = f"aperture_skew_{skew:+d}ps"
        cases.append((name, lambda dut, s=skew, n=name, i=index:
                      lock_case(dut, n, "aperture", "tt", 312.5e6,
                                skew=float(s), aperture=50.0, seed=11 + i)))
    # DR-33: the reference stops for 1 us and returns, or stops for good;
    # it jumps 10 % up from 3 % above band 7's park, beyond the band's
    # reach, and 10 % down at 300 MHz, which band 5 still reaches
    cases.append(("reference_stop_1us", lambda dut:
                  reference_loss_case(dut, "reference_stop_1us", "tt", 312.5e6, 1.0, True)))
    cases.append(("reference_gone", lambda dut:
                  reference_loss_case(dut, "reference_gone", "tt", 250e6, 10.0, False)))
    above_band7 = 1.03 * model_plant.load_bands(CASES / "band_map_tt.toml").park_frequency(7)
    for name, f_jump, jump in (("reference_jump_up", above_band7 / RATIO, 0.10),
                               ("reference_jump_down", 300e6, -0.10)):
        cases.append((name, lambda dut, n=name, f=f_jump, j=jump:
                      reference_jump_case(dut, n, "tt", f, j)))
    cases.append(("registers", register_cases))
    return cases


@cocotb.test()
async def sequencer(dut):
    # the model bench runs the lock cases alone, on its own corner's files
    if os.environ.get("REBEC_LOGIC_PLAN") == "lock":
        cases = lock_plan()
        names = [name for name, _ in cases]
    else:
        cases = plan()
        names = [name for name, _ in cases if name != "registers"]
        names += ["register_band_override", "register_injection_off",
                  "register_force_off_in_lock"]
    only = os.environ.get("REBEC_LOGIC_ONLY")
    if only:
        cases = [(name, run) for name, run in cases if name.startswith(only)]
        names = [name for name in names if name.startswith(only)]
    with open(RECORDS, "w") as handle:
        handle.write(json.dumps({"plan": names}) + "\n")
    for name, run in cases:
        await run(dut)
    with open(RECORDS, "a") as handle:
        handle.write(json.dumps({"finished": True}) + "\n")
