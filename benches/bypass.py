"""Bypass time constant, one-shot length and charge injection, from the bypass bench's record."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tail_settle import mean_over  # noqa: E402
from waves import MeasureError, crossings, read_wrdata  # noqa: E402

COLUMNS = ("enable", "rst_n", "gate", "gate_error", "bypass")

# The gate error is compared just before a release and once the reference node has
# recovered from its own share of the charge, 30 to 50 ns after it.
BEFORE = (-10e-9, -1e-9)
AFTER = (30e-9, 50e-9)
SETTLED_SPAN = 20e-9


def first_rise(time, signal, level, after=None, name="signal"):
    edges = crossings(time, signal, level)
    if after is not None:
        edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError(f"{name} never rises")
    return edges[0]


def first_fall(time, signal, level, after, name="signal"):
    edges = crossings(time, signal, level, rising=False)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError(f"{name} never falls")
    return edges[0]


def injection(time, gate_error, released):
    """Change of the gate error across a release, V."""
    before = mean_over(time, gate_error, released + BEFORE[0], released + BEFORE[1])
    after = mean_over(time, gate_error, released + AFTER[0], released + AFTER[1])
    return after - before


def time_constant(time, gate, start, stop):
    """1/e time of the gate's return after its largest excursion between start and stop.

    The gate must sit at the same level before the kick and at the end, so it has recovered.
    """
    inside = np.nonzero((time >= start + SETTLED_SPAN) & (time < stop - SETTLED_SPAN))[0]
    if len(inside) < 2:
        raise MeasureError("no room for a kick before the bypass opens")
    initial = mean_over(time, gate, start, start + SETTLED_SPAN)
    final = mean_over(time, gate, stop - SETTLED_SPAN, stop)
    peak = inside[np.argmax(np.abs(gate[inside] - initial))]
    height = gate[peak] - final
    if abs(height) < 1e-3:
        raise MeasureError(f"the kick moves the gate by only {height * 1e3:.3f} mV")
    if abs(final - initial) > 0.01 * abs(height):
        raise MeasureError("the gate does not recover from the kick while the bypass is closed")
    deviation = (gate[peak:inside[-1] + 1] - final) / height
    below = np.nonzero(deviation <= 1 / math.e)[0]
    if len(below) == 0:
        raise MeasureError("the gate does not recover from the kick while the bypass is closed")
    index = peak + below[0]
    share = (deviation[below[0] - 1] - 1 / math.e) / (deviation[below[0] - 1] - deviation[below[0]])
    crossing = time[index - 1] + share * (time[index] - time[index - 1])
    return crossing - time[peak]


def measure(time, enable, rst_n, gate, gate_error, bypass):
    level = float(np.max(enable)) / 2
    if level <= 0:
        raise MeasureError("enable never rises")
    reset_released = first_rise(time, rst_n, level, name="rst_n")
    enabled_at = first_rise(time, enable, level, after=reset_released, name="enable")

    # rst_n low holds the bypass closed
    held = time < reset_released
    if np.any(bypass[held & (time > time[0] + 1e-9)] < level):
        raise MeasureError("the bypass opens while rst_n is low")
    tau = time_constant(time, gate, time[0] + 1e-9, reset_released)
    reset_open = first_fall(time, bypass, level, time[0], name="the bypass")

    closed = first_rise(time, bypass, level, after=enabled_at - 1e-9, name="the bypass")
    released = first_fall(time, bypass, level, closed, name="the bypass")
    if time[-1] < released + AFTER[1]:
        raise MeasureError("the record ends before the gate error after the release is read")
    return {
        "tau": tau,
        "pulse": released - enabled_at,
        "injection_reset": injection(time, gate_error, reset_open),
        "injection": injection(time, gate_error, released),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    if not options.folder:
        print("bypass: no --folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        time, columns = read_wrdata(os.path.join(options.folder, "bypass.txt"), COLUMNS)
        result = measure(time, *(columns[name] for name in COLUMNS))
    except MeasureError as problem:
        print(f"bypass: {problem}", file=sys.stderr)
        return 1
    print(f"tau_ns = {result['tau'] * 1e9:.3f}")
    print(f"pulse_ns = {result['pulse'] * 1e9:.2f}")
    print(f"pulse_over_tau = {result['pulse'] / result['tau']:.2f}")
    print(f"injection_reset_mv = {result['injection_reset'] * 1e3:.4f}")
    print(f"injection_mv = {result['injection'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
