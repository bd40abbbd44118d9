"""Tail gate error and frequency drift after the filter bypass releases, from the settle bench."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, crossings, frequency, read_wrdata  # noqa: E402

CODES = (0, 31)
COLUMNS = ("enable", "swing", "gate_error", "bypass")

# times after enable
READ_AT = 150e-9
GATE_SPAN = 10e-9
FREQUENCY_SPAN = 20e-9
SETTLED_AT = 1e-6


def enable_edge(time, enable):
    """Time of the first rising crossing of half the enable pin's high level."""
    high = float(np.max(enable))
    edges = crossings(time, enable, high / 2)
    if high <= 0 or len(edges) == 0:
        raise MeasureError("enable never rises")
    return edges[0], high


def release_time(time, bypass, enabled_at, level):
    """First fall of the bypass after it has closed following enable."""
    after = time >= enabled_at
    if not np.any(bypass[after] > level):
        raise MeasureError("the bypass never closes after enable")
    closed = crossings(time, bypass, level, rising=True)
    closed = closed[closed >= enabled_at]
    start = closed[0] if len(closed) else enabled_at
    falls = crossings(time, bypass, level, rising=False)
    falls = falls[falls > start]
    if len(falls) == 0:
        raise MeasureError("the bypass never releases")
    return falls[0]


def mean_over(time, values, start, stop):
    """Time average of values between start and stop, trapezoidal on the simulator's own steps."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    sampled = np.interp(grid, time, values)
    return float(np.sum((sampled[1:] + sampled[:-1]) * np.diff(grid)) / 2 / (stop - start))


def measure(time, enable, swing, gate_error, bypass):
    """Gate error (V) at READ_AT and frequency drift (fraction) from READ_AT to SETTLED_AT."""
    enabled_at, high = enable_edge(time, enable)
    if time[-1] < enabled_at + SETTLED_AT:
        raise MeasureError(
            f"the record ends {(time[-1] - enabled_at) * 1e9:.1f} ns after enable, "
            f"short of {SETTLED_AT * 1e9:.0f} ns")
    released = release_time(time, bypass, enabled_at, high / 2)
    if released - enabled_at >= READ_AT:
        raise MeasureError(
            f"the bypass is still closed {READ_AT * 1e9:.0f} ns after enable "
            f"(it releases at {(released - enabled_at) * 1e9:.1f} ns)")

    read = enabled_at + READ_AT
    error = mean_over(time, gate_error, read, read + GATE_SPAN)
    early = frequency(time, swing, read, read + FREQUENCY_SPAN)
    settled_at = enabled_at + SETTLED_AT
    late = frequency(time, swing, settled_at - FREQUENCY_SPAN, settled_at)
    return {
        "gate_error": error,
        "drift": early / late - 1,
        "frequency": late,
        "release": released - enabled_at,
    }


def measure_file(path):
    time, columns = read_wrdata(path, COLUMNS)
    return measure(time, *(columns[name] for name in COLUMNS))


def worst(values):
    """The value of largest magnitude, as a magnitude."""
    return max(abs(value) for value in values)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    if not options.folder:
        print("tail_settle: no --folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        results = {code: measure_file(os.path.join(options.folder, f"tail_settle_code{code}.txt"))
                   for code in CODES}
    except MeasureError as problem:
        print(f"tail_settle: {problem}", file=sys.stderr)
        return 1

    for code in CODES:
        result = results[code]
        print(f"gate_error_code{code}_mv = {result['gate_error'] * 1e3:.4f}")
        print(f"drift_code{code}_pct = {result['drift'] * 100:.4f}")
        print(f"release_code{code}_ns = {result['release'] * 1e9:.2f}")
        print(f"f_settled_code{code}_ghz = {result['frequency'] / 1e9:.5f}")
    print(f"gate_error_mv = {worst(r['gate_error'] for r in results.values()) * 1e3:.4f}")
    print(f"drift_pct = {worst(r['drift'] for r in results.values()) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
