# ==============================================================================
# params.py  block figures read from the model bench
# ==============================================================================

import dataclasses
import json
import math
from dataclasses import dataclass

import numpy as np

PS = 1e-12
CURRENTS = ("i_up_low", "i_dn_low", "i_up_high", "i_dn_high")
OUTPUT_EDGES = 24
DISPLACEMENTS = {"nominal": "edge_displacement_ps", "low": "edge_displacement_low_ps",
                 "high": "edge_displacement_high_ps"}

# Window ends may lie this far outside the pump bench's levels (V); the
# current of the nearest level is taken there.
LEVEL_REACH = 0.03


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    """Block figures of one corner, in SI units (seconds, not ps)."""
    corner: str
    f_ref: float
    ratio: int
    res_scale: float
    cap_scale: float
    vdd: float
    bands: dict
    window: tuple
    injection: dict
    i_up_low: float
    i_dn_low: float
    i_up_high: float
    i_dn_high: float
    zero_low: float
    zero_high: float
    r1: float
    c1: float
    c2: float
    r_bypass: float
    park_level: float
    park_time: float
    offset: float
    offset_low: float
    offset_high: float
    kick_rise: float
    kick_fall: float
    levels: tuple = None
    displacement: dict = dataclasses.field(default_factory=dict)

    @property
    def period(self):
        return 1.0 / self.f_ref


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------

def _field(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where}: expected an object")
    if key not in table:
        raise ModelError(f"{where}: missing '{key}'")
    return table[key]


def _number(table, key, where, low=-math.inf, strict=False):
    value = _field(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}.{key}: not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where}.{key}: not finite")
    if value < low or (strict and value == low):
        raise ModelError(f"{where}.{key} = {value}: out of range")
    return float(value)


def _array(table, key, where, size=None, least=3):
    value = _field(table, key, where)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}.{key}: not an array of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise ModelError(f"{where}.{key}: at least {least} values needed")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where}.{key}: non-finite values")
    if size is not None and array.size != size:
        raise ModelError(f"{where}.{key}: {array.size} values, {size} expected")
    return array


def _curve(table, xkey, ykey, where):
    x = _array(table, xkey, where)
    y = _array(table, ykey, where, size=x.size)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{where}.{xkey}: repeated values")
    return x, y


# ------------------------------------------------------------------------------
# Loader
# ------------------------------------------------------------------------------

def load(path):
    """Read the block figures of one corner from a JSON file.

    The file is one object (frequencies in Hz, currents in A, resistors in
    ohm, capacitors in F, voltages in V, times in the unit of the key):

        corner                     corner name
        f_ref, ratio               reference frequency, divider ratio N (8)
        res_scale, cap_scale, vdd  corner scales and supply
        tuning.window              [low, high] vctrl window of the vmon trips
        tuning.bands.B             {vctrl: [...], freq: [...]} ring frequency
                                   of band B, for every measured band
        injection.nominal          {error_ps: [...], shift_ps: [...]} correction
        injection.low, .high       curve at 2.5 GHz, 2.0 GHz and 2.67 GHz
                                   (the section is left out by a bench that
                                   measures the loop with injection off)
        pump.i_up_low, i_dn_low    unit currents (gain low)
        pump.i_up_high, i_dn_high  currents with gain and inj_en
        pump.zero_low_ps           PFD-and-pump zero in each gain state
        pump.zero_high_ps
        pump.levels                {vctrl: [...], i_up_low: [...], ...} the
                                   four currents against vctrl (optional)
        filter.r1, c1, c2          loop filter at the corner's scales
        filter.r_bypass            bypass switch across R1
        park.level_v, time_ns      hold level and park time
        offset_ps                  PFD zero against the injection lock point,
                                   positive when the divider edge is late,
                                   measured with the gain branch on
        offset_low_ps              the same at 250 MHz and 333 MHz (optional,
        offset_high_ps             offset_ps when left out)
        kicks.rise_ps, fall_ps     ring phase step at each reference edge
        edge_displacement_ps       shift of each of the 24 output edges from
                                   the injected one on, by a pulse at the
                                   steady pre-pulse error, less the step it
                                   leaves, at 2.5 GHz (optional)
        edge_displacement_low_ps   the same at 2.0 GHz and 2.67 GHz (optional)
        edge_displacement_high_ps

    With the gain branch off the PFD zero moves by zero_low - zero_high, and
    the offset moves with it. Without pump.levels the four pump currents hold
    over the whole window. A missing or malformed field raises ModelError.
    """
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not valid JSON ({error})") from None
    try:
        return parse(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def parse(data):
    """Params from the decoded JSON object; see load for the format."""
    corner = _field(data, "corner", "file")
    if not isinstance(corner, str) or not corner:
        raise ModelError("corner: not a name")
    ratio = _field(data, "ratio", "file")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ModelError("ratio: not a positive integer")

    # tuning curves
    tuning = _field(data, "tuning", "file")
    window = _array(tuning, "window", "tuning", size=2, least=2)
    if not window[0] < window[1]:
        raise ModelError("tuning.window: low end not below high end")
    raw_bands = _field(tuning, "bands", "tuning")
    if not isinstance(raw_bands, dict) or not raw_bands:
        raise ModelError("tuning.bands: no band")
    bands = {}
    for key, table in raw_bands.items():
        if not key.isdigit():
            raise ModelError(f"tuning.bands: '{key}' is not a band number")
        where = f"tuning.bands.{key}"
        vctrl, freq = _curve(table, "vctrl", "freq", where)
        if np.any(freq <= 0):
            raise ModelError(f"{where}.freq: not positive")
        bands[int(key)] = (vctrl, freq)

    # correction curves
    injection = {}
    table = data.get("injection", {})
    for name in ("nominal", "low", "high") if table else ():
        where = f"injection.{name}"
        error, shift = _curve(_field(table, name, "injection"),
                              "error_ps", "shift_ps", where)
        injection[name] = (error * PS, shift * PS)

    pump = _field(data, "pump", "file")
    lpf = _field(data, "filter", "file")
    park = _field(data, "park", "file")
    kicks = _field(data, "kicks", "file")
    offset = _number(data, "offset_ps", "file") * PS
    optional = {key: (_number(data, key, "file") * PS if key in data else offset)
                for key in ("offset_low_ps", "offset_high_ps")}
    displacement = {name: _array(data, key, "file", size=OUTPUT_EDGES) * PS
                    for name, key in DISPLACEMENTS.items() if key in data}

    return Params(
        corner=corner,
        f_ref=_number(data, "f_ref", "file", 0, strict=True),
        ratio=ratio,
        res_scale=_number(data, "res_scale", "file", 0, strict=True),
        cap_scale=_number(data, "cap_scale", "file", 0, strict=True),
        vdd=_number(data, "vdd", "file", 0, strict=True),
        bands=bands,
        window=(float(window[0]), float(window[1])),
        injection=injection,
        i_up_low=_number(pump, "i_up_low", "pump", 0, strict=True),
        i_dn_low=_number(pump, "i_dn_low", "pump", 0, strict=True),
        i_up_high=_number(pump, "i_up_high", "pump", 0, strict=True),
        i_dn_high=_number(pump, "i_dn_high", "pump", 0, strict=True),
        zero_low=_number(pump, "zero_low_ps", "pump") * PS,
        zero_high=_number(pump, "zero_high_ps", "pump") * PS,
        r1=_number(lpf, "r1", "filter", 0, strict=True),
        c1=_number(lpf, "c1", "filter", 0, strict=True),
        c2=_number(lpf, "c2", "filter", 0, strict=True),
        r_bypass=_number(lpf, "r_bypass", "filter", 0),
        park_level=_number(park, "level_v", "park"),
        park_time=_number(park, "time_ns", "park", 0) * 1e-9,
        offset=offset,
        offset_low=optional["offset_low_ps"],
        offset_high=optional["offset_high_ps"],
        kick_rise=_number(kicks, "rise_ps", "kicks") * PS,
        kick_fall=_number(kicks, "fall_ps", "kicks") * PS,
        levels=_levels(pump["levels"], "pump.levels") if "levels" in pump else None,
        displacement=displacement,
    )


# ------------------------------------------------------------------------------
# Pump current against vctrl
# ------------------------------------------------------------------------------

def _levels(table, where):
    vctrl = _array(table, "vctrl", where, least=2)
    order = np.argsort(vctrl)
    if np.any(np.diff(vctrl[order]) <= 0):
        raise ModelError(f"{where}.vctrl: repeated values")
    columns = []
    for name in CURRENTS:
        current = _array(table, name, where, size=vctrl.size, least=2)
        if np.any(current <= 0):
            raise ModelError(f"{where}.{name}: not positive")
        columns.append(current[order])
    return (vctrl[order], *columns)


def with_levels(params, rows):
    """Params with the pump currents of the pump bench's rows against vctrl.

    rows holds (level, vctrl, gain, up, dn) as from rebec.pump.levels; each
    level must carry both gain states.
    """
    table = {}
    for level, vctrl, gain, up, dn in rows:
        table.setdefault(level, {"vctrl": vctrl})
        if table[level]["vctrl"] != vctrl or gain in table[level]:
            raise ModelError(f"pump level {level}: row given twice")
        table[level][gain] = (up, dn)
    for level, entry in table.items():
        if "low" not in entry or "high" not in entry:
            raise ModelError(f"pump level {level}: both gain states needed")
    entries = list(table.values())
    section = {"vctrl": [entry["vctrl"] for entry in entries]}
    for name in CURRENTS:
        _, direction, gain = name.split("_")
        column = 0 if direction == "up" else 1
        section[name] = [entry[gain][column] for entry in entries]
    return dataclasses.replace(params, levels=_levels(section, "pump levels"))


def at_vctrl(params, vctrl):
    """Params with the four pump currents taken at one vctrl.

    The currents are interpolated straight between the levels, and a vctrl
    up to LEVEL_REACH outside them takes the nearest level's. Without levels
    the params are returned unchanged.
    """
    if params.levels is None:
        return params
    points = params.levels[0]
    if vctrl < points[0] - LEVEL_REACH or vctrl > points[-1] + LEVEL_REACH:
        raise ModelError(f"vctrl {vctrl:.3f} V lies outside the pump levels "
                         f"{points[0]:.3f} to {points[-1]:.3f} V")
    currents = {name: float(np.interp(vctrl, points, column))
                for name, column in zip(CURRENTS, params.levels[1:])}
    return dataclasses.replace(params, **currents)
