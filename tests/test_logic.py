# ==============================================================================
# test_logic.py  band search expectation and logic bench summary
# ==============================================================================

import json

import numpy as np
import pytest

from rebec import logic
from rebec.model.plant import BandMap

WINDOW = (0.15, 0.45)
PARK = 0.30


def band_map(parks=None, reach=0.08):
    """Bands with known park frequencies, each reaching +-reach of it."""
    parks = parks if parks is not None else [4.0e9 * 0.9 ** band for band in range(16)]
    vctrl = np.array([WINDOW[0], PARK, WINDOW[1]])
    bands = {band: (vctrl, park * np.array([1 + reach, 1.0, 1 - reach]))
             for band, park in enumerate(parks)}
    return BandMap(corner="test", window=WINDOW, park_level=PARK, park_tau=50e-9,
                   bands=bands)


def between(bands, upper, share):
    high, low = bands.park_frequency(upper), bands.park_frequency(upper + 1)
    return high * (low / high) ** share


# ------------------------------------------------------------------------------
# Expected outcome
# ------------------------------------------------------------------------------

def test_search_keeps_the_nearer_bracketing_band_either_side():
    bands = band_map()
    assert logic.search_picks(bands, between(bands, 3, 0.3)) == {3}
    assert logic.search_picks(bands, between(bands, 3, 0.7)) == {4}


def test_parked_count_error_sign_and_size():
    bands = band_map()
    errors = logic.parked_errors(bands, 0.5 * (4.0e9 + 3.6e9))
    assert errors[0] == pytest.approx(64 * (4.0 / 3.8 - 1))
    assert errors[1] == pytest.approx(64 * (3.6 / 3.8 - 1))


def test_search_ends_and_ties():
    bands = band_map()
    assert logic.search_picks(bands, 5e9) == {0}
    assert logic.search_picks(bands, 0.1e9) == {15}
    assert logic.search_picks(bands, between(bands, 7, 0.5)) == {7, 8}


def test_outcome_steps_once_when_the_pick_cannot_reach():
    # bands 10 % apart that reach 3 %: the gap between them reaches nothing
    bands = band_map(reach=0.03)
    target = between(bands, 5, 0.5)
    assert logic.outcomes(bands, target) == (set(), True)
    near = bands.park_frequency(5) * 0.98
    assert logic.outcomes(bands, near) == ({5}, False)


def test_outcome_beyond_every_band_is_a_failure():
    bands = band_map()
    assert logic.outcomes(bands, 4.0e9 * 1.2) == (set(), True)
    assert logic.outcomes(bands, bands.park_frequency(15) * 0.8) == (set(), True)


# ------------------------------------------------------------------------------
# Records and summary
# ------------------------------------------------------------------------------

CASES = [
    {"case": "lock_a", "kind": "lock", "lock_us": 2.5,
     "checks": {"outcome": True, "lock_time": False, "holds_lock": False}},
    {"case": "lock_b", "kind": "lock", "lock_us": 1.5, "checks": {"outcome": True}},
    {"case": "oob_a", "kind": "out_of_band", "cal_fail": True,
     "checks": {"outcome": True, "injection_off": True}},
    {"case": "ap_1", "kind": "aperture", "lock_us": 3.0, "checks": {"outcome": True}},
    {"case": "ap_2", "kind": "aperture", "lock_us": 2.0, "checks": {"outcome": False}},
    {"case": "ap_3", "kind": "aperture", "lock_us": 9.0, "checks": {"outcome": True}},
    {"case": "cut", "kind": "disturbed", "railed_spur_dbc": -12.0, "checks": {"loss": True}},
    {"case": "ramp", "kind": "disturbed", "railed_spur_dbc": None, "checks": {"loss": True}},
    {"case": "stop_a", "kind": "reference_loss", "lost_edges": 12, "lost_ns": 38.0,
     "relock_us": 2.3, "checks": {"detected": True}},
    {"case": "gone", "kind": "reference_loss", "lost_edges": 10, "lost_ns": 51.9,
     "checks": {"detected": True}},
    {"case": "stop_b", "kind": "reference_loss", "lost_edges": 11, "lost_ns": 35.0,
     "relock_us": 3.1, "checks": {"detected": True}},
]


def write(path, cases, plan=None, finished=True):
    lines = [{"plan": plan if plan is not None else [case["case"] for case in cases]}]
    lines += cases
    if finished:
        lines.append({"finished": True})
    path.write_text("".join(json.dumps(line) + "\n" for line in lines))
    return path


def test_summary_counts_failed_checks_and_lock_times(tmp_path):
    figures = logic.summary(logic.read_records(write(tmp_path / "r.jsonl", CASES)))
    assert figures["failures"] == 2
    assert figures["failed"] == [("lock_a", "lock_time"), ("lock_a", "holds_lock"),
                                 ("ap_2", "outcome")]
    assert figures["out_of_band_flagged"] == 1
    assert (figures["aperture_lock_us_min"], figures["aperture_lock_us_median"],
            figures["aperture_lock_us_max"]) == (2.0, 3.0, 9.0)
    assert (figures["lock_us_min"], figures["lock_us_max"]) == (1.5, 2.5)
    assert figures["railed_spur_dbc"] == -12.0
    assert (figures["ref_lost_edges_max"], figures["ref_lost_ns_max"],
            figures["ref_relock_us_max"]) == (12, 51.9, 3.1)
    reordered = CASES[1::-1] + CASES[2:3] + CASES[:2:-1]
    figures = logic.summary(logic.read_records(write(tmp_path / "s.jsonl", reordered)))
    assert (figures["aperture_lock_us_min"], figures["aperture_lock_us_max"]) == (2.0, 9.0)
    assert (figures["lock_us_min"], figures["lock_us_max"]) == (1.5, 2.5)
    assert figures["railed_spur_dbc"] == -12.0
    assert (figures["ref_lost_edges_max"], figures["ref_lost_ns_max"],
            figures["ref_relock_us_max"]) == (12, 51.9, 3.1)


def test_out_of_band_case_that_locked_is_not_flagged(tmp_path):
    cases = [dict(case) for case in CASES]
    cases[2]["cal_fail"] = False
    figures = logic.summary(logic.read_records(write(tmp_path / "r.jsonl", cases)))
    assert figures["out_of_band_flagged"] == 0


@pytest.mark.parametrize("damage", ["unfinished", "missing", "garbled", "not_bool", "no_plan",
                                    "not_object"])
def test_damaged_records_fail(tmp_path, damage):
    path = tmp_path / "r.jsonl"
    if damage == "unfinished":
        write(path, CASES, finished=False)
    elif damage == "missing":
        write(path, CASES[:-1], plan=[case["case"] for case in CASES])
    elif damage == "garbled":
        write(path, CASES)
        path.write_text(path.read_text()[:-20])
    elif damage == "not_bool":
        cases = [dict(case) for case in CASES]
        cases[0] = {**cases[0], "checks": {"outcome": 1}}
        write(path, cases)
    elif damage == "not_object":
        write(path, CASES[:1] + [["ap_1"]] + CASES[2:], plan=[case["case"] for case in CASES])
    else:
        path.write_text(json.dumps({"finished": True}) + "\n")
    with pytest.raises(logic.LogicError):
        logic.read_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_records(tmp_path / "none.jsonl")


def test_summary_needs_its_cases(tmp_path):
    no_sweep = [case for case in CASES if case["kind"] != "aperture"]
    with pytest.raises(logic.LogicError, match="aperture"):
        logic.summary(logic.read_records(write(tmp_path / "r.jsonl", no_sweep)))
    no_flag = [case for case in CASES if case["kind"] != "out_of_band"]
    with pytest.raises(logic.LogicError, match="out-of-band"):
        logic.summary(logic.read_records(write(tmp_path / "s.jsonl", no_flag)))
    no_loss = [case for case in CASES if case["kind"] != "reference_loss"]
    with pytest.raises(logic.LogicError, match="reference-loss"):
        logic.summary(logic.read_records(write(tmp_path / "t.jsonl", no_loss)))


@pytest.mark.parametrize("name, value", [("lost_ns", "38"), ("lost_edges", None),
                                         ("relock_us", float("nan")), ("lost_ns", True)])
def test_reference_loss_figures_must_be_numbers(tmp_path, name, value):
    cases = [dict(case) for case in CASES]
    cases[-1][name] = value
    with pytest.raises(logic.LogicError, match=name):
        logic.summary(logic.read_records(write(tmp_path / "r.jsonl", cases)))


# ------------------------------------------------------------------------------
# Lock times of the model bench
# ------------------------------------------------------------------------------

def lock_entry(f_ref, lock_us, band=5, **checks):
    return {"case": f"lock_ss_hot_{f_ref:g}", "kind": "lock", "lock_us": lock_us, "band": band,
            "checks": {"ended": True, "outcome": True, **checks}}


def lock_records(tmp_path, entries):
    path = tmp_path / "lock.jsonl"
    write(path, entries)
    return logic.read_records(path)


def test_lock_times_take_each_reference_its_own_case(tmp_path):
    entries = [lock_entry(333.0, 1.9, 4), lock_entry(312.5, 2.1), lock_entry(250.0, 2.8, 7)]
    figures = logic.lock_times(lock_records(tmp_path, entries), "ss_hot")
    assert figures["lock_time_us"] == 2.1
    assert figures["lock_time_us_250"] == 2.8
    assert figures["lock_time_us_333"] == 1.9
    assert (figures["lock_band_250"], figures["lock_band"]) == (7, 5)


@pytest.mark.parametrize("damage", ["missing", "missed_check", "no_lock", "other_corner"])
def test_lock_times_fail_on_a_bad_case(tmp_path, damage):
    entries = [lock_entry(333.0, 1.9), lock_entry(312.5, 2.1), lock_entry(250.0, 2.8)]
    if damage == "missing":
        entries.pop(1)
    elif damage == "missed_check":
        entries[1]["checks"]["holds_lock"] = False
    elif damage == "no_lock":
        entries[1]["lock_us"] = None
    with pytest.raises(logic.LogicError):
        logic.lock_times(lock_records(tmp_path, entries),
                         "tt" if damage == "other_corner" else "ss_hot")
