#!/usr/bin/env python3
"""Datasheet curves from the records of the last `signoff run signoff/abelia.toml`."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BOLTZMANN = 1.380649e-23


class RecordError(RuntimeError):
    pass


class Records:
    """Run folders of signoff, searched in order for a bench's record."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]

    def __truediv__(self, name):
        return Located(self.folders, Path(name))


class Located:
    def __init__(self, folders, relative):
        self.folders, self.relative = folders, relative

    def __truediv__(self, name):
        return Located(self.folders, self.relative / name)

    def path(self):
        for folder in self.folders:
            if (folder / self.relative).is_file():
                return folder / self.relative
        raise RecordError(f"no {self.relative} in {', '.join(map(str, self.folders))}")


def figures(path):
    """Every "name = number" line of a log."""
    path = path.path()
    values = {}
    for name, number in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", Path(path).read_text(), re.MULTILINE):
        values[name] = float(number)
    return values


def frequency_against_code(spec, out):
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        model = figures(spec / "model" / corner / "model" / "sim.log")
        transistor = figures(spec / "model" / corner / "command.log")
        codes = list(range(32))
        axis.plot(codes, [model[f"f_code{c}_hz"] / 1e9 for c in codes], color=COLOURS[corner],
                  label=f"{corner} model")
        points = [c for c in (0, 8, 16, 24, 31) if f"f_code{c}_ghz" in transistor]
        if len(points) != 5:
            raise RecordError(f"{corner}: transistor points missing")
        axis.plot(points, [transistor[f"f_code{c}_ghz"] for c in points], "o", color=COLOURS[corner],
                  label=f"{corner} transistors")
    axis.axhspan(2.30, 2.60, color="0.9", zorder=0)
    axis.axhline(2.44, color="0.5", linestyle=":", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Frequency against code (model bench)", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "datasheet_frequency.png")
    plt.close(fig)


def leeson(offset, f0, q, amplitude, rp, noise_factor, temperature_c):
    kt = BOLTZMANN * (temperature_c + 273.15)
    power = amplitude ** 2 / (2 * rp)
    return 10 * np.log10(2 * noise_factor * kt / power * (1 + (f0 / (2 * q * offset)) ** 2))


def phase_noise(spec, out, corner="tt", temperature_c=27.0):
    values = figures(spec / "noise" / corner / "post.log")
    offsets = np.logspace(4, 7, 61)
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for code in (0, 16, 31):
        try:
            args = [values[f"{name}_code{code}{unit}"] for name, unit in
                    (("f0", "_ghz"), ("q_tank", ""), ("amp", "_v"), ("rp", "_ohm"), ("f_total", ""))]
        except KeyError as missing:
            raise RecordError(f"noise record has no {missing}")
        curve = leeson(offsets, args[0] * 1e9, args[1], args[2], args[3], args[4], temperature_c)
        check = leeson(1e6, args[0] * 1e9, args[1], args[2], args[3], args[4], temperature_c)
        if abs(check - values[f"pn_code{code}_dbc"]) > 0.05:
            raise RecordError(f"code {code}: Leeson curve misses the bench's figure at 1 MHz")
        axis.semilogx(offsets, curve, label=f"code {code}, {args[0]:.3f} GHz")
    axis.plot([1e6], [-108], "kv", label="limit at 1 MHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"Phase noise at {corner}, Leeson estimate (noise bench)", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out / "datasheet_phase_noise.png")
    plt.close(fig)


def startup(spec, out, corner="ss_cold", enable_ns=5.0):
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for code in (0, 31):
        path = (spec / "startup" / corner / f"startup_code{code}.txt").path()
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] < 2:
            raise RecordError(f"{path}: no time and swing columns")
        axis.plot(data[:, 0] * 1e9 - enable_ns, data[:, 1], linewidth=0.4, label=f"code {code}")
    for level in (0.6, -0.6):
        axis.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlim(-1, 30)
    axis.set_xlabel("time after enable (ns)")
    axis.set_ylabel("tank_p - tank_n (V)")
    axis.set_title(f"Start-up at {corner} (startup bench)", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "datasheet_startup.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", nargs="+", default=["build/signoff/abelia/spec"],
                        help="signoff's spec folders, searched in order")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)
    spec, out = Records(options.spec), Path(options.out)
    try:
        frequency_against_code(spec, out)
        phase_noise(spec, out)
        startup(spec, out)
    except (RecordError, OSError, ValueError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
