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
SETTLED = 155e-9
PERIODS = 40


def vco_deck(header, netlist, codes):
    """abelia_vco from enable, frequency and swing read after the tail's bypass has released."""
    runs = " ".join(str(c) for c in codes)
    return f"""abelia_vco: frequency and swing at codes {runs}
.include {header}
.include {netlist}
.include {ROOT}/analog/abelia_vco.spice
.include {ROOT}/benches/kick.spice

.param code=0
.param bit0={{code - 2*floor(code/2)}}
.param bit1={{floor(code/2) - 2*floor(code/4)}}
.param bit2={{floor(code/4) - 2*floor(code/8)}}
.param bit3={{floor(code/8) - 2*floor(code/16)}}
.param bit4={{floor(code/16) - 2*floor(code/32)}}
.param enable_at=5n

vsupply vdd 0 {{vdd}}
iref vdd ibias 50u
vrst rst_drive 0 {{vdd}}
venable enable_drive 0 pwl(0 0 {{enable_at}} 0 {{enable_at+100p}} {{vdd}})
rrst rst_drive rst_n 100
renable enable_drive enable 100
vcode0 code0_drive 0 {{bit0*vdd}}
vcode1 code1_drive 0 {{bit1*vdd}}
vcode2 code2_drive 0 {{bit2*vdd}}
vcode3 code3_drive 0 {{bit3*vdd}}
vcode4 code4_drive 0 {{bit4*vdd}}
rcode0 code0_drive code0 100
rcode1 code1_drive code1 100
rcode2 code2_drive code2 100
rcode3 code3_drive code3 100
rcode4 code4_drive code4 100

xvco vdd 0 ibias enable rst_n code0 code1 code2 code3 code4 out_p out_n div_out abelia_vco
cload_p out_p 0 50f
cload_n out_n 0 50f
xkick xvco.tank_p xvco.tank_n abelia_kick delay={{enable_at}}

.control
foreach code {runs}
  destroy all
  alterparam code = $code
  reset
  save v(xvco.tank_p) v(xvco.tank_n)
  tran 10p {SETTLED * 1e9 + 30:.0f}n 0 7p
  let swing = v(xvco.tank_p) - v(xvco.tank_n)
  meas tran first when swing=0 rise=1 td={SETTLED * 1e9:.0f}n
  meas tran last when swing=0 rise={PERIODS + 1} td={SETTLED * 1e9:.0f}n
  let f_hz = {PERIODS}/(last - first)
  echo "transistor code $code"
  print f_hz
  fourier $&f_hz swing
end
.endc
.end
"""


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


def model_table(params_path, folder):
    """The SystemVerilog model's frequency and swing at every code, from Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", f'-DPARAMS="{Path(params_path).resolve()}"', "-o", str(binary),
                    str(ROOT / "sim/abelia_vco_model_tb.sv"), str(ROOT / "model/abelia_vco_model.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "model.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output.upper():
        raise model_fit.FitError(f"model run failed, see {folder / 'model.log'}")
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
    except (model_fit.FitError, subprocess.CalledProcessError) as error:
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
