#!/usr/bin/env python3
"""model bench: the fitted model against abelia_vco on transistors at codes 0, 8, 16, 24, 31."""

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
        params, sweep = model_fit.fit(directory / "fit", header, netlist, temp)
        params_path = directory / "model.params"
        model_fit.write_params(params_path, params, os.environ.get("SIGNOFF_CORNER", "?"))
        folder, log = model_fit.run_ngspice(directory, "transistor", vco_deck(header, netlist, CODES))
        transistor = parse_transistor(log, CODES)
        model = model_table(params_path, directory / "model")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
