#!/usr/bin/env python3
"""calibrate bench: the model's 64-cycle search picks a code, abelia_vco on transistors runs at it."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_fit  # noqa: E402

ROOT = model_fit.ROOT
TARGET_HZ = 2.44e9
BAND_HZ = (2.30e9, 2.60e9)
WINDOW = 64
RATIO = 305
SOURCES = ("sim/abelia_cal_model_search.sv", "rtl/abelia_cal.sv", "model/abelia_vco_model.sv")

# One count of the ratio pin is 16 times the 32 MHz reference over 64, 8 MHz. The sweep moves the
# target between those steps by shortening the reference's half period in four steps of about 2 MHz.
REFERENCE_HALF_PS = 15625
RATIO_STEP_HZ = 16 * 1e12 / (2 * REFERENCE_HALF_PS) / 64
HALF_PERIODS_PS = tuple(round(REFERENCE_HALF_PS / (1 + step * 2e6 / TARGET_HZ)) for step in range(4))


def target_hz(ratio, half_period_ps=REFERENCE_HALF_PS):
    return ratio * 16 * 1e12 / (2 * half_period_ps) / 64


def model_search(binary, params_path, window=WINDOW, ratio=RATIO, half_period_ps=REFERENCE_HALF_PS):
    """abelia_cal around the model from reset, under Icarus; returns the code it settles on."""
    plusargs = (f"+params={Path(params_path).resolve()}", f"+window={window}", f"+ratio={ratio}",
                f"+ref_half_ps={half_period_ps}")
    output = model.run_vvp(binary, plusargs, log=f"search_{ratio}_{half_period_ps}.log")
    figures = {}
    for name in ("code", "done", "error"):
        match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if not match:
            raise model_fit.FitError(f"model search printed no {name}")
        figures[name] = int(match.group(1))
    if figures["done"] != 1 or figures["error"] != 0:
        raise model_fit.FitError(f"model search ended with done {figures['done']}, error {figures['error']}")
    return figures["code"]


def sweep(frequencies):
    """(ratio, reference half period) of every target of the sweep that lies inside the model's band."""
    low, high = min(frequencies.values()), max(frequencies.values())
    return [(ratio, half) for ratio in range(math.floor(low / RATIO_STEP_HZ), math.ceil(high / RATIO_STEP_HZ) + 1)
            for half in HALF_PERIODS_PS if low <= target_hz(ratio, half) <= high]


def worst_search_error(frequencies, picks):
    """The largest distance of a picked code's frequency from its target, Hz, and that target.

    picks maps each target of the sweep, Hz, to the code that the search chose for it.
    """
    if not picks:
        raise model_fit.FitError("the sweep picked no code")
    worst = None
    for target, code in picks.items():
        if code not in frequencies:
            raise model_fit.FitError(f"the model's table has no code {code}")
        error = abs(frequencies[code] - target)
        if worst is None or error > worst[0]:
            worst = (error, target)
    return worst


def step_near(frequencies, target):
    """Frequency step between neighbouring codes on either side of target, Hz, the frequency falling as the
    code rises; the largest such step where a bank that is not monotonic crosses the target more than once."""
    codes = sorted(frequencies)
    steps = [frequencies[low] - frequencies[high] for low, high in zip(codes, codes[1:])
             if frequencies[low] >= target > frequencies[high]]
    if not steps:
        raise model_fit.FitError(f"no two neighbouring codes of the model lie either side of {target / 1e9:.4f} GHz")
    return max(steps)


def main():
    try:
        directory, header, netlist, temp = model_fit.corner_files()
        params, _ = model_fit.fit(directory / "fit", header, netlist, temp)
        params_path = directory / "model.params"
        model_fit.write_params(params_path, params, os.environ.get("SIGNOFF_CORNER", "?"))
        binary = model.compile_icarus(directory / "search", SOURCES)
        code = model_search(binary, params_path)
        table = model.model_table(params_path, directory / "model")
        frequencies = {each: row["f"] for each, row in table.items()}
        picks = {target_hz(ratio, half): model_search(binary, params_path, ratio=ratio, half_period_ps=half)
                 for ratio, half in sweep(frequencies)}
        worst, worst_target = worst_search_error(frequencies, picks)
        band, band_target = worst_search_error(
            frequencies, {target: pick for target, pick in picks.items() if BAND_HZ[0] <= target <= BAND_HZ[1]})
        step = step_near(frequencies, TARGET_HZ)
        weight_error = model.bank_weight_error(params)
        _, log = model_fit.run_ngspice(directory, "transistor", model.vco_deck(header, netlist, (code,)))
        f_transistor, _ = model.parse_transistor(log, (code,))[code]
    except (model_fit.FitError, OSError) as problem:
        print(f"calibrate: {problem}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"model_f_ghz = {table[code]['f'] / 1e9:.5f}")
    print(f"f_ghz = {f_transistor / 1e9:.5f}")
    print(f"freq_error_mhz = {abs(f_transistor - TARGET_HZ) / 1e6:.3f}")
    print(f"bank_weight_error_pct = {weight_error:.3f}")
    print(f"step_near_target_mhz = {step / 1e6:.3f}")
    print(f"sweep_targets = {len(picks)}")
    print(f"search_error_worst_mhz = {worst / 1e6:.3f}")
    print(f"search_error_worst_target_ghz = {worst_target / 1e9:.4f}")
    print(f"search_error_band_mhz = {band / 1e6:.3f}")
    print(f"search_error_band_target_ghz = {band_target / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
