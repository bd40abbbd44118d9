#!/usr/bin/env python3
"""Leeson phase-noise estimate from what benches/noise.sp writes into $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, crossings, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
CODES = (0, 16, 31)

# Tail noise near 2 f0 commutated by the nmos pair alone, the square of half the
# second harmonic of sin(x) sgn(cos(x)) (derived in doc/phase_noise.rst)
NMOS_TAIL_WEIGHT = 16 / (9 * math.pi ** 2)

CODE_KEYS = (
    "f_ac", "window_start", "temperature_c", "f_low", "f_high",
    "y_total_re", "y_total_im_low", "y_total_im", "y_total_im_high",
    "y11_re", "y11_im", "y21_re", "y21_im",
    "gm_tail", "noise_tank", "noise_core", "noise_tail",
    "y_cm_re", "y_cm_im", "y_pmos_re", "y_pmos_im",
    "tail_share_re", "tail_share_im", "tail_dc", "tail_fixture_dc",
)
CHECK_KEYS = ("temperature_c", "z_poly", "noise_poly", "z_coil", "noise_coil")

# The tail fixture's core must settle where the vco's does, or it loads the tail differently
TAIL_DC_TOLERANCE = 0.01

# Johnson noise of a resistor against 4kTR, as ngspice should give it
NOISE_RATIO_RANGE = (0.8, 1.25)


def read_values(path, keys):
    """Read 'name value' lines; every key must appear exactly once with a finite number."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise MeasureError(f"cannot read {path}: {problem}") from problem
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', found {line!r}")
        name, text = fields
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} appears twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is {text}")
        values[name] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def fundamental(time, signal, start, least_periods=8):
    """Frequency and amplitude of the fundamental over whole periods after start."""
    edges = crossings(time, signal)
    edges = edges[edges >= start]
    if len(edges) < least_periods + 1:
        raise MeasureError(f"only {len(edges)} rising crossings after {start}")
    first, last = edges[0], edges[-1]
    periods = len(edges) - 1
    freq = periods / (last - first)

    grid = np.linspace(first, last, 256 * periods + 1)
    sampled = np.interp(grid, time, signal)
    phase = 2 * math.pi * freq * (grid - first)
    step = grid[1] - grid[0]

    def mean(values):
        return np.sum(values[1:] + values[:-1]) * step / 2 / (last - first)

    cosine = 2 * mean(sampled * np.cos(phase))
    sine = 2 * mean(sampled * np.sin(phase))
    return freq, math.hypot(cosine, sine)


def estimate(values, time, swing):
    """Leeson figures for one code from its small-signal values and tank waveform."""
    f0, amplitude = fundamental(time, swing, values["window_start"])
    if abs(values["f_ac"] / f0 - 1) > 0.005:
        raise MeasureError(
            f"small-signal runs at {values['f_ac']:.6g} Hz, waveform at {f0:.6g} Hz")
    kt = BOLTZMANN * (values["temperature_c"] + 273.15)
    tail_offset = values["tail_fixture_dc"] - values["tail_dc"]
    if abs(tail_offset) > TAIL_DC_TOLERANCE:
        raise MeasureError(
            f"the tail fixture sits {tail_offset * 1e3:.1f} mV from the vco's tail")

    # Loss of everything at the tank but the core, plus the pairs' output conductance
    y11 = complex(values["y11_re"], values["y11_im"])
    y21 = complex(values["y21_re"], values["y21_im"])
    core = (y11 - y21) / 2
    total = complex(values["y_total_re"], values["y_total_im"])
    g_rest = total.real - core.real
    g_parallel = g_rest + y11.real / 2
    if g_rest <= 0 or g_parallel <= 0:
        raise MeasureError(f"tank conductance is not positive ({g_rest:.4g} S)")
    rp = 1 / g_parallel

    # Loaded Q from the slope of the tank's susceptance
    slope = (values["y_total_im_high"] - values["y_total_im_low"]) / (
        2 * math.pi * (values["f_high"] - values["f_low"]))
    if slope <= 0:
        raise MeasureError("tank susceptance does not rise with frequency")
    q = math.pi * values["f_ac"] * slope * rp

    # Noise factor, the noise current into the tank over the tank's own 4kT/Rp
    tank_reference = 4 * kt / rp
    current_total = values["noise_tank"] ** 2 * abs(total) ** 2
    current_core = values["noise_core"] ** 2 / 4
    f_core = current_total / tank_reference

    # The pmos pair commutates the share of the tail current that it returns
    y_cm = complex(values["y_cm_re"], values["y_cm_im"])
    if y_cm == 0:
        raise MeasureError("tank common-mode admittance is zero")
    share = complex(values["y_pmos_re"], values["y_pmos_im"]) / y_cm
    if not 0 <= share.real <= 1.2:
        raise MeasureError(f"pmos share of the tail current is {share:.3g}")
    weight = NMOS_TAIL_WEIGHT * abs(1 + share) ** 2

    # Short-circuit noise of the tail pin, less what the tail capacitor takes before the pairs
    tail_share = abs(complex(values["tail_share_re"], values["tail_share_im"]))
    if not 0 < tail_share < 2:
        raise MeasureError(f"share of the tail current into the pairs is {tail_share:.3g}")
    f_tail_held = weight * values["noise_tail"] ** 2 / tank_reference
    f_tail = f_tail_held * tail_share ** 2
    f_total = f_core + f_tail

    power = amplitude ** 2 / (2 * rp)
    spread = 1 + (f0 / (2 * q * OFFSET_HZ)) ** 2
    phase_noise = 10 * math.log10(2 * f_total * kt / power * spread)

    gm_tail = abs(values["gm_tail"])
    if gm_tail <= 0:
        raise MeasureError("tail g_m is zero")
    return {
        "pn": phase_noise, "f0": f0, "amplitude": amplitude, "rp": rp, "q": q,
        "f_core": f_core, "f_tail": f_tail, "f_total": f_total, "share": abs(share),
        "tail_share": tail_share, "f_tail_held": f_tail_held,
        "tank_ratio": (current_total - current_core) / (4 * kt * g_rest),
        "gm_tail": gm_tail, "gamma_tail": values["noise_tail"] ** 2 / (4 * kt * gm_tail),
    }


def noise_ratios(values):
    """Simulated resistor noise over 4kTR for the poly resistor and the coil."""
    kt = BOLTZMANN * (values["temperature_c"] + 273.15)
    ratios = {}
    for name in ("poly", "coil"):
        resistance = values[f"z_{name}"]
        if resistance <= 0:
            raise MeasureError(f"{name} resistance is not positive")
        ratio = values[f"noise_{name}"] ** 2 / (4 * kt * resistance)
        low, high = NOISE_RATIO_RANGE
        if not low <= ratio <= high:
            raise MeasureError(f"{name} noise is {ratio:.3g} of 4kTR; its resistors are not noisy")
        ratios[name] = ratio
    return ratios


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    results = {}
    for code in CODES:
        values = read_values(folder / f"noise_code{code}.txt", CODE_KEYS)
        time, signals = read_wrdata(folder / f"noise_code{code}_tran.txt", ["swing"])
        results[code] = estimate(values, time, signals["swing"])
    ratios = noise_ratios(read_values(folder / "noise_checks.txt", CHECK_KEYS))

    worst = max(CODES, key=lambda code: results[code]["pn"])
    lines = [
        ("pn_1mhz_dbc", results[worst]["pn"]),
        ("f_core", results[worst]["f_core"]),
        ("f_tail", results[worst]["f_tail"]),
        ("f_tail_held", results[worst]["f_tail_held"]),
        ("f_total", results[worst]["f_total"]),
    ]
    for code in CODES:
        result = results[code]
        lines += [
            (f"pn_code{code}_dbc", result["pn"]),
            (f"f0_code{code}_ghz", result["f0"] / 1e9),
            (f"amp_code{code}_v", result["amplitude"]),
            (f"q_tank_code{code}", result["q"]),
            (f"rp_code{code}_ohm", result["rp"]),
            (f"f_core_code{code}", result["f_core"]),
            (f"f_tail_code{code}", result["f_tail"]),
            (f"f_total_code{code}", result["f_total"]),
        ]
    lines += [
        ("tank_noise_ratio", results[worst]["tank_ratio"]),
        ("gm_tail_ms", results[worst]["gm_tail"] * 1e3),
        ("gamma_tail", results[worst]["gamma_tail"]),
        ("pmos_share", results[worst]["share"]),
        ("tail_share", results[worst]["tail_share"]),
        ("noise_ratio_poly", ratios["poly"]),
        ("noise_ratio_coil", ratios["coil"]),
    ]
    print("Leeson estimate from .noise and .ac at the balanced operating point")
    for name, value in lines:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        print(f"leeson: {problem}", file=sys.stderr)
        sys.exit(1)
