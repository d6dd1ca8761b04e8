# ==============================================================================
# test_wiretable.py  row moves between two wire loads
# ==============================================================================

import pathlib

import pytest

from rebec import wiretable

CASES = pathlib.Path(__file__).parent / "cases" / "wires"


def table():
    return wiretable.rows(wiretable.read_limits(CASES / "rows.toml"),
                          wiretable.read_values(CASES / "base.csv"),
                          wiretable.read_values(CASES / "doubled.csv"))


def test_limits_follow_include_and_skip_stretch():
    names = [row[0] for row in wiretable.read_limits(CASES / "rows.toml")]
    assert names == ["spur", "route", "offset"]


def test_worst_corner_and_margin():
    spur, route, offset = table()
    assert spur["base"] == ("ss_hot", -38.0, 8.0)
    assert spur["doubled"] == ("tt", -37.0, 7.0)
    assert offset["base"] == ("ss_hot", -2.0, 2.0)
    assert offset["doubled"] == ("tt", 4.5, -0.5)
    assert "base" not in route


def test_worst_in_both_orders():
    assert wiretable.worst({"a": 1.0, "b": 3.0}, None, 4)[0] == "b"
    assert wiretable.worst({"a": 3.0, "b": 1.0}, None, 4)[0] == "a"
    assert wiretable.worst({"a": -3.0, "b": 2.0}, -4, 4)[0] == "a"
    assert wiretable.worst({"a": 2.0, "b": -3.0}, -4, 4)[0] == "b"


def test_largest_move_keeps_sign():
    spur, _, offset = table()
    assert spur["move"] == ("tt", pytest.approx(3.0))
    assert offset["move"] == ("tt", pytest.approx(3.5))
    assert wiretable.largest_move({"a": 0.0, "b": 0.0}, {"a": -2.0, "b": 1.0}) == ("a", -2.0)
    assert wiretable.largest_move({"a": 0.0, "b": 0.0}, {"a": 1.0, "b": -2.0}) == ("b", -2.0)


def test_markdown_marks_a_miss_and_unmeasured_row():
    text = wiretable.markdown(table())
    assert "| offset | -4 to 4 | ps | -2 (ss_hot) | 4.5 (tt) | +3.5 (tt) | -0.5, missed |" in text
    assert "| route | at most 0 | violations | no value | no value |  |  |" in text
    assert "| spur | at most -30 | dBc | -38 (ss_hot) | -37 (tt) | +3 (tt) | 7 |" in text


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(wiretable.WireError):
        wiretable.read_values(CASES / "garbled.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(wiretable.WireError):
        wiretable.read_values(empty)
    assert wiretable.main([str(CASES / "rows.toml"), str(CASES / "base.csv"),
                           str(tmp_path / "none.csv")]) == 1


def test_lost_values_are_shown(tmp_path):
    doubled = tmp_path / "doubled.csv"
    doubled.write_text("row,where,value,unit,netlist\nspur,tt,-37.0,dBc,schematic\n")
    table = wiretable.rows(wiretable.read_limits(CASES / "rows.toml"),
                           wiretable.read_values(CASES / "base.csv"),
                           wiretable.read_values(doubled))
    text = wiretable.markdown(table)
    assert "| spur | at most -30 | dBc | -38 (ss_hot) | -37 (tt) | +3 (tt) | 7, no value at ss_hot in one run |" in text
    assert "| offset | -4 to 4 | ps | -2 (ss_hot) | no value |  | , no value at ss_hot, tt in one run |" not in text
    assert "| offset | -4 to 4 | ps | -2 (ss_hot) | no value |  | no value at ss_hot, tt in one run |" in text
