#!/usr/bin/env python3
"""model bench: the fitted model against abelia_vco on transistors at codes 0, 8, 16, 24, 31."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402

ROOT = model_fit.ROOT
CODES = (0, 8, 16, 24, 31)


def vco_deck(header, netlist, codes):
    """benches/vco_codes.sp at this corner, run at the given codes."""
    text = (ROOT / "benches/vco_codes.sp").read_text()
    line = "set codes = ( 0 8 16 24 31 )"
    if text.count(line) != 1:
        raise model_fit.FitError("benches/vco_codes.sp has no line that sets its codes")
    text = text.replace(line, "set codes = ( " + " ".join(str(c) for c in codes) + " )")
    return model_fit.corner_deck(text, header, netlist)


def parse_transistor(log, codes):
    """Frequency and swing of each code from the deck's printout."""
    results = {}
    blocks = re.split(r"^transistor code (\d+)\s*$", log, flags=re.MULTILINE)
    for code_text, block in zip(blocks[1::2], blocks[2::2]):
        f = re.search(r"^f_hz\s*=\s*([-+0-9.eE]+)", block, re.MULTILINE)
        a = re.search(r"^\s*1\s+[-+0-9.eE]+\s+([-+0-9.eE]+)\s", block, re.MULTILINE)
        if not f or not a:
            raise model_fit.FitError(f"no frequency or swing for code {code_text}")
        results[int(code_text)] = (float(f.group(1)), float(a.group(1)))
    if sorted(results) != sorted(codes):
        raise model_fit.FitError(f"transistor runs read for codes {sorted(results)}, expected {list(codes)}")
    return results


def compile_icarus(folder, sources, defines=()):
    """Compiles a SystemVerilog top in Icarus into its own folder; returns the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "sim.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *(f"-D{d}" for d in defines), "-o", str(binary),
                               *(str(ROOT / source) for source in sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise model_fit.FitError(f"iverilog failed: {compiled.stderr.strip()}")
    return binary


def run_vvp(binary, plusargs=(), log="sim.log"):
    """Runs a compiled top in its folder; returns its output."""
    folder = Path(binary).parent
    result = subprocess.run(["vvp", "-n", str(Path(binary).resolve()), *plusargs], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0 or re.search(r"^\s*(FATAL|ERROR)\b", output, re.MULTILINE):
        raise model_fit.FitError(f"simulation failed, see {folder / log}")
    return output


def run_icarus(folder, sources, defines=(), plusargs=()):
    """Compiles and runs a SystemVerilog top in Icarus, in its own folder; returns its output."""
    return run_vvp(compile_icarus(folder, sources, defines), plusargs)


def model_table(params_path, folder):
    """The SystemVerilog model's frequency and swing at every code, from Icarus."""
    output = run_icarus(folder, ("sim/abelia_vco_model_tb.sv", "model/abelia_vco_model.sv"),
                        defines=(f'PARAMS="{Path(params_path).resolve()}"',))
    table = {}
    for code in range(32):
        row = {}
        for key, name in (("f", "f"), ("amplitude", "amplitude"), ("f_no_harmonic", "f_no_harmonic"),
                          ("f_no_coil_loss", "f_no_coil_loss")):
            unit = "v" if key == "amplitude" else "hz"
            match = re.search(rf"^{name}_code{code}_{unit} = ([-+0-9.eE]+)$", output, re.MULTILINE)
            if not match:
                raise model_fit.FitError(f"model printed no {name} for code {code}")
            row[key] = float(match.group(1))
        table[code] = row
    return table


# The model's own search
TARGET_HZ = 2.44e9
BAND_HZ = (2.30e9, 2.60e9)
WINDOW = 64
RATIO = 305
SEARCH_SOURCES = ("sim/abelia_cal_model_search.sv", "rtl/abelia_cal.sv", "model/abelia_vco_model.sv")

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
    output = run_vvp(binary, plusargs, log=f"search_{ratio}_{half_period_ps}.log")
    figures = {}
    for name in ("code", "done", "error"):
        match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if not match:
            raise model_fit.FitError(f"model search printed no {name}")
        figures[name] = int(match.group(1))
    if figures["done"] != 1 or figures["error"] != 0:
        raise model_fit.FitError(f"model search ended with done {figures['done']}, error {figures['error']}")
    return figures["code"]


def search_targets(frequencies):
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


def bank_weight_error(params):
    """Largest departure of a fitted bit step from its binary share of the whole bank, in %."""
    steps = [params[f"dc{k}"] for k in range(5)]
    unit = sum(steps) / 31
    if not unit > 0:
        raise model_fit.FitError("the fitted bank steps do not add up to a capacitance")
    return 100.0 * max(abs(step / (2 ** k * unit) - 1) for k, step in enumerate(steps))


def main():
    try:
        directory, header, netlist, temp = model_fit.corner_files()
        params, _ = model_fit.fit(directory / "fit", header, netlist, temp)
        params_path = directory / "model.params"
        model_fit.write_params(params_path, params, os.environ.get("SIGNOFF_CORNER", "?"))
        folder, log = model_fit.run_ngspice(directory, "transistor", vco_deck(header, netlist, CODES))
        transistor = parse_transistor(log, CODES)
        model = model_table(params_path, directory / "model")
        frequencies = {code: row["f"] for code, row in model.items()}
        binary = compile_icarus(directory / "search", SEARCH_SOURCES)
        picks = {target_hz(ratio, half): model_search(binary, params_path, ratio=ratio, half_period_ps=half)
                 for ratio, half in search_targets(frequencies)}
        worst, worst_target = worst_search_error(frequencies, picks)
        band, band_target = worst_search_error(
            frequencies, {target: pick for target, pick in picks.items() if BAND_HZ[0] <= target <= BAND_HZ[1]})
        step = step_near(frequencies, TARGET_HZ)
    except (model_fit.FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    errors = []
    for code in CODES:
        f_transistor, a_transistor = transistor[code]
        row = model[code]
        error = 100.0 * (row["f"] - f_transistor) / f_transistor
        errors.append(abs(error))
        print(f"f_code{code}_ghz = {f_transistor / 1e9:.5f}")
        print(f"model_f_code{code}_ghz = {row['f'] / 1e9:.5f}")
        print(f"error_code{code}_pct = {error:.4f}")
        print(f"swing_code{code}_v = {a_transistor:.4f}")
        print(f"model_swing_code{code}_v = {row['amplitude']:.4f}")
        print(f"coil_loss_term_code{code}_pct = {100.0 * (row['f'] - row['f_no_coil_loss']) / f_transistor:.4f}")
        print(f"groszkowski_term_code{code}_pct = {100.0 * (row['f'] - row['f_no_harmonic']) / f_transistor:.4f}")
    print(f"error_max_pct = {max(errors):.4f}")
    for k in range(5):
        print(f"bank_step_bit{k}_ff = {params[f'dc{k}'] * 1e15:.3f}")
    print(f"bank_weight_error_pct = {bank_weight_error(params):.3f}")
    print(f"step_near_target_mhz = {step / 1e6:.3f}")
    print(f"sweep_targets = {len(picks)}")
    print(f"search_error_worst_mhz = {worst / 1e6:.3f}")
    print(f"search_error_worst_target_ghz = {worst_target / 1e9:.4f}")
    print(f"search_error_band_mhz = {band / 1e6:.3f}")
    print(f"search_error_band_target_ghz = {band_target / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
