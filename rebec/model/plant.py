# ==============================================================================
# plant.py  loop model one reference cycle at a time
# ==============================================================================

import dataclasses
import math
import tomllib

import numpy as np

from rebec.model import curves, lpf
from rebec.model.cycles import loop_setting
from rebec.model.params import ModelError

BANDS = 16
POINTS = ("low", "mid", "high")

# Pump output compliance (V); vctrl cannot leave it
COMPLIANCE = (0.12, 0.50)

# Share of a cycle under which the pump's pulses are one charge
IMPULSE = 0.01


# ------------------------------------------------------------------------------
# Band map
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class BandMap:
    """Ring frequency of every band at three vctrl points, and the park."""
    corner: str
    window: tuple
    park_level: float
    park_tau: float
    bands: dict

    def park_frequency(self, band):
        return float(curves.tuning_fit(self, band)(self.park_level))

    def reach(self, band):
        """Lowest and highest ring frequency of a band inside the window."""
        fit = curves.tuning_fit(self, band)
        ends = fit(np.array(self.window))
        return float(ends.min()), float(ends.max())

    def cut(self, reach):
        """The same map with each band's reach cut to +-reach of its park."""
        bands = {}
        for band, (vctrl, freq) in self.bands.items():
            park = self.park_frequency(band)
            low, high = self.reach(band)
            scale = reach * park / max(park - low, high - park)
            bands[band] = (vctrl, park + (freq - park) * scale)
        return dataclasses.replace(self, bands=bands)


def _value(table, key, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{path}: '{key}' missing or not a number")
    return float(value)


def load_bands(path):
    """Band map from the ring and model bench figures of one corner.

    The file holds window_low_v, window_high_v, park_level_v, park_tau_ns
    and ring_ghz_bandNN_low, _mid and _high for bands 0 to 15, the ring
    frequency at the window's low end, centre and high end.
    """
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a band map ({error})") from None
    low = _value(table, "window_low_v", path)
    high = _value(table, "window_high_v", path)
    if not low < high:
        raise ModelError(f"{path}: window low end not below its high end")
    vctrl = np.array([low, 0.5 * (low + high), high])
    bands = {}
    for band in range(BANDS):
        freq = np.array([_value(table, f"ring_ghz_band{band:02d}_{point}", path) * 1e9
                         for point in POINTS])
        if np.any(freq <= 0) or not (freq[0] > freq[1] > freq[2]):
            raise ModelError(f"{path}: band {band} does not slow as vctrl rises")
        bands[band] = (vctrl, freq)
    for band in range(BANDS - 1):
        if not bands[band][1][1] > bands[band + 1][1][1]:
            raise ModelError(f"{path}: band {band + 1} is not slower than band {band}")
    park_tau = _value(table, "park_tau_ns", path) * 1e-9
    if park_tau <= 0:
        raise ModelError(f"{path}: park_tau_ns not positive")
    return BandMap(corner=str(table.get("corner", "")), window=(low, high),
                   park_level=_value(table, "park_level_v", path),
                   park_tau=park_tau, bands=bands)


def interpolate_bands(measured):
    """Every band's frequencies from a few measured bands.

    `measured` maps four bands (0 and 15 among them) to their ring
    frequency at the window's centre, and one of them to its frequencies
    at the window's low end, centre and high end. The period at the centre
    is taken as a cubic in the band code through the four, because the bank
    adds load capacitance, and so delay, nearly in step with the code; each
    band's ends keep the shaped band's ratios to its centre. On the ring
    bench's full maps at tt, ss_hot and ff_cold this lies within 0.5 % of
    every band at the centre and 2.3 % at the ends, against band steps of
    5 % or more.
    """
    codes = sorted(measured)
    if len(codes) != 4 or codes[0] != 0 or codes[-1] != BANDS - 1:
        raise ModelError(f"bands {codes}: four measured bands with 0 and {BANDS - 1} needed")
    values = {code: np.atleast_1d(np.asarray(measured[code], dtype=float)) for code in codes}
    shaped = [code for code in codes if values[code].size == len(POINTS)]
    if len(shaped) != 1 or any(values[code].size not in (1, len(POINTS)) for code in codes):
        raise ModelError("one band with three frequencies and three with one needed")
    for code in codes:
        if not np.all(np.isfinite(values[code])) or np.any(values[code] <= 0):
            raise ModelError(f"band {code}: frequencies must be positive")
    shape = values[shaped[0]] / values[shaped[0]][1]
    periods = np.array([1.0 / values[code][1 if values[code].size > 1 else 0] for code in codes])
    bands = {}
    for band in range(BANDS):
        weights = [np.prod([(band - other) / (code - other) for other in codes if other != code])
                   for code in codes]
        bands[band] = shape / (np.asarray(weights) @ periods)
    return bands


def write_bands(path, corner, window, park_level, park_tau, bands):
    """Band map file as load_bands reads it (frequencies in Hz, tau in s)."""
    lines = ["# Band map written by rebec.model bandmap from the model bench's tuning runs",
             f'corner = "{corner}"',
             f"window_low_v = {window[0]:.6g}",
             f"window_high_v = {window[1]:.6g}",
             f"park_level_v = {park_level:.6g}",
             f"park_tau_ns = {park_tau * 1e9:.6g}"]
    for band in range(BANDS):
        for point, freq in zip(POINTS, bands[band]):
            lines.append(f"ring_ghz_band{band:02d}_{point} = {freq / 1e9:.6g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    """Ring, divider, PFD, pump, filter and vmon as the sequencer sees them.

    Each reference cycle takes the sequencer's band, hold, gain and inj_en
    at the reference edge and returns the divider edges of the cycle and
    vlow, vhigh at its end. The ring's phase is phi, in divider cycles, and
    its frequency over a cycle follows the previous cycle's mean vctrl.

    With inj_en, the pulse at the reference edge moves p0's nearest fall by
    the correction curve S of the pre-pulse error x (curves.correction). A
    divider edge comes at its fall less the lock point plus the offset, and
    the PFD sees it moved by the mode's change of offset, so that the PFD
    error is x_post + offset as in cycles.simulate. The PFD is tri-state: a
    reference edge raises UP or clears DN, a divider edge raises DN or
    clears UP, and UP sinks I_up from vctrl. In hold the pump is off and vctrl relaxes to the park level
    with the park time constant; otherwise the pump holds vctrl inside its
    compliance. The filter is lpf's exact update.
    """

    def __init__(self, params, band_map, f_ref, vctrl=0.0):
        self.params = dataclasses.replace(params, bands=band_map.bands,
                                          window=band_map.window, levels=None)
        self.map = band_map
        self.f_ref = f_ref
        self.detune = 0.0
        self.state = np.array([vctrl, vctrl], dtype=float)
        self.vctrl = vctrl
        self.phase = 0.0
        self.next_edge = 1
        self.pfd = 0
        self.frequency = None
        self.band = None
        self.lock_point, _ = curves.correction(self.params)
        self.shift = curves.correction_function(self.params)
        self._fits = {}
        self._filters = {}

    def ring(self, band, vctrl):
        if band not in self._fits:
            self._fits[band] = curves.tuning_fit(self.params, band)
        v = min(max(vctrl, COMPLIANCE[0]), COMPLIANCE[1])
        return float(self._fits[band](v)) * (1.0 + self.detune)

    def cycle(self, band, hold, gain, inj_en):
        """One reference cycle; returns (edge times from the ref edge, vlow, vhigh)."""
        period, ratio = 1.0 / self.f_ref, self.params.ratio
        if self.frequency is None or band != self.band:
            self.frequency = self.ring(band, self.vctrl)
            self.band = band
        frequency = self.frequency
        i_up, i_dn, r, offset = loop_setting(self.params, inj_en, gain)

        # injection at the reference edge
        if inj_en:
            turns = ratio * self.phase
            error = (round(turns) - turns) / frequency
            moved = error + float(self.shift(error - self.lock_point))
            self.phase = (round(turns) - moved * frequency) / ratio

        # divider edges, timed as at the PFD with the gain branch on; the
        # other gain state moves the PFD's zero, not the edges
        delay = self.params.offset - self.lock_point
        edges = []
        while True:
            time = (self.next_edge - self.phase) * ratio / frequency + delay
            if time >= period:
                break
            edges.append(max(time, 0.0))
            self.next_edge += 1

        # pump and filter
        if hold:
            self.pfd = 0
            decay = math.exp(-period / self.map.park_tau)
            level = self.map.park_level
            mean = level + (self.state[0] - level) * self.map.park_tau / period * (1 - decay)
            self.state = level + (self.state - level) * decay
        else:
            moved = offset - self.params.offset
            mean = self._pump([min(max(time + moved, 0.0), period) for time in edges],
                              period, i_up, i_dn, r)
            self.state = np.clip(self.state, *COMPLIANCE)
        self.vctrl = float(self.state[0])
        self.phase += frequency * period / ratio
        self.frequency = self.ring(band, mean)
        low, high = self.map.window
        return edges, self.vctrl < low, self.vctrl > high

    def _pump(self, edges, period, i_up, i_dn, r):
        """Pump charge of the cycle through the filter; returns the mean vctrl.

        Pulses that last under IMPULSE of the cycle in all are taken as one
        charge at the cycle's start (lpf.cycle_matrices); longer ones are
        followed segment by segment.
        """
        params = self.params
        if (r, period) not in self._filters:
            a, b = lpf.network(r, params.c1, params.c2)
            self._filters[(r, period)] = (a, b, *lpf.cycle_matrices(a, b, period))
        a, b, phi, psi = self._filters[(r, period)]
        events = sorted([(0.0, +1)] + [(time, -1) for time in edges])
        events.append((period, 0))
        segments, now = [], 0.0
        for time, step in events:
            if time > now:
                current = -i_up if self.pfd > 0 else (i_dn if self.pfd < 0 else 0.0)
                segments.append((current, time - now))
                now = time
            self.pfd = min(1, max(-1, self.pfd + step))
        if sum(width for current, width in segments if current) < IMPULSE * period:
            kicked = self.state + b * sum(current * width for current, width in segments)
            self.state = phi @ kicked
            return float(psi @ kicked)
        integral = 0.0
        for current, width in segments:
            self.state, part = lpf.propagate(a, b, self.state, current, width)
            integral += part
        return integral / period
