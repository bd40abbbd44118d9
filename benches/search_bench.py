#!/usr/bin/env python3
"""search bench: the whole circuit from reset on transistors, each window's count against the model's."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import model_fit  # noqa: E402
import search  # noqa: E402

REFERENCE_HZ = 32e6


def model_count(f_hz, window):
    """Divided edges in a window of reference cycles, as a real number."""
    return f_hz / 16 * window / REFERENCE_HZ


def count_errors(records, table, window):
    """Distance of each window's count from the model's count for its trial code."""
    return [abs(count - model_count(table[trial]["f"], window)) for trial, count, _ in records]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", default="benches/search.sp")
    parser.add_argument("--ratio", type=int, required=True)
    parser.add_argument("--window", type=int, required=True)
    options = parser.parse_args(argv)

    try:
        directory, header, netlist, temp = model_fit.corner_files()
        deck = model_fit.corner_deck((model_fit.ROOT / options.deck).read_text(), header, netlist)
        folder, _ = model_fit.run_ngspice(directory, "transistor", deck)
        if search.main(["--ratio", str(options.ratio), "--window", str(options.window),
                        "--record", str(folder / "search_logic.txt")]) != 0:
            return 1
        time, vectors = search.read_wrdata(folder / "search_logic.txt", search.NAMES)
        vdd = float(os.environ["SIGNOFF_VDD"])
        records, _, _ = search.windows(time, vectors, vdd / 2)

        params, _ = model_fit.fit(directory / "fit", header, netlist, temp)
        model_fit.write_params(directory / "model.params", params, os.environ.get("SIGNOFF_CORNER", "?"))
        table = model.model_table(directory / "model.params", directory / "model")
    except (model_fit.FitError, search.MeasureError, KeyError, ValueError, OSError) as problem:
        print(f"search: {problem}", file=sys.stderr)
        return 1

    errors = count_errors(records, table, options.window)
    for number, ((trial, count, _), error) in enumerate(zip(records, errors), start=1):
        print(f"model_count_w{number} = {model_count(table[trial]['f'], options.window):.3f}")
        print(f"count_error_w{number} = {error:.3f}")
    print(f"count_error_max = {max(errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
