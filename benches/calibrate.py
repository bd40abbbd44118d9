#!/usr/bin/env python3
"""calibrate bench: the model's 64-cycle search picks a code, abelia_vco on transistors runs at it."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_fit  # noqa: E402

ROOT = model_fit.ROOT
TARGET_HZ = 2.44e9
WINDOW = 64
RATIO = 305


def model_search(params_path, folder, window=WINDOW, ratio=RATIO):
    """abelia_cal around the model from reset, under Icarus; returns the code it settles on."""
    sources = ("sim/abelia_cal_model_search.sv", "rtl/abelia_cal.sv", "model/abelia_vco_model.sv")
    plusargs = (f"+params={Path(params_path).resolve()}", f"+window={window}", f"+ratio={ratio}")
    output = model.run_icarus(folder, sources, plusargs=plusargs)
    figures = {}
    for name in ("code", "done", "error"):
        match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if not match:
            raise model_fit.FitError(f"model search printed no {name}")
        figures[name] = int(match.group(1))
    if figures["done"] != 1 or figures["error"] != 0:
        raise model_fit.FitError(f"model search ended with done {figures['done']}, error {figures['error']}")
    return figures["code"]


def main():
    try:
        directory, header, netlist, temp = model_fit.corner_files()
        params, _ = model_fit.fit(directory / "fit", header, netlist, temp)
        params_path = directory / "model.params"
        model_fit.write_params(params_path, params, os.environ.get("SIGNOFF_CORNER", "?"))
        code = model_search(params_path, directory / "search")
        table = model.model_table(params_path, directory / "model")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
