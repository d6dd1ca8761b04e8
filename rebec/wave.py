# ==============================================================================
# wave.py  ngspice waveform reading and edge extraction
# ==============================================================================

import warnings

import numpy as np


class WaveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; its
    first column is the scale (time, or frequency for an ac sweep)."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from error
    if not names or names[0] != scale:
        raise WaveError(f"{path}: no header line starting with '{scale}'")
    if data.size == 0 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {data.shape[1] if data.size else 0} columns "
                        f"for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite samples")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: {scale} runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, direction):
    """Times at which value crosses level, linearly interpolated.

    direction is +1 for rising, -1 for falling crossings.
    """
    if direction not in (1, -1):
        raise WaveError("direction must be +1 or -1")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two or more")
    if direction > 0:
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        hits = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    before, after = value[hits], value[hits + 1]
    share = before / (before - after)
    return time[hits] + share * (time[hits + 1] - time[hits])


def midlevel(value):
    """Half-way level between the settled low and high of a swing."""
    low, high = np.percentile(value, [2, 98])
    if high - low <= 0:
        raise WaveError("signal does not swing")
    return 0.5 * (low + high)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveError("fewer than two edges")
    return np.diff(edges)
