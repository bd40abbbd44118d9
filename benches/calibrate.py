#!/usr/bin/env python3
"""calibrate bench: the model's 64-cycle search picks a code, abelia_vco on transistors runs at it."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_fit  # noqa: E402

ROOT = model_fit.ROOT
TARGET_HZ = model.TARGET_HZ


def main():
    try:
        directory, header, netlist, temp = model_fit.corner_files()
        params, _ = model_fit.fit(directory / "fit", header, netlist, temp)
        params_path = directory / "model.params"
        model_fit.write_params(params_path, params, os.environ.get("SIGNOFF_CORNER", "?"))
        code = model.model_search(model.compile_icarus(directory / "search", model.SEARCH_SOURCES), params_path)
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
