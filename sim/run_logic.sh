#!/usr/bin/env bash
# Logic testbench and reset test of abelia_cal in Icarus, figures for signoff's logic bench
set -euo pipefail
cd "$(dirname "$0")/.."

# LOGIC_OUT and LOGIC_DEFINES let the tests run on other parameter files in a folder of their own
out="${LOGIC_OUT:-build/logic}"
read -r -a defines <<< "${LOGIC_DEFINES:-}"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run_logic: missing tool $tool" >&2; exit 1; }
done
mkdir -p "$out"

# build
iverilog -g2012 -Wall -Wno-timescale "${defines[@]}" -o "$out/abelia_cal_tb.vvp" \
  sim/abelia_cal_tb.sv rtl/abelia_cal.sv model/abelia_vco_model.sv
iverilog -g2012 -Wall -Wno-timescale -o "$out/abelia_cal_reset_tb.vvp" \
  sim/abelia_cal_reset_tb.sv rtl/abelia_cal.sv

# run
# A figure counts only from a run that ended by itself and printed it exactly once.
status=0
for bench in abelia_cal_tb:failures abelia_cal_reset_tb:unknown_outputs; do
  name="${bench%%:*}"
  figure="${bench#*:}"
  if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    cat "$out/$name.log"
    echo "run_logic: $name stopped before its end" >&2
    status=1
    continue
  fi
  cat "$out/$name.log"
  if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$name.log")" != 1 ]; then
    echo "run_logic: $name printed no single $figure line" >&2
    status=1
  fi
done
exit $status
