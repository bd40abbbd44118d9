"""Start-up time to 600 mV and the settled envelope, from the startup bench's records."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, envelope_spread, read_wrdata, time_to_swing  # noqa: E402

# the envelope is read over the last 20 ns of each record
ENVELOPE_SPAN = 20e-9


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--enable", type=float, required=True, help="enable edge, s")
    parser.add_argument("--swing", type=float, default=0.6, help="differential peak, V")
    parser.add_argument("--codes", default="0,31")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)

    lines = []
    spreads = []
    try:
        for code in options.codes.split(","):
            path = os.path.join(options.folder, f"startup_code{int(code)}.txt")
            time, vectors = read_wrdata(path, ["swing"])
            delay = time_to_swing(time, vectors["swing"], options.swing, options.enable)
            spread = envelope_spread(time, vectors["swing"], time[-1] - ENVELOPE_SPAN, time[-1])
            spreads.append(spread)
            lines.append(f"t600_code{int(code)}_ns = {delay * 1e9:.3f}")
            lines.append(f"envelope_code{int(code)}_pct = {spread * 100:.3f}")
    except (MeasureError, ValueError) as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    lines.append(f"envelope_pct = {max(spreads) * 100:.3f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
