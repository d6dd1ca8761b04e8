# ==============================================================================
# test_mismatch.py  worst figures over the mismatch seeds
# ==============================================================================

import json
import math

import pytest

from rebec import mismatch


def record(seed, spur=-40.0, offset=1.0, beta=0.25, **extra):
    fields = {"seed": seed, "spur_third_dbc": spur, "spur_third_low_dbc": spur - 1,
              "spur_third_high_dbc": spur - 2, "offset_p0_rise_ps": 0.5,
              "offset_p1_fall_ps": -0.25, "offset_ps": offset, "beta": beta}
    fields.update(extra)
    return fields


def write(path, records):
    path.write_text("".join(json.dumps(item) + "\n" for item in records))
    return path


def test_worst_spur_either_order(tmp_path):
    for order in ([-45.0, -33.0], [-33.0, -45.0]):
        records = [record(seed, spur) for seed, spur in enumerate(order, 1)]
        result = mismatch.summary(records)
        assert result["spur_third_dbc"] == -33.0
        assert result["spur_third_seed"] == order.index(-33.0) + 1


def test_worst_offset_by_magnitude_either_order():
    for order in ([2.0, -5.0, 3.0], [-5.0, 3.0, 2.0]):
        records = [record(seed, offset=value) for seed, value in enumerate(order, 1)]
        result = mismatch.summary(records)
        assert result["offset_spread_ps"] == 5.0
        assert result["offset_worst_ps"] == -5.0
        assert result["offset_mean_ps"] == pytest.approx(0.0)


def test_tap_offset_magnitude():
    records = [record(1, offset_p2_fall_ps=-1.5), record(2, offset_p2_fall_ps=0.75)]
    assert mismatch.summary(records)["tap_offset_max_ps"] == 1.5


def test_offset_spur_known_value():
    # beta 0.25 and 3 ps leave 1 ps of drift a cycle, a sawtooth whose
    # sideband is 20 log10(1 ps / 133.3 ps) at 7.5 GHz, less the 0.11 dB
    # that the loop bench's 8-cycle grid fit takes off
    result = mismatch.summary([record(1, offset=3.0, beta=0.25)])
    assert result["offset_spur_est_dbc"] == pytest.approx(
        20 * math.log10(1 / 133.333) - 0.11, abs=0.03)
    doubled = mismatch.summary([record(1, offset=6.0, beta=0.25)])
    assert doubled["offset_spur_est_dbc"] - result["offset_spur_est_dbc"] == pytest.approx(6.02, abs=0.05)


def test_read_counts_and_garbage(tmp_path):
    path = write(tmp_path / "seeds.jsonl", [record(1), record(2)])
    assert len(mismatch.read(path, 2)) == 2
    with pytest.raises(mismatch.MismatchError):
        mismatch.read(path, 3)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read(write(tmp_path / "twice.jsonl", [record(1), record(1)]), 2)
    bad = tmp_path / "bad.jsonl"
    bad.write_text('{"seed": 1, "offset_ps": \n')
    with pytest.raises(mismatch.MismatchError):
        mismatch.read(bad, 1)
    nan = tmp_path / "nan.jsonl"
    nan.write_text('{"seed": 1, "offset_ps": NaN}\n')
    with pytest.raises(mismatch.MismatchError):
        mismatch.read(nan, 1)


def test_missing_figure_fails():
    broken = record(2)
    del broken["offset_ps"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.summary([record(1), broken])


def test_missing_file_fails(tmp_path):
    assert mismatch.main([str(tmp_path / "none.jsonl"), "--seeds", "1"]) == 1
