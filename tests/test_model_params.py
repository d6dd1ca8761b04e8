# ==============================================================================
# test_model_params.py  tests of the model's parameter file
# ==============================================================================

import json
import math
from pathlib import Path

import pytest

from rebec.model import __main__ as cli
from rebec.model.params import ModelError, at_vctrl, load

EXAMPLE = Path(__file__).parent / "cases" / "model_tt.json"


def example():
    return json.loads(EXAMPLE.read_text())


def write(tmp_path, data, name="params.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# ------------------------------------------------------------------------------
# Example file
# ------------------------------------------------------------------------------

def test_example_is_read_in_si_units():
    params = load(EXAMPLE)
    assert params.ratio == 8
    assert params.period == pytest.approx(3.2e-9, rel=1e-9, abs=0)
    assert params.offset == pytest.approx(2.0e-12, rel=1e-9, abs=0)
    assert params.offset_high == pytest.approx(1.6e-12, rel=1e-9, abs=0)
    assert params.c1 == pytest.approx(50e-12, rel=1e-9, abs=0)
    assert params.park_time == pytest.approx(45e-9, rel=1e-9, abs=0)
    assert params.kick_fall == pytest.approx(0.25e-12, rel=1e-9, abs=0)
    assert sorted(params.bands) == [6, 7, 8]
    error, shift = params.injection["nominal"]
    assert error[0] == pytest.approx(-60e-12, rel=1e-9, abs=0)


def test_range_end_offsets_default_to_the_nominal_offset(tmp_path):
    data = example()
    del data["offset_low_ps"], data["offset_high_ps"]
    params = load(write(tmp_path, data))
    assert params.offset_low == params.offset_high == pytest.approx(2.0e-12, rel=1e-9, abs=0)


def test_edge_displacements_are_read_where_given(tmp_path):
    data = example()
    assert load(EXAMPLE).displacement == {}
    data["edge_displacement_ps"] = [-4.0, -0.6] + [0.0] * 22
    data["edge_displacement_high_ps"] = [0.0] * 23 + [1.5]
    params = load(write(tmp_path, data))
    assert sorted(params.displacement) == ["high", "nominal"]
    assert params.displacement["nominal"][:2] == pytest.approx([-4e-12, -0.6e-12], abs=1e-18)
    assert params.displacement["high"][23] == pytest.approx(1.5e-12, abs=1e-18)


def with_levels(data):
    data["pump"]["levels"] = {"vctrl": [0.46, 0.14],
                              "i_up_low": [10e-6, 40e-6], "i_dn_low": [11e-6, 42e-6],
                              "i_up_high": [240e-6, 960e-6], "i_dn_high": [250e-6, 1000e-6]}
    return data


def test_levels_give_the_current_at_a_vctrl(tmp_path):
    params = load(write(tmp_path, with_levels(example())))
    middle = at_vctrl(params, 0.30)
    assert middle.i_up_low == pytest.approx(25e-6, rel=1e-9, abs=0)
    assert middle.i_dn_high == pytest.approx(625e-6, rel=1e-9, abs=0)
    assert at_vctrl(params, 0.12).i_up_high == pytest.approx(960e-6, rel=1e-9, abs=0)
    assert at_vctrl(params, 0.48).i_up_high == pytest.approx(240e-6, rel=1e-9, abs=0)
    with pytest.raises(ModelError, match="outside"):
        at_vctrl(params, 0.50)


def test_without_levels_the_currents_hold(tmp_path):
    params = load(EXAMPLE)
    assert params.levels is None
    assert at_vctrl(params, 0.14).i_up_high == params.i_up_high


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("section, key", [
    (None, "f_ref"), (None, "offset_ps"), (None, "kicks"), ("pump", "i_up_high"),
    ("pump", "zero_low_ps"), ("filter", "c2"), ("park", "time_ns"), ("tuning", "window"),
    ("injection", "high"),
])
def test_missing_field_fails(tmp_path, section, key):
    data = example()
    del (data if section is None else data[section])[key]
    with pytest.raises(ModelError, match=key):
        load(write(tmp_path, data))


@pytest.mark.parametrize("change", [
    lambda data: data["filter"].update(c1="50p"),
    lambda data: data["filter"].update(r1=-4700),
    lambda data: data["pump"].update(i_up_low=math.nan),
    lambda data: data.update(ratio=8.5),
    lambda data: data["tuning"].update(window=[0.46, 0.14]),
    lambda data: data["tuning"]["bands"]["7"].update(freq=[2.5e9] * 3),
    lambda data: data["tuning"]["bands"].update(seven={"vctrl": [0.1, 0.2, 0.3],
                                                       "freq": [3e9, 2e9, 1e9]}),
    lambda data: data["injection"]["low"].update(shift_ps="none"),
    lambda data: with_levels(data)["pump"]["levels"].pop("i_dn_high"),
    lambda data: with_levels(data)["pump"]["levels"].update(i_up_low=[10e-6, 0.0]),
    lambda data: with_levels(data)["pump"]["levels"].update(vctrl=[0.3, 0.3]),
    lambda data: with_levels(data)["pump"]["levels"].update(i_dn_low=[11e-6]),
    lambda data: data.update(edge_displacement_ps=[-4.0] + [0.0] * 22),
    lambda data: data.update(edge_displacement_low_ps=[0.0] * 23 + [math.nan]),
    lambda data: data.update(edge_displacement_high_ps="early"),
])
def test_garbled_field_fails(tmp_path, change):
    data = example()
    change(data)
    with pytest.raises(ModelError):
        load(write(tmp_path, data))


def test_truncated_json_fails(tmp_path):
    text = EXAMPLE.read_text()
    with pytest.raises(ModelError, match="JSON"):
        load(write(tmp_path, text[: len(text) // 2]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        load(tmp_path / "absent.json")


def test_command_line_fails_on_garbled_file(tmp_path, capsys):
    path = write(tmp_path, "{\"corner\": \"tt\",")
    assert cli.main(["figures", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "rebec.model" in captured.err


def test_correction_curve_without_stable_zero_fails(tmp_path):
    data = example()
    curve = data["injection"]["nominal"]
    curve["shift_ps"] = [abs(value) + 1.0 for value in curve["shift_ps"]]
    assert cli.main(["figures", str(write(tmp_path, data))]) == 1
