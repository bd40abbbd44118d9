#!/usr/bin/env python3
"""tank_balance bench: wiring capacitance on tank_p and tank_n of drawn cells in their extracted netlists."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import reduce_extracted  # noqa: E402


def cell_netlist(text, cell):
    """The one subcircuit named cell, from .subckt to .ends."""
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?", text)
    if len(found) != 1:
        raise reduce_extracted.NetlistError(f"the netlist holds {len(found)} subcircuits named {cell}")
    return found[0]


def imbalance(totals):
    """tank_p and tank_n wiring in F, and their difference over their mean in %."""
    for port in ("tank_p", "tank_n"):
        if port not in totals:
            raise reduce_extracted.NetlistError(f"the cell has no port {port}")
    positive, negative = totals["tank_p"], totals["tank_n"]
    if not positive > 0 or not negative > 0:
        raise reduce_extracted.NetlistError("a tank port carries no wiring capacitance")
    return positive, negative, 100 * abs(positive - negative) / ((positive + negative) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)
    try:
        if not options.netlist:
            raise reduce_extracted.NetlistError("no --netlist given and SIGNOFF_NETLIST is not set")
        try:
            text = Path(options.netlist).read_text()
        except OSError as problem:
            raise reduce_extracted.NetlistError(f"cannot read {options.netlist}: {problem}") from problem
        found = []
        for cell in options.cells:
            alone = Path(options.folder) / f"{cell}.spice"
            alone.write_text(cell_netlist(text, cell))
            _, ports, _, capacitors = reduce_extracted.read(alone)
            found.append((cell, *imbalance(reduce_extracted.port_capacitance(ports, capacitors))))
    except reduce_extracted.NetlistError as problem:
        print(f"tank_balance: {problem}", file=sys.stderr)
        return 1
    for cell, positive, negative, percent in found:
        print(f"{cell}_tank_p_ff = {positive * 1e15:.2f}")
        print(f"{cell}_tank_n_ff = {negative * 1e15:.2f}")
        print(f"{cell}_imbalance_pct = {percent:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
