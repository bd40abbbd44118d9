"""Waveform measurements shared by the benches' post scripts."""

import warnings

import numpy as np


class MeasureError(RuntimeError):
    """A waveform does not hold what the measurement needs."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector a name.

    ngspice writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as problem:
        raise MeasureError(f"cannot read {path}: {problem}") from problem
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path}: expected {2 * len(names)} columns and some rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not every value is a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, signal, level=0.0, rising=True):
    """Times where the signal crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start, stop, level=0.0, least_periods=8):
    """Mean frequency from the rising crossings between start and stop."""
    edges = crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least_periods + 1:
        raise MeasureError(
            f"only {len(edges)} rising crossings of {level} between {start} and {stop}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def peaks(time, signal):
    """Time and height of the largest |signal| in each half cycle between zero crossings."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    sign = np.signbit(signal)
    bounds = np.concatenate(([0], np.nonzero(sign[1:] != sign[:-1])[0] + 1, [len(signal)]))
    result = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if end - begin < 1:
            continue
        local = begin + int(np.argmax(np.abs(signal[begin:end])))
        result.append((time[local], abs(signal[local])))
    return np.array(result).reshape(-1, 2)


def time_to_swing(time, signal, threshold, start):
    """Time from start until the half-cycle peaks reach threshold and stay at or above it.

    Only complete half cycles count, so the last, cut-off one is left out.
    """
    found = peaks(time, signal)[:-1]
    found = found[found[:, 0] >= start]
    if len(found) == 0:
        raise MeasureError("no complete half cycle after the start")
    below = np.nonzero(found[:, 1] < threshold)[0]
    if len(below) == 0:
        first = 0
    elif below[-1] == len(found) - 1:
        raise MeasureError(f"the swing is below {threshold} at the end of the record")
    else:
        first = below[-1] + 1
    if len(found) - first < 4:
        raise MeasureError("fewer than four half cycles above the threshold at the end")
    return found[first, 0] - start


def envelope_spread(time, signal, start, stop, least_peaks=8):
    """Spread of the half-cycle peaks between start and stop, over their mean.

    A settled envelope gives a small figure; one that swings (squegging) gives a large one.
    Only complete half cycles count.
    """
    found = peaks(time, signal)[1:-1]
    found = found[(found[:, 0] >= start) & (found[:, 0] <= stop)]
    if len(found) < least_peaks:
        raise MeasureError(f"only {len(found)} half-cycle peaks between {start} and {stop}")
    heights = found[:, 1]
    return float((heights.max() - heights.min()) / heights.mean())
